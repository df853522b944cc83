source [file join [file dirname [file normalize [info script]]] common.tcl]

# SCRATCH REPOSITORY

proc git {folder args} {
    exec git -C $folder {*}$args
}

proc write_text {file text} {
    file mkdir [file dirname $file]
    set stream [open $file w]
    puts -nonewline $stream $text
    close $stream
}

proc read_text {file} {
    set stream [open $file]
    set text [read $stream]
    close $stream
    return $text
}

# Committed scratch repository
proc repository {} {
    set folder [scratch tree]
    git $folder -c init.defaultBranch=main init -q
    git $folder config user.name "betherm tree test"
    git $folder config user.email tree-test@localhost
    git $folder config commit.gpgsign false
    write_text [file join $folder README.md] "# Scratch\n"
    file mkdir [file join $folder signoff]
    file copy [file join $::cases tree_pending.txt] [file join $folder signoff pending]
    git $folder add -A
    git $folder commit -q -m "scratch tree"
    return $folder
}

proc edit_pending {folder from to} {
    set file [file join $folder signoff pending]
    set text [read_text $file]
    if {[string first $from $text] < 0} {
        error "the pending list holds no '$from'"
    }
    write_text $file [string map [list $from $to] $text]
}

# CLEAN AND CHANGED FILES

test tree-clean-1 {a tree just committed is clean} -setup {
    set folder [repository]
} -body {
    betherm::tree::offending $folder
} -result {}

test tree-untracked-1 {a planted untracked file fails, by its own path inside a new folder} -setup {
    set folder [repository]
    write_text [file join $folder doc draft notes.md] "draft\n"
} -body {
    betherm::tree::offending $folder
} -result {doc/draft/notes.md}

test tree-changed-1 {a changed tracked file fails} -setup {
    set folder [repository]
    write_text [file join $folder README.md] "# Scratch, edited\n"
} -body {
    betherm::tree::offending $folder
} -result {README.md}

test tree-changed-2 {a deleted tracked file fails} -setup {
    set folder [repository]
    file delete [file join $folder README.md]
} -body {
    betherm::tree::offending $folder
} -result {README.md}

test tree-changed-3 {a staged rename fails by both its paths} -setup {
    set folder [repository]
    git $folder mv README.md NOTES.md
} -body {
    betherm::tree::offending $folder
} -result {NOTES.md README.md}

test tree-untracked-2 {a planted name with a space and a quote comes back as written} -setup {
    set folder [repository]
    write_text [file join $folder {draft "two".md}] "draft\n"
} -body {
    betherm::tree::offending $folder
} -result {{draft "two".md}}

test tree-build-1 {a file under build/ passes} -setup {
    set folder [repository]
    write_text [file join $folder build devices lut.csv] "device\n"
} -body {
    betherm::tree::offending $folder
} -result {}

test tree-build-2 {a build folder below the root and a folder named builds fail} -setup {
    set folder [repository]
    write_text [file join $folder builds lut.csv] "device\n"
    write_text [file join $folder doc build lut.csv] "device\n"
} -body {
    betherm::tree::offending $folder
} -result {builds/lut.csv doc/build/lut.csv}

# THE BUILD'S BLOCK OF SIGNOFF/PENDING

test tree-pending-1 {a changed row inside the build's block passes} -setup {
    set folder [repository]
    edit_pending $folder "timestep too small" "no convergence at 150 C"
} -body {
    betherm::tree::offending $folder
} -result {}

test tree-pending-2 {the block moved last and the block taken out both pass, as the build writes them} -setup {
    set folder [repository]
    set block "# LEFT OUT BY THE BUILD\nspec:devices/lv_pmos/ss  left out of lut.csv, the sweep failed, timestep too small\n# END OF BUILD ROWS\n"
} -body {
    edit_pending $folder $block ""
    set moved [read_text [file join $folder signoff pending]]
    write_text [file join $folder signoff pending] "$moved$block"
    set first [betherm::tree::offending $folder]
    write_text [file join $folder signoff pending] $moved
    list $first [betherm::tree::offending $folder]
} -result {{} {}}

test tree-pending-3 {a changed row outside the block fails} -setup {
    set folder [repository]
    edit_pending $folder "spec:mapping/yosys  not built yet" "spec:mapping/yosys  left out"
} -body {
    betherm::tree::offending $folder
} -result {signoff/pending}

test tree-pending-4 {the rows next to the begin and the end line are outside the block} -setup {
    set folder [repository]
    set file [file join $folder signoff pending]
    set committed [read_text $file]
} -body {
    set found {}
    foreach {from to} {
        "and no characterisation\n# LEFT OUT" "and no netlist\n# LEFT OUT"
        "# END OF BUILD ROWS\nspec:predict/extrapolation  not built yet" "# END OF BUILD ROWS\nspec:predict/extrapolation  left out"
    } {
        write_text $file $committed
        edit_pending $folder $from $to
        lappend found [betherm::tree::offending $folder]
    }
    return $found
} -result {signoff/pending signoff/pending}

test tree-pending-5 {a last block that lost its end line fails} -setup {
    set folder [repository]
    set rows "# LEFT OUT BY THE BUILD\nspec:devices/lv_pmos/ss  left out of lut.csv, the sweep failed, timestep too small\n"
    edit_pending $folder "$rows# END OF BUILD ROWS\n" ""
    set file [file join $folder signoff pending]
    write_text $file "[read_text $file]$rows"
} -body {
    betherm::tree::offending $folder
} -result {signoff/pending}

test tree-pending-6 {a deleted pending list fails} -setup {
    set folder [repository]
    file delete [file join $folder signoff pending]
} -body {
    betherm::tree::offending $folder
} -result {signoff/pending}

# A CHECK THAT CAN'T RUN

test tree-git-1 {a folder that is no git work tree fails} -setup {
    set folder [repository]
    file mkdir [file join $folder doc]
} -body {
    betherm::tree::offending [file join $folder doc]
} -returnCodes error -match glob -result {*/doc is no git work tree, it lies inside the one at *}

test tree-git-2 {a folder that does not exist fails} -setup {
    set folder [scratch tree]
} -body {
    betherm::tree::offending [file join $folder nowhere]
} -returnCodes error -match glob -result {git rev-parse in */nowhere failed: *}

test tree-git-3 {a missing git fails} -setup {
    set folder [repository]
    set path $::env(PATH)
    set ::env(PATH) [file join $folder empty]
} -body {
    betherm::tree::offending $folder
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -result {git is missing, so the tree can't be checked}

# SUBCOMMAND

# Exit status and output
proc betherm_tree {folder} {
    set code [catch {exec [info nameofexecutable] [file join $betherm::root bin betherm] tree -folder $folder 2>@1} output options]
    if {$code} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code $output
}

test tree-command-1 {a clean tree exits 0 with one line} -setup {
    set folder [repository]
} -body {
    betherm_tree $folder
} -result {0 {tree: clean, nothing changed or untracked outside build/ and the build's rows of signoff/pending}}

test tree-command-2 {each offending path is printed and the step exits 1} -setup {
    set folder [repository]
    write_text [file join $folder README.md] "# Scratch, edited\n"
    write_text [file join $folder notes.md] "draft\n"
} -body {
    betherm_tree $folder
} -result {1 {changed or untracked: README.md
changed or untracked: notes.md
tree: 2 paths changed or untracked outside build/}}

test tree-command-3 {a folder that is no git work tree exits 1 with the reason} -setup {
    set folder [repository]
    file mkdir [file join $folder doc]
} -body {
    betherm_tree [file join $folder doc]
} -match glob -result {1 {betherm tree: */doc is no git work tree, it lies inside the one at *}}

cleanupTests
