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
