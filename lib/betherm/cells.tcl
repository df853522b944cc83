namespace eval betherm::cells {
    # Supply ports of every kit subcircuit
    variable supplies {VDD VSS}
    # Cells in Liberty's own terms. Arcs, senses and side states follow from function.
    variable cells {
        sg13g2_inv_1 {
            inputs {A} outputs {Y} function {Y "!A"}
        }
        sg13g2_nand2_1 {
            inputs {A B} outputs {Y} function {Y "!(A&B)"}
        }
        sg13g2_nor3_2 {
            inputs {A B C} outputs {Y} function {Y "!(A|B|C)"}
        }
        sg13g2_a21oi_1 {
            inputs {A1 A2 B1} outputs {Y} function {Y "!((A1&A2)|B1)"}
        }
        sg13g2_mux2_1 {
            inputs {A0 A1 S} outputs {X} function {X "(A0&!S)|(A1&S)"}
        }
        sg13g2_xor2_1 {
            inputs {A B} outputs {X} function {X "A^B"}
        }
        sg13g2_buf_8 {
            inputs {A} outputs {X} function {X "A"}
        }
        sg13g2_dfrbp_1 {
            inputs {CLK D RESET_B} outputs {Q Q_N} function {Q "IQ" Q_N "IQN"}
            ff {state IQ inverse IQN next_state D clocked_on CLK clear !RESET_B}
            latches {master {net6 net4} slave {net5 net2}}
        }
    }
}

proc betherm::cells::names {} {
    variable cells
    dict keys $cells
}

proc betherm::cells::describe {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "cell $cell is not described in cells.tcl"
    }
    set description [dict get $cells $cell]
    dict set description name $cell
    return $description
}

proc betherm::cells::sequential {description} {
    dict exists $description ff
}

# Liberty function to a Tcl expression over the array named by value
proc betherm::cells::expression {function inputs} {
    set text [string map {* & + |} $function]
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $text]} {
        error "function '$function' has a character we do not read"
    }
    set text [string map {& " && " | " || " ^ " ^ "} $text]
    set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text]]
    foreach name $names {
        if {$name ni $inputs} {
            error "function '$function' names $name, which is no input"
        }
    }
    regsub -all {([A-Za-z_][A-Za-z0-9_]*)} $text {$value(\1)} text
    return $text
}

proc betherm::cells::evaluate {function inputs state} {
    array set value $state
    set code [expression $function $inputs]
    expr "($code) ? 1 : 0"
}

# Every assignment of the inputs, as lists of {PIN 0|1}
proc betherm::cells::assignments {inputs} {
    set found {{}}
    foreach pin $inputs {
        set next {}
        foreach partial $found {
            lappend next [concat $partial [list $pin 0]] [concat $partial [list $pin 1]]
        }
        set found $next
    }
    return $found
}

proc betherm::cells::condition {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    join $terms &
}

# Arcs of one cell: {pin related sense when states} with states a list of side assignments.
# States of one sense form one unconditional arc; mixed senses split by when.
proc betherm::cells::arcs {description} {
    set inputs [dict get $description inputs]
    set found {}
    dict for {pin function} [dict get $description function] {
        foreach related $inputs {
            set sides [lsearch -all -inline -not -exact $inputs $related]
            set senses {}
            foreach state [assignments $sides] {
                set low [evaluate $function $inputs [concat $state [list $related 0]]]
                set high [evaluate $function $inputs [concat $state [list $related 1]]]
                if {$low != $high} {
                    dict lappend senses [expr {$high ? "positive_unate" : "negative_unate"}] $state
                }
            }
            if {[dict size $senses] == 1} {
                dict for {sense states} $senses {
                    lappend found [dict create pin $pin related $related sense $sense when "" states $states]
                }
            } else {
                dict for {sense states} $senses {
                    foreach state $states {
                        lappend found [dict create pin $pin related $related sense $sense \
                            when [condition $state] states [list $state]]
                    }
                }
            }
        }
    }
    return $found
}

# Arc name as signoff gives it: A-Y, or A-X@!B for a part split by when
proc betherm::cells::arc_key {arc} {
    set key [dict get $arc related]-[dict get $arc pin]
    if {[dict get $arc when] ne ""} {
        append key @[dict get $arc when]
    }
    return $key
}

# Port order of the kit's subcircuit
proc betherm::cells::ports {cell {netlist {}}} {
    if {$netlist eq ""} {
        set netlist [betherm::kit::netlist]
    }
    set stream [open $netlist]
    set text [read $stream]
    close $stream
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "cell $cell is not in $netlist"
    }
    string trim $ports
}

# Ports of a described cell, each signal pin checked against the kit's subcircuit
proc betherm::cells::connect {description netlist} {
    set cell [dict get $description name]
    set ports [ports $cell $netlist]
    set pins [concat [dict get $description inputs] [dict get $description outputs]]
    foreach pin $pins {
        if {$pin ni $ports} {
            error "cell $cell: pin $pin of cells.tcl is no port of the kit subcircuit ($ports)"
        }
    }
    foreach port $ports {
        if {$port ni $pins && $port ni $betherm::cells::supplies} {
            error "cell $cell: port $port of the kit subcircuit is not described in cells.tcl"
        }
    }
    return $ports
}
