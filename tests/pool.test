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

proc append_line {file line} {
    set stream [open $file a]
    puts $stream $line
    close $stream
}

proc copy_cases {folder names} {
    foreach name $names {
        file copy [file join $::cases $name] $folder
    }
}

# A copy of the kit's models, OSDI libraries and cell netlist under a scratch PDK_ROOT
proc temporary_kit {folder} {
    variable saved_root
    set saved_root $::env(PDK_ROOT)
    set kit [file join $folder pdk $betherm::config::kit]
    file mkdir [file join $kit libs.tech] [file join $kit libs.ref sg13g2_stdcell spice]
    file copy [betherm::kit::path libs.tech ngspice] [file join $kit libs.tech]
    file copy [betherm::kit::netlist] [file join $kit libs.ref sg13g2_stdcell spice]
    set ::env(PDK_ROOT) [file join $folder pdk]
    return $kit
}

proc restore_kit {} {
    variable saved_root
    set ::env(PDK_ROOT) $saved_root
}

proc inverter_deck {context} {
    set description [betherm::cells::describe sg13g2_inv_1]
    set arc [lindex [betherm::cells::arcs $description] 0]
    betherm::characterise::timing_deck $context $description $arc {} {0.0186 0.174} {0.001 0.01}
}

test pool-failure-1 {an ngspice failure leaves the cell out and writes its pending row} -setup {
    scratch ngspice_failure
    small_grid sg13g2_inv_1
    rename betherm::kit::models kit_models
    proc betherm::kit::models {} { file join $::cases pool_empty_models.lib }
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
    # A wrong function: with B low the output never falls, so the first meas of its edge fails
    dict set betherm::cells::cells sg13g2_nand2_1 {inputs {A B} outputs {Y} function {Y "!A"}}
} -body {
    set failures [betherm::characterise::library betherm_typ_1p20V_25C {sg13g2_inv_1 sg13g2_nand2_1} -jobs 2]
    set written [betherm::liberty::write betherm_typ_1p20V_25C {sg13g2_inv_1 sg13g2_nand2_1}]
    set text [read_text [dict get $written file]]
    list [dict keys $failures] [string match {*timing A_Y_B0*measure*early_first*} [dict get $failures sg13g2_nand2_1]] \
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

# JOB COUNT

# A kept job still reports what it took when it ran, from the record beside its log
test pool-cost-1 {a job's seconds are recorded beside its log, a kept job reports them, and a garbled record none} -setup {
    scratch pool_cost
} -body {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set description [betherm::cells::describe sg13g2_inv_1]
    set arc [lindex [betherm::cells::arcs $description] 0]
    set jobs [list [dict create name cost deck \
        [betherm::characterise::timing_deck $context $description $arc {} {0.0186} {0.001}]]]
    set first [dict get [betherm::pool::run $jobs -jobs 1 -quiet 1] cost]
    set record [file rootname [dict get $first log]].seconds
    set second [dict get [betherm::pool::run $jobs -jobs 1 -quiet 1] cost]
    set recorded [dict get [betherm::pool::recorded $jobs] cost]
    set stream [open $record w]
    puts $stream "fast"
    close $stream
    set third [dict get [betherm::pool::run $jobs -jobs 1 -quiet 1] cost]
    list [dict get $first ran] [expr {[dict get $first cost] == [dict get $first seconds] && [dict get $first cost] > 0}] \
        [dict get $second ran] [dict get $second seconds] [expr {[dict get $second cost] == [dict get $first cost]}] \
        [expr {$recorded == [dict get $first cost]}] [dict get $third cost] [dict get [betherm::pool::recorded $jobs] cost]
} -result {1 1 0 0 1 1 {} {}}

test pool-jobs-1 {a job count below 1 or not whole fails naming -jobs, before any run folder is made} -setup {
    scratch jobs_count
} -body {
    set messages {}
    foreach count {0 -1 abc 1.5 {}} {
        catch {betherm::pool::run {} -jobs $count} message
        lappend messages $message
    }
    list $messages [file exists [betherm::config::build run]]
} -result {{{-jobs must be a whole number of at least 1, not '0'} {-jobs must be a whole number of at least 1, not '-1'} {-jobs must be a whole number of at least 1, not 'abc'} {-jobs must be a whole number of at least 1, not '1.5'} {-jobs must be a whole number of at least 1, not ''}} 0}

test pool-jobs-2 {one job at a time is the least count accepted} -body {
    list [betherm::pool::count 1] [betherm::pool::count 12]
} -result {1 12}

# RERUN KEY

test pool-key-1 {the key follows .lib sections and includes of any case and quoting, and only those} -setup {
    set folder [scratch key_sections]
    copy_cases $folder {pool_models.lib pool_first.lib pool_nested.lib pool_second.lib}
} -body {
    set deck ".lib [file join $folder pool_models.lib] first\n"
    set loaded [lmap file [betherm::pool::loaded $deck $folder] {file tail $file}]
    set first [betherm::pool::key $deck]
    append_line [file join $folder pool_second.lib] "* section second is not loaded"
    set second [betherm::pool::key $deck]
    append_line [file join $folder pool_nested.lib] "* loaded through pool_first.lib"
    set third [betherm::pool::key $deck]
    list $loaded [expr {$second eq $first}] [expr {$third eq $first}]
} -result {{pool_models.lib pool_first.lib pool_nested.lib} 1 0}

test pool-key-2 {a changed OSDI library changes the key} -setup {
    set folder [scratch key_osdi]
    set kit [temporary_kit $folder]
} -body {
    set deck ".lib [betherm::kit::models] mos_tt\n"
    set first [betherm::pool::key $deck]
    set library [file join $kit libs.tech ngspice osdi psp103.osdi]
    set stream [open $library a]
    fconfigure $stream -translation binary
    puts -nonewline $stream \0
    close $stream
    set second [betherm::pool::key $deck]
    list [expr {$library in [betherm::kit::osdi]}] [expr {$second eq $first}]
} -cleanup {
    restore_kit
} -result {1 0}

test pool-key-3 {a changed ngspice version text changes the key} -setup {
    scratch key_version
    rename betherm::pool::version ngspice_version
} -body {
    set deck ".lib [betherm::kit::models] mos_tt\n"
    proc betherm::pool::version {} { ngspice_version }
    set first [betherm::pool::key $deck]
    proc betherm::pool::version {} { return "[ngspice_version] with a patch" }
    set second [betherm::pool::key $deck]
    list [expr {$second eq $first}]
} -cleanup {
    rename betherm::pool::version {}
    rename ngspice_version betherm::pool::version
} -result 0

test pool-key-4 {a deck naming a missing file fails the job set and runs nothing} -setup {
    set folder [scratch key_missing]
} -body {
    set absent [file join $folder nokit_cornerMOSlv.lib]
    set failed [catch {betherm::pool::run [list [dict create name absent deck ".lib $absent mos_tt\n"]] -jobs 1 -quiet 1} message]
    list $failed $message [file exists [betherm::config::build run]] \
        [llength [glob -nocomplain [betherm::config::build jobs *]]]
} -match glob -result {1 {job absent: the deck loads */nokit_cornerMOSlv.lib, which is missing} 0 0}

test pool-key-5 {a file missing behind an include fails the key} -body {
    set including [file join $cases pool_missing_include.lib]
    catch {betherm::pool::key ".include $including\n"} message
    string map [list $cases CASES] $message
} -result {CASES/pool_missing_include.lib loads CASES/pool_absent.lib, which is missing}

test pool-key-6 {a section the library lacks fails the key} -body {
    catch {betherm::pool::key ".lib [file join $cases pool_models.lib] third\n"} message
    string map [list $cases CASES] $message
} -result {the deck loads section third of CASES/pool_models.lib, which has no such section}

test pool-key-7 {an include line without a file fails the key} -body {
    catch {betherm::pool::key ".include\n"} message
    set message
} -result {garbled .include line: .include}

test pool-rerun-1 {a model file loaded only through an include reruns a kept job when it changes} -setup {
    set folder [scratch rerun_models]
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set kit [temporary_kit $folder]
} -body {
    dict set context models [betherm::kit::models]
    dict set context netlist [betherm::kit::netlist]
    set deck [inverter_deck $context]
    set jobs [list [dict create name inverter deck $deck]]
    set runs {}
    foreach change {{} {} {* appended after the kit copy}} {
        if {$change ne ""} {
            append_line [file join $kit libs.tech ngspice models sg13g2_moslv_mod.lib] $change
        }
        set result [dict get [betherm::pool::run $jobs -jobs 1 -quiet 1] inverter]
        lappend runs [dict get $result state] [dict get $result ran]
    }
    list [string first sg13g2_moslv_mod.lib $deck] $runs
} -cleanup {
    restore_kit
} -result {-1 {done 1 done 0 done 1}}

cleanupTests
