# tests/test_layout.tcl -- the layout flow (issue #6): sign-off of every cell that has a <cell>.mag.tcl
# (layout -> KLayout DRC full deck, density off -> KLayout LVS deep -> line geometry check), the flow's probe
# cell, and the LVS reference generator. The planted layout faults run from tests/test_faults.tcl.
# R+C extraction and the post-layout benches take minutes (klayout-pex, single-threaded): they run here only
# with CUSPRX_LAYOUT_PEX=1 (or through make pex / make postlayout).
source [root flow layout netlist.tcl]

test layout-ref-lines-short {LVS reference: lines become DC shorts, ports merged by DC are named like KLayout} -body {
    set t [net::lvs_reference [root tests cases layout_probe lprobe.spice] lprobe]
    list [regexp {\nCC1 b a cap_cmim} $t] [regexp {\* L1 \(ms50 l=100e-6\) reduced to a DC short} $t] [regexp {\nQQ1 a nb vss vss npn13G2 Nx=4 } $t]
} -result {1 1 1}

test layout-ref-lines-open {extraction reference: lines left out, nodes kept} -body {
    regexp {\nCC1 c1 a cap_cmim} [net::lvs_reference [root tests cases layout_probe lprobe.spice] lprobe open]
} -result 1

proc layout_stage {stage cell args} {
    lassign [tclsh_run [root flow layout $stage.tcl] $cell {*}$args] rc out
    if {$rc} { puts $out }
    return [list $rc [lindex [split [string trim $out] \n] end]]
}
set cases {}
foreach m [lsort [glob -nocomplain [root cells * *.mag.tcl]]] {
    set cell [file tail [file dirname $m]]
    if {[file exists [root cells $cell $cell.spice]]} { lappend cases [list $cell {}] }
}
lappend cases [list lprobe [list -src [root tests cases layout_probe]]]
foreach c $cases {
    lassign $c cell extra
    test layout-$cell-gds "$cell: Magic Tcl source draws a GDS" -body {
        lindex [layout_stage layout $cell {*}$extra] 0
    } -result 0
    test layout-$cell-drc "$cell: KLayout DRC, full deck (density off for a block), zero errors" -body {
        layout_stage drc $cell {*}$extra
    } -match glob -result "0 {DRC CLEAN $cell: 0 errors*}"
    test layout-$cell-lvs "$cell: KLayout LVS (deep) matches the schematic, pins and sizes" -body {
        layout_stage lvs $cell {*}$extra
    } -match glob -result "0 {LVS MATCH $cell:*}"
    test layout-$cell-geom "$cell: drawn lines match their RLGC model (width, length, spacing, ground)" -body {
        layout_stage geom $cell {*}$extra
    } -match glob -result "0 {GEOM OK $cell:*}"
    if {[info exists ::env(CUSPRX_LAYOUT_PEX)] && $::env(CUSPRX_LAYOUT_PEX)} {
        test layout-$cell-pex "$cell: R+C extraction gives the post-layout netlist" -body {
            layout_stage pex $cell {*}$extra
        } -match glob -result "0 {PEX OK $cell:*}"
    }
}

# ---- LNA RF floor plans (issue #7, cells/lna1, cells/lna2): block size and where the RF pins sit --------------
# The pins and box come from the drawn GDS (flow/layout/labels.py); the layouts were drawn by layout-lna*-gds above.
proc lna_labels {cell} {
    set gds [build_dir layout $cell $cell.gds]
    set res [build_dir layout $cell $cell.test_labels]
    exec klayout -b -r [root flow layout labels.py] -rd gds=$gds -rd cell=$cell -rd result=$res 2>@1
    set d [dict create]
    foreach l [split [read_file $res] \n] {
        if {[lindex $l 0] eq "bbox"} { dict set d bbox [lrange $l 1 4] } elseif {[llength $l] == 5} { dict set d [lindex $l 0] [lrange $l 1 4] }
    }
    return $d
}
# box limits: the generated blocks' boxes of issue #7 (reports/signoff.md), which the RF floor plans must not exceed
# lna1 v3 (front-end floor plan v3): one link of the RF chain, input west, c1/pcold east at the balun's primary
# lead pitch (width + spacing of models/balun.tbl bal1: 14 um, pcold south), DC pins north
test layout-lna1-floorplan "lna1 RF floor plan: box <= 80 x 200 um; in on TopMetal2 at the west edge; c1 and pcold on TopMetal2 at the east edge, pcold 14 um south of c1; vdd/vb1 on the north edge" -body {
    set d [lna_labels lna1]
    lassign [dict get $d bbox] x1 y1 x2 y2
    lassign [dict get $d c1] cl - cx cy
    lassign [dict get $d pcold] pl - px py
    lassign [dict get $d in] il - ix iy
    lassign [dict get $d vdd] - - vx vy
    lassign [dict get $d vb1] - - bx by
    list [expr {$x2 - $x1 <= 80 && $y2 - $y1 <= 200}] $il [expr {$ix - $x1 < 3.0}] $cl $pl \
        [expr {$x2 - $cx < 2.0 && $x2 - $px < 2.0 && abs(($cy - $py) - 14.0) < 0.01}] [expr {$y2 - $vy < 2.0 && $y2 - $by < 2.0}]
} -result {1 134 1 134 134 1 1}

test layout-lna2-floorplan "lna2 RF floor plan: box <= 365 x 205 um; inp/inn on TopMetal2 at the west edge, mirror images about one row; outp north edge, outn south edge" -body {
    set d [lna_labels lna2]
    lassign [dict get $d bbox] x1 y1 x2 y2
    lassign [dict get $d inp] - - ipx ipy
    lassign [dict get $d inn] - - inx iny
    lassign [dict get $d outp] opl - opx opy
    lassign [dict get $d outn] onl - onx ony
    set ym [expr {($ipy + $iny) / 2}]
    list [expr {$x2 - $x1 <= 365 && $y2 - $y1 <= 205}] [expr {$ipx - $x1 < 3.0 && $inx - $x1 < 3.0}] \
        [expr {abs($opx - $onx) < 0.01 && abs(($opy - $ym) + ($ony - $ym)) < 0.01}] $opl $onl [expr {$y2 - $opy < 2.0 && $ony - $y1 < 2.0}]
} -result {1 1 1 134 134 1}
