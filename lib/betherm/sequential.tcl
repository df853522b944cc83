namespace eval betherm::sequential {
    # PREAMBLE
    # A fast clock pulse stores a value, then the clock and the other inputs move to
    # their levels before the measured edge. Times in seconds from the start.
    variable phases {50e-12 250e-12 300e-12 400e-12}
    # Earliest measured edge, which leaves the data pin's last move a relaxed setup
    variable preamble 650e-12

    # CONSTRAINT SEARCH
    variable half 64e-12
    variable full 2048e-12
    variable resolution 1e-12
    variable steps 12
    # Pass rule: clock-to-output within 10% of its relaxed value, glitch under 10% of the supply
    variable pushout 0.10
    variable glitch 0.10
    # Relaxed offset past both ramps, and the first guess of a relaxed delay
    variable relaxed 1e-9
    variable guess_delay 1e-9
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

# Passive cases of each input: the pin rises, then falls, while the outputs hold
proc betherm::sequential::input_units {description} {
    set pins [pins $description]
    dict with pins {}
    set units {}
    # Clock with data equal to the stored value, and under reset
    foreach {stored data_level reset_level} {0 0 1 1 1 1 0 0 0 0 1 0} {
        lappend units [input_unit $clock $stored [dict create $data $data_level $reset $reset_level] $pins]
    }
    # Data with the clock at either level, under reset and not
    foreach clock_level {0 1} {
        foreach reset_level {1 0} {
            lappend units [input_unit $data 0 [dict create $clock $clock_level $reset $reset_level] $pins]
        }
    }
    # Reset with the stored value already cleared
    foreach clock_level {0 1} {
        foreach data_level {0 1} {
            lappend units [input_unit $reset 0 [dict create $clock $clock_level $data $data_level] $pins]
        }
    }
    return $units
}

proc betherm::sequential::input_unit {pin stored sides pins} {
    set cases {}
    foreach {start finish} {0 1 1 0} {
        set before [dict merge $sides [dict create $pin $start]]
        set after [dict merge $sides [dict create $pin $finish]]
        dict set before Q $stored
        dict set after Q $stored
        lappend cases [dict create stored $stored sides [dict merge $sides [dict create $pin $start]] \
            related $pin start $start finish $finish before $before after $after edge none]
    }
    set state [dict merge $sides [dict create Q $stored]]
    dict create pin $pin state $state cases $cases when [condition $state]
}

proc betherm::sequential::input_name {unit} {
    set name input_[dict get $unit pin]
    dict for {pin level} [dict get $unit state] {
        append name _$pin$level
    }
    return $name
}

# Leakage states: each input state, with each stored value that it allows
proc betherm::sequential::leakage_states {description} {
    set pins [pins $description]
    set inputs [dict get $description inputs]
    set states {}
    foreach assignment [betherm::cells::assignments $inputs] {
        set values [expr {[dict get $assignment [dict get $pins reset]] ? {0 1} : {0}}]
        foreach stored $values {
            lappend states [dict merge $assignment [dict create Q $stored]]
        }
    }
    return $states
}

proc betherm::sequential::condition {state} {
    betherm::cells::condition $state
}

proc betherm::sequential::state_index {states state} {
    set index [lsearch -exact $states $state]
    if {$index < 0} {
        error "no leakage state [condition $state]"
    }
    return $index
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

# Source with its levels as parameters lv_PIN_K, for decks that reset between runs
proc betherm::sequential::parameter_source {pin} {
    variable phases
    set points [list 0 "{lv_${pin}_0}"]
    set k 0
    foreach at $phases {
        set level "{lv_${pin}_$k}"
        incr k
        lappend points [format %g $at] $level "{[format %g $at]+edge}" "{lv_${pin}_$k}"
    }
    return "v$pin $pin 0 pwl([join $points " "])"
}

proc betherm::sequential::alter_levels {pins inputs stored sides vdd} {
    set lines {}
    foreach pin $inputs {
        set k 0
        foreach level [levels $pins $pin $stored $sides] {
            lappend lines "alterparam lv_${pin}_$k = [expr {$level ? $vdd : 0}]"
            incr k
        }
    }
    return $lines
}

proc betherm::sequential::level_parameters {inputs} {
    set names {}
    foreach pin $inputs {
        for {set k 0} {$k <= 4} {incr k} {
            lappend names lv_${pin}_$k=0
        }
    }
    join $names " "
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
        SETTLE $betherm::characterise::settle PREAMBLE [format %g $betherm::sequential::preamble] \
        CAPTURE [format %g [lindex $betherm::sequential::phases 0]]
}

# CASE BLOCKS

# Lines of one case: levels, step, transient and the measures of its output edge
proc betherm::sequential::case_lines {context description case order pin indent {measure_edge 1} {from_dc 1}} {
    set pins [pins $description]
    set vdd [dict get $context vdd]
    set related [dict get $case related]
    set lines [list "* [string toupper $order] CASE"]
    if {$measure_edge} {
        lappend lines "let tstep = @STEP_SCALE@ * step_$order / 20"
    } else {
        lappend lines "let tstep = @STEP_SCALE@ * ramp / 20"
    }
    lappend lines "let tfinal = ceil(t2 / tstep + 10) * tstep"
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
    lappend lines {tran $&tstep $&tfinal}
    set direction [expr {[dict get $case finish] ? "rise" : "fall"}]
    set threshold [betherm::characterise::volts $context input_threshold_pct_$direction]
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
    lappend lines {destroy $curplot}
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

proc betherm::sequential::timing_deck {context description arc unit slews loads {step_scale 1}} {
    set pin [dict get $arc pin]
    set cases {}
    foreach case [dict get $unit cases] order {first second} {
        if {$case eq ""} break
        lappend cases [case_lines $context $description $case $order $pin 4]
    }
    set values [common $context $description "[dict get $arc related] to $pin"]
    set values [seeds $context $description [dict get $unit cases] $values]
    dict set values PIN $pin
    dict set values OTHER_LOADS [other_loads $description $pin]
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

# Input power and pin capacitance, over the slews at the first load
proc betherm::sequential::input_deck {context description unit slews loads} {
    set pin [dict get $unit pin]
    set cases {}
    foreach case [dict get $unit cases] order {first second} {
        lappend cases [case_lines $context $description $case $order $pin 4 0]
    }
    set values [common $context $description "$pin input power"]
    set values [seeds $context $description [dict get $unit cases] $values]
    set outputs [dict get $description outputs]
    dict set values PIN [lindex $outputs 0]
    dict set values OTHER_LOADS [other_loads $description [lindex $outputs 0]]
    dict set values SOURCES [sources $description]
    dict set values RAMPS [betherm::characterise::ramps $context $slews]
    dict set values LOADS [farads $context [lrange $loads 0 0]]
    dict set values GUESS $betherm::characterise::guess
    dict set values GUESS_STEP $betherm::characterise::guess_step
    dict set values CASES [string map {@STEP_SCALE@ 1} [join $cases \n]]
    betherm::ngspice::fill sequential $values
}

proc betherm::sequential::leakage_deck {context description} {
    variable phases
    set pins [pins $description]
    set vdd [dict get $context vdd]
    set inputs [dict get $description inputs]
    set nodes [concat {*}[dict values [dict get $description latches]]]
    set lines {}
    set index 0
    set end [expr {[lindex $phases end] + 2e-9}]
    foreach state [leakage_states $description] {
        set stored [dict get $state Q]
        set sides [dict remove $state Q]
        lappend lines "* [condition $state]"
        lappend lines {*}[alter_levels $pins $inputs $stored $sides $vdd]
        lappend lines reset "option temp = [dict get $context temp]" "tran 10p [format %g $end]"
        foreach node $nodes {
            lappend lines "meas tran clocked_$node find v(xdut.$node) at=[format %g [expr {$end - 1e-12}]]"
        }
        foreach node $nodes {
            lappend lines "alterparam ns_$node = \$&clocked_$node"
        }
        lappend lines {destroy $curplot}
        # The operating point holds every input at its final level
        foreach pin $inputs {
            set level [expr {[lindex [levels $pins $pin $stored $sides] end] ? $vdd : 0}]
            for {set k 0} {$k <= 4} {incr k} {
                lappend lines "alterparam lv_${pin}_$k = $level"
            }
        }
        lappend lines reset "option temp = [dict get $context temp]" op
        set power "$vdd * i(vdd)"
        foreach pin $inputs {
            if {[dict get $sides $pin]} {
                append power " + $vdd * i(v$pin)"
            }
        }
        lappend lines "let power = -($power)" "let supply = -i(vdd)" \
            "echo \"leakage_$index = \$&power\"" "echo \"supply_$index = \$&supply\""
        foreach node [concat $nodes [dict get $description outputs]] {
            set probe [expr {$node in [dict get $description outputs] ? "v($node)" : "v(xdut.$node)"}]
            lappend lines "let level = $probe" "echo \"node_${index}_$node = \$&level\""
        }
        lappend lines {destroy $curplot}
        incr index
    }
    set values [common $context $description leakage]
    dict set values LEVELS [level_parameters $inputs]
    dict set values OPTIONS "$betherm::characterise::options abstol=1e-16"
    dict set values SOURCES [join [lmap pin $inputs {parameter_source $pin}] \n]
    dict set values LOADS [join [lmap output [dict get $description outputs] {string cat "cload_$output $output 0 1f"}] \n]
    dict set values NODESETS [join [lmap node $nodes {string cat "ns_$node=0"}] " "]
    dict set values NODESET_LINE [join [lmap node $nodes {string cat "v(xdut.$node)=\{ns_$node\}"}] " "]
    dict set values STATES [join $lines \n]
    betherm::ngspice::fill sequential_leakage $values
}

# CONSTRAINTS

# Constraint tables of a flip-flop, in Liberty's terms
proc betherm::sequential::constraints {description} {
    set pins [pins $description]
    dict with pins {}
    list \
        [dict create pin $data related $clock type setup_rising group rise_constraint kind setup direction rise] \
        [dict create pin $data related $clock type setup_rising group fall_constraint kind setup direction fall] \
        [dict create pin $data related $clock type hold_rising group rise_constraint kind hold direction rise stored other] \
        [dict create pin $data related $clock type hold_rising group fall_constraint kind hold direction fall stored other] \
        [dict create pin $reset related $clock type recovery_rising group rise_constraint kind recovery direction rise] \
        [dict create pin $reset related $clock type removal_rising group rise_constraint kind removal direction rise] \
        [dict create pin $clock related $clock type min_pulse_width group rise_constraint kind pulse direction rise] \
        [dict create pin $clock related $clock type min_pulse_width group fall_constraint kind pulse direction fall] \
        [dict create pin $reset related $reset type min_pulse_width group fall_constraint kind pulse direction fall clock_level 0] \
        [dict create pin $reset related $reset type min_pulse_width group fall_constraint kind pulse direction fall clock_level 1]
}

proc betherm::sequential::constraint_name {constraint} {
    set name "[dict get $constraint type]_[dict get $constraint pin]_[dict get $constraint group]"
    if {[dict exists $constraint clock_level]} {
        append name _CLK[dict get $constraint clock_level]
    }
    return $name
}

# A hold starts with the other value stored, so the clock captures the old value with an
# output edge, and the data edge must not slow it or turn it back
proc betherm::sequential::other {constraint} {
    expr {[dict exists $constraint stored] && [dict get $constraint stored] eq "other"}
}

# Pass rule of a constraint: the new value captured in time, or the value kept
proc betherm::sequential::rule {constraint} {
    if {[dict get $constraint kind] in {hold removal} && ![other $constraint]} {
        return glitch
    }
    return pushout
}

# Straight ramp from a level to another, starting at a time of the control script
proc betherm::sequential::ramp_points {time ramp from to} {
    list $time $from "$time+$ramp" $to
}

# A pulse of width w between its 50% points on ramps of length rc. A pulse shorter than
# its ramp turns at the height where the two ramps meet, so the 50% points stay w apart.
proc betherm::sequential::pulse_points {time ramp base peak} {
    set top "$base+($peak-$base)*min(1,($ramp+w)/(2*$ramp))"
    list $time $base "$time+min($ramp,($ramp+w)/2)" $top "$time+max(w,($ramp+w)/2)" $top "$time+w+$ramp" $base
}

# Sources, capture offset, relaxed offset, output and launch of one constraint kind.
# x is the searched offset: for setup and recovery the time from the pin's 50% point to
# the clock's, for hold and removal from the clock's to the pin's, for a pulse its width. Each source is a list of pwl
# points, times and levels as expressions of the control script.
proc betherm::sequential::constraint_setup {context description constraint} {
    variable phases
    set pins [pins $description]
    set vdd [dict get $context vdd]
    set clock [dict get $pins clock]
    set data [dict get $pins data]
    set reset [dict get $pins reset]
    set kind [dict get $constraint kind]
    set direction [dict get $constraint direction]
    lassign [lmap at $phases {format %g $at}] capture release late later
    set pulse [list 0 0 $capture 0 "$capture+edge" $vdd $release $vdd "$release+edge" 0]
    set start [expr {[lindex $phases 3] + 200e-12}]
    set new [expr {$direction eq "rise" ? 1 : 0}]
    set old [expr {!$new}]
    set sources {}
    switch -- $kind {
        setup - hold {
            dict set sources $clock [concat $pulse [ramp_points tc rc 0 $vdd]]
            dict set sources $reset [list 0 $vdd]
            if {[other $constraint]} {
                # The preamble stores the new value, and D returns to the old one before the clock
                dict set sources $data [concat [list 0 [expr {$new * $vdd}] $late [expr {$new * $vdd}] \
                    "$late+edge" [expr {$old * $vdd}]] [ramp_points td rd [expr {$old * $vdd}] [expr {$new * $vdd}]]]
                set output [dict create rise $old value $old stored $new]
            } else {
                dict set sources $data [concat [list 0 [expr {$old * $vdd}]] [ramp_points td rd [expr {$old * $vdd}] [expr {$new * $vdd}]]]
                set output [dict create rise $new value $new stored $old]
            }
        }
        recovery - removal {
            dict set sources $clock [concat $pulse [ramp_points tc rc 0 $vdd]]
            dict set sources $data [list 0 $vdd]
            dict set sources $reset [concat [list 0 0] [ramp_points td rd 0 $vdd]]
            set output [dict create rise 1 value 1 stored 0]
        }
        pulse {
            if {[dict get $constraint pin] eq $clock && $direction eq "rise"} {
                dict set sources $clock [concat $pulse [pulse_points tc rc 0 $vdd]]
                dict set sources $data [list 0 0 $late 0 "$late+edge" $vdd]
                dict set sources $reset [list 0 $vdd]
                set output [dict create rise 1 value 1 stored 0]
            } elseif {[dict get $constraint pin] eq $clock} {
                dict set sources $clock [concat $pulse [list $late 0 "$late+edge" $vdd] [pulse_points tc rc $vdd 0]]
                dict set sources $data [list 0 0 $later 0 "$later+edge" $vdd]
                dict set sources $reset [list 0 $vdd]
                set output [dict create rise 1 value 1 stored 0]
            } else {
                # With CLK high the master is closed, so the pulse must clear it as well as the slave
                if {[dict get $constraint clock_level]} {
                    dict set sources $clock [lrange $pulse 0 5]
                } else {
                    dict set sources $clock $pulse
                }
                dict set sources $data [list 0 $vdd]
                dict set sources $reset [concat [list 0 $vdd] [pulse_points tc rc $vdd 0]]
                set output [dict create rise 0 value 0 stored 1]
            }
        }
        default {
            error "unknown constraint kind $kind"
        }
    }
    # The netlist holds each source at its first level, and every probe sets its points
    set lines {}
    set alters {}
    foreach pin [dict get $description inputs] {
        set points [dict get $sources $pin]
        lappend lines [hold_source $pin [lindex $points 1]]
        lappend alters {*}[alter_source $pin $points]
    }
    dict create sources [join $lines \n] alters $alters output $output start $start
}

# Probe lines: times from x, transient, the levels read and the pass rule
proc betherm::sequential::probe_lines {context description constraint setup} {
    variable pushout
    variable glitch
    variable settled
    set vdd [dict get $context vdd]
    set pins [pins $description]
    set q [dict get $pins state]
    set kind [dict get $constraint kind]
    set start [format %g [dict get $setup start]]
    set output [dict get $setup output]
    set rising [dict get $output rise]
    set edge [expr {$rising ? "rise" : "fall"}]
    set threshold [betherm::characterise::volts $context output_threshold_pct_$edge]
    set lines {}
    switch -- $kind {
        setup - recovery {
            lappend lines "let t_launch = $start + max(rc / 2, x + rd / 2)" \
                "let tc = t_launch - rc / 2" "let td = t_launch - x - rd / 2" \
                "let t_from = min(tc, td)" "let t_end = t_launch + 3 * dref"
            set trigger "v([dict get $constraint related]) val=[betherm::characterise::volts $context input_threshold_pct_rise] td=\$&tc rise=1"
        }
        hold - removal {
            lappend lines "let t_launch = $start + max(rc / 2, rd / 2 - x)" \
                "let tc = t_launch - rc / 2" "let td = t_launch + x - rd / 2" \
                "let t_from = min(tc, td)" "let t_end = max(t_launch + rc / 2, td + rd) + 3 * dref"
            set trigger "v([dict get $constraint related]) val=[betherm::characterise::volts $context input_threshold_pct_rise] td=\$&tc rise=1"
        }
        pulse {
            set pin [dict get $constraint pin]
            set clock [dict get $pins clock]
            if {$pin eq $clock && [dict get $constraint direction] eq "fall"} {
                lappend lines "let tc = $start" "let t_launch = tc + rc / 2 + x"
                set trigger "v($pin) val=[betherm::characterise::volts $context input_threshold_pct_rise] td=\$&tc rise=1"
            } elseif {$pin eq $clock} {
                lappend lines "let tc = $start" "let t_launch = tc + rc / 2"
                set trigger "v($pin) val=[betherm::characterise::volts $context input_threshold_pct_rise] td=\$&tc rise=1"
            } else {
                lappend lines "let tc = $start" "let t_launch = tc + rc / 2"
                set trigger "v($pin) val=[betherm::characterise::volts $context input_threshold_pct_fall] td=\$&tc fall=1"
            }
            lappend lines "let td = tc" "let t_from = tc" "let t_end = max(tc + x + rc, t_launch) + 3 * dref" \
                "let w = x"
        }
    }
    lappend lines "let t_read = t_launch + [expr {1 + $pushout}] * dref" \
        "let t_stop = ceil(t_end / tstep + 2) * tstep"
    lappend lines {*}[dict get $setup alters]
    lappend lines {tran $&tstep $&t_stop} \
        "meas tran q_read find v($q) at=\$&t_read" "meas tran q_end find v($q) at=\$&t_end"
    # Captured: the output ends within the settle share of the new rail
    set band [expr {$settled * 10 * $vdd}]
    if {[dict get $output value]} {
        lappend lines "let const.captured = q_end gt [expr {$vdd - $band}]"
        set early "q_read gt $threshold"
    } else {
        lappend lines "let const.captured = q_end lt $band"
        set early "q_read lt $threshold"
    }
    switch -- [rule $constraint] {
        pushout {
            lappend lines "let const.pass = captured and ($early)"
        }
        glitch {
            set limit [expr {$glitch * $vdd}]
            if {[dict get $output stored]} {
                lappend lines "meas tran q_far min v($q) from=\$&t_from to=\$&t_end" \
                    "let const.pass = q_far gt [expr {$vdd - $limit}]"
            } else {
                lappend lines "meas tran q_far max v($q) from=\$&t_from to=\$&t_end" \
                    "let const.pass = q_far lt $limit"
            }
        }
    }
    lappend lines "if reference = 1" \
        "  meas tran d_probe trig $trigger targ v($q) val=$threshold td=\$&tc $edge=1" \
        "  let const.dref = d_probe" "end" "let const.probes = probes + 1" {destroy $curplot}
    join [lmap line $lines {string cat "      " $line}] \n
}

# Options set the first centre, the half widths and the resolution, so that a direct run
# at a written value is the same deck with a bracket of plus and minus 2 ps and no step
proc betherm::sequential::constraint_deck {context description constraint related_slews constrained_slews loads args} {
    variable relaxed
    variable half
    variable full
    variable resolution
    variable steps
    variable guess_delay
    set options [dict merge [dict create -centre 0 -half $half -full $full -resolution $resolution -scale 1] $args]
    set step_scale [dict get $options -scale]
    set setup [constraint_setup $context $description $constraint]
    set kind [dict get $constraint kind]
    set far "((rc + rd) / 2 + [format %g $relaxed])"
    switch -- $kind {
        setup - recovery { set capture $far ; set pass $far ; set floor -1 }
        hold - removal {
            set capture [expr {[other $constraint] ? $far : "-$far"}]
            set pass $far
            set floor -1
        }
        pulse { set capture "(rc + [format %g $relaxed])" ; set pass $capture ; set floor 0 }
    }
    set load [lindex [farads $context $loads] 0]
    set values [common $context $description "[constraint_name $constraint]"]
    dict unset values SETTLE
    dict unset values PREAMBLE
    dict set values SOURCES [dict get $setup sources]
    dict set values LOADS [join [lmap output [dict get $description outputs] {string cat "cload_$output $output 0 $load"}] \n]
    dict set values RELATED_RAMPS [betherm::characterise::ramps $context $related_slews]
    dict set values CONSTRAINED_RAMPS [betherm::characterise::ramps $context $constrained_slews]
    dict set values GUESS_STEP $betherm::characterise::guess_step
    dict set values GUESS_DELAY [format %g $guess_delay]
    dict set values CAPTURE $capture
    # Hold and removal pass far on the other side of the clock from their capture
    set relaxed_run {}
    if {[rule $constraint] eq "glitch"} {
        set relaxed_run [join [list "  let x = $pass" [probe_lines $context $description $constraint $setup] \
            "  if pass = 0" {    echo "Error: relaxed probe at related slew $&j fails"} "    quit" "  end"] \n]
    }
    dict set values RELAXED_RUN $relaxed_run
    dict set values FIRST_CENTRE [format %g [dict get $options -centre]]
    dict set values FLOOR $floor
    dict set values HALF [format %g [dict get $options -half]]
    dict set values FULL [format %g [dict get $options -full]]
    dict set values RESOLUTION [format %g [dict get $options -resolution]]
    dict set values STEPS $steps
    dict set values STEP_SCALE $step_scale
    dict set values PROBE [probe_lines $context $description $constraint $setup]
    betherm::ngspice::fill constraint $values
}

proc betherm::sequential::constraint_expect {related_slews constrained_slews} {
    set names {}
    for {set j 0} {$j < [llength $related_slews]} {incr j} {
        lappend names reference_$j
        for {set i 0} {$i < [llength $constrained_slews]} {incr i} {
            lappend names constraint_${i}_$j steps_${i}_$j
        }
    }
    return $names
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
            }
        }
    }
    return $names
}

proc betherm::sequential::input_expect {description slews} {
    set names {}
    foreach order {first second} {
        foreach node [latch_nodes $description] {
            lappend names preamble_${order}_$node
        }
    }
    for {set i 0} {$i < [llength $slews]} {incr i} {
        foreach order {first second} {
            lappend names supply_${order}_${i}_0 input_${order}_${i}_0 window_${order}_${i}_0
            foreach output [dict get $description outputs] {
                lappend names stored_${order}_${output}_${i}_0 settled_${order}_${output}_${i}_0
            }
        }
    }
    return $names
}

proc betherm::sequential::constraint_slews {context constraint} {
    set template [dict get $context header template CONSTRAINT]
    set related [dict get $template index_2]
    set constrained [dict get $template index_1]
    # A pulse has one axis, its own pin's slew
    if {[dict get $constraint kind] eq "pulse"} {
        return [list [dict get $template index_1] [lrange $constrained 0 0]]
    }
    list $related $constrained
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
    foreach constraint [constraints $description] {
        lassign [constraint_slews $context $constraint] related constrained
        lappend jobs [dict create name $library/$cell/constraint/[constraint_name $constraint] \
            deck [constraint_deck $context $description $constraint $related $constrained $loads] \
            expect [constraint_expect $related $constrained]]
    }
    foreach unit [input_units $description] {
        lappend jobs [dict create name $library/$cell/input/[input_name $unit] \
            deck [input_deck $context $description $unit $slews $loads] \
            expect [input_expect $description $slews]]
    }
    set expect {}
    set count [llength [leakage_states $description]]
    set nodes [concat {*}[dict values [dict get $description latches]] [dict get $description outputs]]
    for {set index 0} {$index < $count} {incr index} {
        lappend expect leakage_$index supply_$index
        foreach node $nodes {
            lappend expect node_${index}_$node
        }
    }
    lappend jobs [dict create name $library/$cell/leakage deck [leakage_deck $context $description] expect $expect]
    return $jobs
}

# TABLES OF ONE FLIP-FLOP

# A state as a leakage state names it: inputs in the cell's order, then Q
proc betherm::sequential::normal {description state} {
    set found {}
    foreach pin [concat [dict get $description inputs] Q] {
        dict set found $pin [dict get $state $pin]
    }
    return $found
}

# Rail check of every latch node and output in every leakage state
proc betherm::sequential::rail_check {description values vdd} {
    variable rail
    set pins [pins $description]
    set nodes [concat {*}[dict values [dict get $description latches]]]
    set index 0
    foreach state [leakage_states $description] {
        foreach node $nodes {
            set level [dict get $values node_${index}_$node]
            if {$level > $rail * $vdd && $level < (1 - $rail) * $vdd} {
                error "leakage state [condition $state]: latch node $node at [format %.3g $level] V, between the rails"
            }
        }
        foreach output [dict get $description outputs] {
            set want [expr {[level $pins $output [dict get $state Q]] ? $vdd : 0.0}]
            set level [dict get $values node_${index}_$output]
            if {abs($level - $want) > $rail * $vdd} {
                error "leakage state [condition $state]: $output at [format %.3g $level] V, not the stored value"
            }
        }
        incr index
    }
}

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

proc betherm::sequential::leakage_table {description values} {
    set states {}
    set index 0
    foreach state [leakage_states $description] {
        lappend states [dict create when [condition $state] value [dict get $values leakage_$index] \
            supply [dict get $values supply_$index] state $state]
        incr index
    }
    return $states
}

proc betherm::sequential::leak {description leakage state} {
    set state [normal $description $state]
    foreach entry $leakage {
        if {[dict get $entry state] eq $state} {
            return [dict get $entry supply]
        }
    }
    error "no leakage state [condition $state]"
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
        set leaks [list [leak $description $leakage [dict get $case before]] [leak $description $leakage [dict get $case after]]]
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set at ${i}_$j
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

# Input power and pin capacitance of one passive unit
proc betherm::sequential::input_tables {context description unit values leakage slews} {
    set vdd [dict get $context vdd]
    set pins [pins $description]
    set band [expr {$betherm::sequential::settled * $vdd}]
    set found [dict create pin [dict get $unit pin] when [dict get $unit when]]
    foreach case [dict get $unit cases] order {first second} kind {rise_power fall_power} {
        preamble_check $description $values $order $vdd
        set leaks [list [leak $description $leakage [dict get $case before]] [leak $description $leakage [dict get $case after]]]
        set row {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            foreach output [dict get $description outputs] {
                set want [expr {[level $pins $output [dict get $case stored]] ? $vdd : 0.0}]
                foreach name {stored settled} {
                    set level [dict get $values ${name}_${order}_${output}_${i}_0]
                    if {abs($level - $want) > $band} {
                        error "input [dict get $unit pin]: $output at [format %.4g $level] V, not held at its stored value, slew $i"
                    }
                }
            }
            set window [dict get $values window_${order}_${i}_0]
            lappend row [betherm::characterise::energy $vdd [dict get $values supply_${order}_${i}_0] $window {*}$leaks 0 fall]
        }
        dict set found $kind $row
    }
    dict set found rise_capacitance [expr {abs([dict get $values input_first_0_0]) / $vdd}]
    dict set found fall_capacitance [expr {abs([dict get $values input_second_0_0]) / $vdd}]
    return $found
}

proc betherm::sequential::constraint_table {constraint values related constrained} {
    set rows {}
    for {set i 0} {$i < [llength $constrained]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $related]} {incr j} {
            lappend row [dict get $values constraint_${i}_$j]
        }
        lappend rows $row
    }
    set entry [dict merge $constraint [dict create values $rows]]
    if {[dict get $constraint kind] eq "pulse"} {
        dict set entry index_1 $related
        dict set entry values [list [lindex $rows 0]]
    } else {
        dict set entry index_1 $constrained
        dict set entry index_2 $related
    }
    return $entry
}

# Entry by entry the larger of two tables of one constraint
proc betherm::sequential::larger {one two} {
    set rows {}
    foreach a [dict get $one values] b [dict get $two values] {
        lappend rows [lmap x $a y $b {expr {max($x, $y)}}]
    }
    dict replace $one values $rows
}

proc betherm::sequential::cell_table {context description slews loads results} {
    set cell [dict get $description name]
    set library [dict get $context name]
    set vdd [dict get $context vdd]
    betherm::characterise::check_results $library $cell $results
    set values [dict get $results $library/$cell/leakage values]
    rail_check $description $values $vdd
    set leakage [leakage_table $description $values]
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
    foreach unit [input_units $description] {
        set name [input_name $unit]
        if {[catch {input_tables $context $description $unit \
                [dict get $results $library/$cell/input/$name values] $leakage $slews} entry]} {
            error "input $name: $entry"
        }
        lappend inputs $entry
        dict lappend capacitance [dict get $unit pin] [dict get $entry rise_capacitance] [dict get $entry fall_capacitance]
    }

    # CONSTRAINTS
    # Tables of one Liberty group merge entry by entry into the larger
    set groups {}
    foreach constraint [constraints $description] {
        lassign [constraint_slews $context $constraint] related constrained
        set entry [constraint_table $constraint \
            [dict get $results $library/$cell/constraint/[constraint_name $constraint] values] $related $constrained]
        set key [lmap name {pin type group} {dict get $constraint $name}]
        if {[dict exists $groups $key]} {
            set entry [larger [dict get $groups $key] $entry]
        }
        dict set groups $key $entry
    }
    set constraints [lmap entry [dict values $groups] {dict remove $entry stored clock_level}]

    dict set table arcs $arcs
    dict set table input_power $inputs
    dict set table constraints $constraints
    dict set table pins [betherm::characterise::pin_capacitance $capacitance]
    dict set table max_capacitance [betherm::characterise::least_capacitance $limits]
    dict set table leakage [lmap state $leakage {dict create when [dict get $state when] value [dict get $state value]}]
    return $table
}
