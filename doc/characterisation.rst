Characterisation
================

``wolt char`` turns the netlists that ``signoff extract`` writes into one
Liberty file per corner of the specification (``lib/wolt_CORNER.lib``) and
puts the typical corner's delays into the Verilog models. It simulates the
extracted cells with the kit's models and nothing else, and every job runs in
its own folder with one thread per ngspice process.

Tables
------

The register wolt_dfrbp_1 has benches of its own, for its clock and reset arcs,
its constraints and its balance, described in ``doc/register.rst``. The rest of
this note covers the combinational cells.

Every arc has 7 by 7 tables of input transition and output load for delay,
output transition and internal energy. An arc with several sensitising side
states (aoi21_1's B1) is written once per state, with its ``when``, so each
table holds exactly the state that its condition allows.

The index points scale with the corner, so that a 0.45 V table spans
nanoseconds where a 1.2 V table spans picoseconds:

- The transitions are 1/8 to 8 times, in steps of 2, the FO4 output
  transition of wolt_inv_1's own extracted chain at that corner (the mean of
  rise and fall, 20 % to 80 %, over the derate).
- The loads are 1/2 to 32 times, in steps of 2, wolt_inv_1's pin capacitance
  there.

The middle point of each table is therefore the balance bench's own point for
wolt_inv_1. Delays are taken from 50 % to 50 %, and transitions from 20 % to
80 % and written over ``slew_derate_from_library : 0.6``, so a table's
transition is a full swing. Inputs are straight ramps.

A straight ramp lacks the slow approach to the rail of an edge that a cell
drives, so a cell driven by another cell is slower than its table entry. For a
stage of wolt_inv_1's FO4 chain the ramp-driven figure is 10 % short at 1.2 V
and 20 to 23 % short at 0.45 V (``doc/effort.rst``, FO4 delay and tau). Timing
from these tables is therefore optimistic near threshold, and a path of
library cells at 0.45 V will be slower than OpenSTA reports from them, though
no such path has been simulated whole. The register's setup and hold are also
found with straight ramps on CLK and D, and with CLK and D driven by library
cells the register fails at its 0.45 V tables' setup and hold.

Pin capacitance is the charge over both full edges divided by twice the swing,
in every side state. Leakage is written for every input vector, as the power
drawn from the supply and from the sources that hold the inputs high at the
operating point, so that gate current counts as in the kit's Liberty.

Internal energy per output edge is the mean of the charge drawn from VDD and
the charge returned to VSS after the input edge, times VDD, less the leakage of
the state that follows over the same window, and less half the load's C VDD^2.
This is how the kit's Liberty splits the energy between the two edges. The
input driver's charge couples through the gate into VDD on one edge and into
VSS on the other, so a figure taken from VDD alone put it all on one edge and
gave negative fall energies. The sum of the two edges is the same under both
definitions. Energies are written in pJ at a resolution of 1e-7 pJ.

All 49 points of one arc and side state run in one ngspice process, with
``destroy all`` after each point. The runs are deterministic, so a second run
writes the same file (``tests/test_char.py``).

Time
----

In ``.ci/run`` on a clean clone of commit d715f3d, ``wolt char`` took 90 s for
the seven drawn cells at the four corners and the two hot points, on 8 cores
(the line it prints). Another build ran on the machine at the same time.

Balance summary
---------------

``wolt char`` prints each timed cell's balance figure at the four corners and
at the two hot near-threshold points, on extracted netlists. These figures are
from ``wolt char inv_1 nand2_1 nor2_1 aoi21_1 buf_2 tiehi tielo dfrbp_1`` as
``make`` runs it on a clean clone of commit f459ad6, the template of s 1.50
with aoi21_1 sized per device group.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_1p20V_25C
     - ss_1p20V_125C
     - tt_0p45V_25C
     - ss_0p45V_m40C
     - tt_0p45V_125C
     - ss_0p45V_125C
   * - inv_1
     - 1.117
     - 1.064
     - 1.013
     - 1.090
     - 1.070
     - 1.045
   * - nand2_1
     - 1.021
     - 1.049
     - 1.091
     - 1.196
     - 1.183
     - 1.093
   * - nor2_1
     - 1.143
     - 1.071
     - 1.008
     - 1.106
     - 1.098
     - 1.078
   * - aoi21_1
     - 1.183
     - 1.191
     - 1.142
     - 1.115
     - 1.170
     - 1.155
   * - buf_2
     - 1.026
     - 1.016
     - 1.011
     - 1.018
     - 1.018
     - 1.048

Every timed cell drawn so far meets the 1.20 bound at the four corners and at
both hot points. nand2_1 comes closest, at ss_0p45V_m40C. Before the device
groups, aoi21_1 missed at tt_1p20V_25C with 1.275, through its B1 arc with
A1 = 1 and A2 = 0 (signoff's skew_aoi21_1 log in ``.ci/run`` on a clean clone
of commit d715f3d). The tie cells have no arc, so the first-release target of
8 of the 10 logic cells allows at most two misses among the eight with an arc.
inv_4, oai21_1 and mux2_1 are not drawn yet. The sweep's schematic-level worst
for oai21_1 at the chosen lengths is 1.162 (``doc/sizing.rst``). The register's
balance figure has its own bench (``doc/register.rst``).

``tests/test_char.py`` reads the committed typical Liberty at the bench's own
ramp and load for inv_1 and nand2_1. The tables agree with a fresh run of the
bench: the test holds each delay within 3 % and the ratio within 0.02.

Against the kit's cells
-----------------------

``studies/kit_compare.py`` runs the same table bench on both libraries'
extracted cells at tt_1p20V_25C, at WOLT's middle index point (99.5 ps input
transition, 6.92 fF load). Internal energy is the mean of the output's rise and
fall on the worst arc. The table is the output of ``make extract`` and then
``build/venv/bin/python studies/kit_compare.py inv_1 nand2_1 nor2_1 aoi21_1
buf_2`` on a clean clone of commit bc56972, with the energy of each edge taken
from both rails.

.. list-table::
   :header-rows: 1

   * - Cell
     - Worst delay (ps)
     - Kit's (ps)
     - Internal energy (fJ)
     - Kit's (fJ)
     - Mean leakage (pW)
     - Kit's (pW)
   * - inv_1
     - 73.2
     - 53.6
     - 0.88
     - 1.66
     - 31.0
     - 58.0
   * - nand2_1
     - 83.8
     - 71.9
     - 2.05
     - 2.93
     - 58.1
     - 73.7
   * - nor2_1
     - 82.2
     - 85.8
     - 2.24
     - 2.79
     - 59.4
     - 75.9
   * - aoi21_1
     - 99.3
     - 96.9
     - 3.15
     - 4.01
     - 90.9
     - 104.7
   * - buf_2
     - 93.9
     - 84.7
     - 5.29
     - 9.47
     - 95.3
     - 166.8

The kit's cells of the same function are sg13g2_inv_1, sg13g2_nand2_1,
sg13g2_nor2_1, sg13g2_a21oi_1 and sg13g2_buf_2. WOLT's devices are narrower
(Wn = 0.36 um), so its cells are slower into the same load except nor2_1,
and draw less energy and leakage.
