source [file join [file dirname [file normalize [info script]]] common.tcl]

proc inverse {temperature} { expr {1.0 / ($temperature + 273.15)} }

# ln(v) linear in 1/T, which a natural spline meets exactly everywhere; its values all differ
set boltzmann $betherm::spline::boltzmann
proc arrhenius {temperature} { expr {exp(-4.0 - 0.45 / ($::boltzmann * ($temperature + 273.15)))} }
set straight [lmap temperature {-55 -10 40 95 150} {list $temperature [arrhenius $temperature]}]

# Three knots with unequal spacing and a bend, against the closed forms of a three-knot natural spline
set bent {{-40 2e-12} {25 3e-11} {125 9e-10}}
proc bent_hand {} {
    lassign [lmap point [lsort -real -index 0 -decreasing $::bent] {inverse [lindex $point 0]}] x0 x1 x2
    lassign [lmap point [lsort -real -index 0 -decreasing $::bent] {expr {log([lindex $point 1])}}] y0 y1 y2
    set h0 [expr {$x1 - $x0}]
    set h1 [expr {$x2 - $x1}]
    # The one inner curvature of a natural spline
    set m1 [expr {6.0 * (($y2 - $y1) / $h1 - ($y1 - $y0) / $h0) / (2.0 * ($h0 + $h1))}]
    dict create x0 $x0 x1 $x1 x2 $x2 y0 $y0 y1 $y1 y2 $y2 h0 $h0 h1 $h1 m1 $m1
}

test spline-exact-1 {ln(v) linear in 1/T comes back off the grid in the first and the last interval} -body {
    set spline [betherm::spline::make $straight]
    lmap temperature {150 120 -30 -50} {
        expr {[relative [betherm::spline::value $spline $temperature] [arrhenius $temperature]] < 1e-12}
    }
} -result {1 1 1 1}

test spline-hand-1 {three bent knots against a hand calculation, in the hot interval} -body {
    set worked [bent_hand]
    dict with worked {}
    set x [inverse 100]
    # Interval x0 to x1 (125 to 25 C), curvature 0 at x0 and m1 at x1
    set hand [expr {$m1 * ($x - $x0) ** 3 / (6.0 * $h0) + ($y0 / $h0) * ($x1 - $x) + ($y1 / $h0 - $m1 * $h0 / 6.0) * ($x - $x0)}]
    set spline [betherm::spline::make $bent]
    expr {abs(log([betherm::spline::value $spline 100]) - $hand) < 1e-9}
} -result 1

test spline-hand-2 {three bent knots against a hand calculation, in the cold interval} -body {
    set worked [bent_hand]
    dict with worked {}
    set x [inverse -10]
    set hand [expr {$m1 * ($x2 - $x) ** 3 / (6.0 * $h1) + ($y1 / $h1 - $m1 * $h1 / 6.0) * ($x2 - $x) + ($y2 / $h1) * ($x - $x1)}]
    set spline [betherm::spline::make $bent]
    expr {abs(log([betherm::spline::value $spline -10]) - $hand) < 1e-9}
} -result 1

test spline-knots-1 {every knot comes back, in any order given} -body {
    set spline [betherm::spline::make [lreverse $bent]]
    lmap point $bent {expr {[relative [betherm::spline::value $spline [lindex $point 0]] [lindex $point 1]] < 1e-12}}
} -result {1 1 1}

test spline-beyond-1 {past the hot end the table goes on as a line with the slope of its end} -body {
    set worked [bent_hand]
    dict with worked {}
    # Slope at x0 of the end interval, whose end curvature is zero
    set slope [expr {($y1 - $y0) / $h0 - $m1 * $h0 / 6.0}]
    set hand [expr {$y0 + $slope * ([inverse 160] - $x0)}]
    set spline [betherm::spline::make $bent]
    list [expr {abs(log([betherm::spline::value $spline 160]) - $hand) < 1e-9}] [betherm::spline::beyond $spline 160]
} -result {1 1}

test spline-beyond-2 {past the cold end the table goes on as a line with the slope of its end} -body {
    set worked [bent_hand]
    dict with worked {}
    set slope [expr {($y2 - $y1) / $h1 + $m1 * $h1 / 6.0}]
    set hand [expr {$y2 + $slope * ([inverse -60] - $x2)}]
    set spline [betherm::spline::make $bent]
    list [expr {abs(log([betherm::spline::value $spline -60]) - $hand) < 1e-9}] [betherm::spline::beyond $spline -60]
} -result {1 1}

test spline-beyond-3 {inside the table nothing is past its ends, the end points included} -body {
    set spline [betherm::spline::make $bent]
    lmap temperature {-40 25 125} {betherm::spline::beyond $spline $temperature}
} -result {0 0 0}

test spline-activation-1 {the activation energy of an Arrhenius table is its own 0.45 eV} -body {
    set spline [betherm::spline::make $straight]
    format %.6f [betherm::spline::activation $spline 25]
} -result 0.450000

test spline-activation-2 {activation energy against a chord 1 C wide on the bent table} -body {
    set spline [betherm::spline::make $bent]
    set hand [expr {-$boltzmann * (log([betherm::spline::value $spline 25.5]) - log([betherm::spline::value $spline 24.5]))
                    / ([inverse 25.5] - [inverse 24.5])}]
    expr {[relative [betherm::spline::activation $spline 25] $hand] < 1e-4}
} -result 1

# LIMITS AND GARBLED TABLES

test spline-short-1 {two points are too short a table} -body {
    betherm::spline::make {{-40 1e-12} {125 1e-9}}
} -returnCodes error -result {a temperature table needs three points or more, not 2}

test spline-short-2 {three points are enough} -body {
    dict size [betherm::spline::make {{-40 1e-12} {25 1e-11} {125 1e-9}}]
} -result 4

test spline-garbled-1 {a value that is not a number fails} -body {
    betherm::spline::make {{-40 1e-12} {25 n/a} {125 1e-9}}
} -returnCodes error -result {garbled temperature table point '25 n/a'}

test spline-garbled-2 {a point with three fields fails} -body {
    betherm::spline::make {{-40 1e-12} {25 1e-11 3} {125 1e-9}}
} -returnCodes error -result {garbled temperature table point '25 1e-11 3'}

test spline-garbled-3 {a temperature given twice fails} -body {
    betherm::spline::make {{-40 1e-12} {25 1e-11} {25 2e-11} {125 1e-9}}
} -returnCodes error -result {a temperature table holds 25 C twice}

test spline-garbled-4 {a zero value can't enter the logarithm} -body {
    betherm::spline::make {{-40 1e-12} {25 0} {125 1e-9}}
} -returnCodes error -result {a value of 0 at 25 C can't enter a logarithm}

cleanupTests
