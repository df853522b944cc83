source [file join [file dirname [file normalize [info script]]] common.tcl]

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

proc written_arc {table related pin} {
    foreach arc [dict get $table arcs] {
        if {[dict get $arc related] eq $related && [dict get $arc pin] eq $pin} {
            return $arc
        }
    }
    error "[dict get $table cell] has no written arc $related to $pin"
}

# Input waveform as pwl pairs: one edge from its DC point, or the edge before too
proc wave {edge ramp vdd {before {}}} {
    set t1 10e-12
    if {$before eq ""} {
        set low [expr {$edge eq "rise" ? 0 : $vdd}]
        set high [expr {$edge eq "rise" ? $vdd : 0}]
        return [list 0 $low $t1 $low [expr {$t1 + $ramp}] $high]
    }
    # The opposite edge first, then this one after the hold time given
    set low [expr {$edge eq "rise" ? $vdd : 0}]
    set high [expr {$edge eq "rise" ? 0 : $vdd}]
    set second [expr {$t1 + $ramp + $before}]
    list 0 $low $t1 $low [expr {$t1 + $ramp}] $high $second $high [expr {$second + $ramp}] $low
}

# One job of the case deck: the arc's input takes the given edge with the side inputs held
proc edge_job {name library cell related pin state edge slew load expect_delay expect_slew {before {}}} {
    set context [betherm::characterise::context $library]
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    set description [betherm::cells::describe $cell]
    set span [expr {([dict get $header slew_upper_threshold_pct_$edge] - [dict get $header slew_lower_threshold_pct_$edge]) / 100.0}]
    set ramp [expr {$slew * [dict get $header unit time] * [dict get $header slew_derate_from_library] / $span}]

    # Output edge from the function
    set function [dict get $description function $pin]
    set inputs [dict get $description inputs]
    set low [betherm::cells::evaluate $function $inputs [concat $state [list $related 0]]]
    set high [betherm::cells::evaluate $function $inputs [concat $state [list $related 1]]]
    if {$low == $high} {
        error "$cell $related does not switch $pin in state $state"
    }
    set from_level [expr {$edge eq "rise" ? $low : $high}]
    set output [expr {$from_level ? "fall" : "rise"}]

    set sides {}
    dict for {side level} $state {
        lappend sides "v$side $side 0 [expr {$level ? $vdd : 0}]"
    }
    set lower [expr {[dict get $header slew_lower_threshold_pct_$output] / 100.0 * $vdd}]
    set upper [expr {[dict get $header slew_upper_threshold_pct_$output] / 100.0 * $vdd}]
    set step [format %.3g [expr {min($ramp, $expect_slew) / 40.0}]]
    set stop [expr {10e-12 + $ramp + 5 * ($expect_delay + $expect_slew) + 50e-12}]
    if {$before ne ""} {
        set stop [expr {$stop + $ramp + $before}]
    }
    # A stop time off the step grid ended some runs in "timestep too small" on the last step
    set stop [expr {ceil($stop / $step) * $step}]
    set values [dict create TITLE "$cell $related $edge, $name" MODELS [betherm::kit::models] \
        SECTION mos_[dict get $context section] NETLIST [betherm::kit::netlist] TEMP [dict get $context temp] \
        VDD $vdd RELATED $related WAVE [join [wave $edge $ramp $vdd $before] " "] SIDES [join $sides \n] \
        PORTS [betherm::cells::ports $cell [betherm::kit::netlist]] CELL $cell PIN $pin LOAD [expr {$load * [dict get $header unit capacitance]}] \
        STEP $step STOP [format %.6g $stop] \
        INPUT_LEVEL [expr {[dict get $header input_threshold_pct_$edge] / 100.0 * $vdd}] INPUT_EDGE $edge \
        OUTPUT_LEVEL [expr {[dict get $header output_threshold_pct_$output] / 100.0 * $vdd}] OUTPUT_EDGE $output \
        FROM [expr {$output eq "rise" ? $lower : $upper}] TO [expr {$output eq "rise" ? $upper : $lower}]]
    set stream [open [file join $::cases single_edge.sp]]
    set template [read $stream]
    close $stream
    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set deck [string map $map $template]
    if {[regexp {@[A-Z_]+@} $deck token]} {
        error "single_edge.sp: token $token not filled"
    }
    list [dict create name $name deck $deck expect {delay slew}] $output
}

proc run_jobs {jobs} {
    set results [betherm::pool::run $jobs -quiet 1]
    dict for {name result} $results {
        if {[dict get $result state] ne "done"} {
            error "$name: [dict get $result reason]"
        }
    }
    return $results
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

# Every arc, both output edges, delay and slew, at every load of one slew row.
# An arc whose side states differ is held to the slowest of them.
foreach cell $betherm::config::sample_cells {
    test history-row-$cell "one row of $cell within 0.5% of DC-start runs" -setup {
        scratch history_row
    } -body {
        set table [written_table $history_library $cell]
        set description [betherm::cells::describe $cell]
        set slew [lindex [dict get $table index_1] $history_row]
        set derate [dict get [betherm::kit::header typ 1.20 -40] slew_derate_from_library]
        set jobs {}
        set plan {}
        foreach arc [betherm::cells::arcs $description] {
            set written [written_arc $table [dict get $arc related] [dict get $arc pin]]
            set index 0
            foreach state [dict get $arc states] {
                foreach edge {rise fall} {
                    set j 0
                    foreach load [dict get $table index_2] {
                        set name [dict get $arc related]-[dict get $arc pin]/$index/$edge/$j
                        set delays [concat {*}[lmap kind {cell_rise cell_fall} {lindex [dict get $written $kind] $history_row $j}]]
                        set slews [concat {*}[lmap kind {rise_transition fall_transition} {lindex [dict get $written $kind] $history_row $j}]]
                        lassign [edge_job $name $history_library $cell [dict get $arc related] [dict get $arc pin] $state \
                            $edge $slew $load [tcl::mathfunc::max {*}$delays] [tcl::mathfunc::max {*}$slews]] job output
                        lappend jobs $job
                        dict lappend plan [list $written $output $j] $name
                        incr j
                    }
                }
                incr index
            }
        }
        set results [run_jobs $jobs]
        set worst 0.0
        set where ""
        set count 0
        dict for {key names} $plan {
            lassign $key written output j
            set delay [tcl::mathfunc::max {*}[lmap name $names {dict get $results $name values delay}]]
            set transition [tcl::mathfunc::max {*}[lmap name $names {expr {[dict get $results $name values slew] / $derate}}]]
            foreach kind [list cell_$output ${output}_transition] direct [list $delay $transition] {
                set miss [relative [lindex [dict get $written $kind] $history_row $j] $direct]
                incr count
                if {$miss > $worst} {
                    set worst $miss
                    set where "[dict get $written related]-[dict get $written pin] $kind load $j"
                }
            }
        }
        expr {$worst < 0.005 ? "$count entries within" : "$where off by [format %.3f%% [expr {100 * $worst}]]"}
    } -match glob -result {* entries within}
}

cleanupTests
