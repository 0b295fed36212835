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

Every input is the edge that a stage inside a chain sees: wolt_inv_1's own
output edge in a uniform chain of stage effort 4 at that corner, recorded for
each direction and replayed as a PWL source. Delays are taken from 50 % to
50 %. A pin with several sensitising side states (aoi21_1's B1) is measured in
the state that the balance bench finds slowest for it, the one with the
largest mean of tpLH and tpHL.

- C_in of a pin is the charge into it from the start of the recorded edge to
  its 50 % point, over half the swing, as the mean of both edges. The output
  drives four times the pin capacitance meanwhile. In the deck the pin current
  charges an ideal 1 fF capacitor, because a measure that integrates the
  current after the run reads about 1 % low at the bench's time step.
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

Both fits see the same recorded edges and the same tau, so they differ only in
the load. The pin capacitance that sizes the loads, and the side state, come
from the balance bench on its straight ramp, whose 20 % to 80 % time is the FO4
output transition of the in-context chain. The balance bench and the Liberty
keep that ramp, and ``wolt effort --ramp`` runs both fits on it too, which is
how the ramp table below was made.

The decks take the balance bench's time step and a window of the same length,
which starts at a recorded edge's 50 % point because the edge's tail runs on
into it. The window matters beyond letting the outputs settle. A stack can
leave an inner node a threshold away from the rail, such as aoi21_1's PMOS
midpoint after A1 rises, which then creeps on for many FO4 delays (about
0.44 V 1 ns after the edge and 0.33 V 20 ns after it at tt_1p20V_25C), and the
next edge starts from where it stands. On the ramp, a window three times as
long moved aoi21_1's g gap at tt_1p20V_25C from 12.0 % to 12.9 %.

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
corner's own FO4 chain, records the uniform chain's edges and finds tau before
the cell, and prints ``g_gap_pct`` and ``p_gap_pct``, the largest difference
of the fanout fit from the RC fit in percent of the RC fit, over every pin and
both edges. The specification bounds them at 10 % and 25 %.

Recorded edge
-------------

The uniform chain has five stages of wolt_inv_1, and the third is measured.
Each stage drives the next and a side load of f - 1 inverters, and the side
load drives f (f - 1) inverters, so every stage and every side load drives f
times its own input. The last stage drives a side load of f inverters. A side
load is one instance with ngspice's multiplier m, which scales every device
and capacitor of the extracted netlist, so f need not be an integer. At
f = 2.83 the side load of the measured stage takes 1.83 times the charge of the
next stage on either edge, within 0.1 %, so the stage drives f times the input
of one gate in its place. At f = 4 the chain is the in-context FO4 chain of the
balance bench. Its delays and transitions agree with that chain's within
0.22 % at tt_1p20V_25C and tt_0p45V_25C.

The chain is first settled as the FO4 chain is. It is then run at a fifth of
the usual time step with a window scaled from its own delay, once for the
times of the measured stage's 50 % crossings and once more to read the stage's
output around each crossing. The read starts 4 of the edge's own 20 % to 80 %
times before the crossing and ends 8 after it, with 50 points per transition
from 1.5 before to 2.5 after it and 10 elsewhere. After 8 transitions the tail
lies within 0.01 % of the rail. Points that lie within
0.03 % of the swing of the straight line through their neighbours are dropped,
which leaves about 75 points an edge. The record's 20 % to 80 % time equals
the chain's own measure within 0.1 %. A record that never crosses 20 % or
80 % of the swing, or that turns back between them, is refused.

The record keeps the previous stage's Miller kick before the edge (about 2 %
of the swing at 1.2 V and 4 % at 0.45 V) and the slow approach to the rail
after it, which a straight ramp lacks. At tt_1p20V_25C it crosses 90 % of the
swing about one transition after its 50 % point and 99 % about three
transitions after it.

Results
-------

The tables come from ``wolt effort inv_1 nand2_1 nor2_1 aoi21_1 buf_2 --jobs
3`` and the same command with ``--ramp``, on a clean clone of commit dc3f89a
after ``make install cells extract``. They took 180 s and 89 s on three
workers. FO is the fanout fit. The command also prints C_in, the residual and
the two study columns for every row. The ramp table equals the one that the
same command printed on commit b6ceeee, before the recorded edge.

=============  =========  =========  ==============  ===========  ==============
Corner         tau edge   tau ramp   FO4 delay       edge rise    edge fall
=============  =========  =========  ==============  ===========  ==============
tt_1p20V_25C   8.098 ps   6.603 ps   68.02 ps        63.29 ps     56.63 ps
ss_1p20V_125C  10.45 ps   8.568 ps   87.69 ps        79.96 ps     75.25 ps
tt_0p45V_25C   485.7 ps   367.4 ps   5264 ps         3294 ps      3444 ps
ss_0p45V_m40C  16.30 ns   11.82 ns   193.1 ns        119.6 ns     115.2 ns
=============  =========  =========  ==============  ===========  ==============

The edge columns are the 20 % to 80 % times of the recorded rising and falling
edges. The ramp's 20 % to 80 % time is the mean of the FO4 chain's two edges,
60.03 ps, 77.66 ps, 3372 ps and 117.4 ns.

On the recorded edge:

============  =============  ===============  =========  =========  =========  =========  =========  =========  =========  =========
Cell          Corner         Pin              g rise RC  g rise FO  g fall RC  g fall FO  p rise RC  p rise FO  p fall RC  p fall FO
============  =============  ===============  =========  =========  =========  =========  =========  =========  =========  =========
wolt_inv_1    tt_1p20V_25C   A                1.026      1.058      0.974      1.058      4.305      4.059      4.348      4.092
wolt_inv_1    ss_1p20V_125C  A                1.000      1.034      1.000      1.080      4.323      4.076      4.312      4.067
wolt_inv_1    tt_0p45V_25C   A                1.003      1.042      0.997      1.031      6.939      6.800      6.729      6.580
wolt_inv_1    ss_0p45V_m40C  A                1.061      1.096      0.939      0.973      7.843      7.734      7.836      7.689
wolt_nand2_1  tt_1p20V_25C   A (B=1)          1.213      1.212      1.333      1.504      5.168      4.842      5.130      4.835
wolt_nand2_1  tt_1p20V_25C   B (A=1)          1.182      1.216      1.249      1.380      5.883      5.529      5.338      5.206
wolt_nand2_1  ss_1p20V_125C  A (B=1)          1.177      1.181      1.363      1.529      5.200      4.875      5.082      4.801
wolt_nand2_1  ss_1p20V_125C  B (A=1)          1.150      1.198      1.290      1.414      5.900      5.543      5.344      5.214
wolt_nand2_1  tt_0p45V_25C   A (B=1)          1.128      1.191      1.171      1.224      7.894      7.623      6.676      6.527
wolt_nand2_1  tt_0p45V_25C   B (A=1)          1.089      1.108      1.137      1.207      8.175      7.962      7.714      7.613
wolt_nand2_1  ss_0p45V_m40C  A (B=1)          1.179      1.257      0.845      0.863      8.873      8.601      7.120      7.040
wolt_nand2_1  ss_0p45V_m40C  B (A=1)          1.150      1.176      0.879      0.920      9.011      8.827      8.200      8.129
wolt_nor2_1   tt_1p20V_25C   A (B=0)          1.348      1.422      1.203      1.299      5.144      5.029      6.506      6.134
wolt_nor2_1   tt_1p20V_25C   B (A=0)          1.401      1.504      1.226      1.296      4.981      4.716      5.715      5.325
wolt_nor2_1   ss_1p20V_125C  A (B=0)          1.301      1.368      1.245      1.358      5.152      5.037      6.562      6.175
wolt_nor2_1   ss_1p20V_125C  B (A=0)          1.353      1.453      1.267      1.333      4.966      4.702      5.703      5.338
wolt_nor2_1   tt_0p45V_25C   A (B=0)          1.206      1.288      1.204      1.228      8.199      8.110      8.782      8.500
wolt_nor2_1   tt_0p45V_25C   B (A=0)          1.251      1.324      1.242      1.317      7.334      7.145      8.283      7.916
wolt_nor2_1   ss_0p45V_m40C  A (B=0)          1.238      1.309      1.121      1.147      9.094      9.024      9.671      9.424
wolt_nor2_1   ss_0p45V_m40C  B (A=0)          1.243      1.299      1.134      1.225      8.146      7.995      9.449      9.055
wolt_aoi21_1  tt_1p20V_25C   A1 (A2=1, B1=0)  2.051      2.232      2.244      2.318      6.530      6.342      8.602      8.111
wolt_aoi21_1  tt_1p20V_25C   A2 (A1=1, B1=0)  2.008      2.276      2.177      2.217      7.228      6.933      8.423      8.037
wolt_aoi21_1  tt_1p20V_25C   B1 (A1=1, A2=0)  1.432      1.510      1.289      1.366      5.925      5.703      5.838      5.486
wolt_aoi21_1  ss_1p20V_125C  A1 (A2=1, B1=0)  1.954      2.116      2.354      2.481      6.482      6.302      8.854      8.313
wolt_aoi21_1  ss_1p20V_125C  A2 (A1=1, B1=0)  1.917      2.164      2.294      2.384      7.151      6.877      8.774      8.319
wolt_aoi21_1  ss_1p20V_125C  B1 (A1=1, A2=0)  1.371      1.446      1.353      1.426      5.880      5.662      5.911      5.584
wolt_aoi21_1  tt_0p45V_25C   A1 (A2=1, B1=0)  1.444      1.527      1.461      1.453      8.465      8.381      7.779      7.603
wolt_aoi21_1  tt_0p45V_25C   A2 (A1=1, B1=0)  1.392      1.450      1.412      1.415      8.740      8.667      8.672      8.526
wolt_aoi21_1  tt_0p45V_25C   B1 (A1=1, A2=0)  1.145      1.200      0.999      1.034      7.585      7.430      7.114      6.948
wolt_aoi21_1  ss_0p45V_m40C  A1 (A2=1, B1=0)  1.036      1.066      0.901      0.893      7.678      7.655      7.274      7.220
wolt_aoi21_1  ss_0p45V_m40C  A2 (A1=1, B1=0)  0.997      1.010      0.935      0.939      7.801      7.783      8.268      8.219
wolt_aoi21_1  ss_0p45V_m40C  B1 (A1=1, A2=0)  0.889      0.914      0.823      0.849      7.773      7.705      7.922      7.791
wolt_buf_2    tt_1p20V_25C   A                0.522      0.537      0.456      0.500      9.888      9.736      9.896      9.718
wolt_buf_2    ss_1p20V_125C  A                0.510      0.526      0.472      0.515      9.939      9.792      9.834      9.662
wolt_buf_2    tt_0p45V_25C   A                0.382      0.402      0.395      0.412      14.384     14.280     14.407     14.302
wolt_buf_2    ss_0p45V_m40C  A                0.346      0.356      0.257      0.271      16.163     16.108     16.108     16.025
============  =============  ===============  =========  =========  =========  =========  =========  =========  =========  =========

On the ramp:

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

p changed with the input. On the ramp it also held the ramp's own delay, the
time the output waited for a straight edge to pass its 50 % point, which does
not grow with the load. The recorded edge has a slow tail near the rail, and a
larger load keeps the output switching further into that tail, so part of the
input's delay now grows with the load and lands in tau. tau is 23 % longer at
1.2 V (tt) and 32 % longer at 0.45 V (tt) than on the ramp, and wolt_inv_1's
mean p falls from 5.26 to 4.33 at tt_1p20V_25C and from 7.44 to 6.83 at
tt_0p45V_25C. As a time, tau p is 34.8 ps on the ramp against 35.0 ps on the
edge at tt_1p20V_25C, and 2733 ps against 3320 ps at tt_0p45V_25C. p therefore
holds the delay that the edge of a stage of effort 4 causes, and holds only at
that stage effort (see below).

Agreement of the fits
---------------------

The largest gaps of the fanout fit from the RC fit, in percent of the RC fit,
are given as g / p on the recorded edge, with the ramp's in parentheses.
``benches/effort.py``, run in signoff's environment at each corner on the same
clone, printed the same figures on the recorded edge.

============  ================  ================  ===============  ===============
Cell          tt_1p20V_25C      ss_1p20V_125C     tt_0p45V_25C     ss_0p45V_m40C
============  ================  ================  ===============  ===============
wolt_inv_1    8.5 / 5.9         8.0 / 5.7         3.8 / 2.2        3.6 / 1.9
              (7.2 / 4.9)       (6.5 / 4.5)       (0.5 / 0.2)      (0.6 / 0.2)
wolt_nand2_1  12.8 / 6.3        12.2 / 6.2        6.2 / 3.4        6.6 / 3.1
              (9.3 / 3.4)       (9.0 / 3.6)       (3.8 / 0.6)      (2.6 / 0.3)
wolt_nor2_1   8.0 / 6.8         9.1 / 6.4         6.8 / 4.4        8.0 / 4.2
              (4.6 / 3.0)       (4.6 / 3.5)       (4.3 / 0.7)      (3.6 / 0.5)
wolt_aoi21_1  13.3 / 6.0        12.9 / 6.1        5.8 / 2.3        3.1 / 1.6
              (12.0 / 4.4)      (11.4 / 5.4)      (4.0 / 0.8)      (2.1 / 0.2)
wolt_buf_2    9.7 / 1.8         9.0 / 1.7         5.0 / 0.7        5.2 / 0.5
              (8.6 / 1.7)       (7.9 / 1.7)       (3.8 / 0.7)      (2.7 / 0.4)
============  ================  ================  ===============  ===============

Every p agrees within 6.8 %. Every g agrees within the 10 % bound except
nand2_1's and aoi21_1's at 1.2 V. aoi21_1's A2 misses on its rising output by
13.3 % (tt) and 12.9 % (ss), and nand2_1's A on its falling output by 12.8 %
(tt) and 12.2 % (ss), so the rows ``effort_aoi21_1_g`` and
``effort_nand2_1_g`` are pending. nand2_1 met its row on the ramp (9.3 %).

The cause is the load model. The RC fit's load is a linear capacitor, and its
g takes one C_in per pin, the mean of both input edges. A fanout copy presents
the capacitance of the edge that it sees, and more Miller charge the slower
that edge is, because its own output has moved further by the time its input
reaches 50 %. The per-copy capacitance below is the lumped load on the RC
fit's line that gives the same delay as h copies, divided by h, at
tt_1p20V_25C.

==========  ======  =====  ========  =========  =========  =============  ==========
Pin         Output  Input  C_in      C_in rise  C_in fall  Copy at h = 1  From slope
==========  ======  =====  ========  =========  =========  =============  ==========
aoi21_1 A2  rise    edge   2.417 fF  2.554 fF   2.281 fF   2.360 fF       2.740 fF
aoi21_1 A2  rise    ramp   2.431 fF  2.568 fF   2.294 fF   2.492 fF       2.723 fF
nand2_1 A   fall    edge   1.547 fF  1.444 fF   1.651 fF   1.122 fF       1.746 fF
nand2_1 A   fall    ramp   1.550 fF  1.446 fF   1.654 fF   1.512 fF       1.695 fF
==========  ======  =====  ========  =========  =========  =============  ==========

For h = 3 to 8 each aoi21_1 copy presents 2.62 to 2.69 fF, above the rising
edge's own C_in, on either input. nand2_1's copies present 1.68 to 1.71 fF,
near the falling edge's 1.651 fF, but on the recorded edge the point at h = 1
lies well below the line (1.122 fF a copy), so the least-squares slope over
all eight rises. The same delays fitted over h = 2 to 8 give a gap of 10.2 %
at tt_1p20V_25C and 9.9 % at ss_1p20V_125C, against 12.8 % and 12.2 % over
all eight. At 0.45 V both the edge asymmetry and the Miller share are small,
and every gap there is under 8.1 %.

FO4 delay and tau
-----------------

For wolt_inv_1, tau (4 g + p) with the mean g and p of the RC fit predicts
the delay of a stage inside the FO4 chain. On the recorded edge it lands
within 0.9 % at every corner. On the ramp it is 10 % short at 1.2 V and
20 to 23 % short at 0.45 V, because the ramp lacks the tail.

=============  ==============  =============  ======  =============  =======
Corner         FO4 in context  tau (4g + p)   Gap     On the ramp    Gap
=============  ==============  =============  ======  =============  =======
tt_1p20V_25C   68.02 ps        67.43 ps       -0.9 %  61.17 ps       -10.1 %
ss_1p20V_125C  87.69 ps        86.92 ps       -0.9 %  79.04 ps       -9.9 %
tt_0p45V_25C   5264 ps         5262 ps        -0.0 %  4203 ps        -20.2 %
ss_0p45V_m40C  193.1 ns        193.0 ns       -0.1 %  149.0 ns       -22.9 %
=============  ==============  =============  ======  =============  =======

The ramp's values do predict a stage driven by the ramp. The first stage of
the FO4 chain, driven by the ramp and loaded by real loaded gates, takes
61.08 ps and 4195 ps at the two typical corners, against 61.17 ps and
4203 ps. ``tests/test_effort.py`` holds the in-context stage to tau (4 g + p)
from the recorded edge within 10 %, and the ramp-driven stage to the ramp's
values within 5 %.

Stage effort
------------

``wolt.effort.stage_efforts`` fits wolt_inv_1 at a corner on the edge of the
uniform chain at each stage effort f that it is given. For each f it returns
the chain's own stage delays, tau on that edge, C_in, and g and p of both fits
for each output edge. It is written for the chain sizer, which is not built
yet and needs the values at the stage effort of each candidate stage count. p
holds the delay that the input edge causes, so a value fitted at one f does
not hold at another, and nothing is carried over.
tau (f g + p) of each output edge, with g and p from the RC fit at the same f,
against the uniform chain's stage delay at that f:

=============  ======  =========  ==========  ======  =========  ==========  ======  =============
Corner         Output  f = 4      tau(4g+p)   Gap     f = 8      tau(8g+p)   Gap     f = 4 values
=============  ======  =========  ==========  ======  =========  ==========  ======  =============
tt_1p20V_25C   rise    67.77 ps   68.08 ps    +0.5 %  122.6 ps   124.6 ps    +1.7 %  -17.4 %
tt_1p20V_25C   fall    68.24 ps   66.77 ps    -2.2 %  123.9 ps   122.8 ps    -0.9 %  -20.7 %
ss_1p20V_125C  rise    86.68 ps   86.98 ps    +0.3 %  156.4 ps   159.0 ps    +1.6 %  -17.7 %
ss_1p20V_125C  fall    88.67 ps   86.86 ps    -2.1 %  160.4 ps   159.0 ps    -0.8 %  -19.8 %
tt_0p45V_25C   rise    5328 ps    5320 ps     -0.2 %  9665 ps    9693 ps     +0.3 %  -24.8 %
tt_0p45V_25C   fall    5199 ps    5205 ps     +0.1 %  9452 ps    9528 ps     +0.8 %  -24.4 %
ss_0p45V_m40C  rise    197.1 ns   197.1 ns    -0.0 %  358.8 ns   359.6 ns    +0.2 %  -25.8 %
ss_0p45V_m40C  fall    188.9 ns   189.0 ns    +0.1 %  345.0 ns   347.0 ns    +0.6 %  -27.5 %
=============  ======  =========  ==========  ======  =========  ==========  ======  =============

The last column is the gap at f = 8 when the values fitted at f = 4 are used
there instead. tau is 9.453 ps at f = 8 against 8.098 ps at f = 4
(tt_1p20V_25C), and wolt_inv_1's mean p 5.09 against 4.33.
``tests/test_effort.py`` holds every gap at f = 4 and f = 8 within 3 % at both
typical corners. These figures come from ``stage_efforts`` with f = 4 and 8 on
the clone of commit dc3f89a.

Bench time
----------

The recorded edge costs the effort benches about twice their time on the
ramp, because each deck stops at every point of the record and the uniform
chain is recorded before the cell. The times below are the benches' own
``bench time`` lines, run in signoff's environment with three at once on an
eight-core machine, on clean clones of commit dc3f89a and, for the ramp, of
commit ac48b0e.

============  ==============  ==============  ==============  ==============
Cell          tt_1p20V_25C    ss_1p20V_125C   tt_0p45V_25C    ss_0p45V_m40C
============  ==============  ==============  ==============  ==============
wolt_inv_1    14 s (5 s)      13 s (6 s)      12 s (6 s)      25 s (15 s)
wolt_nand2_1  31 s (15 s)     31 s (14 s)     32 s (15 s)     40 s (24 s)
wolt_nor2_1   30 s (15 s)     31 s (15 s)     29 s (14 s)     38 s (24 s)
wolt_aoi21_1  56 s (27 s)     55 s (27 s)     59 s (26 s)     63 s (34 s)
wolt_buf_2    17 s (10 s)     20 s (10 s)     20 s (10 s)     29 s (18 s)
============  ==============  ==============  ==============  ==============

The twenty benches add up to 654 s against 337 s on the ramp.

Comparison with the lecture
---------------------------

The lecture's estimate puts the template inverter's g_rise / g_fall at
s_bal / s. With s = 1.50 and s_bal = 1.785 at 1.2 V and 1.471 at 0.45 V, that
is 1.190 at 1.2 V, above 1, and 0.981 at 0.45 V, just below 1, because s sits
only slightly above s_bal there. The measured ratios are:

=============  ========  ========  ========  ========  ======  ========
Corner         RC edge   FO edge   RC ramp   FO ramp   step    estimate
=============  ========  ========  ========  ========  ======  ========
tt_1p20V_25C   1.053     1.000     1.210     1.134     1.195   1.190
ss_1p20V_125C  1.000     0.957     1.101     1.045     1.092   1.190
tt_0p45V_25C   1.006     1.011     0.982     0.988     0.984   0.981
ss_0p45V_m40C  1.130     1.126     1.205     1.217     1.200   0.981
=============  ========  ========  ========  ========  ======  ========

The estimate assumes equal input edges, so it compares with the ramp. There
the measurement follows the estimate at both typical corners. The ratio lies
above 1 at 1.2 V, within 2 % of s_bal / s in the RC fit, and below 1 at
0.45 V, within 0.2 %. At ss_1p20V_125C it is still above 1 but smaller. At
ss_0p45V_m40C it is not below 1 but 1.205, because s_bal was found at the
typical corner, and at -40 °C and the slow process the PMOS is the weaker
device, so the slower edge flips between two corners of one supply. A single
s_bal per supply cannot show that.

The recorded edges are not equal, and at every corner the ratio moves from
the ramp's towards the output edge whose input edge is the slower one. At
tt_1p20V_25C the falling record, which drives the rising output, takes
56.63 ps against 63.29 ps for the rising one, and the RC ratio falls from
1.210 to 1.053. At tt_0p45V_25C the falling record is the slower (3444 ps
against 3294 ps), and the ratio rises from 0.982 to 1.006. This is the ratio
that a stage inside a chain of wolt_inv_1 sees.

On the ramp, the estimate's absolute values for wolt_inv_1 lie within 3 % of
the RC fit at both typical corners. For the gates with long NMOS (nand2_1 at
0.16 um and aoi21_1's A pair at 0.175 um) it overstates the falling g, by up
to a factor of two for aoi21_1 at 0.45 V. The estimate scales resistance with
length, while in this kit a longer NMOS has a lower threshold, which we take
to offset much of the length near threshold. We have not separated that from
the stacks' own behaviour. Its p is about 1 to 4 against the measured 4 to 17,
because it assumes a step input.
