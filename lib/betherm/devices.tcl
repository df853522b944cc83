namespace eval betherm::devices {
    variable columns {
        device section supply_V temperature_C set vth_lin_V vth_sat_V ion_A ion_vd_A ioff_A ss_mV_per_dec
    }
    variable printed {vth_lin vth_sat ion_vg ion_vd ioff ss}
}

proc betherm::devices::describe {name} {
    if {![dict exists $betherm::config::devices $name]} {
        error "device $name is not one of [join [dict keys $betherm::config::devices] {, }]"
    }
    dict get $betherm::config::devices $name
}

# Supplies run low, nominal, high
proc betherm::devices::nominal {name} {
    lindex [dict get [describe $name] supplies] 1
}

proc betherm::devices::temperatures {} {
    lsort -real [concat $betherm::config::device_training $betherm::config::device_held_out]
}

# One deck per device and section
proc betherm::devices::deck {name section mode {curves {}}} {
    set device [describe $name]
    if {$section ni $betherm::config::device_sections} {
        error "section $section is not one of [join $betherm::config::device_sections {, }]"
    }
    set current [expr {$betherm::config::threshold_current * [dict get $device width] / [dict get $device length]}]
    set values [dict create TITLE "$name at mos_$section" DEVICE [dict get $device device] \
        WIDTH [dict get $device width]u LENGTH [dict get $device length]u SIGN [dict get $device sign] \
        CURRENT [format %.6g $current] SUPPLIES [dict get $device supplies] \
        STEP $betherm::config::sweep_step LINEAR $betherm::config::linear_drain \
        SS_OFFSET $betherm::config::ss_offset OPTIONS $betherm::config::device_options]
    set library [betherm::kit::path libs.tech ngspice models [dict get $device library]]
    set values [dict merge $values [mode_values $mode $library mos_$section $name $curves device]]
    fill device $mode $values
}

# Values of each condition
proc betherm::devices::conditions {label values names} {
    if {![dict exists $values conditions]} {
        error "$label: the sweep printed no condition count"
    }
    set found {}
    for {set k 0} {$k < int([dict get $values conditions])} {incr k} {
        set condition {}
        foreach key $names {
            if {![dict exists $values ${key}_$k]} {
                error "$label: condition $k printed no $key"
            }
            dict set condition $key [dict get $values ${key}_$k]
        }
        dict set condition temperature [format %g [dict get $condition temperature]]
        dict set condition set [expr {[dict get $condition temperature] in $betherm::config::device_held_out ? "held_out" : "training"}]
        lappend found $condition
    }
    return $found
}

# Sweep and bench tokens
proc betherm::devices::mode_values {mode models section name curves template} {
    switch -- $mode {
        sweep {
            # compose reads "-40 -20" as one difference, so each value stands in parentheses
            dict create MODELS $models SECTION $section TEMPERATURE_CARD ".temp 25" \
                TEMPERATURES [join [lmap temperature [temperatures] {string cat ( $temperature )}]] \
                SET_TEMPERATURE {option temp = $&tnow} ECHO_TEMPERATURE {echo "temperature_{$&k} = $&tnow"} \
                CURVES $curves
        }
        bench {
            dict create TITLE "$name playback bench, written by bin/betherm bench from templates/$template.sp" \
                MODELS "" SECTION "" TEMPERATURE_CARD "" TEMPERATURES 25 SET_TEMPERATURE "" ECHO_TEMPERATURE "" \
                CURVES $name
        }
        default {
            error "deck mode $mode is neither sweep nor bench"
        }
    }
}

# A bench drops the template's .lib line. signoff supplies each corner's models, and a kit
# path in a committed bench would hold only on this machine.
proc betherm::devices::fill {template mode values} {
    set deck [betherm::ngspice::fill $template $values]
    if {$mode eq "bench" && [regsub -line {^\.lib[ \t]*\n} $deck {} deck] != 1} {
        error "deck template $template has no .lib line for a bench to drop"
    }
    return $deck
}

# Rows of one deck
proc betherm::devices::rows {name section values} {
    variable printed
    set rows {}
    foreach condition [conditions "$name $section" $values [concat temperature supply $printed]] {
        dict with condition {
            agreement $name $section $temperature $supply $ion_vg $ion_vd
            lappend rows [dict create device $name section $section supply_V [format %.2f $supply] \
                temperature_C $temperature set $set vth_lin_V $vth_lin vth_sat_V $vth_sat \
                ion_A $ion_vg ion_vd_A $ion_vd ioff_A $ioff ss_mV_per_dec $ss]
        }
    }
    return $rows
}

proc betherm::devices::agreement {name section temperature supply from_vg from_vd} {
    set apart [expr {abs($from_vg - $from_vd) / abs($from_vd)}]
    if {$apart > $betherm::config::ion_agreement} {
        error "$name $section at $temperature C $supply V: Ion from Id-Vg and Id-Vd differ by [format %.3f [expr {100.0 * $apart}]]%"
    }
}

# LOOK-UP TABLE FILE

proc betherm::devices::write_lut {file rows} {
    variable columns
    write_table $file $columns $rows
}

proc betherm::devices::read_lut {file} {
    variable columns
    read_table $file $columns
}

proc betherm::devices::write_table {file columns rows} {
    set stream [open $file.part w]
    puts $stream [join $columns ,]
    foreach row $rows {
        puts $stream [join [lmap column $columns {dict get $row $column}] ,]
    }
    close $stream
    file rename -force $file.part $file
}

# Table with checked fields
proc betherm::devices::read_table {file columns {text {device section set}} {label "look-up table"}} {
    if {![file readable $file]} {
        error "$label missing: $file"
    }
    set stream [open $file]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    if {![llength $lines] || [lindex $lines 0] ne [join $columns ,]} {
        error "$label $file has no header line of [join $columns ,]"
    }
    if {[llength $lines] < 2} {
        error "$label $file holds no rows"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$label $file line $number has [llength $fields] fields, not [llength $columns]"
        }
        set row {}
        foreach column $columns field $fields {
            if {$column ni $text && ![string is double -strict $field]} {
                error "$label $file line $number: $column is '$field'"
            }
            dict set row $column $field
        }
        if {[dict exists $row set] && [dict get $row set] ni {training held_out}} {
            error "$label $file line $number: set is '[dict get $row set]'"
        }
        lappend rows $row
    }
    return $rows
}

# STEP

proc betherm::devices::run {names sections args} {
    set options [dict merge [dict create -jobs [betherm::pool::cores]] $args]
    set folder [betherm::config::build devices]
    set curves [file join $folder curves]
    file mkdir $curves
    set jobs {}
    foreach name $names {
        foreach section $sections {
            lappend jobs [dict create name devices/$name/$section expect conditions \
                deck [deck $name $section sweep [file join $curves ${name}_$section]]]
        }
    }
    set results [betherm::pool::run $jobs -jobs [dict get $options -jobs]]
    set rows {}
    set failures {}
    foreach name $names {
        foreach section $sections {
            set result [dict get $results devices/$name/$section]
            if {[dict get $result state] ne "done"} {
                dict set failures "spec:devices/$name/$section" "left out of lut.csv, the sweep failed, [dict get $result reason]"
                continue
            }
            if {[catch {rows $name $section [dict get $result values]} found]} {
                dict set failures "spec:devices/$name/$section" "left out of lut.csv, $found"
                continue
            }
            lappend rows {*}$found
        }
    }
    betherm::pending::replace {spec:devices/*/*} $failures
    if {![llength $rows]} {
        error "no device sweep succeeded"
    }
    write_lut [file join $folder lut.csv] $rows
    return $failures
}

# Playback benches and configuration
proc betherm::devices::write_benches {{folder {}} {configuration {}}} {
    if {$folder eq ""} {
        set folder [file join $betherm::root benches]
    }
    if {$configuration eq ""} {
        set configuration [file join $betherm::root signoff devices.toml]
    }
    file mkdir $folder
    set texts {}
    foreach name [dict keys $betherm::config::devices] {
        dict set texts [file join $folder device_$name.sp] [deck $name tt bench]
    }
    dict set texts [file join $folder hbt_[betherm::hbt::setting device].sp] [betherm::hbt::deck typ bench]
    dict set texts $configuration [configuration]
    dict for {file text} $texts {
        set stream [open $file w]
        puts -nonewline $stream $text
        close $stream
    }
    dict keys $texts
}

# Contents of signoff/devices.toml
proc betherm::devices::configuration {} {
    set limit $betherm::config::playback_limit
    set at "at = {temp = \[[join $betherm::config::device_held_out {, }]\]}"
    set lines [list \
        "# Device playback: the fits and tables of build/devices against fresh ngspice runs at the held-out temperatures" \
        "# Written by bin/betherm bench from lib/betherm/devices.tcl and config.tcl" \
        {kind = "models"} "kit = \"$betherm::config::kit\"" "" {[models]} \
        {no_liberty = "the models judged here are temperature fits and tables of device figures, played back by the benches below"}]
    set mos_corners [join [lmap section $betherm::config::device_sections {string cat \" $section \"}] {, }]
    set hbt_corners [join [concat {{"tt"}} [lmap section [lrange [betherm::hbt::setting sections] 1 end] {string cat \"hbt_ $section \"}]] {, }]
    foreach section $betherm::config::device_sections {
        lappend lines "" {[[corner]]} "name = \"$section\"" "process = \"$section\"" "vdd = 1.2" "temp = 25"
    }
    set device [betherm::hbt::setting device]
    foreach section [lrange [betherm::hbt::setting sections] 1 end] {
        lappend lines "" {[[corner]]} "name = \"hbt_$section\"" {process = "tt"} "hbt = \"$section\"" "vdd = 1.2" "temp = 25"
    }
    set benches {}
    dict for {name settings} $betherm::config::devices {
        lappend benches device_$name $name [dict get $settings supplies] $betherm::fit::bench_figures "of $name at %s V" \
            $mos_corners "the HBT corners differ from tt only in the HBT section, which no MOS device reads"
    }
    lappend benches hbt_$device $device [list [betherm::hbt::setting vce]] $betherm::fit::hbt_bench_figures \
        "of $device at [betherm::hbt::microamps current] and Vce = %s V" \
        $hbt_corners "the MOS corners other than tt hold the typical HBT section, which tt already plays back"
    foreach {bench name supplies figures words corners reason} $benches {
        lappend lines "" {[[bench]]} "name = \"$bench\"" "deck = \"benches/$bench.sp\"" \
            "post = \"tclsh benches/playback.tcl $name\""
        foreach {printed figure about} $figures {
            foreach supply $supplies {
                set tag [string map {. p} [format %.2f $supply]]
                lappend lines "" {[[spec]]} "name = \"${name}_${printed}_$tag\"" \
                    "figure = \"$bench.${printed}_${tag}_error_pct\"" "min = -[format %g $limit]" "max = [format %g $limit]" \
                    {unit = "%"} "about = \"$about [format $words [format %.2f $supply]], fit against ngspice\"" $at \
                    "corners = \[$corners\]" "reason = \"$reason\""
            }
        }
    }
    lappend lines "" {[[fault]]} {patch = "tests/faults/vth_tc_sign.patch"} \
        {build = "patch -p1 -R --dry-run --fuzz=0 --quiet < tests/faults/vth_tc_sign.patch && bin/betherm fit"} \
        {fails = "spec:lv_nmos_vth_sat_1p20"}
    return "[join $lines \n]\n"
}
