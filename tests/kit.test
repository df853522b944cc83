source [file join [file dirname [file normalize [info script]]] common.tcl]

test kit-header-1 {a missing shipped Liberty fails} -body {
    betherm::kit::header_read [file join $cases no_such_header.lib]
} -returnCodes error -match glob -result {shipped Liberty missing:*}

test kit-header-2 {a garbled threshold fails} -body {
    betherm::kit::header_read [file join $cases header_garbled.lib]
} -returnCodes error -match glob -result {garbled header in *: output_threshold_pct_fall is 'fifty'}

test kit-header-3 {a header without a delay template fails} -body {
    betherm::kit::header_read [file join $cases header_no_template.lib]
} -returnCodes error -match glob -result {garbled header in *: no TIMING_DELAY template}

test kit-header-4 {two headers that disagree on a threshold fail} -body {
    betherm::kit::header typ 1.20 25 [list [file join $cases header_typ.lib] [file join $cases header_slow.lib]]
} -returnCodes error -match glob -result {shipped headers disagree on slew_upper_threshold_pct_rise: 80.0 in header_typ.lib, 70.0 in header_slow.lib}

test kit-header-5 {a corner the kit does not ship falls back to typ 1.20 V 25 C} -body {
    set header [betherm::kit::header typ 1.20 -40]
    list [dict get $header library] [dict get $header template TIMING_DELAY index_1] \
        [dict get $header unit time] [dict get $header unit capacitance]
} -result {sg13g2_stdcell_typ_1p20V_25C {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} 1e-9 1e-12}

test kit-header-6 {a shipped corner is read from its own file} -body {
    dict get [betherm::kit::header slow 1.08 125] library
} -result sg13g2_stdcell_slow_1p08V_125C

test kit-header-8 {each of the six shipped headers is read, and its corner finds it} -body {
    set found {}
    foreach file [betherm::kit::liberty_files] {
        set header [betherm::kit::header_read $file]
        regexp {^sg13g2_stdcell_([a-z]+)_(\d)p(\d+)V_(m?\d+)C$} [dict get $header library] -> corner whole fraction degrees
        set temp [string map {m -} $degrees]
        set chosen [betherm::kit::header $corner $whole.$fraction $temp]
        lappend found [list [dict get $chosen library] [dict get $chosen nom_voltage] [dict get $chosen nom_temperature] \
            [llength [dict get $chosen template TIMING_DELAY index_2]]]
    }
    join $found \n
} -result {sg13g2_stdcell_fast_1p32V_m40C 1.32 -40.0 7
sg13g2_stdcell_fast_1p65V_m40C 1.65 -40.0 7
sg13g2_stdcell_slow_1p08V_125C 1.08 125.0 7
sg13g2_stdcell_slow_1p35V_125C 1.35 125.0 7
sg13g2_stdcell_typ_1p20V_25C 1.2 25.0 7
sg13g2_stdcell_typ_1p50V_25C 1.5 25.0 7}

test kit-header-9 {a cold slow corner takes the header of its own corner and supply} -body {
    list [dict get [betherm::kit::header slow 1.08 -40] library] [dict get [betherm::kit::header slow 1.35 -40] library]
} -result {sg13g2_stdcell_slow_1p08V_125C sg13g2_stdcell_slow_1p35V_125C}

test kit-header-10 {a made-up corner name fails before any header is read} -body {
    betherm::kit::header nokit 1.20 25
} -returnCodes error -result {unknown corner 'nokit': one of typ, slow, fast}

test kit-header-7 {ramp of a 20 to 80% slew lasts slew / 0.6} -body {
    format %.6f [betherm::kit::ramp_per_slew [betherm::kit::header typ 1.20 25] rise]
} -result 1.666667

test kit-name-1 {a kit that is not installed fails} -setup {
    set saved $betherm::config::kit
    set betherm::config::kit nokit
} -body {
    betherm::kit::root
} -cleanup {
    set betherm::config::kit $saved
} -returnCodes error -match glob -result {kit nokit not found under PDK_ROOT*}

test kit-name-2 {a library name of an unknown corner fails} -body {
    betherm::config::library_parse betherm_nokit_1p20V_25C
} -returnCodes error -result {unknown corner 'nokit': one of typ, slow, fast}

test kit-name-3 {library names round-trip} -body {
    set parsed [betherm::config::library_parse betherm_typ_1p20V_m40C]
    list [dict get $parsed temp] [dict get $parsed vdd] [dict get $parsed section] \
        [betherm::config::library_name typ 1.2 -40] [betherm::config::library_name slow 1.08 125]
} -result {-40 1.2 tt betherm_typ_1p20V_m40C betherm_slow_1p08V_125C}

test kit-name-4 {a library whose supply is none of its corner's in the kit is refused} -body {
    betherm::config::library_parse betherm_fast_1p08V_125C
} -returnCodes error -result {library betherm_fast_1p08V_125C: the fast corner runs at 1.32 or 1.65 V in the kit, not at 1.08 V}

test kit-name-5 {a slow library at the typical supply is refused} -body {
    betherm::config::library_parse betherm_slow_1p20V_125C
} -returnCodes error -result {library betherm_slow_1p20V_125C: the slow corner runs at 1.08 or 1.35 V in the kit, not at 1.2 V}

test kit-name-6 {a supply written with one decimal is refused} -body {
    betherm::config::library_parse betherm_typ_1p2V_25C
} -returnCodes error -result {library name 'betherm_typ_1p2V_25C' is not written as the kit writes it: betherm_typ_1p20V_25C}

test kit-name-7 {the eleven libraries of the full build parse to their sections} -body {
    lmap library $betherm::config::full_libraries {
        set parsed [betherm::config::library_parse $library]
        lmap key {section vdd temp} {dict get $parsed $key}
    }
} -result {{tt 1.2 -40} {tt 1.2 25} {tt 1.2 125} {tt 1.5 25} {ss 1.08 125} {ss 1.08 -40} {ss 1.08 25} {ss 1.35 125} {ss 1.35 -40} {ff 1.32 -40} {ff 1.65 -40}}

cleanupTests
