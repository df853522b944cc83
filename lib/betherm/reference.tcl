namespace eval betherm::reference {
    # Figures held against direct runs, in the order the report gives them
    variable figures {leakage max_capacitance}
    variable units {leakage {1e-12 pW} max_capacitance {1e-12 pF}}
}

# JOBS

proc betherm::reference::prefix {context description} {
    return reference/[dict get $context name]/[dict get $description name]
}

# The max_capacitance searches that characterisation runs for one cell, each with its pin
proc betherm::reference::capacitance_jobs {context description slews loads} {
    set prefix [prefix $context $description]
    set slew [lindex $slews 0]
    set start [expr {[lindex $loads end] * [dict get $context header unit capacitance]}]
    set jobs {}
    if {[betherm::cells::sequential $description]} {
        foreach arc [betherm::sequential::arcs $description] {
            if {[dict get $arc type] ne "rising_edge"} continue
            foreach unit [dict get $arc units] {
                lappend jobs [dict create name $prefix/max_capacitance/[betherm::sequential::unit_name $arc $unit] \
                    pin [dict get $arc pin] expect max_capacitance \
                    deck [betherm::sequential::max_capacitance_deck $context $description $arc $unit $slew $start]]
            }
        }
        return $jobs
    }
    foreach arc [betherm::cells::arcs $description] {
        foreach state [dict get $arc states] {
            lappend jobs [dict create name $prefix/max_capacitance/[betherm::characterise::arc_name $arc $state] \
                pin [dict get $arc pin] expect max_capacitance \
                deck [betherm::characterise::max_capacitance_deck $context $description $arc $state $slew $start]]
        }
    }
    return $jobs
}

proc betherm::reference::leakage_job {context description} {
    betherm::leakage::job $context $description [list [dict get $context temp]] [prefix $context $description]/leakage
}

# The pool's cache and run folders move under build/reference, so that no log of another
# step is kept for a reference job
proc betherm::reference::pool {jobs count quiet} {
    set base [betherm::config::build]
    set betherm::config::build_folder [file join $base reference]
    try {
        betherm::pool::run $jobs -jobs $count -quiet $quiet
    } finally {
        set betherm::config::build_folder $base
    }
}

# DIRECT VALUES

proc betherm::reference::outcome {results name} {
    if {![dict exists $results $name]} {
        error "job $name did not run"
    }
    set result [dict get $results $name]
    if {[dict get $result state] ne "done"} {
        error "job $name failed: [dict get $result reason]"
    }
    dict get $result values
}

# Least max_capacitance of each output over its searches
proc betherm::reference::direct_capacitance {jobs results} {
    set limits {}
    foreach job $jobs {
        set values [outcome $results [dict get $job name]]
        if {![dict exists $values max_capacitance]} {
            error "job [dict get $job name] gave no max_capacitance"
        }
        dict lappend limits [dict get $job pin] [dict get $values max_capacitance]
    }
    if {![dict size $limits]} {
        error "no max_capacitance search ran"
    }
    betherm::characterise::least_capacitance $limits
}

# Leakage of each state at the library's own temperature
proc betherm::reference::direct_leakage {context description results} {
    set values [outcome $results [prefix $context $description]/leakage]
    set temp [dict get $context temp]
    betherm::leakage::states $description $values [list $temp] $temp [dict get $context vdd]
}

# COMPARISON

# A finite number above zero, since an error is taken against it
proc betherm::reference::positive {value where} {
    if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < 1e300}} good] || !$good} {
        error "$where is '$value', not a positive number"
    }
    return $value
}

# Entries keyed by place, each place once
proc betherm::reference::by_place {entries key noun} {
    set found {}
    foreach entry $entries {
        if {[catch {dict get $entry $key} place] || [catch {dict get $entry value} value]} {
            error "$noun entry '$entry' has no $key or no value"
        }
        if {[dict exists $found $place]} {
            error "$noun holds $key '$place' twice"
        }
        dict set found $place $value
    }
    return $found
}

# Items of one figure, each a dict of cell, place, predicted and direct value and signed error
proc betherm::reference::items {cell figure noun predicted direct {beyond {}}} {
    foreach {one other side} [list $predicted $direct "predicted table" $direct $predicted "direct run"] {
        foreach place [lsort [dict keys $one]] {
            if {![dict exists $other $place]} {
                error "$figure $noun '$place' is in the $side only"
            }
        }
    }
    foreach place $beyond {
        if {![dict exists $predicted $place]} {
            error "pin '$place' read beyond the table has no predicted $figure"
        }
    }
    set found {}
    dict for {place value} $predicted {
        set guess [positive $value "predicted $figure of $place"]
        set measured [positive [dict get $direct $place] "direct $figure of $place"]
        lappend found [dict create cell $cell place $place predicted $guess direct $measured \
            error [expr {($guess - $measured) / $measured}] beyond [expr {$place in $beyond}]]
    }
    if {![llength $found]} {
        error "no $figure entry to compare"
    }
    return $found
}

proc betherm::reference::leakage_items {cell predicted direct} {
    items $cell leakage state [by_place $predicted when "predicted leakage"] \
        [by_place $direct when "direct leakage"]
}

proc betherm::reference::capacitance_items {cell predicted direct {beyond {}}} {
    items $cell max_capacitance pin $predicted $direct $beyond
}

# A predicted table of one cell, with the keys that the comparison reads
proc betherm::reference::predicted_table {folder library cell} {
    set file [file join $folder $library $cell.tcl]
    set table [betherm::table::load $file]
    if {[dict get $table library] ne $library || [dict get $table cell] ne $cell} {
        error "$file holds [dict get $table cell] of [dict get $table library]"
    }
    if {![dict exists $table predicted]} {
        error "$file has no key predicted, so it is no predicted table"
    }
    foreach key {leakage max_capacitance} {
        if {![dict exists $table $key]} {
            error "$file has no $key"
        }
    }
    return $table
}

# Items of both figures of one cell. A figure whose direct value is an error fails alone.
proc betherm::reference::compare_cell {table direct} {
    variable figures
    set cell [dict get $table cell]
    set beyond [expr {[dict exists $table beyond] ? [dict get $table beyond] : {}}]
    set found {}
    set failures {}
    foreach figure $figures {
        if {[dict exists $direct failures $figure]} {
            lappend failures [list $cell $figure [dict get $direct failures $figure]]
            continue
        }
        set measured [dict get $direct values $figure]
        if {$figure eq "leakage"} {
            set failed [catch {leakage_items $cell [dict get $table leakage] $measured} items]
        } else {
            set failed [catch {capacitance_items $cell [dict get $table max_capacitance] $measured $beyond} items]
        }
        if {$failed} {
            lappend failures [list $cell $figure $items]
        } else {
            dict set found $figure $items
        }
    }
    dict create items $found failures $failures
}

# The item of greatest error in size, the first of equals
proc betherm::reference::worst {items} {
    set chosen ""
    foreach item $items {
        if {$chosen eq "" || abs([dict get $item error]) > abs([dict get $chosen error])} {
            set chosen $item
        }
    }
    return $chosen
}

proc betherm::reference::misses {items} {
    set bound $betherm::config::prediction_bound
    set found {}
    foreach item $items {
        if {abs([dict get $item error]) > $bound} {
            lappend found $item
        }
    }
    return $found
}

# Worst item of each cell, in the order the cells come
proc betherm::reference::cell_worst {items} {
    set groups {}
    foreach item $items {
        dict lappend groups [dict get $item cell] $item
    }
    dict map {cell group} $groups {worst $group}
}

# STEP

# Direct runs of every library and cell in one pool, then the comparison of each library
proc betherm::reference::run {libraries cells args} {
    set options [dict merge [dict create -jobs [betherm::pool::cores] -quiet 0 -tables [betherm::config::build tables]] $args]
    set plans {}
    set jobs {}
    foreach library $libraries {
        set context [betherm::characterise::context $library]
        foreach cell $cells {
            set description [betherm::cells::describe $cell]
            lassign [betherm::grid::index $cell [dict get $context header]] slews loads
            set plan [dict create context $context description $description searches {} failures {}]
            if {[catch {capacitance_jobs $context $description $slews $loads} found]} {
                dict set plan failures max_capacitance "max_capacitance searches not built: $found"
            } else {
                dict set plan searches $found
                lappend jobs {*}$found
            }
            if {[catch {leakage_job $context $description} found]} {
                dict set plan failures leakage "leakage job not built: $found"
            } else {
                lappend jobs $found
            }
            dict set plans $library $cell $plan
        }
    }
    set results [pool $jobs [dict get $options -jobs] [dict get $options -quiet]]
    set outcome {}
    dict for {library cell_plans} $plans {
        dict set outcome $library [library $library $cell_plans $results [dict get $options -tables]]
    }
    return $outcome
}

# Direct values of one cell, and the figures whose jobs failed
proc betherm::reference::direct {plan results} {
    variable figures
    set direct [dict create values {} failures [dict get $plan failures]]
    foreach figure $figures {
        if {[dict exists $direct failures $figure]} continue
        if {$figure eq "leakage"} {
            set failed [catch {direct_leakage [dict get $plan context] [dict get $plan description] $results} value]
        } else {
            set failed [catch {direct_capacitance [dict get $plan searches] $results} value]
        }
        dict set direct [expr {$failed ? "failures" : "values"}] $figure $value
    }
    return $direct
}

# Comparison of one library, with the jobs that it ran
proc betherm::reference::library {library plans results folder} {
    set items [dict create leakage {} max_capacitance {}]
    set failures {}
    dict for {cell plan} $plans {
        set direct [direct $plan $results]
        if {[catch {predicted_table $folder $library $cell} table]} {
            lappend failures [list $cell table $table]
            dict for {figure reason} [dict get $direct failures] {
                lappend failures [list $cell $figure $reason]
            }
            continue
        }
        set compared [compare_cell $table $direct]
        lappend failures {*}[dict get $compared failures]
        dict for {figure found} [dict get $compared items] {
            dict lappend items $figure {*}$found
        }
    }
    set count 0
    set ran 0
    set seconds 0.0
    dict for {name result} $results {
        if {![string match reference/$library/* $name]} continue
        incr count
        incr ran [dict get $result ran]
        set seconds [expr {$seconds + [dict get $result seconds]}]
    }
    dict create cells [dict keys $plans] items $items failures $failures jobs $count ran $ran seconds $seconds
}

# REPORT

proc betherm::reference::percent {item} {
    format %+.2f%% [expr {100 * [dict get $item error]}]
}

proc betherm::reference::miss_count {outcome} {
    set count 0
    dict for {figure items} [dict get $outcome items] {
        incr count [llength [misses $items]]
    }
    return $count
}

# A library passes when every entry lies within the bound and nothing failed
proc betherm::reference::passed {outcome} {
    expr {[miss_count $outcome] == 0 && ![llength [dict get $outcome failures]]}
}

proc betherm::reference::flagged {items} {
    set count 0
    foreach item $items {
        incr count [dict get $item beyond]
    }
    return $count
}

proc betherm::reference::place {item} {
    set place [dict get $item place]
    if {[dict get $item beyond]} {
        append place ", read beyond the table"
    }
    return $place
}

proc betherm::reference::summary {library outcome} {
    variable figures
    set parts {}
    foreach figure $figures {
        set items [dict get $outcome items $figure]
        set chosen [worst $items]
        if {$chosen eq ""} {
            lappend parts "$figure worst none"
            continue
        }
        set part "$figure worst [percent $chosen] ([dict get $chosen cell] [place $chosen])"
        set flagged [flagged $items]
        if {$flagged} {
            append part ", $flagged [expr {$flagged == 1 ? "pin" : "pins"}] read beyond the table"
        }
        lappend parts $part
    }
    set missed [miss_count $outcome]
    set line "reference: $library [join $parts {, }], $missed [expr {$missed == 1 ? "miss" : "misses"}]"
    set failed [llength [dict get $outcome failures]]
    if {$failed} {
        append line ", $failed [expr {$failed == 1 ? "failure" : "failures"}]"
    }
    return $line
}

proc betherm::reference::scaled {figure value} {
    variable units
    format %.4g [expr {$value / [lindex [dict get $units $figure] 0]}]
}

proc betherm::reference::row {figure label item} {
    format "| %s | %s | %s | %s | %s |" $label [place $item] [scaled $figure [dict get $item predicted]] \
        [scaled $figure [dict get $item direct]] [percent $item]
}

proc betherm::reference::note {library outcome} {
    variable figures
    variable units
    set bound [format %g [expr {100 * $betherm::config::prediction_bound}]]
    set context [betherm::config::library_parse $library]
    set kept [expr {[dict get $outcome jobs] - [dict get $outcome ran]}]
    set lines [list "# Reference runs of $library" "" \
        "Written by bin/betherm reference. We ran the max_capacitance search of every arc and side state and the leakage\
        of every state directly at [dict get $context temp] C and [format %.2f [dict get $context vdd]] V, section\
        [dict get $context section], and held the predicted tables of $library against them entry by entry. A leakage\
        state is matched by its `when`, and an output's max_capacitance is the least over its searches, as in\
        characterisation. An entry misses where it lies more than $bound% of the direct value from it." "" \
        "- Cells: [join [dict get $outcome cells] {, }]." \
        [format "- Jobs: %d, of which %d ran for %.0f job-seconds and %d were kept from an earlier reference run." \
            [dict get $outcome jobs] [dict get $outcome ran] [dict get $outcome seconds] $kept]]
    foreach figure $figures heading {Leakage max_capacitance} noun {state pin} {
        set items [dict get $outcome items $figure]
        set unit [lindex [dict get $units $figure] 1]
        lappend lines "" "## $heading" ""
        if {![llength $items]} {
            lappend lines "No entry compared."
            continue
        }
        lappend lines "| Cell | Worst $noun | Predicted ($unit) | Direct ($unit) | Error |" "|---|---|---|---|---|"
        dict for {cell item} [cell_worst $items] {
            lappend lines [row $figure $cell $item]
        }
        set chosen [worst $items]
        lappend lines [row $figure "all, [dict get $chosen cell]" $chosen] "" \
            "[llength $items] [expr {[llength $items] == 1 ? "entry" : "entries"}] compared,\
            [llength [misses $items]] beyond the bound."
        set flagged [flagged $items]
        if {$flagged} {
            lappend lines "" "$flagged predicted [expr {$flagged == 1 ? "pin was" : "pins were"}] read past the last load\
                of the slew table, on its last load interval extended."
        }
    }
    lappend lines "" "## Misses" ""
    set missed 0
    foreach figure $figures {
        set unit [lindex [dict get $units $figure] 1]
        foreach item [misses [dict get $outcome items $figure]] {
            lappend lines "- [dict get $item cell] $figure of [place $item]: [scaled $figure [dict get $item predicted]] $unit\
                predicted against [scaled $figure [dict get $item direct]] $unit direct, [percent $item]."
            incr missed
        }
    }
    if {!$missed} {
        lappend lines "None."
    }
    lappend lines "" "## Not compared" ""
    foreach failure [dict get $outcome failures] {
        lassign $failure cell figure reason
        lappend lines "- $cell [expr {$figure eq "table" ? "both figures" : $figure}], $reason."
    }
    if {![llength [dict get $outcome failures]]} {
        lappend lines "Every cell was compared in both figures."
    }
    join $lines \n
}

proc betherm::reference::write {library outcome} {
    set target [betherm::config::build reference $library.md]
    file mkdir [file dirname $target]
    set stream [open $target.part w]
    puts $stream [note $library $outcome]
    close $stream
    file rename -force $target.part $target
    return $target
}
