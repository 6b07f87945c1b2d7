#!/usr/bin/env tclsh
# flow/layout/geom_wiring.tcl <cell> ?-src dir? -- geometry check of the drawn wiring pieces against their own
# models (models/wiring.tbl, models/wiring.tcl; issue #7). For every schematic instance whose model is a
# wiring.tbl row, measure the GDS (geom_wiring.py, KLayout) where the layout's log (<cell>.wiring, written by
# flow/layout/wiring_lib.tcl) says it was drawn, and hold:
#   strip   width = row w +- width_tol_um; length (while the cross-section keeps that width) = row l +- len_tol_um
#   stack   every metal FROM..TO covers the cut field grown by the row's margin; cuts per via level = the model's squares-grid estimate
#           within cut_tol (the model's R is RPV / cuts)
#   plate   LAYER covers the drawn w x l rectangle (either orientation), sizes +- width_tol_um
#   ground  row gnd Metal1: the ground plane (merged Metal1 >= 1000 um2, not a device's own Metal1) under >=
#           gnd_plane_min of the piece (the model's C is over a plane); gnd sub: plane under <= gnd_hole_max (a
#           hole: C to the substrate); "-": not checked
# Prints one row per piece and "GEOM OK <cell>: wiring ..." or "GEOM FAIL <cell>: wiring ..." (exit 1).
# A cell with no wiring instance passes with "GEOM OK <cell>: no wiring pieces".
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] netlist.tcl]
source [root models wiring.tcl]
set width_tol_um 0.05
set len_tol_um 0.5
set cut_tol 0.15          ;# squares-grid placement on the 5 nm grid can move a row of cuts in or out of a field
set gnd_plane_min 0.4     ;# a slot of the slotted plane (3 x 20 um) may sit under part of a short piece
set gnd_hole_max 0.2

set a [layout_args $argv]
set cell [dict get $a cell]
set gds [cell_gds $a]
set d [net::parse [cell_spice $a] $cell]
set types [net::wiring_types]
set want {}
foreach i [dict get $d insts] {
    lassign $i name model nodes params
    if {$model in $types} { lappend want [list X$name $model] }
}
if {![llength $want]} { puts "GEOM OK $cell: no wiring pieces"; exit 0 }
set side [file join [dict get $a out] $cell.wiring]
if {![file exists $gds] || ![file exists $side]} { puts "GEOM FAIL $cell: wiring: no layout or no wiring log $side"; exit 1 }
set gd [file join [dict get $a out] geom]
file mkdir $gd
set res [file join $gd wiring_measured.txt]
file delete -force $res
lassign [run_logged [file join $gd geom_wiring.log] "klayout -b -r '[file join [file dirname [info script]] geom_wiring.py]' \
    -rd gds='$gds' -rd cell=$cell -rd hints='$side' -rd result='$res'"] rc dt
if {$rc || ![file exists $res]} { puts "GEOM FAIL $cell: wiring: geom_wiring.py failed:\n[log_tail [file join $gd geom_wiring.log]]"; exit 1 }
set got [dict create]
foreach l [split [read_file $res] \n] { if {[llength $l] >= 3} { dict set got [lindex $l 0] [lrange $l 1 end] } }
set bad {}
puts [format "%-8s %-12s %-6s %-18s %s" inst model kind "model (w l gnd)" "drawn"]
foreach wnt $want {
    lassign $wnt inst model
    set row [wiring::row $model]
    lassign $row - kind layer w l gnd
    if {![dict exists $got $inst]} { lappend bad "$inst ($model): not drawn (no wire::$kind $inst in the layout)"; continue }
    set m [dict get $got $inst]
    if {$kind eq "strip"} {
        lassign $m - dw dl cov
        puts [format "%-8s %-12s %-6s %-18s w %.3f l %.3f Metal1 under %.0f %%" $inst $model $kind "$w $l $gnd" $dw $dl [expr {100*$cov}]]
        if {abs($dw - $w) > $width_tol_um} { lappend bad [format "%s: width %.3f um, model %.3f um" $inst $dw $w] }
        if {abs($dl - $l) > $len_tol_um} { lappend bad [format "%s: length %.3f um, model %.3f um (tol %.1f)" $inst $dl $l $len_tol_um] }
    } elseif {$kind eq "plate"} {
        lassign $m - ok cov dw dl
        puts [format "%-8s %-12s %-6s %-18s %s w %.3f l %.3f, Metal1 under %.0f %%" $inst $model $kind "$w $l $gnd" \
            [expr {$ok ? "drawn" : "MISSING"}] $dw $dl [expr {100*$cov}]]
        if {!$ok} { lappend bad "$inst: $layer does not cover the drawn plate" }
        if {!((abs($dw - $w) <= $width_tol_um && abs($dl - $l) <= $width_tol_um) || (abs($dw - $l) <= $width_tol_um && abs($dl - $w) <= $width_tol_um))} {
            lappend bad [format "%s: plate %.3f x %.3f um, model %s x %s um" $inst $dw $dl $w $l]
        }
    } else {
        set cuts [lassign $m - ok cov]
        set mc [dict get [wiring::params $row] cuts]
        puts [format "%-8s %-12s %-6s %-18s metals %s, cuts %s (model %s), Metal1 under %.0f %%" $inst $model $kind "$w $l $gnd" \
            [expr {$ok ? "ok" : "MISSING"}] $cuts $mc [expr {100*$cov}]]
        if {!$ok} { lappend bad "$inst: a metal of $layer does not cover the field grown by the row's margin" }
        foreach {v n} $mc {
            set g [expr {[dict exists $cuts $v] ? [dict get $cuts $v] : 0}]
            if {abs($g - $n) > $cut_tol * $n} { lappend bad "$inst: $g $v cuts drawn, model $n (tol [expr {int(100*$cut_tol)}] %)" }
        }
    }
    if {$gnd eq "Metal1" && $cov < $gnd_plane_min} { lappend bad [format "%s: model over the plane, Metal1 under only %.0f %%" $inst [expr {100*$cov}]] }
    if {$gnd eq "sub" && $cov > $gnd_hole_max} { lappend bad [format "%s: model over a plane hole, Metal1 under %.0f %%" $inst [expr {100*$cov}]] }
}
if {[llength $bad]} { puts "GEOM FAIL $cell: wiring:\n  [join $bad "\n  "]"; exit 1 }
puts "GEOM OK $cell: [llength $want] wiring piece(s) within width +-$width_tol_um um, length +-$len_tol_um um, cuts +-[expr {int(100*$cut_tol)}] %, ground as modelled ([format %.1f $dt] s)"
