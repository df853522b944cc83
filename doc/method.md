# Method

Betherm characterises each cell directly with ngspice at the anchor temperatures and writes one Liberty library per temperature, following the calibrate-then-characterise flow of "Cryogenic Embedded System to Support Quantum Computing: From 5-nm FinFET to Full Processor", sections III-A and IV-A. Libraries at other temperatures are predicted from the anchor libraries and the device fits.

## Characterisation

The code follows the measurement conventions of the architecture plan as they stand, and this note does not restate their numbers. That covers the rail-to-rail ramp driver, the ideal capacitor load, the tstep and window rule, thresholds and units from the kit's Liberty header, energy from the supply charge, pin capacitance from the input charge, leakage per input state from `.op`, max_capacitance per library, and the grid of one index per cell, frozen in lib/betherm/grids.tcl.

## Rules for parts not built yet

A second review of the plan, "Cases from a second review of the plan", adds two rules. The parts they govern are not built yet, and both cases stand on the pending list until they are.

### Predicted constraints and energy (S1)

A predicted entry comes from v(T) = a + b x g(T) + c x h(T), whose three coefficients pass exactly through the three anchors, so only a library at a temperature that is not an anchor can test the form. signoff re-simulates delay and slew of a predicted library on and between grid points. It tries each constraint at one grid point only and bounds energy loosely, which says little about the form. A constraint is the difference of a data path and a clock path delay and has no single pull device for g(T) to follow, so good delays do not carry over to it.

We therefore add a bench of our own beside the leakage bench.

- At each held-out temperature (60 C in CI, -20 and 105 C in the full build), the bench simulates every constraint kind of each sequential cell (setup, hold, recovery, removal and minimum pulse width) and the energy of every arc directly.
- It does so at grid points that include the four corners of each table, with the same search and the same energy definition as characterisation.
- It compares each direct value with the predicted entry and bounds the difference. The bound is set once, in the bench's configuration, when the bench is built.

### Flip-flop leakage (S2)

Combinational cells keep `.op`, since their inputs alone fix every node. A flip-flop does not have that property. In sg13g2_dfrbp_1 with RESET_B high and CLK low, the slave latch is closed and may hold either value, and with CLK high the master is in the same position. `.op` has no history, so it may return either stored value or the balance point of a latch, where both inverters conduct and crowbar current far above leakage flows. The leakage anchors and the leakage bench would share that answer and agree with each other.

For a flip-flop we take leakage after the state is set.

- For each input state, a short transient clocks in each stored value in turn, both values where RESET_B is high. With RESET_B low the clear sets Q to 0, and only that value is measured.
- Before the supply current is read, every master and slave latch node must sit within 10% of a rail. A node between the rails fails the job, which then follows the plan's job control and gives no number.
- Q is part of the leakage `when`, so each input state and stored value gets its own `leakage_power`, and `cell_leakage_power` is their mean.
- The leakage anchors and the leakage bench at the held-out temperatures measure the flip-flop the same way.
