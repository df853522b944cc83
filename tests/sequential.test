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

# Values of entries as a search prints them: a failing probe 0.2 ps below a passing one
proc searched {entries} {
    set values {}
    dict for {at value} $entries {
        dict set values constraint_$at $value
        dict set values probes_$at 2
        foreach k {1 2} offset [list [expr {$value - 0.2e-12}] $value] passed {0 1} margin {-0.01 0.01} {
            dict set values offset_${at}_$k $offset
            dict set values passed_${at}_$k $passed
            dict set values margin_${at}_$k $margin
        }
    }
    return $values
}

test sequential-constraint-table-1 {a constraint job with an entry missing fails} -body {
    set constraint [lindex [betherm::constraint::constraints $description] 0]
    betherm::constraint::table $constraint [searched {0_0 1e-10}] {0.0186 0.5} {0.0186}
} -returnCodes error -result {entry 0 1: no constraint_0_1}

test sequential-constraint-table-2 {a pulse width table has one row over its own pin's slews} -body {
    set constraint [lindex [betherm::constraint::constraints $description] end]
    set entry [betherm::constraint::table $constraint [searched {0_0 1e-10 0_1 3e-10}] {0.0186 0.5} {0.0186}]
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
    dict create name $name expect {constraint_0_0 steps_0_0 probes_0_0} \
        deck [betherm::constraint::deck $context $description $constraint {0.0186} {0.0186} {0.001} {*}$args]
}

# The same search with its probe replaced by a made-up margin of the offset x, in volts,
# so that only the search decides where the probes go. A probe passes where the margin is
# above zero, and known gives the expression under which it has a margin at all.
proc falsi_job {name margin known args} {
    global description
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set constraint [lindex [betherm::constraint::constraints $description] 0]
    set stimulus [betherm::constraint::stimulus $context $description $constraint]
    set probe [betherm::constraint::probe_lines $context $description $constraint $stimulus]
    set made_up [join [lmap line [list "let const.margin = $margin" "let const.known = $known" \
        "let const.pass = margin gt 0" "let const.captured = 1" "if reference = 1" "  let const.dref = 100p" "end" \
        "let const.probes = probes + 1"] {string cat "      " $line}] \n]
    set deck [betherm::constraint::deck $context $description $constraint {0.0186} {0.0186} {0.001} {*}$args]
    if {[string first $probe $deck] < 0} {
        error "the deck holds no probe to replace"
    }
    dict create name $name expect {constraint_0_0 steps_0_0 probes_0_0} deck [string map [list $probe $made_up] $deck]
}

# Offsets of the probes of entry 0 0, in ps
proc offsets {values} {
    set found {}
    for {set k 1} {[dict exists $values offset_0_0_$k]} {incr k} {
        lappend found [format %.4g [expr {[dict get $values offset_0_0_$k] * 1e12}]]
    }
    return $found
}

test sequential-bracket-1 {a bracket that does not straddle the boundary fails the job, after its widenings} -setup {
    scratch bracket
} -body {
    set results [betherm::pool::run [list [search_job narrow -half 1e-12 -full 2e-12]] -jobs 1 -quiet 1]
    list [dict get $results narrow state] [dict get $results narrow reason]
} -result {failed {ngspice: Error: bracket 0 plus and minus 2e-12 of entry 0 0 does not straddle the boundary}}

# A centre 4,000 ps below a boundary at 100 ps and a half width of 4,096 ps give a bracket
# of 4,096 ps, which halves to 0.25 ps in 14 steps, and one of 4,102 ps needs a 15th. The
# margin is known everywhere, so regula falsi gives way to bisection only to keep the limit.
test sequential-steps-1 {a bracket of 4,096 ps takes 14 steps, one of 4,102 ps fails on the 15th} -setup {
    scratch steps
} -body {
    set margin "(x - 100p) * 1e9"
    set results [betherm::pool::run [list [falsi_job fourteen $margin 1 -centre -3900e-12 -half 4096e-12 -full 4096e-12] \
        [falsi_job fifteen $margin 1 -centre -3906e-12 -half 4102e-12 -full 4102e-12]] -jobs 2 -quiet 1]
    set found [dict get $results fourteen values]
    list [dict get $found steps_0_0] [format %.3f [expr {[dict get $found constraint_0_0] * 1e12}]] \
        [dict get $results fifteen state] [dict get $results fifteen reason]
} -result {14.0 100.000 failed {ngspice: Error: entry 0 0 needs more than 14 steps}}

# A straight margin through -0.3 V at the centre and 0.1 V at the end 64 ps above it puts
# the first step three quarters of the way up, at the boundary, and the reverse a quarter
test sequential-falsi-1 {regula falsi places the first step by the margins of the two ends, in either order} -setup {
    scratch falsi
} -body {
    set results [betherm::pool::run [list \
        [falsi_job steep_high "(x - 48p) * 0.4 / 64p" 1 -centre 0] \
        [falsi_job steep_low "(x - 16p) * 0.4 / 64p" 1 -centre 0]] -jobs 2 -quiet 1]
    lmap name {steep_high steep_low} {lrange [offsets [dict get $results $name values]] 0 2}
} -result {{0 64 48} {0 64 16}}

# The same margin with none at the centre's end bisects first, and so does the reference
# search of a change of method, which runs with regula falsi off
test sequential-falsi-2 {a probe with no margin at one end gives a bisection, as does a search with regula falsi off} -setup {
    scratch falsi_missing
} -body {
    set results [betherm::pool::run [list [falsi_job missing "(x - 48p) * 0.4 / 64p" "x gt 1p" -centre 0] \
        [falsi_job off "(x - 48p) * 0.4 / 64p" 1 -centre 0 -falsi 0]] -jobs 2 -quiet 1]
    lmap name {missing off} {lrange [offsets [dict get $results $name values]] 0 2}
} -result {{0 64 32} {0 64 32}}

# A curved margin keeps the failing end for two steps in a row, which halves the weight of
# the passing end. The search ends on the passing side within the resolution, in fewer
# steps than the 8 of bisection over 64 ps.
test sequential-falsi-3 {a curved margin ends within 0.25 ps above its boundary, in fewer steps than bisection} -setup {
    scratch falsi_curved
} -body {
    set results [betherm::pool::run [list [falsi_job curved "(x - 30p) * 1e10 + (x - 30p) * (x - 30p) * 1e20" 1 -centre 0]] \
        -jobs 1 -quiet 1]
    set found [dict get $results curved values]
    set value [expr {[dict get $found constraint_0_0] * 1e12}]
    list [expr {$value >= 30 && $value <= 30.25}] [expr {[dict get $found steps_0_0] < 8}] [lrange [offsets $found] 2 3]
} -result {1 1 {20.19 27.32}}

test sequential-step-shares-1 {every related slew takes a fifth of the relaxed delay, and a garbled slew fails} -body {
    list [betherm::constraint::step_shares {0.0186 1.8852 2.5074}] \
        [catch {betherm::constraint::step_shares {0.0186 0.7ns}} message] $message
} -result {{0.2 0.2 0.2} 1 {related slew '0.7ns' is not a positive number of ns}}

test sequential-counts-1 {entries, probes and widened brackets are counted per library, constraint jobs only} -body {
    set results [dict create \
        lib/cell/constraint/setup [dict create seconds 2.0 values {probes_0_0 7.0 widened_0_0 0.0 probes_1_0 9.0 widened_1_0 2.0}] \
        lib/cell/constraint/hold [dict create seconds 3.0 values {probes_0_0 5.0 widened_0_0 1.0}] \
        lib/cell/timing/CLK_Q [dict create seconds 50.0 values {probes_0_0 4.0}] \
        other/cell/constraint/setup [dict create seconds 4.0 values {probes_0_0 8.0 widened_0_0 1.0}]]
    betherm::constraint::counts $results lib
} -result {entries 3 probes 21 widened 2 seconds 5.0}

# PROBE RECORDS# PROBE RECORDS

# Records of one entry: a failing centre, a passing end and two steps
proc probe_records {} {
    dict create constraint_0_0 1.2e-10 probes_0_0 4 \
        offset_0_0_1 0 passed_0_0_1 0 margin_0_0_1 -0.6 \
        offset_0_0_2 6.4e-11 passed_0_0_2 1 margin_0_0_2 0.3 \
        offset_0_0_3 1.1975e-10 passed_0_0_3 0 margin_0_0_3 -0.002 \
        offset_0_0_4 1.2e-10 passed_0_0_4 1 margin_0_0_4 0.001
}

test sequential-records-1 {the probes of an entry bear out its written value} -body {
    betherm::constraint::probes_check [probe_records] 0 0 0.25e-12
} -result 4

test sequential-records-2 {a failing probe 0.26 ps below the written value is too far for a 0.25 ps resolution} -body {
    betherm::constraint::probes_check [dict replace [probe_records] offset_0_0_3 1.1974e-10] 0 0 0.25e-12
} -returnCodes error -result {entry 0 0: no failing probe within 2.5e-13 s below the written 1.2e-10 s}

test sequential-records-3 {a written value that no passing probe ran fails} -body {
    betherm::constraint::probes_check [dict replace [probe_records] constraint_0_0 1.19e-10] 0 0 0.25e-12
} -returnCodes error -result {entry 0 0: no passing probe at the written 1.19e-10 s}

test sequential-records-4 {a margin line that is garbled or missing fails} -body {
    set text "constraint_0_0 = 1.2e-10\nprobes_0_0 = 4\n"
    dict for {name value} [dict remove [probe_records] constraint_0_0 probes_0_0] {
        append text "$name = [expr {$name eq "margin_0_0_3" ? "-0.0O2" : $value}]\n"
    }
    list [catch {betherm::constraint::probes_check [betherm::ngspice::values $text] 0 0 0.25e-12} garbled] $garbled \
        [catch {betherm::constraint::probes_check [dict remove [probe_records] margin_0_0_4] 0 0 0.25e-12} missing] $missing
} -result {1 {entry 0 0: probe 3 has no margin} 1 {entry 0 0: probe 4 has no margin}}

test sequential-records-5 {a probe that passes with a margin at or below zero fails} -body {
    betherm::constraint::probes_check [dict replace [probe_records] margin_0_0_4 0.0] 0 0 0.25e-12
} -returnCodes error -result {entry 0 0: probe 4 passed with a margin of 0.0}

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
    foreach name {tc td w pass margin known captured probes t_launch t_read t_end t_stop t_from} {
        lappend lines "let $name = 0"
    }
    lappend lines $probe {echo "pass = $&pass"} {echo "margin = $&margin"} {echo "known = $&known"} .endc .end
    join $lines \n
}

# Pass flag, sign of the margin and whether it is known, for each job
proc rule_results {results names} {
    lmap name $names {
        set found [dict get $results $name values]
        list [expr {int([dict get $found pass])}] [expr {[dict get $found margin] > 0}] [expr {int([dict get $found known])}]
    }
}

# Setup of D rising at x = 0 and 100 ps ramps launches at 60 ps, 10 ps after the edges
# start, so with a relaxed delay of 100 ps the output must cross by 170 ps.
test sequential-pushout-1 {a pushout of 9.9% passes and one of 10.1% fails} -setup {
    scratch pushout
} -body {
    set jobs {}
    foreach {name crossing} {inside 169.9e-12 outside 170.1e-12} {
        set points "0 0 [expr {$crossing - 10e-12}] 0 [expr {$crossing + 10e-12}] 1.2"
        lappend jobs [dict create name $name expect {pass margin known} deck [rule_deck setup rise $points 0 100e-12]]
    }
    rule_results [betherm::pool::run $jobs -jobs 2 -quiet 1] {inside outside}
} -result {{1 1 1} {0 0 1}}

# The same setup read at 170 ps: an output that crosses its threshold but falls back
# before the end of the window fails with no margin, and one still at its old rail fails
# with no margin either, while one on its way passes or fails with one
test sequential-margin-1 {a probe that misses its rail at the end, or reads at a rail, gives no margin} -setup {
    scratch margin
} -body {
    set jobs {}
    foreach {name points} {
        back "0 0 140e-12 0 190e-12 1.2 210e-12 1.2 230e-12 0"
        rail "0 0 310e-12 0 330e-12 1.2"
        rising "0 0 150e-12 0 210e-12 1.2"
    } {
        lappend jobs [dict create name $name expect {pass margin known} deck [rule_deck setup rise $points 0 100e-12]]
    }
    rule_results [betherm::pool::run $jobs -jobs 3 -quiet 1] {back rail rising}
} -result {{0 1 0} {0 0 0} {0 0 1}}

# Setup read at 170 ps with Q held flat at 1.1% and 0.9% of the supply: the first lies just
# past the rail's band and gives a margin, the second inside it and gives none
test sequential-margin-2 {a level just past 1% of the supply from a rail gives a margin, one just inside gives none} -setup {
    scratch margin_band
} -body {
    set jobs {}
    foreach {name level} {past 0.0132 inside 0.0108} {
        lappend jobs [dict create name $name expect {pass margin known} deck [rule_deck setup rise "0 $level 1e-9 $level" 0 100e-12]]
    }
    rule_results [betherm::pool::run $jobs -jobs 2 -quiet 1] {past inside}
} -result {{0 0 1} {0 0 0}}

# Removal at x = 0 and 100 ps ramps reads Q from 10 ps on
test sequential-glitch-1 {a glitch of 9.9% of the supply passes removal and one of 10.1% fails} -setup {
    scratch glitch
} -body {
    set jobs {}
    foreach {name share} {inside 0.099 outside 0.101} {
        set peak [expr {$share * 1.2}]
        set points "0 0 110e-12 0 130e-12 $peak 150e-12 0"
        lappend jobs [dict create name $name expect {pass margin known} deck [rule_deck removal rise $points 0 100e-12]]
    }
    rule_results [betherm::pool::run $jobs -jobs 2 -quiet 1] {inside outside}
} -result {{1 1 1} {0 0 1}}

# STEP OF THE PROBES

# Both searches run to 0.05 ps, so that the comparison sees the boundary move and not the
# resolution of the search
proc halved_step {constraint related constrained} {
    global description
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set expect [betherm::constraint::expect $description $related $constrained]
    set jobs {}
    foreach scale {1 0.5} {
        lappend jobs [dict create name $scale expect $expect deck [betherm::constraint::deck $context $description \
            $constraint $related $constrained {0.001} -scale $scale -resolution 0.05e-12 -steps 17]]
    }
    set results [betherm::pool::run $jobs -jobs 2 -quiet 1]
    set moved {}
    foreach name [lsearch -all -inline -glob $expect constraint_*] {
        foreach scale {1 0.5} {
            if {[dict get $results $scale state] ne "done"} {
                error "step scale $scale: [dict get $results $scale reason]"
            }
        }
        set change [expr {abs([dict get $results 1 values $name] - [dict get $results 0.5 values $name])}]
        lappend moved [expr {$change <= 0.25e-12 ? "within" : "moved [format %.2f [expr {$change * 1e12}]] ps"}]
    }
    return $moved
}

# One entry of each kind at constrained slew 0.516 ns and related slew 1.263 ns, found
# again at half the probe step, must move by no more than the 0.25 ps resolution
foreach kind {setup hold recovery removal pulse} {
    test sequential-step-$kind "halving the probe step moves $kind by 0.25 ps at most" -setup {
        scratch probe_step
    } -body {
        set context [betherm::characterise::context betherm_typ_1p20V_25C]
        foreach constraint [betherm::constraint::constraints $description] {
            if {[dict get $constraint kind] eq $kind} break
        }
        set slews [dict get $context header template CONSTRAINT index_1]
        if {$kind eq "pulse"} {
            halved_step $constraint [list [lindex $slews 2]] [lrange $slews 0 0]
        } else {
            halved_step $constraint [list [lindex $slews 2]] [list [lindex $slews 1]]
        }
    } -result within
}

# Setup of D rising at the longest clock slew, where the relaxed delay / 20 was too coarse:
# halving that step moved the entry by 1.25 ps at 18.6 ps data slew and by 0.75 ps at 2.507 ns
test sequential-step-long-clock "halving the probe step moves setup at the 2.507 ns clock slew by 0.25 ps at most" -setup {
    scratch probe_step_long
} -body {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set slews [dict get $context header template CONSTRAINT index_1]
    halved_step [lindex [betherm::constraint::constraints $description] 0] [lrange $slews end end] \
        [list [lindex $slews 0] [lindex $slews end]]
} -result {within within}

# SECOND SIMULATION OF EACH WRITTEN CONSTRAINT

# One constraint table as the written Liberty holds it, its values in seconds
proc written_table {library pin type group} {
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
    set body [string range $text $at [string first "\}" $text $at]]
    set table {}
    foreach key {index_1 index_2} {
        if {[regexp "$key \\(\"(\[^\"\]*)\"\\)" $body -> list]} {
            dict set table $key [lmap value [split $list ,] {string trim $value}]
        }
    }
    if {![dict exists $table index_1] || ![regexp {values \(\s*\\?\s*([^)]*)\)} $body -> rows]} {
        error "garbled $group of $type on $pin"
    }
    dict set table values [lmap row [regexp -all -inline {"[^"]*"} $rows] {
        lmap value [split [string trim $row {"}] ,] {expr {[string trim $value] * 1e-9}}
    }]
    return $table
}

# Entry of a written table at a constrained and a related slew, each a point of its index. A
# pulse width's one row runs along its own pin's slew.
proc written_constraint {table constrained {related ""}} {
    set i [lsearch -real -exact [dict get $table index_1] $constrained]
    set j [expr {$related eq "" ? 0 : [lsearch -real -exact [dict get $table index_2] $related]}]
    if {$i < 0 || $j < 0} {
        error "no entry of the written table at $constrained and $related ns"
    }
    if {$related eq ""} {
        return [lindex [dict get $table values] 0 $i]
    }
    lindex [dict get $table values] $i $j
}

# At constrained slew 0.516 ns and related slew 1.263 ns, so a swapped index shows.
# A pulse width has one axis, and its entry is the third slew. Where tables merge into one
# group, every one must pass above and one must fail below. The deck probes its centre,
# 0.5 ps above the written value, and then the end 1 ps below it.
set groups {}
foreach constraint [betherm::constraint::constraints $description] {
    dict lappend groups [join [lmap name {type pin group} {dict get $constraint $name}] _] $constraint
}
dict for {name variants} $groups {
    test sequential-direct-$name "$name of the written 25 C library passes 0.5 ps above and fails 0.5 ps below" -setup {
        scratch direct
    } -body {
        set library betherm_typ_1p20V_25C
        set context [betherm::characterise::context $library]
        set first [lindex $variants 0]
        set table [written_table $library [dict get $first pin] [dict get $first type] [dict get $first group]]
        if {[dict get $first kind] eq "pulse"} {
            set value [written_constraint $table 1.263]
            set related {1.263}
            set constrained {0.0186}
        } else {
            set value [written_constraint $table 0.51636 1.263]
            set related {1.263}
            set constrained {0.51636}
        }
        set loads [lindex [betherm::grid::index $flop [dict get $context header]] 1]
        set jobs {}
        foreach constraint $variants {
            lappend jobs [dict create name [betherm::constraint::name $constraint] \
                expect {offset_0_0_1 passed_0_0_1 offset_0_0_2 passed_0_0_2} \
                deck [betherm::constraint::deck $context $description $constraint $related $constrained $loads \
                    -centre [expr {$value + 0.5e-12}] -half 1e-12 -full 1e-12 -resolution 2e-12]]
        }
        set results [betherm::pool::run $jobs -jobs 2 -quiet 1]
        set above 1
        set below 0
        # A merged table's smaller part passes at both offsets, so its deck stops on a
        # bracket that does not straddle, after printing both probes
        dict for {job result} $results {
            set found [dict get $result values]
            if {![dict exists $found passed_0_0_2]} {
                error "$job at [format %.2f [expr {$value * 1e12}]] ps: [dict get $result reason]"
            }
            if {abs([dict get $found offset_0_0_2] - ($value - 0.5e-12)) > 1e-14} {
                error "$job probed [dict get $found offset_0_0_2] s second, not 0.5 ps below the written value"
            }
            set above [expr {$above && [dict get $found passed_0_0_1] == 1}]
            set below [expr {$below || [dict get $found passed_0_0_2] == 0}]
        }
        list $above $below
    } -result {1 1}
}

# SEARCH BETWEEN GRID POINTS

# Setup of D rising at 0.26748 ns on D and 1.8852 ns on CLK, the centre of a cell of the
# header's template, where the written table once read 53.61 ps by interpolation against a
# direct search of 64.31 ps. The written table must hold 5% or 2 ps there.
test sequential-between-1 {setup of D rising between grid points at 25 C lies within 5% or 2 ps of a direct search} -setup {
    scratch between
} -body {
    set library betherm_typ_1p20V_25C
    set context [betherm::characterise::context $library]
    set constraint [lindex [betherm::constraint::constraints $description] 0]
    set table [written_table $library D setup_rising rise_constraint]
    set written [betherm::table::bilinear [dict get $table index_1] [dict get $table index_2] [dict get $table values] \
        0.26748 1.8852]
    set loads [lindex [betherm::grid::index $flop [dict get $context header]] 1]
    set results [betherm::pool::run [list [dict create name setup expect {constraint_0_0} \
        deck [betherm::constraint::deck $context $description $constraint {1.8852} {0.26748} $loads -centre $written]]] \
        -jobs 1 -quiet 1]
    if {[dict get $results setup state] ne "done"} {
        error [dict get $results setup reason]
    }
    set direct [dict get $results setup values constraint_0_0]
    set error [expr {abs($written - $direct)}]
    if {$error <= max(0.05 * abs($direct), 2e-12)} {
        return within
    }
    format "written %.2f ps, direct %.2f ps" [expr {$written * 1e12}] [expr {$direct * 1e12}]
} -result within

cleanupTests
