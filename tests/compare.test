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

cleanupTests
