source [file join [file dirname [file normalize [info script]]] common.tcl]

# KIT MEDIAN PER CELL

test accuracy-kit-1 {medians per cell against a hand calculation, odd and even counts} -body {
    # inv_1: 10, 20 and 40% give 20%. nand2_1: 1, 2, 3 and 4% give 2.5%.
    set errors [betherm::accuracy::kit_errors [file join $cases reference_small.csv]]
    lmap cell {sg13g2_inv_1 sg13g2_nand2_1} {format %.4f [expr {100 * [betherm::accuracy::median [dict get $errors $cell]]}]}
} -result {20.0000 2.5000}

test accuracy-kit-2 {an entry that is no number fails, naming its line} -body {
    betherm::accuracy::kit_errors [file join $cases reference_garbled.csv]
} -returnCodes error -match glob -result {kit comparison *reference_garbled.csv line 3: own_ps is 'eighty'}

test accuracy-kit-3 {a file with no header fails} -body {
    betherm::accuracy::kit_errors [file join $cases reference_no_header.csv]
} -returnCodes error -match glob -result {kit comparison *reference_no_header.csv has no header line of cell,arc,timing_type,table,index,own_ps,kit_ps}

test accuracy-kit-5 {a kit time of zero fails, as the error would divide by it} -body {
    betherm::accuracy::kit_errors [file join $cases reference_zero_kit.csv]
} -returnCodes error -match glob -result {kit comparison *reference_zero_kit.csv: kit time 0 of sg13g2_inv_1 A-Y is not positive}

test accuracy-kit-4 {a missing file fails} -body {
    betherm::accuracy::kit_errors [file join $cases reference_nokit.csv]
} -returnCodes error -match glob -result {no kit comparison *: run signoff first}

test accuracy-kit-6 {delay and slew rows of sequential arcs count, constraint rows, which cross zero, do not} -body {
    # dfrbp_1: 5% and 15% give 10%
    set errors [betherm::accuracy::kit_errors [file join $cases reference_constraints.csv]]
    list [llength [dict get $errors sg13g2_dfrbp_1]] [format %.4f [expr {100 * [betherm::accuracy::median [dict get $errors sg13g2_dfrbp_1]]}]]
} -result {2 10.0000}

test accuracy-kit-7 {a timing type we do not read fails} -body {
    betherm::accuracy::kit_errors [file join $cases reference_unknown_type.csv]
} -returnCodes error -match glob -result {kit comparison *reference_unknown_type.csv: timing type 'nokit_edge' of sg13g2_dfrbp_1 CLK-Q is none we read}

test accuracy-median-1 {the median of nothing fails} -body {
    betherm::accuracy::median {}
} -returnCodes error -result {median of no values}

# WORST ARC ERROR

test accuracy-worst-1 {the greater error is chosen in either order} -body {
    set small {one 0.01 1.0 pass}
    set large {two 0.03 -0.5 pass}
    list [lindex [betherm::accuracy::worst [list $small $large]] 0] [lindex [betherm::accuracy::worst [list $large $small]] 0]
} -result {two two}

test accuracy-worst-2 {equal errors go to the larger difference in either order} -body {
    set narrow {one 0.02 1.0 pass}
    set wide {two 0.02 -3.0 pass}
    list [lindex [betherm::accuracy::worst [list $narrow $wide]] 0] [lindex [betherm::accuracy::worst [list $wide $narrow]] 0]
} -result {two two}

test accuracy-corner-1 {the worst item of each corner, with the larger error first and last} -body {
    set arcs [dict create sg13g2_inv_1 [list \
        {sg13g2_inv_1/c25/delay/A-Y/fall 0.02 1.0 pass} {sg13g2_inv_1/c25/slew/A-Y/rise 0.03 -2.0 pass} \
        {sg13g2_inv_1/c60/delay/A-Y/rise 0.05 3.0 pass} {sg13g2_inv_1/c60/slew/A-Y/fall 0.01 -0.5 pass}]]
    set reversed [dict create sg13g2_inv_1 [lreverse [dict get $arcs sg13g2_inv_1]]]
    set found {}
    foreach case [list $arcs $reversed] {
        set worst [betherm::accuracy::by_corner $case]
        lappend found [lindex [dict get $worst sg13g2_inv_1 c25] 0] [lindex [dict get $worst sg13g2_inv_1 c60] 0]
    }
    return $found
} -result {sg13g2_inv_1/c25/slew/A-Y/rise sg13g2_inv_1/c60/delay/A-Y/rise sg13g2_inv_1/c25/slew/A-Y/rise sg13g2_inv_1/c60/delay/A-Y/rise}

test accuracy-corner-2 {an item that names no corner fails} -body {
    betherm::accuracy::by_corner [dict create sg13g2_inv_1 [list {sg13g2_inv_1 0.02 1.0 pass}]]
} -returnCodes error -result {arc item sg13g2_inv_1 names no corner}

test accuracy-corner-3 {a cell with no item at a corner that another cell has fails} -body {
    betherm::accuracy::corner_table [dict create \
        sg13g2_inv_1 [list {sg13g2_inv_1/c25/delay/A-Y/fall 0.02 1.0 pass} {sg13g2_inv_1/c60/delay/A-Y/fall 0.02 1.0 pass}] \
        sg13g2_nand2_1 [list {sg13g2_nand2_1/c25/delay/A-Y/fall 0.02 1.0 pass}]]
} -returnCodes error -result {signoff's arcs check has no delay or slew item of sg13g2_nand2_1 at c60}

test accuracy-arcs-1 {errors are taken against the slowest side state, items without tables are passed over} -body {
    set errors [betherm::accuracy::arc_errors [file join $cases signoff_report_small.json]]
    list [dict size $errors] [lmap item [dict get $errors sg13g2_inv_1] {format %.3f [lindex $item 1]}] \
        [format %.3f [lindex [dict get $errors sg13g2_nand2_1] 0 1]]
} -result {2 {0.030 0.040} 0.020}

test accuracy-arcs-2 {a report with no arcs check fails} -body {
    betherm::accuracy::arc_errors [file join $cases signoff_report_no_arcs.json]
} -returnCodes error -match glob -result {*signoff_report_no_arcs.json has no arcs check}

test accuracy-arcs-3 {a truncated report fails} -body {
    betherm::accuracy::arc_errors [file join $cases signoff_report_garbled.json]
} -returnCodes error -match glob -result {*signoff_report_garbled.json is no JSON report*}

# REPORT

# All seven entries: 1, 2, 3, 4, 10, 20 and 40% give 4%
test accuracy-report-1 {one row per cell and one for all, from a scratch signoff folder} -setup {
    set folder [scratch accuracy]
    set run [file join $folder build signoff betherm]
    file mkdir [file join $run models]
    file copy [file join $cases reference_small.csv] [file join $run models reference.typ_1p20V_25C.csv]
    file copy [file join $cases signoff_report_small.json] [file join $run report.json]
} -body {
    set lines [split [betherm::accuracy::report betherm typ_1p20V_25C] \n]
    set end [lsearch -exact $lines "| all | 7 | 4.00% | | | |"]
    concat [lrange $lines $end-2 $end] [lrange $lines end-3 end]
} -result {{| sg13g2_inv_1 | 3 | 20.00% | 2 | 4.00% (-2.00 ps) | typ_1p20V_25C/slew/A-Y/rise |} {| sg13g2_nand2_1 | 4 | 2.50% | 1 | 2.00% (+4.00 ps) | typ_1p20V_25C/delay/A-Y/rise |} {| all | 7 | 4.00% | | | |} {| Cell | typ_1p20V_25C |} |---|---| {| sg13g2_inv_1 | 4.00% (-2.00 ps) |} {| sg13g2_nand2_1 | 2.00% (+4.00 ps) |}}

test accuracy-report-2 {a cell in the kit comparison with no arc item fails} -setup {
    set folder [scratch accuracy_missing]
    set run [file join $folder build signoff betherm]
    file mkdir [file join $run models]
    file copy [file join $cases reference_small.csv] [file join $run models reference.typ_1p20V_25C.csv]
    set stream [open [file join $run report.json] w]
    puts $stream {{"checks": {"arcs": {"items": [{"name": "sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/fall", "status": "pass", "table_ps": 100.0, "ngspice_ps": [100.0]}]}}}}
    close $stream
} -body {
    betherm::accuracy::report betherm typ_1p20V_25C
} -returnCodes error -result {signoff's arcs check has no delay or slew item of sg13g2_nand2_1}

cleanupTests
