* npn13G2 playback bench, written by bin/betherm bench from templates/hbt.sp

.option reltol=1e-4

vc c 0 1.0
vb b 0 0
xq c b 0 0 npn13G2 Nx=1

.control
set num_threads=1
* A one-element vector is a scalar that ngspice will not index, so the list
* carries one unused trailing zero
compose temperatures values 25 0
let k = 0
while k < length(temperatures) - 1
  let tnow = temperatures[k]
  reset
  
  
  echo "supply_{$&k} = 1.0"

  * Gummel sweep at fixed Vce
  dc vb 0.0 1.1 0.001
  let ic = -i(vc)
  let ib = -i(vb)
  * The thermal node's voltage is the self-heating rise in kelvin
  let rise = v(xq.t)
  meas dc vbe find v(b) when ic=10e-6
  meas dc base find ib when ic=10e-6
  meas dc heating find rise when ic=10e-6
  meas dc vbe_high find v(b) when ic=100e-6
  meas dc heating_high find rise when ic=100e-6
  let beta = 10e-6 / base
  wrdata npn13G2_{$&k}_gummel ic ib
  echo "vbe_{$&k} = $&vbe"
  echo "beta_{$&k} = $&beta"
  echo "heating_{$&k} = $&heating"
  echo "vbe_high_{$&k} = $&vbe_high"
  echo "heating_high_{$&k} = $&heating_high"
  destroy $curplot
  let k = k + 1
end
echo "conditions = $&k"
.endc
.end
