source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $here edges.tcl]

# Each written delay and slew must be that of an edge started from the DC point of its
# pre-edge input vector. The second simulation here is a deck of its own, one edge a
# transient with half the product's time step, judged against the built tables.

set history_library betherm_typ_1p20V_m40C
set history_row 1

proc written_table {library cell} {
    set file [file join $betherm::root build tables $library $cell.tcl]
    if {![file exists $file]} {
        error "no written table $file: run make first"
    }
    betherm::table::load $file
}

proc written_arc {table related pin {when {}}} {
    foreach arc [dict get $table arcs] {
        if {[dict get $arc related] eq $related && [dict get $arc pin] eq $pin && [dict get $arc when] eq $when} {
            return $arc
        }
    }
    error "[dict get $table cell] has no written arc $related to $pin when '$when'"
}

# STACK HISTORY OF NOR3_2

# A to Y rise at -40 C, 57.6 ps and 1 fF. The A PMOS sits at the top of the stack, and
# the node below it keeps charge from an edge before, which makes the rise faster.
test history-nor3-1 {nor3_2 A to Y rise lies within 0.5% of a DC-start run, and an edge 0.2 ns after another reads faster} -setup {
    scratch history_nor3
} -body {
    set table [written_table $history_library sg13g2_nor3_2]
    set arc [written_arc $table A Y]
    set slew [lindex [dict get $table index_1] $history_row]
    set load [lindex [dict get $table index_2] 0]
    set written [lindex [dict get $arc cell_rise] $history_row 0]
    set slewed [lindex [dict get $arc rise_transition] $history_row 0]
    lassign [edge_job dc $history_library sg13g2_nor3_2 A Y {B 0 C 0} fall $slew $load $written $slewed] dc output
    lassign [edge_job after $history_library sg13g2_nor3_2 A Y {B 0 C 0} fall $slew $load $written $slewed 0.2e-9] after
    set results [run_jobs [list $dc $after]]
    set start [dict get $results dc values delay]
    set history [dict get $results after values delay]
    list $output [format %.3f [expr {$slew * 1e3}]] [expr {[relative $written $start] < 0.005}] \
        [expr {$history < $start * 0.995}] \
        [format "written %.2f ps, DC start %.2f ps, 0.2 ns after an edge %.2f ps" \
            [expr {$written * 1e12}] [expr {$start * 1e12}] [expr {$history * 1e12}]]
} -match glob -result {rise 57.600 1 1 *}

# ONE ROW OF EACH BUILT CELL

# Every arc, both output edges, delay and slew, at the smaller half of the loads of one
# slew row, where a stack node's charge weighs most against the load. signoff's arcs
# check simulates every arc again at grid points of every load. Each arc, state and input
# edge is one deck that runs the loads in turn, a transient each from its own DC point, so
# the models load once a row and not once an entry.
# An arc whose side states differ is held to the slowest of them.
# A flip-flop's edges start from a value clocked in ahead of them, not from a DC point
foreach cell $betherm::config::sample_cells {
    if {[betherm::cells::sequential [betherm::cells::describe $cell]]} continue
    test history-row-$cell "one row of $cell within 0.5% of DC-start runs" -setup {
        scratch history_row
    } -body {
        set table [written_table $history_library $cell]
        set description [betherm::cells::describe $cell]
        set slew [lindex [dict get $table index_1] $history_row]
        set loads [lrange [dict get $table index_2] 0 [expr {([llength [dict get $table index_2]] + 1) / 2 - 1}]]
        set derate [dict get [betherm::kit::header typ 1.20 -40] slew_derate_from_library]
        set jobs {}
        set plan {}
        foreach arc [betherm::cells::arcs $description] {
            set written [written_arc $table [dict get $arc related] [dict get $arc pin] [dict get $arc when]]
            set expect_delays {}
            set expect_slews {}
            for {set j 0} {$j < [llength $loads]} {incr j} {
                lappend expect_delays [tcl::mathfunc::max {*}[lmap kind {cell_rise cell_fall} {lindex [dict get $written $kind] $history_row $j}]]
                lappend expect_slews [tcl::mathfunc::max {*}[lmap kind {rise_transition fall_transition} {lindex [dict get $written $kind] $history_row $j}]]
            }
            set index 0
            foreach state [dict get $arc states] {
                foreach edge {rise fall} {
                    set name [betherm::cells::arc_key $arc]/$index/$edge
                    lassign [edge_row_job $name $history_library $cell [dict get $arc related] [dict get $arc pin] $state \
                        $edge $slew $loads $expect_delays $expect_slews] job output
                    lappend jobs $job
                    dict lappend plan [list $written $output] $name
                }
                incr index
            }
        }
        set results [run_jobs $jobs]
        set worst 0.0
        set where ""
        set count 0
        dict for {key names} $plan {
            lassign $key written output
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set delay [tcl::mathfunc::max {*}[lmap name $names {dict get $results $name values delay_$j}]]
                set transition [tcl::mathfunc::max {*}[lmap name $names {expr {[dict get $results $name values slew_$j] / $derate}}]]
                foreach kind [list cell_$output ${output}_transition] direct [list $delay $transition] {
                    set miss [relative [lindex [dict get $written $kind] $history_row $j] $direct]
                    incr count
                    if {$miss > $worst} {
                        set worst $miss
                        set where "[dict get $written related]-[dict get $written pin]@[dict get $written when] $kind load $j"
                    }
                }
            }
        }
        expr {$worst < 0.005 ? "$count entries within" : "$where off by [format %.3f%% [expr {100 * $worst}]]"}
    } -match glob -result {* entries within}
}

cleanupTests
