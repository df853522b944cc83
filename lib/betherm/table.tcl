namespace eval betherm::table {}

proc betherm::table::save {file table {comment "Written by bin/betherm characterise from ngspice runs; values in SI units, indexes in the library's."}} {
    set stream [open $file.part w]
    puts $stream "# $comment"
    dict for {key value} $table {
        puts $stream [list $key $value]
    }
    close $stream
    file rename -force $file.part $file
}

# A text file written whole or not at all, through a part file renamed over it
proc betherm::table::write_text {target text} {
    file mkdir [file dirname $target]
    set stream [open $target.part w]
    puts $stream $text
    close $stream
    file rename -force $target.part $target
    return $target
}

proc betherm::table::load {file} {
    if {![file readable $file]} {
        error "table missing: $file"
    }
    set stream [open $file]
    set text [read $stream]
    close $stream
    set table {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {[catch {llength $line} count] || $count != 2} {
            error "garbled table line in $file: [string range $line 0 60]"
        }
        dict set table {*}$line
    }
    foreach key {cell library index_1 index_2 arcs} {
        if {![dict exists $table $key]} {
            error "table $file has no $key"
        }
    }
    return $table
}

# INTERPOLATION

# Interval holding x
# The end intervals extend past the index.
proc betherm::table::interval {index x} {
    set count [llength $index]
    if {$count < 2} {
        error "an index needs two points or more"
    }
    for {set k 0} {$k < $count - 2} {incr k} {
        if {$x < [lindex $index [expr {$k + 1}]]} {
            return $k
        }
    }
    return [expr {$count - 2}]
}

proc betherm::table::bilinear {index_1 index_2 values x y} {
    if {[llength $values] != [llength $index_1]} {
        error "table has [llength $values] rows for [llength $index_1] index_1 points"
    }
    set i [interval $index_1 $x]
    set j [interval $index_2 $y]
    set x0 [lindex $index_1 $i]
    set x1 [lindex $index_1 $i+1]
    set y0 [lindex $index_2 $j]
    set y1 [lindex $index_2 $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set v00 [lindex $values $i $j]
    set v01 [lindex $values $i $j+1]
    set v10 [lindex $values $i+1 $j]
    set v11 [lindex $values $i+1 $j+1]
    foreach value [list $v00 $v01 $v10 $v11] {
        if {![string is double -strict $value]} {
            error "table entry '$value' is not a number"
        }
    }
    expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}
}

proc betherm::table::midpoints {index} {
    set found {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend found [expr {($low + $high) / 2.0}]
    }
    return $found
}

# Midpoint errors of one axis
proc betherm::table::midpoint_errors {index_1 index_2 values axis simulated} {
    if {$axis ni {1 2}} {
        error "axis '$axis' is neither 1 nor 2"
    }
    set rows [expr {$axis == 1 ? [midpoints $index_1] : $index_1}]
    set columns [expr {$axis == 2 ? [midpoints $index_2] : $index_2}]
    set shape [list [llength $rows] [llength $columns]]
    set widths [lsort -unique [lmap row $simulated {llength $row}]]
    if {![llength $widths]} {
        set widths 0
    }
    if {[llength $simulated] != [llength $rows] || $widths ne [llength $columns]} {
        error "midpoint table is [llength $simulated] x [join $widths /], wanted [join $shape { x }]"
    }
    set found {}
    foreach x $rows row $simulated i [iota [llength $rows]] {
        foreach y $columns value $row j [iota [llength $columns]] {
            if {![string is double -strict $value]} {
                error "midpoint entry '$value' is not a number"
            }
            if {$value == 0} {
                error "midpoint entry is zero, so a miss can't be a share of it"
            }
            set expected [bilinear $index_1 $index_2 $values $x $y]
            set interval [expr {$axis == 1 ? $i : $j}]
            lappend found [list $interval [expr {abs($expected - $value) / abs($value)}] [expr {abs($expected - $value)}]]
        }
    }
    return $found
}

proc betherm::table::iota {count} {
    set found {}
    for {set k 0} {$k < $count} {incr k} {
        lappend found $k
    }
    return $found
}
