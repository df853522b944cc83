* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@
.option @OPTIONS@

vdd VDD 0 @VDD@
vss VSS 0 0
vin @RELATED@ 0 pwl(0 0 1 0)
@SIDES@
xdut @PORTS@ @CELL@
cload @PIN@ 0 1f
@OTHER_LOADS@
@BREAKPOINTS@

.control
set num_threads=1
* A one-element vector is a scalar that ngspice will not index, so each list
* carries one unused trailing zero
compose ramps values @RAMPS@ 0
compose loads values @LOADS@ 0
* Each edge takes its step from its own neighbour, so a slow rise never sets the step of a
* fast fall. Both edges share one window, sized to the slower, as the energy of an edge
* follows the window through the slow tails of stack nodes.
let row_step_rising = @GUESS_STEP@
let row_step_falling = @GUESS_STEP@
let row_slew = @GUESS@
let row_delay = @GUESS@
let slew_rising = 0
let delay_rising = 0
let slew_falling = 0
let delay_falling = 0
* Ramp as pwl pairs, each knot a breakpoint
let rising_points = vector(2 * @SEGMENTS@ + 4)
let falling_points = vector(2 * @SEGMENTS@ + 4)
let rising_points[1] = 0
let falling_points[1] = @VDD@
let k = 0
while k <= @SEGMENTS@
  let rising_points[2 * k + 3] = @VDD@ * k / @SEGMENTS@
  let falling_points[2 * k + 3] = @VDD@ - @VDD@ * k / @SEGMENTS@
  let k = k + 1
end
let i = 0
while i < length(ramps) - 1
  let j = 0
  while j < length(loads) - 1
    let ramp = ramps[i]
    let cl = loads[j]
    * The step follows the neighbour's slew as measured, the window its copy scaled by the loads
    if j = 0
      let step_rising = row_step_rising
      let step_falling = row_step_falling
      let expect_slew = row_slew
      let expect_delay = row_delay
    else
      let step_rising = slew_rising
      let step_falling = slew_falling
      let expect_slew = max(slew_rising, slew_falling) * loads[j] / loads[j - 1]
      let expect_delay = max(delay_rising, delay_falling) * loads[j] / loads[j - 1]
    end
    let edge = @WINDOW@
    let t1 = 10p
    let t2 = t1 + edge

@EXPECT_FIRST@
@EXPECT_SECOND@

    * RAMP AND LOAD
    * Set by alter, as a reset would parse the model files again
    alter cload = $&cl
    let k = 0
    while k <= @SEGMENTS@
      let rising_points[2 * k + 2] = t1 + ramp * k / @SEGMENTS@
      let falling_points[2 * k + 2] = rising_points[2 * k + 2]
      let k = k + 1
    end

    * RISING INPUT
    * Each edge is a transient of its own, so it starts from the DC point of its
    * pre-edge vector and no stack node carries charge from an edge before.
    alter @vin[pwl] = [ $&rising_points ]
@RUN_FIRST@
    meas tran delay_first trig v(@RELATED@) val=@IN_RISE@ rise=1 targ v(@PIN@) val=@OUT_FIRST@ @FIRST@=1
    meas tran slew_first trig v(@PIN@) val=@FROM_FIRST@ @FIRST@=1 targ v(@PIN@) val=@TO_FIRST@ @FIRST@=1
    meas tran supply_first integ i(vdd) from=$&t1 to=$&t2
    meas tran input_first integ i(vin) from=$&t1 to=$&t2
    meas tran settled_first find v(@PIN@) at=$&t2
    echo "delay_first_{$&i}_{$&j} = $&delay_first"
    echo "slew_first_{$&i}_{$&j} = $&slew_first"
    echo "supply_first_{$&i}_{$&j} = $&supply_first"
    echo "input_first_{$&i}_{$&j} = $&input_first"
    echo "settled_first_{$&i}_{$&j} = $&settled_first"
    echo "tstep_first_{$&i}_{$&j} = $&tstep"
    let const.slew_rising = slew_first
    let const.delay_rising = abs(delay_first)
    let const.measured_delay = delay_first
    destroy $curplot
    let delays_first[j] = measured_delay
    let slews_first[j] = slew_rising

    * FALLING INPUT
    alter @vin[pwl] = [ $&falling_points ]
@RUN_SECOND@
    meas tran delay_second trig v(@RELATED@) val=@IN_FALL@ fall=1 targ v(@PIN@) val=@OUT_SECOND@ @SECOND@=1
    meas tran slew_second trig v(@PIN@) val=@FROM_SECOND@ @SECOND@=1 targ v(@PIN@) val=@TO_SECOND@ @SECOND@=1
    meas tran supply_second integ i(vdd) from=$&t1 to=$&t2
    meas tran input_second integ i(vin) from=$&t1 to=$&t2
    meas tran settled_second find v(@PIN@) at=$&t2
    echo "delay_second_{$&i}_{$&j} = $&delay_second"
    echo "slew_second_{$&i}_{$&j} = $&slew_second"
    echo "supply_second_{$&i}_{$&j} = $&supply_second"
    echo "input_second_{$&i}_{$&j} = $&input_second"
    echo "settled_second_{$&i}_{$&j} = $&settled_second"
    echo "window_first_{$&i}_{$&j} = $&edge"
    echo "tstep_second_{$&i}_{$&j} = $&tstep"
    let const.slew_falling = slew_second
    let const.delay_falling = abs(delay_second)
    let const.measured_delay = delay_second
    destroy $curplot
    let delays_second[j] = measured_delay
    let slews_second[j] = slew_falling

    * NEXT ROW'S EXPECTATION
    if j = 0
      let row_step_rising = slew_rising
      let row_step_falling = slew_falling
      let row_slew = max(slew_rising, slew_falling)
      let row_delay = max(delay_rising, delay_falling)
    end
    let j = j + 1
  end
  let i = i + 1
end
echo "entries = $&i"
.endc
.end
