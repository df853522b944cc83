* @TITLE@
.lib @MODELS@ @SECTION@
@TEMPERATURE_CARD@
.option @OPTIONS@

vc c 0 @VCE@
vb b 0 0
xq c b 0 0 @DEVICE@ Nx=1

.control
set num_threads=1
* A one-element vector is a scalar that ngspice will not index, so the list
* carries one unused trailing zero
compose temperatures values @TEMPERATURES@ 0
let k = 0
while k < length(temperatures) - 1
  let tnow = temperatures[k]
  reset
  @SET_TEMPERATURE@
  @ECHO_TEMPERATURE@
  echo "supply_{$&k} = @VCE@"

  * Gummel sweep at fixed Vce
  dc vb @VLOW@ @VHIGH@ @STEP@
  let ic = -i(vc)
  let ib = -i(vb)
  * The thermal node's voltage is the self-heating rise in kelvin
  let rise = v(xq.t)
  meas dc vbe find v(b) when ic=@CURRENT@
  meas dc base find ib when ic=@CURRENT@
  meas dc heating find rise when ic=@CURRENT@
  meas dc vbe_high find v(b) when ic=@HIGH_CURRENT@
  meas dc heating_high find rise when ic=@HIGH_CURRENT@
  let beta = @CURRENT@ / base
  wrdata @CURVES@_{$&k}_gummel ic ib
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
