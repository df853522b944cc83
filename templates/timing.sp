* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.param vdd=@VDD@ ramp=100p cl=1f t1=10p t2=1n
.temp @TEMP@
.option @OPTIONS@

vdd VDD 0 {vdd}
vss VSS 0 0
vin @RELATED@ 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
@SIDES@
xdut @PORTS@ @CELL@
cload @PIN@ 0 {cl}
@OTHER_LOADS@

.control
set num_threads=1
* A one-element vector is a scalar that ngspice will not index, so each list
* carries one unused trailing zero
compose ramps values @RAMPS@ 0
compose loads values @LOADS@ 0
let row_slew = @GUESS_STEP@
let row_window_slew = @GUESS@
let row_delay = @GUESS@
let last_slew = @GUESS@
let last_delay = @GUESS@
let i = 0
while i < length(ramps) - 1
  let j = 0
  while j < length(loads) - 1
    let ramp = ramps[i]
    let cl = loads[j]
    * The step follows the neighbour's slew as measured, the window its scaled-up copy
    if j = 0
      let step_slew = row_slew
      let expect_slew = row_window_slew
      let expect_delay = row_delay
    else
      let step_slew = last_slew
      let expect_slew = last_slew * loads[j] / loads[j - 1]
      let expect_delay = last_delay * loads[j] / loads[j - 1]
    end
    let shorter = step_slew
    if ramp < step_slew
      let shorter = ramp
    end
    let tstep = @STEP_SCALE@ * shorter / 20
    let edge = ramp + @SETTLE@ * (expect_slew + expect_delay) + 20p
    let t1 = 10p
    let t2 = t1 + edge
    let tstop = t2 + edge
    let tfinal = tstop + 10 * tstep
    alterparam ramp = $&ramp
    alterparam cl = $&cl
    alterparam t2 = $&t2
    reset
    option temp = @TEMP@
    tran $&tstep $&tfinal
    meas tran delay_first trig v(@RELATED@) val=@IN_RISE@ rise=1 targ v(@PIN@) val=@OUT_FIRST@ @FIRST@=1
    meas tran slew_first trig v(@PIN@) val=@FROM_FIRST@ @FIRST@=1 targ v(@PIN@) val=@TO_FIRST@ @FIRST@=1
    meas tran delay_second trig v(@RELATED@) val=@IN_FALL@ fall=1 targ v(@PIN@) val=@OUT_SECOND@ @SECOND@=1
    meas tran slew_second trig v(@PIN@) val=@FROM_SECOND@ @SECOND@=1 targ v(@PIN@) val=@TO_SECOND@ @SECOND@=1
    meas tran supply_first integ i(vdd) from=$&t1 to=$&t2
    meas tran supply_second integ i(vdd) from=$&t2 to=$&tstop
    meas tran input_first integ i(vin) from=$&t1 to=$&t2
    meas tran input_second integ i(vin) from=$&t2 to=$&tstop
    meas tran settled_first find v(@PIN@) at=$&t2
    meas tran settled_second find v(@PIN@) at=$&tstop
    echo "delay_first_{$&i}_{$&j} = $&delay_first"
    echo "slew_first_{$&i}_{$&j} = $&slew_first"
    echo "delay_second_{$&i}_{$&j} = $&delay_second"
    echo "slew_second_{$&i}_{$&j} = $&slew_second"
    echo "supply_first_{$&i}_{$&j} = $&supply_first"
    echo "supply_second_{$&i}_{$&j} = $&supply_second"
    echo "input_first_{$&i}_{$&j} = $&input_first"
    echo "input_second_{$&i}_{$&j} = $&input_second"
    echo "settled_first_{$&i}_{$&j} = $&settled_first"
    echo "settled_second_{$&i}_{$&j} = $&settled_second"
    echo "window_first_{$&i}_{$&j} = $&edge"
    echo "tstep_{$&i}_{$&j} = $&tstep"
    let const.last_slew = slew_first
    if slew_second > slew_first
      let const.last_slew = slew_second
    end
    let const.last_delay = abs(delay_first)
    if abs(delay_second) > abs(delay_first)
      let const.last_delay = abs(delay_second)
    end
    destroy $curplot
    if j = 0
      let row_slew = last_slew
      let row_window_slew = last_slew
      let row_delay = last_delay
    end
    let j = j + 1
  end
  let i = i + 1
end
echo "entries = $&i"
.endc
.end
