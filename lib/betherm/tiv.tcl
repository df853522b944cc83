package require csv

namespace eval betherm::tiv {
    # Entries of the frozen index by name, each a position on the slew and the load axis
    variable entries {
        first_first {first first} first_last {first last} last_first {last first}
        last_last {last last} middle {middle middle}
    }
    # The run in hand: its plan, the delay and slew of every run it made, the job-seconds of
    # each section and the pool's options
    variable plan {}
    variable store {}
    variable seconds {}
    variable pool {}
}

proc betherm::tiv::settings {{overrides {}}} {
    dict merge $betherm::config::tiv $overrides
}

# Combinational cells of the CI sample
proc betherm::tiv::cells {} {
    lmap cell $betherm::config::sample_cells {
        if {[betherm::cells::sequential [betherm::cells::describe $cell]]} continue
        set cell
    }
}

# SEARCH

# Scan supplies in rising order: the grid and the section's kit supplies
proc betherm::tiv::scan_supplies {settings kits} {
    set low [dict get $settings low]
    set count [expr {int(round(([dict get $settings high] - $low) / [dict get $settings step]))}]
    set found {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend found [expr {double([format %.6f [expr {$low + $k * [dict get $settings step]}]])}]
    }
    foreach kit $kits {
        lappend found [expr {double($kit)}]
    }
    lsort -real -unique $found
}

proc betherm::tiv::slower {delays} {
    lassign $delays cold hot
    expr {$cold > $hot ? "cold" : "hot"}
}

proc betherm::tiv::midpoint {crossing} {
    expr {([dict get $crossing low] + [dict get $crossing high]) / 2.0}
}

proc betherm::tiv::narrow {crossing resolution} {
    # A relative slack of 1e-9 keeps a bracket that halves onto the resolution from
    # missing it by rounding
    expr {[dict get $crossing high] - [dict get $crossing low] <= $resolution * (1 + 1e-9)}
}

# Delays at -40 and 125 C of one run, or an error naming the supply and the fault
proc betherm::tiv::delays {answer item supply} {
    set where "at [format %.4f $supply] V"
    if {![dict exists $answer $item $supply]} {
        error "no run value $where"
    }
    set value [dict get $answer $item $supply]
    if {[lindex $value 0] eq "failed"} {
        error "$where, [lindex $value 1]"
    }
    if {[llength $value] != 2} {
        error "garbled run value '$value' $where"
    }
    foreach delay $value {
        if {![string is double -strict $delay] || $delay != $delay || abs($delay) >= 1e300} {
            error "garbled run value '$value' $where"
        }
    }
    return $value
}

# Signs, crossings and out-of-range word of a scan
proc betherm::tiv::scanned {supplies answer item} {
    # Read in the order of the runs, so a fault names the first supply that had it
    set scan {}
    foreach supply [lreverse $supplies] {
        dict set scan $supply [delays $answer $item $supply]
    }
    set words [lmap supply $supplies {slower [dict get $scan $supply]}]
    set crossings {}
    for {set k 1} {$k < [llength $supplies]} {incr k} {
        set below [lindex $words $k-1]
        set above [lindex $words $k]
        if {$below ne $above} {
            lappend crossings [dict create low [lindex $supplies $k-1] high [lindex $supplies $k] \
                below $below above $above steps 0]
        }
    }
    # Below the inversion supply the cold cell is the slower. Cold slower over the whole
    # scan puts the crossing above it, and hot slower below it.
    set range ""
    if {![llength $crossings]} {
        set range [expr {[lindex $words 0] eq "cold" ? "above [format %g [lindex $supplies end]] V"
            : "below [format %g [lindex $supplies 0]] V"}]
    }
    dict create scan $scan ends [list [lindex $words 0] [lindex $words end]] range $range crossings $crossings
}

# Scan points either side of a supply, or the end of the scan that it lies beyond
proc betherm::tiv::bracketing {supplies supply} {
    set below {}
    set above {}
    foreach point $supplies {
        if {$point <= $supply} {
            set below $point
        }
        if {$point >= $supply && $above eq ""} {
            set above $point
        }
    }
    lsort -real -unique [concat $below $above]
}

proc betherm::tiv::failed {result reason} {
    dict merge $result [dict create state failed reason $reason check failed]
}

# Inversion supplies of items, a dict of each item and its section's kit supplies.
# measure is called with the round's name and a request, each item to a list of runs
# {supply ends}, and answers each item and supply with {delay at -40 C, delay at 125 C}
# or {failed REASON}. ends are the supplies whose runs size a run's window, none in the scan.
proc betherm::tiv::search {items measure {overrides {}}} {
    set settings [settings $overrides]
    set resolution [dict get $settings resolution]
    set limit [dict get $settings steps]
    set offset [dict get $settings step]
    set found {}

    # COARSE SCAN
    # From the top down, so each run's window follows the faster run before it
    set request {}
    dict for {item kits} $items {
        set supplies [scan_supplies $settings $kits]
        dict set found $item [dict create state ok reason "" supplies $supplies scan {} ends {} range "" \
            crossings {} checks {} check none inversions {}]
        dict set request $item [lmap supply [lreverse $supplies] {list $supply {}}]
    }
    set answer [{*}$measure scan $request]
    dict for {item result} $found {
        if {[catch {scanned [dict get $result supplies] $answer $item} scanned]} {
            dict set found $item [failed $result $scanned]
            continue
        }
        dict set found $item [dict merge $result $scanned]
    }

    # BISECTION
    set round 0
    while 1 {
        set request {}
        dict for {item result} $found {
            if {[dict get $result state] ne "ok"} continue
            foreach crossing [dict get $result crossings] {
                if {[narrow $crossing $resolution]} continue
                if {[dict get $crossing steps] >= $limit} {
                    dict set found $item [failed $result [format "the bracket %.4f to %.4f V is still wider than\
                        %g mV after %d halvings" [dict get $crossing low] [dict get $crossing high] \
                        [expr {$resolution * 1e3}] $limit]]
                    dict unset request $item
                    break
                }
                dict lappend request $item [list [midpoint $crossing] \
                    [list [dict get $crossing low] [dict get $crossing high]]]
            }
        }
        if {![dict size $request]} break
        incr round
        set answer [{*}$measure step$round $request]
        dict for {item runs} $request {
            set result [dict get $found $item]
            set crossings {}
            if {[catch {
                foreach crossing [dict get $result crossings] {
                    if {![narrow $crossing $resolution]} {
                        set middle [midpoint $crossing]
                        set word [slower [delays $answer $item $middle]]
                        dict set crossing [expr {$word eq [dict get $crossing below] ? "low" : "high"}] $middle
                        dict incr crossing steps
                    }
                    lappend crossings $crossing
                }
            } reason]} {
                dict set found $item [failed $result $reason]
                continue
            }
            dict set found $item crossings $crossings
        }
    }

    # CHECKS
    # One scan step either side of each supply found must show the sense of its crossing
    set request {}
    set sides {}
    dict for {item result} $found {
        if {[dict get $result state] ne "ok"} continue
        foreach crossing [dict get $result crossings] {
            set supply [midpoint $crossing]
            set pair [list [expr {$supply - $offset}] [expr {$supply + $offset}]]
            dict lappend sides $item $pair
            foreach at $pair {
                dict lappend request $item [list $at [bracketing [dict get $result supplies] $at]]
            }
        }
    }
    if {[dict size $request]} {
        set answer [{*}$measure check $request]
    }
    dict for {item pairs} $sides {
        set result [dict get $found $item]
        set checks {}
        if {[catch {
            foreach crossing [dict get $result crossings] pair $pairs {
                set check [dict create supply [midpoint $crossing]]
                foreach at $pair side {below above} {
                    set delays [delays $answer $item $at]
                    dict set check $side [list $at $delays]
                    set word [slower $delays]
                    if {$word ne [dict get $crossing $side]} {
                        error [format "at %.3f V, %.0f mV %s the crossing at %.3f V, %s is slower, not %s" $at \
                            [expr {1e3 * $offset}] $side [midpoint $crossing] $word [dict get $crossing $side]]
                    }
                }
                lappend checks $check
            }
        } reason]} {
            dict set found $item [failed [dict merge $result [dict create checks $checks]] $reason]
            continue
        }
        dict set found $item [dict merge $result [dict create checks $checks check pass \
            inversions [lmap crossing [dict get $result crossings] {midpoint $crossing}]]]
    }
    return $found
}

# Least and greatest inversion supply over entries, from their inversion fields. An
# out-of-range word or failed gives none.
proc betherm::tiv::span {fields} {
    set supplies {}
    foreach field $fields {
        if {[regexp {^(below|above) [0-9.]+ V$} $field] || $field eq "failed"} continue
        foreach supply [split $field ";"] {
            if {![regexp {^[0-9]+\.[0-9]{3}$} $supply]} {
                error "inversion field '$field' is neither supplies nor a word"
            }
            lappend supplies $supply
        }
    }
    if {![llength $supplies]} {
        return {}
    }
    list [tcl::mathfunc::min {*}$supplies] [tcl::mathfunc::max {*}$supplies]
}

# DECKS

proc betherm::tiv::temperature_name {temp} {
    expr {$temp < 0 ? "m[expr {-$temp}]C" : "${temp}C"}
}

proc betherm::tiv::share {header key} {
    format %g [expr {[dict get $header $key] / 100.0}]
}

# Deck of one arc state, entry and temperature. Each run is {order supply slew delay}, order
# 1 for the rising input and 2 for the falling one, and a run with no expected slew follows
# the run before of its order.
proc betherm::tiv::deck {setting state temp runs} {
    set context [dict get $setting context]
    set description [dict get $setting description]
    set arc [dict get $setting arc]
    set header [dict get $context header]
    set vdd [lindex $runs 0 1]
    set sides {}
    set raised {}
    dict for {pin level} $state {
        lappend sides "v$pin $pin 0 [expr {$level ? $vdd : 0}]"
        if {$level} {
            lappend raised "  alter v$pin = \$&supply"
        }
    }
    set others {}
    foreach output [dict get $description outputs] {
        if {$output ne [dict get $arc pin]} {
            lappend others "cload_$output $output 0 1f"
        }
    }
    lassign [betherm::characterise::edges $description $arc $state] first second
    set cell [dict get $description name]
    set values [dict create \
        TITLE "$cell [dict get $arc related] to [dict get $arc pin], temperature-inversion runs at $temp C" \
        MODELS [dict get $context models] SECTION mos_[dict get $context section] \
        NETLIST [dict get $context netlist] TEMP $temp OPTIONS $betherm::characterise::options VDD $vdd \
        RELATED [dict get $arc related] PIN [dict get $arc pin] SIDES [join $sides \n] \
        HIGH_SIDES [join $raised \n] PORTS [betherm::cells::connect $description [dict get $context netlist]] \
        CELL $cell LOAD [format %.6g [expr {[dict get $setting load] * [dict get $header unit capacitance]}]] \
        OTHER_LOADS [join $others \n] FIRST $first SECOND $second \
        IN_RISE [share $header input_threshold_pct_rise] IN_FALL [share $header input_threshold_pct_fall] \
        RAMP [betherm::characterise::ramps $context [list [dict get $setting slew]]] \
        SEGMENTS $betherm::characterise::knots SETTLE $betherm::characterise::settle \
        SETTLED $betherm::characterise::settled DOUBLINGS [dict get [settings] doublings] \
        GUESS $betherm::characterise::guess GUESS_STEP $betherm::characterise::guess_step]
    foreach edge [list $first $second] key {FIRST SECOND} {
        set lower [share $header slew_lower_threshold_pct_$edge]
        set upper [share $header slew_upper_threshold_pct_$edge]
        dict set values OUT_$key [share $header output_threshold_pct_$edge]
        dict set values FROM_$key [expr {$edge eq "rise" ? $lower : $upper}]
        dict set values TO_$key [expr {$edge eq "rise" ? $upper : $lower}]
        dict set values RAIL_$key [expr {$edge eq "rise" ? 1 : 0}]
    }
    foreach {key column} {ORDERS 0 SUPPLIES 1 SLEWS 2 DELAYS 3} {
        dict set values $key [join [lmap run $runs {lindex $run $column}] " "]
    }
    betherm::ngspice::fill tiv $values
}

# MEASUREMENT

# Expected slew and delay of a run, from the slower of the ends that size it. A scan run
# has no ends and gets zeros, which the deck reads as the run before.
proc betherm::tiv::expectation {key ends} {
    variable store
    set found {0 0}
    foreach end $ends {
        if {![dict exists $store [list {*}$key $end]]} continue
        lassign [dict get $store [list {*}$key $end]] delay slew
        if {abs($delay) > [lindex $found 1]} {
            set found [list $slew [expr {abs($delay)}]]
        }
    }
    return $found
}

# Delay and slew of run k of a job, or the reason it has none
proc betherm::tiv::run_value {result k supply} {
    if {[dict get $result state] ne "done"} {
        error [dict get $result reason]
    }
    set values [dict get $result values]
    # ngspice echoes six digits
    if {![dict exists $values supply_$k] || abs([dict get $values supply_$k] - $supply) > 1e-5} {
        error "run $k is not the run at $supply V"
    }
    if {[dict exists $values unsettled_$k]} {
        error [format "the output stood at %.4g V at the end of the window, not within %g%% of its rail,\
            after %d doublings" [dict get $values unsettled_$k] [expr {100 * $betherm::characterise::settled}] \
            [dict get [settings] doublings]]
    }
    foreach name {delay slew} {
        if {![dict exists $values ${name}_$k]} {
            error "run $k printed no $name"
        }
    }
    list [dict get $values delay_$k] [dict get $values slew_$k]
}

# One round of jobs for the search, one a state and temperature of each entry asked for.
# An arc's delay at a supply is the largest over its states.
proc betherm::tiv::measure {round request} {
    variable plan
    variable store
    variable seconds
    variable pool
    set wanted {}
    dict for {item runs} $request {
        set group [dict get $plan items $item group]
        set order [dict get $plan items $item order]
        foreach run $runs {
            lassign $run supply ends
            dict set wanted $group $order $supply $ends
        }
    }
    set jobs {}
    set owners {}
    dict for {group orders} $wanted {
        set setting [dict get $plan groups $group]
        foreach state [dict get $setting arc states] {
            foreach temp [dict get $betherm::config::tiv temperatures] {
                set runs {}
                foreach order [lsort -integer [dict keys $orders]] {
                    dict for {supply ends} [dict get $orders $order] {
                        lassign [expectation [list $group $state $temp $order] $ends] slew delay
                        lappend runs [list $order $supply $slew $delay]
                    }
                }
                set name [join [list tiv [dict get $setting corner] [dict get $setting description name] \
                    [betherm::characterise::arc_name [dict get $setting arc] $state] [dict get $setting entry] \
                    [temperature_name $temp] $round] /]
                lappend jobs [dict create name $name deck [deck $setting $state $temp $runs] expect runs]
                dict set owners $name [list $group $state $temp $runs]
            }
        }
    }
    set results [betherm::pool::run $jobs {*}$pool]

    # RUN VALUES
    set failures {}
    dict for {name owner} $owners {
        lassign $owner group state temp runs
        set result [dict get $results $name]
        set corner [dict get $plan groups $group corner]
        dict set seconds $corner [expr {[dict get $seconds $corner] + [dict get $result seconds]}]
        set k 0
        foreach run $runs {
            lassign $run order supply
            set key [list $group $state $temp $order $supply]
            if {[catch {run_value $result $k $supply} found]} {
                dict set failures $key "$name: $found"
            } else {
                dict set store $key $found
            }
            incr k
        }
    }

    # ANSWERS
    set answer {}
    dict for {item runs} $request {
        set group [dict get $plan items $item group]
        set order [dict get $plan items $item order]
        foreach run $runs {
            set supply [lindex $run 0]
            set delays {}
            set reason ""
            foreach temp [dict get $betherm::config::tiv temperatures] {
                set largest {}
                foreach state [dict get $plan groups $group arc states] {
                    set key [list $group $state $temp $order $supply]
                    if {[dict exists $failures $key]} {
                        set reason [dict get $failures $key]
                        break
                    }
                    set delay [lindex [dict get $store $key] 0]
                    if {$largest eq "" || $delay > $largest} {
                        set largest $delay
                    }
                }
                if {$reason ne ""} break
                lappend delays $largest
            }
            dict set answer $item $supply [expr {$reason eq "" ? $delays : [list failed $reason]}]
        }
    }
    return $answer
}

# PLAN

proc betherm::tiv::position {where count} {
    switch -- $where {
        first { return 0 }
        last { return [expr {$count - 1}] }
        middle { return [expr {$count / 2}] }
    }
}

# Entries of one cell as {name index slew load}: all five, the middle one, or given
# {name slew load} triples, whose index is i_j where they lie on the cell's own
proc betherm::tiv::pick {entries slews loads} {
    if {$entries in {all middle}} {
        set names [expr {$entries eq "all" ? [dict keys $betherm::tiv::entries] : "middle"}]
        return [lmap name $names {
            lassign [dict get $betherm::tiv::entries $name] on_slew on_load
            set i [position $on_slew [llength $slews]]
            set j [position $on_load [llength $loads]]
            list $name ${i}_$j [lindex $slews $i] [lindex $loads $j]
        }]
    }
    lmap entry $entries {
        if {[llength $entry] != 3 || ![string is double -strict [lindex $entry 1]]
                || ![string is double -strict [lindex $entry 2]]} {
            error "entry '$entry' is not a name, a slew and a load"
        }
        lassign $entry name slew load
        set i [lsearch -real -exact $slews $slew]
        set j [lsearch -real -exact $loads $load]
        list $name [expr {$i >= 0 && $j >= 0 ? "${i}_$j" : "-"}] $slew $load
    }
}

# Items, one for each section, cell, arc, output edge and entry, and the groups of runs
# they share: one group an arc and entry, whose jobs run both edges of each state
proc betherm::tiv::build_plan {sections cells entries arcs} {
    set items {}
    set groups {}
    set kits {}
    foreach corner $sections {
        betherm::config::section $corner
        set supplies [dict get $betherm::config::supplies $corner]
        set context [betherm::characterise::context [betherm::config::library_name $corner [lindex $supplies 0] 25]]
        foreach cell $cells {
            set description [betherm::cells::describe $cell]
            if {[betherm::cells::sequential $description]} {
                error "$cell is a flip-flop, whose edges need the clocked preamble of lib/betherm/sequential.tcl,\
                    and the tiv step runs combinational cells only"
            }
            lassign [betherm::grid::index $cell [dict get $context header]] slews loads
            set chosen [betherm::cells::arcs $description]
            if {$arcs eq "first"} {
                set chosen [lrange $chosen 0 0]
            }
            set picked [pick $entries $slews $loads]
            foreach arc $chosen {
                set key [betherm::cells::arc_key $arc]
                set edges [betherm::characterise::edges $description $arc [lindex [dict get $arc states] 0]]
                foreach entry $picked {
                    lassign $entry name index slew load
                    dict set groups [list $corner $cell $key $name] [dict create corner $corner context $context \
                        description $description arc $arc entry $name index $index slew $slew load $load]
                }
                foreach edge {rise fall} {
                    set order [expr {[lsearch -exact $edges $edge] + 1}]
                    foreach entry $picked {
                        set group [list $corner $cell $key [lindex $entry 0]]
                        set item [list {*}$group $edge]
                        dict set items $item [dict create group $group edge $edge order $order]
                        dict set kits $item $supplies
                    }
                }
            }
        }
    }
    dict create items $items groups $groups kits $kits
}

# OUTPUT

proc betherm::tiv::columns {} {
    set settings [settings]
    set names {section cell arc edge entry index slew_ns load_pf inversion_V}
    foreach end {low high} {
        lappend names slower_at_[string map {. p} [format %g [dict get $settings $end]]]V
    }
    lappend names check reason
    foreach place {1 2} {
        lappend names kit_supply_${place}_V
        foreach temp [dict get $betherm::config::tiv temperatures] {
            lappend names delay_[temperature_name $temp]_${place}_ps
        }
    }
    return $names
}

proc betherm::tiv::row {setting edge result} {
    set header [dict get $setting context header]
    set corner [dict get $setting corner]
    set fields [list $corner [dict get $setting description name] [betherm::cells::arc_key [dict get $setting arc]] \
        $edge [dict get $setting entry] [dict get $setting index] \
        [format %g [expr {[dict get $setting slew] * [dict get $header unit time] / 1e-9}]] \
        [format %g [expr {[dict get $setting load] * [dict get $header unit capacitance] / 1e-12}]]]
    if {[dict get $result state] ne "ok"} {
        lappend fields failed
    } elseif {[dict get $result range] ne ""} {
        lappend fields [dict get $result range]
    } else {
        lappend fields [join [lmap supply [dict get $result inversions] {format %.3f $supply}] ";"]
    }
    set ends [dict get $result ends]
    lappend fields [lindex $ends 0] [lindex $ends 1] [dict get $result check] [dict get $result reason]
    foreach kit [dict get $betherm::config::supplies $corner] {
        set supply [expr {double($kit)}]
        lappend fields [format %.2f $supply]
        foreach column {0 1} {
            if {[dict exists $result scan $supply]} {
                lappend fields [format %.2f [expr {[lindex [dict get $result scan $supply] $column] * 1e12}]]
            } else {
                lappend fields ""
            }
        }
    }
    return $fields
}

proc betherm::tiv::write {file rows} {
    file mkdir [file dirname $file]
    set stream [open $file.part w]
    puts $stream [::csv::join [columns]]
    foreach row $rows {
        puts $stream [::csv::join $row]
    }
    close $stream
    file rename -force $file.part $file
}

# STEP

# Inversion supplies of the cells at the sections, written to build/tiv/tiv.csv. Returns the
# file, the results by item, and the counts of each section.
proc betherm::tiv::run {args} {
    variable plan
    variable store
    variable seconds
    variable pool
    set options [dict merge [dict create -sections [dict keys $betherm::config::supplies] -cells [cells] \
        -entries all -arcs all -jobs [betherm::pool::cores] -quiet 0 \
        -output [betherm::config::build tiv tiv.csv]] $args]
    if {[dict get $options -arcs] ni {all first}} {
        error "-arcs must be all or first, not '[dict get $options -arcs]'"
    }
    set count [betherm::pool::count [dict get $options -jobs]]
    set plan [build_plan [dict get $options -sections] [dict get $options -cells] \
        [dict get $options -entries] [dict get $options -arcs]]
    set store {}
    set seconds {}
    foreach corner [dict get $options -sections] {
        dict set seconds $corner 0.0
    }
    set pool [list -jobs $count -quiet [dict get $options -quiet]]
    set found [search [dict get $plan kits] betherm::tiv::measure]

    set rows {}
    set counts {}
    foreach corner [dict get $options -sections] {
        dict set counts $corner [dict create entries 0 crossings 0 out_of_range 0 failed 0 \
            seconds [dict get $seconds $corner]]
    }
    dict for {item result} $found {
        set corner [lindex $item 0]
        lappend rows [row [dict get $plan groups [lrange $item 0 3]] [lindex $item 4] $result]
        set tally [dict get $counts $corner]
        dict incr tally entries
        if {[dict get $result state] ne "ok"} {
            dict incr tally failed
        } elseif {[dict get $result range] ne ""} {
            dict incr tally out_of_range
        } else {
            dict incr tally crossings [llength [dict get $result inversions]]
        }
        dict set counts $corner $tally
    }
    write [dict get $options -output] $rows
    dict create file [dict get $options -output] results $found counts $counts
}
