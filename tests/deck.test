source [file join [file dirname [file normalize [info script]]] common.tcl]

# One entry of an arc's timing deck, filled for a library
proc timing_job {library cell slews loads {scale 1}} {
    set context [betherm::characterise::context $library]
    set description [betherm::cells::describe $cell]
    if {[betherm::cells::sequential $description]} {
        set arc [lindex [betherm::sequential::arcs $description] 0]
        set unit [lindex [dict get $arc units] 0]
        return [dict create name $library/$cell/$scale \
            deck [betherm::sequential::timing_deck $context $description $arc $unit $slews $loads $scale]]
    }
    set arc [lindex [betherm::cells::arcs $description] 0]
    set state [lindex [dict get $arc states] 0]
    dict create name $library/$cell/$scale \
        deck [betherm::characterise::timing_deck $context $description $arc $state $slews $loads $scale]
}

test deck-temperature-1 {one deck at -40 and 125 C gives different delays} -setup {
    scratch temperature
} -body {
    set jobs [list [timing_job betherm_typ_1p20V_m40C sg13g2_inv_1 {0.174} {0.0234}] \
                   [timing_job betherm_typ_1p20V_125C sg13g2_inv_1 {0.174} {0.0234}]]
    set results [betherm::pool::run $jobs -jobs 2 -quiet 1]
    set cold [dict get $results betherm_typ_1p20V_m40C/sg13g2_inv_1/1 values delay_first_0_0]
    set hot [dict get $results betherm_typ_1p20V_125C/sg13g2_inv_1/1 values delay_first_0_0]
    expr {[relative $hot $cold] > 0.01}
} -result 1

# Halving every step of the rule, the fine and the coarse step and the train's spacing, on
# the third and the last slew row of each cell moves no entry by more than 0.5%. The last
# row runs its small loads on trains, its first entry among them. The entries at the rule's
# step are those of the 25 C build, read from its kept job, so only the halved decks run,
# every cell's in one pool on the first case that needs them.
proc halved_rows {cell} {
    global halved
    set header [betherm::kit::header typ 1.20 25]
    lassign [betherm::grid::index $cell $header] slews loads
    set rows [list 2 [expr {[llength $slews] - 1}]]
    if {![info exists halved]} {
        set jobs {}
        foreach name $betherm::config::sample_cells {
            lassign [betherm::grid::index $name $header] name_slews name_loads
            lappend jobs [timing_job betherm_typ_1p20V_25C $name \
                [list [lindex $name_slews 2] [lindex $name_slews end]] $name_loads 0.5]
        }
        set halved [betherm::pool::run $jobs -jobs 2 -quiet 1]
    }
    set result [dict get $halved betherm_typ_1p20V_25C/$cell/0.5]
    if {[dict get $result state] ne "done"} {
        error "halved deck: [dict get $result reason]"
    }
    list $slews $loads $rows [dict get $result values]
}

foreach cell $betherm::config::sample_cells {
    test deck-tstep-$cell "halving the steps on two rows of $cell" -setup {
        scratch tstep
    } -body {
        lassign [halved_rows $cell] slews loads rows fine
        set built [kept_values [dict get [timing_job betherm_typ_1p20V_25C $cell $slews $loads 1] deck]]
        set worst 0.0
        foreach i $rows k {0 1} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                foreach kind {delay_first slew_first delay_second slew_second} {
                    set worst [expr {max($worst, [relative [dict get $built ${kind}_${i}_$j] [dict get $fine ${kind}_${k}_$j]])}]
                }
            }
        }
        expr {$worst < 0.005 ? "within" : "moved [format %.3f%% [expr {100 * $worst}]]"}
    } -result within
}

# STEP OF EACH EDGE

# nor3_2 A to Y at -40 C and 18.6 ps. The rise through the PMOS stack is about four times
# slower than the fall, so a step taken from the slower edge moved the fall delay at
# 0.151 pF by -0.50%, and a ramp crossed in about four steps by -0.26%.
test deck-edge-step-1 {each edge steps by its own neighbour's slew, and the fall at 0.151 pF lies within 0.1% of a quarter step} -setup {
    scratch edge_step
} -body {
    set loads {0.001 0.002728 0.00744 0.0203 0.03783 0.05536 0.10318 0.151}
    set jobs [list [timing_job betherm_typ_1p20V_m40C sg13g2_nor3_2 {0.0186} $loads 1] \
                   [timing_job betherm_typ_1p20V_m40C sg13g2_nor3_2 {0.0186} $loads 0.25]]
    set results [betherm::pool::run $jobs -jobs 2 -quiet 1]
    set coarse [dict get $results betherm_typ_1p20V_m40C/sg13g2_nor3_2/1 values]
    set fine [dict get $results betherm_typ_1p20V_m40C/sg13g2_nor3_2/0.25 values]
    set steps {}
    foreach order {first second} {
        lappend steps [expr {abs([dict get $coarse tstep_${order}_0_7] / ([dict get $coarse slew_${order}_0_6] / 20) - 1) < 1e-4}]
    }
    set miss [relative [dict get $coarse delay_first_0_7] [dict get $fine delay_first_0_7]]
    list {*}$steps [expr {[dict get $coarse tstep_second_0_7] > 3 * [dict get $coarse tstep_first_0_7]}] \
        [expr {$miss < 0.001 ? "within" : "off by [format %.3f%% [expr {100 * $miss}]]"}]
} -result {1 1 1 within}

test deck-knots-1 {the input ramp runs in ten straight segments between eleven knots, both ways} -setup {
    scratch knots
} -body {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set description [betherm::cells::describe sg13g2_inv_1]
    set arc [lindex [betherm::cells::arcs $description] 0]
    set deck [betherm::characterise::timing_deck $context $description $arc {} {0.0186} {0.001}]
    foreach way {rising falling} {
        set line "    alter @vin\[pwl\] = \[ \$&${way}_points \]"
        set deck [string map [list $line "$line\n    echo \"${way}_knots \$&${way}_points\""] $deck]
    }
    set result [dict get [betherm::pool::run [list [dict create name knots deck $deck]] -jobs 1 -quiet 1] knots]
    set found {}
    foreach way {rising falling} {
        regexp -line "^\"?${way}_knots (\[^\"\]*)" [betherm::pool::read_file [dict get $result log]] -> points
        set times [lmap {time level} $points {set time}]
        set levels [lmap {time level} $points {set level}]
        lappend found [llength $times] [format %.4g [lindex $times 1]] [format %.4g [lindex $times 6]] \
            [format %.4g [lindex $times end]] [format %.3g [lindex $levels 6]] [format %.3g [lindex $levels end]]
    }
    return $found
} -result {12 1e-11 2.55e-11 4.1e-11 0.6 1.2 12 1e-11 2.55e-11 4.1e-11 0.6 0}

# nand2_1 A to Y at 25 C, 57.6 ps, up to 0.4609 pF. With the stop 10 steps past the window
# and off the step grid, both transients of the last entry ended in "timestep too small".
test deck-stop-1 {a row whose stop once fell between steps runs to its end} -setup {
    scratch stop
} -body {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set description [betherm::cells::describe sg13g2_nand2_1]
    set arc [lindex [betherm::cells::arcs $description] 0]
    set loads {0.001 0.002779 0.007724 0.02147 0.05966 0.1658 0.4609}
    set deck [betherm::characterise::timing_deck $context $description $arc {B 1} {0.0576} $loads]
    set result [dict get [betherm::pool::run [list [dict create name stop deck $deck \
        expect [betherm::characterise::timing_expect {0.0576} $loads]]] -jobs 1 -quiet 1] stop]
    list [dict get $result state] [dict get $result reason]
} -result {done {}}

cleanupTests
