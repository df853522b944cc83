namespace eval betherm::mapping {}

# Map a design onto a written library with Yosys (synth, dfflibmap, abc) and prove the
# mapped netlist equal to the RTL with the cell functions of the proof library, by
# default the same one
proc betherm::mapping::script {liberty design top folder {proof {}}} {
    if {$proof eq ""} {
        set proof $liberty
    }
    set mapped [file join $folder mapped.v]
    join [list \
        "read_verilog $design" "synth -top $top" "dfflibmap -liberty $liberty" "abc -liberty $liberty" \
        opt_clean "stat -liberty $liberty" "write_verilog -noattr $mapped" \
        "design -reset" \
        "read_verilog $design" "prep -top $top" "rename $top gold" "design -stash gold" \
        "read_liberty $proof" "read_verilog $mapped" "hierarchy -top $top" flatten "rename $top gate" \
        "design -stash gate" \
        "design -copy-from gold -as gold gold" "design -copy-from gate -as gate gate" \
        "equiv_make gold gate equiv" "hierarchy -top equiv" async2sync \
        "equiv_simple -seq 5" "equiv_induct -seq 5" "equiv_status -assert"] \n
}

# Cell counts of the mapped design; an error names what failed
proc betherm::mapping::run {liberty design top folder {proof {}}} {
    foreach file [concat [list $liberty $design] $proof] {
        if {![file readable $file]} {
            error "mapping: $file is missing"
        }
    }
    if {[catch {exec which yosys}]} {
        error "mapping: yosys is not on the machine"
    }
    file mkdir $folder
    set script [file join $folder map.ys]
    set log [file join $folder map.log]
    set stream [open $script w]
    puts $stream [script $liberty $design $top $folder $proof]
    close $stream
    set failed [catch {exec yosys -q -s $script -l $log} output]
    set stream [open $log]
    set text [read $stream]
    close $stream
    if {$failed} {
        set line [lindex [regexp -all -inline -line {^ERROR:.*$} $text] 0]
        error "mapping of $top onto [file tail $liberty] failed: [expr {$line ne "" ? $line : [string range $output 0 200]}]"
    }
    counts $text "$top onto [file tail $liberty]"
}

# Cells of a Yosys log's statistics with areas, and the proof's verdict
proc betherm::mapping::counts {text what} {
    # The statistics with the library's areas list every mapped cell, and an internal
    # cell left over is unmapped
    set area [string first "Chip area for module" $text]
    set start [expr {$area < 0 ? -1 : [string last "Printing statistics" $text $area]}]
    if {$start < 0} {
        error "mapping of $what: yosys printed no statistics with areas"
    }
    set counts {}
    foreach {- count cell} [regexp -all -inline -line {^\s+(\d+)\s+(?:(?:[\d.]+|-)\s+)?(\S+)\s*$} [string range $text $start $area]] {
        if {[string match {$*} $cell]} {
            error "mapping of $what left $count $cell unmapped"
        }
        if {[string match sg13g2_* $cell]} {
            dict set counts $cell $count
        }
    }
    if {![dict size $counts]} {
        error "mapping of $what used no cell of the library"
    }
    if {![regexp {Equivalence successfully proven} $text]} {
        error "mapping of $what: equivalence not proven"
    }
    return $counts
}
