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
cload @PIN@ 0 @LOAD@

.control
set num_threads=1
tran @STEP@ @STOP@
meas tran delay trig v(@RELATED@) val=@INPUT_LEVEL@ @INPUT_EDGE@=1 targ v(@PIN@) val=@OUTPUT_LEVEL@ @OUTPUT_EDGE@=1
meas tran slew trig v(@PIN@) val=@FROM@ @OUTPUT_EDGE@=1 targ v(@PIN@) val=@TO@ @OUTPUT_EDGE@=1
echo "delay = $&delay"
echo "slew = $&slew"
.endc
.end
