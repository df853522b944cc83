namespace eval betherm::kit {
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable numbers {slew_derate_from_library default_max_transition nom_voltage nom_temperature}
    variable units {
        time_unit time capacitive_load_unit capacitance voltage_unit voltage
        current_unit current leakage_power_unit power pulling_resistance_unit resistance
    }
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1.0 k 1e3}
}

proc betherm::kit::root {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set: it must name the folder that holds $betherm::config::kit"
    }
    set folder [file join $::env(PDK_ROOT) $betherm::config::kit]
    if {![file isdirectory $folder]} {
        error "kit $betherm::config::kit not found under PDK_ROOT ($::env(PDK_ROOT))"
    }
    return $folder
}

proc betherm::kit::path {args} {
    set found [file join [root] {*}$args]
    if {![file exists $found]} {
        error "kit file missing: $found"
    }
    return $found
}

proc betherm::kit::netlist {} { path libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice }
proc betherm::kit::models {} { path libs.tech ngspice models cornerMOSlv.lib }
proc betherm::kit::osdi {} { lsort [glob [file join [path libs.tech ngspice osdi] *.osdi]] }
proc betherm::kit::lef {} { path libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef }

proc betherm::kit::liberty_files {} {
    lsort [glob -nocomplain [file join [path libs.ref sg13g2_stdcell lib] sg13g2_stdcell_*.lib]]
}

# SHIPPED LIBERTY HEADER

proc betherm::kit::unit {text what} {
    variable prefixes
    set text [string trim $text {" }]
    if {![regexp {^([0-9.]+)\s*([fpnumk]?)([A-Za-z]+)$} $text -> scale prefix base]} {
        error "garbled $what '$text'"
    }
    expr {$scale * [dict get $prefixes $prefix]}
}

proc betherm::kit::header_text {file} {
    if {![file readable $file]} {
        error "shipped Liberty missing: $file"
    }
    set stream [open $file]
    set text ""
    while {[gets $stream line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} break
        append text $line \n
    }
    close $stream
    return $text
}

proc betherm::kit::header_read {file} {
    variable thresholds
    variable numbers
    variable units
    set text [header_text $file]
    if {![regexp {library\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{} $text -> name]} {
        error "garbled header in $file: no library group"
    }
    set header [dict create file $file library $name]
    foreach key [concat $thresholds $numbers] {
        if {![regexp "\\m$key\\s*:\\s*(\[^;\\n\]*);" $text -> value]} {
            error "garbled header in $file: no $key"
        }
        set value [string trim $value {" }]
        if {![string is double -strict $value]} {
            error "garbled header in $file: $key is '$value'"
        }
        dict set header $key [expr {double($value)}]
    }
    foreach {key name} $units {
        if {$key eq "capacitive_load_unit"} {
            if {![regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*([a-zA-Z]+)\s*\)} $text -> scale base]} {
                error "garbled header in $file: no capacitive_load_unit"
            }
            dict set header unit $name [unit $scale$base capacitive_load_unit]
            continue
        }
        if {![regexp "\\m$key\\s*:\\s*(\[^;\\n\]*);" $text -> value]} {
            error "garbled header in $file: no $key"
        }
        if {[catch {unit $value $key} scale]} {
            error "garbled header in $file: $scale"
        }
        dict set header unit $name $scale
    }
    foreach kind {TIMING_DELAY CONSTRAINT} {
        set pattern [string map [list KIND $kind] {lu_table_template\s*\(\s*(KIND[A-Za-z0-9_]*)\s*\)\s*\{([^\}]*)\}}]
        if {![regexp $pattern $text -> template body]} {
            error "garbled header in $file: no $kind template"
        }
        set entry [dict create name $template]
        foreach axis {1 2} {
            if {![regexp "index_$axis\\s*\\(\\s*\"(\[^\"\]*)\"" $body -> values]} {
                error "garbled header in $file: $template has no index_$axis"
            }
            set index {}
            foreach value [split $values ,] {
                set value [string trim $value]
                if {![string is double -strict $value]} {
                    error "garbled header in $file: $template index_$axis holds '$value'"
                }
                lappend index [expr {double($value)}]
            }
            dict set entry index_$axis $index
        }
        dict set header template $kind $entry
    }
    return $header
}

# The shipped file of the same corner, else of the same corner and supply at another
# temperature, else typ_1p20V_25C.
# Every shipped header must agree on thresholds and slew derating.
proc betherm::kit::header {corner vdd temp {files {}}} {
    variable thresholds
    if {$files eq ""} {
        set files [liberty_files]
    }
    if {$files eq ""} {
        error "no shipped Liberty found in the kit"
    }
    set headers {}
    foreach file $files {
        lappend headers [header_read $file]
    }
    set first [lindex $headers 0]
    foreach other [lrange $headers 1 end] {
        foreach key [concat $thresholds slew_derate_from_library] {
            if {[dict get $other $key] != [dict get $first $key]} {
                error "shipped headers disagree on $key: [dict get $first $key] in [file tail [dict get $first file]],\
                    [dict get $other $key] in [file tail [dict get $other file]]"
            }
        }
    }
    set wanted [string map {betherm_ sg13g2_stdcell_} [betherm::config::library_name $corner $vdd $temp]]
    set supply sg13g2_stdcell_${corner}_[string map {. p} [format %.2f $vdd]]V_
    set fallback [string map {betherm_ sg13g2_stdcell_} [betherm::config::library_name typ 1.20 25]]
    foreach header $headers {
        if {[dict get $header library] eq $wanted} {
            return $header
        }
    }
    foreach header $headers {
        if {[string first $supply [dict get $header library]] == 0} {
            return $header
        }
    }
    foreach header $headers {
        if {[dict get $header library] eq $fallback} {
            return $header
        }
    }
    error "no shipped Liberty of corner $corner at $vdd V $temp C, nor $fallback"
}

# Ramp length for one second of table slew
proc betherm::kit::ramp_per_slew {header edge} {
    set span [expr {[dict get $header slew_upper_threshold_pct_$edge] - [dict get $header slew_lower_threshold_pct_$edge]}]
    if {$span <= 0} {
        error "upper slew threshold is not above the lower one"
    }
    expr {100.0 * [dict get $header slew_derate_from_library] / $span}
}

proc betherm::kit::area {cell} {
    set stream [open [lef]]
    set text [read $stream]
    close $stream
    set start [string first "MACRO $cell\n" $text]
    if {$start < 0 || ![regexp -start $start {SIZE ([0-9.]+) BY ([0-9.]+)} $text -> width height]} {
        error "cell $cell has no SIZE in the kit's LEF"
    }
    expr {$width * $height}
}
