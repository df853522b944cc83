* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@
.option @OPTIONS@

vdd VDD 0 @VDD@
vss VSS 0 0
@INPUTS@
xdut @PORTS@ @CELL@

.control
set num_threads=1
option temp = @TEMP@
@STATES@
.endc
.end
