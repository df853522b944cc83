package require math::linearalgebra

namespace eval betherm::fit {
    # Figure, form and unit. Temperatures enter as t = T - 25 C.
    variable figures {
        vth_lin_V quadratic V
        vth_sat_V quadratic V
        ion_A quadratic A
        ioff_A floor_exp A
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
    # The exponent of the Ioff form takes t / 100, which keeps its Jacobian well scaled
    variable exponent_scale 100.0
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

# Points are {temperature value} pairs; a temperature outside the training set is refused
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

proc betherm::fit::floor_exp_value {coefficients temperature} {
    variable exponent_scale
    lassign $coefficients floor a b c
    set s [expr {($temperature - 25.0) / $exponent_scale}]
    expr {$floor + exp($a + $b * $s + $c * $s * $s)}
}

proc betherm::fit::relative_squares {coefficients points} {
    set sum 0.0
    foreach point $points {
        lassign $point temperature value
        set sum [expr {$sum + (([floor_exp_value $coefficients $temperature] / $value) - 1.0) ** 2}]
    }
    return $sum
}

# floor + exp(quadratic), in relative error, by a fixed count of Gauss-Newton steps.
# A step that raises the error is halved, at most ten times.
proc betherm::fit::floor_exp {points} {
    variable exponent_scale
    if {[llength $points] < 4} {
        error "[llength $points] points can't fix floor + exp(quadratic)"
    }
    set logs {}
    foreach point $points {
        lassign $point temperature value
        if {$value <= 0} {
            error "Ioff of $value at $temperature C can't enter a logarithm"
        }
        lappend logs [list $temperature [expr {log($value)}]]
    }
    lassign [polynomial $logs 2] a b c
    set coefficients [list 0.0 $a [expr {$b * $exponent_scale}] [expr {$c * $exponent_scale ** 2}]]
    set error [relative_squares $coefficients $points]
    for {set step 0} {$step < $betherm::config::newton_steps} {incr step} {
        set jacobian {}
        set residuals {}
        foreach point $points {
            lassign $point temperature value
            set s [expr {($temperature - 25.0) / $exponent_scale}]
            set exponential [expr {[floor_exp_value $coefficients $temperature] - [lindex $coefficients 0]}]
            lappend jacobian [list [expr {1.0 / $value}] [expr {$exponential / $value}] \
                [expr {$exponential * $s / $value}] [expr {$exponential * $s * $s / $value}]]
            lappend residuals [expr {1.0 - [floor_exp_value $coefficients $temperature] / $value}]
        }
        set delta [math::linearalgebra::leastSquaresSVD $jacobian $residuals]
        set accepted 0
        for {set halving 0} {$halving < 10} {incr halving} {
            set trial [lmap value $coefficients change $delta {expr {$value + $change}}]
            set trial_error [relative_squares $trial $points]
            if {$trial_error < $error} {
                set coefficients $trial
                set error $trial_error
                set accepted 1
                break
            }
            set delta [lmap change $delta {expr {$change / 2.0}}]
        }
        if {!$accepted} break
    }
    return $coefficients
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
        floor_exp { set found [floor_exp $points] }
        inverse_kelvin { set found [inverse_kelvin $points] }
        default { error "unknown fit form $form" }
    }
    while {[llength $found] < 4} {
        lappend found 0.0
    }
    return $found
}

proc betherm::fit::evaluate {form coefficients temperature} {
    lassign $coefficients c0 c1 c2 c3
    set t [expr {$temperature - 25.0}]
    switch -- $form {
        quadratic { expr {$c0 + $c1 * $t + $c2 * $t * $t} }
        linear { expr {$c0 + $c1 * $t} }
        floor_exp { floor_exp_value $coefficients $temperature }
        inverse_kelvin { expr {exp($c0 + $c1 * 1000.0 / ($temperature + 273.15))} }
        default { error "unknown fit form $form" }
    }
}

proc betherm::fit::flag {temperature} {
    expr {[betherm::config::extrapolated $temperature] ? "extrapolation" : ""}
}

# The point of largest relative error: {temperature percent}, the first of equals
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
        floor_exp { return "$unit;1;1 per 100 K;1 per (100 K)2" }
        inverse_kelvin { return "ln;1000 K;-;-" }
    }
}

# FITS FILE

proc betherm::fit::write_fits {file fits} {
    variable columns
    betherm::devices::write_table $file $columns $fits
}

proc betherm::fit::read_fits {file} {
    variable columns
    if {![file readable $file]} {
        error "fits missing: $file"
    }
    set stream [open $file]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "fits file $file has no header line of [join $columns ,]"
    }
    set fits {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "fits file $file: a line has [llength $fields] fields, not [llength $columns]"
        }
        set fit {}
        foreach column $columns field $fields {
            dict set fit $column $field
        }
        lappend fits $fit
    }
    return $fits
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

# STEP

# Fit every device, section, supply and figure on training rows, then play the fit back
# on the held-out rows. A figure that misses the limit there stays out of the fits.
proc betherm::fit::fit_rows {rows table} {
    set groups {}
    foreach row $rows {
        dict lappend groups [list [dict get $row device] [dict get $row section] [dict get $row supply_V]] $row
    }
    set fits {}
    set playback {}
    set failures {}
    dict for {group members} $groups {
        lassign $group device section supply
        set trained [training $members]
        set held [lmap row $members {expr {[dict get $row set] eq "held_out" ? $row : [continue]}}]
        set present [lmap row $held {dict get $row temperature_C}]
        foreach temperature $betherm::config::device_held_out {
            if {[lsearch -real $present $temperature] < 0} {
                error "$device $section at $supply V has no held-out row at $temperature C to play its fits back on"
            }
        }
        dict for {figure form} [forms $table] {
            set points [lmap row $trained {list [dict get $row temperature_C] [dict get $row $figure]}]
            set coefficients [solve $form $points]
            lassign [worst $form $coefficients $points] - residual
            set checks [lmap row $held {list [dict get $row temperature_C] [dict get $row $figure]}]
            lassign [worst $form $coefficients $checks] at error
            lappend playback [dict create device $device section $section supply_V $supply figure $figure \
                temperature_C $at error_pct $error]
            if {abs($error) > $betherm::config::playback_limit} {
                dict set failures "spec:fits/$device/$section/$supply/$figure" \
                    "left out of the fits, the $form form misses $at C by [format %+.2f $error]%"
                continue
            }
            lappend fits [dict create device $device section $section supply_V $supply figure $figure \
                form $form unit [unit_of $figure] \
                c0 [format %.10g [lindex $coefficients 0]] c1 [format %.10g [lindex $coefficients 1]] \
                c2 [format %.10g [lindex $coefficients 2]] c3 [format %.10g [lindex $coefficients 3]] \
                coefficient_units [coefficient_units $form [unit_of $figure]] \
                training_residual_pct [format %.4f $residual]]
        }
    }
    dict create fits $fits playback $playback failures $failures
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
    write_fits [file join $folder hbt_fits.csv] [dict get $hbt fits]
    set stream [open [file join $folder summary.md] w]
    puts -nonewline $stream [summary [dict get $mos fits] [dict get $mos playback] $rows \
        [dict get $hbt fits] [dict get $hbt playback] $hbt_rows]
    close $stream
    dict create fits [concat [dict get $mos fits] [dict get $hbt fits]] \
        playback [concat [dict get $mos playback] [dict get $hbt playback]] failures $failures
}

# SUMMARY

proc betherm::fit::lut_value {rows device section supply temperature figure} {
    foreach row $rows {
        if {[dict get $row device] eq $device && [dict get $row section] eq $section
                && abs([dict get $row supply_V] - $supply) < 1e-6 && [dict get $row temperature_C] == $temperature} {
            return [dict get $row $figure]
        }
    }
    error "no $figure of $device $section at $supply V $temperature C in lut.csv"
}

proc betherm::fit::summary {fits playback rows hbt_fits hbt_playback hbt_rows} {
    set nominal {lv_nmos 1.20 lv_pmos 1.20 hv_nmos 3.30 hv_pmos 3.30}
    set lines [list "# Device temperature figures" "" \
        "Generated by bin/betherm fit from build/devices/lut.csv, which bin/betherm devices swept with ngspice; copied here from build/devices/summary.md." \
        "" "## Typical section at nominal supply" "" \
        "dVth/dT is the fitted slope at 25 C. Ion and Ioff changes are the fitted values at 125 C over those at -40 C. SS is the fitted value." "" \
        "| Device | Supply (V) | dVth(lin)/dT (mV/K) | dVth(sat)/dT (mV/K) | Ion 125 C / -40 C | Ioff 125 C / -40 C | SS -40 C (mV/dec) | SS 25 C | SS 125 C |" \
        "|---|---|---|---|---|---|---|---|---|"]
    set present [lsort -unique [lmap entry $playback {dict get $entry device}]]
    dict for {device supply} $nominal {
        if {$device ni $present} continue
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
            set coefficients [lmap key {c0 c1 c2 c3} {dict get $fit $key}]
            set ratio [expr {[evaluate [dict get $fit form] $coefficients 125] / [evaluate [dict get $fit form] $coefficients -40]}]
            lappend cells [format %.4g $ratio]
        }
        if {[catch {find $fits $device tt $supply ss_mV_per_dec} fit]} {
            lappend cells "left out" "left out" "left out"
        } else {
            set coefficients [lmap key {c0 c1 c2 c3} {dict get $fit $key}]
            foreach temperature {-40 25 125} {
                lappend cells [format %.1f [evaluate linear $coefficients $temperature]]
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines "" "## Worst held-out error" "" \
        "The largest error of each figure at -20, 60 and 105 C over the five sections and three supplies, fit against the sweep's own held-out rows." "" \
        "| Device | Figure | Worst error (%) | Section | Supply (V) | Temperature (C) | Fits left out (of 15) |" \
        "|---|---|---|---|---|---|---|"
    foreach device [dict keys $nominal] {
        if {$device ni $present} continue
        foreach figure [dict keys [forms]] {
            set worst {}
            set out 0
            foreach entry $playback {
                if {[dict get $entry device] ne $device || [dict get $entry figure] ne $figure} continue
                if {abs([dict get $entry error_pct]) > $betherm::config::playback_limit} {
                    incr out
                }
                if {![llength $worst] || abs([dict get $entry error_pct]) > abs([dict get $worst error_pct])} {
                    set worst $entry
                }
            }
            lappend lines "| $device | $figure | [format %+.2f [dict get $worst error_pct]] | [dict get $worst section] |\
                [dict get $worst supply_V] | [dict get $worst temperature_C] | $out |"
        }
    }
    lappend lines {*}[hbt_summary $hbt_fits $hbt_playback $hbt_rows]
    return "[join $lines \n]\n"
}

proc betherm::fit::hbt_summary {fits playback rows} {
    set device [betherm::hbt::setting device]
    set supply [format %.2f [betherm::hbt::setting vce]]
    set lines [list "" "## $device" "" \
        "Nx = 1 at Vce = [betherm::hbt::setting vce] V and Ic = 10 uA. dVbe/dT is the fitted slope. beta is the fitted value." "" \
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
            set coefficients [lmap key {c0 c1 c2 c3} {dict get $fit $key}]
            foreach temperature {-40 25 125} {
                lappend cells [format %.0f [evaluate inverse_kelvin $coefficients $temperature]]
            }
        }
        foreach figure {vbe_V beta} {
            foreach entry $playback {
                if {[dict get $entry section] eq $section && [dict get $entry figure] eq $figure} {
                    lappend cells "[format %+.2f [dict get $entry error_pct]] at [dict get $entry temperature_C] C"
                }
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    set heating {}
    set high {}
    foreach row $rows {
        lappend heating [dict get $row heating_K]
        lappend high [dict get $row heating_high_K]
    }
    set slope 0.0
    foreach fit $fits {
        if {[dict get $fit figure] eq "vbe_V"} {
            set slope [expr {max($slope, abs([dict get $fit c1]))}]
        }
    }
    set rise [tcl::mathfunc::max {*}$heating]
    set rise_high [tcl::mathfunc::max {*}$high]
    lappend lines "" "Self-heating (selft = 1): the model's thermal node rises by [format %.3f $rise] K at most at 10 uA\
        and by [format %.3f $rise_high] K at most at 100 uA, over every section and temperature of the sweep.\
        At the steepest fitted dVbe/dT that moves Vbe by [format %.2f [expr {1000.0 * $rise * $slope}]] mV at 10 uA\
        and [format %.2f [expr {1000.0 * $rise_high * $slope}]] mV at 100 uA, which at 10 uA is\
        [expr {$rise * $slope < [betherm::hbt::setting step] ? "below" : "above"}] the sweep's\
        [format %g [expr {1000.0 * [betherm::hbt::setting step]}]] mV step."
    return $lines
}
