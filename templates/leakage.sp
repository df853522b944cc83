* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.option @OPTIONS@

vdd VDD 0 @VDD@
vss VSS 0 0
@INPUTS@
xdut @PORTS@ @CELL@

.control
set num_threads=1
* No transient op. It gave sg13g2_nand2_1 A&!B at -10 C 26% above plain Newton, so
* an op that gmin stepping can't find fails the run.
optran 1 1 0 0 10u 0
let k = 0
foreach temperature @TEMPERATURES@
  * In ngspice 45 with the kit's OSDI models an option temp takes effect on the next op without a reset
  option temp = $temperature
  echo "temperature_{$&k} = $temperature"
@STATES@
  let k = k + 1
end
.endc
.end
