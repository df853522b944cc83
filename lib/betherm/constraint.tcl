namespace eval betherm::constraint {
    # CONSTRAINT SEARCH
    variable half 64e-12
    variable full 2048e-12
    variable resolution 0.25e-12
    # The full range of 4,096 ps halves to the resolution in 14 steps
    variable steps 14
    # Probe step as a share of the relaxed delay, at every related slew. At each slew of the
    # header's template a fifth is the largest step we ran whose halving moved no entry of the
    # typ anchors by more than 0.25 ps.
    variable step_share 0.2
    # Regula falsi on the read margins, and the probe step as a share of the rule's. The
    # reference of a change of method bisects at a finer step.
    variable falsi 1
    variable probe_scale 1
    # Pass rule: clock-to-output within 10% of its relaxed value, glitch under 10% of the supply
    variable pushout 0.10
    variable glitch 0.10
    # Relaxed offset past both ramps, and the first guess of a relaxed delay
    variable relaxed 1e-9
    variable guess_delay 1e-9
    # Start of the measured edges, from the DC point that the preamble seeded
    variable start 10e-12
    # ngspice's relative tolerance in a probe. At the timing decks' 1e-4 the step had to
    # fall below a 160th of the relaxed delay before halving it stopped moving entries.
    variable reltol 1e-7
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

# Liberty table of a constraint, which the RESET_B pulse widths at either clock level share
proc betherm::constraint::table_name {constraint} {
    join [lmap key {type pin group} {dict get $constraint $key}] _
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

# Sources, output and launch of one constraint kind. Each pin has a preamble, which clocks
# the stored value in and leaves the pin at its level before the measured edges, and the
# edges of a probe, which start from the DC point at those levels. x is the searched offset:
# for setup and recovery the time from the pin's 50% point to the clock's, for hold and
# removal from the clock's to the pin's, for a pulse its width. Each is a list of pwl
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
    set new [expr {$direction eq "rise" ? $vdd : 0}]
    set old [expr {$direction eq "rise" ? 0 : $vdd}]
    set preambles [dict create $clock $pulse $data [list 0 $vdd] $reset [list 0 $vdd]]
    set edges [dict create $clock {} $data {} $reset {}]
    switch -- $kind {
        setup - hold {
            dict set edges $clock [ramp_points tc rc 0 $vdd]
            dict set edges $data [ramp_points td rd $old $new]
            if {[other $constraint]} {
                # The preamble stores the new value, and D returns to the old one before the clock
                dict set preambles $data [list 0 $new $late $new "$late+edge" $old]
                set output [dict create rise [expr {$old > 0}] value [expr {$old > 0}] stored [expr {$new > 0}]]
            } else {
                dict set preambles $data [list 0 $old]
                set output [dict create rise [expr {$new > 0}] value [expr {$new > 0}] stored [expr {$old > 0}]]
            }
        }
        recovery - removal {
            dict set edges $clock [ramp_points tc rc 0 $vdd]
            dict set preambles $reset [list 0 0]
            dict set edges $reset [ramp_points td rd 0 $vdd]
            set output [dict create rise 1 value 1 stored 0]
        }
        pulse {
            if {[dict get $constraint pin] eq $clock && $direction eq "rise"} {
                dict set edges $clock [pulse_points tc rc 0 $vdd]
                dict set preambles $data [list 0 0 $late 0 "$late+edge" $vdd]
                set output [dict create rise 1 value 1 stored 0]
            } elseif {[dict get $constraint pin] eq $clock} {
                dict set preambles $clock [concat $pulse [list $late 0 "$late+edge" $vdd]]
                dict set edges $clock [pulse_points tc rc $vdd 0]
                dict set preambles $data [list 0 0 $later 0 "$later+edge" $vdd]
                set output [dict create rise 1 value 1 stored 0]
            } else {
                # With CLK high the master is closed, so the pulse must clear it as well as the slave
                if {[dict get $constraint clock_level]} {
                    dict set preambles $clock [lrange $pulse 0 5]
                }
                dict set edges $reset [pulse_points tc rc $vdd 0]
                set output [dict create rise 0 value 0 stored 1]
            }
        }
        default {
            error "unknown constraint kind $kind"
        }
    }
    # The netlist holds each source at its first level, and the preamble and every probe
    # set their points
    set lines {}
    set preamble {}
    set alters {}
    foreach pin [dict get $description inputs] {
        set points [dict get $preambles $pin]
        lappend lines [betherm::sequential::hold_source $pin [lindex $points 1]]
        lappend preamble {*}[betherm::sequential::alter_source $pin $points]
        lappend alters {*}[betherm::sequential::alter_source $pin [concat [list 0 [lindex $points end]] [dict get $edges $pin]]]
    }
    dict create sources [join $lines \n] preamble $preamble alters $alters output $output \
        start $betherm::constraint::start
}

# Preamble of a constraint job: it clocks the stored value in and moves the inputs to their
# levels before the measured edges. The latch levels at its end seed the operating point
# from which every probe starts, and they take a reset.
proc betherm::constraint::preamble_lines {description stimulus} {
    set end [format %g [expr {[lindex $betherm::sequential::phases end] + 1e-9}]]
    set lines [list "* PREAMBLE"]
    foreach node [betherm::sequential::latch_nodes $description] {
        lappend lines "let seed_$node = 0"
    }
    lappend lines {*}[dict get $stimulus preamble] "tran 10p $end"
    foreach node [betherm::sequential::latch_nodes $description] {
        lappend lines "meas tran clocked_$node find v(xdut.$node) at=[format %g [expr {$end - 1e-12}]]" \
            "let const.seed_$node = clocked_$node" "echo \"preamble_constraint_$node = \$&clocked_$node\""
    }
    lappend lines {destroy $curplot}
    foreach node [betherm::sequential::latch_nodes $description] {
        lappend lines "alterparam ns_$node = \$&seed_$node"
    }
    lappend lines reset
    join $lines \n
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
    # Captured: the output ends within the settle share of the new rail. The read margin is
    # the output level at the read time past its threshold, positive when the probe passes.
    set band [expr {$betherm::sequential::settled * 10 * $vdd}]
    if {[dict get $output value]} {
        lappend lines "let const.captured = q_end gt [expr {$vdd - $band}]" "let const.margin = q_read - $threshold"
    } else {
        lappend lines "let const.captured = q_end lt $band" "let const.margin = $threshold - q_read"
    }
    # A level within the settle share of a rail says which side the probe lies on but not
    # how far, so such a probe gives no margin, and bisection places the next one
    set rail [expr {$betherm::sequential::settled * $vdd}]
    set inside "(level gt $rail) and (level lt [expr {$vdd - $rail}])"
    switch -- [rule $constraint] {
        pushout {
            # An output that reads past its threshold but misses its rail at the end fails
            # with no margin, as its level says nothing of the distance to the boundary
            lappend lines "let const.pass = captured and (margin gt 0)" \
                "let level = q_read" "let const.known = (captured or (margin le 0)) and $inside"
        }
        glitch {
            set limit [expr {$glitch * $vdd}]
            if {[dict get $output stored]} {
                lappend lines "meas tran q_far min v($q) from=\$&t_from to=\$&t_end" \
                    "let const.margin = q_far - [expr {$vdd - $limit}]"
            } else {
                lappend lines "meas tran q_far max v($q) from=\$&t_from to=\$&t_end" \
                    "let const.margin = $limit - q_far"
            }
            lappend lines "let const.pass = margin gt 0" "let level = q_far" "let const.known = $inside"
        }
    }
    lappend lines "if reference = 1" \
        "  meas tran d_probe trig $trigger targ v($q) val=$threshold td=\$&tc $edge=1" \
        "  let const.dref = d_probe" "end" "let const.probes = probes + 1" {destroy $curplot}
    join [lmap line $lines {string cat "      " $line}] \n
}

# Search of a reference build: the probe step's scale, the resolution in seconds, regula
# falsi on or off and ngspice's relative tolerance. The step limit follows the resolution, as
# the halvings of the full range.
proc betherm::constraint::configure {scale resolution falsi reltol} {
    variable full
    variable steps
    set betherm::constraint::probe_scale $scale
    set betherm::constraint::resolution $resolution
    set betherm::constraint::falsi $falsi
    set betherm::constraint::reltol $reltol
    set steps [expr {int(ceil(log(2 * $full / $resolution) / log(2) - 1e-9))}]
}

# Share of the relaxed delay that each related slew's probes step by
proc betherm::constraint::step_shares {slews} {
    variable step_share
    lmap slew $slews {
        if {![string is double -strict $slew] || $slew <= 0} {
            error "related slew '$slew' is not a positive number of ns"
        }
        set step_share
    }
}

# Lines that print each probe of an entry: its offset, whether it passed and its margin
proc betherm::constraint::record_lines {} {
    set lines {"let count = count + 1"}
    foreach {name vector} {offset x passed pass margin margin} {
        lappend lines "echo \"${name}_{\$&i}_{\$&j}_{\$&count} = \$&$vector\""
    }
    join [lmap line $lines {string cat "      " $line}] \n
}

# Options set the first centre, the half widths, the resolution and its step limit, the
# probe step's scale and whether regula falsi runs, so that a direct run at a written value
# is the same deck probing its centre and one end with no step after them, and the
# reference of a change of method bisects to a finer resolution at a finer step
proc betherm::constraint::deck {context description constraint related_slews constrained_slews loads args} {
    variable relaxed
    variable half
    variable full
    variable resolution
    variable steps
    variable probe_scale
    variable falsi
    variable guess_delay
    set options [dict merge [dict create -centre 0 -half $half -full $full -resolution $resolution \
        -steps $steps -scale $probe_scale -falsi $falsi] $args]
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
    dict set values OPTIONS "reltol=[format %g $betherm::constraint::reltol]"
    dict set values SOURCES [dict get $stimulus sources]
    set nodes [betherm::sequential::latch_nodes $description]
    dict set values NODESETS [join [lmap node $nodes {string cat "ns_$node=0"}] " "]
    dict set values NODESET_LINE [join [lmap node $nodes {string cat "v(xdut.$node)=\{ns_$node\}"}] " "]
    dict set values PREAMBLE [preamble_lines $description $stimulus]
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
    dict set values STEPS [dict get $options -steps]
    dict set values STEP_SCALE $step_scale
    dict set values STEP_SHARES [step_shares $related_slews]
    dict set values FALSI [expr {[dict get $options -falsi] ? 1 : 0}]
    dict set values PROBE [probe_lines $context $description $constraint $stimulus]
    dict set values RECORD [record_lines]
    betherm::ngspice::fill constraint $values
}

proc betherm::constraint::expect {description related_slews constrained_slews} {
    set names [lmap node [betherm::sequential::latch_nodes $description] {string cat preamble_constraint_$node}]
    for {set j 0} {$j < [llength $related_slews]} {incr j} {
        lappend names reference_$j
        for {set i 0} {$i < [llength $constrained_slews]} {incr i} {
            lappend names constraint_${i}_$j steps_${i}_$j probes_${i}_$j
        }
    }
    return $names
}

# Related and constrained slews of a table's deck, from its index. A pulse has one axis, its
# own pin's slew, which the deck runs as its related slews.
proc betherm::constraint::slews {index constraint} {
    if {[dict get $constraint kind] eq "pulse"} {
        return [list [dict get $index index_1] [lrange [dict get $index index_1] 0 0]]
    }
    list [dict get $index index_2] [dict get $index index_1]
}

# TABLES

# The probes of one entry, as its deck printed them, must bear out the written value: a
# passing probe at that offset with a failing one no more than the resolution below, and
# every probe with its offset, a pass flag and a margin whose sign agrees with the flag
proc betherm::constraint::probes_check {values i j resolution} {
    set at ${i}_$j
    foreach name [list constraint_$at probes_$at] {
        if {![dict exists $values $name]} {
            error "entry $i $j: no $name"
        }
    }
    set written [dict get $values constraint_$at]
    set count [dict get $values probes_$at]
    if {$count != round($count) || $count < 2} {
        error "entry $i $j: probe count $count is no whole number of at least 2"
    }
    set failing ""
    set found 0
    for {set k 1} {$k <= round($count)} {incr k} {
        foreach name {offset passed margin} {
            if {![dict exists $values ${name}_${at}_$k]} {
                error "entry $i $j: probe $k has no $name"
            }
            set $name [dict get $values ${name}_${at}_$k]
        }
        if {$passed != 0 && $passed != 1} {
            error "entry $i $j: probe $k has pass flag $passed"
        }
        if {$passed && $margin <= 0} {
            error "entry $i $j: probe $k passed with a margin of $margin"
        }
        if {$passed && abs($offset - $written) <= 1e-6 * $resolution} {
            set found 1
        }
        if {!$passed && $offset < $written && ($failing eq "" || $offset > $failing)} {
            set failing $offset
        }
    }
    if {!$found} {
        error "entry $i $j: no passing probe at the written [format %.4g $written] s"
    }
    # The deck prints six digits, so each offset may sit half a unit of its last digit off
    if {$failing eq "" || $written - $failing > 1.001 * $resolution + 5e-6 * (abs($written) + abs($failing))} {
        error "entry $i $j: no failing probe within [format %.3g $resolution] s below the written [format %.4g $written] s"
    }
    return [expr {round($count)}]
}

proc betherm::constraint::table {constraint values related constrained} {
    variable resolution
    set rows {}
    for {set i 0} {$i < [llength $constrained]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $related]} {incr j} {
            probes_check $values $i $j $resolution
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

# Entries, probes, widened brackets and job-seconds of a library's constraint searches
proc betherm::constraint::counts {results library} {
    set counts [dict create entries 0 probes 0 widened 0 seconds 0.0]
    dict for {name result} $results {
        lassign [split $name /] owner cell kind
        if {$owner ne $library || $kind ne "constraint"} continue
        dict set counts seconds [expr {[dict get $counts seconds] + [dict get $result seconds]}]
        dict for {key value} [dict get $result values] {
            if {[regexp {^probes_\d+_\d+$} $key]} {
                dict incr counts entries
                dict incr counts probes [expr {round($value)}]
            } elseif {[regexp {^widened_\d+_\d+$} $key] && $value > 0} {
                dict incr counts widened
            }
        }
    }
    return $counts
}

# Entry by entry the larger of two tables of one constraint
proc betherm::constraint::larger {one two} {
    set rows {}
    foreach a [dict get $one values] b [dict get $two values] {
        lappend rows [lmap x $a y $b {expr {max($x, $y)}}]
    }
    dict replace $one values $rows
}
