namespace eval betherm::retention {}

# STATES

# Leakage states: each input state, with each stored value that it allows
proc betherm::retention::states {description} {
    set pins [betherm::sequential::pins $description]
    set inputs [dict get $description inputs]
    set states {}
    foreach assignment [betherm::cells::assignments $inputs] {
        set values [expr {[dict get $assignment [dict get $pins reset]] ? {0 1} : {0}}]
        foreach stored $values {
            lappend states [dict merge $assignment [dict create Q $stored]]
        }
    }
    return $states
}

# A state as a leakage state names it: inputs in the cell's order, then Q
proc betherm::retention::normal {description state} {
    set found {}
    foreach pin [concat [dict get $description inputs] Q] {
        dict set found $pin [dict get $state $pin]
    }
    return $found
}

# DECKS

# Source with its levels as parameters lv_PIN_K, for decks that reset between runs
proc betherm::retention::parameter_source {pin} {
    set points [list 0 "{lv_${pin}_0}"]
    set k 0
    foreach at $betherm::sequential::phases {
        set level "{lv_${pin}_$k}"
        incr k
        lappend points [format %g $at] $level "{[format %g $at]+edge}" "{lv_${pin}_$k}"
    }
    return "v$pin $pin 0 pwl([join $points " "])"
}

proc betherm::retention::alter_levels {pins inputs stored sides vdd} {
    set lines {}
    foreach pin $inputs {
        set k 0
        foreach level [betherm::sequential::levels $pins $pin $stored $sides] {
            lappend lines "alterparam lv_${pin}_$k = [expr {$level ? $vdd : 0}]"
            incr k
        }
    }
    return $lines
}

proc betherm::retention::level_parameters {inputs} {
    set names {}
    foreach pin $inputs {
        for {set k 0} {$k <= 4} {incr k} {
            lappend names lv_${pin}_$k=0
        }
    }
    join $names " "
}

proc betherm::retention::deck {context description} {
    set pins [betherm::sequential::pins $description]
    set vdd [dict get $context vdd]
    set inputs [dict get $description inputs]
    set nodes [concat {*}[dict values [dict get $description latches]]]
    set lines {}
    set index 0
    set end [expr {[lindex $betherm::sequential::phases end] + 2e-9}]
    foreach state [states $description] {
        set stored [dict get $state Q]
        set sides [dict remove $state Q]
        lappend lines "* [betherm::sequential::condition $state]"
        lappend lines {*}[alter_levels $pins $inputs $stored $sides $vdd]
        lappend lines reset "option temp = [dict get $context temp]" "tran 10p [format %g $end]"
        foreach node $nodes {
            lappend lines "meas tran clocked_$node find v(xdut.$node) at=[format %g [expr {$end - 1e-12}]]"
        }
        foreach node $nodes {
            lappend lines "alterparam ns_$node = \$&clocked_$node"
        }
        lappend lines {destroy $curplot}
        # The operating point holds every input at its final level
        foreach pin $inputs {
            set level [expr {[lindex [betherm::sequential::levels $pins $pin $stored $sides] end] ? $vdd : 0}]
            for {set k 0} {$k <= 4} {incr k} {
                lappend lines "alterparam lv_${pin}_$k = $level"
            }
        }
        lappend lines reset "option temp = [dict get $context temp]" op
        set power "$vdd * i(vdd)"
        foreach pin $inputs {
            if {[dict get $sides $pin]} {
                append power " + $vdd * i(v$pin)"
            }
        }
        lappend lines "let power = -($power)" "let supply = -i(vdd)" \
            "echo \"leakage_$index = \$&power\"" "echo \"supply_$index = \$&supply\""
        foreach node [concat $nodes [dict get $description outputs]] {
            set probe [expr {$node in [dict get $description outputs] ? "v($node)" : "v(xdut.$node)"}]
            lappend lines "let level = $probe" "echo \"node_${index}_$node = \$&level\""
        }
        lappend lines {destroy $curplot}
        incr index
    }
    set values [betherm::sequential::common $context $description leakage]
    dict set values LEVELS [level_parameters $inputs]
    dict set values OPTIONS "$betherm::characterise::options abstol=1e-16"
    dict set values SOURCES [join [lmap pin $inputs {parameter_source $pin}] \n]
    dict set values LOADS [join [lmap output [dict get $description outputs] {string cat "cload_$output $output 0 1f"}] \n]
    dict set values NODESETS [join [lmap node $nodes {string cat "ns_$node=0"}] " "]
    dict set values NODESET_LINE [join [lmap node $nodes {string cat "v(xdut.$node)=\{ns_$node\}"}] " "]
    dict set values STATES [join $lines \n]
    betherm::ngspice::fill sequential_leakage $values
}

proc betherm::retention::expect {description} {
    set names {}
    set count [llength [states $description]]
    set nodes [concat {*}[dict values [dict get $description latches]] [dict get $description outputs]]
    for {set index 0} {$index < $count} {incr index} {
        lappend names leakage_$index supply_$index
        foreach node $nodes {
            lappend names node_${index}_$node
        }
    }
    return $names
}

# TABLES

# Rail check of every latch node and output in every leakage state
proc betherm::retention::rail_check {description values vdd} {
    set rail $betherm::sequential::rail
    set pins [betherm::sequential::pins $description]
    set nodes [concat {*}[dict values [dict get $description latches]]]
    set index 0
    foreach state [states $description] {
        foreach node $nodes {
            set level [dict get $values node_${index}_$node]
            if {$level > $rail * $vdd && $level < (1 - $rail) * $vdd} {
                error "leakage state [betherm::sequential::condition $state]: latch node $node at [format %.3g $level] V, between the rails"
            }
        }
        foreach output [dict get $description outputs] {
            set want [expr {[betherm::sequential::level $pins $output [dict get $state Q]] ? $vdd : 0.0}]
            set level [dict get $values node_${index}_$output]
            if {abs($level - $want) > $rail * $vdd} {
                error "leakage state [betherm::sequential::condition $state]: $output at [format %.3g $level] V, not the stored value"
            }
        }
        incr index
    }
}

proc betherm::retention::table {description values} {
    set states {}
    set index 0
    foreach state [states $description] {
        lappend states [dict create when [betherm::sequential::condition $state] value [dict get $values leakage_$index] \
            supply [dict get $values supply_$index] state $state]
        incr index
    }
    return $states
}

proc betherm::retention::leak {description leakage state} {
    set state [normal $description $state]
    foreach entry $leakage {
        if {[dict get $entry state] eq $state} {
            return [dict get $entry supply]
        }
    }
    error "no leakage state [betherm::sequential::condition $state]"
}
