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

# Replace the build's rows for these cells of one library; other rows stay as they are
proc betherm::pending::record {library cells failures {target {}}} {
    set keys {}
    foreach cell $cells {
        lappend keys "betherm:liberty:$cell/[corner $library]/present"
    }
    set rows {}
    dict for {cell reason} $failures {
        dict set rows "betherm:liberty:$cell/[corner $library]/present" "left out of $library, $reason"
    }
    replace $keys $rows $target
}

# The build's own block of rows: those whose key matches a pattern are replaced by rows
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
