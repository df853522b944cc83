* npn13G2 at one base voltage, for the beta check of tests/hbt.test
.lib @MODELS@ @SECTION@
.temp @TEMP@

vc c 0 @VCE@
vb b 0 @VBE@
xq c b 0 0 npn13G2 Nx=1

.control
set num_threads=1
op
let collector = -i(vc)
let base = -i(vb)
echo "collector = $&collector"
echo "base = $&base"
.endc
.end
