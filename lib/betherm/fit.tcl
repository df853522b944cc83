package require math::linearalgebra

namespace eval betherm::fit {
    # Figure, form and unit. Temperatures enter as t = T - 25 C.
    variable figures {
        vth_lin_V quadratic V
        vth_sat_V quadratic V
        ion_A quadratic A
        ioff_A spline A
        ss_mV_per_dec linear mV/dec
    }
    # ln(beta) is linear in 1000 / T with T in kelvin
    variable hbt_figures {
        vbe_V linear V
        beta inverse_kelvin 1
    }
    variable columns {
        device section supply_V figure form unit c0 c1 c2 c3 coefficient_units training_residual_pct
    }
    variable table_columns {device section supply_V figure temperature_C ln_value}
    # Printed name, figure, words
    variable bench_figures {
        vth_lin vth_lin_V "Vth at |Vds| = 50 mV"
        vth_sat vth_sat_V "Vth at |Vds| = VDD"
        ion_vg ion_A "Ion"
        ioff ioff_A "Ioff"
        ss ss_mV_per_dec "subthreshold swing"
    }
    variable hbt_bench_figures {
        vbe vbe_V "Vbe"
        beta beta "beta"
    }
    variable known_forms {quadratic linear spline inverse_kelvin}
}

proc betherm::fit::forms {{table {}}} {
    variable figures
    if {$table eq ""} {
        set table $figures
    }
    set found {}
    foreach {figure form unit} $table {
        dict set found $figure $form
    }
    return $found
}

proc betherm::fit::unit_of {figure} {
    variable figures
    variable hbt_figures
    foreach {name form unit} [concat $figures $hbt_figures] {
        if {$name eq $figure} {
            return $unit
        }
    }
    error "no fit form for figure $figure"
}

proc betherm::fit::training {rows} {
    lmap row $rows {
        if {[dict get $row set] ne "training"} continue
        set row
    }
}

# Training temperatures only
proc betherm::fit::check_points {points} {
    foreach point $points {
        set temperature [lindex $point 0]
        if {[lsearch -real $betherm::config::device_training $temperature] < 0} {
            error "a fit was given $temperature C, which is not a training temperature"
        }
    }
}

proc betherm::fit::polynomial {points degree} {
    set matrix {}
    set values {}
    foreach point $points {
        lassign $point temperature value
        set t [expr {$temperature - 25.0}]
        set row {}
        for {set power 0} {$power <= $degree} {incr power} {
            lappend row [expr {$t ** $power}]
        }
        lappend matrix $row
        lappend values $value
    }
    if {[llength $points] <= $degree} {
        error "[llength $points] points can't fix a polynomial of degree $degree"
    }
    math::linearalgebra::leastSquaresSVD $matrix $values
}

proc betherm::fit::inverse_kelvin {points} {
    set matrix {}
    set values {}
    foreach point $points {
        lassign $point temperature value
        if {$value <= 0} {
            error "a value of $value at $temperature C can't enter a logarithm"
        }
        lappend matrix [list 1.0 [expr {1000.0 / ($temperature + 273.15)}]]
        lappend values [expr {log($value)}]
    }
    if {[llength $points] < 2} {
        error "[llength $points] points can't fix ln(y) linear in 1/T"
    }
    math::linearalgebra::leastSquaresSVD $matrix $values
}

proc betherm::fit::solve {form points} {
    check_points $points
    switch -- $form {
        quadratic { set found [polynomial $points 2] }
        linear { set found [polynomial $points 1] }
        inverse_kelvin { set found [inverse_kelvin $points] }
        spline {
            # A table's coefficients are its knots
            betherm::spline::make $points
            return [lsort -real -index 0 $points]
        }
        default { error "unknown fit form $form" }
    }
    while {[llength $found] < 4} {
        lappend found 0.0
    }
    return $found
}

proc betherm::fit::evaluate {form coefficients temperature} {
    if {$form eq "spline"} {
        return [betherm::spline::value [betherm::spline::make $coefficients] $temperature]
    }
    lassign $coefficients c0 c1 c2 c3
    set t [expr {$temperature - 25.0}]
    switch -- $form {
        quadratic { expr {$c0 + $c1 * $t + $c2 * $t * $t} }
        linear { expr {$c0 + $c1 * $t} }
        inverse_kelvin { expr {exp($c0 + $c1 * 1000.0 / ($temperature + 273.15))} }
        default { error "unknown fit form $form" }
    }
}

# Extrapolation flag
proc betherm::fit::flag {temperature} {
    set grid [lsort -real $betherm::config::device_training]
    expr {[betherm::config::extrapolated $temperature] || $temperature < [lindex $grid 0]
          || $temperature > [lindex $grid end] ? "extrapolation" : ""}
}

# Worst point, first of equals
proc betherm::fit::worst {form coefficients points} {
    set worst {}
    foreach point $points {
        lassign $point temperature value
        set percent [expr {100.0 * ([evaluate $form $coefficients $temperature] / $value - 1.0)}]
        if {![llength $worst] || abs($percent) > abs([lindex $worst 1])} {
            set worst [list $temperature $percent]
        }
    }
    return $worst
}

proc betherm::fit::coefficient_units {form unit} {
    switch -- $form {
        quadratic { return "$unit;$unit/K;$unit/K2;-" }
        linear { return "$unit;$unit/K;-;-" }
        spline { return "$unit at 25 C;eV at 25 C;-;-" }
        inverse_kelvin { return "ln;1000 K;-;-" }
    }
}

# FITS AND TABLES FILES

proc betherm::fit::write_fits {file fits} {
    variable columns
    betherm::devices::write_table $file $columns $fits
}

proc betherm::fit::read_fits {file} {
    variable columns
    variable known_forms
    set fits [betherm::devices::read_table $file $columns {device section figure form unit coefficient_units} fits]
    foreach fit $fits {
        if {[dict get $fit form] ni $known_forms} {
            error "fits $file: [dict get $fit device] [dict get $fit figure] has the unknown form '[dict get $fit form]'"
        }
    }
    return $fits
}

proc betherm::fit::write_tables {file rows} {
    variable table_columns
    betherm::devices::write_table $file $table_columns $rows
}

proc betherm::fit::read_tables {file} {
    variable table_columns
    betherm::devices::read_table $file $table_columns {device section figure} "temperature tables"
}

proc betherm::fit::find {fits device section supply figure} {
    foreach fit $fits {
        if {[dict get $fit device] eq $device && [dict get $fit section] eq $section
                && abs([dict get $fit supply_V] - $supply) < 1e-6 && [dict get $fit figure] eq $figure} {
            return $fit
        }
    }
    error "no fit of $figure for $device $section at $supply V"
}

# Knots of one table
proc betherm::fit::knots {tables device section supply figure} {
    set points {}
    foreach row $tables {
        if {[dict get $row device] eq $device && [dict get $row section] eq $section
                && abs([dict get $row supply_V] - $supply) < 1e-6 && [dict get $row figure] eq $figure} {
            lappend points [list [dict get $row temperature_C] [expr {exp([dict get $row ln_value])}]]
        }
    }
    if {![llength $points]} {
        error "no temperature table of $figure for $device $section at $supply V"
    }
    missing [lmap point $points {lindex $point 0}] $betherm::config::device_training \
        "the temperature table of $figure for $device $section at $supply V has no point at" ""
    return $points
}

# Value of a written fit
proc betherm::fit::predict {fit tables temperature} {
    set form [dict get $fit form]
    if {$form eq "spline"} {
        set coefficients [knots $tables [dict get $fit device] [dict get $fit section] \
            [dict get $fit supply_V] [dict get $fit figure]]
    } else {
        set coefficients [lmap key {c0 c1 c2 c3} {dict get $fit $key}]
    }
    evaluate $form $coefficients $temperature
}

# STEP

proc betherm::fit::missing {present wanted before after} {
    foreach temperature $wanted {
        if {[lsearch -real $present $temperature] < 0} {
            error "$before $temperature C$after"
        }
    }
}

# Training fit, held-out playback
proc betherm::fit::fit_rows {rows table} {
    set groups {}
    foreach row $rows {
        dict lappend groups [list [dict get $row device] [dict get $row section] [dict get $row supply_V]] $row
    }
    set fits {}
    set tables {}
    set playback {}
    set failures {}
    dict for {group members} $groups {
        lassign $group device section supply
        set trained [training $members]
        set held [lmap row $members {expr {[dict get $row set] eq "held_out" ? $row : [continue]}}]
        missing [lmap row $held {dict get $row temperature_C}] $betherm::config::device_held_out \
            "$device $section at $supply V has no held-out row at" " to play its fits back on"
        missing [lmap row $trained {dict get $row temperature_C}] $betherm::config::device_training \
            "$device $section at $supply V has no training row at" ""
        dict for {figure form} [forms $table] {
            set points [lmap row $trained {list [dict get $row temperature_C] [dict get $row $figure]}]
            set coefficients [solve $form $points]
            lassign [worst $form $coefficients $points] - residual
            set checks [lmap row $held {list [dict get $row temperature_C] [dict get $row $figure]}]
            lassign [worst $form $coefficients $checks] at error
            lappend playback [dict create device $device section $section supply_V $supply figure $figure \
                temperature_C $at error_pct $error flag [flag $at]]
            if {abs($error) > $betherm::config::playback_limit} {
                dict set failures "spec:fits/$device/$section/$supply/$figure" \
                    "left out of the fits, the $form form misses $at C by [format %+.2f $error]%"
                continue
            }
            if {$form eq "spline"} {
                foreach point $coefficients {
                    lassign $point temperature value
                    lappend tables [dict create device $device section $section supply_V $supply figure $figure \
                        temperature_C $temperature ln_value [format %.12g [expr {log($value)}]]]
                }
                set spline [betherm::spline::make $coefficients]
                set coefficients [list [betherm::spline::value $spline 25] [betherm::spline::activation $spline 25] 0.0 0.0]
            }
            lappend fits [dict create device $device section $section supply_V $supply figure $figure \
                form $form unit [unit_of $figure] \
                c0 [format %.10g [lindex $coefficients 0]] c1 [format %.10g [lindex $coefficients 1]] \
                c2 [format %.10g [lindex $coefficients 2]] c3 [format %.10g [lindex $coefficients 3]] \
                coefficient_units [coefficient_units $form [unit_of $figure]] \
                training_residual_pct [format %.4f $residual]]
        }
    }
    dict create fits $fits tables $tables playback $playback failures $failures
}

proc betherm::fit::run {} {
    variable hbt_figures
    set folder [betherm::config::build devices]
    set rows [betherm::devices::read_lut [file join $folder lut.csv]]
    set hbt_rows [betherm::hbt::read_lut [file join $folder hbt_lut.csv]]
    set mos [fit_rows $rows {}]
    set hbt [fit_rows $hbt_rows $hbt_figures]
    set failures [dict merge [dict get $mos failures] [dict get $hbt failures]]
    betherm::pending::replace {spec:fits/*} $failures
    write_fits [file join $folder fits.csv] [dict get $mos fits]
    write_tables [file join $folder tables.csv] [dict get $mos tables]
    write_fits [file join $folder hbt_fits.csv] [dict get $hbt fits]
    set stream [open [file join $folder summary.md] w]
    puts -nonewline $stream [summary [dict get $mos fits] [dict get $mos tables] [dict get $mos playback] \
        [dict get $hbt fits] [dict get $hbt playback] $hbt_rows]
    close $stream
    dict create fits [concat [dict get $mos fits] [dict get $hbt fits]] \
        playback [concat [dict get $mos playback] [dict get $hbt playback]] failures $failures
}

# PLAYBACK

# Bench log against written fits
proc betherm::fit::playback {device section temperature text folder} {
    set faults [betherm::ngspice::faults $text]
    if {[llength $faults]} {
        error "the bench run reported '[lindex $faults 0]'"
    }
    variable bench_figures
    variable hbt_bench_figures
    if {$device eq [betherm::hbt::setting device]} {
        set fits [read_fits [file join $folder hbt_fits.csv]]
        set tables {}
        set columns $hbt_bench_figures
    } else {
        betherm::devices::describe $device
        set fits [read_fits [file join $folder fits.csv]]
        set tables [read_tables [file join $folder tables.csv]]
        set columns $bench_figures
    }
    set values [betherm::ngspice::values $text]
    if {![dict exists $values conditions] || [dict get $values conditions] < 1} {
        error "the bench printed no condition count"
    }
    set lines {}
    if {[flag $temperature] ne ""} {
        lappend lines "note: $temperature C lies outside -40 to 125 C, so each value below is an extrapolation"
    }
    for {set k 0} {$k < int([dict get $values conditions])} {incr k} {
        if {![dict exists $values supply_$k]} {
            error "condition $k printed no supply"
        }
        set supply [dict get $values supply_$k]
        set tag [string map {. p} [format %.2f $supply]]
        foreach {printed figure words} $columns {
            if {![dict exists $values ${printed}_$k]} {
                error "condition $k printed no $printed"
            }
            set measured [dict get $values ${printed}_$k]
            if {$measured == 0} {
                error "condition $k printed $printed = 0, which no relative error can take"
            }
            set predicted [predict [find $fits $device $section $supply $figure] $tables $temperature]
            lappend lines "${printed}_${tag}_error_pct = [format %.4f [expr {100.0 * ($predicted / $measured - 1.0)}]]"
        }
    }
    return $lines
}

# SUMMARY

# Worst entry, first of equals
proc betherm::fit::worst_entry {entries} {
    set worst {}
    foreach entry $entries {
        if {![llength $worst] || abs([dict get $entry error_pct]) > abs([dict get $worst error_pct])} {
            set worst $entry
        }
    }
    return $worst
}

# Steepest slope, first of equals
proc betherm::fit::steepest {fits figure} {
    set found {}
    foreach fit $fits {
        if {[dict get $fit figure] ne $figure} continue
        if {![llength $found] || abs([dict get $fit c1]) > abs([dict get $found c1])} {
            set found $fit
        }
    }
    if {![llength $found]} {
        error "no fit of $figure to take a slope from"
    }
    return $found
}

proc betherm::fit::held_out_words {} {
    set temperatures $betherm::config::device_held_out
    return "[join [lrange $temperatures 0 end-1] {, }] and [lindex $temperatures end] C"
}

proc betherm::fit::summary {fits tables playback hbt_fits hbt_playback hbt_rows} {
    set lines [list "# Device temperature figures" "" \
        "Generated by bin/betherm fit from build/devices/lut.csv, which bin/betherm devices swept with ngspice; copied here from build/devices/summary.md." \
        "" "## Typical section at nominal supply" "" \
        "dVth/dT is the fitted slope at 25 C. The Ion and Ioff changes are the modelled values at 125 C over those at -40 C, Ion from its quadratic and Ioff from its table. Ea is the activation energy of Ioff at 25 C, -k d ln(Ioff) / d(1/T), from the slope of its table. SS is the fitted value." "" \
        "| Device | Supply (V) | dVth(lin)/dT (mV/K) | dVth(sat)/dT (mV/K) | Ion 125 C / -40 C | Ioff 125 C / -40 C | Ea of Ioff (eV) | SS -40 C (mV/dec) | SS 25 C | SS 125 C |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    set present [lsort -unique [lmap entry $playback {dict get $entry device}]]
    foreach device [dict keys $betherm::config::devices] {
        if {$device ni $present} continue
        set supply [format %.2f [betherm::devices::nominal $device]]
        set cells [list $device $supply]
        foreach figure {vth_lin_V vth_sat_V} {
            if {[catch {find $fits $device tt $supply $figure} fit]} {
                lappend cells "left out"
                continue
            }
            lappend cells [format %.3f [expr {1000.0 * [dict get $fit c1]}]]
        }
        foreach figure {ion_A ioff_A} {
            if {[catch {find $fits $device tt $supply $figure} fit]} {
                lappend cells "left out"
                continue
            }
            lappend cells [format %.4g [expr {[predict $fit $tables 125] / [predict $fit $tables -40]}]]
        }
        if {[catch {find $fits $device tt $supply ioff_A} fit]} {
            lappend cells "left out"
        } else {
            lappend cells [format %.3f [dict get $fit c1]]
        }
        if {[catch {find $fits $device tt $supply ss_mV_per_dec} fit]} {
            lappend cells "left out" "left out" "left out"
        } else {
            foreach temperature {-40 25 125} {
                lappend cells [format %.1f [predict $fit $tables $temperature]]
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines "" "## Worst held-out error" "" \
        "The largest error of each figure at [held_out_words] over the five sections and three supplies, fit against the sweep's own held-out rows. A temperature outside -40 to 125 C is marked as extrapolation." "" \
        "| Device | Figure | Worst error (%) | Section | Supply (V) | Temperature (C) | Flag | Fits left out (of 15) |" \
        "|---|---|---|---|---|---|---|---|"
    foreach device [dict keys $betherm::config::devices] {
        if {$device ni $present} continue
        foreach figure [dict keys [forms]] {
            set entries [lmap entry $playback {
                expr {[dict get $entry device] eq $device && [dict get $entry figure] eq $figure ? $entry : [continue]}}]
            set out [llength [lmap entry $entries {
                expr {abs([dict get $entry error_pct]) > $betherm::config::playback_limit ? 1 : [continue]}}]]
            set worst [worst_entry $entries]
            lappend lines "| $device | $figure | [format %+.2f [dict get $worst error_pct]] | [dict get $worst section] |\
                [dict get $worst supply_V] | [dict get $worst temperature_C] | [dict get $worst flag] | $out |"
        }
    }
    lappend lines {*}[hbt_summary $hbt_fits $hbt_playback $hbt_rows]
    return "[join $lines \n]\n"
}

proc betherm::fit::hbt_summary {fits playback rows} {
    set device [betherm::hbt::setting device]
    set supply [format %.2f [betherm::hbt::setting vce]]
    set lines [list "" "## $device" "" \
        "Nx = 1 at Vce = [betherm::hbt::setting vce] V and Ic = [betherm::hbt::microamps current]. dVbe/dT is the fitted slope. beta is the fitted value. The worst held-out error is taken over [held_out_words]." "" \
        "| Section | dVbe/dT (mV/K) | beta -40 C | beta 25 C | beta 125 C | Worst held-out error, Vbe (%) | Worst held-out error, beta (%) |" \
        "|---|---|---|---|---|---|---|"]
    foreach section [betherm::hbt::setting sections] {
        set cells [list $section]
        if {[catch {find $fits $device $section $supply vbe_V} fit]} {
            lappend cells "left out"
        } else {
            lappend cells [format %.3f [expr {1000.0 * [dict get $fit c1]}]]
        }
        if {[catch {find $fits $device $section $supply beta} fit]} {
            lappend cells "left out" "left out" "left out"
        } else {
            foreach temperature {-40 25 125} {
                lappend cells [format %.0f [predict $fit {} $temperature]]
            }
        }
        foreach figure {vbe_V beta} {
            set worst [worst_entry [lmap entry $playback {
                expr {[dict get $entry section] eq $section && [dict get $entry figure] eq $figure ? $entry : [continue]}}]]
            if {![llength $worst]} {
                lappend cells "not swept"
                continue
            }
            lappend cells "[format %+.2f [dict get $worst error_pct]] at [dict get $worst temperature_C] C"
        }
        lappend lines "| [join $cells { | }] |"
    }
    set heating [lmap row $rows {dict get $row heating_K}]
    set high [lmap row $rows {dict get $row heating_high_K}]
    set slope [expr {abs([dict get [steepest $fits vbe_V] c1])}]
    set rise [tcl::mathfunc::max {*}$heating]
    set rise_high [tcl::mathfunc::max {*}$high]
    set current [betherm::hbt::microamps current]
    set high_current [betherm::hbt::microamps high_current]
    lappend lines "" "Self-heating (selft = 1): the model's thermal node rises by [format %.3f $rise] K at most at $current\
        and by [format %.3f $rise_high] K at most at $high_current, over every section and temperature of the sweep.\
        At the steepest fitted dVbe/dT that moves Vbe by [format %.2f [expr {1000.0 * $rise * $slope}]] mV at $current\
        and [format %.2f [expr {1000.0 * $rise_high * $slope}]] mV at $high_current, which at $current is\
        [expr {$rise * $slope < [betherm::hbt::setting step] ? "below" : "above"}] the sweep's\
        [format %g [expr {1000.0 * [betherm::hbt::setting step]}]] mV step."
    return $lines
}
