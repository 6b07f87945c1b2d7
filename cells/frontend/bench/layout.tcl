#!/usr/bin/env tclsh
# cells/frontend/bench/layout.tcl -- the area row (spec row `area`, issue #7): the front-end block's area
# measured from its layout, build/layout/frontend/frontend.gds (flow/layout/layout.tcl frontend).
# Area = bounding box of the top cell. The RF pad is not part of the top cell (the top's `ant` pin is the pad
# side of the block, the pad model stays in the netlist), so the box is the block without pads.
# Writes build/results/frontend/layout/sch_nom_T27.res: area_mm2, w_um, h_um, _status. No layout -> FAIL.
# usage: tclsh cells/frontend/bench/layout.tcl ?-view sch|pex?  -- the same figure is the post-layout view's
# (pex_nom_T27.res with -view pex, written by make postlayout-frontend): the area is the drawn box, whatever the view.
source [file join [file dirname [info script]] .. .. .. flow layout common.tcl]
set cell frontend
set gds [build_dir layout $cell $cell.gds]
set resd [build_dir results frontend layout]
file mkdir $resd
set view [expr {[lindex $argv 0] eq "-view" ? [lindex $argv 1] : "sch"}]
if {$view ni {sch pex}} { puts stderr "layout.tcl: unknown view '$view' (sch|pex)"; exit 2 }
set res [file join $resd ${view}_nom_T27.res]
proc fail {why} {
    write_file $::res "# area of the front-end block from its layout\n_status = FAIL: $why\n"
    puts "AREA FAIL: $why"
    exit 1
}
if {![file exists $gds]} { fail "no layout $gds (run flow/layout/layout.tcl frontend)" }
set box [file join $resd bbox.txt]
file delete -force $box
lassign [run_logged [file join $resd area.log] "klayout -b -r '[root flow layout area.py]' -rd gds='$gds' -rd cell=$cell -rd result='$box'"] rc dt
if {$rc || ![file exists $box]} { fail "area.py failed: [log_tail [file join $resd area.log] 5]" }
lassign [read_file $box] x1 y1 x2 y2
set w_um [expr {$x2 - $x1}]
set h_um [expr {$y2 - $y1}]
set area_mm2 [expr {$w_um * $h_um * 1e-6}]
set text [format "# area of the front-end block from %s (bounding box, pads excluded)\nw_um = %.2f\nh_um = %.2f\narea_mm2 = %.5f\n_status = OK\n" $gds $w_um $h_um $area_mm2]
write_file $res $text
puts [format "AREA OK %s: %.1f x %.1f um = %.4f mm2" $cell $w_um $h_um $area_mm2]
