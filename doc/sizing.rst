Sizing
======

Every WOLT cell is sized from one PMOS/NMOS width ratio s, one unit NMOS width
Wn and one NMOS channel length Ln. nand2_1 and nor2_1 add a 2-stack factor
(kn2 or kp2), and nand2_1 an NMOS stack length Ln2. In aoi21_1 and oai21_1
every device group (the series pair, the parallel pair and the lone B1 device
of each network) has its own width factor and its own length.
``wolt sweep-ratio`` chooses these values on schematic-level cells with the
kit's models and writes ``spec/template.yaml``.

The committed file was written by
``wolt sweep-ratio --vdd 1.2 --vdd-low 0.45 --wn 0.36 --jobs 8`` on a clean
clone of commit d046c5d, as its first line says. The run took 16,116
simulations in 2,321 s on 8 workers of an 8-core machine, which another run
with two flow threads shared for part of the time. The figures below come from
that run, either from the file or from the lines it printed, unless a
paragraph names another run.

Template
--------

.. list-table::
   :header-rows: 1

   * - Value
     - Chosen
     - Note
   * - s
     - 1.50
     - between s_bal at 0.45 V (1.471) and at 1.2 V (1.785), both at Ln
   * - Ln
     - 0.145 um
     - every NMOS of inv_1, nand2_1 and nor2_1 outside a stack
   * - Wn
     - 0.36 um
     - compared with 0.45 um below
   * - kn2
     - 1.45
     - nand2_1
   * - Ln2
     - 0.160 um
     - nand2_1's NMOS stack
   * - kp2
     - 1.95
     - nor2_1
   * - groups
     - per device group
     - aoi21_1 and oai21_1, in the next table

The PMOS of inv_1, nand2_1 and nor2_1 keeps the kit's minimum length of
0.13 um. Widths are snapped to the 5 nm grid, and the snapped value is the one
that both the schematic and the layout use. Every device below is one finger.
The footprints are the SIZE lines of ``lef/``.

.. list-table::
   :header-rows: 1

   * - Cell
     - NMOS W/L (um)
     - PMOS W/L (um)
     - Footprint (um)
   * - inv_1
     - 0.36/0.145
     - 0.54/0.13
     - 1.44 x 3.78
   * - nand2_1
     - 0.52/0.160 each
     - 0.54/0.13 each
     - 1.92 x 3.78
   * - nor2_1
     - 0.36/0.145 each
     - 1.055/0.13 each
     - 1.92 x 3.78

A group's width is its factor times Wn for an NMOS group and times s Wn for a
PMOS group. The start column is the point that the group search begins from
(below), given as width and length at s = 1.55 and Wn = 0.36 um.

.. list-table::
   :header-rows: 1

   * - Cell
     - Group
     - Devices
     - Factor
     - W/L (um)
     - Start W/L (um)
   * - aoi21_1
     - nA
     - series NMOS pair (A1, A2)
     - 1.2778
     - 0.46/0.175
     - 0.46/0.175
   * -
     - nB
     - lone NMOS (B1)
     - 0.9028
     - 0.325/0.160
     - 0.325/0.160
   * -
     - pA
     - parallel PMOS pair (A1, A2)
     - 2.2963
     - 1.24/0.160
     - 1.24/0.160
   * -
     - pB
     - lone PMOS (B1)
     - 1.8152
     - 0.98/0.130
     - 0.985/0.130
   * - oai21_1
     - nA
     - parallel NMOS pair (A1, A2)
     - 2.5222
     - 0.91/0.175
     - 0.89/0.165
   * -
     - nB
     - lone NMOS (B1)
     - 0.9028
     - 0.325/0.165
     - 0.36/0.165
   * -
     - pA
     - series PMOS pair (A1, A2)
     - 1.8638
     - 1.005/0.145
     - 1.04/0.145
   * -
     - pB
     - lone PMOS (B1)
     - 0.9498
     - 0.515/0.150
     - 0.53/0.150

aoi21_1's parallel PMOS pair sits at the single-finger limit of 1.24 um, and
the lone NMOS of both cells at the least width that the row can contact. The
drawn aoi21_1 is 2.40 x 3.78 um. oai21_1 is not drawn yet. The group sizing
loads aoi21_1's A pins more than its B1 pin. At tt_1p20V_25C the extracted
cell measures 3.186 fF on A1, 3.033 fF on A2 and 2.326 fF on B1 (the skew log
of ``benches/skew.py`` on a clean clone of commit f459ad6, below).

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
divided by twice the swing. That charge does not depend on the load, because
the models' charge is a state function of the terminal voltages.
tpLH and tpHL are taken from 50 % to 50 %, the ratio is formed within each
state, and the largest over pins and states is the cell's figure.

At the bench's own time step a single edge's charge carries an integration
error, and the errors of the two edges have opposite signs. For an inverter at
s = 1.75 and Ln = 0.15 um (1.2 V, tt, 25 C, 60 ps input transition, 7 ps
step) the rising edge moves 2.458 fC and the falling edge 2.444 fC, 0.6 %
apart. ``test_each_edge_moves_the_same_pin_charge`` asks for 0.1 % and stays
in as the listed miss ``tests:pin_charge_per_edge``. The pin capacitance uses
the sum of the two edges, which agrees within 0.1 % with a run at a 0.1 ps
step, where the edges move 2.452 and 2.453 fC
(``test_pin_charge_against_a_finer_time_step``). These charges come from the
decks of ``tests/test_benches.py`` run on a clean clone of commit 43462a9.

A run whose output has not reached its rail before the next edge, or whose
delay is longer than half the quiet window, fails. The largest time step is a
tenth of the shorter of the full ramp and the FO4 delay.
``tests/test_benches.py`` holds the bench's delays of the template inverter at
1.2 V, tt and 25 C within 1 % of a plain transient whose largest step is a
fiftieth. No kept run compares the two steps near threshold or on the other
cells.

How the sweep chooses
---------------------

The sweep judges each cell at the four corners and at two balance-only points
at 0.45 V and 125 C (tt and ss), and at all six again with every drawn length
one 5 nm step shorter and one step longer. That makes 18 points a cell, named
as in the template's skew table (``ss_0p45V_m40C+5nm``, for example).

A length step moves every drawn length of the cell together, NMOS and PMOS,
as a gate-length bias does. Ln, Ln2, the group lengths and the 0.13 um PMOS
all move. A length at the kit's minimum of 0.13 um moves only upward, and the
shorter step is left out for a cell whose lengths are all at 0.13 um. Each
step has its own ramp, taken from the FO4 chain of the template inverter with
its own lengths moved by the same step. Before commit d046c5d a step moved the
NMOS only.

#. The template inverter is swept from s = 0.6 to 3.0 in steps of 0.1 at tt,
   25 C at both supplies, for every Ln from 0.13 to 0.18 um on the 5 nm grid.
   s_bal is the first crossing of tpLH/tpHL = 1, interpolated linearly between
   the two bracketing points. An Ln without a crossing would be left out.
#. The inverter is judged at all 18 points on the 0.05 grid of s, from 0.15
   below the lower s_bal to 0.15 above the higher one at each Ln. The best s at
   each Ln is found, and the three best of those (s, Ln) pairs become
   candidates.
#. At each candidate nand2_1's kn2 and Ln2 and nor2_1's kp2 are searched, each
   cell on its own. A coarse grid (kn2 of 1.4, 1.8, 2.2 and 2.6 with Ln2 0,
   10 and 20 nm above Ln, kp2 of 1.2, 1.6, 2.0 and 2.4) is followed by moves
   of one value at a time, the factors in steps of 0.2, 0.1 and 0.05 and Ln2
   by 5 nm up to 30 nm above Ln, at most four moves a step. A move needs a
   better score.
#. At each candidate aoi21_1 and oai21_1 are searched by device group from
   the start point. A round tries the centre and, for each of the four groups,
   its factor one step up and down and its length 5 nm up and down, so at most
   17 points. The best of them becomes the centre only if it scores better.
   The factor step starts at 0.2 and goes to 0.1 and then 0.05 after a round
   without a better point or after four moves at one step. The search ends
   when the 0.05 step is used up in the same way, or after 8 rounds.
#. The candidate with the fewest cells over the 1.20 bound at any point wins,
   then the least worst skew, then the next worst.

Every score, in a cell's search and between candidates, counts the cells over
the bound first and then compares the worst figures, rounded to 0.005 so that
numerical noise in the worst figure does not outweigh a real gain in the next
worst one.

A group's factor keeps its width within one finger (0.96 um NMOS, 1.24 um
PMOS) and no narrower than the row can contact (0.325 um NMOS, 0.30 um PMOS),
and its length stays between 0.13 and 0.18 um. The start point's factors hold
at every candidate, so its widths follow the candidate's s. inv_1 and nand2_1
keep one finger per device, which bounds s to 3.40 and kn2 to 2.65 at
Wn = 0.36 um. The sweep prints the most simulations that the group searches
can take (13,932 over three candidates in this run) and, for each cell, the
points it tried and its rounds. The search is local and bounded by count, so it
finds a good point and not a proven best one.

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
Ln = 0.155 um. The third candidate below lies at that crossing, and it put the
most cells over the bound, because the hot points and the length steps count
as well as the two typical points.

Candidates
~~~~~~~~~~

The three candidates, in the order of the inverter's own score, and the worst
figure of each cell over its 18 points after the cell's search:

.. list-table::
   :header-rows: 1

   * - Candidate
     - inv_1
     - nand2_1
     - nor2_1
     - aoi21_1
     - oai21_1
     - Cells over 1.20
   * - s 1.65, Ln 0.150 um
     - 1.145
     - 1.230
     - 1.188
     - 1.253
     - 1.205
     - 3
   * - s 1.50, Ln 0.145 um
     - 1.155
     - 1.251
     - 1.190
     - 1.236
     - 1.197
     - 2
   * - s 1.85, Ln 0.155 um
     - 1.162
     - 1.301
     - 1.262
     - 1.250
     - 1.216
     - 4

The second candidate was chosen, because it left the fewest cells over the
bound. At the chosen candidate the searches ended as follows.

.. list-table::
   :header-rows: 1

   * - Cell
     - Result
     - Points
     - Rounds
   * - nand2_1
     - kn2 1.45, Ln2 Ln + 15 nm
     - 26
     -
   * - nor2_1
     - kp2 1.95
     - 10
     -
   * - aoi21_1
     - groups as in the template
     - 74
     - 7
   * - oai21_1
     - groups as in the template
     - 87
     - 7

The group searches at the other two candidates took 77 and 71 points
(aoi21_1) and 61 and 70 points (oai21_1) in 5 to 7 rounds. None reached the
cap of 8 rounds, so each ended when its 0.05 step was used up.

Schematic-level skew
~~~~~~~~~~~~~~~~~~~~

These are the 18 judged figures of each cell in the template's skew table,
each the worst over the cell's pins and side states. Figures over the bound are
in bold. At the chosen lengths:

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
     - 1.1157
     - 1.0623
     - 1.0133
     - 1.0916
     - 1.0702
     - 1.0448
   * - nand2_1
     - 1.0152
     - 1.0518
     - 1.0938
     - 1.1933
     - 1.1911
     - 1.0973
   * - nor2_1
     - 1.1455
     - 1.0733
     - 1.0042
     - 1.1047
     - 1.0947
     - 1.0753
   * - aoi21_1
     - 1.1986
     - 1.1952
     - 1.1550
     - 1.1136
     - 1.1721
     - 1.1555
   * - oai21_1
     - 1.1526
     - 1.1620
     - 1.1262
     - 1.1224
     - 1.1351
     - 1.1531

With every drawn length 5 nm shorter:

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
     - 1.1133
     - 1.0627
     - 1.0886
     - 1.0113
     - 1.1294
     - 1.1189
   * - nand2_1
     - 1.0124
     - 1.0487
     - 1.1715
     - 1.0777
     - **1.2515**
     - 1.1697
   * - nor2_1
     - 1.1444
     - 1.0759
     - 1.0939
     - 1.0289
     - 1.1692
     - 1.1709
   * - aoi21_1
     - 1.1840
     - **1.2058**
     - 1.1195
     - 1.0788
     - **1.2310**
     - **1.2203**
   * - oai21_1
     - 1.1143
     - 1.1841
     - 1.0719
     - 1.0951
     - 1.1925
     - 1.1952

With every drawn length 5 nm longer:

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
     - 1.1547
     - 1.0931
     - 1.0584
     - 1.1167
     - 1.0006
     - 1.0020
   * - nand2_1
     - 1.0578
     - 1.0205
     - 1.0232
     - **1.2117**
     - 1.1159
     - 1.0575
   * - nor2_1
     - 1.1900
     - 1.1073
     - 1.0908
     - 1.1298
     - 1.0086
     - 1.0171
   * - aoi21_1
     - **1.2362**
     - 1.1663
     - **1.2351**
     - 1.1423
     - 1.1335
     - 1.1132
   * - oai21_1
     - 1.1900
     - 1.1399
     - 1.1967
     - 1.1550
     - 1.1005
     - 1.1146

The first-release target is judged at the chosen lengths, and there every
swept cell meets the bound at all six points. nand2_1 (1.1933 at
ss_0p45V_m40C) and aoi21_1 (1.1986 at tt_1p20V_25C) come closest. oai21_1
reaches at most 1.1620 at the chosen lengths and 1.1967 at a step, so it meets
the bound at all 18 points at schematic level.

A 5 nm step moves the near-threshold figures by up to 0.12 (nand2_1 at
ss_0p45V_m40C) and the 1.2 V figures by up to 0.045. The shorter step raises
every cell's figure at tt_0p45V_125C, and the longer step raises every cell's
figure at tt_1p20V_25C, by 0.037 to 0.045. That spread puts two cells over the
bound at a step.

.. list-table::
   :header-rows: 1

   * - Cell
     - 5 nm shorter
     - 5 nm longer
     - Row of signoff/pending
   * - nand2_1
     - 1.2515 at tt_0p45V_125C
     - 1.2117 at ss_0p45V_m40C
     - plan:skew:nand2_1:-5nm and +5nm
   * - aoi21_1
     - 1.2058 at ss_1p20V_125C, 1.2310 at tt_0p45V_125C, 1.2203 at
       ss_0p45V_125C
     - 1.2362 at tt_1p20V_25C, 1.2351 at tt_0p45V_25C
     - plan:skew:aoi21_1:-5nm and +5nm

No candidate brought either cell under the bound at all 18 points. The least
worst figure over the three candidates was 1.2296 for nand2_1 (at s 1.65) and
1.2362 for aoi21_1 (the chosen candidate). The in-context FO4 chain of the
template inverter, judged by no row, gives tpLH/tpHL of 1.012, 0.995, 1.026,
1.040, 0.997 and 1.026 at the six points in the order of the tables.

On extracted netlists
~~~~~~~~~~~~~~~~~~~~~

``wolt char`` prints a balance summary of every characterised cell on its
extracted netlist, at the four corners and the two hot points, with the ramp
taken from the extracted wolt_inv_1's own FO4 chain. In ``make`` on a clean
clone of commit f459ad6 it gave:

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_1p20V_25C
     - ss_1p20V_125C
     - tt_0p45V_25C
     - ss_0p45V_m40C
     - tt_0p45V_125C
     - ss_0p45V_125C
   * - wolt_inv_1
     - 1.117
     - 1.064
     - 1.013
     - 1.090
     - 1.070
     - 1.045
   * - wolt_nand2_1
     - 1.021
     - 1.049
     - 1.091
     - 1.196
     - 1.183
     - 1.093
   * - wolt_nor2_1
     - 1.143
     - 1.071
     - 1.008
     - 1.106
     - 1.098
     - 1.078
   * - wolt_aoi21_1
     - 1.183
     - 1.191
     - 1.142
     - 1.115
     - 1.170
     - 1.155
   * - wolt_buf_2
     - 1.026
     - 1.016
     - 1.011
     - 1.018
     - 1.018
     - 1.048

Every timed cell is under 1.20 at the four corners and at both hot points.
inv_1, nand2_1 and nor2_1 lie within 0.009 of their schematic-level figures at
the same points. aoi21_1 lies up to 0.016 below them (1.183 against 1.1986 at
tt_1p20V_25C).

The skew log of ``benches/skew.py``, run as signoff runs it on the same clean
clone of commit f459ad6, gives the arcs behind aoi21_1's figure. Its worst arc
is B1 with A1 = 1, A2 = 0 at tt_1p20V_25C (1.183), against 1.112 with A1 = 0,
A2 = 1 and 1.095 with A1 = A2 = 0. At ss_1p20V_125C and ss_0p45V_m40C the A1
arc is the worst (1.192 and 1.115). Before the group sizing the same B1 arc of
the extracted aoi21_1 measured 1.275 at tt_1p20V_25C (signoff's skew_aoi21_1
log in ``.ci/run`` on a clean clone of commit d715f3d). The same skew log puts
wolt_dfrbp_1 at 1.025, 1.019, 1.071 and 1.016 at the four corners
(``doc/register.rst``). The in-context chain of the extracted wolt_inv_1 gives
tpLH/tpHL of 0.994, 0.978, 1.025 and 1.043 there. oai21_1 is not drawn yet,
so it has only the schematic-level figures above, and its skew row stays in
``signoff/pending``.

Unit width
----------

Wn = 0.36 um was kept after two runs of the former sweep, in which a length
step moved the NMOS only and aoi21_1 and oai21_1 had one stack factor per
network. The run at Wn = 0.36 um is
``wolt sweep-ratio --vdd 1.2 --vdd-low 0.45 --wn 0.36 --jobs 6`` on a clean
clone of commit 04fb64a (12,506 simulations), which chose s 1.55 and
Ln 0.145 um. The run at Wn = 0.45 um is
``wolt sweep-ratio --vdd 1.2 --vdd-low 0.45 --wn 0.45 --jobs 7`` at commit
15d85e5 (12,230 simulations), whose template says "with local changes"
because the sweep's log lay untracked in its clone. It chose s 1.40 and
Ln 0.140 um.

.. list-table::
   :header-rows: 1

   * - Worst skew over the 18 points
     - Wn 0.36 um (04fb64a)
     - Wn 0.45 um (15d85e5)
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

Both left the same cells over the bound and the same worst cell, and the
sweep's own ranking put 0.36 um ahead on the next worst cells (nor2_1 by
0.05). We therefore keep Wn = 0.36 um. The cost is drive, because at 0.45 um
every device is 25 % wider in the same footprint. Both fit single fingers.

Against the kit's cells
-----------------------

``doc/characterisation.rst`` compares each drawn cell with the kit's cell of
the same function at tt_1p20V_25C, at one input transition and one load. In
its run on a clean clone of commit bc56972, with the template at s 1.55, the
WOLT cells other than nor2_1 were slower into the same load than the kit's
and drew less energy and leakage. The kit's inverter is 0.74/1.12 um, against
0.36/0.54 um for inv_1 now. ``tests/test_benches.py`` holds the leakage
method's figures for the kit's inverter within 10 % of the 43.5 pW (A low) and
82.5 pW (A high) of the kit's typical Liberty.

The effective resistances
-------------------------

``tests/test_sweep.py`` compares s_bal with Rp/Rn per unit width of the
template inverter from the RC fit on the bench's own ramp. The fit takes two
lumped loads of two and six times the pin capacitance, so that the cell's own
output load drops out of the slope. The lecture's step into one load is printed beside it.

.. list-table::
   :header-rows: 1

   * - Supply
     - s_bal
     - Rp/Rn, ramp RC fit
     - Rp/Rn, step into one load (study)
   * - 1.2 V
     - 1.785
     - 1.810
     - 1.785
   * - 0.45 V
     - 1.471
     - 1.471
     - 1.476

The figures are those that
``tests/test_sweep.py::test_s_bal_against_effective_resistances`` printed on a
clean clone of commit 43462a9, with the inverter at s 1.50 and Ln 0.145 um.
The ramp fit agrees with s_bal within 1.4 % at 1.2 V and to the third decimal
at 0.45 V, and the test allows 10 %. The near-threshold case, a listed miss in
the first landing, passes.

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
which is the reverse short-channel effect that the sizing relies on. The PMOS
moves less (8 to 18 mV), and the PMOS of inv_1, nand2_1 and nor2_1 is drawn
at 0.13 um. ``tests/test_sweep.py`` compares the sweep's threshold at tt and
25 C with a plain ``.dc`` deck at both lengths within 5 mV.

The 0.45 V supply is therefore at threshold at tt, and below it at ss and
-40 C, where the FO4 delay of the extracted template inverter is 193.1 ns
(the skew log of ``benches/skew.py`` on a clean clone of commit f459ad6).
