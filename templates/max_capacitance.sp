* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.param vdd=@VDD@ ramp=@RAMP@ cl=1f t1=10p start=0 finish=@VDD@
.temp @TEMP@
.option @OPTIONS@

vdd VDD 0 {vdd}
vss VSS 0 0
vin @RELATED@ 0 pwl(0 {start} {t1} {start} @KNOTS@)
@SIDES@
xdut @PORTS@ @CELL@
cload @PIN@ 0 {cl}
@OTHER_LOADS@

.control
set num_threads=1
let target = @TARGET@
let ramp = @RAMP@
let load = @START@
let slew = 0
let previous_load = 0
let previous_slew = 0
let steps = 0
let slew_rising = 0
let slew_falling = 0
let found = 0
while steps < @STEPS@
  * The search ends at the target, so the target sets the step and the window
  let expect = target * 1.5
  let tstep = target * @DERATE@ / 20
  let edge = ramp + @SETTLE@ * 2 * expect + 20p
  * The stop lies on the step grid: a stop between steps ended runs in "timestep too small"
  let tstop = ceil((10p + edge) / tstep + 10) * tstep
  alterparam cl = $&load

  * RISING INPUT
  * One edge a transient, each from the DC point of its pre-edge vector
  alterparam start = 0
  alterparam finish = @VDD@
  reset
  option temp = @TEMP@
  tran $&tstep $&tstop
  meas tran slew_first trig v(@PIN@) val=@FROM_FIRST@ @FIRST@=1 targ v(@PIN@) val=@TO_FIRST@ @FIRST@=1
  let const.slew_rising = slew_first
  destroy $curplot

  * FALLING INPUT
  alterparam start = @VDD@
  alterparam finish = 0
  reset
  option temp = @TEMP@
  tran $&tstep $&tstop
  meas tran slew_second trig v(@PIN@) val=@FROM_SECOND@ @SECOND@=1 targ v(@PIN@) val=@TO_SECOND@ @SECOND@=1
  let const.slew_falling = slew_second
  destroy $curplot

  let slew = slew_rising / @DERATE@
  if slew_falling > slew_rising
    let slew = slew_falling / @DERATE@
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
