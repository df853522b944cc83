source [file join [file dirname [file normalize [info script]]] common.tcl]

set compare_cases [file join $cases compare]
set compare_library betherm_typ_1p20V_25C
set compare_reference [betherm::table::load [file join $compare_cases $compare_library sg13g2_inv_1.tcl]]

# The reference with one figure moved
proc moved {path value} {
    set table $::compare_reference
    if {[lindex $path 0] eq "arc"} {
        lassign $path - kind i j
        set arc [lindex [dict get $table arcs] 0]
        set rows [dict get $arc $kind]
        lset rows $i $j $value
        dict set arc $kind $rows
        dict set table arcs [list $arc]
    } else {
        dict set table {*}$path $value
    }
    return $table
}

proc misses {table} {
    set verdict [betherm::compare::judge [betherm::compare::items $::compare_reference $table]]
    lmap miss [dict get $verdict misses] {lrange $miss 0 1}
}

# BOUNDS JUST PAST EACH LIMIT

test compare-bound-1 {a delay 0.29% off passes and 0.31% off misses} -body {
    # 60 ps: 0.3% is 0.18 ps, above the 0.1 ps floor
    list [misses [moved {arc cell_rise 1 1} 60.174e-12]] [misses [moved {arc cell_rise 1 1} 60.186e-12]]
} -result {{} {{delay {betherm_typ_1p20V_25C/sg13g2_inv_1 A-Y cell_rise 1 1}}}}

test compare-bound-2 {below 33 ps the 0.1 ps floor rules: 0.09 ps passes and 0.11 ps misses} -body {
    # 10 ps: 0.3% is 0.03 ps
    list [misses [moved {arc cell_rise 0 0} 10.09e-12]] [misses [moved {arc cell_rise 0 0} 9.89e-12]]
} -result {{} {{delay {betherm_typ_1p20V_25C/sg13g2_inv_1 A-Y cell_rise 0 0}}}}

test compare-bound-3 {a slew 0.29% and 0.31% off a 100 ps entry} -body {
    list [misses [moved {arc rise_transition 1 1} 99.71e-12]] [misses [moved {arc rise_transition 1 1} 99.69e-12]]
} -result {{} {{slew {betherm_typ_1p20V_25C/sg13g2_inv_1 A-Y rise_transition 1 1}}}}

test compare-bound-4 {energy 0.99% and 1.01% off 500 aJ, and the 1 aJ floor on 100 aJ} -body {
    list [misses [moved {arc rise_power 1 1} 504.95e-18]] [misses [moved {arc rise_power 1 1} 505.05e-18]] \
        [misses [moved {arc fall_power 0 0} 100.99e-18]] [misses [moved {arc fall_power 0 0} 101.01e-18]]
} -result {{} {{energy {betherm_typ_1p20V_25C/sg13g2_inv_1 A-Y rise_power 1 1}}} {} {{energy {betherm_typ_1p20V_25C/sg13g2_inv_1 A-Y fall_power 0 0}}}}

test compare-bound-5 {pin capacitance 0.49% and 0.51% off} -body {
    list [misses [moved {pins A fall_capacitance} 3.51715e-15]] [misses [moved {pins A fall_capacitance} 3.51785e-15]]
} -result {{} {{capacitance {betherm_typ_1p20V_25C/sg13g2_inv_1 A fall_capacitance}}}}

test compare-bound-6 {max_capacitance 0.49% and 0.51% off} -body {
    list [misses [moved {max_capacitance Y} 6.16962e-13]] [misses [moved {max_capacitance Y} 6.16838e-13]]
} -result {{} {{max_capacitance {betherm_typ_1p20V_25C/sg13g2_inv_1 Y max_capacitance}}}}

# WORST ENTRY

test compare-worst-1 {the worst of two moved delays is found in either order} -body {
    # 30 ps and 15 ps entries, one moved by 0.25% and the other by 0.1%
    set found {}
    foreach larger {{0 1} {1 0}} smaller {{1 0} {0 1}} {
        set arc [lindex [dict get $compare_reference arcs] 0]
        set rows [dict get $arc cell_fall]
        lset rows {*}$larger [expr {[lindex $rows {*}$larger] * 1.0025}]
        lset rows {*}$smaller [expr {[lindex $rows {*}$smaller] * 1.001}]
        dict set arc cell_fall $rows
        set table $compare_reference
        dict set table arcs [list $arc]
        set verdict [betherm::compare::judge [betherm::compare::items $compare_reference $table]]
        lappend found [lrange [dict get $verdict worst delay where] end-1 end]
    }
    set found
} -result {{0 1} {1 0}}

test compare-worst-2 {the share against a hand calculation: 20 ps written as 20.05 ps is +0.25%} -body {
    set verdict [betherm::compare::judge [betherm::compare::items $compare_reference [moved {arc cell_rise 1 0} 20.05e-12]]]
    format %.4f [expr {100 * [dict get $verdict worst delay share]}]
} -result 0.2500

test compare-report-1 {the report counts the entries beyond each bound and lists each miss} -body {
    set verdict [betherm::compare::judge [betherm::compare::items $compare_reference [moved {arc cell_rise 1 1} 60.186e-12]]]
    set lines [split [betherm::compare::report $verdict] \n]
    list [regexp {^delay +8 entries, +1 beyond 0.30% or 1e-13, worst \+0.3100% at betherm_typ_1p20V_25C/sg13g2_inv_1 A-Y cell_rise 1 1 } [lindex $lines 0]] \
        [regexp {^slew +8 entries, +0 beyond} [lindex $lines 1]] [lindex $lines end]
} -result {1 1 {miss: delay betherm_typ_1p20V_25C/sg13g2_inv_1 A-Y cell_rise 1 1, 6.0186e-11 against 6e-11 (0.3100%)}}

# BAD INPUT

test compare-input-1 {an entry that is no number fails, naming its place} -body {
    betherm::compare::items $compare_reference [moved {arc cell_fall 1 0} fast]
} -returnCodes error -result {betherm_typ_1p20V_25C/sg13g2_inv_1 A-Y cell_fall 1 0: 'fast' is not a number}

test compare-input-2 {tables on different indexes fail} -body {
    betherm::compare::items $compare_reference [moved index_2 {0.001 0.03}]
} -returnCodes error -result {betherm_typ_1p20V_25C/sg13g2_inv_1: index_2 differs, so entries do not pair}

test compare-input-3 {an arc missing from the build fails} -body {
    betherm::compare::items $compare_reference [moved arcs {}]
} -returnCodes error -result {betherm_typ_1p20V_25C/sg13g2_inv_1: the build has arcs none, the reference A-Y}

test compare-input-4 {a pin capacitance missing from the build fails} -body {
    betherm::compare::items $compare_reference [moved pins {}]
} -returnCodes error -result {betherm_typ_1p20V_25C/sg13g2_inv_1: the build has no pins where the reference has A}

test compare-input-5 {a pin or an output that only the build holds fails} -body {
    set extra [dict get $compare_reference pins A]
    list [catch {betherm::compare::items $compare_reference [moved {pins B} $extra]} message] $message \
        [catch {betherm::compare::items $compare_reference [moved {max_capacitance Z} 1e-13]} message] $message
} -result {1 {betherm_typ_1p20V_25C/sg13g2_inv_1: the build has pins A, B where the reference has A} 1 {betherm_typ_1p20V_25C/sg13g2_inv_1: the build has max_capacitance Y, Z where the reference has Y}}

test compare-run-1 {an equal build passes and a missing reference table fails} -setup {
    scratch compare
    file mkdir [betherm::config::build tables $compare_library]
    betherm::table::save [betherm::config::build tables $compare_library sg13g2_inv_1.tcl] $compare_reference
} -body {
    set verdict [betherm::compare::run $compare_cases [list $compare_library] sg13g2_inv_1]
    list [llength [dict get $verdict misses]] [dict get $verdict counts delay] \
        [catch {betherm::compare::run $compare_cases [list $compare_library] sg13g2_nand2_1} message] $message
} -match glob -result {0 8 1 {table missing: *compare/betherm_typ_1p20V_25C/sg13g2_nand2_1.tcl}}

# ONE-EDGE ARCS

# The reference with its arc cut to the falling output, as a clear arc is
proc falling_only {table} {
    set arc [lindex [dict get $table arcs] 0]
    dict set table arcs [list [dict remove $arc cell_rise rise_transition rise_power]]
    return $table
}

test compare-one-edge-1 {an arc with one output edge in both builds is compared on that edge} -body {
    set reference [falling_only $::compare_reference]
    set moved [falling_only [moved {arc cell_fall 0 0} 1e-9]]
    set verdict [betherm::compare::judge [betherm::compare::items $reference $moved]]
    lmap miss [dict get $verdict misses] {lrange $miss 0 1}
} -result {{delay {betherm_typ_1p20V_25C/sg13g2_inv_1 A-Y cell_fall 0 0}}}

test compare-one-edge-2 {an edge that one build lacks fails} -body {
    betherm::compare::items $::compare_reference [falling_only $::compare_reference]
} -returnCodes error -result {betherm_typ_1p20V_25C/sg13g2_inv_1 A-Y: cell_rise is in one build only}

# FLIP-FLOP

set compare_flop [betherm::table::load [file join $compare_cases $compare_library sg13g2_dfrbp_1.tcl]]

# The flip-flop with one entry moved. A constraint table is named by pin, type and group,
# an input power table by pin and when.
proc flop_moved {name path value} {
    set table $::compare_flop
    set key [expr {[llength $name] == 3 ? "constraints" : "input_power"}]
    set fields [expr {$key eq "constraints" ? {pin type group} : {pin when}}]
    set entries [dict get $table $key]
    set k [lsearch -exact [lmap entry $entries {lmap field $fields {dict get $entry $field}}] $name]
    set entry [lindex $entries $k]
    if {[lindex $path 0] in {rise_power fall_power}} {
        lassign $path kind i
        set row [dict get $entry $kind]
        lset row $i $value
        dict set entry $kind $row
    } elseif {[llength $path] == 2} {
        set rows [dict get $entry values]
        lset rows {*}$path $value
        dict set entry values $rows
    } else {
        dict set entry {*}$path $value
    }
    lset entries $k $entry
    dict set table $key $entries
    return $table
}

proc flop_misses {table} {
    set verdict [betherm::compare::judge [betherm::compare::items $::compare_flop $table]]
    lmap miss [dict get $verdict misses] {lrange $miss 0 1}
}

test compare-flop-bound-1 {a constraint 0.24 ps off passes and 0.26 ps off misses, later and earlier} -body {
    # 120 ps entry, bound by the 0.25 ps floor alone
    set setup {D setup_rising rise_constraint}
    list [flop_misses [flop_moved $setup {0 0} 120.24e-12]] [flop_misses [flop_moved $setup {0 0} 120.26e-12]] \
        [flop_misses [flop_moved $setup {0 0} 119.76e-12]] [flop_misses [flop_moved $setup {0 0} 119.74e-12]]
} -result {{} {{constraint {betherm_typ_1p20V_25C/sg13g2_dfrbp_1 D setup_rising rise_constraint 0 0}}} {} {{constraint {betherm_typ_1p20V_25C/sg13g2_dfrbp_1 D setup_rising rise_constraint 0 0}}}}

test compare-flop-bound-2 {a negative hold and a one-row min_pulse_width take the same 0.25 ps} -body {
    set hold {D hold_rising fall_constraint}
    set pulse {CLK min_pulse_width rise_constraint}
    list [flop_misses [flop_moved $hold {1 0} -160.24e-12]] [flop_misses [flop_moved $hold {1 0} -159.74e-12]] \
        [flop_misses [flop_moved $pulse {0 1} 299.76e-12]] [flop_misses [flop_moved $pulse {0 1} 300.26e-12]]
} -result {{} {{constraint {betherm_typ_1p20V_25C/sg13g2_dfrbp_1 D hold_rising fall_constraint 1 0}}} {} {{constraint {betherm_typ_1p20V_25C/sg13g2_dfrbp_1 CLK min_pulse_width rise_constraint 0 1}}}}

test compare-flop-bound-3 {input power 0.99% and 1.01% off 5 fJ, and the 1 aJ floor on 50 aJ} -body {
    set clock {CLK D&RESET_B&Q}
    set data {D !CLK&!RESET_B&!Q}
    list [flop_misses [flop_moved $clock {rise_power 0} 5.0495e-15]] [flop_misses [flop_moved $clock {rise_power 0} 4.9495e-15]] \
        [flop_misses [flop_moved $data {fall_power 0} 50.99e-18]] [flop_misses [flop_moved $data {fall_power 0} 51.01e-18]]
} -result {{} {{energy {betherm_typ_1p20V_25C/sg13g2_dfrbp_1 CLK@D&RESET_B&Q rise_power 0}}} {} {{energy {betherm_typ_1p20V_25C/sg13g2_dfrbp_1 D@!CLK&!RESET_B&!Q fall_power 0}}}}

test compare-flop-worst-1 {the worst of two missed constraints is found in either order} -body {
    # 3 ps and 2 ps later, both past the floor
    set found {}
    foreach larger {{0 0} {1 1}} smaller {{1 1} {0 0}} {
        set constraints [dict get $compare_flop constraints]
        set entry [lindex $constraints 0]
        set rows [dict get $entry values]
        lset rows {*}$larger [expr {[lindex $rows {*}$larger] + 3e-12}]
        lset rows {*}$smaller [expr {[lindex $rows {*}$smaller] + 2e-12}]
        dict set entry values $rows
        lset constraints 0 $entry
        set table $compare_flop
        dict set table constraints $constraints
        set verdict [betherm::compare::judge [betherm::compare::items $compare_flop $table]]
        lappend found [llength [dict get $verdict misses]] [lrange [dict get $verdict worst constraint where] end-1 end]
    }
    set found
} -result {2 {0 0} 2 {1 1}}

test compare-flop-report-1 {the constraint figure is reported among the others} -body {
    set verdict [betherm::compare::judge [betherm::compare::items $compare_flop \
        [flop_moved {D setup_rising rise_constraint} {0 1} 51.5e-12]]]
    set lines [split [betherm::compare::report $verdict] \n]
    list [regexp {^constraint +10 entries, +1 beyond 0.00% or 2.5e-13, worst \+3.0000% at betherm_typ_1p20V_25C/sg13g2_dfrbp_1 D setup_rising rise_constraint 0 1 } [lsearch -inline $lines constraint*]] \
        [regexp {^energy +16 entries, +0 beyond} [lsearch -inline $lines energy*]] [lindex $lines end]
} -result {1 1 {miss: constraint betherm_typ_1p20V_25C/sg13g2_dfrbp_1 D setup_rising rise_constraint 0 1, 5.15e-11 against 5e-11 (3.0000%)}}

test compare-flop-input-1 {a constraint or input power table missing from the build fails, naming it} -body {
    set constraints [lrange [dict get $compare_flop constraints] 0 0]
    set inputs [lrange [dict get $compare_flop input_power] 1 1]
    list [catch {betherm::compare::items $compare_flop [dict replace $compare_flop constraints $constraints]} message] $message \
        [catch {betherm::compare::items $compare_flop [dict replace $compare_flop input_power $inputs]} message] $message
} -result {1 {betherm_typ_1p20V_25C/sg13g2_dfrbp_1: the reference alone has the constraint tables CLK min_pulse_width rise_constraint, D hold_rising fall_constraint} 1 {betherm_typ_1p20V_25C/sg13g2_dfrbp_1: the reference alone has the input power table CLK@D&RESET_B&Q}}

test compare-flop-input-2 {a constraint table only the build holds fails, naming it} -body {
    set recovery [dict replace [lindex [dict get $compare_flop constraints] 0] pin RESET_B type recovery_rising kind recovery]
    set table [dict replace $compare_flop constraints [concat [dict get $compare_flop constraints] [list $recovery]]]
    betherm::compare::items $compare_flop $table
} -returnCodes error -result {betherm_typ_1p20V_25C/sg13g2_dfrbp_1: the build alone has the constraint table RESET_B recovery_rising rise_constraint}

test compare-flop-input-3 {a constraint entry that is no number fails, naming its place} -body {
    betherm::compare::items $compare_flop [flop_moved {D hold_rising fall_constraint} {0 1} failed]
} -returnCodes error -result {betherm_typ_1p20V_25C/sg13g2_dfrbp_1 D hold_rising fall_constraint 0 1: 'failed' is not a number}

test compare-flop-input-4 {constraint tables on different indexes fail} -body {
    list [catch {betherm::compare::items $compare_flop [flop_moved {D setup_rising rise_constraint} index_2 {0.0186 0.6}]} message] $message \
        [catch {betherm::compare::items $compare_flop [flop_moved {CLK min_pulse_width rise_constraint} index_2 {0.0186 0.51636}]} message] $message
} -result {1 {betherm_typ_1p20V_25C/sg13g2_dfrbp_1 D setup_rising rise_constraint: index_2 differs, so entries do not pair} 1 {betherm_typ_1p20V_25C/sg13g2_dfrbp_1 CLK min_pulse_width rise_constraint: index_2 differs, so entries do not pair}}

test compare-flop-run-1 {an equal flip-flop passes, and the inverter has no constraint or input power items} -setup {
    scratch compare
    file mkdir [betherm::config::build tables $compare_library]
    betherm::table::save [betherm::config::build tables $compare_library sg13g2_dfrbp_1.tcl] $compare_flop
    betherm::table::save [betherm::config::build tables $compare_library sg13g2_inv_1.tcl] $compare_reference
} -body {
    set flop [betherm::compare::run $compare_cases [list $compare_library] sg13g2_dfrbp_1]
    set inverter [betherm::compare::run $compare_cases [list $compare_library] sg13g2_inv_1]
    list [llength [dict get $flop misses]] [dict get $flop counts constraint] [dict get $flop counts energy] \
        [dict exists $inverter counts constraint] [dict get $inverter counts energy]
} -result {0 10 16 0 8}

cleanupTests
