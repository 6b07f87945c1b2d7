#!/usr/bin/env tclsh
# flow/layout/drc.tcl <cell> ?-src dir? ?-mp N? -- sign-off DRC of build/layout/<cell>/<cell>.gds with the kit's
# full KLayout deck (run_drc.py, every table, recommended and extra rules on). Density and fill rules are off
# (--no_density): they are checked only on a finished tile, never on a block. No rule is waived.
# Prints "DRC CLEAN <cell>" or "DRC FAIL <cell>: N errors" + the first rules; writes drc/summary.txt.
source [file join [file dirname [info script]] common.tcl]
set a [layout_args $argv [dict create -mp [ncores]]]
set cell [dict get $a cell]
set gds [cell_gds $a]
if {![file exists $gds]} { puts stderr "DRC FAIL $cell: no layout $gds (run layout.tcl first)"; exit 1 }
set rd [file join [dict get $a out] drc]
file delete -force $rd
file mkdir $rd
set deck [file join $::kit_klayout tech drc run_drc.py]
lassign [run_logged [file join $rd drc.log] \
    "'$::kit_python' '$deck' --path='$gds' --topcell=$cell --run_dir='$rd' --mp=[dict get $a -mp] --no_density"] rc dt
set dbs [glob -nocomplain [file join $rd *.lyrdb]]
if {![llength $dbs]} {
    puts stderr "DRC FAIL $cell: run_drc.py gave no report (exit $rc):\n[log_tail [file join $rd drc.log]]"
    exit 1
}
# count <item> entries per rule (category) over every report database
array set per {}
set n 0
foreach db $dbs {
    set x [read_file $db]
    foreach {- c} [regexp -all -inline {<item>.*?<category>'?([^<']*?)'?</category>} $x] {
        incr per($c); incr n
    }
}
set lines {}
foreach c [lsort [array names per]] { lappend lines "  $c: $per($c)" }
write_file [file join $rd summary.txt] "cell $cell errors $n runtime_s $dt\n[join $lines \n]\n"
# the deck's own verdict must agree (a report format change must never read as clean)
if {[regexp {Violations were detected} [read_file [file join $rd drc.log]]] && $n == 0} {
    puts "DRC FAIL $cell: run_drc.py reports violations that were not parsed ([file join $rd drc.log])"; exit 1
}
if {$n > 0} {
    puts "DRC FAIL $cell: $n errors ([format %.0f $dt] s)\n[join [lrange $lines 0 20] \n]"
    exit 1
}
puts "DRC CLEAN $cell: 0 errors, full deck, density off ([format %.0f $dt] s)"
