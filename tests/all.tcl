# Each suite runs in its own tclsh, so a crash counts as a failure and not as silence
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
foreach suite [lsort [glob -directory $here *.test]] {
    set name [file tail $suite]
    set code [catch {exec [info nameofexecutable] $suite 2>@1} output]
    puts $output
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
foreach line $broken {
    puts "tcltest: $line"
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
