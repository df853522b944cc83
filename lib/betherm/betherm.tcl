namespace eval betherm {
    variable library [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $library]]
}

foreach part {config kit ngspice pool cells table spline grid constraint_grid characterise sequential constraint retention leakage input_power liberty mapping compare pending tree accuracy corners reference resolution devices hbt fit predict tiv tiv_report} {
    source [file join $betherm::library $part.tcl]
}
foreach generated {grids inside_points constraint_grids} {
    if {[file exists [file join $betherm::library $generated.tcl]]} {
        source [file join $betherm::library $generated.tcl]
    }
}

package provide betherm 0.1
