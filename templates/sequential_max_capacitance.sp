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

.control
set num_threads=1
* Each case sets its sources' points and the load by alter, so no reset parses the models again
let target = @TARGET@
let ramp = @RAMP@
let load = @START@
let slew = 0
let previous_load = 0
let previous_slew = 0
let steps = 0
let slew_first_last = 0
let slew_second_last = 0
let found = 0
while steps < @STEPS@
  * The search ends at the target, so the target sets the step, the window and the wait
  * for the stored value
  let expect = target * 1.5
  let tstep = target * @DERATE@ / 20
  let hold = @SETTLE@ * 2 * expect + 20p
  let t1 = max(@PREAMBLE@, @CAPTURE@ + hold)
  let t2 = t1 + ramp + hold
  alter cload = $&load
@CASES@
  let slew = slew_first_last / @DERATE@
  if slew_second_last > slew_first_last
    let slew = slew_second_last / @DERATE@
  end
  let steps = steps + 1
  echo "probe_{$&steps} = $&load"
  echo "probe_slew_{$&steps} = $&slew"
  if abs(slew / target - 1) < @TOLERANCE@
    let found = 1
    break
  end
  if steps = 1
    let next_load = load * target / slew
  else
    let next_load = load + (target - slew) * (load - previous_load) / (slew - previous_slew)
  end
  let previous_load = load
  let previous_slew = slew
  let load = next_load
end
if found = 1
  echo "max_capacitance = $&load"
  echo "transition_at_max = $&slew"
  echo "search_steps = $&steps"
end
.endc
.end
