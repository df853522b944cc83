package require sha1

namespace eval betherm::pool {
    variable state
}

proc betherm::pool::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc betherm::pool::key {deck} {
    sha1::sha1 -hex $deck
}

# Run ngspice decks on N workers, one run folder each.
# A job is a dict: name, deck, and optionally expect (names the log must print).
# Returns {name {state done|failed values DICT reason TEXT ran 0|1 log FILE}}.
proc betherm::pool::run {jobs args} {
    variable state
    set options [dict merge [dict create -jobs [cores] -quiet 0] $args]
    set cache [betherm::config::build jobs]
    set runs [betherm::config::build run]
    file mkdir $cache $runs
    array unset state
    set state(results) {}
    set state(queue) {}
    set state(total) [llength $jobs]
    set state(done) 0
    set state(busy) 0
    set state(quiet) [dict get $options -quiet]
    set state(cache) $cache
    foreach job $jobs {
        set name [dict get $job name]
        if {[dict exists $state(results) $name]} {
            error "two jobs are named $name"
        }
        set hash [key [dict get $job deck]]
        dict set job hash $hash
        set kept [file join $cache $hash.log]
        if {[file exists $kept]} {
            finish $job [read_file $kept] 0 0 0
        } else {
            lappend state(queue) $job
        }
    }
    set count [expr {min([dict get $options -jobs], max(1, [llength $state(queue)]))}]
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
    lappend command ngspice -b deck.sp 2>@1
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
    if {$code != 0} {
        set reason "ngspice exit $code"
    }
    set faults [betherm::ngspice::faults $text]
    if {$reason eq "" && [llength $faults]} {
        set reason "ngspice: [lindex $faults 0]"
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
    if {$ran} {
        set target $log
        set stream [open $target.part w]
        puts -nonewline $stream $text
        close $stream
        file rename -force $target.part $target
    }
    set outcome [expr {$reason eq "" ? "done" : "failed"}]
    dict set state(results) $name [dict create state $outcome values $values reason $reason ran $ran \
        log $log]
    incr state(done)
    if {!$state(quiet)} {
        set word [expr {$ran ? ($reason eq "" ? "ok" : "FAILED $reason") : ($reason eq "" ? "kept" : "FAILED (kept) $reason")}]
        set time [expr {$ran ? [format " %.1f s" $seconds] : ""}]
        puts "\[$state(done)/$state(total)\] $name $word$time"
        flush stdout
    }
}
