* Step rule of one output edge on a made-up output, a pwl source whose crossings are exact
vout out 0 pwl(@OUTPUT@)
rout out 0 1k
@BREAKPOINTS@

.control
set num_threads=1
let i = 0
let j = 0
let t1 = 10p
let t2 = @T2@
let ramp = 0
let step = 20 * @FINE@
let expect_delay_first = @AT@ - t1
let expect_slew_first = @TRANSITION@
let extrapolated = 1
let rerun = 0
let crossing_early = 0
let crossing_late = 0
@RUN@
let points = length(time)
echo "points = $&points"
echo "knot_count = $&knot_count"
.endc
.end
