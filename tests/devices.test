source [file join [file dirname [file normalize [info script]]] common.tcl]

# Row of build/devices/lut.csv
proc lut_row {name section supply temperature} {
    foreach row [betherm::devices::read_lut [file join $betherm::root build devices lut.csv]] {
        if {[dict get $row device] eq $name && [dict get $row section] eq $section
                && [dict get $row supply_V] == $supply && [dict get $row temperature_C] == $temperature} {
            return $row
        }
    }
    error "no lut row of $name $section $supply V $temperature C"
}

# ION AGREEMENT

test devices-ion-1 {Ion readings 0.51% apart fail the row} -body {
    betherm::devices::agreement lv_nmos tt 25 1.20 1.0051e-4 1.0e-4
} -returnCodes error -match glob -result {lv_nmos tt at 25 C 1.20 V: Ion from Id-Vg and Id-Vd differ by *}

test devices-ion-2 {Ion readings 0.49% apart pass} -body {
    betherm::devices::agreement lv_nmos tt 25 1.20 1.0049e-4 1.0e-4
} -result {}

test devices-ion-3 {a row whose readings disagree is an error of the sweep} -body {
    set values {conditions 1 temperature_0 25 supply_0 1.2 vth_lin_0 0.45 vth_sat_0 0.38 ion_vg_0 1.0e-4
                ion_vd_0 1.1e-4 ioff_0 1e-11 ss_0 83}
    betherm::devices::rows lv_nmos tt $values
} -returnCodes error -match glob -result {lv_nmos tt at 25 C 1.2 V: Ion from Id-Vg and Id-Vd differ by *}

test devices-rows-1 {a held-out temperature is marked so} -body {
    set values {conditions 2 temperature_0 25 supply_0 1.2 vth_lin_0 0.45 vth_sat_0 0.38 ion_vg_0 1.0e-4
                ion_vd_0 1.0e-4 ioff_0 1e-11 ss_0 83 temperature_1 60 supply_1 1.2 vth_lin_1 0.43 vth_sat_1 0.35
                ion_vg_1 0.9e-4 ion_vd_1 0.9e-4 ioff_1 1e-10 ss_1 91}
    lmap row [betherm::devices::rows lv_nmos tt $values] {dict get $row set}
} -result {training held_out}

# LOOK-UP TABLE FILE

proc write_text {file text} {
    set stream [open $file w]
    puts -nonewline $stream $text
    close $stream
}

test devices-lut-1 {a missing lut.csv fails} -body {
    betherm::devices::read_lut [file join $cases no_such_lut.csv]
} -returnCodes error -match glob -result {look-up table missing: *}

test devices-lut-2 {an empty lut.csv fails} -setup {
    set folder [scratch lut]
    write_text [file join $folder empty.csv] ""
} -body {
    betherm::devices::read_lut [file join $folder empty.csv]
} -returnCodes error -match glob -result {look-up table * has no header line of device,section,*}

test devices-lut-3 {a garbled value fails with its line} -body {
    betherm::devices::read_lut [file join $cases lut_garbled.csv]
} -returnCodes error -match glob -result {look-up table * line 3: ioff_A is 'n/a'}

test devices-lut-4 {a header with no rows fails} -body {
    betherm::devices::read_lut [file join $cases lut_header_only.csv]
} -returnCodes error -match glob -result {look-up table * holds no rows}

# DECKS

test devices-nominal-1 {the nominal supply is the middle one of each device, and an unknown device fails} -body {
    list [betherm::devices::nominal lv_pmos] [betherm::devices::nominal hv_nmos] \
         [catch {betherm::devices::nominal no_such_device} message] $message
} -result {1.20 3.3 1 {device no_such_device is not one of lv_nmos, lv_pmos, hv_nmos, hv_pmos}}

test devices-deck-1 {a sweep deck loads the kit's model file at the mos_ section} -body {
    set library [betherm::kit::path libs.tech ngspice models cornerMOSlv.lib]
    expr {[lindex [split [betherm::devices::deck lv_nmos ss sweep curves] \n] 1] eq ".lib $library mos_ss"}
} -result 1

test devices-deck-2 {a bench holds no model line, as signoff supplies the models} -body {
    regexp -line -nocase {^\s*\.lib} [betherm::devices::deck lv_pmos tt bench]
} -result 0

test devices-deck-3 {a template without its .lib line fails as a bench} -setup {
    rename betherm::ngspice::template betherm::ngspice::template_kept
    proc betherm::ngspice::template {name {extension sp}} { return "* @TITLE@\n.end\n" }
} -body {
    betherm::devices::deck lv_nmos tt bench
} -cleanup {
    rename betherm::ngspice::template {}
    rename betherm::ngspice::template_kept betherm::ngspice::template
} -returnCodes error -result {deck template device has no .lib line for a bench to drop}

# SECOND SIMULATION OF ION AND IOFF
# A separate operating point at each bias, with none of the sweep's dc or meas lines

test devices-op-1 {Ion and Ioff of every device at tt 25 C agree with an operating point within 0.5%} -setup {
    scratch device_operating_point
} -body {
    set stream [open [file join $cases device_operating_point.sp]]
    set template [read $stream]
    close $stream
    set jobs {}
    set expected {}
    dict for {name device} $betherm::config::devices {
        set supply [betherm::devices::nominal $name]
        set row [lut_row $name tt $supply 25]
        set drain [expr {[dict get $device sign] * $supply}]
        foreach {figure gate} [list ion_A $drain ioff_A 0] {
            lappend jobs [dict create name $name/$figure expect drain deck [string map [list \
                @MODELS@ [betherm::kit::path libs.tech ngspice models [dict get $device library]] @SECTION@ mos_tt \
                @TEMP@ 25 @OPTIONS@ $betherm::config::device_options @VD@ $drain @VG@ $gate @DEVICE@ [dict get $device device] \
                @WIDTH@ [dict get $device width]u @LENGTH@ [dict get $device length]u] $template]]
            dict set expected $name/$figure [dict get $row $figure]
        }
    }
    set results [betherm::pool::run $jobs -quiet 1]
    set apart {}
    dict for {job value} $expected {
        set result [dict get $results $job]
        if {[dict get $result state] ne "done"} {
            error "operating point $job failed: [dict get $result reason]"
        }
        set drain [dict get [dict get $result values] drain]
        if {[relative $value $drain] > 0.005} {
            lappend apart "$job sweep $value, operating point $drain"
        }
    }
    return $apart
} -result {}

# FITS

proc surface {temperature} { expr {0.45 - 0.0007 * ($temperature - 25) + 2e-7 * ($temperature - 25) ** 2} }

test fit-quadratic-1 {a quadratic comes back from its training points} -body {
    set points [lmap temperature $betherm::config::device_training {list $temperature [surface $temperature]}]
    lmap value [betherm::fit::solve quadratic $points] {format %.6g $value}
} -result {0.45 -0.0007 2e-07 0}

test fit-held-out-1 {a held-out temperature never reaches a fit} -body {
    betherm::fit::solve quadratic {{-40 0.5} {0 0.48} {25 0.45} {60 0.43} {125 0.38}}
} -returnCodes error -result {a fit was given 60 C, which is not a training temperature}

test fit-held-out-2 {the fit step hands every training row and no held-out row to a fit} -setup {
    set folder [scratch fit_step]
    file mkdir [betherm::config::build devices]
    file copy [file join $cases lut_small.csv] [betherm::config::build devices lut.csv]
    file copy [file join $cases hbt_lut_small.csv] [betherm::config::build devices hbt_lut.csv]
    rename betherm::fit::solve betherm::fit::solve_checked
    set seen {}
    proc betherm::fit::solve {form points} {
        foreach point $points { lappend ::seen [lindex $point 0] }
        solve_checked $form $points
    }
} -body {
    betherm::fit::run
    expr {[lsort -unique -real $seen] eq [lsort -real $betherm::config::device_training]}
} -cleanup {
    rename betherm::fit::solve {}
    rename betherm::fit::solve_checked betherm::fit::solve
} -result 1

test fit-held-out-3 {a group without one of its held-out rows fails instead of playing back on fewer} -body {
    set rows [lmap row [betherm::devices::read_lut [file join $cases lut_small.csv]] {
        expr {[dict get $row temperature_C] == 60 ? [continue] : $row}}]
    betherm::fit::fit_rows $rows {}
} -returnCodes error -result {lv_nmos tt at 1.20 V has no held-out row at 60 C to play its fits back on}

test fit-held-out-4 {the Ioff table holds the training temperatures and no held-out one} -body {
    set outcome [betherm::fit::fit_rows [betherm::devices::read_lut [file join $cases lut_small.csv]] {}]
    set temperatures [lmap row [dict get $outcome tables] {dict get $row temperature_C}]
    expr {[lsort -real $temperatures] eq [lsort -real $betherm::config::device_training]}
} -result 1

test fit-training-1 {a group without one of its training rows fails} -body {
    set rows [lmap row [betherm::devices::read_lut [file join $cases lut_small.csv]] {
        expr {[dict get $row temperature_C] == 140 ? [continue] : $row}}]
    betherm::fit::fit_rows $rows {}
} -returnCodes error -result {lv_nmos tt at 1.20 V has no training row at 140 C}

test fit-table-1 {the Ioff table holds ln(Ioff) of the sweep at each training temperature} -body {
    set rows [betherm::devices::read_lut [file join $cases lut_small.csv]]
    set outcome [betherm::fit::fit_rows $rows {}]
    set apart {}
    foreach entry [dict get $outcome tables] {
        foreach row $rows {
            if {[dict get $row temperature_C] == [dict get $entry temperature_C]
                    && abs(exp([dict get $entry ln_value]) / [dict get $row ioff_A] - 1.0) > 1e-9} {
                lappend apart [dict get $entry temperature_C]
            }
        }
    }
    return $apart
} -result {}

# Held-out miss planted at 60 C
proc planted {percent} {
    set rows [betherm::devices::read_lut [file join $::cases lut_small.csv]]
    set points [lmap row [betherm::fit::training $rows] {list [dict get $row temperature_C] [dict get $row vth_lin_V]}]
    set fitted [betherm::fit::evaluate quadratic [betherm::fit::solve quadratic $points] 60]
    lmap row $rows {
        if {[dict get $row temperature_C] == 60} {
            dict set row vth_lin_V [expr {$fitted / (1.0 + $percent / 100.0)}]
        }
        set row
    }
}

proc kept {outcome figure} {
    llength [lmap fit [dict get $outcome fits] {expr {[dict get $fit figure] eq $figure ? 1 : [continue]}}]
}

test fit-limit-1 {a fit that misses a held-out row by 4.99% is kept} -body {
    set outcome [betherm::fit::fit_rows [planted 4.99] {}]
    list [kept $outcome vth_lin_V] [dict get $outcome failures]
} -result {1 {}}

test fit-limit-2 {a fit that misses by 5.01% is left out and listed with its error} -body {
    set outcome [betherm::fit::fit_rows [planted 5.01] {}]
    list [kept $outcome vth_lin_V] [dict get $outcome failures]
} -result {0 {spec:fits/lv_nmos/tt/1.20/vth_lin_V {left out of the fits, the quadratic form misses 60 C by +5.01%}}}

test fit-limit-3 {a fit that misses by -5.01% is left out too} -body {
    set outcome [betherm::fit::fit_rows [planted -5.01] {}]
    list [kept $outcome vth_lin_V] [dict keys [dict get $outcome failures]]
} -result {0 spec:fits/lv_nmos/tt/1.20/vth_lin_V}

test fit-worst-1 {the larger error is the worst, in either order} -body {
    set coefficients {1.0 0.0 0.0 0.0}
    list [betherm::fit::worst quadratic $coefficients {{-20 1.02} {60 0.95}}] \
         [betherm::fit::worst quadratic $coefficients {{60 0.95} {-20 1.02}}]
} -match regexp -result {^\{60 5\.26\d*\} \{60 5\.26\d*\}$}

test fit-worst-2 {the worst entry over sections and supplies, in either order} -body {
    set entries {{section tt error_pct -3.5} {section ff error_pct 2.0} {section ss error_pct 1.0}}
    list [dict get [betherm::fit::worst_entry $entries] section] \
         [dict get [betherm::fit::worst_entry [lreverse $entries]] section]
} -result {tt tt}

test fit-steepest-1 {the steepest dVbe/dT, in either order, by magnitude} -body {
    set fits {{figure vbe_V section typ c1 -0.00121} {figure vbe_V section bcs c1 -0.00124}
              {figure beta section bcs c1 -9.0} {figure vbe_V section wcs c1 -0.00118}}
    list [dict get [betherm::fit::steepest $fits vbe_V] section] \
         [dict get [betherm::fit::steepest [lreverse $fits] vbe_V] section]
} -result {bcs bcs}

test fit-steepest-2 {no fit of the figure fails} -body {
    betherm::fit::steepest {{figure beta c1 1.0}} vbe_V
} -returnCodes error -result {no fit of vbe_V to take a slope from}

test fit-flag-1 {a temperature outside -40 to 125 C is extrapolation} -body {
    lmap temperature {-41 -40 125 126} {betherm::fit::flag $temperature}
} -result {extrapolation {} {} extrapolation}

test fit-flag-2 {Ioff at -50 C lies inside the table and past the grid at 160 C; both are flagged} -body {
    set outcome [betherm::fit::fit_rows [betherm::devices::read_lut [file join $cases lut_small.csv]] {}]
    set spline [betherm::spline::make [betherm::fit::knots [dict get $outcome tables] lv_nmos tt 1.20 ioff_A]]
    lmap temperature {-50 60 160} {
        list [betherm::spline::beyond $spline $temperature] [betherm::fit::flag $temperature]
    }
} -result {{0 extrapolation} {0 {}} {1 extrapolation}}

test fit-flag-3 {past a training grid that ends inside the rated range, a value is flagged too} -setup {
    set kept $betherm::config::device_training
    set betherm::config::device_training {-30 25 100}
} -body {
    lmap temperature {-35 -30 100 110} {betherm::fit::flag $temperature}
} -cleanup {
    set betherm::config::device_training $kept
} -result {extrapolation {} {} extrapolation}

test fit-form-1 {an unknown form fails} -body {
    betherm::fit::evaluate cubic {1 2 3 4} 25
} -returnCodes error -result {unknown fit form cubic}

# FITS AND TABLES FILES

set fits_header [join $betherm::fit::columns ,]
set fit_line {lv_nmos,tt,1.20,vth_lin_V,quadratic,V,0.45,-0.00065,-6e-07,0,V;V/K;V/K2;-,0.0170}

test fit-file-1 {a missing fits.csv fails} -body {
    betherm::fit::read_fits [file join $cases no_such_fits.csv]
} -returnCodes error -match glob -result {fits missing: *no_such_fits.csv}

test fit-file-2 {a coefficient that is not a number fails with its line} -setup {
    set folder [scratch fits_file]
    write_text [file join $folder fits.csv] "$fits_header\n[string map {-0.00065 slope} $fit_line]\n"
} -body {
    betherm::fit::read_fits [file join $folder fits.csv]
} -returnCodes error -match glob -result {fits * line 2: c1 is 'slope'}

test fit-file-3 {an unknown form fails} -setup {
    set folder [scratch fits_file]
    write_text [file join $folder fits.csv] "$fits_header\n[string map {quadratic cubic} $fit_line]\n"
} -body {
    betherm::fit::read_fits [file join $folder fits.csv]
} -returnCodes error -match glob -result {fits *: lv_nmos vth_lin_V has the unknown form 'cubic'}

test fit-file-4 {a good line reads back} -setup {
    set folder [scratch fits_file]
    write_text [file join $folder fits.csv] "$fits_header\n$fit_line\n"
} -body {
    dict get [lindex [betherm::fit::read_fits [file join $folder fits.csv]] 0] c1
} -result -0.00065

test fit-file-5 {a missing or garbled table of Ioff fails} -setup {
    set folder [scratch fits_file]
    write_text [file join $folder tables.csv] "[join $betherm::fit::table_columns ,]\nlv_nmos,tt,1.20,ioff_A,25,low\n"
} -body {
    list [catch {betherm::fit::read_tables [file join $folder no_such_tables.csv]} one] $one \
         [catch {betherm::fit::read_tables [file join $folder tables.csv]} two] $two
} -match glob -result {1 {temperature tables missing: *} 1 {temperature tables * line 2: ln_value is 'low'}}

test fit-file-7 {a table that lacks one training temperature fails} -body {
    set outcome [betherm::fit::fit_rows [betherm::devices::read_lut [file join $cases lut_small.csv]] {}]
    set tables [lmap row [dict get $outcome tables] {expr {[dict get $row temperature_C] == 140 ? [continue] : $row}}]
    betherm::fit::knots $tables lv_nmos tt 1.20 ioff_A
} -returnCodes error -result {the temperature table of ioff_A for lv_nmos tt at 1.20 V has no point at 140 C}

test fit-file-6 {a group with no table fails} -body {
    betherm::fit::knots {} lv_nmos tt 1.20 ioff_A
} -returnCodes error -result {no temperature table of ioff_A for lv_nmos tt at 1.20 V}

# PLAYBACK

# Scratch fits and bench log
proc playback_folder {} {
    set folder [scratch playback]
    set outcome [betherm::fit::fit_rows [betherm::devices::read_lut [file join $::cases lut_small.csv]] {}]
    betherm::fit::write_fits [file join $folder fits.csv] [dict get $outcome fits]
    betherm::fit::write_tables [file join $folder tables.csv] [dict get $outcome tables]
    return $folder
}

proc bench_log {temperature {scale {}} {drop {}}} {
    foreach row [betherm::devices::read_lut [file join $::cases lut_small.csv]] {
        if {[dict get $row temperature_C] == $temperature} break
    }
    set lines [list "conditions = 1" "supply_0 = [dict get $row supply_V]"]
    foreach {printed figure words} $betherm::fit::bench_figures {
        if {$printed eq $drop} continue
        set value [dict get $row $figure]
        if {[dict exists $scale $printed]} {
            set value [expr {$value * [dict get $scale $printed]}]
        }
        lappend lines "${printed}_0 = $value"
    }
    join $lines \n
}

test playback-1 {a held-out row of the sweep plays back within the limit on every figure} -setup {
    set folder [playback_folder]
} -body {
    set lines [betherm::fit::playback lv_nmos tt 60 [bench_log 60] $folder]
    lmap line $lines {
        regexp {^(\S+) = (\S+)$} $line -> name value
        list $name [expr {abs($value) < $betherm::config::playback_limit}]
    }
} -result {{vth_lin_1p20_error_pct 1} {vth_sat_1p20_error_pct 1} {ion_vg_1p20_error_pct 1} {ioff_1p20_error_pct 1} {ss_1p20_error_pct 1}}

test playback-2 {twice the Ioff of the sweep reads as -50%, so a factor of 2 or a swapped sense shows} -setup {
    set folder [playback_folder]
} -body {
    set lines [betherm::fit::playback lv_nmos tt 60 [bench_log 60 {ioff 2.0}] $folder]
    regexp {ioff_1p20_error_pct = (\S+)} [join $lines \n] -> value
    expr {abs($value + 50.0) < 1.0}
} -result 1

test playback-3 {-50 C gets a note that the values are extrapolation} -setup {
    set folder [playback_folder]
} -body {
    lindex [betherm::fit::playback lv_nmos tt -50 [bench_log -50] $folder] 0
} -result {note: -50 C lies outside -40 to 125 C, so each value below is an extrapolation}

test playback-4 {a supply with no fit fails instead of printing a note} -setup {
    set folder [playback_folder]
} -body {
    betherm::fit::playback lv_nmos tt 60 [string map {"supply_0 = 1.20" "supply_0 = 1.08"} [bench_log 60]] $folder
} -returnCodes error -result {no fit of vth_lin_V for lv_nmos tt at 1.08 V}

test playback-5 {a log without a figure fails} -setup {
    set folder [playback_folder]
} -body {
    betherm::fit::playback lv_nmos tt 60 [bench_log 60 {} ioff] $folder
} -returnCodes error -result {condition 0 printed no ioff}

test playback-6 {a garbled log fails} -setup {
    set folder [playback_folder]
} -body {
    list [catch {betherm::fit::playback lv_nmos tt 60 "conditions = many\nsupply_0 = 1.20" $folder} one] $one \
         [catch {betherm::fit::playback lv_nmos tt 60 "Error: unknown subckt: xdut\n[bench_log 60]" $folder} two] $two
} -result {1 {the bench printed no condition count} 1 {the bench run reported 'Error: unknown subckt: xdut'}}

test playback-7 {missing fits fail} -setup {
    set folder [scratch playback_empty]
} -body {
    betherm::fit::playback lv_nmos tt 60 [bench_log 60] $folder
} -returnCodes error -match glob -result {fits missing: *fits.csv}

# Post script under signoff's environment
proc post {variables} {
    set names {SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_HBT SIGNOFF_TEMP}
    set saved [array get ::env SIGNOFF_*]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    array set ::env $variables
    set code [catch {exec [info nameofexecutable] [file join $betherm::root benches playback.tcl] lv_nmos} output]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    list $code $output
}

test playback-script-1 {an unset variable exits non-zero with its name} -setup {
    set folder [scratch playback_script]
} -body {
    post [list SIGNOFF_DIR $folder SIGNOFF_PROCESS tt SIGNOFF_HBT typ]
} -result {1 {playback: SIGNOFF_TEMP is not set}}

test playback-script-2 {a missing run.log exits non-zero} -setup {
    set folder [scratch playback_script]
} -body {
    post [list SIGNOFF_DIR $folder SIGNOFF_PROCESS tt SIGNOFF_HBT typ SIGNOFF_TEMP 60]
} -result [list 1 "playback: no run.log in [file join [file dirname $here] build tests playback_script]"]

test playback-script-3 {a garbled run.log exits non-zero with the reason} -setup {
    set folder [scratch playback_script]
    write_text [file join $folder run.log] "conditions = none\n"
} -body {
    post [list SIGNOFF_DIR $folder SIGNOFF_PROCESS tt SIGNOFF_HBT typ SIGNOFF_TEMP 60]
} -result {1 {playback: lv_nmos tt at 60 C: the bench printed no condition count}}

# REPORTED FIGURES AGAINST THE SWEEP

# Typical row of results/devices.md
proc reported {device} {
    set stream [open [file join $betherm::root results devices.md]]
    set text [read $stream]
    close $stream
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $device && [llength $cells] == 10} {
            return $cells
        }
    }
    error "results/devices.md has no typical row of $device"
}

test devices-ratio-1 {the 125 C / -40 C ratios of Ion and Ioff in results/devices.md are those of lut.csv} -body {
    set apart {}
    foreach device {lv_nmos lv_pmos hv_nmos hv_pmos} {
        set cells [reported $device]
        set supply [lindex $cells 1]
        foreach figure {ion_A ioff_A} column {4 5} {
            set divided [expr {[dict get [lut_row $device tt $supply 125] $figure] / [dict get [lut_row $device tt $supply -40] $figure]}]
            if {[relative [lindex $cells $column] $divided] > 0.01} {
                lappend apart "$device $figure reported [lindex $cells $column], lut.csv [format %.4g $divided]"
            }
        }
    }
    return $apart
} -result {}

test devices-slope-1 {dVth/dT and Ea in results/devices.md against chords of lut.csv 15 C each side of 25 C} -body {
    set apart {}
    foreach device {lv_nmos lv_pmos hv_nmos hv_pmos} {
        set cells [reported $device]
        set supply [lindex $cells 1]
        set cold [lut_row $device tt $supply 10]
        set hot [lut_row $device tt $supply 40]
        foreach figure {vth_lin_V vth_sat_V} column {2 3} {
            set chord [expr {1000.0 * ([dict get $hot $figure] - [dict get $cold $figure]) / 30.0}]
            if {[relative [lindex $cells $column] $chord] > 0.05} {
                lappend apart "$device $figure reported [lindex $cells $column], chord [format %.3f $chord]"
            }
        }
        set chord [expr {-$betherm::spline::boltzmann * log([dict get $hot ioff_A] / [dict get $cold ioff_A])
                         / (1.0 / 313.15 - 1.0 / 283.15)}]
        if {[relative [lindex $cells 6] $chord] > 0.1} {
            lappend apart "$device Ea reported [lindex $cells 6], chord [format %.3f $chord]"
        }
    }
    return $apart
} -result {}

# COMMITTED FILES THAT THE DEVICE STEPS WRITE

test devices-bench-1 {the committed benches and signoff/devices.toml are those the generator writes now} -setup {
    set folder [scratch benches]
} -body {
    set stale {}
    foreach file [betherm::devices::write_benches $folder [file join $folder devices.toml]] {
        set name [file tail $file]
        set committed [file join $betherm::root [expr {$name eq "devices.toml" ? "signoff" : "benches"}] $name]
        set stream [open $file]
        set fresh [read $stream]
        close $stream
        set stream [open $committed]
        set kept [read $stream]
        close $stream
        if {$fresh ne $kept} {
            lappend stale $name
        }
    }
    return $stale
} -result {}

test devices-summary-1 {results/devices.md is the summary of the fresh fit} -body {
    set fresh [file join $betherm::root build devices summary.md]
    if {![file readable $fresh]} {
        error "no $fresh: run make first"
    }
    set stream [open $fresh]
    set built [read $stream]
    close $stream
    set stream [open [file join $betherm::root results devices.md]]
    set committed [read $stream]
    close $stream
    expr {$built eq $committed}
} -result 1

test devices-fault-1 {the Vth fault applies to lib/betherm/fit.tcl exactly, with no fuzz} -setup {
    set folder [scratch fault_copy]
    file mkdir [file join $folder lib betherm]
    file copy [file join $betherm::root lib betherm fit.tcl] [file join $folder lib betherm fit.tcl]
} -body {
    exec patch -p1 --dry-run --fuzz=0 -d $folder -i [file join $betherm::root tests faults vth_tc_sign.patch]
} -match glob -result {checking file lib/betherm/fit.tcl}

cleanupTests
