#!/usr/bin/env tclsh
# flow/compare.tcl -- the sign-off table: every spec row with the brief's figure, our limit, and the schematic and
# post-layout (R+C) worst value per corner side by side, the post-layout margin and status.
# usage: tclsh flow/compare.tcl ?-md FILE?    (reads build/check/sch.dict and build/check/pex.dict, which
# flow/check.tcl writes; run both checks first: make signoff does)
# The figures are the checker's (computed once there); this script only lays them out.
source [file join [file dirname [info script]] lib.tcl]

proc fmt {v} { if {$v eq ""} { return "-" }; return [format %.3g $v] }
proc load_dump {view} {
    set f [build_dir check $view.dict]
    if {![file exists $f]} { puts stderr "compare.tcl: $f missing: run tclsh flow/check.tcl -view $view first"; exit 2 }
    return [read_file $f]
}
proc cell {dump id c} {
    if {[dict exists $dump $id values $c]} { return [fmt [dict get $dump $id values $c]] }
    return -
}
proc main {argv} {
    set o [dict create -md "" -spec [root spec cusprx.spec]]
    foreach {k v} $argv { dict set o $k $v }
    set sch [load_dump sch]; set pex [load_dump pex]
    set md "| row | unit | brief | ours | typ sch / pex | fast sch / pex | slow sch / pex | worst pex | margin pex | sch | pex |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|---|\n"
    set nf 0
    foreach row [parse_spec [dict get $o -spec]] {
        set id [dict get $row id]
        set brief [expr {[dict get $row brief] eq "- -" ? "-" : [join [dict get $row brief] " "]}]
        set ours [join [dict get $row ours] " "]
        set cols {}
        foreach c {typ fast slow} {
            set cc [expr {[dict get $row corners] eq "nom" ? "nom" : $c}]
            if {$cc eq "nom" && $c ne "typ"} { lappend cols "(layout)"; continue }
            lappend cols "[cell $sch $id $cc] / [cell $pex $id $cc]"
        }
        set worst [expr {[dict exists $pex $id worst] ? [dict get $pex $id worst] : ""}]
        set margin [expr {$worst eq "" ? "-" : [fmt [limit_margin [dict get $row ours] $worst]]}]
        set ss [expr {[dict exists $sch $id status] ? [dict get $sch $id status] : "-"}]
        set ps [expr {[dict exists $pex $id status] ? [dict get $pex $id status] : "-"}]
        if {$ps ne "PASS"} { incr nf }
        append md "| $id [dict get $row figure] | [dict get $row unit] | $brief | $ours | [join $cols { | }] | [fmt $worst] | $margin | $ss | **$ps** |\n"
    }
    if {[dict get $o -md] ne ""} { write_file [dict get $o -md] $md } else { puts -nonewline $md }
    puts "compare: [expr {[llength [parse_spec [dict get $o -spec]]] - $nf}] rows pass post-layout, $nf do not"
}
main $argv
