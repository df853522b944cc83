# Method

Betherm characterises each cell directly with ngspice at the anchor temperatures and writes one Liberty library per temperature, following the calibrate-then-characterise flow of "Cryogenic Embedded System to Support Quantum Computing: From 5-nm FinFET to Full Processor", sections III-A and IV-A. We simulate the kit's plain cell netlist, sg13g2_stdcell.spice, with the kit's model libraries, the same netlist and models that signoff simulates for a library of kind models. This note states every rule and number that the characterise, liberty and grid steps follow. The device sweeps and fits have their own note, "Device models".

## Libraries and arcs

A library is named in the kit's pattern, betherm_typ_1p20V_25C, with typ, slow and fast for the mos_tt, mos_ss and mos_ff model sections and m40C for -40 C. Its supply must be one that the kit ships for its corner, 1.20 or 1.50 V for typ, 1.08 or 1.35 V for slow and 1.32 or 1.65 V for fast, and the name must be written as the kit writes it (1p20V, not 1p2V). Any other name is refused before a deck is written. The anchors are -40, 25 and 125 C. A library outside the kit's rated -40 to 125 C is extrapolation: the characterise and liberty steps print a flag for it, and its Liberty header carries a comment saying so. The section "Corners and the full build" lists the libraries that the build makes.

Each cell is described once, in lib/betherm/cells.tcl, by its pins and Liberty `function`. Arcs, senses and side states follow from the function. Every deck checks the description against the kit's subcircuit first: a described pin that the subcircuit lacks, or a signal port of the subcircuit that the description leaves out, stops the cell with an error naming the pin.

| Cell | Function | Arcs |
|---|---|---|
| sg13g2_inv_1 | Y = !A | A to Y, negative unate |
| sg13g2_nand2_1 | Y = !(A & B) | A, B to Y, negative unate |
| sg13g2_nor3_2 | Y = !(A \| B \| C) | A, B, C to Y, negative unate |
| sg13g2_a21oi_1 | Y = !((A1 & A2) \| B1) | A1, A2, B1 to Y, negative unate. B1 has three sensitising states |
| sg13g2_mux2_1 | X = (A0 & !S) \| (A1 & S) | A0, A1 to X, positive unate, two states each. S to X split by `when` |
| sg13g2_xor2_1 | X = A ^ B | A to X and B to X, each split by `when` on the other input |
| sg13g2_buf_8 | X = A | A to X, positive unate |
| sg13g2_dfrbp_1 | Q = IQ, Q_N = IQN of `ff (IQ,IQN)`, clocked on CLK rising, next_state D, clear !RESET_B | CLK to Q and Q_N, RESET_B to Q and Q_N, setup and hold of D, recovery and removal of RESET_B, pulse width of CLK and RESET_B |

- An input whose edge moves the output in one sense under every sensitising state gives one arc, `positive_unate` or `negative_unate`, with no `when`. Every sensitising state is simulated and the slowest is written, entry by entry, for delay, slew and energy alike. This is the state that signoff's arcs check takes for an arc that no `when` narrows.
- An input that moves the output in both senses is split by `when` into one arc per sensitising state, each with the `timing_sense` of its state and an `sdf_cond` in SDF's form (`B == 1'b0` for `!B`). The `internal_power` groups follow the same split, each with the part's `when`. Beside the parts, a default arc with no `when` and `timing_sense : non_unate` holds the slower part entry by entry, with a default `internal_power` likewise, for a reader that takes no `when`. The kit's own libraries carry the same default arc.
- A flip-flop is described by its `ff` group and its latch nodes, and its arcs follow from those. The section "Flip-flop" gives them.
- An arc is named as signoff names it, RELATED-PIN for a whole arc (A1-Y) and RELATED-PIN@WHEN for a part of a split one (A-X@!B). The grid report, grids.tcl and signoff/pending use these names, so one part of a split arc can be left out while its twin is written. The default arc (A-X) goes with a part that is left out.

## Measurement conventions

Thresholds, units, slew derating, default_max_transition and the table templates come from the header of the kit's shipped Liberty of the same corner. Where the kit ships none, they come from the shipped header of the same corner and supply at another temperature, and failing that from typ_1p20V_25C. All shipped headers must agree on thresholds, and a missing or garbled header is an error. The kit's headers give 50% for delay on both edges, 20 and 80% for slew and a slew derating of 1.

| Item | Rule |
|---|---|
| Driver | a straight ramp from rail to rail, starting at 10 ps, in ten equal straight segments. Its full length is the table's slew times the derating over the share of the swing between the slew thresholds, so slew / 0.6 with the kit's thresholds. This is signoff's default driver. Each of the eleven knots is a breakpoint that ngspice lands on, so no step within the ramp is longer than a tenth of it |
| Load | an ideal capacitor on the measured output. Every other output of the cell carries 1 fF |
| Side inputs | ideal DC sources at the levels of one sensitising state |
| Edges | each measured edge is a transient of its own, started from the DC operating point of its pre-edge input vector. An entry runs two transients, input rising and input falling |
| Time step | the fine step is the expected output slew of the edge / 20, and ngspice caps its internal step at tstep. The rising and the falling input of an entry each take their own. An edge runs at the fine step over the whole window, or, where the input ramp is long against the output edge, at a coarse step of 10 ps with a breakpoint train over its expected output edge (section "Breakpoint train on long ramps") |
| Window | ramp + 3 x (expected output slew + expected delay) + 20 ps from the start of the edge, one window for both edges of an entry. The transient stops at the first whole multiple of its tstep at least 10 tsteps past the window's end. A stop between two steps ended some runs in "timestep too small" on their last step |
| Expectations | the expected slew for an edge's step is the slew that the same edge measured at the entry before in the same row. The window takes the slower slew and the longer delay of the two edges of that entry, scaled by the ratio of the loads. The first entry of a row takes those of the first entry of the row before, and the first entry of a table takes 10 ps for the step and 100 ps for the window's slew and delay |
| Settle rule | at the end of the window the output must lie within 1% of the supply from its final rail. Otherwise the entry fails, and with it the cell |
| Simulator | reltol = 1e-4, ten times tighter than ngspice's default, other options at their defaults except in the leakage runs (section "Leakage along temperature") and the constraint probes, which run at 1e-7 (section "Flip-flop"). One thread a run (`set num_threads=1`, OMP_NUM_THREADS=1). The timing deck sets the ramp's knots and the load by `alter`, since a `reset` parses the model files again. Three slew rows of sg13g2_inv_1 at 25 C, 30 transients, took 1.54 s of CPU with a reset before each and 1.19 s without. A deck that does reset sets the temperature again after it, since `reset` drops an interactive `option temp` |
| Delay | `meas` from the input crossing its input threshold to the output crossing its output threshold |
| Slew | `meas` between the slew thresholds of the output edge, divided by the derating |
| Energy | -VDD x the supply charge over the window, less the leakage power, the mean of the states before and after the edge, times the window, and on a rising output less the load's C x VDD^2, which the supply delivers to the load |
| Pin capacitance | the input source's charge over the window divided by VDD, at the first entry of the table (smallest slew and load), rise from the rising input and fall from the falling one. It includes the Miller charge of the switching output. A pin's figure is the mean over its arcs and side states |
| Leakage | `.op` of every state at the device training temperatures, read at the library's temperature (section "Leakage along temperature") |
| max_capacitance | the load at which the slower output slew of the two edges, at the smallest slew of the index, reaches default_max_transition. The first probe is at the top of the cell's load index, the second scales it by the ratio of target to measured slew, and the others follow the secant. Each probe steps by default_max_transition / 20, the slew that the search aims at, on the same ten-segment ramp. The search stops within 0.1% of the target, after at most 10 probes, and fails the job otherwise. An output's figure is the least over its arcs and side states, at each library's own corner |

A failed `meas`, an ngspice error line, a non-zero exit or a missing result fails the job. No entry is ever given a default. The cell is then left out of the written library, and signoff/pending lists it as `betherm:liberty:CELL/CORNER/present` with the failure.

### Why each edge starts from DC

A node inside a series stack keeps charge from the edge before, so a second edge in the same transient follows the time between the edges and not the cell. sg13g2_nor3_2 shows it on A to Y rise, where A drives the top of the PMOS stack. At -40 C, 57.6 ps and 1 fF, the DC start gives 75.96 ps, and an edge 0.2 ns after the opposite edge on A gives 67.84 ps (tests/history.test, history-nor3-1, against the written 75.97 ps). Toggling B and C does not reach the slow state, because the off A transistor isolates the stack. The DC point is the slowest history we know of, and it is the one signoff's arcs check takes as the slowest.

### Why the step follows each output edge

ngspice needs no step cap for the input ramp, since the ramp's knots are breakpoints that it lands on, and its truncation-error control follows the nodes in between. The output edge sets the step, as the `meas` crossings and the supply charge are read off its time points. An earlier rule took tstep = min(input ramp, expected output slew) / 20 and spent most of its steps on short ramps into large loads. sg13g2_mux2_1 A0 to X at -40 C, 18.6 ps and 0.625 pF ran 8,279 points a transient at 1.55 ps for an output edge of about 2 ns. The rule above runs 389 and 481 points there, with delay and slew within 0.01% of the earlier rule.

Three parts of the rule came from runs against a reference at a quarter of the earlier rule's step, on sg13g2_nor3_2 A to Y at -40 C, where the rise through the PMOS stack is about four times slower than the fall.

- Each edge takes its own step. A step from the slower edge of the two moved the fall delay by -0.50% at 18.6 ps and 0.151 pF, and by -1.10% at 135.3 ps and 0.412 pF.
- The ramp runs in ten segments. Crossed in about four steps of the fall's own slew, it left the fall delay at 18.6 ps and 0.151 pF -0.26% off, and ten segments bring that to -0.004%. Each knot costs about four points, as ngspice restarts at first order after a breakpoint. tests/deck.test keeps the case (deck-edge-step-1).
- Both edges keep one window. A window sized to each edge alone moved the energy of the same two rows by up to 0.15 fJ, +80% and more of fall entries near zero, because the energy of an edge follows the window through the slow tails of the stack nodes.

We measured the rule on the seven cells at the three anchors in three builds, compared entry by entry with `bin/betherm compare`: the earlier rule, this rule, and the earlier rule at a quarter of its step as the reference. The earlier rule and this rule ran at the same time on four cores each of this machine, and the reference ran afterwards.

| Figure | Entries | This rule against the earlier rule | This rule against the reference | Earlier rule against the reference |
|---|---|---|---|---|
| Delay | 11,286 | worst -0.251%, none beyond 0.3% or 0.1 ps | worst +0.128% | worst +0.285% |
| Slew | 11,286 | worst -0.640%, 73 beyond 0.3% or 0.1 ps | worst +0.139% | worst +0.656%, 94 beyond |
| Energy | 11,286 | 477 beyond 1% or 1 aJ | 364 beyond, 13 entries over 1 fJ beyond 2% | 364 beyond, 63 entries over 1 fJ beyond 2% |
| Pin capacitance | 90 | worst -0.005% | worst -0.016% | worst -0.011% |
| max_capacitance | 21 | worst -0.069% | worst -0.069% | equal |

- Every slew beyond the bound against the earlier rule is a fall of sg13g2_nor3_2 or sg13g2_a21oi_1, where the earlier rule sits up to 0.66% off the reference and this rule within 0.14%.
- Every energy beyond the bound, in every pair of builds, is an entry under 8% of the load's C x VDD^2 or within 0.5 fJ of zero, and no difference exceeds 0.13% of C x VDD^2 plus the entry. The load's charge passes through the supply on a rising output and through the output stage on a falling one, and the simulator's charge error at reltol = 1e-4 is of that scale. The earlier rule misses its own quarter-step run on as many energy entries, 364, as this rule does.

The rule ran 2,098 job-seconds for the three libraries against 2,994 for the earlier rule in the same run, 1.43 times fewer. The max_capacitance searches went from 528 to 33 job-seconds, and the timing decks from 2,458 to 2,060. Long ramps into small loads are now the costly entries. There the faster edge steps by its own slew, finer than the earlier rule, which took the slower edge's slew for both.

| Library, or cell over the three libraries | Earlier rule (job-seconds) | This rule (job-seconds) |
|---|---|---|
| betherm_typ_1p20V_m40C | 1,067 | 753 |
| betherm_typ_1p20V_25C | 941 | 725 |
| betherm_typ_1p20V_125C | 986 | 620 |
| sg13g2_mux2_1 | 1,212 | 899 |
| sg13g2_xor2_1 | 728 | 446 |
| sg13g2_a21oi_1 | 478 | 321 |
| sg13g2_nor3_2 | 287 | 222 |
| sg13g2_nand2_1 | 147 | 98 |
| sg13g2_buf_8 | 92 | 83 |
| sg13g2_inv_1 | 50 | 30 |

We tried one cut for the long ramps and did not adopt it. The edge started from the DC point at the input level where the output had moved by 0.1% of the supply, after a coarse transient of the ramp up to that level, whose charges were added. On sg13g2_inv_1 A to Y at -40 C, 4.18 ns ramp and 1 fF it held delay, slew and charge within 0.11% and saved 6% of the points. On sg13g2_mux2_1 A0 to X at the same ramp and load it moved the delay from 422.1 to 320.1 ps: the first stage has switched by the time X has moved 0.1%, so the cell is not quasi-static there.

### Breakpoint train on long ramps

On a long input ramp the output edge of a buffering cell, or of the flip-flop's clock to output, takes a small part of the window, while the fine step runs across all of it. There the edge runs at a coarse step with a train of breakpoints over its expected output edge. ngspice lands on each breakpoint and restarts at first order after it, so the step inside the train stays below a tenth of the expected transition, and the step outside it is the coarse one.

| Item | Rule |
|---|---|
| Expected edge | the delay and slew of the same edge, extrapolated linearly in load from the two entries before it in the row. The second entry of a row takes the first entry's plus the change that the row before measured over the same two loads. The first entry of a row is extrapolated linearly in the log of the ramp from the first entries of the two rows before it, so the first entries of the first two rows have no expected edge and run at the fine step |
| Train | breakpoints at a tenth of the expected slew, from the expected early crossing less two expected slews to the expected late crossing plus two, held inside the window. The early crossing is the 10% point of a rising output and the 90% point of a falling one. The crossings are placed from the input's threshold point plus the expected delay, and from there by the expected slew times the share of the swing between them and the delay threshold over the share between the slew thresholds, 2/3 with the kit's headers. The train is a pwl source into its own 1 kohm resistor, on a node that the cell never sees |
| Coarse step | 10 ps |
| Choice | the train is used where window / coarse step + 4.4 x knots is under half of window / fine step, and never where the fine step is at least the coarse step. The window is the time from 0 to the window's end. ngspice spends about 4.4 points on each knot |
| Check | after the run, the output's 10 and 90% crossings must lie inside the train. Otherwise the edge runs again at the fine step over the whole window. A crossing that can't be measured fails the job |
| Report | the deck prints, for each edge of each entry, whether it ran on a train, whether it ran again, the train's ends and the measured crossings. The characterise step checks the crossings of every edge that kept its train, prints each job that ran an edge again with the count, and each library's count of edges on a train and edges run again |

Constraint probes, max_capacitance searches and the flip-flop's input power keep their plain step over the whole window. A constraint probe whose output must not move has no crossing to check, a max_capacitance search already steps at a twentieth of default_max_transition, and an input power edge moves no output.

The extrapolation answers a case of sg13g2_dfrbp_1 CLK to Q at 25 C on the 2.1 and 4.18 ns ramps (tests/train.test, train-placement-1). A train placed from the unscaled neighbour, the first entry of the row before for the first entry of the 4.18 ns row and the 8.55 fF entry for the 25 fF entry, misses the measured crossing of both edges at both entries. The extrapolated train of the 25 fF entry holds it. A first entry is placed from two rows and never from one neighbour: on the 1.07, 2.1 and 4.18 ns ramps the first entry of the third row keeps its train and crosses inside it on both edges (train-placement-2), and tests/train.test, train-first-entry-1, holds the placement to a hand extrapolation on made-up edges.

We measured the coarse step on sg13g2_dfrbp_1 CLK to Q at 25 C, the 2.9 and 5.7 fF entries of the 4.18 ns row, against a run at a quarter of the fine step over the whole window. At 10 ps every delay stayed within 0.013%, every slew within 0.12% and every supply charge within 0.061%. At 20 ps the slews moved by up to 0.19%, and at 40 ps by up to 0.64% with the supply charge 0.33% off, so the coarse step stays at 10 ps.

We chose the extrapolation from the runs at a quarter of the fine step below, predicting each entry's edge from the entries before it and counting the edges whose crossings, estimated from delay and slew, left the train: linear in load left none of 12,708, linear in the log of the load 246, and the unscaled neighbour 3,278. Delay and slew grow nearly linearly with load, and the log form falls short where the load steps by three times or more.

We measured the rule on the eight cells at the three anchors in three builds, compared entry by entry with `bin/betherm compare`: the rule as it ran before, with the fine step over every window and a `reset` before every transient (at 4d96a42), this rule (at 60bc9ea), and the earlier rule at a quarter of its step as the reference. The two rules ran at the same time on four workers each of this machine's eight cores. The reference ran apart from them.

| Figure | Entries | This rule against the reference | Earlier rule against the reference | This rule against the earlier rule |
|---|---|---|---|---|
| Delay | 13,452 | worst +0.222% (sg13g2_mux2_1 S to X fall at -40 C, 18.6 ps, 8.6 fF), none beyond 0.3% or 0.1 ps | worst +0.134% | worst +0.223%, none beyond |
| Slew | 13,452 | worst +0.138% | worst +0.138% | worst +0.096%, none beyond |
| Energy | 14,028 | 412 beyond 1% or 1 aJ | 378 beyond | 90 beyond |
| Pin capacitance | 108 | worst -0.016% | worst -0.016% | equal |
| max_capacitance | 27 | equal | equal | equal |
| Constraint | 324 | equal | equal | equal |

- The constraint, max_capacitance and input power decks did not change, so their jobs kept their keys and their entries are equal.
- No edge ran again. Of 4,792 output edges a library, 684, 619 and 565 ran on a train at -40, 25 and 125 C.
- 99 energy entries of this rule lie beyond 1% or 1 aJ of the reference and further from it than the earlier rule, so the rule misses the energy check of a change of method there. 98 of them are entries under 8% of the load's C x VDD^2 or within 0.5 fJ of zero, 55 on the shortest ramp, and the one larger entry is sg13g2_nor3_2 A to Y fall at -40 C, 96.6 ps and 2.7 fF, -0.611 fJ against -0.619 fJ, 0.21% of the load's C x VDD^2. Over all 14,028 entries this rule lies further from the reference than the earlier rule at 2,991 and closer at 1,392. We split the two causes on one arc each of sg13g2_xor2_1, sg13g2_nor3_2, sg13g2_nand2_1 and sg13g2_mux2_1 at 25 C, over the whole table, against quarter-step runs of both decks, which agree within 0.06 fC in sum. The supply charges summed 3.70 fC of difference with the earlier rule, 3.77 fC with this deck and no train, and 3.97 fC with the train. The knots set by `alter` thus account for a little, and the train for most. We take the cause to be the stages ahead of the output, which switch before the train starts and so run at the coarse step, but we did not look at the internal nodes. A margin of four transitions, or a 5 ps coarse step, brought the sum to 3.83 and 3.84 fC with a third of the trains. We kept the rule as set, with its margin of two and a 10 ps step, since delay and slew hold their bound, and the energy miss stands.

| Library, or cell over the three libraries | Earlier rule (job-seconds) | This rule (job-seconds) |
|---|---|---|
| betherm_typ_1p20V_m40C | 1,031 | 779 |
| betherm_typ_1p20V_25C | 999 | 756 |
| betherm_typ_1p20V_125C | 911 | 708 |
| sg13g2_dfrbp_1 | 1,776 | 1,393 |
| sg13g2_mux2_1 | 540 | 372 |
| sg13g2_xor2_1 | 237 | 188 |
| sg13g2_a21oi_1 | 175 | 123 |
| sg13g2_nor3_2 | 123 | 88 |
| sg13g2_nand2_1 | 43 | 39 |
| sg13g2_buf_8 | 36 | 27 |
| sg13g2_inv_1 | 13 | 10 |

The rule ran 1.31 times fewer job-seconds over the three libraries. sg13g2_dfrbp_1's timing jobs went from 1,078 to 654 job-seconds, 1.65 times fewer, and its constraint searches, which keep the fine step, now take about as long as its timing (595 and 634 job-seconds in the two builds). The first entry of each long-ramp row, which runs at the fine step, is the costliest entry left in the flip-flop's tables.

#### First entries of long rows

The first entry of a row from the third on now takes a train placed from the first entries of the two rows before. We held those entries of the eight cells at the three typ 1.20 V anchors, 1,116 of each figure, against a quarter of the fine step with no train, run on the first load column of every timing table (1,277 job-seconds), for the build at 34e5251 and for this rule at 6a9c3f2, each from the side-by-side CI runs of the section "Constraints".

| Figure | Before, against the reference | After |
|---|---|---|
| Delay | worst +0.126%, none beyond 0.3% or 0.1 ps | worst +0.126%, none beyond |
| Slew | worst +0.117%, none beyond | worst +0.138%, none beyond |
| Energy | largest difference 0.0023 fJ, none beyond 1% or 1 aJ | largest 0.078 fJ (0.23% of 33.4 fJ, sg13g2_dfrbp_1 RESET_B to Q_N at -40 C and 0.6408 ns), none beyond |

- 297 energy entries lie further from the reference than before, by less than the bound of a change of method, as the train's entries did in the A/B above.
- 845, 771 and 697 of the 4,792 output edges a library ran on a train at -40, 25 and 125 C, against 684, 619 and 565 before. 4, 2 and 1 of them ran again at the fine step, all in sg13g2_dfrbp_1 (CLK to Q, and RESET_B to Q with CLK high). On the two we looked at, RESET_B to Q with CLK high at 25 C on the 2.1 and 4.18 ns ramps, the delay grew faster than linearly in the log of the ramp, and the extrapolation fell 35 and 42 ps short of it, against a margin of 30 ps.
- In the same runs sg13g2_dfrbp_1's timing jobs took 1,215 job-seconds against 1,351 (10% fewer), sg13g2_mux2_1's 668 against 729 and sg13g2_xor2_1's 338 against 349. The whole characterisation of the three anchors took 3,940 job-seconds against 4,013.

### Resolution of energy

An energy entry is the small difference of a supply charge, the leakage over the window and the load's charge, and its last digits follow the step and the window as much as the cell. `bin/betherm resolution` measures how far they reach. We run it once on the anchor libraries, apart from any prediction, and the prediction bench takes its figure as the absolute floor of the energy bound.

- For each library and cell, the step runs the timing jobs of every arc and side state, and the flip-flop's input-power jobs, on three slew rows of the cell's frozen index, the first, the middle (index floor(n/2)) and the last, over every load.
- Each job runs three times. The base is the deck as characterisation writes it on those rows. The second quarters the step with no breakpoint train, as `bin/betherm characterise -step 0.25 -train 0` does. The third doubles every edge's window, ramp + 3 x (expected slew + expected delay) + 20 ps, so the supply charge and the leakage subtracted from it both run over the doubled window that the deck echoes.
- The step scale does not reach the input-power decks, which step at a twentieth of the ramp. Their quartered deck is the base's text and would repeat it to the last digit, so it is not run, and input power is held against the doubled window alone.
- The energy entries come from the same code as characterisation, with the leakage supply currents of the library's temperature from the shared leakage run. Each rise_power and fall_power entry of each arc and side state, and of each input-power state, is compared with the same entry of the base before any slowest state is taken.
- The floor is the largest absolute change of an entry, over every entry, library, cell and both variants. It is one figure for every energy entry.

The window's factor is the setting `window_scale` of lib/betherm/characterise.tcl. At its default of 1 a deck holds the window's rule alone, the same text as before the setting existed, so the jobs of a warm build keep their keys. tests/resolution.test holds the digests of a default timing deck, flip-flop timing deck and input-power deck. The step runs its jobs in build/resolution/ with a job cache of its own, and a failed job fails it. It writes build/resolution/report.md with the largest change of each library and variant and where it lies, and prints the floor with its place.

The figure, where it lies and the run that measured it are in section "Prediction", subsection "How a prediction is checked".

## Leakage along temperature

Leakage runs once for each cell at each corner and supply, and every library of that corner and supply reads it from the same run. The job is named for the library without its temperature, betherm_typ_1p20V/sg13g2_inv_1/leakage, and lib/betherm/leakage.tcl builds and reads it for characterisation and for the predict step alike.

- One ngspice session runs an operating point of every state at each of the sixteen device training temperatures, -55 to 150 C, and at none of the held-out ones (note "Device models", section "Temperatures"). A state of a combinational cell is an input vector. The flip-flop's states are set by a clock edge (section "Flip-flop").
- The options are reltol = 1e-4 and abstol = 1e-15, since at -55 C the supply current of some states lies below ngspice's default abstol of 1 pA (0.38 pA for sg13g2_inv_1 with A high at typ 1.20 V). gmin is 1e-15, and source stepping and the transient operating point are off, so an operating point that plain Newton and gmin stepping can't find fails the run.
- The device decks' abstol of 1e-16 found no operating point for sg13g2_nand2_1 and sg13g2_a21oi_1 at slow 1.35 V and 0 C (sg13g2_nand2_1 with A high and B low) and for sg13g2_mux2_1 at fast 1.65 V, so the full build left those cells out of four slow 1.35 V and one fast 1.65 V library. We ran every state of the eight cells at the six corners and supplies at both settings, on this machine from the tree that became 814baa7. At 1e-15 every point converged, and wherever both converged the 9,210 printed values agreed within 1e-5, the printed precision. tests/leakage.test, leakage-run-3, keeps the failing state.
- In ngspice 45 with the kit's OSDI models, an `option temp` takes effect on the next `op` without a `reset`. Operating points of sg13g2_inv_1 at -55, 25 and 150 C gave the same currents to six digits with and without a `reset` before each, and every state of the seven combinational cells at typ 1.20 V gave the same currents over the sixteen temperatures in one session as in a session of its own for each temperature.
- The power of a state is VDD times the current drawn from the supply and from every input source held high. The supply current alone is kept as well, for the energy of an edge.
- A library takes the power and the supply current of each state at its own temperature from a natural cubic spline of ln(value) against 1/T through the sixteen points (lib/betherm/spline.tcl). At a training temperature, which every anchor is, it takes the run's own value. Past -55 or 150 C the spline runs on along its end slope, and the caller gets a flag.
- A value at or below zero at any training temperature fails the cell, naming the state and the temperature, since the spline takes its logarithm. A missing or garbled value fails it too.
- Each state gets a `leakage_power` with its `when`, and `cell_leakage_power` is their mean.
- The shared jobs do not count towards a library's job-seconds. The characterise step prints them apart, `characterise: betherm_typ_1p20V leakage ran N job-seconds`, and the README gives the figure of the CI run. Nearly all of it is the 192 clocked-in states of sg13g2_dfrbp_1.

We held the spline once against runs of the same deck, each at one of the seven held-out temperatures of the device sweeps, for the eight cells at typ 1.20 V, on a build of the tree that became 62e3183, on this machine. CI repeats the check at 60 C only, in `bin/betherm reference` (section "Prediction"). Every state's power came within 0.15% (sg13g2_nor3_2 at 145 C), and at 60 C within 0.021%. The supply current came within 0.93%, the furthest being sg13g2_nor3_2 with every input high at -50 C, where it is 0.16 pA.

At the default gmin of 1e-12, plain Newton and gmin stepping found no operating point for sg13g2_nand2_1 with A high and B low at -10 C. ngspice went on to source stepping and a transient operating point, which gave 25.1 pW against 19.96 pW from plain Newton at abstol = 1e-15, and left a shunt conductance in the circuit that added about 1 pA to every later operating point of the session, 3 to 14% on the states of sg13g2_nand2_1 at 25 C. At gmin = 1e-15 gmin stepping finds the plain Newton value.

## Load and slew index

Every library of a cell uses one index, so entries pair up across temperatures and sections. The index is frozen in lib/betherm/grids.tcl, a file that `bin/betherm grid` writes and that is committed with it. CI simulates only that frozen index.

- The slew index is the header's TIMING_DELAY index_1, seven points from 18.6 to 2507.4 ps in the kit.
- `bin/betherm grid -cells CELLS` regenerates the named cells and keeps the frozen index, and the arcs left out, of every other cell.
- The load index has seven points spaced geometrically from 1 fF to the load at which the cell's slowest output slew, at the smallest input slew, reaches default_max_transition at typ 1.20 V 25 C. For sg13g2_buf_8 that load is 5.0 pF, so its first index runs in steps of 4.1 times.
- Refinement adds points where bilinear interpolation misses. We simulate every arc and side state on the index, at the midpoint of every interval of each axis, and at the centre of every table cell, the linear midpoint on both axes, in every library that the grid step is given. `make grid` gives it the ten libraries of the full build and starts from the frozen index (`-start frozen`), so a point is only ever added, and the top load stays the one found at typ 1.20 V 25 C. A miss is the interpolated value less the simulated one, as a share of the simulated one, in any library, arc, side state, edge and table kind (delay or slew).
- A midpoint of an axis that misses by more than 2% names its interval on that axis.
- A cell whose centre misses by more than 2% is judged again at 0.3, 0.4 and 0.5 of each of its two intervals, nine points with the centre, and its largest miss counts. A point beyond the bound counts before one of larger share within it, so a large share on a small entry never hides a miss beyond the bound elsewhere in the cell. `make grid` with this order, run again on the refined index with its jobs kept, found the same misses and the same list as the run that refined it. The centre is not the worst point of a cell, as the entry grows across it and the largest relative miss lies towards its smaller slew and load.
- A cell's miss is split into a slew part and a load part. Each part is the larger miss of the cell's two edge midpoints on that axis, the slew midpoints at its two loads or the load midpoints at its two slews. A cell past 2% names its interval only on an axis whose own part exceeds 2%, since a point on the other axis would cure little of it. A cell with neither part past 2% names no interval.
- Each pass adds the midpoint of every named interval, worst miss first. An axis takes points up to 10 for any miss past 2%. Past 10 it takes further points, up to 16, only for a miss beyond the bound of 5% or 2 ps, whichever is larger. The grid is then simulated again, so both halves of a split interval and the cells next to the new point are judged again. The loop ends when no interval is named or the axes that are named are full.
- The points inside a cell run as one deck for each arc, side state and load interval, with the shares of the slew interval of every cell of that column that misses as its rows. Such a deck starts at a long ramp and a large load, where the first guess of 100 ps that sizes the window of a table's first entry would leave the output unsettled, so the guess is the larger of 100 ps and the largest delay or slew of the grid at the far corner of the deck's first cell. The grid deck is characterisation's own, so the build's kept job serves it.
- sg13g2_dfrbp_1's index came from `bin/betherm grid -cells sg13g2_dfrbp_1`, seven slews and seven loads to 0.625 pF, which the three anchors left as it was.
- `make grid` over the ten libraries, from the frozen index that the earlier midpoint rule had refined, took two passes. The first judged every cell's centre and, in the 844 decks of points inside cells, every cell whose centre missed by more than 2%. It added 0.016786 pF to sg13g2_inv_1 (10 to 11 loads), 0.4851, 0.9519, 1.5741 and 2.1963 ns and 0.005084, 0.01387 and 0.029065 pF to sg13g2_nor3_2 (14 slews and 13 loads), and 0.9519 ns and 0.0046805 and 0.01217 pF to sg13g2_a21oi_1 (11 slews and 12 loads). The second pass simulated those three cells again and found no interval to name. Its cost line reads 2,710 jobs and 35,152 job-seconds, the 280 grid decks that it kept from the full build counted at what they took then. On 8 workers the first pass's midpoint and centre decks took 18,435 job-seconds, its points inside cells 4,227 and the second pass 6,604. Its report is results/grid_report.txt, written again by `make grid` with every job kept.
- A miss that remains once no point is added is judged against signoff's arcs bound, 5% or 2 ps, whichever is larger. A miss within the bound is printed in the grid report, build/grid/report.txt: each axis interval with its worst miss, and for each arc the count of its cells past 2% with the one nearest the bound, its point and both parts. A miss's reach is the smaller of its share over 5% and its error over 2 ps, so a reach past 1 is beyond the bound, and the cell nearest the bound is the one of largest reach. A share of 100% on a delay of 0.2 ps then does not hide a miss of 4% and 8 ps. The report ends with the point nearest the bound inside a cell in each library, the passes and the step's cost. A miss beyond the bound, with its axis at 16 points or no axis part past 2%, leaves the arc out of that library. grids.tcl records it, and the characterise step lists it in signoff/pending as `liberty:CELL/CORNER/ARC/present` with its error.
- signoff simulates one point between grid points a table, so the points inside cells are ours to judge in CI as well. `make grid` writes lib/betherm/inside_points.tcl beside grids.tcl, a generated file committed with it: the worst point of each cell left between 2% and the bound, in the three CI anchors, for every arc that the library writes. CI runs `bin/betherm grid -inside` on the anchors, which simulates the listed points again, one deck for each arc and side state whose rows and columns are the slews and loads that its points name, interpolates the same arc and side state's grid from characterisation's kept job, and fails by name on any measured kind beyond the bound at a listed point. The other entries of such a deck are not judged. The list is fixed by the grid rule, never chosen by the commit.
- The refinement reads only settled entries. An entry that breaks the settle rule fails the grid step.
- `bin/betherm grid -check LIBRARIES` (`make grid-check` over the ten libraries) runs one pass of the same rule, cells included, on the frozen index and changes nothing. It reports misses within and beyond the bound on full axes as above, and lists a miss on an axis that still has room as room for a point, which the next `make grid` would take: fewer than 10 points, or fewer than 16 for a miss beyond the bound. On the refined index it found nothing beyond the bound and nothing with room, and the same misses within it as the refinement's report. It lists 1,856 jobs and 28,907 job-seconds, each kept from `make grid` and counted at what it took then, so about an hour on 8 workers from an empty cache.
- On the frozen index before this rule, the cells held what the axis midpoints did not show, as `bin/betherm grid -check` with this rule found on that index, every job kept from the first pass of `make grid`. sg13g2_inv_1 A to Y rise at typ 1.20 V -40 C missed by 5.22% (14.51 ps) at 0.8897 ns and 15.14 fF, inside 0.6408 to 1.263 ns by 8.553 to 25.02 fF, where the load interval's axis midpoint read 3.36%, and the same cell missed beyond the bound at typ 1.20 V 25 C, slow 1.08 V 125 C and slow 1.35 V -40 C. Three arcs were left out: sg13g2_nor3_2 C to Y at typ 1.50 V 25 C and fast 1.65 V -40 C, and sg13g2_a21oi_1 B1 to Y at fast 1.65 V -40 C.
- On the refined index no arc is left out of any of the ten libraries, and no point judged inside a cell misses beyond the bound. 199 axis intervals miss by more than 2% on full axes and stay within the bound, the largest share 105.75% of a fall delay near 0.15 ps, and 140 arcs of the ten libraries hold cells past 2% and within the bound. In each library the point nearest the bound lies inside a cell of sg13g2_nand2_1 A to Y or sg13g2_a21oi_1 B1 to Y: 4.35% (8.55 ps) at typ 1.20 V -40 C, 4.98% (1.84 ps) at fast 1.65 V -40 C, 5.09% (1.78 ps) and 4.78% (1.71 ps) at typ 1.20 V 125 C and slow 1.35 V 125 C, within 2 ps.
- The list for CI holds 444 points, 167 at -40 C, 149 at 25 C and 128 at 125 C, of seven cells. sg13g2_dfrbp_1 has none. In the CI run at 78d62e0 they ran as 53 decks in 293 job-seconds, with the grid decks kept from characterisation, and every measured kind at each of them lay within the bound.
- A first run sized the window of each deck of points inside cells from the far corner of its whole column. The first entry of three such decks of sg13g2_inv_1 then ran a 1.7 ns window at a 0.5 ps step and ngspice ended each in "timestep too small" at its stop, which failed the run. The guess now comes from the far corner of the deck's first cell, and those decks pass.

## Corners and the full build

CI builds the three typ 1.20 V anchors of its sample. `make full` characterises every built cell at eleven libraries: the three anchors, the kit's other five shipped corners, the cold twins of the two slow corners, and slow 1.08 V at 25 C, the third anchor of that section for the predict step. It then predicts eight libraries (section "Prediction").

| Library | Section | Supply (V) | Temperature (C) | Header from | Kit tables |
|---|---|---|---|---|---|
| betherm_typ_1p20V_m40C | tt | 1.20 | -40 | typ_1p20V_25C | none |
| betherm_typ_1p20V_25C | tt | 1.20 | 25 | typ_1p20V_25C | yes |
| betherm_typ_1p20V_125C | tt | 1.20 | 125 | typ_1p20V_25C | none |
| betherm_typ_1p50V_25C | tt | 1.50 | 25 | typ_1p50V_25C | yes |
| betherm_slow_1p08V_125C | ss | 1.08 | 125 | slow_1p08V_125C | yes |
| betherm_slow_1p08V_m40C | ss | 1.08 | -40 | slow_1p08V_125C | none |
| betherm_slow_1p08V_25C | ss | 1.08 | 25 | slow_1p08V_125C | none |
| betherm_slow_1p35V_125C | ss | 1.35 | 125 | slow_1p35V_125C | yes |
| betherm_slow_1p35V_m40C | ss | 1.35 | -40 | slow_1p35V_125C | none |
| betherm_fast_1p32V_m40C | ff | 1.32 | -40 | fast_1p32V_m40C | yes |
| betherm_fast_1p65V_m40C | ff | 1.65 | -40 | fast_1p65V_m40C | yes |

- The kit's slow corners sit at 125 C on the assumption that hot is slow. In SG13G2 a cold cell is slower than a hot one over much of the table at these supplies, 3,109 of 4,484 delay entries at slow 1.08 V and 1,596 at slow 1.35 V in the `make full` run of results/corners.md, so the full build adds the slow corners at -40 C. The kit ships no table there, and signoff judges them by its arcs check alone.
- Every library of a cell uses the cell's one frozen index, so an entry pairs with the same entry at every corner. max_capacitance is searched in each library on its own.
- The six shipped headers agree on thresholds, units, default_max_transition (2.5074 ns) and templates, and differ only in their nominal supply and temperature.
- `make full` runs characterise and liberty over the eleven libraries, predict and liberty over the eight predicted ones, then `signoff run signoff/betherm-full.toml`, whose corners are all nineteen, then `bin/betherm corners`, which writes results/corners.md whatever the verdict, and last `bin/betherm reference -report results/prediction.md`, the bench of the predicted libraries. It fails when signoff, the report or the bench fails. Each job whose key is unchanged is kept (section "Job control"), so a second `make full` runs only what changed.
- results/corners.md has a row per library with signoff's kit median of delays and slews and of constraints, the arc items passed, the worst delay or slew item against ngspice and the range of max_capacitance. A second table gives the slowest output slew at each cell's largest load, marked where it passes default_max_transition. A third gives, for each cell and arc at slow 1.08 V, slow 1.35 V and typ 1.20 V, the share of delay entries that are slower at -40 C than at 125 C and the greatest (cold - hot) / hot with its entry.
- tests/corners.test holds those shares against the expected count of a two by two table whose entries all differ, with the tables in both orders.

## Mapping

Yosys maps tests/cases/mapping/counter.v, a 4-bit counter with an enable and an active-low asynchronous clear, onto each written library with `synth`, `dfflibmap` and `abc`, and `betherm::mapping::run` judges the result.

- Every cell of the mapped netlist must be a cell of the library. An internal Yosys cell left over, a Yosys error or a log with no statistics fails.
- The mapped netlist is proved equal to the RTL with `equiv_make`, `equiv_simple` and `equiv_induct`, five cycles deep, where each library cell takes the behaviour of its Liberty `function` and `ff` group. An unproven cell fails.
- Yosys 0.69's `abc` maps only when the library holds a buffer, so sg13g2_buf_8 stays in every library that is mapped.

tests/mapping.test maps onto each library of the CI sample and fails on a library without the flip-flop and on a proof with the wrong function of one cell.

## Device extraction

The device figures come from one deck per device and model section, templates/device.sp for the MOS devices and templates/hbt.sp for npn13G2, and are extracted with `meas` in the same ngspice session that sweeps them. The signoff playback benches are written from the same templates, so each figure has one definition. The note "Device models" gives the devices, sweeps, figure definitions and simulator options in its section "Devices and sweeps", the temperature sets in "Temperatures", and the fit forms and the playback bound in "Models" and "Playback".

## Job control

The pool runs decks on N workers, by default the core count, each in a run folder of its own with one ngspice at a time. ngspice's stdout is line-buffered (`stdbuf -oL`), since its notes go to stderr in the same log and cut a value line in two where stdout was flushed mid-line. A job writes its log under a temporary name and renames it when done. A job whose key matches a saved log is kept and not run again, so a killed build resumes. The key covers the deck text, the content of every model file the deck loads by `.lib` or `.include` (and of the files those load), the content of every OSDI library and the ngspice version. A job count below 1 or not a whole number is refused at once.

## Checking a change of method

A change to a deck template or to a measurement is judged by building the tables before and after the change and comparing them entry by entry with `bin/betherm compare -reference BEFORE -tables AFTER`.

| Figure | Bound |
|---|---|
| Delay, slew | 0.3% or 0.1 ps, whichever is larger |
| Energy, input power | 1% or 1 aJ, whichever is larger |
| Pin capacitance, max_capacitance | 0.5% |
| Constraint | 0.25 ps |

The report gives, for each figure, the count beyond its bound and the entry furthest past or nearest to it, and the step fails when any entry is beyond. The two builds must share their indexes, arcs and constraint tables. A clear or preset arc is compared on its one output edge. The flip-flop's constraints are compared within 0.25 ps, the resolution of their search, and its input power within the bound of energy. A third build at a fraction of the step tells which of the two moved, as in "Why the step follows each output edge". `bin/betherm characterise -step 0.25 -train 0` makes it: every timing edge runs at a quarter of the fine step over its whole window, with no train. For the constraints, `-probe 0.5 -resolution 0.05 -falsi 0` bisects every entry to 0.05 ps at half the probe step, and `-reltol` sets ngspice's relative tolerance in the probes.

## Flip-flop

sg13g2_dfrbp_1 stores D on the rising edge of CLK, and RESET_B low clears it. Its master latch holds nodes net6 and net4 of the kit's subcircuit and its slave latch net5 and net2, with Q following net5. lib/betherm/sequential.tcl builds its decks from templates/sequential.sp, sequential_max_capacitance.sp, constraint.sp and sequential_leakage.sp, and the other steps treat it as any cell.

| Pin | Liberty |
|---|---|
| CLK | `clock : true`, capacitance, `min_pulse_width` with `rise_constraint` (high pulse) and `fall_constraint` (low pulse), internal power |
| D | capacitance, `setup_rising` and `hold_rising` to CLK with `rise_constraint` and `fall_constraint`, internal power |
| RESET_B | capacitance, `recovery_rising` and `removal_rising` to CLK with `rise_constraint`, `min_pulse_width` with `fall_constraint`, internal power |
| Q | function IQ, `rising_edge` from CLK (`non_unate`, both edges), `clear` from RESET_B (`positive_unate`, fall), max_capacitance, internal power of both arcs |
| Q_N | function IQN, `rising_edge` from CLK (`non_unate`, both edges), `preset` from RESET_B (`negative_unate`, rise), max_capacitance, internal power of both arcs |

Timing tables use the cell's own index from `make grid` and the conventions of the combinational cells: the ten-segment ramp, the ideal load with 1 fF on the other output, the step and window of each edge, the settle rule and the energy definition. The flip-flop's delay runs through its latches and is up to ten times its output slew at small loads, so the window's tail of three slews and delays holds about 70% of its time points. We tried a tail of 1.5 at 25 C. It left every delay and slew of the four arcs unchanged in the six figures that the deck prints and ran 35% fewer time points, but it cut the slow tail of the supply charge and moved output energies by up to 3.5% (Q_N rising from CLK), past the 1% bound of a change of method, so the window stays as for the other cells. Each constraint table has its own index, constrained pin slew against related pin slew, and a pulse width its own pin's slew alone, refined from the header's CONSTRAINT template by `bin/betherm constraint-grid` (section "Constraint index").

### Stored value

A flip-flop's stored value is set by a clock edge ahead of the measured edge, never through RESET_B, which would clear a stored 1. Each case of a deck first runs a preamble transient from the DC point with CLK low, D at the value to store and RESET_B high. A clock pulse rises at 50 ps and falls at 250 ps and stores it, CLK moves to its side level at 300 ps, and D and RESET_B move to theirs at 400 ps, each over 31 ps, the ramp of the smallest slew. Every master and slave latch node must then sit within 10% of a rail, or the job fails.

Each measured edge then starts from the DC point of its pre-edge vector, as for a combinational cell, with the latch nodes seeded by `.nodeset` at the levels that the preamble left. The output must lie within 1% of its stored rail at the start of the edge. The preamble thus costs one short transient a case and not a share of every entry. When it ran at the start of every transient, 41% of the time points of sg13g2_dfrbp_1 CLK to Q at 25 C fell before the measured edge, and the DC start moved its entries by at most 1.5% (RESET_B to Q_N at 18.6 ps and 1 fF, 191.7 to 194.5 ps). Every constraint probe starts the same way, from one preamble a job (section "Constraints").

Every source and load is set by `alter`, which changes a pwl source's points without the `reset` that parses the model files again. A `reset` cost about 0.1 s on this deck, so only a change of `.nodeset` takes one.

### Arcs

| Arc | Side states | Edges |
|---|---|---|
| CLK to Q, CLK to Q_N | RESET_B high, D at the new value, the other value stored | Q rises with D high, Q falls with D low |
| RESET_B to Q, RESET_B to Q_N | CLK low and CLK high, D high, 1 stored | Q falls, Q_N rises |

The slower side state is written entry by entry. D stays at the stored value for the clear, since behind a closed or cleared master its level moved no corner entry of either output by more than 0.6 ps in a run of all four states at 25 C, while the clock level moved entries by up to 23%. max_capacitance of each output comes from its CLK arc, both edges, as for a combinational cell. The clear drives the same output inverters from the same slave node.

### Input power and pin capacitance

Each input switches alone, rising and then falling in two transients, over the cell's slew index at 1 fF on both outputs, while the outputs must hold their stored value within 1% of the supply.

| Pin | States, each with its `when` |
|---|---|
| CLK | D equal to the stored value with RESET_B high, both values; RESET_B low with either D |
| D | CLK low and high, each with RESET_B high and low, 0 stored |
| RESET_B | CLK low and high, each with D low and high, 0 stored |

The energy of an edge is the supply charge times VDD over its window, less leakage, as for an output edge with no load to charge. An input's edge can return charge to the supply through its gate, so a single edge may be negative, while the rise and fall of a state sum above zero. Each state gets an `internal_power` group with its `when`, and a group with no `when` holds the larger state entry by entry. Pin capacitance is the input source's charge over one swing divided by VDD at the smallest slew, the mean over the pin's states.

### Leakage

`.op` has no history. With CLK low the slave latch is closed and may hold either value, and with CLK high the master is, so `.op` may return either stored value or the balance point of a latch, where crowbar current far above leakage flows. Every operating point of the flip-flop's leakage run (section "Leakage along temperature") therefore follows a clock edge, at each training temperature.

- For each of the eight input states, a transient clocks in each stored value in turn, both where RESET_B is high and only Q = 0 where it is low, twelve states in all. Its sources are the preamble of the timing decks.
- An operating point with every input at its final level follows at the same temperature, seeded by `.nodeset` at the latch levels that the transient left. The seeds take a `reset`, and the temperature is set again after it.
- At every temperature, every master and slave latch node must sit within 10% of a rail, and each output at its stored value. A node between the rails fails the cell, naming the temperature, the state and the node, whatever temperature the library reads.
- Q is part of each `when`, and `cell_leakage_power` is the mean of the twelve states.

### Constraints

Each constraint table is one job. The job first runs a preamble that clocks the stored value in and moves the inputs to their levels before the measured edges, at 10 ps steps, and every master and slave latch node must then sit within 10% of a rail, or the job fails. Every probe then starts from the DC point of that pre-edge vector with the latch nodes seeded at the preamble's levels, as a timing edge does, and its measured edges start at 10 ps. Each entry is found on the offset x to 0.25 ps.

| Kind | Constrained edge | x | Passes when |
|---|---|---|---|
| setup, D rise and fall | D to the new value, CLK rising, the other value stored | time from D's 50% point to CLK's | Q takes the new value, crossing 50% within 1.1 times the relaxed clock-to-Q delay, and ends within 10% of its rail |
| hold, D rise and fall | the other value stored, D at the old value before CLK rising, then leaving it | time from CLK's 50% point to D's | as setup, Q taking the old value |
| recovery | RESET_B rises before CLK rising, D high | time from RESET_B's 50% point to CLK's | as setup |
| removal | RESET_B rises after CLK rising, D high | time from CLK's 50% point to RESET_B's | Q keeps the reset value 0 with a glitch under 10% of the supply |
| pulse width, CLK high | CLK pulse with D high ahead, 0 stored | width between 50% points | as setup, the capture at the rising edge |
| pulse width, CLK low | CLK low pulse with D high, 0 stored by the edge before | width between 50% points | as setup, the capture at the closing rising edge |
| pulse width, RESET_B low | RESET_B low pulse, D high and 1 stored, once with CLK low and once with CLK high, the larger written entry by entry | width between 50% points | Q falls within 1.1 times the relaxed RESET_B-to-Q delay and stays low |

- A hold starts from the other value stored, so that the clock edge moves the output. With the old value already stored, the edge moves nothing and the slave keeps even a weak master value, and a glitch rule there gave holds below those of the other stored value at all 96 hold entries of the three anchors, by up to 301 ps (-40 C, D falling at 2.5 ns against CLK at 18.6 ps). signoff's arcs check, which starts from the other stored value, failed six hold items of that rule, and we no longer run it. The glitch rule judges removal, where the reset holds the output.
- With CLK high the master latch is closed and holds the stored 1, and a RESET_B pulse must clear it as well as the slave, or the master drives Q back to 1 once RESET_B returns. With CLK low only the slave has to flip. The pulse width with CLK low alone passed signoff at typ 1.20 V, but in the first `make full` over the ten libraries signoff's probe from CLK = 1 still failed at slow 1.08 V, at 145.6 ps against 134 ps written at 125 C and at 127.9 ps against 116 ps at -40 C. At 18.6 ps the CLK high case needs 169 ps at slow 1.08 V 125 C and 112 ps at typ 1.20 V 25 C, where the kit gives 111.8 ps, against 134 and 96 ps with CLK low (the libraries of the full build).
- A pulse shorter than its ramp turns at the height where its two ramps meet, so its 50% points stay the searched width apart.
- Both outputs carry the first load of the cell's index, 1 fF.

#### Probes and their margins

Each probe reads Q with `meas ... find ... at` and, for a glitch, `meas ... max` or `min`, which always return a value, so a probe that fails to capture is a result and not an error. Each probe also gives a signed margin, positive exactly when it passes.

| Rule | Margin |
|---|---|
| pushout (setup, hold, recovery, pulse widths) | Q's level at the read time, 1.1 relaxed delays after the clock's 50% point, less the 50% threshold, with the sign of the new value |
| glitch (removal) | 10% of the supply less the glitch |

A probe gives no margin where the level it reads lies within 1% of the supply of a rail, since that says which side of the boundary it lies on but not how far. A probe whose Q reads past the threshold but misses its rail at the end of the window fails, with no margin. Removal's margin is nearly always at a rail: Q either stays at 0 or flips to 1.

The relaxed reference runs once for each related slew, at the smallest constrained slew, since it depends on the related slew only. It captures a value with the constrained edge 1 ns clear of both ramps, or with a pulse 1 ns longer than its ramp, and gives the relaxed delay. It runs first at a 10 ps step, which sizes the probe step, and then again at the probe step, whose delay the search uses. Removal, judged by a glitch, captures with RESET_B rising 1 ns before the clock's ramp and runs a second relaxed probe with it 1 ns after, which must keep the reset value. A relaxed run that fails fails the job.

#### The search

- The centre of an entry is predicted from the entries found before it. Inside the table the three entries before predict it (left plus below less their diagonal). On the first row and column the two entries before extrapolate linearly in the log of the slew, the second entry takes the first, and the first entry of a table is centred on 0. A pulse width's centre is at least zero.
- The centre is probed first. The other end of the bracket goes on the far side of the boundary from it: twice the secant step away, at most 64 ps and at least the resolution, where the centre has a margin and the neighbour's search ended with a margin at both ends, its slope giving the step. The neighbour is the entry before in the same column, or on the first row the entry in the column before. Otherwise the other end goes 64 ps away. An end that lands on the centre's side widens the bracket from it four times at a time up to plus and minus 2,048 ps, each probed end bounding the next. A bracket that still lies on one side fails the job.
- Inside the bracket, regula falsi on the margins of the two ends places each probe. An end kept for two probes in a row has its margin weighed at half (the Illinois rule), so a curved margin does not stall one end. A probe stays half the resolution inside the bracket, so that a close estimate closes it with the probe after. Bisection places the probe where an end has no margin, and wherever the steps left are no more than the halvings that the bracket still needs, so no search takes more steps than bisection of its bracket would.
- The search stops when the bracket is 0.25 ps wide and writes its passing end. At most 14 steps follow the bracket, the halvings of the full 4,096 ps to 0.25 ps, and a 15th fails the job.
- The deck prints every probe of an entry, its offset, its pass flag and its margin. The written value must be a passing probe with a failing probe no more than the resolution below it, and every passing probe must have a margin above zero, else the table fails. A garbled or missing line fails it the same way.

#### Constraint index

A timing tool reads a constraint between grid points by linear interpolation along each axis, so the written table must hold the bound of 5% or 2 ps, whichever is larger, there as well as at its entries. Constraints bend most at short slews, on both pins, so the header's CONSTRAINT template (0.0186, 0.51636, 1.263 and 2.5074 ns on both axes) is far too coarse for them. Each table therefore has its own index in lib/betherm/constraint_grids.tcl, which `bin/betherm constraint-grid` writes and which is committed with it. Every library of the cell uses the same index, so the prediction pairs entries across the anchors.

- A table is a Liberty group. The RESET_B pulse widths at either clock level share one table and are judged at the larger value, as written.
- The rule judges three sets of points between grid points: the midpoint of every interval of index_1 at every related slew, the midpoint of every interval of index_2 at every constrained slew, and the centre of every table cell. A pulse width has the midpoints of its one axis. Each set is one deck of each constraint job, searched by the same deck and rule as the table, and the grid deck is characterisation's own, so a kept job serves both.
- A point's miss is the interpolated value less the direct one. Its reach is the smaller of its share of the direct value over 5% and its time over 2 ps, so a reach past 1 is beyond the bound.
- A point whose reach is past 0.8, a miss of 4% and 1.6 ps, names intervals. The margin keeps a judged point inside the bound when the search's 0.25 ps moves the entries and the direct run. An axis midpoint names its own interval. A cell centre names its interval on each axis whose part, the larger reach of the cell's two edge midpoints on that axis, is past 0.8, and on both axes where neither is.
- Each pass adds the linear midpoint of every named interval, worst first. An axis takes points up to 10, and past 10 up to 12 only for a miss beyond the bound. The loop ends when no interval is named or every named axis is full.
- A table with a point beyond the bound once no point is added is left out of that library. constraint_grids.tcl records it, and the characterise step lists it in signoff/pending as `liberty:CELL/CORNER/PIN.RELATED.TYPE.GROUP/present` with its error.
- constraint_grids.tcl also lists, for CI, the point nearest the bound of each written table at each anchor. `bin/betherm constraint-grid -between` simulates those points again, one deck for each constraint at each point with its first centre at the written value, and holds the larger value of a shared table against the table that the library writes. A predicted library is held at the points of its section's 25 C anchor against its own predicted table. CI runs it on the three anchors and the 60 C library, and it fails on any point beyond the bound.
- `bin/betherm constraint-grid -check LIBRARIES` (`make constraint-grid-check`) judges the frozen index once and changes nothing.
- The list holds 27 points, nine tables at each anchor, and the 60 C library takes the nine of 25 C. In the CI run at 4b77576 the 36 points ran as 40 decks in 111 job-seconds, and each lay within the bound, the nearest it hold of D falling at 125 C, 4.37% (1.60 ps).

On the template the tables missed far beyond the bound. At typ 1.20 V 25 C, 73 of the 207 points between grid points lay beyond it, the furthest setup of D falling at 18.6 ps on D and 0.2675 ns on CLK, 54.16 ps interpolated against 34.34 ps direct, and setup of D rising at 0.2675 ns on D and 1.885 ns on CLK read 53.61 ps against 64.31 ps.

We ran the rule first over the three anchors from the template (`bin/betherm constraint-grid -refine` with `-start template`, five passes, 15,596 job-seconds), then over the ten libraries of `make grid` from that index (`make constraint-grid`, five passes, 740 jobs and 53,215 job-seconds on 8 workers, each job that the first run kept counted at what it took then). The second run added points to every table, most in the first interval of both axes. Its report is results/constraint_grid_report.txt.

| Table | index_1 points | index_2 points | Entries |
|---|---|---|---|
| setup, D rising | 9 | 10 | 90 |
| setup, D falling | 10 | 12 | 120 |
| hold, D rising | 11 | 9 | 99 |
| hold, D falling | 12 | 12 | 144 |
| recovery | 7 | 10 | 70 |
| removal | 8 | 10 | 80 |
| pulse width, CLK high | 8 | | 8 |
| pulse width, CLK low | 8 | | 8 |
| pulse width, RESET_B low | 7 | | 7 |

- One table is left out: setup of D falling at slow 1.08 V -40 C, where the related midpoint at 0.88968 and 2.1963 ns reads 2.15 ps against 0.01 ps direct, 2.14 ps off, with index_2 at 12 points. The slow 1.08 V libraries predicted from that anchor leave the table out as well.
- Every other table of the ten libraries holds every judged point within the bound. The point nearest it reaches 0.915 of the bound, setup of D falling at fast 1.65 V -40 C, 29.21 ps interpolated against 31.04 ps direct (5.89%, 1.83 ps), on an index_1 already at 10 points.
- Each anchor's refined tables hold 626 written entries, against 108 on the template. The 633 searched entries, which count the RESET_B pulse width at both clock levels, took 4.80 to 4.92 probes an entry against 7.6 to 8.2 on the template, as the neighbours place the brackets closer (the lines `characterise: LIBRARY found N constraint entries` of `make` on this machine with the jobs of the refinement kept).

#### Probe step and tolerance

A probe runs at ngspice's reltol 1e-7, where the timing decks run at 1e-4, and steps at most a fifth of its related slew's relaxed delay (`step_share` of lib/betherm/constraint.tcl), at every related slew: CLK's for setup, hold, recovery, removal and CLK's pulse widths, and RESET_B's own for its pulse width. We chose both by measurement on the three typ 1.20 V anchors, each run searching every entry of every constraint table of sg13g2_dfrbp_1 to 0.05 ps, so that a move of the boundary shows and not the resolution.

At reltol 1e-4, with the preamble still at the start of every probe, the step had to fall far below a twentieth of the relaxed delay before halving it stopped moving entries. The largest move of an entry when the step was halved, over the three anchors, per related slew:

| Step (share of the relaxed delay) | 18.6 ps | 0.516 ns | 1.263 ns | 2.507 ns | Job-seconds a library |
|---|---|---|---|---|---|
| 1/20 to 1/40 | 1.12 ps | 2.85 ps | 3.72 ps | 4.14 ps | 290 to 314 at 1/20 |
| 1/40 to 1/80 | 0.39 ps | 0.55 ps | 1.57 ps | 1.25 ps | 481 to 530 at 1/40 |
| 1/80 to 1/160 | 0.11 ps | 0.11 ps | 0.18 ps | 0.34 ps | 777 to 837 at 1/80, 1,428 to 2,001 at 1/160 |

The largest moves were in the RESET_B low pulse and the holds. On that pulse with CLK high at 25 C, whose four entries we also ran at 1/320, each halving shrank the move three to four times. Tightening the tolerance instead let ngspice place its own steps where the latches decide: at reltol 1e-6 the same four entries sat still under halving the step, yet up to 0.64 ps from the 1/320 run, so a halving test alone does not show convergence where the step does not bind. At reltol 1e-7 they came within 0.18 ps of it.

With every probe from the DC point at reltol 1e-7:

| Step | 18.6 ps | 0.516 ns | 1.263 ns | 2.507 ns | Job-seconds a library |
|---|---|---|---|---|---|
| 1/5 to 1/10 | 0.09 ps | 0.04 ps | 0.05 ps | 0.05 ps | 461 to 509 at 1/5 |
| 1/10 to 1/20 | 0.07 ps | 0.05 ps | 0.09 ps | 0.05 ps | 452 to 557 at 1/10 |
| 1/20 to 1/40 | 0.07 ps | 0.05 ps | 0.06 ps | 0.08 ps | 496 to 562 at 1/20, 644 to 684 at 1/40 |
| 1/5 against reltol 1e-8 at 1/40 | 0.13 ps | 0.14 ps | 0.11 ps | 0.17 ps | 774 to 992 for the run at 1e-8 |

Halving moves no entry by more than 0.09 ps at any related slew from a fifth down, so every related slew takes a fifth, the largest step we ran. Each of the 108 distinct entries a library lies within 0.17 ps of the run at reltol 1e-8 and a fortieth, none beyond 0.25 ps. The job-seconds are those of the ladder's runs, six at a time on six of this machine's cores with other work beside them, so they compare the steps only roughly. The ladder's searches at reltol 1e-7 took 8.5 to 9.2 probes an entry at 0.05 ps, and the A/B run below 7.6 to 8.2 at 0.25 ps.

tests/sequential.test halves the step on one entry of each kind and at both 2.507 ns clock-slew entries of setup of D rising, each searched to 0.05 ps, and holds every entry within 0.25 ps. A direct run 0.5 ps above and below the written value, by the same probe and rule, must pass above and fail below for every constraint table of the 25 C library.

#### A/B run

We ran the search as it stood at 34e5251 (bisection to 1 ps, every probe at reltol 1e-4 and a twentieth of the relaxed delay, with the preamble at the start of every probe) and this search at 6a9c3f2 side by side, each inside `bash .ci/run` on a fresh clone on two cores of its own, with `make full` on four more. Over the three typ 1.20 V anchors, per table:

| Table | Probes an entry, before | After | Job-seconds, before | After |
|---|---|---|---|---|
| setup, D rising | 11.19 | 7.86 | 121.7 | 118.2 |
| setup, D falling | 12.06 | 6.69 | 123.5 | 106.1 |
| hold, D rising | 9.73 | 6.44 | 117.4 | 105.5 |
| hold, D falling | 11.19 | 7.10 | 124.4 | 111.7 |
| recovery | 11.19 | 7.31 | 103.6 | 142.5 |
| removal | 10.90 | 10.62 | 126.4 | 181.9 |
| pulse width, CLK high | 14.25 | 8.67 | 42.9 | 42.9 |
| pulse width, CLK low | 16.00 | 11.08 | 52.3 | 63.3 |
| pulse width, RESET_B low with CLK low | 14.25 | 9.33 | 38.2 | 50.9 |
| pulse width, RESET_B low with CLK high | 14.25 | 9.67 | 33.4 | 43.1 |
| all, 336 entries | 11.56 | 7.96 | 884 | 966 |

- Regula falsi and the bracket placed by the secant take 31% fewer probes at four times the resolution. A probe at reltol 1e-7 from the DC point costs about half as much again as one at 1e-4 with the preamble, so the searches take 9% more job-seconds.
- Removal gains nothing: its margin sits at a rail on both sides of the boundary, as Q either stays at 0 or flips, so it bisects.
- A reference build bisected every entry to 0.05 ps at half the probe step (`bin/betherm characterise -cells sg13g2_dfrbp_1 -probe 0.5 -resolution 0.05 -falsi 0`, 12.2 to 12.6 probes an entry, 1,253 job-seconds for the three libraries). `bin/betherm compare` holds every one of the 324 written entries within 0.25 ps of it, the furthest 0.245 ps (hold of D rising at 125 C, 2.507 ns data and 18.6 ps clock slew, -239.86 ps against -240.10 ps).
- The written constraints moved by 1.68 ps at the median, 6.92 ps at the 90th percentile and 21.24 ps at most (the RESET_B low pulse at 2.507 ns and -40 C, 965.24 ps against 944 ps), 293 of the 324 beyond the 0.25 ps of a change of method, as the step, the tolerance, the start and the resolution all changed. We did not part the four causes. At 25 C and 18.6 ps on both pins, setup reads 120.17 and 117.27 ps against 121 and 119 ps before, recovery 129.48 against 130 ps and removal -101.50 against -103 ps. The holds moved most, -45.62 and -22.71 ps against -41 and -20 ps. A hold's D returns to its old value in the preamble, which before ran 300 ps ahead of the probe's edges in the same transient, and the probe now starts from the DC point of that level. We take that to be the cause but did not look at the latch nodes. The kit's typ 1.20 V 25 C library gives -56.2 and -31.8 ps there.
- In the same pair of runs CI took 2,531 s against 2,613 s. The budget of 30 minutes on two cores of this machine, which would leave a host 1.5 times slower room for the timed paths, the peer and the flip-flop's inversion supply, is not met: the characterisation of the three anchors is still about 3,900 job-seconds, of which the flip-flop takes 2,300.

## Prediction

A predicted library is one at a temperature that no cell run visits. `bin/betherm predict -libraries LIB` writes build/tables/LIB/CELL.tcl from the three anchor tables of the same section and supply and from the device fits in build/devices/fits.csv, and `bin/betherm liberty` writes its Liberty as for a characterised library. `make` predicts betherm_typ_1p20V_60C after the anchors. `make full` predicts eight libraries, each from the anchors of its own section and supply.

| Section and supply | Anchors | Predicted inside -40 to 125 C | Predicted outside, flagged as extrapolation |
|---|---|---|---|
| typ 1.20 V | -40, 25, 125 C | -20, 60, 105 C | -55, 150 C |
| slow 1.08 V | -40, 25, 125 C | -20, 60, 105 C | none |

### The form

Every entry v of a delay, slew, pin capacitance or constraint table is

v(T) = a + b x g(T) + c x h(T), with g(T) = Ion(25 C) / Ion(T) and h(T) = |Vth_sat(T)| - |Vth_sat(25 C)|

and its three coefficients pass exactly through the same entry of the anchors at -40, 25 and 125 C. Ion is the fit `ion_A` and Vth_sat the fit `vth_sat_V` of the library's own section and supply, tt at 1.20 V for typ 1.20 V. The anchors only fix the coefficients, so the libraries at other temperatures are the only test of the form.

| Table | Ion of | Vth of |
|---|---|---|
| cell_rise, rise_transition | lv_pmos, which pulls the output up | the device that the input edge turns on: lv_nmos for a rising input, lv_pmos for a falling one |
| cell_fall, fall_transition | lv_nmos, which pulls the output down | as above |
| rise_capacitance, rise_constraint | lv_nmos | lv_nmos |
| fall_capacitance, fall_constraint | lv_pmos | lv_pmos |

Energy, the rise_power and fall_power of the arcs and the flip-flop's input power, is instead

v(T) = a + b x h(T) + c x s(T), with s(T) = (m(T) / m(25 C))^3 and m(T) = VDD - |Vtn_sat(T)| - |Vtp_sat(T)|

with h(T) of the input device as above, lv_nmos for the rise input power and lv_pmos for the fall, and m from the `vth_sat_V` fits of lv_nmos and lv_pmos at the library's section and supply. The charge that flows while both devices conduct grows with the cube of that margin (Veendrick's short-circuit energy), and at slow 1.08 V the margin is small and opens fast with temperature, so the energy of long ramps turns up steeply where delay hardly moves. A margin at or below zero at any of the four temperatures refuses the library.

We chose the form on the bench's direct runs of slow 1.08 V and typ 1.20 V at 60 C, over the 1,446 energy entries of the eight cells on the bench's slew rows, counting entries beyond 5% or 0.011 fJ, the step A/B figure of the design review. The table gives the counts of the forms we tried. The libraries at -20 and 105 C were not used to choose, and results/prediction.md gives their errors.

| Form | slow 1.08 V, 60 C | typ 1.20 V, 60 C |
|---|---|---|
| a + b g + c h, the delay form | 114 | 13 |
| a + b g + c s | 185 | 20 |
| a + b h + c s | 47 | 11 |
| a + b (m / m(25 C)) + c s | 51 | 11 |
| a + b T + c s | 45 | 12 |
| a + b T + c T^2, a plain quadratic | 118 | 34 |

The forms with the short-circuit term and a threshold or temperature term do about equally well, and we keep the one whose terms both come from the device fits.

- The input edge of an output edge follows the arc's `timing_sense`, the same edge for `positive_unate` and the other for `negative_unate`. A `rising_edge` arc is driven by the rising clock whatever its sense, and a clear or preset arc follows its sense.
- A figure with no output edge of its own, pin capacitance, the flip-flop's input power and its constraint tables, takes both devices from its constrained or measured input edge, as if the pin drove an inverting stage.
- Each split part is predicted like a whole arc. The default arc of a split pair holds the slower predicted part entry by entry, the rule by which characterisation writes it.
- The coefficients depend on the entry, but the weights of the three anchor values depend only on the two devices. The step solves them once a library for each pair, by Cramer's rule on the transposed 3 x 3 system, and a determinant under 1e-9 of the cube of its largest term refuses the anchors.

### Leakage and max_capacitance

- Leakage of every state comes from the leakage runs at the device training temperatures (section "Leakage along temperature"), at the library's temperature. The predict step runs no cell transient. It reads those runs from the kept jobs of characterisation, or runs them where they are missing.
- max_capacitance of each output is read from the predicted slew tables. At the smallest input slew, the load at which each rise and fall transition of the pin's arcs reaches default_max_transition is found by linear interpolation along the load axis, and the least over the arcs is written. Where a cold library stays below default_max_transition at the last load, the last load interval is extended as a line, the value is flagged as beyond the table, the predict step prints the flag, and the Liberty carries the comment `/* beyond the table: the last load interval extended */` beside the attribute. A slew row that already reaches the limit at its first load, or falls over its last interval, fails.

### What the step refuses

The step checks every target before it writes anything, and a refusal names its cause and writes no table.

- A target that is an anchor.
- A section or supply with no `ion_A` or `vth_sat_V` fit of lv_nmos and lv_pmos, such as typ 1.50 V, whose supply the device sweeps do not visit.
- A missing, garbled or partial anchor table: a missing file, a line that does not parse, a row shorter than its twin in another anchor, an entry that is not a finite number, or a table that is itself predicted.
- Anchors whose slew or load indexes, pins, arcs or constraint indexes differ.
- A device training set or anchor set that holds a held-out temperature (the device held-out set and the cell held-out temperatures of CI and the full build). The step reads the three anchor tables, fits.csv and the leakage runs at the training temperatures, and no held-out temperature. tests/predict.test asserts it by recording every table file and every simulated temperature that a prediction reads.

### Liberty of a predicted library

The header comment says that the library is predicted from the anchors and the device fits with no cell run at its temperature, and that its leakage comes from operating points at the device training temperatures. Outside -40 to 125 C it carries the extrapolation flag, as a characterised library does.

### How a prediction is checked

signoff judges delay and slew, and a bench of ours every other figure that a predicted library holds.

- signoff re-simulates the predicted library's delays and slews on and between grid points at its own temperature, as for any corner. signoff/betherm.toml holds the 60 C library and signoff/betherm-full.toml all eight. That is the accuracy gate for delay and slew. The kit ships no table at these temperatures, so signoff's reference check does not apply there.
- `bin/betherm reference` runs direct references at the predicted library's temperature into build/reference/, with the decks, searches and measurements of characterisation and a job cache of its own. The predict step never reads that folder, and tests/predict.test, predict-reads-2, records every file the step opens to show it. No whole reference library is built.
- It compares the predicted tables with the direct values entry by entry. The bounds are the settings `prediction_bound` and `prediction_floors` of lib/betherm/config.tcl.

| Figure | Direct runs | Bound |
|---|---|---|
| Leakage of every state, and cell_leakage_power, their mean | operating points of every state at the library's temperature | 5% |
| max_capacitance of every output | the search of every arc and side state, the least per output | 5% |
| Pin capacitance, rise and fall of every input | the timing runs of the first slew row, and the flip-flop's input-power runs | 5% |
| Energy, rise_power and fall_power of every arc and every input-power state | the timing and input-power runs on the first, middle and last slew rows of the index, over every load | 5% or 1.134 fJ, whichever is larger |
| setup, hold, recovery, removal and min_pulse_width, every entry | the constraint searches over the whole constraint index | 5% or 2 ps, whichever is larger |

- Each split part and each default arc is compared, the direct default arc being the slower part entry by entry as characterisation writes it. The slew rows are indexes 0, floor(n/2) and n - 1 of the cell's index.
- An entry misses where the predicted value lies further from the direct value than the bound allows. The worst entry of a figure is the one furthest past its bound as a share of what the bound allows, so a small energy under the floor does not outrank a large one.
- A failed direct run, a missing or garbled predicted or direct table, or an entry on one side only fails its figure for that cell, and is listed as not compared. Nothing is skipped.
- A table with an entry beyond its bound is left out of the written Liberty and listed. The setting `prediction_left_out` of lib/betherm/config.tcl names it by library, cell and table, as D.CLK.hold_rising.rise_constraint for a constraint table or A-Y.fall_power for an arc's energy. The predicted table still holds it, so the bench goes on comparing it, and a run of every figure writes its row in signoff/pending with its worst entry. The bench fails on an entry beyond its bound in a table not listed, and on a listed table whose entries all lie within the bound again. Only an arc's energy table and a constraint table can be left out, so a miss in leakage, max_capacitance, pin capacitance or the flip-flop's input power always fails the bench. The Liberty writer drops a listed table, and a timing or internal_power group left with no table.
- The step writes build/reference/LIB.md for each library and, with `-report`, results/prediction.md over all of them. It exits 1 on a miss or a failure. CI runs leakage and max_capacitance of the 60 C library (`-figures leakage,max_capacitance`). `make full` runs every figure of the eight predicted libraries and writes results/prediction.md, and a miss fails `make full` by name.
- The report gives, for each library and figure, the worst error with its cell, arc and entry, the count beyond the bound, and the same for a plain quadratic in T through the same entry of the three anchors. It also gives signoff's worst delay or slew item at each predicted corner and the cost.

The energy floor is the energy's own measurement resolution, the largest change of any entry when the step is quartered or the window doubled (section "Resolution of energy"). We ran `bin/betherm resolution` on all eight cells at two anchors, slow 1.08 V 25 C, the section where energy is predicted worst, and typ 1.20 V 25 C, on this machine. The floor is the larger of the two.

| Anchor | Largest change | Where | Variant | Job-seconds | Tree |
|---|---|---|---|---|---|
| betherm_slow_1p08V_25C | 1.134 fJ, 0.019% of the load's C x VDD^2 | sg13g2_buf_8 A to X rise, 2.507 ns, 5.0 pF | step quartered | 2,399 | the tree that became 814baa7 |
| betherm_typ_1p20V_25C | 0.607 fJ | sg13g2_dfrbp_1 RESET_B input power, fall, 2.507 ns | window doubled | 2,034 | 719c3b4 |

At slow 1.08 V every combinational cell but sg13g2_buf_8 moved by under 0.19 fJ and sg13g2_dfrbp_1 by 0.45 fJ, so the floor is set by the largest load of the index. We did not run the other four anchors.

### Cost

The predict step's cost is its CPU seconds, recorded in each predicted table. The cost of an anchor is the job-seconds of its characterisation jobs, which the pool records beside each kept log (build/jobs/KEY.seconds), so a kept job still counts what it took when it ran. A job that ran before costs were recorded has none, and the report says so instead of counting it as zero.

### Tests

- tests/predict.test solves one sg13g2_nor3_2 delay entry and one energy entry with Cramer's rule in its own code, from the anchor tables and the fits, and expects the written entries, and swaps the pull device of the falling edge to show that entry move.
- tests/reference.test holds each bound just inside and just past on both sides, with the floor deciding and with 5% deciding, picks the worst entry in both orders, fails a missing or garbled direct table, and recomputes one entry of each figure kind from the two tables in the test's own code. reference-hand-2 runs sg13g2_inv_1 at 60 C and rebuilds one fall energy from the raw supply charge, window and leakage currents of the direct runs, and the pin capacitance from the input charge.

## Temperature-inversion supply

Below a certain supply a cold cell is slower than a hot one, and above it the hot cell is slower. `bin/betherm tiv` finds that supply, the one at which an arc's delay at -40 C equals its delay at 125 C, for each arc, output edge and chosen entry of the combinational cells at typ, slow and fast, the tt, ss and ff model sections of the libraries betherm_typ_*, betherm_slow_* and betherm_fast_*. lib/betherm/tiv.tcl builds its decks from templates/tiv.sp and writes build/tiv/tiv.csv. Like characterisation, it takes every number from our own ngspice runs.

### The search

- Each arc comes from `betherm::cells::arcs`, and each part of a split arc is searched on its own, with its one side state. An arc with several sensitising states, as sg13g2_a21oi_1 B1 and sg13g2_mux2_1 A0 and A1, takes as its delay the largest over its states at each supply and temperature, the slowest state that the library writes. Both output edges are searched.
- The entries are the four corners of the cell's frozen index and its middle, index floor(n/2) on each axis: first_first, first_last, last_first, last_last and middle, with the slew first. `-entries middle` takes the middle alone.
- The coarse scan runs from 0.6 to 1.8 V in steps of 50 mV, and at the section's two kit supplies where they lie off that grid, 1.08 V for slow and 1.32 V for fast, at -40 and 125 C. Every sign change of d(-40 C) - d(125 C) between neighbouring scan points is a crossing, and an entry reports every crossing it has.
- Bisection on the supply halves each crossing's bracket until it is at most 1 mV wide and reports its midpoint to the mV. A bracket still wider after 12 halvings fails the entry. A 50 mV bracket takes 6.
- An entry with no sign change is out of range. Since the cold cell is the slower below the inversion supply, a hot cell slower at both ends of the scan puts the supply below 0.6 V, and a cold cell slower at both ends puts it above 1.8 V.
- The scan limits and step, the resolution, the halving limit and the window's doubling limit are the `tiv` setting of lib/betherm/config.tcl.

### Runs

Each run follows the timing deck's conventions at its own supply V.

- The input is the ten-segment rail-to-rail ramp, now from 0 to V, whose length follows the entry's slew as in the timing deck. The load is the entry's, and the cell's other outputs carry 1 fF.
- Thresholds are the header's shares of the supply times V, 50% for delay and 20 and 80% for slew with the kit's headers.
- Each output edge is a transient of its own from the DC point at its supply. The supply, the side inputs held high and the ramp's knots are set by `alter` before each run, so no `reset` is needed.
- One job covers one state of an arc, one entry, one temperature and one round, and runs both edges at each supply the round asks for, one thread a run. Its temperature is set by `.temp` and again by `option temp`. Jobs are named tiv/SECTION/CELL/ARC_STATE/ENTRY/TEMP/ROUND, as tiv/typ/sg13g2_inv_1/A_Y/middle/m40C/scan.
- The step runs in rounds through the pool: one round for every coarse scan, one round for each bisection step across all open crossings, and one round of checks.

### Window and step

Delay at 0.6 V is many times that at 1.2 V, so no fixed window serves the whole scan, and each run is sized from a run before it. In the full run below it reached 30 times the delay at 1.2 V at typ, 19 times at fast and 48 times at slow, where sg13g2_nand2_1 A to Y fall at -40 C, 18.6 ps and 0.461 pF took 107.6 ns against 2.23 ns.

- The window is ramp + 3 x (expected slew + expected delay) + 20 ps, and the step is the expected slew / 20, as in the timing deck. Each edge takes its own window, since no energy is read.
- The scan runs from 1.8 V down, and each supply expects the slew and delay that the same edge measured at the supply before. The first supply takes the timing deck's first guesses, 10 ps for the step and 100 ps for the window's slew and delay.
- A bisection run takes the expectations of the slower end of its bracket, the end with the longer delay at its temperature. A check run takes the slower of the scan points either side of it, or the end of the scan where it lies beyond.
- If the output lies more than 1% of V from its final rail at the end of the window, the window doubles and the edge runs again, at most 4 times. An edge that has still not settled fails the entry.
- No edge runs on a breakpoint train. A train is placed from the entry before, and near 0.6 V a 50 mV step moves an edge far past any margin of a train (design review, V3).

### Checks

At each supply V that an entry reports, direct runs at V - 50 mV and V + 50 mV must show the slower temperature on each side that the crossing's sign change showed, the cold cell slower below and the hot cell slower above for the usual sense, and the reverse for a crossing of the other sense. A side that disagrees fails the entry, so a pair of crossings less than 50 mV apart fails.

A failed run, an edge that did not settle, a missing or garbled value, a bracket past its halving limit or a failed check fails the entry. It is written with `failed` and its reason and never as a supply, and the step prints `tiv: N entries failed` and exits 1.

### The table

build/tiv/tiv.csv has a header line and one row for each section, cell, arc, output edge and entry. A field that holds a comma is quoted.

| Column | Content |
|---|---|
| section | typ, slow or fast |
| cell | the cell |
| arc | signoff's name, A-Y for an arc and A-X@!B for a part of a split one |
| edge | rise or fall of the output |
| entry | first_first, first_last, last_first, last_last or middle |
| index | i_j, the entry's slew and load position on the cell's index, from 0 |
| slew_ns, load_pf | the entry's slew in ns and load in pF |
| inversion_V | the inversion supplies in V to 3 decimals, joined by `;` in rising order, or `below 0.6 V`, `above 1.8 V` or `failed` |
| slower_at_0p6V, slower_at_1p8V | the slower temperature at the ends of the scan, cold or hot. Empty where the scan failed |
| check | pass, none for an entry out of range, or failed |
| reason | why the entry failed, else empty |
| kit_supply_1_V, delay_m40C_1_ps, delay_125C_1_ps | the section's lower kit supply and the delays there at -40 and 125 C in ps to 2 decimals, from the scan. The delays are empty where the scan failed |
| kit_supply_2_V, delay_m40C_2_ps, delay_125C_2_ps | the same at the higher kit supply |

The step prints one line a section with its entries, crossings, entries out of range and job-seconds. `betherm::tiv::span` gives the least and greatest inversion supply over a list of inversion_V fields, for the report.

### Tests and cost

- tests/tiv.test runs the search on made-up delays: a crossing just inside and just outside 0.6 V, a bracket that needs exactly 12 halvings and one that needs 13, two crossings in one entry, the out-of-range words in both senses, a check that disagrees, and a garbled, missing or failed run value. It also holds `betherm::tiv::span` over entries in both orders, and runs `bin/betherm tiv` with a stand-in ngspice that fails every deck, which must write every entry as failed and exit 1.
- It runs sg13g2_inv_1 A to Y at typ at 18.6 ps and 1 fF, 96.6 ps and 8.55 fF, and 329 ps and 25 fF, and holds each edge within 30 mV of the design review's figures from a coarse scan: 1.20 V, 1.42 V for the rise and 1.48 V for the fall, and 1.58 V. Ours are 1.203 and 1.202 V, 1.427 and 1.474 V, and 1.496 and 1.568 V for the rise and fall. The rise at 329 ps misses by 84 mV. Its case stays in as a listed miss, which expects that result and fails if the value moves. The review gave one figure for both edges of that entry. A deck of its own, with one straight ramp and a 0.2 ps step, puts that crossing between 1.48 and 1.50 V, as ours.
- The same test reads the check runs of the 18.6 ps rise, and expects the cold cell slower 50 mV below and the hot cell slower 50 mV above, which a swapped sense would turn round.
- CI's call, `bin/betherm tiv -sections typ -entries middle -arcs first` on the seven combinational cells, ran 14 entries, each with one crossing. Five runs on 2 cores of this machine, from the tree that became eab3fd1 and beside other work on the other cores, took 59 to 86 job-seconds, 61 to 89 core-seconds and 31 to 46 s, against a budget of 150 core-seconds.
- The whole step, three sections, every arc and five entries, ran 540 entries in 1,635, 1,780 and 1,924 job-seconds at typ, slow and fast, 23 minutes on 4 workers of this machine, from the tree that became eab3fd1, whose jobs `make tiv` at eab3fd1 kept whole. It found 488 crossings, 53 entries out of range, all above 1.8 V at the longest slew and 1 fF, and no failed entry. sg13g2_inv_1 A to Y rise at fast, at the longest slew and 1 fF, is the one entry with two crossings, 1.425 and 1.736 V. 480 of its 43,330 runs doubled the window and 19 doubled it 4 times, all at slow, 125 C and 1.8 V on the first_last entry, whose first supply takes the first guesses.

### Not built

sg13g2_dfrbp_1 is left out. Its edges start from a value clocked in by the preamble of section "Flip-flop", which the TIV decks do not run, and the step refuses the cell with an error that says so.
