source [file join [file dirname [file normalize [info script]]] common.tcl]

# CELL DESCRIPTIONS

test cells-arcs-1 {nand2 arcs hold the other input high} -body {
    betherm::cells::arcs [betherm::cells::describe sg13g2_nand2_1]
} -result {{pin Y related A sense negative_unate when {} states {{B 1}}} {pin Y related B sense negative_unate when {} states {{A 1}}}}

test cells-arcs-2 {a select pin of mixed sense splits by when} -body {
    set arcs [betherm::cells::arcs {inputs {A0 A1 S} outputs X function {X "(A0&!S)|(A1&S)"}}]
    lmap arc $arcs { list [dict get $arc related] [dict get $arc sense] [dict get $arc when] [llength [dict get $arc states]] }
} -result {{A0 positive_unate {} 2} {A1 positive_unate {} 2} {S positive_unate !A0&A1 1} {S negative_unate A0&!A1 1}}

test cells-arcs-3 {a function that names no input fails} -body {
    betherm::cells::arcs {inputs {A} outputs Y function {Y "!(A&B)"}}
} -returnCodes error -result {function '!(A&B)' names B, which is no input}

test cells-arcs-4 {an undescribed cell fails} -body {
    betherm::cells::describe sg13g2_nokit_1
} -returnCodes error -result {cell sg13g2_nokit_1 is not described in cells.tcl}

# SLOWEST SIDE STATE AND LEAST LOAD

proc candidate {delay} {
    set table {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set table $kind 0 0 $delay
        dict set table $kind 0 1 [expr {2 * $delay}]
    }
    return $table
}

test characterise-slowest-1 {the slower side state is written, in either order} -body {
    list [dict get [betherm::characterise::slowest [list [candidate 1.0] [candidate 3.0]]] cell_rise 0 1] \
        [dict get [betherm::characterise::slowest [list [candidate 3.0] [candidate 1.0]]] cell_rise 0 1]
} -result {6.0 6.0}

test characterise-slowest-2 {entries take their own slowest state} -body {
    set first [candidate 1.0]
    dict set first cell_fall 0 0 9.0
    set second [candidate 3.0]
    set chosen [betherm::characterise::slowest [list $first $second]]
    list [dict get $chosen cell_fall 0 0] [dict get $chosen cell_fall 0 1] [dict get $chosen cell_rise 0 0]
} -result {9.0 6.0 3.0}

proc search {load} {
    dict create state done values [dict create max_capacitance $load] reason ""
}

test grid-top-load-1 {the least load of the arcs sets the index, in either order} -body {
    set a [dict create x/c/max_capacitance/A [search 4e-13] x/c/max_capacitance/B [search 3e-13]]
    set b [dict create x/c/max_capacitance/A [search 3e-13] x/c/max_capacitance/B [search 4e-13]]
    list [betherm::grid::top_load $a x/c] [betherm::grid::top_load $b x/c]
} -result {3e-13 3e-13}

test grid-top-load-2 {a failed search fails the cell} -body {
    betherm::grid::top_load [dict create x/c/max_capacitance/A [dict create state failed values {} reason "no result max_capacitance"]] x/c
} -returnCodes error -result {x/c/max_capacitance/A: no result max_capacitance}

test grid-top-load-3 {a cell with no search fails} -body {
    betherm::grid::top_load {} x/c
} -returnCodes error -result {no max_capacitance search for x/c}

# ENERGY AND SETTLING

test characterise-energy-1 {energy of a rising output against a hand calculation} -body {
    # 1.2 V, 20 fC drawn, 10 nA leakage over 1 ns, 10 fF load:
    # 24 fJ drawn less 0.012 fJ leaked less 14.4 fJ stored is 9.588 fJ
    format %.4g [expr {[betherm::characterise::energy 1.2 -20e-15 1e-9 10e-9 10e-9 10e-15 rise] * 1e15}]
} -result 9.588

test characterise-energy-2 {a falling output keeps the load's energy out} -body {
    format %.4g [expr {[betherm::characterise::energy 1.2 -2e-15 1e-9 10e-9 30e-9 10e-15 fall] * 1e15}]
} -result 2.376

proc inverter_values {first_level second_level} {
    set values {}
    foreach {kind value} [list delay_first 20e-12 slew_first 15e-12 delay_second 25e-12 slew_second 20e-12 \
            supply_first -1e-16 supply_second -1.5e-14 input_first -3.7e-15 input_second 3.6e-15 \
            settled_first $first_level settled_second $second_level window_first 2e-10] {
        dict set values ${kind}_0_0 $value
    }
    return $values
}

test characterise-settle-1 {an output 1.1% of the supply from its rail fails the entry} -body {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set description [betherm::cells::describe sg13g2_inv_1]
    set arc [lindex [betherm::cells::arcs $description] 0]
    betherm::characterise::arc_tables $context $description $arc {} [inverter_values 0.0132 1.2] \
        {supply_0 1e-11 supply_1 2e-11} {0.0186} {0.001}
} -returnCodes error -result {output at 0.0132 V, not settled at the end of the first window, entry 0 0}

test characterise-settle-2 {an output 0.9% of the supply from its rail is settled} -body {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set description [betherm::cells::describe sg13g2_inv_1]
    set arc [lindex [betherm::cells::arcs $description] 0]
    set tables [betherm::characterise::arc_tables $context $description $arc {} [inverter_values 0.0 1.1892] \
        {supply_0 1e-11 supply_1 2e-11} {0.0186} {0.001}]
    lmap value [list [dict get $tables cell_fall 0 0] [dict get $tables cell_rise 0 0] \
        [dict get $tables fall_transition 0 0] [dict get $tables rise_capacitance]] { format %.4g $value }
} -result {2e-11 2.5e-11 1.5e-11 3.083e-15}

# MAX_CAPACITANCE AGAINST A DIRECT TRANSIENT

test characterise-max-capacitance-1 {the written max_capacitance gives default_max_transition within 2%} -setup {
    scratch max_capacitance
} -body {
    set library [file join $betherm::root build lib betherm_typ_1p20V_25C.lib]
    if {![file exists $library]} {
        error "no written library $library: run make first"
    }
    set stream [open $library]
    set text [read $stream]
    close $stream
    if {![regexp {cell \(sg13g2_inv_1\).*?max_capacitance : ([0-9.e+-]+);} $text -> written]} {
        error "sg13g2_inv_1 has no max_capacitance in $library"
    }
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set header [dict get $context header]
    set description [betherm::cells::describe sg13g2_inv_1]
    set arc [lindex [betherm::cells::arcs $description] 0]
    set slew [lindex [dict get $header template TIMING_DELAY index_1] 0]
    # The written load, and 3% either side, which must fall on either side of the limit.
    # Lighter loads lead up to them, since each entry's window follows from the one before.
    set loads [list 0.001 0.01 0.1 [expr {$written * 0.97}] $written [expr {$written * 1.03}]]
    set deck [betherm::characterise::timing_deck $context $description $arc {} [list $slew] $loads]
    set result [dict get [betherm::pool::run [list [dict create name direct deck $deck]] -jobs 1 -quiet 1] direct]
    if {[dict get $result state] ne "done"} {
        error "direct transient failed: [dict get $result reason]"
    }
    set limit [expr {[dict get $header default_max_transition] * [dict get $header unit time]}]
    set found {}
    foreach j {3 4 5} {
        set slowest [tcl::mathfunc::max [dict get $result values slew_first_0_$j] [dict get $result values slew_second_0_$j]]
        lappend found [expr {$slowest / $limit}]
    }
    list [expr {[lindex $found 0] < 1.0}] [expr {abs([lindex $found 1] - 1.0) < 0.02}] [expr {[lindex $found 2] > 1.0}]
} -result {1 1 1}

test characterise-max-capacitance-2 {a search that can't converge within its steps gives no result and fails} -setup {
    scratch search_steps
    set saved $betherm::config::search_steps
    set betherm::config::search_steps 1
} -body {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set description [betherm::cells::describe sg13g2_inv_1]
    set arc [lindex [betherm::cells::arcs $description] 0]
    # One probe at 0.1 pF lies far from the limit, so one step can't meet the 0.1% tolerance
    set deck [betherm::characterise::max_capacitance_deck $context $description $arc {} 0.0186 1e-13]
    set result [dict get [betherm::pool::run [list [dict create name search deck $deck expect max_capacitance]] \
        -jobs 1 -quiet 1] search]
    list [dict get $result state] [dict get $result reason]
} -cleanup {
    set betherm::config::search_steps $saved
} -result {failed {no result max_capacitance}}

# LEAST MAX_CAPACITANCE OVER ARCS

# Results of a nand2_1 on a one-entry grid, with the max_capacitance of each arc given
proc nand2_results {a_limit b_limit} {
    set library betherm_typ_1p20V_25C
    set results {}
    foreach name {A_Y_B1 B_Y_A1} limit [list $a_limit $b_limit] {
        dict set results $library/sg13g2_nand2_1/timing/$name [dict create state done values [inverter_values 0.0 1.2] reason ""]
        dict set results $library/sg13g2_nand2_1/max_capacitance/$name [search $limit]
    }
    set leakage {}
    foreach index {0 1 2 3} {
        dict set leakage leakage_$index 1e-11
        dict set leakage supply_$index 1e-11
    }
    dict set results $library/sg13g2_nand2_1/leakage [dict create state done values $leakage reason ""]
    return $results
}

test characterise-max-capacitance-3 {the least max_capacitance over the arcs of nand2_1 is written, in either order} -body {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set description [betherm::cells::describe sg13g2_nand2_1]
    lmap limits {{4e-13 3e-13} {3e-13 4e-13}} {
        dict get [betherm::characterise::cell_table $context $description {0.0186} {0.001} [nand2_results {*}$limits]] max_capacitance
    }
} -result {{Y 3e-13} {Y 3e-13}}

test characterise-left-out-1 {an arc that the grid left out is not written, and the other arcs are} -setup {
    set saved $betherm::grids::left_out
    set betherm::grids::left_out {betherm_typ_1p20V_25C {sg13g2_nand2_1 {A-Y {a reason}}}}
} -body {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set description [betherm::cells::describe sg13g2_nand2_1]
    set table [betherm::characterise::cell_table $context $description {0.0186} {0.001} [nand2_results 4e-13 3e-13]]
    list [lmap arc [dict get $table arcs] {dict get $arc related}] [dict get $table max_capacitance]
} -cleanup {
    set betherm::grids::left_out $saved
} -result {B {Y 3e-13}}

# STEP LIMIT AND TOLERANCE OF THE SEARCH

proc search_job {name steps tolerance} {
    set saved [list $betherm::config::search_steps $betherm::config::search_tolerance]
    set betherm::config::search_steps $steps
    set betherm::config::search_tolerance $tolerance
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set description [betherm::cells::describe sg13g2_inv_1]
    set arc [lindex [betherm::cells::arcs $description] 0]
    set deck [betherm::characterise::max_capacitance_deck $context $description $arc {} 0.0186 1e-13]
    lassign $saved betherm::config::search_steps betherm::config::search_tolerance
    dict create name $name deck $deck expect max_capacitance
}

test characterise-max-capacitance-4 {a search that needs k steps passes with k and fails with k - 1} -setup {
    scratch search_limit
} -body {
    set free [dict get [betherm::pool::run [list [search_job free 10 1e-3]] -quiet 1] free]
    set steps [expr {int([dict get $free values search_steps])}]
    set results [betherm::pool::run [list [search_job enough $steps 1e-3] [search_job short [expr {$steps - 1}] 1e-3]] -quiet 1]
    list [expr {$steps > 1}] [dict get $results enough state] [dict get $results short state] \
        [expr {[dict get $results enough values max_capacitance] == [dict get $free values max_capacitance]}]
} -result {1 done failed 1}

test characterise-max-capacitance-5 {a probe 1% inside the tolerance ends the search, one 1% outside does not} -setup {
    scratch search_tolerance
} -body {
    set free [dict get [betherm::pool::run [list [search_job free 10 1e-3]] -quiet 1] free]
    set values [dict get $free values]
    set steps [expr {int([dict get $values search_steps])}]
    set header [betherm::kit::header typ 1.20 25]
    set target [expr {[dict get $header default_max_transition] * [dict get $header unit time]}]
    # Error of the probe before the last, which the 0.1% tolerance refused
    set before [expr {$steps - 1}]
    set error [expr {abs([dict get $values probe_slew_$before] / $target - 1)}]
    set results [betherm::pool::run [list [search_job inside 10 [format %.6g [expr {$error * 1.01}]]] \
        [search_job outside 10 [format %.6g [expr {$error * 0.99}]]]] -quiet 1]
    list [expr {$error > 1e-3}] [expr {int([dict get $results inside values search_steps]) == $before}] \
        [expr {int([dict get $results outside values search_steps]) == $steps}]
} -result {1 1 1}

cleanupTests
