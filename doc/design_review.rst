Design review findings
======================

1 Scope
-------
These tables follow the findings of the design review of the architecture, the
cases of the second review of the plan and the findings of the reviews of the changes
for the cost of a point, for step 4b, for the warm start and for the clocked
starting state, and the findings made while the reset flop was built, by the
function bench and by the off-grid survey. Each row gives the failing case, its
severity, the fix taken (or the reason for none) and the test or run that covers it.
Where the part is not built yet, the row names the build step that brings it, and
signoff/pending holds a row for it.

2 First review
--------------
The table gives the eleven findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - A transparent latch moves Q before its closing edge, so t_cq from that edge does
       not exist and every latch point of kerf__dlxtg_1 would end in an error.
     - A latch mode on the D-to-Q path: setup at 1.10 × t_dq,min, hold by a 10%
       disturbance of the held Q, GATE to Q on the opening edge.
     - kerf/measure/search.py (modes latch_setup and latch_hold) and
       kerf/measure/constraint.py. tests/test_search.py runs both modes on synthetic
       t_dq and disturbance curves; tests/test_latch.py sets t_dq,min beside ngspice's
       .meas and the hold value beside a 1 ps sweep of the disturbance; the offgrid
       and definition benches of kerf__dlxtg_1 run in signoff at both corners.
   * - 2
     - high
     - Multi-instance decks cost 69 to 120 s a point, so the CI sample would run past
       60 minutes on 2 cores.
     - Batch sessions that load the models once and run many transients with
       ``alter``; the points of a cell and corner advance through the phases together,
       and a round is split over the workers down to sessions of MINIMUM_RUNS runs
       (kerf/spice/session.py), because the models' section loads in about 0.4 CPU-s.
     - tests/test_session.py: a transient in a session against the same point alone
       within 0.1 ps, two points in both orders within 0.01 ps, and the 10 ps sweep step
       against 1 ps within 0.1 ps away from the failure (t_cq and the clock-to-Q delay
       and transition). Within 3 ps of the failing point the sweep step misses 0.1 ps,
       so the runs that decide the figures run again at 1 ps (doc/method.rst, section
       6, and ``kerf steps``). The measured cost a point is in reports/kerf__dfntg_1.rst
       and the step times in the README.
   * - 3
     - high
     - With every vector saved the sample cache is about 4.8 GB, over signoff's copy
       limit, so each fault would simulate the whole sample again.
     - Each run writes only its clock, data and output vectors; results are committed
       as numbers and Liberty is written from them.
     - Run.save in kerf/spice/session.py. The faults of tests/faults build by a
       Liberty rewrite, one grid point or nothing; the three built so far took 42 s
       together in a whole signoff run on this machine. The other two come with build
       step 5 and stand on signoff/pending.
   * - 4
     - high
     - The 3×3 constraint grid misses between points (16 ps at a midpoint where 3 ps
       is allowed, on the kit's dfrtn_1).
     - The constraint index was settled on kerf__dfntg_1: 0.1, 0.25 and 0.375 ns added
       below 0.5 ns, and 0.75 and 1.0 ns above it, on both axes (8 by 8). The misses that
       required them are recorded in doc/method.rst, section 7.
     - The off-grid bench of kerf__dfntg_1 (signoff spec row offgrid_kerf__dfntg_1)
       at the midpoint of the lowest interval of both axes and of the last interval of
       both axes, at both corners, and ``make offgrid`` at the midpoint of every pair
       of intervals (reports/offgrid_kerf__dfntg_1_CORNER.txt).
   * - 5
     - high
     - The definition bench needs each grid point's failing t_dc, which Liberty does
       not hold, and $SIGNOFF_NETLIST holds only the bench's own cell.
     - results/CORNER/CELL.json holds every point's figures (t_cq,min, failing value,
       setup, setup 2, gap, dip and the fine-sweep curve) and is committed. Benches
       include the load netlist themselves.
     - The definition bench of kerf__dfntg_1 (signoff spec row
       definition_kerf__dfntg_1) at both corners, from the committed results.
   * - 6
     - high
     - Own benches for every cell at both corners take about 25 minutes on 2 cores.
     - One off-grid and one definition bench per cell, one point a table each, with
       the direct searches of all tables in lockstep, one session a round.
     - The bench times of kerf__dfntg_1 in the README's CI timing table.
   * - 7
     - medium
     - The kit's lu_table_template groups hold placeholder indexes (1 to 7), which read
       as slews of 1 to 7 ns with no error.
     - Axes come from named kit tables (dfrtn_1's CLK_N-to-Q cell_rise and D
       setup_falling); an index count that differs from the template's is an error.
     - tests/test_kit.py: axes from the named tables, the placeholder index not used,
       an index count unlike its template's.
   * - 8
     - medium
     - With t_cq,min 259.7 ps, the 10% crossing at 100.1 ps and the failure at 82.5 ps,
       the two brackets can fall in different coarse intervals, and t_cq dips 0.54%
       below its far value.
     - The fine sweep spans from the coarse point before the last one under the
       pushout bound to the first failing coarse point and is widened once; the
       crossing nearest the failure is taken and the dip is reported.
     - tests/test_search.py: the dip and narrow band case, the crossing nearest the
       failure against a bump far from it.
   * - 9
     - medium
     - Concurrent processes sharing build/run/wNN can read each other's raw files; a
       local .spiceinit overrides signoff's settings in its benches.
     - A fresh run folder per session made with tempfile (below $SIGNOFF_DIR under
       signoff, with no .spiceinit there), files named by cache key, cache entries
       renamed into place.
     - tests/test_session.py: two searches at once in one build folder with equal run
       names share no folder and each gets its own t_cq.
   * - 10
     - medium
     - The kit cells' constraint median has no bound, so a miss of 25% never fails CI.
     - A [[goal]] with max 25 on kit_median_error_tt_025C_1v80_constraints_pct, added
       with the kit cells; CI refuses a pending row on that goal.
     - Goal not built yet (build step 6); the CI filter is tested in
       tests/test_pending.py.
   * - 11
     - medium
     - The full library at 69 s a point is 18.6 CPU-hours and over 130 GB of cache.
     - Sessions and the short save list; ``make library`` has one resumable target a
       cell and corner.
     - The Makefile targets results/CORNER/CELL.json; the cost a point is recorded in
       reports/kerf__dfntg_1.rst.

3 Second review
---------------
The table gives the four cases of the second review of the plan and what became of
each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 32 34

   * - No.
     - Case
     - Outcome
     - Covered by
   * - 1
     - CI rebuilt only the sample and signed off the committed Liberty of every other
       cell, so a writer fault in a table outside the sample would pass.
     - Fixed. .ci/run writes every per-cell and merged Liberty again from the
       committed results with the current code before signoff runs on them, and fails
       when lib/ then differs from what is committed.
     - The liberty and liberty-diff steps of .ci/run. The scaled library joins this
       rewrite when scaling is built.
   * - 2
     - The kit constraint median could stand on signoff/pending without failing CI,
       because the CI filter named only five checks.
     - Fixed. The filter in kerf/pending.py refuses rows of the arcs and reference
       checks, the offgrid, definition and paths spec rows, and every
       kit_median_error goal, including wildcard keys that cover them.
     - tests/test_pending.py, with a row on the constraint median goal that must fail.
   * - 3
     - When a cell misses at ss and is left out of the direct ss library, its scaled
       points vanish from the scaling miss list.
     - Not built yet. Scaling is to compare with the direct values in
       results/ss_125C_1v60, which exist whether or not the cell is written, and the
       report is to fail when a scaled point has no direct value.
     - The row brief:study:corner_scaling on signoff/pending carries this rule.
   * - 4
     - A coarse point between the 10% crossing and the point of least t_dq starts the
       fine sweep past the least t_dq, so setup 2 lands on the sweep's end.
     - Fixed. The fine sweep starts one coarse step before the last coarse point under
       the pushout bound, and is widened once on the far side if its least t_dq is at
       that end. A Brent minimiser then finds the least t_dq to 1 ps between the
       failing fine value and the first fine value above the least fine t_dq, and a
       least t_dq at either end of that span is an error.
     - tests/test_search.py: the 300 ps regeneration curve with a coarse point 10 ps
       above the failure gives setup 2 at 17 ps, and setup 2 agrees with the vertex of
       a parabola through the three runs around it within 1.1 ps.

4 Review of the changes for the cost of a point
-----------------------------------------------
The table gives the six findings of the review of the plan's changes for the cost of
a constraint point and what became of each.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 12
     - medium
     - A minimiser over the passing side of the fine sweep starts above the least
       t_dq about half the time at 1.5 ns transitions, and converges to its lower end.
     - The minimiser's span starts at the failing fine value, so it holds the failing
       bracket and the least t_dq. A failing run counts as an infinite t_dq, which lets
       the minimiser run beside the bisection instead of after it.
     - tests/test_search.py: a minimum between two sweep values, a span whose lower
       part fails, and a least t_dq at either end of the span, which must fail.
   * - 13
     - medium
     - A latch hold run starts from Q at the held value, so a check that wants the
       opposite value would stop every latch hold run.
     - Each mode checks the state of its own definition: a flop's Q where the clock
       ramp starts, a latch setup run's Q at the old value where the data ramp starts,
       and a latch hold run's Q at the held value where its first ramp starts.
     - tests/test_constraint.py and tests/test_session.py: a flop run whose Q is not at
       the opposite value is an error; a latch setup run whose Q is not at the old
       value and a latch hold run whose Q is not at the held value are errors.
   * - 14
     - medium
     - The 10 CPU-s target left out the least-t_dq runs, which add 10 to 16
       transients a point.
     - The minimiser runs beside the bisection, so its runs cost no extra model
       loads, and the sweep sizes were set by measurement.
     - The cost section of reports/kerf__dfntg_1.rst and ``kerf bench``.
   * - 15
     - medium
     - One ngspice process a worker in pipe mode drops batch mode and the exit-code
       check that caught truncated raw files.
     - Batch mode is kept; a raw file whose last time point falls short of its run's
       stop time is an error.
     - tests/test_session.py: an aborted transient and an ngspice error in the second
       of two runs.
   * - 16
     - medium
     - kerf__nor2_1 was missing from the locked cell list, which the project cannot
       extend.
     - The lock names kerf__nor2_1; signoff/kerf.limits.toml is copied from it, and the
       cell is built with kerf__nand2_1 in build step 4.
     - signoff lock, liberty, logic and arcs; tests/test_mapping.py maps a counter onto
       the merged tt library with Yosys's ABC.
   * - 17
     - low
     - max_capacitance at the last load index gives output transitions beyond the
       library's 1.5 ns max_transition.
     - max_capacitance is written at the load where the slowest output transition
       reaches the transition limit, at most the last load index.
     - tests/test_limits.py.

5 Review of the changes for step 4b
-----------------------------------
The table gives the four findings of the review of the plan's changes for the buffer
cell, the smaller step near the failure, the kit constraint goal and the order of the
remaining steps.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 18
     - high
     - The kit's dfrtn_1 recovery reaches 1.18 ns at ss 100 C (0.01 ns clock, 1.5 ns
       RESET_B transition), so a recovery far run at 1 ns can fall inside the recovery
       window at ss 125 C, not latch, and stop the point with an error.
     - Recovery's far run starts at the larger of 4 ns and the two full-swing ramps
       together (kerf/measure/constraint.py, far_start), and a far run that does not
       latch leads to the next doubling; only a last doubling that does not latch is an
       error (kerf/measure/search.py and the offgrid bench's direct search in
       kerf/verify.py). The same rule holds for setup and hold, whose far runs start at
       1 ns.
     - tests/test_reset.py: a synthetic search whose first far run fails and whose
       second and third agree takes t_far at the third; the last doubling agreeing is
       just inside the limit, one latching run at the last doubling just past it, and a
       loop that never latches fails at the last doubling with the point named. The
       recovery points of kerf__dfrtntg_1 at 1.5 ns transitions at ss are in
       results/ss_125C_1v60/kerf__dfrtntg_1.json (doc/method.rst, section 10).
   * - 19
     - medium
     - The lock names kerf__buf_1 before the cell exists, so signoff's lock check
       fails until the project copies it and its liberty check fails on the missing
       cell; when the buffer lands, the strict xfail of Yosys's default ABC script
       turns into a failing pass.
     - The lock is copied first, and kerf__buf_1 (two inverter stages) is built at both
       corners in the same change. The mapping test runs Yosys's default
       ``abc -liberty`` script, with no xfail, and the pending row of the study goes.
     - signoff lock, liberty, logic and arcs on kerf__buf_1 at both corners;
       tests/test_mapping.py maps the counter with the default script and times it in
       OpenSTA.
   * - 20
     - medium
     - A pending row on the kit constraint goal would give SIGNOFF OPEN with exit 0, so
       CI would pass although the goal is an accuracy gate.
     - kerf/pending.py refuses a row on any kit_median_error goal, as it refuses rows
       of the arcs and reference checks and of the offgrid, definition and paths
       benches, and .ci/run fails on such a row.
     - tests/test_pending.py: a kit_median_error goal row is refused and the command
       exits 1; a list without accuracy rows exits 0.
   * - 21
     - low
     - The worst-taken-as-least fault was given no build, so its copy would keep the
       committed Liberty and no check would see the fault.
     - The fault is to be built by ``make liberty`` and caught by the scan flop's
       offgrid bench where its side states differ by more than the bound, otherwise by
       an own test command fed unequal side-state values in both orders.
     - Not built yet; comes with the scan flop in build step 5, listed on
       signoff/pending.

6 Review of the warm start
--------------------------
The table gives the five findings of the review of the plan's warm start, which
starts the runs before the decisive ones from a point's solved neighbours.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 32
     - high
     - A 1 ps run costs four to six times a sweep run, so kerf__dfnnand_1 at ss spends
       about 9.3 CPU-s a point in its decisive runs alone, and a warm start on the
       other runs would leave it near 12.4 CPU-s.
     - A flop's decisive far run is shared by every point of a table row that stores
       the same value, and the far, pushout and least-t_dq decisive runs of a flop end
       2.5 × t_cq,min after the edge, which the measurement of each kind of decisive run
       showed gives the same t_cq. The cost is taken from a live build.
     - tests/test_warm.py: one shared far run serves a row, and rows that store other
       values keep their own; the cost table of doc/method.rst, section 5, from the
       rebuilt cells.
   * - 33
     - high
     - On two cores, waves that wait for each other's decisive runs leave one core idle
       for some 200 rounds.
     - The waves of every table share rounds, a point starts from its neighbours'
       sweep-step figures once their brackets are closed, and the lead is predicted
       from the nearest point whose least t_dq is known where a neighbour's is not, so
       no wave waits for decisive runs or for the minimiser of the one before. Rounds
       are split over the workers in sessions of 10 runs or more.
     - The CI sample's time on two pinned cores in the README.
   * - 34
     - high
     - At (0, 1) and (1, 0) the only neighbour is (0, 0), which made no prediction, so
       a 0.5 ps margin would miss the failure by 10 to 18 ps and send the point back
       to the full search.
     - A default margin for each predictor and figure, the 90th percentile of its error
       over the committed tables. The first round probes the failure at its margin on
       each side, and the lowest latching run places it on a neighbour's curve.
       Fallbacks are counted by cause.
     - tests/test_warm.py: the default margin at (0, 1), straddles that miss twice and
       three times; the fallback counts of doc/method.rst, section 5.
   * - 35
     - high
     - A failing window away from (0, 0) is never seen by a warm point, which runs only
       near the predicted failure, crossing and lead, and a point that falls back
       drops the warm runs in which pass and fail alternated.
     - Every warm point runs three values spaced evenly in log between the predicted
       setup with its margins and t_far, and every run of a point counts in one
       alternation check, which stops the point with an error that names it.
     - tests/test_warm.py: a failing window above the lead and one below the predicted
       failure each stop the point; a point that falls back keeps its runs.
   * - 36
     - medium
     - The latch's t_dq,min is the least of its sweep runs, which fall in a dip 45 to
       90 ps above the failure, so three warm runs at an extrapolated lead would make
       that figure depend on the solving order.
     - The latch keeps its coarse and fine sweep values above setup and takes no
       minimiser; only its brackets start warm.
     - The latch's moves in doc/method.rst, section 6.

7 Review of the clocked starting state
--------------------------------------
The table gives the five findings of the review of the fix for kerf__dfnnand_1's
clocked starting state, which a check from outside the project had found up to 0.9 ps
above its tables.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 22
     - high
     - The clocked start is not one state. A floating node inside a series pull-down
       of the NAND latches keeps a charge that depends on the last clock and data
       edges, so moving D 4 ns before the edge alone shifts hold by 0.36 ps at tt and
       0.62 ps at ss.
     - Named histories (kerf/measure/constraint.py): a clock cycle before the measured
       edge that stores the opposite value with D steady in the open phase, and the
       same with D toggled there. Where one moves a compared figure by more than
       0.25 ps, every constraint point of the cell is searched under each history and
       the Liberty takes the greatest.
     - ``kerf histories`` in ``make library``, committed as
       results/CORNER/CELL.histories.json; tests/test_histories.py.
   * - 23
     - high
     - The offgrid and definition benches shared characterisation's start, and
       signoff's arcs check judges setup and hold only roughly, so a start 1 ps
       optimistic passed every check.
     - The offgrid bench starts every run from a clock cycle of its own where
       characterisation searched from the preset start alone (finding 31). The
       definition bench keeps characterisation's start, because it checks the
       definition at 1 ps.
     - tests/test_verify.py: the offgrid bench's points carry the clocked history, and
       kerf__dfntg_1 gives the same t_cq after a clock cycle as from the preset start
       within 0.1 ps; the offgrid benches at both corners in signoff.
   * - 24
     - medium
     - A 0.1 ps threshold is finer than the 1 ps resolution of the failing value and
       setup 2, so a 0.04 ps effect could switch the start and a 0.6 ps one be missed.
     - Only t_cq,min (t_dq,min) and the constraint are compared, with a 0.25 ps
       threshold.
     - tests/test_histories.py: moves just under and just past 0.25 ps in both signs,
       unequal moves in both orders.
   * - 25
     - medium
     - One reference point cannot decide for the grid. The start moved
       kerf__dfnnand_1 hold rise by 0.38 ps at the reference point and by 0.95 ps in
       the lowest interval.
     - The comparison runs at the reference point and the four corners of the
       constraint grid, every table, and decides by the largest move.
     - results/CORNER/CELL.histories.json of each flop and latch.
   * - 26
     - medium
     - Clocked runs cost two to three times a preset run, so a comparison test over
       every cell would take some 19 minutes of pytest on two cores.
     - The comparison runs in ``make library`` with its figures committed, and the
       tests hold only its logic, on figures in tests/cases/histories.json.
     - The cost of each comparison in its file, and doc/method.rst, section 3.

8 Findings of the reset flop
----------------------------
The table gives the findings made while the reset flop of build step 5 was built.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 27
     - medium
     - The history choice for a whole cell would search all 500 constraint points of
       kerf__dfrtntg_1 under every history, although only recovery moves: the pulse
       history moves it by up to −0.85 ps (tt) and −2.26 ps (ss), while setup and hold
       move by 0.035 ps at most. That would triple the searches of the 400 setup and
       hold points for no change in their tables.
     - Each kind of constraint is decided alone (greatest_kinds in the comparison
       file); a kind whose histories agree within 0.25 ps keeps the preset start, and
       the results budget names the histories of each kind where they differ.
     - tests/test_histories.py: a move past the threshold in one kind leaves the other
       at the preset start, in both orders; a file from before the choice by kind
       decides for every kind; a choice that its moves contradict is refused.
       tests/test_reset.py holds the budget of each case.
   * - 28
     - medium
     - The first build of kerf__dfrtntg_1 at tt stopped when writing its results: the
       name of the histories by kind was taken again by the search budget, and no test
       ran the budget of a cell with histories that differ by kind. The build's runs
       were cached, but a rerun from the cache records no CPU time.
     - The budget's histories come from a function of their own
       (kerf/characterise.py, history_budget), and both corners were built again
       from an empty cache so that their cost is measured.
     - tests/test_reset.py: the budget of no histories, of equal histories and of
       histories that differ by kind.
   * - 29
     - high
     - The off-grid bench searched recovery from a 1 ns reset pulse alone, while the
       Liberty takes the greatest over the histories, which for recovery is the reset
       held long (the preset start). Recovery grows with the time that RESET_B has been
       low, by 2.5 ps at ss between a 1 ns pulse and a held reset, so the survey found
       the table up to 1.77 times its bound above the direct value at points where the
       preset start gave 0.63.
     - The bench searches each recovery point from two starts of its own, a reset held
       from the operating point that must clear a preset 1 by itself (the held start)
       and the 1 ns pulse, and takes the greater, as the Liberty does.
     - tests/test_reset.py: the held start's stimulus, and the bench's direct value the
       greater of the two starts in both orders; the surveys in
       reports/offgrid_kerf__dfrtntg_1_CORNER.txt (doc/method.rst, section 10).

9 Findings of the function bench
--------------------------------
The table gives the finding that led to the function bench of section 8 of the method.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 30
     - high
     - kerf__dfnnand_1 took D on a rising CLK_N at 1.5 ns transitions in 3 of 16
       mismatch samples.
     - A two-phase clock of NAND gates and inverters.
     - The function and shift rows of signoff/kerf.toml.

10 Findings of the off-grid survey
----------------------------------
The table gives the finding made by the survey of kerf__dfnnand_1 at ss.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 31
     - medium
     - The survey judged a table, the greatest over three starts, by the cycle start
       alone, charging it with their spread.
     - The bench takes the greatest over the starts that the Liberty takes.
     - tests/test_verify.py; the survey reports.
