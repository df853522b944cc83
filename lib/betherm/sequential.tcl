namespace eval betherm::sequential {
    # PREAMBLE
    # A fast clock pulse stores a value, then the clock and the other inputs move to
    # their levels before the measured edge. Times in seconds from the start.
    variable phases {50e-12 250e-12 300e-12 400e-12}
    # Earliest measured edge, which leaves the data pin's last move a relaxed setup
    variable preamble 650e-12

    # CHECKS
    # Latch nodes within 10% of a rail before leakage is read
    variable rail 0.10
    # Settle of the output, share of the supply
    variable settled 0.01
}

# ARCS

proc betherm::sequential::pins {description} {
    set ff [dict get $description ff]
    set clear [dict get $ff clear]
    if {![regexp {^!([A-Za-z_][A-Za-z0-9_]*)$} $clear -> reset]} {
        error "clear '$clear' of [dict get $description name] is not an active-low pin"
    }
    set state {}
    set inverse {}
    dict for {pin function} [dict get $description function] {
        if {$function eq [dict get $ff state]} {
            set state $pin
        } elseif {$function eq [dict get $ff inverse]} {
            set inverse $pin
        } else {
            error "output $pin of [dict get $description name] is neither [dict get $ff state] nor [dict get $ff inverse]"
        }
    }
    dict create clock [dict get $ff clocked_on] data [dict get $ff next_state] reset $reset \
        state $state inverse $inverse
}

# Level of an output for a stored value
proc betherm::sequential::level {pins pin stored} {
    expr {$pin eq [dict get $pins state] ? $stored : !$stored}
}

proc betherm::sequential::edge {before after} {
    expr {$after > $before ? "rise" : "fall"}
}

# Timing arcs of a flip-flop. Each unit is one side state, with one case an output edge:
# its stored value, the levels of the inputs before the edge and the related pin's swing.
proc betherm::sequential::arcs {description} {
    set pins [pins $description]
    dict with pins {}
    set arcs {}
    foreach output [list $state $inverse] {
        # Clock to output, both values
        set cases {}
        foreach new {1 0} {
            set stored [expr {!$new}]
            lappend cases [dict create stored $stored sides [dict create $data $new $reset 1] \
                related $clock start 0 finish 1 before [dict create $clock 0 $data $new $reset 1 Q $stored] \
                after [dict create $clock 1 $data $new $reset 1 Q $new] \
                edge [edge [level $pins $output $stored] [level $pins $output $new]]]
        }
        lappend arcs [dict create pin $output related $clock type rising_edge sense non_unate when "" \
            states [list {}] units [list [dict create state {} cases $cases]]]
        # Clear from the reset pin at either clock level. The data pin stays at the stored
        # value, since at 25 C its level moved no corner entry by more than 0.6 ps.
        set units {}
        foreach clock_level {0 1} {
            set before [dict create $clock $clock_level $data 1 $reset 1 Q 1]
            set after [dict create $clock $clock_level $data 1 $reset 0 Q 0]
            set case [dict create stored 1 sides [dict create $clock $clock_level $data 1] \
                related $reset start 1 finish 0 before $before after $after \
                edge [edge [level $pins $output 1] [level $pins $output 0]]]
            lappend units [dict create state [dict create $clock $clock_level] cases [list $case]]
        }
        set type [expr {$output eq $state ? "clear" : "preset"}]
        set sense [expr {$output eq $state ? "positive_unate" : "negative_unate"}]
        lappend arcs [dict create pin $output related $reset type $type sense $sense when "" \
            states [lmap unit $units {dict get $unit state}] units $units]
    }
    return $arcs
}

proc betherm::sequential::unit_name {arc unit} {
    set name "[dict get $arc related]_[dict get $arc pin]"
    dict for {pin level} [dict get $unit state] {
        append name _$pin$level
    }
    return $name
}

proc betherm::sequential::condition {state} {
    betherm::cells::condition $state
}

# SOURCES

# Levels of one pin through the preamble: before, clock pulse, after it, clock side, other sides
proc betherm::sequential::levels {pins pin stored sides} {
    set side [expr {[dict exists $sides $pin] ? [dict get $sides $pin] : ""}]
    if {$pin eq [dict get $pins clock]} {
        return [list 0 1 0 [expr {$side eq "" ? 0 : $side}] [expr {$side eq "" ? 0 : $side}]]
    }
    if {$pin eq [dict get $pins data]} {
        return [list $stored $stored $stored $stored [expr {$side eq "" ? $stored : $side}]]
    }
    return [list 1 1 1 1 [expr {$side eq "" ? 1 : $side}]]
}

# Points of one pin's pwl for a case: the preamble, then the measured ramp after t1 on the
# related pin. Times after t1 are expressions of the control script.
proc betherm::sequential::points {pins pin case edge vdd} {
    variable phases
    set levels [lmap level [levels $pins $pin [dict get $case stored] [dict get $case sides]] {expr {$level ? $vdd : 0}}]
    set found [list 0 [lindex $levels 0]]
    set k 0
    foreach at $phases {
        lappend found [format %g $at] [lindex $levels $k]
        incr k
        lappend found [format %g [expr {$at + $edge}]] [lindex $levels $k]
    }
    if {$pin eq [dict get $case related]} {
        lappend found {*}[ramp_knots $case $vdd]
    }
    return $found
}

# The measured ramp from t1 in straight segments, each knot a breakpoint
proc betherm::sequential::ramp_knots {case vdd} {
    set start [expr {[dict get $case start] ? $vdd : 0}]
    set finish [expr {[dict get $case finish] ? $vdd : 0}]
    set found [list t1 $start]
    set count $betherm::characterise::knots
    for {set n 1} {$n <= $count} {incr n} {
        set share [format %g [expr {double($n) / $count}]]
        lappend found "t1+ramp*$share" [format %g [expr {$start + ($finish - $start) * double($n) / $count}]]
    }
    return $found
}

# Points of one pin for an edge from the DC point of its pre-edge vector
proc betherm::sequential::points_dc {pins pin case vdd} {
    set level [expr {[lindex [levels $pins $pin [dict get $case stored] [dict get $case sides]] end] ? $vdd : 0}]
    if {$pin ne [dict get $case related]} {
        return [list 0 $level 1 $level]
    }
    concat [list 0 [expr {[dict get $case start] ? $vdd : 0}]] [ramp_knots $case $vdd]
}

# Preamble of one case: the clock pulse stores the value and the inputs move to their
# pre-edge levels. The latch levels at its end seed the case's operating point.
proc betherm::sequential::preamble_lines {context description case order} {
    variable phases
    set pins [pins $description]
    set vdd [dict get $context vdd]
    set quiet [dict replace $case related ""]
    set end [format %g [expr {[lindex $phases end] + 1e-9}]]
    set lines [list "* [string toupper $order] CASE PREAMBLE"]
    foreach input [dict get $description inputs] {
        lappend lines {*}[alter_source $input [points $pins $input $quiet [edge_ramp $context] $vdd]]
    }
    lappend lines "tran 10p $end"
    foreach node [latch_nodes $description] {
        lappend lines "meas tran clocked_$node find v(xdut.$node) at=[format %g [expr {[lindex $phases end] + 1e-9 - 1e-12}]]" \
            "let const.preamble_${order}_$node = clocked_$node" "echo \"preamble_${order}_$node = \$&clocked_$node\""
    }
    lappend lines {destroy $curplot}
    return $lines
}

proc betherm::sequential::latch_nodes {description} {
    concat {*}[dict values [dict get $description latches]]
}

# Lines that set a source's points by alter, so that no reset parses the models again
proc betherm::sequential::alter_source {pin points} {
    set lines {}
    set words {}
    set k 0
    foreach point $points {
        if {[string is double -strict $point]} {
            lappend words $point
        } else {
            lappend lines "let point_${pin}_$k = $point"
            lappend words "\$&point_${pin}_$k"
        }
        incr k
    }
    lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ [join $words " "] \]"
    return $lines
}

proc betherm::sequential::hold_source {pin level} {
    return "v$pin $pin 0 pwl(0 $level 1 $level)"
}

proc betherm::sequential::edge_ramp {context} {
    lindex [betherm::characterise::ramps $context [list [lindex [dict get $context header template TIMING_DELAY index_1] 0]]] 0
}

proc betherm::sequential::common {context description title} {
    set cell [dict get $description name]
    dict create TITLE "$cell $title at [dict get $context name]" \
        MODELS [dict get $context models] SECTION mos_[dict get $context section] \
        NETLIST [dict get $context netlist] VDD [dict get $context vdd] TEMP [dict get $context temp] \
        OPTIONS $betherm::characterise::options CELL $cell \
        PORTS [betherm::cells::connect $description [dict get $context netlist]] \
        EDGE [edge_ramp $context] \
        SETTLE $betherm::characterise::settle WINDOW [betherm::characterise::window] \
        PREAMBLE [format %g $betherm::sequential::preamble] \
        CAPTURE [format %g [lindex $betherm::sequential::phases 0]]
}

# CASE BLOCKS

# Lines of one case: levels, step, transient and the measures of its output edge. A timing
# case, an output edge from the DC point, runs the step rule of templates/output_edge.sp,
# and the others step at a twentieth of their ramp or output slew over the whole window.
proc betherm::sequential::case_lines {context description case order pin indent {measure_edge 1} {from_dc 1} {step_scale 1} {train 1}} {
    set pins [pins $description]
    set vdd [dict get $context vdd]
    set related [dict get $case related]
    set timing [expr {$measure_edge && $from_dc}]
    set lines [list "* [string toupper $order] CASE"]
    if {!$timing} {
        set basis [expr {$measure_edge ? "step_$order" : "ramp"}]
        lappend lines "let tstep = @STEP_SCALE@ * $basis / 20" "let tfinal = ceil(t2 / tstep + 10) * tstep"
    }
    if {$from_dc} {
        # The stored value of this case seeds the operating point, which takes a reset
        foreach node [latch_nodes $description] {
            lappend lines "alterparam ns_$node = \$&preamble_${order}_$node"
        }
        lappend lines reset "alter cload = \$&cl"
        foreach input [dict get $description inputs] {
            lappend lines {*}[alter_source $input [points_dc $pins $input $case $vdd]]
        }
    } else {
        set edge_ramp [edge_ramp $context]
        foreach input [dict get $description inputs] {
            lappend lines {*}[alter_source $input [points $pins $input $case $edge_ramp $vdd]]
        }
    }
    set direction [expr {[dict get $case finish] ? "rise" : "fall"}]
    set threshold [betherm::characterise::volts $context input_threshold_pct_$direction]
    if {$timing} {
        lappend lines {*}[split [betherm::characterise::output_edge $context $order $pin [dict get $case edge] \
            $direction step_$order $step_scale $train 0] \n]
    } else {
        lappend lines {tran $&tstep $&tfinal}
    }
    if {$measure_edge} {
        set edge [dict get $case edge]
        set out [betherm::characterise::volts $context output_threshold_pct_$edge]
        set lower [betherm::characterise::volts $context slew_lower_threshold_pct_$edge]
        set upper [betherm::characterise::volts $context slew_upper_threshold_pct_$edge]
        set from [expr {$edge eq "rise" ? $lower : $upper}]
        set to [expr {$edge eq "rise" ? $upper : $lower}]
        lappend lines "meas tran delay_$order trig v($related) val=$threshold td=\$&t1 $direction=1 targ v($pin) val=$out td=\$&t1 $edge=1" \
            "meas tran slew_$order trig v($pin) val=$from td=\$&t1 $edge=1 targ v($pin) val=$to td=\$&t1 $edge=1"
    }
    lappend lines "meas tran supply_$order integ i(vdd) from=\$&t1 to=\$&t2" \
        "meas tran input_$order integ i(v$related) from=\$&t1 to=\$&t2"
    set watched [expr {$measure_edge ? [list $pin] : [dict get $description outputs]}]
    foreach output $watched {
        set suffix [expr {$measure_edge ? "" : "_$output"}]
        lappend lines "meas tran stored_$order$suffix find v($output) at=\$&t1" \
            "meas tran settled_$order$suffix find v($output) at=\$&t2"
    }
    set names [list supply input]
    if {$measure_edge} {
        set names [concat delay slew $names]
    }
    foreach name $names {
        lappend lines "echo \"${name}_${order}_{\$&i}_{\$&j} = \$&${name}_$order\""
    }
    foreach output $watched {
        set suffix [expr {$measure_edge ? "" : "_$output"}]
        foreach name {stored settled} {
            lappend lines "echo \"${name}_$order${suffix}_{\$&i}_{\$&j} = \$&${name}_$order$suffix\""
        }
    }
    lappend lines "echo \"tstep_${order}_{\$&i}_{\$&j} = \$&tstep\"" "echo \"window_${order}_{\$&i}_{\$&j} = \$&edge_window\""
    if {$measure_edge} {
        lappend lines "let const.slew_${order}_last = slew_$order" "let const.delay_${order}_last = abs(delay_$order)"
    } else {
        # No output edge, so the window keeps the first guess
        set guess $betherm::characterise::guess
        lappend lines "let const.slew_${order}_last = $guess" "let const.delay_${order}_last = $guess"
    }
    if {$timing} {
        lappend lines "let const.measured_delay = delay_$order" {destroy $curplot} \
            "let delays_${order}\[j\] = measured_delay" "let slews_${order}\[j\] = slew_${order}_last"
    } else {
        lappend lines {destroy $curplot}
    }
    set pad [string repeat " " $indent]
    join [lmap line $lines {string cat $pad $line}] \n
}

proc betherm::sequential::other_loads {description pin} {
    set lines {}
    foreach output [dict get $description outputs] {
        if {$output ne $pin} {
            lappend lines "cload_$output $output 0 1f"
        }
    }
    join $lines \n
}

proc betherm::sequential::sources {description} {
    join [lmap pin [dict get $description inputs] {hold_source $pin 0}] \n
}

proc betherm::sequential::farads {context loads} {
    set unit [dict get $context header unit capacitance]
    lmap load $loads {format %.6g [expr {$load * $unit}]}
}

# DECKS

# Preambles and seeds of the cases of a timing or input deck
proc betherm::sequential::seeds {context description cases values} {
    set lines {}
    foreach case $cases order {first second} {
        if {$case eq ""} break
        foreach node [latch_nodes $description] {
            lappend lines "let preamble_${order}_$node = 0"
        }
        lappend lines {*}[preamble_lines $context $description $case $order]
    }
    set nodes [latch_nodes $description]
    dict set values PREAMBLES [join $lines \n]
    dict set values NODESETS [join [lmap node $nodes {string cat "ns_$node=0"}] " "]
    dict set values NODESET_LINE [join [lmap node $nodes {string cat "v(xdut.$node)=\{ns_$node\}"}] " "]
    return $values
}

# The step scale and the train default to those of the combinational timing deck
proc betherm::sequential::timing_deck {context description arc unit slews loads {step_scale ""} {train ""}} {
    if {$step_scale eq ""} {
        set step_scale $betherm::characterise::step_scale
    }
    if {$train eq ""} {
        set train $betherm::characterise::train
    }
    set pin [dict get $arc pin]
    set cases {}
    foreach case [dict get $unit cases] order {first second} {
        if {$case eq ""} break
        lappend cases [betherm::characterise::expected_edge $order 4]
    }
    foreach case [dict get $unit cases] order {first second} {
        if {$case eq ""} break
        lappend cases [case_lines $context $description $case $order $pin 4 1 1 $step_scale $train]
    }
    set values [common $context $description "[dict get $arc related] to $pin"]
    set values [seeds $context $description [dict get $unit cases] $values]
    dict set values PIN $pin
    dict set values OTHER_LOADS [join [list [other_loads $description $pin] \
        [string trimright [betherm::ngspice::template breakpoints] \n]] \n]
    dict set values SOURCES [sources $description]
    dict set values RAMPS [betherm::characterise::ramps $context $slews]
    dict set values LOADS [farads $context $loads]
    dict set values GUESS $betherm::characterise::guess
    dict set values GUESS_STEP $betherm::characterise::guess_step
    dict set values CASES [string map [list @STEP_SCALE@ $step_scale] [join $cases \n]]
    betherm::ngspice::fill sequential $values
}

proc betherm::sequential::max_capacitance_deck {context description arc unit slew start} {
    set header [dict get $context header]
    set pin [dict get $arc pin]
    set cases {}
    foreach case [dict get $unit cases] order {first second} {
        if {$case eq ""} break
        set text [case_lines $context $description $case $order $pin 2 1 0]
        # The search reads slews only, at the step the target sets
        set kept {}
        foreach line [split $text \n] {
            if {[regexp {let tstep|echo|delay_|supply_|input_|stored_|settled_} $line]} continue
            lappend kept $line
        }
        lappend cases [join $kept \n]
    }
    set values [common $context $description "[dict get $arc related] to $pin max_capacitance"]
    dict set values PIN $pin
    dict set values OTHER_LOADS [other_loads $description $pin]
    dict set values SOURCES [sources $description]
    dict set values RAMP [betherm::characterise::ramps $context [list $slew]]
    dict set values TARGET [format %.6g [expr {[dict get $header default_max_transition] * [dict get $header unit time]}]]
    dict set values DERATE [dict get $header slew_derate_from_library]
    dict set values START [format %.6g $start]
    dict set values STEPS $betherm::config::search_steps
    dict set values TOLERANCE $betherm::config::search_tolerance
    dict set values CASES [string map {@STEP_SCALE@ 1} [join $cases \n]]
    betherm::ngspice::fill sequential_max_capacitance $values
}

# JOBS OF ONE FLIP-FLOP

proc betherm::sequential::timing_expect {description arc unit slews loads} {
    set orders [lrange {first second} 0 [llength [dict get $unit cases]]-1]
    set names {}
    foreach order $orders {
        foreach node [latch_nodes $description] {
            lappend names preamble_${order}_$node
        }
    }
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            foreach order $orders {
                foreach kind {delay slew supply input stored settled window} {
                    lappend names ${kind}_${order}_${i}_$j
                }
                lappend names {*}[betherm::characterise::train_expect $order ${i}_$j]
            }
        }
    }
    return $names
}

proc betherm::sequential::jobs {context description slews loads} {
    set cell [dict get $description name]
    set library [dict get $context name]
    set jobs {}
    set start [expr {[lindex $loads end] * [dict get $context header unit capacitance]}]
    foreach arc [arcs $description] {
        foreach unit [dict get $arc units] {
            set name [unit_name $arc $unit]
            lappend jobs [dict create name $library/$cell/timing/$name \
                deck [timing_deck $context $description $arc $unit $slews $loads] \
                expect [timing_expect $description $arc $unit $slews $loads]]
            if {[dict get $arc type] eq "rising_edge"} {
                lappend jobs [dict create name $library/$cell/max_capacitance/$name \
                    deck [max_capacitance_deck $context $description $arc $unit [lindex $slews 0] $start] \
                    expect max_capacitance]
            }
        }
    }
    foreach constraint [betherm::constraint::constraints $description] {
        lassign [betherm::constraint::slews [betherm::constraint_grid::index $cell $constraint] $constraint] related constrained
        lappend jobs [dict create name $library/$cell/constraint/[betherm::constraint::name $constraint] \
            deck [betherm::constraint::deck $context $description $constraint $related $constrained $loads] \
            expect [betherm::constraint::expect $description $related $constrained]]
    }
    foreach unit [betherm::input_power::units $description] {
        lappend jobs [dict create name $library/$cell/input/[betherm::input_power::name $unit] \
            deck [betherm::input_power::deck $context $description $unit $slews $loads] \
            expect [betherm::input_power::expect $description $slews]]
    }
    return $jobs
}

# TABLES OF ONE FLIP-FLOP

# The latch levels that a preamble clocked in must each sit within 10% of a rail
proc betherm::sequential::preamble_check {description values order vdd} {
    variable rail
    foreach node [latch_nodes $description] {
        set level [dict get $values preamble_${order}_$node]
        if {$level > $rail * $vdd && $level < (1 - $rail) * $vdd} {
            error "$order case: latch node $node at [format %.3g $level] V after the preamble, between the rails"
        }
    }
}

# Entries of one timing unit
proc betherm::sequential::unit_tables {context description arc unit values leakage slews loads} {
    set vdd [dict get $context vdd]
    set header [dict get $context header]
    set derate [dict get $header slew_derate_from_library]
    set unit_capacitance [dict get $header unit capacitance]
    set pins [pins $description]
    set pin [dict get $arc pin]
    set band [expr {$betherm::sequential::settled * $vdd}]
    set tables {}
    foreach case [dict get $unit cases] order {first second} {
        if {$case eq ""} break
        preamble_check $description $values $order $vdd
        set edge [dict get $case edge]
        set before [expr {[level $pins $pin [dict get $case stored]] ? $vdd : 0.0}]
        set after [expr {$edge eq "rise" ? $vdd : 0.0}]
        set leaks [list [betherm::retention::leak $description $leakage [dict get $case before]] \
            [betherm::retention::leak $description $leakage [dict get $case after]]]
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set at ${i}_$j
                betherm::characterise::train_check $values $order $at
                set stored [dict get $values stored_${order}_$at]
                if {abs($stored - $before) > $band} {
                    error "$pin at [format %.4g $stored] V before the $order edge, not the stored value, entry $i $j"
                }
                set level [dict get $values settled_${order}_$at]
                if {abs($level - $after) > $band} {
                    error "output at [format %.4g $level] V, not settled at the end of the $order window, entry $i $j"
                }
                set load [expr {[lindex $loads $j] * $unit_capacitance}]
                set window [dict get $values window_${order}_$at]
                dict set tables cell_$edge $i $j [dict get $values delay_${order}_$at]
                dict set tables ${edge}_transition $i $j [expr {[dict get $values slew_${order}_$at] / $derate}]
                dict set tables ${edge}_power $i $j \
                    [betherm::characterise::energy $vdd [dict get $values supply_${order}_$at] $window {*}$leaks $load $edge]
            }
        }
    }
    return $tables
}

proc betherm::sequential::arc_entry {arc chosen} {
    set entry [dict create pin [dict get $arc pin] related [dict get $arc related] \
        sense [dict get $arc sense] when "" type [dict get $arc type]]
    dict for {kind rows} $chosen {
        dict set entry $kind [betherm::characterise::matrix $rows]
    }
    return $entry
}

proc betherm::sequential::cell_table {context description slews loads results {leakage ""}} {
    set cell [dict get $description name]
    set library [dict get $context name]
    betherm::characterise::check_results $library $cell $results
    if {$leakage eq ""} {
        set leakage [betherm::characterise::leakage_at $context $description $results]
    }
    set leakage [betherm::retention::table $description $leakage]
    set table [dict create cell $cell library $library area [betherm::kit::area $cell] \
        function [dict get $description function] inputs [dict get $description inputs] \
        outputs [dict get $description outputs] index_1 $slews index_2 $loads \
        ff [dict get $description ff]]

    # ARCS
    set arcs {}
    set limits {}
    set left_out [betherm::grid::left_out $library $cell]
    foreach arc [arcs $description] {
        set candidates {}
        foreach unit [dict get $arc units] {
            set name [unit_name $arc $unit]
            set unit_values [dict get $results $library/$cell/timing/$name values]
            if {[catch {unit_tables $context $description $arc $unit $unit_values $leakage $slews $loads} tables]} {
                error "timing $name: $tables"
            }
            lappend candidates $tables
            if {[dict get $arc type] eq "rising_edge"} {
                dict lappend limits [dict get $arc pin] \
                    [dict get $results $library/$cell/max_capacitance/$name values max_capacitance]
            }
        }
        if {[dict exists $left_out [betherm::cells::arc_key $arc]]} continue
        lappend arcs [arc_entry $arc [betherm::characterise::slowest $candidates]]
    }

    # INPUTS
    set inputs {}
    set capacitance {}
    foreach unit [betherm::input_power::units $description] {
        set name [betherm::input_power::name $unit]
        if {[catch {betherm::input_power::tables $context $description $unit \
                [dict get $results $library/$cell/input/$name values] $leakage $slews} entry]} {
            error "input $name: $entry"
        }
        lappend inputs $entry
        dict lappend capacitance [dict get $unit pin] [dict get $entry rise_capacitance] [dict get $entry fall_capacitance]
    }

    # CONSTRAINTS
    # Tables of one Liberty group merge entry by entry into the larger
    set groups {}
    foreach constraint [betherm::constraint::constraints $description] {
        lassign [betherm::constraint::slews [betherm::constraint_grid::index $cell $constraint] $constraint] related constrained
        set job [betherm::constraint::name $constraint]
        set constraint_values [dict get $results $library/$cell/constraint/$job values]
        if {[catch {preamble_check $description $constraint_values constraint [dict get $context vdd]} message]} {
            error "constraint $job: $message"
        }
        if {[catch {betherm::constraint::table $constraint $constraint_values $related $constrained} entry]} {
            error "constraint $job: $entry"
        }
        set key [lmap name {pin type group} {dict get $constraint $name}]
        if {[dict exists $groups $key]} {
            set entry [betherm::constraint::larger [dict get $groups $key] $entry]
        }
        dict set groups $key $entry
    }
    # A table whose index misses beyond the bound between grid points is left out
    set omitted [betherm::constraint_grid::left_out $library $cell]
    set constraints [lmap entry [dict values $groups] {
        expr {[dict exists $omitted [betherm::constraint::table_name $entry]] ? [continue] : [dict remove $entry stored clock_level]}
    }]

    dict set table arcs $arcs
    dict set table input_power $inputs
    dict set table constraints $constraints
    dict set table pins [betherm::characterise::pin_capacitance $capacitance]
    dict set table max_capacitance [betherm::characterise::least_capacitance $limits]
    dict set table leakage [lmap state $leakage {dict create when [dict get $state when] value [dict get $state value]}]
    return $table
}
