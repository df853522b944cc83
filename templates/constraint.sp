* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@
.option @OPTIONS@

vdd VDD 0 @VDD@
vss VSS 0 0
@SOURCES@
xdut @PORTS@ @CELL@
@LOADS@
* Every probe starts from the latch levels that the preamble clocked in
.param @NODESETS@
.nodeset @NODESET_LINE@

.control
set num_threads=1
compose related_ramps values @RELATED_RAMPS@ 0
compose constrained_ramps values @CONSTRAINED_RAMPS@ 0
* The probe step of each related slew, as a share of its relaxed delay
compose step_shares values @STEP_SHARES@ 0
* Every probe sets the points of the sources by alter, so no reset parses the models again
let vdd = @VDD@
let edge = @EDGE@
let tc = 0
let td = 0
let w = 0
* Vectors that a probe sets after its transient must exist in the constant plot first
let x = 0
let pass = 0
let margin = 0
let known = 0
let captured = 0
let reference = 0
let dref = 0
let tstep = @GUESS_STEP@
let t_launch = 0
let t_read = 0
let t_end = 0
let t_stop = 0
let t_from = 0
let probes = 0
let centre = 0
let found = vector((length(constrained_ramps) - 1) * (length(related_ramps) - 1) + 1) * 0
let slopes = found
let neighbour = 0
let columns = length(constrained_ramps) - 1
let lo = 0
let hi = 0
let first_pass = 0
let half = 0
let straddle = 0
let reach = 0
let lo_margin = 0
let hi_margin = 0
let lo_known = 0
let hi_known = 0
let lo_weight = 1
let hi_weight = 1
let kept = 0
let guard = @RESOLUTION@ / 2
let count = 0
let steps = 0
@PREAMBLE@

let j = 0
while j < length(related_ramps) - 1
  let rc = related_ramps[j]
  let rd = constrained_ramps[0]

  * RELAXED REFERENCE
  * A capture far from the boundary gives the delay that the pass rule and the step follow.
  * A first run at the guessed step sizes the probe step, and the reference runs again at it.
  let reference = 1
  let tstep = @GUESS_STEP@
  let dref = @GUESS_DELAY@ + rc / 2
  let x = @CAPTURE@
@PROBE@
  if captured = 0
    echo "Error: relaxed reference at related slew $&j does not capture"
    quit
  end
  let tstep = @STEP_SCALE@ * dref * step_shares[j]
@PROBE@
  if captured = 0
    echo "Error: relaxed reference at related slew $&j does not capture at the probe step"
    quit
  end
  echo "reference_{$&j} = $&dref"
  echo "probe_step_{$&j} = $&tstep"
  let reference = 0
@RELAXED_RUN@

  let i = 0
  while i < length(constrained_ramps) - 1
    let rd = constrained_ramps[i]
    let count = 0

    * BRACKET ON THE NEIGHBOURS
    * Inside the table the three entries before predict the centre. On its first row and
    * column the two entries before extrapolate in the log of the slew, and the second
    * entry takes the first.
    if i = 0
      if j = 0
        let centre = @FIRST_CENTRE@
      else
        let centre = found[(j - 1) * columns]
        if j > 1
          let reach = ln(related_ramps[j] / related_ramps[j - 1]) / ln(related_ramps[j - 1] / related_ramps[j - 2])
          let centre = centre + reach * (found[(j - 1) * columns] - found[(j - 2) * columns])
        end
      end
    else
      if j = 0
        let centre = found[i - 1]
        if i > 1
          let reach = ln(constrained_ramps[i] / constrained_ramps[i - 1]) / ln(constrained_ramps[i - 1] / constrained_ramps[i - 2])
          let centre = centre + reach * (found[i - 1] - found[i - 2])
        end
      else
        let centre = found[j * columns + i - 1] + found[(j - 1) * columns + i] - found[(j - 1) * columns + i - 1]
      end
    end
    * The centre is probed first, then the end of the bracket on the other side of the
    * boundary. Where that end lies on the same side, the bracket widens from it by four
    * times at a time up to the full range, each end probed bounding the next.
    let centre = max(centre, @FLOOR@)
    let widened = 0
    let x = centre
@PROBE@
@RECORD@
    let first_pass = pass
    * With a margin at the centre and the slope of the neighbour's margin at its boundary,
    * the other end goes twice the secant step away, else the half width
    let half = @HALF@
    let neighbour = 0
    if i > 0
      let neighbour = slopes[j * columns + i - 1]
    else
      if j > 0
        let neighbour = slopes[(j - 1) * columns + i]
      end
    end
    if known and neighbour > 0
      let half = min(@HALF@, max(@RESOLUTION@, 2 * abs(margin) / neighbour))
    end
    let straddle = 0
    while straddle = 0
      if pass = 1
        let hi = x
        let hi_margin = margin
        let hi_known = known
        let x = max(centre - half, @FLOOR@)
      else
        let lo = x
        let lo_margin = margin
        let lo_known = known
        let x = centre + half
      end
      if x = hi and pass = 1
        echo "Error: bracket of entry $&i $&j passes at the floor @FLOOR@"
        quit
      end
@PROBE@
@RECORD@
      if pass = first_pass
        if half >= @FULL@
          echo "Error: bracket $&centre plus and minus @FULL@ of entry $&i $&j does not straddle the boundary"
          quit
        end
        let half = min(4 * half, @FULL@)
        let widened = widened + 1
      else
        let straddle = 1
      end
    end
    if pass = 1
      let hi = x
      let hi_margin = margin
      let hi_known = known
    else
      let lo = x
      let lo_margin = margin
      let lo_known = known
    end

    * REGULA FALSI
    * The read margins of the two ends place the next probe. An end kept twice in a row
    * has its margin halved (Illinois), so a curved margin cannot stall one end. A probe
    * stays half the resolution inside the bracket, so a close estimate ends the search
    * in one more probe. Bisection runs where an end has no margin, and wherever the steps
    * left are no more than the halvings that the bracket still needs, so the search never
    * takes more steps than bisection would.
    let steps = 0
    let kept = 0
    let lo_weight = 1
    let hi_weight = 1
    while hi - lo > @RESOLUTION@ * 1.001
      let steps = steps + 1
      if steps > @STEPS@
        echo "Error: entry $&i $&j needs more than @STEPS@ steps"
        quit
      end
      let falsi = @FALSI@ and lo_known and hi_known
      if (hi - lo) > @RESOLUTION@ * 1.001 * 2 ^ (@STEPS@ - steps)
        let falsi = 0
      end
      if falsi
        let x = lo + (hi - lo) * lo_weight * lo_margin / (lo_weight * lo_margin - hi_weight * hi_margin)
        let x = max(x, lo + guard)
        let x = min(x, hi - guard)
      else
        let x = (lo + hi) / 2
      end
@PROBE@
@RECORD@
      if pass = 1
        let hi = x
        let hi_margin = margin
        let hi_known = known
        let hi_weight = 1
        if kept = -1
          let lo_weight = lo_weight / 2
        end
        let kept = -1
      else
        let lo = x
        let lo_margin = margin
        let lo_known = known
        let lo_weight = 1
        if kept = 1
          let hi_weight = hi_weight / 2
        end
        let kept = 1
      end
    end
    echo "constraint_{$&i}_{$&j} = $&hi"
    echo "steps_{$&i}_{$&j} = $&steps"
    echo "widened_{$&i}_{$&j} = $&widened"
    echo "probes_{$&i}_{$&j} = $&count"
    let found[j * columns + i] = hi
    let slopes[j * columns + i] = 0
    if lo_known and hi_known
      let slopes[j * columns + i] = (hi_margin - lo_margin) / (hi - lo)
    end
    let i = i + 1
  end
  let j = j + 1
end
echo "probes = $&probes"
.endc
.end
