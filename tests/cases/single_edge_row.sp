* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@
.option reltol=1e-4

vdd VDD 0 @VDD@
vss VSS 0 0
vin @RELATED@ 0 pwl(@WAVE@)
@SIDES@
xdut @PORTS@ @CELL@
cload @PIN@ 0 1f

.control
set num_threads=1
* One edge a transient for each load, each from its own DC point
compose loads values @LOADS@ 0
compose steps values @STEPS@ 0
compose stops values @STOPS@ 0
let k = 0
while k < length(loads) - 1
  let load = loads[k]
  let step = steps[k]
  let stop = stops[k]
  alter cload = $&load
  tran $&step $&stop
  meas tran delay trig v(@RELATED@) val=@INPUT_LEVEL@ @INPUT_EDGE@=1 targ v(@PIN@) val=@OUTPUT_LEVEL@ @OUTPUT_EDGE@=1
  meas tran slew trig v(@PIN@) val=@FROM@ @OUTPUT_EDGE@=1 targ v(@PIN@) val=@TO@ @OUTPUT_EDGE@=1
  echo "delay_{$&k} = $&delay"
  echo "slew_{$&k} = $&slew"
  destroy $curplot
  let k = k + 1
end
.endc
.end
