* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.param vdd=@VDD@ t1=1n start=0 finish=@VDD@ edge=@EDGE@
.param @LEVELS@
.param @NODESETS@
.temp @TEMP@
.option @OPTIONS@

vdd VDD 0 {vdd}
vss VSS 0 0
@SOURCES@
xdut @PORTS@ @CELL@
@LOADS@
* The operating point starts from the latch levels that the clocked-in transient left
.nodeset @NODESET_LINE@

.control
set num_threads=1
@STATES@
.endc
.end
