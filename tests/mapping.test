source [file join [file dirname [file normalize [info script]]] common.tcl]

set design [file join $cases mapping counter.v]

proc written_library {library} {
    set file [file join $betherm::root build lib $library.lib]
    if {![file exists $file]} {
        error "no written library $file: run make first"
    }
    return $file
}

# A copy of a written library with one edit
proc edited_library {library folder from to} {
    set stream [open [written_library $library]]
    set text [read $stream]
    close $stream
    set start [string first $from $text]
    if {$start < 0} {
        error "no '$from' in $library"
    }
    set copy [file join $folder edited.lib]
    set stream [open $copy w]
    puts -nonewline $stream [string replace $text $start [expr {$start + [string length $from] - 1}] $to]
    close $stream
    return $copy
}

# A 4-bit counter with an active-low asynchronous clear maps onto every written library,
# four sg13g2_dfrbp_1 among its cells, and is proved equal to its RTL
foreach library $betherm::config::sample_libraries {
    test mapping-$library "Yosys maps the counter onto $library and proves it equal" -setup {
        set folder [scratch mapping]
    } -body {
        set counts [betherm::mapping::run [written_library $library] $design counter $folder]
        dict get $counts sg13g2_dfrbp_1
    } -result 4
}

# The flip-flop is the last cell of a written library
test mapping-no-flop-1 {a library without the flip-flop leaves the registers unmapped} -setup {
    set folder [scratch mapping]
} -body {
    set stream [open [written_library betherm_typ_1p20V_25C]]
    set text [read $stream]
    close $stream
    set cut [string first "  cell (sg13g2_dfrbp_1)" $text]
    set liberty [file join $folder edited.lib]
    set stream [open $liberty w]
    puts $stream "[string range $text 0 $cut-1]\}"
    close $stream
    betherm::mapping::run $liberty $design counter $folder
} -returnCodes error -match glob -result {mapping of counter onto edited.lib failed: ERROR: FF * cannot be legalized*}

# Mapped with the written library and proved with cell functions that call the XOR an OR
test mapping-function-1 {a netlist that the proof library's functions do not give fails the proof} -setup {
    set folder [scratch mapping]
} -body {
    set proof [edited_library betherm_typ_1p20V_25C $folder {function : "A^B";} {function : "A|B";}]
    betherm::mapping::run [written_library betherm_typ_1p20V_25C] $design counter $folder $proof
} -returnCodes error -match glob -result {mapping of counter onto betherm_typ_1p20V_25C.lib failed: ERROR: Found * unproven $equiv cells*}

# LOG READING

proc mapping_log {name} {
    set stream [open [file join $::cases mapping $name]]
    set text [read $stream]
    close $stream
    return $text
}

test mapping-log-1 {a cell left unmapped fails} -body {
    betherm::mapping::counts [mapping_log unmapped.txt] "counter onto a case"
} -returnCodes error -result {mapping of counter onto a case left 1 $_DFF_PN0_ unmapped}

test mapping-log-2 {an unproven mapping fails} -body {
    betherm::mapping::counts [mapping_log unproven.txt] "counter onto a case"
} -returnCodes error -result {mapping of counter onto a case: equivalence not proven}

test mapping-log-3 {a log with no statistics fails} -body {
    betherm::mapping::counts [mapping_log no_statistics.txt] "counter onto a case"
} -returnCodes error -result {mapping of counter onto a case: yosys printed no statistics with areas}

test mapping-missing-1 {a missing library fails} -body {
    betherm::mapping::run [file join $cases nokit.lib] $design counter [file join $betherm::root build tests mapping]
} -returnCodes error -match glob -result {mapping: *nokit.lib is missing}

cleanupTests
