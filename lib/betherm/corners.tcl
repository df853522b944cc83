namespace eval betherm::corners {
    # Pairs of libraries that say which temperature is the slow corner at one supply
    variable pairs {
        1.08 {betherm_slow_1p08V_m40C betherm_slow_1p08V_125C}
        1.35 {betherm_slow_1p35V_m40C betherm_slow_1p35V_125C}
        1.20 {betherm_typ_1p20V_m40C betherm_typ_1p20V_125C}
    }
}

proc betherm::corners::corner {library} {
    string range $library [string length betherm_] end
}

# TABLES OF THE BUILD

proc betherm::corners::tables {libraries cells} {
    set found {}
    foreach library $libraries {
        foreach cell $cells {
            dict set found $library $cell [betherm::table::load [betherm::config::build tables $library $cell.tcl]]
        }
    }
    return $found
}

proc betherm::corners::arc_label {arc} {
    set label "[dict get $arc related] to [dict get $arc pin]"
    if {[dict exists $arc type] && [dict get $arc type] ni {"" combinational}} {
        append label " [dict get $arc type]"
    }
    if {[dict get $arc when] ne ""} {
        append label " when [dict get $arc when]"
    }
    return $label
}

proc betherm::corners::arc_key {arc} {
    list [dict get $arc related] [dict get $arc pin] [dict get $arc when] \
        [expr {[dict exists $arc type] ? [dict get $arc type] : ""}]
}

# Least and greatest max_capacitance of a library, in farads
proc betherm::corners::capacitance_range {cells} {
    set values {}
    dict for {cell table} $cells {
        if {![dict exists $table max_capacitance] || ![dict size [dict get $table max_capacitance]]} {
            error "table of $cell in [dict get $table library] has no max_capacitance"
        }
        lappend values {*}[dict values [dict get $table max_capacitance]]
    }
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# Slowest output slew at the largest load, over arcs, edges and input slews, in seconds
proc betherm::corners::slowest_slew {table} {
    set found {}
    foreach arc [dict get $table arcs] {
        foreach kind {rise_transition fall_transition} {
            if {![dict exists $arc $kind]} continue
            foreach row [dict get $arc $kind] {
                if {[llength $row] != [llength [dict get $table index_2]]} {
                    error "table of [dict get $table cell] in [dict get $table library]: a $kind row of\
                        [arc_label $arc] has [llength $row] entries for [llength [dict get $table index_2]] loads"
                }
                lappend found [lindex $row end]
            }
        }
    }
    if {![llength $found]} {
        error "table of [dict get $table cell] in [dict get $table library] has no transition table"
    }
    tcl::mathfunc::max {*}$found
}

# Delay entries of one arc at the cold and the hot temperature: entries, entries slower when
# cold, and the greatest (cold - hot) / hot with the difference in seconds and its place
proc betherm::corners::cold_against_hot {cold hot} {
    if {[dict get $cold index_1] ne [dict get $hot index_1] || [dict get $cold index_2] ne [dict get $hot index_2]} {
        error "[dict get $cold cell]: the indexes of [dict get $cold library] and [dict get $hot library] differ"
    }
    set hot_arcs {}
    foreach arc [dict get $hot arcs] {
        dict set hot_arcs [arc_key $arc] $arc
    }
    set found {}
    foreach arc [dict get $cold arcs] {
        set key [arc_key $arc]
        if {![dict exists $hot_arcs $key]} {
            error "[dict get $cold cell] [arc_label $arc] is in [dict get $cold library] and not in [dict get $hot library]"
        }
        set other [dict get $hot_arcs $key]
        set count 0
        set slower 0
        set largest ""
        foreach kind {cell_rise cell_fall} {
            if {![dict exists $arc $kind]} continue
            if {![dict exists $other $kind]} {
                error "[dict get $cold cell] [arc_label $arc] has $kind in [dict get $cold library] and not in [dict get $hot library]"
            }
            set rows [dict get $arc $kind]
            set others [dict get $other $kind]
            for {set i 0} {$i < [llength [dict get $cold index_1]]} {incr i} {
                for {set j 0} {$j < [llength [dict get $cold index_2]]} {incr j} {
                    set cold_value [lindex $rows $i $j]
                    set hot_value [lindex $others $i $j]
                    if {![string is double -strict $cold_value] || ![string is double -strict $hot_value] || $hot_value <= 0} {
                        error "[dict get $cold cell] [arc_label $arc] $kind entry $i $j: '$cold_value' cold and '$hot_value' hot"
                    }
                    incr count
                    if {$cold_value > $hot_value} {
                        incr slower
                    }
                    set difference [expr {($cold_value - $hot_value) / $hot_value}]
                    if {$largest eq "" || $difference > [lindex $largest 0]} {
                        set largest [list $difference [expr {$cold_value - $hot_value}] $kind [lindex [dict get $cold index_1] $i] [lindex [dict get $cold index_2] $j]]
                    }
                }
            }
        }
        if {!$count} continue
        lappend found [dict create label [arc_label $arc] entries $count slower $slower largest $largest]
    }
    return $found
}

# SIGNOFF REPORT

proc betherm::corners::signoff_report {file} {
    set report [betherm::accuracy::signoff_report $file]
    foreach key {verdict figures {checks arcs items}} {
        if {![dict exists $report {*}$key]} {
            error "$file has no [join $key { }]"
        }
    }
    return $report
}

# Arc items of one corner, passed and in all
proc betherm::corners::arc_items {report corner} {
    set passed 0
    set total 0
    foreach item [dict get $report checks arcs items] {
        if {[lindex [split [dict get $item name] /] 1] ne $corner} continue
        incr total
        if {[dict get $item status] eq "pass"} {
            incr passed
        }
    }
    list $passed $total
}

# Worst delay or slew item of one corner
proc betherm::corners::worst_arc {file corner} {
    set items {}
    dict for {cell errors} [betherm::accuracy::arc_errors $file] {
        foreach item $errors {
            if {[lindex [split [lindex $item 0] /] 1] eq $corner} {
                lappend items $item
            }
        }
    }
    if {![llength $items]} {
        error "$file: the arcs check has no delay or slew item at $corner"
    }
    betherm::accuracy::worst $items
}

# REPORT

proc betherm::corners::report {libraries cells configuration} {
    variable pairs
    set file [betherm::config::build signoff $configuration report.json]
    set report [signoff_report $file]
    set tables [tables $libraries $cells]
    set sequential 0
    foreach cell $cells {
        incr sequential [betherm::cells::sequential [betherm::cells::describe $cell]]
    }
    set lines [list "# Corners of the full build" "" \
        "Written by \`bin/betherm corners\` at the end of \`make full\`, from build/signoff/$configuration/report.json\
        and the tables in build/tables/. signoff's verdict on that run is SIGNOFF [dict get $report verdict]." "" \
        "## Libraries" "" \
        "The kit medians are signoff's figures against the kit's tables of the same corner, where the kit ships one.\
        The worst arc error is over signoff's delay and slew items of the corner, against the slowest side state." "" \
        "| Library | Kit median, delays and slews | Kit median, constraints | Arc items passed | Worst arc error | Item | max_capacitance (pF) |" \
        "|---|---|---|---|---|---|---|"]
    foreach library $libraries {
        set corner [corner $library]
        set kit [expr {$library in $betherm::config::kit_libraries}]
        set plain [betherm::accuracy::figure $report kit_median_error_${corner}_plain_pct]
        set constraints [betherm::accuracy::figure $report kit_median_error_${corner}_constraints_pct]
        if {$kit && $plain eq ""} {
            error "$file: no kit median at $corner, a corner the kit ships"
        }
        if {$kit && $sequential && $constraints eq ""} {
            error "$file: no kit median of constraints at $corner, a corner the kit ships"
        }
        if {!$kit && $plain ne ""} {
            error "$file: a kit median at $corner, a corner the kit does not ship"
        }
        lassign [arc_items $report $corner] passed total
        if {!$total} {
            error "$file: the arcs check has no item at $corner"
        }
        lassign [worst_arc $file $corner] name relative difference
        lassign [capacitance_range [dict get $tables $library]] least greatest
        lappend lines [format "| %s | %s | %s | %d of %d | %.2f%% (%+.2f ps) | %s | %.4g to %.4g |" $library \
            [expr {$plain eq "" ? "no kit table" : [format %.2f%% $plain]}] \
            [expr {$constraints ne "" ? [format %.2f%% $constraints] : $kit ? "no flip-flop" : "no kit table"}] \
            $passed $total [expr {100 * $relative}] $difference $name [expr {$least * 1e12}] [expr {$greatest * 1e12}]]
    }

    # SLOWEST SLEW
    set limit [dict get [betherm::characterise::context [lindex $libraries 0]] header default_max_transition]
    lappend lines "" "## Slowest output slew at the largest load" "" \
        "The greatest output transition in ns at each cell's last load, over its arcs, edges and input slews.\
        An entry marked past lies beyond default_max_transition, [format %.4g $limit] ns. The last load is\
        the max_capacitance of typ 1.20 V 25 C, which is read at the smallest input slew, so larger input slews\
        pass the limit there at that corner too." "" \
        "| Library | [join $cells { | }] |" "|---|[string repeat ---| [llength $cells]]"
    foreach library $libraries {
        set row {}
        foreach cell $cells {
            set slew [expr {[slowest_slew [dict get $tables $library $cell]] * 1e9}]
            lappend row [format %.3f%s $slew [expr {$slew > $limit ? " past" : ""}]]
        }
        lappend lines "| $library | [join $row { | }] |"
    }

    # SLOW CORNER BY TEMPERATURE
    set supplies {}
    dict for {supply pair} $pairs {
        if {[lindex $pair 0] in $libraries && [lindex $pair 1] in $libraries} {
            dict set supplies $supply $pair
        }
    }
    if {[dict size $supplies]} {
        lappend lines "" "## Which temperature is slow" "" \
            "For each arc, the share of its delay entries (cell_rise and cell_fall over the whole table) that are\
            slower at -40 C than at 125 C at the same supply and model section, and the greatest (cold - hot) / hot\
            with its table, input slew in ns and load in pF." "" \
            "| Cell | Arc | [join [lmap supply [dict keys $supplies] {format "%s V cold slower | %s V greatest" $supply $supply}] { | }] |" \
            "|---|---|[string repeat ---| [expr {2 * [dict size $supplies]}]]"
        set totals {}
        set rows {}
        dict for {supply pair} $supplies {
            lassign $pair cold hot
            foreach cell $cells {
                foreach result [cold_against_hot [dict get $tables $cold $cell] [dict get $tables $hot $cell]] {
                    dict with result {}
                    lassign $largest difference seconds kind slew load
                    dict set rows [list $cell $label] $supply [format "%d of %d | %+.1f%%, %+.1f ps (%s, %s, %s)" \
                        $slower $entries [expr {100 * $difference}] [expr {$seconds * 1e12}] $kind $slew $load]
                    dict lappend totals $supply [list $entries $slower]
                }
            }
        }
        dict for {key cells_row} $rows {
            lassign $key cell label
            set parts {}
            foreach supply [dict keys $supplies] {
                lappend parts [expr {[dict exists $cells_row $supply] ? [dict get $cells_row $supply] : "none | none"}]
            }
            lappend lines "| $cell | $label | [join $parts { | }] |"
        }
        lappend lines ""
        dict for {supply counts} $totals {
            lassign [dict get $supplies $supply] cold hot
            set entries [tcl::mathop::+ {*}[lmap count $counts {lindex $count 0}]]
            set slower [tcl::mathop::+ {*}[lmap count $counts {lindex $count 1}]]
            lappend lines [format "- %s against %s: %d of %d delay entries are slower at -40 C." $cold $hot $slower $entries]
        }
    }
    join $lines \n
}

proc betherm::corners::write {libraries cells configuration target} {
    betherm::table::write_text $target [report $libraries $cells $configuration]
}
