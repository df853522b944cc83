namespace eval betherm::input_power {}

# UNITS

# Passive cases of each input: the pin rises, then falls, while the outputs hold
proc betherm::input_power::units {description} {
    set pins [betherm::sequential::pins $description]
    dict with pins {}
    set units {}
    # Clock with data equal to the stored value, and under reset
    foreach {stored data_level reset_level} {0 0 1 1 1 1 0 0 0 0 1 0} {
        lappend units [unit $clock $stored [dict create $data $data_level $reset $reset_level] $pins]
    }
    # Data with the clock at either level, under reset and not
    foreach clock_level {0 1} {
        foreach reset_level {1 0} {
            lappend units [unit $data 0 [dict create $clock $clock_level $reset $reset_level] $pins]
        }
    }
    # Reset with the stored value already cleared
    foreach clock_level {0 1} {
        foreach data_level {0 1} {
            lappend units [unit $reset 0 [dict create $clock $clock_level $data $data_level] $pins]
        }
    }
    return $units
}

proc betherm::input_power::unit {pin stored sides pins} {
    set cases {}
    foreach {start finish} {0 1 1 0} {
        set before [dict merge $sides [dict create $pin $start]]
        set after [dict merge $sides [dict create $pin $finish]]
        dict set before Q $stored
        dict set after Q $stored
        lappend cases [dict create stored $stored sides [dict merge $sides [dict create $pin $start]] \
            related $pin start $start finish $finish before $before after $after edge none]
    }
    set state [dict merge $sides [dict create Q $stored]]
    dict create pin $pin state $state cases $cases when [betherm::sequential::condition $state]
}

proc betherm::input_power::name {unit} {
    set name input_[dict get $unit pin]
    dict for {pin level} [dict get $unit state] {
        append name _$pin$level
    }
    return $name
}

# DECK

# Input power and pin capacitance, over the slews at the first load
proc betherm::input_power::deck {context description unit slews loads} {
    set pin [dict get $unit pin]
    set cases {}
    foreach case [dict get $unit cases] order {first second} {
        lappend cases [betherm::sequential::case_lines $context $description $case $order $pin 4 0]
    }
    set values [betherm::sequential::common $context $description "$pin input power"]
    set values [betherm::sequential::seeds $context $description [dict get $unit cases] $values]
    set outputs [dict get $description outputs]
    dict set values PIN [lindex $outputs 0]
    dict set values OTHER_LOADS [betherm::sequential::other_loads $description [lindex $outputs 0]]
    dict set values SOURCES [betherm::sequential::sources $description]
    dict set values RAMPS [betherm::characterise::ramps $context $slews]
    dict set values LOADS [betherm::sequential::farads $context [lrange $loads 0 0]]
    dict set values GUESS $betherm::characterise::guess
    dict set values GUESS_STEP $betherm::characterise::guess_step
    dict set values CASES [string map {@STEP_SCALE@ 1} [join $cases \n]]
    betherm::ngspice::fill sequential $values
}

proc betherm::input_power::expect {description slews} {
    set names {}
    foreach order {first second} {
        foreach node [betherm::sequential::latch_nodes $description] {
            lappend names preamble_${order}_$node
        }
    }
    for {set i 0} {$i < [llength $slews]} {incr i} {
        foreach order {first second} {
            lappend names supply_${order}_${i}_0 input_${order}_${i}_0 window_${order}_${i}_0
            foreach output [dict get $description outputs] {
                lappend names stored_${order}_${output}_${i}_0 settled_${order}_${output}_${i}_0
            }
        }
    }
    return $names
}

# TABLES

# Input power and pin capacitance of one passive unit
proc betherm::input_power::tables {context description unit values leakage slews} {
    set vdd [dict get $context vdd]
    set pins [betherm::sequential::pins $description]
    set band [expr {$betherm::sequential::settled * $vdd}]
    set found [dict create pin [dict get $unit pin] when [dict get $unit when]]
    foreach case [dict get $unit cases] order {first second} kind {rise_power fall_power} {
        betherm::sequential::preamble_check $description $values $order $vdd
        set leaks [list [betherm::retention::leak $description $leakage [dict get $case before]] \
            [betherm::retention::leak $description $leakage [dict get $case after]]]
        set row {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            foreach output [dict get $description outputs] {
                set want [expr {[betherm::sequential::level $pins $output [dict get $case stored]] ? $vdd : 0.0}]
                foreach name {stored settled} {
                    set level [dict get $values ${name}_${order}_${output}_${i}_0]
                    if {abs($level - $want) > $band} {
                        error "input [dict get $unit pin]: $output at [format %.4g $level] V, not held at its stored value, slew $i"
                    }
                }
            }
            set window [dict get $values window_${order}_${i}_0]
            lappend row [betherm::characterise::energy $vdd [dict get $values supply_${order}_${i}_0] $window {*}$leaks 0 fall]
        }
        dict set found $kind $row
    }
    dict set found rise_capacitance [expr {abs([dict get $values input_first_0_0]) / $vdd}]
    dict set found fall_capacitance [expr {abs([dict get $values input_second_0_0]) / $vdd}]
    return $found
}
