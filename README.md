# Betherm

Betherm turns ngspice runs of the IHP SG13G2 kit into temperature models: Liberty for standard cells at each characterised temperature, device look-up tables and temperature fits of the LV and HV MOS and of npn13G2, Liberty predicted at temperatures that no cell run visits, and each arc's temperature-inversion supply. doc/method.md and doc/devices.md give every rule and number the code follows, doc/design_review.rst the cases that shaped them, and signoff/pending what is still open.

## Commands

| Command | What it does |
|---|---|
| `make` | the main job on its default: characterises the CI sample, all eight built cells (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_2, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_buf_8 and the flip-flop sg13g2_dfrbp_1), at typ 1.20 V and -40, 25 and 125 C into build/lib/betherm_typ_1p20V_{m40C,25C,125C}.lib, sweeps and models the four MOS devices and npn13G2 into build/devices/ (lut.csv, hbt_lut.csv, fits.csv, tables.csv, hbt_fits.csv), and predicts build/lib/betherm_typ_1p20V_60C.lib from the three anchors and the device fits |
| `make test` | builds the same, runs the tcltest suites in tests/, runs `signoff run` on signoff/betherm.toml and signoff/devices.toml, writes the accuracy of each cell from signoff's report to build/accuracy.md with `bin/betherm accuracy`, simulates again each point of lib/betherm/inside_points.tcl, the worst point inside each table cell that the grid rule left between 2% and the bound at the anchors, with `bin/betherm grid -inside`, simulates again the point nearest the bound between grid points of each constraint table, listed in lib/betherm/constraint_grids.tcl, at the anchors and in the 60 C library with `bin/betherm constraint-grid -between`, holds the leakage and max_capacitance of the 60 C library against direct runs with `bin/betherm reference`, runs the CI share of the inversion-supply search (`bin/betherm tiv -sections typ -entries middle -arcs first`, the middle entry of the first arc of each combinational cell) and its report into build/tiv/, prints signoff/pending, judges it with `bin/betherm pending`, checks the tree with `bin/betherm tree` and ends with "N passed, N failed" |

`make full` characterises the same eight cells at eleven libraries: the three anchors, the kit's other five corners (typ 1.50 V 25 C, slow 1.08 and 1.35 V 125 C, fast 1.32 and 1.65 V -40 C), the slow corners at -40 C and slow 1.08 V at 25 C, the third anchor of that section. It predicts eight libraries from the anchors, typ 1.20 V at -20, 60, 105, -55 and 150 C and slow 1.08 V at -20, 60 and 105 C, the last two typ ones flagged as extrapolation. It runs `signoff run signoff/betherm-full.toml` on all nineteen, writes results/corners.md with `bin/betherm corners`, and holds every figure of the predicted libraries but delay and slew against direct runs with `bin/betherm reference`, which writes results/prediction.md. Jobs whose key is unchanged are kept, so a second `make full` runs only what changed.

`make tiv` searches the temperature-inversion supply of every arc, output edge and five entries (the four corners of the table and its middle) of the seven combinational cells at typ, slow and fast, and writes results/tiv.md and results/tiv.svg with `bin/betherm tiv-report`. `make full` runs it first. `make grid` refines lib/betherm/grids.tcl, the frozen index of each cell, over the ten libraries of the full build, starting from the frozen index: it judges the midpoint of every interval and the worst point inside every table cell, writes its report of what the rule could not fix to build/grid/report.txt, and writes lib/betherm/inside_points.tcl, the points that CI simulates again. `bin/betherm grid -start geometric` builds a new index from the top load instead. `make grid-check` runs the same rule once on the frozen index over the ten libraries and changes nothing. `make constraint-grid` refines lib/betherm/constraint_grids.tcl, the frozen index of each constraint table of sg13g2_dfrbp_1, over the same ten libraries: it judges the midpoints of both axes and the centre of every table cell between grid points, adds points where the written table misses, and writes its report to build/grid/constraint_report.txt. `make constraint-grid-check` judges the frozen index once and changes nothing. `make benches` regenerates the device playback benches in benches/ and signoff/devices.toml from the device templates and settings. Both outputs are committed. `bin/betherm resolution` measures the energy's own resolution, the floor of the prediction bench's energy bound, once on the anchors. Each step is also a subcommand of bin/betherm (`grid`, `constraint-grid`, `characterise`, `predict`, `liberty`, `reference`, `resolution`, `tiv`, `tiv-report`, `devices`, `hbt`, `fit`, `bench`, `pending`, `tree`, `accuracy`, `corners`, `compare`), and `bin/betherm STEP -help` lists its options. `bin/betherm compare -reference FOLDER` holds the tables of build/tables/ against another build's, entry by entry, as doc/method.md sets out for a change of method.

## Tools

| Tool | Use |
|---|---|
| ngspice (with OSDI) | every simulation, one thread a run |
| IHP SG13G2 kit at $PDK_ROOT/ihp-sg13g2 | device models, cell netlists, the shipped Liberty headers and LEF sizes |
| tclsh 8.6 and tcllib | the flow and its tests |
| OpenSTA and Yosys | read the written Liberty inside `signoff`. Yosys also maps a counter onto each written library in tests/mapping.test |
| gnuplot | draws the inversion-supply plot, results/tiv.svg, from the TIV table |
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off |

.ci/run installs tcl, tcllib, make, gawk and gnuplot-nox from Debian's packages where they are missing, checks that the other tools (yosys, git and stdbuf among them) are on the machine, and calls `make test` on a fresh build.

## What CI accepts

`make test` passes when every tcltest case passes, each signoff configuration ends SIGNOFF PASS or SIGNOFF OPEN, `bin/betherm pending` accepts every row of signoff/pending, and `bin/betherm tree` finds no changed or untracked file outside build/. Only SIGNOFF PASS is signed off. CI lets SIGNOFF OPEN through because signoff/pending also holds every part that is not built yet, and signoff ends OPEN whenever a listed item fails. `bin/betherm pending` accepts three kinds of row.

| Row | Key | Reason |
|---|---|---|
| a part not built yet | `spec:AREA/ITEM` | starts with "not built yet" |
| a part the build left out, with its error or failure | `spec:AREA/ITEM`, signoff's `NAME:liberty:CELL/CORNER/present` and `NAME:liberty:CORNER/present`, or our `liberty:CELL/CORNER/ARC/present` for one arc or one table of a predicted library | starts with "left out", except on signoff's keys |
| a fault of signoff itself | any | starts with "tool:" and names `stand-in: CASE`, a tcltest case that passed in the same run |

Every other row fails CI by name. Above all that holds for an accuracy check, which must pass and can't wait on the list: signoff's `arcs` (delay and slew of each arc against ngspice), `reference` (the kit median) and `spec` (the device playback rows, and later the timed paths), our `bin/betherm grid -inside` (the listed points inside table cells within 5% or 2 ps, whichever is larger), our `bin/betherm constraint-grid -between` (the listed points between constraint grid points within the same bound) and our `bin/betherm reference` (every figure of a predicted library but delay and slew against direct runs at its temperature: leakage, max_capacitance and pin capacitance within 5%, energy within 5% or 1.134 fJ and constraints within 5% or 2 ps; CI runs the leakage and max_capacitance of the 60 C library). A model that misses its bound is left out of what we write and listed as left out, so the check that judges it still runs. A missing or empty list, or a row without a key or a reason, fails too.

The build writes its own rows, for the cells and arcs it left out, between the lines "# LEFT OUT BY THE BUILD" and "# END OF BUILD ROWS" of signoff/pending. `bin/betherm tree` lets that block differ from the committed file, since a fresh build may leave a part out, and judges every other line of the tree against the commit.

## How a library is made

- A library's supply must be one that the kit ships for its corner (typ 1.20 or 1.50 V, slow 1.08 or 1.35 V, fast 1.32 or 1.65 V), and another name is refused. The header reader takes thresholds, units, slew derating and the delay template from the shipped Liberty of the same corner, else of the same corner and supply, else of typ_1p20V_25C. All shipped headers must agree on thresholds.
- Arcs, senses and side states follow from each cell's `function` in lib/betherm/cells.tcl. An arc with several sensitising states, as sg13g2_a21oi_1 B1, holds the slowest of them. A non-unate arc, as sg13g2_xor2_1 A to X or sg13g2_mux2_1 S to X, is split by `when` into one part per side state, each with its own `timing_sense`, `sdf_cond` and `internal_power`, beside a default `non_unate` arc that holds the slower part.
- One ngspice session runs each arc and side state over its whole table from templates/timing.sp. Each output edge is a transient of its own, started from the DC point of its input vector, so no stack node carries charge from an edge before. The input is a rail-to-rail ramp in ten straight segments whose 20 to 80% time is the table's slew, and the load is an ideal capacitor. Each edge steps by a twentieth of the slew that the same edge measured at the entry before, and both edges share a window sized from that entry. Where the ramp is long against the output edge, the edge runs at a 10 ps step with a train of breakpoints over its expected output edge, extrapolated from the entries before it in its row, or for the first entry of a row from the first entries of the two rows before, and runs again at the fine step if its crossings leave the train.
- sg13g2_dfrbp_1 clocks its stored value in with a preamble transient for each case, and each measured edge starts from the DC point of its pre-edge vector with the latch nodes seeded at the clocked-in levels. Setup, hold, recovery, removal and pulse width are found on the offset or width to 0.25 ps, at most 14 steps after the bracket, by regula falsi on each probe's signed read margin, with bisection where a probe has no margin, in brackets placed from the neighbouring entries. Every constraint probe starts from the DC point of its pre-edge vector, as the timing edges do, and runs at ngspice's reltol 1e-7. Each constraint table has its own index, refined so that the value a timing tool interpolates between grid points holds 5% or 2 ps, whichever is larger. Its leakage clocks each stored value in and checks every latch node against the rails. doc/method.md, section "Flip-flop", has the rules.
- Leakage of every state comes from operating points at the sixteen device training temperatures, one run a cell for each section and supply, interpolated as ln(leakage) against 1/T by a natural spline, so an anchor takes its own run's value and a predicted library reads the same table. max_capacitance is a bounded secant search on the load at which the slowest output slew, at the smallest input slew, reaches default_max_transition.
- Devices: one deck per device and model section sweeps Id-Vg at |Vds| = 50 mV and VDD and Id-Vd at four gate voltages, over sixteen training and seven held-out temperatures from -55 to 150 C and three supplies, and extracts Vth, Ion, Ioff and SS in the same ngspice session. The fit step models Vth and Ion as quadratics, SS as a line and Ioff as a table along temperature, on training rows only, and plays each model back on the held-out rows. The playback benches of signoff/devices.toml run the same template under signoff's own models and temperature. npn13G2 gets a Gummel sweep at Vce = 1.0 V per HBT section, with Vbe and beta at Ic = 10 uA. doc/devices.md has the rules and numbers.
- A predicted library runs no cell transient. Each entry of its tables is a + b x g(T) + c x h(T), solved through the same entry of the three anchors, with g the ratio of the pull device's fitted Ion at 25 C to that at T and h the change of the input device's fitted saturation threshold from 25 C. Energy takes h and the short-circuit term (m(T) / m(25 C))^3, m = VDD - |Vtn| - |Vtp| from the fitted thresholds. Its max_capacitance is read from its predicted slew tables. signoff re-simulates its delays and slews, and `bin/betherm reference` every other figure, from direct runs into build/reference/, which the predict step never reads. A table with an entry beyond its bound is left out of the Liberty and listed in signoff/pending with its error. doc/method.md, section "Prediction", has the rules.
- The inversion supply of an arc is where its delay at -40 C equals its delay at 125 C. A coarse scan from 0.6 to 1.8 V in 50 mV steps finds every sign change of the difference, bisection refines each to 1 mV, and runs 50 mV either side check its sense. Each supply's window and step are sized from the run at the supply before. doc/method.md, section "Temperature-inversion supply", has the rules. sg13g2_dfrbp_1 has no search yet.
- A failed run never becomes a number. Its cell is left out of the Liberty, and a row naming the cell, the corner and the failure goes into signoff/pending.

## Results

| Figure | Value | Run that made it |
|---|---|---|
| Kit median error of delays and slews, typ_1p20V_25C, CI sample of eight cells | 3.11% over 9,428 entries (bound 25%), sg13g2_buf_8 furthest at 9.04%, sg13g2_dfrbp_1 2.73% over 672. On the index before the points inside cells it was 2.73% over 8,032 entries: signoff compares more entries of the refined tables, and the three refined cells read 5.30% (sg13g2_inv_1), 4.84% (sg13g2_nor3_2) and 4.17% (sg13g2_a21oi_1). Per cell, with the worst arc error at each corner, in results/accuracy.md | `signoff run signoff/betherm.toml` in `bash .ci/run` on a fresh clone at 78d62e0, figure kit_median_error_typ_1p20V_25C_plain_pct |
| Kit median error of constraints, typ_1p20V_25C | 5.51% on the refined constraint index, against 4.52% on the header's template. signoff compares constraints only roughly, so our own bounds are the direct run 0.5 ps either side of each written constraint and the points between grid points (tests/sequential.test, `bin/betherm constraint-grid -between`) | `signoff run signoff/betherm.toml` in `bash .ci/run` on a fresh clone at 4b77576, figure kit_median_error_typ_1p20V_25C_constraints_pct |
| signoff verdict, CI sample | 1,035 of 1,035 arc items over the three anchors and the predicted 60 C library, each constraint of sg13g2_dfrbp_1 simulated again at one grid point among them, 112 of 112 liberty items, and 3 of 4 rebuilt libraries: the committed 60 C library still held the template's constraint tables, so that run ended SIGNOFF FAIL, and the commit after it writes the library again | `bash .ci/run` on a fresh clone at 4b77576, empty HOME |
| Predicted typ 1.20 V 60 C library, delay and slew against ngspice | worst arc item per cell at 60 C: sg13g2_mux2_1 2.59% (-1.90 ps), sg13g2_dfrbp_1 1.99%, sg13g2_a21oi_1 1.96%, sg13g2_buf_8 1.88%, sg13g2_nor3_2 1.63%, sg13g2_inv_1 1.53%, sg13g2_xor2_1 1.16%, sg13g2_nand2_1 1.05%, all within signoff's 5% or 2 ps. The kit ships no 60 C table, so signoff's reference check does not apply there | signoff's arcs check in the same run, per corner in results/accuracy.md |
| Predicted 60 C library, leakage and max_capacitance against direct runs | leakage of all 56 states within 0.02% (worst sg13g2_a21oi_1 !A1&!A2&!B1, 200.4 pW), max_capacitance of all 9 outputs within 0.43% (worst sg13g2_nand2_1 Y, 0.4475 pF predicted against 0.4456 pF), bound 5%. No value read beyond the table. The 32 reference jobs took 19 job-seconds | build/reference/betherm_typ_1p20V_60C.md of `bin/betherm reference` in the CI run at 78d62e0 |
| Cost of a predicted library | `bin/betherm predict` took 0.08 s of CPU a library with the leakage runs kept from characterisation, against 1,340 to 1,631 job-seconds to characterise one anchor of the same section and supply on the refined constraint index, a ratio of 5.2e-5 to 5.7e-5. The anchors' figures count each kept job at what it took when it ran, most of them with every core busy | the cost table of results/prediction.md, `make full` on this machine at 4b77576, its predict, liberty, signoff, corners and reference steps run again once prediction_left_out listed hold of D falling at typ 150 C |
| Prediction across the range, full build | eight predicted libraries against direct runs at their own temperature. Worst over the eight, bound in brackets: leakage 0.10% (5%, slow 1.08 V 60 C), max_capacitance 0.99% (5%, typ 150 C), pin capacitance 0.65% (5%, slow -20 C), energy +4.33% or +0.56 fJ (5% or 1.134 fJ, typ 150 C), with no energy entry beyond its bound, though 21 to 96 of the 1,542 a library lie beyond 5% alone, within the floor. Of the 4,648 constraint entries on the refined index, one lies beyond 5% or 2 ps: hold of D falling at typ 150 C, extrapolated, 3.906 ps predicted against 1.76 ps direct (+2.146 ps), so that table is left out of the 150 C library and listed. The next largest error is 1.502 ps (+3.41%, setup of D falling at -55 C). The slow 1.08 V libraries leave out setup of D falling with their -40 C anchor. Delay and slew, signoff's worst arc item per predicted corner: 2.36% to 4.47% inside the rated range and 2.87% (-55 C) and 2.94% (150 C) outside it, against 6.36% (+1.19 ps, sg13g2_nor3_2 C to Y fall slew) at 150 C on the earlier index. A plain quadratic through the anchors puts every leakage state beyond 5%, worst 53% to 1,605% per library, and goes below zero at -20 C | results/prediction.md of the same run. The 6.36% on the earlier index is the figure this row gave at c038f4d |
| Energy resolution, the floor of the energy bound | 1.134 fJ, the larger of two anchors: at slow 1.08 V 25 C, sg13g2_buf_8 A to X rise, 2.507 ns and 5.0 pF, with the step quartered, 0.019% of that load's C x VDD^2, and 0.607 fJ at typ 1.20 V 25 C. Every combinational cell but sg13g2_buf_8 moved by under 0.19 fJ at slow 1.08 V and sg13g2_dfrbp_1 by 0.45 fJ | `bin/betherm resolution` on this machine, 2,399 job-seconds at slow 1.08 V from the tree that became 814baa7 and 2,034 at typ 1.20 V from 719c3b4 |
| The planted Vth fault and the predicted library | with fits.csv written by the fit step patched with tests/faults/vth_tc_sign.patch, which flips the linear temperature coefficient of every Vth fit, the 60 C library moves by at most 0.77% in delay (21 of 4,484 entries beyond 0.3%, sg13g2_nor3_2 C to Y fall at the longest slews), 0.14% in slew, 0.22% (1.2 ps) in constraints and 0.03% in max_capacitance, and 29 of 4,676 energy entries move beyond 1% or 1 aJ. signoff's device playback still catches the fault | `bin/betherm compare` of the patched prediction against the unpatched one, from the tables and lut.csv of a build of 62e3183 on this machine |
| sg13g2_dfrbp_1 at 25 C, first grid point (18.6 ps on every pin) against the kit's typ_1p20V_25C table | setup 120.17 and 117.27 ps (kit 112.5 and 114.9) for D rising and falling, hold -45.62 and -22.71 ps (kit -56.2 and -31.8), recovery 129.48 ps (kit 119.8), removal -101.50 ps (kit -102.7), pulse width of CLK 108.31 ps high and 133.89 ps low (kit 111.8 and 131.1), of RESET_B 115.55 ps low (kit 111.8), the larger of 98.81 ps with CLK low and 115.55 ps with CLK high | results/lib/betherm_typ_1p20V_25C.lib from the CI run at 6a9c3f2, kit values read from the shipped Liberty |
| Constraint index of sg13g2_dfrbp_1 | each table refined between grid points over the ten libraries of `make grid`: 7 to 12 points an axis, 626 written entries a library against 108 on the header's template, whose 633 searches (112 on the template) took 4.80 to 4.92 probes an entry at the anchors. Every point judged between grid points lies within 5% or 2 ps but in setup of D falling at slow 1.08 V -40 C, which is left out (2.14 ps at a value of 0.01 ps) and listed. On the template 73 of 207 points at typ 1.20 V 25 C lay beyond the bound, setup of D rising at 0.2675 and 1.885 ns reading 53.61 ps against 64.31 ps. doc/method.md, section "Constraint index", and results/constraint_grid_report.txt | `make constraint-grid` on this machine from the index of the same rule over the three anchors, and `make` with its jobs kept |
| Constraint search of sg13g2_dfrbp_1, typ 1.20 V anchors, on the header's template | to 0.25 ps in 7.62 to 8.21 probes an entry, against 11.44 to 11.75 with bisection to 1 ps before. Every one of the 324 written entries lies within 0.25 ps of a bisection to 0.05 ps at half the probe step (furthest 0.245 ps), and the probe settings of the ladder within 0.17 ps of a run at reltol 1e-8 and a fortieth of the relaxed delay (doc/method.md, section "Flip-flop") | the lines `characterise: LIBRARY found N constraint entries` of the CI run at 6a9c3f2, `bin/betherm compare` against `bin/betherm characterise -cells sg13g2_dfrbp_1 -probe 0.5 -resolution 0.05 -falsi 0` on the same jobs, and the ladder of the method note |
| sg13g2_dfrbp_1 leakage at 25 C, twelve states | 452.6 to 610.6 pW, cell_leakage_power 527.7 pW. Each stored value clocked in, every latch node within 10% of a rail | the same library |
| sg13g2_nor3_2 A to Y rise, -40 C, 57.6 ps, 1 fF | 75.97 ps written, 75.96 ps from a DC start, 67.84 ps 0.2 ns after the opposite edge | tests/history.test, history-nor3-1, in the same run |
| Mapping | Yosys maps the 4-bit counter onto each of the three anchors with 4 sg13g2_dfrbp_1, 4 sg13g2_inv_1, 3 sg13g2_xor2_1, 2 sg13g2_nor3_2, 1 sg13g2_nand2_1 and 1 sg13g2_mux2_1, and proves it equal to the RTL | tests/mapping.test in the same run, counts from `betherm::mapping::run` on the libraries of the run at e472182, whose functions and cells are the same |
| signoff verdict, devices | SIGNOFF PASS: 62 of 62 playback rows at -50, -35, -20, 60, 105, 120 and 145 C, and the Vth fault caught | `signoff run signoff/devices.toml` in the same run |
| CI duration, libraries and devices | 2,556 s on 2 cores at 4b77576, against 2,617 s at 49b831c on the header's constraint template. Characterisation took 3,899 job-seconds against 2,740 at 1d83549, sg13g2_dfrbp_1 2,929 of them, its constraint searches 2,181. The 36 points between constraint grid points took 40 decks and 111 job-seconds. The target of 1,800 s on these cores is not met | `bash .ci/run`, empty HOME, under `taskset` on cores 0 and 1, and the lines `characterise: LIBRARY ran N job-seconds` of the same runs |
| Job-seconds of one library, eight cells | 1,449 (-40 C), 1,261 (25 C), 1,189 (125 C), of which sg13g2_dfrbp_1 1,127, 945 and 857 (its constraint searches 876, 696 and 609 on the refined constraint index), sg13g2_mux2_1 126 to 133, sg13g2_xor2_1 55 to 66, sg13g2_a21oi_1 53 to 60, sg13g2_nor3_2 48 to 50, sg13g2_nand2_1 12 to 13, sg13g2_buf_8 9 to 11 and sg13g2_inv_1 4 to 7 | the lines `characterise: LIBRARY ran N job-seconds` of the CI run at 4b77576 |
| signoff verdict, full build of eight cells at eleven characterised and eight predicted libraries | SIGNOFF PASS, 4,911 of 4,911 arc items and 532 of 532 liberty items. The grid rule leaves no arc out. The constraint index leaves out setup of D falling at slow 1.08 V -40 C and the three slow 1.08 V libraries predicted from it, and the prediction bench hold of D falling at typ 150 C, which signoff notes as left out and signoff/pending lists with the error. Per library in results/corners.md and, for the predicted ones, results/prediction.md | `make full` on this machine at 4b77576, with the combinational cells' jobs kept from a run at 49b831c, whose decks this change leaves as they were, and the constraint jobs from `make constraint-grid`, its signoff run again once results/lib held the new betherm_fast_1p65V_m40C.lib |
| Kit median error over the kit's six corners | delays and slews 2.62% (slow 1.35 V 125 C) to 3.22% (fast 1.32 V -40 C); constraints 5.51% (typ 1.20 V 25 C) to 8.09% (fast 1.65 V -40 C), against 4.52% to 7.84% on the header's template, as signoff compares the refined tables | the same run, figures kit_median_error_CORNER_plain_pct and kit_median_error_CORNER_constraints_pct |
| Which temperature is slow | delay entries slower at -40 C than at 125 C: 3,775 of 5,188 at slow 1.08 V, 2,927 of 5,188 at typ 1.20 V and 2,076 of 5,188 at slow 1.35 V. The greatest at 1.08 V is sg13g2_nor3_2 A to Y rise at 2.5 ns and 1 fF, +116.6% (343.9 ps) | results/corners.md of the same run |
| Temperature-inversion supply, full search | 540 entries of the seven combinational cells at typ, slow and fast, 479 crossings, 62 entries above 1.8 V (53 at the longest slew and 1 fF, 9 at the middle entry of sg13g2_nor3_2, 0.6408 ns and 29.07 fF on the refined index), none failed. Ranges over each section's arcs: 1.002 to 1.734 V at typ, 1.008 to 1.791 V at slow, 0.948 to 1.741 V at fast. Entries slower at -40 C: 49.4% at typ 1.20 V, 16.7% at 1.50 V, 71.7% at slow 1.08 V, 25.6% at 1.35 V, 30.0% at fast 1.32 V, 13.9% at 1.65 V. Per arc in results/tiv.md and plotted in results/tiv.svg. The whole search took 1,635, 1,780 and 1,924 job-seconds at typ, slow and fast, 23 minutes on 4 workers, at eab3fd1 | `make tiv` within `make full` at c038f4d, which ran again the middle entries that the refined index moved and kept the rest from the decks of eab3fd1 |
| Known answers of the search | sg13g2_inv_1 A to Y at typ: 1.203 and 1.202 V (rise and fall) at 18.6 ps and 1 fF, 1.427 and 1.474 V at 96.6 ps and 8.55 fF, 1.496 and 1.568 V at 329 ps and 25 fF, against review figures from a coarse scan of 1.20, 1.42 and 1.48, and 1.58 V. The 329 ps rise is 84 mV off, beyond the 30 mV bound, and stands in tests/tiv.test as a listed miss | tests/tiv.test, tiv-known-*, in the CI run at 71d0687 |
| Cost of the full build | from an empty build on four workers, with other work on the other cores: the eleven characterised libraries took 871 to 1,050 job-seconds each, of which sg13g2_dfrbp_1 547 to 691 and its constraint searches 253 to 336, the leakage runs 49 to 71 job-seconds a section and supply, and the bench's direct runs 636 to 851 job-seconds a predicted library | the lines `characterise: LIBRARY ran N job-seconds` and results/prediction.md of `make full` on this machine from an empty build at 6a9c3f2, run again with its jobs kept and the emptied left-out list of f247bb5 |
| Load index refined over the ten libraries | two passes from the frozen index, judging every axis midpoint and every table cell: one load added to sg13g2_inv_1, four slews and three loads to sg13g2_nor3_2, one slew and two loads to sg13g2_a21oi_1. No arc is left out of the ten libraries, against three on the earlier index, and no point judged inside a cell misses beyond 5% and 2 ps. The point nearest the bound in each library lies inside a cell of sg13g2_nand2_1 A to Y or sg13g2_a21oi_1 B1 to Y, 4.35% (8.55 ps) at typ 1.20 V -40 C at most where the error passes 2 ps. On the earlier index sg13g2_inv_1 A to Y rise missed by 5.22% (14.51 ps) inside 0.6408 to 1.263 ns by 8.553 to 25.02 fF at -40 C. 199 axis intervals and the cells of 140 arcs stay between 2% and the bound; results/grid_report.txt | `make grid` on this machine from the tree that became c038f4d, 35,152 job-seconds on 8 workers with the full build's grid decks kept, and `bin/betherm grid -check` with the same rule on the earlier index |
| Frozen index checked | `make grid-check` over the ten libraries on the refined index finds no arc beyond the bound and no interval or cell with room for a point, and the same 199 axis intervals and the same cells of 140 arcs between 2% and the bound as the refinement's report. Its cost line reads 1,856 jobs and 28,907 job-seconds, each job kept from `make grid` and counted at what it took then, so about an hour on 8 workers from an empty cache | `bin/betherm grid -check` over the ten libraries on this machine with the grid code of the closing commit, every job kept from `make grid` |
| Device temperature coefficients and worst held-out errors | results/devices.md | `bin/betherm fit` after `bin/betherm devices`, as written there; equal to build/devices/summary.md of `bash .ci/run` on a fresh clone of main at d83b4d2 |

The A/B runs of the step rule, the fine step of each output edge and then the breakpoint train on long ramps, with their speed-up per library and cell, are in doc/method.md, "Why the step follows each output edge" and "Breakpoint train on long ramps". results/lib/ holds the three libraries of the `make` build in the first row, which signoff's `rebuilt` check compares with each fresh build, and betherm_fast_1p65V_m40C.lib of the full build, which signoff/betherm-full.toml compares in the same way. results/accuracy.md is build/accuracy.md of the first row's run, and results/corners.md the report of the full build.
