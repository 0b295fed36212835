The demonstration block
=======================

The block is a 4-bit counter with an asynchronous active-low reset and a 2-to-1
multiplexer that puts either the count or the input word shifted left by one
on the outputs (``rtl/counter_mux.v``). The shift drops word[3], so that input
drives nothing. The top level ``counter_mux_top`` (``rtl/counter_mux_top.v``)
adds the row cells that synthesis would not choose by itself: wolt_buf_2 on
every output and wolt_tiehi and wolt_tielo on two constant outputs. They carry
``keep`` for Yosys and are set dont_touch before the floorplan's repair steps.
OpenROAD's global_connect skips a dont_touch instance, so the same hook connects
their VDD and VSS pins first. wolt_inv_4 is not drawn yet, so the wrapper does
not use it.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the counter counts on its rising edge
   * - reset_n
     - input
     - asynchronous clear of the count, active low
   * - select
     - input
     - 0 puts the count on out, 1 puts {word[2:0], 0}
   * - word[3:0]
     - input
     - data word
   * - out[3:0]
     - output
     - through wolt_buf_2
   * - tie_high, tie_low
     - output
     - constant 1 and 0 from wolt_tiehi and wolt_tielo

``wolt block`` builds it with OpenROAD-flow-scripts from synthesis to the final
GDS and leaves ``6_final.odb``, ``6_final.gds``, ``6_final.v``, the SPEF and the
SDC in ``build/block``, where signoff's routed check reads them. The flow's own
folders are under ``build/block/flow`` and its output is in
``build/block/flow.log``. The command prints each flow step as it finishes, and
a line every minute while one runs. It then prints the library cells that the
block uses, those that are built but unused, those not built yet, the flow's
detailed-route violation count, the count of OpenROAD's ``check_antennas`` on
the routed block, and the timing below.

Platform copy
-------------

``wolt block`` first writes a copy of the flow's ihp-sg13g2 platform under
``build/platform`` from the committed views and the layouts in ``build/gds``.
Nothing of it is committed. Synthesis sees WOLT's Liberty only, and the only
kit cells in the copy are the fill cells sg13g2_fill_1, _2, _4 and _8, which
come with the kit's CoreSite definition from the kit's cell LEF. The kit's
decap cells are left out because they break rule M1.b. Every LEF must carry
the antenna data of its pins, and a missing view, a LEF without a complete
macro or a missing corner's Liberty stops the command with the file's name.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Key
     - Value
     - Why
   * - TECH_LEF
     - the flow's ``sg13g2_tech.lef``
     - unchanged
   * - SC_LEF
     - ``wolt_stdcell.lef``
     - SITE CoreSite and the four fill cells from the kit's cell LEF, then
       every built WOLT macro. The WOLT LEFs name CoreSite but define no
       site, so OpenROAD refuses them alone (ODB-0186).
   * - TYP_LIB_FILES, LIB_FILES
     - ``wolt_tt_1p20V_25C.lib``
     - the flow runs at 1.2 V
   * - SLOW_LIB_FILES
     - ``wolt_ss_1p20V_125C.lib``
     - the slowest corner at 1.2 V, where hot is slow. WOLT has no fast
       corner. All four Liberty files are copied for the timing study.
   * - GDS_FILES
     - every built cell's GDS and ``sg13g2_fill.gds``
     - the fill cells copied out of the kit's GDS, so no other kit cell
       can reach the final GDS
   * - CDL_FILE
     - the committed CDL of every built cell and the empty fill cells
     -
   * - DONT_USE_CELLS
     - empty
     - no kit logic cell is in the copy
   * - FILL_CELLS
     - sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
     - fill cells alone
   * - TIEHI_CELL_AND_PORT, TIELO_CELL_AND_PORT
     - wolt_tiehi L_HI, wolt_tielo L_LO
     -
   * - MIN_BUF_CELL_AND_PORTS, ABC_DRIVER_CELL, CTS_BUF_LIST
     - wolt_buf_2 (A, X)
     - the library's only buffer
   * - ABC_LOAD_IN_FF
     - 6.0
     - as in the stock platform
   * - MATCH_CELL_FOOTPRINT
     - 0
     - WOLT's Liberty has no cell footprints
   * - ``make_tracks.tcl``
     - Metal1 to Metal5 at 0.48 um in x and 0.42 um in y from the die's
       origin, TopMetal1 and TopMetal2 as in the stock platform
     - the crossings that the cells' pins cover
   * - PLACE_SITE, IO_PLACER_V, IO_PLACER_H, PDN_TCL, TAPCELL_TCL,
       FASTROUTE_TCL, ``setRC.tcl``, RCX_RULES, KLAYOUT_TECH_FILE,
       FILL_CONFIG, KLAYOUT_DRC_FILE, PWR_NETS_VOLTAGES,
       GND_NETS_VOLTAGES, IR_DROP_LAYER, MIN_ROUTING_LAYER,
       MAX_ROUTING_LAYER, PLACE_DENSITY
     - the stock platform's values and files
     -

The stock platform's latch and clock-gate maps name kit cells, and the copy
leaves them out because WOLT has neither and the RTL infers neither. The pad
ring settings are left out too, since the block has no pad ring.

The design's own settings are in ``build/block/config.mk``. The die is 140.64
by 147.42 um and the core runs from (20.16, 22.68) to (120.48, 124.74), 100.32
um wide and 27 rows high. The power ring needs a core of about 100 um, and a
core of 34.56 um stops the flow with PDN-0185 because the TopMetal1 straps do
not fit. The core's corner lies on a whole number of sites and rows, and a row
is nine horizontal tracks high, so every cell's pin crossings land on the
tracks and the floorplan does not move the rows. Placement density is the
flow's default 0.65. The clock period is 25 FO4 delays at tt_1p20V_25C (below),
inputs and outputs have external delays of 0.2 periods, every input has the
FO4 transition of that corner, and OR_SEED is 1.

Antenna data
------------

The LEF writer gives every input pin ANTENNAGATEAREA and every output pin
ANTENNADIFFAREA, computed from the layout. It follows the pin's net from its
Metal1 label through Metal1, Via1, Metal2 and the contacts. The gate area is
GatPoly over Activ on that net, and the diffusion area is the Activ outside
the gates that the net's contacts touch. wolt_dfrbp_1's D pin enters a
transmission gate, so it has a gate area of 0 and a diffusion area of
0.3128 um², and an output that also drives a gate inside its cell gets both
figures. The writer refuses a cell whose input reaches neither a gate nor a
diffusion, or whose output reaches no diffusion. wolt_inv_1's A pin gives
0.1250 um², the sum of W L of its two gates (0.36 um by 0.145 um and 0.56 um
by 0.13 um), which ``tests/test_block.py`` compares with the widths and
lengths from ``wolt.sizing``.

Results
-------

The figures of this section are from the block step of ``.ci/run`` on a clean
clone of commit 0b6a379 (``wolt block`` on 8 threads, the template of s 1.50),
and the kit's from ``wolt block --kit --threads 2`` on a clean clone of commit
fff9ab1 after ``make install cells extract``. The two commits have the same
RTL, flow settings and timing script.

The flow took 92 s on 8 threads (synthesis 6 s, floorplan 10 s, placement
40 s, clock tree 5 s, routing 14 s, finishing 17 s), and the whole step 117 s
with the FO4 chains and the timing. The detailed router reported 0 violations,
and ``check_antennas`` found 0 net and 0 pin violations.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Cell
     - Instances
     - Role
   * - wolt_inv_1
     - 9
     - logic
   * - wolt_nand2_1
     - 10
     - logic
   * - wolt_nor2_1
     - 6
     - logic
   * - wolt_aoi21_1
     - 3
     - logic
   * - wolt_dfrbp_1
     - 4
     - the count
   * - wolt_buf_2
     - 12
     - 4 output drivers, 5 input buffers, 3 clock-tree buffers
   * - wolt_tiehi, wolt_tielo
     - 1 each
     - constant outputs
   * - sg13g2_fill_1, _2, _4, _8
     - 45, 15, 15, 654
     - fill

signoff's routed check in the same CI run passed DRC in the kit's KLayout deck
with no violation, LVS with 264 devices matched, and the use of all eight drawn
cells as now drawn. It is open only for wolt_inv_4, wolt_oai21_1 and
wolt_mux2_1, which have no layout yet.

Timing study
------------

The routed netlist is timed by OpenSTA with the flow's SPEF and WOLT's Liberty
at each of the four corners. The SPEF comes from OpenRCX with the platform's
one rules file, so the wires are the same at every corner. At each corner the
clock period is 25 FO4 delays of wolt_inv_1 at that corner, and the inputs
have that corner's FO4 output transition. The FO4 delay and transition are
those of ``wolt char``'s scale job. ``wolt block`` reruns the same settled FO4
chain on ``build/extracted/wolt_inv_1.spice`` in ngspice at each corner,
because the Liberty's index scaling holds the FO4 transition but not the delay.

The worst setup path is the one with the least slack over every path group,
with its count of rising and falling cell outputs. The rise over fall ratio is
the latest data arrival of any path that ends in a rising edge over the latest
of any that ends in a falling edge, with register data and reset pins and the
outputs as endpoints. Arrivals include the clock's latency and the external
input delay. The worst hold path is the one with the least slack of
``report_checks -path_delay min`` over every path group, so removal checks
take part too. The reader refuses any line of OpenSTA's report that it does
not recognise. The study is judged by no row.

.. list-table::
   :header-rows: 1
   :widths: 18 11 11 22 10 10 18

   * - Corner
     - FO4 delay
     - Period
     - Worst setup path, slack
     - Stages rising, falling
     - Rise over fall
     - Worst hold slack
   * - tt_1p20V_25C
     - 68.02 ps
     - 1.700 ns
     - select to out[3], 0.6394 ns
     - 2, 3
     - 0.997
     - 0.2048 ns
   * - ss_1p20V_125C
     - 87.69 ps
     - 2.192 ns
     - select to out[3], 0.8240 ns
     - 2, 3
     - 0.987
     - 0.2659 ns
   * - tt_0p45V_25C
     - 5.264 ns
     - 131.6 ns
     - select to out[3], 54.49 ns
     - 2, 3
     - 0.983
     - 14.50 ns
   * - ss_0p45V_m40C
     - 193.1 ns
     - 4.829 us
     - select to out[1], 2099 ns
     - 2, 3
     - 0.986
     - 509.0 ns

At every corner the worst setup path runs from the select input through the
multiplexer logic and an output buffer to an output. It has two rising and
three falling stages. The slowest rising end and the slowest falling end lie
within 1.7 % of each other.

The worst hold path at every corner is count[0]'s own loop, from its clock
through Q_N back to its D pin. The clock reaches launch and capture at the
same time, so the slack is the clock-to-Q_N delay less the register's hold
time. The hold times on this path are 49.7 ps, 66.3 ps, 4.42 ns and 159.5 ns
at the four corners, and the clock-to-Q_N delays 254.0 ps, 331.7 ps, 18.92 ns
and 668.5 ns, so no corner has a negative hold slack and no
``plan:block:hold`` row is listed. The next worst is the removal check of
RESET_B at count[0] (0.2598 ns at tt_1p20V_25C). Hold between two registers
also depends on the clock skew between them, which a larger clock tree than
this block's three buffers can move either way.

Power
-----

Power is OpenSTA's total with every input and every net but the clock at an
activity of 0.1 per clock period and a duty of 0.5, so each state of a
register's pins has the weight that its pins' duties give it.

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 16 16

   * - Corner
     - Sequential
     - Combinational
     - Clock
     - Total
   * - tt_1p20V_25C
     - 50.69 uW
     - 12.39 uW
     - 30.53 uW
     - 93.61 uW
   * - ss_1p20V_125C
     - 39.12 uW
     - 9.543 uW
     - 23.41 uW
     - 72.08 uW
   * - tt_0p45V_25C
     - 90.55 nW
     - 21.60 nW
     - 54.15 nW
     - 166.3 nW
   * - ss_0p45V_m40C
     - 2.458 nW
     - 0.574 nW
     - 1.472 nW
     - 4.504 nW

wolt_dfrbp_1 writes every event once. An event that switches an output is on
Q's arc, and every other event is on its input pin with a ``when`` for the
state (``doc/register.rst``). Before this change its CLK pin carried energy
only in the two states with D equal to Q, and the same block read 70.83 uW at
tt_1p20V_25C in ``.ci/run`` on a clean clone of commit a8973a3.

Against the kit
---------------

``wolt block --kit`` runs the same RTL on the flow's stock ihp-sg13g2
platform, outside CI, with the wrapper's cells renamed to the kit's cells of
the same functions (their pins have the same names). It uses the same die,
core, density, constraints and clock period (25 FO4 delays of wolt_inv_1 at
tt_1p20V_25C) and is timed with the kit's typical Liberty at 1.2 V and 25 °C.
The kit's tables are not scaled to the full swing (slew_derate_from_library 1),
so its input transition is given as the 20 % to 80 % time itself and both runs
see the same ramp. Its results are in ``build/block-kit``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - tt_1p20V_25C
     - WOLT
     - kit
   * - cell area, fill and decap excluded
     - 500.8 um²
     - 455.4 um²
   * - core utilisation
     - 4.89 %
     - 4.45 %
   * - worst setup path, arrival and slack
     - select to out[3], 0.7209 ns, 0.6394 ns
     - select to out[1], 0.7786 ns, 0.5817 ns
   * - latest arrival, rise over fall
     - 0.726 ns, 0.997
     - 0.7786 ns, 0.921
   * - worst hold slack
     - 0.2048 ns
     - 0.279 ns
   * - total power at activity 0.1, as OpenSTA reports it
     - 93.61 uW
     - 233.4 uW
   * - sequential, combinational and clock power
     - 50.69, 12.39 and 30.53 uW
     - 131.7, 13.9 and 87.9 uW
   * - internal power of one register
     - 12.27 uW
     - 32.22 uW
   * - the same without the kit's CLK group that has no ``when``
     - 12.27 uW
     - 13.59 uW
   * - total power without that group
     - 93.61 uW
     - 158.9 uW
   * - detailed-route violations, antenna violations
     - 0, 0
     - 0, 0

The kit's synthesis maps the multiplexer onto sg13g2_mux2 cells and the
increment onto XOR and XNOR cells, which WOLT does not have, so WOLT spends
10 % more cell area on the same function. The kit's stock platform places
decap cells as fill, which are left out of its cell area. The kit's block uses
sg13g2_dfrbpq_1, a register without Q_N.

The kit's register writes its CLK energy in six states and once more in a
group without ``when``. OpenSTA adds every group of an input pin, each at the
weight of its ``when``, so it counts the group without ``when`` at full weight
on top of the six. At the kit registers' clock slew (25.3 ps rising, 20.3 ps
falling) that group alone is 18.63 uW of each register's 32.22 uW, which we
read from the kit's Liberty at the clock period of 1.700 ns. Taken out, a kit
register draws 13.59 uW against wolt_dfrbp_1's 12.27 uW, and the kit's block
158.9 uW against WOLT's 93.61 uW. The rest of the gap is in the clock tree,
whose buffers are sg13g2_buf_4 in the kit's block and wolt_buf_2 in WOLT's
(87.9 uW against 30.53 uW).
