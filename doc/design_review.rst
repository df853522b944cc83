Design review
=============

This table keeps the findings of the design reviews, each with the failing
case, its severity, what the design does about it and what covers it. R1 to
R12 come from the review of the first design, S1 and S2 from a second
reading of it, T1 to T5 from the review of the revised design,
U1 to U5 from the review of the time step, prediction and the budgets, V1
to V5 from the review of the breakpoint train, W1 and W3 from the review
of the prediction range, paths and histograms (W2 waits for the timed paths),
X1 from the review of the constraint resolution, energy floor,
flip-flop inversion supply and mapping (X2 to X4 wait for their parts), and
Y1 to Y4 from the review of the rule for points inside table cells, and Z1
from the flip-flop's constraints between grid points.

Every figure in the R rows, R3 and R12 included, comes from the reviewers'
own runs or from arithmetic and was not repeated here. S1 and S2 were found by
reading the design. S2 is built with sg13g2_dfrbp_1, and S1 with the bench
that holds every figure of a predicted library but delay and slew against
direct runs. The T rows say which of their figures we repeated, W1 which
of its figures we ran again on our own tables, and the Y rows which of theirs
our own runs reproduced.

So far we have built the characterise and liberty steps for the eight cells,
sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_2, sg13g2_a21oi_1, sg13g2_mux2_1,
sg13g2_xor2_1, sg13g2_buf_8 and the flip-flop sg13g2_dfrbp_1 with its
constraint search, at typ 1.20 V and -40, 25 and 125 C and in the full
build at the kit's six corners and the cold twins of its slow corners, with the header
reader, the deck templates, the worker pool with resume, the grid generator
with its midpoint refinement and the accuracy report, the device sweeps,
fits, Ioff tables and their playback (the note "Device models"), the
predict step with the library at 60 C in CI and eight predicted libraries in
the full build, their bench against direct runs, and the slow 1.08 V 25 C
anchor. A cover marked "not built yet" waits for a later part.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - The setup search of sg13g2_dfrbp_1 at 18.6 ps slews measured clock to
       Q. A probe that did not capture gave no Q edge, so the ``meas`` failed,
       the job failed and the cell fell out of every library. Removal has no
       clock to Q edge at all, so it could never pass.
     - high
     - Each probe reads the output level with ``meas ... find ... at``, which
       always returns a value. Setup and recovery pass when the new value is
       captured within 10% pushout of clock to Q. Hold and removal pass when
       the stored or reset value stays, with a glitch under 10% of the supply.
       A job fails only when its relaxed reference fails or the bracket does
       not straddle the boundary.
     - tests/sequential.test: a bracket that does not straddle fails the
       job, the fifteenth step fails it, a pushout of 9.9% passes and 10.1%
       fails, a glitch of 9.9% of the supply passes and 10.1% fails, and a
       direct run 0.5 ps above and below each written constraint of the 25 C
       library passes and fails. signoff's arcs check simulates each
       constraint again at one grid point.
   * - R2
     - Each library sized its own load index. For nor3_2 the rule gave 0.41,
       0.265 and 0.64 pF at typ, slow and fast, so most load columns did not
       pair across libraries. A slow against typ shift at the top entry read
       +3% where the kit shows +57%.
     - high
     - One load index per cell, sized at typ 1.20 V 25 C, frozen and shared
       by every library of the cell. max_capacitance is an attribute of each
       library.
     - lib/betherm/grids.tcl, written by the grid generator and refined
       over the ten libraries of the full build. tests/corners.test fails on
       two libraries of a cell whose indexes differ.
       tests/characterise.test covers the max_capacitance limit case and a
       direct transient at the written value. Predict refusing unequal
       indexes is not built yet.
   * - R3
     - Leakage predicted from weighted device Ioff misses gate tunnelling and
       stack effects. inv_1 at A=0 leaks 12.5 pA at -40 C where its off NMOS
       gives 0.69 pA, and 60 C came out -15% to +36% off.
     - high
     - Leakage of each state is fitted as floor + exp(quadratic in T) in
       relative error over the five leakage anchors.
     - Not built yet. Prediction and our leakage bench at 5% are later work.
   * - R4
     - ln(Ioff) quadratic in T missed sg13_lv_nmos by +11% at -20 C and
       -7.1% at 60 C. ln(beta) linear in T missed npn13G2 by +7.3% at 60 C.
     - high
     - The review proposed floor + exp(quadratic in T) for Ioff. On our
       sweep that form missed 5% at 20 of 60 device, section and supply
       groups (see below), so Ioff became a table along temperature, a
       natural cubic spline of ln(Ioff) against 1/T through sixteen training
       temperatures from -55 to 150 C. ln(beta) is linear in 1/T, with T in
       kelvin.
     - The playback rows of signoff/devices.toml at -50, -35, -20, 60, 105,
       120 and 145 C, and the same playback in the fit step. The Ioff table
       holds every group to 2.1%, and the ln(beta) form holds npn13G2 to
       2.3% at every HBT section.
   * - R5
     - Taken with signed values, the SS point of a PMOS lies above threshold.
       sg13_lv_pmos at ss 1.08 V 25 C gives 82 mV/dec at the intended point
       and 166 mV/dec at the wrong one, and a shared extraction would hide
       the error from playback.
     - medium
     - Magnitudes throughout. An independent SS from two points a decade
       apart on the raw curve.
     - tests/devices.test takes Vth and SS of all four MOS devices at tt,
       nominal supply and 25 C from the raw curves, with no use of the deck's
       ``meas`` lines, and holds SS to 5% and Vth to 1 mV of the sweep.
   * - R6
     - tstep taken from the input ramp alone came to about 209 ps for a Q
       edge of about 20 ps, with sg13g2_dfrbp_1 at a 2.5 ns clock slew.
     - medium
     - tstep follows the expected output transition, divided by 20, and the
       window is sized to the expected output. Both expectations come from
       the neighbouring entry. U1 later took the input ramp out of the step.
     - tests/deck.test halves tstep on one row of each built cell and expects
       every entry within 0.5%. The sg13g2_dfrbp_1 row is not built yet.
   * - R7
     - A single signoff configuration for CI and the full build. The full
       build's corners either go unchecked or make CI fail on libraries it
       does not build.
     - medium
     - A full-build configuration, signoff/betherm-full.toml, beside the CI
       one.
     - signoff/betherm.toml is the CI configuration, and
       signoff/betherm-full.toml names the ten libraries of ``make full``,
       which writes results/corners.md from its run.
   * - R8
     - At the first tstep rule, with dfrbp_1, midpoint probes and TIV
       counted, CI came to 56 to 67 minutes on 2 cores against 40 budgeted
       and 60 allowed.
     - high
     - A CI sample of five cells at typ 1.20 V, a frozen grid, windows sized
       to the entry, bracketed bisection, one TIV arc per sample cell and a
       reduced peer grid. CI is timed on 2 cores.
     - CI prints its duration on each run. The sample holds all eight
       cells, with the predicted 60 C library and the TIV share, and CI took
       2,145 s on 2 cores at 71d0687 (README, Results). The peer in CI is
       not built yet.
   * - R9
     - The full build of five libraries or more, TIV at three sections and
       the peer came to 2.65 to 4 hours on 2 cores, more than one working
       session can hold.
     - medium
     - A job whose deck text is unchanged is skipped, so a change reruns only
       what it touches. The peer gets a budget of its own.
     - tests/pool.test kills a build, reruns it and checks that no finished
       job runs again. The peer and its budget are not built yet.
   * - R10
     - The Vth sign-flip patch edits the fit code, but the copied build keeps
       the clean fits.csv, so no check fails.
     - medium
     - The fault's ``build`` reruns ``betherm fit``.
     - tests/faults/vth_tc_sign.patch is a [[fault]] of signoff/devices.toml.
       It flips every Vth slope as fits.csv is written, after the fit step
       has judged the unflipped fit, so only signoff's playback can see it.
       Its build checks that the patch sits in the copy with no fuzz, reruns
       ``bin/betherm fit``, and the row lv_nmos_vth_sat_1p20 must fail.
       tests/devices.test applies the patch to a copy of fit.tcl with no
       fuzz.
   * - R11
     - A library without sg13g2_inv_1, sg13g2_nand2_1 or sg13g2_dfrbp_1 makes
       Yosys mapping and the timed path stop with errors instead of standing
       as a listed miss.
     - medium
     - Mapping and paths of that library go on the pending list beside the
       missing cell.
     - Not built yet. Mapping and paths are later work.
   * - R12
     - Delay predicted as a + b x Ion(25 C)/Ion(T) missed nor3_2 A to Y at
       60 C, 2.5 ns slew and 1 fF by +8.5% on the fall and -3.5% on the rise.
       The input crossing follows Vth, which the Ion term does not carry.
     - high
     - v(T) = a + b x g(T) + c x h(T), with h the fitted Vth shift of the
       input device, three coefficients solved on the three anchors.
     - Not built yet. The signoff arcs on the predicted 60 C library come
       with prediction.
   * - S1
     - Predicted constraints and energy go untested. The form passes through
       the three anchors exactly, so only a predicted library can test it,
       and the design checks delay and slew there through signoff and leakage
       through its own bench. A hold of 30 ps in ngspice written as 10 ps
       would fail nothing. A constraint is a difference of data and clock
       path delays, so good delays do not vouch for it.
     - high
     - At each held-out temperature, every constraint kind and the energy
       are simulated directly at grid points that include the table corners
       and compared with the predicted entries in a bounded bench of our
       own, as for leakage.
     - ``bin/betherm reference`` in ``make full``: every constraint entry
       and the energy of every arc on three slew rows, with the leakage,
       pin capacitance and max_capacitance, of the eight predicted libraries
       (results/prediction.md). tests/reference.test holds each bound on
       both sides and recomputes one entry of each kind from the two tables
       in its own code. CI runs the leakage and max_capacitance of the 60 C
       library.
   * - S2
     - ``.op`` has no history. In sg13g2_dfrbp_1 with RESET_B high, a closed
       latch may settle at either stored value or at its balance point, where
       crowbar current far above leakage flows. The anchors and the leakage
       bench share the same ``.op``, so a metastable figure agrees with
       itself and ships.
     - high
     - For each input state both stored values are clocked in, and the latch
       nodes must sit within 10% of a rail before the supply current is
       read. Q is part of the leakage ``when``.
     - tests/sequential.test, sequential-rail-1: a latch node at 15% of the
       supply fails the job and one at 5% passes. The leakage deck clocks
       each value in and reads the supply current at an operating point
       seeded with the latch levels that the clock left.
   * - T1
     - Stack history. sg13g2_nor3_2 A to Y rise at -40 C, 57.6 ps and 1 fF
       was written as 68.29 ps, 10.1% faster than signoff's slowest input
       history, and the entry between grid points at 485.1 ps and 1.864 fF
       was 11% fast. Both edges of an entry ran in one transient, and the
       node below the A PMOS kept charge from the first edge, so the table
       followed the time between the edges. Toggling B and C does not reach
       that node, since the off A transistor isolates the stack.
     - high
     - Each measured edge is a transient of its own from the DC point of its
       pre-edge input vector, in the timing and the max_capacitance
       templates. The same entry now reads 75.97 ps against 75.96 ps from a
       DC start, and signoff gives 75.96 ps on the grid point and 156.6 ps
       against our 154.0 ps between points.
     - tests/history.test: history-nor3-1 holds the written entry within
       0.5% of a DC-start run of a deck of its own and shows an edge 0.2 ns
       after the opposite edge reading 67.84 ps, faster, so a return to two
       edges a transient fails it. history-row-CELL holds every written
       delay and slew of one slew row of each built cell, every arc, within
       0.5% of DC-start runs.
   * - T2
     - Grid cap rows. nor3_2 is frozen at 10 slews, and the halves of a
       split interval were never checked again. Its 18.6 to 57.6 ps
       interval missed the 2% midpoint rule by 7.2% on slew, 1.08 ps, under
       the 2 ps floor of signoff's bound, in the review's run. The old rule
       dropped such misses with no word, and a pending row for them could
       never clear. Our check of the frozen index from DC-start runs over
       the three anchors, ``make grid-check`` on the tree of the seven-cell
       sample, found that interval missing on the fall slew of all three
       nor3_2 arcs in all three anchors, 5.89 to 7.70% and 0.84 to 1.25 ps.
       results/grid_report.txt, over the ten libraries of the full build,
       lists it at every library.
     - high
     - 2% triggers refinement, and each split is simulated again until no
       interval misses or the axis holds 10 points. A miss left at the cap
       within 5% or 2 ps is printed in the grid report. Only a miss beyond
       that bound leaves the arc out of its library, listed under a key of
       ours, ``liberty:CELL/CORNER/ARC/present``. The refinement reads only
       settled entries.
     - tests/grid.test and tests/table.test: the capped case within the
       bound is reported and not listed, the case beyond it is left out and
       listed, a split half that still misses gets a point on the next pass,
       and ``refine {1 2 4 8} {0 0.03 1 0.04 2 0.05} 5`` reports its two
       unsplit intervals. ``make grid-check`` judges the frozen index by the
       same rule without changing it.
   * - T3
     - CI budget with eight cells. The review estimated about 1,500
       core-seconds a library with the neighbour-centred bracket, and three
       anchors at about 56 minutes on 2 cores before signoff.
     - high
     - Brackets centred on the neighbouring entries, one relaxed reference
       per related slew, each preamble run once a case, and no ``reset``
       but where the seeds of the operating point change. sg13g2_a21oi_1
       and sg13g2_mux2_1 left the CI sample for ``make full``, since the
       flip-flop alone took 1,277 to 1,581 job-seconds a library, and the
       two cells about 400 more, at 0a69665. sg13g2_buf_8 stays for mapping.
       CI on 2 cores then took 3,152 s, past the 40 minutes of the budget.
       With the breakpoint train of V1 to V5 it took 1,172 s at fee666d, so
       sg13g2_a21oi_1 and sg13g2_mux2_1 came back into the sample. With all
       eight cells CI took 1,735 s at e472182, the flip-flop 494 to 576
       job-seconds a library and the two returning cells 180 to 199.
     - The README gives the CI run on 2 cores, the job-seconds of
       sg13g2_dfrbp_1 in each library and each test file's time.
   * - T4
     - A natural spline of ln(Ioff) continued past its end points. Through
       the thirteen sweep temperatures from -40 to 125 C of our lut.csv, its
       end cubics missed Ioff at -55 C by more than 5% in 54 of 60 groups
       (worst -44.8%, sg13_hv_nmos at ff and 3.0 V) and at 150 C in 27
       (worst -11.0%, sg13_lv_pmos at ss and 1.32 V), in a numpy check
       outside the repository. The review also reported cell leakage missing
       by up to 14% at both ends, which we have not repeated.
     - high
     - The training grid spans -55 to 150 C, and the held-out set has a
       point in the first and in the last interval and one each side of the
       rated range. Past the grid the table goes on linearly in 1/T with the
       spline's end slope. A value outside -40 to 125 C is flagged as
       extrapolation, inside the grid or past it.
     - The Ioff playback rows of signoff/devices.toml at -50 and 145 C, and
       at -35 and 120 C inside the end intervals. tests/spline.test checks
       the straight continuation past both ends against a hand calculation,
       and tests/devices.test the flag at -50 C inside the grid and at 160 C
       past it. Cell leakage is not built yet.
   * - T5
     - The clean-tree rule against the build's own pending rows. The
       characterise and fit steps rewrite their block of signoff/pending, so
       a fresh CI build that leaves a part out changes a tracked file, though
       a listed miss must not fail CI.
     - medium
     - CI fails when ``make test`` leaves a changed or untracked file outside
       build/, except the build's block of signoff/pending, whose rows
       ``bin/betherm pending`` judges.
     - tests/tree.test on a scratch repository: a planted untracked file and
       a changed file fail, a changed row inside the build's block passes and
       one outside it fails. ``bin/betherm tree`` runs last in CI.

   * - U1
     - Fine points forced by a train of PWL breakpoints. The review ran
       sg13g2_mux2_1 A0 to X rise at -40 C, 18.6 ps and 0.625 pF with a fine
       region up to the 90% point: 2,961 knots took 13,144 points and
       2.38 s, against 8,273 points and 1.34 s with one 1.55 ps cap, since
       ngspice restarts at first order after each breakpoint, about 4.4
       points a knot. We did not repeat the knot train. The earlier rule ran
       8,279 points a transient at that entry in our run.
     - high
     - No region rule. tstep is the expected output transition of the edge
       divided by 20, over the whole window, and the ramp's corners are
       breakpoints. Our runs added two parts, each edge stepping by its own
       slew and the ramp in ten straight segments (see below). The entry
       above now runs 389 and 481 points with delay and slew within 0.01%.
       The breakpoint train of V1 to V5 later came back for long ramps only,
       with a coarse step outside it and a choice that counts the knots.
     - The A/B run of the method note ("Why the step follows each output
       edge"): every delay within 0.3% of the earlier rule, every delay and
       slew within 0.14% of a run at a quarter of the earlier step, and 1.43
       times fewer job-seconds. tests/deck.test halves the new tstep on one
       row of each cell within 0.5% (deck-tstep-CELL), and deck-edge-step-1
       holds the nor3_2 case below.
   * - U2
     - Flip-flop leakage from a bare ``.op``. The review ran sg13g2_dfrbp_1
       at tt 125 C with CLK, D and RESET_B at 1.2 V. The slave node sat at
       0.59 V and Q_N at 0.83 V, drawing 80.7 uA, while the two stored
       values drew 17.5 and 19.1 nA. At CLK = D = 0, ``.op`` returned Q = 0
       at -40 C and Q = 1 at 25 C, so one leakage label would join two
       states along temperature. These are the review's figures.
     - high
     - Leakage at every temperature, the anchors and the training runs of
       the leakage spline included, comes from a stored value clocked in
       ahead of the operating point, with every latch node checked against
       the rails at each temperature. Q is in every ``when``.
     - The rail check with a node at 15% of the supply
       (tests/leakage.test), and the leakage bench of ``bin/betherm
       reference`` at 60 C in CI, every state of every cell within 5% of a
       direct run.
   * - U3
     - Budgets. Constraint bisection needs the reference, both bracket ends
       and 7 steps, 10 probes, and 15 for the first entry of each of 8
       tables, so 1,080 probes a library, about 860 core-seconds at 0.8 s.
       With everything counted the review found CI at 46 to 51 minutes on
       2 cores. These are the review's figures and were not repeated here.
     - high
     - One relaxed reference per clock slew and regula falsi inside the
       bracket, under 500 probes a library. sg13g2_a21oi_1 and
       sg13g2_mux2_1 leave the CI sample when sg13g2_dfrbp_1 joins, unless
       CI stays within 40 minutes with them. TIV in CI at the middle entry
       only. Budget lines for TIV and CharLib.
     - CI prints its duration and each test file's time and core-seconds,
       and the characterise step the job-seconds of each library and cell.
       The README gives the measured run, with the TIV share of CI at 66
       job-seconds. CharLib is not built yet.
   * - U4
     - A crossing check on probes whose output never switches. A passing
       removal probe keeps Q at its reset value and has no 10% or 90%
       crossing, so a region rule that checks crossings would rerun about
       360 of 1,080 probes a library with the fine cap.
     - medium
     - Gone with U1, as there is no fine region to check. Constraint probes
       read a level after the edge. The breakpoint train of V1 to V5 came
       later and leaves constraint probes at the fine step (V1).
     - Constraint probes read a level or a glitch with ``meas ... find ...
       at``, ``max`` and ``min``, which always return a value
       (tests/sequential.test, sequential-pushout-1 and sequential-glitch-1).
   * - U5
     - max_capacitance of a cold predicted library. The review read
       sg13g2_inv_1 at -55 and -20 C at 2.317 and 2.412 ns at its top load,
       0.6258 pF, below default_max_transition (2.5074 ns), and so for
       nand2_1, nor3_2 and xor2_1, so the load that reaches the limit lies
       beyond the table.
     - low
     - max_capacitance of a predicted library is read from its predicted
       slew tables at the smallest input slew. Past the last load the last
       interval is extended as a line, and the value is flagged in the
       predict step's output and in the Liberty.
     - tests/predict.test, predict-load-3 and predict-least-2, the
       max_capacitance bench of ``bin/betherm reference`` at 60 C in CI,
       and in ``make full`` at -20 and -55 C, where every output is read
       beyond the table (results/prediction.md).

   * - V1
     - A constraint probe whose output must not move. The review ran
       sg13g2_dfrbp_1 with a 4.18 ns clock ramp and D at the stored value,
       and Q peaked at 32 uV, with no 10% or 90% crossing. A crossing check
       would fail such a probe or run about half of every search again at
       the fine step, and a probe that reads a level would become an error.
     - high
     - Constraint probes keep the plain probe step over the whole window and
       read a level, as before. The train runs only in the timing decks,
       where every edge moves its output.
     - The constraint decks did not change with the train, so their jobs
       kept their keys, and the A/B run of the method note found every
       constraint equal. tests/sequential.test keeps its probes that do not
       switch (sequential-glitch-1 and sequential-margin-1).
   * - V2
     - The first entry of a long-ramp row, and the step from 8.55 to 25 fF.
       A train placed from the unscaled neighbour missed the measured
       crossing of sg13g2_dfrbp_1 CLK to Q at 25 C, on both edges, at the
       first entry of the 4.18 ns row and at its 25 fF entry, so those
       entries would run twice.
     - medium
     - The expected edge is extrapolated linearly in load from the two
       entries before it in the row, and the second entry takes the change
       that the row before measured over the same two loads. The first
       entry of a row is extrapolated in the log of the ramp from the first
       entries of the two rows before it, and never placed from one
       neighbour, so the first two rows run at the fine step. Each job
       prints the edges that ran again, and the characterise step each
       library's count.
     - tests/train.test, train-placement-1: on that deck the unscaled
       neighbour's train misses both edges at both entries, the first entry
       of the second row runs without a train, and the 25 fF entry keeps its
       extrapolated train. train-placement-2: the first entry of the third
       row keeps its train and crosses inside it. train-first-entry-1: the
       placement against a hand extrapolation. The A/B runs of the method
       note count the edges that ran again.
   * - V3
     - A TIV search on sg13g2_dfrbp_1 at -40 C, largest slew and 1 fF. The
       review found the delay at 4.567 ns at 0.60 V, 3.327 ns at 0.65 V and
       2.627 ns at 0.70 V, so a 50 mV step moves the edge by 1.24 ns, far
       past any margin of a train. We did not repeat these figures.
     - medium
     - TIV searches keep the fine step over the whole window.
     - ``bin/betherm tiv`` runs every edge at the plain fine step (method
       note, "Temperature-inversion supply"). The flip-flop's search is not
       built yet and stands on the pending list.
   * - V4
     - The choice of a train left out the coarse step's own points.
       sg13g2_nor3_2 rise at 2.507 ns slew and 1 fF, a 163 ps transition
       over a 5.2 ns window, takes 638 points at the fine step against about
       520 at the coarse step and 240 on the knots. sg13g2_dfrbp_1 at 0.65 V
       and -40 C has a fine step of 10.6 ps, already above the coarse step.
       These are the review's figures.
     - medium
     - A train is used only where window / coarse step + 4.4 x knots is
       under half of window / fine step, and never where the fine step is
       at least the coarse step.
     - tests/train.test on a made-up output edge: train-choice-1 and
       train-choice-2 keep the fine step in both cases, and train-choice-3
       and train-choice-4 put a window of 1,037 and 1,038 ps either side of
       the limit of 1,037.14 ps.
   * - V5
     - The savings were quoted against a run at 0.5 ps, half the rule's own
       step. At the rule's 0.98 ps the review's entry takes 5,322 points, not
       10,392, so the best case is 7.5 times fewer and about 2.2 times over
       the flip-flop's CLK to Q table.
     - medium
     - Savings are measured against the rule as it ran before, side by side
       in one run on the same cores.
     - The A/B run of the method note, with job-seconds per library and per
       cell for both rules.
   * - W1
     - Energy predicted through -40, 25 and 125 C at slow 1.08 V. At
       review, 276 of 2,400 energy entries of four cells missed 5% at 60 C,
       by up to 0.115 fJ, nearly all near zero or at the longest ramps.
       sg13g2_nor3_2 A fall at 2.5 ns and 7.44 fF has anchors of -0.45,
       0.54 and 5.31 fJ and was predicted at 1.724 fJ against 1.609 fJ. A
       plain quadratic did no better. We ran the entry again: our anchors
       and direct run give the same four figures.
     - high
     - Energy takes its own form, a + b h + c s, with h the threshold shift
       of the input device and s = (m / m(25 C))^3 the short-circuit term,
       m = VDD - abs(Vtn) - abs(Vtp) from the fitted thresholds. It predicts
       that entry at 1.560 fJ (-3.06%), where a plain quadratic gives 1.757
       fJ. The bound is 5% or the energy's own resolution, 1.134 fJ, the
       largest change of an entry with the step quartered or the window
       doubled, which ``bin/betherm resolution`` measured on the slow 1.08 V
       and typ 1.20 V 25 C anchors. The bench runs energy on the first, middle
       and last slew rows of every cell over every load, and a table that
       misses is left out of the predicted Liberty and listed.
     - tests/predict.test, predict-hand-3, and tests/reference.test,
       reference-floor-2 and reference-hand-2. results/prediction.md of
       ``make full``: every energy entry of the eight predicted libraries
       within its bound, 18 to 82 of 1,446 a library beyond 5% alone. With a floor of 0.011 fJ in place of 1.134 fJ, the
       form leaves 47 of 1,446 entries at slow 1.08 V 60 C beyond it, the
       delay form 114 and a plain quadratic 118 (doc/method.md, section
       "Prediction").
   * - W3
     - Budget of the prediction study. The review put an eight-cell library
       at 2,329 to 3,206 job-seconds, and the slow 25 C anchor with eight
       whole reference libraries at about 24,800 job-seconds, before
       signoff and the benches.
     - medium
     - References run only where a bench needs them: leakage of every state,
       every max_capacitance search, timing on three slew rows, the
       flip-flop's input power on the same rows and every constraint entry.
       signoff's own runs judge delay and slew, so no whole reference
       library is built. The pool records each job's seconds beside its
       log, so the cost of kept jobs is still known.
     - The cost table of results/prediction.md, from ``make full`` at
       814baa7: the references took 543 to 704 job-seconds a library, and
       1,710 for the 60 C library, which ran beside other jobs on the same
       cores, 5,892 for the eight, against the review's 24,800 for whole
       libraries. The slow 1.08 V 25 C anchor took 1,010 job-seconds, the
       anchors of the two sections 884 to 1,172 each.
   * - X1
     - The probe step was coarser than the new resolution. On setup of D
       rising at typ 25 C with the step at the relaxed delay / 20, the review
       found that halving the step moved the entry by 0.25 ps at 18.6 ps
       slews (8.9 ps step), by 1.25 ps at 18.6 ps data and 2.507 ns clock
       slew (26.4 ps step) and by 0.75 ps at 2.507 ns on both pins. Our own
       ladder at reltol 1e-4, every constraint table of the three typ 1.20 V
       anchors searched to 0.05 ps, found halving the step from the relaxed
       delay / 20 to / 40 moved entries by up to 4.14 ps (the RESET_B low
       pulse at 2.507 ns), from / 40 to / 80 by up to 1.56 ps and from / 80
       to / 160 still by 0.34 ps in the 2.507 ns column.
     - high
     - Constraints to 0.25 ps. Each probe runs at reltol 1e-7, where the
       step that halves without moving an entry is set for each related
       slew by measurement, and starts from the DC point of its pre-edge
       vector with the latch nodes seeded by a preamble run once a job.
       Regula falsi on each probe's signed read margin, with the Illinois
       rule and bisection where a probe has no margin, pays for the finer
       resolution, and the far end of each bracket is placed by the
       secant of the neighbour's margin.
     - tests/sequential.test: a bracket of 4,096 ps takes 14 steps and one
       of 4,102 ps fails on the 15th, regula falsi places its first step by
       the margins of the two ends in either order, a missing margin gives a
       bisection, a garbled or missing margin line fails the table, and
       halving the step at both 2.507 ns clock-slew entries of setup moves
       each by 0.25 ps at most. The ladder and the A/B run of the method note
       (section "Flip-flop", "Constraints"): every entry of the three anchors
       within 0.17 ps of a run at reltol 1e-8 and within 0.25 ps of a
       bisection to 0.05 ps at half the step. In ``make full`` the four tables
       that the prediction bench had left out at 1 ps pass, and every one of
       the 864 predicted constraint entries lies within 5% or 2 ps.
   * - Y1
     - No room for the point. sg13g2_inv_1 had 10 slews and 10 loads, and
       dropping any of its added loads brought back a 3.1 to 3.8% miss at
       every anchor, so at a cap of 10 the rule could only leave A to Y out
       of typ 1.20 V -40 C, and a library without sg13g2_inv_1 can't be
       mapped.
     - high
     - An axis takes points past 10, up to 16, where a miss beyond the
       bound of 5% or 2 ps remains. ``make grid`` added 16.786 fF to
       sg13g2_inv_1, its eleventh load, and took sg13g2_nor3_2 to 14 slews
       and 13 loads and sg13g2_a21oi_1 to 11 slews and 12 loads. The three
       arcs that the cap of 10 had left out are written again.
     - tests/grid.test: a miss beyond the bound at 10 points takes an
       eleventh, one within it takes none, and one still beyond at 16
       leaves the arc out (grid-past-1, grid-past-2). grid-inverter-1 runs
       the review's points again on the frozen index: at -40 C the centre
       reads 295.89 ps against 301.18 ps from ngspice (-1.76%, it read
       -5.01% on the earlier index).
   * - Y2
     - The centre is not the worst point. The same inv_1 cell at typ 25 C
       read -4.80% at its centre and -5.02% at 0.8897 ns and 14.81 fF.
     - high
     - Each cell is screened at its centre, and one whose centre misses by
       more than 2% is judged at 0.3, 0.4 and 0.5 of each interval, the
       largest miss counting, in ``make grid`` and ``make grid-check``.
     - tests/grid.test: a centre 2.01% off is judged inside the cell and
       one 1.99% off is not (grid-cell-1), and a point at 0.3 of both
       intervals that misses by 6% counts over a centre at 3% (grid-cell-2),
       and a point beyond the bound counts over one of larger share within
       it, first or last in the cell (grid-cell-4).
       grid-inverter-1 runs the 25 C point at 0.8897 ns and 14.81 fF again
       and reads -5.03% on the earlier index, -2.49% on the frozen one. The
       first pass of ``make grid`` found the cell's largest miss at -40 C at
       0.8897 ns and 15.14 fF, 5.22%, where its centre read 5.01%.
   * - Y3
     - A miss charged to an axis that can't cure it. sg13g2_mux2_1 A0 to X
       rise at fast 1.65 V -40 C missed by 2.12% at a centre where the full
       slew axis carried 2.00 and 1.96% and the load axis 0.15%.
     - medium
     - A cell's miss is split into a slew part and a load part, each the
       larger miss of the cell's two edge midpoints on that axis, and a
       point goes only onto an axis whose own part exceeds 2%. A cell with
       no part past 2% names no interval and is judged against the bound
       as it stands.
     - tests/grid.test: a surface curved along the slew only sends its
       cells' points to the slew axis and leaves the loads as they were
       (grid-cell-3), a part of 2.01% takes the cell's point and one of
       1.99% does not, with the two axes swapped (grid-part-1), and a cell
       with no part past 2% adds no point and, beyond the bound, leaves its
       arc out (grid-grow-3).
   * - Y4
     - CI can't afford the centres. A centre pass of the CI sample would
       take 16 to 20 minutes on 2 cores, and signoff's one point between
       grid points a table read 3.69% at typ -40 C where the centre missed
       by 5.01%.
     - medium
     - ``make grid`` writes lib/betherm/inside_points.tcl, the worst point
       of each cell left between 2% and the bound at the three anchors, for
       every arc that a library writes. CI simulates that fixed list again,
       one deck for each arc and side state, and fails by name on any
       measured kind beyond the bound.
     - ``bin/betherm grid -inside`` in CI, with its cost in the CI run's
       log, and tests/grid.test: a listed point 4.99% off passes and one
       5.01% off fails by name, two points of one arc read their own
       entries of a shared deck in either order, and a list with a missing
       or garbled field, or no list, fails (grid-ci-1 to grid-ci-8).
   * - Z1
     - Setup of D rising at 0.2675 and 1.885 ns, 25 C: 53.61 ps interpolated,
       64.31 ps direct.
     - high
     - Each constraint table has its own refined index.
     - tests/constraint_grid.test, sequential-between-1, and
       ``constraint-grid -between`` in CI.

Found while building
--------------------

- The full build left sg13g2_nand2_1 and sg13g2_a21oi_1 out of both slow
  1.35 V libraries and sg13g2_mux2_1 out of fast 1.65 V -40 C, as their
  leakage runs found no operating point for one state: sg13g2_nand2_1 with
  A high and B low at slow 1.35 V and 0 C, with plain Newton and gmin
  stepping both failing at abstol 1e-16. At abstol 1e-15 every state of
  the eight cells at the six corners and supplies converged, and the
  values where both converged agree to the printed digit, so the leakage
  runs now use 1e-15 (tests/leakage.test, leakage-run-3).

- The first hold search of sg13g2_dfrbp_1 stored the old value of D ahead
  of the measured clock edge, so that edge moved nothing and the slave kept
  even a weak master value. signoff's arcs check, which starts from the
  other stored value, found the cell failing at six hold items over the
  three anchors, at 95% of the written value. The search from the other
  stored value gives the larger hold at all 96 entries, by up to 301 ps,
  and the six items pass, so a hold now starts from the other stored value
  only.
- With the stored value clocked in by a preamble at the start of every
  transient, 41% of the time points of sg13g2_dfrbp_1 CLK to Q at 25 C fell
  before the measured edge, at the step of the output edge. Each case now
  runs its preamble once, and every edge starts from the DC point of its
  pre-edge vector with the latch nodes seeded at the clocked-in levels. No
  entry moved by more than 1.5%, and the library took a third less time.
- A ``reset`` parses the model files again, about 0.1 s on the flip-flop's
  deck. The flip-flop decks set their sources and loads by ``alter``
  instead, which took the search of one setup entry at 2.5 ns slews, 18
  transients, from 12.0 to 4.8 s with the same result.

- The step rule of U1, taken from the slower of the two edges as the window
  is, left 1,296 entries of the seven cells beyond the bounds of a change of
  method against the earlier rule, and sg13g2_nor3_2 A to Y fall at -40 C,
  135.3 ps and 0.412 pF -1.10% off a run at a quarter of the earlier step.
  The rise through the PMOS stack is about four times slower than the fall,
  so the fall took about seven steps across its slew instead of twenty.
  Each edge now takes its own step. With that, the fall at
  18.6 ps and 0.151 pF was still -0.26% off, because the ramp was crossed
  in about four steps. The ramp now runs in ten straight segments, and
  the entry lies -0.004% off. A window sized to each edge alone moved the
  energy of the same nor3_2 rows by up to 0.15 fJ, so both edges keep one
  window.
- A first tstep rule took the time step from the expected slew that also sized
  the window, scaled up by the load ratio, and from a 100 ps guess on the first
  entry of a row. Halving tstep on the third slew row then moved the fall slew
  of sg13g2_inv_1 at 1 fF by 1.5%. The step now follows the neighbour's slew as
  measured, with a 10 ps guess on a row's first entry, and the same rows move
  by 0.07% at most. tests/deck.test keeps the case.
- With the seven-point load index and the header's seven slews, signoff's
  between-point check missed sg13g2_inv_1 A to Y rise at -40 C, slew 1885 ps
  and load 143.6 fF, by -5.1%. The grid generator now adds the midpoint of
  every interval that misses bilinear interpolation by more than 2% in any of
  the three anchor libraries, up to 10 points an axis.
- A one-element vector made by ``compose`` is a scalar in ngspice and can't be
  indexed, so a one-slew deck failed. Each list in the timing template carries
  one unused trailing zero.
- The review's Ioff form, floor + exp(quadratic in T), fitted on -40, 0, 25, 85
  and 125 C, missed 5% at 20 of the 60 groups of our sweep, at -20 C in all
  but one: hv_pmos by up to -12.2%, hv_nmos +7.4%, lv_nmos -6.2%. The same form
  over the dense grid of sixteen temperatures still missed 33 groups. Ioff is
  now a table along temperature (R4, T4).
- The device sweeps ran with ngspice's default abstol of 1 pA, and Ioff runs
  down to 3 fA. The operating-point check of tests/devices.test found the
  sweep's Ioff of sg13_lv_nmos at tt, 1.20 V and 25 C 0.8% below a separate
  ``.op`` at the same bias, because a DC sweep stops iterating once a current
  moves by less than abstol. The MOS decks now run with abstol = 1e-16, where
  the two agree within 0.03% down to 3 fA. At 1e-18 two sg13_lv_pmos decks
  stalled, and at 1e-16 the HBT decks of bcs and wcs stopped with "timestep
  too small", so the HBT decks keep the default.
- ``compose`` reads ``-40 -20`` as one difference, so the device template's
  temperature list puts each value in parentheses. ``meas ... deriv ... at``
  failed on a derived vector in a DC sweep, so SS takes ``deriv()`` into a
  vector and reads it with ``find ... at``.
