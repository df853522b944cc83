namespace eval betherm::ngspice {}

proc betherm::ngspice::template {name {extension sp}} {
    set file [file join $betherm::root templates $name.$extension]
    set stream [open $file]
    set text [read $stream]
    close $stream
    return $text
}

# Fill @NAME@ tokens; a token left over is an error, so a deck never runs half filled
proc betherm::ngspice::fill {name values {extension sp}} {
    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set deck [string map $map [template $name $extension]]
    if {[regexp {@[A-Z_]+@} $deck token]} {
        error "template $name.$extension: token $token not filled"
    }
    return $deck
}

proc betherm::ngspice::spiceinit {folder} {
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach library [betherm::kit::osdi] {
        lappend lines "osdi '$library'"
    }
    set stream [open [file join $folder .spiceinit] w]
    puts $stream [join $lines \n]
    close $stream
}

proc betherm::ngspice::environment {} {
    dict create OMP_NUM_THREADS 1 PDK $betherm::config::kit
}

# "name = value" lines, with numbers only; the last value of a name counts
proc betherm::ngspice::values {text} {
    set found {}
    foreach line [split $text \n] {
        # A nan or inf is no value, so the job fails on it as on a missing one
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
            && [string is double -strict $value] && $value == $value && abs($value) < 1e300} {
            dict set found $name [expr {double($value)}]
        }
    }
    return $found
}

proc betherm::ngspice::faults {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|failed!|timestep too small|no such (vector|variable|command)|simulation\(s\) aborted|unable to open|could not find} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}
