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
     - clock inverters, data gates, slave inverter, output inverters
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

The feedback devices are the narrowest that the row can contact: an NMOS needs
0.325 um because its contacts stop short of the channel pins, and a PMOS
0.30 um. A narrower device would still hold the state. ``benches/dfrbp_hold.py``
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

Near threshold Q rises about 1.26 times slower than it falls. s1 falls only
when cp turns on the NMOS of the slave's data gate, one inverter after cn
turns on its PMOS, and the NMOS passes the low level. This is a first figure
under 2 fF loads. The balance figure of the register is measured by
``skew_dfrbp_1`` with its characterisation, and its row in ``signoff/pending``
gives these ratios.

While CLK is low the slave clears through its feedback devices, so RESET_B to
Q is slower then than while CLK is high: 4.9 FO4 delays at ss_0p45V_m40C
against 2.6.

``tests/test_dfrbp_function.py`` runs the trials on the extracted netlist at
tt_1p20V_25C and ss_0p45V_m40C, and on a copy of the tree with
``tests/faults/dfrbp_reset_both.patch`` applied, built and extracted, where
reset while CLK is high and reset held across a rising edge must fail. Two
netlists in tests/cases, one whose RESET_B gates are tied high and one without
MP5, fail the reset expectations as well.

Sign-off
--------

In the sign-off of ``.ci/run`` on a clean clone of commit 5769cee, drc, lvs (28
devices), pex (11.09 fF of wiring), lef, abutment, original and rebuilt pass
for wolt_dfrbp_1. Its logic items pass at all four corners
against its Verilog model. signoff takes the step between input vectors from
Liberty, and the register has none yet, so ``[[cell]]`` sets it to 2 us, which
covers the slowest delay above. Both reset faults are caught: the RESET_B
PMOS MP5 dropped from the layout fails lvs, and dropped from the schematic and
the layout fails logic at tt_1p20V_25C, where Q stays at 1.2 V under reset.
The register's Liberty, arcs and balance bench come with its
characterisation, which is not built, and wait in ``signoff/pending``.
