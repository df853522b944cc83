package require sha1

namespace eval betherm::pool {
    variable state
    # Memo by path, size and mtime
    variable hashes {}
    variable loads {}
}

proc betherm::pool::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc betherm::pool::count {value} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
        error "-jobs must be a whole number of at least 1, not '$value'"
    }
    scan $value %d
}

# RERUN KEY

# Deck, model files, OSDI libraries and ngspice version
proc betherm::pool::key {deck} {
    set parts [list $deck [version]]
    # A deck runs in a worker folder, so a relative path in it is read from there
    foreach file [loaded $deck [betherm::config::build run w01]] {
        lappend parts "$file [digest $file]"
    }
    foreach library [betherm::kit::osdi] {
        lappend parts "$library [digest $library]"
    }
    sha1::sha1 -hex [join $parts \n]
}

proc betherm::pool::version {} {
    variable version_text
    if {![info exists version_text]} {
        if {[catch {exec ngspice -v 2>@1} text] || ![string match *ngspice* $text]} {
            error "ngspice -v gave no version: $text"
        }
        set version_text $text
    }
    return $version_text
}

proc betherm::pool::signature {file} {
    file stat $file stat
    list $stat(size) $stat(mtime)
}

# Hashing the OSDI libraries in Tcl takes over a second, so sha1sum does it
proc betherm::pool::digest {file} {
    variable hashes
    set signature [signature $file]
    if {[dict exists $hashes $file] && [lindex [dict get $hashes $file] 0] eq $signature} {
        return [lindex [dict get $hashes $file] 1]
    }
    if {[catch {exec sha1sum $file} line] || ![regexp {^([0-9a-f]{40}) } $line -> hash]} {
        error "sha1sum of $file failed: $line"
    }
    dict set hashes $file [list $signature $hash]
    return $hash
}

# Files loaded, by section
proc betherm::pool::references {text folder} {
    set found [dict create "" {}]
    set section ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.endl\M} $line]} {
            set section ""
            continue
        }
        if {![regexp -nocase {^\s*\.(lib|include|inc)(\s.*)?$} $line -> card rest]} {
            continue
        }
        set words [lmap word [regexp -all -inline {"[^"]*"|'[^']*'|[^\s"']+} $rest] {string trim $word {"'}}]
        set card [string tolower $card]
        if {$card eq "lib" && [llength $words] == 1} {
            set section [string tolower [lindex $words 0]]
            dict lappend found $section
            continue
        }
        if {[llength $words] != ($card eq "lib" ? 2 : 1)} {
            error "garbled .$card line: [string trim $line]"
        }
        set file [file normalize [file join $folder [lindex $words 0]]]
        dict lappend found $section [list $file [string tolower [lindex $words 1]]]
    }
    return $found
}

proc betherm::pool::file_references {file} {
    variable loads
    set signature [signature $file]
    if {![dict exists $loads $file] || [lindex [dict get $loads $file] 0] ne $signature} {
        dict set loads $file [list $signature [references [read_file $file] [file dirname $file]]]
    }
    lindex [dict get $loads $file] 1
}

# Files a deck loads, nested
proc betherm::pool::loaded {deck folder} {
    set queue {}
    foreach reference [dict get [references $deck $folder] ""] {
        lappend queue [list {*}$reference "the deck"]
    }
    set seen {}
    set files {}
    while {[llength $queue]} {
        set queue [lassign $queue item]
        lassign $item file section loader
        if {[dict exists $seen [list $file $section]]} {
            continue
        }
        dict set seen [list $file $section] 1
        if {![file isfile $file]} {
            error "$loader loads $file, which is missing"
        }
        set sections [file_references $file]
        if {![dict exists $sections $section]} {
            error "$loader loads section $section of $file, which has no such section"
        }
        foreach reference [dict get $sections $section] {
            lappend queue [list {*}$reference $file]
        }
        if {$file ni $files} {
            lappend files $file
        }
    }
    return $files
}

# Recorded cost of each job in seconds, from the cache and without running anything. A job
# that never ran, or ran before costs were recorded, has none.
proc betherm::pool::recorded {jobs} {
    set cache [betherm::config::build jobs]
    set found {}
    foreach job $jobs {
        dict set found [dict get $job name] [recorded_cost [file join $cache [key [dict get $job deck]].seconds]]
    }
    return $found
}

# Seconds in a cost record, or empty where it is missing or garbled
proc betherm::pool::recorded_cost {record} {
    if {![file readable $record]} {
        return ""
    }
    set cost [string trim [read_file $record]]
    if {![string is double -strict $cost] || $cost < 0} {
        return ""
    }
    return $cost
}

# Jobs of a step of their own, with the cache and run folders under build/FOLDER, so that no
# job of another step is kept for them
proc betherm::pool::run_apart {folder jobs args} {
    set base [betherm::config::build]
    set betherm::config::build_folder [file join $base $folder]
    try {
        run $jobs {*}$args
    } finally {
        set betherm::config::build_folder $base
    }
}

# Run jobs on N workers
# A job is a dict of name, deck and optionally expect, the names its log must print.
proc betherm::pool::run {jobs args} {
    variable state
    set options [dict merge [dict create -jobs [cores] -quiet 0] $args]
    set workers [count [dict get $options -jobs]]
    set cache [betherm::config::build jobs]
    set runs [betherm::config::build run]
    array unset state
    set state(results) {}
    set state(queue) {}
    set state(total) [llength $jobs]
    set state(done) 0
    set state(busy) 0
    set state(quiet) [dict get $options -quiet]
    set state(cache) $cache
    set keyed {}
    foreach job $jobs {
        set name [dict get $job name]
        if {[dict exists $keyed $name]} {
            error "two jobs are named $name"
        }
        if {[catch {key [dict get $job deck]} hash]} {
            error "job $name: $hash"
        }
        dict set job hash $hash
        dict set keyed $name $job
    }
    foreach job [dict values $keyed] {
        set kept [file join $cache [dict get $job hash].log]
        if {[file exists $kept]} {
            finish $job [read_file $kept] 0 0 0
        } else {
            lappend state(queue) $job
        }
    }
    file mkdir $cache $runs
    set count [expr {min($workers, max(1, [llength $state(queue)]))}]
    set state(free) {}
    for {set worker 1} {$worker <= $count} {incr worker} {
        set folder [file join $runs [format w%02d $worker]]
        file mkdir $folder
        betherm::ngspice::spiceinit $folder
        lappend state(free) $folder
    }
    dispatch
    while {$state(done) < $state(total)} {
        vwait betherm::pool::state(done)
    }
    return $state(results)
}

proc betherm::pool::read_file {file} {
    set stream [open $file]
    set text [read $stream]
    close $stream
    return $text
}

proc betherm::pool::dispatch {} {
    variable state
    while {[llength $state(queue)] && [llength $state(free)]} {
        set job [lindex $state(queue) 0]
        set state(queue) [lrange $state(queue) 1 end]
        set folder [lindex $state(free) 0]
        set state(free) [lrange $state(free) 1 end]
        start $job $folder
    }
}

proc betherm::pool::start {job folder} {
    variable state
    set stream [open [file join $folder deck.sp] w]
    puts -nonewline $stream [dict get $job deck]
    close $stream
    set command [list env]
    dict for {name value} [betherm::ngspice::environment] {
        lappend command $name=$value
    }
    # Line-buffered, so that a note ngspice writes to stderr never lands inside a value line.
    # Fully buffered, a note of gmin stepping cut a line of the leakage run of sg13g2_mux2_1.
    lappend command stdbuf -oL ngspice -b deck.sp 2>@1
    set here [pwd]
    cd $folder
    set pipe [open |$command r]
    cd $here
    fconfigure $pipe -blocking 0
    incr state(busy)
    set state(text,$pipe) ""
    fileevent $pipe readable [list betherm::pool::collect $pipe $job $folder [clock milliseconds]]
}

proc betherm::pool::collect {pipe job folder started} {
    variable state
    append state(text,$pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} message options]} {
        set code 1
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        }
    }
    set text $state(text,$pipe)
    unset state(text,$pipe)
    incr state(busy) -1
    lappend state(free) $folder
    finish $job $text 1 $code [expr {([clock milliseconds] - $started) / 1000.0}]
    dispatch
}

proc betherm::pool::finish {job text ran code seconds} {
    variable state
    set name [dict get $job name]
    set values [betherm::ngspice::values $text]
    set reason ""
    set faults [betherm::ngspice::faults $text]
    if {[llength $faults]} {
        set reason "ngspice: [lindex $faults 0]"
    }
    # The first error line names the cause, and a later abort often sets the exit code
    if {$code != 0} {
        set reason [expr {$reason eq "" ? "ngspice exit $code" : "ngspice exit $code, [lindex $faults 0]"}]
    }
    if {$reason eq "" && [dict exists $job expect]} {
        foreach wanted [dict get $job expect] {
            if {![dict exists $values $wanted]} {
                set reason "no result $wanted"
                break
            }
        }
    }
    set log [file join $state(cache) [dict get $job hash].log]
    if {$reason ne ""} {
        set log [file rootname $log].failed
    }
    # A kept job's cost is the seconds that it took when it ran, recorded beside its log
    set record [file rootname $log].seconds
    set cost ""
    if {$ran} {
        foreach {target content} [list $log $text $record $seconds] {
            set stream [open $target.part w]
            puts -nonewline $stream $content
            close $stream
            file rename -force $target.part $target
        }
        set cost $seconds
    } else {
        set cost [recorded_cost $record]
    }
    set outcome [expr {$reason eq "" ? "done" : "failed"}]
    dict set state(results) $name [dict create state $outcome values $values reason $reason ran $ran \
        log $log seconds $seconds cost $cost]
    incr state(done)
    if {!$state(quiet)} {
        set word [expr {$ran ? ($reason eq "" ? "ok" : "FAILED $reason") : ($reason eq "" ? "kept" : "FAILED (kept) $reason")}]
        set time [expr {$ran ? [format " %.1f s" $seconds] : ""}]
        puts "\[$state(done)/$state(total)\] $name $word$time"
        flush stdout
    }
}
