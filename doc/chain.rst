Inverter chain
==============

``wolt chain`` sizes a chain of wolt_inv_1 from an input capacitance Cin to a
load Cload for the slower of its two input edges, builds the chain from the
extracted netlist and compares the prediction with ngspice at each corner. It
follows the part on inverter chains of the lecture "Transistor sizing for
asymmetric combinational circuits", in which the odd and the even stages of a
chain switch opposite edges and so take different efforts. Cin and Cload are
in units of C_inv, wolt_inv_1's C_in fitted on the edge of the uniform chain
at stage effort 4 at the same corner (``doc/effort.rst``). signoff runs the
same code as the bench ``chain`` with Cin 1 and Cload 64.

Delay model
-----------

Stage i has a size x_i, a whole multiple of wolt_inv_1, and an electrical
effort h_i = x_{i+1} / x_i. The last stage drives Cload as a capacitor, so its
h is Cload over its own C_in. A stage takes tau (g h_i + p) with the RC fit's
g and p of its output edge. For a rising chain input the odd stages' outputs
fall and take the falling-output g and p, and the even stages take the
rising-output ones. A falling input swaps them. The delay of the chain for an
input edge is the sum over its stages. ``tests/test_chain.py`` writes this sum
out term by term for a three-stage chain.

Sizing
------

For one input edge on its own, the chain is fastest where every stage has the
same stage effort g h, which is the lecture's method of equal stage efforts.
g differs between the parities, so h then differs between odd and even
stages. We keep one h for the odd stages and one for the even stages, whose
product over the chain is Cload / Cin, and choose them for the slower edge:

- If the slower edge at its own optimum is still the slower one, that optimum
  stands.
- Otherwise the two edges cross between the two optima, and the sizes are
  those of the crossing, where both edges take the same time. Two stages
  always land there, and their sizes then do not depend on g.

Every size is rounded to the nearest whole multiple of wolt_inv_1, at least
one, and the prediction is recomputed for the rounded chain. Only rounded
chains are printed, compared and built.

Candidates
----------

p holds the delay that the input edge causes, so effort values fitted on one
edge hold only at the stage effort of that edge. For a stage count N the
nominal stage effort is f = (Cload / Cin)^(1/N), and candidate N is sized and
predicted with C_in, tau, g and p that ``wolt.effort.stage_efforts`` fits on
the edge of the uniform chain at that f. The candidates are compared on their
own predictions of the rounded chain's slower edge. The search starts at the
count whose f is nearest 4 and its two neighbours, and adds the next count
outwards while the best lies at an end of those tried, up to eight counts.

Built chain
-----------

The deck instances wolt_inv_1's netlist once per stage with its multiplier
(the instance's m) and puts a capacitor of Cload times C_inv on the last
output. A straight ramp with the 20 % to 80 % time of the candidate's uniform
chain drives two shaping stages in series, and the second drives stage 1.
Each shaping stage has stage 1's size and is loaded to stage 1's electrical
effort, within half a gate, by the following stage and by side gates that
drive their own load, as in the uniform chain. Stage 1's input edge therefore
comes from a like stage, as the measured stage of the uniform chain has two
like stages before it.

One shaping stage was not enough. With one loaded shaping stage driven by
the ramp, stage 1's input edges at tt_1p20V_25C were 54.47 ps rising and
42.35 ps falling (20 % to 80 %), against a mean of 59.94 ps in the uniform
chain at f = 4, and stage 1's prediction lay 8.66 % above ngspice on a
falling input. With two shaping stages its input edges are 61.64 ps and
55.74 ps, and stage 1 lands within 2.2 %. The one-stage figures come from
``wolt chain --cin 1 --cload 64 --corner tt_1p20V_25C`` called from Python
with ``chain.SHAPING_STAGES`` set to 1, on the clone named under Results.

Gaps
----

A gap is the prediction's difference from the ngspice delay, in percent of
the ngspice delay, with every delay taken from 50 % to 50 %. For each input
edge we form three: the chain's total, the sum over its rising-output stages
and the sum over its falling-output stages. A rise-for-fall mix-up cancels
partly in the total but not in the per-edge sums. The bench prints
``gap_pct``, the largest magnitude among them, and ``stage_gap_pct``, the
largest single stage of either input edge. The specification bounds them at
5 % and 10 %. ``wolt chain`` exits with 1 when either is past its bound.

Results
-------

The tables come from ``wolt chain --cin 1 --cload 64 --jobs 2`` on a clean
clone of commit 74dae7b after ``make install cells extract``, which took 89 s.
``wolt chain --cin 1 --cload 64 --vdd-low`` on the same clone printed the same
figures for the two near-threshold corners.

=============  ======  =====  =========  ========  ======  ======  ======  ======  ========  ============  =============  ======
Corner         Stages  f      tau        C_in      g rise  g fall  p rise  p fall  Sizes     Rising input  Falling input
=============  ======  =====  =========  ========  ======  ======  ======  ======  ========  ============  =============  ======
tt_1p20V_25C   2       8      9.453 ps   1.269 fF  1.005   0.995   5.142   5.034   1 8       246.8 ps      246.8 ps
tt_1p20V_25C   3       4      8.098 ps   1.258 fF  1.026   0.974   4.305   4.348   1 4 16    201.6 ps      202.9 ps       chosen
tt_1p20V_25C   4       2.828  7.629 ps   1.254 fF  1.038   0.962   3.929   4.027   1 3 8 23  207.7 ps      208 ps
ss_1p20V_125C  2       8      12.19 ps   1.234 fF  0.989   1.011   5.125   4.956   1 8       317.2 ps      317.2 ps
ss_1p20V_125C  3       4      10.45 ps   1.224 fF  1.000   1.000   4.323   4.312   1 4 16    260.7 ps      260.8 ps       chosen
ss_1p20V_125C  4       2.828  9.854 ps   1.22 fF   1.008   0.992   3.952   4.003   1 3 8 23  268.4 ps      268.5 ps
tt_0p45V_25C   2       8      0.5439 ns  1.103 fF  1.001   0.999   9.815   9.523   1 8       19.21 ns      19.21 ns
tt_0p45V_25C   3       4      0.4857 ns  1.1 fF    1.003   0.997   6.939   6.729   1 4 16    15.73 ns      15.84 ns       chosen
tt_0p45V_25C   4       2.828  0.4484 ns  1.098 fF  1.000   1.000   6.242   6.039   1 3 8 23  16.09 ns      16.09 ns
ss_0p45V_m40C  2       8      18.28 ns   1.067 fF  1.042   0.958   11.333  11.314  1 8       706.3 ns      706.4 ns
ss_0p45V_m40C  3       4      16.3 ns    1.065 fF  1.061   0.939   7.843   7.836   1 4 17    575.8 ns      582.9 ns       chosen
ss_0p45V_m40C  4       2.828  14.9 ns    1.064 fF  1.065   0.935   7.074   7.022   1 3 8 23  588.4 ns      589.3 ns
=============  ======  =====  =========  ========  ======  ======  ======  ======  ========  ============  =============  ======

The delays are the predictions of each rounded candidate for a rising and a
falling chain input. Three stages are chosen at every corner, and the
two-stage candidate is the slowest everywhere. p at f = 8 is 15 to 45 % above
p at f = 4. Sized and predicted with the f = 4 values instead, the two-stage
chain works out at 14.41 ns at tt_0p45V_25C from the table, below the
three-stage chain's 15.84 ns, where its own values give 19.21 ns. C_inv is
1.258 fF, 1.224 fF, 1.100 fF and 1.065 fF at the four corners, so Cload is
80.54 fF, 78.35 fF, 70.39 fF and 68.19 fF.

Each cell below gives the predicted and the ngspice delay of the chosen chain
and the gap in percent, with both supplies side by side. Every stage has
h = 4, except at ss_0p45V_m40C, where the chain is 1, 4, 17, so stage 2 has
h = 4.25 and stage 3 has h = 3.765.

=====  ==============  ======  ====================  ====================  ====================  ====================
Input  Stage           Output  tt_1p20V_25C (ps)     ss_1p20V_125C (ps)    tt_0p45V_25C (ns)     ss_0p45V_m40C (ns)
=====  ==============  ======  ====================  ====================  ====================  ====================
rise   1               fall    66.77 / 68.23, -2.14  86.86 / 88.67, -2.04  5.205 / 5.199, +0.12  189 / 188.9, +0.03
rise   2               rise    68.08 / 67.95, +0.20  86.98 / 86.92, +0.07  5.32 / 5.329, -0.18   201.4 / 199.9, +0.77
rise   3               fall    66.77 / 68.15, -2.02  86.86 / 88.55, -1.91  5.205 / 5.264, -1.11  185.4 / 193.4, -4.13
rise   chain                   201.6 / 204.3, -1.32  260.7 / 264.1, -1.30  15.73 / 15.79, -0.39  575.8 / 582.2, -1.10
rise   rising-output           68.08 / 67.95, +0.20  86.98 / 86.92, +0.07  5.32 / 5.329, -0.18   201.4 / 199.9, +0.77
rise   falling-output          133.5 / 136.4, -2.08  173.7 / 177.2, -1.98  10.41 / 10.46, -0.50  374.4 / 382.3, -2.08
fall   1               rise    68.08 / 67.76, +0.47  86.98 / 86.68, +0.35  5.32 / 5.328, -0.16   197.1 / 197.2, -0.06
fall   2               fall    66.77 / 68.49, -2.51  86.86 / 89.01, -2.41  5.205 / 5.205, +0.00  192.8 / 190.9, +0.98
fall   3               rise    68.08 / 69.19, -1.61  86.98 / 88.42, -1.62  5.32 / 5.393, -1.36   193 / 201, -3.99
fall   chain                   202.9 / 205.5, -1.22  260.8 / 264.1, -1.24  15.84 / 15.93, -0.51  582.9 / 589.2, -1.07
fall   rising-output           136.2 / 137, -0.58    174 / 175.1, -0.65    10.64 / 10.72, -0.76  390.1 / 398.2, -2.05
fall   falling-output          66.77 / 68.49, -2.51  86.86 / 89.01, -2.41  5.205 / 5.205, +0.00  192.8 / 190.9, +0.98
=====  ==============  ======  ====================  ====================  ====================  ====================

Every stage lands within 4.2 % and every sum within 2.6 %. The falling-output
stages at 1.2 V run about 2 % slow, as the uniform chain at f = 4 already does
against its own fit (``doc/effort.rst``). The largest stage gaps are those of
the last stage at ss_0p45V_m40C (-4.13 % and -3.99 %), which is driven by
stage 2 at h = 4.25, above the f = 4 of the edge that its values were fitted
on.

==============================  ==============  ===============  ==============  ===============
Figure                          tt_1p20V_25C    ss_1p20V_125C    tt_0p45V_25C    ss_0p45V_m40C
==============================  ==============  ===============  ==============  ===============
gap_pct (at most 5 %)           2.51            2.41             0.76            2.08
stage_gap_pct (at most 10 %)    2.51            2.41             1.36            4.13
==============================  ==============  ===============  ==============  ===============

These are the figures of ``signoff sim signoff/wolt.toml chain`` on the same
clone, which equal the command's. Both rows are met at every corner.

Sized for the slower edge against the mean effort
-------------------------------------------------

The command also sizes the chosen stage count with the mean of the rise and
fall g and p in both parities, which gives one h for every stage, and
predicts and simulates that chain with the true values. For Cin 1 and
Cload 64 the difference in h between the parities is too small to survive
rounding at small sizes. At three corners both sizings round to 1, 4, 16. At
ss_0p45V_m40C, where wolt_inv_1's g is 1.061 rising and 0.939 falling, the
sizes for the slower edge are 1, 3.84, 16.7 before rounding against 1, 4, 16.
Stage 2 rounds back to 4, and the chain 1, 4, 17 is predicted 0.05 % faster
on its slower edge but is 0.86 % slower in ngspice.

With a larger Cin the rounding no longer hides the sizing. These runs are
``wolt chain --cin 8 --cload 512`` on the same clone, with ``--corner
ss_0p45V_m40C`` for wolt_inv_1 and with ``--cell
tests/cases/skewed_inverter.sp --corner tt_1p20V_25C`` for the skewed
inverter.

==================  =============  ===========  ==========  ====================  ====================
Inverter            Corner         For slower   Mean        Predicted slower      ngspice slower
                                   edge         effort      edge                  edge
==================  =============  ===========  ==========  ====================  ====================
wolt_inv_1, Cin 1   ss_0p45V_m40C  1 4 17       1 4 16      582.9 / 583.2 ns      589.2 / 584.2 ns
skewed, Cin 1       tt_1p20V_25C   1 4 17       1 4 16      220.0 / 220.4 ps      223.5 / 223.0 ps
wolt_inv_1, Cin 8   ss_0p45V_m40C  8 31 133     8 32 128    582.8 / 583.2 ns      582.2 / 584.2 ns
skewed, Cin 8       tt_1p20V_25C   8 29 139     8 32 128    219.7 / 220.4 ps      218.8 / 223.0 ps
==================  =============  ===========  ==========  ====================  ====================

The sizes for the slower edge give the stages whose slow output edge the
slower input makes (the rising outputs of odd stages for a falling input)
less electrical effort, and the others more. With Cin 8 the slower edge
gains 0.34 % in ngspice with wolt_inv_1 at ss_0p45V_m40C and 1.9 % with the
skewed inverter at tt_1p20V_25C, where the prediction expects only 0.07 % and
0.32 %. The skewed chain's last stage misses by 9.8 % there. It is driven by
stage 2 at h = 4.79, well above the f = 4 of its values.

Skewed inverter
---------------

``tests/cases/skewed_inverter.sp`` is a schematic inverter outside the
library with s = 1.0 and every length 0.13 um. On the balance bench with
wolt_inv_1's FO4 ramp its tpLH/tpHL is 1.426 at tt_1p20V_25C (88.01 ps
against 61.73 ps) and 1.377 at ss_1p20V_125C, from the balance bench of
``wolt.benches`` called from Python on the same clone. ``wolt chain --cin 1 --cload 64 --cell
tests/cases/skewed_inverter.sp --jobs 2`` on the same clone runs the same
search and comparison with it as the template, fitted under the name
wolt_inv_1 from a copy in the run folder because ``stage_efforts`` takes no
other subcircuit.

=============  ======  =====  =========  =========  ======  ======  ======  ======  ========  ============  =============  ======
Corner         Stages  f      tau        C_in       g rise  g fall  p rise  p fall  Sizes     Rising input  Falling input
=============  ======  =====  =========  =========  ======  ======  ======  ======  ========  ============  =============  ======
tt_1p20V_25C   2       8      10.14 ps   1.062 fF   1.069   0.931   5.222   4.874   1 8       263.8 ps      263.9 ps
tt_1p20V_25C   3       4      8.741 ps   1.051 fF   1.124   0.876   4.254   4.212   1 4 17    212 ps        220 ps         chosen
tt_1p20V_25C   4       2.828  8.229 ps   1.047 fF   1.157   0.843   3.872   3.929   1 3 8 23  221.1 ps      222.2 ps
ss_1p20V_125C  2       8      12.75 ps   1.02 fF    1.056   0.944   5.268   4.776   1 8       331 ps        331.2 ps
ss_1p20V_125C  3       4      11.01 ps   1.01 fF    1.107   0.893   4.298   4.167   1 4 17    267.2 ps      276.9 ps       chosen
ss_1p20V_125C  4       2.828  10.38 ps   1.005 fF   1.136   0.864   3.911   3.895   1 3 8 23  279.1 ps      280.3 ps
tt_0p45V_25C   2       8      0.7264 ns  0.8628 fF  1.014   0.986   9.567   9.352   1 8       25.34 ns      25.34 ns
tt_0p45V_25C   3       4      0.6321 ns  0.8595 fF  1.028   0.972   7.013   6.870   1 4 16    20.63 ns      20.87 ns       chosen
tt_0p45V_25C   4       2.828  0.5705 ns  0.8578 fF  1.030   0.970   6.537   6.377   1 3 8 23  21.19 ns      21.2 ns
ss_0p45V_m40C  2       8      28.72 ns   0.8235 fF  1.050   0.950   10.755  10.808  1 8       1078 ns       1078 ns
ss_0p45V_m40C  3       4      24.61 ns   0.8214 fF  1.072   0.928   7.911   7.938   1 4 17    874.9 ns      886.8 ns       chosen
ss_0p45V_m40C  4       2.828  21.9 ns    0.8204 fF  1.080   0.920   7.450   7.404   1 3 8 23  897.8 ns      899.2 ns
=============  ======  =====  =========  =========  ======  ======  ======  ======  ========  ============  =============  ======

On the edges of its own uniform chain at f = 4 the skewed inverter's g is
1.124 rising and 0.876 falling at tt_1p20V_25C, a ratio of 1.28 against the
ramp's 1.43. At 0.45 V its rising g is 6 % (tt) and 16 % (ss) above its
falling g.

=====  ==============  ======  ====================  ====================  ====================  ====================
Input  Stage           Output  tt_1p20V_25C (ps)     ss_1p20V_125C (ps)    tt_0p45V_25C (ns)     ss_0p45V_m40C (ns)
=====  ==============  ======  ====================  ====================  ====================  ====================
rise   1               fall    67.44 / 69.04, -2.33  85.22 / 87.15, -2.22  6.8 / 6.778, +0.33    286.7 / 286.5, +0.09
rise   2               rise    78.96 / 78.41, +0.70  99.09 / 98.5, +0.60   7.034 / 7.044, -0.15  306.9 / 303.4, +1.14
rise   3               fall    65.64 / 69.25, -5.21  82.91 / 87.26, -4.99  6.8 / 6.897, -1.41    281.4 / 294.4, -4.43
rise   chain                   212 / 216.7, -2.15    267.2 / 272.9, -2.09  20.63 / 20.72, -0.42  874.9 / 884.3, -1.05
rise   rising-output           78.96 / 78.41, +0.70  99.09 / 98.5, +0.60   7.034 / 7.044, -0.15  306.9 / 303.4, +1.14
rise   falling-output          133.1 / 138.3, -3.77  168.1 / 174.4, -3.60  13.6 / 13.67, -0.55   568.1 / 580.9, -2.20
fall   1               rise    76.5 / 76, +0.67      96.05 / 95.48, +0.59  7.034 / 7.047, -0.18  300.3 / 300.2, +0.01
fall   2               fall    69.35 / 70.89, -2.18  87.68 / 89.56, -2.10  6.8 / 6.778, +0.31    292.4 / 288.3, +1.44
fall   3               rise    74.19 / 76.62, -3.17  93.18 / 96.22, -3.16  7.034 / 7.172, -1.93  294.1 / 307.6, -4.40
fall   chain                   220 / 223.5, -1.55    276.9 / 281.3, -1.55  20.87 / 21, -0.62     886.8 / 896.1, -1.04
fall   rising-output           150.7 / 152.6, -1.26  189.2 / 191.7, -1.29  14.07 / 14.22, -1.06  594.3 / 607.8, -2.22
fall   falling-output          69.35 / 70.89, -2.18  87.68 / 89.56, -2.10  6.8 / 6.778, +0.31    292.4 / 288.3, +1.44
=====  ==============  ======  ====================  ====================  ====================  ====================

Its gap is 3.77 %, 3.60 %, 1.06 % and 2.22 % and its worst stage 5.21 %,
4.99 %, 1.93 % and 4.43 % at the four corners, within both bounds.

Planted fault
-------------

``tests/faults/chain_rise_fall.patch`` is a deliberate test bug. It makes
``wolt.chain.values`` return the falling-output g and p for both output
edges, so the optimiser sizes and predicts every rising-output stage with the
falling edge's values. It has two ``[[fault]]`` entries in
``signoff/wolt.toml``. ``chain_rise_fall`` must fail the row ``chain_gap``,
and ``chain_rise_fall_skewed`` runs ``wolt chain --cell
tests/cases/skewed_inverter.sp --corner tt_1p20V_25C`` from the patched copy
and must exit non-zero and print "is past its bound".

The fault moves the prediction of a rising-output stage at h = 4 by the
difference between the two edges' tau (4 g + p). The patched figures come
from ``wolt chain --cin 1 --cload 64 --jobs 2`` and the same command with the
skewed inverter, on a second clean clone of commit 74dae7b with the patch
applied, and for the library from ``signoff sim signoff/wolt.toml chain`` on
that clone, which gave the same figures.

==================  =============  =================  ===========  ============  ============  =============
Inverter            Corner         Rising-output      gap_pct      gap_pct       stage_gap     stage_gap
                                   stage shift        clean        patched       clean         patched
==================  =============  =================  ===========  ============  ============  =============
wolt_inv_1          tt_1p20V_25C   -1.9 %             2.51         2.51          2.51          3.50
wolt_inv_1          ss_1p20V_125C  -0.1 %             2.41         2.41          2.41          2.41
wolt_inv_1          tt_0p45V_25C   -2.2 %             0.76         2.90          1.36          3.48
wolt_inv_1          ss_0p45V_m40C  -4.1 %             2.08         4.55          4.13          4.96
skewed              tt_1p20V_25C   -11.8 %            3.77         12.28         5.21          13.30
skewed              ss_1p20V_125C  -11.3 %            3.60         11.72         4.99          12.69
skewed              tt_0p45V_25C   -3.3 %             1.06         4.35          1.93          5.19
skewed              ss_0p45V_m40C  -4.5 %             2.22         5.10          4.43          5.76
==================  =============  =================  ===========  ============  ============  =============

The skewed inverter's entry is caught. On the clean copy its command exits
with 0 and prints no miss, and on the patched copy it exits with 1 and prints
``chain_gap 12.28 % is past its bound of 5 %`` and ``chain_stage_gap 13.30 %
is past its bound of 10 %`` at tt_1p20V_25C.

The library's entry is not caught. wolt_inv_1's rise and fall effort nearly
agree on the in-context edge, so the fault moves a rising-output stage by
4.1 % at most, at ss_0p45V_m40C, where the patched gap is 4.55 %, under the
5 % bound. The fault also takes the chain there back to 1, 4, 16. We did not
change the bench or the bound to catch it, so ``wolt:faults:chain_rise_fall``
stays in ``signoff/pending`` with these shifts.

Bench time
----------

``signoff sim signoff/wolt.toml chain`` on the clean clone ran the four
corners at once on an eight-core machine that three other ngspice runs
shared, in 58 s. Each corner fits wolt_inv_1 at three stage efforts (2.83,
4 and 8, where the fit at 4 also gives C_inv) and runs two chain decks, the
chosen chain and the one sized with the mean effort. The benches' own
``bench time`` lines were:

=============  ==========
Corner         Bench time
=============  ==========
tt_1p20V_25C   38 s
ss_1p20V_125C  37 s
tt_0p45V_25C   38 s
ss_0p45V_m40C  55 s
=============  ==========
