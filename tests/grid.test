source [file join [file dirname [file normalize [info script]]] common.tcl]

# MADE-UP ARCS
# A record of sg13g2_inv_1 A to Y as the simulate prefix returns it. Each measured kind is a
# multiple of the surface, in ps, and the output settles on its rail at both window ends.
proc surface_values {surface rows columns} {
    set values {}
    foreach x $rows i [betherm::table::iota [llength $rows]] {
        foreach y $columns j [betherm::table::iota [llength $columns]] {
            foreach kind {delay_first slew_first delay_second slew_second} factor {1.0 1.5 0.8 1.2} {
                dict set values ${kind}_${i}_$j [expr {$factor * [{*}$surface $x $y] * 1e-12}]
            }
            dict set values settled_first_${i}_$j 0.0
            dict set values settled_second_${i}_$j 1.2
        }
    }
    return $values
}

proc arc_record {library cell index surface} {
    set record [dict create library $library cell $cell arc A-Y state A_Y vdd 1.2 derate 1.0 edges {fall rise}]
    foreach {table rows columns} [betherm::grid::shapes [dict get $index slews] [dict get $index loads]] {
        dict set record $table [surface_values $surface $rows $columns]
    }
    return $record
}

# Points inside the screened cells of a surface
proc inside_of {surface indexes screened} {
    set found {}
    dict for {key cells} $screened {
        set cell [lindex $key 1]
        foreach item $cells {
            lassign $item i j
            dict set found $key $item [surface_values $surface \
                [betherm::grid::shares_of [dict get $indexes $cell slews] $i] \
                [betherm::grid::shares_of [dict get $indexes $cell loads] $j]]
        }
    }
    return $found
}

# Simulate prefix over made-up arcs; each call's load indexes go to ::calls, and each call
# for points inside cells adds its cells to ::screened
proc simulated {libraries surface indexes {screened {}}} {
    if {[dict size $screened]} {
        lappend ::screened $screened
        return [inside_of $surface $indexes $screened]
    }
    lappend ::calls [dict map {cell index} $indexes {dict get $index loads}]
    set records {}
    foreach library $libraries {
        dict for {cell index} $indexes {
            lappend records [arc_record $library $cell $index $surface]
        }
    }
    return $records
}

# Bilinear but for a bend past a load of 1, so the interval 1 to 2 misses, and after its
# split only the lower half (2.44% at slew 0) still misses 2%; the upper half misses 1.92%.
# Its corners all differ.
proc bent {x y} {
    expr {10.0 + $x + 2 * $y + $x * $y + ($y > 1 ? 5.0 * ($y - 1) ** 2 : 0.0)}
}

# Bilinear, 80 at the load midpoint (slew 0, load 1.5)
proc plane {scale x y} {
    expr {$scale * (20.0 + 10 * $x + 40 * $y + 5 * $x * $y)}
}

# One arc of betherm_typ_1p20V_25C whose cell_fall midpoint at slew 0, load 1.5 misses by
# share and by error ps: the plane is scaled so that it interpolates there to
# error (1 + share) / share, and the simulated entry lies error below that
proc bumped {share error indexes {screened {}}} {
    if {[dict size $screened]} {
        error "no cell of the bumped arc misses at its centre"
    }
    set expected [expr {$error * (1 + $share) / $share}]
    set record [arc_record betherm_typ_1p20V_25C sg13g2_inv_1 [dict get $indexes sg13g2_inv_1] \
        [list plane [expr {$expected / 80.0}]]]
    dict set record axis2 delay_first_0_1 [expr {($expected - $error) * 1e-12}]
    list $record
}

set small {sg13g2_inv_1 {slews {0 1} loads {0 1 2}}}

proc judged_bump {share error} {
    set outcome [betherm::grid::converge $::small [list bumped $share $error] 3 3]
    betherm::grid::verdict [dict get $outcome points]
}

proc point {library arc axis interval miss error} {
    dict create library $library cell sg13g2_nor3_2 arc $arc state ${arc}_state kind cell_rise place axis axis $axis points 4 \
        interval $interval low [lindex {0.1 0.2 0.4} $interval] high [lindex {0.2 0.4 0.8} $interval] \
        miss $miss error $error
}

proc read_text {file} {
    set stream [open $file]
    set text [read $stream]
    close $stream
    return $text
}

# REFINEMENT LOOP

test grid-loop-1 {a split interval's halves are simulated again, and the half that still misses is split} -setup {
    set calls {}
} -body {
    set outcome [betherm::grid::converge $small [list simulated betherm_typ_1p20V_25C bent] 10]
    list $calls [dict get $outcome indexes] [dict get $outcome passes] [dict get $outcome points]
} -result {{{sg13g2_inv_1 {0 1 2}} {sg13g2_inv_1 {0 1 1.5 2}} {sg13g2_inv_1 {0 1 1.25 1.5 2}}} {sg13g2_inv_1 {slews {0 1} loads {0 1 1.25 1.5 2}}} 3 {}}

test grid-loop-2 {a grid already within 2% is simulated once and kept} -setup {
    set calls {}
} -body {
    set outcome [betherm::grid::converge $small [list simulated betherm_typ_1p20V_25C {plane 1.0}] 10]
    list [llength $calls] [dict get $outcome indexes] [dict get $outcome points]
} -result {1 {sg13g2_inv_1 {slews {0 1} loads {0 1 2}}} {}}

test grid-loop-3 {at the most points the half that still misses stays, and within the bound it is reported} -setup {
    set calls {}
} -body {
    set outcome [betherm::grid::converge $small [list simulated betherm_typ_1p20V_25C bent] 4]
    set verdict [betherm::grid::verdict [dict get $outcome points]]
    list [llength $calls] [dict get $outcome indexes sg13g2_inv_1 loads] [dict get $verdict left_out] \
        [dict get $verdict lines]
} -result {2 {0 1 1.5 2} {} {{within bound: betherm_typ_1p20V_25C sg13g2_inv_1 A-Y, load axis 1 to 1.5 pF, fall_transition misses by 2.44% (0.47 ps)} {within bound: betherm_typ_1p20V_25C sg13g2_inv_1 A-Y, 1 cell past 2.00%, the nearest the bound cell 0 to 1 ns by 1 to 1.5 pF, fall_transition misses by 2.32% (0.47 ps) at 0.3 ns and 1.25 pF, slew part 0.00%, load part 2.44%}}}

test grid-loop-4 {a miss in one library refines the index that all libraries share} -setup {
    set calls {}
} -body {
    proc mixed {indexes {screened {}}} {
        if {[dict size $screened]} {
            return [inside_of bent $indexes $screened]
        }
        set records [simulated betherm_typ_1p20V_m40C {plane 1.0} $indexes]
        concat $records [simulated betherm_typ_1p20V_125C bent $indexes]
    }
    dict get [betherm::grid::converge $small mixed 10] indexes sg13g2_inv_1 loads
} -cleanup {
    rename mixed {}
} -result {0 1 1.25 1.5 2}

test grid-limit-1 {a midpoint just past 2% is a miss, one just short of it is not} -body {
    set past [betherm::grid::misses $small [bumped 0.0201 1.0 $small]]
    list [llength $past] [dict get [lindex $past 0] interval] [format %.4f [dict get [lindex $past 0] miss]] \
        [betherm::grid::misses $small [bumped 0.0199 1.0 $small]]
} -result {1 1 0.0201 {}}

# WORST OF SEVERAL MISSES

test grid-grow-1 {with room for one point the interval with the worst miss of any library gets it, in both orders} -body {
    set index {sg13g2_nor3_2 {slews {0 1} loads {0.1 0.2 0.4}}}
    set points [list [point betherm_typ_1p20V_m40C B-Y 2 0 0.03 1e-12] [point betherm_typ_1p20V_125C B-Y 2 0 0.06 1e-12] \
                     [point betherm_typ_1p20V_m40C B-Y 2 1 0.04 1e-12]]
    list [dict get [lindex [betherm::grid::grow $index $points 4] 0] sg13g2_nor3_2 loads] \
         [dict get [lindex [betherm::grid::grow $index [lreverse $points] 4] 0] sg13g2_nor3_2 loads]
} -result {{0.1 0.15 0.2 0.4} {0.1 0.15 0.2 0.4}}

test grid-verdict-1 {an interval within the bound is reported by its worst miss, in both orders} -body {
    set points [list [point betherm_typ_1p20V_25C B-Y 2 1 0.03 1.0e-12] [point betherm_typ_1p20V_25C B-Y 2 1 0.04 0.5e-12]]
    list [dict get [betherm::grid::verdict $points] lines] [dict get [betherm::grid::verdict [lreverse $points]] lines]
} -result {{{within bound: betherm_typ_1p20V_25C sg13g2_nor3_2 B-Y, load axis 0.2 to 0.4 pF, cell_rise misses by 4.00% (0.50 ps)}} {{within bound: betherm_typ_1p20V_25C sg13g2_nor3_2 B-Y, load axis 0.2 to 0.4 pF, cell_rise misses by 4.00% (0.50 ps)}}}

test grid-verdict-2 {an arc left out gives its worst miss as the reason, in both orders} -body {
    set points [list [point betherm_typ_1p20V_25C C-Y 1 0 0.06 3e-12] [point betherm_typ_1p20V_25C C-Y 2 2 0.09 2.5e-12]]
    list [dict get [betherm::grid::verdict $points] left_out] [dict get [betherm::grid::verdict [lreverse $points]] left_out]
} -result [lrepeat 2 {betherm_typ_1p20V_25C {sg13g2_nor3_2 {C-Y {load axis 0.4 to 0.8 pF, cell_rise misses by 9.00% (2.50 ps), beyond 5.00% and 2.00 ps with 4 points on the axis}}}}]

test grid-verdict-3 {of equal misses the larger error is the worst, in both orders} -body {
    set points [list [point betherm_typ_1p20V_25C A-Y 1 0 0.06 3e-12] [point betherm_typ_1p20V_25C A-Y 1 1 0.06 4e-12]]
    lmap order [list $points [lreverse $points]] {
        dict get [betherm::grid::verdict $order] left_out betherm_typ_1p20V_25C sg13g2_nor3_2 A-Y
    }
} -result [lrepeat 2 {slew axis 0.2 to 0.4 ns, cell_rise misses by 6.00% (4.00 ps), beyond 5.00% and 2.00 ps with 4 points on the axis}]

test grid-verdict-4 {an arc left out has no line within the bound, and other arcs keep theirs} -body {
    set points [list [point betherm_typ_1p20V_25C A-Y 1 0 0.03 1e-12] [point betherm_typ_1p20V_25C A-Y 2 1 0.07 3e-12] \
                     [point betherm_typ_1p20V_25C B-Y 1 0 0.03 1e-12]]
    dict get [betherm::grid::verdict $points] lines
} -result {{left out: betherm_typ_1p20V_25C sg13g2_nor3_2 A-Y, load axis 0.2 to 0.4 pF, cell_rise misses by 7.00% (3.00 ps), beyond 5.00% and 2.00 ps with 4 points on the axis} {within bound: betherm_typ_1p20V_25C sg13g2_nor3_2 B-Y, slew axis 0.1 to 0.2 ns, cell_rise misses by 3.00% (1.00 ps)}}

# BOUND AT THE MOST POINTS: 5% OR 2 PS, WHICHEVER IS LARGER

test grid-bound-1 {a miss just past 5% and well past 2 ps leaves the arc out} -body {
    dict get [judged_bump 0.0501 3.0] left_out
} -result {betherm_typ_1p20V_25C {sg13g2_inv_1 {A-Y {load axis 1 to 2 pF, cell_fall misses by 5.01% (3.00 ps), beyond 5.00% and 2.00 ps with 3 points on the axis}}}}

test grid-bound-2 {a miss just short of 5% is reported and the arc stays} -body {
    judged_bump 0.0499 3.0
} -result {left_out {} lines {{within bound: betherm_typ_1p20V_25C sg13g2_inv_1 A-Y, load axis 1 to 2 pF, cell_fall misses by 4.99% (3.00 ps)}}}

test grid-bound-3 {a miss of 8% just past 2 ps leaves the arc out} -body {
    dict get [judged_bump 0.08 2.01] left_out
} -result {betherm_typ_1p20V_25C {sg13g2_inv_1 {A-Y {load axis 1 to 2 pF, cell_fall misses by 8.00% (2.01 ps), beyond 5.00% and 2.00 ps with 3 points on the axis}}}}

test grid-bound-4 {a miss of 8% just short of 2 ps is reported and the arc stays} -body {
    judged_bump 0.08 1.99
} -result {left_out {} lines {{within bound: betherm_typ_1p20V_25C sg13g2_inv_1 A-Y, load axis 1 to 2 pF, cell_fall misses by 8.00% (1.99 ps)}}}

test grid-bound-5 {an arc left out goes into grids.tcl and a pending row; one within the bound does neither} -setup {
    set folder [scratch grid_bound]
    set child [interp create]
} -body {
    set out [judged_bump 0.0501 3.0]
    set kept [judged_bump 0.0499 3.0]
    betherm::pending::record betherm_typ_1p20V_25C {sg13g2_inv_1} {} {} \
        [dict get [dict get $out left_out] betherm_typ_1p20V_25C]
    set file [file join $folder grids.tcl]
    betherm::grid::write $file $small [dict get $out left_out]
    $child eval [list lappend auto_path [file join $betherm::root lib]]
    $child eval {package require betherm}
    $child eval [list source $file]
    set rows [betherm::pending::rows [betherm::pending::file]]
    list [dict get $kept left_out] \
        [$child eval {betherm::grid::left_out betherm_typ_1p20V_25C sg13g2_inv_1}] \
        [$child eval {betherm::grid::left_out betherm_typ_1p20V_m40C sg13g2_inv_1}] \
        [$child eval {dict get $betherm::grids::loads sg13g2_inv_1}] \
        [lmap row $rows {lrange $row 0 1}] \
        [dict get [betherm::pending::judge [betherm::pending::file] {}] accepted]
} -cleanup {
    interp delete $child
} -result {{} {A-Y {load axis 1 to 2 pF, cell_fall misses by 5.01% (3.00 ps), beyond 5.00% and 2.00 ps with 3 points on the axis}} {} {0 1 2} {{liberty:sg13g2_inv_1/typ_1p20V_25C/A-Y/present {left out of betherm_typ_1p20V_25C, load axis 1 to 2 pF, cell_fall misses by 5.01% (3.00 ps), beyond 5.00% and 2.00 ps with 3 points on the axis}}} {liberty:sg13g2_inv_1/typ_1p20V_25C/A-Y/present left_out}}

# SETTLED, MISSING AND GARBLED ENTRIES

test grid-settled-1 {an output 1.01% of the supply off its rail at a load midpoint fails, naming the entry} -body {
    set record [arc_record betherm_typ_1p20V_25C sg13g2_inv_1 [dict get $small sg13g2_inv_1] bent]
    dict set record axis2 settled_first_0_1 0.01212
    betherm::grid::misses $small [list $record]
} -returnCodes error -result {betherm_typ_1p20V_25C sg13g2_inv_1 A_Y load midpoint entry 0 1: output at 0.01212 V, not settled at the end of the first window}

test grid-settled-2 {an output 0.99% of the supply off its rail is settled} -body {
    set record [arc_record betherm_typ_1p20V_25C sg13g2_inv_1 [dict get $small sg13g2_inv_1] {plane 1.0}]
    dict set record axis2 settled_first_0_1 0.01188
    dict set record grid settled_second_1_2 1.18812
    betherm::grid::misses $small [list $record]
} -result {}

test grid-settled-3 {an output off its rail at the end of the second window at a grid point fails} -body {
    set record [arc_record betherm_typ_1p20V_25C sg13g2_inv_1 [dict get $small sg13g2_inv_1] {plane 1.0}]
    dict set record grid settled_second_1_2 0.6
    betherm::grid::misses $small [list $record]
} -returnCodes error -result {betherm_typ_1p20V_25C sg13g2_inv_1 A_Y grid entry 1 2: output at 0.6 V, not settled at the end of the second window}

test grid-settled-4 {an entry with no settled level fails} -body {
    set record [arc_record betherm_typ_1p20V_25C sg13g2_inv_1 [dict get $small sg13g2_inv_1] {plane 1.0}]
    dict unset record axis1 settled_second_0_2
    betherm::grid::misses $small [list $record]
} -returnCodes error -result {betherm_typ_1p20V_25C sg13g2_inv_1 A_Y slew midpoint entry 0 2: no settled_second}

test grid-garbled-1 {a missing midpoint table fails} -body {
    set record [arc_record betherm_typ_1p20V_25C sg13g2_inv_1 [dict get $small sg13g2_inv_1] {plane 1.0}]
    dict unset record axis2
    betherm::grid::misses $small [list $record]
} -returnCodes error -match glob -result {grid simulation record has no axis2: *}

test grid-garbled-2 {a midpoint table missing one entry fails} -body {
    set record [arc_record betherm_typ_1p20V_25C sg13g2_inv_1 [dict get $small sg13g2_inv_1] {plane 1.0}]
    dict unset record axis2 slew_second_1_0
    betherm::grid::misses $small [list $record]
} -returnCodes error -result {betherm_typ_1p20V_25C sg13g2_inv_1 A_Y load midpoint entry 1 0: no slew_second}

test grid-garbled-3 {a garbled midpoint entry fails} -body {
    set record [arc_record betherm_typ_1p20V_25C sg13g2_inv_1 [dict get $small sg13g2_inv_1] {plane 1.0}]
    dict set record axis1 delay_first_0_1 1.2e-11s
    betherm::grid::misses $small [list $record]
} -returnCodes error -result {betherm_typ_1p20V_25C sg13g2_inv_1 A_Y slew midpoint entry 0 1: delay_first is '1.2e-11s', not a number}

test grid-garbled-4 {a midpoint table that is no dict fails} -body {
    set record [arc_record betherm_typ_1p20V_25C sg13g2_inv_1 [dict get $small sg13g2_inv_1] {plane 1.0}]
    dict set record axis2 {delay_first_0_0 1e-11 delay_first_0_1}
    betherm::grid::misses $small [list $record]
} -returnCodes error -result {betherm_typ_1p20V_25C sg13g2_inv_1 A_Y load midpoint table is garbled: delay_first_0_0 1e-11 delay_first_0_1}

test grid-garbled-5 {a simulation that returns nothing fails} -body {
    betherm::grid::converge $small {apply {indexes {}}} 10
} -returnCodes error -result {the grid simulation returned no arc}

test grid-garbled-6 {a cell with no arc in a library fails} -body {
    set indexes [dict merge $small {sg13g2_nand2_1 {slews {0 1} loads {0 1 2}}}]
    set record [arc_record betherm_typ_1p20V_25C sg13g2_inv_1 [dict get $small sg13g2_inv_1] {plane 1.0}]
    betherm::grid::misses $indexes [list $record]
} -returnCodes error -result {the grid simulation returned no arc of sg13g2_nand2_1 in betherm_typ_1p20V_25C}

# POINTS INSIDE TABLE CELLS

# A bilinear plane whose centre entry of cell 0 0 lies share below the interpolation, so only
# that cell misses, and by share exactly
proc centre_bumped {share indexes {screened {}}} {
    set record [arc_record betherm_typ_1p20V_25C sg13g2_inv_1 [dict get $indexes sg13g2_inv_1] {plane 1.0}]
    set expected [expr {[plane 1.0 0.5 0.5] * 1e-12}]
    if {[dict size $screened]} {
        set inside [dict get [inside_of {plane 1.0} $indexes $screened] [betherm::grid::record_key $record]]
        dict set inside {0 0} delay_first_2_2 [expr {$expected / (1 + $share)}]
        return [dict create [betherm::grid::record_key $record] $inside]
    }
    dict set record centre delay_first_0_0 [expr {$expected / (1 + $share)}]
    list $record
}

# Curved along the slew only, by curve, and along the load by a tenth of that; every corner
# differs
proc curved {curve x y} {
    expr {20.0 + 10 * $x + 40 * $y + 5 * $x * $y + $curve * 10 * ($x - $x ** 2) + $curve * ($y - $y ** 2 / 2)}
}

proc cell_point {library arc axis interval miss error} {
    dict create library $library cell sg13g2_nor3_2 arc $arc state ${arc}_state kind cell_rise place cell \
        table_cell [list $interval 0] at {0.13 0.3} slews [list [lindex {0.1 0.2 0.4} $interval] [lindex {0.2 0.4 0.8} $interval]] \
        loads {0.1 0.2} parts {0.03 0.01} axis $axis points 4 interval $interval \
        low [lindex {0.1 0.2 0.4} $interval] high [lindex {0.2 0.4 0.8} $interval] miss $miss error $error
}

test grid-cell-1 {a centre just past 2% is judged inside the cell and reported; one just short of it is neither} -setup {
    set screened {}
} -body {
    # The plane is 46.25 ps at the centre, simulated 2.01% below: 46.25 - 46.25 / 1.0201 = 0.91 ps
    set past [betherm::grid::judge $small [list centre_bumped 0.0201]]
    set short [betherm::grid::judge $small [list centre_bumped 0.0199]]
    set point [lindex $past 0]
    list [llength $past] [dict get $point place] [dict get $point axis] [format %.4f [dict get $point miss]] \
        [dict get $point at] $short [lindex [dict get [betherm::grid::verdict $past] lines] 0]
} -result {1 cell 0 0.0201 {0.5 0.5} {} {within bound: betherm_typ_1p20V_25C sg13g2_inv_1 A-Y, 1 cell past 2.00%, the nearest the bound cell 0 to 1 ns by 0 to 1 pF, cell_fall misses by 2.01% (0.91 ps) at 0.5 ns and 0.5 pF, slew part 0.00%, load part 0.00%}}

test grid-cell-2 {the worst point inside a cell counts, not its centre} -body {
    # The centre misses by 3%. The point at 0.3 ns and 0.3 pF interpolates to
    # 0.7 * 0.7 * 20 + 0.3 * 0.7 * 30 + 0.7 * 0.3 * 60 + 0.3 * 0.3 * 75 = 35.45 ps, simulated
    # 6% below: 35.45 - 35.45 / 1.06 = 2.007 ps
    proc sunk {indexes {screened {}}} {
        set record [lindex [centre_bumped 0.03 $indexes] 0]
        if {![dict size $screened]} {
            return [list $record]
        }
        set inside [dict get [inside_of {plane 1.0} $indexes $screened] [betherm::grid::record_key $record]]
        dict set inside {0 0} delay_first_0_0 [expr {35.45e-12 / 1.06}]
        return [dict create [betherm::grid::record_key $record] $inside]
    }
    set point [lindex [betherm::grid::judge $small sunk] 0]
    list [format %.4f [dict get $point miss]] [format %.3f [expr {[dict get $point error] * 1e12}]] [dict get $point at]
} -cleanup {
    rename sunk {}
} -result {0.0600 2.007 {0.3 0.3}}

# Cell 0 0 of a bilinear surface with two points inside it off: the one at 0.3 of both
# intervals by first_share and the centre by last_share
proc two_points {surface first_share last_share indexes {screened {}}} {
    set record [arc_record betherm_typ_1p20V_25C sg13g2_inv_1 [dict get $indexes sg13g2_inv_1] $surface]
    set centre [expr {[{*}$surface 0.5 0.5] * 1e-12 / (1 + $last_share)}]
    if {[dict size $screened]} {
        set inside [dict get [inside_of $surface $indexes $screened] [betherm::grid::record_key $record]]
        dict set inside {0 0} delay_first_0_0 [expr {[{*}$surface 0.3 0.3] * 1e-12 / (1 + $first_share)}]
        dict set inside {0 0} delay_first_2_2 $centre
        return [dict create [betherm::grid::record_key $record] $inside]
    }
    dict set record centre delay_first_0_0 $centre
    list $record
}

proc rising {x y} {
    expr {10.0 + 100 * $x * $y}
}

proc falling {x y} {
    expr {100.0 - 320 * $x * $y}
}

test grid-cell-4 {a point inside a cell beyond the bound counts over one of larger share within it, first or last} -body {
    # rising: 9% of 19 ps at 0.3, 0.3 is 1.57 ps, within; 7% of 35 ps at the centre is
    # 2.29 ps, beyond. falling: 7% of 71.2 ps at 0.3, 0.3 is 4.66 ps, beyond; 9% of 20 ps
    # at the centre is 1.65 ps, within.
    lmap case {{rising 0.09 0.07} {falling 0.07 0.09}} {
        set points [betherm::grid::judge $small [list two_points {*}$case]]
        dict get [betherm::grid::verdict $points] left_out betherm_typ_1p20V_25C sg13g2_inv_1 A-Y
    }
} -result {{cell 0 to 1 ns by 0 to 1 pF, cell_fall misses by 7.00% (2.29 ps) at 0.5 ns and 0.5 pF, slew part 0.00%, load part 0.00%, beyond 5.00% and 2.00 ps with no axis part past 2.00%} {cell 0 to 1 ns by 0 to 1 pF, cell_fall misses by 7.00% (4.66 ps) at 0.3 ns and 0.3 pF, slew part 0.00%, load part 0.00%, beyond 5.00% and 2.00 ps with no axis part past 2.00%}}

test grid-cell-3 {a cell's miss goes only to the axis whose own part exceeds 2%} -setup {
    set calls {}
} -body {
    set records [simulated betherm_typ_1p20V_25C {curved 0.8} $small]
    set found [betherm::grid::screen $small $records]
    set points [betherm::grid::judge $small [list simulated betherm_typ_1p20V_25C {curved 0.8}]]
    set cells [lmap point $points {expr {[dict get $point place] eq "cell" ? [dict get $point axis] : [continue]}}]
    set parts [dict get [lindex [lmap point $points {expr {[dict get $point place] eq "cell" ? $point : [continue]}}] 0] parts]
    list $found [lsort -unique $cells] [expr {[lindex $parts 0] > 0.02}] [expr {[lindex $parts 1] < 0.02}] \
        [dict get [betherm::grid::converge $small [list simulated betherm_typ_1p20V_25C {curved 0.8}] 10] indexes]
} -result {{{betherm_typ_1p20V_25C sg13g2_inv_1 A_Y} {{0 0} {0 1}}} 1 1 1 {sg13g2_inv_1 {slews {0 0.25 0.5 1} loads {0 1 2}}}}

# Cell 0 0 of the plane misses by 4% at its centre, its slew midpoints at both its loads by
# slew_share and its load midpoints at both its slews by load_share
proc parted {slew_share load_share indexes {screened {}}} {
    set record [arc_record betherm_typ_1p20V_25C sg13g2_inv_1 [dict get $indexes sg13g2_inv_1] {plane 1.0}]
    set centre [expr {[plane 1.0 0.5 0.5] * 1e-12 / 1.04}]
    if {[dict size $screened]} {
        set inside [dict get [inside_of {plane 1.0} $indexes $screened] [betherm::grid::record_key $record]]
        dict set inside {0 0} delay_first_2_2 $centre
        return [dict create [betherm::grid::record_key $record] $inside]
    }
    foreach {table at x y share} [list axis1 0_0 0.5 0 $slew_share axis1 0_1 0.5 1 $slew_share \
                                       axis2 0_0 0 0.5 $load_share axis2 1_0 1 0.5 $load_share] {
        dict set record $table delay_first_$at [expr {[plane 1.0 $x $y] * 1e-12 / (1 + $share)}]
    }
    dict set record centre delay_first_0_0 $centre
    list $record
}

test grid-part-1 {a part just past 2% takes the cell's point and one just short of it does not, the axes in both orders} -body {
    lmap shares {{0.0201 0.0199} {0.0199 0.0201}} {
        set points [betherm::grid::judge $small [list parted {*}$shares]]
        lsort -unique [lmap point $points {expr {[dict get $point place] eq "cell" ? [dict get $point axis] : [continue]}}]
    }
} -result {1 2}

test grid-grow-2 {with room for one point two cells of unequal miss give the worse one's interval, in both orders} -body {
    set index {sg13g2_nor3_2 {slews {0.1 0.2 0.4 0.8} loads {0.1 0.2}}}
    set points [list [cell_point betherm_typ_1p20V_m40C B-Y 1 0 0.03 1e-12] [cell_point betherm_typ_1p20V_125C B-Y 1 2 0.045 1e-12]]
    lmap order [list $points [lreverse $points]] {
        dict get [lindex [betherm::grid::grow $index $order 5 5] 0] sg13g2_nor3_2 slews
    }
} -result {{0.1 0.2 0.4 0.6 0.8} {0.1 0.2 0.4 0.6 0.8}}

test grid-grow-3 {a cell with no axis part past 2% adds no point} -body {
    set index {sg13g2_nor3_2 {slews {0.1 0.2 0.4 0.8} loads {0.1 0.2}}}
    set point [dict merge [cell_point betherm_typ_1p20V_25C B-Y 0 0 0.06 3e-12] {points 0}]
    list [betherm::grid::grow $index [list $point] 10 16] [dict get [betherm::grid::verdict [list $point]] left_out]
} -result {{{sg13g2_nor3_2 {slews {0.1 0.2 0.4 0.8} loads {0.1 0.2}}} 0} {betherm_typ_1p20V_25C {sg13g2_nor3_2 {B-Y {cell 0.1 to 0.2 ns by 0.1 to 0.2 pF, cell_rise misses by 6.00% (3.00 ps) at 0.13 ns and 0.3 pF, slew part 3.00%, load part 1.00%, beyond 5.00% and 2.00 ps with no axis part past 2.00%}}}}}

test grid-nearest-1 {of two cells the one nearer the bound is reported, not the larger share, in both orders} -body {
    # 40% of 0.5 ps reaches 0.25 of the bound, 4% of 3 ps reaches 0.8 of it
    set large [dict merge [cell_point betherm_typ_1p20V_25C B-Y 1 0 0.40 0.5e-12] {table_cell {0 0}}]
    set near [dict merge [cell_point betherm_typ_1p20V_25C B-Y 1 1 0.04 3e-12] {table_cell {1 0}}]
    lmap order [list [list $large $near] [list $near $large]] {
        list [betherm::grid::worst_lines $order] [lindex [dict get [betherm::grid::verdict $order] lines] 0]
    }
} -result [lrepeat 2 {{{nearest the bound inside a cell: betherm_typ_1p20V_25C sg13g2_nor3_2 B-Y, cell 0.2 to 0.4 ns by 0.1 to 0.2 pF, cell_rise misses by 4.00% (3.00 ps) at 0.13 ns and 0.3 pF, slew part 3.00%, load part 1.00%}} {within bound: betherm_typ_1p20V_25C sg13g2_nor3_2 B-Y, 2 cells past 2.00%, the nearest the bound cell 0.2 to 0.4 ns by 0.1 to 0.2 pF, cell_rise misses by 4.00% (3.00 ps) at 0.13 ns and 0.3 pF, slew part 3.00%, load part 1.00%}}]

# PAST 10 POINTS

set ten {sg13g2_inv_1 {slews {0 1} loads {0 1 2 3 4 5 6 7 8 9}}}

test grid-past-1 {a miss beyond the bound at 10 points takes an eleventh; one within it does not} -body {
    set beyond [betherm::grid::grow $ten [betherm::grid::misses $ten [bumped 0.0501 3.0 $ten]] 10 16]
    set within [betherm::grid::grow $ten [betherm::grid::misses $ten [bumped 0.0499 3.0 $ten]] 10 16]
    list [dict get [lindex $beyond 0] sg13g2_inv_1 loads] [lindex $within 1]
} -result {{0 1 1.5 2 3 4 5 6 7 8 9} 0}

test grid-past-2 {a miss still beyond the bound at 16 points leaves the arc out} -body {
    proc sticky {indexes {screened {}}} {
        bumped 0.0501 3.0 $indexes
    }
    set outcome [betherm::grid::converge $ten sticky 10 16]
    list [llength [dict get $outcome indexes sg13g2_inv_1 loads]] [dict get $outcome passes] \
        [dict get [betherm::grid::verdict [dict get $outcome points]] left_out]
} -cleanup {
    rename sticky {}
} -result {16 7 {betherm_typ_1p20V_25C {sg13g2_inv_1 {A-Y {load axis 1 to 1.0156 pF, cell_fall misses by 20.83% (12.47 ps), beyond 5.00% and 2.00 ps with 16 points on the axis}}}}}

# MISSING AND GARBLED POINTS INSIDE CELLS

test grid-inside-1 {a missing centre entry fails} -body {
    set record [arc_record betherm_typ_1p20V_25C sg13g2_inv_1 [dict get $small sg13g2_inv_1] {plane 1.0}]
    dict unset record centre delay_second_0_1
    betherm::grid::misses $small [list $record]
} -returnCodes error -result {betherm_typ_1p20V_25C sg13g2_inv_1 A_Y cell centre entry 0 1: no delay_second}

test grid-inside-2 {a cell that misses at its centre with no point inside simulated fails} -body {
    betherm::grid::misses $small [centre_bumped 0.03 $small]
} -returnCodes error -result {betherm_typ_1p20V_25C sg13g2_inv_1 A_Y cell 0 0 misses at its centre, but no point inside it was simulated}

test grid-inside-3 {a garbled point inside a cell fails} -body {
    proc garbled {indexes {screened {}}} {
        if {![dict size $screened]} {
            return [centre_bumped 0.03 $indexes]
        }
        set inside [centre_bumped 0.03 $indexes $screened]
        dict set inside {betherm_typ_1p20V_25C sg13g2_inv_1 A_Y} {0 0} slew_second_1_2 0.3ns
        return $inside
    }
    betherm::grid::judge $small garbled
} -cleanup {
    rename garbled {}
} -returnCodes error -result {betherm_typ_1p20V_25C sg13g2_inv_1 A_Y inside cell 0 0 entry 1 2: slew_second is '0.3ns', not a number}

test grid-inside-4 {an inside simulation that returns no dict fails} -body {
    proc odd {indexes {screened {}}} {
        if {![dict size $screened]} {
            return [centre_bumped 0.03 $indexes]
        }
        return {one two three}
    }
    betherm::grid::judge $small odd
} -cleanup {
    rename odd {}
} -returnCodes error -result {garbled inside simulation: one two three}

test grid-inside-5 {a point inside a cell off its rail fails} -body {
    proc unsettled {indexes {screened {}}} {
        if {![dict size $screened]} {
            return [centre_bumped 0.03 $indexes]
        }
        set inside [centre_bumped 0.03 $indexes $screened]
        dict set inside {betherm_typ_1p20V_25C sg13g2_inv_1 A_Y} {0 0} settled_second_0_1 1.1
        return $inside
    }
    betherm::grid::judge $small unsettled
} -cleanup {
    rename unsettled {}
} -returnCodes error -result {betherm_typ_1p20V_25C sg13g2_inv_1 A_Y inside cell 0 0 entry 0 1: output at 1.1 V, not settled at the end of the second window}

test grid-inside-6 {the shares of an interval} -body {
    betherm::grid::shares_of {0.6408 1.263 1.8852} 0
} -result {0.82746 0.88968 0.9519}

# CI LIST OF POINTS INSIDE CELLS

# Pool stand-in: every grid job reads the plane over its rows and columns, and the entry
# ::inside_entry of the points' deck reads share below it on cell_rise, the second edge of
# sg13g2_inv_1 A to Y
set inside_entry 0_0
proc inside_pool {share jobs args} {
    set results {}
    foreach job $jobs {
        set name [dict get $job name]
        set slews [dict get $betherm::grids::slews sg13g2_inv_1]
        set loads [dict get $betherm::grids::loads sg13g2_inv_1]
        if {[string match */inside $name]} {
            set values [surface_values {plane 10.0} [dict get $job rows] [dict get $job columns]]
            set at delay_second_$::inside_entry
            dict set values $at [expr {[dict get $values $at] / (1 + $share)}]
        } else {
            set values [surface_values {plane 10.0} $slews $loads]
        }
        dict set results $name [dict create state done values $values reason "" seconds 1.5]
    }
    return $results
}

proc inside_run {share points} {
    set ::inside_share $share
    rename betherm::pool::run pool_run
    proc betherm::pool::run {jobs args} {
        inside_pool $::inside_share $jobs {*}$args
    }
    try {
        betherm::grid::inside_check {betherm_typ_1p20V_25C} 1 $points
    } finally {
        rename betherm::pool::run {}
        rename pool_run betherm::pool::run
    }
}

set listed {{library betherm_typ_1p20V_25C cell sg13g2_inv_1 arc A-Y state A_Y kind cell_rise slew 0.8897 load 0.01481}
            {library betherm_typ_1p20V_m40C cell sg13g2_inv_1 arc A-Y state A_Y kind cell_rise slew 0.9519 load 0.01679}}

test grid-ci-1 {a listed point just inside the bound passes, and only the named library's points run} -setup {
    scratch grid_ci
} -body {
    set outcome [inside_run 0.0499 $listed]
    list [dict get $outcome beyond] [lsearch -inline -glob [dict get $outcome lines] *cell_rise*] [lrange [dict get $outcome lines] end-1 end]
} -result {0 {within bound: betherm_typ_1p20V_25C sg13g2_inv_1 A-Y cell_rise at 0.8897 ns and 0.01481 pF, table 236.44 ps, ngspice 225.20 ps, misses by 4.99% (11.24 ps)} {{grid inside: 1 points, 0 measured kinds beyond 5.00% and 2.00 ps} {cost: 2 jobs, 3 job-seconds, a kept job counted at the seconds it took when it ran}}}

test grid-ci-2 {a listed point just past the bound is named} -setup {
    scratch grid_ci
} -body {
    set outcome [inside_run 0.0501 $listed]
    list [dict get $outcome beyond] [lsearch -inline -glob [dict get $outcome lines] *cell_rise*]
} -result {1 {beyond bound: betherm_typ_1p20V_25C sg13g2_inv_1 A-Y cell_rise at 0.8897 ns and 0.01481 pF, table 236.44 ps, ngspice 225.16 ps, misses by 5.01% (11.28 ps)}}

test grid-ci-8 {two points of one arc share a deck, the slower slew and smaller load of the pair read from their own entry, in both orders} -setup {
    scratch grid_ci
    set inside_entry 1_0
} -body {
    set pair {{library betherm_typ_1p20V_25C cell sg13g2_inv_1 arc A-Y state A_Y kind cell_rise slew 0.8897 load 0.01481}
              {library betherm_typ_1p20V_25C cell sg13g2_inv_1 arc A-Y state A_Y kind cell_rise slew 0.3 load 0.05}}
    lmap order [list $pair [lreverse $pair]] {
        set outcome [inside_run 0.0501 $order]
        list [dict get $outcome beyond] [lsearch -all -inline -glob [dict get $outcome lines] "beyond bound:*"] \
            [lindex [dict get $outcome lines] end]
    }
} -cleanup {
    set inside_entry 0_0
} -result [lrepeat 2 {1 {{beyond bound: betherm_typ_1p20V_25C sg13g2_inv_1 A-Y cell_rise at 0.8897 ns and 0.01481 pF, table 236.44 ps, ngspice 225.16 ps, misses by 5.01% (11.28 ps)}} {cost: 2 jobs, 3 job-seconds, a kept job counted at the seconds it took when it ran}}]

test grid-cost-1 {a job listed in two passes counts once, a kept one at its recorded seconds, and one with no record is named} -body {
    betherm::grid::reset_cost
    set results {a {state done seconds 2.5 cost 2.5 log /cache/one.log} b {state done seconds 0 cost 4.5 log /cache/two.log}}
    betherm::grid::finished $results
    betherm::grid::finished $results
    betherm::grid::finished {c {state done seconds 0 cost "" log /cache/three.log}}
    betherm::grid::cost_line
} -result {cost: 3 jobs, 7 job-seconds, a kept job counted at the seconds it took when it ran, 1 kept jobs with no recorded cost}

test grid-ci-3 {a listed point with no load fails} -body {
    inside_run 0.0 {{library betherm_typ_1p20V_25C cell sg13g2_inv_1 arc A-Y state A_Y kind cell_rise slew 0.8897}}
} -returnCodes error -match glob -result {point inside a cell has no load: *}

test grid-ci-4 {a listed point with a garbled slew fails} -body {
    inside_run 0.0 {{library betherm_typ_1p20V_25C cell sg13g2_inv_1 arc A-Y state A_Y kind cell_rise slew 0.89ns load 0.01481}}
} -returnCodes error -result {point inside a cell has slew '0.89ns', not a positive number}

test grid-ci-5 {a listed point of a unit the cell lacks fails} -body {
    inside_run 0.0 {{library betherm_typ_1p20V_25C cell sg13g2_inv_1 arc B-Y state B_Y kind cell_rise slew 0.8897 load 0.01481}}
} -returnCodes error -result {sg13g2_inv_1 has no timing unit B_Y}

test grid-ci-6 {with no list of points the check fails} -setup {
    set child [interp create]
    $child eval [list lappend auto_path [file join $betherm::root lib]]
    $child eval {package require betherm}
    $child eval {unset -nocomplain betherm::grids::inside_points}
} -body {
    $child eval {betherm::grid::inside_check betherm_typ_1p20V_25C 1}
} -cleanup {
    interp delete $child
} -returnCodes error -result {no list of points inside cells: lib/betherm/inside_points.tcl is missing}

test grid-ci-7 {the worst point of each cell between 2% and the bound is listed, in both orders, and points of an arc left out or a library not named are not} -body {
    set one [dict merge [cell_point betherm_typ_1p20V_25C B-Y 1 0 0.03 1e-12] {at {0.13 0.03}}]
    set other [dict merge [cell_point betherm_typ_1p20V_25C B-Y 2 0 0.04 1e-12] {at {0.16 0.04}}]
    set beyond [dict merge [cell_point betherm_typ_1p20V_25C B-Y 1 1 0.06 3e-12] {table_cell {1 0}}]
    set cold [cell_point betherm_typ_1p20V_m40C B-Y 1 0 0.03 1e-12]
    set out [cell_point betherm_typ_1p20V_25C C-Y 1 0 0.03 1e-12]
    set left_out {betherm_typ_1p20V_25C {sg13g2_nor3_2 {C-Y {a reason}}}}
    lmap order [list [list $one $other $beyond $cold $out] [list $out $cold $beyond $other $one]] {
        betherm::grid::inside_points $order betherm_typ_1p20V_25C $left_out
    }
} -result [lrepeat 2 {{library betherm_typ_1p20V_25C cell sg13g2_nor3_2 arc B-Y state B-Y_state kind cell_rise slew 0.16 load 0.04 miss 0.0400 error 1e-12}}]

# THE INVERTER CELL OF THE REVIEW
# sg13g2_inv_1 A to Y rise missed by -5.01% at the centre of 0.6408 to 1.263 ns and 8.553
# to 25.02 fF at typ 1.20 V -40 C, on the index before cells were judged, and at 25 C by
# -5.02% at 0.8897 ns and 14.81 fF. The three points are simulated against the grid of the
# frozen index; the grid jobs are the build's own, copied from build/jobs where it has them.

test grid-inverter-1 {the inverter points of the review lie within the bound on the frozen index} -setup {
    set folder [scratch grid_inverter]
    set points {}
    foreach {library slew load} {betherm_typ_1p20V_m40C 0.9519 0.016787 betherm_typ_1p20V_25C 0.9519 0.016787
                                 betherm_typ_1p20V_25C 0.8897 0.01481} {
        lappend points [dict create library $library cell sg13g2_inv_1 arc A-Y state A_Y kind cell_rise slew $slew load $load]
        set context [betherm::characterise::context $library]
        set description [betherm::cells::describe sg13g2_inv_1]
        set arc [lindex [betherm::cells::arcs $description] 0]
        set deck [betherm::characterise::timing_deck $context $description $arc [lindex [dict get $arc states] 0] \
            [dict get $betherm::grids::slews sg13g2_inv_1] [dict get $betherm::grids::loads sg13g2_inv_1]]
        set key [betherm::pool::key $deck]
        file mkdir [file join $folder build jobs]
        foreach suffix {log seconds} {
            set kept [file join $betherm::root build jobs $key.$suffix]
            if {[file exists $kept]} {
                file copy -force $kept [file join $folder build jobs $key.$suffix]
            }
        }
    }
} -body {
    set outcome [betherm::grid::inside_check {betherm_typ_1p20V_m40C betherm_typ_1p20V_25C} 2 $points]
    list [dict get $outcome beyond] [llength [lsearch -all [dict get $outcome lines] "within bound: *"]] \
        [betherm::grid::left_out betherm_typ_1p20V_m40C sg13g2_inv_1] [betherm::grid::left_out betherm_typ_1p20V_25C sg13g2_inv_1]
} -result {0 12 {} {}}

# REPORT AND FROZEN INDEX

test grid-report-1 {the report is written under build/grid and printed line for line} -setup {
    set folder [scratch grid_report]
} -body {
    set script [list lappend auto_path [file join $betherm::root lib]]
    append script \n {package require betherm} \n [list set betherm::config::build_folder [file join $folder build]] \n \
        {betherm::grid::report {{left out: one} {within bound: two}} "grid: nothing to report"}
    set printed [exec [info nameofexecutable] << $script]
    list $printed [read_text [file join $folder build grid report.txt]]
} -result {{left out: one
within bound: two} {left out: one
within bound: two
}}

test grid-report-2 {a report with nothing in it says so in one line} -setup {
    set folder [scratch grid_report_empty]
} -body {
    set script [list lappend auto_path [file join $betherm::root lib]]
    append script \n {package require betherm} \n [list set betherm::config::build_folder [file join $folder build]] \n \
        {betherm::grid::report {} "grid: nothing to report"}
    set printed [exec [info nameofexecutable] << $script]
    list $printed [read_text [file join $folder build grid report.txt]]
} -result {{grid: nothing to report} {grid: nothing to report
}}

test grid-generate-1 {the grid step writes the refined index, the arcs left out and its report} -setup {
    set folder [scratch grid_generate]
    set saved_library $betherm::library
    set betherm::library $folder
    rename betherm::pool::run pool_run
    rename betherm::grid::refine_all grid_refine_all
    # Every top load at 0.729 pF, so the loads run 0.001, 0.003, ..., 0.729
    proc betherm::pool::run {jobs args} {
        set results {}
        foreach job $jobs {
            dict set results [dict get $job name] [dict create state done values {max_capacitance 0.729e-12} reason ""]
        }
        return $results
    }
    proc betherm::grid::refine_all {indexes libraries jobs_count} {
        dict set indexes sg13g2_inv_1 loads {0.001 0.003 0.009 0.018 0.027 0.081 0.243 0.729}
        dict create indexes $indexes left_out {betherm_typ_1p20V_125C {sg13g2_inv_1 {A-Y {a reason}}}} \
            lines [list "left out: $libraries sg13g2_inv_1 A-Y, a reason"] points {} passes 1
    }
} -body {
    set written [betherm::grid::generate sg13g2_inv_1 -refine betherm_typ_1p20V_125C -jobs 2]
    set child [interp create]
    $child eval [list lappend auto_path [file join $saved_library ..]]
    $child eval {package require betherm}
    $child eval [list source [file join $folder grids.tcl]]
    set found [list [dict get $written sg13g2_inv_1 loads] [$child eval {dict get $betherm::grids::loads sg13g2_inv_1}] \
        [$child eval {betherm::grid::left_out betherm_typ_1p20V_125C sg13g2_inv_1}] \
        [read_text [file join $folder build grid report.txt]]]
    interp delete $child
    return $found
} -cleanup {
    set betherm::library $saved_library
    rename betherm::pool::run {}
    rename pool_run betherm::pool::run
    rename betherm::grid::refine_all {}
    rename grid_refine_all betherm::grid::refine_all
} -result {{0.001 0.003 0.009 0.018 0.027 0.081 0.243 0.729} {0.001 0.003 0.009 0.018 0.027 0.081 0.243 0.729} {A-Y {a reason}} {grid refinement over betherm_typ_1p20V_125C from the geometric index, written by bin/betherm grid -refine
left out: betherm_typ_1p20V_125C sg13g2_inv_1 A-Y, a reason
passes: 1
cost: 0 jobs, 0 job-seconds, a kept job counted at the seconds it took when it ran
}}

test grid-generate-2 {a grid step that refines nothing writes no arc left out and says so in its report} -setup {
    set folder [scratch grid_generate_plain]
    set saved_library $betherm::library
    set saved_left_out $betherm::grids::left_out
    set betherm::grids::left_out {}
    set betherm::library $folder
    rename betherm::pool::run pool_run
    proc betherm::pool::run {jobs args} {
        set results {}
        foreach job $jobs {
            dict set results [dict get $job name] [dict create state done values {max_capacitance 0.729e-12} reason ""]
        }
        return $results
    }
} -body {
    set written [betherm::grid::generate sg13g2_inv_1 -jobs 2]
    list [dict get $written sg13g2_inv_1 loads] [string match "*variable left_out \{\n    \}*" [read_text [file join $folder grids.tcl]]] \
        [read_text [file join $folder build grid report.txt]]
} -cleanup {
    set betherm::library $saved_library
    set betherm::grids::left_out $saved_left_out
    rename betherm::pool::run {}
    rename pool_run betherm::pool::run
} -result {{0.001 0.003 0.009 0.027 0.081 0.243 0.729} 1 {grid: nothing to report, as no library refined the grid
}}

test grid-generate-3 {from the frozen index no top load is searched, refinement starts from the frozen loads, and arcs left out in the same library of a cell not named stay} -setup {
    set folder [scratch grid_generate_frozen]
    set saved_library $betherm::library
    set saved [list $betherm::grids::slews $betherm::grids::loads $betherm::grids::left_out]
    set betherm::library $folder
    dict set betherm::grids::slews sg13g2_inv_1 {0.0186 2.5074}
    dict set betherm::grids::loads sg13g2_inv_1 {0.001 0.01 0.1}
    set betherm::grids::left_out {betherm_slow_1p08V_125C {sg13g2_nor3_2 {C-Y {an older reason}}}}
    rename betherm::pool::run pool_run
    rename betherm::grid::refine_all grid_refine_all
    proc betherm::pool::run {jobs args} {
        lappend ::pool_calls [llength $jobs]
        return {}
    }
    proc betherm::grid::refine_all {indexes libraries jobs_count} {
        set ::started [dict get $indexes sg13g2_inv_1]
        dict set indexes sg13g2_inv_1 loads {0.001 0.0055 0.01 0.1}
        dict create indexes $indexes left_out {betherm_slow_1p08V_125C {sg13g2_inv_1 {A-Y {a reason}}}} lines {} points {} passes 1
    }
    set ::pool_calls {}
} -body {
    set written [betherm::grid::generate sg13g2_inv_1 -refine betherm_slow_1p08V_125C -start frozen -jobs 2]
    set child [interp create]
    $child eval [list lappend auto_path [file join $saved_library ..]]
    $child eval {package require betherm}
    $child eval [list source [file join $folder grids.tcl]]
    set found [list $::pool_calls $::started [dict get $written sg13g2_inv_1 loads] \
        [dict get $written sg13g2_nor3_2 loads] \
        [$child eval {betherm::grid::left_out betherm_slow_1p08V_125C sg13g2_inv_1}] \
        [$child eval {betherm::grid::left_out betherm_slow_1p08V_125C sg13g2_nor3_2}] \
        [string match "*# Refined over betherm_slow_1p08V_125C.*" [read_text [file join $folder grids.tcl]]]]
    interp delete $child
    return $found
} -cleanup {
    set betherm::library $saved_library
    lassign $saved betherm::grids::slews betherm::grids::loads betherm::grids::left_out
    rename betherm::pool::run {}
    rename pool_run betherm::pool::run
    rename betherm::grid::refine_all {}
    rename grid_refine_all betherm::grid::refine_all
} -result [list 0 {slews {0.0186 2.5074} loads {0.001 0.01 0.1}} {0.001 0.0055 0.01 0.1} \
    [dict get $betherm::grids::loads sg13g2_nor3_2] {A-Y {a reason}} {C-Y {an older reason}} 1]

test grid-generate-4 {refinement from the frozen index of a cell that has none fails} -setup {
    set saved $betherm::grids::loads
    dict unset betherm::grids::loads sg13g2_inv_1
} -body {
    betherm::grid::generate sg13g2_inv_1 -refine betherm_typ_1p20V_25C -start frozen
} -cleanup {
    set betherm::grids::loads $saved
} -returnCodes error -result {cell sg13g2_inv_1 has no frozen index in lib/betherm/grids.tcl to start from}

test grid-generate-5 {an unknown start fails} -body {
    betherm::grid::generate sg13g2_inv_1 -start fresh
} -returnCodes error -result {-start must be geometric or frozen, not 'fresh'}

test grid-left-out-1 {a library or cell with no arc left out gives none} -setup {
    set saved $betherm::grids::left_out
    set betherm::grids::left_out {betherm_typ_1p20V_25C {sg13g2_nor3_2 {A-Y {a reason} B-Y {another reason}}}}
} -body {
    list [betherm::grid::left_out betherm_typ_1p20V_25C sg13g2_nor3_2] [betherm::grid::left_out betherm_typ_1p20V_25C sg13g2_inv_1] \
        [betherm::grid::left_out betherm_typ_1p20V_125C sg13g2_nor3_2]
} -cleanup {
    set betherm::grids::left_out $saved
} -result {{A-Y {a reason} B-Y {another reason}} {} {}}

# FROZEN INDEX CHECK

proc frozen_check {most} {
    set saved [list $betherm::grids::slews $betherm::grids::loads $betherm::config::grid_most_points]
    dict set betherm::grids::slews sg13g2_inv_1 {0 1}
    dict set betherm::grids::loads sg13g2_inv_1 {0 1 2}
    set betherm::config::grid_most_points $most
    set ::calls {}
    set failed [catch {betherm::grid::check sg13g2_inv_1 betherm_typ_1p20V_25C 1 [list simulated betherm_typ_1p20V_25C bent]} outcome]
    set kept [list [dict get $betherm::grids::slews sg13g2_inv_1] [dict get $betherm::grids::loads sg13g2_inv_1]]
    lassign $saved betherm::grids::slews betherm::grids::loads betherm::config::grid_most_points
    if {$failed} {
        error $outcome
    }
    list [llength $::calls] $kept [lrange [dict get $outcome lines] 1 end]
}

test grid-check-1 {a miss on a full axis of the frozen index is reported within the bound, and the index stays} -setup {
    scratch grid_check
} -body {
    frozen_check 3
} -result {1 {{0 1} {0 1 2}} {{within bound: betherm_typ_1p20V_25C sg13g2_inv_1 A-Y, load axis 1 to 2 pF, rise_transition misses by 8.77% (1.50 ps)} {within bound: betherm_typ_1p20V_25C sg13g2_inv_1 A-Y, 1 cell past 2.00%, the nearest the bound cell 0 to 1 ns by 1 to 2 pF, fall_transition misses by 8.38% (1.80 ps) at 0.3 ns and 1.4 pF, slew part 0.00%, load part 8.77%} {nearest the bound inside a cell: betherm_typ_1p20V_25C sg13g2_inv_1 A-Y, cell 0 to 1 ns by 1 to 2 pF, fall_transition misses by 8.38% (1.80 ps) at 0.3 ns and 1.4 pF, slew part 0.00%, load part 8.77%} {cost: 0 jobs, 0 job-seconds, a kept job counted at the seconds it took when it ran}}}

test grid-check-2 {a miss on an axis with room is listed as room for a point} -setup {
    scratch grid_check
} -body {
    frozen_check 10
} -result {1 {{0 1} {0 1 2}} {{room for a point: betherm_typ_1p20V_25C sg13g2_inv_1 A-Y, load axis 1 to 2 pF, rise_transition misses by 8.77% (1.50 ps), 3 points on the axis} {nearest the bound inside a cell: betherm_typ_1p20V_25C sg13g2_inv_1 A-Y, cell 0 to 1 ns by 1 to 2 pF, fall_transition misses by 8.38% (1.80 ps) at 0.3 ns and 1.4 pF, slew part 0.00%, load part 8.77%} {cost: 0 jobs, 0 job-seconds, a kept job counted at the seconds it took when it ran}}}

test grid-check-3 {a cell with no frozen index fails} -body {
    betherm::grid::check sg13g2_nokit_1 betherm_typ_1p20V_25C 1 [list simulated betherm_typ_1p20V_25C bent]
} -returnCodes error -result {cell sg13g2_nokit_1 has no frozen index in lib/betherm/grids.tcl}

cleanupTests
