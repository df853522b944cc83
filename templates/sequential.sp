* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@
.option @OPTIONS@

vdd VDD 0 @VDD@
vss VSS 0 0
@SOURCES@
xdut @PORTS@ @CELL@
cload @PIN@ 0 1f
@OTHER_LOADS@
* Each case's operating point starts from the latch levels that its preamble clocked in
.param @NODESETS@
.nodeset @NODESET_LINE@

.control
set num_threads=1
* Each case first clocks in its stored value in a preamble of its own. Every edge then
* starts from the DC point of its pre-edge vector, with the latch nodes seeded at the
* levels that the clock left.
* A one-element vector is a scalar that ngspice will not index, so each list
* carries one unused trailing zero
compose ramps values @RAMPS@ 0
compose loads values @LOADS@ 0
@PREAMBLES@
* Each case takes its step from its own neighbour, and all cases of an entry share
* one window, as in the timing deck of a combinational cell
let row_step_first = @GUESS_STEP@
let row_step_second = @GUESS_STEP@
let row_slew = @GUESS@
let row_delay = @GUESS@
let slew_first_last = 0
let delay_first_last = 0
let slew_second_last = 0
let delay_second_last = 0
let i = 0
while i < length(ramps) - 1
  let j = 0
  while j < length(loads) - 1
    let ramp = ramps[i]
    let cl = loads[j]
    if j = 0
      let step_first = row_step_first
      let step_second = row_step_second
      let expect_slew = row_slew
      let expect_delay = row_delay
    else
      let step_first = slew_first_last
      let step_second = slew_second_last
      let expect_slew = max(slew_first_last, slew_second_last) * loads[j] / loads[j - 1]
      let expect_delay = max(delay_first_last, delay_second_last) * loads[j] / loads[j - 1]
    end
    let t1 = 10p
    let edge_window = @WINDOW@
    let t2 = t1 + edge_window
@CASES@
    if j = 0
      let row_step_first = slew_first_last
      let row_step_second = slew_second_last
      let row_slew = max(slew_first_last, slew_second_last)
      let row_delay = max(delay_first_last, delay_second_last)
    end
    let j = j + 1
  end
  let i = i + 1
end
echo "entries = $&i"
.endc
.end
