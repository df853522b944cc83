source [file join [file dirname [file normalize [info script]]] common.tcl]

# MADE-UP TABLES
# A setup table of a made-up surface in ps, over slews in ns, as the simulate prefix returns it

proc surface_rows {surface rows columns} {
    lmap x $rows {lmap y $columns {expr {[{*}$surface $x $y] * 1e-12}}}
}

proc surface_points {surface library table index} {
    set decks [betherm::constraint_grid::decks $index]
    set between {}
    dict for {place slews} $decks {
        lassign $slews related constrained
        dict set between $place [surface_rows $surface $constrained $related]
    }
    if {[betherm::constraint_grid::pulse $index]} {
        set written [list [lmap x [dict get $index index_1] {expr {[{*}$surface $x 0] * 1e-12}}]]
        dict set between constrained [list [lmap x [lindex [dict get $decks constrained] 0] {expr {[{*}$surface $x 0] * 1e-12}}]]
    } else {
        set written [surface_rows $surface [dict get $index index_1] [dict get $index index_2]]
    }
    betherm::constraint_grid::table_points $library sg13g2_dfrbp_1 $table $index $written $between
}

proc surface_simulate {surface libraries indexes} {
    set points {}
    foreach library $libraries {
        dict for {cell tables} $indexes {
            dict for {table index} $tables {
                lappend points {*}[surface_points $surface $library $table $index]
            }
        }
    }
    return $points
}

proc flat {x y} { expr {100.0 + 40.0 * $x + 30.0 * $y} }
# Curved along the constrained slew only, 60 ps of bow over the template's first interval
proc curved_constrained {x y} { expr {100.0 + 30.0 * $y + 200.0 * sqrt($x)} }
proc curved_both {x y} { expr {100.0 + 200.0 * sqrt($x) + 200.0 * sqrt($y)} }

proc point {place i j miss error {library lib} {table setup}} {
    dict create library $library cell sg13g2_dfrbp_1 table $table place $place at {0.1 0.1} i $i j $j \
        expected 0 direct 0 miss $miss error $error
}

set template {index_1 {0.0186 0.51636 1.263 2.5074} index_2 {0.0186 0.51636 1.263 2.5074}}

# INTERPOLATION

# Corners 10, 20, 40 and 70 ps, all different, in the last interval of both axes
test constraint-grid-interpolate-1 {the written table is read bilinearly off the grid in both axes, in the last interval} -body {
    set index {index_1 {0.1 0.5 1.0} index_2 {0.2 0.6 2.0}}
    set values {{0 0 0} {0 10e-12 20e-12} {0 40e-12 70e-12}}
    # At 0.75 ns and 1.3 ns: u = 0.5, v = 0.5, so the mean of the four, 35 ps
    format %.3f [expr {[betherm::constraint_grid::interpolate $index $values 0.75 1.3] * 1e12}]
} -result 35.000

test constraint-grid-interpolate-2 {a pulse width is read linearly along its one axis, in its last interval} -body {
    set index {index_1 {0.1 0.5 1.0}}
    # Three quarters of the way from 100 to 180 ps
    format %.3f [expr {[betherm::constraint_grid::interpolate $index {{50e-12 100e-12 180e-12}} 0.875] * 1e12}]
} -result 160.000

test constraint-grid-miss-1 {a miss is a share of the direct value and its time, and a direct zero has no share} -body {
    lassign [betherm::constraint_grid::miss 53.61e-12 64.31e-12] share error
    list [format "%.2f%% %.2f ps" [expr {$share * 100}] [expr {$error * 1e12}]] \
        [betherm::constraint_grid::miss 1e-12 0] [betherm::constraint_grid::miss 0 0]
} -result {{16.64% 10.70 ps} {1000000000.0 1e-12} {0.0 0}}

# POINTS

# Hand value: at the centre of the template's first cell, 0.26748 ns on both pins, the plane
# 100 + 40 x + 30 y reads 118.72 ps, and a direct value 6 ps above it misses by 4.81%
test constraint-grid-points-1 {a point's written value is the plane's, and its miss is read against the direct value} -body {
    set index $template
    set decks [betherm::constraint_grid::decks $index]
    set between {}
    dict for {place slews} $decks {
        lassign $slews related constrained
        set rows [surface_rows flat $constrained $related]
        if {$place eq "centre"} {
            lset rows 0 0 [expr {[lindex $rows 0 0] + 6e-12}]
        }
        dict set between $place $rows
    }
    set points [betherm::constraint_grid::table_points lib sg13g2_dfrbp_1 setup $index \
        [surface_rows flat [dict get $index index_1] [dict get $index index_2]] $between]
    foreach point $points {
        if {[dict get $point place] eq "centre" && [dict get $point i] == 0 && [dict get $point j] == 0} break
    }
    list [llength $points] [format %.2f [expr {[dict get $point expected] * 1e12}]] \
        [format %.2f%% [expr {[dict get $point miss] * 100}]] [format %.2f [expr {[dict get $point error] * 1e12}]]
} -result {33 118.72 4.81% 6.00}

test constraint-grid-points-2 {values of the wrong shape and a value that is no number fail} -body {
    set index $template
    set written [surface_rows flat [dict get $index index_1] [dict get $index index_2]]
    set short [dict create centre {{1e-10 1e-10 1e-10}}]
    set garbled [dict create centre {{1e-10 1e-10 x} {1e-10 1e-10 1e-10} {1e-10 1e-10 1e-10}}]
    list [catch {betherm::constraint_grid::table_points lib sg13g2_dfrbp_1 setup $index $written $short} one] $one \
        [catch {betherm::constraint_grid::table_points lib sg13g2_dfrbp_1 setup $index $written $garbled} two] $two
} -result {1 {lib sg13g2_dfrbp_1 setup: the centre values are no table of 3 by 3} 1 {lib sg13g2_dfrbp_1 setup: centre value 'x' is not a number}}

# NAMING AND GROWING

# The limit is 0.8 of the bound, 4% and 1.6 ps
test constraint-grid-named-1 {an axis midpoint just past the limit names its interval and one just inside does not} -body {
    lmap point [list [point constrained 1 0 0.0405 1.7e-12] [point constrained 1 0 0.0395 1.7e-12] \
            [point related 0 2 0.10 1.61e-12] [point related 0 2 0.10 1.59e-12]] {
        dict map {key intervals} [betherm::constraint_grid::named [list $point] 0.8] {dict keys $intervals}
    }
} -result {{{sg13g2_dfrbp_1 setup 1} 1} {} {{sg13g2_dfrbp_1 setup 2} 2} {}}

# A cell centre past the limit, with one constrained edge past it and its related edges
# within, names the constrained interval alone, whichever constrained edge is the worse
foreach {order first second} {1 0.06 0.01 2 0.01 0.06} {
    test constraint-grid-named-centre-$order "a cell centre names only the axis whose part is past the limit, order $order" -body {
        set points [list [point centre 1 1 0.10 5e-12] \
            [point constrained 1 1 $first 5e-12] [point constrained 1 2 $second 5e-12] \
            [point related 1 1 0.01 5e-12] [point related 2 1 0.06 0.5e-12]]
        dict keys [betherm::constraint_grid::named $points 0.8]
    } -result {{sg13g2_dfrbp_1 setup 1}}
}

test constraint-grid-named-centre-3 {a cell centre with neither part past the limit names both axes} -body {
    set points [list [point centre 0 0 0.10 5e-12] [point constrained 0 0 0.01 5e-12] [point constrained 0 1 0.01 5e-12] \
        [point related 0 0 0.01 5e-12] [point related 1 0 0.01 5e-12]]
    betherm::constraint_grid::named $points 0.8
} -result {{sg13g2_dfrbp_1 setup 1} {0 2.0} {sg13g2_dfrbp_1 setup 2} {0 2.0}}

test constraint-grid-named-centre-4 {a cell centre with no edge midpoint beside it fails} -body {
    betherm::constraint_grid::named [list [point centre 0 0 0.10 5e-12]] 0.8
} -returnCodes error -result {lib sg13g2_dfrbp_1 setup: no edge midpoint on axis 1 at 0 0 beside the cell centre 0 0}

test constraint-grid-named-2 {a point of an unknown place fails} -body {
    betherm::constraint_grid::named [list [point corner 0 0 0.10 5e-12]] 0.8
} -returnCodes error -result {unknown place 'corner' of a point between grid points}

# Room for one point: the worse interval takes it, whichever is named first
foreach {order intervals} {1 {0 1.5 2 3.0} 2 {2 3.0 0 1.5}} {
    test constraint-grid-grow-$order "with room for one point the worse interval takes it, order $order" -body {
        set indexes [dict create sg13g2_dfrbp_1 [dict create setup $template]]
        lassign [betherm::constraint_grid::grow $indexes [dict create {sg13g2_dfrbp_1 setup 1} $intervals] 5 5] grown added
        list [dict get $grown sg13g2_dfrbp_1 setup index_1] $added
    } -result {{0.0186 0.51636 1.263 1.8852 2.5074} {{sg13g2_dfrbp_1 setup index_1 1.8852}}}
}

test constraint-grid-grow-3 {a full axis takes no point within the bound, and an interval past the index fails} -body {
    set indexes [dict create sg13g2_dfrbp_1 [dict create setup $template]]
    list [lindex [betherm::constraint_grid::grow $indexes [dict create {sg13g2_dfrbp_1 setup 2} {0 0.99}] 4 5] 1] \
        [catch {betherm::constraint_grid::grow $indexes [dict create {sg13g2_dfrbp_1 setup 2} {3 2.0}] 10} message] $message
} -result {{} 1 {interval '3' is not one of the 3 intervals of {0.0186 0.51636 1.263 2.5074}}}

test constraint-grid-grow-4 {past the most points a miss just beyond the bound takes a point up to the bound's count} -body {
    set indexes [dict create sg13g2_dfrbp_1 [dict create setup $template]]
    list [lindex [betherm::constraint_grid::grow $indexes [dict create {sg13g2_dfrbp_1 setup 2} {0 1.01}] 4 5] 1] \
        [lindex [betherm::constraint_grid::grow $indexes [dict create {sg13g2_dfrbp_1 setup 2} {0 1.01}] 4 4] 1]
} -result {{{sg13g2_dfrbp_1 setup index_2 0.26748}} {}}

# CONVERGENCE ON MADE-UP SURFACES

test constraint-grid-converge-1 {a plane takes no point} -body {
    set indexes [dict create sg13g2_dfrbp_1 [dict create setup $template]]
    set outcome [betherm::constraint_grid::converge $indexes {surface_simulate flat lib} 10 0.8]
    list [dict get $outcome passes] [dict get $outcome indexes sg13g2_dfrbp_1 setup index_1]
} -result {1 {0.0186 0.51636 1.263 2.5074}}

test constraint-grid-converge-2 {a surface curved along the constrained slew takes points on index_1 alone} -body {
    set indexes [dict create sg13g2_dfrbp_1 [dict create setup $template]]
    set outcome [betherm::constraint_grid::converge $indexes {surface_simulate curved_constrained lib} 10 0.8]
    set index [dict get $outcome indexes sg13g2_dfrbp_1 setup]
    set worst 0
    foreach point [dict get $outcome points] {
        set worst [expr {max($worst, [betherm::constraint_grid::reach $point])}]
    }
    list [expr {[llength [dict get $index index_1]] > 4}] [dict get $index index_2] [expr {$worst <= 0.8}]
} -result {1 {0.0186 0.51636 1.263 2.5074} 1}

test constraint-grid-converge-3 {a surface that misses beyond the bound on a full axis leaves its table out} -body {
    set indexes [dict create sg13g2_dfrbp_1 [dict create setup $template]]
    set outcome [betherm::constraint_grid::converge $indexes {surface_simulate curved_both lib} 5 0.8 5]
    set verdict [betherm::constraint_grid::verdict [dict get $outcome points]]
    list [llength [dict get $outcome indexes sg13g2_dfrbp_1 setup index_1]] [dict keys [dict get $verdict left_out]]
} -result {5 lib}

test constraint-grid-pulse-1 {a pulse width's one axis takes points where it bows} -body {
    set indexes [dict create sg13g2_dfrbp_1 [dict create pulse {index_1 {0.0186 0.51636 1.263 2.5074}}]]
    set outcome [betherm::constraint_grid::converge $indexes {surface_simulate curved_constrained lib} 10 0.8]
    expr {[llength [dict get $outcome indexes sg13g2_dfrbp_1 pulse index_1]] > 4}
} -result 1

# VERDICT

foreach {order first second} {1 {0.06 3e-12} {0.10 2.5e-12} 2 {0.10 2.5e-12} {0.06 3e-12}} {
    test constraint-grid-nearest-$order "the point nearest the bound is picked whichever comes first, order $order" -body {
        set points [list [point centre 0 0 {*}$first] [point centre 1 1 {*}$second]]
        set verdict [betherm::constraint_grid::verdict $points]
        set nearest [dict get $verdict nearest {lib sg13g2_dfrbp_1 setup}]
        list [dict get $nearest miss] [dict size [dict get $verdict left_out]]
    } -result {0.10 1}
}

test constraint-grid-verdict-1 {a point just within the bound keeps its table and one just past leaves it out} -body {
    list [dict size [dict get [betherm::constraint_grid::verdict [list [point centre 0 0 0.0499 5e-12]]] left_out]] \
        [dict size [dict get [betherm::constraint_grid::verdict [list [point centre 0 0 0.0501 5e-12]]] left_out]] \
        [dict size [dict get [betherm::constraint_grid::verdict [list [point centre 0 0 0.20 1.99e-12]]] left_out]] \
        [dict size [dict get [betherm::constraint_grid::verdict [list [point centre 0 0 0.20 2.01e-12]]] left_out]]
} -result {0 1 0 1}

# LISTED POINTS

test constraint-grid-listed-1 {a listed point that is garbled, lacks a key or sits at no slew fails} -body {
    set found {}
    foreach point {{library l cell c table t at} {library l cell c table t} {library l cell c table t at {0.2 -1}}} {
        catch {betherm::constraint_grid::listed_point $point} message
        lappend found $message
    }
    set found
} -result {{garbled point between grid points: library l cell c table t at} {point between grid points has no at: library l cell c table t} {point between grid points at '0.2 -1', not one or two positive numbers}}

test constraint-grid-listed-2 {a predicted library takes the points of its 25 C anchor, and a library with none fails} -body {
    set listed [list {library betherm_typ_1p20V_25C cell c table t at {0.2 0.3}} {library betherm_typ_1p20V_m40C cell c table t at {0.4 0.3}}]
    list [betherm::constraint_grid::points_of betherm_typ_1p20V_60C $listed] \
        [catch {betherm::constraint_grid::points_of betherm_slow_1p08V_60C $listed} message] $message
} -result {{{library betherm_typ_1p20V_60C cell c table t at {0.2 0.3}}} 1 {no point between grid points is listed for betherm_slow_1p08V_60C or its anchor betherm_slow_1p08V_25C}}

test constraint-grid-listed-3 {with no list the check fails} -setup {
    set kept $betherm::constraint_grids::between
    unset betherm::constraint_grids::between
} -body {
    betherm::constraint_grid::between_check {betherm_typ_1p20V_25C} 1
} -cleanup {
    set betherm::constraint_grids::between $kept
} -returnCodes error -result {no list of points between constraint grid points in lib/betherm/constraint_grids.tcl}

test constraint-grid-index-1 {a table with no frozen index fails} -body {
    betherm::constraint_grid::index nokit_dff [lindex [betherm::constraint::constraints [betherm::cells::describe sg13g2_dfrbp_1]] 0]
} -returnCodes error -result {nokit_dff setup_rising_D_rise_constraint has no frozen constraint index in lib/betherm/constraint_grids.tcl; run bin/betherm constraint-grid}

test constraint-grid-slews-1 {a table's deck runs index_2 as related and index_1 as constrained slews, a pulse width its one axis} -body {
    set constraints [betherm::constraint::constraints [betherm::cells::describe sg13g2_dfrbp_1]]
    list [betherm::constraint::slews {index_1 {0.1 0.2} index_2 {0.3 0.4 0.5}} [lindex $constraints 0]] \
        [betherm::constraint::slews {index_1 {0.1 0.2}} [lindex $constraints end]] \
        [betherm::constraint::table_name [lindex $constraints end]]
} -result {{{0.3 0.4 0.5} {0.1 0.2}} {{0.1 0.2} 0.1} min_pulse_width_RESET_B_fall_constraint}

test constraint-grid-left-out-1 {a table left out is listed under its pin, related pin, type and group} -setup {
    set kept $betherm::constraint_grids::left_out
    set betherm::constraint_grids::left_out {lib {sg13g2_dfrbp_1 {hold_rising_D_fall_constraint {misses}}}}
} -body {
    list [betherm::constraint_grid::parts_left_out lib sg13g2_dfrbp_1] [betherm::constraint_grid::parts_left_out other sg13g2_dfrbp_1]
} -cleanup {
    set betherm::constraint_grids::left_out $kept
} -result {{D.CLK.hold_rising.fall_constraint misses} {}}

cleanupTests
