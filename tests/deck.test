source [file join [file dirname [file normalize [info script]]] common.tcl]

# One entry of an arc's timing deck, filled for a library
proc timing_job {library cell slews loads {scale 1}} {
    set context [betherm::characterise::context $library]
    set description [betherm::cells::describe $cell]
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

# Halving tstep on the third slew row of each cell moves no entry by more than 0.5%
foreach cell $betherm::config::sample_cells {
    test deck-tstep-$cell "halving tstep on one row of $cell" -setup {
        scratch tstep
    } -body {
        set header [betherm::kit::header typ 1.20 25]
        lassign [betherm::grid::index $cell $header] slews loads
        set row [list [lindex $slews 2]]
        set jobs [list [timing_job betherm_typ_1p20V_25C $cell $row $loads 1] \
                       [timing_job betherm_typ_1p20V_25C $cell $row $loads 0.5]]
        set results [betherm::pool::run $jobs -jobs 2 -quiet 1]
        set coarse [dict get $results betherm_typ_1p20V_25C/$cell/1 values]
        set fine [dict get $results betherm_typ_1p20V_25C/$cell/0.5 values]
        set worst 0.0
        for {set j 0} {$j < [llength $loads]} {incr j} {
            foreach kind {delay_first slew_first delay_second slew_second} {
                set worst [expr {max($worst, [relative [dict get $coarse ${kind}_0_$j] [dict get $fine ${kind}_0_$j]])}]
            }
        }
        expr {$worst < 0.005 ? "within" : "moved [format %.3f%% [expr {100 * $worst}]]"}
    } -result within
}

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
