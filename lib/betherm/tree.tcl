namespace eval betherm::tree {}

# git runs with --no-optional-locks, so status never rewrites the index during a commit
proc betherm::tree::git {folder args} {
    if {[catch {exec git --no-optional-locks -C $folder {*}$args} output options]} {
        if {[lrange [dict get $options -errorcode] 0 1] eq {POSIX ENOENT}} {
            error "git is missing, so the tree can't be checked"
        }
        error "git [lindex $args 0] in $folder failed: $output"
    }
    return $output
}

# Changed or untracked paths
proc betherm::tree::offending {{folder {}}} {
    if {$folder eq ""} {
        set folder $betherm::root
    }
    lassign [split [git $folder rev-parse --show-toplevel --show-prefix] \n] top prefix
    if {$prefix ne ""} {
        error "$folder is no git work tree, it lies inside the one at $top"
    }
    set entries [split [git $folder status --porcelain -z --untracked-files=all] \0]
    set found {}
    for {set index 0} {$index < [llength $entries]} {incr index} {
        set entry [lindex $entries $index]
        if {$entry eq ""} continue
        set status [string range $entry 0 1]
        set paths [list [string range $entry 3 end]]
        # A rename or copy names its source in the next entry
        if {[string match {*[RC]*} $status]} {
            incr index
            lappend paths [lindex $entries $index]
        }
        foreach path $paths {
            if {[string match build/* $path]} continue
            if {$path eq "signoff/pending" && $status in {{ M} {M } MM} && [pending_kept $folder]} continue
            lappend found $path
        }
    }
    lsort -unique $found
}

# PENDING LIST

# Same list but for the build's block
proc betherm::tree::pending_kept {folder} {
    set committed [git $folder show HEAD:signoff/pending]
    set stream [open [file join $folder signoff pending]]
    set working [read $stream]
    close $stream
    expr {[without_build_rows $committed] eq [without_build_rows $working]}
}

# Both sides lose the block and their trailing newlines, as the build rewrites the list with
# its block last and no trailing blank line. A block without its end line stays in.
proc betherm::tree::without_build_rows {text} {
    set kept {}
    set block {}
    set inside 0
    foreach line [split [string trimright $text \n] \n] {
        if {!$inside && $line eq $betherm::pending::begin} {
            set inside 1
            set block [list $line]
            continue
        }
        if {$inside} {
            lappend block $line
            if {$line eq $betherm::pending::end} {
                set inside 0
                set block {}
            }
            continue
        }
        lappend kept $line
    }
    join [concat $kept $block] \n
}
