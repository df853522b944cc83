source [file join [file dirname [file normalize [info script]]] common.tcl]

proc read_text {file} {
    set stream [open $file]
    set text [read $stream]
    close $stream
    return $text
}

proc judged {name {passed {}}} {
    betherm::pending::judge [file join $::cases $name] $passed
}

# KINDS OF ROW

test pending-kind-1 {rows of parts not built yet and left out are accepted} -body {
    judged pending_not_built.txt
} -result {accepted {spec:cells/sg13g2_dfrbp_1 not_built spec:tiv/inversion-supply not_built betherm:liberty:sg13g2_nor3_2/typ_1p20V_125C/present left_out spec:fits/hv_pmos/tt/3.00/ioff_A left_out} refused {}}

test pending-kind-2 {one accuracy row is refused by name, between accepted rows} -body {
    dict get [judged pending_accuracy.txt] refused
} -result {devices:spec:hv_pmos_ioff_3p00 {an accuracy check stands on the pending list}}

test pending-kind-3 {the kit median, arcs and playback rows of signoff are accuracy rows, whatever the reason says} -body {
    lmap key {betherm:reference:typ_1p20V_25C betherm:arcs:sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise devices:spec:lv_nmos_ioff_1p20} {
        betherm::pending::kind $key "not built yet"
    }
} -result {accuracy accuracy accuracy}

test pending-kind-4 {a signoff row that is neither a left-out part nor an accuracy check is refused} -body {
    list [betherm::pending::kind betherm:liberty:sg13g2_inv_1/typ_1p20V_25C/area "left out"] \
         [betherm::pending::kind betherm:rebuilt "left out"] \
         [betherm::pending::kind spec:cells/sg13g2_buf_8 "waits for the next release"]
} -result {other other other}

test pending-kind-5 {only liberty rows ending in present are left-out parts} -body {
    lmap key {betherm:liberty:sg13g2_inv_1/typ_1p20V_25C/present betherm:liberty:typ_1p20V_25C/present
              betherm:liberty:sg13g2_inv_1/typ_1p20V_25C/presently} {
        betherm::pending::kind $key "left out of the library"
    }
} -result {left_out left_out other}

test pending-kind-6 {an arc's own liberty row is left out only with a reason that says so} -body {
    list [betherm::pending::kind liberty:sg13g2_nor3_2/typ_1p20V_25C/A-Y/present \
             "left out of betherm_typ_1p20V_25C, load axis 0.2 to 0.4 pF, cell_rise misses by 6.00% (3.00 ps)"] \
         [betherm::pending::kind liberty:sg13g2_nor3_2/typ_1p20V_25C/A-Y/present "misses by 6.00%"] \
         [betherm::pending::kind liberty:sg13g2_nor3_2/typ_1p20V_25C/present "left out of betherm_typ_1p20V_25C"] \
         [betherm::pending::kind liberty:sg13g2_nor3_2/typ_1p20V_25C/A-Y/B-Y/present "left out of betherm_typ_1p20V_25C"]
} -result {left_out other other other}

# ARCS LEFT OUT BY THE BUILD

proc arc_rows {name} {
    set folder [scratch $name]
    set target [file join $folder pending]
    file copy [file join $::cases pending_arcs.txt] $target
    return $target
}

test pending-arcs-1 {a rerun replaces the arc rows of its cells in its library and keeps the others} -setup {
    set target [arc_rows pending_arcs_replace]
} -body {
    betherm::pending::record betherm_typ_1p20V_25C sg13g2_nor3_2 {} $target \
        {sg13g2_nor3_2 {B-Y {slew axis 0.0186 to 0.0576 ns, cell_fall misses by 7.00% (2.50 ps)}}}
    list [betherm::pending::listed $target] [lindex [betherm::pending::rows $target] end 1] \
        [dict get [betherm::pending::judge $target {}] refused]
} -result {{spec:cells/sg13g2_dfrbp_1 liberty:sg13g2_nor3_2/typ_1p20V_125C/C-Y/present liberty:sg13g2_nand2_1/typ_1p20V_25C/B-Y/present liberty:sg13g2_nor3_2/typ_1p20V_25C/B-Y/present} {left out of betherm_typ_1p20V_25C, slew axis 0.0186 to 0.0576 ns, cell_fall misses by 7.00% (2.50 ps)} {}}

test pending-arcs-2 {a rerun with no arc left out takes its cell's arc rows away} -setup {
    set target [arc_rows pending_arcs_cleared]
} -body {
    betherm::pending::record betherm_typ_1p20V_25C {sg13g2_nor3_2 sg13g2_nand2_1} {} $target
    betherm::pending::listed $target
} -result {spec:cells/sg13g2_dfrbp_1 liberty:sg13g2_nor3_2/typ_1p20V_125C/C-Y/present}

test pending-arcs-3 {a cell left out whole gets its cell row and no arc rows} -setup {
    set target [arc_rows pending_arcs_whole]
} -body {
    betherm::pending::record betherm_typ_1p20V_25C sg13g2_nor3_2 {sg13g2_nor3_2 {timing failed}} $target \
        {sg13g2_nor3_2 {B-Y {slew axis 0.0186 to 0.0576 ns, cell_fall misses by 7.00% (2.50 ps)}}}
    betherm::pending::listed $target
} -result {spec:cells/sg13g2_dfrbp_1 liberty:sg13g2_nor3_2/typ_1p20V_125C/C-Y/present liberty:sg13g2_nand2_1/typ_1p20V_25C/B-Y/present betherm:liberty:sg13g2_nor3_2/typ_1p20V_25C/present}

test pending-arcs-4 {arcs of a cell that is not recorded fail and leave the list as it was} -setup {
    set target [arc_rows pending_arcs_stranger]
} -body {
    list [catch {betherm::pending::record betherm_typ_1p20V_25C sg13g2_inv_1 {} $target \
        {sg13g2_nor3_2 {B-Y {slew axis 0.0186 to 0.0576 ns, cell_fall misses by 7.00% (2.50 ps)}}}} message] $message \
        [string equal [read_text $target] [read_text [file join $cases pending_arcs.txt]]]
} -result {1 {arcs of sg13g2_nor3_2 are left out of betherm_typ_1p20V_25C, but sg13g2_nor3_2 is not among the cells recorded} 1}

# TOOL ROWS

test pending-tool-1 {a tool row stands only with a stand-in check that passed in this run} -body {
    dict get [judged pending_tool.txt [betherm::pending::passed_tests [file join $cases tcltest_passed.out]]] refused
} -result {betherm:arcs:sg13g2_inv_1/typ_1p20V_25C/capacitance/A {its stand-in check pending-never-run did not pass in this run} betherm:arcs:sg13g2_inv_1/typ_1p20V_25C/leakage {a tool: row names no stand-in check}}

test pending-tool-2 {the same tool row is refused when its stand-in failed} -body {
    dict get [judged pending_tool.txt {pending-failed-case}] accepted
} -result {}

test pending-tool-3 {a failed case does not count as passed} -body {
    betherm::pending::passed_tests [file join $cases tcltest_passed.out]
} -result pending-stand-in-case

test pending-tool-4 {missing test output fails} -body {
    betherm::pending::passed_tests [file join $cases no_such_tcltest.out]
} -returnCodes error -match glob -result {test output missing: *no_such_tcltest.out}

# MISSING AND GARBLED LISTS

test pending-garbled-1 {a row with a key and no reason fails with its line} -body {
    judged pending_no_reason.txt
} -returnCodes error -match glob -result {pending list * line 2 has no reason: spec:tiv/inversion-supply}

test pending-garbled-2 {a row with no key fails with its line} -body {
    judged pending_no_key.txt
} -returnCodes error -match glob -result {pending list * line 2 has no key of the form NAME:CHECK or NAME:CHECK:ITEM: not built yet, *}

test pending-garbled-3 {an empty list fails} -body {
    judged pending_empty.txt
} -returnCodes error -match glob -result {pending list * is empty, *}

test pending-garbled-4 {a missing list fails} -body {
    judged no_such_pending.txt
} -returnCodes error -match glob -result {pending list missing: *no_such_pending.txt}

# THE COMMAND THAT CI RUNS

proc judge_command {name} {
    set code [catch {exec [info nameofexecutable] [file join $betherm::root bin betherm] pending \
        -list [file join $::cases $name] -tests [file join $::cases tcltest_passed.out]} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $code $output
}

test pending-command-1 {the planted accuracy row fails the command and is named} -body {
    judge_command pending_accuracy.txt
} -result {1 {refused: devices:spec:hv_pmos_ioff_3p00, an accuracy check stands on the pending list
pending: 2 rows accepted (2 not built), 1 refused}}

test pending-command-2 {a list of parts not built yet and left out passes the command} -body {
    judge_command pending_not_built.txt
} -result {0 {pending: 4 rows accepted (2 not built, 2 left out), 0 refused}}

test pending-command-3 {an empty list fails the command} -body {
    judge_command pending_empty.txt
} -match glob -result {1 {betherm pending: pending list * is empty, *}}

test pending-stand-in-case {a case that passes, named as a stand-in in tests/cases/pending_tool.txt} -body {
    betherm::pending::kind spec:cells/sg13g2_inv_1 "not built yet"
} -result not_built

cleanupTests
