#!/usr/bin/env tclsh
# flow/check.tcl -- hold every measured figure against spec/cusprx.spec and print the table.
# usage: tclsh flow/check.tcl ?-spec FILE? ?-view sch|pex? ?-rows id,id? ?-strict 0|1? ?-quiet 0|1?
# Per row: brief figure, our limit, worst measured value per corner, margin, PASS/FAIL.
# A bench that exists but has no results file, a failed run, or a missing/non-numeric figure is a FAIL.
# A row whose bench is not written yet is PENDING (a FAIL with -strict 1, as in sign-off).
# Writes build/check/<view>.dict (row -> per-corner values) for the datasheet. Exit 1 on any FAIL.
source [file join [file dirname [info script]] lib.tcl]

proc bench_exists {bench} {
    lassign [split $bench /] cell name
    return [expr {[llength [glob -nocomplain [root cells $cell bench $name.*]]] > 0}]
}

# value of one row at one corner: {status value note}
proc row_at_corner {row corner view} {
    lassign [split [dict get $row bench] /] cell name
    set files [lsort [glob -nocomplain [build_dir results $cell $name ${view}_${corner}_T*.res]]]
    if {[llength $files] == 0} {
        return [list FAIL "" "no results file [build_dir results $cell $name ${view}_${corner}_T*.res]: bench [dict get $row bench] not run"]
    }
    # every temperature the bench names must have its result: a missing one (a run still going, a killed job) is a
    # FAIL, never a worst-of over the temperatures that happen to be there
    if {[file exists [bench_file [dict get $row bench]]]} {
        foreach t [dict get [bench_header [dict get $row bench]] temps] {
            set f [result_file [dict get $row bench] $view $corner $t]
            if {$f ni $files} { return [list FAIL "" "no results file $f: bench [dict get $row bench] not run at $t C"] }
        }
    }
    set vals {}
    foreach f $files {
        if {[catch {read_results $f} r]} { return [list FAIL "" $r] }
        if {[dict exists $r _status] && [dict get $r _status] ne "OK"} {
            return [list FAIL "" "bench [dict get $row bench] [file tail $f]: [dict get $r _status]"]
        }
        set k [dict get $row key]
        if {![dict exists $r $k]} { return [list FAIL "" "bench [dict get $row bench] gave no '$k' in [file tail $f]"] }
        set v [dict get $r $k]
        if {![is_number $v]} { return [list FAIL "" "bench [dict get $row bench]: '$k' = '$v' is not a number"] }
        lappend vals $v
    }
    if {[dict get $row agg] eq "spread"} {
        if {[llength $vals] < 2} { return [list FAIL "" "drift row needs the bench at 2+ temperatures, got [llength $vals]"] }
        set v [expr {[tcl::mathfunc::max {*}$vals] - [tcl::mathfunc::min {*}$vals]}]
    } else {
        set v [worst_of [dict get $row ours] $vals]
    }
    return [list [expr {[limit_holds [dict get $row ours] $v] ? "PASS" : "FAIL"}] $v ""]
}

proc fmt {v} { if {$v eq ""} { return "-" }; return [format %.3g $v] }

proc main {argv} {
    set o [dict create -spec [root spec cusprx.spec] -view sch -rows "" -strict 0 -quiet 0 -md ""]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { puts stderr "check.tcl: unknown option $k"; exit 2 }
        dict set o $k $v
    }
    if {[catch {parse_spec [dict get $o -spec]} rows]} { puts stderr "SPEC ERROR: $rows"; exit 2 }
    set want [split [dict get $o -rows] ,]
    set view [dict get $o -view]
    set npass 0; set nfail 0; set npend 0
    set out [format "%-11s %-34s %-5s %-8s %-9s %-26s %-8s %s\n" row figure unit brief ours "worst per corner" margin status]
    set dump {}
    set md "| row | figure | unit | brief | ours | [join [list typ fast slow] { | }] | worst | margin | status |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        set id [dict get $row id]
        if {[llength $want] && $id ni $want} continue
        set brief [expr {[dict get $row brief] eq "- -" ? "-" : [join [dict get $row brief] ""]}]
        set ours [join [dict get $row ours] ""]
        if {![bench_exists [dict get $row bench]]} {
            set st [expr {[dict get $o -strict] ? "FAIL" : "PENDING"}]
            append out [format "%-11s %-34s %-5s %-8s %-9s %-26s %-8s %s\n" $id [dict get $row figure] [dict get $row unit] $brief $ours "(bench [dict get $row bench] not built)" - $st]
            if {$st eq "FAIL"} { incr nfail } else { incr npend }
            dict set dump $id [dict create status $st row $row]
            append md "| $id | [dict get $row figure] | [dict get $row unit] | $brief | $ours | - | - | - | - | - | $st (bench not built) |\n"
            continue
        }
        set percorner {}; set notes {}; set status PASS; set allv {}
        foreach c [dict get $row corners] {
            if {$c eq "nom"} { set cc nom } else { set cc $c }
            lassign [row_at_corner $row $cc $view] st v note
            lappend percorner "$c=[fmt $v]"
            if {$v ne ""} { lappend allv $v; dict set dump $id values $c $v }
            if {$st ne "PASS"} { set status FAIL }
            if {$note ne ""} { lappend notes $note }
        }
        set worst [expr {[llength $allv] ? [worst_of [dict get $row ours] $allv] : ""}]
        set margin [expr {$worst eq "" ? "-" : [fmt [limit_margin [dict get $row ours] $worst]]}]
        if {$status eq "PASS"} { incr npass } else { incr nfail }
        dict set dump $id status $status
        dict set dump $id row $row
        dict set dump $id worst $worst
        append out [format "%-11s %-34s %-5s %-8s %-9s %-26s %-8s %s\n" $id [dict get $row figure] [dict get $row unit] $brief $ours [join $percorner " "] $margin $status]
        foreach n $notes { append out "            ! $n\n" }
        set cols {}
        foreach c {typ fast slow} {
            if {[dict exists $dump $id values $c]} { lappend cols [fmt [dict get $dump $id values $c]] } elseif {$c eq "typ" && [dict exists $dump $id values nom]} { lappend cols [fmt [dict get $dump $id values nom]] } else { lappend cols - }
        }
        append md "| $id | [dict get $row figure] | [dict get $row unit] | $brief | $ours | [join $cols { | }] | [fmt $worst] | $margin | $status |\n"
    }
    # the project table's dump feeds the datasheet; another spec file (e.g. the 24 GHz variant) gets its own name
    set tag [file rootname [file tail [dict get $o -spec]]]
    set dname [expr {$tag eq "cusprx" ? "$view.dict" : "${tag}_$view.dict"}]
    write_file [build_dir check $dname] $dump
    if {[dict get $o -md] ne ""} { write_file [dict get $o -md] $md }
    if {![dict get $o -quiet]} { puts -nonewline $out }
    puts "spec check ($view): $npass rows pass, $nfail rows fail, $npend rows pending"
    exit [expr {$nfail > 0}]
}
main $argv
