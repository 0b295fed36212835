The register wolt_dfrbp_1
=========================

wolt_dfrbp_1 is a positive-edge master-slave register built from two
transmission-gate multiplexer latches, after Digital Integrated Circuits for
Communication, lecture 3: Designing Sequential Logic (Multiplexer-Based
Latches; Master Slave Edge-triggered Register). Each latch is a pair of
transmission gates that selects either its data input or its own feedback, so
the feedback is switched off while the latch is written and no device has to
overpower another. RESET_B clears it asynchronously. Its pins are those of the
kit's sg13g2_dfrbp_1. The kit's netlist passes D through a gate with RESET_B
before its master and closes each latch with a clocked feedback gate rather
than a second transmission gate, so the two netlists differ.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Q takes D on its rising edge. It drives one inverter only.
   * - D
     - input
     - data, into the master's data gate
   * - RESET_B
     - input
     - active low. While it is low, Q is 0 and Q_N is 1 whatever CLK and D do.
   * - Q, Q_N
     - output
     - each from its own inverter, so no storage node drives a pin

Circuit
-------

CLK drives an inverter whose output cn drives a second inverter, whose output
is cp. The master is transparent while CLK is low: its data gate (MN2, MP2)
passes D to m1, a NAND2 of m1 and RESET_B makes m2, and an inverter of m2 (mf)
returns through the feedback gate (MN3, MP3) while CLK is high. The slave is
transparent while CLK is high: its data gate (MN7, MP7) passes m2 to s1, an
inverter makes s2, and a NAND2 of s2 and RESET_B (sf) returns through the
feedback gate (MN8, MP8) while CLK is low. Q is the inverse of s1 and Q_N the
inverse of s2. The cell has 28 transistors, against 34 in the kit's register.

RESET_B acts through the master's forward NAND2 and the slave's feedback NAND2.
With RESET_B low, m2 is forced high in either clock phase, so a release of
reset never leaves the master holding a stale 1, and a rising edge under reset
passes only that high level to s1. While CLK is low the slave's feedback NAND2
drives s1 high. This departs from the wording that the feedback inverters
become 2-input gates in both latches: a clear through the master's
feedback gate would need RESET_B inverted, because that gate must drive m1 low,
and it would act only while CLK is high.

Sizing
------

Every device is sized from spec/template.yaml. Both NAND2 gates take
wolt_nand2_1's stack factor kn2 and stack length Ln2.

.. list-table::
   :header-rows: 1
   :widths: 10 44 23 23

   * - Role
     - Devices
     - NMOS
     - PMOS
   * - n, p
     - clock inverters, data gates (but MN7), slave inverter, the other half of
       each output inverter
     - Wn, Ln
     - s Wn, 0.13 um
   * - nA, p
     - master NAND2 (MN4, MN5 in series; MP4, MP5)
     - kn2 Wn, Ln2
     - s Wn, 0.13 um
   * - nF, pF
     - feedback gates and the master's feedback inverter
     - 0.325 um, Ln
     - 0.30 um, 0.13 um
   * - nFA, pF
     - slave feedback NAND2 (MN10, MN11 in series; MP10, MP11)
     - kn2 x 0.325 um, Ln2
     - 0.30 um, 0.13 um
   * - nS
     - slave data gate's NMOS (MN7)
     - 0.73 um, Ln
     -
   * - pQ
     - Q inverter's PMOS (MP12)
     -
     - 1.5 s Wn = 0.835 um, 0.13 um
   * - nQN
     - Q_N inverter's NMOS (MN13)
     - 5/3 Wn = 0.60 um, Ln
     -

The last three roles balance the register's clock-to-Q edges (see Balance).
MN7 is the widest NMOS that leaves room for band A's poly under it.

The feedback devices are the narrowest that the row can contact: an NMOS needs
0.325 um because its contacts stop short of the channel pins, and a PMOS
0.30 um. A narrower device would still hold the state. ``studies/dfrbp_hold.py``
at commit c8a92ba ran the schematic through the function trials below at
ss_0p45V_m40C (FO4 delay 191.5 ns, half period 7.66 us) with four long holds
of 100 half periods appended, in each of which one latch keeps a level while
its data input sits at the other. Every expectation passed at feedback widths
of 0.15, 0.20, 0.25 and 0.30 um and at the drawn widths. The worst output
margin was 43.8 mV at 0.15 um and 44.5 mV drawn, out of 45 mV. So the least
width that holds the state at ss_0p45V_m40C is the models' least width,
0.15 um, and the row's contact sets the drawn width.

At -40 C the leakage is too small to upset even a latch with no feedback, so
the same run also holds the drawn schematic and a copy without its feedback
gates and master feedback inverter, for 400 us per long hold at ss_1p20V_125C.
The drawn schematic met every long hold, and the copy without feedback failed
all four. The hold trials therefore see a latch that loses its state.

Layout
------

The cell is drawn by its PCell in the row template of the other cells and is
13.92 um wide, the same as sg13g2_dfrbp_1, for 52.6 um2. The gate columns are,
from the left: the two clock inverters, the master's data and feedback gates,
its feedback inverter, its NAND2, the slave's data and feedback gates, its
NAND2, the slave inverter and the two output inverters.

- Each transmission gate is a gate column cut between the rows, with cn on one
  half and cp on the other.
- Gate poly runs beyond the diffusions in two bands: band A between the
  substrate tap and the NMOS, band B between the PMOS and the well tap. Poly
  passes under the rail straps there. Band A carries cn from the first clock
  inverter's NMOS drain to the second one's gate and to the NMOS halves of the
  master's data gate and the slave's feedback gate, and s2 to the slave's
  NAND2 and the Q_N inverter. Band B carries m1 to the master's NAND2, RESET_B
  between the two NAND2 gates, s1 to the Q inverter, and cn between the clock
  inverters.
- Metal2 carries cp in one run over the PMOS to the four cp gate pads, takes
  cn down from the pads of the two gates whose PMOS half is on cn to band A,
  and carries s1 under the channel from the slave's gates to the slave
  inverter's pad. The LEF lists all Metal2 as an obstruction.
- Every pin holds a Via1 on a routing track crossing from which a vertical
  Metal2 wire leaves the cell clear of the cell's own Metal2: downwards from D
  and CLK, upwards from RESET_B, and either way from Q and Q_N.
  The routed block, which would show this in a real placement, is not built
  yet (``wolt:routed:run`` in ``signoff/pending``).

The layout code places a cut column's gate pads left, right or nowhere (for a
half reached through a band), and a contact beside a pad moves away from it,
also across a diffusion break. ``tests/test_layout.py`` covers each, with the
least pitch, the band limits and the register's own width and Metal2.

Function trials
---------------

``wolt/flipflop.py`` runs one transient per corner. The inputs are straight
ramps with the template inverter's FO4 transition at that corner, each step of
the sequence lasts 40 FO4 delays, and Q and Q_N drive 2 fF each. An expectation
holds when Q is under 10 % of the supply and Q_N over 90 % (or the reverse) one
FO4 delay before the next input ramp, and, for one that says nothing changes,
over its whole interval. The 17 expectations cover capture of 1 and 0, no
change on the falling edge or while D toggles with CLK high and low, reset
while CLK is low and while it is high with Q at 1 and D at 1, reset held
across a rising edge, and the first capture after a release in either phase.
A missing, unparsed or non-numeric measurement raises an error.

The table comes from ``python -m wolt.flipflop
build/extracted/wolt_dfrbp_1.spice tt_1p20V_25C ss_1p20V_125C tt_0p45V_25C
ss_0p45V_m40C``, run with ``PDK=ihp-sg13g2`` on a clean clone of commit
d715f3d after ``.ci/run`` had extracted the cell there. Every expectation
passed at all four corners. The delays are 50 % to 50 % and are not judged.
Before the two RESET_B to Q_N rows were added, the table came from the same
command on a clean clone of commit c8a92ba, and each of its figures is equal in
the d715f3d run. The netlist that ``signoff extract`` writes for the register
at c8a92ba is identical to the one at d715f3d, and the template did not change
between them.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Delay
     - tt_1p20V_25C
     - ss_1p20V_125C
     - tt_0p45V_25C
     - ss_0p45V_m40C
   * - CLK to Q rise
     - 205.3 ps
     - 268.4 ps
     - 17.68 ns
     - 622.7 ns
   * - CLK to Q fall
     - 179.1 ps
     - 234.0 ps
     - 14.05 ns
     - 495.9 ns
   * - CLK to Q_N rise
     - 231.3 ps
     - 300.9 ps
     - 17.89 ns
     - 634.5 ns
   * - CLK to Q_N fall
     - 253.7 ps
     - 331.4 ps
     - 21.55 ns
     - 756.5 ns
   * - RESET_B to Q fall, CLK low
     - 208.1 ps
     - 270.2 ps
     - 19.41 ns
     - 944.2 ns
   * - RESET_B to Q fall, CLK high
     - 168.0 ps
     - 216.0 ps
     - 12.82 ns
     - 495.2 ns
   * - RESET_B to Q_N rise, CLK low
     - 267.4 ps
     - 345.8 ps
     - 24.54 ns
     - 1.166 us
   * - RESET_B to Q_N rise, CLK high
     - 218.9 ps
     - 281.4 ps
     - 16.70 ns
     - 638.1 ns
   * - FO4 delay
     - 72.1 ps
     - 91.8 ps
     - 5.29 ns
     - 191.5 ns

The trials' delays are compared with a second simulation: a deck written out
in full in ``tests/test_dfrbp_function.py``, with its own input sequence and
measures, on the same extracted netlist at tt_1p20V_25C. The test prints no
figures, so it was run on a clean clone of commit d715f3d as
``python -m pytest -q
tests/test_dfrbp_function.py::test_delays_agree_with_a_second_simulation
--basetemp DIR``, which keeps its ngspice log. The log gives 205.2 ps for CLK
to Q rise, 179.1 ps for CLK to Q fall and 208.2 ps for RESET_B to Q with CLK
low, within 0.1 % of the trials. The test holds them within 3 %, which the
15 % between the two clock edges exceeds.

The trials above ran before the balance stages were widened (see Balance), so
their clock-to-Q figures are those of the first drawing.

While CLK is low the slave clears through its feedback devices, so RESET_B to
Q is slower then than while CLK is high: 4.9 FO4 delays at ss_0p45V_m40C
against 2.6.

``tests/test_dfrbp_function.py`` runs the trials on the extracted netlist at
tt_1p20V_25C and ss_0p45V_m40C, and on a copy of the tree with
``tests/faults/dfrbp_reset_both.patch`` applied, built and extracted, where
reset while CLK is high and reset held across a rising edge must fail. Two
schematic patches in tests/faults, one that ties the RESET_B gates high and one
that drops MP5, fail the reset expectations as well.

Balance
-------

The register's balance figure (``skew_dfrbp_1``) is clock-to-Q with Q rising
(D = 1 captured over Q = 0) over clock-to-Q with Q falling (D = 0 captured over
Q = 1), and the same for Q_N, at one CLK ramp whose 20 % to 80 % time is the
template inverter's FO4 output transition at that corner. Q and Q_N each drive
four times wolt_inv_1's pin capacitance. The larger of the two ratios is the
figure, and the specification bounds it at 1.20 at every corner.
``benches/skew.py wolt_dfrbp_1`` runs it on the netlist that signoff extracts.

As first drawn, the register missed at both near-threshold corners. Capturing
a 1 pulls s1 down through the NMOS of the slave's data gate, whose gate cp comes
one inverter after cn, while a 0 passes through the PMOS on cn. So Q rises and
Q_N falls late. Most of the gap comes from cp's wiring (2.38 fF in the
extraction): the schematic alone measured 1.027 at tt_0p45V_25C where the
extracted cell measured 1.226, and the extracted cell without cp's wiring
capacitors measured 1.095.

``studies/dfrbp_balance.py`` resizes the extracted netlist of the first drawing
device by device and runs the bench at the four corners. These are its figures
(the worst of Q and Q_N):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Option
     - tt_1p20V_25C
     - ss_1p20V_125C
     - tt_0p45V_25C
     - ss_0p45V_m40C
   * - first drawing
     - 1.119
     - 1.114
     - 1.226
     - 1.233
   * - MN7 0.60 um
     - 1.093
     - 1.083
     - 1.167
     - 1.137
   * - MP12 0.84 um
     - 1.077
     - 1.088
     - 1.198
     - 1.175
   * - MP1 1.24 um (clock inverter)
     - 1.014
     - 1.013
     - 1.097
     - 1.053
   * - MP12 0.84 um, MN13 0.60 um
     - 1.017
     - 1.014
     - 1.140
     - 1.141
   * - MN7 0.96 um, MP12 0.84 um, MN13 0.60 um
     - 1.024
     - 1.025
     - 1.059
     - 1.015
   * - MN7 0.73 um, MP12 0.835 um, MN13 0.60 um
     - 1.026
     - 1.025
     - 1.070
     - 1.029

A wider clock inverter also balances the edges, but it moves setup and hold
as well, and MN7 cannot reach 0.96 um under band A. The last row was drawn.
On the redrawn cell's own extraction the bench gives 1.024, 1.022, 1.072 and
1.032 at the four corners (``benches/skew.py`` run as signoff runs it, on the
extraction of commit f719550). The sweep later moved s from 1.55 to 1.50
(``doc/sizing.rst``), which narrows every PMOS that scales with s, MP12
included. On the extraction of commit f459ad6 the same bench gives 1.025,
1.019, 1.071 and 1.016.

The target allows setup plus clock-to-Q to grow by at most 10 % at any corner.
Taking, for each captured level, the setup at the tables' middle entry plus the
clock-to-Q of the edge it makes, and the worse of the two levels, the Liberty
of commit f719550 gives 232.1 ps, 304.0 ps, 18.38 ns and 679.3 ns at the four
corners, against 222.3 ps, 292.0 ps, 17.72 ns and 653.1 ns from the first
drawing's Liberty written by the same ``wolt char``: 3.8 % to 4.4 % more. The
worst clock-to-output delay falls at every corner. Setup with D rising grows
a little, because its 10 % allowance is taken of a shorter clock-to-Q.

Characterisation
----------------

``wolt char`` writes the register into the same Liberty files as the other
cells, from the netlist that ``signoff extract`` writes. It has an ``ff``
group with ``clear`` on RESET_B, CLK to Q and Q_N as ``rising_edge`` arcs,
RESET_B to Q as ``clear`` and to Q_N as ``preset``, and setup, hold, recovery,
removal and pulse-width constraints.

- CLK to Q and Q_N: 7 by 7 tables of clock transition and load, both outputs
  loaded alike, indexed as the combinational cells are. The same transient
  gives the internal energy of each Q edge (both rails, less leakage and half
  the C VDD^2 of each switching output), written on Q's CLK arc.
- RESET_B to Q and Q_N: 7 by 7 of reset transition and load, measured with CLK
  low and with CLK high, and each output's slower phase written.
- Setup and hold of D (rising and falling) and recovery and removal of RESET_B:
  3 by 3 tables of the constrained pin's transition by the clock's, at 1/4, 1
  and 4 times the FO4 transition.
- Minimum pulse widths of CLK high, CLK low and RESET_B low, at the same three
  transitions. A pulse narrower than its ramps is cut to a triangle, so that
  its 50 % width is the one written.
- Pin capacitance of CLK, D (while the master is open, where it loads its
  driver most) and RESET_B, and leakage in each of the 12 states the register
  can hold, each copy set by ``.nodeset`` and checked to have kept its state.

A constraint is found as the lecture does it (Digital Integrated Circuits for
Communication, lecture 3: Designing Sequential Logic, Set-up time simulation):
D is skewed against the rising clock until capture fails, and the value written
is the last passing skew. A trial passes only if Q settles right and its delay
is at most 10 % over its delay with an ample skew. Recovery, pulse widths and
the RESET_B pulse use the same rule, and removal passes while Q stays under
10 % of the supply. The bisection starts from the bracket around the
neighbouring entry's value, moves an end out by the bracket's width where it
does not hold (eight times at most), and stops once the bracket is narrower
than 0.5 % of the value or the least step, whichever is larger, with at most
40 simulations an entry. The least step is 1/200 of the trial's time unit
(twice the FO4 delay at the middle load) but at most 1 ps, so that a value
near zero ends within the 2 ps that a re-simulation may miss it by at either
supply. Each table runs in one ngspice process in pipe mode, fed one point at
a time, with ``destroy all`` after each point and a fresh process after 200.
A measure that finds no crossing leaves the trial failed, and any other
ngspice error stops the run.

The trials run with ngspice's charge tolerance ``chgtol`` at 1e-20 C and
``trtol`` at 0.1. The default ``chgtol`` of 1e-14 C is larger than the charge
of any node of the register, so the truncation error test would never shorten
a step, and every trial would run at its largest step of a tenth of the time
unit. At that step a clock-to-Q pushed out by a late D reads a few per cent
low near threshold. A constraint found by the 10 % rule moves far more than
that where the push-out grows slowly with the skew: with D at its slowest
transition the hold with D falling at ss_0p45V_m40C moves by 4 ns for each
1e-3 of clock-to-Q. With these options the step follows the register's own
nodes and a trial's clock-to-Q stays within about 1e-4 of a run at a largest
step of 0.005 FO4 delays.

``tests/test_register_constraints.py`` runs the hold with D falling at the
middle entry at both 0.45 V corners in a deck of its own, at largest steps of
0.005 and 0.01 FO4 transitions, and requires the Liberty's value plus 5 % to
pass the 10 % rule and its value less 5 % to fail it.
``studies/register_constraints.py`` searches every constraint and pulse-width
entry of the four corners again, with the benches' options at a largest step
of 0.005 FO4 delays and a stop at 0.1 % or 0.2 ps, from a bracket around the
value that ``wolt char`` finds. On a clean clone of commit a0d2d34, after
``make install cells extract`` and 58 minutes on 6 workers, 263 of the 264
entries lie within 5 % or 2 ps of the reference, none past 0.30 of its
tolerance. The miss is setup with D falling at ss_0p45V_m40C with D at the
middle transition and CLK at the slowest, 0.150 ns against 0.112 ns. There the
clock-to-Q moves by only 2.8e-3 of itself per ns of skew, so the entry's
tolerance of 5.6 ps needs the trial's clock-to-Q within 1.6e-5, and ours reads
1.1e-4 high. The entry is listed in ``signoff/pending``.

The middle entries of the Liberty files that ``wolt char`` wrote for commit
a0d2d34 (D, RESET_B and CLK transitions 100.1 ps at tt_1p20V_25C and 195.6 ns
at ss_0p45V_m40C, load 6.84 fF and 5.93 fF):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - tt_1p20V_25C
     - ss_0p45V_m40C
   * - CLK to Q rise, fall
     - 227.2 ps, 221.6 ps
     - 585.9 ns, 575.7 ns
   * - CLK to Q_N rise, fall
     - 269.7 ps, 269.9 ps
     - 709.4 ns, 701.8 ns
   * - setup, D rising, falling
     - -1.6 ps, 30.1 ps
     - -15.04 ns, 162.3 ns
   * - hold, D rising, falling
     - 61.8 ps, 2.9 ps
     - 187.8 ns, 9.55 ns
   * - hold, D rising, at CLK transitions 1/4, 1 and 4 FO4 transitions
     - 43.5, 61.8, 122.2 ps
     - 124.8, 187.8, 432.7 ns
   * - recovery, removal
     - -25.9 ps, 57.2 ps
     - -90.58 ns, 198.6 ns
   * - RESET_B low pulse
     - 215.3 ps
     - 1.055 us
   * - CLK high, low pulse
     - 122.9 ps, 132.9 ps
     - 364.6 ns, 380.8 ns
   * - RESET_B to Q fall
     - 264.5 ps
     - 1.109 us

Hold grows with the clock transition, because cp lags cn by an inverter and
the master's PMOS data gate, on cp, stays open in between. With D falling the
hold is near zero. Setup with D rising is negative or near zero, because the
master closes an inverter or two after the clock's 50 % point.

``tests/test_register.py`` tests the pass rule (9 % late passes, 11 % late
fails, a wrong level or a missing measure fails), the bisection (a boundary at
0 ps ends within its count, a boundary out of reach is an error), the slower
phase and the wider reset pulse picked in either order, and the pulse's 50 %
width. It compares the measured setup and clock-to-Q with the lecture's
estimates, tsu = 3 tpd_inv + tpd_tx and tc-q = tpd_tx + tpd_inv, adapted to
this circuit with delays from its own inner nodes: clock-to-Q adds the clock
inverters (CLK to cn, and cn to cp for Q rising) before the slave's gate and
the output inverter, and setup is the master's path (data gate, NAND2,
feedback inverter) less the delay until the clock turns off the device that
passes D. At tt_1p20V_25C the lecture's formulas without the clock inverters
are 52 % and 27 % short of clock-to-Q (109.5 against 227.2 ps rising, 160.9
against 221.6 ps falling), and 152 ps and 86 ps over the setup (150.6 against
-1.9 ps with D rising, 115.5 against 29.6 ps with D falling). These figures are
the test's printout from ``pytest -s tests/test_register.py -k lecture`` on a
clean clone of commit b6ceeee after ``make install cells extract``.
A deck written out in the test, with its own bisection, gives the D rising
setup and both clock-to-Q edges at the middle entry within 2 % or 1 ps and
1 %.

Against the kit's sg13g2_dfrbp_1 in its typical Liberty (tt, 1.2 V, 25 C),
whose index points are 0.0186, 0.516, 1.263 and 2.507 ns of transition:
setup with D rising is 40.2 ps at 0.0186 ns of D and 0.516 ns of clock
transition and 185.9 ps at 0.516 ns of both, and hold with D rising at
0.516 ns of D is -189.4, -137.5, -103.9 and -65.4 ps at its four clock
transitions. CLK to Q at its middle point (0.329 ns, 64.8 fF) is 465.2 ps
rising and 415.4 ps falling, and its RESET_B pulse is 852 ps at 0.516 ns of
transition. Its tables describe a larger load and slower edges than WOLT's
middle point, so the two are not compared entry for entry.

Internal energy
---------------

A timing tool adds an input pin's internal power to that of every output arc
that the same edge fires, so each event of the register is written in one
place only. An event that switches an output is on Q's arc: CLK rising while D
differs from Q, and RESET_B falling while Q is 1. The whole cell's energy of
such an event goes on Q, and Q_N carries none, so that the two outputs do not
count it twice. Every other event is written on its input pin with a ``when``
for each state in which it can happen, and where Q's arc holds the event the
pin writes zero, as the kit's Liberty does for its own register.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Pin
     - ``when`` groups
     - Events
   * - CLK
     - D and Q with RESET_B high (four states), D with RESET_B low (two)
     - rising with D equal to Q or under reset, falling in every state
   * - D
     - CLK, !CLK&RESET_B, !CLK&!RESET_B
     - both edges, which move the master only while CLK is low
   * - RESET_B
     - CLK and D with Q at 0 (four states), and Q
     - falling with Q already 0, rising in every state

A ``when`` names no pin that it does not need. It leaves out Q_N, which is
always the complement of Q, and Q under reset, where Q is always 0. OpenSTA
weights each group by the product of its pins' duties as if they were
independent, so a redundant Q_N would halve a group's weight, and with these
conditions the groups of each pin add up to a weight of one.

Each energy is taken from both rails as for the other cells, in a window from
the event's first ramp point to the next event, less the leakage of the state
after it. The clock table's transient gives the four CLK entries with D equal
to Q. The ``events`` job runs one more transient at each of the seven
transitions, with every event that switches no output in turn and Q checked
before each edge, and its 20 entries are indexed by the pin's own transition.

A toggle loop checks the sum. In ``tests/test_register_energy.py`` the
extracted register runs at tt_1p20V_25C with Q_N wired to D, and its energy
per cycle from both rails (less leakage and the loads' C VDD^2 / 2 per edge)
is compared with the Liberty's events of that loop: the mean of Q's CLK rise
and fall energy, the CLK fall entries of the two states with D unequal to Q,
and D's edges with CLK high. D's pin capacitance is counted with Q_N's load,
as a power tool counts it. When CLK falls with D unequal to Q, the master's
input node charges from the D net, which the CLK fall entries cannot see
because a source drives D when they are measured. At a CLK ramp of 100.1 ps
and a load of 6.84 fF the loop draws 35.59 fJ a cycle against the Liberty's
35.33 fJ (-0.7 %). With the whole clock event written on the CLK rise entry as
well, the Liberty's sum would be 56.3 % high. These are the test's printout in
``.ci/run`` on a clean clone of commit 0b6a379.

Sign-off
--------

In ``.ci/run`` on a clean clone of commit f719550 (882 s in all), signoff's
drc, lvs, pex, lef, abutment, original and rebuilt items pass for
wolt_dfrbp_1, and so do its 16 logic, 21 liberty and 120 arcs items at the
four corners. The arcs check re-simulates each setup, hold, recovery, removal
and pulse width at one grid point and finds the cell working at the table's
value and disturbed 30 % short of it. ``skew_dfrbp_1`` passes at every corner
(1.022 to 1.072). signoff takes the step between input vectors from the
Liberty. Both reset faults are caught: the RESET_B PMOS MP5 dropped from the
layout fails lvs, and dropped from the schematic and the layout fails logic at
tt_1p20V_25C, where Q stays at 1.2 V under reset. The char step of that run
took 373 s for the eight drawn cells at the four corners on 8 cores.

In ``.ci/run`` on a clean clone of commit 0b6a379, with every event written
once, the arcs check passes the register's energy items at the four corners.
It picks one ``when`` group of each input pin and compares rise plus fall
energy with ngspice within a factor of 1.35. At tt_1p20V_25C it gave 22.87 fJ
against 18.76 fJ for CLK under reset with D = 1, 0.221 fJ against 0.139 fJ
for RESET_B, and 40.36 fJ against 38.05 fJ for Q's CLK arc. For D with CLK
high the Liberty's sum is 0.070 fJ against 0.0002 fJ in signoff's run, and the
item passes. Both are under a hundredth of the clock's own entries, and we
have not looked further into the difference.
