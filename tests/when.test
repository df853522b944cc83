source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $here edges.tcl]

# Each part of an arc split by when must be the timing of its own side state. The second
# simulation is the case deck of tests/edges.tcl at one grid point, judged against the
# written Liberty, and a copy of that Liberty with the two conditions swapped must fail.

set when_library betherm_typ_1p20V_25C
set when_entry {2 3}
set when_bound 0.02

proc written_liberty {library} {
    set file [file join $betherm::root build lib $library.lib]
    if {![file exists $file]} {
        error "no written library $file: run make first"
    }
    set stream [open $file]
    set text [read $stream]
    close $stream
    return $text
}

# Timing groups of one cell, as dicts of related, when and the four tables
proc liberty_timing {text cell} {
    if {![regexp -indices "\n  cell \\($cell\\) " $text found]} {
        error "the library has no cell $cell"
    }
    set body [string range $text [lindex $found 1] end]
    if {[regexp -indices "\n  cell \\(" $body next]} {
        set body [string range $body 0 [lindex $next 0]]
    }
    set groups {}
    foreach part [lrange [split [string map [list "timing () \{" \x01] $body] \x01] 1 end] {
        if {![regexp {related_pin : "([^"]+)";} $part -> related]} {
            error "$cell has a timing group with no related_pin"
        }
        set when ""
        regexp {when : "([^"]+)";} $part -> when
        set group [dict create related $related when $when]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set pattern [string map [list KIND $kind] {KIND \([^)]+\) \{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);\s*values \(([^;]+)\);}]
            if {![regexp $pattern $part -> index_1 index_2 values]} {
                error "$cell $related when '$when' has no readable $kind table"
            }
            set rows [lmap row [regexp -all -inline {"[^"]+"} $values] {split [string trim $row {"}] ,}]
            dict set group $kind [dict create index_1 [split $index_1 ,] index_2 [split $index_2 ,] values $rows]
        }
        lappend groups $group
    }
    return $groups
}

# Side state of a when made of single pins
proc when_state {when} {
    set state {}
    foreach term [split $when &] {
        set term [string trim $term]
        if {![regexp {^(!?)([A-Za-z][A-Za-z0-9_]*)$} $term -> negated pin]} {
            error "when '$when' is not a product of pins"
        }
        dict set state $pin [expr {$negated eq "" ? 1 : 0}]
    }
    return $state
}

# Misses of every part of one arc at one entry, against direct runs. The default arc, with
# no when, is judged against the slower of the parts' direct runs.
proc when_misses {text library cell related pin entry} {
    lassign $entry i j
    set header [betherm::kit::header typ 1.20 [dict get [betherm::config::library_parse $library] temp]]
    set scale [dict get $header unit time]
    set derate [dict get $header slew_derate_from_library]
    set jobs {}
    set checks {}
    set defaults {}
    foreach group [liberty_timing $text $cell] {
        if {[dict get $group related] ne $related} continue
        set when [dict get $group when]
        set written {}
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            dict set written $kind [expr {[string trim [lindex [dict get $group $kind values] $i $j]] * $scale}]
        }
        if {$when eq ""} {
            lappend defaults $written
            continue
        }
        set state [when_state $when]
        set slew [string trim [lindex [dict get $group cell_rise index_1] $i]]
        set load [string trim [lindex [dict get $group cell_rise index_2] $j]]
        set expect [tcl::mathfunc::max {*}[dict values $written]]
        foreach edge {rise fall} {
            set name $when/$edge
            lassign [edge_job $name $library $cell $related $pin $state $edge $slew $load $expect $expect] job output
            lappend jobs $job
            foreach kind [list cell_$output ${output}_transition] measure {delay slew} {
                lappend checks [list $name $when $kind $measure [dict get $written $kind]]
            }
        }
    }
    if {![llength $checks]} {
        error "$cell has no timing group related to $related with a when"
    }
    set results [run_jobs $jobs]
    set misses {}
    set slowest {}
    foreach check $checks {
        lassign $check name when kind measure written
        set direct [dict get $results $name values $measure]
        if {$measure eq "slew"} {
            set direct [expr {$direct / $derate}]
        }
        if {![dict exists $slowest $kind] || $direct > [dict get $slowest $kind]} {
            dict set slowest $kind $direct
        }
        lappend misses {*}[when_miss $kind $when $written $direct]
    }
    foreach written $defaults {
        dict for {kind direct} $slowest {
            lappend misses {*}[when_miss $kind "" [dict get $written $kind] $direct]
        }
    }
    list [expr {[llength $checks] + 4 * [llength $defaults]}] $misses
}

proc when_miss {kind when written direct} {
    if {[relative $written $direct] <= $::when_bound} {
        return {}
    }
    set label [expr {$when eq "" ? "with no when" : "when $when"}]
    list [format "%s %s: written %.2f ps, direct %.2f ps" $kind $label [expr {$written * 1e12}] [expr {$direct * 1e12}]]
}

test when-xor2-1 {each when part of xor2_1 A to X, and its default, agrees with direct runs within 2%} -setup {
    scratch when_xor2
} -body {
    when_misses [written_liberty $when_library] $when_library sg13g2_xor2_1 A X $when_entry
} -result {12 {}}

test when-xor2-2 {the same check fails on a copy with the two when conditions swapped} -setup {
    scratch when_swapped
} -body {
    set text [written_liberty $when_library]
    set swapped [string map [list {when : "!B";} {when : "B";} {when : "B";} {when : "!B";} \
        {sdf_cond : "B == 1'b0";} {sdf_cond : "B == 1'b1";} {sdf_cond : "B == 1'b1";} {sdf_cond : "B == 1'b0";}] $text]
    if {$swapped eq $text} {
        error "no when on B to swap"
    }
    lassign [when_misses $swapped $when_library sg13g2_xor2_1 A X $when_entry] count misses
    list $count [expr {[llength $misses] > 0}]
} -result {12 1}

test when-bound-1 {a part 2.01% off its direct run misses, one 1.99% off does not} -body {
    list [llength [when_miss cell_rise B 102.01e-12 100e-12]] [llength [when_miss cell_rise B 101.99e-12 100e-12]]
} -result {1 0}

test when-state-1 {a when that is no product of pins fails} -body {
    when_state "A|B"
} -returnCodes error -result {when 'A|B' is not a product of pins}

test when-read-1 {a cell the library lacks fails} -body {
    liberty_timing "library (x) \{\n  cell (sg13g2_inv_1) \{\n  \}\n\}" sg13g2_nokit_1
} -returnCodes error -result {the library has no cell sg13g2_nokit_1}

cleanupTests
