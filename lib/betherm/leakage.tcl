namespace eval betherm::leakage {
    # Some states draw under 1 pA at -55 C. At the default gmin of 1e-12 gmin stepping failed
    # on sg13g2_nand2_1 A&!B at -10 C, and at 1e-15 it converges to the value that plain
    # Newton finds. Source stepping left its shunt conductance in the circuit, about 1 pA more
    # in every later op, so it is off. At abstol 1e-16 the same state found no point at slow
    # 1.35 V and 0 C, and 1e-15 gives every value of 1e-16 to the printed digit.
    variable options "reltol=1e-4 abstol=1e-15 gmin=1e-15 srcsteps=0"
    # Settling after the preamble's last move, before the latch levels are read
    variable settle 2e-9
}

# JOBS

# Job prefix of a library's corner and supply: betherm_typ_1p20V of betherm_typ_1p20V_25C
proc betherm::leakage::group {library} {
    set name [dict get [betherm::config::library_parse $library] name]
    string range $name 0 [string last _ $name]-1
}

# States of a cell in the order of their index: each input state, and for a flip-flop
# each stored value that the input state allows
proc betherm::leakage::state_list {description} {
    if {[betherm::cells::sequential $description]} {
        return [betherm::retention::states $description]
    }
    betherm::cells::assignments [dict get $description inputs]
}

# Latch nodes and outputs whose levels a flip-flop's run prints
proc betherm::leakage::watched {description} {
    if {![betherm::cells::sequential $description]} {
        return {}
    }
    concat [betherm::sequential::latch_nodes $description] [dict get $description outputs]
}

proc betherm::leakage::temperatures_check {temperatures} {
    if {![llength $temperatures]} {
        error "a leakage run needs one temperature or more"
    }
    foreach temperature $temperatures {
        if {![string is double -strict $temperature]} {
            error "leakage temperature '$temperature' is not a number"
        }
    }
    if {[llength [lsort -real -unique $temperatures]] != [llength $temperatures]} {
        error "leakage temperatures [join $temperatures {, }] hold one twice"
    }
}

# Power drawn from the supply and from every input held high, then the supply current
proc betherm::leakage::readout {vdd inputs index} {
    set power "$vdd * i(vdd)"
    dict for {pin level} $inputs {
        if {$level} {
            append power " + $vdd * i(v$pin)"
        }
    }
    list "let power = -($power)" "let supply = -i(vdd)" \
        "echo \"leakage_${index}_{\$&k} = \$&power\"" "echo \"supply_${index}_{\$&k} = \$&supply\""
}

proc betherm::leakage::combinational_deck {context description temperatures title} {
    set vdd [dict get $context vdd]
    set lines {}
    set index 0
    foreach state [state_list $description] {
        dict for {pin level} $state {
            lappend lines "alter v$pin dc = [expr {$level ? $vdd : 0}]"
        }
        lappend lines op {*}[readout $vdd $state $index] {destroy $curplot}
        incr index
    }
    betherm::ngspice::fill leakage [dict create \
        TITLE $title MODELS [dict get $context models] SECTION mos_[dict get $context section] \
        NETLIST [dict get $context netlist] VDD $vdd OPTIONS $betherm::leakage::options \
        INPUTS [join [lmap pin [dict get $description inputs] {string cat "v$pin $pin 0 dc 0"}] \n] \
        PORTS [betherm::cells::connect $description [dict get $context netlist]] \
        CELL [dict get $description name] TEMPERATURES [join $temperatures " "] \
        STATES [betherm::characterise::indent [join $lines \n] 2]]
}

# Each state clocks its stored value in by the preamble of the timing decks, and the latch
# levels at the end seed the operating point with every input at its final level.
proc betherm::leakage::sequential_deck {context description temperatures title} {
    variable settle
    set pins [betherm::sequential::pins $description]
    set vdd [dict get $context vdd]
    set inputs [dict get $description inputs]
    set nodes [betherm::sequential::latch_nodes $description]
    set edge [betherm::sequential::edge_ramp $context]
    set end [expr {[lindex $betherm::sequential::phases end] + $settle}]
    set lines {}
    set index 0
    foreach state [state_list $description] {
        set stored [dict get $state Q]
        set sides [dict remove $state Q]
        set quiet [dict create stored $stored sides $sides related ""]
        lappend lines "* [betherm::sequential::condition $state]"
        foreach pin $inputs {
            lappend lines {*}[betherm::sequential::alter_source $pin [betherm::sequential::points $pins $pin $quiet $edge $vdd]]
        }
        lappend lines {option temp = $temperature} "tran 10p [format %g $end]"
        foreach node $nodes {
            lappend lines "meas tran clocked_$node find v(xdut.$node) at=[format %g [expr {$end - 1e-12}]]"
        }
        foreach node $nodes {
            lappend lines "alterparam ns_$node = \$&clocked_$node"
        }
        # A reset drops the interactive option temp, so it is set again after it
        lappend lines {destroy $curplot} reset {option temp = $temperature}
        foreach pin $inputs {
            set level [expr {[lindex [betherm::sequential::levels $pins $pin $stored $sides] end] ? $vdd : 0}]
            lappend lines {*}[betherm::sequential::alter_source $pin [list 0 $level 1 $level]]
        }
        lappend lines op {*}[readout $vdd $sides $index]
        foreach node [watched $description] {
            set probe [expr {$node in [dict get $description outputs] ? "v($node)" : "v(xdut.$node)"}]
            lappend lines "let level = $probe" "echo \"node_${index}_{\$&k}_$node = \$&level\""
        }
        lappend lines {destroy $curplot}
        incr index
    }
    betherm::ngspice::fill sequential_leakage [dict create \
        TITLE $title MODELS [dict get $context models] SECTION mos_[dict get $context section] \
        NETLIST [dict get $context netlist] VDD $vdd OPTIONS $betherm::leakage::options \
        SOURCES [betherm::sequential::sources $description] \
        PORTS [betherm::cells::connect $description [dict get $context netlist]] CELL [dict get $description name] \
        LOADS [join [lmap output [dict get $description outputs] {string cat "cload_$output $output 0 1f"}] \n] \
        NODESETS [join [lmap node $nodes {string cat "ns_$node=0"}] " "] \
        NODESET_LINE [join [lmap node $nodes {string cat "v(xdut.$node)=\{ns_$node\}"}] " "] \
        TEMPERATURES [join $temperatures " "] STATES [betherm::characterise::indent [join $lines \n] 2]]
}

proc betherm::leakage::expect {description count} {
    set names {}
    set states [llength [state_list $description]]
    for {set k 0} {$k < $count} {incr k} {
        lappend names temperature_$k
        for {set index 0} {$index < $states} {incr index} {
            lappend names leakage_${index}_$k supply_${index}_$k
            foreach node [watched $description] {
                lappend names node_${index}_${k}_$node
            }
        }
    }
    return $names
}

# One ngspice session over every state at each temperature. The deck takes the corner,
# supply and header of the context and not its temperature, so every library of a corner
# and supply shares the job.
proc betherm::leakage::job {context description temperatures name} {
    temperatures_check $temperatures
    set title "[dict get $description name] leakage at [group [dict get $context name]]"
    if {[betherm::cells::sequential $description]} {
        set deck [sequential_deck $context $description $temperatures $title]
    } else {
        set deck [combinational_deck $context $description $temperatures $title]
    }
    dict create name $name deck $deck expect [expect $description [llength $temperatures]]
}

# VALUES

# A finite real
proc betherm::leakage::number {value} {
    expr {[string is double -strict $value] && ![catch {expr {double($value)}} number] && abs($number) < 1e300}
}

# One value of the run, which must be a finite number
proc betherm::leakage::reading {description values name} {
    if {![dict exists $values $name]} {
        error "[dict get $description name] leakage: no value $name in the run"
    }
    set value [dict get $values $name]
    if {![number $value]} {
        error "[dict get $description name] leakage: $name is '$value', not a number"
    }
    expr {double($value)}
}

# Values at the K-th temperature in the per-library shape: leakage_INDEX, supply_INDEX and
# node_INDEX_NODE
proc betherm::leakage::slice {description values k} {
    set found {}
    set count [llength [state_list $description]]
    for {set index 0} {$index < $count} {incr index} {
        foreach kind {leakage supply} {
            dict set found ${kind}_$index [reading $description $values ${kind}_${index}_$k]
        }
        foreach node [watched $description] {
            dict set found node_${index}_$node [reading $description $values node_${index}_${k}_$node]
        }
    }
    return $found
}

# Leakage and supply of every state at TEMP in the per-library shape, with a flip-flop's
# node levels. A TEMP among the run's temperatures takes the run's own values, and any
# other the natural spline of ln(value) against 1/T through them. The flag variable, if
# named, is set to 1 where TEMP lies past the run's end temperatures.
proc betherm::leakage::values {description values temperatures temp vdd {flag ""}} {
    if {$flag ne ""} {
        upvar 1 $flag beyond
    }
    temperatures_check $temperatures
    set cell [dict get $description name]
    set slices {}
    set k 0
    foreach temperature $temperatures {
        set ran [reading $description $values temperature_$k]
        if {abs($ran - $temperature) > 1e-9} {
            error "$cell leakage: the run's temperature $k is $ran C, not $temperature C"
        }
        set slice [slice $description $values $k]
        if {[betherm::cells::sequential $description]
                && [catch {betherm::retention::rail_check $description $slice $vdd $temperature} message]} {
            error "$cell $message"
        }
        lappend slices $slice
        incr k
    }
    set states [state_list $description]
    set index 0
    foreach state $states {
        foreach kind {leakage supply} {
            foreach temperature $temperatures slice $slices {
                set value [dict get $slice ${kind}_$index]
                if {$value <= 0} {
                    error "$cell leakage state [betherm::cells::condition $state]: $kind [format %.4g $value] at $temperature C\
                        is not above zero, so it can't enter the spline's logarithm"
                }
            }
        }
        incr index
    }

    # EXACT AT A RUN'S TEMPERATURE
    set at [lsearch -real -exact $temperatures $temp]
    if {$at >= 0} {
        set beyond 0
        return [lindex $slices $at]
    }

    # SPLINE BETWEEN THEM
    # Node levels off the grid are those of the nearest temperature, as every one passed the rail check
    set distances [lmap temperature $temperatures {expr {abs($temperature - $temp)}}]
    set found [lindex $slices [lsearch -real -exact $distances [tcl::mathfunc::min {*}$distances]]]
    for {set index 0} {$index < [llength $states]} {incr index} {
        foreach kind {leakage supply} {
            set points [lmap temperature $temperatures slice $slices {list $temperature [dict get $slice ${kind}_$index]}]
            set spline [betherm::spline::make $points]
            dict set found ${kind}_$index [betherm::spline::value $spline $temp]
        }
    }
    set beyond [betherm::spline::beyond $spline $temp]
    return $found
}

# The table file's leakage at TEMP, a list of {when value}, with the flag of values
proc betherm::leakage::states {description values temperatures temp vdd {flag ""}} {
    if {$flag ne ""} {
        upvar 1 $flag beyond
    }
    set found [values $description $values $temperatures $temp $vdd beyond]
    if {[betherm::cells::sequential $description]} {
        return [lmap state [betherm::retention::table $description $found] {
            dict create when [dict get $state when] value [dict get $state value]
        }]
    }
    betherm::characterise::leakage_states $description $found
}
