namespace eval betherm::hbt {
    variable columns {
        device section supply_V temperature_C set vbe_V beta heating_K vbe_high_V heating_high_K
    }
    variable printed {vbe beta heating vbe_high heating_high}
}

proc betherm::hbt::setting {key} {
    dict get $betherm::config::hbt $key
}

# One deck per section; the bench leaves models and temperature to signoff
proc betherm::hbt::deck {section mode {curves {}}} {
    if {$section ni [setting sections]} {
        error "HBT section $section is not one of [join [setting sections] {, }]"
    }
    set values [dict create TITLE "[setting device] at hbt_$section" DEVICE [setting device] \
        VCE [setting vce] CURRENT [setting current] HIGH_CURRENT [setting high_current] \
        VLOW [setting low] VHIGH [setting high] STEP [setting step] OPTIONS $betherm::characterise::options]
    switch -- $mode {
        sweep {
            set models [betherm::kit::path libs.tech ngspice models [setting library]]
            dict set values MODELS ".lib $models hbt_$section"
            dict set values TEMPERATURE_CARD ".temp 25"
            dict set values TEMPERATURES [join [lmap temperature [betherm::devices::temperatures] {string cat ( $temperature )}]]
            dict set values SET_TEMPERATURE {option temp = $&tnow}
            dict set values ECHO_TEMPERATURE {echo "temperature_{$&k} = $&tnow"}
            dict set values CURVES $curves
        }
        bench {
            dict set values TITLE "[setting device] playback bench, written by bin/betherm bench from templates/hbt.sp"
            dict set values MODELS ""
            dict set values TEMPERATURE_CARD ""
            dict set values TEMPERATURES 25
            dict set values SET_TEMPERATURE ""
            dict set values ECHO_TEMPERATURE ""
            dict set values CURVES [setting device]
        }
        default {
            error "deck mode $mode is neither sweep nor bench"
        }
    }
    betherm::ngspice::fill hbt $values
}

proc betherm::hbt::rows {section values} {
    variable printed
    if {![dict exists $values conditions]} {
        error "[setting device] $section: the sweep printed no condition count"
    }
    set rows {}
    for {set k 0} {$k < int([dict get $values conditions])} {incr k} {
        foreach key [concat temperature supply $printed] {
            if {![dict exists $values ${key}_$k]} {
                error "[setting device] $section: condition $k printed no $key"
            }
        }
        set temperature [format %g [dict get $values temperature_$k]]
        set set [expr {$temperature in $betherm::config::device_held_out ? "held_out" : "training"}]
        lappend rows [dict create device [setting device] section $section \
            supply_V [format %.2f [dict get $values supply_$k]] temperature_C $temperature set $set \
            vbe_V [dict get $values vbe_$k] beta [dict get $values beta_$k] heating_K [dict get $values heating_$k] \
            vbe_high_V [dict get $values vbe_high_$k] heating_high_K [dict get $values heating_high_$k]]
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
            dict set failures "spec:hbt/$section" "sweep failed, [dict get $result reason]"
            continue
        }
        if {[catch {rows $section [dict get $result values]} found]} {
            dict set failures "spec:hbt/$section" $found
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
