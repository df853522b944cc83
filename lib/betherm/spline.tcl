namespace eval betherm::spline {
    variable boltzmann 8.617333262e-5
}

# Natural cubic spline of ln(value) against 1/T, T in kelvin, through {temperature value}
# points in C. Past its end points it continues as a line with the slope it has there.
proc betherm::spline::make {points} {
    if {[llength $points] < 3} {
        error "a temperature table needs three points or more, not [llength $points]"
    }
    set knots {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "garbled temperature table point '$point'"
        }
        lassign $point temperature value
        if {![string is double -strict $temperature] || ![string is double -strict $value]} {
            error "garbled temperature table point '$point'"
        }
        if {$temperature <= -273.15} {
            error "a temperature table point at $temperature C lies below absolute zero"
        }
        if {$value <= 0} {
            error "a value of $value at $temperature C can't enter a logarithm"
        }
        lappend knots [list [expr {1.0 / ($temperature + 273.15)}] [expr {log($value)}] $temperature]
    }
    set knots [lsort -real -index 0 $knots]
    foreach low [lrange $knots 0 end-1] high [lrange $knots 1 end] {
        if {[lindex $low 2] == [lindex $high 2]} {
            error "a temperature table holds [lindex $low 2] C twice"
        }
    }
    set x [lmap knot $knots {lindex $knot 0}]
    set y [lmap knot $knots {lindex $knot 1}]
    dict create x $x y $y curvature [curvatures $x $y] \
        temperatures [lsort -real [lmap knot $knots {lindex $knot 2}]]
}

# Second derivatives at the knots, zero at both ends, by the tridiagonal sweep
proc betherm::spline::curvatures {x y} {
    set count [llength $x]
    set h [lmap low [lrange $x 0 end-1] high [lrange $x 1 end] {expr {$high - $low}}]
    set diagonal {}
    set right {}
    for {set k 1} {$k < $count - 1} {incr k} {
        set before [lindex $h [expr {$k - 1}]]
        set after [lindex $h $k]
        lappend diagonal [expr {2.0 * ($before + $after)}]
        lappend right [expr {6.0 * (([lindex $y [expr {$k + 1}]] - [lindex $y $k]) / $after
                                    - ([lindex $y $k] - [lindex $y [expr {$k - 1}]]) / $before)}]
    }
    # Forward elimination
    set inner [expr {$count - 2}]
    for {set k 1} {$k < $inner} {incr k} {
        set factor [expr {[lindex $h $k] / [lindex $diagonal [expr {$k - 1}]]}]
        lset diagonal $k [expr {[lindex $diagonal $k] - $factor * [lindex $h $k]}]
        lset right $k [expr {[lindex $right $k] - $factor * [lindex $right [expr {$k - 1}]]}]
    }
    # Back substitution
    set solved [lrepeat $inner 0.0]
    for {set k [expr {$inner - 1}]} {$k >= 0} {incr k -1} {
        set above [expr {$k + 1 < $inner ? [lindex $h [expr {$k + 1}]] * [lindex $solved [expr {$k + 1}]] : 0.0}]
        lset solved $k [expr {([lindex $right $k] - $above) / [lindex $diagonal $k]}]
    }
    concat 0.0 $solved 0.0
}

# ln(value) and its slope against 1/T at one temperature
proc betherm::spline::evaluate {spline temperature} {
    set point [expr {1.0 / ($temperature + 273.15)}]
    set x [dict get $spline x]
    set y [dict get $spline y]
    set m [dict get $spline curvature]
    set last [expr {[llength $x] - 1}]
    if {$point < [lindex $x 0]} {
        set slope [interval_slope $x $y $m 0 [lindex $x 0]]
        return [list [expr {[lindex $y 0] + $slope * ($point - [lindex $x 0])}] $slope]
    }
    if {$point > [lindex $x $last]} {
        set slope [interval_slope $x $y $m [expr {$last - 1}] [lindex $x $last]]
        return [list [expr {[lindex $y $last] + $slope * ($point - [lindex $x $last])}] $slope]
    }
    set k 0
    while {$k < $last - 1 && $point > [lindex $x [expr {$k + 1}]]} {
        incr k
    }
    set x0 [lindex $x $k]
    set x1 [lindex $x [expr {$k + 1}]]
    set y0 [lindex $y $k]
    set y1 [lindex $y [expr {$k + 1}]]
    set m0 [lindex $m $k]
    set m1 [lindex $m [expr {$k + 1}]]
    set h [expr {$x1 - $x0}]
    set value [expr {$m0 * ($x1 - $point) ** 3 / (6.0 * $h) + $m1 * ($point - $x0) ** 3 / (6.0 * $h)
                     + ($y0 / $h - $m0 * $h / 6.0) * ($x1 - $point) + ($y1 / $h - $m1 * $h / 6.0) * ($point - $x0)}]
    list $value [interval_slope $x $y $m $k $point]
}

proc betherm::spline::interval_slope {x y m k point} {
    set x0 [lindex $x $k]
    set x1 [lindex $x [expr {$k + 1}]]
    set m0 [lindex $m $k]
    set m1 [lindex $m [expr {$k + 1}]]
    set h [expr {$x1 - $x0}]
    expr {-$m0 * ($x1 - $point) ** 2 / (2.0 * $h) + $m1 * ($point - $x0) ** 2 / (2.0 * $h)
          + ([lindex $y [expr {$k + 1}]] - [lindex $y $k]) / $h - ($m1 - $m0) * $h / 6.0}
}

proc betherm::spline::value {spline temperature} {
    expr {exp([lindex [evaluate $spline $temperature] 0])}
}

# Activation energy in eV, -k d ln(value) / d(1/T)
proc betherm::spline::activation {spline temperature} {
    variable boltzmann
    expr {-$boltzmann * [lindex [evaluate $spline $temperature] 1]}
}

# True where a temperature lies past the table's end points
proc betherm::spline::beyond {spline temperature} {
    set temperatures [dict get $spline temperatures]
    expr {$temperature < [lindex $temperatures 0] || $temperature > [lindex $temperatures end]}
}
