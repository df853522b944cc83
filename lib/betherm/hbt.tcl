namespace eval betherm::hbt {
    variable columns {
        device section supply_V temperature_C set vbe_V beta heating_K vbe_high_V heating_high_K
    }
    variable printed {vbe beta heating vbe_high heating_high}
}

proc betherm::hbt::setting {key} {
    dict get $betherm::config::hbt $key
}

# Setting in microamps
proc betherm::hbt::microamps {key} {
    return "[format %g [expr {1e6 * [setting $key]}]] uA"
}

# One deck per section
proc betherm::hbt::deck {section mode {curves {}}} {
    if {$section ni [setting sections]} {
        error "HBT section $section is not one of [join [setting sections] {, }]"
    }
    set values [dict create TITLE "[setting device] at hbt_$section" DEVICE [setting device] \
        VCE [setting vce] CURRENT [setting current] HIGH_CURRENT [setting high_current] \
        VLOW [setting low] VHIGH [setting high] STEP [setting step] OPTIONS $betherm::characterise::options]
    set library [betherm::kit::path libs.tech ngspice models [setting library]]
    set values [dict merge $values [betherm::devices::mode_values $mode $library hbt_$section \
        [setting device] $curves hbt]]
    betherm::devices::fill hbt $mode $values
}

proc betherm::hbt::rows {section values} {
    variable printed
    set rows {}
    foreach condition [betherm::devices::conditions "[setting device] $section" $values [concat temperature supply $printed]] {
        dict with condition {
            lappend rows [dict create device [setting device] section $section supply_V [format %.2f $supply] \
                temperature_C $temperature set $set vbe_V $vbe beta $beta heating_K $heating \
                vbe_high_V $vbe_high heating_high_K $heating_high]
        }
    }
    return $rows
}

proc betherm::hbt::run {sections args} {
    variable columns
    set options [dict merge [dict create -jobs [betherm::pool::cores]] $args]
    set folder [betherm::config::build devices]
    set curves [file join $folder curves]
    file mkdir $curves
    set jobs {}
    foreach section $sections {
        lappend jobs [dict create name hbt/$section expect conditions \
            deck [deck $section sweep [file join $curves [setting device]_$section]]]
    }
    set results [betherm::pool::run $jobs -jobs [dict get $options -jobs]]
    set rows {}
    set failures {}
    foreach section $sections {
        set result [dict get $results hbt/$section]
        if {[dict get $result state] ne "done"} {
            dict set failures "spec:hbt/$section" "left out of hbt_lut.csv, the sweep failed, [dict get $result reason]"
            continue
        }
        if {[catch {rows $section [dict get $result values]} found]} {
            dict set failures "spec:hbt/$section" "left out of hbt_lut.csv, $found"
            continue
        }
        lappend rows {*}$found
    }
    betherm::pending::replace {spec:hbt/*} $failures
    if {![llength $rows]} {
        error "no HBT sweep succeeded"
    }
    betherm::devices::write_table [file join $folder hbt_lut.csv] $columns $rows
    return $failures
}

proc betherm::hbt::read_lut {file} {
    variable columns
    betherm::devices::read_table $file $columns
}
