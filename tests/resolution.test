source [file join [file dirname [file normalize [info script]]] common.tcl]
package require sha1

set library betherm_typ_1p20V_25C
set context [betherm::characterise::context $library]

proc entry {value {load 1e-15}} {
    dict create value $value load $load
}

proc item {cell change} {
    dict create library $::library cell $cell unit A_Y variant window kind rise_power row 0 column 0 \
        base 1e-15 value [expr {1e-15 + $change}] change $change load 1e-15 vdd 1.2
}

# Made-up timing values of sg13g2_inv_1 A to Y over slew rows 0, 1 and 2 at one load, every
# edge settled on its rail and run at the fine step
proc inverter_values {supply window} {
    set values {}
    for {set i 0} {$i < 3} {incr i} {
        foreach order {first second} settled {0.0 1.2} {
            foreach {kind value} [list delay 2e-11 slew 3e-11 supply -2e-15 input 1e-15 settled $settled \
                    train 0 rerun 0 train_from 0 train_to 0 early 0 late 0] {
                dict set values ${kind}_${order}_${i}_0 $value
            }
        }
        dict set values window_first_${i}_0 2e-10
    }
    dict set values supply_first_1_0 $supply
    dict set values window_first_1_0 $window
    return $values
}

# Deck text with the kit's own paths taken out, so that its digest holds on any install
proc kit_free {deck} {
    string map [list [dict get $::context models] MODELS [dict get $::context netlist] NETLIST] $deck
}

set deck_slews {0.0186 0.3294 2.5074}
set deck_loads {0.001 0.01 0.1}

proc timing_text {cell} {
    set description [betherm::cells::describe $cell]
    if {[betherm::cells::sequential $description]} {
        set arc [lindex [betherm::sequential::arcs $description] 0]
        return [betherm::sequential::timing_deck $::context $description $arc [lindex [dict get $arc units] 0] \
            $::deck_slews $::deck_loads]
    }
    set arc [lindex [betherm::cells::arcs $description] 0]
    betherm::characterise::timing_deck $::context $description $arc [lindex [dict get $arc states] 0] \
        $::deck_slews $::deck_loads
}

proc input_text {} {
    set description [betherm::cells::describe sg13g2_dfrbp_1]
    set unit [lindex [betherm::input_power::units $description] 0]
    betherm::input_power::deck $::context $description $unit $::deck_slews $::deck_loads
}

# ROWS

test resolution-rows-1 {the first, middle and last slew rows, the middle at floor(n/2)} -body {
    lmap count {7 8 10 1} {
        betherm::resolution::rows [lrepeat $count 0.1]
    }
} -result {{0 3 6} {0 4 7} {0 5 9} 0}

# LARGEST CHANGE

test resolution-largest-1 {the largest change is picked whatever the order of the items} -body {
    set items [list [item sg13g2_inv_1 2e-18] [item sg13g2_nand2_1 7e-18] [item sg13g2_buf_8 5e-18]]
    lmap order [list $items [lreverse $items]] {
        dict get [betherm::resolution::largest $order] cell
    }
} -result {sg13g2_nand2_1 sg13g2_nand2_1}

test resolution-largest-2 {of two equal changes the first is kept} -body {
    lmap order [list [list [item sg13g2_inv_1 3e-18] [item sg13g2_buf_8 3e-18]] \
            [list [item sg13g2_buf_8 3e-18] [item sg13g2_inv_1 3e-18]]] {
        dict get [betherm::resolution::largest $order] cell
    }
} -result {sg13g2_inv_1 sg13g2_buf_8}

test resolution-changes-1 {a change is absolute, so a fall and a rise of the same size tie} -body {
    set base [dict create {rise_power 0 0} [entry 2e-15] {fall_power 0 0} [entry 2e-15]]
    set variant [dict create {rise_power 0 0} [entry 2.3e-15] {fall_power 0 0} [entry 1.7e-15]]
    lmap item [betherm::resolution::changes $base $variant] {
        list [dict get $item kind] [format %.3g [dict get $item change]]
    }
} -result {{rise_power 3e-16} {fall_power 3e-16}}

test resolution-share-1 {the share is the change over the load's C x VDD^2} -body {
    betherm::resolution::percent [item sg13g2_inv_1 2.16e-17]
} -result 1.5%

# MISSING AND GARBLED VALUES

test resolution-value-1 {an entry of the base that the variant lacks fails, naming it} -body {
    betherm::resolution::changes [dict create {rise_power 3 2} [entry 1e-15]] {}
} -returnCodes error -result {entry rise_power 3 2 is in the base only}

test resolution-value-2 {an entry of the variant that the base lacks fails} -body {
    betherm::resolution::changes {} [dict create {fall_power 0 1} [entry 1e-15]]
} -returnCodes error -result {entry fall_power 0 1 is in the variant only}

test resolution-value-3 {a garbled or infinite value fails and is never taken as a number} -body {
    lmap value {1.2e-15x NaN Inf {}} {
        catch {betherm::resolution::changes [dict create {rise_power 0 0} [entry 1e-15]] \
            [dict create {rise_power 0 0} [entry $value]]} message
        set message
    }
} -result {{variant entry rise_power 0 0 is '1.2e-15x', not a number} {variant entry rise_power 0 0 is 'NaN', not a number} {variant entry rise_power 0 0 is 'Inf', not a number} {variant entry rise_power 0 0 is '', not a number}}

test resolution-value-4 {a job that printed no value it owes fails, naming the job and the value} -body {
    set results [dict create one [dict create state done values {supply_first_0_0 -2e-15} reason "" ran 1 seconds 1.0]]
    betherm::resolution::outcome $results one {supply_first_0_0 window_first_0_0}
} -returnCodes error -result {job one gave no window_first_0_0}

test resolution-value-5 {a job's value that is no number fails} -body {
    set results [dict create one [dict create state done values {window_first_0_0 2e-10x} reason "" ran 1 seconds 1.0]]
    betherm::resolution::outcome $results one {window_first_0_0}
} -returnCodes error -result {window_first_0_0 of job one is '2e-10x', not a number}

test resolution-value-6 {a failed or missing job fails, naming it} -body {
    set results [dict create one [dict create state failed values {} reason "ngspice exit 1" ran 1 seconds 1.0]]
    list [catch {betherm::resolution::outcome $results one {}} message] $message \
        [catch {betherm::resolution::outcome $results two {}} message] $message \
        [betherm::resolution::failures $results]
} -result {1 {job one failed: ngspice exit 1} 1 {job two did not run} {{job one failed: ngspice exit 1}}}

# HAND CHECK

# sg13g2_inv_1 at 1.2 V, the falling output of the rising input on the middle row, whose
# leakage supply currents are 1 nA before and 3 nA after the edge. The base draws 3.0 fC over
# 0.2 ns and the variant 3.1 fC over 0.4 ns, so the energies are
#   1.2 x 3.0e-15 - 1.2 x 2e-9 x 0.2e-9 = 3.59952 fJ and 1.2 x 3.1e-15 - 1.2 x 2e-9 x 0.4e-9 = 3.71904 fJ,
# a change of 0.11952 fJ on row 3 of a seven-row index.
test resolution-hand-1 {the change of one entry from two made-up value sets, computed in the test} -body {
    set description [betherm::cells::describe sg13g2_inv_1]
    set unit [lindex [betherm::resolution::units $description] 0]
    set slews {0.0186 0.04 0.08 0.16 0.32 0.64 1.28}
    set loads {0.001}
    set leakage {supply_0 1e-9 supply_1 3e-9}
    set rows [betherm::resolution::rows $slews]
    set base [betherm::resolution::energies $context $description $unit [inverter_values -3.0e-15 2e-10] \
        $leakage $slews $loads $rows]
    set variant [betherm::resolution::energies $context $description $unit [inverter_values -3.1e-15 4e-10] \
        $leakage $slews $loads $rows]
    set chosen [betherm::resolution::largest [betherm::resolution::changes $base $variant]]
    list [dict get $chosen kind] [dict get $chosen row] [dict get $chosen column] \
        [format %.6g [expr {[dict get $base {fall_power 3 0} value] / 1e-15}]] \
        [format %.6g [expr {[dict get $chosen change] / 1e-15}]]
} -result {fall_power 3 0 3.59952 0.11952}

test resolution-hand-2 {an edge left unsettled in a variant fails with the job's name} -setup {
    scratch resolution_hand
} -body {
    set description [betherm::cells::describe sg13g2_inv_1]
    set slews {0.0186 0.04 0.08}
    set loads {0.001}
    set good [dict create state done values [inverter_values -2e-15 2e-10] reason "" ran 1 seconds 1.0]
    set bad [dict create state done values [dict replace [inverter_values -2e-15 2e-10] settled_first_2_0 0.3] \
        reason "" ran 1 seconds 1.0]
    set prefix resolution/$library/sg13g2_inv_1
    set planned [list $prefix/base/timing/A_Y $prefix/window/timing/A_Y]
    set results [dict create $prefix/base/timing/A_Y $good $prefix/window/timing/A_Y $bad]
    # The leakage of the states is read through the shared run's reader, stood in here
    rename betherm::characterise::leakage_at leakage_at_saved
    proc betherm::characterise::leakage_at {args} {
        return {supply_0 1e-9 supply_1 3e-9}
    }
    try {
        betherm::resolution::cell_items $context $description $slews $loads $planned $results
    } finally {
        rename betherm::characterise::leakage_at {}
        rename leakage_at_saved betherm::characterise::leakage_at
    }
} -returnCodes error -result {job resolution/betherm_typ_1p20V_25C/sg13g2_inv_1/window/timing/A_Y: output at 0.3 V, not settled at the end of the first window, entry 2 0}

# DECKS

# Digests of the default decks, which the job cache of a warm build is keyed by: the
# input-power deck as HEAD at 2771cf9 wrote it, and the timing decks since the first entry
# of a row takes its train from the two rows before. The window scale must leave them as
# they are at its default of 1.
test resolution-deck-1 {a default timing deck and a default flip-flop deck are the text that came before the window scale} -body {
    list [sha1::sha1 -hex [kit_free [timing_text sg13g2_nand2_1]]] \
        [sha1::sha1 -hex [kit_free [timing_text sg13g2_dfrbp_1]]] \
        [sha1::sha1 -hex [kit_free [input_text]]]
} -result {267180f6fb3e784e470df130fdaa20d32c7dddce 51b2f14ff3c04a9af4f1547c0197f379b9e774c3 67ceed0270510d9afb0e9cd5ee7570b6f7aa5822}

test resolution-deck-2 {a default deck holds the rule's window with no scale term} -body {
    list [regexp -all -inline -line {^\s*let edge = .*$} [timing_text sg13g2_nand2_1]] \
        [regexp -all -inline -line {^\s*let edge_window = .*$} [timing_text sg13g2_dfrbp_1]]
} -result {{{    let edge = ramp + 3 * (expect_slew + expect_delay) + 20p}} {{    let edge_window = ramp + 3 * (expect_slew + expect_delay) + 20p}}}

test resolution-deck-3 {a doubled window carries the factor in the timing, flip-flop and input-power decks, and the setting is restored} -body {
    set found [betherm::resolution::apply window {
        list [regexp -all -inline -line {^\s*let edge = .*$} [timing_text sg13g2_nand2_1]] \
            [regexp -all -inline -line {^\s*let edge_window = .*$} [timing_text sg13g2_dfrbp_1]] \
            [regexp -all -inline -line {^\s*let edge_window = .*$} [input_text]]
    }]
    list {*}$found $betherm::characterise::window_scale
} -result {{{    let edge = 2 * (ramp + 3 * (expect_slew + expect_delay) + 20p)}} {{    let edge_window = 2 * (ramp + 3 * (expect_slew + expect_delay) + 20p)}} {{    let edge_window = 2 * (ramp + 3 * (expect_slew + expect_delay) + 20p)}} 1}

test resolution-deck-4 {the quartered step runs with no train, and the settings come back after an error} -body {
    set step [betherm::resolution::apply step {
        list $betherm::characterise::step_scale $betherm::characterise::train $betherm::characterise::window_scale
    }]
    catch {betherm::resolution::apply window {error broken}}
    list $step $betherm::characterise::step_scale $betherm::characterise::train $betherm::characterise::window_scale
} -result {{0.25 0 1} 1 1 1}

test resolution-deck-5 {a window scale that is no number above 0 is refused} -body {
    set betherm::characterise::window_scale 0
    try {
        betherm::characterise::window
    } finally {
        set betherm::characterise::window_scale 1
    }
} -returnCodes error -result {window scale '0' is not a number above 0}

test resolution-jobs-1 {the flip-flop's input-power decks, which the step scale does not reach, run in the base and the doubled window only} -body {
    set description [betherm::cells::describe sg13g2_dfrbp_1]
    lassign [betherm::grid::index sg13g2_dfrbp_1 [dict get $context header]] slews loads
    set planned [betherm::resolution::cell_jobs $context $description $slews $loads]
    set counts {}
    foreach job [dict get $planned jobs] {
        lassign [lrange [split [dict get $job name] /] 3 4] variant kind
        dict incr counts $variant/$kind
    }
    list $counts [llength [dict get $planned unchanged step]]
} -result {{base/timing 6 step/timing 6 window/timing 6 base/input 12 window/input 12} 12}

# WHOLE STEP

# bin/betherm on a scratch build, with an ngspice that answers -v and fails every deck
test resolution-command-1 {a failed job fails the step with its name, exit 1, and writes no report} -setup {
    set folder [scratch resolution_command]
    set bin [file join $folder bin]
    file mkdir $bin
    set stream [open [file join $bin ngspice] w]
    puts $stream "#!/bin/sh"
    puts $stream {if [ "$1" = "-v" ]; then echo "ngspice stand-in"; exit 0; fi}
    puts $stream {echo "Error: the stand-in runs no deck"}
    puts $stream {exit 1}
    close $stream
    file attributes [file join $bin ngspice] -permissions 0755
    set stream [open [file join $folder driver.tcl] w]
    puts $stream [list lappend auto_path [file join $betherm::root lib]]
    puts $stream "package require betherm"
    puts $stream [list set betherm::config::build_folder [betherm::config::build]]
    puts $stream {dict set betherm::grids::slews sg13g2_inv_1 {0.0186 0.174}}
    puts $stream {dict set betherm::grids::loads sg13g2_inv_1 {0.001 0.01}}
    puts $stream [list source [file join $betherm::root bin betherm]]
    close $stream
} -body {
    set code [catch {exec env PATH=$bin:$::env(PATH) [info nameofexecutable] [file join $folder driver.tcl] \
        resolution -libraries $library -cells sg13g2_inv_1 -jobs 2 2>@1} output]
    set lines [split $output \n]
    list $code [llength [lsearch -all -glob $lines "*job resolution/$library/sg13g2_inv_1/base/timing/A_Y failed: ngspice*"]] \
        [llength [lsearch -all -glob $lines "*job betherm_typ_1p20V/sg13g2_inv_1/leakage failed: ngspice*"]] \
        [llength [lsearch -all -glob $lines "resolution: energy floor*"]] \
        [file exists [betherm::config::build resolution report.md]]
} -result {1 1 1 0 0}

test resolution-command-2 {a library name of an unknown kit corner fails before any job} -setup {
    scratch resolution_corner
} -body {
    betherm::resolution::run betherm_nokit_1p20V_25C sg13g2_inv_1 -jobs 1 -quiet 1
} -returnCodes error -result {unknown corner 'nokit': one of typ, slow, fast}

# sg13g2_inv_1 at 25 C on two slews and two loads, each variant against the base. A small
# index keeps the run to seconds; the step's own run covers the frozen one.
test resolution-run-1 {the step runs both variants of sg13g2_inv_1 and finds changes far below the energies} -setup {
    scratch resolution_run
    set saved_slews $betherm::grids::slews
    set saved_loads $betherm::grids::loads
    dict set betherm::grids::slews sg13g2_inv_1 {0.0186 0.174}
    dict set betherm::grids::loads sg13g2_inv_1 {0.001 0.01}
} -body {
    set outcome [betherm::resolution::run [list $library] sg13g2_inv_1 -jobs 2 -quiet 1]
    set items [dict get $outcome items]
    set chosen [betherm::resolution::largest $items]
    set note [split [betherm::resolution::note $outcome] \n]
    list [llength [betherm::resolution::select $items variant step]] \
        [llength [betherm::resolution::select $items variant window]] \
        [expr {[dict get $chosen change] < 0.05 * abs([dict get $chosen base])}] \
        [dict get $outcome costs $library jobs] \
        [string match "resolution: energy floor * fJ, sg13g2_inv_1 A_Y *_power entry ? ?, *, $library" \
            [betherm::resolution::summary $outcome]] \
        [llength [lsearch -all -glob $note {| all, sg13g2_inv_1 |*}]] \
        [file exists [betherm::resolution::write $outcome]]
} -cleanup {
    set betherm::grids::slews $saved_slews
    set betherm::grids::loads $saved_loads
} -result {8 8 1 3 1 2 1}

cleanupTests
