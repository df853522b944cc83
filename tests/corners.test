source [file join [file dirname [file normalize [info script]]] common.tcl]

set corner_cases [file join $cases corners]

proc corner_table {name} {
    betherm::table::load [file join $::corner_cases $name.tcl]
}

# Copies of the case tables and report in a scratch build
proc corner_build {folder {report report.json}} {
    foreach {library name} {betherm_slow_1p08V_m40C inv_cold betherm_slow_1p08V_125C inv_hot} {
        file mkdir [betherm::config::build tables $library]
        file copy [file join $::corner_cases $name.tcl] [betherm::config::build tables $library sg13g2_inv_1.tcl]
    }
    file mkdir [betherm::config::build signoff betherm-full]
    if {$report ne ""} {
        file copy [file join $::corner_cases $report] [betherm::config::build signoff betherm-full report.json]
    }
}

# COLD AGAINST HOT

test corners-cold-1 {hand count: 2 of 8 delay entries slower cold, greatest +160% (80 ps) on cell_fall at the last slew and first load} -body {
    set result [lindex [betherm::corners::cold_against_hot [corner_table inv_cold] [corner_table inv_hot]] 0]
    lassign [dict get $result largest] relative seconds kind slew load
    list [dict get $result label] [dict get $result entries] [dict get $result slower] \
        [format %.4f $relative] [format %.1f [expr {$seconds * 1e12}]] $kind $slew $load
} -result {{A to Y} 8 2 1.6000 80.0 cell_fall 2.5074 0.001}

test corners-cold-2 {the tables swapped count the other entries and take the greatest of the other sense} -body {
    set result [lindex [betherm::corners::cold_against_hot [corner_table inv_hot] [corner_table inv_cold]] 0]
    lassign [dict get $result largest] relative seconds kind slew load
    list [dict get $result slower] [format %.4f $relative] [format %.1f [expr {$seconds * 1e12}]] $kind $slew $load
} -result {6 0.2500 5.0 cell_rise 0.0186 0.001}

test corners-cold-3 {indexes that differ fail} -body {
    set hot [corner_table inv_hot]
    dict set hot index_2 {0.001 0.6}
    betherm::corners::cold_against_hot [corner_table inv_cold] $hot
} -returnCodes error -result {sg13g2_inv_1: the indexes of betherm_slow_1p08V_m40C and betherm_slow_1p08V_125C differ}

test corners-cold-4 {an arc missing at the hot temperature fails} -body {
    set hot [corner_table inv_hot]
    dict set hot arcs [list [dict replace [lindex [dict get $hot arcs] 0] when B]]
    betherm::corners::cold_against_hot [corner_table inv_cold] $hot
} -returnCodes error -result {sg13g2_inv_1 A to Y is in betherm_slow_1p08V_m40C and not in betherm_slow_1p08V_125C}

test corners-cold-5 {a garbled or missing delay entry fails} -body {
    set hot [corner_table inv_hot]
    dict set hot arcs [list [dict replace [lindex [dict get $hot arcs] 0] cell_fall {{18e-12 340e-12} {50e-12}}]]
    betherm::corners::cold_against_hot [corner_table inv_cold] $hot
} -returnCodes error -result {sg13g2_inv_1 A to Y cell_fall entry 1 1: '380e-12' cold and '' hot}

# SLEW AND CAPACITANCE

test corners-slew-1 {the slowest slew at the last load is the greatest of both edges and all rows, in both orders} -body {
    set cold [corner_table inv_cold]
    set arc [lindex [dict get $cold arcs] 0]
    set swapped [dict replace $arc rise_transition [dict get $arc fall_transition] fall_transition [dict get $arc rise_transition]]
    list [betherm::corners::slowest_slew $cold] [betherm::corners::slowest_slew [dict replace $cold arcs [list $swapped]]]
} -result {2.95e-9 2.95e-9}

test corners-slew-2 {a transition row shorter than the load index fails} -body {
    set cold [corner_table inv_cold]
    dict set cold arcs [list [dict replace [lindex [dict get $cold arcs] 0] fall_transition {{8e-12} {200e-12 2.2e-9}}]]
    betherm::corners::slowest_slew $cold
} -returnCodes error -result {table of sg13g2_inv_1 in betherm_slow_1p08V_m40C: a fall_transition row of A to Y has 1 entries for 2 loads}

test corners-capacitance-1 {the range of max_capacitance is least to greatest, in both orders} -body {
    set cold [corner_table inv_cold]
    set hot [corner_table inv_hot]
    list [betherm::corners::capacitance_range [dict create a $cold b $hot]] \
        [betherm::corners::capacitance_range [dict create a $hot b $cold]]
} -result {{0.37e-12 0.41e-12} {0.37e-12 0.41e-12}}

test corners-capacitance-2 {a table without max_capacitance fails} -body {
    betherm::corners::capacitance_range [dict create sg13g2_inv_1 [dict remove [corner_table inv_cold] max_capacitance]]
} -returnCodes error -result {table of sg13g2_inv_1 in betherm_slow_1p08V_m40C has no max_capacitance}

# SIGNOFF REPORT

test corners-items-1 {arc items are counted per corner, a failed one as not passed} -body {
    set report [betherm::corners::signoff_report [file join $corner_cases report.json]]
    list [betherm::corners::arc_items $report slow_1p08V_125C] [betherm::corners::arc_items $report slow_1p08V_m40C] \
        [betherm::corners::arc_items $report typ_1p20V_25C]
} -result {{3 3} {1 2} {0 0}}

test corners-items-2 {the worst arc error of a corner is against the slowest ngspice side state} -body {
    lmap corner {slow_1p08V_125C slow_1p08V_m40C} {
        lassign [betherm::corners::worst_arc [file join $corner_cases report.json] $corner] name relative difference
        list $name [format %.4f $relative] $difference
    }
} -result {{sg13g2_inv_1/slow_1p08V_125C/slew/A-Y/rise 0.0156 -50.0} {sg13g2_inv_1/slow_1p08V_m40C/delay/A-Y/rise 0.0638 30.0}}

test corners-report-1 {a missing signoff report fails} -body {
    betherm::corners::signoff_report [file join $corner_cases no_report.json]
} -returnCodes error -match glob -result {no signoff report *no_report.json: run signoff first}

test corners-report-2 {a garbled signoff report fails} -body {
    betherm::corners::signoff_report [file join $cases signoff_report_garbled.json]
} -returnCodes error -match glob -result {*signoff_report_garbled.json is no JSON report:*}

test corners-report-3 {the report of two libraries holds each figure of the hand count} -setup {
    set folder [scratch corners_report]
    corner_build $folder
} -body {
    set text [betherm::corners::report {betherm_slow_1p08V_125C betherm_slow_1p08V_m40C} sg13g2_inv_1 betherm-full]
    lmap line [split $text \n] {expr {[string match |* $line] || [string match -* $line] ? $line : [continue]}}
} -result {{| Library | Kit median, delays and slews | Kit median, constraints | Arc items passed | Worst arc error | Item | max_capacitance (pF) |} |---|---|---|---|---|---|---| {| betherm_slow_1p08V_125C | 4.25% | no flip-flop | 3 of 3 | 1.56% (-50.00 ps) | sg13g2_inv_1/slow_1p08V_125C/slew/A-Y/rise | 0.37 to 0.37 |} {| betherm_slow_1p08V_m40C | no kit table | no kit table | 1 of 2 | 6.38% (+30.00 ps) | sg13g2_inv_1/slow_1p08V_m40C/delay/A-Y/rise | 0.41 to 0.41 |} {| Library | sg13g2_inv_1 |} |---|---| {| betherm_slow_1p08V_125C | 3.200 past |} {| betherm_slow_1p08V_m40C | 2.950 past |} {| Cell | Arc | 1.08 V cold slower | 1.08 V greatest |} |---|---|---|---| {| sg13g2_inv_1 | A to Y | 2 of 8 | +160.0%, +80.0 ps (cell_fall, 2.5074, 0.001) |} {- betherm_slow_1p08V_m40C against betherm_slow_1p08V_125C: 2 of 8 delay entries are slower at -40 C.}}

test corners-report-4 {a kit corner without signoff's kit median fails} -setup {
    set folder [scratch corners_no_median]
    corner_build $folder ""
    set stream [open [file join $corner_cases report.json]]
    set text [string map {kit_median_error_slow_1p08V_125C_plain_pct other_figure} [read $stream]]
    close $stream
    set stream [open [betherm::config::build signoff betherm-full report.json] w]
    puts $stream $text
    close $stream
} -body {
    betherm::corners::report {betherm_slow_1p08V_125C betherm_slow_1p08V_m40C} sg13g2_inv_1 betherm-full
} -returnCodes error -match glob -result {*report.json: no kit median at slow_1p08V_125C, a corner the kit ships}

test corners-report-6 {a kit median that is no number fails, naming the figure} -setup {
    set folder [scratch corners_garbled_median]
    corner_build $folder ""
    set stream [open [file join $corner_cases report.json]]
    set text [string map {"_plain_pct\": 4.25" "_plain_pct\": \"n/a\""} [read $stream]]
    close $stream
    set stream [open [betherm::config::build signoff betherm-full report.json] w]
    puts $stream $text
    close $stream
} -body {
    betherm::corners::report {betherm_slow_1p08V_125C betherm_slow_1p08V_m40C} sg13g2_inv_1 betherm-full
} -returnCodes error -result {figure kit_median_error_slow_1p08V_125C_plain_pct is 'n/a'}

test corners-report-5 {a library whose table is missing fails} -setup {
    set folder [scratch corners_no_table]
    corner_build $folder
    file delete [betherm::config::build tables betherm_slow_1p08V_m40C sg13g2_inv_1.tcl]
} -body {
    betherm::corners::report {betherm_slow_1p08V_125C betherm_slow_1p08V_m40C} sg13g2_inv_1 betherm-full
} -returnCodes error -match glob -result {table missing: *betherm_slow_1p08V_m40C/sg13g2_inv_1.tcl}

cleanupTests
