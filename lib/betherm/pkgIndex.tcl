package ifneeded betherm 0.1 [list source [file join $dir betherm.tcl]]
