* One MOS device at one bias, for the Ion and Ioff checks of tests/devices.test
.lib @MODELS@ @SECTION@
.temp @TEMP@
.option @OPTIONS@

vd d 0 @VD@
vg g 0 @VG@
xdut d g 0 0 @DEVICE@ w=@WIDTH@ l=@LENGTH@ ng=1

.control
set num_threads=1
op
let drain = abs(i(vd))
echo "drain = $&drain"
.endc
.end
