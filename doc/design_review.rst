Design review
=============

Three reviewers read the plan before any design work, and a second set of cases
was raised later from the plan and the specification. This table keeps each finding
with its severity, the fix we adopted and the test or run that covers it. A row
whose part is not built yet says so, and the part's items stay in
``signoff/pending`` until it lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Stacks sized exactly k times wider miss the 1.20 balance bound
       (nand2_1 at 1.27 to 1.47, aoi21_1 at 1.3 to 1.48, nor2_1 at 1.23 to
       1.37 near threshold).
     - high
     - The stack factors kn2 and kp2 are template values, kept per cell with
       one library-wide s. ``wolt sweep-ratio`` chooses s and each cell's
       factors against the worst skew over the four corners. A cell that no
       choice brings under the bound is listed as pending before its layout is
       drawn (oai21_1 at 1.237).
     - The per-cell, per-corner skew table in ``spec/template.yaml`` and
       ``doc/sizing.rst`` (sweep run named in the template's first line), and
       ``tests/test_sweep.py``. The skew rows on extracted netlists are not
       built yet.
   * - R2
     - The tie cells were counted as misses, so "8 of 10" left no room.
     - medium
     - Tie cells have no arc. At most two of the eight cells with an arc may
       miss.
     - Not built yet. The balance summary comes with characterisation.
   * - R3
     - The routed block cannot run with the central cells only.
     - high
     - buf_2, tiehi and tielo are drawn before the block, and the platform copy
       names WOLT cells for ties, buffers and the clock tree.
     - Not built yet. The routed check is pending.
   * - R4
     - The two effort fits measured different things.
     - high
     - Both fits use the balance bench's drive and one delay unit tau.
     - Not built yet. The effort rows are pending.
   * - R5
     - Effort kept per supply but judged per corner.
     - high
     - Effort, tau and the slower edge are keyed by corner.
     - Not built yet. The effort and chain rows are pending.
   * - R6
     - The chain fault was caught only by luck.
     - high
     - The chain gap is the worst of the total and the per-edge sums, and the
       optimiser is also compared on a skewed schematic inverter.
     - Not built yet. The chain rows and fault are pending.
   * - R7
     - The build overwrote the committed views.
     - high
     - Every writer writes under ``build/``. ``make`` copies views into
       ``cdl/``, ``lef/`` and ``verilog/``, while ``make check`` never does,
       and ``[[rebuilt]]`` pairs compare each committed folder with its twin.
     - signoff's rebuilt items in every CI run. The Liberty pair comes with
       characterisation.
   * - R8
     - The flip-flop's characterisation broke the CI budget.
     - high
     - 3 by 3 constraint tables, bracketed bisection with an absolute floor,
       one job per table.
     - Not built yet. CI prints each step's time and the total.
   * - R9
     - A shared ngspice process kept every transient in memory.
     - medium
     - ``destroy all`` after each point and at most 200 points per process.
     - ``tests/test_spice.py`` runs a 50-point loop and bounds the growth of
       ngspice's resident memory to 5 MB.
   * - R10
     - Gate columns on the site grid cost area.
     - medium
     - Gate columns are packed by the layout rules. Only the cell width and
       the pins keep to the routing grid.
     - Cell areas against the kit's cells in the closing note of each cell's
       landing. Datasheets are not built yet.
   * - R11
     - A fault whose build fails is no catch.
     - high
     - A fault build remakes only one cell's GDS and CDL.
     - Not built yet. The aoi21_1 and dfrbp_1 faults are pending.

Second review
-------------

These cases were raised from the plan and the specification without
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
     - Not built yet. The rule is part of the flip-flop's characterisation
       plan and its row is in ``signoff/pending``.
   * - C2
     - aoi21_1 and oai21_1 may not be balanceable at both supplies, because a
       PMOS 2-stack is relatively slower at 1.2 V and an NMOS 2-stack at
       0.45 V.
     - oai21_1 is part of the sweep's objective, so its miss shows in the
       template before any layout. Stack factors are kept per cell. Longer
       channels on one stack were tried and made both cells worse.
     - Still open and listed. The case holds for oai21_1, whose least skew over
       the sweep is 1.237 (``doc/sizing.rst``). aoi21_1 reaches 1.179 with its
       own factors. The two-miss allowance of the first-release target is kept,
       and a release still waits for an empty pending list.
   * - C3
     - The balance bench tested only the slowest side state, so the B1 arc of
       aoi21_1 with A1 = A2 = 0 was never measured.
     - The bench measures tpLH and tpHL in every side state that sensitises
       the arc, forms the ratio within each state and reports the largest.
     - Fixed in the balance bench that the sweep uses
       (``tests/test_spice.py`` lists the side states of aoi21_1 and oai21_1
       and takes the worst state). The case held: a run of that bench on the
       schematic aoi21_1 at the committed template gave the B1 arc at
       tt_0p45V_25C a ratio of 1.017 in its slowest state (A1 A2 = 10) and
       1.110 with both low. The extracted skew benches are not built yet and
       will reuse the bench.
   * - C4
     - The flip-flop's Q_N output had no balance check.
     - skew_dfrbp_1 measures CLK to Q and CLK to Q_N with both outputs loaded
       and prints the larger ratio.
     - Not built yet. The rule is part of the flip-flop's bench and its row
       is in ``signoff/pending``.
