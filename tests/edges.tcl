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
    lassign [edge_values $library $cell $related $pin $state $edge $slew $before] values output
    lassign [edge_window $values $load $expect_delay $expect_slew $before] step stop
    dict set values LOAD [expr {$load * [dict get $values UNIT]}]
    dict set values STEP $step
    dict set values STOP [format %.6g $stop]
    list [dict create name $name deck [case_deck single_edge.sp [dict remove $values UNIT RAMP]] expect {delay slew}] $output
}

# One job of the row deck: the same edge at each load, a transient each from its DC point,
# so that a row takes one ngspice start and not one a load
proc edge_row_job {name library cell related pin state edge slew loads expect_delays expect_slews} {
    lassign [edge_values $library $cell $related $pin $state $edge $slew {}] values output
    set steps {}
    set stops {}
    foreach load $loads expect_delay $expect_delays expect_slew $expect_slews {
        lassign [edge_window $values $load $expect_delay $expect_slew {}] step stop
        lappend steps $step
        lappend stops [format %.6g $stop]
    }
    set unit [dict get $values UNIT]
    dict set values LOADS [join [lmap load $loads {format %.6g [expr {$load * $unit}]}] " "]
    dict set values STEPS [join $steps " "]
    dict set values STOPS [join $stops " "]
    set expect {}
    for {set k 0} {$k < [llength $loads]} {incr k} {
        lappend expect delay_$k slew_$k
    }
    list [dict create name $name deck [case_deck single_edge_row.sp [dict remove $values UNIT RAMP]] expect $expect] $output
}

# Step at a fortieth of the shorter of ramp and expected transition, and a stop on its grid
proc edge_window {values load expect_delay expect_slew before} {
    set ramp [dict get $values RAMP]
    set step [format %.3g [expr {min($ramp, $expect_slew) / 40.0}]]
    set stop [expr {10e-12 + $ramp + 5 * ($expect_delay + $expect_slew) + 50e-12}]
    if {$before ne ""} {
        set stop [expr {$stop + $ramp + $before}]
    }
    # A stop time off the step grid ended some runs in "timestep too small" on the last step
    list $step [expr {ceil($stop / $step) * $step}]
}

proc case_deck {file values} {
    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set stream [open [file join $::cases $file]]
    set deck [string map $map [read $stream]]
    close $stream
    if {[regexp {@[A-Z_]+@} $deck token]} {
        error "$file: token $token not filled"
    }
    return $deck
}

# Tokens of an edge shared by both decks, with the output edge that the input's edge gives
proc edge_values {library cell related pin state edge slew before} {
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
    set values [dict create TITLE "$cell $related $edge" MODELS [betherm::kit::models] \
        SECTION mos_[dict get $context section] NETLIST [betherm::kit::netlist] TEMP [dict get $context temp] \
        VDD $vdd RELATED $related WAVE [join [wave $edge $ramp $vdd $before] " "] SIDES [join $sides \n] \
        PORTS [betherm::cells::ports $cell [betherm::kit::netlist]] CELL $cell PIN $pin \
        INPUT_LEVEL [expr {[dict get $header input_threshold_pct_$edge] / 100.0 * $vdd}] INPUT_EDGE $edge \
        OUTPUT_LEVEL [expr {[dict get $header output_threshold_pct_$output] / 100.0 * $vdd}] OUTPUT_EDGE $output \
        FROM [expr {$output eq "rise" ? $lower : $upper}] TO [expr {$output eq "rise" ? $upper : $lower}] \
        UNIT [dict get $header unit capacitance] RAMP $ramp]
    list $values $output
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
