namespace eval betherm::characterise {
    # Window in expected delays and slews
    variable settle 3
    # First expectations of a table. The long one sizes the window and the short one
    # the time step, so both err on the safe side.
    variable guess 100e-12
    variable guess_step 10e-12
    # Settle rule, share of the supply
    variable settled 0.01
    # Cell deck options
    variable options "reltol=1e-4"
    # Straight segments of the input ramp
    variable knots 10

    # BREAKPOINT TRAIN
    # Coarse step outside the train. Against a quarter-step run, 40 ps moved the flip-flop's
    # slews by 0.64% and 10 ps by 0.12%.
    variable coarse 10e-12
    # Knots at a tenth of the expected transition, two transitions of margin each side
    variable knot_share 10
    variable margin 2
    # Points that ngspice spends on each knot, restarting at first order after it
    variable knot_points 4.4
    # Output crossings that must lie inside the train, shares of the supply
    variable crossings {0.1 0.9}
    # Step of the fine rule, as a share, and trains on or off. A reference build of a
    # change of method runs a fraction of the step with no train.
    variable step_scale 1
    variable train 1
    # Window of every timing edge as a multiple of the rule's. The resolution step doubles it.
    variable window_scale 1
}

proc betherm::characterise::context {library} {
    set context [betherm::config::library_parse $library]
    dict with context {}
    dict set context header [betherm::kit::header $corner $vdd $temp]
    dict set context models [betherm::kit::models]
    dict set context netlist [betherm::kit::netlist]
    return $context
}

proc betherm::characterise::volts {context key} {
    expr {[dict get $context header $key] / 100.0 * [dict get $context vdd]}
}

# Output edges of an arc
proc betherm::characterise::edges {description arc state} {
    set function [dict get $description function [dict get $arc pin]]
    set inputs [dict get $description inputs]
    set before [betherm::cells::evaluate $function $inputs [concat $state [list [dict get $arc related] 0]]]
    expr {$before ? {fall rise} : {rise fall}}
}

proc betherm::characterise::fixture {context description arc state} {
    set cell [dict get $description name]
    set sides {}
    dict for {pin level} $state {
        lappend sides "v$pin $pin 0 [expr {$level ? [dict get $context vdd] : 0}]"
    }
    set others {}
    foreach output [dict get $description outputs] {
        if {$output ne [dict get $arc pin]} {
            lappend others "cload_$output $output 0 1f"
        }
    }
    lassign [edges $description $arc $state] first second
    set values [dict create \
        TITLE "$cell [dict get $arc related] to [dict get $arc pin] at [dict get $context name]" \
        MODELS [dict get $context models] SECTION mos_[dict get $context section] \
        NETLIST [dict get $context netlist] VDD [dict get $context vdd] TEMP [dict get $context temp] \
        OPTIONS $betherm::characterise::options \
        RELATED [dict get $arc related] PIN [dict get $arc pin] SIDES [join $sides \n] \
        PORTS [betherm::cells::connect $description [dict get $context netlist]] CELL $cell \
        OTHER_LOADS [join $others \n] FIRST $first SECOND $second \
        IN_RISE [volts $context input_threshold_pct_rise] IN_FALL [volts $context input_threshold_pct_fall] \
        OUT_FIRST [volts $context output_threshold_pct_$first] \
        OUT_SECOND [volts $context output_threshold_pct_$second] \
        SEGMENTS $betherm::characterise::knots \
        SETTLE $betherm::characterise::settle KNOTS [knots]]
    foreach {edge key} [list $first FIRST $second SECOND] {
        set lower [volts $context slew_lower_threshold_pct_$edge]
        set upper [volts $context slew_upper_threshold_pct_$edge]
        dict set values FROM_$key [expr {$edge eq "rise" ? $lower : $upper}]
        dict set values TO_$key [expr {$edge eq "rise" ? $upper : $lower}]
    }
    return $values
}

# Knots of the input ramp as pwl pairs, after its start at t1
# Each knot is a breakpoint, so the step within the ramp is at most a tenth of it.
proc betherm::characterise::knots {} {
    set count $betherm::characterise::knots
    set pairs {}
    for {set k 1} {$k < $count} {incr k} {
        set share [format %g [expr {double($k) / $count}]]
        lappend pairs "{t1+ramp*$share}" "{start+(finish-start)*$share}"
    }
    lappend pairs "{t1+ramp}" "{finish}"
    join $pairs " "
}

proc betherm::characterise::ramps {context slews} {
    set header [dict get $context header]
    set scale [expr {[betherm::kit::ramp_per_slew $header rise] * [dict get $header unit time]}]
    set ramps {}
    foreach slew $slews {
        lappend ramps [format %.6g [expr {$slew * $scale}]]
    }
    return $ramps
}

# Step choice, train, transient and crossing check of one measured output edge. The
# input's edge (rise or fall) places its threshold point on the ramp, and step names the
# deck's vector of the neighbour's slew.
proc betherm::characterise::output_edge {context order pin edge input step step_scale train indent} {
    set header [dict get $context header]
    set share [expr {[dict get $header input_threshold_pct_$input] / 100.0}]
    if {$input eq "fall"} {
        set share [expr {1 - $share}]
    }
    set vdd [dict get $context vdd]
    lassign $betherm::characterise::crossings low high
    set middle [dict get $header output_threshold_pct_$edge]
    set span [expr {[dict get $header slew_upper_threshold_pct_$edge] - [dict get $header slew_lower_threshold_pct_$edge]}]
    set below [expr {($middle - 100 * $low) / $span}]
    set above [expr {(100 * $high - $middle) / $span}]
    set rising [expr {$edge eq "rise"}]
    set text [betherm::ngspice::fill output_edge [dict create ORDER $order PIN $pin EDGE $edge \
        STEP $step IN_SHARE $share \
        EARLY [format %.6g [expr {$rising ? $below : $above}]] LATE [format %.6g [expr {$rising ? $above : $below}]] \
        EARLY_LEVEL [format %.6g [expr {($rising ? $low : $high) * $vdd}]] \
        LATE_LEVEL [format %.6g [expr {($rising ? $high : $low) * $vdd}]] \
        MARGIN $betherm::characterise::margin KNOT_SHARE $betherm::characterise::knot_share \
        KNOT_POINTS $betherm::characterise::knot_points COARSE $betherm::characterise::coarse \
        SCALE $step_scale TRAIN [expr {$train ? 1 : 0}]]]
    indent $text $indent
}

# Expected output edge of one order, extrapolated from the entries before
proc betherm::characterise::expected_edge {order indent} {
    indent [betherm::ngspice::fill expected_edge [dict create ORDER $order]] $indent
}

proc betherm::characterise::indent {text indent} {
    set pad [string repeat " " $indent]
    join [lmap line [split [string trimright $text \n] \n] {string cat $pad $line}] \n
}

# Window of a timing edge as the deck computes it. At a scale of 1 the deck holds the rule
# alone, the text that it held before the scale existed, so the job keys stay as they were.
proc betherm::characterise::window {} {
    variable window_scale
    variable settle
    set rule "ramp + $settle * (expect_slew + expect_delay) + 20p"
    if {![string is double -strict $window_scale] || $window_scale <= 0} {
        error "window scale '$window_scale' is not a number above 0"
    }
    if {$window_scale == 1} {
        return $rule
    }
    return "[format %g $window_scale] * ($rule)"
}

# Timing deck of one arc and side state. The step scale and the train default to the
# namespace's settings.
proc betherm::characterise::timing_deck {context description arc state slews loads {step_scale ""} {train ""}} {
    if {$step_scale eq ""} {
        set step_scale $betherm::characterise::step_scale
    }
    if {$train eq ""} {
        set train $betherm::characterise::train
    }
    set values [fixture $context $description $arc $state]
    lassign [edges $description $arc $state] first second
    set pin [dict get $arc pin]
    dict set values EXPECT_FIRST [expected_edge first 4]
    dict set values EXPECT_SECOND [expected_edge second 4]
    dict set values RUN_FIRST [output_edge $context first $pin $first rise step_rising $step_scale $train 4]
    dict set values RUN_SECOND [output_edge $context second $pin $second fall step_falling $step_scale $train 4]
    dict set values BREAKPOINTS [string trimright [betherm::ngspice::template breakpoints] \n]
    set unit [dict get $context header unit capacitance]
    set farads {}
    foreach load $loads {
        lappend farads [format %.6g [expr {$load * $unit}]]
    }
    dict set values RAMPS [ramps $context $slews]
    dict set values LOADS $farads
    dict set values GUESS $betherm::characterise::guess
    dict set values GUESS_STEP $betherm::characterise::guess_step
    dict set values WINDOW [window]
    betherm::ngspice::fill timing $values
}

proc betherm::characterise::max_capacitance_deck {context description arc state slew start} {
    set header [dict get $context header]
    set values [fixture $context $description $arc $state]
    dict set values RAMP [ramps $context [list $slew]]
    dict set values TARGET [format %.6g [expr {[dict get $header default_max_transition] * [dict get $header unit time]}]]
    dict set values DERATE [dict get $header slew_derate_from_library]
    dict set values START [format %.6g $start]
    dict set values STEPS $betherm::config::search_steps
    dict set values TOLERANCE $betherm::config::search_tolerance
    betherm::ngspice::fill max_capacitance $values
}

# JOBS OF ONE CELL

proc betherm::characterise::arc_name {arc state} {
    set name "[dict get $arc related]_[dict get $arc pin]"
    dict for {pin level} $state {
        append name _$pin$level
    }
    return $name
}

proc betherm::characterise::timing_expect {slews loads} {
    set names {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            foreach kind {delay_first slew_first delay_second slew_second supply_first supply_second
                          input_first input_second settled_first settled_second window_first} {
                lappend names ${kind}_${i}_$j
            }
            foreach order {first second} {
                lappend names {*}[train_expect $order ${i}_$j]
            }
        }
    }
    return $names
}

# Names that the step rule of one edge prints
proc betherm::characterise::train_expect {order at} {
    lmap kind {train rerun train_from train_to early late} {string cat ${kind}_${order}_$at}
}

# An edge that kept its train must have crossed inside it
proc betherm::characterise::train_check {values order at} {
    foreach name [train_expect $order $at] {
        if {![dict exists $values $name]} {
            error "no $name, so the $order edge's step rule can't be checked"
        }
        set $name [dict get $values $name]
    }
    set train [set train_${order}_$at]
    set rerun [set rerun_${order}_$at]
    foreach flag [list $train $rerun] {
        if {$flag != 0 && $flag != 1} {
            error "train $train and rerun $rerun of the $order edge at $at are not flags"
        }
    }
    if {$train && !$rerun} {
        set early [set early_${order}_$at]
        set late [set late_${order}_$at]
        set from [set train_from_${order}_$at]
        set to [set train_to_${order}_$at]
        if {$early < $from || $late > $to} {
            error "the $order edge at $at crossed at [format %.4g $early] and [format %.4g $late] s,\
                outside its train from [format %.4g $from] to [format %.4g $to] s, and did not run again"
        }
    }
    list [expr {$train == 1}] [expr {$rerun == 1}]
}

# Edges of a library's timing jobs that ran on a train, and that ran again, with the
# jobs that ran any edge again
proc betherm::characterise::train_counts {results library} {
    set counts [dict create edges 0 trains 0 reruns 0 jobs {}]
    dict for {name result} $results {
        lassign [split $name /] owner cell kind
        if {$owner ne $library || $kind ne "timing"} continue
        set again 0
        dict for {key value} [dict get $result values] {
            if {[regexp {^train_(first|second)_\d+_\d+$} $key]} {
                dict incr counts edges
                dict incr counts trains [expr {$value == 1}]
            } elseif {[regexp {^rerun_(first|second)_\d+_\d+$} $key] && $value == 1} {
                incr again
            }
        }
        dict incr counts reruns $again
        if {$again} {
            dict set counts jobs $name $again
        }
    }
    return $counts
}

proc betherm::characterise::jobs {context description slews loads} {
    if {[betherm::cells::sequential $description]} {
        return [betherm::sequential::jobs $context $description $slews $loads]
    }
    set cell [dict get $description name]
    set library [dict get $context name]
    set jobs {}
    set start [expr {[lindex $loads end] * [dict get $context header unit capacitance]}]
    foreach arc [betherm::cells::arcs $description] {
        foreach state [dict get $arc states] {
            set name [arc_name $arc $state]
            lappend jobs [dict create name $library/$cell/timing/$name \
                deck [timing_deck $context $description $arc $state $slews $loads] \
                expect [timing_expect $slews $loads]]
            lappend jobs [dict create name $library/$cell/max_capacitance/$name \
                deck [max_capacitance_deck $context $description $arc $state [lindex $slews 0] $start] \
                expect max_capacitance]
        }
    }
    return $jobs
}

# TABLES OF ONE CELL

proc betherm::characterise::state_index {description state} {
    set index 0
    set weight [expr {1 << ([llength [dict get $description inputs]] - 1)}]
    foreach pin [dict get $description inputs] {
        if {[dict get $state $pin]} {
            incr index $weight
        }
        set weight [expr {$weight >> 1}]
    }
    return $index
}

# Energy of one edge
proc betherm::characterise::energy {vdd charge window leak_before leak_after load edge} {
    set drawn [expr {-$vdd * $charge}]
    set leaked [expr {$vdd * ($leak_before + $leak_after) / 2.0 * $window}]
    set stored [expr {$edge eq "rise" ? $load * $vdd * $vdd : 0.0}]
    expr {$drawn - $leaked - $stored}
}

# Entries of one arc and side state
proc betherm::characterise::arc_tables {context description arc state values leakage slews loads} {
    set vdd [dict get $context vdd]
    set header [dict get $context header]
    set derate [dict get $header slew_derate_from_library]
    set unit [dict get $header unit capacitance]
    lassign [edges $description $arc $state] first second
    set related [dict get $arc related]
    set before [state_index $description [concat $state [list $related 0]]]
    set after [state_index $description [concat $state [list $related 1]]]
    set leak_low [dict get $leakage supply_$before]
    set leak_high [dict get $leakage supply_$after]
    set rails [dict create rise $vdd fall 0.0]
    set tables {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set at ${i}_$j
            set load [expr {[lindex $loads $j] * $unit}]
            foreach order {first second} edge [list $first $second] {
                train_check $values $order $at
                set level [dict get $values settled_${order}_$at]
                if {abs($level - [dict get $rails $edge]) > $betherm::characterise::settled * $vdd} {
                    error "output at [format %.4g $level] V, not settled at the end of the $order window, entry $i $j"
                }
                set window [dict get $values window_first_$at]
                set leaks [expr {$order eq "first" ? [list $leak_low $leak_high] : [list $leak_high $leak_low]}]
                dict set tables cell_$edge $i $j [dict get $values delay_${order}_$at]
                dict set tables ${edge}_transition $i $j [expr {[dict get $values slew_${order}_$at] / $derate}]
                dict set tables ${edge}_power $i $j \
                    [energy $vdd [dict get $values supply_${order}_$at] $window {*}$leaks $load $edge]
            }
        }
    }
    dict set tables rise_capacitance [expr {abs([dict get $values input_first_0_0]) / $vdd}]
    dict set tables fall_capacitance [expr {abs([dict get $values input_second_0_0]) / $vdd}]
    return $tables
}

# Slowest side state per entry, over the kinds that the candidates hold
proc betherm::characterise::slowest {candidates} {
    set chosen [lindex $candidates 0]
    foreach other [lrange $candidates 1 end] {
        dict for {kind rows} $other {
            if {$kind in {rise_capacitance fall_capacitance}} continue
            dict for {i row} $rows {
                dict for {j value} $row {
                    if {$value > [dict get $chosen $kind $i $j]} {
                        dict set chosen $kind $i $j $value
                    }
                }
            }
        }
    }
    return $chosen
}

proc betherm::characterise::arc_entry {arc chosen} {
    set entry [dict create pin [dict get $arc pin] related [dict get $arc related] \
        sense [dict get $arc sense] when [dict get $arc when]]
    foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set entry $kind [matrix [dict get $chosen $kind]]
    }
    return $entry
}

proc betherm::characterise::matrix {rows} {
    set found {}
    foreach i [lsort -integer [dict keys $rows]] {
        set row {}
        foreach j [lsort -integer [dict keys [dict get $rows $i]]] {
            lappend row [dict get $rows $i $j]
        }
        lappend found $row
    }
    return $found
}

proc betherm::characterise::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc betherm::characterise::check_results {library cell results} {
    dict for {name result} $results {
        if {[string match $library/$cell/* $name] && [dict get $result state] ne "done"} {
            error "[lindex [split $name /] end-1] [lindex [split $name /] end]: [dict get $result reason]"
        }
    }
}

# Mean capacitance of each pin
proc betherm::characterise::pin_capacitance {measured} {
    set pins {}
    dict for {pin values} $measured {
        set rises {}
        set falls {}
        foreach {rise fall} $values {
            lappend rises $rise
            lappend falls $fall
        }
        dict set pins $pin [dict create rise_capacitance [mean $rises] fall_capacitance [mean $falls]]
    }
    return $pins
}

# Least max_capacitance of each output
proc betherm::characterise::least_capacitance {limits} {
    set least {}
    dict for {pin values} $limits {
        dict set least $pin [tcl::mathfunc::min {*}$values]
    }
    return $least
}

# Leakage and supply of every state at the library's own temperature, from the shared run of
# its corner and supply
proc betherm::characterise::leakage_at {context description results} {
    set name [betherm::leakage::group [dict get $context name]]/[dict get $description name]/leakage
    if {![dict exists $results $name]} {
        error "leakage: no job $name"
    }
    set result [dict get $results $name]
    if {[dict get $result state] ne "done"} {
        error "leakage: [dict get $result reason]"
    }
    betherm::leakage::values $description [dict get $result values] $betherm::config::leakage_anchors \
        [dict get $context temp] [dict get $context vdd]
}

proc betherm::characterise::leakage_states {description leakage} {
    set states {}
    set index 0
    foreach state [betherm::cells::assignments [dict get $description inputs]] {
        lappend states [dict create when [betherm::cells::condition $state] value [dict get $leakage leakage_$index]]
        incr index
    }
    return $states
}

# Tables of one cell. The leakage of every state at the library's temperature comes from
# the shared run unless the caller gives it.
proc betherm::characterise::cell_table {context description slews loads results {leakage ""}} {
    if {[betherm::cells::sequential $description]} {
        return [betherm::sequential::cell_table $context $description $slews $loads $results $leakage]
    }
    set cell [dict get $description name]
    set library [dict get $context name]
    check_results $library $cell $results
    if {$leakage eq ""} {
        set leakage [leakage_at $context $description $results]
    }
    set table [dict create cell $cell library $library area [betherm::kit::area $cell] \
        function [dict get $description function] inputs [dict get $description inputs] \
        outputs [dict get $description outputs] index_1 $slews index_2 $loads]

    # ARCS
    set arcs {}
    set capacitance {}
    set limits {}
    set split {}
    set split_left_out {}
    set left_out [betherm::grid::left_out $library $cell]
    foreach arc [betherm::cells::arcs $description] {
        set candidates {}
        foreach state [dict get $arc states] {
            set name [arc_name $arc $state]
            set values [dict get $results $library/$cell/timing/$name values]
            if {[catch {arc_tables $context $description $arc $state $values $leakage $slews $loads} tables]} {
                error "timing $name: $tables"
            }
            lappend candidates $tables
            dict lappend capacitance [dict get $arc related] \
                [dict get $tables rise_capacitance] [dict get $tables fall_capacitance]
            dict lappend limits [dict get $arc pin] \
                [dict get $results $library/$cell/max_capacitance/$name values max_capacitance]
        }
        set omitted [dict exists $left_out [betherm::cells::arc_key $arc]]
        if {[dict get $arc when] ne ""} {
            set key [list [dict get $arc related] [dict get $arc pin]]
            dict lappend split $key {*}$candidates
            if {$omitted} {
                dict set split_left_out $key 1
            }
        }
        # An arc whose grid misses signoff's bound is measured but not written
        if {$omitted} continue
        lappend arcs [arc_entry $arc [slowest $candidates]]
    }

    # Default arc of each split arc, the slowest of its parts, for readers that take no when.
    # A part left out takes its default with it.
    dict for {key candidates} $split {
        if {[dict exists $split_left_out $key]} continue
        lassign $key related pin
        lappend arcs [arc_entry [dict create related $related pin $pin sense non_unate when ""] [slowest $candidates]]
    }

    # PINS AND LEAKAGE
    dict set table arcs $arcs
    dict set table pins [pin_capacitance $capacitance]
    dict set table max_capacitance [least_capacitance $limits]
    dict set table leakage [leakage_states $description $leakage]
    return $table
}

# LIBRARIES

# Seconds of the jobs run for each cell of a library, or of the leakage group that its
# libraries share, kept jobs counting none
proc betherm::characterise::job_seconds {results owner cells} {
    set seconds {}
    foreach cell $cells {
        dict set seconds $cell 0.0
    }
    dict for {name result} $results {
        lassign [split $name /] found cell
        if {$found eq $owner && [dict exists $seconds $cell]} {
            dict set seconds $cell [expr {[dict get $seconds $cell] + [dict get $result seconds]}]
        }
    }
    return $seconds
}

# Jobs and plans of the libraries. Leakage runs once for each cell at each corner and supply,
# however many libraries share them.
proc betherm::characterise::plan {libraries cells} {
    set jobs {}
    set plans {}
    set groups {}
    foreach library $libraries {
        set context [context $library]
        set group [betherm::leakage::group $library]
        foreach cell $cells {
            set description [betherm::cells::describe $cell]
            lassign [betherm::grid::index $cell [dict get $context header]] slews loads
            dict set plans $library $cell [list $context $description $slews $loads]
            lappend jobs {*}[jobs $context $description $slews $loads]
            if {![dict exists $groups $group $cell]} {
                dict set groups $group $cell 1
                lappend jobs [betherm::leakage::job $context $description $betherm::config::leakage_anchors \
                    $group/$cell/leakage]
            }
        }
    }
    dict create jobs $jobs plans $plans groups [dict keys $groups]
}

# One pool for every library
proc betherm::characterise::libraries {libraries cells args} {
    set options [dict merge [dict create -jobs [betherm::pool::cores]] $args]
    set planned [plan $libraries $cells]
    set plans [dict get $planned plans]
    # Long runs go first, so the short ones fill the cores at the end. The flip-flop's
    # leakage over the training temperatures is one of the long ones.
    set ordered {}
    foreach kind {timing leakage constraint max_capacitance input} {
        foreach job [dict get $planned jobs] {
            if {[lindex [split [dict get $job name] /] 2] eq $kind} {
                lappend ordered $job
            }
        }
    }
    set results [betherm::pool::run $ordered -jobs [dict get $options -jobs]]
    set outcome {}
    dict for {library plan} $plans {
        set folder [betherm::config::build tables $library]
        file mkdir $folder
        set failures {}
        set arcs_left_out {}
        dict for {cell entry} $plan {
            set left_out [dict merge [betherm::grid::left_out $library $cell] \
                [betherm::constraint_grid::parts_left_out $library $cell]]
            if {[dict size $left_out]} {
                dict set arcs_left_out $cell $left_out
            }
            lassign $entry context description slews loads
            set target [file join $folder $cell.tcl]
            file delete $target
            if {[catch {cell_table $context $description $slews $loads $results} table]} {
                dict set failures $cell $table
                continue
            }
            betherm::table::save $target $table
        }
        betherm::pending::record $library $cells $failures {} $arcs_left_out
        set group [betherm::leakage::group $library]
        dict set outcome $library [dict create failures $failures arcs $arcs_left_out \
            seconds [job_seconds $results $library $cells] edges [train_counts $results $library] \
            constraints [betherm::constraint::counts $results $library] \
            leakage [dict create group $group seconds [job_seconds $results $group $cells]]]
    }
    return $outcome
}

proc betherm::characterise::library {library cells args} {
    dict get [libraries [list $library] $cells {*}$args] $library failures
}
