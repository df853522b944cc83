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

# TABLES

# Rail check of every latch node and output in every leakage state at one temperature
proc betherm::retention::rail_check {description values vdd temperature} {
    set rail $betherm::sequential::rail
    set pins [betherm::sequential::pins $description]
    set nodes [concat {*}[dict values [dict get $description latches]]]
    set index 0
    foreach state [states $description] {
        foreach node $nodes {
            set level [dict get $values node_${index}_$node]
            if {$level > $rail * $vdd && $level < (1 - $rail) * $vdd} {
                error "leakage state [betherm::sequential::condition $state] at $temperature C: latch node $node at [format %.3g $level] V, between the rails"
            }
        }
        foreach output [dict get $description outputs] {
            set want [expr {[betherm::sequential::level $pins $output [dict get $state Q]] ? $vdd : 0.0}]
            set level [dict get $values node_${index}_$output]
            if {abs($level - $want) > $rail * $vdd} {
                error "leakage state [betherm::sequential::condition $state] at $temperature C: $output at [format %.3g $level] V, not the stored value"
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
