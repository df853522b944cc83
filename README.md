# Betherm

Betherm turns ngspice runs of the IHP SG13G2 kit into temperature models: Liberty for standard cells at each temperature, device look-up tables and temperature fits of the LV and HV MOS and of npn13G2, and later predicted libraries and each arc's temperature-inversion supply. doc/method.md and doc/devices.md give every rule and number the code follows, doc/design_review.rst the cases that shaped them, and signoff/pending what is still open.

## Commands

| Command | What it does |
|---|---|
| `make` | the main job on its default: characterises the CI sample (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_2, sg13g2_xor2_1, sg13g2_buf_8 and the flip-flop sg13g2_dfrbp_1) at typ 1.20 V and -40, 25 and 125 C into build/lib/betherm_typ_1p20V_{m40C,25C,125C}.lib, and sweeps and models the four MOS devices and npn13G2 into build/devices/ (lut.csv, hbt_lut.csv, fits.csv, tables.csv, hbt_fits.csv) |
| `make test` | builds the same, runs the tcltest suites in tests/, runs `signoff run` on signoff/betherm.toml and signoff/devices.toml, writes the accuracy of each cell from signoff's report to build/accuracy.md with `bin/betherm accuracy`, prints signoff/pending, judges it with `bin/betherm pending`, checks the tree with `bin/betherm tree` and ends with "N passed, N failed" |

`make full` characterises all eight built cells, the CI sample with sg13g2_a21oi_1 and sg13g2_mux2_1, at the same three anchors into the same library names and runs `signoff run signoff/betherm-full.toml`. Those two cells left the CI sample when sg13g2_dfrbp_1 joined it, because CI on 2 cores passed 40 minutes with them. sg13g2_buf_8 stays in the sample, since Yosys needs a buffer to map.

`make grid` regenerates lib/betherm/grids.tcl, the frozen index of each cell, refines it by the midpoint rule over the three anchor libraries and writes its report of what the rule could not fix to build/grid/report.txt. `make grid-check` runs the same rule once on the frozen index over the anchors and changes nothing. `make benches` regenerates the device playback benches in benches/ and signoff/devices.toml from the device templates and settings. Both outputs are committed. Each step is also a subcommand of bin/betherm (`grid`, `characterise`, `liberty`, `devices`, `hbt`, `fit`, `bench`, `pending`, `tree`, `accuracy`, `compare`), and `bin/betherm STEP -help` lists its options. `bin/betherm compare -reference FOLDER` holds the tables of build/tables/ against another build's, entry by entry, as doc/method.md sets out for a change of method.

## Tools

| Tool | Use |
|---|---|
| ngspice (with OSDI) | every simulation, one thread a run |
| IHP SG13G2 kit at $PDK_ROOT/ihp-sg13g2 | device models, cell netlists, the shipped Liberty headers and LEF sizes |
| tclsh 8.6 and tcllib | the flow and its tests |
| OpenSTA and Yosys | read the written Liberty inside `signoff`. Yosys also maps a counter onto each written library in tests/mapping.test |
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off |

.ci/run installs tcl, tcllib, make and gawk from Debian's packages where they are missing, checks that the other tools (yosys and git among them) are on the machine, and calls `make test` on a fresh build.

## What CI accepts

`make test` passes when every tcltest case passes, each signoff configuration ends SIGNOFF PASS or SIGNOFF OPEN, `bin/betherm pending` accepts every row of signoff/pending, and `bin/betherm tree` finds no changed or untracked file outside build/. Only SIGNOFF PASS is signed off. CI lets SIGNOFF OPEN through because signoff/pending also holds every part that is not built yet, and signoff ends OPEN whenever a listed item fails. `bin/betherm pending` accepts three kinds of row.

| Row | Key | Reason |
|---|---|---|
| a part not built yet | `spec:AREA/ITEM` | starts with "not built yet" |
| a part the build left out, with its error or failure | `spec:AREA/ITEM`, signoff's `NAME:liberty:CELL/CORNER/present` and `NAME:liberty:CORNER/present`, or our `liberty:CELL/CORNER/ARC/present` for one arc | starts with "left out", except on signoff's keys |
| a fault of signoff itself | any | starts with "tool:" and names `stand-in: CASE`, a tcltest case that passed in the same run |

Every other row fails CI by name. Above all that holds for an accuracy check, which must pass and can't wait on the list: signoff's `arcs` (delay and slew of each arc against ngspice), `reference` (the kit median) and `spec` (the device playback rows, and later the timed paths and the predicted-library benches). A model that misses its bound is left out of what we write and listed as left out, so the check that judges it still runs. A missing or empty list, or a row without a key or a reason, fails too.

The build writes its own rows, for the cells and arcs it left out, between the lines "# LEFT OUT BY THE BUILD" and "# END OF BUILD ROWS" of signoff/pending. `bin/betherm tree` lets that block differ from the committed file, since a fresh build may leave a part out, and judges every other line of the tree against the commit.

## How a library is made

- The header reader takes thresholds, units, slew derating and the delay template from the shipped Liberty of the same corner, or of typ_1p20V_25C where the kit ships none. All shipped headers must agree on thresholds.
- Arcs, senses and side states follow from each cell's `function` in lib/betherm/cells.tcl. An arc with several sensitising states, as sg13g2_a21oi_1 B1, holds the slowest of them. A non-unate arc, as sg13g2_xor2_1 A to X or sg13g2_mux2_1 S to X, is split by `when` into one part per side state, each with its own `timing_sense`, `sdf_cond` and `internal_power`, beside a default `non_unate` arc that holds the slower part.
- One ngspice session runs each arc and side state over its whole table from templates/timing.sp. Each output edge is a transient of its own, started from the DC point of its input vector, so no stack node carries charge from an edge before. The input is a rail-to-rail ramp in ten straight segments whose 20 to 80% time is the table's slew, and the load is an ideal capacitor. Each edge steps by a twentieth of the slew that the same edge measured at the entry before, and both edges share a window sized from that entry.
- sg13g2_dfrbp_1 clocks its stored value in with a preamble transient for each case, and each measured edge starts from the DC point of its pre-edge vector with the latch nodes seeded at the clocked-in levels. Setup, hold, recovery, removal and pulse width are found by bisection on the offset or width, at most 12 steps to 1 ps, with brackets centred on the neighbouring entries. Its leakage clocks each stored value in and checks every latch node against the rails. doc/method.md, section "Flip-flop", has the rules.
- Leakage is an operating point at every input state. max_capacitance is a bounded secant search on the load at which the slowest output slew, at the smallest input slew, reaches default_max_transition.
- Devices: one deck per device and model section sweeps Id-Vg at |Vds| = 50 mV and VDD and Id-Vd at four gate voltages, over sixteen training and seven held-out temperatures from -55 to 150 C and three supplies, and extracts Vth, Ion, Ioff and SS in the same ngspice session. The fit step models Vth and Ion as quadratics, SS as a line and Ioff as a table along temperature, on training rows only, and plays each model back on the held-out rows. The playback benches of signoff/devices.toml run the same template under signoff's own models and temperature. npn13G2 gets a Gummel sweep at Vce = 1.0 V per HBT section, with Vbe and beta at Ic = 10 uA. doc/devices.md has the rules and numbers.
- A failed run never becomes a number. Its cell is left out of the Liberty, and a row naming the cell, the corner and the failure goes into signoff/pending.

## Results

| Figure | Value | Run that made it |
|---|---|---|
| Kit median error of delays and slews, typ_1p20V_25C, CI sample of six cells | 3.12% over 4,896 entries (bound 25%), sg13g2_buf_8 furthest at 8.65%, sg13g2_dfrbp_1 2.47% over 504. Per cell, with the worst arc error, in results/accuracy.md | `signoff run signoff/betherm.toml` in `bash .ci/run` on a fresh clone of main at 0a69665, empty HOME, under `taskset -c 0,1`, while a grid check and step runs of ours used the machine's other cores, figure kit_median_error_typ_1p20V_25C_plain_pct. Later commits dropped the hold search from the old stored value, which set no written entry, and leave every table of that run as it was |
| Kit median error of constraints, typ_1p20V_25C | 4.95%. signoff compares constraints only roughly, so our own bound is the direct run 2 ps either side of each written constraint (tests/sequential.test) | the same run, figure kit_median_error_typ_1p20V_25C_constraints_pct |
| signoff verdict, CI sample | SIGNOFF PASS, 539 of 539 arc items, each constraint of sg13g2_dfrbp_1 simulated again at one grid point among them, and 66 of 66 liberty items | the same run |
| sg13g2_dfrbp_1 at 25 C, first grid point (18.6 ps on every pin) against the kit's typ_1p20V_25C table | setup 121 and 119 ps (kit 112.5 and 114.9) for D rising and falling, hold -41 and -20 ps (kit -56.2 and -31.8), recovery 130 ps (kit 119.8), removal -103 ps (kit -102.7), pulse width of CLK 109 ps high and 134 ps low (kit 111.8 and 131.1), of RESET_B 96 ps low (kit 111.8) | results/lib/betherm_typ_1p20V_25C.lib of the same run, kit values read from the shipped Liberty |
| sg13g2_dfrbp_1 leakage at 25 C, twelve states | 452.6 to 610.6 pW, cell_leakage_power 527.7 pW. Each stored value clocked in, every latch node within 10% of a rail | the same library |
| sg13g2_nor3_2 A to Y rise, -40 C, 57.6 ps, 1 fF | 75.97 ps written, 75.96 ps from a DC start, 67.84 ps 0.2 ns after the opposite edge | tests/history.test, history-nor3-1, in the same run |
| CI duration, libraries and devices | 3,152 s on 2 cores, 338 passed, 0 failed. Characterisation took 5,314 job-seconds, the tests and both signoff runs about 8 minutes. The slowest test files were tests/history.test (98 s, 183 core-seconds), tests/sequential.test (61 s, 98 core-seconds) and tests/deck.test (52 s, 81 core-seconds) | the same run |
| Job-seconds of one library, six cells on the frozen grid | 1,957 (-40 C), 1,709 (25 C), 1,648 (125 C), of which sg13g2_dfrbp_1 1,581, 1,351 and 1,277, sg13g2_xor2_1 about 190, sg13g2_nor3_2 about 100, sg13g2_nand2_1 about 45, sg13g2_buf_8 about 30 and sg13g2_inv_1 about 13. In the same run the flip-flop's timing decks took about 900 job-seconds a library and its constraint searches about 800 | the lines `characterise: LIBRARY ran N job-seconds` of the same run |
| Mapping | Yosys maps the 4-bit counter onto each of the three libraries with 4 sg13g2_dfrbp_1, 4 sg13g2_inv_1, 4 sg13g2_nand2_1, 2 sg13g2_nor3_2 and 3 sg13g2_xor2_1, and proves it equal to the RTL | tests/mapping.test in the same run |
| signoff verdict, devices | SIGNOFF PASS: 62 of 62 playback rows at -50, -35, -20, 60, 105, 120 and 145 C, and the Vth fault caught | `signoff run signoff/devices.toml` in the same run |
| signoff verdict, full build of eight cells | SIGNOFF PASS, 777 of 777 arc items, kit median 2.75% for delays and slews and 4.95% for constraints at typ_1p20V_25C | `make full` on the tree of this commit, from the jobs its build kept |
| Frozen index against the 2% midpoint rule, three anchors, seven combinational cells | no arc beyond 5% or 2 ps, 52 intervals within it on full axes, worst 8.82% (1.28 ps), no miss with room for a point; results/grid_check.txt | `make grid` (26 minutes on 8 cores, three passes, with the earlier step rule), then `make grid-check` on the tree of the seven-cell sample (15 minutes on 6 cores) |
| The same for sg13g2_dfrbp_1 | every midpoint within 2%; results/grid_check_dfrbp_1.txt | `bin/betherm grid -cells sg13g2_dfrbp_1`, then `bin/betherm grid -check` over the three anchors with the cell's decks of this tree, 4 cores |
| Device temperature coefficients and worst held-out errors | results/devices.md | `bin/betherm fit` after `bin/betherm devices`, as written there |

The step rule's A/B run against the earlier rule, with its speed-up per library and cell, is in doc/method.md, "Why the step follows each output edge". results/lib/ holds the three libraries of the `make` build in the first row, which signoff's `rebuilt` check compares with each fresh build. results/accuracy.md is build/accuracy.md of the same run.
