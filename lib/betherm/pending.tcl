namespace eval betherm::pending {
    variable begin "# LEFT OUT BY THE BUILD"
    variable end "# END OF BUILD ROWS"
    variable path [::file join $betherm::root signoff pending]
}

proc betherm::pending::file {} {
    variable path
    return $path
}

proc betherm::pending::corner {library} {
    string range $library [string length betherm_] end
}

# Build rows of one library
proc betherm::pending::record {library cells failures {target {}} {left_out {}}} {
    set corner [corner $library]
    set keys {}
    foreach cell $cells {
        lappend keys "betherm:liberty:$cell/$corner/present" "liberty:$cell/$corner/*/present"
    }
    set rows {}
    dict for {cell reason} $failures {
        dict set rows "betherm:liberty:$cell/$corner/present" "left out of $library, $reason"
    }
    dict for {cell arcs} $left_out {
        if {$cell ni $cells} {
            error "arcs of $cell are left out of $library, but $cell is not among the cells recorded"
        }
        # A cell left out whole has its own row
        if {[dict exists $failures $cell]} continue
        dict for {arc reason} $arcs {
            dict set rows "liberty:$cell/$corner/$arc/present" "left out of $library, $reason"
        }
    }
    replace $keys $rows $target
}

# Build block update
proc betherm::pending::replace {patterns rows {target {}}} {
    variable begin
    variable end
    if {$target eq ""} {
        set target [file]
    }
    set lines {}
    if {[::file exists $target]} {
        set stream [open $target]
        set lines [split [string trimright [read $stream] \n] \n]
        close $stream
    }
    set kept {}
    set built {}
    set inside 0
    foreach line $lines {
        if {$line eq $begin} { set inside 1; continue }
        if {$line eq $end} { set inside 0; continue }
        if {!$inside} {
            lappend kept $line
            continue
        }
        set key [lindex [split [string trim $line]] 0]
        set ours 0
        foreach pattern $patterns {
            if {[string match $pattern $key]} {
                set ours 1
            }
        }
        if {!$ours} {
            lappend built $line
        }
    }
    dict for {key reason} $rows {
        lappend built "$key  [string map {\n " "} $reason]"
    }
    if {[llength $built]} {
        lappend kept $begin {*}$built $end
    }
    set stream [open $target.part w]
    puts $stream [join $kept \n]
    close $stream
    ::file rename -force $target.part $target
}

proc betherm::pending::listed {{target {}}} {
    if {$target eq ""} {
        set target [file]
    }
    if {![::file exists $target]} {
        return {}
    }
    set stream [open $target]
    set keys {}
    foreach line [split [read $stream] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend keys [lindex [split $line] 0]
    }
    close $stream
    return $keys
}

# JUDGING THE LIST
# CI accepts a row only where it stands for a part not built yet, a part left out, or a
# fault of signoff itself with a stand-in check of ours that passed in the same run.

# Rows of the list
# An empty list can't be told from a lost one, so a list with nothing open holds a comment.
proc betherm::pending::rows {target} {
    if {![::file exists $target]} {
        error "pending list missing: $target"
    }
    set stream [open $target]
    set text [read $stream]
    close $stream
    if {[string trim $text] eq ""} {
        error "pending list $target is empty, and an empty file can't be told from a lost one"
    }
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "pending list $target line $number has no reason: $line"
        }
        if {![regexp {^[A-Za-z0-9_.*-]+(:[^:\s]+){1,2}$} $key]} {
            error "pending list $target line $number has no key of the form NAME:CHECK or NAME:CHECK:ITEM: $line"
        }
        lappend rows [list $key $reason $number]
    }
    return $rows
}

# Kind of a row
proc betherm::pending::kind {key reason} {
    if {[string match "tool:*" $reason]} {
        return tool
    }
    lassign [split $key :] name check item
    if {$name eq "liberty" && $item eq "" && [regexp {^[^/]+/[^/]+/[^/]+/present$} $check]} {
        if {[string match "left out*" $reason]} {
            return left_out
        }
        return other
    }
    if {$name eq "spec"} {
        if {[string match "not built yet*" $reason]} {
            return not_built
        }
        if {[string match "left out*" $reason]} {
            return left_out
        }
        return other
    }
    if {$check eq "liberty" && [string match */present $item]} {
        return left_out
    }
    if {$check in {arcs reference spec}} {
        return accuracy
    }
    return other
}

# Passed tcltest cases
proc betherm::pending::passed_tests {file} {
    if {![::file readable $file]} {
        error "test output missing: $file"
    }
    set stream [open $file]
    set passed {}
    foreach line [split [read $stream] \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
        }
    }
    close $stream
    return $passed
}

# Accepted and refused rows
proc betherm::pending::judge {target passed} {
    set accepted {}
    set refused {}
    foreach row [rows $target] {
        lassign $row key reason
        set kind [kind $key $reason]
        switch -- $kind {
            not_built - left_out {
                lappend accepted $key $kind
            }
            tool {
                if {![regexp {stand-in:?\s+([^\s,;]+)} $reason -> test]} {
                    lappend refused $key "a tool: row names no stand-in check"
                } elseif {$test ni $passed} {
                    lappend refused $key "its stand-in check $test did not pass in this run"
                } else {
                    lappend accepted $key tool
                }
            }
            accuracy {
                lappend refused $key "an accuracy check stands on the pending list"
            }
            default {
                lappend refused $key "neither a part not built yet nor a part left out"
            }
        }
    }
    dict create accepted $accepted refused $refused
}
