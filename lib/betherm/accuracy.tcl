namespace eval betherm::accuracy {
    variable columns {cell arc timing_type table index own_ps kit_ps}
    # Delay and slew rows enter the kit median. Constraints, whose definitions vary and
    # which cross zero, have signoff's own figure.
    variable timing_types {combinational rising_edge falling_edge clear preset}
    variable constraint_types {setup_rising hold_rising recovery_rising removal_rising min_pulse_width}
}

# Relative error of each delay and slew entry against the kit, per cell
proc betherm::accuracy::kit_errors {file} {
    variable columns
    variable timing_types
    variable constraint_types
    if {![file exists $file]} {
        error "no kit comparison $file: run signoff first"
    }
    set errors {}
    foreach row [betherm::devices::read_table $file $columns {cell arc timing_type table index} "kit comparison"] {
        set type [dict get $row timing_type]
        if {$type in $constraint_types} continue
        if {$type ni $timing_types} {
            error "kit comparison $file: timing type '$type' of [dict get $row cell] [dict get $row arc] is none we read"
        }
        set kit [dict get $row kit_ps]
        if {$kit <= 0} {
            error "kit comparison $file: kit time $kit of [dict get $row cell] [dict get $row arc] is not positive"
        }
        dict lappend errors [dict get $row cell] [expr {abs([dict get $row own_ps] - $kit) / double($kit)}]
    }
    return $errors
}

proc betherm::accuracy::median {values} {
    if {![llength $values]} {
        error "median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

proc betherm::accuracy::signoff_report {file} {
    package require json
    if {![file exists $file]} {
        error "no signoff report $file: run signoff first"
    }
    set stream [open $file]
    set text [read $stream]
    close $stream
    if {[catch {json::json2dict $text} report]} {
        error "$file is no JSON report: $report"
    }
    return $report
}

# Delay and slew items of signoff's arcs check, per cell. The error is taken against the
# slowest side state that ngspice gave, which is what the table must hold.
proc betherm::accuracy::arc_errors {file} {
    set report [signoff_report $file]
    if {![dict exists $report checks arcs items]} {
        error "$file has no arcs check"
    }
    set errors {}
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item table_ps]} continue
        set name [dict get $item name]
        if {![dict exists $item ngspice_ps] || ![llength [dict get $item ngspice_ps]]} {
            error "$file: item $name has a table value and no ngspice value"
        }
        set table [dict get $item table_ps]
        set simulated [tcl::mathfunc::max {*}[dict get $item ngspice_ps]]
        if {![string is double -strict $table] || ![string is double -strict $simulated] || $simulated <= 0} {
            error "$file: item $name has table '$table' and ngspice '$simulated'"
        }
        dict lappend errors [lindex [split $name /] 0] [list $name [expr {abs($table - $simulated) / double($simulated)}] \
            [expr {$table - $simulated}] [dict get $item status]]
    }
    if {![dict size $errors]} {
        error "$file: the arcs check has no delay or slew item"
    }
    return $errors
}

# Greatest relative error, ties broken by the larger difference
proc betherm::accuracy::worst {items} {
    set chosen [lindex $items 0]
    foreach item [lrange $items 1 end] {
        lassign $item name relative difference
        lassign [lrange $chosen 1 2] most widest
        if {$relative > $most || ($relative == $most && abs($difference) > abs($widest))} {
            set chosen $item
        }
    }
    return $chosen
}

# Per-cell table from one signoff run
proc betherm::accuracy::report {configuration corner} {
    set folder [betherm::config::build signoff $configuration]
    set kit [kit_errors [file join $folder models reference.$corner.csv]]
    set arcs [arc_errors [file join $folder report.json]]
    set lines [list "# Accuracy per cell" "" \
        "Written by bin/betherm accuracy from build/signoff/$configuration after \`signoff run signoff/$configuration.toml\`." \
        "The kit median is over the entries that signoff compared with the kit's tables at $corner. The worst arc error is" \
        "over every delay and slew item of signoff's arcs check at all corners, against the slowest side state." "" \
        "| Cell | Kit entries | Kit median error | Arc items | Worst arc error | Item |" \
        "|---|---|---|---|---|---|"]
    set all {}
    foreach cell [lsort [dict keys [dict merge $kit $arcs]]] {
        if {![dict exists $kit $cell]} {
            error "signoff compared no entry of $cell with the kit at $corner"
        }
        if {![dict exists $arcs $cell]} {
            error "signoff's arcs check has no delay or slew item of $cell"
        }
        set errors [dict get $kit $cell]
        lappend all {*}$errors
        lassign [worst [dict get $arcs $cell]] name relative difference
        lappend lines [format "| %s | %d | %.2f%% | %d | %.2f%% (%+.2f ps) | %s |" $cell [llength $errors] \
            [expr {100 * [median $errors]}] [llength [dict get $arcs $cell]] [expr {100 * $relative}] $difference \
            [string range $name [string length $cell/] end]]
    }
    lappend lines [format "| all | %d | %.2f%% | | | |" [llength $all] [expr {100 * [median $all]}]]
    lappend lines {*}[corner_table $arcs]
    set figure [constraint_median [file join $folder report.json] $corner]
    if {$figure ne ""} {
        lappend lines "" [format "signoff's kit median of constraints at %s, kit_median_error_%s_constraints_pct, is %.2f%%." \
            $corner $corner $figure]
    }
    join $lines \n
}

# Worst item of each cell at each corner
proc betherm::accuracy::by_corner {arcs} {
    set found {}
    dict for {cell items} $arcs {
        set corners {}
        foreach item $items {
            set parts [split [lindex $item 0] /]
            if {[llength $parts] < 3 || [lindex $parts 1] eq ""} {
                error "arc item [lindex $item 0] names no corner"
            }
            dict lappend corners [lindex $parts 1] $item
        }
        dict for {corner listed} $corners {
            dict set found $cell $corner [worst $listed]
        }
    }
    return $found
}

proc betherm::accuracy::corner_table {arcs} {
    set found [by_corner $arcs]
    set corners {}
    dict for {cell worst} $found {
        foreach corner [dict keys $worst] {
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
    }
    set lines [list "" "The worst delay or slew item of each cell at each corner, against ngspice:" "" \
        "| Cell | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"]
    foreach cell [lsort [dict keys $found]] {
        set row {}
        foreach corner $corners {
            if {![dict exists $found $cell $corner]} {
                error "signoff's arcs check has no delay or slew item of $cell at $corner"
            }
            lassign [dict get $found $cell $corner] name relative difference
            lappend row [format "%.2f%% (%+.2f ps)" [expr {100 * $relative}] $difference]
        }
        lappend lines "| $cell | [join $row { | }] |"
    }
    return $lines
}

# A figure of signoff's report, or nothing where the report has none
proc betherm::accuracy::figure {report key} {
    if {![dict exists $report figures $key]} {
        return ""
    }
    set value [dict get $report figures $key]
    if {![string is double -strict $value]} {
        error "figure $key is '$value'"
    }
    return $value
}

# signoff's figure for constraints against the kit, or nothing where no cell has them
proc betherm::accuracy::constraint_median {file corner} {
    set report [signoff_report $file]
    if {[catch {figure $report kit_median_error_${corner}_constraints_pct} value]} {
        error "$file: $value"
    }
    return $value
}

proc betherm::accuracy::write {configuration corner} {
    betherm::table::write_text [betherm::config::build accuracy.md] [report $configuration $corner]
}
