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

test cells-connect-1 {a described pin that the kit subcircuit lacks fails, naming the pin} -body {
    set description [dict create name sg13g2_nand2_1 inputs {A NOKIT} outputs {Y} function {Y "!(A&NOKIT)"}]
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    betherm::characterise::jobs $context $description {0.0186} {0.001}
} -returnCodes error -match glob -result {cell sg13g2_nand2_1: pin NOKIT of cells.tcl is no port of the kit subcircuit (Y A B VDD VSS)}

test cells-connect-2 {a kit port left out of the description fails} -body {
    betherm::cells::connect [dict create name sg13g2_nand2_1 inputs {A} outputs {Y} function {Y "!A"}] [betherm::kit::netlist]
} -returnCodes error -result {cell sg13g2_nand2_1: port B of the kit subcircuit is not described in cells.tcl}

test cells-connect-3 {every described cell matches its kit subcircuit} -body {
    lmap cell [betherm::cells::names] { llength [betherm::cells::connect [betherm::cells::describe $cell] [betherm::kit::netlist]] }
} -result {4 5 6 6 6 5 4 7}

test cells-arcs-5 {a21oi_1 B1 holds three side states in one arc, xor2_1 splits both inputs} -body {
    set found {}
    foreach cell {sg13g2_a21oi_1 sg13g2_xor2_1} {
        foreach arc [betherm::cells::arcs [betherm::cells::describe $cell]] {
            lappend found [list [betherm::cells::arc_key $arc] [dict get $arc sense] [llength [dict get $arc states]]]
        }
    }
    return $found
} -result {{A1-Y negative_unate 1} {A2-Y negative_unate 1} {B1-Y negative_unate 3} {A-X@!B positive_unate 1} {A-X@B negative_unate 1} {B-X@!A positive_unate 1} {B-X@A negative_unate 1}}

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

# Each edge ran on the fine step, with no train
proc inverter_values {first_level second_level} {
    set values {}
    foreach {kind value} [list delay_first 20e-12 slew_first 15e-12 delay_second 25e-12 slew_second 20e-12 \
            supply_first -1e-16 supply_second -1.5e-14 input_first -3.7e-15 input_second 3.6e-15 \
            settled_first $first_level settled_second $second_level window_first 2e-10] {
        dict set values ${kind}_0_0 $value
    }
    foreach order {first second} {
        foreach {kind value} {train 0.0 rerun 0.0 train_from 1e-11 train_to 1e-11 early 3e-11 late 5e-11} {
            dict set values ${kind}_${order}_0_0 $value
        }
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

# inv_1 and the strong driver buf_8, whose limit lies near 5 pF
foreach cell {sg13g2_inv_1 sg13g2_buf_8} {
    test characterise-max-capacitance-1-$cell "the written max_capacitance of $cell gives default_max_transition within 2%" -setup {
        scratch max_capacitance
    } -body {
        set library [file join $betherm::root build lib betherm_typ_1p20V_25C.lib]
        if {![file exists $library]} {
            error "no written library $library: run make first"
        }
        set stream [open $library]
        set text [read $stream]
        close $stream
        if {![regexp "cell \\($cell\\).*?max_capacitance : (\[0-9.e+-\]+);" $text -> written]} {
            error "$cell has no max_capacitance in $library"
        }
        set context [betherm::characterise::context betherm_typ_1p20V_25C]
        set header [dict get $context header]
        set description [betherm::cells::describe $cell]
        set arc [lindex [betherm::cells::arcs $description] 0]
        set slew [lindex [dict get $header template TIMING_DELAY index_1] 0]
        # The written load, and 3% either side, which must fall on either side of the limit.
        # Lighter loads a decade apart lead up to them, since each entry's window follows
        # from the one before.
        set loads {}
        foreach lighter {0.001 0.01 0.1 1.0} {
            if {$lighter < $written / 3.0} {
                lappend loads $lighter
            }
        }
        set first [llength $loads]
        lappend loads [expr {$written * 0.97}] $written [expr {$written * 1.03}]
        set deck [betherm::characterise::timing_deck $context $description $arc {} [list $slew] $loads]
        set result [dict get [betherm::pool::run [list [dict create name direct deck $deck]] -jobs 1 -quiet 1] direct]
        if {[dict get $result state] ne "done"} {
            error "direct transient failed: [dict get $result reason]"
        }
        set limit [expr {[dict get $header default_max_transition] * [dict get $header unit time]}]
        set found {}
        foreach j [list $first [expr {$first + 1}] [expr {$first + 2}]] {
            set slowest [tcl::mathfunc::max [dict get $result values slew_first_0_$j] [dict get $result values slew_second_0_$j]]
            lappend found [expr {$slowest / $limit}]
        }
        list [expr {[lindex $found 0] < 1.0}] [expr {abs([lindex $found 1] - 1.0) < 0.02}] [expr {[lindex $found 2] > 1.0}]
    } -result {1 1 1}
}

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

# Shared leakage run of a combinational cell, 10 pA in every state at every training temperature
proc leakage_result {cell} {
    set count [llength [betherm::cells::assignments [dict get [betherm::cells::describe $cell] inputs]]]
    set values {}
    set k 0
    foreach temperature $betherm::config::leakage_anchors {
        dict set values temperature_$k $temperature
        for {set index 0} {$index < $count} {incr index} {
            dict set values leakage_${index}_$k 1e-11
            dict set values supply_${index}_$k 1e-11
        }
        incr k
    }
    dict create state done values $values reason ""
}

# Results of a nand2_1 on a one-entry grid, with the max_capacitance of each arc given
proc nand2_results {a_limit b_limit} {
    set library betherm_typ_1p20V_25C
    set results {}
    foreach name {A_Y_B1 B_Y_A1} limit [list $a_limit $b_limit] {
        dict set results $library/sg13g2_nand2_1/timing/$name [dict create state done values [inverter_values 0.0 1.2] reason ""]
        dict set results $library/sg13g2_nand2_1/max_capacitance/$name [search $limit]
    }
    dict set results betherm_typ_1p20V/sg13g2_nand2_1/leakage [leakage_result sg13g2_nand2_1]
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

# Results of any described cell on a one-entry grid. Each side state's delays are those of
# inverter_values times the scale given for its job, 1 where none is given.
proc cell_results {cell scales} {
    set library betherm_typ_1p20V_25C
    set description [betherm::cells::describe $cell]
    set results {}
    foreach arc [betherm::cells::arcs $description] {
        foreach state [dict get $arc states] {
            set name [betherm::characterise::arc_name $arc $state]
            lassign [betherm::characterise::edges $description $arc $state] first
            set levels [expr {$first eq "rise" ? {1.2 0.0} : {0.0 1.2}}]
            set values [inverter_values {*}$levels]
            set scale [expr {[dict exists $scales $name] ? [dict get $scales $name] : 1.0}]
            foreach kind {delay_first slew_first delay_second slew_second} {
                dict set values ${kind}_0_0 [expr {[dict get $values ${kind}_0_0] * $scale}]
            }
            dict set results $library/$cell/timing/$name [dict create state done values $values reason ""]
            dict set results $library/$cell/max_capacitance/$name [search 3e-13]
        }
    }
    dict set results betherm_typ_1p20V/$cell/leakage [leakage_result $cell]
    return $results
}

proc cell_tables {cell results} {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    betherm::characterise::cell_table $context [betherm::cells::describe $cell] {0.0186} {0.001} $results
}

test characterise-slowest-3 {a21oi_1 B1 is written with its slowest side state, whichever of the three it is} -body {
    set states {B1_Y_A10_A20 B1_Y_A10_A21 B1_Y_A11_A20}
    set found {}
    foreach scales {{1.0 2.0 3.0} {3.0 2.0 1.0} {2.0 3.0 1.0}} {
        set table [cell_tables sg13g2_a21oi_1 [cell_results sg13g2_a21oi_1 [concat {*}[lmap state $states scale $scales {list $state $scale}]]]]
        foreach arc [dict get $table arcs] {
            if {[dict get $arc related] eq "B1"} {
                lappend found [format %.3g [lindex [dict get $arc cell_rise] 0 0]] [format %.3g [lindex [dict get $arc cell_fall] 0 0]]
            }
        }
    }
    return $found
} -result {7.5e-11 6e-11 7.5e-11 6e-11 7.5e-11 6e-11}

test characterise-left-out-2 {a when part that the grid left out is not written, nor its default, and its twin is} -setup {
    set saved $betherm::grids::left_out
    set betherm::grids::left_out {betherm_typ_1p20V_25C {sg13g2_xor2_1 {A-X@B {a reason}}}}
} -body {
    set table [cell_tables sg13g2_xor2_1 [cell_results sg13g2_xor2_1 {}]]
    lmap arc [dict get $table arcs] {betherm::cells::arc_key $arc}
} -cleanup {
    set betherm::grids::left_out $saved
} -result {A-X@!B B-X@!A B-X@A B-X}

test characterise-when-1 {each when part keeps the tables of its own side state} -body {
    set table [cell_tables sg13g2_xor2_1 [cell_results sg13g2_xor2_1 {A_X_B0 1.0 A_X_B1 2.0}]]
    lmap arc [lrange [dict get $table arcs] 0 1] {list [dict get $arc when] [dict get $arc sense] [format %.3g [lindex [dict get $arc cell_rise] 0 0]]}
} -result {{!B positive_unate 2e-11} {B negative_unate 5e-11}}

# With B = 0 the first edge is a rise (20 ps at scale 1), with B = 1 a fall, so cell_rise
# comes from the second edge (25 ps) and cell_fall from the first (20 ps)
test characterise-when-2 {the default arc holds the slower part entry by entry, in either order} -body {
    set found {}
    foreach scales {{A_X_B0 1.0 A_X_B1 2.0} {A_X_B0 2.0 A_X_B1 1.0}} {
        set table [cell_tables sg13g2_xor2_1 [cell_results sg13g2_xor2_1 $scales]]
        foreach arc [dict get $table arcs] {
            if {[betherm::cells::arc_key $arc] eq "A-X"} {
                lappend found [list [dict get $arc sense] [format %.3g [lindex [dict get $arc cell_rise] 0 0]] \
                    [format %.3g [lindex [dict get $arc cell_fall] 0 0]]]
            }
        }
    }
    return $found
} -result {{non_unate 5e-11 4e-11} {non_unate 4e-11 5e-11}}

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
