source [file join [file dirname [file normalize [info script]]] common.tcl]

set inverter [betherm::cells::describe sg13g2_inv_1]
set flop [betherm::cells::describe sg13g2_dfrbp_1]
set training $betherm::config::device_training

# Arrhenius current a x exp(-ea / kT), so that ln of it is a line in 1/T
proc arrhenius {a ea temperature} {
    expr {$a * exp(-$ea / ($betherm::spline::boltzmann * ($temperature + 273.15)))}
}

# The same with a bend, so that a spline and a line through the same points part
proc bent {a ea temperature} {
    expr {[arrhenius $a $ea $temperature] * (1.0 + 0.3 * sin($temperature / 40.0))}
}

# A run's values of the inverter, each state and kind with its own a and ea, so no two
# values are equal
proc inverter_run {shape temperatures} {
    set parameters {leakage_0 {1e-6 0.30} supply_0 {8e-7 0.31} leakage_1 {2e-6 0.33} supply_1 {1e-6 0.35}}
    set values {}
    set k 0
    foreach temperature $temperatures {
        dict set values temperature_$k $temperature
        dict for {name pair} $parameters {
            lassign [split $name _] kind index
            dict set values ${kind}_${index}_$k [$shape {*}$pair $temperature]
        }
        incr k
    }
    return $values
}

proc expected {shape name temperature} {
    set parameters {leakage_0 {1e-6 0.30} supply_0 {8e-7 0.31} leakage_1 {2e-6 0.33} supply_1 {1e-6 0.35}}
    $shape {*}[dict get $parameters $name] $temperature
}

# A run of the flip-flop with every latch node and output at the rail of its stored value
proc flop_run {temperatures vdd} {
    global flop
    set values {}
    set k 0
    foreach temperature $temperatures {
        dict set values temperature_$k $temperature
        set index 0
        foreach state [betherm::retention::states $flop] {
            set q [dict get $state Q]
            foreach {node level} [list net5 $q net2 [expr {!$q}] net6 [expr {!$q}] net4 $q Q $q Q_N [expr {!$q}]] {
                dict set values node_${index}_${k}_$node [expr {$level ? $vdd : 0.0}]
            }
            dict set values leakage_${index}_$k [arrhenius [expr {1e-6 * (1 + $index)}] 0.3 $temperature]
            dict set values supply_${index}_$k [arrhenius [expr {8e-7 * (1 + $index)}] 0.3 $temperature]
            incr index
        }
        incr k
    }
    return $values
}

# GROUP AND JOB

test leakage-group-1 {the job prefix is the library name without its temperature} -body {
    lmap library {betherm_typ_1p20V_25C betherm_typ_1p20V_m40C betherm_slow_1p08V_125C} {betherm::leakage::group $library}
} -result {betherm_typ_1p20V betherm_typ_1p20V betherm_slow_1p08V}

test leakage-group-2 {a library of no known corner has no job prefix} -body {
    betherm::leakage::group betherm_nokit_1p20V_25C
} -returnCodes error -result {unknown corner 'nokit': one of typ, slow, fast}

# The leakage jobs that characterise plans for the three anchors, and the temperatures of
# each deck's loop
proc planned_leakage {cells} {
    set planned [betherm::characterise::plan $betherm::config::sample_libraries $cells]
    set found {}
    foreach job [dict get $planned jobs] {
        if {[lindex [split [dict get $job name] /] end] ne "leakage"} continue
        if {![regexp -line {^foreach temperature (.*)$} [dict get $job deck] -> temperatures]} {
            error "[dict get $job name] has no temperature loop"
        }
        dict set found [dict get $job name] [list $temperatures [regexp -inline {abstol=\S+} [dict get $job deck]] \
            [llength [lsearch -all [dict get $job expect] temperature_*]]]
    }
    return $found
}

test leakage-job-temperatures-1 {one job a cell for the three anchors, at exactly the training temperatures and none held out} -body {
    set found [planned_leakage {sg13g2_inv_1 sg13g2_dfrbp_1}]
    set held [concat $betherm::config::device_held_out $betherm::config::held_out_ci $betherm::config::held_out_full]
    set checks {}
    dict for {name entry} $found {
        lassign $entry temperatures abstol count
        lappend checks $name [expr {$temperatures eq $training}] \
            [llength [lmap temperature $temperatures {expr {$temperature in $held ? $temperature : [continue]}}]] $abstol $count
    }
    set checks
} -result {betherm_typ_1p20V/sg13g2_inv_1/leakage 1 0 abstol=1e-15 16 betherm_typ_1p20V/sg13g2_dfrbp_1/leakage 1 0 abstol=1e-15 16}

test leakage-seconds-1 {the shared leakage job counts for its group and not for a library} -body {
    set results [dict create \
        betherm_typ_1p20V_25C/sg13g2_inv_1/timing/A_Y [dict create seconds 3.0] \
        betherm_typ_1p20V/sg13g2_inv_1/leakage [dict create seconds 5.0]]
    list [betherm::characterise::job_seconds $results betherm_typ_1p20V_25C sg13g2_inv_1] \
        [betherm::characterise::job_seconds $results betherm_typ_1p20V sg13g2_inv_1]
} -result {{sg13g2_inv_1 3.0} {sg13g2_inv_1 5.0}}

# INTERPOLATION

# ln of an Arrhenius current is a line in 1/T, which the natural spline and its end slopes
# follow exactly
test leakage-spline-1 {off the grid, in the last interval and past both ends, with the ends flagged} -body {
    set values [inverter_run arrhenius $training]
    set found {}
    foreach temperature {60 145 -60 160} {
        set leakage [betherm::leakage::values $inverter $values $training $temperature 1.2 past]
        set worst 0.0
        foreach name {leakage_0 supply_0 leakage_1 supply_1} {
            set worst [expr {max($worst, [relative [dict get $leakage $name] [expected arrhenius $name $temperature]])}]
        }
        lappend found $temperature $past [expr {$worst < 1e-9 ? "exact" : "off by $worst"}]
    }
    return $found
} -result {60 0 exact 145 0 exact -60 1 exact 160 1 exact}

test leakage-spline-2 {a bent table takes the natural spline of ln against 1/T, not the line between neighbours} -body {
    set values [inverter_run bent $training]
    set found {}
    foreach temperature {60 145} {
        set leakage [betherm::leakage::values $inverter $values $training $temperature 1.2]
        set points [lmap point $training {list $point [expected bent leakage_1 $point]}]
        set spline [betherm::spline::value [betherm::spline::make $points] $temperature]
        set k 0
        while {[lindex $training $k] < $temperature} {
            incr k
        }
        set low [expr {log([dict get $values leakage_1_[expr {$k - 1}]])}]
        set high [expr {log([dict get $values leakage_1_$k])}]
        set x0 [expr {1.0 / ([lindex $training [expr {$k - 1}]] + 273.15)}]
        set x1 [expr {1.0 / ([lindex $training $k] + 273.15)}]
        set x [expr {1.0 / ($temperature + 273.15)}]
        set line [expr {exp($low + ($high - $low) * ($x - $x0) / ($x1 - $x0))}]
        lappend found [expr {[relative [dict get $leakage leakage_1] $spline] < 1e-12}] \
            [expr {[relative [dict get $leakage leakage_1] $line] > 1e-4}]
    }
    return $found
} -result {1 1 1 1}

test leakage-knot-1 {at a training temperature every state takes the run's own value} -body {
    set values [inverter_run bent $training]
    set k [lsearch -real $training 25]
    set leakage [betherm::leakage::values $inverter $values $training 25 1.2 past]
    list $past [lmap name {leakage_0 supply_0 leakage_1 supply_1} {
        expr {[dict get $leakage $name] == [dict get $values ${name}_$k]}
    }]
} -result {0 {1 1 1 1}}

test leakage-knot-2 {an anchor library takes the shared run's value at its own temperature, and another library the spline's} -body {
    set values [inverter_run bent $training]
    set results [dict create betherm_typ_1p20V/sg13g2_inv_1/leakage [dict create state done values $values reason ""]]
    set hot [betherm::characterise::leakage_at [betherm::characterise::context betherm_typ_1p20V_125C] $inverter $results]
    set warm [betherm::characterise::leakage_at [betherm::characterise::context betherm_typ_1p20V_60C] $inverter $results]
    set spline [betherm::spline::make [lmap point $training {list $point [expected bent leakage_1 $point]}]]
    list [expr {[dict get $hot leakage_1] == [dict get $values leakage_1_[lsearch -real $training 125]]}] \
        [expr {[relative [dict get $warm leakage_1] [betherm::spline::value $spline 60]] < 1e-12}]
} -result {1 1}

test leakage-states-1 {the table file's states carry their when, the flip-flop's with Q} -body {
    set inverter_states [betherm::leakage::states $inverter [inverter_run arrhenius $training] $training 25 1.2]
    set flop_states [betherm::leakage::states $flop [flop_run $training 1.2] $training 60 1.2 past]
    list [lmap state $inverter_states {dict get $state when}] [llength $flop_states] \
        [lmap state [lrange $flop_states 0 2] {dict get $state when}] $past
} -result {{!A A} 12 {!CLK&!D&!RESET_B&!Q !CLK&!D&RESET_B&!Q !CLK&!D&RESET_B&Q} 0}

# FAILURES

test leakage-positive-1 {a leakage of zero at a training temperature fails, naming cell, state and temperature} -body {
    set values [dict replace [inverter_run arrhenius $training] leakage_1_3 0.0]
    betherm::leakage::values $inverter $values $training 25 1.2
} -returnCodes error -result {sg13g2_inv_1 leakage state A: leakage 0 at -10 C is not above zero, so it can't enter the spline's logarithm}

test leakage-positive-2 {a negative supply current fails in the same way} -body {
    set values [dict replace [inverter_run arrhenius $training] supply_0_15 -2e-12]
    betherm::leakage::values $inverter $values $training 60 1.2
} -returnCodes error -result {sg13g2_inv_1 leakage state !A: supply -2e-12 at 150 C is not above zero, so it can't enter the spline's logarithm}

test leakage-missing-1 {a value missing from the run fails, naming it} -body {
    set values [dict remove [inverter_run arrhenius $training] supply_0_5]
    betherm::leakage::values $inverter $values $training 25 1.2
} -returnCodes error -result {sg13g2_inv_1 leakage: no value supply_0_5 in the run}

test leakage-garbled-1 {a garbled line of the run's output is no value, and the job expects it} -body {
    set lines {}
    dict for {name value} [inverter_run arrhenius $training] {
        lappend lines [expr {$name eq "leakage_1_2" ? "$name = 1.2.3E-11" : "$name = $value"}]
    }
    set values [betherm::ngspice::values [join $lines \n]]
    set job [betherm::leakage::job [betherm::characterise::context betherm_typ_1p20V_25C] $inverter $training any]
    list [expr {"leakage_1_2" in [dict get $job expect]}] \
        [catch {betherm::leakage::values $inverter $values $training 25 1.2} message] $message
} -result {1 1 {sg13g2_inv_1 leakage: no value leakage_1_2 in the run}}

test leakage-garbled-2 {a value that is no number fails, naming it} -body {
    set values [dict replace [inverter_run arrhenius $training] leakage_0_7 nan]
    betherm::leakage::values $inverter $values $training 25 1.2
} -returnCodes error -result {sg13g2_inv_1 leakage: leakage_0_7 is 'nan', not a number}

test leakage-temperature-1 {a run at other temperatures than the table's fails} -body {
    set values [inverter_run arrhenius [lreplace $training 8 8 60]]
    betherm::leakage::values $inverter $values $training 25 1.2
} -returnCodes error -result {sg13g2_inv_1 leakage: the run's temperature 8 is 60.0 C, not 50 C}

test leakage-rail-1 {a latch node at 15% of the supply at 85 C fails a library at 25 C, naming temperature, state and node} -body {
    set k [lsearch -real $training 85]
    set values [dict replace [flop_run $training 1.2] node_3_${k}_net5 [expr {0.15 * 1.2}]]
    betherm::leakage::values $flop $values $training 25 1.2
} -returnCodes error -result {sg13g2_dfrbp_1 leakage state !CLK&D&!RESET_B&!Q at 85 C: latch node net5 at 0.18 V, between the rails}

# NGSPICE

test leakage-run-1 {one run of sg13g2_inv_1 at -40 and 125 C takes each temperature} -setup {
    scratch leakage_run
} -body {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set job [betherm::leakage::job $context $inverter {-40 125} run]
    set result [dict get [betherm::pool::run [list $job] -jobs 1 -quiet 1] run]
    set values [dict get $result values]
    list [dict get $result state] [dict get $values temperature_0] [dict get $values temperature_1] \
        [expr {[dict get $values leakage_0_1] > 10 * [dict get $values leakage_0_0]}] \
        [expr {[dict get $values supply_1_1] > 10 * [dict get $values supply_1_0]}]
} -result {done -40.0 125.0 1 1}

# At the kit's default gmin, plain Newton and gmin stepping find no point for A&!B at -10 C
test leakage-run-2 {an operating point that gmin stepping can't find fails the run, and gmin = 1e-15 finds it} -setup {
    scratch leakage_fallback
    set saved $betherm::leakage::options
} -body {
    set context [betherm::characterise::context betherm_typ_1p20V_25C]
    set nand [betherm::cells::describe sg13g2_nand2_1]
    set jobs [list [betherm::leakage::job $context $nand {-10} set]]
    set betherm::leakage::options "reltol=1e-4 abstol=1e-16 srcsteps=0"
    lappend jobs [betherm::leakage::job $context $nand {-10} default]
    set results [betherm::pool::run $jobs -jobs 2 -quiet 1]
    list [dict get $results set state] [format %.4g [dict get $results set values leakage_2_0]] \
        [dict get $results default state] [dict get $results default reason]
} -cleanup {
    set betherm::leakage::options $saved
} -result {done 1.996e-11 failed {ngspice: Error: The operating point could not be simulated successfully.}}

# At abstol 1e-16, plain Newton and gmin stepping find no point for A&!B at slow 1.35 V and 0 C
test leakage-run-3 {the state that found no point at abstol 1e-16 converges at the set options} -setup {
    scratch leakage_abstol
    set saved $betherm::leakage::options
} -body {
    set context [betherm::characterise::context betherm_slow_1p35V_125C]
    set nand [betherm::cells::describe sg13g2_nand2_1]
    set jobs [list [betherm::leakage::job $context $nand {0} set]]
    set betherm::leakage::options "reltol=1e-4 abstol=1e-16 gmin=1e-15 srcsteps=0"
    lappend jobs [betherm::leakage::job $context $nand {0} tighter]
    set results [betherm::pool::run $jobs -jobs 2 -quiet 1]
    list [dict get $results set state] [format %.4g [dict get $results set values leakage_2_0]] \
        [dict get $results tighter state] [dict get $results tighter reason]
} -cleanup {
    set betherm::leakage::options $saved
} -result {done 1.022e-11 failed {ngspice: Error: The operating point could not be simulated successfully.}}

cleanupTests
