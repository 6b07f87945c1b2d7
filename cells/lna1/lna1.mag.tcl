# cells/lna1/lna1.mag.tcl -- RF floor plan of LNA stage 1 (issue #7, floor plan v3 of the front-end): common-emitter
# Q1 with its microstrip emitter degeneration. Device sizes and line lengths are read from cells/lna1/lna1.spice at
# layout time (rf::netlist): retune there, never here. Coordinates in um, block origin lower left.
#
# The block is one link of the front-end's RF chain (switch | lna1 | balun | lna2, floor plan v3, reports/signoff.md):
# the input on its WEST edge, c1 and pcold on its EAST edge (the balun's primary leads land there), the DC pins on
# its north edge. Q1 is turned 90 degrees (Magic "90": its collector strip faces east, its base strip west, the
# emitter stripe runs north-south), so base, emitter and collector each leave on their own side:
#
#        north edge:                                 vb1 vdd (Metal3)
#        +----------------------------------------------+
#        |  +---------- Xlb (ms70, bent N-E-S) ---+  |  |
#        |  |                                     |  |  |
#        |  |                     [Rbb]--bb stack-+  |  |   vb1, vdd tracks (Metal3) in the east strip
#        |  |                          [  Cbb  ]     |  |
#   in = iv-it-[Cdc]-b1  Q1 -cm-cs- c1 =====================> c1      (east edge)
#        |               |     [  Cpc  ] =================> pcold    (east edge, 14 um south of c1)
#        |              Xle    [ Rpc ]---- vdd (Metal3 east, then north under pcold and c1)
#        |             [eg]                             |
#        +----------------------------------------------+
# Every RF piece between a device pin and a line, pin or cap is a modelled wiring piece (models/wiring.tbl rows
# lna1_*, drawn by wire::* with the row's dims; the schematic instantiates the same rows). The pieces around Q1 are
# floor plan v2's, turned with the device (stacks and plates drawn -rot: same rows); only the c1 strip (now east)
# changed length (+3.5 um: the plane east of the bent stub).
# Geometry rules the plan keeps (flow/layout/geom.tcl): nothing on TopMetal2 within 2 h = 19.46 um of a line body
# (a run less w + 2 h at each end), the bent Xlb's two long legs w + 2 h + 1 um apart, ground plane around the
# strips (>= 85 % of each strip widened by 2 h per side).
# Height budget below the input: the switch's TX throw rf1 sits 137 um below its receive throw rf2 (lna1's input)
# in the front-end, and rf1's port corridor (ms50 half width + 2 h = 28.25 um, frontend.mag.tcl) runs east then
# south under lna1's west end: the block's bottom edge stays within 108.5 um below the input (checked here and in
# frontend.mag.tcl against the switch it places).
source [file join $::env(LAYOUT_FLOW) gen.tcl]
source [file join $::env(LAYOUT_FLOW) wiring_lib.tcl]
set nl [rf::netlist lna1]
set nx [rf::param $nl Q1 Nx]
set le_um [rf::param $nl le l]
set lb_um [rf::param $nl lb l]
set h2_um [expr {2 * $gen::h_line_um}]          ;# 2 h, the geometry check's lateral clearance
set w70 [line_width_um ms70]
set m_top_um $h2_um       ;# plane beyond the stub's top leg: its full ground margin (2 h)
layout_begin lna1

# ---- devices turned or mirrored: Magic orientation o of the PCell placed with its origin at (x, y) ----
# pins transformed like the cell: "90" (x, y) -> (y, -x) (clockwise), "v" (x, y) -> (x, -y)
proc xf_box {o x1 y1 x2 y2} {
    switch -- $o {
        90 { return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] }
        v  { return [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]] }
        default { error "lna1: orientation $o not handled" }
    }
}
proc place_o {inst kind params o x y} {
    set name [lay::device_cell $kind $params]
    set gds [lay::make_device_gds $kind $params $name]
    if {[lsearch [cellname list allcells] $name] < 0} { gds read $gds; load $::lay::cell -silent }
    box_um $x $y $x $y
    getcell $name $o child 0 0 parent [lay::um $x] [lay::um $y]
    identify $inst
    foreach l [split [read_file [file rootname $gds].pins] \n] {
        if {[llength $l] != 6} continue
        lassign $l p lyr a b c d
        lassign [xf_box $o $a $b $c $d] a b c d
        set ::lay::pins($inst,$p) [list $lyr [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$d}]]
    }
}
# a device's pins before placement (origin at 0, 0), unturned: dict pin -> {x1 y1 x2 y2}
proc dev_pins {kind params} {
    set name [lay::device_cell $kind $params]
    set gds [lay::make_device_gds $kind $params $name]
    set out [dict create]
    foreach l [split [read_file [file rootname $gds].pins] \n] { if {[llength $l] == 6} { dict set out [lindex $l 0] [lrange $l 2 5] } }
    return $out
}
# a wiring stack / plate turned with Q1: its row's field is w along the device's stripe, so -rot
proc rstack {inst x1 y1} { return [wire::stack $inst $x1 $y1 -rot] }

# ---- the input chain, west to east: iv field at the edge, it strap, Cdc, b1 stack, bm plate, Q1's B strip ----
set cw [rf::param $nl Cdc w]; set cl [rf::param $nl Cdc l]
lassign [rf::cmim_box $cw $cl] mx1 my1 mx2 my2
set cp [dev_pins cmim [list w [gen::fmt $cw]u l [gen::fmt $cl]u]]
lassign [dict get $cp PLUS] cpx1 cpy1 cpx2 cpy2
lassign [wire::row_of Wiv] - - - ivw ivl
lassign [wire::row_of Wit] - - - itw itl
lassign [wire::row_of Wbsl] - - - bsw bsl          ;# field bsw along the B strip (y), bsl across it (x)
lassign [wire::row_of Wbm] - - - bmw bml           ;# plate bmw along the B strip, bml from the stack to the strip
set x_it [expr {0.8 + $ivw + 0.5}]                  ;# the strap starts at the field's TopMetal1 edge
set xo_cdc [expr {$x_it + $itl - $cpx1}]            ;# Cdc's top plate begins where the strap ends
set xb1 [expr {$xo_cdc + $mx2 + 3.0}]               ;# b1 stack field: 3 um east of Cdc's box (Metal5 bridge)
# Q1 (turned): B strip at x Xq + (-1.26 .. -1.02); the bm plate fills the stack's metal margin to the strip
set qp [dev_pins npn13G2 [list Nx $nx]]
lassign [xf_box 90 {*}[dict get $qp B]] rbx1 - rbx2 -
set Xq [expr {$xb1 + $bsl + 0.5 + $bml - $rbx1}]

# ---- vertical plan: Q1's origin row from the emitter side (south): Xle and its ground pad below the device ----
lassign [xf_box 90 {*}[dict get $qp E]] rex1 rey1 rex2 rey2
lassign [xf_box 90 {*}[dict get $qp bbox]] rqx1 rqy1 rqx2 rqy2
# emitter rows (device frame of floor plan v2, turned): the stripe's via columns 0.5 um inside its Metal2 ends
set s1 [expr {$rey2 - 0.75}]        ;# north end of the via span (device frame: sx1)
set s2 [expr {$rey1 + 0.8}]         ;# south end (sx2)
lassign [wire::row_of Wes2] - - - e2w e2l
set yle0_rel [expr {$s2 - 4.5 - $e2w - 0.5}]        ;# Xle starts below the es2 stack's TopMetal2 (rel. to Yq)
set pad_um 10.0                                     ;# ground pad at Xle's far end (not the strip width)
set Yq [expr {3.0 + $pad_um + $le_um - $yle0_rel}]
set xe [expr {$Xq + ($rex1 + $rex2) / 2}]           ;# emitter stripe centre x

# ---- Q1 ----
place_o Q1 npn13G2 [list Nx $nx] 90 $Xq $Yq
lassign [pin Q1 C] - cx1 cy1 cx2 cy2
lassign [pin Q1 B] - bx1 by1 bx2 by2
lassign [pin Q1 E] - ex1 ey1 ex2 ey2
lassign [pin Q1 bbox] - qx1 qy1 qx2 qy2
set ys1 [expr {$Yq + $s2}]; set ys2 [expr {$Yq + $s1}]      ;# via span along the stripe (south, north)

# collector (east): C strip widened east on Metal1 (lna1_cm), the stack (lna1_cs) east of it, c1 strip east
lassign [wire::row_of Wcm] - - - cmw cml
lassign [wire::row_of Wcs] - - - csw csl
set xcs [expr {$cx2 + $cml + 0.5}]                  ;# stack field west edge (its Metal1 margin meets the plate)
if {abs($cmw - ($cy2 - $cy1)) > 0.01} { error "lna1: lna1_cm w must be [expr {$cy2 - $cy1}] um (the C strip)" }
wire::plate Wcm $cx2 $cy1 -rot
# field centred on the via span of the stripe, like floor plan v2 (device frame x sx1-2 .. sx1+7)
set ycs_top [expr {$Yq + $s1 + 2.0}]
rstack Wcs $xcs [expr {$ycs_top - $csw}]
set yc1 [expr {$Yq + ($s1 + $s2) / 2.0}]            ;# c1 row: the stripe's via span centre
set xc1 [expr {$xcs + $csl + 0.5}]                  ;# c1 strip starts at the stack's TopMetal2 east edge

# emitter (south): via2 on the stripe (lna1_ev1) and on the Metal2 run past its south end (lna1_ev2), Metal3..TM2
# over the device (lna1_es1) and south of it (lna1_es2), a TopMetal2 pad south to the line
rstack Wev1 [expr {$ex1 + 0.3}] $ys1
lassign [wire::row_of Wev2] - - - v2w v2l
rect metal2 $ex1 [expr {$ey1 - 0.5}] $ex2 [expr {$ey1 + 0.3}]
rstack Wev2 [expr {$xe - 0.9}] [expr {$ey1 - 0.3 - $v2w}]
lassign [wire::row_of Wes1] - - - e1w e1l
rstack Wes1 [expr {$xe - $e1l / 2.0}] $ys1
rect metal3 [expr {$xe - 2.0}] [expr {$ys1 - 4.5}] [expr {$xe + 2.0}] $ys1
rstack Wes2 [expr {$xe - $e2l / 2.0}] [expr {$ys1 - 4.5 - $e2w}]
set yle0 [expr {$ys1 - 4.5 - $e2w - 0.5}]
rect metal7 [expr {$xe - 2.0}] $yle0 [expr {$xe + 2.0}] [expr {$ys2 + 0.5}]
lassign [rf::line le ms70 $xe $yle0 S $le_um] - yle1
rect metal7 [expr {$xe - $pad_um/2}] [expr {$yle1 - $pad_um}] [expr {$xe + $pad_um/2}] $yle1
lassign [wire::row_of Weg] - - - egw egl
wire::stack Weg [expr {$xe - $egw/2}] [expr {$yle1 - $pad_um + 0.5}]

# base (west): B strip widened west on Metal1 (lna1_bm) to the b1 stack (lna1_bsl Metal1..Metal5 where Cdc's
# bottom plate lands, lna1_bsu Metal5..TopMetal2), centred on the stripe's via span
if {abs($bmw - ($by2 - $by1)) > 0.01} { error "lna1: lna1_bm w must be [expr {$by2 - $by1}] um (the B strip)" }
wire::plate Wbm [expr {$bx1 - $bml}] $by1 -rot
set yb1 [expr {$yc1 - $bsw / 2.0}]
rstack Wbsl $xb1 $yb1
rstack Wbsu $xb1 $yb1
set xb1c [expr {$xb1 + $bsl / 2.0}]
set yin [expr {$yc1}]

# Cdc west of the b1 stack, on the input row: bottom plate (b1, Metal5) bridged east to the stack; top plate (in,
# TopMetal1) west as the strap lna1_it to the TopMetal1/TopMetal2 field lna1_iv at the west edge
set yo [expr {$yin - ($cpy1 + $cpy2) / 2}]
rf::cmim Cdc $cw $cl $xo_cdc $yo
rect metal5 [expr {$xo_cdc + $mx2 - 0.5}] [expr {$yin - 1.5}] [expr {$xb1 + 0.5}] [expr {$yin + 1.5}]
lassign [pin Cdc PLUS] - px1 py1 px2 py2
if {abs($px1 - $x_it - $itl) > 0.01} { error "lna1: lna1_it l $itl um, drawn [format %.3f [expr {$px1 - $x_it}]] um" }
wire::stack Wiv 0.8 [expr {$yin - $ivl / 2}]
wire::strip Wit $x_it $yin E
set in_box [list 0.3 [expr {$yin - $ivl/2 - 0.5}] 3.3 [expr {$yin + $ivl/2 + 0.5}]]


# ---- Xlb: the bias stub from b1, bent north -> east -> south, its far end (bb) on Cbb just above c1 ----
# b1 drop (lna1_bd): TopMetal2 north from the stack's top to the line start, at least 3 um above Q1's emitter
# TopMetal2. Its length is floor plan v2's (14.6 um: 8 pH, 1.1 fF in series with the stub): the input walk
# (cells/lna1/walk.tcl) sizes lb without it, and the schematic's match was tuned with it (a 2 um drop cost 0.26 dB
# of NF at typ in the schematic view, reports/signoff.md); keeping it keeps the block's electrical design
lassign [wire::row_of Wbd] - - - bdw bdl
set yb1t [expr {$yb1 + $bsw + 0.5}]
if {$yb1t + $bdl < $Yq + $s1 + 0.5 + 3.0 - 0.01} { error "lna1: lna1_bd l $bdl um: the stub would start within 3 um of Q1's emitter TopMetal2" }
# (the drop 1 um east of the stack's centre, the line 2 um: the drop's top edge lies inside the line's start edge,
# where the extraction's line-end label sits)
set dxs 2.0
lassign [wire::strip Wbd [expr {$xb1c + 1.0}] $yb1t N] - ys
# Cbb under the south leg's end, 4 um above the collector stack and c1; its TopMetal2 field's top edge is where the
# line ends (the strip's cross-section changes there: the drawn length ends)
set bw [rf::param $nl Cbb w]; set bl [rf::param $nl Cbb l]
lassign [rf::cmim_box $bw $bl] bmx1 bmy1 bmx2 bmy2
set bp [dev_pins cmim [list w [gen::fmt $bw]u l [gen::fmt $bl]u]]
lassign [dict get $bp PLUS] bpx1 bpy1 bpx2 bpy2
set btm_h [expr {max(1.0, ($bpy2 - $bpy1) / 4) + 0.5}]     ;# half height of Cbb's TopMetal2 field (rf::mim_top_tm2)
set cbb_bot [expr {max($ycs_top + 0.5, $yc1 + 1.5) + 4.0}]
set ye [expr {$cbb_bot - $bmy1 + ($bpy1 + $bpy2) / 2 + $btm_h}]
# top leg: the smallest pitch the geometry check allows between the two vertical legs (w + 2 h + 0.1), the legs share
# the rest: a + c = lb - b, a = yT - ys, c = yT - ye
set b_um [expr {$w70 + $h2_um + 0.1}]
set yT [expr {round(($lb_um - $b_um + $ys + $ye) / 2.0 / 0.005) * 0.005}]   ;# on the 5 nm grid: every vertex is
set a_um [expr {$yT - $ys}]
set c_um [expr {$yT - $ye}]
set b_um [expr {$lb_um - $a_um - $c_um}]
if {$c_um < $w70 || $a_um < $w70} { error "lna1: Xlb $lb_um um too short for the bent stub (legs $a_um / $c_um um)" }
# the line starts 2 um east of the b1 stack's centre: the west leg gets 17.8 um of plane to the west edge (its
# ground margin), 3 um of TopMetal2 above Q1's emitter stack
lassign [ms_path Xlb ms70 [expr {$xb1c + $dxs}] $ys [list N $a_um E $b_um S $c_um]] xS -
set H [expr {$yT + $w70/2 + $m_top_um}]              ;# north edge
set cxo [expr {$xS - ($bpx1 + $bpx2) / 2}]
set cyo [expr {$cbb_bot - $bmy1}]
rf::cmim Cbb $bw $bl $cxo $cyo
lassign [rf::mim_top_tm2 Cbb] ux1 uy1 ux2 uy2
if {abs($uy2 - $ye) > 0.01} { error "lna1: Cbb's field top [format %.3f $uy2] is not the stub's end [format %.3f $ye]" }
set cbx1 [expr {$cxo + $bmx1}]; set cbx2 [expr {$cxo + $bmx2}]
set cby1 [expr {$cyo + $bmy1}]; set cby2 [expr {$cyo + $bmy2}]
set cbym [expr {($cby1 + $cby2) / 2}]
# bottom plate (vss): west tab into the bent stub's inside (low, under the bb tab below), stacked down to the plane
set yvt [expr {$cby1 + 7.5}]
rect metal5 [expr {$cbx1 - 4.0}] [expr {$yvt - 3.0}] [expr {$cbx1 + 0.5}] [expr {$yvt + 3.0}]
via_stack 1 5 [expr {$cbx1 - 3.5}] [expr {$yvt - 2.5}] [expr {$cbx1 - 1.0}] [expr {$yvt + 2.5}]
# bb for Rbb: a TopMetal2 tab west out of Cbb's field to a stack Metal1..TopMetal2 in the stub's inside, west of
# Cbb's box (a stack under the line itself would be cut away with the strip in the extraction, floating Rbb)
set ybs [expr {$uy1 + 6.0}]                           ;# stack field 2.5 x 2.5 um, inside the field's height
set xbs2 [expr {$cbx1 - 1.5}]; set xbs1 [expr {$xbs2 - 2.5}]
if {$xbs1 - 0.5 < $xb1c + $dxs + $w70/2 + 2.0} { error "lna1: no room for the bb stack between Xlb's west leg and Cbb" }
via_stack 1 7 $xbs1 $ybs $xbs2 [expr {$ybs + 2.5}]
rect metal7 [expr {$xbs1 - 0.5}] [expr {$ybs - 0.5}] [expr {$ux1 + 0.5}] [expr {$ybs + 3.0}]
if {$ybs - 0.5 < $uy1 || $ybs + 3.0 > $uy2} { error "lna1: the bb tab leaves Cbb's field height" }
if {$ybs - 0.5 < $yvt + 3.0 + 0.5} { error "lna1: the bb stack runs into Cbb's vss tab" }

# ---- the east strip: vb1 and vdd tracks (Metal3) up to the north edge, east of the stub's south leg ----
# The east edge: where the c1 strip (lna1_c1d: the collector's series L into the balun) ends, so that the plane
# reaches m_east_um beyond the stub's south leg (the stub's ground margin is 2 h; the geometry check holds its plane
# coverage >= 85 %, and the west leg has only 17.8 um to the west edge)
set m_east_um 17.0
lassign [wire::row_of Wc1d] - - - c1w c1l
set E [expr {$xc1 + $c1l}]
if {abs($E - $xS - $w70/2 - $m_east_um) > 0.1} {
    error "lna1: lna1_c1d l $c1l um puts the east edge [format %.3f [expr {$E - $xS - $w70/2}]] um east of Xlb's south leg (want $m_east_um: l = [format %.3f [expr {$xS + $w70/2 + $m_east_um - $xc1}]] um)"
}
set xvb [expr {$xS + $w70/2 + 4.5}]                 ;# vb1 track centre (1 um: uA)
set xvd [expr {$E - 3.0}]                           ;# vdd track centre (3 um: 2.2 mA, 0.1 ohm per 3.4 um)
if {$xvd - 1.5 < $xvb + 0.5 + 1.0} { error "lna1: no room for the vb1 and vdd tracks east of the stub" }
if {$E < $cbx2 + 1.0} { error "lna1: Cbb reaches past the east edge" }

# Rbb (bb -> vb1) east of the stub's south leg, just above Cbb: bb head (1, south) by Metal2 from the bb stack up
# past Cbb's top and east under the leg (a right-angle crossing of the leg's own far-end net), vb1 head (2, north)
# up and east to the vb1 track
set rw [rf::param $nl Rbb w]; set rl [rf::param $nl Rbb l]
set rp [dev_pins rppd [list w [gen::fmt $rw]u l [gen::fmt $rl]u]]
lassign [dict get $rp 1] - r1y1 - -
lassign [dict get $rp bbox] rbx1 - rbx2 -
set xrb [expr {$xS + $w70/2 + 1.0 - $rbx1}]
set yrb [expr {$cby2 + 2.5 - $r1y1}]
rf::rppd Rbb $rw $rl $xrb $yrb
lassign [pin Rbb 1] - ax1 ay1 ax2 ay2
lassign [pin Rbb 2] - hx1 hy1 hx2 hy2
set yr2 [expr {$cby2 + 1.2}]                          ;# the bb run on Metal2 above Cbb's box
set xbm [expr {($xbs1 + $xbs2) / 2}]
rect metal2 [expr {$xbm - 0.4}] [expr {$ybs + 2.0}] [expr {$xbm + 0.4}] [expr {$yr2 + 0.4}]
rect metal2 [expr {$xbm - 0.4}] [expr {$yr2 - 0.4}] [expr {$ax2}] [expr {$yr2 + 0.4}]
rect metal1 $ax1 [expr {$yr2 - 0.5}] $ax2 $ay2
via_stack -margin 0.1 1 2 [expr {$ax1 + 0.1}] [expr {$yr2 - 0.3}] [expr {$ax2 - 0.1}] [expr {$yr2 + 0.3}]
set yv [expr {$hy2 + 1.5}]
rect metal1 $hx1 $hy1 $hx2 [expr {$yv + 0.5}]
via_stack -margin 0.2 1 3 [expr {$hx1 + 0.1}] [expr {$yv - 0.3}] [expr {$hx2 - 0.1}] [expr {$yv + 0.3}]
rect metal3 $hx1 [expr {$yv - 0.5}] [expr {$xvb + 0.5}] [expr {$yv + 0.5}]
rf::keepout [expr {$ax1 - 0.3}] [expr {$yr2 - 0.7}] [expr {$hx2 + 0.3}] [expr {$yv + 0.7}]
rf::keepout [expr {$xbs1 - 0.5}] [expr {$ybs - 0.5}] [expr {$xbs2 + 0.5}] [expr {$ybs + 3.0}]
rect metal3 [expr {$xvb - 0.5}] [expr {$yv - 0.5}] [expr {$xvb + 0.5}] $H

# ---- Cpc south-east of Q1 under c1 (pcold, 14 um south of c1 at the east edge: the balun's p2 lead), Rpc below ----
set pw [rf::param $nl Cpc w]; set pl [rf::param $nl Cpc l]
lassign [rf::cmim_box $pw $pl] mx1 my1 mx2 my2
set cpx0 [expr {$xe + $w70/2 + 4.0}]
set cptop [expr {min($yc1 - 1.5 - 5.0, $ycs_top - $csw - 0.5 - 1.0)}]
set pxo [expr {$cpx0 - $mx1}]
set pyo [expr {$cptop - $my2}]
rf::cmim Cpc $pw $pl $pxo $pyo
set cpx2 [expr {$pxo + $mx2}]; set cpy1 [expr {$pyo + $my1}]; set cpy2 [expr {$pyo + $my2}]
if {$cpx2 > $E - 0.5} { error "lna1: Cpc reaches past the east edge" }
lassign [rf::mim_top_tm2 Cpc] tx1 ty1 tx2 ty2
set ypc [expr {$yc1 - 14.0}]                        ;# pcold row: the balun's p2 lead, 14 um south of p1 (c1)
set pc_h 10.0                                       ;# pcold TopMetal2 at the edge: wider than the 8 um lead
rect metal7 $tx1 [expr {$ypc - $pc_h/2}] $E [expr {$ypc + $pc_h/2}]
rect metal7 $tx1 $ty1 $tx2 [expr {$ypc + $pc_h/2}]
if {$ypc + $pc_h/2 > $yc1 - 1.5 - 5.0} { error "lna1: the pcold TopMetal2 comes within 5 um of c1" }
# bottom plate (vss): west tab stacked to the plane (beside Xle, no TopMetal2 there)
set cmy [expr {($cpy1 + $cpy2) / 2}]
rect metal5 [expr {$cpx0 - 3.5}] [expr {$cmy - 3.0}] [expr {$cpx0 + 0.5}] [expr {$cmy + 3.0}]
via_stack 1 5 [expr {$cpx0 - 3.0}] [expr {$cmy - 2.5}] [expr {$cpx0 - 0.5}] [expr {$cmy + 2.5}]
# Rpc (mirrored: its pcold head 1 on top) below Cpc: pcold down from the field on TopMetal2 over Cpc to a stack
# below it; vdd head (2, bottom) to Metal3, east to the vdd track
set rw [rf::param $nl Rpc w]; set rl [rf::param $nl Rpc l]
set rp [dev_pins rppd [list w [gen::fmt $rw]u l [gen::fmt $rl]u]]
lassign [xf_box v {*}[dict get $rp bbox]] - - - rpy2
set xrp [expr {($tx1 + $tx2) / 2 - $rw / 2}]
set yrp [expr {$cpy1 - 5.5 - $rpy2}]
place_o Rpc rppd [list w [gen::fmt $rw]u l [gen::fmt $rl]u] v $xrp $yrp
lassign [pin Rpc 1] - ax1 ay1 ax2 ay2
lassign [pin Rpc 2] - hx1 hy1 hx2 hy2
set xps [expr {($tx1 + $tx2) / 2}]
via_stack 1 7 [expr {$xps - 1.25}] [expr {$cpy1 - 4.0}] [expr {$xps + 1.25}] [expr {$cpy1 - 1.5}]
rect metal7 [expr {$xps - 1.75}] [expr {$cpy1 - 4.5}] [expr {$xps + 1.75}] $ty1
rect metal1 [expr {$xps - 1.75}] $ay1 [expr {$xps + 1.75}] [expr {$cpy1 - 0.5}]
rect metal1 $ax1 $ay1 $ax2 $ay2
set yvd [expr {$hy1 - 1.5}]
rect metal1 $hx1 [expr {$yvd - 1.5}] $hx2 $hy2
via_stack -margin 0.2 1 3 [expr {$hx1 + 0.2}] [expr {$yvd - 1.2}] [expr {$hx2 - 0.2}] [expr {$yvd + 0.2}]
rect metal3 $hx1 [expr {$yvd - 1.5}] [expr {$xvd + 1.5}] [expr {$yvd + 0.5}]
rect metal3 [expr {$xvd - 1.5}] [expr {$yvd - 1.5}] [expr {$xvd + 1.5}] $H
rf::keepout [expr {min($hx1, $xps - 1.75) - 0.3}] [expr {$yvd - 1.8}] [expr {max($hx2, $xps + 1.75) + 0.3}] [expr {$cpy1 - 0.5}]

# ---- c1: the TopMetal2 strip east from the collector stack to the east edge (lna1_c1d) ----
wire::strip Wc1d $xc1 $yc1 E

# ---- ground plane (vss) with holes for Q1, its stacks and Metal1, substrate taps beside the devices ----
rf::keepout [expr {$xb1 - 0.5}] [expr {min($qy1, $yb1 - 0.5, $ycs_top - $csw - 0.5)}] [expr {$xcs + $csl + 0.5}] \
    [expr {max($qy2, $yb1 + $bsw + 0.5, $ycs_top + 0.5)}]
if {$yin - 0.0 > 108.5} { error "lna1: the input is [format %.1f $yin] um above the bottom edge (budget 108.5 um)" }
rf::plane 0 0 $E $H
rf::tap [expr {$xb1 - 3.0}] [expr {$yb1 - 3.0}]
rf::tap [expr {$cpx0 - 1.75}] [expr {$cpy1 - 3.0}]
rf::tap [expr {$cbx1 - 1.75}] [expr {$cby1 + 3.0}]

# ---- pins ----
cell_port in metal7 {*}$in_box
cell_port c1 metal7 [expr {$E - 2.0}] [expr {$yc1 - $c1w/2}] $E [expr {$yc1 + $c1w/2}]
cell_port pcold metal7 [expr {$E - 2.0}] [expr {$ypc - $pc_h/2}] $E [expr {$ypc + $pc_h/2}]
cell_port vb1 metal3 [expr {$xvb - 0.5}] [expr {$H - 2.0}] [expr {$xvb + 0.5}] $H
cell_port vdd metal3 [expr {$xvd - 1.5}] [expr {$H - 2.0}] [expr {$xvd + 1.5}] $H
cell_port vss metal1 0.5 0.5 2.5 2.5
puts [format "lna1: box %.2f x %.2f um, input %.2f um above the bottom, c1 %.2f um, Xlb legs %.2f / %.2f / %.2f um" $E $H $yin [expr {$E - $xc1}] $a_um $b_um $c_um]
wire::end
layout_end
