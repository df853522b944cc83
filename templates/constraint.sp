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

.control
set num_threads=1
compose related_ramps values @RELATED_RAMPS@ 0
compose constrained_ramps values @CONSTRAINED_RAMPS@ 0
* Every probe sets the points of the sources by alter, so no reset parses the models again
let vdd = @VDD@
let edge = @EDGE@
let tc = 0
let td = 0
let w = 0
* Vectors that a probe sets after its transient must exist in the constant plot first
let x = 0
let pass = 0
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
let columns = length(constrained_ramps) - 1
let lo = 0
let hi = 0
let lo_pass = 0
let hi_pass = 0
let steps = 0
let j = 0
while j < length(related_ramps) - 1
  let rc = related_ramps[j]
  let rd = constrained_ramps[0]

  * RELAXED REFERENCE
  * A capture far from the boundary gives the delay that the pass rule and the step follow
  let reference = 1
  let tstep = @GUESS_STEP@
  let dref = @GUESS_DELAY@ + rc / 2
  let x = @CAPTURE@
@PROBE@
  if captured = 0
    echo "Error: relaxed reference at related slew $&j does not capture"
    quit
  end
  echo "reference_{$&j} = $&dref"
  let reference = 0
  let tstep = @STEP_SCALE@ * dref / 20
@RELAXED_RUN@

  let i = 0
  while i < length(constrained_ramps) - 1
    let rd = constrained_ramps[i]

    * BRACKET ON THE NEIGHBOURS
    * Inside the table the three entries before predict the centre, on its edges the one
    if i = 0
      if j = 0
        let centre = @FIRST_CENTRE@
      else
        let centre = found[(j - 1) * columns]
      end
    else
      if j = 0
        let centre = found[i - 1]
      else
        let centre = found[j * columns + i - 1] + found[(j - 1) * columns + i] - found[(j - 1) * columns + i - 1]
      end
    end
    let half = @HALF@
    let widened = 0
    let straddle = 0
    while straddle = 0
      let lo = centre - half
      let hi = centre + half
      if lo < @FLOOR@
        let hi = hi + @FLOOR@ - lo
        let lo = @FLOOR@
      end
      let x = lo
@PROBE@
      let lo_pass = pass
      let x = hi
@PROBE@
      let hi_pass = pass
      echo "low_pass_{$&i}_{$&j} = $&lo_pass"
      echo "high_pass_{$&i}_{$&j} = $&hi_pass"
      if lo_pass = 0 & hi_pass = 1
        let straddle = 1
      else
        if widened = 1
          echo "Error: bracket $&lo to $&hi of entry $&i $&j does not straddle the boundary"
          quit
        end
        let half = @FULL@
        let widened = 1
      end
    end

    * BISECTION
    let steps = 0
    while hi - lo > @RESOLUTION@ * 1.001
      let steps = steps + 1
      if steps > @STEPS@
        echo "Error: entry $&i $&j needs more than @STEPS@ steps"
        quit
      end
      let x = (lo + hi) / 2
@PROBE@
      if pass = 1
        let hi = x
      else
        let lo = x
      end
    end
    echo "constraint_{$&i}_{$&j} = $&hi"
    echo "steps_{$&i}_{$&j} = $&steps"
    echo "widened_{$&i}_{$&j} = $&widened"
    let found[j * columns + i] = hi
    let i = i + 1
  end
  let j = j + 1
end
echo "probes = $&probes"
.endc
.end
