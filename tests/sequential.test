source [file join [file dirname [file normalize [info script]]] common.tcl]

set flop sg13g2_dfrbp_1
set description [betherm::cells::describe $flop]

# ARCS AND STATES

test sequential-arcs-1 {the flip-flop has clock and clear arcs to each output, in Liberty's terms} -body {
    lmap arc [betherm::sequential::arcs $description] {
        list [betherm::cells::arc_key $arc] [dict get $arc type] [dict get $arc sense] [llength [dict get $arc units]] \
            [lmap case [dict get [lindex [dict get $arc units] 0] cases] {dict get $case edge}]
    }
} -result {{CLK-Q rising_edge non_unate 1 {rise fall}} {RESET_B-Q clear positive_unate 2 fall} {CLK-Q_N rising_edge non_unate 1 {fall rise}} {RESET_B-Q_N preset negative_unate 2 rise}}

test sequential-leakage-states-1 {each input state with each stored value it allows, only Q = 0 under reset} -body {
    set states [betherm::retention::states $description]
    list [llength $states] [lmap state [lrange $states 0 2] {betherm::sequential::condition $state}]
} -result {12 {!CLK&!D&!RESET_B&!Q !CLK&!D&RESET_B&!Q !CLK&!D&RESET_B&Q}}

test sequential-constraints-1 {every constraint kind of the flip-flop, with its Liberty group} -body {
    lmap constraint [betherm::constraint::constraints $description] {betherm::constraint::name $constraint}
} -result {setup_rising_D_rise_constraint setup_rising_D_fall_constraint hold_rising_D_rise_constraint hold_rising_D_fall_constraint recovery_rising_RESET_B_rise_constraint removal_rising_RESET_B_rise_constraint min_pulse_width_CLK_rise_constraint min_pulse_width_CLK_fall_constraint min_pulse_width_RESET_B_fall_constraint_CLK0 min_pulse_width_RESET_B_fall_constraint_CLK1}

test sequential-clear-1 {a clear that is no active-low pin is refused} -body {
    betherm::sequential::pins [dict replace $description ff {state IQ inverse IQN next_state D clocked_on CLK clear RESET_B}]
} -returnCodes error -result {clear 'RESET_B' of sg13g2_dfrbp_1 is not an active-low pin}

# RAIL CHECK

# Leakage values with every latch node and output at the rail of its stored value
proc rail_values {vdd} {
    global description
    set values {}
    set index 0
    foreach state [betherm::retention::states $description] {
        set q [dict get $state Q]
        foreach {node level} [list net5 $q net2 [expr {!$q}] net6 [expr {!$q}] net4 $q Q $q Q_N [expr {!$q}]] {
            dict set values node_${index}_$node [expr {$level ? $vdd : 0.0}]
        }
        dict set values leakage_$index 1e-10
        dict set values supply_$index 1e-10
        incr index
    }
    return $values
}

test sequential-rail-1 {a latch node at 15% of the supply fails the job, one at 5% passes} -body {
    set values [rail_values 1.2]
    set near [dict replace $values node_3_net5 [expr {0.05 * 1.2}]]
    set between [dict replace $values node_3_net5 [expr {0.15 * 1.2}]]
    list [betherm::retention::rail_check $description $near 1.2 25] \
        [catch {betherm::retention::rail_check $description $between 1.2 25} message] $message
} -result {{} 1 {leakage state !CLK&D&!RESET_B&!Q at 25 C: latch node net5 at 0.18 V, between the rails}}

test sequential-rail-2 {an output that is not the stored value fails the job} -body {
    betherm::retention::rail_check $description [dict replace [rail_values 1.2] node_2_Q 0.0] 1.2 25
} -returnCodes error -result {leakage state !CLK&!D&RESET_B&Q at 25 C: Q at 0 V, not the stored value}

test sequential-rail-3 {a leakage state with no node level fails} -body {
    betherm::retention::rail_check $description [dict remove [rail_values 1.2] node_5_net2] 1.2 25
} -returnCodes error -match glob -result {key "node_5_net2" not known in dictionary}

# SLOWEST UNIT

test sequential-slowest-1 {the slower unit is written entry by entry, in either order} -body {
    set one [dict create cell_fall {0 {0 1.0 1 4.0}} fall_transition {0 {0 2.0 1 2.0}}]
    set two [dict create cell_fall {0 {0 3.0 1 1.0}} fall_transition {0 {0 1.0 1 5.0}}]
    list [betherm::characterise::slowest [list $one $two]] [betherm::characterise::slowest [list $two $one]]
} -result {{cell_fall {0 {0 3.0 1 4.0}} fall_transition {0 {0 2.0 1 5.0}}} {cell_fall {0 {0 3.0 1 4.0}} fall_transition {0 {0 2.0 1 5.0}}}}

test sequential-input-default-1 {the default input power group holds the larger state, in either order} -body {
    set first [dict create pin D when "CLK" rise_power {1e-15 5e-15} fall_power {2e-15 2e-15}]
    set second [dict create pin D when "!CLK" rise_power {3e-15 1e-15} fall_power {1e-15 4e-15}]
    set scales [dict create time 1e-9 energy 1e-15]
    foreach order [list [list $first $second] [list $second $first]] {
        set table [dict create cell $flop index_1 {0.1 0.2} constraints {} input_power $order]
        set lines [betherm::liberty::sequential_input $table D $scales]
        lappend found [regexp -all -inline {values \("[^"]*"\)} [join [lrange $lines end-2 end-1] " "]]
    }
    set found
} -result [lrepeat 2 {{values ("3, 5")} {values ("2, 4")}}]

test sequential-larger-1 {the two stored values of a hold merge into the larger entry, in either order} -body {
    set one [dict create pin D values {{-1e-10 2e-11} {5e-11 -3e-11}}]
    set two [dict create pin D values {{-2e-10 4e-11} {1e-11 -1e-11}}]
    list [dict get [betherm::constraint::larger $one $two] values] [dict get [betherm::constraint::larger $two $one] values]
} -result {{{-1e-10 4e-11} {5e-11 -1e-11}} {{-1e-10 4e-11} {5e-11 -1e-11}}}

test sequential-constraint-table-1 {a constraint job with an entry missing fails} -body {
    set constraint [lindex [betherm::constraint::constraints $description] 0]
    betherm::constraint::table $constraint {constraint_0_0 1e-10} {0.0186 0.5} {0.0186}
} -returnCodes error -result {key "constraint_0_1" not known in dictionary}

test sequential-constraint-table-2 {a pulse width table has one row over its own pin's slews} -body {
    set constraint [lindex [betherm::constraint::constraints $description] end]
    set entry [betherm::constraint::table $constraint {constraint_0_0 1e-10 constraint_0_1 3e-10} {0.0186 0.5} {0.0186}]
    list [dict get $entry index_1] [dict get $entry values] [dict exists $entry index_2]
} -result {{0.0186 0.5} {{1e-10 3e-10}} 0}

# MISSING RESULTS

test sequential-missing-1 {a timing unit with no stored level fails} -body {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set arc [lindex [betherm::sequential::arcs $description] 0]
    set unit [lindex [dict get $arc units] 0]
    set leakage [betherm::retention::table $description [rail_values 1.2]]
    betherm::sequential::unit_tables $context $description $arc $unit {window_first_0_0 1e-9} $leakage {0.0186} {0.001}
} -returnCodes error -result {key "preamble_first_net6" not known in dictionary}

test sequential-preamble-1 {a latch node left between the rails by the preamble fails the case} -body {
    set values {preamble_first_net6 1.2 preamble_first_net4 0.0 preamble_first_net5 0.6 preamble_first_net2 1.2}
    betherm::sequential::preamble_check $description $values first 1.2
} -returnCodes error -result {first case: latch node net5 at 0.6 V after the preamble, between the rails}

# CONSTRAINT SEARCH

# One entry of setup of D rising at 25 C, smallest slews, with the bracket options given
proc search_job {name args} {
    global description
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set constraint [lindex [betherm::constraint::constraints $description] 0]
    dict create name $name expect {constraint_0_0 steps_0_0} \
        deck [betherm::constraint::deck $context $description $constraint {0.0186} {0.0186} {0.001} {*}$args]
}

test sequential-bracket-1 {a bracket that does not straddle the boundary fails the job, after one widening} -setup {
    scratch bracket
} -body {
    set results [betherm::pool::run [list [search_job narrow -half 1e-12 -full 2e-12]] -jobs 1 -quiet 1]
    list [dict get $results narrow state] [dict get $results narrow reason]
} -result {failed {ngspice: Error: bracket -2E-12 to 2E-12 of entry 0 0 does not straddle the boundary}}

# The centre misses, so the bracket widens to the full range. 4,096 ps halve to 1 ps in 12
# steps, and 4,102 ps need a 13th.
test sequential-steps-1 {a full range of 4,096 ps takes 12 steps, one of 4,102 ps fails on the 13th} -setup {
    scratch steps
} -body {
    set results [betherm::pool::run [list [search_job twelve -half 0.5e-12 -full 2048e-12] \
        [search_job thirteen -half 0.5e-12 -full 2051e-12]] -jobs 2 -quiet 1]
    list [dict get $results twelve values steps_0_0] [dict get $results thirteen state] [dict get $results thirteen reason]
} -result {12.0 failed {ngspice: Error: entry 0 0 needs more than 12 steps}}

# PASS RULE

# The probe of a constraint kind run against a made-up output: Q is an ideal source that
# crosses or lifts where the case puts it, so only the pass rule decides.
proc rule_deck {kind direction output_points x dref} {
    global description
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    foreach constraint [betherm::constraint::constraints $description] {
        if {[dict get $constraint kind] eq $kind && [dict get $constraint direction] eq $direction} break
    }
    set stimulus [betherm::constraint::stimulus $context $description $constraint]
    set probe [betherm::constraint::probe_lines $context $description $constraint $stimulus]
    set lines [list "* pass rule of $kind" [dict get $stimulus sources] "vq Q 0 pwl($output_points)" ".control" \
        "let vdd = 1.2" "let edge = 31p" "let rc = 100p" "let rd = 100p" "let x = $x" "let dref = $dref" \
        "let tstep = 1p" "let reference = 0"]
    foreach name {tc td w pass captured probes t_launch t_read t_end t_stop t_from} {
        lappend lines "let $name = 0"
    }
    lappend lines $probe {echo "pass = $&pass"} .endc .end
    join $lines \n
}

# Setup of D rising at x = 0 and 100 ps ramps launches at 650 ps, so with a relaxed
# delay of 100 ps the output must cross by 760 ps.
test sequential-pushout-1 {a pushout of 9.9% passes and one of 10.1% fails} -setup {
    scratch pushout
} -body {
    set jobs {}
    foreach {name crossing} {inside 759.9e-12 outside 760.1e-12} {
        set points "0 0 [expr {$crossing - 10e-12}] 0 [expr {$crossing + 10e-12}] 1.2"
        lappend jobs [dict create name $name expect pass deck [rule_deck setup rise $points 0 100e-12]]
    }
    set results [betherm::pool::run $jobs -jobs 2 -quiet 1]
    list [dict get $results inside values pass] [dict get $results outside values pass]
} -result {1.0 0.0}

# Removal at x = 0 and 100 ps ramps reads Q from 600 ps on
test sequential-glitch-1 {a glitch of 9.9% of the supply passes removal and one of 10.1% fails} -setup {
    scratch glitch
} -body {
    set jobs {}
    foreach {name share} {inside 0.099 outside 0.101} {
        set peak [expr {$share * 1.2}]
        set points "0 0 700e-12 0 720e-12 $peak 740e-12 0"
        lappend jobs [dict create name $name expect pass deck [rule_deck removal rise $points 0 100e-12]]
    }
    set results [betherm::pool::run $jobs -jobs 2 -quiet 1]
    list [dict get $results inside values pass] [dict get $results outside values pass]
} -result {1.0 0.0}

# STEP OF THE PROBES

# One entry of each kind at constrained slew 0.516 ns and related slew 1.263 ns, found
# again at half the probe step, must move by no more than the 1 ps resolution
foreach kind {setup hold recovery removal pulse} {
    test sequential-step-$kind "halving the probe step moves $kind by 1 ps at most" -setup {
        scratch probe_step
    } -body {
        set context [betherm::characterise::context betherm_typ_1p20V_25C]
        foreach constraint [betherm::constraint::constraints $description] {
            if {[dict get $constraint kind] eq $kind} break
        }
        set slews [dict get $context header template CONSTRAINT index_1]
        if {$kind eq "pulse"} {
            set related [list [lindex $slews 2]]
            set constrained [lrange $slews 0 0]
        } else {
            set related [list [lindex $slews 2]]
            set constrained [list [lindex $slews 1]]
        }
        set jobs {}
        foreach scale {1 0.5} {
            lappend jobs [dict create name $scale expect {constraint_0_0} \
                deck [betherm::constraint::deck $context $description $constraint $related $constrained {0.001} -scale $scale]]
        }
        set results [betherm::pool::run $jobs -jobs 2 -quiet 1]
        set moved [expr {abs([dict get $results 1 values constraint_0_0] - [dict get $results 0.5 values constraint_0_0])}]
        expr {$moved <= 1.001e-12 ? "within" : "moved [format %.1f [expr {$moved * 1e12}]] ps"}
    } -result within
}

# SECOND SIMULATION OF EACH WRITTEN CONSTRAINT

# Value of one constraint table entry as the written Liberty holds it, in seconds
proc written_constraint {library pin type group i j} {
    set file [file join $betherm::root build lib $library.lib]
    if {![file exists $file]} {
        error "no written library $file: run make first"
    }
    set stream [open $file]
    set text [read $stream]
    close $stream
    set start [string first "cell (sg13g2_dfrbp_1)" $text]
    set start [string first "pin ($pin) \{" $text $start]
    set limit [string first "pin (" $text [expr {$start + 1}]]
    set at [string first "timing_type : $type;" $text $start]
    set at [string first "$group (" $text $at]
    if {$start < 0 || $at < 0 || ($limit > 0 && $at > $limit)} {
        error "$library has no $type $group on $pin of sg13g2_dfrbp_1"
    }
    if {![regexp {values \(\s*\\?\s*([^)]*)\)} [string range $text $at end] -> rows]} {
        error "garbled $group of $type on $pin"
    }
    set rows [lmap row [regexp -all -inline {"[^"]*"} $rows] {split [string trim $row {"}] ,}]
    expr {[string trim [lindex $rows $i $j]] * 1e-9}
}

# At constrained slew 0.516 ns and related slew 1.263 ns, so a swapped index shows.
# A pulse width has one axis, and its entry is the third slew. Where tables merge into one
# group, every one must pass above and one must fail below.
set groups {}
foreach constraint [betherm::constraint::constraints $description] {
    dict lappend groups [join [lmap name {type pin group} {dict get $constraint $name}] _] $constraint
}
dict for {name variants} $groups {
    test sequential-direct-$name "$name of the written 25 C library passes 2 ps above and fails 2 ps below" -setup {
        scratch direct
    } -body {
        set library betherm_typ_1p20V_25C
        set context [betherm::characterise::context $library]
        set slews [dict get $context header template CONSTRAINT index_1]
        set first [lindex $variants 0]
        if {[dict get $first kind] eq "pulse"} {
            set value [written_constraint $library [dict get $first pin] [dict get $first type] [dict get $first group] 0 2]
            set related [list [lindex $slews 2]]
            set constrained [lrange $slews 0 0]
        } else {
            set value [written_constraint $library [dict get $first pin] [dict get $first type] [dict get $first group] 1 2]
            set related [list [lindex [dict get $context header template CONSTRAINT index_2] 2]]
            set constrained [list [lindex $slews 1]]
        }
        set loads [lindex [betherm::grid::index $flop [dict get $context header]] 1]
        set jobs {}
        foreach constraint $variants {
            lappend jobs [dict create name [betherm::constraint::name $constraint] expect {low_pass_0_0 high_pass_0_0} \
                deck [betherm::constraint::deck $context $description $constraint $related $constrained $loads \
                    -centre $value -half 2e-12 -full 2e-12 -resolution 4e-12]]
        }
        set results [betherm::pool::run $jobs -jobs 2 -quiet 1]
        set above 1
        set below 0
        dict for {job result} $results {
            if {![dict exists $result values high_pass_0_0]} {
                error "$job at [format %.1f [expr {$value * 1e12}]] ps: [dict get $result reason]"
            }
            set above [expr {$above && [dict get $result values high_pass_0_0] == 1}]
            set below [expr {$below || [dict get $result values low_pass_0_0] == 0}]
        }
        list $above $below
    } -result {1 1}
}

cleanupTests
