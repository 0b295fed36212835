Sizing
======

Every WOLT cell is sized from one PMOS/NMOS width ratio s, one unit NMOS width
Wn and the 2-stack factors kn2 and kp2. ``wolt sweep-ratio`` chooses them on
schematic-level cells with the kit's models and writes ``spec/template.yaml``.
The figures below are from that file, written by
``wolt sweep-ratio --vdd 1.2 --vdd-low 0.45 --wn 0.36 --jobs 6`` at the commit
named in its first line (3,500 simulations).

Template
--------

.. list-table::
   :header-rows: 1

   * - Value
     - Chosen
     - Note
   * - s
     - 2.40
     - between s_bal at 1.2 V (1.579) and at 0.45 V (2.525)
   * - Wn
     - 0.36 um
     - inv_1 and nand2_1 keep one finger per device
   * - kn2
     - nand2_1 2.20, aoi21_1 1.90, oai21_1 1.80
     -
   * - kp2
     - nor2_1 1.40, aoi21_1 1.35, oai21_1 1.20
     -

The resulting device widths are 0.36/0.865 um for inv_1 and 0.79/0.865 um for
nand2_1. Both cells have the kit's footprints (1.44 and 1.92 um wide).

How the sweep chooses
---------------------

The balance bench drives each input through two template inverters sized for an
electrical effort of 4 and loads the output with inverters of four times the
pin's gate width. tpLH and tpHL are measured 50 % to 50 % in every side state
that sensitises the arc, the ratio is formed within each state, and the largest
ratio over arcs and states is the cell's skew.

s_bal is found for the template inverter at tt and 25 C at each supply, from
s = 1.0 to 3.0 in steps of 0.1, by linear interpolation between the bracketing
points. s is then searched between the two s_bal values. At each s, the stack
factors of each cell are searched on their own, and s is chosen for the fewest
cells over the 1.20 bound at any corner, then the least worst skew. The search
is a coarse grid followed by neighbourhood moves of 0.2, 0.1 and 0.05, with a
fixed number of moves, so it finds a local minimum and not a proven global one.

The stack factors are kept per cell, because one shared pair could not serve
all the cells. An earlier version of the sweep, which shared one pair among the
five cells, was run at Wn = 0.45 um before it was changed (that version was not
committed). Its best point (s 2.90, kn2 2.35, kp2 1.35) left nand2_1 at 1.230,
aoi21_1 at 1.226 and oai21_1 at 1.238. Without oai21_1 in the objective, the
four central cells still reached only 1.207. With factors per cell, the four
central cells pass.

The search runs at a fixed Wn, and a stack factor that would split a device of
inv_1 or nand2_1 into two fingers is not tried. This matters because a narrower
finger has a higher threshold in the kit's models. In a run of the balance bench
on nand2_1 at s 2.6 and kn2 2.65 (ss, 0.45 V, -40 C), tpHL was 300 ns with
Wn = 0.40 um, where the NMOS takes two fingers of 0.53 um, and 256 ns with
Wn = 0.36 um and one finger of 0.955 um, and the skew at that corner rose
from 1.12 to 1.35.

Schematic-level skew
--------------------

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_1p20V_25C
     - ss_1p20V_125C
     - tt_0p45V_25C
     - ss_0p45V_m40C
   * - inv_1
     - 1.099
     - 1.122
     - 1.004
     - 1.095
   * - nand2_1
     - 1.095
     - 1.104
     - 1.192
     - 1.195
   * - nor2_1
     - 1.049
     - 1.007
     - 1.065
     - 1.134
   * - aoi21_1
     - 1.179
     - 1.170
     - 1.177
     - 1.101
   * - oai21_1
     - 1.235
     - 1.224
     - 1.235
     - 1.234

oai21_1 misses the bound at every corner. Its A1 and A2 arcs rise through the
PMOS 2-stack and fall through the NMOS 2-stack. The PMOS stack is relatively
slower at 1.2 V and the NMOS stack at 0.45 V, and a width moves both supplies by
about the same factor, so no kn2 and kp2 balance both. Its least worst skew
over every s that the search tried is 1.237. A longer channel on one stack was
tried as a study on an earlier template, with code that is not kept in the
package, and made both cells worse, because a longer device in the kit has a
lower threshold (NMOS 31 mV lower at 0.15 um and
69 mV at 0.18 um, tt). oai21_1 stays in ``signoff/pending`` with its value, and
is drawn in the rest of the set.

nand2_1 passes with little margin (1.195 at ss_0p45V_m40C), so the extracted
figure may cross the bound.

Thresholds
----------

The constant-current threshold (100 nA times W/L at abs(VDS) = 50 mV, W = 1 um,
L = 0.13 um) is 0.453 V for sg13_lv_nmos and 0.451 V for sg13_lv_pmos at tt and
25 C, 0.448 V for both at ss and 125 C, and 0.550 V and 0.568 V at ss and -40 C.
The 0.45 V supply is therefore at threshold at tt, not 0.1 V above it, and well
below it at ss and -40 C.

Near threshold the template inverter's tpLH/tpHL stays within 1.00 to 1.05 from
s = 1 to 3, because each stage's delay there follows the slope of its input,
which the opposite network of the stage before sets. s_bal at 0.45 V is
therefore weakly determined, and it does not follow the ratio of the effective
pull-up and pull-down resistances (about 1.05). That comparison is kept in
``tests/test_sweep.py`` as a listed miss. At 1.2 V the same comparison passes
within 25 %.
