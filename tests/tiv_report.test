source [file join [file dirname [file normalize [info script]]] common.tcl]

set tiv_cases [file join $cases tiv]

proc tiv_rows {name} {
    betherm::tiv_report::load [file join $::tiv_cases $name.csv]
}

# Least and greatest with their entry and edge, then the counts of one arc
proc tiv_range {ranges key} {
    set range [dict get $ranges $key]
    set found {}
    foreach end {least greatest} {
        lassign [dict get $range $end] value row
        lappend found $value [dict get $row entry] [dict get $row edge]
    }
    list {*}$found [dict get $range entries] [dict get $range below] [dict get $range above] [dict get $range failed]
}

proc tiv_shares {rows} {
    set found {}
    dict for {key share} [betherm::tiv_report::shares $rows] {
        lappend found [list {*}$key [dict get $share supply] [dict get $share count] [dict get $share cold]]
    }
    return $found
}

# A copy of a case in a scratch folder with its text changed
proc tiv_changed {folder name map} {
    set stream [open [file join $::tiv_cases $name.csv]]
    set text [string map $map [read $stream]]
    close $stream
    set file [file join $folder $name.csv]
    set stream [open $file w]
    puts -nonewline $stream $text
    close $stream
    return $file
}

proc tiv_head {file} {
    set stream [open $file]
    set text [read $stream]
    close $stream
    return $text
}

# RANGE

test tiv-report-range-1 {two unequal crossings give the same least and greatest in both orders} -body {
    set rows [tiv_rows range]
    set key {typ sg13g2_nor3_2 A-Y}
    list [tiv_range [betherm::tiv_report::ranges $rows] $key] [tiv_range [betherm::tiv_report::ranges [lreverse $rows]] $key]
} -result {{0.850 first_first rise 1.320 last_last fall 2 0 0 0} {0.850 first_first rise 1.320 last_last fall 2 0 0 0}}

test tiv-report-range-2 {an entry with two crossings gives both ends of the range, and out of range entries are counted} -body {
    tiv_range [betherm::tiv_report::ranges [tiv_rows small]] {typ sg13g2_inv_1 A-Y}
} -result {0.734 first_last rise 1.655 first_last rise 7 1 1 2}

# SLOWER TEMPERATURE

test tiv-report-share-1 {hand count on two entries by two edges: 3 of 4 slower cold at 1.20 V and 1 of 4 at 1.50 V} -body {
    tiv_shares [tiv_rows share]
} -result {{typ 1 1.20 4 3} {typ 2 1.50 4 1}}

test tiv-report-share-2 {the cold and hot delays swapped count the other entries} -body {
    set rows [lmap row [tiv_rows share] {
        dict replace $row delay_m40C_1_ps [dict get $row delay_125C_1_ps] delay_125C_1_ps [dict get $row delay_m40C_1_ps] \
            delay_m40C_2_ps [dict get $row delay_125C_2_ps] delay_125C_2_ps [dict get $row delay_m40C_2_ps]
    }]
    tiv_shares $rows
} -result {{typ 1 1.20 4 1} {typ 2 1.50 4 3}}

# FAILED ENTRIES

test tiv-report-failed-1 {a failed search and a failed check are counted, and the check's 0.650 V is no supply} -body {
    set rows [tiv_rows small]
    list [lmap row $rows {expr {[dict get $row state] eq "failed" ? [dict get $row line] : [continue]}}] \
        [tiv_range [betherm::tiv_report::ranges $rows] {typ sg13g2_inv_1 A-Y}] \
        [tiv_shares $rows]
} -result {{6 8} {0.734 first_last rise 1.655 first_last rise 7 1 1 2} {{typ 1 1.20 9 3} {typ 2 1.50 9 1}}}

test tiv-report-failed-2 {a failed search whose check is pass fails} -setup {
    set folder [scratch tiv_report_failed]
} -body {
    betherm::tiv_report::load [tiv_changed $folder small [list {failed,"no bracket, both ends gave no delay"} pass,]]
} -returnCodes error -match glob -result {TIV table *small.csv line 6: inversion_V is failed, and check is 'pass' with reason ''}

# READING

test tiv-report-read-1 {a missing column fails on the header line} -body {
    tiv_rows missing_column
} -returnCodes error -match glob -result {TIV table *missing_column.csv line 1: no column check}

test tiv-report-read-2 {a garbled number fails, naming its line} -body {
    tiv_rows garbled
} -returnCodes error -match glob -result {TIV table *garbled.csv line 3: load_pf is '0.2O35'}

test tiv-report-read-3 {a missing file fails} -body {
    tiv_rows no_such_table
} -returnCodes error -match glob -result {TIV table missing: *no_such_table.csv}

test tiv-report-read-4 {an empty file fails} -body {
    tiv_rows empty
} -returnCodes error -match glob -result {TIV table *empty.csv line 1: no header line}

test tiv-report-read-5 {a header with no row fails} -body {
    tiv_rows header_only
} -returnCodes error -match glob -result {TIV table *header_only.csv line 1 is its header and no row follows}

test tiv-report-read-6 {an unknown section or edge fails} -setup {
    set folder [scratch tiv_report_unknown]
} -body {
    list [catch {betherm::tiv_report::load [tiv_changed $folder range {typ,sg13g2_nor3_2,A-Y,fall nokit,sg13g2_nor3_2,A-Y,fall}]} message] $message \
        [catch {betherm::tiv_report::load [tiv_changed $folder range {A-Y,rise A-Y,both}]} message] $message
} -match glob -result {1 {TIV table *range.csv line 3: section is 'nokit', not one of typ, slow, fast} 1 {TIV table *range.csv line 2: edge is 'both', not rise or fall}}

test tiv-report-read-7 {a slower temperature that disagrees with the crossings fails} -setup {
    set folder [scratch tiv_report_disagree]
} -body {
    betherm::tiv_report::load [tiv_changed $folder range {0.850,cold,hot 0.850,cold,cold}]
} -returnCodes error -match glob -result {TIV table *range.csv line 2: inversion_V is '0.850', and the slower temperature is cold at 0.6 V and cold at 1.8 V}

test tiv-report-read-8 {a kit supply other than the section's fails} -setup {
    set folder [scratch tiv_report_supply]
} -body {
    betherm::tiv_report::load [tiv_changed $folder range {pass,,1.20,355.0 pass,,1.25,355.0}]
} -returnCodes error -match glob -result {TIV table *range.csv line 3: kit_supply_1_V is 1.25, and the kit's typ supply 1 is 1.20 V}

# REPORT

test tiv-report-report-1 {the report says what made it and holds each figure of the small case} -body {
    set text [betherm::tiv_report::report [tiv_rows small] tests/cases/tiv/small.csv build/tiv/tiv.svg typ]
    list [lindex [split $text \n] 2] \
        [lmap line [split $text \n] {expr {[string match |* $line] || [string match -* $line] ? $line : [continue]}}]
} -result {{Generated by `bin/betherm tiv-report` from tests/cases/tiv/small.csv, the table of the TIV search. Edits are lost on the next run.} {{- No entry at slow or fast.} {- No entry of sg13g2_nor3_2, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_buf_8, sg13g2_dfrbp_1 at typ, cells of the full build.} {- sg13g2_inv_1 A-Y at typ has 7 of 10 entries.} {- sg13g2_nand2_1 A-Y at typ has 3 of 10 entries.} {- sg13g2_nand2_1 B-Y at typ has 1 of 10 entries.} {| Section | Cell | Arc | Entries | Least (V) | Least at | Greatest (V) | Greatest at | Below 0.6 V | Above 1.8 V | Failed |} |---|---|---|---|---|---|---|---|---|---|---| {| typ | sg13g2_inv_1 | A-Y | 7 | 0.734 | first_last rise (0.0186 ns, 0.6258 pF) | 1.655 | first_last rise (0.0186 ns, 0.6258 pF) | 1 | 1 | 2 |} {| typ | sg13g2_nand2_1 | A-Y | 3 | 0.987 | middle rise (0.174 ns, 0.0171 pF) | 1.250 | middle fall (0.174 ns, 0.0171 pF) | 0 | 0 | 0 |} {| typ | sg13g2_nand2_1 | B-Y | 1 | 1.400 | middle rise (0.174 ns, 0.0171 pF) | 1.400 | middle rise (0.174 ns, 0.0171 pF) | 0 | 0 | 0 |} {| Section | Supply (V) | Entries | Slower at -40 C | Share |} |---|---|---|---|---| {| typ | 1.20 | 9 | 3 | 33.3% |} {| typ | 1.50 | 9 | 1 | 11.1% |} {| Section | Cell | Arc | Edge | Entry | Line | Check |} |---|---|---|---|---|---|---| {| typ | sg13g2_inv_1 | A-Y | rise | middle | 6 | no bracket, both ends gave no delay |} {| typ | sg13g2_inv_1 | A-Y | fall | middle | 8 | delays at the crossing differ by 4.1 ps |}}}

# PLOT

test tiv-report-plot-1 {the plot is an SVG that names each cell's first arc and the failed entry, and says what made it} -setup {
    set folder [scratch tiv_report_plot]
} -body {
    set target [betherm::tiv_report::plot [tiv_rows small] typ [file join $folder tiv.svg] tests/cases/tiv/small.csv]
    set text [tiv_head $target]
    list [string match {<?xml*<svg *} [string range $text 0 200]] \
        [lmap name {{sg13g2_inv_1 A-Y} {sg13g2_nand2_1 A-Y} {sg13g2_nand2_1 B-Y} {sg13g2_inv_1 A-Y middle}
            {Generated by bin/betherm tiv-report from tests/cases/tiv/small.csv} <image @font-face} {
            expr {[string first $name $text] >= 0}
        }] [expr {[file size $target] < 100000}] [file exists $target.part]
} -result {1 {1 1 0 1 1 0 0} 1 0}

test tiv-report-plot-2 {without gnuplot the plot fails} -setup {
    set folder [scratch tiv_report_no_gnuplot]
    set path $env(PATH)
    set env(PATH) $folder
} -body {
    betherm::tiv_report::plot [tiv_rows small] typ [file join $folder tiv.svg] tests/cases/tiv/small.csv
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result {gnuplot is not on the machine, so there is no plot of the inversion supply}

test tiv-report-plot-3 {a section that the table does not hold fails} -setup {
    set folder [scratch tiv_report_no_section]
} -body {
    betherm::tiv_report::plot [tiv_rows small] slow [file join $folder tiv.svg] tests/cases/tiv/small.csv
} -returnCodes error -result {tests/cases/tiv/small.csv has no entry at slow to plot}

# STEP

test tiv-report-step-1 {bin/betherm tiv-report writes the report and the plot} -setup {
    set folder [scratch tiv_report_step]
} -body {
    set output [exec [info nameofexecutable] [file join $betherm::root bin betherm] tiv-report \
        -input [file join $tiv_cases small.csv] -output [file join $folder tiv.md] -svg [file join $folder tiv.svg] 2>@1]
    list [string match "tiv-report: *tiv.md, *tiv.svg" $output] [string match "# Temperature-inversion supply*" [tiv_head [file join $folder tiv.md]]] \
        [string match {<?xml*} [tiv_head [file join $folder tiv.svg]]]
} -result {1 1 1}

test tiv-report-step-2 {bin/betherm tiv-report on a missing table fails} -setup {
    set folder [scratch tiv_report_step_missing]
} -body {
    list [catch {exec [info nameofexecutable] [file join $betherm::root bin betherm] tiv-report \
        -input [file join $folder tiv.csv] -output [file join $folder tiv.md] -svg [file join $folder tiv.svg] 2>@1} output] \
        $output [file exists [file join $folder tiv.md]]
} -match glob -result {1 {betherm tiv-report: TIV table missing: *tiv.csv*} 0}

cleanupTests
