namespace eval betherm::compare {
    # Bound of each figure: share of the reference, and a floor in SI units below which
    # an absolute difference passes. A constraint has no share, since its search
    # resolves 0.25 ps whatever the constraint's size.
    variable bounds {
        delay {share 0.003 floor 0.1e-12}
        slew {share 0.003 floor 0.1e-12}
        energy {share 0.01 floor 1e-18}
        capacitance {share 0.005 floor 0}
        max_capacitance {share 0.005 floor 0}
        constraint {share 0 floor 0.25e-12}
    }
    variable kinds {
        cell_rise delay cell_fall delay rise_transition slew fall_transition slew
        rise_power energy fall_power energy
    }
}

proc betherm::compare::arcs_by_label {table file} {
    set found {}
    foreach arc [dict get $table arcs] {
        set label [betherm::cells::arc_key $arc]
        if {[dict exists $found $label]} {
            error "$file holds arc $label twice"
        }
        dict set found $label $arc
    }
    return $found
}

proc betherm::compare::constraint_label {entry} {
    join [lmap key {pin type group} {dict get $entry $key}]
}

proc betherm::compare::input_label {entry} {
    set label [dict get $entry pin]
    if {[dict get $entry when] ne ""} {
        append label @[dict get $entry when]
    }
    return $label
}

# Constraint or input power tables of one build by label
# A combinational cell holds no such key, which reads as no tables.
proc betherm::compare::tables_by_label {table key labeller file noun} {
    set found {}
    if {![dict exists $table $key]} {
        return $found
    }
    foreach entry [dict get $table $key] {
        set label [$labeller $entry]
        if {[dict exists $found $label]} {
            error "$file holds $noun table $label twice"
        }
        dict set found $label $entry
    }
    return $found
}

proc betherm::compare::unpaired {old new file noun} {
    foreach {one other side} [list $old $new reference $new $old build] {
        set alone {}
        foreach label [lsort [dict keys $one]] {
            if {![dict exists $other $label]} {
                lappend alone $label
            }
        }
        if {[llength $alone]} {
            set tables [expr {[llength $alone] > 1 ? "tables" : "table"}]
            error "$file: the $side alone has the $noun $tables [join $alone {, }]"
        }
    }
}

proc betherm::compare::field {entry key where} {
    if {![dict exists $entry $key]} {
        error "$where has no $key"
    }
    dict get $entry $key
}

proc betherm::compare::number {value where} {
    if {![string is double -strict $value]} {
        error "$where: '$value' is not a number"
    }
    return $value
}

# Differences of two tables of one cell
# Each item is a list of figure, place, reference value and candidate value.
proc betherm::compare::items {reference candidate} {
    variable kinds
    set file [dict get $candidate library]/[dict get $candidate cell]
    foreach key {index_1 index_2} {
        if {[dict get $reference $key] ne [dict get $candidate $key]} {
            error "$file: $key differs, so entries do not pair"
        }
    }
    set old [arcs_by_label $reference "reference $file"]
    set new [arcs_by_label $candidate $file]
    if {[lsort [dict keys $old]] ne [lsort [dict keys $new]]} {
        set have [expr {[dict size $new] ? [join [lsort [dict keys $new]] ", "] : "none"}]
        error "$file: the build has arcs $have, the reference [join [lsort [dict keys $old]] {, }]"
    }
    set rows [llength [dict get $reference index_1]]
    set columns [llength [dict get $reference index_2]]
    set found {}

    # TABLE ENTRIES
    dict for {label arc} $old {
        foreach {kind figure} $kinds {
            # A clear or preset arc has one output edge
            if {![dict exists $arc $kind] && ![dict exists $new $label $kind]} continue
            if {![dict exists $arc $kind] || ![dict exists $new $label $kind]} {
                error "$file $label: $kind is in one build only"
            }
            set before [dict get $arc $kind]
            set after [dict get $new $label $kind]
            for {set i 0} {$i < $rows} {incr i} {
                for {set j 0} {$j < $columns} {incr j} {
                    set where "$file $label $kind $i $j"
                    lappend found [list $figure $where [number [lindex $before $i $j] "reference $where"] \
                        [number [lindex $after $i $j] $where]]
                }
            }
        }
    }

    # PINS
    foreach key {pins max_capacitance} {
        set have [lsort [dict keys [dict get $candidate $key]]]
        set want [lsort [dict keys [dict get $reference $key]]]
        if {$have ne $want} {
            set listed [expr {[llength $have] ? "$key [join $have {, }]" : "no $key"}]
            error "$file: the build has $listed where the reference has [join $want {, }]"
        }
    }
    dict for {pin values} [dict get $reference pins] {
        foreach kind {rise_capacitance fall_capacitance} {
            set where "$file $pin $kind"
            if {![dict exists $candidate pins $pin $kind]} {
                error "$where is missing"
            }
            lappend found [list capacitance $where [number [dict get $values $kind] "reference $where"] \
                [number [dict get $candidate pins $pin $kind] $where]]
        }
    }
    dict for {pin value} [dict get $reference max_capacitance] {
        set where "$file $pin max_capacitance"
        if {![dict exists $candidate max_capacitance $pin]} {
            error "$where is missing"
        }
        lappend found [list max_capacitance $where [number $value "reference $where"] \
            [number [dict get $candidate max_capacitance $pin] $where]]
    }

    # CONSTRAINTS
    set old [tables_by_label $reference constraints constraint_label "reference $file" constraint]
    set new [tables_by_label $candidate constraints constraint_label $file constraint]
    unpaired $old $new $file constraint
    dict for {label before} $old {
        set after [dict get $new $label]
        foreach key {index_1 index_2} {
            set want [expr {[dict exists $before $key] ? [dict get $before $key] : ""}]
            set have [expr {[dict exists $after $key] ? [dict get $after $key] : ""}]
            if {$want ne $have} {
                error "$file $label: $key differs, so entries do not pair"
            }
        }
        # A min_pulse_width table is one row over its index_1
        set index_1 [field $before index_1 "reference $file $label"]
        if {[dict exists $before index_2]} {
            set rows [llength $index_1]
            set columns [llength [dict get $before index_2]]
        } else {
            set rows 1
            set columns [llength $index_1]
        }
        set old_values [field $before values "reference $file $label"]
        set new_values [field $after values "$file $label"]
        for {set i 0} {$i < $rows} {incr i} {
            for {set j 0} {$j < $columns} {incr j} {
                set where "$file $label $i $j"
                lappend found [list constraint $where [number [lindex $old_values $i $j] "reference $where"] \
                    [number [lindex $new_values $i $j] $where]]
            }
        }
    }

    # INPUT POWER
    set old [tables_by_label $reference input_power input_label "reference $file" "input power"]
    set new [tables_by_label $candidate input_power input_label $file "input power"]
    unpaired $old $new $file "input power"
    set slews [llength [dict get $reference index_1]]
    dict for {label before} $old {
        set after [dict get $new $label]
        foreach kind {rise_power fall_power} {
            set old_values [field $before $kind "reference $file $label"]
            set new_values [field $after $kind "$file $label"]
            for {set i 0} {$i < $slews} {incr i} {
                set where "$file $label $kind $i"
                lappend found [list energy $where [number [lindex $old_values $i] "reference $where"] \
                    [number [lindex $new_values $i] $where]]
            }
        }
    }
    return $found
}

# Worst item of each figure and the items beyond its bound
proc betherm::compare::judge {items} {
    variable bounds
    set worst {}
    set misses {}
    set counts {}
    foreach item $items {
        lassign $item figure where before after
        if {![dict exists $bounds $figure]} {
            error "no bound for figure '$figure'"
        }
        set difference [expr {abs($after - $before)}]
        set share [expr {$before == 0 ? ($difference == 0 ? 0.0 : Inf) : $difference / abs($before)}]
        set allowed [expr {max([dict get $bounds $figure share] * abs($before), [dict get $bounds $figure floor])}]
        # Measured against its own bound, so a tiny entry with a large share does not hide a real miss
        set ratio [expr {$allowed > 0 ? $difference / $allowed : ($difference == 0 ? 0.0 : Inf)}]
        dict incr counts $figure
        if {![dict exists $worst $figure] || $ratio > [dict get $worst $figure ratio]} {
            dict set worst $figure [dict create ratio $ratio where $where before $before after $after share $share]
        }
        if {$difference > $allowed} {
            lappend misses [list $figure $where $before $after $share]
        }
    }
    dict create worst $worst misses $misses counts $counts
}

proc betherm::compare::table_file {folder library cell} {
    file join $folder $library $cell.tcl
}

# Tables of a build against a reference folder of the same layout
proc betherm::compare::run {reference_folder libraries cells {folder ""}} {
    if {$folder eq ""} {
        set folder [betherm::config::build tables]
    }
    set items {}
    foreach library $libraries {
        foreach cell $cells {
            set old [betherm::table::load [table_file $reference_folder $library $cell]]
            set new [betherm::table::load [table_file $folder $library $cell]]
            lappend items {*}[items $old $new]
        }
    }
    judge $items
}

# The worst entry of a figure is the one furthest past, or nearest to, its bound
proc betherm::compare::report {verdict} {
    variable bounds
    set beyond {}
    foreach miss [dict get $verdict misses] {
        dict incr beyond [lindex $miss 0]
    }
    set lines {}
    dict for {figure entry} [dict get $verdict worst] {
        set bound [dict get $bounds $figure]
        set sign [expr {[dict get $entry after] < [dict get $entry before] ? -1 : 1}]
        lappend lines [format "%-15s %6d entries, %4d beyond %.2f%% or %g, worst %+.4f%% at %s (%.6g against %.6g)" \
            $figure [dict get $verdict counts $figure] [expr {[dict exists $beyond $figure] ? [dict get $beyond $figure] : 0}] \
            [expr {100 * [dict get $bound share]}] [dict get $bound floor] \
            [expr {100 * $sign * [dict get $entry share]}] [dict get $entry where] \
            [dict get $entry after] [dict get $entry before]]
    }
    foreach miss [dict get $verdict misses] {
        lassign $miss figure where before after share
        lappend lines [format "miss: %s %s, %.6g against %.6g (%.4f%%)" $figure $where $after $before [expr {100 * $share}]]
    }
    join $lines \n
}
