source [file join [file dirname [file normalize [info script]]] common.tcl]

# The built anchors, the device fits and the predicted library of the CI build
set built [file join $betherm::root build]
set target [lindex $betherm::config::predicted_libraries 0]
set anchors [betherm::predict::anchors $target]

proc built_table {library cell} {
    betherm::table::load [file join $::built tables $library $cell.tcl]
}

proc built_fits {} {
    betherm::fit::read_fits [file join $::built devices fits.csv]
}

# Polynomial fit evaluated apart from the product code, t = T - 25 C
proc fitted {device figure temperature} {
    foreach fit [built_fits] {
        if {[dict get $fit device] eq $device && [dict get $fit section] eq "tt"
                && abs([dict get $fit supply_V] - 1.2) < 1e-6 && [dict get $fit figure] eq $figure} {
            set t [expr {$temperature - 25.0}]
            return [expr {[dict get $fit c0] + [dict get $fit c1] * $t + [dict get $fit c2] * $t * $t}]
        }
    }
    error "no $figure fit of $device"
}

proc det3 {a b c d e f g h i} {
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# Copy of the anchors' tables and the fits into a scratch build
proc scratch_anchors {name cells} {
    set folder [scratch $name]
    foreach library $::anchors {
        file mkdir [betherm::config::build tables $library]
        foreach cell $cells {
            file copy [file join $::built tables $library $cell.tcl] [betherm::config::build tables $library $cell.tcl]
        }
    }
    file mkdir [betherm::config::build devices]
    file copy [file join $::built devices fits.csv] [betherm::config::build devices fits.csv]
    # The leakage runs of the CI build are kept jobs
    file link -symbolic [betherm::config::build jobs] [file join $::built jobs]
    return $folder
}

proc edit_table {library cell from to} {
    set file [betherm::config::build tables $library $cell.tcl]
    set stream [open $file]
    set text [read $stream]
    close $stream
    set start [string first $from $text]
    if {$start < 0} {
        error "no '$from' in $file"
    }
    set stream [open $file w]
    puts -nonewline $stream [string replace $text $start [expr {$start + [string length $from] - 1}] $to]
    close $stream
}

proc predicted_files {} {
    glob -nocomplain -directory [betherm::config::build tables $::target] *.tcl
}

# HAND CALCULATION

test predict-hand-1 {one sg13g2_nor3_2 entry equals a + b g + c h solved by Cramer's rule through the anchors} -body {
    # A to Y fall: lv_nmos pulls the output down, and the rising input turns lv_nmos on
    set i 4
    set j 3
    set terms {}
    foreach temperature {-40 25 125 60} {
        lappend terms [list [expr {[fitted lv_nmos ion_A 25] / [fitted lv_nmos ion_A $temperature]}] \
            [expr {abs([fitted lv_nmos vth_sat_V $temperature]) - abs([fitted lv_nmos vth_sat_V 25])}]]
    }
    set values {}
    foreach library $anchors {
        set arc [lindex [dict get [built_table $library sg13g2_nor3_2] arcs] 0]
        lappend values [lindex [dict get $arc cell_fall] $i $j]
    }
    lassign $terms t1 t2 t3 t4
    lassign $t1 g1 h1
    lassign $t2 g2 h2
    lassign $t3 g3 h3
    lassign $t4 g h
    lassign $values v1 v2 v3
    set whole [det3 1 $g1 $h1 1 $g2 $h2 1 $g3 $h3]
    set a [expr {[det3 $v1 $g1 $h1 $v2 $g2 $h2 $v3 $g3 $h3] / $whole}]
    set b [expr {[det3 1 $v1 $h1 1 $v2 $h2 1 $v3 $h3] / $whole}]
    set c [expr {[det3 1 $g1 $v1 1 $g2 $v2 1 $g3 $v3] / $whole}]
    set hand [expr {$a + $b * $g + $c * $h}]
    set arc [lindex [dict get [built_table $target sg13g2_nor3_2] arcs] 0]
    set written [lindex [dict get $arc cell_fall] $i $j]
    list [dict get $arc related] [expr {[relative $written $hand] < 1e-9}] \
        [expr {$hand != $v1 && $hand != $v2 && $hand != $v3}]
} -result {A 1 1}

test predict-hand-2 {the pull device of the falling edge swapped to lv_pmos moves the same entry} -setup {
    set saved $betherm::predict::pull
} -body {
    set tables [lmap library $anchors {built_table $library sg13g2_nor3_2}]
    set context [betherm::config::library_parse $target]
    set devices [betherm::predict::device_fits [built_fits] tt 1.2]
    set weights [betherm::predict::weight_set $devices $betherm::config::cell_anchors 60]
    set betherm::predict::pull {rise lv_pmos fall lv_pmos}
    set swapped [betherm::predict::cell_table $target $tables $anchors $weights]
    set moved [lindex [dict get [lindex [dict get $swapped arcs] 0] cell_fall] 4 3]
    set kept [lindex [dict get [lindex [dict get $swapped arcs] 0] cell_rise] 4 3]
    set arc [lindex [dict get [built_table $target sg13g2_nor3_2] arcs] 0]
    list [expr {[relative $moved [lindex [dict get $arc cell_fall] 4 3]] > 1e-4}] \
        [expr {[relative $kept [lindex [dict get $arc cell_rise] 4 3]] < 1e-12}]
} -cleanup {
    set betherm::predict::pull $saved
} -result {1 1}

# The energy form's terms from the fits apart from the product code: the threshold shift of
# lv_nmos, which the rising input turns on, and the short-circuit margin m = VDD - |Vtn| - |Vtp|
# over its value at 25 C, cubed
test predict-hand-3 {one sg13g2_nor3_2 energy entry equals a + b h + c s solved through the anchors} -body {
    set i 4
    set j 3
    set terms {}
    foreach temperature {-40 25 125 60} {
        set margin [expr {1.2 - abs([fitted lv_nmos vth_sat_V $temperature]) - abs([fitted lv_pmos vth_sat_V $temperature])}]
        set nominal [expr {1.2 - abs([fitted lv_nmos vth_sat_V 25]) - abs([fitted lv_pmos vth_sat_V 25])}]
        lappend terms [list [expr {abs([fitted lv_nmos vth_sat_V $temperature]) - abs([fitted lv_nmos vth_sat_V 25])}] \
            [expr {($margin / $nominal) ** 3}]]
    }
    set values {}
    foreach library $anchors {
        set arc [lindex [dict get [built_table $library sg13g2_nor3_2] arcs] 0]
        lappend values [lindex [dict get $arc fall_power] $i $j]
    }
    lassign $terms t1 t2 t3 t4
    lassign $t1 g1 s1
    lassign $t2 g2 s2
    lassign $t3 g3 s3
    lassign $t4 g s
    lassign $values v1 v2 v3
    set whole [det3 1 $g1 $s1 1 $g2 $s2 1 $g3 $s3]
    set a [expr {[det3 $v1 $g1 $s1 $v2 $g2 $s2 $v3 $g3 $s3] / $whole}]
    set b [expr {[det3 1 $v1 $s1 1 $v2 $s2 1 $v3 $s3] / $whole}]
    set c [expr {[det3 1 $g1 $v1 1 $g2 $v2 1 $g3 $v3] / $whole}]
    set hand [expr {$a + $b * $g + $c * $s}]
    set arc [lindex [dict get [built_table $target sg13g2_nor3_2] arcs] 0]
    set written [lindex [dict get $arc fall_power] $i $j]
    # The delay form's weights give another value, so the test tells the two forms apart
    set devices [betherm::predict::device_fits [built_fits] tt 1.2]
    set delay [betherm::predict::weights $devices lv_nmos lv_nmos $betherm::config::cell_anchors 60]
    set other [expr {[lindex $delay 0] * $v1 + [lindex $delay 1] * $v2 + [lindex $delay 2] * $v3}]
    list [expr {[relative $written $hand] < 1e-9}] [expr {[relative $other $hand] > 1e-6}]
} -result {1 1}

test predict-energy-1 {an energy form whose margin VDD - |Vtn| - |Vtp| is gone is refused} -body {
    set devices [betherm::predict::device_fits [built_fits] tt 1.2]
    betherm::predict::terms $devices lv_nmos lv_nmos 25 energy 0.5
} -returnCodes error -match glob -result {VDD - |Vtn| - |Vtp| is -* V at 25 C and 0.5 V, so the short-circuit term is gone}

test predict-anchor-1 {predicting at an anchor's temperature gives weights 0, 1, 0} -body {
    set devices [betherm::predict::device_fits [built_fits] tt 1.2]
    lmap weight [betherm::predict::weights $devices lv_nmos lv_pmos {-40 25 125} 25] {
        expr {abs($weight) < 1e-12 ? 0 : abs($weight - 1) < 1e-12 ? 1 : $weight}
    }
} -result {0 1 0}

test predict-singular-1 {two anchors at one temperature do not fix the form} -body {
    set devices [betherm::predict::device_fits [built_fits] tt 1.2]
    betherm::predict::weights $devices lv_nmos lv_nmos {-40 25 25} 60
} -returnCodes error -result {the anchors at -40, 25, 25 C do not fix the form with lv_nmos and lv_nmos}

# EDGES AND DEFAULT ARCS

test predict-edge-1 {input edges of unate, clocked and clear arcs} -body {
    set found {}
    foreach arc [list {sense negative_unate} {sense positive_unate} {sense non_unate type rising_edge} \
            {sense positive_unate type clear} {sense negative_unate type preset}] {
        dict set arc related A
        dict set arc pin Y
        lappend found [betherm::predict::input_edge $arc rise] [betherm::predict::input_edge $arc fall]
    }
    return $found
} -result {fall rise rise fall rise rise rise fall fall rise}

test predict-edge-2 {a non-unate arc with no clock and no when has no input edge} -body {
    betherm::predict::input_edge {related S pin X sense non_unate when ""} rise
} -returnCodes error -result {arc S to X is non_unate with no when, so its input edge is unknown}

test predict-default-1 {the default arc of xor2_1 holds the slower predicted part, entry by entry, in both orders} -body {
    set table [built_table $target sg13g2_xor2_1]
    set found {}
    foreach arc [dict get $table arcs] {
        if {[dict get $arc when] ne "" || [dict get $arc related] ne "A"} continue
        set parts [lmap part [dict get $table arcs] {
            expr {[dict get $part related] eq "A" && [dict get $part when] ne "" ? $part : [continue]}
        }]
        foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set larger [betherm::predict::larger [dict get [lindex $parts 0] $kind] [dict get [lindex $parts 1] $kind]]
            set other [betherm::predict::larger [dict get [lindex $parts 1] $kind] [dict get [lindex $parts 0] $kind]]
            lappend found [expr {$larger eq [dict get $arc $kind] && $other eq $larger}]
        }
    }
    return $found
} -result {1 1 1 1 1 1}

# MAX CAPACITANCE READ

test predict-load-1 {a limit inside an interval off the grid} -body {
    betherm::predict::load_at {1 2 4 8} {10 20 50 90} 35
} -result {3.0 0}

test predict-load-2 {a limit in the last interval} -body {
    betherm::predict::load_at {1 2 4 8} {10 20 50 90} 70
} -result {6.0 0}

test predict-load-3 {a limit past the last load extends the last interval and is flagged} -body {
    betherm::predict::load_at {1 2 4 8} {10 20 50 90} 100
} -result {9.0 1}

test predict-load-4 {a limit already reached at the first load fails} -body {
    betherm::predict::load_at {1 2 4 8} {10 20 50 90} 5
} -returnCodes error -result {the slew at the first load, 10 s, already reaches 5 s}

test predict-load-5 {a garbled slew row fails} -body {
    betherm::predict::load_at {1 2 4 8} {10 20 x 90} 35
} -returnCodes error -result {a slew row holds 'x', not a number}

test predict-load-6 {a short slew row fails} -body {
    betherm::predict::load_at {1 2 4 8} {10 20 50} 35
} -returnCodes error -result {a slew row of 3 entries on 4 loads}

# A table whose corners all differ, read at its first slew row
proc capacitance_table {rise fall} {
    dict create cell case outputs Y index_2 {0.001 0.002 0.004} arcs [list \
        [dict create pin Y related A rise_transition [list $rise {9 9 9}] fall_transition [list $fall {8 8 8}]]]
}

test predict-least-1 {the least load over the rise and fall slews, in both orders} -body {
    set header [dict create unit [dict create capacitance 1e-12 time 1e-9] default_max_transition 1.0]
    set one [betherm::predict::max_capacitance [capacitance_table {0.2e-9 0.6e-9 1.4e-9} {0.3e-9 0.8e-9 1.8e-9}] $header]
    set two [betherm::predict::max_capacitance [capacitance_table {0.3e-9 0.8e-9 1.8e-9} {0.2e-9 0.6e-9 1.4e-9}] $header]
    list [format %.4g [dict get [lindex $one 0] Y]] [format %.4g [dict get [lindex $two 0] Y]] [lindex $one 1]
} -result {2.4e-15 2.4e-15 {}}

test predict-least-2 {a cold table that never reaches the limit is flagged beyond the table} -body {
    set header [dict create unit [dict create capacitance 1e-12 time 1e-9] default_max_transition 2.0]
    set found [betherm::predict::max_capacitance [capacitance_table {0.2e-9 0.6e-9 1.4e-9} {0.3e-9 0.8e-9 1.8e-9}] $header]
    list [format %.4g [dict get [lindex $found 0] Y]] [lindex $found 1]
} -result {4.4e-15 Y}

# REFUSALS
# Each refusal leaves the target's tables unwritten

test predict-refuse-1 {an anchor is never predicted} -setup {
    scratch_anchors predict-refuse-1 {sg13g2_inv_1}
} -body {
    betherm::predict::run {betherm_typ_1p20V_25C} {sg13g2_inv_1} -jobs 1
} -returnCodes error -result {betherm_typ_1p20V_25C is an anchor, so it is characterised and never predicted}

test predict-refuse-2 {a supply with no device fits is refused} -setup {
    scratch_anchors predict-refuse-2 {sg13g2_inv_1}
} -body {
    betherm::predict::run {betherm_typ_1p50V_60C} {sg13g2_inv_1} -jobs 1
} -returnCodes error -match glob -result {no device fits of tt at 1.5 V: no fit of ion_A for lv_nmos tt at 1.5 V}

test predict-refuse-3 {a missing anchor table is refused and nothing is written} -setup {
    scratch_anchors predict-refuse-3 {sg13g2_inv_1 sg13g2_nand2_1}
    file delete [betherm::config::build tables betherm_typ_1p20V_125C sg13g2_nand2_1.tcl]
} -body {
    list [catch {betherm::predict::run [list $target] {sg13g2_inv_1 sg13g2_nand2_1} -jobs 1} message] \
        [string match "anchor table of sg13g2_nand2_1 at betherm_typ_1p20V_125C: table missing: *" $message] [predicted_files]
} -result {1 1 {}}

test predict-refuse-4 {a garbled anchor table is refused} -setup {
    scratch_anchors predict-refuse-4 {sg13g2_inv_1}
    edit_table betherm_typ_1p20V_m40C sg13g2_inv_1 "index_1 \{" "index_1 \{\{"
} -body {
    list [catch {betherm::predict::run [list $target] {sg13g2_inv_1} -jobs 1} message] \
        [string match "anchor table of sg13g2_inv_1 at betherm_typ_1p20V_m40C: garbled table line *" $message] [predicted_files]
} -result {1 1 {}}

test predict-refuse-5 {a partial anchor table, one entry short, is refused} -setup {
    scratch_anchors predict-refuse-5 {sg13g2_inv_1}
    set table [betherm::table::load [betherm::config::build tables betherm_typ_1p20V_125C sg13g2_inv_1.tcl]]
    set arc [lindex [dict get $table arcs] 0]
    dict set arc cell_rise [lreplace [dict get $arc cell_rise] 2 2 [lrange [lindex [dict get $arc cell_rise] 2] 0 end-1]]
    dict set table arcs [list $arc]
    betherm::table::save [betherm::config::build tables betherm_typ_1p20V_125C sg13g2_inv_1.tcl] $table
} -body {
    list [catch {betherm::predict::run [list $target] {sg13g2_inv_1} -jobs 1} message] \
        [regexp {^sg13g2_inv_1 A to Y cell_rise has rows of ([0-9/]+) and ([0-9/]+) entries in two anchors$} $message] \
        [predicted_files]
} -result {1 1 {}}

test predict-refuse-6 {a non-numeric anchor entry is refused} -setup {
    scratch_anchors predict-refuse-6 {sg13g2_inv_1}
    set table [betherm::table::load [betherm::config::build tables betherm_typ_1p20V_25C sg13g2_inv_1.tcl]]
    set arc [lindex [dict get $table arcs] 0]
    dict set arc fall_power [lreplace [dict get $arc fall_power] 0 0 [lreplace [lindex [dict get $arc fall_power] 0] 0 0 nan]]
    dict set table arcs [list $arc]
    betherm::table::save [betherm::config::build tables betherm_typ_1p20V_25C sg13g2_inv_1.tcl] $table
} -body {
    list [catch {betherm::predict::run [list $target] {sg13g2_inv_1} -jobs 1} message] $message [predicted_files]
} -result {1 {sg13g2_inv_1 A to Y fall_power holds 'nan', not a number} {}}

test predict-refuse-7 {anchors whose load indexes differ are refused} -setup {
    scratch_anchors predict-refuse-7 {sg13g2_inv_1}
    set table [betherm::table::load [betherm::config::build tables betherm_typ_1p20V_125C sg13g2_inv_1.tcl]]
    dict set table index_2 [lreplace [dict get $table index_2] 1 1 0.0021]
    betherm::table::save [betherm::config::build tables betherm_typ_1p20V_125C sg13g2_inv_1.tcl] $table
} -body {
    list [catch {betherm::predict::run [list $target] {sg13g2_inv_1} -jobs 1} message] \
        $message [predicted_files]
} -result {1 {the anchors' index_2 differ: betherm_typ_1p20V_m40C has 0.001, 0.002925, 0.008553, 0.016786, 0.02502, 0.04909, 0.07316, 0.14358, 0.214, 0.4199, 0.6258 and betherm_typ_1p20V_125C 0.001, 0.0021, 0.008553, 0.016786, 0.02502, 0.04909, 0.07316, 0.14358, 0.214, 0.4199, 0.6258} {}}

test predict-refuse-8 {a held-out temperature in the device training set is refused} -setup {
    scratch_anchors predict-refuse-8 {sg13g2_inv_1}
    set saved $betherm::config::device_training
    lappend betherm::config::device_training 60
} -body {
    list [catch {betherm::predict::run [list $target] {sg13g2_inv_1} -jobs 1} message] $message [predicted_files]
} -cleanup {
    set betherm::config::device_training $saved
} -result {1 {the device training set holds 60 C, a held-out temperature, so a prediction would be tested on its own fit} {}}

test predict-refuse-9 {a missing fits file is refused} -setup {
    scratch_anchors predict-refuse-9 {sg13g2_inv_1}
    file delete [betherm::config::build devices fits.csv]
} -body {
    list [catch {betherm::predict::run [list $target] {sg13g2_inv_1} -jobs 1} message] \
        [string match "no device fits: *fits.csv is missing; run betherm devices and betherm fit" $message] [predicted_files]
} -result {1 1 {}}

# WHAT THE STEP READS

test predict-reads-1 {the prediction reads the anchors and the training temperatures only} -setup {
    scratch_anchors predict-reads-1 {sg13g2_inv_1 sg13g2_dfrbp_1}
    rename betherm::table::load real_load
    set read {}
    proc betherm::table::load {file} {
        lappend ::read $file
        real_load $file
    }
    rename betherm::pool::run betherm::pool::real_run
    set temperatures {}
    proc betherm::pool::run {jobs args} {
        foreach job $jobs {
            # Temperatures of a deck's loop, and any it sets by number
            foreach line [split [dict get $job deck] \n] {
                if {[regexp {^\s*foreach temperature (.*)$} $line -> listed]} {
                    lappend ::temperatures {*}$listed
                }
                if {[regexp {option temp = ([-0-9.]+)} $line -> temperature]} {
                    lappend ::temperatures $temperature
                }
            }
        }
        betherm::pool::real_run $jobs {*}$args
    }
} -body {
    betherm::predict::run [list $target] {sg13g2_inv_1 sg13g2_dfrbp_1} -jobs 1
    set libraries [lsort -unique [lmap file $read {file tail [file dirname $file]}]]
    set held [lsort -unique -real [concat $betherm::config::device_held_out $betherm::config::held_out_ci $betherm::config::held_out_full]]
    list $libraries [lsort -unique -real $temperatures] \
        [llength [lmap temperature $temperatures {expr {[lsearch -real $held $temperature] >= 0 ? 1 : [continue]}}]] \
        [llength [predicted_files]]
} -cleanup {
    rename betherm::table::load {}
    rename real_load betherm::table::load
    rename betherm::pool::run {}
    rename betherm::pool::real_run betherm::pool::run
} -result [list [lsort $anchors] [lsort -real $betherm::config::device_training] 0 2]

# The bench's direct runs lie in build/reference beside the anchors. Every file the step
# opens is recorded, and none may lie there.
test predict-reads-2 {the prediction opens no file of the reference runs} -setup {
    scratch_anchors predict-reads-2 {sg13g2_inv_1}
    set references [betherm::config::build reference]
    file mkdir [file join $references $target] [file join $references jobs]
    file copy [betherm::config::build tables [lindex $anchors 1] sg13g2_inv_1.tcl] [file join $references $target sg13g2_inv_1.tcl]
    set stream [open [file join $references $target.md] w]
    puts $stream "# Reference runs of $target"
    close $stream
    rename ::open real_open
    set opened {}
    proc ::open {file args} {
        lappend ::opened [file normalize $file]
        real_open $file {*}$args
    }
} -body {
    betherm::predict::run [list $target] {sg13g2_inv_1} -jobs 1
    set inside [lmap file $opened {expr {[string match [file normalize $references]/* $file] ? $file : [continue]}}]
    list [expr {[llength $opened] > 0}] $inside [llength [predicted_files]]
} -cleanup {
    rename ::open {}
    rename real_open ::open
} -result {1 {} 1}

# LIBERTY

test predict-liberty-1 {the predicted library's header says it is predicted, from what, and not extrapolated} -body {
    set stream [open [file join $built lib $target.lib]]
    set text [read $stream]
    close $stream
    regexp {comment : "([^"]*)"} $text -> comment
    list [string match "Predicted by bin/betherm from the libraries characterised at -40 C, 25 C and 125 C and the tt device fits at 1.2 V, with no cell run at 60 C.*" $comment] \
        [string match *extrapolation* $comment]
} -result {1 0}

test predict-liberty-2 {a predicted library outside the rated range carries the extrapolation flag} -body {
    set context [dict create name betherm_typ_1p20V_150C temp 150 vdd 1.2 section tt \
        header [betherm::kit::header typ 1.2 150]]
    set text [betherm::liberty::header $context {} {anchors {-40 25 125}}]
    list [string match "*with no cell run at 150 C.*" $text] [string match "*(extrapolation outside the rated -40 to 125 C)*" $text]
} -result {1 1}

test predict-liberty-3 {a table left out by the bench is missing from the Liberty and the rest of its group stays} -body {
    set table [built_table $target sg13g2_dfrbp_1]
    set header [dict get [betherm::characterise::context $target] header]
    set found {}
    foreach omitted {{} {D.CLK.hold_rising.rise_constraint} {D.CLK.hold_rising.rise_constraint D.CLK.hold_rising.fall_constraint CLK-Q.rise_power}} {
        dict set table left_out $omitted
        set text [betherm::liberty::cell_group $table $header]
        set hold [regexp -all {timing_type : hold_rising;} $text]
        set rise [regexp -all {rise_constraint \(constraint_} $text]
        set powers [regexp -all {rise_power \(energy_} $text]
        lappend found [list $hold $rise $powers]
    }
    # The first of each count is the whole cell, the others drop one table each
    lassign $found whole one two
    list [expr {[lindex $one 0] == [lindex $whole 0] && [lindex $one 1] == [lindex $whole 1] - 1}] \
        [expr {[lindex $two 0] == [lindex $whole 0] - 1 && [lindex $two 2] == [lindex $whole 2] - 1}]
} -result {1 1}

cleanupTests
