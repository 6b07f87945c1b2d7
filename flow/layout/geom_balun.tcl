#!/usr/bin/env tclsh
# flow/layout/geom_balun.tcl ?cell? -- geometry check of a drawn balun against models/balun.tbl (model row bal1),
# from the GDS (geom_balun.py). cell = balun (the balun cell alone) or frontend (the balun as placed in the top,
# its leads followed through the top's joins up to the block pins they land on). On both windings (TopMetal2
# primary, TopMetal1 secondary):
#   turns = model turns; width, outer = model +- tol_um; ring opening and lead gap = model spacing +- tol_um;
#   lead lengths = model lead_p_um / lead_s_um +- tol_um (in the balun cell alone: the secondary's full length and
#   the primary's part drawn in the cell, from its .winding file); one connected winding per layer and no TopVia2
#   on the primary ring (the windings are DC separate: LVS of the top reduces each winding to one net).
# The model's L, k, Q come from outer/width/turns (models/balun.tcl), its inter-winding C from the openings, its
# lead R/L/C from the lead lengths: a gap or lead drawn other than modelled is caught here even where the DRC
# deck's recommended TM2.bR does not fire.
# Prints a table and "GEOM OK <cell>" or "GEOM FAIL <cell>: ..." (exit 1).
source [file join [file dirname [info script]] common.tcl]
set cell [expr {[llength $argv] ? [lindex $argv 0] : "balun"}]
set model bal1
set tol_um 0.05      ;# 10 x the 5 nm grid: a drawn octagon snaps its slanted vertices to the grid
set out [build_dir layout $cell]
set gds [file join $out $cell.gds]
set wf [file join $out $cell.winding]
if {![file exists $gds] || ![file exists $wf]} { puts "GEOM FAIL $cell: no layout (run layout.tcl $cell first)"; exit 1 }
set row {}
foreach l [split [read_file [root models balun.tbl]] \n] { if {[lindex $l 0] eq $model} { set row $l } }
if {$row eq ""} { puts "GEOM FAIL $cell: no row $model in models/balun.tbl"; exit 1 }
lassign $row - outer_um width_um spacing_um turns_n - - - p_open s_open lead_p_um lead_s_um
# <cell>.winding: "bal1 cx cy ybot ytop lead_p_cell_um" (the balun cell) or "bal1 cx cy - - - POPEN SOPEN" (the
# top: full leads; the openings' sides as the balun is turned there, floor plan v3: W E)
lassign [read_file $wf] - cx cy - - lead_p_cell po_top so_top
if {$lead_p_cell eq "-"} { set lead_p_cell "" }
set want_p [expr {$lead_p_cell ne "" ? $lead_p_cell : $lead_p_um}]
if {$po_top ne ""} { set p_open $po_top; set s_open $so_top }
set gd [file join $out geom]
file mkdir $gd
set res [file join $gd balun_measured.txt]
file delete -force $res
lassign [run_logged [file join $gd geom_balun.log] "klayout -b -r '[file join [file dirname [info script]] geom_balun.py]' \
    -rd gds='$gds' -rd cell=$cell -rd cx=$cx -rd cy=$cy -rd outer=$outer_um -rd popen=$p_open -rd sopen=$s_open -rd result='$res'"] rc dt
if {$rc || ![file exists $res]} { puts "GEOM FAIL $cell: geom_balun.py failed:\n[log_tail [file join $gd geom_balun.log]]"; exit 1 }
set bad {}
puts [format "%-10s %5s %8s %8s %8s %8s %8s %8s %6s  (model: %s turn, w %s, outer %s, spacing %s, leads %s/%s um)" \
    layer turns width outer gap_ring gap_lead lead_a lead_b pieces $turns_n $width_um $outer_um $spacing_um $want_p $lead_s_um]
foreach l [split [string trim [read_file $res]] \n] {
    lassign $l layer turns w o gr gl la lb np nv
    puts [format "%-10s %5d %8.3f %8.3f %8.3f %8.3f %8.3f %8.3f %6d" $layer $turns $w $o $gr $gl $la $lb $np]
    set want [expr {$layer eq "TopMetal2" ? $want_p : $lead_s_um}]
    if {$turns != $turns_n} { lappend bad "$layer: $turns turn(s), model $turns_n" }
    if {abs($w - $width_um) > $tol_um} { lappend bad [format "%s: width %.3f um, model %.3f" $layer $w $width_um] }
    if {abs($o - $outer_um) > $tol_um} { lappend bad [format "%s: outer %.3f um, model %.3f" $layer $o $outer_um] }
    if {abs($gr - $spacing_um) > $tol_um} { lappend bad [format "%s: ring opening %.3f um, model spacing %.3f" $layer $gr $spacing_um] }
    if {abs($gl - $spacing_um) > $tol_um} { lappend bad [format "%s: lead spacing %.3f um, model spacing %.3f" $layer $gl $spacing_um] }
    foreach x [list $la $lb] {
        if {abs($x - $want) > $tol_um} { lappend bad [format "%s: lead %.3f um, model %.3f" $layer $x $want] }
    }
    if {$np != 1} { lappend bad "$layer: winding in $np pieces (want 1 connected winding)" }
    if {$nv != 0} { lappend bad "$nv TopVia2 cut(s) on the primary ring: the windings must stay DC separate" }
}
write_file [file join $gd balun_summary.txt] "cell $cell model $model bad [llength $bad] runtime_s $dt\n[join $bad \n]\n"
if {[llength $bad]} { puts "GEOM FAIL $cell:\n  [join [lsort -unique $bad] "\n  "]"; exit 1 }
puts "GEOM OK $cell: balun $model both windings $turns_n turn, width/outer/spacing/leads within +-$tol_um um of models/balun.tbl, DC separate ([format %.1f $dt] s)"
