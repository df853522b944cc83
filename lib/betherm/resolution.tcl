namespace eval betherm::resolution {
    # Variants of the timing and input-power decks: step scale, breakpoint train and window
    # scale, in the order the report gives them. The base runs as characterisation does.
    variable variants {
        base {step 1 train 1 window 1 label base}
        step {step 0.25 train 0 window 1 label "step quartered"}
        window {step 1 train 1 window 2 label "window doubled"}
    }
    # Energy kinds compared, of an arc and of an input
    variable kinds {rise_power fall_power}
}

# UNITS

# The first, middle and last slew rows of an index, as positions in it
proc betherm::resolution::rows {slews} {
    betherm::reference::bench_rows [llength $slews]
}

# Timing units of every arc and side state, and the flip-flop's input-power units. Each is
# a dict of kind (arc, flop or input), name, arc and state, the state being a side state of
# a combinational arc, a timing unit of the flip-flop or an input-power unit.
proc betherm::resolution::units {description} {
    set found {}
    if {[betherm::cells::sequential $description]} {
        foreach arc [betherm::sequential::arcs $description] {
            foreach unit [dict get $arc units] {
                lappend found [dict create kind flop name [betherm::sequential::unit_name $arc $unit] \
                    arc $arc state $unit]
            }
        }
        foreach unit [betherm::input_power::units $description] {
            lappend found [dict create kind input name [betherm::input_power::name $unit] arc {} state $unit]
        }
        return $found
    }
    foreach arc [betherm::cells::arcs $description] {
        foreach state [dict get $arc states] {
            lappend found [dict create kind arc name [betherm::characterise::arc_name $arc $state] \
                arc $arc state $state]
        }
    }
    return $found
}

proc betherm::resolution::folder {unit} {
    expr {[dict get $unit kind] eq "input" ? "input" : "timing"}
}

# Deck of one unit at the settings in force
proc betherm::resolution::deck {context description unit slews loads} {
    set arc [dict get $unit arc]
    set state [dict get $unit state]
    switch -- [dict get $unit kind] {
        arc {betherm::characterise::timing_deck $context $description $arc $state $slews $loads}
        flop {betherm::sequential::timing_deck $context $description $arc $state $slews $loads}
        input {betherm::input_power::deck $context $description $state $slews $loads}
    }
}

proc betherm::resolution::expect {description unit slews loads} {
    switch -- [dict get $unit kind] {
        arc {betherm::characterise::timing_expect $slews $loads}
        flop {betherm::sequential::timing_expect $description [dict get $unit arc] [dict get $unit state] $slews $loads}
        input {betherm::input_power::expect $description $slews}
    }
}

# Settings of one variant in force around a script, and restored after it
proc betherm::resolution::apply {variant script} {
    variable variants
    if {![dict exists $variants $variant]} {
        error "unknown variant '$variant': one of [join [dict keys $variants] {, }]"
    }
    set names {step_scale train window_scale}
    set saved [lmap name $names {set betherm::characterise::$name}]
    foreach name $names key {step train window} {
        set betherm::characterise::$name [dict get $variants $variant $key]
    }
    try {
        uplevel 1 $script
    } finally {
        foreach name $names value $saved {
            set betherm::characterise::$name $value
        }
    }
}

proc betherm::resolution::job_name {library cell variant unit} {
    return resolution/$library/$cell/$variant/[folder $unit]/[dict get $unit name]
}

# Jobs of one cell in every variant. A variant that leaves a unit's deck as the base wrote
# it runs no job for that unit, since ngspice would repeat the base to the last digit. The
# step scale does not reach the input-power decks, so their quartered step is such a case.
proc betherm::resolution::cell_jobs {context description slews loads} {
    variable variants
    set library [dict get $context name]
    set cell [dict get $description name]
    set chosen [lmap row [rows $slews] {lindex $slews $row}]
    set jobs {}
    set unchanged {}
    foreach unit [units $description] {
        set expect [expect $description $unit $chosen $loads]
        set base ""
        foreach variant [dict keys $variants] {
            set text [apply $variant {deck $context $description $unit $chosen $loads}]
            if {$variant eq "base"} {
                set base $text
            } elseif {$text eq $base} {
                dict lappend unchanged $variant [dict get $unit name]
                continue
            }
            lappend jobs [dict create name [job_name $library $cell $variant $unit] deck $text expect $expect]
        }
    }
    dict create jobs $jobs unchanged $unchanged
}

# VALUES

proc betherm::resolution::number {value where} {
    betherm::reference::finite $value $where
}

# Values of a job that ran and printed every expected result as a number
proc betherm::resolution::outcome {results name expect} {
    if {![dict exists $results $name]} {
        error "job $name did not run"
    }
    set result [dict get $results $name]
    if {[dict get $result state] ne "done"} {
        error "job $name failed: [dict get $result reason]"
    }
    set values [dict get $result values]
    foreach wanted $expect {
        if {![dict exists $values $wanted]} {
            error "job $name gave no $wanted"
        }
        number [dict get $values $wanted] "$wanted of job $name"
    }
    return $values
}

# Every failed job of the step, one line each
proc betherm::resolution::failures {results} {
    set lines {}
    dict for {name result} $results {
        if {[dict get $result state] ne "done"} {
            lappend lines "job $name failed: [dict get $result reason]"
        }
    }
    return $lines
}

# Leakage of every state at the library's temperature, from the shared run, in the form
# that the unit's tables read
proc betherm::resolution::leakage {context description results} {
    set leakage [betherm::characterise::leakage_at $context $description $results]
    if {[betherm::cells::sequential $description]} {
        return [betherm::retention::table $description $leakage]
    }
    return $leakage
}

# Energy entries of one unit, keyed by kind, row and column of the cell's index, each with
# its value and load in farads. Rows are the positions of the rows that ran.
proc betherm::resolution::energies {context description unit values leakage slews loads rows} {
    variable kinds
    set chosen [lmap row $rows {lindex $slews $row}]
    set arc [dict get $unit arc]
    set state [dict get $unit state]
    set unit_capacitance [dict get $context header unit capacitance]
    set found {}
    if {[dict get $unit kind] eq "input"} {
        set tables [betherm::input_power::tables $context $description $state $values $leakage $chosen]
        set load [expr {[lindex $loads 0] * $unit_capacitance}]
        foreach kind $kinds {
            foreach row $rows value [dict get $tables $kind] {
                dict set found [list $kind $row 0] [dict create value $value load $load]
            }
        }
        return $found
    }
    if {[dict get $unit kind] eq "arc"} {
        set tables [betherm::characterise::arc_tables $context $description $arc $state $values $leakage $chosen $loads]
    } else {
        set tables [betherm::sequential::unit_tables $context $description $arc $state $values $leakage $chosen $loads]
    }
    foreach kind $kinds {
        if {![dict exists $tables $kind]} continue
        dict for {i columns} [dict get $tables $kind] {
            dict for {j value} $columns {
                dict set found [list $kind [lindex $rows $i] $j] \
                    [dict create value $value load [expr {[lindex $loads $j] * $unit_capacitance}]]
            }
        }
    }
    return $found
}

# CHANGES

# Absolute change in joules of each entry of a variant against the base. Both must hold the
# same entries, each a number.
proc betherm::resolution::changes {base variant} {
    foreach {one other side} [list $base $variant base $variant $base variant] {
        dict for {place entry} $one {
            if {![dict exists $other $place]} {
                error "entry [join $place { }] is in the $side only"
            }
        }
    }
    set found {}
    dict for {place entry} $base {
        set before [number [dict get $entry value] "base entry [join $place { }]"]
        set after [number [dict get $variant $place value] "variant entry [join $place { }]"]
        lassign $place kind row column
        lappend found [dict create kind $kind row $row column $column base $before value $after \
            change [expr {abs($after - $before)}] load [dict get $entry load]]
    }
    return $found
}

# The item of largest change, the first of equals
proc betherm::resolution::largest {items} {
    set chosen ""
    foreach item $items {
        if {$chosen eq "" || [dict get $item change] > [dict get $chosen change]} {
            set chosen $item
        }
    }
    return $chosen
}

# Change as a share of the load's C x VDD^2, or empty where the load is zero
proc betherm::resolution::share {item} {
    set charge [expr {[dict get $item load] * [dict get $item vdd] ** 2}]
    if {$charge <= 0} {
        return ""
    }
    expr {[dict get $item change] / $charge}
}

# Items of one cell in one library, every variant that ran against the base
proc betherm::resolution::cell_items {context description slews loads planned results} {
    variable variants
    set library [dict get $context name]
    set cell [dict get $description name]
    set rows [rows $slews]
    set chosen [lmap row $rows {lindex $slews $row}]
    set leakage [leakage $context $description $results]
    set items {}
    foreach unit [units $description] {
        set expect [expect $description $unit $chosen $loads]
        set base ""
        foreach variant [dict keys $variants] {
            set name [job_name $library $cell $variant $unit]
            if {$name ni $planned} continue
            set values [outcome $results $name $expect]
            if {[catch {energies $context $description $unit $values $leakage $slews $loads $rows} entries]} {
                error "job $name: $entries"
            }
            if {$variant eq "base"} {
                set base $entries
                continue
            }
            foreach item [changes $base $entries] {
                lappend items [dict merge $item [dict create library $library cell $cell unit [dict get $unit name] \
                    variant $variant vdd [dict get $context vdd]]]
            }
        }
    }
    return $items
}

# STEP

# Seconds of the jobs whose names start with a prefix, kept jobs counting none
proc betherm::resolution::seconds {results prefix} {
    set total 0.0
    set ran 0
    set count 0
    dict for {name result} $results {
        if {![string match $prefix* $name]} continue
        incr count
        incr ran [dict get $result ran]
        set total [expr {$total + [dict get $result seconds]}]
    }
    dict create jobs $count ran $ran seconds $total
}

proc betherm::resolution::pool {jobs count quiet} {
    betherm::pool::run_apart resolution $jobs -jobs $count -quiet $quiet
}

# Runs every library and cell in one pool and gathers the change of every entry
proc betherm::resolution::run {libraries cells args} {
    set options [dict merge [dict create -jobs [betherm::pool::cores] -quiet 0] $args]
    set plans {}
    set jobs {}
    set leakage_jobs {}
    set unchanged {}
    foreach library $libraries {
        set context [betherm::characterise::context $library]
        set group [betherm::leakage::group $library]
        foreach cell $cells {
            set description [betherm::cells::describe $cell]
            lassign [betherm::grid::index $cell [dict get $context header]] slews loads
            set planned [cell_jobs $context $description $slews $loads]
            lappend jobs {*}[dict get $planned jobs]
            dict for {variant names} [dict get $planned unchanged] {
                dict lappend unchanged $variant {*}[lmap name $names {list $library $cell $name}]
            }
            dict set plans $library $cell [list $context $description $slews $loads \
                [lmap job [dict get $planned jobs] {dict get $job name}]]
            if {![dict exists $leakage_jobs $group/$cell/leakage]} {
                dict set leakage_jobs $group/$cell/leakage \
                    [betherm::leakage::job $context $description $betherm::config::leakage_anchors $group/$cell/leakage]
            }
        }
    }
    # Long runs go first, so the short ones fill the workers at the end: the leakage, which
    # holds the flip-flop's, then the quartered step
    set ordered [dict values $leakage_jobs]
    foreach variant {step window base} {
        foreach job $jobs {
            if {[lindex [split [dict get $job name] /] 3] eq $variant} {
                lappend ordered $job
            }
        }
    }
    set results [pool $ordered [dict get $options -jobs] [dict get $options -quiet]]
    set failed [failures $results]
    if {[llength $failed]} {
        error [join $failed \n]
    }
    set items {}
    dict for {library cell_plans} $plans {
        dict for {cell plan} $cell_plans {
            lassign $plan context description slews loads planned
            lappend items {*}[cell_items $context $description $slews $loads $planned $results]
        }
    }
    if {![llength $items]} {
        error "no energy entry compared"
    }
    set costs {}
    foreach library $libraries {
        set cost [seconds $results resolution/$library/]
        foreach cell $cells {
            dict set cost cells $cell [dict get [seconds $results resolution/$library/$cell/] seconds]
        }
        dict set costs $library $cost
    }
    set groups {}
    foreach name [dict keys $leakage_jobs] {
        dict set groups [lindex [split $name /] 0] [seconds $results [lindex [split $name /] 0]/]
    }
    dict create libraries $libraries cells $cells items $items unchanged $unchanged costs $costs leakage $groups
}

# REPORT

proc betherm::resolution::femto {value} {
    format %.4g [expr {$value / 1e-15}]
}

proc betherm::resolution::percent {item} {
    set share [share $item]
    expr {$share eq "" ? "none" : [format %.3g%% [expr {100 * $share}]]}
}

proc betherm::resolution::label {variant} {
    variable variants
    dict get $variants $variant label
}

proc betherm::resolution::place {item} {
    format "%s %s %s entry %d %d" [dict get $item cell] [dict get $item unit] [dict get $item kind] \
        [dict get $item row] [dict get $item column]
}

proc betherm::resolution::summary {outcome} {
    set chosen [largest [dict get $outcome items]]
    format "resolution: energy floor %s fJ, %s, %s, %s" [femto [dict get $chosen change]] [place $chosen] \
        [label [dict get $chosen variant]] [dict get $chosen library]
}

proc betherm::resolution::select {items key value} {
    lmap item $items {
        if {[dict get $item $key] ne $value} continue
        set item
    }
}

proc betherm::resolution::row {label item} {
    format "| %s | %s | %s %s | %d %d | %s | %s | %s | %s |" $label [dict get $item unit] \
        [expr {[string match input_* [dict get $item unit]] ? "input" : "arc"}] [dict get $item kind] \
        [dict get $item row] [dict get $item column] [femto [dict get $item base]] [femto [dict get $item value]] \
        [femto [dict get $item change]] [percent $item]
}

proc betherm::resolution::note {outcome} {
    variable variants
    set items [dict get $outcome items]
    set chosen [largest $items]
    set ran 0
    set jobs 0
    set total 0.0
    dict for {owner cost} [concat [dict get $outcome costs] [dict get $outcome leakage]] {
        incr jobs [dict get $cost jobs]
        incr ran [dict get $cost ran]
        set total [expr {$total + [dict get $cost seconds]}]
    }
    set lines [list "# Resolution of energy" "" \
        "Written by bin/betherm resolution. For each library and cell we ran the timing jobs of every arc and\
        side state, and the flip-flop's input-power jobs, on the first, middle and last slew rows of the cell's\
        frozen index over every load, as characterisation writes them (base), with the step quartered and no\
        breakpoint train, and with every edge's window doubled. Each energy entry of a variant is held against the\
        same entry of the base, arc by arc and state by state, and the floor is the largest absolute change." "" \
        "- Libraries: [join [dict get $outcome libraries] {, }]." \
        "- Cells: [join [dict get $outcome cells] {, }]." \
        "- Floor: [femto [dict get $chosen change]] fJ, [place $chosen], [label [dict get $chosen variant]],\
        [dict get $chosen library], [percent $chosen] of the load's C x VDD^2."]
    foreach variant [lrange [dict keys $variants] 1 end] {
        lappend lines "- Entries compared, [label $variant]: [llength [select $items variant $variant]]."
    }
    dict for {variant units} [dict get $outcome unchanged] {
        set owners [lsort -unique [lmap unit $units {lindex $unit 1}]]
        lappend lines "- Units whose deck the [label $variant] variant leaves as the base wrote it, and which it\
            does not run again: [llength $units], of [join $owners {, }]."
    }
    lappend lines [format "- Jobs: %d, of which %d ran for %.0f job-seconds." $jobs $ran $total]
    dict for {library cost} [dict get $outcome costs] {
        lappend lines [format "- %s: %d jobs, %.0f job-seconds." $library [dict get $cost jobs] [dict get $cost seconds]]
    }
    dict for {group cost} [dict get $outcome leakage] {
        lappend lines [format "- %s leakage, shared by the libraries of its corner and supply: %.0f job-seconds." \
            $group [dict get $cost seconds]]
    }
    lappend lines "" "The entry is the row and column of the cell's index, from 0, and an input's entry is its\
        slew row at the first load. The share is the change over the load's C x VDD^2."
    foreach library [dict get $outcome libraries] {
        lappend lines "" "## $library"
        foreach variant [lrange [dict keys $variants] 1 end] {
            set found [select [select $items library $library] variant $variant]
            lappend lines "" "### [string totitle [label $variant] 0 0]" ""
            if {![llength $found]} {
                lappend lines "No entry compared."
                continue
            }
            lappend lines "| Cell | Arc or state | Table | Entry | Base (fJ) | Variant (fJ) | Change (fJ) | Share |" \
                "|---|---|---|---|---|---|---|---|"
            foreach cell [dict get $outcome cells] {
                set worst [largest [select $found cell $cell]]
                if {$worst ne ""} {
                    lappend lines [row $cell $worst]
                }
            }
            set worst [largest $found]
            lappend lines [row "all, [dict get $worst cell]" $worst] "" \
                "[llength $found] [expr {[llength $found] == 1 ? "entry" : "entries"}] compared."
        }
    }
    join $lines \n
}

proc betherm::resolution::write {outcome} {
    betherm::table::write_text [betherm::config::build resolution report.md] [note $outcome]
}
