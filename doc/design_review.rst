Design review
=============

The first findings were raised on the plan before any design work. A second
set of cases was derived later from the plan and the specification, and a third
set from the plan as changed in the second round. The tables keep each finding
with its severity, the fix we adopted and the test or run that covers it. A row
whose part is not built yet says so, and the part's items stay in
``signoff/pending`` until it lands.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Stacks sized exactly k times wider miss the 1.20 balance bound near
       threshold (nand2_1, aoi21_1 and nor2_1).
     - high
     - The stack factors kn2 and kp2 are template values, kept per cell with
       one library-wide s. ``wolt sweep-ratio`` chooses s and each cell's
       factors against the worst skew over the four corners. A cell that no
       choice brings under the bound is listed as pending before its layout is
       drawn. After the second round the sweep also chooses Ln and the NMOS
       stack lengths, and after the third aoi21_1 and oai21_1 are sized per
       device group (R18 to R21).
     - The per-cell, per-corner skew table in ``spec/template.yaml`` and
       ``doc/sizing.rst`` (sweep run named in the template's first line), and
       ``tests/test_sweep.py``. The skew rows on extracted netlists run for
       every drawn cell with an arc.
   * - R2
     - The tie cells were counted as misses, so "8 of 10" left no room.
     - medium
     - Tie cells have no arc. At most two of the eight cells with an arc may
       miss.
     - The balance summary that ``wolt char`` prints counts the cells with an
       arc against at most two misses (``tests/test_char.py``).
   * - R3
     - The routed block cannot run with the central cells only.
     - high
     - buf_2, tiehi and tielo are drawn before the block, and the platform copy
       names WOLT cells for ties, buffers and the clock tree.
     - ``wolt block`` (``wolt/block.py``) writes the platform copy with WOLT's
       tie, buffer, ABC driver and clock-tree cells and the kit's fill cells
       alone, and places and routes rtl/counter_mux_top.v in ``make`` and in
       CI before ``signoff run``. signoff's routed check passes DRC and LVS on
       it and finds every drawn row cell placed; it stays open only for the
       three cells not drawn yet (``doc/block.rst``).
       ``tests/test_block.py`` holds the generated config to WOLT cells and
       the kit's fill cells.
   * - R4
     - The two effort fits measured different things.
     - high
     - Both fits use one input waveform and one delay unit tau. Since R25
       and R26 the waveform is wolt_inv_1's own output edge recorded in a
       uniform FO4 chain, and ``wolt effort --ramp`` keeps the balance
       bench's ramp for comparison.
     - The effort_CELL benches (``benches/effort.py``) of inv_1, nand2_1,
       nor2_1, aoi21_1 and buf_2 at four corners run both fits on the
       recorded edge with one tau. Every p is within 25 %, and every g within
       10 % but nand2_1's and aoi21_1's at 1.2 V, which are pending with their
       cause (``doc/effort.rst``). ``tests/test_effort.py`` fails the
       agreement on a doubled R, holds tau (4 g + p) to the in-context FO4
       delay, and holds nand2_1's falling g to a plain transient on both
       waveforms.
   * - R5
     - Effort kept per supply but judged per corner.
     - high
     - Effort, tau and the slower edge are keyed by corner.
     - Every effort_CELL bench measures the chain, the recorded edge and tau
       at the corner signoff runs it at, and the ss_0p45V_m40C effort rows
       pass. There the inverter's g_rise/g_fall is 1.130, against 1.006 at
       tt_0p45V_25C (``doc/effort.rst``).
       ``tests/test_effort.py`` refuses efforts measured at one corner with
       the delay unit of another, and ``tests/test_chain.py`` refuses effort
       values from another corner. The chain bench fits its values at the
       corner it runs at, and the chain rows pass at all four corners
       (``doc/chain.rst``).
   * - R6
     - The chain fault was caught only by luck.
     - high
     - The chain gap is the worst of the total and the per-edge sums, and the
       optimiser is also compared on a skewed schematic inverter.
     - The chain_gap and chain_stage_gap rows pass at all four corners
       (2.51 % and 4.13 % at worst). The skewed inverter's fault entry is
       caught (chain_gap 12.28 % at tt_1p20V_25C). The library's entry is not
       caught at any corner (4.55 % at ss_0p45V_m40C) and is pending with its
       shifts (R27).
   * - R7
     - The build overwrote the committed views.
     - high
     - Every writer writes under ``build/``. ``make`` copies views into
       ``cdl/``, ``lef/`` and ``verilog/``, while ``make check`` never does,
       and ``[[rebuilt]]`` pairs compare each committed folder with its twin.
     - signoff's rebuilt items in every CI run, the Liberty pair included.
   * - R8
     - The flip-flop's characterisation broke the CI budget.
     - high
     - 3 by 3 constraint tables, bracketed bisection with an absolute floor,
       one job per table.
     - ``wolt/char/register.py``: each constraint table is one job in one
       ngspice process, its bisection stops at 0.5 % of the value or 1/200 of
       the FO4 delay and at 40 simulations an entry.
       ``tests/test_register.py`` ends a boundary at 0 ps within its count and
       refuses one out of reach. CI prints the char step's time
       (``doc/register.rst``).
   * - R9
     - A shared ngspice process kept every transient in memory.
     - medium
     - ``destroy all`` after each point and at most 200 points per process.
     - ``tests/test_spice.py`` runs a 50-point loop and bounds the growth of
       ngspice's resident memory to 5 MB. A characterisation process runs the
       49 points of one table, each ending in ``destroy all``, and
       ``wolt char`` prints the largest resident memory of its ngspice
       processes (48 MB for the seven drawn cells at the four corners, in
       ``.ci/run`` on a clean clone of commit d715f3d).
   * - R10
     - Gate columns on the site grid cost area.
     - medium
     - Gate columns are packed by the layout rules. Only the cell width and
       the pins keep to the routing grid.
     - Cell areas against the kit's cells in the closing note of each cell's
       landing. ``tests/test_layout.py`` holds wolt_dfrbp_1 to no more than
       the width of the kit's sg13g2_dfrbp_1 (both 13.92 um today).
       Datasheets are not built yet.
   * - R11
     - A fault whose build fails is no catch.
     - high
     - A fault build (``make fault-CELL``) remakes only one cell's GDS and
       CDL, from the package of the tree it runs in, and never the
       extraction.
     - signoff's faults check. The A1/B1 swap in aoi21_1's layout fails lvs,
       and the swap in its schematic and layout together fails logic. The
       flip-flop's RESET_B PMOS dropped from its layout fails lvs, and dropped
       from its schematic and layout together fails logic at tt_1p20V_25C,
       where signoff simulates the extracted cell against its Verilog model
       (doc/register.rst).

Cases from the plan and the specification
------------------------------------------

These cases were derived from the plan and the specification without
simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Status
   * - C1
     - Setup and hold taken at the point of capture failure, where clock-to-Q
       is far above its table.
     - A flip-flop constraint trial passes only if Q is right and clock-to-Q
       is within 10 % of its value with ample setup and hold. Recovery follows
       the same rule.
     - Built. ``register.passed`` is the rule for setup, hold, recovery and the
       pulse widths, and removal passes while Q stays low.
       ``tests/test_register.py`` passes 9 % late and fails 11 % late, a wrong
       level and a missing measure. signoff's arcs check finds the register
       working at each table value and disturbed 30 % short of it.
   * - C2
     - aoi21_1 and oai21_1 may not be balanceable at both supplies, because a
       PMOS 2-stack is relatively slower at 1.2 V and an NMOS 2-stack at
       0.45 V.
     - Both cells are part of the sweep's objective, so their misses show in
       the template before any layout. Stack factors and NMOS stack lengths
       are kept per cell.
     - Met at the chosen lengths since the groups (R18 to R21). In the sweep
       at commit d046c5d the worst schematic-level skews at the chosen lengths
       are 1.199 (aoi21_1) and 1.162 (oai21_1), and the extracted aoi21_1 is
       under 1.20 at every corner and hot point (``doc/sizing.rst``). aoi21_1
       still misses at both length steps, which are plan rows of
       ``signoff/pending``.
   * - C3
     - The balance bench tested only the slowest side state, so the B1 arc of
       aoi21_1 with A1 = A2 = 0 was never measured.
     - The bench measures tpLH and tpHL in every side state that sensitises
       the arc, forms the ratio within each state and reports the largest.
     - Fixed, and kept in the repaired bench (``tests/test_benches.py`` lists
       the side states of aoi21_1 and oai21_1 and takes a state that is not the
       slowest when its ratio is the worst). The case holds on the extracted
       aoi21_1: at tt_0p45V_25C its B1 arc gives 1.1596 with A1 = A2 = 0, its
       fastest state, against 1.0485 (A1 A2 = 01) and 1.0823 (10), and that
       state sets the cell's figure there. At tt_1p20V_25C the same arc gives
       1.0194 with both low and 1.2754 with 10 (signoff's skew_aoi21_1 logs
       in ``.ci/run`` on a clean clone of commit d715f3d).
   * - C4
     - The flip-flop's Q_N output had no balance check.
     - skew_dfrbp_1 measures CLK to Q and CLK to Q_N with both outputs loaded
       and prints the larger ratio.
     - Built. ``skew_dfrbp_1`` (``benches/skew.py``) loads Q and Q_N with four
       times wolt_inv_1's pin capacitance and prints the larger ratio;
       ``tests/test_skew_bench.py`` picks it with either output worse. The
       register's balance stages were sized against it (``doc/register.rst``).

Second round: the balance bench and the NMOS channel length
-----------------------------------------------------------

The balance bench of the first landing drove each pin through template
inverters and loaded it with an unloaded inverter. R12 is the case that started
the change, and R13 to R17 are findings on the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The bench measured its drivers and a Miller kick, not the cell. The
       first template (s = 2.4, Wn = 0.36 um, sweep at commit a65d73e) gives
       its inverter 1.004 at tt_0p45V_25C on the old bench and puts s_bal at
       0.45 V above the nominal one (2.525 against 1.579). The repaired bench
       gives that inverter's extracted cell 1.63 there (``doc/sizing.rst``).
     - high
     - ``wolt/benches.py`` drives each pin with a straight ramp whose 20 % to
       80 % time is the template inverter's FO4 output transition at that
       point (mean of rise and fall, from the in-context chain), loads the
       output with four times the pin capacitance measured as charge over
       swing, and measures every sensitising side state. The NMOS length Ln
       joins the sweep.
     - ``tests/test_benches.py`` (edges in both orders, a faster side state
       with the worst ratio, the ramp and the load against values worked out
       in the test from the deck's numbers, the bench against a plain
       transient in ``tests/cases``). The skew_inv_1 and skew_nand2_1 rows run
       by signoff on extracted netlists. On the old template's extracted cells
       the new bench gives 1.63 (inv_1) and 1.78 (nand2_1) at tt_0p45V_25C
       (signoff's spec check on a clean clone of commit ffa8639,
       ``doc/sizing.rst``).
   * - R13
     - The worst near-threshold skew lies at 0.45 V and 125 C, outside the
       four corners.
     - high
     - Two balance-only points, tt and ss at 0.45 V and 125 C, are judged by
       the sweep beside the corners.
     - The sweep's table in ``spec/template.yaml`` (labels ``tt_0p45V_125C``
       and ``ss_0p45V_125C``) and ``tests/test_sweep.py``, where a miss at a
       hot point outranks a better corner figure. A miss there is a project
       row of ``signoff/pending``. The balance summary of ``wolt char``
       prints both hot points on extracted netlists.
   * - R14
     - The near-threshold figure moves by about 0.02 per nm of Ln (0.1 for a
       5 nm step in the sweep's table, ``doc/sizing.rst``).
     - medium
     - The sweep judges every point with every drawn length one 5 nm step
       shorter and longer too (R19 made the steps move the PMOS as well; a
       length at 0.13 um moves only up).
     - Labels ending in ``-5nm`` and ``+5nm`` in the template's skew table,
       and ``tests/test_sweep.py``.
   * - R15
     - A step-input resistance ratio no longer predicts s_bal once Ln
       differs from the PMOS length.
     - medium
     - s_bal is compared with Rp/Rn per unit width from the RC fit on the
       bench's own ramp (two lumped loads). The step into one load is printed
       beside it as a study column.
     - ``tests/test_sweep.py::test_s_bal_against_effective_resistances`` at
       both supplies.
   * - R16
     - The flip-flop has no side state with both output edges.
     - medium
     - Its figure is clock-to-Q with Q rising over Q falling, for Q and Q_N.
     - ``skew_dfrbp_1`` at every corner in signoff's spec check, and its
       tests in ``tests/test_skew_bench.py`` (a second simulation against the
       function trials' delays at 2 fF).
   * - R17
     - The contacted gate pitch grows with the gate length, and a length step
       on Activ fails Gat.f.
     - low
     - Each gate takes its own length. A column whose NMOS and PMOS lengths
       differ changes width on the gate-contact track, between the
       diffusions, with its left edge straight, and each pitch follows the
       lengths of its own row.
     - The kit's DRC on every drawn cell and on abutted rows, and
       ``tests/test_layout.py`` (step off Activ, pitch L + 0.38 um, lengths
       drawn equal to the schematic's).

Third round: device groups and length steps
-------------------------------------------

These findings were raised on the plan as changed after the first
characterisation, the register and a probe of the routed block.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The target of 8 of 10 has no room left at the length steps: nand2_1,
       nor2_1, aoi21_1 and oai21_1 all miss at some 5 nm step.
     - medium
     - The target is judged at the chosen lengths. Each miss at a length
       step is a plan row of ``signoff/pending`` with its value.
     - The template's ``-5nm`` and ``+5nm`` columns, the ``plan:skew:*``
       rows, and ``doc/sizing.rst``.
   * - R19
     - The length steps moved the NMOS only, while a real gate-length bias
       moves every gate, and a 5 nm longer PMOS at 0.13 um loses 5.6 % of its
       current at 1.2 V.
     - medium
     - A step moves every drawn length together, NMOS and PMOS, and a length
       at 0.13 um moves only upward. Each step gets its own template-inverter
       chain, so the bench's ramp is biased too.
     - ``tests/test_sweep.py`` (a PMOS group at 0.16 um shifts both ways, a
       device at 0.13 um only up) and the sweep rerun with this definition
       (``doc/sizing.rst``).
   * - R20
     - A full grid over aoi21_1's and oai21_1's eight group axes would take
       days of simulation.
     - medium
     - The groups are searched by moves of one group's factor or length at a
       time from a start point, at most eight rounds, and the sweep prints its
       run count and time.
     - ``tests/test_sweep.py`` (a move only to a better score, with the
       better move first and last, and the stop at the count), and the
       sweep's printed count and time in ``doc/sizing.rst``.
   * - R21
     - The changed build order put oai21_1 before the routed block.
     - medium
     - aoi21_1, a central cell, is resized before the block. oai21_1 is sized
       at schematic level by the sweep and drawn after the block.
     - The order of the issues. oai21_1's schematic-level figures are in
       ``doc/sizing.rst``, and its cell rows stay in ``signoff/pending``.

Fourth round
------------

These findings were raised after the first register characterisation, the
routed block and the effort benches had landed. R22 to R24, R28 and R30 to
R32 are faults in what was built, and R25 to R27 and R29 are findings on the
changed plan for the parts that follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The block's timing study asked OpenSTA for max paths only, although
       wolt_dfrbp_1's hold time is positive and grows with the clock
       transition.
     - high
     - ``wolt block`` reports the worst hold path (hold or removal) at each
       corner with its slack, start and end points. A negative slack is a
       ``plan:block:hold_CORNER`` row of ``signoff/pending`` with its value.
     - ``tests/test_block.py`` (the least of two hold slacks in either order,
       a report without a hold section fails) and the hold column of
       ``doc/block.rst``.
   * - R23
     - The timing reader skipped any line that its patterns did not match, so
       a garbled endpoint line changed the slowest rising arrival from 0.72911
       to 0.67357 ns without an error, and nothing compared OpenSTA's arrival
       with the Liberty.
     - medium
     - Every line of a section is matched against the patterns of its kind or
       refused with the line named. A two-gate netlist is timed through the
       block's own script and reader.
     - ``tests/test_block.py``: ``test_unrecognised_line_fails``,
       ``test_a_register_input_sets_the_rise_over_fall_ratio`` and
       ``test_two_gate_arrival_against_the_liberty_tables``, which also shows
       that a swapped rise and fall and a min for a max miss by more than 1 %.
   * - R24
     - wolt_dfrbp_1's Liberty carried clock energy only while D = Q and none
       on D or RESET_B, so the block's power against the kit's was not like
       for like.
     - medium
     - Every event of the register is written once (R28), and both blocks'
       power is compared again at tt_1p20V_25C.
     - ``doc/block.rst`` (power of both blocks, with the run) and the tests of
       R28.
   * - R25
     - A shaping stage of one inverter gives the chain's first stage a
       fanout-of-one edge, so stage 1 runs 38 to 64 % faster than predicted.
     - high
     - The shaping stage is loaded to the chain's electrical effort by real,
       loaded gates. One such stage still gave stage 1 an edge 9 to 29 %
       short of the uniform chain's, so the built chain has two.
     - ``doc/chain.rst`` (stage 1 within 2.2 % of its prediction with two
       shaping stages, 8.66 % off with one) and ``tests/test_chain.py`` (the
       shaping load within one rounding step).
   * - R26
     - Effort fitted on an FO4 edge mispredicts a stage of effort 8 by 14 to
       21 %.
     - high
     - Each candidate stage count is sized and predicted on values fitted on
       the edge of a uniform chain at its own stage effort.
     - ``wolt.effort.stage_efforts`` fits the template inverter on the edge
       of a uniform chain at any stage effort, and ``tests/test_effort.py``
       holds tau (f g + p) to that chain's own stage delay within 3 % at
       f = 4 and 8 at both typical corners. ``wolt chain`` sizes and predicts
       each candidate stage count on the values at its own f, and every stage
       of the chosen chains lands within 4.2 % of ngspice (``doc/chain.rst``).
   * - R27
     - With the in-context edge the library's chain fault moves the gap past
       5 % only at ss_0p45V_m40C.
     - medium
     - No change to the design. The skewed inverter's entry is the robust
       catch, and the chain note will state the shift at each corner.
     - The skewed inverter's entry is caught. The library's entry shifts a
       rising-output stage by -1.9, -0.1, -2.2 and -4.1 % at the four corners
       and leaves chain_gap under 5 % everywhere, so
       ``wolt:faults:chain_rise_fall`` stays in ``signoff/pending``
       (``doc/chain.rst``).
   * - R28
     - Writing the CLK rise energy in every D and Q state would count the
       clock edge of a toggling register twice, 1.5 to 1.7 times high.
     - medium
     - An event that switches an output is written on that output's arc, one
       that switches none on the input pin with its ``when``, and the pin's
       entry is zero where an output arc holds the event.
     - ``tests/test_register_energy.py``: every input edge in every state of
       D, Q and RESET_B is found exactly once on a pin or on Q's arc, a
       missing or garbled energy fails, and a Q_N-to-D toggle loop in ngspice
       lands within 10 % of the Liberty's sum, which would be 56 % high with
       the clock event counted twice (``doc/register.rst``).
   * - R29
     - The planned fast near-threshold corner misses the bound (nand2_1 1.242
       at ff, 0.45 V, 125 C), and seven corners use up the 2-core budget.
     - medium
     - The fast near-threshold corner joins the sweep's points first, and the
       characterisation speed-up is measured before new corners join.
     - Next release. The architecture's budget table is measured on every
       landing.
   * - R30
     - Trials at their largest step left the hold with D falling 4.3 ns short
       at ss_0p45V_m40C.
     - high
     - chgtol 1e-20 C and trtol 0.1 in the trials, and a least step of at most
       1 ps.
     - ``tests/test_register_constraints.py`` and
       ``studies/register_constraints.py``.
   * - R31
     - The register note printed an older drawing's figures, and the tables'
       optimism near threshold went unstated.
     - low
     - The note's table now holds the committed Liberty's middle entries, and
       the characterisation note states the optimism.
     - ``doc/register.rst`` and ``doc/characterisation.rst``.
   * - R32
     - The characterisation note called the register's 0.45 V setup and hold
       on cell-driven edges unchecked, where the register fails there.
     - low
     - The note says that it fails.
     - ``doc/characterisation.rst``.
