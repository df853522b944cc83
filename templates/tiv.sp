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
cload @PIN@ 0 @LOAD@
@OTHER_LOADS@

.control
set num_threads=1
option temp = @TEMP@
* A one-element vector is a scalar that ngspice will not index, so each list
* carries one unused trailing zero
compose orders values @ORDERS@ 0
compose supplies values @SUPPLIES@ 0
compose given_slews values @SLEWS@ 0
compose given_delays values @DELAYS@ 0
* Shares of the supply and expectations, indexed by order: 1 for the rising input and
* 2 for the falling one
compose in_shares values 0 @IN_RISE@ @IN_FALL@
compose out_shares values 0 @OUT_FIRST@ @OUT_SECOND@
compose from_shares values 0 @FROM_FIRST@ @FROM_SECOND@
compose to_shares values 0 @TO_FIRST@ @TO_SECOND@
compose rails values 0 @RAIL_FIRST@ @RAIL_SECOND@
compose chain_step values 0 @GUESS_STEP@ @GUESS_STEP@
compose chain_slew values 0 @GUESS@ @GUESS@
compose chain_delay values 0 @GUESS@ @GUESS@
let ramp = @RAMP@
let t1 = 10p
let points = vector(2 * @SEGMENTS@ + 4)
* Vectors that a run sets after its transient must exist in the constant plot first
let level = 0
let settled = 0
let measured_delay = 0
let measured_slew = 0
let k = 0
while k < length(supplies) - 1
  let supply = supplies[k]
  let order = orders[k]
  * A run with given expectations takes them, the others those of the run before
  if given_slews[k] > 0
    let step_slew = given_slews[k]
    let expect_slew = given_slews[k]
    let expect_delay = given_delays[k]
  else
    let step_slew = chain_step[order]
    let expect_slew = chain_slew[order]
    let expect_delay = chain_delay[order]
  end
  if order = 1
    set in_edge = rise
    set out_edge = @FIRST@
  else
    set in_edge = fall
    set out_edge = @SECOND@
  end

  * SUPPLY, SIDES AND RAMP
  * Set by alter, so each transient starts from the DC point at the new supply
  alter vdd = $&supply
@HIGH_SIDES@
  let in_level = supply * in_shares[order]
  let out_level = supply * out_shares[order]
  let from_level = supply * from_shares[order]
  let to_level = supply * to_shares[order]
  let rail = supply * rails[order]
  let j = 0
  while j <= @SEGMENTS@
    let points[2 * j + 2] = t1 + ramp * j / @SEGMENTS@
    if order = 1
      let points[2 * j + 3] = supply * j / @SEGMENTS@
    else
      let points[2 * j + 3] = supply - supply * j / @SEGMENTS@
    end
    let j = j + 1
  end
  let points[0] = 0
  let points[1] = points[3]
  alter @vin[pwl] = [ $&points ]

  * EDGE
  * The window doubles until the output settles, at most @DOUBLINGS@ times
  let edge = ramp + @SETTLE@ * (expect_slew + expect_delay) + 20p
  let tstep = step_slew / 20
  let stretch = 1
  let doublings = 0
  let settled = 0
  let trying = 1
  while trying = 1
    let t2 = t1 + edge * stretch
    * The stop lies on the step grid: a stop between steps ended runs in "timestep too small"
    let tfinal = ceil(t2 / tstep + 10) * tstep
    tran $&tstep $&tfinal
    meas tran end_level find v(@PIN@) at=$&t2
    let const.level = end_level
    if abs(end_level - rail) <= @SETTLED@ * supply
      let const.settled = 1
      meas tran tiv_delay trig v(@RELATED@) val=$&in_level $in_edge=1 targ v(@PIN@) val=$&out_level $out_edge=1
      meas tran tiv_slew trig v(@PIN@) val=$&from_level $out_edge=1 targ v(@PIN@) val=$&to_level $out_edge=1
      let const.measured_delay = tiv_delay
      let const.measured_slew = tiv_slew
    end
    destroy $curplot
    let trying = 0
    if settled = 0 and doublings < @DOUBLINGS@
      let doublings = doublings + 1
      let stretch = stretch * 2
      let trying = 1
    end
  end
  echo "supply_{$&k} = $&supply"
  echo "order_{$&k} = $&order"
  echo "window_end_{$&k} = $&t2"
  echo "tstep_{$&k} = $&tstep"
  echo "doublings_{$&k} = $&doublings"
  if settled = 1
    echo "delay_{$&k} = $&measured_delay"
    echo "slew_{$&k} = $&measured_slew"
    let chain_step[order] = measured_slew
    let chain_slew[order] = measured_slew
    let chain_delay[order] = abs(measured_delay)
  else
    echo "unsettled_{$&k} = $&level"
  end
  let k = k + 1
end
echo "runs = $&k"
.endc
.end
