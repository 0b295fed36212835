Logical effort
==============

``wolt effort`` measures the logical effort g and the parasitic delay p of
every timed cell, for the rising and for the falling output, at each corner of
the specification. It follows the method of the lecture "Transistor sizing for
asymmetric combinational circuits" (logical effort of asymmetric gates) on the
extracted netlists, and checks each figure with a second fit that models the
load differently. Every figure is in units of tau, the delay unit of
wolt_inv_1 at the same corner, so no figure is carried from one corner to
another.

Method
------

Every input is the balance bench's ramp, a straight edge whose 20 % to 80 %
time is the FO4 output transition of wolt_inv_1's in-context chain at that
corner. Delays are taken from 50 % to 50 %. A pin with several sensitising side
states (aoi21_1's B1) is measured in the state that the balance bench finds
slowest for it, the one with the largest mean of tpLH and tpHL.

- C_in of a pin is the charge into it from the start of the ramp to the
  ramp's 50 % point, over half the swing, as the mean of both edges. The
  output drives four times the pin capacitance meanwhile. In the deck the pin
  current charges an ideal 1 fF capacitor, because a measure that integrates
  the current after the run reads about 1 % low at the bench's time step.
- tau is wolt_inv_1's change of 50 % delay per unit of its own C_in, from the
  RC fit below, as the mean of its rising and falling slopes. The inverter's
  mean g is therefore 1 by construction.
- **RC fit.** The cell drives lumped capacitors of 2 and 6 times its pin
  capacitance. Its effective resistance is
  R = (t50(C2) - t50(C1)) / (ln 2 (C2 - C1)), so g = ln 2 R C_in / tau, and p
  is t50 extrapolated to zero load over tau.
- **Fanout fit.** The cell drives h = 1 to 8 copies of itself on the same pin
  and side state, each copy's output loaded by four times the pin capacitance.
  The least-squares slope of t50 against h over tau is g, and the intercept
  over tau is p. The residual is the largest distance of a point from the
  line, in percent of that point's delay.

Both fits see the same ramp and the same tau, so they differ only in the load.
The decks also take the balance bench's window and time step. The window
matters beyond letting the outputs settle. A stack can leave an inner node a
threshold away from the rail, such as aoi21_1's PMOS midpoint after A1 rises,
which then creeps on for many FO4 delays (about 0.44 V 1 ns after the edge
and 0.33 V 20 ns after it at tt_1p20V_25C), and the next edge starts from
where it stands. With a window three times as long, aoi21_1's g gap at
tt_1p20V_25C reads 12.9 % instead of 12.0 %.

Two more columns are printed for the study, and nothing judges them:

- **g step** is the lecture's step into one capacitor of four times the pin
  capacitance (an edge of 1/50 of the FO4 delay), with t50 / (ln 2 C) as R,
  relative to wolt_inv_1 measured the same way. R then holds the cell's own
  parasitic delay, so this column reads high for a cell with a large p
  (buf_2).
- **estimate** is the lecture's hand estimate from the drawn sizes and the
  s_bal of that supply in ``spec/template.yaml``. Resistance goes as length
  over width, a PMOS is s_bal times as resistive as an NMOS of the same size,
  and every gate, drain and source counts its width as capacitance, against an
  inverter balanced at s_bal. For wolt_inv_1 this is the lecture's
  (1 + s) / (1 + s_bal) for the falling output and
  s_bal (1 + s) / (s (1 + s_bal)) for the rising one, with p equal to g. For
  buf_2, p also holds the first stage driving its own drains and the second
  stage's gates.

signoff runs ``benches/effort.py`` as ``effort_CELL`` for every drawn timed
cell, on the netlist that it extracts, at each corner. The bench measures the
corner's own chain, ramp and tau before the cell, and prints ``g_gap_pct`` and
``p_gap_pct``, the largest difference of the fanout fit from the RC fit in
percent of the RC fit, over every pin and both edges. The specification bounds
them at 10 % and 25 %.

Results
-------

The tables come from ``wolt effort inv_1 nand2_1 nor2_1 aoi21_1 buf_2 --jobs
2`` on a clean clone of commit b6ceeee after ``make install cells extract``,
which took 126 s on two workers. FO is the fanout fit. The command also prints
C_in, the residual and the two study columns for every row.

The effort_CELL benches of signoff's spec check in ``.ci/run`` on a clean clone
of commit a8973a3 printed the same largest gaps to the last digit: g 7.22,
9.34, 4.64, 12.04 and 8.63 % and p 4.93, 3.56, 3.53, 5.42 and 1.70 % for inv_1,
nand2_1, nor2_1, aoi21_1 and buf_2.

=============  =========  ==============  =============
Corner         tau        FO4 delay       ramp 20-80 %
=============  =========  ==============  =============
tt_1p20V_25C   6.603 ps   68.02 ps        60.03 ps
ss_1p20V_125C  8.568 ps   87.69 ps        77.66 ps
tt_0p45V_25C   367.4 ps   5264 ps         3372 ps
ss_0p45V_m40C  11.82 ns   193.1 ns        117.4 ns
=============  =========  ==============  =============

============  =============  ===============  =========  =========  =========  =========  =========  =========  =========  =========
Cell          Corner         Pin              g rise RC  g rise FO  g fall RC  g fall FO  p rise RC  p rise FO  p fall RC  p fall FO
============  =============  ===============  =========  =========  =========  =========  =========  =========  =========  =========
wolt_inv_1    tt_1p20V_25C   A                1.095      1.100      0.905      0.970      5.337      5.165      5.191      4.935
wolt_inv_1    ss_1p20V_125C  A                1.048      1.059      0.952      1.013      5.290      5.101      5.160      4.927
wolt_inv_1    tt_0p45V_25C   A                0.991      0.996      1.009      1.008      7.405      7.388      7.471      7.454
wolt_inv_1    ss_0p45V_m40C  A                1.093      1.100      0.907      0.904      8.700      8.685      8.517      8.506
wolt_nand2_1  tt_1p20V_25C   A (B=1)          1.358      1.297      1.425      1.558      5.993      5.880      5.641      5.507
wolt_nand2_1  tt_1p20V_25C   B (A=1)          1.335      1.323      1.402      1.523      6.721      6.491      6.093      6.021
wolt_nand2_1  ss_1p20V_125C  A (B=1)          1.298      1.244      1.470      1.602      5.943      5.827      5.634      5.506
wolt_nand2_1  ss_1p20V_125C  B (A=1)          1.282      1.285      1.453      1.566      6.635      6.398      6.130      6.059
wolt_nand2_1  tt_0p45V_25C   A (B=1)          1.199      1.195      1.395      1.419      8.043      8.006      7.785      7.740
wolt_nand2_1  tt_0p45V_25C   B (A=1)          1.150      1.111      1.327      1.377      8.339      8.313      8.707      8.699
wolt_nand2_1  ss_0p45V_m40C  A (B=1)          1.314      1.321      1.000      1.002      9.402      9.370      8.439      8.424
wolt_nand2_1  ss_0p45V_m40C  B (A=1)          1.257      1.230      0.948      0.973      9.626      9.604      9.211      9.199
wolt_nor2_1   tt_1p20V_25C   A (B=0)          1.601      1.665      1.250      1.289      6.267      6.199      6.714      6.514
wolt_nor2_1   tt_1p20V_25C   B (A=0)          1.619      1.693      1.258      1.259      5.849      5.730      6.024      5.908
wolt_nor2_1   ss_1p20V_125C  A (B=0)          1.531      1.586      1.315      1.376      6.186      6.120      6.833      6.592
wolt_nor2_1   ss_1p20V_125C  B (A=0)          1.545      1.614      1.321      1.322      5.755      5.636      6.059      5.955
wolt_nor2_1   tt_0p45V_25C   A (B=0)          1.423      1.484      1.377      1.326      8.896      8.881      8.996      8.960
wolt_nor2_1   tt_0p45V_25C   B (A=0)          1.484      1.519      1.420      1.409      8.048      7.993      8.469      8.424
wolt_nor2_1   ss_0p45V_m40C  A (B=0)          1.485      1.538      1.232      1.189      10.175     10.168     9.779      9.750
wolt_nor2_1   ss_0p45V_m40C  B (A=0)          1.549      1.574      1.272      1.266      9.479      9.432      9.459      9.422
wolt_aoi21_1  tt_1p20V_25C   A1 (A2=1, B1=0)  2.471      2.660      2.636      2.664      7.735      7.603      8.684      8.298
wolt_aoi21_1  tt_1p20V_25C   A2 (A1=1, B1=0)  2.428      2.721      2.598      2.606      8.557      8.272      9.172      8.823
wolt_aoi21_1  tt_1p20V_25C   B1 (A1=1, A2=0)  1.675      1.733      1.343      1.357      6.779      6.662      6.133      6.042
wolt_aoi21_1  ss_1p20V_125C  A1 (A2=1, B1=0)  2.337      2.500      2.773      2.870      7.576      7.459      9.063      8.572
wolt_aoi21_1  ss_1p20V_125C  A2 (A1=1, B1=0)  2.301      2.565      2.738      2.807      8.354      8.094      9.610      9.154
wolt_aoi21_1  ss_1p20V_125C  B1 (A1=1, A2=0)  1.586      1.639      1.431      1.445      6.630      6.520      6.228      6.149
wolt_aoi21_1  tt_0p45V_25C   A1 (A2=1, B1=0)  1.775      1.846      1.814      1.759      9.173      9.145      8.854      8.782
wolt_aoi21_1  tt_0p45V_25C   A2 (A1=1, B1=0)  1.711      1.754      1.741      1.705      9.501      9.474      9.691      9.637
wolt_aoi21_1  tt_0p45V_25C   B1 (A1=1, A2=0)  1.325      1.346      1.050      1.044      8.242      8.199      7.849      7.838
wolt_aoi21_1  ss_0p45V_m40C  A1 (A2=1, B1=0)  1.280      1.306      1.064      1.042      9.134      9.136      8.601      8.582
wolt_aoi21_1  ss_0p45V_m40C  A2 (A1=1, B1=0)  1.230      1.237      1.017      1.009      9.287      9.291      9.313      9.295
wolt_aoi21_1  ss_0p45V_m40C  B1 (A1=1, A2=0)  0.980      0.991      0.785      0.780      8.917      8.898      8.713      8.698
wolt_buf_2    tt_1p20V_25C   A                0.637      0.646      0.552      0.599      10.716     10.565     11.550     11.354
wolt_buf_2    ss_1p20V_125C  A                0.617      0.628      0.568      0.613      10.859     10.707     11.342     11.154
wolt_buf_2    tt_0p45V_25C   A                0.505      0.524      0.522      0.538      15.477     15.366     15.151     15.044
wolt_buf_2    ss_0p45V_m40C  A                0.484      0.496      0.358      0.367      17.009     16.941     17.440     17.373
============  =============  ===============  =========  =========  =========  =========  =========  =========  =========  =========

p is large beside the textbook's 1 because the ramp is slow against tau. The
output reaches 50 % only once the input has gone well past its own 50 % point,
and that part of the delay does not grow with the load, so it lands in p.

Agreement of the fits
---------------------

The largest gaps of the fanout fit from the RC fit, in percent of the RC fit,
are given as g / p. ``benches/effort.py``, run in signoff's environment at each
corner, printed the same figures.

============  ============  =============  ============  =============
Cell          tt_1p20V_25C  ss_1p20V_125C  tt_0p45V_25C  ss_0p45V_m40C
============  ============  =============  ============  =============
wolt_inv_1    7.2 / 4.9     6.5 / 4.5      0.5 / 0.2     0.6 / 0.2
wolt_nand2_1  9.3 / 3.4     9.0 / 3.6      3.8 / 0.6     2.6 / 0.3
wolt_nor2_1   4.6 / 3.0     4.6 / 3.5      4.3 / 0.7     3.6 / 0.5
wolt_aoi21_1  12.0 / 4.4    11.4 / 5.4     4.0 / 0.8     2.1 / 0.2
wolt_buf_2    8.6 / 1.7     7.9 / 1.7      3.8 / 0.7     2.7 / 0.4
============  ============  =============  ============  =============

Every p agrees within 5.4 %. Every g agrees within the 10 % bound except
aoi21_1's at 1.2 V, where the A2 pin's rising output misses by 12.0 % (tt) and
11.4 % (ss), so the row ``effort_aoi21_1_g`` stays pending.

The cause is the load model. The RC fit's load is a linear capacitor, and its
g takes one C_in per pin, the mean of both input edges. A fanout copy presents
the capacitance of the edge that it sees, and more Miller charge the slower
that edge is, because its own output has moved further by the time its input
reaches 50 %. At tt_1p20V_25C aoi21_1's A2 takes 2.568 fF to the 50 % point on
a rising edge and 2.294 fF on a falling one, a mean of 2.431 fF. Driven by the
cell's own rising output, each copy presents 2.66 fF at h = 1 and up to
2.75 fF at h = 5, and 2.723 fF from the slope over all eight, which is 12 %
above the mean. nand2_1's A shows the same effect at 9.3 % with 1.446 fF
rising and 1.654 fF falling. At 0.45 V both the edge asymmetry and the Miller
share are small, and every gap there is under 5 %.

FO4 delay and tau
-----------------

For wolt_inv_1, tau (4 g + p) with the mean g and p of the RC fit is
61.17 ps at tt_1p20V_25C and 4203 ps at tt_0p45V_25C. The first stage of the
same FO4 chain, driven by the ramp and loaded by real loaded gates, takes
61.08 ps and 4195 ps, so tau and ln 2 are right. The in-context stage takes
68.02 ps and 5264 ps, 11 % and 25 % longer. Its input is the previous stage's
output, whose slow tail near the rail delays the stage well past a straight
ramp of the same 20 % to 80 % time, and far more near threshold, where the
drive depends exponentially on how close the gate is to the rail. A delay
predicted from these figures for a stage inside a chain is short by the same
share. ``tests/test_effort.py`` holds the ramp-driven stage to tau (4 g + p)
within 5 % and keeps the in-context comparison at 10 % as a listed miss.

Comparison with the lecture
---------------------------

The lecture's estimate puts the template inverter's g_rise / g_fall at
s_bal / s. With s = 1.50 and s_bal = 1.785 at 1.2 V and 1.471 at 0.45 V, that
is 1.190 at 1.2 V, above 1, and 0.981 at 0.45 V, just below 1, because s sits
only slightly above s_bal there. The measured ratios are:

=============  ======  ======  ======  ========
Corner         RC      FO      step    estimate
=============  ======  ======  ======  ========
tt_1p20V_25C   1.210   1.134   1.195   1.190
ss_1p20V_125C  1.101   1.045   1.092   1.190
tt_0p45V_25C   0.982   0.988   0.984   0.981
ss_0p45V_m40C  1.205   1.217   1.200   0.981
=============  ======  ======  ======  ========

The measurement follows the estimate at both typical corners. The ratio lies
above 1 at 1.2 V, within 2 % of s_bal / s in the RC fit, and below 1 at
0.45 V, within 0.2 %. At ss_1p20V_125C it is still above 1 but smaller. At
ss_0p45V_m40C it is not below 1 but 1.205, because s_bal was found at the
typical corner, and at -40 °C and the slow process the PMOS is the weaker
device, so the slower edge flips between two corners of one supply. A single
s_bal per supply cannot show that.

The estimate's absolute values for wolt_inv_1 lie within 3 % of the RC fit at
both typical corners. For the gates with long NMOS (nand2_1 at 0.16 um and
aoi21_1's A pair at 0.175 um) it overstates the falling g, by up to a factor
of two for aoi21_1 at 0.45 V. The estimate scales resistance with length,
while in this kit a longer NMOS has a lower threshold, which we take to offset
much of the length near threshold. We have not separated that from the
stacks' own behaviour. Its p is about 1 to 4 against the measured 5 to 17,
because it assumes a step input.
