source [file join [file dirname [file normalize [info script]]] common.tcl]

# HAND CHECKS ON THE RAW CURVES
# These read build/devices/curves/ from make and use none of the deck's meas lines.

proc curve {name section k kind} {
    set file [file join $betherm::root build devices curves ${name}_${section}_${k}_$kind]
    if {![file readable $file]} {
        error "no raw curve $file: run make first"
    }
    set stream [open $file]
    set points {}
    foreach line [split [string trim [read $stream]] \n] {
        lassign $line voltage current
        lappend points [list [expr {abs($voltage)}] [expr {abs($current)}]]
    }
    close $stream
    lsort -real -index 0 $points
}

# |Vgs| at which log10 |Id| reaches a current, linear between the two stored points around it
proc crossing {points current} {
    set target [expr {log10($current)}]
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low v0 i0
        lassign $high v1 i1
        if {$i0 > 0 && $i1 > 0 && log10($i0) <= $target && $target <= log10($i1)} {
            return [expr {$v0 + ($v1 - $v0) * ($target - log10($i0)) / (log10($i1) - log10($i0))}]
        }
    }
    error "the curve never reaches [format %.3g $current] A"
}

proc current_at {points voltage} {
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low v0 i0
        lassign $high v1 i1
        if {$v0 <= $voltage && $voltage <= $v1} {
            return [expr {10 ** (log10($i0) + (log10($i1) - log10($i0)) * ($voltage - $v0) / ($v1 - $v0))}]
        }
    }
    error "the curve does not hold $voltage V"
}

proc lut_row {name section supply temperature} {
    foreach row [betherm::devices::read_lut [file join $betherm::root build devices lut.csv]] {
        if {[dict get $row device] eq $name && [dict get $row section] eq $section
                && [dict get $row supply_V] == $supply && [dict get $row temperature_C] == $temperature} {
            return $row
        }
    }
    error "no lut row of $name $section $supply V $temperature C"
}

# Condition index of a temperature and supply, in the deck's loop order
proc condition {name temperature supply} {
    set supplies [dict get [betherm::devices::describe $name] supplies]
    expr {[lsearch -real [betherm::devices::temperatures] $temperature] * [llength $supplies]
          + [lsearch -real $supplies $supply]}
}

foreach {name supply} {lv_nmos 1.20 lv_pmos 1.20} {
    test devices-hand-vth-$name "Vth of $name from the raw curves by log interpolation" -body {
        set k [condition $name 25 $supply]
        set device [betherm::devices::describe $name]
        set current [expr {$betherm::config::threshold_current * [dict get $device width] / [dict get $device length]}]
        set row [lut_row $name tt $supply 25]
        set linear [expr {abs([crossing [curve $name tt $k idvg_lin] $current] - [dict get $row vth_lin_V])}]
        set saturated [expr {abs([crossing [curve $name tt $k idvg_sat] $current] - [dict get $row vth_sat_V])}]
        list [expr {$linear < 1e-3}] [expr {$saturated < 1e-3}]
    } -result {1 1}

    test devices-hand-ss-$name "SS of $name from two points a decade apart on the raw curve" -body {
        set k [condition $name 25 $supply]
        set device [betherm::devices::describe $name]
        set current [expr {$betherm::config::threshold_current * [dict get $device width] / [dict get $device length]}]
        set points [curve $name tt $k idvg_sat]
        set point [expr {[crossing $points $current] - $betherm::config::ss_offset}]
        set centre [current_at $points $point]
        set decade [expr {[crossing $points [expr {$centre * sqrt(10)}]] - [crossing $points [expr {$centre / sqrt(10)}]]}]
        set hand [expr {1000.0 * $decade}]
        set row [lut_row $name tt $supply 25]
        expr {[relative $hand [dict get $row ss_mV_per_dec]] < 0.05 ? "agree" : "hand [format %.1f $hand], sweep [dict get $row ss_mV_per_dec]"}
    } -result agree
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

# FITS

proc surface {temperature} { expr {0.45 - 0.0007 * ($temperature - 25) + 2e-7 * ($temperature - 25) ** 2} }

test fit-quadratic-1 {a quadratic comes back from its training points} -body {
    set points [lmap temperature $betherm::config::device_training {list $temperature [surface $temperature]}]
    lmap value [betherm::fit::solve quadratic $points] {format %.6g $value}
} -result {0.45 -0.0007 2e-07 0}

test fit-floor-exp-1 {floor + exp(quadratic) comes back within 0.01% at the held-out temperatures} -body {
    set truth {2e-14 -25.0 4.0 -0.5}
    set points [lmap temperature $betherm::config::device_training {
        list $temperature [betherm::fit::floor_exp_value $truth $temperature]}]
    set fitted [betherm::fit::solve floor_exp $points]
    set worst 0.0
    foreach temperature $betherm::config::device_held_out {
        set worst [expr {max($worst, [relative [betherm::fit::floor_exp_value $fitted $temperature] \
            [betherm::fit::floor_exp_value $truth $temperature]])}]
    }
    expr {$worst < 1e-4}
} -result 1

test fit-held-out-1 {a held-out temperature never reaches a fit} -body {
    betherm::fit::solve quadratic {{-40 0.5} {0 0.48} {25 0.45} {60 0.43} {125 0.38}}
} -returnCodes error -result {a fit was given 60 C, which is not a training temperature}

test fit-held-out-2 {the fit step hands no held-out row to a fit} -setup {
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
    lsort -unique -real $seen
} -cleanup {
    rename betherm::fit::solve {}
    rename betherm::fit::solve_checked betherm::fit::solve
} -result {-40 0 25 85 125}

test fit-held-out-3 {a group without one of its held-out rows fails instead of playing back on fewer} -body {
    set rows [lmap row [betherm::devices::read_lut [file join $cases lut_small.csv]] {
        expr {[dict get $row temperature_C] == 60 ? [continue] : $row}}]
    betherm::fit::fit_rows $rows {}
} -returnCodes error -result {lv_nmos tt at 1.20 V has no held-out row at 60 C to play its fits back on}

test devices-ion-4 {the disagreement is printed in percent} -body {
    betherm::devices::agreement lv_nmos tt 25 1.20 1.0060e-4 1.0e-4
} -returnCodes error -result {lv_nmos tt at 25 C 1.20 V: Ion from Id-Vg and Id-Vd differ by 0.600%}

test fit-worst-1 {the larger error is the worst, in either order} -body {
    set coefficients {1.0 0.0 0.0 0.0}
    list [betherm::fit::worst quadratic $coefficients {{-20 1.02} {60 0.95}}] \
         [betherm::fit::worst quadratic $coefficients {{60 0.95} {-20 1.02}}]
} -match regexp -result {^\{60 5\.26\d*\} \{60 5\.26\d*\}$}

test fit-flag-1 {a temperature outside -40 to 125 C is extrapolation} -body {
    lmap temperature {-41 -40 125 126} {betherm::fit::flag $temperature}
} -result {extrapolation {} {} extrapolation}

test fit-form-1 {an unknown form fails} -body {
    betherm::fit::evaluate cubic {1 2 3 4} 25
} -returnCodes error -result {unknown fit form cubic}

# COMMITTED FILES THAT THE DEVICE STEPS WRITE

test devices-bench-1 {the committed benches are those the template writes now} -setup {
    set folder [scratch benches]
} -body {
    set stale {}
    foreach file [betherm::devices::write_benches $folder] {
        set committed [file join $betherm::root benches [file tail $file]]
        set stream [open $file]
        set fresh [read $stream]
        close $stream
        set stream [open $committed]
        set kept [read $stream]
        close $stream
        if {$fresh ne $kept} {
            lappend stale [file tail $file]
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

cleanupTests
