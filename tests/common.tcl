package require tcltest
namespace import -force tcltest::*
# Passed cases are printed too, since a tool: row of signoff/pending names its stand-in case
configure -verbose {body error pass}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require betherm

set cases [file join $here cases]

# Scratch build folder and pending list, so tests leave the project's alone
proc scratch {name} {
    set folder [file join [file dirname $::here] build tests $name]
    file delete -force $folder
    file mkdir $folder
    set betherm::config::build_folder [file join $folder build]
    set betherm::pending::path [file join $folder pending]
    return $folder
}

proc relative {a b} {
    expr {abs($a - $b) / abs($b)}
}

# Values of a job that the build has run and kept, read from its log rather than run again
proc kept_values {deck} {
    set log [file join $betherm::root build jobs [betherm::pool::key $deck].log]
    if {![file exists $log]} {
        error "no kept job in build/jobs for this deck: run make first"
    }
    betherm::ngspice::values [betherm::pool::read_file $log]
}
