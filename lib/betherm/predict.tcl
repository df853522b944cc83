namespace eval betherm::predict {
    # Ion of the device that pulls the output edge, Vth of the device that the input edge turns on
    variable pull {rise lv_pmos fall lv_nmos}
    variable input {rise lv_nmos fall lv_pmos}
    variable ion_figure ion_A
    variable vth_figure vth_sat_V
    # Timing kinds by output edge
    variable kinds {
        cell_rise rise rise_transition rise rise_power rise
        cell_fall fall fall_transition fall fall_power fall
    }
    # A system whose determinant is this small against its terms does not fix the form
    variable singular 1e-9
    # Energy tables, with the short-circuit term's power
    variable energy_kinds {rise_power fall_power}
    variable short_power 3
}

# TEMPERATURES

proc betherm::predict::held_out {} {
    lsort -unique -real [concat $betherm::config::device_held_out $betherm::config::held_out_ci \
        $betherm::config::held_out_full]
}

# The fits and the anchors must hold no held-out temperature
proc betherm::predict::check_temperatures {} {
    foreach {set name} [list $betherm::config::device_training "device training set" \
            $betherm::config::cell_anchors "cell anchors"] {
        foreach temperature $set {
            if {[lsearch -real [held_out] $temperature] >= 0} {
                error "the $name holds $temperature C, a held-out temperature, so a prediction would be tested on its own fit"
            }
        }
    }
}

proc betherm::predict::anchors {target} {
    set context [betherm::config::library_parse $target]
    set names {}
    foreach temperature $betherm::config::cell_anchors {
        lappend names [betherm::config::library_name [dict get $context corner] [dict get $context vdd] $temperature]
    }
    if {$target in $names} {
        error "$target is an anchor, so it is characterised and never predicted"
    }
    return $names
}

# DEVICE TERMS

proc betherm::predict::device_fits {fits section vdd} {
    variable ion_figure
    variable vth_figure
    set found {}
    foreach device {lv_nmos lv_pmos} {
        foreach figure [list $ion_figure $vth_figure] {
            if {[catch {betherm::fit::find $fits $device $section $vdd $figure} fit]} {
                error "no device fits of $section at $vdd V: $fit"
            }
            if {[dict get $fit form] ni {quadratic linear}} {
                error "the $figure fit of $device $section at $vdd V has the form [dict get $fit form], not a polynomial"
            }
            dict set found $device $figure $fit
        }
    }
    return $found
}

# Fitted |Vth| of a device at a temperature
proc betherm::predict::threshold {devices device temperature} {
    variable vth_figure
    expr {abs([betherm::fit::predict [dict get $devices $device $vth_figure] {} $temperature])}
}

# Delay, slew, capacitance and constraints take g(T) = Ion(25 C) / Ion(T) of the pull device
# and h(T) = |Vth(T)| - |Vth(25 C)| of the input device. Energy takes h(T) and the
# short-circuit term s(T) = (m(T) / m(25 C))^3, m = VDD - |Vtn| - |Vtp|.
proc betherm::predict::terms {devices pull input temperature {form delay} {vdd ""}} {
    variable ion_figure
    variable short_power
    set h [expr {[threshold $devices $input $temperature] - [threshold $devices $input 25]}]
    switch -- $form {
        delay {
            set ion [dict get $devices $pull $ion_figure]
            set current [betherm::fit::predict $ion {} $temperature]
            if {$current == 0} {
                error "the $ion_figure fit of $pull is zero at $temperature C"
            }
            return [list [expr {[betherm::fit::predict $ion {} 25] / $current}] $h]
        }
        energy {
            set margins {}
            foreach at [list $temperature 25] {
                set margin [expr {$vdd - [threshold $devices lv_nmos $at] - [threshold $devices lv_pmos $at]}]
                if {$margin <= 0} {
                    error "VDD - |Vtn| - |Vtp| is [format %.4g $margin] V at $at C and $vdd V, so the short-circuit term is gone"
                }
                lappend margins $margin
            }
            lassign $margins margin nominal
            return [list $h [expr {($margin / $nominal) ** $short_power}]]
        }
    }
    error "no form '$form': delay or energy"
}

proc betherm::predict::determinant {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# Weights of the anchor values, v(T) = sum of w_k v_k, solved by Cramer's rule on the
# transposed system, since [1 g h] M^-1 v = w . v
proc betherm::predict::weights {devices pull input anchor_temperatures temperature {form delay} {vdd ""}} {
    variable singular
    set columns {}
    foreach anchor $anchor_temperatures {
        lassign [terms $devices $pull $input $anchor $form $vdd] g h
        lappend columns [list 1.0 $g $h]
    }
    lassign [terms $devices $pull $input $temperature $form $vdd] g h
    set right [list 1.0 $g $h]
    set whole [determinant $columns]
    set scale 1.0
    foreach column $columns {
        foreach value $column {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    if {abs($whole) < $singular * $scale ** 3} {
        error "the anchors at [join $anchor_temperatures {, }] C do not fix the form with $pull and $input"
    }
    set found {}
    for {set k 0} {$k < 3} {incr k} {
        set swapped [lreplace $columns $k $k $right]
        lappend found [expr {[determinant $swapped] / $whole}]
    }
    return $found
}

# EDGES

proc betherm::predict::opposite {edge} {
    expr {$edge eq "rise" ? "fall" : "rise"}
}

# Input edge behind an output edge
proc betherm::predict::input_edge {arc edge} {
    set type [expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}]
    switch -- $type {
        rising_edge { return rise }
        falling_edge { return fall }
    }
    switch -- [dict get $arc sense] {
        positive_unate { return $edge }
        negative_unate { return [opposite $edge] }
    }
    error "arc [dict get $arc related] to [dict get $arc pin] is [dict get $arc sense] with no when, so its input edge is unknown"
}

# A default arc of a split pair has no when and non_unate sense beside parts with a when
proc betherm::predict::default_arc {arc arcs} {
    if {[dict get $arc when] ne "" || [dict get $arc sense] ne "non_unate"} {
        return 0
    }
    if {[dict exists $arc type] && [dict get $arc type] ne "combinational"} {
        return 0
    }
    foreach other $arcs {
        if {[dict get $other related] eq [dict get $arc related] && [dict get $other pin] eq [dict get $arc pin]
                && [dict get $other when] ne ""} {
            return 1
        }
    }
    return 0
}

proc betherm::predict::arc_key {arc} {
    set type [expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}]
    list [dict get $arc related] [dict get $arc pin] [dict get $arc when] $type
}

# PARTS LEFT OUT

# Arc as signoff names it, A-Y for a whole arc and A-X@!B for a part of a split one, with the
# timing type of a clear or preset arc
proc betherm::predict::arc_label {arc} {
    set label "[dict get $arc related]-[dict get $arc pin]"
    if {[dict get $arc when] ne ""} {
        append label @[dict get $arc when]
    }
    if {[dict exists $arc type] && [dict get $arc type] ni {combinational rising_edge}} {
        append label " [dict get $arc type]"
    }
    return $label
}

# Names of a table that a bench can leave out of a predicted library: A-Y.fall_power for an
# arc's energy and D.CLK.hold_rising.rise_constraint for a constraint table
proc betherm::predict::energy_part {arc kind} {
    string map {" " .} "[arc_label $arc] $kind"
}

proc betherm::predict::constraint_part {constraint} {
    join [lmap key {pin related type group} {dict get $constraint $key}] .
}

# Parts of one cell that the full build's bench found beyond their bound, from the setting
proc betherm::predict::left_out {library cell} {
    set found {}
    if {[dict exists $betherm::config::prediction_left_out $library]} {
        foreach entry [dict get $betherm::config::prediction_left_out $library] {
            lassign $entry listed part
            if {$listed eq $cell} {
                lappend found $part
            }
        }
    }
    return $found
}

# TABLES

# Tcl takes nan and inf as doubles
proc betherm::predict::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc betherm::predict::numbers {values what} {
    foreach row $values {
        foreach value $row {
            if {![finite $value]} {
                error "$what holds '$value', not a number"
            }
        }
    }
}

proc betherm::predict::shape {values} {
    lmap row $values {llength $row}
}

# Weighted sum of three anchor tables of one shape
proc betherm::predict::combine {weights tables what} {
    foreach table $tables {
        numbers $table $what
        if {[shape $table] ne [shape [lindex $tables 0]]} {
            error "$what has rows of [join [shape [lindex $tables 0]] /] and [join [shape $table] /] entries in two anchors"
        }
    }
    lassign $weights w0 w1 w2
    lassign $tables t0 t1 t2
    set rows {}
    foreach r0 $t0 r1 $t1 r2 $t2 {
        lappend rows [lmap a $r0 b $r1 c $r2 {expr {$w0 * $a + $w1 * $b + $w2 * $c}}]
    }
    return $rows
}

proc betherm::predict::larger {one two} {
    set rows {}
    foreach a $one b $two {
        lappend rows [lmap x $a y $b {expr {max($x, $y)}}]
    }
    return $rows
}

proc betherm::predict::find_arc {arcs key what} {
    foreach arc $arcs {
        if {[arc_key $arc] eq $key} {
            return $arc
        }
    }
    error "$what has no arc [lindex $key 0] to [lindex $key 1][expr {[lindex $key 2] ne "" ? " when [lindex $key 2]" : ""}]"
}

# Tables of each cell of a predicted library that an anchor leaves out, as cell to part to reason
proc betherm::predict::anchor_left_out {library cells} {
    set found {}
    foreach cell $cells {
        set file [betherm::config::build tables $library $cell.tcl]
        if {![file exists $file]} continue
        set table [betherm::table::load $file]
        if {[dict exists $table anchor_left_out]} {
            dict set found $cell [dict get $table anchor_left_out]
        }
    }
    return $found
}

proc betherm::predict::find_by {entries keys values what} {
    foreach entry $entries {
        set match 1
        foreach key $keys value $values {
            if {![dict exists $entry $key] || [dict get $entry $key] ne $value} {
                set match 0
            }
        }
        if {$match} {
            return $entry
        }
    }
    error "$what has no [join [lmap key $keys value $values {string cat "$key $value"}] {, }]"
}

# Weights by pull and input device, solved once a library
proc betherm::predict::weight_set {devices temperatures temperature {form delay} {vdd ""}} {
    set found {}
    foreach pull {lv_nmos lv_pmos} {
        foreach input {lv_nmos lv_pmos} {
            dict set found $pull $input [weights $devices $pull $input $temperatures $temperature $form $vdd]
        }
    }
    return $found
}

# Pull and input device of one output edge of an arc
proc betherm::predict::arc_devices {arc edge} {
    variable pull
    variable input
    list [dict get $pull $edge] [dict get $input [input_edge $arc $edge]]
}

# A figure with no output edge of its own (pin capacitance, input power, constraints) takes
# both devices from its input edge, as if the pin drove an inverting stage
proc betherm::predict::pin_devices {edge} {
    variable input
    set device [dict get $input $edge]
    list $device $device
}

proc betherm::predict::same_index {tables names key} {
    set first [dict get [lindex $tables 0] $key]
    foreach table $tables name $names {
        if {[dict get $table $key] ne $first} {
            error "the anchors' $key differ: [lindex $names 0] has [join $first {, }] and $name [join [dict get $table $key] {, }]"
        }
    }
}

# One cell at the target from its three anchor tables. Energy takes its own weights, those
# of the timing tables where none are given.
proc betherm::predict::cell_table {target tables names weights {energy ""}} {
    variable kinds
    variable energy_kinds
    if {$energy eq ""} {
        set energy $weights
    }
    set middle [lindex $tables 1]
    set cell [dict get $middle cell]
    foreach key {index_1 index_2 inputs outputs function} {
        same_index $tables $names $key
    }
    set table [dict create cell $cell library $target area [dict get $middle area] \
        function [dict get $middle function] inputs [dict get $middle inputs] \
        outputs [dict get $middle outputs] index_1 [dict get $middle index_1] index_2 [dict get $middle index_2]]
    if {[dict exists $middle ff]} {
        dict set table ff [dict get $middle ff]
    }

    # ARCS
    set keys [lmap arc [dict get $middle arcs] {arc_key $arc}]
    foreach anchor $tables name $names {
        set theirs [lmap arc [dict get $anchor arcs] {arc_key $arc}]
        if {[lsort $theirs] ne [lsort $keys]} {
            error "the anchors hold different arcs of $cell: $name has [llength $theirs] and [lindex $names 1] [llength $keys]"
        }
    }
    set arcs {}
    set defaults {}
    foreach arc [dict get $middle arcs] {
        set key [arc_key $arc]
        if {[default_arc $arc [dict get $middle arcs]]} {
            lappend defaults $arc
            continue
        }
        set entry [dict remove $arc {*}[dict keys $kinds]]
        foreach {kind edge} $kinds {
            if {![dict exists $arc $kind]} continue
            lassign [arc_devices $arc $edge] pull input
            set sources [lmap anchor $tables {dict get [find_arc [dict get $anchor arcs] $key $cell] $kind}]
            set set [expr {$kind in $energy_kinds ? $energy : $weights}]
            dict set entry $kind [combine [dict get $set $pull $input] $sources \
                "$cell [lindex $key 0] to [lindex $key 1] $kind"]
        }
        lappend arcs $entry
    }
    # Default arcs hold the slower part entry by entry, as characterisation writes them
    foreach arc $defaults {
        set entry [dict remove $arc {*}[dict keys $kinds]]
        set parts {}
        foreach part $arcs {
            if {[dict get $part related] eq [dict get $arc related] && [dict get $part pin] eq [dict get $arc pin]
                    && [dict get $part when] ne ""} {
                lappend parts $part
            }
        }
        foreach {kind edge} $kinds {
            if {![dict exists $arc $kind]} continue
            set rows [dict get [lindex $parts 0] $kind]
            foreach part [lrange $parts 1 end] {
                set rows [larger $rows [dict get $part $kind]]
            }
            dict set entry $kind $rows
        }
        lappend arcs $entry
    }
    # Written order of the middle anchor
    set ordered {}
    foreach key $keys {
        lappend ordered [find_arc $arcs $key $cell]
    }
    dict set table arcs $ordered

    # PIN CAPACITANCE
    set pins {}
    dict for {pin figures} [dict get $middle pins] {
        foreach kind {rise_capacitance fall_capacitance} edge {rise fall} {
            lassign [pin_devices $edge] pull input
            set sources [lmap anchor $tables {list [list [dict get $anchor pins $pin $kind]]}]
            dict set pins $pin $kind [lindex [combine [dict get $weights $pull $input] $sources "$cell $pin $kind"] 0 0]
        }
    }
    dict set table pins $pins

    # FLIP-FLOP INPUTS
    if {[dict exists $middle input_power]} {
        set entries {}
        foreach entry [dict get $middle input_power] {
            set predicted $entry
            foreach kind {rise_power fall_power} edge {rise fall} {
                lassign [pin_devices $edge] pull input
                set sources [lmap anchor $tables {
                    list [dict get [find_by [dict get $anchor input_power] {pin when} \
                        [list [dict get $entry pin] [dict get $entry when]] $cell] $kind]
                }]
                dict set predicted $kind [lindex [combine [dict get $energy $pull $input] $sources \
                    "$cell [dict get $entry pin] input $kind"] 0]
            }
            lappend entries $predicted
        }
        dict set table input_power $entries
    }
    if {[dict exists $middle constraints]} {
        set entries {}
        set keys {pin related type group}
        # A table that an anchor leaves out, as its index misses between grid points there, is
        # not predicted
        set all {}
        foreach anchor $tables {
            foreach entry [dict get $anchor constraints] {
                set match [lmap key $keys {dict get $entry $key}]
                if {![dict exists $all $match]} {
                    dict set all $match $entry
                }
            }
        }
        set anchor_left_out {}
        dict for {match entry} $all {
            foreach name $names {
                set reasons [betherm::constraint_grid::left_out $name $cell]
                set table_name [betherm::constraint::table_name $entry]
                if {[dict exists $reasons $table_name]} {
                    dict set anchor_left_out [constraint_part $entry] "left out of its anchor $name, [dict get $reasons $table_name]"
                    dict unset all $match
                    break
                }
            }
        }
        if {[dict size $anchor_left_out]} {
            dict set table anchor_left_out $anchor_left_out
        }
        foreach entry [dict values $all] {
            set match [lmap key $keys {dict get $entry $key}]
            set sources {}
            foreach anchor $tables name $names {
                set found [find_by [dict get $anchor constraints] $keys $match "$cell of $name"]
                foreach key {index_1 index_2} {
                    if {[dict exists $entry $key] && [dict get $found $key] ne [dict get $entry $key]} {
                        error "the anchors' $key of $cell [join $match { }] differ"
                    }
                }
                lappend sources [dict get $found values]
            }
            lassign [pin_devices [expr {[dict get $entry group] eq "rise_constraint" ? "rise" : "fall"}]] pull input
            dict set entry values [combine [dict get $weights $pull $input] $sources "$cell [join $match { }]"]
            lappend entries $entry
        }
        dict set table constraints $entries
    }
    return $table
}

# MAX CAPACITANCE

# Load at which one slew row reaches the limit, linear in each interval. Past the last load
# the last interval is extended, and the result says so.
proc betherm::predict::load_at {loads values limit} {
    if {[llength $loads] != [llength $values] || [llength $loads] < 2} {
        error "a slew row of [llength $values] entries on [llength $loads] loads"
    }
    foreach value $values {
        if {![finite $value]} {
            error "a slew row holds '$value', not a number"
        }
    }
    if {[lindex $values 0] >= $limit} {
        error "the slew at the first load, [format %.4g [lindex $values 0]] s, already reaches [format %.4g $limit] s"
    }
    set count [llength $loads]
    for {set k 0} {$k < $count - 1} {incr k} {
        set low [lindex $values $k]
        set high [lindex $values $k+1]
        if {$high >= $limit} {
            return [list [interpolate [lindex $loads $k] [lindex $loads $k+1] $low $high $limit] 0]
        }
    }
    set low [lindex $values end-1]
    set high [lindex $values end]
    if {$high <= $low} {
        error "the slew falls over the last load interval, so it can't be extended to [format %.4g $limit] s"
    }
    list [interpolate [lindex $loads end-1] [lindex $loads end] $low $high $limit] 1
}

proc betherm::predict::interpolate {x0 x1 y0 y1 y} {
    expr {$x0 + ($y - $y0) * ($x1 - $x0) / double($y1 - $y0)}
}

# Least load of each output over its arcs' rise and fall slews at the smallest input slew
proc betherm::predict::max_capacitance {table header} {
    set loads [lmap load [dict get $table index_2] {expr {$load * [dict get $header unit capacitance]}}]
    set limit [expr {[dict get $header default_max_transition] * [dict get $header unit time]}]
    set least {}
    set beyond {}
    foreach arc [dict get $table arcs] {
        set pin [dict get $arc pin]
        foreach kind {rise_transition fall_transition} {
            if {![dict exists $arc $kind]} continue
            lassign [load_at $loads [lindex [dict get $arc $kind] 0] $limit] load past
            if {![dict exists $least $pin] || $load < [dict get $least $pin]} {
                dict set least $pin $load
                dict set beyond $pin $past
            }
        }
    }
    foreach pin [dict get $table outputs] {
        if {![dict exists $least $pin]} {
            error "output $pin of [dict get $table cell] has no slew table"
        }
    }
    list $least [lmap {pin past} $beyond {if {$past} {set pin} else continue}]
}

# STEP

# Predict each target library, or refuse and write nothing
proc betherm::predict::run {targets cells args} {
    set options [dict merge [dict create -jobs [betherm::pool::cores] -fits [betherm::config::build devices fits.csv]] $args]
    check_temperatures
    set fits_file [dict get $options -fits]
    if {![file readable $fits_file]} {
        error "no device fits: $fits_file is missing; run betherm devices and betherm fit"
    }
    set fits [betherm::fit::read_fits $fits_file]
    set plans {}
    set jobs {}
    foreach target $targets {
        set context [betherm::characterise::context $target]
        set names [anchors $target]
        set devices [device_fits $fits [dict get $context section] [dict get $context vdd]]
        set weights [weight_set $devices $betherm::config::cell_anchors [dict get $context temp]]
        set energy [weight_set $devices $betherm::config::cell_anchors [dict get $context temp] energy [dict get $context vdd]]
        set anchor_tables {}
        foreach cell $cells {
            set set {}
            foreach name $names {
                set file [betherm::config::build tables $name $cell.tcl]
                if {[catch {betherm::table::load $file} table]} {
                    error "anchor table of $cell at $name: $table"
                }
                if {[dict get $table library] ne $name || [dict get $table cell] ne $cell} {
                    error "$file holds [dict get $table cell] of [dict get $table library]"
                }
                if {[dict exists $table predicted]} {
                    error "$file is itself predicted, so it can't be an anchor"
                }
                lappend set $table
            }
            dict set anchor_tables $cell $set
            set description [betherm::cells::describe $cell]
            lappend jobs [betherm::leakage::job $context $description $betherm::config::leakage_anchors \
                [betherm::leakage::group $target]/$cell/leakage]
        }
        dict set plans $target [list $context $names $devices $weights $energy $anchor_tables]
    }
    # Leakage runs are shared with characterisation, so they are normally kept jobs
    set unique {}
    foreach job $jobs {
        dict set unique [dict get $job name] $job
    }
    set results [betherm::pool::run [dict values $unique] -jobs [dict get $options -jobs] -quiet 1]
    set written {}
    dict for {target plan} $plans {
        lassign $plan context names devices weights energy anchor_tables
        set header [dict get $context header]
        set temperature [dict get $context temp]
        set predicted {}
        dict for {cell set} $anchor_tables {
            set started [clock microseconds]
            set table [cell_table $target $set $names $weights $energy]
            lassign [max_capacitance $table $header] least beyond
            dict set table max_capacitance $least
            set description [betherm::cells::describe $cell]
            set name [betherm::leakage::group $target]/$cell/leakage
            set result [dict get $results $name]
            if {[dict get $result state] ne "done"} {
                error "leakage of $cell: [dict get $result reason]"
            }
            set past 0
            set states [betherm::leakage::states $description [dict get $result values] \
                $betherm::config::leakage_anchors $temperature [dict get $context vdd] past]
            dict set table leakage $states
            if {$past} {
                dict set table leakage_beyond 1
            }
            dict set table predicted [dict create anchors $betherm::config::cell_anchors \
                section [dict get $context section] supply [dict get $context vdd] \
                extrapolated [betherm::config::extrapolated $temperature] \
                seconds [format %.3f [expr {([clock microseconds] - $started) / 1e6}]]]
            if {[llength $beyond]} {
                dict set table beyond $beyond
            }
            set omitted [left_out $target $cell]
            if {[llength $omitted]} {
                dict set table left_out $omitted
            }
            dict set predicted $cell $table
        }
        dict set written $target $predicted
    }
    # Every library solved, so now write
    set outcome {}
    dict for {target predicted} $written {
        set folder [betherm::config::build tables $target]
        file mkdir $folder
        dict for {cell table} $predicted {
            betherm::table::save [file join $folder $cell.tcl] $table \
                "Written by bin/betherm predict from the anchor tables and the device fits; values in SI units, indexes in the library's."
        }
        dict set outcome $target [dict create cells [dict keys $predicted] \
            beyond [dict map {cell table} $predicted {expr {[dict exists $table beyond] ? [dict get $table beyond] : {}}}] \
            leakage_beyond [dict keys [dict filter $predicted script {cell table} {dict exists $table leakage_beyond}]]]
    }
    return $outcome
}
