namespace eval betherm::reference {
    # Figures held against direct runs, in the order the report gives them
    variable figures {leakage max_capacitance pin_capacitance energy constraint}
    variable units {
        leakage {1e-12 pW} max_capacitance {1e-12 pF} pin_capacitance {1e-15 fF}
        energy {1e-15 fJ} constraint {1e-12 ps}
    }
    variable headings {
        leakage Leakage max_capacitance max_capacitance pin_capacitance "Pin capacitance"
        energy "Internal energy" constraint Constraints
    }
    variable nouns {leakage state max_capacitance pin pin_capacitance pin energy entry constraint entry}
    # Figures that must be above zero, as the leakage spline and the capacitances are
    variable positive_figures {leakage max_capacitance pin_capacitance}
    # Figures whose direct values come from the cell's own timing, constraint and input runs
    variable table_figures {pin_capacitance energy constraint}
}

# Slew rows of the energy bench and of the resolution step, the first, the middle and the
# last of the index, each once
proc betherm::reference::bench_rows {count} {
    if {$count < 1} {
        error "empty slew index"
    }
    lsort -integer -unique [list 0 [expr {$count / 2}] [expr {$count - 1}]]
}

proc betherm::reference::floor {figure} {
    if {[dict exists $betherm::config::prediction_floors $figure]} {
        return [dict get $betherm::config::prediction_floors $figure]
    }
    return 0.0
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

proc betherm::reference::pool {jobs count quiet} {
    betherm::pool::run_apart reference $jobs -jobs $count -quiet $quiet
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

proc betherm::reference::finite {value where} {
    if {![betherm::predict::finite $value]} {
        error "$where is '$value', not a number"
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

# One item: the signed error against the direct value, and the difference that the bound
# allows, the larger of its share of the direct value and the figure's floor
proc betherm::reference::item {cell figure place guess measured {beyond 0}} {
    set difference [expr {$guess - $measured}]
    set allowed [expr {max($betherm::config::prediction_bound * abs($measured), [floor $figure])}]
    set error [expr {$measured == 0 ? "" : $difference / abs($measured)}]
    dict create cell $cell place $place predicted $guess direct $measured error $error \
        difference $difference allowed $allowed beyond $beyond
}

# Items of one figure, each a dict of cell, place, predicted and direct value and signed error
proc betherm::reference::items {cell figure noun predicted direct {beyond {}}} {
    variable positive_figures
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
    set check [expr {$figure in $positive_figures ? "positive" : "finite"}]
    set found {}
    dict for {place value} $predicted {
        set guess [$check $value "predicted $figure of $place"]
        set measured [$check [dict get $direct $place] "direct $figure of $place"]
        lappend found [item $cell $figure $place $guess $measured [expr {$place in $beyond}]]
    }
    if {![llength $found]} {
        error "no $figure entry to compare"
    }
    return $found
}

# Leakage of every state, and cell_leakage_power, their mean
proc betherm::reference::leakage_items {cell predicted direct} {
    set guesses [by_place $predicted when "predicted leakage"]
    set measured [by_place $direct when "direct leakage"]
    set found [items $cell leakage state $guesses $measured]
    set means {}
    foreach values [list $guesses $measured] {
        lappend means [betherm::characterise::mean [dict values $values]]
    }
    lappend found [item $cell leakage cell_leakage_power {*}$means]
}

proc betherm::reference::capacitance_items {cell predicted direct {beyond {}}} {
    items $cell max_capacitance pin $predicted $direct $beyond
}

# TABLE FIGURES

proc betherm::reference::arc_label {arc} {
    betherm::predict::arc_label $arc
}

# The table of an entry that the Liberty writer can leave out, as the setting
# prediction_left_out names it, or empty where it can leave none out
proc betherm::reference::part {item} {
    expr {[dict exists $item part] ? [dict get $item part] : ""}
}

proc betherm::reference::entry_label {table row column} {
    format {[%d,%d] %.4g ns %.4g pF} $row $column [lindex [dict get $table index_1] $row] \
        [lindex [dict get $table index_2] $column]
}

# A table row of the bench, checked for its length
proc betherm::reference::bench_row {rows index length what} {
    set row [lindex $rows $index]
    if {[llength $rows] <= $index || [llength $row] != $length} {
        error "$what has no row $index of $length entries"
    }
    return $row
}

# Energy of every arc on the bench rows, and the flip-flop's input power. Predicted row
# rows(k) pairs with direct row k. Input power has no table that can be left out.
proc betherm::reference::energy_places {predicted direct rows} {
    set guesses {}
    set measured {}
    set parts {}
    set width [llength [dict get $predicted index_2]]
    foreach arc [dict get $predicted arcs] {
        set key [betherm::predict::arc_key $arc]
        set label [arc_label $arc]
        set twin [betherm::predict::find_arc [dict get $direct arcs] $key "the direct table of [dict get $direct cell]"]
        foreach kind {rise_power fall_power} {
            if {![dict exists $arc $kind]} continue
            if {![dict exists $twin $kind]} {
                error "the direct table of [dict get $direct cell] has no $kind of $label"
            }
            foreach row $rows k [betherm::table::iota [llength $rows]] {
                set mine [bench_row [dict get $arc $kind] $row $width "predicted $label $kind"]
                set theirs [bench_row [dict get $twin $kind] $k $width "direct $label $kind"]
                foreach a $mine b $theirs column [betherm::table::iota $width] {
                    set place "$label $kind [entry_label $predicted $row $column]"
                    dict set guesses $place $a
                    dict set measured $place $b
                    dict set parts $place [betherm::predict::energy_part $arc $kind]
                }
            }
        }
    }
    if {[dict exists $predicted input_power]} {
        foreach entry [dict get $predicted input_power] {
            set pin [dict get $entry pin]
            set when [dict get $entry when]
            set twin [betherm::predict::find_by [dict get $direct input_power] {pin when} [list $pin $when] \
                "the direct table of [dict get $direct cell]"]
            foreach kind {rise_power fall_power} {
                foreach row $rows k [betherm::table::iota [llength $rows]] {
                    set place [format {%s input %s when %s [%d] %.4g ns} $pin $kind $when $row \
                        [lindex [dict get $predicted index_1] $row]]
                    if {[llength [dict get $entry $kind]] <= $row || [llength [dict get $twin $kind]] <= $k} {
                        error "$place is missing from a table"
                    }
                    dict set guesses $place [lindex [dict get $entry $kind] $row]
                    dict set measured $place [lindex [dict get $twin $kind] $k]
                }
            }
        }
    }
    list $guesses $measured $parts
}

# Every constraint entry, matched by pin, related pin, type and group
proc betherm::reference::constraint_places {predicted direct} {
    set guesses {}
    set measured {}
    set parts {}
    if {![dict exists $predicted constraints]} {
        return [list {} {} {}]
    }
    foreach entry [dict get $predicted constraints] {
        set keys {pin related type group}
        set match [lmap key $keys {dict get $entry $key}]
        set twin [betherm::predict::find_by [dict get $direct constraints] $keys $match \
            "the direct table of [dict get $direct cell]"]
        set label [join $match { }]
        foreach key {index_1 index_2} {
            if {[dict exists $entry $key] && (![dict exists $twin $key] || [dict get $twin $key] ne [dict get $entry $key])} {
                error "the direct $key of $label differs from the predicted one"
            }
        }
        set values [dict get $entry values]
        set others [dict get $twin values]
        if {[betherm::predict::shape $values] ne [betherm::predict::shape $others]} {
            error "the direct table of $label has rows of [join [betherm::predict::shape $others] /] entries, the predicted one [join [betherm::predict::shape $values] /]"
        }
        foreach row $values other $others i [betherm::table::iota [llength $values]] {
            foreach a $row b $other j [betherm::table::iota [llength $row]] {
                dict set guesses "$label \[$i,$j\]" $a
                dict set measured "$label \[$i,$j\]" $b
                dict set parts "$label \[$i,$j\]" [betherm::predict::constraint_part $entry]
            }
        }
    }
    list $guesses $measured $parts
}

proc betherm::reference::pin_places {predicted direct} {
    set guesses {}
    set measured {}
    foreach {table name} [list $predicted guesses $direct measured] {
        dict for {pin figures} [dict get $table pins] {
            foreach kind {rise_capacitance fall_capacitance} {
                dict set $name "$pin $kind" [dict get $figures $kind]
            }
        }
    }
    list $guesses $measured {}
}

# Items of one table figure, each with the table it belongs to where that can be left out
proc betherm::reference::table_items {figure predicted direct rows} {
    variable nouns
    set cell [dict get $predicted cell]
    switch -- $figure {
        energy { lassign [energy_places $predicted $direct $rows] guesses measured parts }
        constraint { lassign [constraint_places $predicted $direct] guesses measured parts }
        pin_capacitance { lassign [pin_places $predicted $direct] guesses measured parts }
        default { error "no table figure $figure" }
    }
    if {![dict size $guesses] && ![dict size $measured]} {
        return {}
    }
    lmap item [items $cell $figure [dict get $nouns $figure] $guesses $measured] {
        if {[dict exists $parts [dict get $item place]]} {
            dict set item part [dict get $parts [dict get $item place]]
        }
        set item
    }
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
    foreach key {leakage max_capacitance pins} {
        if {![dict exists $table $key]} {
            error "$file has no $key"
        }
    }
    return $table
}

# Items of each figure of one cell. A figure whose direct value is an error fails alone.
proc betherm::reference::compare_cell {table direct {rows {}} {figures {leakage max_capacitance}}} {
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
        switch -- $figure {
            leakage {
                set failed [catch {leakage_items $cell [dict get $table leakage] $measured} items]
            }
            max_capacitance {
                if {![dict exists $table max_capacitance]} {
                    set failed 1
                    set items "the predicted table has no max_capacitance"
                } else {
                    set failed [catch {capacitance_items $cell [dict get $table max_capacitance] $measured $beyond} items]
                }
            }
            default {
                set failed [catch {table_items $figure $table $measured $rows} items]
            }
        }
        if {$failed} {
            lappend failures [list $cell $figure $items]
        } else {
            dict set found $figure $items
        }
    }
    dict create items $found failures $failures
}

# The item furthest past its bound, as a share of the difference that the bound allows, the
# first of equals
proc betherm::reference::worst {items} {
    set chosen ""
    foreach item $items {
        if {$chosen eq "" || [margin $item] > [margin $chosen]} {
            set chosen $item
        }
    }
    return $chosen
}

proc betherm::reference::margin {item} {
    set allowed [dict get $item allowed]
    set difference [expr {abs([dict get $item difference])}]
    if {$allowed > 0} {
        return [expr {$difference / $allowed}]
    }
    expr {$difference > 0 ? 1e300 : 0.0}
}

proc betherm::reference::misses {items} {
    set found {}
    foreach item $items {
        if {abs([dict get $item difference]) > [dict get $item allowed]} {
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

# PLAIN QUADRATIC

# Weights of the anchor values of a quadratic in T through the anchors, by Lagrange
proc betherm::reference::quadratic_weights {anchors temperature} {
    set weights {}
    foreach anchor $anchors {
        set weight 1.0
        foreach other $anchors {
            if {$other == $anchor} continue
            set weight [expr {$weight * ($temperature - $other) / double($anchor - $other)}]
        }
        lappend weights $weight
    }
    return $weights
}

# A cell's table from a plain quadratic in T through the same entry of the three anchors,
# for the report only. Its leakage follows the anchors' leakage entries too.
proc betherm::reference::quadratic_table {library cell folder} {
    set names [betherm::predict::anchors $library]
    set temperature [dict get [betherm::config::library_parse $library] temp]
    set weights [quadratic_weights $betherm::config::cell_anchors $temperature]
    set set {}
    foreach name $names {
        lappend set [betherm::table::load [file join $folder $name $cell.tcl]]
    }
    set pairs {}
    foreach pull {lv_nmos lv_pmos} {
        foreach input {lv_nmos lv_pmos} {
            dict set pairs $pull $input $weights
        }
    }
    set table [betherm::predict::cell_table $library $set $names $pairs]
    set states {}
    foreach state [dict get [lindex $set 0] leakage] {
        set when [dict get $state when]
        set values [lmap anchor $set {list [list [dict get [by_place [dict get $anchor leakage] when "anchor leakage"] $when]]}]
        lappend states [dict create when $when value [lindex [betherm::predict::combine $weights $values "leakage of $when"] 0 0]]
    }
    dict set table leakage $states
    set header [dict get [betherm::characterise::context $library] header]
    if {![catch {betherm::predict::max_capacitance $table $header} found]} {
        lassign $found least beyond
        dict set table max_capacitance $least
        dict set table beyond $beyond
    }
    return $table
}

# STEP

# Direct runs of every library and cell in one pool, then the comparison of each library.
# -figures names the figures to run and judge, all by default.
proc betherm::reference::run {libraries cells args} {
    variable figures
    variable table_figures
    set tables [betherm::config::build tables]
    set options [dict merge [dict create -jobs [betherm::pool::cores] -quiet 0 -tables $tables \
        -anchors $tables -figures $figures] $args]
    set chosen [dict get $options -figures]
    foreach figure $chosen {
        if {$figure ni $figures} {
            error "no figure '$figure': one of [join $figures {, }]"
        }
    }
    set tabled [llength [lmap figure $chosen {expr {$figure in $table_figures ? $figure : [continue]}}]]
    set plans {}
    set jobs {}
    foreach library $libraries {
        set context [betherm::characterise::context $library]
        foreach cell $cells {
            set description [betherm::cells::describe $cell]
            lassign [betherm::grid::index $cell [dict get $context header]] slews loads
            set plan [dict create context $context description $description searches {} failures {} \
                figures $chosen rows {} slews {} loads $loads]
            if {"max_capacitance" in $chosen || $tabled} {
                if {[catch {capacitance_jobs $context $description $slews $loads} found]} {
                    dict set plan failures max_capacitance "max_capacitance searches not built: $found"
                } else {
                    dict set plan searches $found
                    lappend jobs {*}$found
                }
            }
            if {"leakage" in $chosen || $tabled} {
                if {[catch {leakage_job $context $description} found]} {
                    dict set plan failures leakage "leakage job not built: $found"
                } else {
                    lappend jobs $found
                }
            }
            if {$tabled} {
                if {[catch {table_jobs $context $description $slews $loads} found]} {
                    foreach figure $table_figures {
                        dict set plan failures $figure "direct runs not built: $found"
                    }
                } else {
                    lassign $found rows bench table_jobs
                    dict set plan rows $rows
                    dict set plan slews $bench
                    lappend jobs {*}$table_jobs
                }
            }
            dict set plans $library $cell $plan
        }
    }
    # Long runs first, as in characterisation, so the short ones fill the cores at the end
    set unique {}
    foreach kind {constraint timing leakage input max_capacitance} {
        foreach job $jobs {
            if {[job_kind [dict get $job name]] eq $kind} {
                dict set unique [dict get $job name] $job
            }
        }
    }
    set results [pool [dict values $unique] [dict get $options -jobs] [dict get $options -quiet]]
    set outcome {}
    dict for {library cell_plans} $plans {
        dict set outcome $library [library $library $cell_plans $results [dict get $options -tables] \
            [dict get $options -anchors]]
    }
    return $outcome
}

# Kind of a reference job: reference/LIB/CELL/leakage or reference/LIB/CELL/KIND/NAME
proc betherm::reference::job_kind {name} {
    lindex [split $name /] 3
}

# Timing, constraint and input-power runs of one cell as characterisation writes them, on the
# bench's slew rows, each named under reference/. The max_capacitance searches come apart.
proc betherm::reference::table_jobs {context description slews loads} {
    set rows [bench_rows [llength $slews]]
    set bench [lmap row $rows {lindex $slews $row}]
    set found {}
    foreach job [betherm::characterise::jobs $context $description $bench $loads] {
        if {[lindex [split [dict get $job name] /] 2] eq "max_capacitance"} continue
        dict set job name reference/[dict get $job name]
        lappend found $job
    }
    list $rows $bench $found
}

# Direct tables of one cell from its reference runs, with its leakage at the library's temperature
proc betherm::reference::direct_table {plan results} {
    set context [dict get $plan context]
    set description [dict get $plan description]
    set library [dict get $context name]
    set cell [dict get $description name]
    set mapped {}
    dict for {name result} $results {
        if {[string match reference/$library/$cell/* $name] && ![string match */leakage $name]} {
            dict set mapped [string range $name [string length reference/] end] $result
        }
    }
    set temp [dict get $context temp]
    set leakage [betherm::leakage::values $description [outcome $results [prefix $context $description]/leakage] \
        [list $temp] $temp [dict get $context vdd]]
    betherm::characterise::cell_table $context $description [dict get $plan slews] [dict get $plan loads] \
        $mapped $leakage
}

# Direct values of one cell, and the figures whose jobs failed
proc betherm::reference::direct {plan results} {
    set direct [dict create values {} failures [dict get $plan failures]]
    set figures {leakage max_capacitance}
    if {[dict exists $plan figures]} {
        set figures [dict get $plan figures]
    }
    foreach figure $figures {
        if {[dict exists $direct failures $figure]} continue
        switch -- $figure {
            leakage {
                set failed [catch {direct_leakage [dict get $plan context] [dict get $plan description] $results} value]
            }
            max_capacitance {
                set failed [catch {direct_capacitance [dict get $plan searches] $results} value]
            }
            default {
                # One direct table serves every table figure
                if {![info exists table]} {
                    set table_failed [catch {direct_table $plan $results} table]
                }
                set failed $table_failed
                set value $table
                if {$failed} {
                    set value "direct runs: $table"
                }
            }
        }
        dict set direct [expr {$failed ? "failures" : "values"}] $figure $value
    }
    return $direct
}

# Comparison of one library, with the jobs that it ran, and the same for the plain quadratic
proc betherm::reference::library {library plans results folder {anchors ""}} {
    set chosen {leakage max_capacitance}
    dict for {cell plan} $plans {
        if {[dict exists $plan figures]} {
            set chosen [dict get $plan figures]
        }
    }
    set items {}
    set quadratic {}
    foreach figure $chosen {
        dict set items $figure {}
        dict set quadratic $figure {}
    }
    set failures {}
    set quadratic_failures {}
    dict for {cell plan} $plans {
        set direct [direct $plan $results]
        if {[catch {predicted_table $folder $library $cell} table]} {
            lappend failures [list $cell table $table]
            dict for {figure reason} [dict get $direct failures] {
                lappend failures [list $cell $figure $reason]
            }
            continue
        }
        set rows [expr {[dict exists $plan rows] ? [dict get $plan rows] : {}}]
        set compared [compare_cell $table $direct $rows $chosen]
        lappend failures {*}[dict get $compared failures]
        dict for {figure found} [dict get $compared items] {
            dict lappend items $figure {*}$found
        }
        if {$anchors eq ""} continue
        if {[catch {quadratic_table $library $cell $anchors} plain]} {
            lappend quadratic_failures [list $cell table $plain]
            continue
        }
        set compared [compare_cell $plain $direct $rows $chosen]
        lappend quadratic_failures {*}[dict get $compared failures]
        dict for {figure found} [dict get $compared items] {
            dict lappend quadratic $figure {*}$found
        }
    }
    set count 0
    set ran 0
    set seconds 0.0
    set cost 0.0
    set unrecorded 0
    dict for {name result} $results {
        if {![string match reference/$library/* $name]} continue
        incr count
        incr ran [dict get $result ran]
        set seconds [expr {$seconds + [dict get $result seconds]}]
        if {[dict exists $result cost] && [dict get $result cost] ne ""} {
            set cost [expr {$cost + [dict get $result cost]}]
        } else {
            incr unrecorded
        }
    }
    set temperature [dict get [betherm::config::library_parse $library] temp]
    set listed [listed $library]
    lappend failures {*}[stale $items $listed]
    dict create cells [dict keys $plans] figures $chosen items $items failures $failures \
        quadratic $quadratic quadratic_failures $quadratic_failures jobs $count ran $ran seconds $seconds \
        extrapolated [betherm::config::extrapolated $temperature] left_out $listed \
        cost $cost unrecorded $unrecorded
}

# Rows of signoff/pending for the tables of a library left out, each with its worst entry
proc betherm::reference::record {library outcome cells {target {}}} {
    set rows {}
    dict for {figure items} [dict get $outcome items] {
        set groups {}
        foreach item [left $outcome $items] {
            dict lappend groups [list [dict get $item cell] [part $item]] $item
        }
        dict for {key entries} $groups {
            lassign $key cell part
            set chosen [worst $entries]
            dict set rows $cell $part "[llength $entries] of its entries beyond [bound_words $figure],\
                worst [error_words $figure $chosen] at [dict get $chosen place], [scaled $figure [dict get $chosen predicted]]\
                predicted against [scaled $figure [dict get $chosen direct]] direct"
        }
    }
    dict for {cell parts} [betherm::predict::anchor_left_out $library $cells] {
        dict for {part reason} $parts {
            dict set rows $cell $part $reason
        }
    }
    betherm::pending::record $library $cells {} $target $rows
}

# Tables of a library listed as left out, each {cell part}
proc betherm::reference::listed {library} {
    if {[dict exists $betherm::config::prediction_left_out $library]} {
        return [dict get $betherm::config::prediction_left_out $library]
    }
    return {}
}

# A listed table whose entries were compared and all lie within the bound must leave the list
proc betherm::reference::stale {items listed} {
    set found {}
    foreach pair $listed {
        lassign $pair cell part
        set compared 0
        set beyond 0
        dict for {figure entries} $items {
            foreach item $entries {
                if {[dict get $item cell] ne $cell || [part $item] ne $part} continue
                incr compared
                incr beyond [expr {[llength [misses [list $item]]] > 0}]
            }
        }
        if {$compared && !$beyond} {
            lappend found [list $cell $part "listed as left out in prediction_left_out, but all $compared entries lie within the bound"]
        }
    }
    return $found
}

# Entries beyond the bound in a table listed as left out, and those in no listed table
proc betherm::reference::left {outcome items} {
    set listed [expr {[dict exists $outcome left_out] ? [dict get $outcome left_out] : {}}]
    lmap item [misses $items] {
        expr {[part $item] ne "" && [list [dict get $item cell] [part $item]] in $listed ? $item : [continue]}
    }
}

proc betherm::reference::unlisted {outcome items} {
    set listed [expr {[dict exists $outcome left_out] ? [dict get $outcome left_out] : {}}]
    lmap item [misses $items] {
        expr {[part $item] ne "" && [list [dict get $item cell] [part $item]] in $listed ? [continue] : $item}
    }
}

# REPORT

proc betherm::reference::percent {item} {
    if {[dict get $item error] eq ""} {
        return "n/a"
    }
    format %+.2f%% [expr {100 * [dict get $item error]}]
}

proc betherm::reference::outcome_figures {outcome} {
    expr {[dict exists $outcome figures] ? [dict get $outcome figures] : [dict keys [dict get $outcome items]]}
}

# Entries beyond the bound outside the tables listed as left out
proc betherm::reference::miss_count {outcome} {
    set count 0
    dict for {figure items} [dict get $outcome items] {
        incr count [llength [unlisted $outcome $items]]
    }
    return $count
}

proc betherm::reference::left_count {outcome} {
    set count 0
    dict for {figure items} [dict get $outcome items] {
        incr count [llength [left $outcome $items]]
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

proc betherm::reference::scaled {figure value} {
    variable units
    format %.4g [expr {$value / [lindex [dict get $units $figure] 0]}]
}

# The error of one item, with its difference where the figure has a floor
proc betherm::reference::error_words {figure item} {
    variable units
    set words [percent $item]
    if {[floor $figure] > 0} {
        append words [format " (%+.4g %s)" [expr {[dict get $item difference] / [lindex [dict get $units $figure] 0]}] \
            [lindex [dict get $units $figure] 1]]
    }
    return $words
}

proc betherm::reference::flag {outcome} {
    expr {[dict exists $outcome extrapolated] && [dict get $outcome extrapolated] ? " (extrapolated)" : ""}
}

proc betherm::reference::summary {library outcome} {
    set parts {}
    foreach figure [outcome_figures $outcome] {
        set items [dict get $outcome items $figure]
        set chosen [worst $items]
        if {$chosen eq ""} {
            lappend parts "$figure worst none"
            continue
        }
        set part "$figure worst [error_words $figure $chosen] ([dict get $chosen cell] [place $chosen])"
        set flagged [flagged $items]
        if {$flagged} {
            append part ", $flagged [expr {$flagged == 1 ? "pin" : "pins"}] read beyond the table"
        }
        lappend parts $part
    }
    set missed [miss_count $outcome]
    set line "reference: $library[flag $outcome] [join $parts {, }], $missed [expr {$missed == 1 ? "miss" : "misses"}]"
    set left [left_count $outcome]
    if {$left} {
        append line ", $left [expr {$left == 1 ? "entry" : "entries"}] in tables left out"
    }
    set failed [llength [dict get $outcome failures]]
    if {$failed} {
        append line ", $failed [expr {$failed == 1 ? "failure" : "failures"}]"
    }
    return $line
}

proc betherm::reference::row {figure label item} {
    format "| %s | %s | %s | %s | %s |" $label [place $item] [scaled $figure [dict get $item predicted]] \
        [scaled $figure [dict get $item direct]] [error_words $figure $item]
}

proc betherm::reference::bound_words {figure} {
    variable units
    set words "[format %g [expr {100 * $betherm::config::prediction_bound}]]% of the direct value"
    set floor [floor $figure]
    if {$floor > 0} {
        append words " or [format %.4g [expr {$floor / [lindex [dict get $units $figure] 0]}]]\
            [lindex [dict get $units $figure] 1], whichever is larger"
    }
    return $words
}

proc betherm::reference::note {library outcome} {
    variable units
    variable headings
    variable nouns
    set context [betherm::config::library_parse $library]
    set kept [expr {[dict get $outcome jobs] - [dict get $outcome ran]}]
    set figures [outcome_figures $outcome]
    set lines [list "# Reference runs of $library[flag $outcome]" "" \
        "Written by bin/betherm reference. We ran [join [lmap figure $figures {dict get $headings $figure}] {, }]\
        directly at [dict get $context temp] C and [format %.2f [dict get $context vdd]] V, section\
        [dict get $context section], with the decks and measurements of characterisation, and held the predicted\
        tables of $library against them entry by entry. Energy is run on the first, middle and last slew rows of each\
        cell's index over every load. A leakage state is matched by its `when`, and an output's max_capacitance is the\
        least over its searches, as in characterisation." "" \
        "- Cells: [join [dict get $outcome cells] {, }]." \
        [format "- Jobs: %d, of which %d ran for %.0f job-seconds and %d were kept from an earlier reference run." \
            [dict get $outcome jobs] [dict get $outcome ran] [dict get $outcome seconds] $kept]]
    foreach figure $figures {
        set items [dict get $outcome items $figure]
        set unit [lindex [dict get $units $figure] 1]
        lappend lines "" "## [dict get $headings $figure]" "" "Bound: [bound_words $figure]." ""
        if {![llength $items]} {
            lappend lines "No entry compared."
            continue
        }
        lappend lines "| Cell | Worst [dict get $nouns $figure] | Predicted ($unit) | Direct ($unit) | Error |" "|---|---|---|---|---|"
        dict for {cell item} [cell_worst $items] {
            lappend lines [row $figure $cell $item]
        }
        set chosen [worst $items]
        lappend lines [row $figure "all, [dict get $chosen cell]" $chosen] "" \
            "[llength $items] [expr {[llength $items] == 1 ? "entry" : "entries"}] compared,\
            [llength [misses $items]] beyond the bound, [llength [left $outcome $items]] of them in tables left out."
        set flagged [flagged $items]
        if {$flagged} {
            lappend lines "" "$flagged predicted [expr {$flagged == 1 ? "pin was" : "pins were"}] read past the last load\
                of the slew table, on its last load interval extended."
        }
        if {[dict exists $outcome quadratic $figure] && [llength [dict get $outcome quadratic $figure]]} {
            set plain [dict get $outcome quadratic $figure]
            set chosen [worst $plain]
            lappend lines "" "A plain quadratic in T through the anchors: worst [error_words $figure $chosen]\
                ([dict get $chosen cell] [place $chosen]), [llength [misses $plain]] of [llength $plain] beyond the bound."
        }
    }
    foreach {heading pick} {Misses unlisted "Left out of the written library" left} {
        lappend lines "" "## $heading" ""
        set missed 0
        foreach figure $figures {
            set unit [lindex [dict get $units $figure] 1]
            foreach item [$pick $outcome [dict get $outcome items $figure]] {
                lappend lines "- [dict get $item cell] $figure of [place $item]: [scaled $figure [dict get $item predicted]] $unit\
                    predicted against [scaled $figure [dict get $item direct]] $unit direct, [error_words $figure $item]."
                incr missed
            }
        }
        if {!$missed} {
            lappend lines "None."
        }
    }
    lappend lines "" "## Not compared" ""
    foreach failure [dict get $outcome failures] {
        lassign $failure cell figure reason
        lappend lines "- $cell [expr {$figure eq "table" ? "every figure" : $figure}], $reason."
    }
    if {![llength [dict get $outcome failures]]} {
        lappend lines "Every cell was compared in every figure."
    }
    join $lines \n
}

proc betherm::reference::write {library outcome} {
    betherm::table::write_text [betherm::config::build reference $library.md] [note $library $outcome]
}

# PREDICTION REPORT

# Job-seconds that characterising a library cost, from the costs recorded with its kept jobs
proc betherm::reference::characterised_cost {library cells} {
    set planned [betherm::characterise::plan [list $library] $cells]
    set jobs [lmap job [dict get $planned jobs] {
        expr {[string match $library/* [dict get $job name]] ? $job : [continue]}
    }]
    set seconds 0.0
    set unknown 0
    dict for {name cost} [betherm::pool::recorded $jobs] {
        if {$cost eq ""} {
            incr unknown
        } else {
            set seconds [expr {$seconds + $cost}]
        }
    }
    dict create seconds $seconds jobs [llength $jobs] unknown $unknown
}

# CPU seconds of the predict step for one library, the sum over its tables
proc betherm::reference::predict_cost {folder library cells} {
    set seconds 0.0
    foreach cell $cells {
        set table [predicted_table $folder $library $cell]
        if {![dict exists $table predicted seconds]} {
            error "the predicted table of $cell in $library records no seconds"
        }
        set seconds [expr {$seconds + [dict get $table predicted seconds]}]
    }
    return $seconds
}

proc betherm::reference::worst_words {figure items} {
    set chosen [worst $items]
    if {$chosen eq ""} {
        return [list none none "0 of 0"]
    }
    list [error_words $figure $chosen] "[dict get $chosen cell] [place $chosen]" \
        "[llength [misses $items]] of [llength $items]"
}

# results/prediction.md: the worst error of each figure kind for each library, against a
# plain quadratic, signoff's worst arc item where its report is given, and the cost
proc betherm::reference::prediction_report {outcomes cells {configuration ""}} {
    variable figures
    variable headings
    set folder [betherm::config::build tables]
    set lines [list "# Prediction across the range" "" \
        "Written by \`bin/betherm reference -report\` at the end of \`make full\`, from the direct reference runs\
        in build/reference/ and the predicted tables in build/tables/. Each predicted library is held entry by entry\
        against direct ngspice runs at its own temperature, with the decks and measurements of characterisation.\
        Energy is run on the first, middle and last slew rows of each cell's index over every load. doc/method.md,\
        section \"Prediction\", gives the form and the bench." "" \
        "| Figure | Bound |" "|---|---|"]
    foreach figure $figures {
        lappend lines "| [dict get $headings $figure] | [bound_words $figure] |"
    }
    lappend lines "" "A library marked extrapolated lies outside the rated -40 to 125 C. For a figure with a floor, the last\
        column counts the entries that 5% of the direct value alone would not allow.\
        The quadratic columns give the same comparison for a plain quadratic in T through the same entry of the three\
        anchors, with the leakage and max_capacitance read the same way from it. A cell whose quadratic gives a\
        leakage or capacitance at or below zero, or no max_capacitance, has no usable value and is counted apart."
    foreach figure $figures {
        set rows {}
        dict for {library outcome} $outcomes {
            if {![dict exists $outcome items $figure]} continue
            set items [dict get $outcome items $figure]
            lassign [worst_words $figure $items] error where count
            set left [llength [left $outcome $items]]
            if {$left} {
                append count ", $left left out"
            }
            set plain {none none "0 of 0"}
            if {[dict exists $outcome quadratic $figure]} {
                set plain [worst_words $figure [dict get $outcome quadratic $figure]]
            }
            set unjudged 0
            if {[dict exists $outcome quadratic_failures]} {
                foreach failure [dict get $outcome quadratic_failures] {
                    incr unjudged [expr {[lindex $failure 1] in [list $figure table]}]
                }
            }
            if {$unjudged} {
                lset plain 2 "[lindex $plain 2], [expr {$unjudged == 1 ? "1 cell" : "$unjudged cells"}] with no usable value"
            }
            set row "| $library[flag $outcome] | $error | $where | $count | [lindex $plain 0] | [lindex $plain 2] |"
            if {[floor $figure] > 0} {
                append row " [share_count $items] |"
            }
            lappend rows $row
        }
        if {![llength $rows]} continue
        set heading "| Library | Worst error | Cell and entry | Beyond the bound | Quadratic worst | Quadratic beyond |"
        set rule "|---|---|---|---|---|---|"
        if {[floor $figure] > 0} {
            append heading " Beyond [format %g [expr {100 * $betherm::config::prediction_bound}]]% alone |"
            append rule "---|"
        }
        lappend lines "" "## [dict get $headings $figure]" "" $heading $rule {*}$rows
    }

    # DELAY AND SLEW
    lappend lines "" "## Delay and slew" ""
    if {$configuration eq ""} {
        lappend lines "signoff judges delay and slew. No signoff report was given to this run, so none is quoted here."
    } else {
        set file [betherm::config::build signoff $configuration report.json]
        lappend lines "signoff re-simulates the delays and slews of each predicted library on and between grid points,\
            within 5% or 2 ps. Its worst arc item at each predicted corner, from build/signoff/$configuration/report.json:" "" \
            "| Library | Arc items passed | Worst arc error | Item |" "|---|---|---|---|"
        set report [betherm::corners::signoff_report $file]
        dict for {library outcome} $outcomes {
            set corner [betherm::corners::corner $library]
            lassign [betherm::corners::arc_items $report $corner] passed total
            if {!$total} {
                error "$file: the arcs check has no item at $corner"
            }
            lassign [betherm::corners::worst_arc $file $corner] name relative difference
            lappend lines [format "| %s%s | %d of %d | %.2f%% (%+.2f ps) | %s |" $library [flag $outcome] \
                $passed $total [expr {100 * $relative}] $difference $name]
        }
    }

    # COST
    lappend lines "" "## Cost" "" \
        "The predict step's CPU seconds for all cells of a library, against the job-seconds that characterising\
        each anchor of the same section and supply took, as recorded with its jobs. The leakage runs over the device\
        training temperatures are shared by the anchors and the predicted libraries of a section and supply, and are\
        counted apart. The reference runs are the bench's own direct runs at the library's temperature, also as\
        recorded with their jobs." "" \
        "| Library | Predict (CPU s) | Anchors (job-seconds each) | Ratio to the mean anchor | Shared leakage runs (job-seconds) | Reference runs (job-seconds) |" \
        "|---|---|---|---|---|---|"
    foreach library [dict keys $outcomes] {
        set outcome [dict get $outcomes $library]
        set predicted [predict_cost $folder $library $cells]
        set anchors {}
        set known {}
        foreach anchor [betherm::predict::anchors $library] {
            set cost [characterised_cost $anchor $cells]
            if {[dict get $cost unknown]} {
                lappend anchors "$anchor [dict get $cost unknown] of [dict get $cost jobs] jobs unrecorded"
            } else {
                lappend anchors [format %.0f [dict get $cost seconds]]
                lappend known [dict get $cost seconds]
            }
        }
        set ratio [expr {[llength $known] == 3 ? [format %.1e [expr {$predicted / [betherm::characterise::mean $known]}]] : "n/a"}]
        set leakage [leakage_cost $library $cells]
        set references [format %.0f [dict get $outcome cost]]
        if {[dict get $outcome unrecorded]} {
            append references ", [dict get $outcome unrecorded] of [dict get $outcome jobs] jobs unrecorded"
        }
        lappend lines [format "| %s%s | %.2f | %s | %s | %s | %s |" $library [flag $outcome] $predicted [join $anchors {, }] $ratio \
            $leakage $references]
    }

    # MISSES
    foreach {heading pick} {Misses unlisted "Left out of the written libraries" left} {
        lappend lines "" "## $heading" ""
        if {$pick eq "left"} {
            lappend lines "Each table below is left out of its predicted library's Liberty and listed in signoff/pending\
                with its worst entry. Its entries beyond the bound:" ""
        }
        set missed 0
        dict for {library outcome} $outcomes {
            foreach figure $figures {
                if {![dict exists $outcome items $figure]} continue
                foreach item [$pick $outcome [dict get $outcome items $figure]] {
                    lappend lines "- $library[flag $outcome], [dict get $item cell] $figure of [place $item]:\
                        [scaled $figure [dict get $item predicted]] predicted against [scaled $figure [dict get $item direct]]\
                        direct, [error_words $figure $item]."
                    incr missed
                }
            }
            if {$pick eq "left"} continue
            foreach failure [dict get $outcome failures] {
                lassign $failure cell figure reason
                lappend lines "- $library, $cell $figure not compared or listed in error: $reason."
                incr missed
            }
        }
        if {!$missed} {
            lappend lines "None."
        }
    }
    join $lines \n
}

# Entries further from the direct value than its share alone allows, the floor aside
proc betherm::reference::share_count {items} {
    set count 0
    foreach item $items {
        if {abs([dict get $item difference]) > $betherm::config::prediction_bound * abs([dict get $item direct])} {
            incr count
        }
    }
    return $count
}

# Job-seconds of the shared leakage runs of a library's section and supply, as recorded
proc betherm::reference::leakage_cost {library cells} {
    set context [betherm::characterise::context $library]
    set group [betherm::leakage::group $library]
    set jobs [lmap cell $cells {
        betherm::leakage::job $context [betherm::cells::describe $cell] $betherm::config::leakage_anchors $group/$cell/leakage
    }]
    set seconds 0.0
    dict for {name cost} [betherm::pool::recorded $jobs] {
        if {$cost eq ""} {
            return "unrecorded"
        }
        set seconds [expr {$seconds + $cost}]
    }
    format %.0f $seconds
}

proc betherm::reference::write_report {target outcomes cells {configuration ""}} {
    betherm::table::write_text $target [prediction_report $outcomes $cells $configuration]
}
