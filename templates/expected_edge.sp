* EXPECTED @ORDER@ EDGE
* Along a row the edge is extrapolated linearly in load from the two entries before it,
* and the second entry of a row takes the row before's change over the same two loads.
* The first entry of a row is extrapolated in the log of the ramp from the first entries
* of the two rows before it, so the first two rows run at the fine step.
if i = 0 and j = 0
  let delays_@ORDER@ = vector(length(loads))
  let slews_@ORDER@ = vector(length(loads))
  let above_delays_@ORDER@ = delays_@ORDER@
  let above_slews_@ORDER@ = slews_@ORDER@
  * Vectors that an edge sets after its transient must exist in the constant plot first
  let rerun = 0
  let crossing_early = 0
  let crossing_late = 0
  let measured_delay = 0
end
if j = 0
  let second_delays_@ORDER@ = above_delays_@ORDER@
  let second_slews_@ORDER@ = above_slews_@ORDER@
  let above_delays_@ORDER@ = delays_@ORDER@
  let above_slews_@ORDER@ = slews_@ORDER@
end
let extrapolated = 0
let expect_delay_@ORDER@ = 0
let expect_slew_@ORDER@ = 0
if j > 1
  let reach = (loads[j] - loads[j - 1]) / (loads[j - 1] - loads[j - 2])
  let expect_delay_@ORDER@ = delays_@ORDER@[j - 1] + reach * (delays_@ORDER@[j - 1] - delays_@ORDER@[j - 2])
  let expect_slew_@ORDER@ = slews_@ORDER@[j - 1] + reach * (slews_@ORDER@[j - 1] - slews_@ORDER@[j - 2])
  let extrapolated = 1
end
if j = 0 and i > 1
  let reach = ln(ramps[i] / ramps[i - 1]) / ln(ramps[i - 1] / ramps[i - 2])
  let expect_delay_@ORDER@ = above_delays_@ORDER@[0] + reach * (above_delays_@ORDER@[0] - second_delays_@ORDER@[0])
  let expect_slew_@ORDER@ = above_slews_@ORDER@[0] + reach * (above_slews_@ORDER@[0] - second_slews_@ORDER@[0])
  let extrapolated = 1
end
if j = 1 and i > 0
  let expect_delay_@ORDER@ = delays_@ORDER@[0] + above_delays_@ORDER@[1] - above_delays_@ORDER@[0]
  let expect_slew_@ORDER@ = slews_@ORDER@[0] + above_slews_@ORDER@[1] - above_slews_@ORDER@[0]
  let extrapolated = 1
end
