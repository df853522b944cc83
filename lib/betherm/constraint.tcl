namespace eval betherm::constraint {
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
}

# KINDS

# Constraint tables of a flip-flop, in Liberty's terms
proc betherm::constraint::constraints {description} {
    set pins [betherm::sequential::pins $description]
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

proc betherm::constraint::name {constraint} {
    set name "[dict get $constraint type]_[dict get $constraint pin]_[dict get $constraint group]"
    if {[dict exists $constraint clock_level]} {
        append name _CLK[dict get $constraint clock_level]
    }
    return $name
}

# A hold starts with the other value stored, so the clock captures the old value with an
# output edge, and the data edge must not slow it or turn it back
proc betherm::constraint::other {constraint} {
    expr {[dict exists $constraint stored] && [dict get $constraint stored] eq "other"}
}

# Pass rule of a constraint: the new value captured in time, or the value kept
proc betherm::constraint::rule {constraint} {
    if {[dict get $constraint kind] in {hold removal} && ![other $constraint]} {
        return glitch
    }
    return pushout
}

# SOURCES

# Straight ramp from a level to another, starting at a time of the control script
proc betherm::constraint::ramp_points {time ramp from to} {
    list $time $from "$time+$ramp" $to
}

# A pulse of width w between its 50% points on ramps of length rc. A pulse shorter than
# its ramp turns at the height where the two ramps meet, so the 50% points stay w apart.
proc betherm::constraint::pulse_points {time ramp base peak} {
    set top "$base+($peak-$base)*min(1,($ramp+w)/(2*$ramp))"
    list $time $base "$time+min($ramp,($ramp+w)/2)" $top "$time+max(w,($ramp+w)/2)" $top "$time+w+$ramp" $base
}

# Sources, capture offset, relaxed offset, output and launch of one constraint kind.
# x is the searched offset: for setup and recovery the time from the pin's 50% point to
# the clock's, for hold and removal from the clock's to the pin's, for a pulse its width. Each source is a list of pwl
# points, times and levels as expressions of the control script.
proc betherm::constraint::stimulus {context description constraint} {
    set pins [betherm::sequential::pins $description]
    set vdd [dict get $context vdd]
    set clock [dict get $pins clock]
    set data [dict get $pins data]
    set reset [dict get $pins reset]
    set kind [dict get $constraint kind]
    set direction [dict get $constraint direction]
    lassign [lmap at $betherm::sequential::phases {format %g $at}] capture release late later
    set pulse [list 0 0 $capture 0 "$capture+edge" $vdd $release $vdd "$release+edge" 0]
    set start [expr {[lindex $betherm::sequential::phases 3] + 200e-12}]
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
        lappend lines [betherm::sequential::hold_source $pin [lindex $points 1]]
        lappend alters {*}[betherm::sequential::alter_source $pin $points]
    }
    dict create sources [join $lines \n] alters $alters output $output start $start
}

# DECKS

# Probe lines: times from x, transient, the levels read and the pass rule
proc betherm::constraint::probe_lines {context description constraint stimulus} {
    variable pushout
    variable glitch
    set vdd [dict get $context vdd]
    set pins [betherm::sequential::pins $description]
    set q [dict get $pins state]
    set kind [dict get $constraint kind]
    set start [format %g [dict get $stimulus start]]
    set output [dict get $stimulus output]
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
    lappend lines {*}[dict get $stimulus alters]
    lappend lines {tran $&tstep $&t_stop} \
        "meas tran q_read find v($q) at=\$&t_read" "meas tran q_end find v($q) at=\$&t_end"
    # Captured: the output ends within the settle share of the new rail
    set band [expr {$betherm::sequential::settled * 10 * $vdd}]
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
proc betherm::constraint::deck {context description constraint related_slews constrained_slews loads args} {
    variable relaxed
    variable half
    variable full
    variable resolution
    variable steps
    variable guess_delay
    set options [dict merge [dict create -centre 0 -half $half -full $full -resolution $resolution -scale 1] $args]
    set step_scale [dict get $options -scale]
    set stimulus [stimulus $context $description $constraint]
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
    set load [lindex [betherm::sequential::farads $context $loads] 0]
    set values [betherm::sequential::common $context $description "[name $constraint]"]
    dict unset values SETTLE
    dict unset values PREAMBLE
    dict set values SOURCES [dict get $stimulus sources]
    dict set values LOADS [join [lmap output [dict get $description outputs] {string cat "cload_$output $output 0 $load"}] \n]
    dict set values RELATED_RAMPS [betherm::characterise::ramps $context $related_slews]
    dict set values CONSTRAINED_RAMPS [betherm::characterise::ramps $context $constrained_slews]
    dict set values GUESS_STEP $betherm::characterise::guess_step
    dict set values GUESS_DELAY [format %g $guess_delay]
    dict set values CAPTURE $capture
    # Hold and removal pass far on the other side of the clock from their capture
    set relaxed_run {}
    if {[rule $constraint] eq "glitch"} {
        set relaxed_run [join [list "  let x = $pass" [probe_lines $context $description $constraint $stimulus] \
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
    dict set values PROBE [probe_lines $context $description $constraint $stimulus]
    betherm::ngspice::fill constraint $values
}

proc betherm::constraint::expect {related_slews constrained_slews} {
    set names {}
    for {set j 0} {$j < [llength $related_slews]} {incr j} {
        lappend names reference_$j
        for {set i 0} {$i < [llength $constrained_slews]} {incr i} {
            lappend names constraint_${i}_$j steps_${i}_$j
        }
    }
    return $names
}

proc betherm::constraint::slews {context constraint} {
    set template [dict get $context header template CONSTRAINT]
    set related [dict get $template index_2]
    set constrained [dict get $template index_1]
    # A pulse has one axis, its own pin's slew
    if {[dict get $constraint kind] eq "pulse"} {
        return [list [dict get $template index_1] [lrange $constrained 0 0]]
    }
    list $related $constrained
}

# TABLES

proc betherm::constraint::table {constraint values related constrained} {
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
proc betherm::constraint::larger {one two} {
    set rows {}
    foreach a [dict get $one values] b [dict get $two values] {
        lappend rows [lmap x $a y $b {expr {max($x, $y)}}]
    }
    dict replace $one values $rows
}
