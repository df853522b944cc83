source [file join [file dirname [file normalize [info script]]] common.tcl]

# A 3 x 3 table of f = 1 + 2x + 3y + 5xy, which bilinear interpolation meets exactly
# in every interval; its corners all differ
set index_1 {0.0 1.0 4.0}
set index_2 {0.0 2.0 3.0}
proc surface {x y} { expr {1 + 2 * $x + 3 * $y + 5 * $x * $y} }
set values {}
foreach x $index_1 {
    set row {}
    foreach y $index_2 { lappend row [surface $x $y] }
    lappend values $row
}

test table-bilinear-1 {off the grid in both axes, first interval} -body {
    list [betherm::table::bilinear $index_1 $index_2 $values 0.25 0.5] [surface 0.25 0.5]
} -result {3.625 3.625}

test table-bilinear-2 {off the grid in both axes, last interval} -body {
    list [betherm::table::bilinear $index_1 $index_2 $values 3.0 2.5] [surface 3.0 2.5]
} -result {52.0 52.0}

test table-bilinear-3 {a table that is not bilinear, against a hand calculation} -body {
    # corners 1, 2 (x = 0) and 3, 10 (x = 1); at (0.5, 0.5) the mean of the four is 4
    betherm::table::bilinear {0 1} {0 1} {{1 2} {3 10}} 0.5 0.5
} -result 4.0

test table-bilinear-4 {on a grid point the entry comes back} -body {
    betherm::table::bilinear $index_1 $index_2 $values 1.0 3.0
} -result [surface 1.0 3.0]

test table-bilinear-5 {a garbled entry fails} -body {
    betherm::table::bilinear {0 1} {0 1} {{1 2} {3 x}} 0.5 0.5
} -returnCodes error -result {table entry 'x' is not a number}

test table-bilinear-6 {rows that do not match the index fail} -body {
    betherm::table::bilinear {0 1 2} {0 1} {{1 2} {3 4}} 0.5 0.5
} -returnCodes error -result {table has 2 rows for 3 index_1 points}

# Midpoint errors: a straight table, with one midpoint simulated just past and one just short of 2%
test table-midpoint-1 {each midpoint of the slew axis gives its interval, share and absolute miss} -body {
    set flat {{10.0 10.0} {10.0 10.0} {10.0 10.0}}
    # axis 1 midpoints: interval 0 at 10 / 1.0201 (2.01% off), interval 1 at 10 / 1.0199
    set simulated [list [list [expr {10 / 1.0201}] 10.0] [list [expr {10 / 1.0199}] 10.0]]
    lmap point [betherm::table::midpoint_errors {0 1 2} {0 1} $flat 1 $simulated] {
        lassign $point interval relative absolute
        list $interval [format %.4f $relative] [format %.4f $absolute]
    }
} -result {{0 0.0201 0.1970} {0 0.0000 0.0000} {1 0.0199 0.1951} {1 0.0000 0.0000}}

test table-midpoint-2 {the load axis takes the midpoints of index_2} -body {
    set flat {{10.0 10.0 10.0} {10.0 10.0 10.0}}
    set simulated [list [list 10.0 [expr {10 * 1.03}]] [list 10.0 10.0]]
    lmap point [betherm::table::midpoint_errors {0 1} {0 1 2} $flat 2 $simulated] {
        lassign $point interval relative
        list $interval [format %.4f $relative]
    }
} -result {{0 0.0000} {1 0.0291} {0 0.0000} {1 0.0000}}

test table-midpoint-3 {a midpoint table of the wrong shape fails} -body {
    betherm::table::midpoint_errors {0 1 2} {0 1} {{1 1} {1 1} {1 1}} 1 {{1 1}}
} -returnCodes error -result {midpoint table is 1 x 2, wanted 2 x 2}

test table-midpoint-4 {a midpoint table with a short row fails} -body {
    betherm::table::midpoint_errors {0 1 2} {0 1} {{1 1} {1 1} {1 1}} 1 {{1 1} {1}}
} -returnCodes error -result {midpoint table is 2 x 1/2, wanted 2 x 2}

test table-midpoint-5 {a garbled midpoint entry fails} -body {
    betherm::table::midpoint_errors {0 1 2} {0 1} {{1 1} {1 1} {1 1}} 1 {{1 1} {1 1.0e}}
} -returnCodes error -result {midpoint entry '1.0e' is not a number}

test table-midpoint-6 {a zero midpoint entry fails, as no miss can be a share of it} -body {
    betherm::table::midpoint_errors {0 1 2} {0 1} {{1 1} {1 1} {1 1}} 1 {{1 1} {0.0 1}}
} -returnCodes error -result {midpoint entry is zero, so a miss can't be a share of it}

test table-refine-1 {the worst interval gets its point first, and the intervals left are reported} -body {
    betherm::grid::refine {1 2 4 8} {0 0.03 1 0.04 2 0.05} 5
} -result {index {1 2 4 6 8} missed {{1 2 0.03} {2 4 0.04}}}

test table-refine-2 {the same misses in the other order give the same points} -body {
    list [betherm::grid::refine {1 2 4 8} {2 0.05 1 0.04 0 0.03} 5] [betherm::grid::refine {1 2 4 8} {0 0.05 2 0.03} 5]
} -result {{index {1 2 4 6 8} missed {{1 2 0.03} {2 4 0.04}}} {index {1 1.5 2 4 8} missed {{4 8 0.03}}}}

test table-refine-3 {with room for every interval nothing is left} -body {
    betherm::grid::refine {1 2 4 8} {2 0.05 0 0.03} 10
} -result {index {1 1.5 2 4 6 8} missed {}}

test table-refine-4 {at the most points every missed interval is left} -body {
    betherm::grid::refine {1 2 4 8} {2 0.05} 4
} -result {index {1 2 4 8} missed {{4 8 0.05}}}

test table-refine-5 {an interval past the index fails} -body {
    betherm::grid::refine {1 2 4 8} {3 0.05} 10
} -returnCodes error -result {interval '3' is not one of the 3 intervals of {1 2 4 8}}

test table-refine-6 {a garbled miss fails} -body {
    betherm::grid::refine {1 2 4 8} {1 0.05 2} 10
} -returnCodes error -result {garbled misses '1 0.05 2': not pairs of interval and miss}

test table-geometric-1 {seven loads from 1 fF to the top} -body {
    betherm::grid::geometric 0.001 0.729 7
} -result {0.001 0.003 0.009 0.027 0.081 0.243 0.729}

test table-geometric-2 {a top load below the first fails} -body {
    betherm::grid::geometric 0.001 0.0005 7
} -returnCodes error -result {top load 0.0005 is not above the first load 0.001}

test table-file-1 {a garbled table file fails} -setup {
    set folder [scratch table]
    set file [file join $folder bad.tcl]
    set stream [open $file w]
    puts $stream "cell sg13g2_inv_1\nlibrary \{unclosed"
    close $stream
} -body {
    betherm::table::load $file
} -returnCodes error -match glob -result {garbled table line in *}

test table-file-2 {a missing table file fails} -body {
    betherm::table::load [file join $cases no_such_table.tcl]
} -returnCodes error -match glob -result {table missing: *}

cleanupTests
