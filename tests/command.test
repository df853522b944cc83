source [file join [file dirname [file normalize [info script]]] common.tcl]

# bin/betherm on a scratch build, pending list and grid file, with a small grid for sg13g2_inv_1
proc driver {folder} {
    set stream [open [file join $folder driver.tcl] w]
    puts $stream [list lappend auto_path [file join $betherm::root lib]]
    puts $stream "package require betherm"
    puts $stream [list set betherm::config::build_folder [betherm::config::build]]
    puts $stream [list set betherm::pending::path $betherm::pending::path]
    puts $stream [list set betherm::library $folder]
    puts $stream {dict set betherm::grids::slews sg13g2_inv_1 {0.0186 0.174}}
    puts $stream {dict set betherm::grids::loads sg13g2_inv_1 {0.001 0.01}}
    puts $stream [list source [file join $betherm::root bin betherm]]
    close $stream
}

# An ngspice that answers -v, fails every deck and notes each call in the file called
proc stand_in {folder} {
    set bin [file join $folder bin]
    file mkdir $bin
    set script [file join $bin ngspice]
    set stream [open $script w]
    puts $stream "#!/bin/sh"
    puts $stream "echo \"\$*\" >> '[file join $folder called]'"
    puts $stream {if [ "$1" = "-v" ]; then echo "ngspice stand-in"; exit 0; fi}
    puts $stream {echo "Error: the stand-in runs no deck"}
    puts $stream {exit 1}
    close $stream
    file attributes $script -permissions 0755
    return $bin
}

# Runs the driver and polls it by count, so a step that never ends is stopped and reported
proc run_betherm {folder polls search args} {
    set command [list env PATH=$search [info nameofexecutable] [file join $folder driver.tcl] {*}$args 2>@1]
    set pipe [open |$command r]
    fconfigure $pipe -blocking 0
    set output ""
    for {set poll 0} {$poll < $polls} {incr poll} {
        append output [read $pipe]
        if {[eof $pipe]} break
        after 100
    }
    if {![eof $pipe]} {
        exec kill {*}[pid $pipe]
        catch {close $pipe}
        return [list running $output]
    }
    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : $message}]
    }
    list $code [string trim $output]
}

proc stand_in_path {folder} {
    return "[stand_in $folder]:$::env(PATH)"
}

proc read_text {file} {
    set stream [open $file]
    set text [read $stream]
    close $stream
    return $text
}

# JOB COUNT

set names {0 zero -1 negative abc word 1.5 fraction {} empty}
foreach step {characterise grid devices hbt} {
    foreach {count name} $names {
        test command-jobs-$step-$name "$step -jobs '$count' fails at once naming -jobs, and runs no ngspice" -setup {
            set folder [scratch command_jobs]
            driver $folder
        } -body {
            lassign [run_betherm $folder 300 [stand_in_path $folder] $step -jobs $count] code output
            list $code $output [file exists [file join $folder called]]
        } -result [list 2 "betherm $step: -jobs must be a whole number of at least 1, not '$count'" 0]
    }
}

# STEP, TRAIN AND CONSTRAINT SEARCH OF A REFERENCE BUILD

foreach {option value name} {-step 0 step-zero -step 1.01 step-past-one -step abc step-word -train 2 train-two -train {} train-empty
        -probe 0 probe-zero -probe 1.01 probe-past-one -resolution 0 resolution-zero -resolution 1.01 resolution-past-one
        -falsi 2 falsi-two -reltol 0 reltol-zero -reltol 0.0011 reltol-past-limit -reltol abc reltol-word} {
    test command-$name "characterise $option '$value' fails at once, and runs no ngspice" -setup {
        set folder [scratch command_$name]
        driver $folder
    } -body {
        lassign [run_betherm $folder 300 [stand_in_path $folder] characterise \
            -libraries betherm_typ_1p20V_25C -cells sg13g2_inv_1 $option $value] code output
        list $code $output [file exists [file join $folder called]]
    } -result [list 2 "betherm characterise: -step and -probe must be shares above 0 and at most 1, -resolution above 0 and at most 1 ps, -reltol above 0 and at most 1e-3, and -train and -falsi 0 or 1" 0]
}

test command-step-one {-step 1 and -train 0, at the ends of their ranges, pass the check and the step runs its jobs} -setup {
    set folder [scratch command_step_one]
    driver $folder
} -body {
    lassign [run_betherm $folder 300 [stand_in_path $folder] characterise \
        -libraries betherm_typ_1p20V_25C -cells sg13g2_inv_1 -step 1 -train 0] code output
    list $code [file exists [file join $folder called]]
} -result {0 1}

test command-probe-one {-probe 1, -resolution 1, -reltol 1e-3 and -falsi 0, at the ends of their ranges, pass the check} -setup {
    set folder [scratch command_probe_one]
    driver $folder
} -body {
    lassign [run_betherm $folder 300 [stand_in_path $folder] characterise \
        -libraries betherm_typ_1p20V_25C -cells sg13g2_inv_1 -probe 1 -resolution 1 -reltol 1e-3 -falsi 0] code output
    list $code [file exists [file join $folder called]]
} -result {0 1}

test command-jobs-one {-jobs 1 passes the check and the step runs its jobs} -setup {
    set folder [scratch command_jobs_one]
    driver $folder
} -body {
    lassign [run_betherm $folder 300 [stand_in_path $folder] characterise \
        -libraries betherm_typ_1p20V_25C -cells sg13g2_inv_1 -jobs 1] code output
    set left_out [lsearch -all -inline [split $output \n] "left out: sg13g2_inv_1 of betherm_typ_1p20V_25C, *"]
    list $code [llength $left_out] [file exists [file join $folder called]]
} -result {0 1 1}

# EXTRAPOLATION

test command-extrapolation-1 {a garbled library name fails before any job} -setup {
    set folder [scratch command_garbled]
    driver $folder
} -body {
    lassign [run_betherm $folder 300 [stand_in_path $folder] characterise \
        -libraries betherm_typ_1p20V_hotC -cells sg13g2_inv_1 -jobs 1] code output
    list $code $output [file exists [file join $folder called]]
} -result {1 {betherm characterise: library name 'betherm_typ_1p20V_hotC' is not of the form betherm_typ_1p20V_25C} 0}

test command-extrapolation-2 {only libraries past either end of the rated range are flagged, before anything is written} -setup {
    set folder [scratch command_rated]
    driver $folder
} -body {
    set libraries {betherm_typ_1p20V_m41C betherm_typ_1p20V_m40C betherm_typ_1p20V_125C betherm_typ_1p20V_126C}
    lassign [run_betherm $folder 300 [stand_in_path $folder] liberty \
        -libraries [join $libraries ,] -cells sg13g2_inv_1] code output
    list $code [lrange [split $output \n] 0 end-1]
} -result {1 {{extrapolation: betherm_typ_1p20V_m41C at -41 C lies outside the rated -40 to 125 C} {extrapolation: betherm_typ_1p20V_126C at 126 C lies outside the rated -40 to 125 C}}}

test command-extrapolation-3 {the Liberty header comment carries the flag just past each end of the rated range} -body {
    set found {}
    foreach library {betherm_typ_1p20V_m41C betherm_typ_1p20V_m40C betherm_typ_1p20V_125C betherm_typ_1p20V_126C} {
        set header [betherm::liberty::header [betherm::characterise::context $library] {}]
        lappend found [lindex [split $header \n] 1]
    }
    join $found \n
} -result {  comment : "Generated by bin/betherm from ngspice runs of the IHP SG13G2 cell netlists, tt models, 1.2 V, -41 C (extrapolation outside the rated -40 to 125 C)";
  comment : "Generated by bin/betherm from ngspice runs of the IHP SG13G2 cell netlists, tt models, 1.2 V, -40 C";
  comment : "Generated by bin/betherm from ngspice runs of the IHP SG13G2 cell netlists, tt models, 1.2 V, 125 C";
  comment : "Generated by bin/betherm from ngspice runs of the IHP SG13G2 cell netlists, tt models, 1.2 V, 126 C (extrapolation outside the rated -40 to 125 C)";}

test command-extrapolation-4 {a 200 C library is flagged before its jobs run, and its Liberty says so} -setup {
    set folder [scratch command_200C]
    driver $folder
} -body {
    set flag "extrapolation: betherm_typ_1p20V_200C at 200 C lies outside the rated -40 to 125 C"
    lassign [run_betherm $folder 3000 $::env(PATH) characterise \
        -libraries betherm_typ_1p20V_200C -cells sg13g2_inv_1 -jobs 2] characterise_code characterise_output
    lassign [run_betherm $folder 300 $::env(PATH) liberty \
        -libraries betherm_typ_1p20V_200C -cells sg13g2_inv_1] liberty_code liberty_output
    set written [read_text [betherm::config::build lib betherm_typ_1p20V_200C.lib]]
    list $characterise_code [expr {[lindex [split $characterise_output \n] 0] eq $flag}] \
        [llength [lsearch -all [split $characterise_output \n] "left out:*"]] \
        $liberty_code [expr {[lindex [split $liberty_output \n] 0] eq $flag}] \
        [lindex [split $written \n] 1] [string match {*cell (sg13g2_inv_1)*} $written]
} -result {0 1 0 0 1 {  comment : "Generated by bin/betherm from ngspice runs of the IHP SG13G2 cell netlists, tt models, 1.2 V, 200 C (extrapolation outside the rated -40 to 125 C)";} 1}

cleanupTests
