#!/usr/bin/env tclsh
# flow/layout/rows.tcl <cell>... -- comma-separated ids of the spec rows held by those cells' benches
# (make postlayout checks only the rows of the cells it laid out: flow/check.tcl -view pex -rows ...).
source [file join [file dirname [info script]] .. lib.tcl]
set ids {}
foreach r [parse_spec [root spec cusprx.spec]] {
    if {[lindex [split [dict get $r bench] /] 0] in $argv} { lappend ids [dict get $r id] }
}
puts [join $ids ,]
