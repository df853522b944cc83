# Each suite runs in its own tclsh, so a crash counts as a failure and not as silence
set here [file dirname [file normalize [info script]]]

# CPU seconds of finished children, ngspice runs of a suite included
proc child_seconds {} {
    set stream [open /proc/self/stat]
    set line [read $stream]
    close $stream
    set fields [split [string trim [string range $line [string last ")" $line]+2 end]]]
    # Fields 16 and 17 of stat(5), cutime and cstime, in clock ticks
    expr {([lindex $fields 13] + [lindex $fields 14]) / double($::ticks)}
}
set ticks [exec getconf CLK_TCK]

set passed 0
set failed 0
set broken {}
set times {}
foreach suite [lsort [glob -directory $here *.test]] {
    set name [file tail $suite]
    set started [clock milliseconds]
    set cpu [child_seconds]
    set code [catch {exec [info nameofexecutable] $suite 2>@1} output]
    puts $output
    lappend times [format "tcltest: %s took %.0f s, %.0f core-seconds" $name \
        [expr {([clock milliseconds] - $started) / 1000.0}] [expr {[child_seconds] - $cpu}]]
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip} {
            lappend broken "$name skipped $skip"
            incr failed $skip
        }
    } else {
        lappend broken "$name printed no summary"
        incr failed
    }
}
puts [join $times \n]
foreach line $broken {
    puts "tcltest: $line"
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
