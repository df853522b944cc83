namespace eval betherm::tiv_report {
    variable columns {
        section cell arc edge entry index slew_ns load_pf inversion_V slower_at_0p6V slower_at_1p8V check reason
        kit_supply_1_V delay_m40C_1_ps delay_125C_1_ps kit_supply_2_V delay_m40C_2_ps delay_125C_2_ps
    }
    variable edges {rise fall}
    variable entries {first_first first_last last_first last_last middle}
    # Supplies the search covers, in volts, as the CSV writes them
    variable low 0.6
    variable high 1.8
    # SVG marker of an entry in range, below it and above it
    variable markers {crossing 7 below 11 above 9}
}

# Path as the report names it, relative to the project where it lies inside
proc betherm::tiv_report::shown {path} {
    set full [file normalize $path]
    set root [file normalize $betherm::root]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

# READING

proc betherm::tiv_report::load {file} {
    variable columns
    package require csv
    if {![file readable $file]} {
        error "TIV table missing: $file"
    }
    set stream [open $file]
    set lines [split [string trimright [read $stream] "\r\n"] \n]
    close $stream
    if {![llength $lines] || [string trim [lindex $lines 0]] eq ""} {
        error "TIV table $file line 1: no header line"
    }
    set header [csv::split [string trimright [lindex $lines 0] \r]]
    foreach column $columns {
        if {$column ni $header} {
            error "TIV table $file line 1: no column $column"
        }
    }
    set rows {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            error "TIV table $file line $number is empty"
        }
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "TIV table $file line $number has [llength $fields] fields, not [llength $header]"
        }
        set row [dict create line $number]
        foreach column $header field $fields {
            if {$column in $columns} {
                dict set row $column [string trim $field]
            }
        }
        set row [check_row "TIV table $file line $number" $row]
        set key [dict filter $row key section cell arc edge entry]
        if {[dict exists $seen $key]} {
            error "TIV table $file line $number repeats the entry of line [dict get $seen $key]"
        }
        dict set seen $key $number
        lappend rows $row
    }
    if {![llength $rows]} {
        error "TIV table $file line 1 is its header and no row follows"
    }
    return $rows
}

proc betherm::tiv_report::number {where row column {least ""}} {
    set value [dict get $row $column]
    if {![string is double -strict $value] || ($least ne "" && $value <= $least)} {
        error "$where: $column is '$value'"
    }
    return $value
}

# Fields of one row checked, with its state and crossings added: crossing, below, above
# or failed. A crossing whose check did not pass counts as failed whatever its supply. An
# entry out of range has no crossing to check, and its check reads none.
proc betherm::tiv_report::check_row {where row} {
    variable edges
    variable entries
    variable low
    variable high
    set supplies $betherm::config::supplies
    set section [dict get $row section]
    if {![dict exists $supplies $section]} {
        error "$where: section is '$section', not one of [join [dict keys $supplies] {, }]"
    }
    if {[dict get $row edge] ni $edges} {
        error "$where: edge is '[dict get $row edge]', not rise or fall"
    }
    if {[dict get $row entry] ni $entries} {
        error "$where: entry is '[dict get $row entry]', not one of [join $entries {, }]"
    }
    foreach column {cell arc check} {
        if {[dict get $row $column] eq ""} {
            error "$where: $column is empty"
        }
    }
    if {![regexp {^\d+_\d+$} [dict get $row index]]} {
        error "$where: index is '[dict get $row index]'"
    }
    number $where $row slew_ns 0
    number $where $row load_pf 0
    set value [dict get $row inversion_V]
    set check [dict get $row check]
    set reason [dict get $row reason]
    dict set row crossings {}
    if {$value eq "failed"} {
        if {$check ne "failed" || $reason eq ""} {
            error "$where: inversion_V is failed, and check is '$check' with reason '$reason'"
        }
        # A failed entry may leave its results empty, and any it does give must still read
        foreach column {kit_supply_1_V delay_m40C_1_ps delay_125C_1_ps kit_supply_2_V delay_m40C_2_ps delay_125C_2_ps} {
            if {[dict get $row $column] ni {"" failed}} {
                number $where $row $column
            }
        }
        foreach column {slower_at_0p6V slower_at_1p8V} {
            if {[dict get $row $column] ni {"" failed cold hot}} {
                error "$where: $column is '[dict get $row $column]'"
            }
        }
        return [dict replace $row state failed]
    }
    foreach column {slower_at_0p6V slower_at_1p8V} {
        if {[dict get $row $column] ni {cold hot}} {
            error "$where: $column is '[dict get $row $column]', not cold or hot"
        }
    }
    foreach place {1 2} kit [dict get $supplies $section] {
        set supply [number $where $row kit_supply_${place}_V 0]
        if {abs($supply - $kit) > 1e-6} {
            error "$where: kit_supply_${place}_V is $supply, and the kit's $section supply $place is $kit V"
        }
        # A delay may be negative, where a long ramp meets a small load
        number $where $row delay_m40C_${place}_ps
        number $where $row delay_125C_${place}_ps
    }
    set cold_low [expr {[dict get $row slower_at_0p6V] eq "cold"}]
    set cold_high [expr {[dict get $row slower_at_1p8V] eq "cold"}]
    if {$value eq "below $low V"} {
        set state below
        set agrees [expr {!$cold_low && !$cold_high}]
    } elseif {$value eq "above $high V"} {
        set state above
        set agrees [expr {$cold_low && $cold_high}]
    } else {
        set state crossing
        set crossings {}
        foreach part [split $value ";"] {
            set part [string trim $part]
            if {![string is double -strict $part] || $part < $low || $part > $high} {
                error "$where: inversion_V is '$value'"
            }
            lappend crossings $part
        }
        dict set row crossings [lsort -real $crossings]
        # Each crossing swaps the slower temperature, so an odd count differs at the ends
        set agrees [expr {([llength $crossings] % 2) == ($cold_low != $cold_high)}]
    }
    if {!$agrees} {
        error "$where: inversion_V is '$value', and the slower temperature is\
            [dict get $row slower_at_0p6V] at $low V and [dict get $row slower_at_1p8V] at $high V"
    }
    set wanted [expr {$state eq "crossing" ? "pass" : "none"}]
    if {$check ne $wanted} {
        if {$check ne "failed" || $reason eq ""} {
            error "$where: check is '$check' with reason '$reason', where a $state entry passes with $wanted or fails with a reason"
        }
        return [dict replace $row state failed]
    }
    dict set row state $state
}

# SUMMARIES

proc betherm::tiv_report::entry_label {row} {
    format "%s %s (%s ns, %s pF)" [dict get $row entry] [dict get $row edge] [dict get $row slew_ns] [dict get $row load_pf]
}

# Per section, cell and arc: entries, least and greatest crossing with their rows,
# entries below and above the range, and failed entries
proc betherm::tiv_report::ranges {rows} {
    set found {}
    foreach row $rows {
        set key [list [dict get $row section] [dict get $row cell] [dict get $row arc]]
        if {![dict exists $found $key]} {
            dict set found $key [dict create entries 0 least {} greatest {} below 0 above 0 failed 0]
        }
        set range [dict get $found $key]
        dict incr range entries
        switch -- [dict get $row state] {
            below - above - failed {
                dict incr range [dict get $row state]
            }
            crossing {
                set crossings [dict get $row crossings]
                set least [lindex $crossings 0]
                set greatest [lindex $crossings end]
                if {![llength [dict get $range least]] || $least < [lindex [dict get $range least] 0]} {
                    dict set range least [list $least $row]
                }
                if {![llength [dict get $range greatest]] || $greatest > [lindex [dict get $range greatest] 0]} {
                    dict set range greatest [list $greatest $row]
                }
            }
        }
        dict set found $key $range
    }
    return $found
}

# Per section and kit supply: the supply, its entries and those slower at -40 C, failed entries left out
proc betherm::tiv_report::shares {rows} {
    set found {}
    foreach row $rows {
        if {[dict get $row state] eq "failed"} continue
        set section [dict get $row section]
        foreach place {1 2} {
            set key [list $section $place]
            if {![dict exists $found $key]} {
                dict set found $key [dict create supply [dict get $row kit_supply_${place}_V] count 0 cold 0]
            }
            set share [dict get $found $key]
            dict incr share count
            if {[dict get $row delay_m40C_${place}_ps] > [dict get $row delay_125C_${place}_ps]} {
                dict incr share cold
            }
            dict set found $key $share
        }
    }
    return $found
}

proc betherm::tiv_report::present {rows column} {
    set found {}
    foreach row $rows {
        if {[dict get $row $column] ni $found} {
            lappend found [dict get $row $column]
        }
    }
    return $found
}

# REPORT

proc betherm::tiv_report::report {rows source {plot ""} {plotted typ}} {
    variable low
    variable high
    variable edges
    variable entries
    set order [dict keys $betherm::config::supplies]
    set sections [lmap section $order {expr {$section in [present $rows section] ? $section : [continue]}}]
    set ranges [ranges $rows]
    set failed [lmap row $rows {expr {[dict get $row state] eq "failed" ? $row : [continue]}}]
    set expected [expr {[llength $entries] * [llength $edges]}]

    # WHAT RAN
    set cells [present $rows cell]
    set arcs {}
    foreach row $rows {
        dict set arcs [list [dict get $row cell] [dict get $row arc]] 1
    }
    set lines [list "# Temperature-inversion supply" "" \
        "Generated by \`bin/betherm tiv-report\` from $source, the table of the TIV search. Edits are lost on the next run." "" \
        "We ran the search at [join $sections { and }] over [llength $cells] [expr {[llength $cells] == 1 ? "cell" : "cells"}],\
        [dict size $arcs] arcs and [llength $rows] entries, of which [llength $failed] failed.\
        The inversion supply of an entry is where its delay at -40 C equals its delay at 125 C,\
        searched from $low to $high V. Each arc has five entries of its table, the four corners and the middle,\
        on each output edge."]
    set missing {}
    set absent [lmap section $order {expr {$section in $sections ? [continue] : $section}}]
    if {[llength $absent]} {
        lappend missing "- No entry at [join $absent { or }]."
    }
    foreach section $sections {
        set here [present [lmap row $rows {expr {[dict get $row section] eq $section ? $row : [continue]}}] cell]
        set left [lmap cell $betherm::config::full_cells {expr {$cell in $here ? [continue] : $cell}}]
        if {[llength $left]} {
            lappend missing "- No entry of [join $left {, }] at $section, cells of the full build."
        }
    }
    dict for {key range} $ranges {
        lassign $key section cell arc
        if {[dict get $range entries] < $expected} {
            lappend missing "- $cell $arc at $section has [dict get $range entries] of $expected entries."
        }
    }
    if {[llength $missing]} {
        lappend lines "" "What the table does not hold:" "" {*}$missing
    }

    # RANGE PER ARC
    lappend lines "" "## Inversion supply per arc" "" \
        "The least and greatest crossing over the arc's entries and both edges, each with its entry, edge, input slew\
        and load. An entry with several crossings gives each of them. An entry whose delays do not cross between\
        $low and $high V counts as below or above the range, and failed entries give no supply." "" \
        "| Section | Cell | Arc | Entries | Least (V) | Least at | Greatest (V) | Greatest at | Below $low V | Above $high V | Failed |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach section $sections {
        dict for {key range} $ranges {
            lassign $key where cell arc
            if {$where ne $section} continue
            if {[llength [dict get $range least]]} {
                lassign [dict get $range least] least least_row
                lassign [dict get $range greatest] greatest greatest_row
                set span [format "%.3f | %s | %.3f | %s" $least [entry_label $least_row] $greatest [entry_label $greatest_row]]
            } else {
                set span "none | | none |"
            }
            lappend lines [format "| %s | %s | %s | %d | %s | %d | %d | %d |" $section $cell $arc \
                [dict get $range entries] $span [dict get $range below] [dict get $range above] [dict get $range failed]]
        }
    }

    # SLOWER TEMPERATURE
    set shares [shares $rows]
    lappend lines "" "## Slower temperature at the kit supplies" "" \
        "The share of entries, over all arcs and both edges of a section, whose delay at -40 C is above\
        its delay at 125 C at each of the section's two kit supplies. Failed entries are left out." "" \
        "| Section | Supply (V) | Entries | Slower at -40 C | Share |" "|---|---|---|---|---|"
    foreach section $sections {
        foreach place {1 2} {
            if {![dict exists $shares [list $section $place]]} {
                lappend lines "| $section | [lindex [dict get $betherm::config::supplies $section] $place-1] | 0 | none | none |"
                continue
            }
            set share [dict get $shares [list $section $place]]
            set count [dict get $share count]
            set cold [dict get $share cold]
            lappend lines [format "| %s | %s | %d | %d | %.1f%% |" $section [dict get $share supply] $count $cold \
                [expr {100.0 * $cold / $count}]]
        }
    }

    # FAILED ENTRIES
    lappend lines "" "## Failed entries" ""
    if {![llength $failed]} {
        lappend lines "No entry failed."
    } else {
        lappend lines "Each entry below counts as failed in the table per arc, gives no supply and is left out of the shares." "" \
            "| Section | Cell | Arc | Edge | Entry | Line | Check |" "|---|---|---|---|---|---|---|"
        foreach row $failed {
            lappend lines [format "| %s | %s | %s | %s | %s | %d | %s |" [dict get $row section] [dict get $row cell] \
                [dict get $row arc] [dict get $row edge] [dict get $row entry] [dict get $row line] \
                [string map {| /} [dict get $row reason]]]
        }
    }
    if {$plot ne ""} {
        lappend lines "" "$plot plots the inversion supply of each cell's first arc, rise edge, at $plotted against input\
            slew and load. It is generated by the same step."
    }
    join $lines \n
}

# PLOT

proc betherm::tiv_report::quoted {text} {
    return '[string map {' ''} $text]'
}

# Points of one arc per cell at one section: each cell's first arc with a rise row, its
# rise entries as slew, load, supply and marker, and the entries the plot leaves out
proc betherm::tiv_report::series {rows section} {
    variable low
    variable high
    variable markers
    set chosen {}
    foreach row $rows {
        if {[dict get $row section] ne $section || [dict get $row edge] ne "rise"} continue
        set cell [dict get $row cell]
        if {![dict exists $chosen $cell]} {
            dict set chosen $cell [dict create arc [dict get $row arc] points {} left {}]
        }
        if {[dict get $row arc] ne [dict get $chosen $cell arc]} continue
        set place [list [dict get $row slew_ns] [dict get $row load_pf]]
        switch -- [dict get $row state] {
            failed {
                dict with chosen $cell {
                    lappend left [dict get $row entry]
                }
                continue
            }
            below {
                set supplies [list $low]
            }
            above {
                set supplies [list $high]
            }
            crossing {
                set supplies [dict get $row crossings]
            }
        }
        foreach supply $supplies {
            dict with chosen $cell {
                lappend points [list {*}$place $supply [dict get $markers [dict get $row state]]]
            }
        }
    }
    return $chosen
}

proc betherm::tiv_report::plot {rows section target source} {
    variable low
    variable high
    variable markers
    if {[catch {exec which gnuplot}]} {
        error "gnuplot is not on the machine, so there is no plot of the inversion supply"
    }
    if {$section ni [present $rows section]} {
        error "$source has no entry at $section to plot"
    }
    set series [series $rows $section]
    if {![dict size $series]} {
        error "$source has no rise entry at $section to plot"
    }
    set data {}
    set slew {}
    set load {}
    set keys {}
    set left {}
    set colour 0
    dict for {cell found} $series {
        incr colour
        set arc [dict get $found arc]
        foreach entry [dict get $found left] {
            lappend left "$cell $arc $entry"
        }
        if {![llength [dict get $found points]]} {
            lappend left "$cell $arc, every rise entry"
            continue
        }
        append data "\$series$colour << EOD\n[join [lmap point [dict get $found points] {join $point " "}] \n]\nEOD\n"
        lappend slew "\$series$colour using 1:3:4 with points pt variable ps 1.3 lc $colour"
        lappend load "\$series$colour using 2:3:4 with points pt variable ps 1.3 lc $colour"
        lappend keys "keyentry with points pt [dict get $markers crossing] ps 1.3 lc $colour title [quoted "$cell $arc"]"
    }
    if {![llength $slew]} {
        error "$source: every rise entry of the first arcs at $section failed, so there is nothing to plot"
    }
    lappend keys "keyentry with points pt [dict get $markers below] ps 1.3 lc rgb 'gray50' title [quoted "below $low V, drawn at $low V"]" \
        "keyentry with points pt [dict get $markers above] ps 1.3 lc rgb 'gray50' title [quoted "above $high V, drawn at $high V"]"

    # CAPTION
    set note "Generated by bin/betherm tiv-report from $source."
    set caption [list $note "Each point is one of the five entries of the arc's table, at its input slew on the left and its load on the right."]
    if {[llength $left]} {
        set line "Left out, the search failed:"
        foreach item $left {
            if {[string length "$line $item,"] > 120} {
                lappend caption [string trimright $line ,]
                set line ""
            }
            append line " $item,"
        }
        lappend caption [string trim [string trimright $line ,]]
    }

    # Bottom band in pixels: tic labels and axis title, key rows, caption lines
    set key_rows [expr {([llength $keys] + 2) / 3}]
    set band [expr {70 + 22 * $key_rows + 10 + 18 * [llength $caption] + 10}]
    set height [expr {430 + $band}]
    set labels {}
    set number 0
    foreach line $caption {
        incr number
        lappend labels [format "set label %d %s at screen 0.02,%.4f" $number [quoted $line] \
            [expr {(10 + 18 * ([llength $caption] - $number) + 6) / double($height)}]]
    }
    file mkdir [file dirname $target]
    # The filled script stays in the build, as the plot may go to results/
    set folder [betherm::config::build tiv]
    file mkdir $folder
    set script [file join $folder [file rootname [file tail $target]].gp]
    set values [dict create NOTE "Generated by bin/betherm tiv-report from templates/tiv_report.gp" \
        HEIGHT $height OUTPUT [string map {' ''} $target.part] DATA [string trimright $data] \
        TITLE [string map {' ''} "Supply where the delay at -40 C equals the delay at 125 C, $section, first arc of each cell, rise edge"] \
        BOTTOM [format %.4f [expr {$band / double($height)}]] TOP [format %.4f [expr {1 - 50.0 / $height}]] \
        CAPTION [join $labels \n] ROWS $key_rows KEY [format %.4f [expr {($band - 70) / double($height)}]] LOW $low HIGH $high \
        SLEW_SERIES [join $slew ", \\\n     "] KEY_ENTRIES [join $keys ", \\\n     "] LOAD_SERIES [join $load ", \\\n     "]]
    set stream [open $script w]
    puts -nonewline $stream [betherm::ngspice::fill tiv_report $values gp]
    close $stream
    file delete $target.part
    if {[catch {exec gnuplot $script 2>@1} output]} {
        error "gnuplot failed on $script: [string range $output 0 300]"
    }
    if {![file exists $target.part]} {
        error "gnuplot wrote no plot from $script"
    }
    set stream [open $target.part]
    set start [read $stream 200]
    close $stream
    if {![string match "<?xml*<svg*" $start]} {
        error "gnuplot wrote no SVG from $script"
    }
    file rename -force $target.part $target
    return $target
}

# STEP

proc betherm::tiv_report::write {input output svg section} {
    if {![dict exists $betherm::config::supplies $section]} {
        error "no section '$section' to plot: one of [join [dict keys $betherm::config::supplies] {, }]"
    }
    set rows [load $input]
    set source [shown $input]
    set text [report $rows $source [shown $svg] $section]
    file mkdir [file dirname $output]
    set stream [open $output.part w]
    puts $stream $text
    close $stream
    file rename -force $output.part $output
    list $output [plot $rows $section $svg $source]
}
