namespace eval betherm::constraint_grids {
    variable indexes {}
    variable left_out {}
}
namespace eval betherm::constraint_grid {
    # Places judged between grid points, each a deck of one constraint job
    variable places {constrained {constrained slew midpoint} related {related slew midpoint} centre {cell centre}}
    variable axes {1 {index_1 constrained} 2 {index_2 related}}
}

# INDEX

# Index of one constraint table in Liberty's terms: index_1 the constrained pin's slews and
# index_2 the related pin's, a pulse width index_1 alone
proc betherm::constraint_grid::index {cell constraint} {
    set table [betherm::constraint::table_name $constraint]
    if {![dict exists $betherm::constraint_grids::indexes $cell $table]} {
        error "$cell $table has no frozen constraint index in lib/betherm/constraint_grids.tcl; run bin/betherm constraint-grid"
    }
    dict get $betherm::constraint_grids::indexes $cell $table
}

# The header's CONSTRAINT template, from which refinement starts
proc betherm::constraint_grid::template {header constraint} {
    set template [dict get $header template CONSTRAINT]
    if {[dict get $constraint kind] eq "pulse"} {
        return [dict create index_1 [dict get $template index_1]]
    }
    dict create index_1 [dict get $template index_1] index_2 [dict get $template index_2]
}

proc betherm::constraint_grid::pulse {index} {
    expr {![dict exists $index index_2]}
}

proc betherm::constraint_grid::midpoints {index} {
    lmap low [lrange $index 0 end-1] high [lrange $index 1 end] {format %.5g [expr {($low + $high) / 2.0}]}
}

# Related and constrained slews of the deck of each place between grid points
proc betherm::constraint_grid::decks {index} {
    set index_1 [dict get $index index_1]
    set middle_1 [midpoints $index_1]
    if {[pulse $index]} {
        return [dict create constrained [list $middle_1 [lrange $index_1 0 0]]]
    }
    set index_2 [dict get $index index_2]
    set middle_2 [midpoints $index_2]
    dict create constrained [list $index_2 $middle_1] related [list $middle_2 $index_1] centre [list $middle_2 $middle_1]
}

# JOBS

# The grid job of each constraint is characterisation's own, so a kept job serves both
proc betherm::constraint_grid::jobs {context description indexes} {
    set library [dict get $context name]
    set cell [dict get $description name]
    set loads [lindex [betherm::grid::index $cell [dict get $context header]] 1]
    set jobs {}
    foreach constraint [betherm::constraint::constraints $description] {
        set name [betherm::constraint::name $constraint]
        set index [dict get $indexes [betherm::constraint::table_name $constraint]]
        lassign [betherm::constraint::slews $index $constraint] related constrained
        lappend jobs [dict create name $library/$cell/constraint/$name \
            deck [betherm::constraint::deck $context $description $constraint $related $constrained $loads] \
            expect [betherm::constraint::expect $description $related $constrained]]
        dict for {place slews} [decks $index] {
            lassign $slews related constrained
            lappend jobs [dict create name $library/$cell/constraint_grid/$name/$place \
                deck [betherm::constraint::deck $context $description $constraint $related $constrained $loads] \
                expect [betherm::constraint::expect $description $related $constrained]]
        }
    }
    return $jobs
}

# POINTS

# Values of one job's searches, rows on the constrained slews, checked as characterisation checks them
proc betherm::constraint_grid::found {constraint results name related constrained vdd description} {
    if {![dict exists $results $name]} {
        error "$name: no result"
    }
    set result [dict get $results $name]
    if {[dict get $result state] ne "done"} {
        error "$name: [dict get $result reason]"
    }
    set values [dict get $result values]
    betherm::sequential::preamble_check $description $values constraint $vdd
    dict get [betherm::constraint::table $constraint $values $related $constrained] values
}

# Value that a timing tool reads between grid points: linear along a pulse width's one axis,
# bilinear in a table
proc betherm::constraint_grid::interpolate {index values x {y ""}} {
    if {[pulse $index]} {
        set index_1 [dict get $index index_1]
        return [betherm::table::bilinear $index_1 {0 1} [lmap value [lindex $values 0] {list $value $value}] $x 0]
    }
    betherm::table::bilinear [dict get $index index_1] [dict get $index index_2] $values $x $y
}

proc betherm::constraint_grid::miss {expected direct} {
    set error [expr {abs($expected - $direct)}]
    if {$direct == 0} {
        set share [expr {$error > 0 ? 1e9 : 0.0}]
    } else {
        set share [expr {$error / abs($direct)}]
    }
    list $share $error
}

# Every point between grid points of one cell in one library. Tables that share a Liberty
# group, the RESET_B pulse widths at either clock level, take the larger value at each point,
# as the written table does.
proc betherm::constraint_grid::points {context description indexes results} {
    set library [dict get $context name]
    set cell [dict get $description name]
    set vdd [dict get $context vdd]
    set groups {}
    foreach constraint [betherm::constraint::constraints $description] {
        dict lappend groups [betherm::constraint::table_name $constraint] $constraint
    }
    set points {}
    dict for {table members} $groups {
        set index [dict get $indexes $table]
        set grid {}
        set between {}
        foreach constraint $members {
            set name [betherm::constraint::name $constraint]
            lassign [betherm::constraint::slews $index $constraint] related constrained
            lappend grid [found $constraint $results $library/$cell/constraint/$name $related $constrained $vdd $description]
            dict for {place slews} [decks $index] {
                lassign $slews related constrained
                dict lappend between $place [found $constraint $results $library/$cell/constraint_grid/$name/$place \
                    $related $constrained $vdd $description]
            }
        }
        dict for {place tables} $between {
            dict set between $place [larger $tables]
        }
        lappend points {*}[table_points $library $cell $table $index [larger $grid] $between]
    }
    return $points
}

# Points of one table from its written grid and the values of each place, each as its deck
# returns them, rows on the constrained slews. A pulse width's one row runs along its axis.
proc betherm::constraint_grid::table_points {library cell table index written between} {
    set points {}
    dict for {place values} $between {
        lassign [dict get [decks $index] $place] related constrained
        if {[pulse $index]} {
            set rows $related
            set columns {""}
            set values [lmap value [lindex $values 0] {list $value}]
        } else {
            set rows $constrained
            set columns $related
        }
        if {[llength $values] != [llength $rows] || [lsort -unique [lmap row $values {llength $row}]] ne [llength $columns]} {
            error "$library $cell $table: the $place values are no table of [llength $rows] by [llength $columns]"
        }
        foreach x $rows row $values i [betherm::table::iota [llength $rows]] {
            foreach y $columns direct $row j [betherm::table::iota [llength $columns]] {
                if {![string is double -strict $direct]} {
                    error "$library $cell $table: $place value '$direct' is not a number"
                }
                set expected [interpolate $index $written $x $y]
                lassign [miss $expected $direct] share error
                lappend points [dict create library $library cell $cell table $table place $place \
                    at [list $x $y] i $i j $j expected $expected direct $direct miss $share error $error]
            }
        }
    }
    return $points
}

# Entry by entry the larger of tables of one shape
proc betherm::constraint_grid::larger {tables} {
    set rows [lindex $tables 0]
    foreach other [lrange $tables 1 end] {
        set rows [lmap a $rows b $other {lmap x $a y $b {expr {max($x, $y)}}}]
    }
    return $rows
}

# REFINEMENT
# The simulation is a command prefix, so the rule runs in tests without ngspice. Called with
# the indexes, cell to table to index, it returns every point between grid points of every
# refining library.

# Share of the bound that a miss reaches, the smaller of its share and its time against theirs,
# so that a point past 1 is beyond the bound
proc betherm::constraint_grid::reach {point} {
    expr {min([dict get $point miss] / $betherm::config::grid_bound,
              [dict get $point error] / $betherm::config::grid_bound_seconds)}
}

proc betherm::constraint_grid::beyond {point} {
    expr {[reach $point] > 1}
}

# Intervals that the points name, as {cell table axis} to interval to the largest reach. An
# axis midpoint past the limit names its interval. A cell centre past it names its interval
# on each axis whose part, the larger reach of the cell's two edge midpoints on that axis in
# the same library, is past the limit, and on both where neither is.
proc betherm::constraint_grid::named {points limit} {
    set edges {}
    foreach point $points {
        set key [lmap name {library cell table} {dict get $point $name}]
        switch -- [dict get $point place] {
            constrained { dict set edges [concat $key 1 [dict get $point i] [dict get $point j]] [reach $point] }
            related { dict set edges [concat $key 2 [dict get $point i] [dict get $point j]] [reach $point] }
            centre {}
            default { error "unknown place '[dict get $point place]' of a point between grid points" }
        }
    }
    set found {}
    foreach point $points {
        set reach [reach $point]
        if {$reach <= $limit} continue
        set key [lmap name {library cell table} {dict get $point $name}]
        set i [dict get $point i]
        set j [dict get $point j]
        switch -- [dict get $point place] {
            constrained { set intervals [list 1 $i] }
            related { set intervals [list 2 $j] }
            centre {
                set parts {}
                foreach axis {1 2} corners [list [list $i $j $i [expr {$j + 1}]] [list $i $j [expr {$i + 1}] $j]] {
                    set part 0.0
                    foreach {a b} $corners {
                        if {![dict exists $edges [concat $key $axis $a $b]]} {
                            error "[join $key { }]: no edge midpoint on axis $axis at $a $b beside the cell centre $i $j"
                        }
                        set part [expr {max($part, [dict get $edges [concat $key $axis $a $b]])}]
                    }
                    lappend parts $part
                }
                set intervals {}
                foreach axis {1 2} part $parts interval [list $i $j] {
                    if {$part > $limit} {
                        lappend intervals $axis $interval
                    }
                }
                if {![llength $intervals]} {
                    set intervals [list 1 $i 2 $j]
                }
            }
        }
        foreach {axis interval} $intervals {
            set name [list [dict get $point cell] [dict get $point table] $axis]
            if {![dict exists $found $name $interval] || [dict get $found $name $interval] < $reach} {
                dict set found $name $interval $reach
            }
        }
    }
    return $found
}

# Indexes with the midpoint of every named interval, worst first, while its axis holds fewer
# than most points, or fewer than bound_most for a miss beyond the bound, and the points
# added to each axis
proc betherm::constraint_grid::grow {indexes named most {bound_most ""}} {
    if {$bound_most eq ""} {
        set bound_most $betherm::config::constraint_bound_points
    }
    variable axes
    set added {}
    dict for {name intervals} $named {
        lassign $name cell table axis
        set key [lindex [dict get $axes $axis] 0]
        if {![dict exists $indexes $cell $table $key]} {
            error "$cell $table has no $key for a named interval"
        }
        set index [dict get $indexes $cell $table $key]
        set points {}
        foreach {interval reach} [lsort -stride 2 -index 1 -real -decreasing $intervals] {
            if {![string is integer -strict $interval] || $interval < 0 || $interval > [llength $index] - 2} {
                error "interval '$interval' is not one of the [expr {[llength $index] - 1}] intervals of {$index}"
            }
            set count [expr {[llength $index] + [llength $points]}]
            if {$count >= $most && ($reach <= 1 || $count >= $bound_most)} continue
            lappend points [format %.5g [expr {([lindex $index $interval] + [lindex $index $interval+1]) / 2.0}]]
        }
        if {[llength $points]} {
            dict set indexes $cell $table $key [lsort -real [concat $index $points]]
            lappend added [list $cell $table $key $points]
        }
    }
    list $indexes $added
}

# Refine until no interval is named or every named axis is full
proc betherm::constraint_grid::converge {indexes simulate most limit {bound_most ""}} {
    set passes 0
    set history {}
    while 1 {
        incr passes
        set points [{*}$simulate $indexes]
        lassign [grow $indexes [named $points $limit] $most $bound_most] indexes added
        if {![llength $added]} break
        foreach item $added {
            lassign $item cell table key values
            lappend history "pass $passes: $cell $table $key takes [join $values {, }] ns"
        }
    }
    dict create indexes $indexes passes $passes points $points history $history
}

# VERDICT

proc betherm::constraint_grid::describe {point} {
    variable places
    lassign [dict get $point at] x y
    set where [expr {$y eq "" ? [format "%.5g ns" $x] : [format "%.5g ns constrained, %.5g ns related" $x $y]}]
    format "%s at %s, written %.2f ps against %.2f ps direct, %.2f ps (%.2f%%)" \
        [dict get $places [dict get $point place]] $where [expr {[dict get $point expected] * 1e12}] \
        [expr {[dict get $point direct] * 1e12}] [expr {[dict get $point error] * 1e12}] [expr {[dict get $point miss] * 100}]
}

# Nearer the bound of two points, the larger error where the reach is equal
proc betherm::constraint_grid::nearer {point other} {
    set reach [reach $point]
    set than [reach $other]
    expr {$reach > $than || ($reach == $than && [dict get $point error] > [dict get $other error])}
}

# Per library, cell and table the point nearest the bound, and the tables left out, those
# with a point beyond it
proc betherm::constraint_grid::verdict {points} {
    set nearest {}
    foreach point $points {
        set key [lmap name {library cell table} {dict get $point $name}]
        if {![dict exists $nearest $key] || [nearer $point [dict get $nearest $key]]} {
            dict set nearest $key $point
        }
    }
    set left_out {}
    set lines {}
    dict for {key point} $nearest {
        lassign $key library cell table
        if {[beyond $point]} {
            set reason "[describe $point], beyond [percent $betherm::config::grid_bound] and\
                [format %.2f [expr {$betherm::config::grid_bound_seconds * 1e12}]] ps"
            dict set left_out $library $cell $table $reason
            lappend lines "left out: $library $cell $table, $reason"
        } else {
            lappend lines "within bound: $library $cell $table, nearest the bound [describe $point]"
        }
    }
    dict create nearest $nearest left_out $left_out lines $lines
}

proc betherm::constraint_grid::percent {share} {
    format %.2f%% [expr {$share * 100}]
}

# SIMULATION

# Points between grid points of every constraint table of the cells in every library
proc betherm::constraint_grid::simulate {libraries jobs_count indexes} {
    set jobs {}
    foreach library $libraries {
        set context [betherm::characterise::context $library]
        dict for {cell tables} $indexes {
            lappend jobs {*}[jobs $context [betherm::cells::describe $cell] $tables]
        }
    }
    set results [betherm::grid::finished [betherm::pool::run $jobs -jobs $jobs_count]]
    set points {}
    foreach library $libraries {
        set context [betherm::characterise::context $library]
        dict for {cell tables} $indexes {
            lappend points {*}[points $context [betherm::cells::describe $cell] $tables $results]
        }
    }
    return $points
}

# Frozen indexes of the cells, or the header's template where -start template
proc betherm::constraint_grid::starting {cells start header} {
    set indexes {}
    foreach cell $cells {
        set description [betherm::cells::describe $cell]
        if {![betherm::cells::sequential $description]} continue
        foreach constraint [betherm::constraint::constraints $description] {
            set table [betherm::constraint::table_name $constraint]
            if {$start eq "template"} {
                dict set indexes $cell $table [template $header $constraint]
            } else {
                dict set indexes $cell $table [index $cell $constraint]
            }
        }
    }
    return $indexes
}

# REFINE, CHECK AND WRITE

# From -start frozen each table keeps its frozen index and refinement only adds points, from
# -start template it starts again from the header's CONSTRAINT template. With -check the
# indexes stay as they are and one pass is judged.
proc betherm::constraint_grid::generate {cells libraries args} {
    set options [dict merge [dict create -jobs [betherm::pool::cores] -start frozen -check 0] $args]
    if {[dict get $options -start] ni {frozen template}} {
        error "-start must be frozen or template, not '[dict get $options -start]'"
    }
    if {![llength $libraries]} {
        error "no library to refine the constraint index over"
    }
    set context [betherm::characterise::context [lindex $libraries 0]]
    set indexes [starting $cells [dict get $options -start] [dict get $context header]]
    if {![dict size $indexes]} {
        error "none of [join $cells {, }] has constraint tables"
    }
    betherm::grid::reset_cost
    set simulate [list betherm::constraint_grid::simulate $libraries [dict get $options -jobs]]
    if {[dict get $options -check]} {
        set outcome [dict create indexes $indexes passes 1 points [{*}$simulate $indexes]]
        set room [named [dict get $outcome points] $betherm::config::constraint_limit]
        set grown [llength [lindex [grow $indexes $room $betherm::config::constraint_most_points] 1]]
    } else {
        set outcome [converge $indexes $simulate $betherm::config::constraint_most_points \
            $betherm::config::constraint_limit]
    }
    set verdict [verdict [dict get $outcome points]]
    set word [expr {[dict get $options -check] ? "check" : "refinement"}]
    set lines [list "constraint index $word over [join $libraries {, }] from the [dict get $options -start] index,\
        written by bin/betherm constraint-grid"]
    if {[dict exists $outcome history]} {
        lappend lines {*}[dict get $outcome history]
    }
    lappend lines {*}[dict get $verdict lines]
    if {[dict get $options -check]} {
        lappend lines [expr {$grown ? "room: an interval past the limit can still take a point" : "room: none"}]
    }
    lappend lines "passes: [dict get $outcome passes]" [betherm::grid::cost_line]
    if {![dict get $options -check]} {
        set anchors [lmap library $betherm::config::sample_libraries {
            expr {$library in $libraries ? $library : [continue]}
        }]
        set listed [between_points [dict get $verdict nearest] $anchors [dict get $verdict left_out]]
        write [file join $betherm::library constraint_grids.tcl] [dict get $outcome indexes] \
            [dict get $verdict left_out] $listed $libraries
    }
    set file [betherm::config::build grid constraint_report.txt]
    betherm::table::write_text $file [join $lines \n]
    foreach line $lines {
        puts $line
    }
    return $outcome
}

# For CI, the point nearest the bound of each table written at each anchor
proc betherm::constraint_grid::between_points {nearest anchors left_out} {
    set listed {}
    dict for {key point} $nearest {
        lassign $key library cell table
        if {$library ni $anchors || [dict exists $left_out $library $cell $table]} continue
        lappend listed [dict create library $library cell $cell table $table at [dict get $point at]]
    }
    return $listed
}

proc betherm::constraint_grid::write {file indexes left_out listed refining} {
    set stream [open $file.part w]
    puts $stream "# Generated by bin/betherm constraint-grid from ngspice runs of the kit's cell netlists; not edited."
    puts $stream "# Each constraint table starts from the header's CONSTRAINT template. Each pass adds the"
    puts $stream "# midpoint of every interval whose axis midpoint or cell centre misses past the limit in a"
    puts $stream "# refining library, up to the most points an axis takes."
    puts $stream "# Refined over [join $refining {, }]."
    puts $stream "# left_out holds the tables with a point beyond the bound once no point is added, and between"
    puts $stream "# the point nearest the bound of each written table at each CI anchor."
    puts $stream "namespace eval betherm::constraint_grids {"
    puts $stream "    variable indexes {"
    dict for {cell tables} $indexes {
        puts $stream "        $cell {"
        dict for {table index} $tables {
            puts $stream "            $table {[join [lmap key {index_1 index_2} {
                expr {[dict exists $index $key] ? [list $key [dict get $index $key]] : [continue]}
            }] { }]}"
        }
        puts $stream "        }"
    }
    puts $stream "    }"
    puts $stream "    variable left_out {"
    dict for {library cells} $left_out {
        puts $stream "        $library {"
        dict for {cell tables} $cells {
            puts $stream "            $cell {"
            dict for {table reason} $tables {
                puts $stream "                [list $table $reason]"
            }
            puts $stream "            }"
        }
        puts $stream "        }"
    }
    puts $stream "    }"
    puts $stream "    variable between {"
    foreach point $listed {
        puts $stream "        {$point}"
    }
    puts $stream "    }"
    puts $stream "}"
    close $stream
    file rename -force $file.part $file
}

# Tables left out of a cell in a library, by Liberty table name
proc betherm::constraint_grid::left_out {library cell} {
    if {[dict exists $betherm::constraint_grids::left_out $library $cell]} {
        return [dict create {*}[dict get $betherm::constraint_grids::left_out $library $cell]]
    }
    return {}
}

# CHECK OF THE LISTED POINTS

# A listed point, checked whole
proc betherm::constraint_grid::listed_point {point} {
    if {[catch {dict size $point}]} {
        error "garbled point between grid points: [string range $point 0 60]"
    }
    foreach key {library cell table at} {
        if {![dict exists $point $key]} {
            error "point between grid points has no $key: [string range $point 0 60]"
        }
    }
    lassign [dict get $point at] x y
    if {![string is double -strict $x] || $x <= 0 || ($y ne "" && (![string is double -strict $y] || $y <= 0))} {
        error "point between grid points at '[dict get $point at]', not one or two positive numbers"
    }
    return $point
}

# Points that a library is checked at: its own, or for a library that no anchor lists, those
# of the anchor of its section and supply at the grid corner's temperature
proc betherm::constraint_grid::points_of {library listed} {
    set own [lmap point $listed {expr {[dict get $point library] eq $library ? $point : [continue]}}]
    if {[llength $own]} {
        return $own
    }
    set parsed [betherm::config::library_parse $library]
    set anchor [betherm::config::library_name [dict get $parsed corner] [dict get $parsed vdd] $betherm::config::grid_temp]
    set found [lmap point $listed {expr {[dict get $point library] eq $anchor ? [dict replace $point library $library] : [continue]}}]
    if {![llength $found]} {
        error "no point between grid points is listed for $library or its anchor $anchor"
    }
    return $found
}

# Written table of one constraint group, from the library's table file
proc betherm::constraint_grid::written {library cell table} {
    set file [betherm::config::build tables $library $cell.tcl]
    set entries [dict get [betherm::table::load $file] constraints]
    foreach entry $entries {
        if {[betherm::constraint::table_name $entry] eq $table} {
            return $entry
        }
    }
    return ""
}

# Every listed point of the libraries simulated again, one deck for each constraint at each
# point, and held against the table that the library writes
proc betherm::constraint_grid::between_check {libraries jobs_count {listed ""}} {
    if {$listed eq ""} {
        if {![info exists betherm::constraint_grids::between]} {
            error "no list of points between constraint grid points in lib/betherm/constraint_grids.tcl"
        }
        set listed $betherm::constraint_grids::between
    }
    set listed [lmap point $listed {listed_point $point}]
    set checks {}
    set jobs {}
    foreach library $libraries {
        set context [betherm::characterise::context $library]
        foreach point [points_of $library $listed] {
            set cell [dict get $point cell]
            set table [dict get $point table]
            set entry [written $library $cell $table]
            if {$entry eq ""} {
                if {[dict exists [left_out $library $cell] $table]} continue
                error "$library $cell writes no $table"
            }
            set description [betherm::cells::describe $cell]
            set loads [lindex [betherm::grid::index $cell [dict get $context header]] 1]
            set members [lmap constraint [betherm::constraint::constraints $description] {
                expr {[betherm::constraint::table_name $constraint] eq $table ? $constraint : [continue]}
            }]
            if {![llength $members]} {
                error "$cell has no constraint table $table"
            }
            lassign [dict get $point at] x y
            set index [dict create index_1 [dict get $entry index_1]]
            if {$y ne ""} {
                dict set index index_2 [dict get $entry index_2]
            }
            set expected [interpolate $index [dict get $entry values] $x $y]
            set names {}
            foreach constraint $members {
                set one [expr {$y eq "" ? [dict create index_1 [list $x]] : [dict create index_1 [list $x] index_2 [list $y]]}]
                lassign [betherm::constraint::slews $one $constraint] related constrained
                set name check/$library/$cell/constraint_between/[betherm::constraint::name $constraint]
                lappend jobs [dict create name $name \
                    deck [betherm::constraint::deck $context $description $constraint $related $constrained $loads \
                        -centre $expected] \
                    expect [betherm::constraint::expect $description $related $constrained]]
                lappend names [list $name $constraint $related $constrained]
            }
            lappend checks [dict create point $point expected $expected names $names vdd [dict get $context vdd] \
                description $description]
        }
    }
    betherm::grid::reset_cost
    set results [betherm::pool::run $jobs -jobs $jobs_count]
    set lines {}
    set beyond 0
    foreach check $checks {
        set point [dict get $check point]
        set values {}
        foreach item [dict get $check names] {
            lassign $item name constraint related constrained
            lappend values [found $constraint $results $name $related $constrained [dict get $check vdd] \
                [dict get $check description]]
        }
        set direct [lindex [larger $values] 0 0]
        lassign [miss [dict get $check expected] $direct] share error
        set judged [dict merge $point [dict create place [expr {[lindex [dict get $point at] 1] eq "" ? "constrained" : "centre"}] \
            expected [dict get $check expected] direct $direct miss $share error $error]]
        set word [expr {[beyond $judged] ? "beyond bound" : "within bound"}]
        if {[beyond $judged]} {
            incr beyond
        }
        lassign [dict get $point at] x y
        set where [expr {$y eq "" ? [format "%.5g ns" $x] : [format "%.5g ns constrained, %.5g ns related" $x $y]}]
        lappend lines [format "%s: %s %s %s at %s, written %.2f ps, ngspice %.2f ps, misses by %s (%.2f ps)" \
            $word [dict get $point library] [dict get $point cell] [dict get $point table] $where \
            [expr {[dict get $check expected] * 1e12}] [expr {$direct * 1e12}] [percent $share] [expr {$error * 1e12}]]
    }
    betherm::grid::finished $results
    lappend lines "constraint between: [llength $checks] points, $beyond beyond\
        [percent $betherm::config::grid_bound] and [format %.2f [expr {$betherm::config::grid_bound_seconds * 1e12}]] ps" \
        [betherm::grid::cost_line]
    set file [betherm::config::build grid constraint_between.txt]
    betherm::table::write_text $file [join $lines \n]
    foreach line $lines {
        puts $line
    }
    dict create lines $lines beyond $beyond
}

# Tables left out of a cell in a library, keyed as the pending list names a table
proc betherm::constraint_grid::parts_left_out {library cell} {
    set found {}
    set omitted [left_out $library $cell]
    if {![dict size $omitted]} {
        return {}
    }
    foreach constraint [betherm::constraint::constraints [betherm::cells::describe $cell]] {
        set table [betherm::constraint::table_name $constraint]
        if {[dict exists $omitted $table]} {
            dict set found [betherm::predict::constraint_part $constraint] [dict get $omitted $table]
        }
    }
    return $found
}
