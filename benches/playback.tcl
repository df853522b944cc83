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
set text [read $stream]
close $stream

# The HBT follows the corner's hbt section, the MOS devices its process
set section [expr {$device eq [betherm::hbt::setting device] ? $env(SIGNOFF_HBT) : $env(SIGNOFF_PROCESS)}]
if {[catch {betherm::fit::playback $device $section $env(SIGNOFF_TEMP) $text [file join $root build devices]} lines]} {
    puts stderr "playback: $device $section at $env(SIGNOFF_TEMP) C: $lines"
    exit 1
}
puts [join $lines \n]
