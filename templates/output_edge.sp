* @ORDER@ EDGE
* The caller sets @STEP@, the expected edge of templates/expected_edge.sp, ramp, and t1
* and t2 of the window. Where the input ramp is long against the output edge, a coarse step
* runs the window and a train of breakpoints covers the expected output edge, from its early
* to its late crossing with a margin of transitions each side, at a tenth of the transition.
let fine = @SCALE@ * @STEP@ / 20
let expect_at = t1 + ramp * @IN_SHARE@ + expect_delay_@ORDER@
let expect_transition = expect_slew_@ORDER@
* No output moves before the ramp starts or after the window ends
let train_from = max(expect_at - (@EARLY@ + @MARGIN@) * expect_transition, t1)
let train_to = min(expect_at + (@LATE@ + @MARGIN@) * expect_transition, t2)
let spacing = @SCALE@ * expect_transition / @KNOT_SHARE@
let knot_count = 0
if spacing > 0
  let knot_count = ceil((train_to - train_from) / spacing) + 1
end
let coarse = @SCALE@ * @COARSE@
let train = 0
if @TRAIN@ = 1 and extrapolated = 1 and expect_transition > 0 and fine < coarse
  * ngspice restarts at first order after each breakpoint, about @KNOT_POINTS@ points a knot
  if t2 / coarse + @KNOT_POINTS@ * knot_count < t2 / fine / 2
    let train = 1
  end
end
if train = 1
  let knot_list = vector(2 * knot_count)
  let k = 0
  while k < knot_count
    let knot_list[2 * k] = train_from + spacing * k
    let knot_list[2 * k + 1] = k % 2
    let k = k + 1
  end
  alter @vtrain[pwl] = [ $&knot_list ]
  let tstep = coarse
else
  alter @vtrain[pwl] = [ 0 0 1 0 ]
  let tstep = fine
end
* The stop lies on the step grid: a stop between steps ended runs in "timestep too small"
let tfinal = ceil(t2 / tstep + 10) * tstep
tran $&tstep $&tfinal
meas tran early_@ORDER@ when v(@PIN@)=@EARLY_LEVEL@ td=$&t1 @EDGE@=1
meas tran late_@ORDER@ when v(@PIN@)=@LATE_LEVEL@ td=$&t1 @EDGE@=1
let const.rerun = 0
if train = 1
  if early_@ORDER@ < train_from or late_@ORDER@ > train_to
    let const.rerun = 1
  end
end
let const.crossing_early = early_@ORDER@
let const.crossing_late = late_@ORDER@
* An edge that leaves its train runs again at the fine step over the whole window
if rerun = 1
  destroy $curplot
  alter @vtrain[pwl] = [ 0 0 1 0 ]
  let tstep = fine
  let tfinal = ceil(t2 / tstep + 10) * tstep
  tran $&tstep $&tfinal
end
echo "train_@ORDER@_{$&i}_{$&j} = $&train"
echo "rerun_@ORDER@_{$&i}_{$&j} = $&rerun"
echo "train_from_@ORDER@_{$&i}_{$&j} = $&train_from"
echo "train_to_@ORDER@_{$&i}_{$&j} = $&train_to"
echo "early_@ORDER@_{$&i}_{$&j} = $&crossing_early"
echo "late_@ORDER@_{$&i}_{$&j} = $&crossing_late"
echo "fine_@ORDER@_{$&i}_{$&j} = $&fine"
