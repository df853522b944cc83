source [file join [file dirname [file normalize [info script]]] common.tcl]

set reference_cases [file join $cases reference]
set reference_library betherm_typ_1p20V_60C

proc states {args} {
    lmap {when value} $args {dict create when $when value $value}
}

# Misses of one predicted value a share off its direct value
proc leakage_misses {share} {
    set items [betherm::reference::leakage_items sg13g2_inv_1 [states A [expr {100e-12 * (1 + $share)}]] [states A 100e-12]]
    llength [betherm::reference::misses $items]
}

proc capacitance_misses {share} {
    set items [betherm::reference::capacitance_items sg13g2_inv_1 [dict create Y [expr {600e-15 * (1 + $share)}]] \
        [dict create Y 600e-15]]
    llength [betherm::reference::misses $items]
}

proc done {values} {
    dict create state done values $values reason "" ran 1 seconds 1.0
}

# BOUND

test reference-bound-1 {a leakage 4.99% off passes and 5.01% off misses, in both signs, in the state and in cell_leakage_power} -body {
    lmap share {0.0499 -0.0499 0.0501 -0.0501} {leakage_misses $share}
} -result {0 0 2 2}

test reference-bound-2 {a max_capacitance 4.99% off passes and 5.01% off misses, in both signs} -body {
    lmap share {0.0499 -0.0499 0.0501 -0.0501} {capacitance_misses $share}
} -result {0 0 1 1}

test reference-bound-3 {the error is signed, predicted less direct over direct} -body {
    set items [betherm::reference::leakage_items sg13g2_inv_1 [states A 96e-12 !A 103e-12] [states !A 100e-12 A 100e-12]]
    lmap item $items {list [dict get $item place] [betherm::reference::percent $item]}
} -result {{A -4.00%} {!A +3.00%} {cell_leakage_power -0.50%}}

# WORST STATE

test reference-worst-1 {the state of greater error in size is the worst, in both orders} -body {
    set direct [states !A 100e-12 A 200e-12]
    set found {}
    foreach predicted [list [states !A 103e-12 A 192e-12] [states A 192e-12 !A 103e-12]] {
        set chosen [betherm::reference::worst [betherm::reference::leakage_items sg13g2_inv_1 $predicted $direct]]
        lappend found [list [dict get $chosen place] [betherm::reference::percent $chosen]]
    }
    return $found
} -result {{A -4.00%} {A -4.00%}}

test reference-worst-2 {each cell keeps its own worst state} -body {
    set items [concat \
        [betherm::reference::leakage_items sg13g2_inv_1 [states !A 101e-12 A 102e-12] [states !A 100e-12 A 100e-12]] \
        [betherm::reference::leakage_items sg13g2_buf_8 [states !A 97e-12 A 99e-12] [states !A 100e-12 A 100e-12]]]
    dict map {cell item} [betherm::reference::cell_worst $items] {dict get $item place}
} -result {sg13g2_inv_1 A sg13g2_buf_8 !A}

# FAILURES

test reference-state-1 {a state of the direct run missing from the predicted table fails, naming it} -body {
    betherm::reference::leakage_items sg13g2_inv_1 [states A 100e-12] [states !A 100e-12 A 100e-12]
} -returnCodes error -result {leakage state '!A' is in the direct run only}

test reference-state-2 {a state of the predicted table missing from the direct run fails, naming it} -body {
    betherm::reference::leakage_items sg13g2_inv_1 [states !A 100e-12 A 100e-12] [states !A 100e-12]
} -returnCodes error -result {leakage state 'A' is in the predicted table only}

test reference-state-3 {a pin on one side only fails, naming it} -body {
    betherm::reference::capacitance_items sg13g2_dfrbp_1 [dict create Q 500e-15] [dict create Q 500e-15 Q_N 480e-15]
} -returnCodes error -result {max_capacitance pin 'Q_N' is in the direct run only}

test reference-state-4 {a state held twice fails, as one of the two would go unjudged} -body {
    betherm::reference::leakage_items sg13g2_inv_1 [states A 100e-12 A 90e-12] [states A 100e-12]
} -returnCodes error -result {predicted leakage holds when 'A' twice}

test reference-value-1 {a garbled predicted value fails, naming the state} -body {
    betherm::reference::leakage_items sg13g2_inv_1 [states A fifty] [states A 100e-12]
} -returnCodes error -result {predicted leakage of A is 'fifty', not a positive number}

test reference-value-2 {a direct value of zero fails and is never taken as a number} -body {
    betherm::reference::capacitance_items sg13g2_inv_1 [dict create Y 600e-15] [dict create Y 0.0]
} -returnCodes error -result {direct max_capacitance of Y is '0.0', not a positive number}

test reference-value-3 {a negative predicted leakage fails} -body {
    betherm::reference::leakage_items sg13g2_inv_1 [states A -1e-12] [states A 100e-12]
} -returnCodes error -result {predicted leakage of A is '-1e-12', not a positive number}

test reference-value-4 {a direct value that is no finite number fails} -body {
    lmap value {NaN Inf} {
        catch {betherm::reference::leakage_items sg13g2_inv_1 [states A 100e-12] [states A $value]} message
        set message
    }
} -result {{direct leakage of A is 'NaN', not a positive number} {direct leakage of A is 'Inf', not a positive number}}

test reference-table-1 {a missing table fails, naming the file} -body {
    betherm::reference::predicted_table [file join $reference_cases predicted] $reference_library sg13g2_nand2_1
} -returnCodes error -match glob -result {table missing: */predicted/betherm_typ_1p20V_60C/sg13g2_nand2_1.tcl}

test reference-table-2 {a table without the key predicted fails, so a characterised table can't stand in} -body {
    betherm::reference::predicted_table [file join $reference_cases incomplete] $reference_library sg13g2_inv_1
} -returnCodes error -match glob -result {*/incomplete/betherm_typ_1p20V_60C/sg13g2_inv_1.tcl has no key predicted, so it is no predicted table}

test reference-table-3 {a predicted table without max_capacitance fails, naming the key} -body {
    betherm::reference::predicted_table [file join $reference_cases incomplete] $reference_library sg13g2_buf_8
} -returnCodes error -match glob -result {*/incomplete/betherm_typ_1p20V_60C/sg13g2_buf_8.tcl has no max_capacitance}

test reference-table-4 {a pin flagged beyond the table that has no max_capacitance fails} -body {
    betherm::reference::capacitance_items sg13g2_inv_1 [dict create Y 600e-15] [dict create Y 600e-15] {Z}
} -returnCodes error -result {pin 'Z' read beyond the table has no predicted max_capacitance}

test reference-job-1 {a failed search fails the cell's max_capacitance, naming the job} -body {
    set jobs [list [dict create name reference/$reference_library/sg13g2_inv_1/max_capacitance/A_Y pin Y]]
    set results [dict create reference/$reference_library/sg13g2_inv_1/max_capacitance/A_Y \
        [dict create state failed values {} reason "no result max_capacitance" ran 1 seconds 0.4]]
    betherm::reference::direct_capacitance $jobs $results
} -returnCodes error -result {job reference/betherm_typ_1p20V_60C/sg13g2_inv_1/max_capacitance/A_Y failed: no result max_capacitance}

test reference-job-2 {a failed leakage run fails the cell's leakage, naming the job} -body {
    set context [betherm::characterise::context $reference_library]
    set results [dict create reference/$reference_library/sg13g2_inv_1/leakage \
        [dict create state failed values {} reason "ngspice exit 1" ran 1 seconds 0.2]]
    betherm::reference::direct_leakage $context [betherm::cells::describe sg13g2_inv_1] $results
} -returnCodes error -result {job reference/betherm_typ_1p20V_60C/sg13g2_inv_1/leakage failed: ngspice exit 1}

test reference-job-3 {a search missing from the results fails} -body {
    betherm::reference::direct_capacitance [list [dict create name reference/x/c/max_capacitance/A_Y pin Y]] {}
} -returnCodes error -result {job reference/x/c/max_capacitance/A_Y did not run}

test reference-job-4 {the least search of each pin is the direct max_capacitance, in either order} -body {
    set jobs [list [dict create name one pin Y] [dict create name two pin Y]]
    lmap pair {{4e-13 3e-13} {3e-13 4e-13}} {
        lassign $pair first second
        dict get [betherm::reference::direct_capacitance $jobs \
            [dict create one [done [dict create max_capacitance $first]] two [done [dict create max_capacitance $second]]]] Y
    }
} -result {3e-13 3e-13}

# LIBRARY AND REPORT

# One library of sg13g2_inv_1 from the case table, its search at 0.59 pF and its leakage
# run failed, and sg13g2_nand2_1 with no table and a failed leakage run
proc case_outcome {} {
    set context [betherm::characterise::context $::reference_library]
    set prefix reference/$::reference_library
    set plans {}
    foreach cell {sg13g2_inv_1 sg13g2_nand2_1} {
        dict set plans $cell [dict create context $context description [betherm::cells::describe $cell] \
            searches [list [dict create name $prefix/$cell/max_capacitance/A_Y pin Y]] failures {}]
    }
    set results [dict create \
        $prefix/sg13g2_inv_1/max_capacitance/A_Y [done {max_capacitance 5.9e-13}] \
        $prefix/sg13g2_inv_1/leakage [dict create state failed values {} reason "ngspice exit 1" ran 1 seconds 0.5] \
        $prefix/sg13g2_nand2_1/max_capacitance/A_Y [done {max_capacitance 4.0e-13}] \
        $prefix/sg13g2_nand2_1/leakage [dict create state failed values {} reason "no result leakage_0" ran 1 seconds 0.5]]
    betherm::reference::library $::reference_library $plans $results [file join $::reference_cases predicted]
}

test reference-library-1 {a failed job and a missing table fail the library, and the other figure is still judged} -body {
    set outcome [case_outcome]
    list [betherm::reference::passed $outcome] [lmap failure [dict get $outcome failures] {lrange $failure 0 1}] \
        [llength [dict get $outcome items max_capacitance]] [dict get $outcome jobs] [dict get $outcome seconds]
} -result {0 {{sg13g2_inv_1 leakage} {sg13g2_nand2_1 table} {sg13g2_nand2_1 leakage}} 1 4 3.0}

test reference-report-1 {the line gives the worst of each figure with the flag beyond the table, and the failures} -body {
    betherm::reference::summary $reference_library [case_outcome]
} -result {reference: betherm_typ_1p20V_60C leakage worst none, max_capacitance worst +1.69% (sg13g2_inv_1 Y, read beyond the table), 1 pin read beyond the table, 0 misses, 3 failures}

test reference-report-2 {the note holds a row per cell, the worst of all, the flag, and what was not compared, and no table where nothing was} -body {
    set lines [split [betherm::reference::note $reference_library [case_outcome]] \n]
    join [concat [lsearch -all -inline -glob $lines {| *}] [lsearch -all -inline -glob $lines {- *}]] \n
} -match glob -result {| Cell | Worst pin | Predicted (pF) | Direct (pF) | Error |
| sg13g2_inv_1 | Y, read beyond the table | 0.6 | 0.59 | +1.69% |
| all, sg13g2_inv_1 | Y, read beyond the table | 0.6 | 0.59 | +1.69% |
- Cells: sg13g2_inv_1, sg13g2_nand2_1.
- Jobs: 4, of which 4 ran for 3 job-seconds and 0 were kept from an earlier reference run.
- sg13g2_inv_1 leakage, job reference/betherm_typ_1p20V_60C/sg13g2_inv_1/leakage failed: ngspice exit 1.
- sg13g2_nand2_1 every figure, table missing: */predicted/betherm_typ_1p20V_60C/sg13g2_nand2_1.tcl.
- sg13g2_nand2_1 leakage, job reference/betherm_typ_1p20V_60C/sg13g2_nand2_1/leakage failed: no result leakage_0.}

test reference-report-3 {a miss is counted in the line and listed in the note} -body {
    set items [betherm::reference::leakage_items sg13g2_inv_1 [states !A 100e-12 A 110e-12] [states !A 100e-12 A 100e-12]]
    set outcome [dict create cells sg13g2_inv_1 items [dict create leakage $items max_capacitance {}] failures {} \
        jobs 2 ran 0 seconds 0.0]
    list [betherm::reference::summary $reference_library $outcome] [betherm::reference::passed $outcome] \
        [lsearch -inline -glob [split [betherm::reference::note $reference_library $outcome] \n] {- sg13g2_inv_1*}]
} -result {{reference: betherm_typ_1p20V_60C leakage worst +10.00% (sg13g2_inv_1 A), max_capacitance worst none, 1 miss} 0 {- sg13g2_inv_1 leakage of A: 110 pW predicted against 100 pW direct, +10.00%.}}

# HAND CHECK

# The search's load against the load that two direct transients, 3% either side of it,
# give by linear interpolation of the slower output slew to default_max_transition. Lighter
# loads a decade apart lead up to them, since each entry's window follows from the one before.
test reference-hand-1 {the direct search of sg13g2_inv_1 at 60 C meets the load that two transients either side give} -setup {
    scratch reference_hand
} -body {
    set context [betherm::characterise::context $reference_library]
    set header [dict get $context header]
    set unit [dict get $header unit capacitance]
    set description [betherm::cells::describe sg13g2_inv_1]
    lassign [betherm::grid::index sg13g2_inv_1 $header] slews loads
    set jobs [betherm::reference::capacitance_jobs $context $description $slews $loads]
    set results [betherm::reference::pool $jobs 1 1]
    set searched [dict get [betherm::reference::direct_capacitance $jobs $results] Y]

    set written [expr {$searched / $unit}]
    set probes {}
    foreach lighter {0.001 0.01 0.1} {
        if {$lighter < $written / 3.0} {
            lappend probes $lighter
        }
    }
    set first [llength $probes]
    lappend probes [expr {$written * 0.97}] [expr {$written * 1.03}]
    set arc [lindex [betherm::cells::arcs $description] 0]
    set deck [betherm::characterise::timing_deck $context $description $arc {} [lrange $slews 0 0] $probes]
    set result [dict get [betherm::pool::run [list [dict create name hand deck $deck]] -jobs 1 -quiet 1] hand]
    if {[dict get $result state] ne "done"} {
        error "direct transient failed: [dict get $result reason]"
    }
    set limit [expr {[dict get $header default_max_transition] * [dict get $header unit time]}]
    set slow {}
    foreach j [list $first [expr {$first + 1}]] {
        lappend slow [expr {max([dict get $result values slew_first_0_$j], [dict get $result values slew_second_0_$j])
            / [dict get $header slew_derate_from_library]}]
    }
    lassign $slow below above
    lassign [lrange $probes $first end] light heavy
    set hand [expr {($light + ($limit - $below) * ($heavy - $light) / ($above - $below)) * $unit}]
    list [expr {$below < $limit && $limit < $above}] [expr {[relative $searched $hand] < 0.005}]
} -result {1 1}

# WHOLE STEP

# The first pass holds the case table, whose figures are made up, and gives the direct
# values. The second holds a table 2 and 3% above the direct leakage and 3% below the
# direct max_capacitance, and keeps every job.
test reference-run-1 {the step runs the search and the leakage of sg13g2_inv_1 at 60 C under build/reference and judges a table built from them} -setup {
    set folder [scratch reference_run]
    set tables [file join $folder tables]
    file mkdir [file join $tables $reference_library]
    set file [file join $tables $reference_library sg13g2_inv_1.tcl]
    file copy [file join $reference_cases predicted $reference_library sg13g2_inv_1.tcl] $file
} -body {
    set first [dict get [betherm::reference::run [list $reference_library] sg13g2_inv_1 -jobs 2 -quiet 1 -tables $tables \
        -figures {leakage max_capacitance}] $reference_library]
    set table [betherm::table::load $file]
    set direct {}
    foreach item [concat [dict get $first items leakage] [dict get $first items max_capacitance]] {
        dict set direct [dict get $item place] [dict get $item direct]
    }
    dict set table leakage [states !A [expr {1.02 * [dict get $direct !A]}] A [expr {1.03 * [dict get $direct A]}]]
    dict set table max_capacitance [dict create Y [expr {0.97 * [dict get $direct Y]}]]
    dict unset table beyond
    betherm::table::save $file $table
    set second [dict get [betherm::reference::run [list $reference_library] sg13g2_inv_1 -jobs 2 -quiet 1 -tables $tables \
        -figures {leakage max_capacitance}] $reference_library]
    list [dict get $first failures] [dict get $first jobs] [dict get $first ran] [dict get $second ran] \
        [betherm::reference::summary $reference_library $second] [betherm::reference::passed $second] \
        [file isdirectory [betherm::config::build reference jobs]] [file exists [betherm::config::build jobs]]
} -result {{} 2 2 0 {reference: betherm_typ_1p20V_60C leakage worst +3.00% (sg13g2_inv_1 A), max_capacitance worst -3.00% (sg13g2_inv_1 Y), 0 misses} 1 1 0}

# bin/betherm reference on the scratch build, with its exit code and output
proc reference_command {folder args} {
    set driver [file join $folder driver.tcl]
    set stream [open $driver w]
    puts $stream [list lappend auto_path [file join $betherm::root lib]]
    puts $stream "package require betherm"
    puts $stream [list set betherm::config::build_folder [betherm::config::build]]
    puts $stream [list source [file join $betherm::root bin betherm]]
    close $stream
    set code 0
    if {[catch {exec [info nameofexecutable] $driver reference {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : "error"}]
    }
    list $code [lindex [lsearch -all -inline -glob [split $output \n] {reference: *}] end]
}

# A predicted table of sg13g2_inv_1 in the scratch build whose entries are the direct values
# of an earlier outcome times a factor, the state A 0.3% less
proc scaled_table {outcome factor} {
    set file [betherm::config::build tables $::reference_library sg13g2_inv_1.tcl]
    set table [betherm::table::load [file join $::reference_cases predicted $::reference_library sg13g2_inv_1.tcl]]
    set leakage {}
    foreach item [dict get $outcome items leakage] {
        if {[dict get $item place] eq "cell_leakage_power"} continue
        # A lies a little nearer its direct value, so the worst state is never a tie
        set share [expr {[dict get $item place] eq "A" ? $factor - 0.003 : $factor}]
        lappend leakage [dict create when [dict get $item place] value [expr {$share * [dict get $item direct]}]]
    }
    set item [lindex [dict get $outcome items max_capacitance] 0]
    dict set table leakage $leakage
    dict set table max_capacitance [dict create Y [expr {$factor * [dict get $item direct]}]]
    betherm::table::save $file $table
}

test reference-command-1 {bin/betherm reference exits 0 within the bound and 1 on a miss or a missing table} -setup {
    set folder [scratch reference_command]
    file mkdir [betherm::config::build tables $reference_library]
    file copy [file join $reference_cases predicted $reference_library sg13g2_inv_1.tcl] \
        [betherm::config::build tables $reference_library sg13g2_inv_1.tcl]
} -body {
    set outcome [dict get [betherm::reference::run [list $reference_library] sg13g2_inv_1 -jobs 2 -quiet 1 \
        -figures {leakage max_capacitance}] $reference_library]
    set found {}
    foreach factor {1.04 1.06} {
        scaled_table $outcome $factor
        lappend found [reference_command $folder -libraries $reference_library -cells sg13g2_inv_1 -jobs 1 \
            -figures leakage,max_capacitance]
    }
    file delete [betherm::config::build tables $reference_library sg13g2_inv_1.tcl]
    lappend found [reference_command $folder -libraries $reference_library -cells sg13g2_inv_1 -jobs 1 \
        -figures leakage,max_capacitance]
    lappend found [file exists [betherm::config::build reference $reference_library.md]]
} -result {{0 {reference: betherm_typ_1p20V_60C leakage worst +4.00% (sg13g2_inv_1 !A), max_capacitance worst +4.00% (sg13g2_inv_1 Y, read beyond the table), 1 pin read beyond the table, 0 misses}} {1 {reference: betherm_typ_1p20V_60C leakage worst +6.00% (sg13g2_inv_1 !A), max_capacitance worst +6.00% (sg13g2_inv_1 Y, read beyond the table), 1 pin read beyond the table, 4 misses}} {1 {reference: betherm_typ_1p20V_60C leakage worst none, max_capacitance worst none, 0 misses, 1 failure}} 1}

# TABLE FIGURES

# One arc of a cell on a 5 x 2 index, and its direct twin on the bench rows 0, 2 and 4
proc arc_tables {predicted direct} {
    set arc [dict create pin Y related A sense negative_unate when {}]
    set mine [dict create cell sg13g2_inv_1 index_1 {0.01 0.1 1 2 3} index_2 {0.001 0.1} \
        arcs [list [dict merge $arc [dict create rise_power $predicted fall_power $predicted]]]]
    set theirs [dict create cell sg13g2_inv_1 index_1 {0.01 1 3} index_2 {0.001 0.1} \
        arcs [list [dict merge $arc [dict create rise_power $direct fall_power $direct]]]]
    list $mine $theirs
}

# Misses of one figure with the floors of the bench set for the test
proc floor_misses {figure guess measured} {
    set saved $betherm::config::prediction_floors
    set betherm::config::prediction_floors {constraint 2e-12 energy 1e-17}
    try {
        llength [betherm::reference::misses [betherm::reference::items sg13g2_dfrbp_1 $figure entry \
            [dict create x $guess] [dict create x $measured]]]
    } finally {
        set betherm::config::prediction_floors $saved
    }
}

test reference-floor-1 {a constraint passes within 5% or 2 ps, whichever is larger, and misses just past it on both sides, also where 5% is the larger} -body {
    list [lmap guess {104.99e-12 105.01e-12 95.01e-12 94.99e-12} {floor_misses constraint $guess 100e-12}] \
        [lmap guess {11.99e-12 12.01e-12 8.01e-12 7.99e-12} {floor_misses constraint $guess 10e-12}] \
        [lmap guess {-43.04e-12 -43.06e-12} {floor_misses constraint $guess -41e-12}]
} -result {{0 1 0 1} {0 1 0 1} {0 1}}

test reference-floor-2 {an energy passes within 5% or the floor, whichever is larger, and misses just past it on both sides} -body {
    list [lmap guess {1.0499e-15 1.0501e-15 0.9501e-15 0.9499e-15} {floor_misses energy $guess 1e-15}] \
        [lmap guess {1.099e-16 1.101e-16 0.901e-16 0.899e-16} {floor_misses energy $guess 1e-16}] \
        [lmap guess {0.99e-17 1.01e-17 -0.99e-17 -1.01e-17} {floor_misses energy $guess 0.0}]
} -result {{0 1 0 1} {0 1 0 1} {0 1 0 1}}

test reference-floor-4 {the count beyond 5% alone takes entries that the floor lets pass, and not those within 5%} -body {
    set saved $betherm::config::prediction_floors
    set betherm::config::prediction_floors {constraint 2e-12 energy 1e-15}
    set items [betherm::reference::items sg13g2_inv_1 energy entry \
        [dict create a 1.0499e-16 b 1.0501e-16 c -0.9501e-16] [dict create a 1e-16 b 1e-16 c -1e-16]]
    set betherm::config::prediction_floors $saved
    list [llength [betherm::reference::misses $items]] [betherm::reference::share_count $items]
} -result {0 1}

test reference-floor-3 {a pin capacitance 4.99% off passes and 5.01% off misses, in both signs, and zero fails} -body {
    list [lmap share {0.0499 -0.0499 0.0501 -0.0501} {
        llength [betherm::reference::misses [betherm::reference::items sg13g2_inv_1 pin_capacitance pin \
            [dict create {A rise_capacitance} [expr {3e-15 * (1 + $share)}]] [dict create {A rise_capacitance} 3e-15]]]
    }] [catch {betherm::reference::items sg13g2_inv_1 pin_capacitance pin [dict create A 3e-15] [dict create A 0.0]} message] $message
} -result {{0 0 1 1} 1 {direct pin_capacitance of A is '0.0', not a positive number}}

test reference-energy-1 {energy pairs each bench row of the predicted table with its direct row, entry by entry} -body {
    lassign [arc_tables {{1 2} {3 4} {5 6} {7 8} {9 10}} {{1 2} {5 6} {9.5 10}}] mine theirs
    set items [betherm::reference::table_items energy $mine $theirs {0 2 4}]
    lmap item $items {
        if {[dict get $item difference] == 0} continue
        list [dict get $item place] [betherm::reference::percent $item]
    }
} -result {{{A-Y rise_power [4,0] 3 ns 0.001 pF} -5.26%} {{A-Y fall_power [4,0] 3 ns 0.001 pF} -5.26%}}

test reference-energy-2 {a direct table without the arc, or with a short or garbled row, fails naming it} -body {
    lassign [arc_tables {{1 2} {3 4} {5 6} {7 8} {9 10}} {{1 2} {5 6}}] mine short
    lassign [arc_tables {{1 2} {3 4} {5 6} {7 8} {9 10}} {{1 2} {5 6} {9 ten}}] mine garbled
    set none [dict replace $short arcs [list [dict create pin Y related B sense negative_unate when {}]]]
    lmap theirs [list $short $garbled $none] {
        catch {betherm::reference::table_items energy $mine $theirs {0 2 4}} message
        set message
    }
} -result {{direct A-Y rise_power has no row 2 of 2 entries} {direct energy of A-Y rise_power [4,1] 3 ns 0.1 pF is 'ten', not a number} {the direct table of sg13g2_inv_1 has no arc A to Y}}

test reference-energy-3 {the worst energy entry is the one furthest past its bound, in both orders, so a small entry under the floor does not win on its share} -body {
    set saved $betherm::config::prediction_floors
    set betherm::config::prediction_floors {constraint 2e-12 energy 1e-17}
    set found {}
    foreach order {{small large} {large small}} {
        set guesses {}
        set measured {}
        foreach name $order {
            # small: 50% off but 0.5e-17 J, under the floor; large: 6% off, 6e-17 J
            dict set guesses $name [expr {$name eq "small" ? 1.5e-17 : 1.06e-15}]
            dict set measured $name [expr {$name eq "small" ? 1e-17 : 1e-15}]
        }
        lappend found [dict get [betherm::reference::worst [betherm::reference::items sg13g2_inv_1 energy entry $guesses $measured]] place]
    }
    set betherm::config::prediction_floors $saved
    return $found
} -result {large large}

# A flip-flop's constraint table of one group, on a 2 x 2 index
proc constraint_table {values {index_2 {0.01 1}}} {
    dict create cell sg13g2_dfrbp_1 constraints [list [dict create pin D related CLK type setup_rising \
        group rise_constraint index_1 {0.01 1} index_2 $index_2 values $values]]
}

test reference-constraint-1 {constraints pair by pin, related pin, type and group, and the worst entry is picked in both orders} -body {
    set direct [constraint_table {{100e-12 110e-12} {120e-12 130e-12}}]
    set found {}
    foreach values {{{104e-12 117e-12} {120e-12 130e-12}} {{100e-12 110e-12} {117e-12 134e-12}}} {
        set items [betherm::reference::table_items constraint [constraint_table $values] $direct {}]
        set chosen [betherm::reference::worst $items]
        lappend found [list [dict get $chosen place] [betherm::reference::percent $chosen] [llength [betherm::reference::misses $items]]]
    }
    return $found
} -result {{{D CLK setup_rising rise_constraint [0,1]} +6.36% 1} {{D CLK setup_rising rise_constraint [1,1]} +3.08% 0}}

test reference-constraint-2 {a direct constraint table on another index, or missing, fails} -body {
    set mine [constraint_table {{100e-12 110e-12} {120e-12 130e-12}}]
    set found {}
    foreach theirs [list [constraint_table {{100e-12 110e-12} {120e-12 130e-12}} {0.01 2}] \
            [dict create cell sg13g2_dfrbp_1 constraints {}]] {
        catch {betherm::reference::table_items constraint $mine $theirs {}} message
        lappend found $message
    }
    return $found
} -result {{the direct index_2 of D CLK setup_rising rise_constraint differs from the predicted one} {the direct table of sg13g2_dfrbp_1 has no pin D, related CLK, type setup_rising, group rise_constraint}}

test reference-constraint-3 {one constraint entry against the test's own arithmetic: the error equals predicted less direct over the size of direct} -body {
    set items [betherm::reference::table_items constraint [constraint_table {{-38e-12 110e-12} {120e-12 130e-12}}] \
        [constraint_table {{-41e-12 110e-12} {120e-12 130e-12}}] {}]
    set item [lindex $items 0]
    list [dict get $item place] [format %.6f [dict get $item error]] [format %.6f [expr {(-38.0 - -41.0) / 41.0}]] \
        [llength [betherm::reference::misses $items]]
} -result {{D CLK setup_rising rise_constraint [0,0]} 0.073171 0.073171 1}

test reference-pin-1 {one pin capacitance against the test's own arithmetic: the error of each pin and edge from the two tables} -body {
    set items [betherm::reference::table_items pin_capacitance \
        [dict create cell sg13g2_nand2_1 pins {A {rise_capacitance 3.1e-15 fall_capacitance 2.9e-15}}] \
        [dict create cell sg13g2_nand2_1 pins {A {rise_capacitance 3.0e-15 fall_capacitance 3.0e-15}}] {}]
    lmap item $items {list [dict get $item place] [betherm::reference::percent $item]}
} -result {{{A rise_capacitance} +3.33%} {{A fall_capacitance} -3.33%}}

test reference-rows-1 {the bench rows are the first, middle and last of the slew index, each once, and an empty index fails} -body {
    list [betherm::reference::bench_rows 7] [betherm::reference::bench_rows 10] [betherm::reference::bench_rows 2] \
        [catch {betherm::reference::bench_rows 0} message] $message
} -result {{0 3 6} {0 5 9} {0 1} 1 {empty slew index}}

test reference-quadratic-1 {the plain quadratic's weights pass through each anchor and sum to one off it} -body {
    list [betherm::reference::quadratic_weights {-40 25 125} 25] \
        [format %.9f [tcl::mathop::+ {*}[betherm::reference::quadratic_weights {-40 25 125} 60]]] \
        [lmap weight [betherm::reference::quadratic_weights {-40 25 125} 60] {format %.6f $weight}]
} -result {{-0.0 1.0 0.0} 1.000000000 {-0.212121 1.000000 0.212121}}

# The energy bench of sg13g2_inv_1 at 60 C with its direct runs, against the predicted table
# of the build. The test's own check takes the fall energy of the middle bench row at the fourth
# load from the raw supply charge and window of the direct run and the supply currents of the
# leakage run: -VDD x charge less VDD x the mean leakage current x window.
test reference-hand-2 {the bench's energy and pin capacitance errors of sg13g2_inv_1 at 60 C equal those the test computes from the raw runs} -setup {
    set folder [scratch reference_hand_2]
    set tables [file join $betherm::root build tables]
} -body {
    set outcome [dict get [betherm::reference::run [list $reference_library] sg13g2_inv_1 -jobs 2 -quiet 1 \
        -tables $tables -anchors "" -figures {pin_capacitance energy}] $reference_library]
    set predicted [betherm::table::load [file join $tables $reference_library sg13g2_inv_1.tcl]]
    set context [betherm::characterise::context $reference_library]
    set vdd [dict get $context vdd]
    set description [betherm::cells::describe sg13g2_inv_1]
    lassign [betherm::grid::index sg13g2_inv_1 [dict get $context header]] slews loads
    lassign [betherm::reference::table_jobs $context $description $slews $loads] rows bench jobs
    set leakage_job [betherm::reference::leakage_job $context $description]
    set results [betherm::reference::pool [concat $jobs [list $leakage_job]] 1 1]
    set timing [dict get $results reference/$reference_library/sg13g2_inv_1/timing/A_Y values]
    set leak [dict get $results [dict get $leakage_job name] values]
    # A low is state 0, A high state 1; the rising input drives the falling output
    set mean [expr {([dict get $leak supply_0_0] + [dict get $leak supply_1_0]) / 2.0}]
    set hand [expr {-$vdd * [dict get $timing supply_first_1_3] - $vdd * $mean * [dict get $timing window_first_1_3]}]
    set row [lindex $rows 1]
    set guess [lindex [dict get [lindex [dict get $predicted arcs] 0] fall_power] $row 3]
    set place "A-Y fall_power [betherm::reference::entry_label $predicted $row 3]"
    set item [lsearch -exact -inline -index 3 [dict get $outcome items energy] $place]
    set charge [expr {abs([dict get $timing input_first_0_0]) / $vdd}]
    set pin [lindex [dict get $outcome items pin_capacitance] 0]
    list [dict get $outcome failures] [expr {abs([dict get $item direct] - $hand) <= 1e-9 * abs($hand)}] \
        [expr {abs([dict get $item error] - ($guess - $hand) / abs($hand)) < 1e-9}] \
        [dict get $pin place] [expr {abs([dict get $pin direct] - $charge) <= 1e-12 * $charge}] \
        [expr {abs([dict get $pin error] - ([dict get $predicted pins A rise_capacitance] - $charge) / $charge) < 1e-9}]
} -result {{} 1 1 {A rise_capacitance} 1 1}

# TABLES LEFT OUT

# One library's outcome with a constraint table 3 ps off at one entry, listed as left out or not
proc left_outcome {listed} {
    set items [betherm::reference::table_items constraint [constraint_table {{-38e-12 110e-12} {120e-12 130e-12}}] \
        [constraint_table {{-41e-12 110e-12} {120e-12 130e-12}}] {}]
    dict create cells sg13g2_dfrbp_1 figures constraint items [dict create constraint $items] \
        failures [betherm::reference::stale [dict create constraint $items] $listed] jobs 1 ran 0 seconds 0.0 \
        extrapolated 0 left_out $listed
}

test reference-left-1 {a miss in a table listed as left out passes and is counted apart, a miss in no listed table fails} -body {
    set found {}
    foreach listed {{{sg13g2_dfrbp_1 D.CLK.setup_rising.rise_constraint}} {} {{sg13g2_dfrbp_1 D.CLK.hold_rising.rise_constraint}}} {
        set outcome [left_outcome $listed]
        lappend found [list [betherm::reference::passed $outcome] [betherm::reference::miss_count $outcome] \
            [betherm::reference::left_count $outcome]]
    }
    return $found
} -result {{1 0 1} {0 1 0} {0 1 0}}

test reference-left-4 {a miss of a figure whose tables the Liberty can't leave out fails, even when its place is listed} -body {
    set items [betherm::reference::leakage_items sg13g2_inv_1 [states !A 100e-12 A 112e-12] [states !A 100e-12 A 100e-12]]
    set outcome [dict create cells sg13g2_inv_1 figures leakage items [dict create leakage $items] failures {} \
        jobs 1 ran 0 seconds 0.0 extrapolated 0 left_out {{sg13g2_inv_1 A} {sg13g2_inv_1 cell_leakage_power}}]
    list [betherm::reference::passed $outcome] [betherm::reference::miss_count $outcome] [betherm::reference::left_count $outcome]
} -result {0 2 0}

test reference-left-2 {a listed table whose entries all lie within the bound fails, naming it} -body {
    set items [betherm::reference::table_items constraint [constraint_table {{-40e-12 110e-12} {120e-12 130e-12}}] \
        [constraint_table {{-41e-12 110e-12} {120e-12 130e-12}}] {}]
    betherm::reference::stale [dict create constraint $items] {{sg13g2_dfrbp_1 D.CLK.setup_rising.rise_constraint} {sg13g2_inv_1 A-Y.fall_power}}
} -result {{sg13g2_dfrbp_1 D.CLK.setup_rising.rise_constraint {listed as left out in prediction_left_out, but all 4 entries lie within the bound}}}

test reference-left-3 {a table left out gets its pending row with its worst entry, and the other rows stay} -setup {
    set folder [scratch reference_left]
    set pending [file join $folder pending]
    set stream [open $pending w]
    puts $stream "spec:tiv/sg13g2_dfrbp_1  not built yet, as a reason\n\n# LEFT OUT BY THE BUILD\n# END OF BUILD ROWS"
    close $stream
} -body {
    betherm::reference::record betherm_typ_1p20V_150C [left_outcome {{sg13g2_dfrbp_1 D.CLK.setup_rising.rise_constraint}}] \
        {sg13g2_inv_1 sg13g2_dfrbp_1} $pending
    set stream [open $pending]
    set text [read $stream]
    close $stream
    lsearch -all -inline -regexp [split $text \n] {^(spec|liberty):}
} -result {{spec:tiv/sg13g2_dfrbp_1  not built yet, as a reason} {liberty:sg13g2_dfrbp_1/typ_1p20V_150C/D.CLK.setup_rising.rise_constraint/present  left out of betherm_typ_1p20V_150C, 1 of its entries beyond 5% of the direct value or 2 ps, whichever is larger, worst +7.32% (+3 ps) at D CLK setup_rising rise_constraint [0,0], -38 predicted against -41 direct}}

# PREDICTION REPORT

test reference-report-4 {the prediction report gives each figure's worst entry, its left-out entries, the cost with unrecorded anchors named, and fails without the predict step's seconds} -setup {
    set folder [scratch reference_report]
    file mkdir [betherm::config::build tables $reference_library]
    set table [betherm::table::load [file join $reference_cases predicted $reference_library sg13g2_inv_1.tcl]]
    betherm::table::save [betherm::config::build tables $reference_library sg13g2_inv_1.tcl] $table
} -body {
    set outcome [dict merge [left_outcome {{sg13g2_dfrbp_1 D.CLK.setup_rising.rise_constraint}}] {cost 12.0 unrecorded 0}]
    dict set outcome quadratic_failures {{sg13g2_dfrbp_1 constraint {a made-up failure}}}
    set outcomes [dict create $reference_library $outcome]
    set missing [catch {betherm::reference::prediction_report $outcomes sg13g2_inv_1} message]
    dict set table predicted seconds 0.25
    betherm::table::save [betherm::config::build tables $reference_library sg13g2_inv_1.tcl] $table
    set lines [split [betherm::reference::prediction_report $outcomes sg13g2_inv_1] \n]
    list $missing $message [lsearch -inline -glob $lines "| $reference_library | +7.32%*"] \
        [lsearch -inline -glob $lines "| $reference_library | 0.25 |*"] \
        [lsearch -inline -glob $lines "- $reference_library, sg13g2_dfrbp_1 constraint*"]
} -result {1 {the predicted table of sg13g2_inv_1 in betherm_typ_1p20V_60C records no seconds} {| betherm_typ_1p20V_60C | +7.32% (+3 ps) | sg13g2_dfrbp_1 D CLK setup_rising rise_constraint [0,0] | 1 of 4, 1 left out | none | 0 of 0, 1 cell with no usable value | 1 |} {| betherm_typ_1p20V_60C | 0.25 | betherm_typ_1p20V_m40C 2 of 2 jobs unrecorded, betherm_typ_1p20V_25C 2 of 2 jobs unrecorded, betherm_typ_1p20V_125C 2 of 2 jobs unrecorded | n/a | unrecorded | 12 |} {- betherm_typ_1p20V_60C, sg13g2_dfrbp_1 constraint of D CLK setup_rising rise_constraint [0,0]: -38 predicted against -41 direct, +7.32% (+3 ps).}}

cleanupTests
