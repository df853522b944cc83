# Post script of the device benches: each figure's error against its fit, in percent
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require betherm

set device [lindex $argv 0]
foreach name {SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_HBT SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "playback: $name is not set"
        exit 1
    }
}
set log [file join $env(SIGNOFF_DIR) run.log]
if {![file readable $log]} {
    puts stderr "playback: no run.log in $env(SIGNOFF_DIR)"
    exit 1
}
set stream [open $log]
set values [betherm::ngspice::values [read $stream]]
close $stream
set temperature $env(SIGNOFF_TEMP)
# The HBT follows the corner's hbt section, the MOS devices its process
if {$device eq [betherm::hbt::setting device]} {
    set section $env(SIGNOFF_HBT)
    set fits [betherm::fit::read_fits [file join $root build devices hbt_fits.csv]]
    set columns {vbe vbe_V beta beta}
} else {
    set section $env(SIGNOFF_PROCESS)
    set fits [betherm::fit::read_fits [file join $root build devices fits.csv]]
    set columns {vth_lin vth_lin_V vth_sat vth_sat_V ion_vg ion_A ioff ioff_A ss ss_mV_per_dec}
}

if {![dict exists $values conditions]} {
    puts stderr "playback: the bench printed no condition count"
    exit 1
}
if {[betherm::fit::flag $temperature] ne ""} {
    puts "note: $temperature C lies outside -40 to 125 C, so each fit below is an extrapolation"
}
for {set k 0} {$k < int([dict get $values conditions])} {incr k} {
    if {![dict exists $values supply_$k]} {
        puts stderr "playback: condition $k printed no supply"
        exit 1
    }
    set supply [dict get $values supply_$k]
    set tag [string map {. p} [format %.2f $supply]]
    foreach {printed figure} $columns {
        if {![dict exists $values ${printed}_$k]} {
            puts stderr "playback: condition $k printed no $printed"
            exit 1
        }
        if {[catch {betherm::fit::find $fits $device $section $supply $figure} fit]} {
            puts "note: $fit, left out of fits.csv"
            continue
        }
        set coefficients [lmap key {c0 c1 c2 c3} {dict get $fit $key}]
        set predicted [betherm::fit::evaluate [dict get $fit form] $coefficients $temperature]
        set measured [dict get $values ${printed}_$k]
        puts "${printed}_${tag}_error_pct = [format %.4f [expr {100.0 * ($predicted / $measured - 1.0)}]]"
    }
}
