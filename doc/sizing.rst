Sizing
======

Every WOLT cell is sized from one PMOS/NMOS width ratio s, one unit NMOS width
Wn, one NMOS channel length Ln, and per cell the 2-stack factors kn2 and kp2
and the NMOS stack length Ln2. Every PMOS keeps the kit's minimum length of
0.13 um. ``wolt sweep-ratio`` chooses these values on schematic-level cells
with the kit's models and writes ``spec/template.yaml``. The committed file was
written by ``wolt sweep-ratio --vdd 1.2 --vdd-low 0.45 --wn 0.36 --jobs 6`` on a
clean clone of commit 04fb64a, as its first line says (12,506 simulations,
1,882 s on 6 workers of an 8-core machine that other runs shared). The figures
below come from that run, either from the file or from the lines the run
printed (s_bal at each Ln, the candidates and the thresholds), unless a
paragraph names another run. The run before it, at commit ffa8639, chose the
same template and gave every skew, s_bal and candidate figure equal to these;
the later run added the thresholds at the chosen Ln.

Template
--------

.. list-table::
   :header-rows: 1

   * - Value
     - Chosen
     - Note
   * - s
     - 1.55
     - between s_bal at 1.2 V (1.785) and at 0.45 V (1.471), both at Ln
   * - Ln
     - 0.145 um
     - every NMOS outside a stack
   * - Wn
     - 0.36 um
     - compared with 0.45 um below
   * - kn2
     - nand2_1 1.75, aoi21_1 1.45, oai21_1 1.80
     -
   * - kp2
     - nor2_1 1.95, aoi21_1 1.75, oai21_1 1.70
     -
   * - Ln2
     - nand2_1 0.150 um, aoi21_1 0.155 um, oai21_1 0.145 um
     - NMOS 2-stacks

The device widths are 0.36/0.56 um for inv_1 and 0.63/0.56 um for nand2_1, at
lengths 0.145/0.13 um and 0.15/0.13 um. Both cells keep the kit's footprints
(1.44 and 1.92 um wide).

Why the bench changed
---------------------

The first template (s = 2.4, Ln = 0.13 um, Wn = 0.36 um) was written by
``wolt sweep-ratio --vdd 1.2 --vdd-low 0.45 --wn 0.36 --jobs 6`` at commit
a65d73e. It was chosen on a bench that drove each pin through two template
inverters and loaded it with one inverter whose output was left open, and on
that bench its cells looked balanced near threshold. The repaired bench
(``wolt/benches.py``) finds them badly skewed there. Its figures below are the
skew_inv_1 and skew_nand2_1 items of ``signoff run signoff/wolt.toml --only
spec`` on a clean clone of commit ffa8639, the last commit with the first
template, after ``wolt build inv_1 nand2_1`` and ``signoff extract`` of both
cells. The first bench's figures are those of the first template's skew table.

.. list-table::
   :header-rows: 1

   * - Cell and bench
     - tt_1p20V_25C
     - ss_1p20V_125C
     - tt_0p45V_25C
     - ss_0p45V_m40C
   * - inv_1, first bench, schematic
     - 1.0991
     - 1.1222
     - 1.0042
     - 1.0954
   * - inv_1, repaired bench, extracted
     - 1.2045
     - 1.2572
     - 1.6275
     - 1.6053
   * - nand2_1, first bench, schematic
     - 1.0950
     - 1.1035
     - 1.1918
     - 1.1948
   * - nand2_1, repaired bench, extracted
     - 1.0222
     - 1.0322
     - 1.7832
     - 1.5959

The repaired bench drives both edges with equal ramps because a timing tool
reads a cell's delays from Liberty tables at equal input transitions, and at
that view the first template was badly skewed near threshold.

The balance bench
-----------------

Each input pin is driven by a straight ramp, the same for both edges, whose
20 % to 80 % time is the FO4 output transition of the template inverter at
that point. That transition is the mean of the rise and fall of the third stage
of a five-stage chain in which every stage drives the next and three side
loads, and every side load drives four more inverters, so that no load switches
with an open output. The other inputs sit at a sensitising side state, each
state on its own copy of the cell. The output drives a capacitor of four times
the pin capacitance, which a first run finds as the charge over both full edges
divided by twice the swing. That charge does not depend on the load, because the
models' charge is a state function of the terminal voltages, and
``tests/test_benches.py`` holds the two edges of the inverter to 0.1 % of each
other.
tpLH and tpHL are taken from 50 % to 50 %, the ratio is formed within each
state, and the largest over pins and states is the cell's figure.

A run whose output has not reached its rail before the next edge, or whose
delay is longer than half the quiet window, fails. The largest time step is a
tenth of the shorter of the ramp and the FO4 delay. ``tests/test_benches.py``
holds the bench's delays of the template inverter at 1.2 V, tt and 25 C within
1 % of a plain transient whose largest step is a fiftieth. No kept run compares
the two steps near threshold or on the other cells.

How the sweep chooses
---------------------

The sweep judges each cell at the four corners, at two balance-only points at
0.45 V and 125 C (tt and ss), and at all of those again with every NMOS length
one 5 nm step shorter and one longer. The shorter step is left out at
Ln = 0.13 um, where the models have no shorter device. That makes 18 points a
cell. Each point has its own ramp, from the chain of its own template inverter.

#. The template inverter is swept from s = 0.6 to 3.0 in steps of 0.1 at tt,
   25 C at both supplies, for every Ln from 0.13 to 0.18 um on the 5 nm grid.
   s_bal is the first crossing of tpLH/tpHL = 1, interpolated linearly between
   the two bracketing points. An Ln without a crossing would be left out.
#. The inverter is judged at all 18 points on the 0.05 grid of s, from 0.15
   below the lower s_bal to 0.15 above the higher one at each Ln. The best s at
   each Ln is found, and the three best of those (s, Ln) pairs become
   candidates.
#. At each candidate the stack factors of nand2_1, nor2_1, aoi21_1 and oai21_1
   (and the extra NMOS stack length, 0 to 30 nm) are searched for each cell on
   its own, from a coarse grid and then by moves of one factor at a time in
   steps of 0.2, 0.1 and 0.05, at most four moves a step. A move needs a
   better score.
#. The candidate with the fewest cells over the 1.20 bound at any point wins,
   then the least worst skew, then the next worst.

The search is local and bounded by count, so it finds a good point and not a
proven best one. inv_1 and nand2_1 keep one finger per device, which bounds s
to 3.40 and kn2 to 2.65 at Wn = 0.36 um.

s_bal against Ln
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Ln (um)
     - s_bal at 1.2 V
     - s_bal at 0.45 V
   * - 0.130
     - 1.772
     - 1.062
   * - 0.135
     - 1.775
     - 1.188
   * - 0.140
     - 1.781
     - 1.316
   * - 0.145
     - 1.785
     - 1.471
   * - 0.150
     - 1.789
     - 1.635
   * - 0.155
     - 1.792
     - 1.791
   * - 0.160
     - 1.795
     - 1.966
   * - 0.165
     - 1.796
     - 2.146
   * - 0.170
     - 1.796
     - 2.314
   * - 0.175
     - 1.794
     - 2.494
   * - 0.180
     - 1.792
     - 2.675

At the minimum length the near-threshold balancing ratio is far below the
nominal one, as the lecture finds (Transistor sizing for asymmetric
combinational circuits, logical effort of asymmetric gates). A longer NMOS has
a lower threshold in the kit's models, so s_bal at 0.45 V rises by about 0.032
per nm of Ln while the nominal one stays near 1.79, and the two meet at about
Ln = 0.155 um. The sweep does not take that crossing, because the hot points and
the length steps count as well as the two typical points.

The candidates were (s 1.40, Ln 0.140 um), (1.55, 0.145) and (1.75, 0.150),
with inverter worsts of 1.163, 1.169 and 1.181. With their cells searched, the
worst cells were 1.420, 1.395 and 1.412 (oai21_1 each time), and the second
candidate was chosen.

Schematic-level skew
~~~~~~~~~~~~~~~~~~~~

At the chosen lengths:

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
     - 1.091
     - 1.038
     - 1.038
     - 1.064
     - 1.095
     - 1.071
   * - nand2_1
     - 1.146
     - 1.105
     - 1.143
     - 1.103
     - 1.187
     - 1.115
   * - nor2_1
     - 1.119
     - 1.048
     - 1.024
     - 1.081
     - 1.121
     - 1.101
   * - aoi21_1
     - 1.295
     - 1.214
     - 1.158
     - 1.198
     - 1.254
     - 1.230
   * - oai21_1
     - 1.350
     - 1.309
     - 1.256
     - 1.252
     - 1.293
     - 1.217

With every NMOS length one step away, the worst figures are:

.. list-table::
   :header-rows: 1

   * - Cell
     - 5 nm shorter
     - 5 nm longer
   * - inv_1
     - 1.156 (tt_0p45V_125C)
     - 1.169 (ss_0p45V_m40C)
   * - nand2_1
     - 1.260 (tt_0p45V_125C)
     - 1.232 (ss_0p45V_m40C)
   * - nor2_1
     - 1.199 (ss_0p45V_125C)
     - 1.218 (ss_0p45V_m40C)
   * - aoi21_1
     - 1.333 (tt_0p45V_125C)
     - 1.356 (ss_0p45V_m40C)
   * - oai21_1
     - 1.382 (tt_0p45V_125C)
     - 1.395 (ss_0p45V_m40C)

At the chosen lengths inv_1, nand2_1 and nor2_1 meet the bound at all six
points. A 5 nm step moves the near-threshold figures by about 0.1, shorter
towards the hot points and longer towards ss_0p45V_m40C. That spread puts
nand2_1 and nor2_1 over the bound one step away. aoi21_1 and oai21_1 miss at
the chosen lengths already. The template keeps only each cell's worst figure
at a point, not the arc or side state behind it. On the extracted aoi21_1 at
tt_1p20V_25C the B1 arc measured 1.019 with A1 = A2 = 0, 1.198 with A1 = 0,
A2 = 1 and 1.275 with A1 = 1, A2 = 0 (signoff's skew_aoi21_1 log in
``.ci/run`` on a clean clone of commit d715f3d). oai21_1 is not drawn yet. The
four misses are rows of ``signoff/pending`` with their values. The in-context
FO4 chain of the template inverter, judged by no row, gives tpLH/tpHL of 1.004,
0.987, 1.024, 1.041, 0.992 and 1.022 at the six points.

On extracted netlists
~~~~~~~~~~~~~~~~~~~~~

signoff runs the same bench as skew_inv_1 and skew_nand2_1 on the netlists
that it extracts, each at the corner it runs at, with the ramp taken from the
extracted wolt_inv_1's own FO4 chain. In ``.ci/run`` on a clean clone of
commit d715f3d, the logs of skew_inv_1 and skew_nand2_1 give:

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_1p20V_25C
     - ss_1p20V_125C
     - tt_0p45V_25C
     - ss_0p45V_m40C
   * - wolt_inv_1
     - 1.091
     - 1.040
     - 1.038
     - 1.062
   * - wolt_nand2_1
     - 1.150
     - 1.110
     - 1.138
     - 1.105
   * - in-context chain, tpLH/tpHL
     - 0.985
     - 0.969
     - 1.023
     - 1.045

Both rows pass the 1.20 bound at every corner. The extracted figures lie within
0.01 of the schematic-level ones at the same corners.

Unit width
----------

The same sweep was run at Wn = 0.45 um
(``wolt sweep-ratio --vdd 1.2 --vdd-low 0.45 --wn 0.45 --jobs 7`` at commit
15d85e5, 12,230 simulations). That run's template says "with local changes"
because the sweep's log lay untracked in its clone. It chose s 1.40 and
Ln 0.140 um.

.. list-table::
   :header-rows: 1

   * - Worst skew over the 18 points
     - Wn 0.36 um
     - Wn 0.45 um
   * - inv_1
     - 1.169
     - 1.162
   * - nand2_1
     - 1.260
     - 1.264
   * - nor2_1
     - 1.218
     - 1.267
   * - aoi21_1
     - 1.356
     - 1.367
   * - oai21_1
     - 1.395
     - 1.396
   * - cells over 1.20
     - 4
     - 4

Both leave the same cells over the bound and the same worst cell, and the
sweep's own ranking puts 0.36 um ahead on the next worst cells (nor2_1 by
0.05). We therefore keep Wn = 0.36 um. The cost is drive: at 0.45 um every
device is 25 % wider in the same footprint. Both fit single fingers.

Against the kit's cells
-----------------------

``doc/characterisation.rst`` compares each drawn cell with the kit's cell of
the same function at tt_1p20V_25C, at one input transition and one load. At
Wn = 0.36 um the WOLT cells other than nor2_1 are slower into the same load
than the kit's, whose inverter is 0.74/1.12 um against our 0.36/0.56 um, and
they draw less energy and leakage. ``tests/test_benches.py`` holds the leakage
method's figures for the kit's inverter within 10 % of the 43.5 pW (A low) and
82.5 pW (A high) of the kit's typical Liberty.

The effective resistances
-------------------------

``tests/test_sweep.py`` compares s_bal with Rp/Rn per unit width of the
template inverter from the RC fit on the bench's own ramp: two lumped loads,
two and six times the pin capacitance, so that the cell's own output load drops
out of the slope. The lecture's step into one load is printed beside it.

.. list-table::
   :header-rows: 1

   * - Supply
     - s_bal
     - Rp/Rn, ramp RC fit
     - Rp/Rn, step into one load (study)
   * - 1.2 V
     - 1.785
     - 1.804
     - 1.780
   * - 0.45 V
     - 1.471
     - 1.452
     - 1.460

The figures are those that
``tests/test_sweep.py::test_s_bal_against_effective_resistances`` printed in
``.ci/run`` on a clean clone of commit d715f3d. The two agree within 1.3 % at
both supplies. The near-threshold case, a listed miss in the first landing, now
passes.

Thresholds
----------

The constant-current threshold is taken at 100 nA times W/L with abs(VDS) =
50 mV and W = 1 um, at the kit's minimum length and at the chosen Ln. The
criterion current scales with 1/L, so the two lengths are judged alike.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS, 0.13 um
     - NMOS, 0.145 um
     - PMOS, 0.13 um
     - PMOS, 0.145 um
   * - tt_1p20V_25C, tt_0p45V_25C
     - 0.453 V
     - 0.429 V
     - 0.451 V
     - 0.443 V
   * - ss_1p20V_125C
     - 0.448 V
     - 0.420 V
     - 0.448 V
     - 0.433 V
   * - ss_0p45V_m40C
     - 0.550 V
     - 0.530 V
     - 0.568 V
     - 0.550 V

The NMOS at Ln = 0.145 um has a threshold 20 to 28 mV lower than at 0.13 um,
which is the reverse short-channel effect that the sizing relies on. The
PMOS moves less (8 to 18 mV), and every PMOS outside a stack is drawn at
0.13 um. ``tests/test_sweep.py`` compares the sweep's threshold at tt and
25 C with a plain ``.dc`` deck at both lengths within 5 mV.

The 0.45 V supply is therefore at threshold at tt, and below it at ss and
-40 C, where the FO4 delay of the template inverter is 191.5 ns (its schematic
FO4 chain in ``python -m wolt.flipflop`` on a clean clone of commit d715f3d,
``doc/register.rst``).
