#!/usr/bin/env tclsh
# flow/fault.tcl -- plant one fault (tests/faults/<name>.tcl) in a copy of the tree and require the named
# check to catch it. usage: tclsh flow/fault.tcl <name>    exit 0 = fault caught, 1 = fault escaped.
# A recipe file calls:
#   fault_edit <path> <regexp> <replacement>   (the regexp must match in the file, or the recipe is stale)
#   fault_check <shell command run in the copy> <regexp the output must show>
# The copy is build/faults/<name>/src (tracked + untracked non-ignored files), its build folder inside it.
source [file join [file dirname [info script]] lib.tcl]

set ::edits {}
set ::checks {}
proc fault_edit {path re rep} { lappend ::edits [list $path $re $rep] }
proc fault_check {cmd expect} { lappend ::checks [list $cmd $expect] }

proc copy_tree {dst} {
    file delete -force $dst
    file mkdir $dst
    set files [split [exec git -C [root] ls-files --cached --others --exclude-standard] \n]
    foreach f $files {
        if {$f eq "" || ![file exists [root $f]]} continue
        file mkdir [file dirname [file join $dst $f]]
        file copy -force [root $f] [file join $dst $f]
    }
}

proc main {name} {
    set recipe [root tests faults $name.tcl]
    if {![file readable $recipe]} { puts stderr "fault recipe missing: $recipe"; exit 2 }
    source $recipe
    if {![llength $::checks]} { puts stderr "$recipe: no fault_check"; exit 2 }
    set dst [build_dir faults $name src]
    copy_tree $dst
    foreach e $::edits {
        lassign $e path re rep
        set p [file join $dst $path]
        set t [read_file $p]
        set n [regsub -all -- $re $t $rep t2]
        if {$n == 0} { puts stderr "$recipe: pattern '$re' not found in $path: recipe is stale"; exit 2 }
        write_file $p $t2
        puts "planted: $path ($n edit[expr {$n>1?"s":""}])"
    }
    set caught 1
    foreach c $::checks {
        lassign $c cmd expect
        # unset CUSPRX_BUILD for the whole command line (every command of a && chain runs in the fault copy's build)
        set rc [catch {exec sh -c "cd '$dst' && unset CUSPRX_BUILD; $cmd" 2>@1} out]
        set hit [regexp -line -- $expect $out]
        puts "check: $cmd -> exit [expr {$rc ? "non-zero" : 0}], expected '$expect' [expr {$hit ? "seen" : "NOT seen"}]"
        if {!$rc || !$hit} {
            set caught 0
            puts [join [lrange [split $out \n] end-15 end] \n]
        }
    }
    puts [expr {$caught ? "FAULT CAUGHT: $name" : "FAULT ESCAPED: $name"}]
    exit [expr {!$caught}]
}
main [lindex $argv 0]
