#!/usr/bin/env tclsh
# flow/layout/png.tcl <cell> ?-src dir? ?-w px? -- reports/img/layout_<cell>.png, a small view of the drawn GDS.
source [file join [file dirname [info script]] common.tcl]
set a [layout_args $argv [dict create -w 900]]
set cell [dict get $a cell]
set gds [cell_gds $a]
if {![file exists $gds]} { puts stderr "no layout $gds"; exit 1 }
# aspect from the GDS bounding box is not known here: a fixed 16:9 canvas, zoom-fit
set w [dict get $a -w]; set h [expr {$w * 9 / 16}]
set png [root reports img layout_$cell.png]
file mkdir [file dirname $png]
exec klayout -b -r [file join [file dirname [info script]] png.py] -rd gds=$gds -rd out=$png \
    -rd lyp=[file join $::kit_klayout tech sg13g2.lyp] -rd width=$w -rd height=$h 2>@1
puts "PNG $png ([file size $png] bytes)"
