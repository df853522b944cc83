* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.param @NODESETS@
.option @OPTIONS@

vdd VDD 0 @VDD@
vss VSS 0 0
@SOURCES@
xdut @PORTS@ @CELL@
@LOADS@
* The operating point starts from the latch levels that the clocked-in transient left
.nodeset @NODESET_LINE@

.control
set num_threads=1
* No transient op. It gave sg13g2_nand2_1 A&!B at -10 C 26% above plain Newton, so
* an op that gmin stepping can't find fails the run.
optran 1 1 0 0 10u 0
let k = 0
foreach temperature @TEMPERATURES@
  echo "temperature_{$&k} = $temperature"
@STATES@
  let k = k + 1
end
.endc
.end
