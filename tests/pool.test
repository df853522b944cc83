source [file join [file dirname [file normalize [info script]]] common.tcl]

# Small grids keep these runs short
proc small_grid {cells} {
    variable saved_grids
    set saved_grids [list $betherm::grids::slews $betherm::grids::loads]
    foreach cell $cells {
        dict set betherm::grids::slews $cell {0.0186 0.174}
        dict set betherm::grids::loads $cell {0.001 0.01}
    }
}

proc restore_grid {} {
    variable saved_grids
    lassign $saved_grids betherm::grids::slews betherm::grids::loads
}

proc read_text {file} {
    set stream [open $file]
    set text [read $stream]
    close $stream
    return $text
}

test pool-failure-1 {an ngspice failure leaves the cell out and writes its pending row} -setup {
    scratch ngspice_failure
    small_grid sg13g2_inv_1
    rename betherm::kit::models kit_models
    proc betherm::kit::models {} { file join $::cases nokit_cornerMOSlv.lib }
} -body {
    set failures [betherm::characterise::library betherm_typ_1p20V_25C sg13g2_inv_1 -jobs 2]
    list [dict keys $failures] [string match {*ngspice*} [dict get $failures sg13g2_inv_1]] \
        [file exists [betherm::config::build tables betherm_typ_1p20V_25C sg13g2_inv_1.tcl]] \
        [betherm::pending::listed] \
        [catch {betherm::liberty::write betherm_typ_1p20V_25C sg13g2_inv_1} message] $message
} -cleanup {
    rename betherm::kit::models {}
    rename kit_models betherm::kit::models
    restore_grid
} -result {sg13g2_inv_1 1 0 betherm:liberty:sg13g2_inv_1/typ_1p20V_25C/present 1 {no cell of betherm_typ_1p20V_25C has a table}}

test pool-failure-2 {a failed meas leaves its entry empty and drops the cell from the Liberty} -setup {
    scratch meas_failure
    small_grid {sg13g2_inv_1 sg13g2_nand2_1}
    set saved_cells $betherm::cells::cells
    # A wrong function: with B low the output never falls, so the delay meas fails
    dict set betherm::cells::cells sg13g2_nand2_1 {inputs {A B} outputs {Y} function {Y "!A"}}
} -body {
    set failures [betherm::characterise::library betherm_typ_1p20V_25C {sg13g2_inv_1 sg13g2_nand2_1} -jobs 2]
    set written [betherm::liberty::write betherm_typ_1p20V_25C {sg13g2_inv_1 sg13g2_nand2_1}]
    set text [read_text [dict get $written file]]
    list [dict keys $failures] [string match {*timing A_Y_B0*measure*delay_first*} [dict get $failures sg13g2_nand2_1]] \
        [dict get $written cells] [string match {*cell (sg13g2_nand2_1)*} $text] [betherm::pending::listed]
} -cleanup {
    set betherm::cells::cells $saved_cells
    restore_grid
} -result {sg13g2_nand2_1 1 sg13g2_inv_1 0 betherm:liberty:sg13g2_nand2_1/typ_1p20V_25C/present}

test pool-failure-3 {a passing rerun takes the cell's pending row away} -setup {
    scratch pending_rows
} -body {
    betherm::pending::record betherm_typ_1p20V_25C sg13g2_nand2_1 {sg13g2_nand2_1 {timing failed}}
    betherm::pending::record betherm_typ_1p20V_25C sg13g2_inv_1 {sg13g2_inv_1 {leakage failed}}
    betherm::pending::record betherm_typ_1p20V_25C sg13g2_nand2_1 {}
    betherm::pending::listed
} -result betherm:liberty:sg13g2_inv_1/typ_1p20V_25C/present

test pool-resume-1 {a killed and rerun build repeats no finished job} -setup {
    set folder [scratch resume]
} -body {
    set jobs {}
    foreach library {betherm_typ_1p20V_m40C betherm_typ_1p20V_25C betherm_typ_1p20V_125C} {
        set context [betherm::characterise::context $library]
        set description [betherm::cells::describe sg13g2_inv_1]
        set arc [lindex [betherm::cells::arcs $description] 0]
        lappend jobs [dict create name $library deck \
            [betherm::characterise::timing_deck $context $description $arc {} {0.0186 0.174} {0.001 0.01 0.1}]]
    }
    set stream [open [file join $folder jobs.tcl] w]
    puts $stream [list set jobs $jobs]
    close $stream
    set stream [open [file join $folder driver.tcl] w]
    puts $stream [list lappend auto_path [file join $betherm::root lib]]
    puts $stream "package require betherm"
    puts $stream [list set betherm::config::build_folder [betherm::config::build]]
    puts $stream [list source [file join $folder jobs.tcl]]
    puts $stream {betherm::pool::run $jobs -jobs 1}
    close $stream
    set process [exec [info nameofexecutable] [file join $folder driver.tcl] > [file join $folder driver.out] 2>@1 &]
    # Poll by count until the first job is kept, then kill the build
    set cache [betherm::config::build jobs]
    for {set poll 0} {$poll < 1200} {incr poll} {
        if {[llength [glob -nocomplain [file join $cache *.log]]]} break
        after 100
    }
    exec kill $process
    set kept [llength [glob -nocomplain [file join $cache *.log]]]
    set results [betherm::pool::run $jobs -jobs 1 -quiet 1]
    set repeated 0
    set states {}
    dict for {name result} $results {
        lappend states [dict get $result state]
        incr repeated [expr {![dict get $result ran]}]
    }
    list [expr {$kept >= 1 && $kept < 3}] [expr {$repeated == $kept}] $states
} -result {1 1 {done done done}}

cleanupTests
