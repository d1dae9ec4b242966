.. ===========================================================================
.. design_review.rst  review findings and the tests that cover them
.. ===========================================================================

=====================
acvex Design Review
=====================

1. Findings on the plan
=======================

The findings below come from the reviews of the plan. R1 to R10 come from
the review held before any design work, which looked for failures in ordinary
operation, limits and errors, and budgets, and R11 from a measurement taken
again after it. R12 to R16 come from the review of the second turn's changes
to the characteriser, and R17 to R21 from the review of the calculator's
changes after the feasibility trial. R22 to R24 come from measurements of the
landed characteriser in the third turn and the review of the plan changed by
them, and R30 to R34 from the register runs on the 25 C ladder and the
cost of the register method. Each
finding states the failing case, the change made to the design and
the test or run that covers it. Where the part is not built yet, the column
names the part that will carry the test, and the part stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Clock and operand slews of 50 ps times k reach 1.7 ns at 0.9 V and
       133 ns at 0.6 V, so a reference clock never reaches the rails.
     - high
     - Clock and operand slews are a fixed 50 ps. The slew index starts at a
       fixed 5 ps and ends at 1.5 ns times k, so 50 ps lies inside it at
       every corner.
     - The slew index is built this way in src/char/job.cc (tt_025C_1v40:
       5 ps to 2.68 ns). The clock-reaches-both-rails test comes with the
       reference deck (acvex:ref).
   * - R2
     - A probe period of 2,000 times the nominal clock-to-output stopped the
       Vdd ladder 0.2 V to 0.3 V early.
     - high
     - The probe period scales with the measured k and doubles up to four
       times before a step fails.
     - Not built yet (acvex:corners:ladder). Its case at 25 C and 0.6 V must
       pass only after scaling.
   * - R3
     - Constraint tables of 3 by 3 points miss linear interpolation by 23 ps
       to 28 ps in the last interval of dfxtp_1 setup.
     - high
     - A clock-slew index holding 50 ps, a data-slew index refined to 3 ps
       up to 8 added points, absolute time-step bounds and a measured noise
       floor. An arc that misses is left out and listed. The clock index was
       later extended and refined as well (R22), and the noise floor taken
       at half the step (R24).
     - Built with dfxtp_1. The refinement rule is tested just past 3 ps and
       the noise-floor rule just past 1 ps (test_constraint.cc), and
       `make offgrid` searches every setup, hold and pulse width table of
       both CI corners directly at points off the grid in both axes and in
       the last interval, bound 3 ps, in `make check` and in CI.
   * - R4
     - Whole timed paths were only compared with OpenSTA, which reads the same
       tables, so an error that both share passes.
     - high
     - The reference deck times the worst static path and a
       simultaneous-switching pair at each CI corner, held to 10 %.
     - Not built yet (acvex:ref).
   * - R5
     - The wrong-Vdd setup fault moves the 1.3 V path by 1 % to 3 % only, so
       its fault entry could never fail an item.
     - medium
     - The calculator's setup term is compared with OpenSTA's library setup
       within 1 ps, and that check is the fault's catch.
     - Not built yet (acvex:faults:wrong_vdd_setup, acvex:sta).
   * - R6
     - The correlated adder trace can ask for the result 511, which no operand
       pair gives, and c = 0 meant anti-correlated.
     - medium
     - An infeasible result is redrawn and counted, and c is the expected
       share of kept bits, so c = 0.5 is uncorrelated.
     - Not built yet (acvex:trace).
   * - R7
     - One merged library per corner made signoff judge registers at corners
       where they do not exist.
     - medium
     - Library sets, each merged to its own files with its own signoff
       configuration.
     - The datapath set is merged by make into build/lib/datapath/ and signed
       off by signoff/datapath.toml in CI. The registers and full sets are
       not built yet (acvex:sets:registers, acvex:sets:full).
   * - R8
     - The budget left out interval checks, own constraint checks and longer
       low-Vdd searches.
     - high
     - Every run kind is counted, rise and fall share a transient, and the
       first CI landing measures real counts.
     - .ci/run prints each step's wall and CPU time and the jobs'
       transients, CPU time and peak memory (acvex runstats).
   * - R9
     - A reference deck without a save list kept every node, 3 GB to 6 GB
       per deck.
     - high
     - Every deck saves only what it measures, and each plot is destroyed
       once measured.
     - test_job.cc (Job.DecksSaveOnlyMeasuredVectors reads the save lines
       of the decks that the characteriser writes), test_deck.cc
       (Deck.SaveLineRefusesEverything). The jobs' peak memory is printed in
       CI.
   * - R10
     - Below about 1.0 V the clock phase is shorter than min_pulse_width and
       clock-to-output exceeds the period, which the replay did not model.
     - medium
     - A register keeps its state on a phase shorter than min_pulse_width,
       a late Q stays stale, and both are counted per corner.
     - Not built yet (acvex:calc).
   * - R11
     - Reference runs had stopped on a parse error from constant nets and
       concatenated assigns, and ngspice ran two OpenMP threads.
     - high
     - The deck writer ties constants to the rails and splits assigns, and
       every session sets num_threads=1.
     - Every session sets num_threads=1 (src/spice/session.cc). The deck
       writer test comes with the reference (acvex:ref).

   * - R12
     - ABC refuses a library that holds no combinational cell ("Library with
       only 0 cell classes cannot be used"), so the registers set could not
       be mapped through `abc -liberty` alone.
     - high
     - A library with combinational cells is mapped through ABC. A library of
       registers only is mapped through dfflibmap, with the same corner's
       datapath library for the logic.
     - The mapping step of .ci/run (`make map`) on every library written, and
       MapRun.RegistersOnlyLibraryMapsThroughDfflibmap and
       MapRun.RegistersOnlyLibraryNeedsLogicLibrary on the registers-only case
       library tests/cases/map_registers_only.lib.
   * - R13
     - A register's DC operating point is not defined: a fresh `.op` of
       dfxtp_1 with CLK low gave Q = 1 for D = 0 at 25 C and 1.8 V, so a
       search that starts from the operating point can start with Q already
       at the captured value and time no edge.
     - high
     - The operating-point rule holds for combinational edges only. Every
       register trial first stores the opposite value with a preconditioning
       clock cycle and checks Q before the measured edge.
     - Built with dfxtp_1. Every trial at every corner checks Q against the
       stored rail (1 %) before its measured edge and fails its point
       otherwise, a rule tested in test_register.cc; the plain-deck setup
       check prints Q before the edge as well.
   * - R15
     - One table template for every grid could not be written before the
       grids exist, while refinement sets each table's size (9 by 8 beside
       8 by 8 at tt_025C_1v80), so ABC would still stop on its index-size
       check.
     - high
     - Each job writes its tables' templates beside its fragment
       (CELL.templates), and `acvex merge` gives every distinct grid of a set
       one template with its index lines, renames the fragments' references,
       and reads the library back to check that every table matches its
       template.
     - test_merge.cc (MergeTest.MixedGridsGetOneTemplateEach merges 9 by 8
       and 8 by 8 tables, MergeTest.TableOffItsTemplateGridFails); ABC's
       `read_lib` in the mapping step.
   * - R14
     - Registers of 24 to 34 devices run about 0.6 s a transient, so the
       plan's CI sample alone would take about 60 min on 2 cores.
     - high
     - The CI sample is a fixed list of cells at two corners, named in the
       datasheet, recounted from each landing's step times and cut by whole
       cells at a corner when CI would pass 45 minutes.
     - The step times of `.ci/run` on a clean clone, 2 cores, in the
       datasheet's cost section.
   * - R16
     - Eight geometric slew points from 5 ps to 1.5 ns times k have a
       neighbour ratio of 2.26 at 1.8 V, 3.6 at 0.9 V and 5.4 at 0.7 V, and
       the refinement checks only the slowest row, the lightest column and
       the centre.
     - medium
     - The slew index holds 5 ps, 50 ps and 1.5 ns times k and cuts each
       span into the fewest ratios of at most 2.26, so it grows from 9
       points at k = 1 to 18 at k = 2000; refinement adds at most 8 points
       to an axis.
     - test_grid.cc (SlewIndex.RatioHeldAtEveryFactor at k of 1, 26, 449
       and 2,000). Random off-grid points at the lowest ladder corner come
       with the ladder (acvex:corners:ladder).

   * - R17
     - The replay settled the trial's period 4 % to 8 % short of ngspice
       (0.909 ns to 0.956 ns against 0.99 ns), so a reference check at
       nominal would fail on every run. The period search also used the
       held-out permutation, which only the gates may see.
     - high
     - The replay's period comes from the training and correlated traces
       only. It is then confirmed at transistor level on the operations
       with the least replay slack, each run with its predecessor, and
       raised by bisection in ngspice until no bit is wrong.
     - Not built yet (acvex:calc, acvex:ref). The nominal reference run on
       the least-slack operations at the held period must give no errors.
   * - R18
     - A capture window of twice the relaxed clock-to-output ignores when Q
       is read. At 1.2 V (k = 3.18) a Q arriving at 1.36 ns passes while it
       is read at about 1.0 ns, so the replay reports a new value that the
       transistor level still shows as old.
     - high
     - The capture table holds the flip offset and the clock-to-output
       against the data offset, and the replay compares Q's arrival with
       the observation time. This replaces the stale-Q rule of R10.
     - Not built yet (acvex:capture, acvex:calc). Missed and false
       captures are counted against the D and Q that the reference saves
       (acvex:ref).
   * - R19
     - Once the replay captures through its own table, a wrong-Vdd fault on
       that lookup meets no check (dropping the whole setup moved the
       trial's AAERD only from 3.2 to 5.2 points), and the reference saved
       Q but not D.
     - high
     - The capture tables are held off the grid to 3 ps, and the reference
       saves the D of every output register. The wrong-Vdd patch is planted
       on the capture lookup as a second fault entry, caught by the flip
       offset at the worst endpoint against a direct search.
     - Not built yet (acvex:faults:wrong_vdd_capture,
       acvex:faults:wrong_vdd_setup, acvex:capture). Both wrong-Vdd fault
       entries must be caught in `signoff run`.
   * - R20
     - The XOR unit's held period is close to twice dfxtp_1's pulse width
       (0.17 ns high and 0.21 ns low in the kit's own library). A freeze
       rule on min_pulse_width (10 % push-out) freezes every register one
       ladder step below nominal and gives about 50 % errors on every bit,
       while a slightly shorter phase still captures at transistor level.
     - high
     - The freeze rule of R10 uses the shortest capturing pulse from the
       capture table instead of min_pulse_width.
     - Not built yet (acvex:calc, acvex:capture). The XOR unit's error
       rates one step below nominal are compared with the reference
       (acvex:ref).
   * - R21
     - The plan's budget left out the capture tables (about 48 searches and
       480 runs per register and corner) and a period check on every CI
       trace (about 2,900 operations, 97 min of CPU), which would take CI
       past 60 minutes.
     - medium
     - The capture tables are counted, and CI confirms the period on the
       least-slack operations only.
     - Not built yet (acvex:capture, acvex:calc). The step times of
       `.ci/run` on a clean clone will show the cost. CI took 12 min 7 s on
       2 quiet cores on commit 0d1bce9, before these runs are added.

   * - R22
     - The constraint clock index stopped at 150 ps, while CLK's
       max_transition is the CLK-to-Q table's last slew (1.5 ns at
       nominal). At a 500 ps clock OpenSTA read a setup 28.5 ps optimistic
       for a rising D and 43 ps for a falling D, with no warning. The fixed
       clock axis also missed by 3.26 ps at 1.4 V (hold, 142 ps clock,
       278 ps data).
     - high
     - The clock index reaches the CLK-to-Q table's last slew at each corner
       and keeps 50 ps, as case S2 asked. The clock axis is refined at
       interval centres to 3 ps like the data axis, and the writer refuses
       a clock whose max_transition lies past its tables.
     - test_constraint.cc (ConstraintClockIndex.ReachesTheLastClockTransitionAndKeeps50ps
       at a last slew of 2.68 ns, ConstraintRefine.ClockAxisRefinedLikeTheDataAxis,
       ConstraintRefine.ClockMissOnOneDataColumnSplits), test_merge.cc
       (Writer.ClockMaxTransitionWithinItsConstraintTables), the flow check
       HandCheck.RegisterSetupAtSlowClock (a plain deck at a 500 ps clock,
       with a bound that the 28.5 ps found would fail), and `make offgrid`
       in the new clock intervals and at the review point of
       tests/cases/review_points.txt.
   * - R23
     - The refinement checked the last slew interval on the lightest load
       column only. o21ai_0 B1 to Y when A1&A2 cell_fall missed by 5.9 % at
       1,239 ps and 1.09 fF on the second column, where the delay falls with
       the slew.
     - medium
     - The centre of the last slew interval is checked on every load
       column, beside the checks of row D6.
     - test_grid.cc (Grid.FallOnSecondColumnMissesOnlyThere,
       Grid.FallOnSecondColumnSplitsLastSlewInterval,
       Grid.FallOnSecondColumnJustPastTolerance), on a synthetic table whose
       delay falls with the slew on the second load column only, and the
       review point as the flow check
       ReviewPoints.O21aiB1FallAtSlowSlewSecondColumn against a plain deck.
   * - R24
     - The noise floor shifted the whole stimulus and the step guard moved
       with it, so the check moved a result by 0.0005 ps at most and could
       not fail, while halving the guard moved a clock-to-output by
       1.69 ps.
     - medium
     - The noise floor is the larger change of two searches when the step
       guard's spacing and the outer step are both halved: setup at the
       middle data transition and the 150 ps clock, and hold of a stored 1
       at the last data and clock transitions, where the outer step
       matters most.
     - test_constraint.cc (NoiseFloor.MeasuresTheStepNotAShift), on a
       search whose result moves by 1.69 ps when the step is halved, which
       must fail the floor, and on one that moves only when shifted, which
       must not, and NoiseFloor.LargestOfTheRepeatedSearchesInEitherOrder.
   * - R27
     - A secant step on the convex clock-to-output curve stalls. On
       tcq(x) = 300 ps (1 + 5 ps / (x - 50 ps)), with the boundary at 100 ps
       and a bracket of 60 ps to 200 ps, it keeps the 60 ps end and still
       brackets 60 ps to 100.02 ps after 40 trials, where bisection ends in
       12.
     - medium
     - The search interpolates on 1/(clock-to-output less the relaxed
       clock-to-output), which is linear on that curve, holds each step half
       a resolution inside the bracket, and takes a bisection step whenever
       an interpolation step fails to halve the bracket.
     - test_constraint.cc
       (InterpolatingSearch.ConvexCurveNoMoreTrialsThanBisection,
       InterpolatingSearch.FewerTrialsThanBisectionOnTheSameCurve,
       InterpolatingSearch.FlatThenSteepCurve,
       InterpolatingSearch.TrialCapAndUnbracketedBoundaryFail).
   * - R29
     - CI was budgeted on a quiet run (29 min), but the same sources took
       43 min to 49 min on busier runners, so a 45 min budget meets 60 min
       on the slowest.
     - medium
     - CI is held to 25 min on quiet cores before the calculator's runs and
       35 min after. The CI sample is the datapath set at tt_025C_1v80, and
       the set at tt_025C_1v40 is built and signed off outside CI.
     - The step times of `.ci/run` on a clean clone, limited to 2 cores,
       in each closing note and in the datasheet's cost section: 12 min 7 s
       on 2 quiet cores on commit 0d1bce9 (2026-12-21).
   * - R30
     - An outer step that grew as k made the noise floor grow as k (0.90 ps
       at nominal, 2.0 ps at 1.4 V, 10.7 ps at 1.0 V), because the step
       error goes as h squared over k, so every constraint arc of the 25 C
       ladder below nominal was left out.
     - high
     - The outer step starts from a rule that grows as the square root of
       k (a seventy-second of the nominal clock-to-output estimate at
       k = 1, 4.38 ps at tt_025C_1v80) and is halved at each corner while the
       measured floor is over 0.5 ps and the point count allows. The floor
       is measured first, and a corner still over 1 ps runs no constraint
       search.
     - test_constraint.cc (StepRule.NominalAndLowCorner,
       SettleNoiseFloor.JustOverTheTargetHalvesOnce,
       SettleNoiseFloor.UnderTheTargetKeepsTheRuleStep);
       test_sequential.cc (StepRule.NominalStepOfTheRule,
       SequentialFloor.FloorOverLimitLeavesEveryArcOut,
       SequentialFloor.FloorOverTargetHalvesStep,
       SequentialFloor.FloorIsLargerMoveOfItsSearches); the floor per
       ladder step in the report Datapath Set on the 25 C Ladder; the
       floor's hold search at tt_025C_1v40 against a plain deck at a 1 ps
       step (tests/flow/test_floor_hand.cc), run where the corner is built.
   * - R31
     - Writing a table entry from two trials at the prediction plus and
       less a margin leaves it up to twice the margin off, and a margin
       learned only from entries that missed can only grow.
     - high
     - Every entry is still searched to 0.25 ps and the least passing
       offset written. Only its first bracket comes from the prediction:
       plus and less 1.5 times the root mean square of the errors of that
       kind of prediction over all entries searched at the corner, and a
       search starts from any trials already run at its point.
     - test_constraint.cc (PredictionMargin.UnequalErrorsInEitherOrder,
       PredictionMargin.PredictionJustPastTheMarginStillResolves,
       PredictionMargin.FallbackUntilMeasuredAndLeastMargin,
       KnownTrials.BracketFromAnIntervalCentresTwoTrials);
       test_sequential.cc (SequentialTables.ParallelPredictionFromTheNearestRow).
   * - R32
     - Checking Q at the stored rail before the measured edge would fail
       every relaxed dlxtp_1 setup trial, because its Q follows D while
       GATE is high, and a state source left on dlclkp_1 cannot be seen,
       because GCLK is 0 before CLK rises whatever its latch holds.
     - high
     - A flip-flop whose register-list row names its storage node may have
       its stored value set during the operating point by a state source,
       released before the first edge; Q is checked at the stored rail
       before the measured edge either way. dfxtp_1 keeps its
       preconditioning edge, because preset trials put its fall setup
       1.1 ps to 1.5 ps under the preconditioned plain deck. The latch is
       to be checked before its first D ramp, and the clock gate takes no
       state source.
     - test_sequential.cc (SequentialState.PresetTrialHasNoPreconditioningEdge,
       SequentialState.SourceLeftConnectedFails,
       SequentialState.LowPulseKeepsItsPreconditioningEdge);
       tests/flow/test_state_hand.cc (StateSource.StartStateAtBothCiCorners,
       with the source left connected through the measured edge). The
       latch and clock-gate part comes with those cells (acvex:cells:dlxtp_1,
       acvex:cells:dlclkp_1).
   * - R33
     - The off-grid check searched at the table's own step, so it could not
       see the step's error, which at a floor of 0.99 ps can reach about
       1.6 ps.
     - medium
     - The off-grid check searches at half the step that the corner's
       characterisation settled, read from its summary, and to 0.05 ps.
     - `make offgrid` in CI, and the off-grid check at tt_025C_1v80,
       tt_025C_1v70 and tt_025C_1v60 of the preconditioned ladder rerun
       (report dfxtp_1 on the 25 C Ladder at the Square-Root Step);
       test_register_job.cc (SettledHalvings.ReadsTheCornersRecord,
       SettledHalvings.MissingOrGarbledSummaryFails).
   * - R34
     - Where the point count binds, a halved-step search held to the same
       count takes the same step, so the floor reads 0 while the step
       leaves a large error; and the budget rested on tables stopped at 8
       added points.
     - high
     - The halved search takes twice the trial's count, and one that would
       need more leaves the floor not measured and the arcs out. Each
       register and corner may run as many searches as 1,000 searches at
       nominal cost, fewer as the trial's point factor grows, and an arc
       still refining when the count is reached is left out with its
       largest miss.
     - test_constraint.cc (SettleNoiseFloor.CountStopsTheHalving,
       StepRule.CountJustPastItsLimit, SearchCount.FallsWithThePointFactor,
       ConstraintRefine.SearchCountLeavesTheLastMiss,
       ConstraintRefine.ExactlyTheCapPassesAndOneFewerFails);
       test_sequential.cc (SequentialCount.SearchPastCountThrows,
       SequentialCount.CountReachedLeavesArcsOutWithMiss); the CPU per
       ladder step in the report Datapath Set on the 25 C Ladder.


2. Changes made while building
==============================

The changes below were made to the design after measurements on this
machine.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The inverter chain for k in the cell deck was solved in every cell
       transient, five times the cost of an inv_1 transient (0.45 s against
       0.08 s). A second circuit in the same libngspice instance loaded in
       about 21 s against 7 s for the first.
     - medium
     - Each job measures k first in a child process with its own libngspice
       instance and the chain deck, then loads the cell deck once in its own
       instance. A job therefore loads the models twice, once per process.
     - The job summary records the chain's transients and stage delays; CI
       prints them through acvex runstats.
   * - D2
     - A maximum step of a twentieth of the smaller of the index slew and the
       expected delay allowed about 16 ps for xor2_1 (A when !B) at 664 ps
       input slew and 9.1 fF at tt_025C_1v80. Its fall_transition came out at
       64.3 ps against 62.67 ps from a plain deck run with a 0.2 ps step,
       because the output edge is far shorter than the delay.
     - medium
     - The expected output slew bounds the step as well, so the step is a
       twentieth of the smallest of the index slew, the expected delay and
       the expected output slew, each taken from the nearest measured point.
     - signoff arcs at both corners; the committed sample under rebuilt.

   * - D3
     - `yosys-abc -c "read_lib LIB"` ended in a segmentation fault on every
       written library, even one holding inv_1 alone. Its one template,
       acvex_delay, had no index lines and served tables of 9 by 8 and 8 by 8
       points. With index lines added to that template, ABC stopped on an
       assertion on the index sizes, and with that worked round the mapping
       crashed after "genlib library reader cannot detect the buffer gate",
       because the set had no buffer. OpenSTA and Yosys's own reader accepted the library.
     - high
     - One template per distinct grid with its index lines (row R15), and
       buf_1 added to the datapath set.
     - The mapping step of .ci/run runs `read_lib` and a Yosys mapping on
       every library written. MapRun.TemplateWithoutIndexFailsOnAbcCrash fails
       on tests/cases/map_no_index.lib, the previous release's sample, and
       MapRun.LibraryWithoutBufferFailsAbcRead on a library without a buffer.
   * - D4
     - `acvex char --corners ss_025C_1v80` wrote a library named for the ss
       process from decks that load the tt models, and corners such as
       tt_025C_9v99 and tt_999C_1v80 were accepted.
     - medium
     - Both decks load the model section of the corner's process, a job
       refuses corners of two processes, and the corner parser refuses a
       supply outside 0.30 V to 2.20 V and a temperature outside -40 C to
       125 C.
     - test_job.cc (Job.DecksLoadTheCornerProcess, Job.MixedProcessesRefused),
       test_corner.cc (Corner.SupplyAndTemperatureRanges).
   * - D5
     - A library folder that could not be created failed only after the
       whole job had simulated (about 5 minutes for xor2_1).
     - low
     - Every output folder is created and written once before the first
       simulation.
     - test_job.cc (Job.UnwritableLibraryFolderFailsEarly,
       Job.UnwritableRunFolderFailsEarly).

   * - D6
     - A draw of 336 delay and slew checks at random off-grid points on the
       CI libraries found xor2_1 cell_fall from A when B at tt_025C_1v80,
       997.4 ps and 0.97 fF, 5.2 % (4.57 ps) under a direct run. The delay
       falls with slew in the last slew interval at light load, and that
       interval was checked only at the middle load.
     - high
     - Each table is checked at the centre of every load interval on the
       slowest slew row and of every slew interval on the lightest load
       column, beside the last-interval and centre checks, 17 checks on a
       grid of 8 by 8 (23 since R23).
     - test_grid.cc (Grid.CheckPointsEightByEight), test_refine.cc
       (Refine.BumpInFirstSlewIntervalForcesRefinement,
       Refine.BumpInFirstLoadIntervalForcesRefinement,
       Refine.FallAtSlowSlewLightLoadForcesRefinement), and the flow check
       HandCheck.XorSlowSlewLightLoadPoint, a plain deck at the point of the
       draw.
   * - D7
     - The second edge of a two-edge transient started from the state that
       the first edge left: xor2_1 B to X when A gave cell_rise 76.34 ps
       against 79.04 ps from the operating point.
     - medium
     - Each input edge has its own transient from the DC operating point of
       its input state, and the output must start within 1 % of its rail.
     - The flow check HandCheck.XorEdgeFromOperatingPoint, a plain deck from
       the operating point at that grid point, held to 0.5 %.
   * - D8
     - The delay and slew measurement, derate, settle test, ramps, step and
       charge windows sat in an anonymous namespace, and nothing called the
       Liberty writer in a test. A multiplied derate, negated fall slews or
       a disabled settle test left every test passing.
     - high
     - The measurement is a set of named functions (rampTime, measureEdge,
       checkEdgeTiming, settledAt, maxStep, chargeWindows), each tested, and
       the writer is read back in a test.
     - test_measure.cc (MeasureEdge.* with derate 0.5 and unequal thresholds
       from tests/cases/header_good.lib, a flat output, NaN and negative
       slews), test_merge.cc (Writer.TableReadsBackInItsOwnOrientation on a
       3 by 4 table whose values all differ), and test_job.cc, whose jobs on
       behavioural cells (tests/cases/fake_cells.sp) fail a point on an
       output that never settles (Job.UnsettledOutputFailsItsPoint) and on
       one that starts off its rail and never switches
       (Job.StuckOutputFailsItsPoint).
   * - D9
     - The JSON header skipped the range checks of the Liberty reader (derate
       0, a lower slew threshold above the upper one and an input threshold
       of 150 were written), and NaN passed the tolerance and settle tests.
     - medium
     - One header validation for both paths, and a value that is not finite
       misses every tolerance and never settles.
     - test_liberty_header.cc (LibertyHeader.JsonRangeChecks), test_grid.cc
       (Grid.ToleranceNotFiniteMisses), test_measure.cc
       (MeasureEdge.SettledJustInsideAndPastTheBound).
   * - D10
     - The save-list test built its own list and asserted it back, and
       nothing showed that `alter` on the supply and `option temp` reached
       the circuit.
     - medium
     - The test reads the decks that the characteriser writes
       (`acvex char --decks-only`), and a session test measures a supply
       divider and a resistor with a temperature coefficient after each
       change.
     - test_job.cc (Job.DecksSaveOnlyMeasuredVectors), test_session.cc
       (Session.SupplyAndTemperatureReachTheCircuit).
   * - D11
     - ngspice took only the first 86 points of a PWL set by `alter` when the
       line was short numbers, and ran a PWL of 50 long pairs at 4.5 V, both
       without an error. A step guard of 1,000 breakpoints in one source
       would have bounded the step over 170 ps only.
     - high
     - `alterPwl` refuses a command over 1,000 characters, and the register
       deck spreads its step guard over 40 sources of at most 40 corners
       each. A trial that needs more fails its point.
     - test_session.cc (Session.PwlAlterAndItsLengthLimit).
   * - D12
     - With Q's breakpoints only three tenths of an estimate past the clock
       crossing, the Q edge of a relaxed trial at 0.5 fF and a slow clock
       ramp fell outside them at tt_025C_1v40, and the rise_transition table
       could not meet 5 % or 2 ps within 16 points (34.27 ps against 31.78
       ps at 1012 ps).
     - medium
     - Q has its own breakpoint window in a relaxed trial: 1.5 estimates and
       a quarter of the clock ramp. Constraint trials, whose outcome turns
       on the offset alone, have run with no guard since the register deck
       took trapezoidal integration (datasheet Section 5).
     - The datasheet run at both corners; signoff arcs.
   * - D13
     - The low pulse width of tt_025C_1v80, indexed at 20, 50 and 150 ps,
       passed its centre search at 100 ps (2.46 ps) but missed the off-grid
       point at 84.4 ps by 3.94 ps, because each entry is the longer of two
       stored values and bends where the two change places.
     - medium
     - The pulse width index starts at 20, 35, 50, 100 and 150 ps and is
       refined at interval centres to 3 ps like the setup and hold data
       index.
     - `make offgrid` at both CI corners.
   * - D14
     - A maximum step of a twentieth of the index slew gave 0.25 ps steps on
       the 5 ps rows over transients that grow with k. inv_1 alone at
       tt_025C_0v70 took 1,161 s of CPU and peaked at 651.5 MB, because one
       5 ps-row transient ran 1.33 us at 0.25 ps (5.3 million time points),
       and the chain stopped at tt_025C_0v60 after six doublings of a 1 ns
       window. With the step bound by the output edge alone, the delay of
       inv_1 at 0.9 V, 5 ps and 0.5 fF came out 0.42 ps (0.9 %) short,
       because the 8.3 ps input ramp was crossed in a few steps, and that of
       xor2_1 B to X when !A there 69 ps (4 %) short, because its inner node
       falls in about 115 ps while X rises over 2 ns.
     - high
     - The step is a twentieth of the smaller of the output slew and the
       delay, the delay floored at half the chain stage delay. Guard
       sources put 19 breakpoints inside each input ramp and 50 over half a
       chain stage delay after it. A point whose own
       edges bound the step below the one it ran with is run again. A
       transient of over 2,000,000 step bounds is refused. The chain's first
       window is 1 ns times an estimate of k.
     - test_measure.cc (MaxStep, RampGuard and StepChange cases just past
       each limit), Session.PulseCornersAreTimePoints,
       Session.TransientPointLimit, JobChain.SyntheticFactorOf2000NeedsItsEstimate;
       `make lowvdd` with its step check, reported in Time Step and Slew
       Grid at Falling Supply.
   * - D15
     - Cell centres went unchecked. o21ai_0 B1 when !A1&A2 missed by
       2.86 ps (bound 2 ps) at 1129.9 ps, 0.766 fF.
     - medium
     - Every cell centre is checked. A miss splits its larger error part's
       axis.
     - Grid.CellWorstSplitsTheLargerPart,
       Grid.CellCentreMissesBetweenPassingColumns; `make offgrid` delay
       points.
   * - D16
     - Cell centres passed while the bound fell toward the least delay
       (a21oi_1 B1 when A1&!A2, 2.54 ps over 2.13 ps).
     - medium
     - Each cell is judged at its worst share on its error surface.
     - Grid.CellWorstTowardTheLeastDelay; `make offgrid` delay points.

3. Cases from the second review
===============================

The cases below were raised by a second reading of the plan. Each held for
the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - ID
     - Case
     - Design
     - Status
   * - S1
     - AAERD compares only per-bit error rates, so a calculator that predicts
       no errors, or the right count on the wrong operations, can pass.
     - The calculator is also compared bit by bit with the reference on the
       same operations, with missed and false errors gated as shares of the
       reference's errors, beside AAERD.
     - Not built yet (acvex:calc).
   * - S2
     - Constraint tables stop at 150 ps clock slew while CLK-to-Q tables reach
       1.5 ns times k, so setup and hold at slow clocks are extrapolated.
     - The related-pin index reaches the largest clock slew of the CLK-to-Q
       table at each corner and keeps 50 ps, and the off-grid check covers the
       new intervals.
     - Built (R22).
   * - S3
     - The starting register state is undefined, and below about 1.0 V it
       decides every observed bit.
     - Every reference run and chunk first loads one defined operand pair
       with a clock slowed by k, and the calculator starts from the same state.
     - Not built yet (acvex:ref, acvex:calc).
   * - S4
     - Pin capacitance and min_pulse_width are written but never compared
       with a second simulation.
     - Pin capacitance of inv_1 is compared with a plain deck's charge over
       swing at the middle grid point, rise and fall, to 2 %. Rise and fall
       charges of a combinational input are equal by charge conservation, so
       a swap cannot be seen there. The register comparison, with unequal
       values, comes with the registers.
     - tests/flow/test_hand.cc for inv_1; the rest not built yet
       (acvex:checks:mpw_cap).
   * - S5
     - sdfxtp_1, edfxtp_1, dlxtp_1 and dlclkp_1 carry no min_pulse_width, so
       STA reports no pulse-width check on them.
     - min_pulse_width on CLK of sdfxtp_1, edfxtp_1 and dlclkp_1 and on GATE
       of dlxtp_1, measured as for dfxtp_1.
     - Not built yet (acvex:cells rows of the four registers).
