source [file join [file dirname [file normalize [info script]]] common.tcl]

# STEP RULE OF ONE EDGE ON A MADE-UP OUTPUT

# The output rises in a straight line from 0 at rise_start to 1.2 V at rise_end, or to
# the given top, so its 10 and 90% crossings are known exactly
proc edge_case {name t2 fine at transition rise_start rise_end {top 1.2}} {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set values [dict create OUTPUT [join [list 0 0 $rise_start 0 $rise_end $top 1 $top] " "] \
        BREAKPOINTS [string trimright [betherm::ngspice::template breakpoints] \n] \
        T2 $t2 FINE $fine AT $at TRANSITION $transition \
        RUN [betherm::characterise::output_edge $context first out rise rise step 1 1 0]]
    set stream [open [file join $::cases output_edge_case.sp]]
    set deck [string map [concat {*}[lmap {key value} $values {list @$key@ $value}]] [read $stream]]
    close $stream
    set result [dict get [betherm::pool::run [list [dict create name $name deck $deck \
        expect {train_first_0_0 rerun_first_0_0 points}]] -jobs 1 -quiet 1] $name]
    if {[dict get $result state] ne "done"} {
        return [list failed [dict get $result reason]]
    }
    set found [dict get $result values]
    list [expr {int([dict get $found train_first_0_0])}] [expr {int([dict get $found rerun_first_0_0])}]
}

# A plain linear edge whose 20 to 80% time is the transition, centred on the expected time
proc centred {name t2 fine at transition} {
    set half [expr {$transition / 0.6 / 2}]
    edge_case $name $t2 $fine $at $transition [expr {$at - $half}] [expr {$at + $half}]
}

# nor3_2 A to Y rise at 2.507 ns slew and 1 fF: a transition of 163 ps over a 5.2 ns window
# takes 638 points at the fine step, and the train about 520 + 240
test train-choice-1 {an output edge as slow as nor3_2's rise at the longest slew keeps the fine step} -setup {
    scratch train_choice_1
} -body {
    centred choice_1 5.2e-9 8.15e-12 3.0e-9 163e-12
} -result {0 0}

# sg13g2_dfrbp_1 at 0.65 V and -40 C: a fine step of 10.6 ps, above the coarse one
test train-choice-2 {a fine step above the coarse step keeps the fine step} -setup {
    scratch train_choice_2
} -body {
    centred choice_2 18.5e-9 10.6e-12 9.0e-9 212e-12
} -result {0 0}

# 30 ps transition and a 1.5 ps fine step: 55 knots, each costing 4.4 points, so the
# train pays from t2/10 + 242 < t2/3 (t2 in ps), that is beyond a window of 1037.14 ps
test train-choice-3 {a window of 1,037 ps, just short of the limit, keeps the fine step} -setup {
    scratch train_choice_3
} -body {
    centred choice_3 1037e-12 1.5e-12 600e-12 30e-12
} -result {0 0}

test train-choice-4 {a window of 1,038 ps, just past the limit, runs on a train} -setup {
    scratch train_choice_4
} -body {
    centred choice_4 1038e-12 1.5e-12 600e-12 30e-12
} -result {1 0}

# The train of a 30 ps transition expected at 1.5 ns ends 2/3 + 2 transitions later, at
# 1580 ps. The made-up edge starts at 1.5 ns and crosses 90% just past or before that end.
proc late_crossing {name offset} {
    set end [expr {1.5e-9 + (2.0 / 3 + 2) * 30e-12}]
    set start 1.5e-9
    edge_case $name 3e-9 1.5e-12 1.5e-9 30e-12 $start [expr {$start + ($end + $offset - $start) / 0.9}]
}

test train-rerun-1 {an edge crossing 90% 0.5 ps past its train runs again at the fine step} -setup {
    scratch train_rerun_1
} -body {
    late_crossing rerun_1 0.5e-12
} -result {1 1}

test train-rerun-2 {an edge crossing 90% 0.5 ps inside its train keeps it} -setup {
    scratch train_rerun_2
} -body {
    late_crossing rerun_2 -0.5e-12
} -result {1 0}

test train-missing-1 {an edge that never reaches 90% of the supply fails the job} -setup {
    scratch train_missing_1
} -body {
    lassign [edge_case missing_1 3e-9 1.5e-12 1.5e-9 30e-12 1.45e-9 1.55e-9 1.0] state reason
    list $state [string match *late_first* $reason]
} -result {failed 1}

# SECOND CHECK OF THE TABLE STEP

proc edge_values {train rerun early late} {
    dict create train_first_2_3 $train rerun_first_2_3 $rerun train_from_first_2_3 1.0e-9 \
        train_to_first_2_3 1.2e-9 early_first_2_3 $early late_first_2_3 $late
}

test train-check-1 {an edge that kept its train and crossed inside it passes} -body {
    betherm::characterise::train_check [edge_values 1.0 0.0 1.05e-9 1.15e-9] first 2_3
} -result {1 0}

test train-check-2 {an edge that kept its train but crossed past it fails} -body {
    betherm::characterise::train_check [edge_values 1.0 0.0 1.05e-9 1.21e-9] first 2_3
} -returnCodes error -match glob -result {the first edge at 2_3 crossed at 1.05e-09 and 1.21e-09 s, outside its train from 1e-09 to 1.2e-09 s*}

test train-check-3 {an edge that ran again may have crossed anywhere} -body {
    betherm::characterise::train_check [edge_values 1.0 1.0 0.9e-9 1.21e-9] first 2_3
} -result {1 1}

test train-check-4 {a missing crossing fails} -body {
    betherm::characterise::train_check [dict remove [edge_values 1.0 0.0 1.05e-9 1.15e-9] late_first_2_3] first 2_3
} -returnCodes error -result {no late_first_2_3, so the first edge's step rule can't be checked}

test train-check-5 {a garbled flag fails} -body {
    betherm::characterise::train_check [edge_values 0.5 0.0 1.05e-9 1.15e-9] first 2_3
} -returnCodes error -result {train 0.5 and rerun 0.0 of the first edge at 2_3 are not flags}

test train-counts-1 {edges on a train and edges run again are counted per library, timing jobs only} -body {
    set results [dict create \
        lib/cell/timing/A_Y [dict create values {train_first_0_0 0.0 rerun_first_0_0 0.0 train_second_0_0 1.0 rerun_second_0_0 1.0}] \
        lib/cell/timing/B_Y [dict create values {train_first_0_0 1.0 rerun_first_0_0 0.0 train_second_0_0 1.0 rerun_second_0_0 0.0}] \
        lib/cell/max_capacitance/A_Y [dict create values {train_first_0_0 1.0 rerun_first_0_0 1.0}] \
        other/cell/timing/A_Y [dict create values {train_first_0_0 1.0 rerun_first_0_0 1.0}]]
    betherm::characterise::train_counts $results lib
} -result {edges 4 trains 3 reruns 1 jobs {lib/cell/timing/A_Y 1}}

# FIRST ENTRY OF A ROW

# The expected edge of each entry of three rows on ramps of 1, 2 and 8 ns, with made-up
# measured edges: delay 100 ps + 30 ps a row + 10 ps a load, slew 20 ps + 5 ps a row.
# In the log of the ramp the third row lies twice as far from the second as the second
# from the first, so its first entry expects 130 + 2 x 30 = 190 ps and 25 + 2 x 5 = 35 ps.
test train-first-entry-1 {the first entry of the third row extrapolates from the first entries of the two rows before, and the second row's has no train} -setup {
    scratch train_first_entry
} -body {
    set lines [list "* first entries of rows" "v1 a 0 1" "r1 a 0 1k" ".control" "op" \
        "compose ramps values 1e-9 2e-9 8e-9 0" "compose loads values 1e-15 2e-15 0" "let i = 0" "while i < 3" \
        "  let j = 0" "  while j < 2" [betherm::characterise::expected_edge first 4] \
        {    echo "extrapolated_{$&i}_{$&j} = $&extrapolated"} \
        {    echo "delay_{$&i}_{$&j} = $&expect_delay_first"} \
        {    echo "slew_{$&i}_{$&j} = $&expect_slew_first"} \
        "    let delays_first\[j\] = 100p + 30p * i + 10p * j" "    let slews_first\[j\] = 20p + 5p * i" \
        "    let j = j + 1" "  end" "  let i = i + 1" "end" ".endc" ".end"]
    set result [dict get [betherm::pool::run [list [dict create name first deck [join $lines \n] \
        expect {extrapolated_2_0 delay_2_0 slew_2_0}]] -jobs 1 -quiet 1] first]
    set values [dict get $result values]
    list [dict get $result state] [lmap at {0_0 1_0 2_0 2_1} {expr {int([dict get $values extrapolated_$at])}}] \
        [format %.2f [expr {[dict get $values delay_2_0] * 1e12}]] [format %.2f [expr {[dict get $values slew_2_0] * 1e12}]]
} -result {done {0 0 1 1} 190.00 35.00}

# PLACEMENT ON THE FLIP-FLOP

# sg13g2_dfrbp_1 CLK to Q at 25 C, 2.1 and 4.18 ns ramps. The first entry of the longer row,
# and its step from 8.55 to 25 fF, missed a train placed from the unscaled neighbour.
test train-placement-1 {the extrapolated train holds the flip-flop's edge where the unscaled neighbour's would not} -setup {
    scratch train_placement
} -body {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set description [betherm::cells::describe sg13g2_dfrbp_1]
    set arc [lindex [betherm::sequential::arcs $description] 0]
    set unit [lindex [dict get $arc units] 0]
    set slews {1.263 2.5074}
    set loads {0.001 0.002924 0.005737 0.00855 0.025}
    set result [dict get [betherm::pool::run [list [dict create name placement \
        deck [betherm::sequential::timing_deck $context $description $arc $unit $slews $loads] \
        expect [betherm::sequential::timing_expect $description $arc $unit $slews $loads]]] -jobs 1 -quiet 1] placement]
    set values [dict get $result values]
    set ramp [lindex [betherm::characterise::ramps $context {2.5074}] 0]
    set share [expr {2.0 / 3 + $betherm::characterise::margin}]
    set found {}
    foreach order {first second} {
        # Train of the unscaled neighbour, placed at the 4.18 ns ramp
        foreach {at neighbour} {1_0 0_0 1_4 1_3} {
            set middle [expr {10e-12 + $ramp / 2 + [dict get $values delay_${order}_$neighbour]}]
            set slew [dict get $values slew_${order}_$neighbour]
            set from [expr {$middle - $share * $slew}]
            set to [expr {$middle + $share * $slew}]
            set early [dict get $values early_${order}_$at]
            set late [dict get $values late_${order}_$at]
            lappend found [expr {$early >= $from && $late <= $to ? "unscaled holds" : "unscaled misses"}]
        }
        lappend found [betherm::characterise::train_check $values $order 1_0] \
            [betherm::characterise::train_check $values $order 1_4]
    }
    list [dict get $result state] {*}$found
} -result {done {unscaled misses} {unscaled misses} {0 0} {1 0} {unscaled misses} {unscaled misses} {0 0} {1 0}}

# The same arc on the 1.07, 2.1 and 4.18 ns ramps: the first entry of the third row runs on
# a train placed from the first entries of the two rows before, and its edges cross inside it
test train-placement-2 {the first entry of a long row runs on its train and crosses inside it} -setup {
    scratch train_placement_first
} -body {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set description [betherm::cells::describe sg13g2_dfrbp_1]
    set arc [lindex [betherm::sequential::arcs $description] 0]
    set unit [lindex [dict get $arc units] 0]
    set slews {0.6408 1.263 2.5074}
    set loads {0.001 0.002924}
    set result [dict get [betherm::pool::run [list [dict create name placement \
        deck [betherm::sequential::timing_deck $context $description $arc $unit $slews $loads] \
        expect [betherm::sequential::timing_expect $description $arc $unit $slews $loads]]] -jobs 1 -quiet 1] placement]
    set values [dict get $result values]
    list [dict get $result state] {*}[lmap order {first second} {betherm::characterise::train_check $values $order 2_0}] \
        {*}[lmap order {first second} {betherm::characterise::train_check $values $order 1_0}]
} -result {done {1 0} {1 0} {0 0} {0 0}}

cleanupTests
