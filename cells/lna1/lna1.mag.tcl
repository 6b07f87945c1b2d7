# cells/lna1/lna1.mag.tcl -- RF floor plan of LNA stage 1 (issue #7): common-emitter Q1 with its microstrip
# emitter degeneration. Device sizes and line lengths are read from cells/lna1/lna1.spice at layout time
# (rf::netlist): retune there, never here. Coordinates in um, block origin lower left.
#
#   north edge (balun side):   c1 (TopMetal2, straight up from the collector)  pcold (TopMetal2 off Cpc)  vdd (M3)
#   middle:   in (TopMetal2, west edge) -> Cdc -> Q1 base;  Q1 emitter -> Xle (ms70, east) -> vss pad on the plane
#             Cpc above Xle, Rpc beside it
#   south:    Xlb (ms70, east) from the base node b1 (a short TopMetal2 drop under Q1) to bb; Cbb over its far
#             end, Rbb -> vb1 (Metal3, east edge)
#   Metal1:   one slotted ground plane (vss) under everything, holes only where a non-vss Metal1 is drawn.
# Geometry rules the plan keeps (flow/layout/geom.tcl): nothing on TopMetal2 within 2 h = 19.46 um of Xlb's body
# (its strip less w + 2 h at each end), ground plane +- 2 h around both strips.
source [file join $::env(LAYOUT_FLOW) gen.tcl]
source [file join $::env(LAYOUT_FLOW) wiring_lib.tcl]
set nl [rf::netlist lna1]
set nx [rf::param $nl Q1 Nx]
set le_um [rf::param $nl le l]
set lb_um [rf::param $nl lb l]
set h2_um [expr {2 * $gen::h_line_um}]          ;# 2 h, the geometry check's lateral clearance
set w70 [line_width_um ms70]
layout_begin lna1

# ---- Q1: origin fixed; everything else follows its pins ----
set Xq 17.0; set Yq 55.0
rf::npn Q1 $nx $Xq $Yq
lassign [pin Q1 C] - cx1 cy1 cx2 cy2
lassign [pin Q1 B] - bx1 by1 bx2 by2
lassign [pin Q1 E] - ex1 ey1 ex2 ey2
lassign [pin Q1 bbox] - qx1 qy1 qx2 qy2
# via columns over the emitter stripe (0.5 um inside the E Metal2 at both ends)
set sx1 [expr {$ex1 + 0.75}]; set sx2 [expr {$ex2 - 0.8}]
set eyc [expr {($ey1 + $ey2) / 2}]

# Every RF piece between a device pin and a line, pin or cap is a modelled wiring piece (models/wiring.tbl rows
# lna1_*, drawn by wire::* with the row's dims; the schematic instantiates the same rows). Sized by the first
# extraction (reports/lna.md): via2 on the narrow emitter stripe (0.35 ohm) and single TopVia2 rows (1.1 ohm a cut)
# were the emitter, base and collector access R.
# collector: C strip widened north on Metal1 (lna1_cm), one wide stack (lna1_cs, 2 rows of TopVia2) just above the
# device, the TopMetal2 strip c1 (lna1_c1d) straight north to the pin
set yc1 [expr {$qy2 + 1.2}]
lassign [wire::row_of Wcs] - - - csw csl
set yc2 [expr {$yc1 + $csl}]
rect metal1 $cx1 $cy1 $cx2 [expr {$yc1 - 0.5}]
wire::plate Wcm $cx1 $cy2
if {abs([lindex [wire::row_of Wcm] 4] - ($yc1 - 0.5 - $cy2)) > 0.01 || abs([lindex [wire::row_of Wcm] 3] - ($cx2 - $cx1)) > 0.01} {
    error "lna1: lna1_cm must be [expr {$cx2 - $cx1}] x [expr {$yc1 - 0.5 - $cy2}] um"
}
wire::stack Wcs [expr {$sx1 - 2.0}] $yc1

# emitter: via2 on the E stripe (lna1_ev1) and on a Metal2 plate east of the device (lna1_ev2), one Metal3 plate,
# Metal3..TopMetal2 stacks over the device (lna1_es1) and east of it (lna1_es2), TopMetal2 pad east to the line
wire::stack Wev1 $sx1 [expr {$ey1 + 0.3}]
if {abs([lindex [wire::row_of Wev1] 4] - ($ey2 - $ey1 - 0.6)) > 0.01} { error "lna1: lna1_ev1 l must be [expr {$ey2 - $ey1 - 0.6}] um" }
rect metal2 [expr {$ex2 - 0.3}] $ey1 [expr {$ex2 + 0.5}] $ey2
wire::stack Wev2 [expr {$ex2 + 0.3}] [expr {$eyc - 0.9}]
wire::stack Wes1 $sx1 [expr {$eyc - 1.5}]
lassign [wire::row_of Wes2] - - - e2w e2l
# (its TopMetal1/TopMetal2 2 um diagonally clear of the collector stack's corner: TM1.b, TM2.b)
rect metal3 $sx2 [expr {$eyc - 2.0}] [expr {$sx2 + 4.5}] [expr {$eyc + 2.0}]
wire::stack Wes2 [expr {$sx2 + 4.5}] [expr {$eyc - $e2l / 2}]
set xle0 [expr {$sx2 + 4.5 + $e2w + 0.5}]
rect metal7 [expr {$sx1 - 0.5}] [expr {$eyc - 2.0}] $xle0 [expr {$eyc + 2.0}]
lassign [rf::line le ms70 $xle0 $eyc E $le_um] xle1 -
# far end on the ground: a 10 um tall pad (not the strip width: the drawn length ends here) over a wide stack to
# the Metal1 plane (lna1_eg)
rect metal7 $xle1 [expr {$eyc - 5.0}] [expr {$xle1 + 10.0}] [expr {$eyc + 5.0}]
wire::stack Weg [expr {$xle1 + 0.5}] [expr {$eyc - 4.5}]

# base: B strip down on Metal1 (lna1_bm) to the b1 stack below the device, split at Metal5 where Cdc's bottom plate
# lands (lna1_bsl Metal1..Metal5, lna1_bsu Metal5..TopMetal2: the signal from Cdc crosses only the lower vias)
lassign [wire::row_of Wbsl] - - - bsw bsl
set yb2 [expr {$qy1 - 1.5}]; set yb1 [expr {$yb2 - $bsl}]
rect metal1 $bx1 [expr {$yb1 - 0.5}] $bx2 $by2
wire::plate Wbm $bx1 [expr {$yb2 + 0.5}]
if {abs([lindex [wire::row_of Wbm] 4] - ($by1 - $yb2 - 0.5)) > 0.01 || abs([lindex [wire::row_of Wbm] 3] - ($bx2 - $bx1)) > 0.01} {
    error "lna1: lna1_bm must be [expr {$bx2 - $bx1}] x [expr {$by1 - $yb2 - 0.5}] um"
}
wire::stack Wbsl [expr {$sx2 - $bsw}] $yb1
wire::stack Wbsu [expr {$sx2 - $bsw}] $yb1
# Xlb: its strip clears the emitter line by 2 h (+1 um), starts at the east edge of the b1 drop (lna1_bd, 3 um:
# 6.5 um drops measured 11 fF on b1 and c1, -0.4 dB NF / -1.1 dB gain)
set yL [expr {$eyc - $w70/2 - $h2_um - 1.0 - $w70/2}]
set xlb0 [expr {$sx2 + 0.5}]
lassign [wire::row_of Wbd] - - - bdw bdl
if {abs($bdl - ($yb1 - 0.5 - $yL - $w70/2)) > 0.01} { error "lna1: lna1_bd l $bdl um, drawn [format %.3f [expr {$yb1 - 0.5 - $yL - $w70/2}]] um" }
wire::strip Wbd [expr {$xlb0 - $bdw/2}] [expr {$yb1 - 0.5}] S
rect metal7 [expr {$xlb0 - $bdw}] [expr {$yL - 2.0}] $xlb0 [expr {$yL + $w70/2}]
lassign [rf::line lb ms70 $xlb0 $yL E $lb_um] xlb1 -

# Cdc: west of the b1 stack, its bottom plate (b1, Metal5) bridged to the stack; top plate (in, TopMetal1) west as
# a strap (lna1_it) to a TopMetal1/TopMetal2 field (lna1_iv) at the input edge
set cw [rf::param $nl Cdc w]; set cl [rf::param $nl Cdc l]
lassign [rf::cmim_box $cw $cl] mx1 my1 mx2 my2
set ybc [expr {($yb1 + $yb2) / 2}]
set xo [expr {$sx1 - 0.5 - 3.0 - $mx2}]
set yo [expr {$ybc - ($my1 + $my2) / 2}]
lassign [wire::row_of Wiv] - - - ivw ivl
if {$xo + $mx1 < 0.8 + $ivw + 1.5} { error "lna1: Cdc (${cw} x ${cl} um) does not fit west of Q1: move Q1 east (Xq)" }
rf::cmim Cdc $cw $cl $xo $yo
rect metal5 [expr {$xo + $mx2 - 0.5}] [expr {$ybc - 1.5}] [expr {$sx1}] [expr {$ybc + 1.5}]
lassign [pin Cdc PLUS] - px1 py1 px2 py2
set pyc [expr {($py1 + $py2) / 2}]
wire::stack Wiv 0.8 [expr {$pyc - $ivl / 2}]
lassign [wire::row_of Wit] - - - itw itl
if {abs($itl - ($px1 - 0.8 - $ivw - 0.5)) > 0.01} { error "lna1: lna1_it l $itl um, drawn [format %.3f [expr {$px1 - 0.8 - $ivw - 0.5}]] um" }
wire::strip Wit [expr {0.8 + $ivw + 0.5}] $pyc E
set in_box [list 0.3 [expr {$pyc - $ivl/2 - 0.5}] 3.3 [expr {$pyc + $ivl/2 + 0.5}]]

# ---- Cpc over the emitter line, pcold straight north; Rpc east of it ----
set pw [rf::param $nl Cpc w]; set pl [rf::param $nl Cpc l]
lassign [rf::cmim_box $pw $pl] mx1 my1 mx2 my2
set xo [expr {$sx2 + 3.5 - $mx1}]
set yo [expr {$eyc + $w70/2 + 3.0 - $my1}]
rf::cmim Cpc $pw $pl $xo $yo
set cpx2 [expr {$xo + $mx2}]; set cpy1 [expr {$yo + $my1}]; set cpy2 [expr {$yo + $my2}]
set ytop [expr {$cpy2 + 2.5}]
lassign [rf::mim_top_tm2 Cpc] tx1 ty1 tx2 ty2
rect metal7 $tx1 $ty1 $tx2 $ytop
# bottom plate (vss) east tab down to the plane
set cmy [expr {($cpy1 + $cpy2) / 2}]
rect metal5 [expr {$cpx2 - 0.5}] [expr {$cmy - 3.0}] [expr {$cpx2 + 4.0}] [expr {$cmy + 3.0}]
via_stack 1 5 [expr {$cpx2 + 1.0}] [expr {$cmy - 2.5}] [expr {$cpx2 + 3.5}] [expr {$cmy + 2.5}]
# Rpc: pcold head (1) down to a stack whose TopMetal2 joins the pcold plate; vdd head (2) up to Metal3, north pin
set rw [rf::param $nl Rpc w]; set rl [rf::param $nl Rpc l]
set xr [expr {$cpx2 + 8.0}]; set yr [expr {$ty2 - 1.0}]
rf::rppd Rpc $rw $rl $xr $yr
lassign [pin Rpc 1] - ax1 ay1 ax2 ay2
lassign [pin Rpc 2] - hx1 hy1 hx2 hy2
rect metal1 $ax1 [expr {$ay1 - 3.5}] $ax2 $ay2
via_stack 1 7 [expr {$ax1 + 0.5}] [expr {$ay1 - 3.0}] [expr {$ax2 - 0.5}] [expr {$ay1 - 1.0}]
rect metal7 $tx2 [expr {$ay1 - 3.5}] [expr {$ax2}] [expr {$ay1 - 0.5}]
rect metal1 $hx1 $hy1 $hx2 [expr {$hy2 + 2.5}]
via_stack 1 3 [expr {$hx1 + 0.5}] [expr {$hy2 + 0.8}] [expr {$hx2 - 0.5}] [expr {$hy2 + 1.8}]
rect metal3 [expr {$hx1}] [expr {$hy2 + 0.3}] [expr {$hx2}] $ytop
lassign [pin Rpc bbox] - rx1 ry1 rx2 ry2
rf::keepout $rx1 [expr {$ay1 - 3.5}] $rx2 [expr {$hy2 + 2.5}]
set ytop [expr {max($ytop, $hy2 + 4.0)}]

# ---- Cbb over the far end of Xlb, Rbb east of it ----
set bw [rf::param $nl Cbb w]; set bl [rf::param $nl Cbb l]
lassign [rf::cmim_box $bw $bl] mx1 my1 mx2 my2
set xo [expr {$xlb1 + 5.0 - $mx2}]
set yo [expr {$yL + $w70/2 + 8.0 - $my1}]
rf::cmim Cbb $bw $bl $xo $yo
lassign [rf::mim_top_tm2 Cbb] ux1 uy1 ux2 uy2
if {$ux1 < $xlb1 - $w70 - $h2_um} { error "lna1: Cbb's TopMetal2 reaches over Xlb's body" }
# bb: TopMetal2 from the line end (5 um wide: not the strip width) up and west into the plate's via field
rect metal7 $xlb1 [expr {$yL - 2.0}] [expr {$xlb1 + 5.0}] $uy2
rect metal7 $ux1 $uy1 [expr {$xlb1 + 5.0}] $uy2
set bmx1 [expr {$xo + $mx1}]; set bmy [expr {$yo + ($my1 + $my2) / 2}]
rect metal5 [expr {$bmx1 - 4.0}] [expr {$bmy - 3.0}] [expr {$bmx1 + 0.5}] [expr {$bmy + 3.0}]
via_stack 1 5 [expr {$bmx1 - 3.5}] [expr {$bmy - 2.5}] [expr {$bmx1 - 1.0}] [expr {$bmy + 2.5}]
# Rbb: bb head (1) west to a stack under the bb TopMetal2; vb1 head (2) up to Metal3, east to the pin
set rw [rf::param $nl Rbb w]; set rl [rf::param $nl Rbb l]
set xr [expr {$xlb1 + 8.0}]; set yr [expr {$yL + $w70/2 + 7.0}]
rf::rppd Rbb $rw $rl $xr $yr
lassign [pin Rbb 1] - ax1 ay1 ax2 ay2
lassign [pin Rbb 2] - hx1 hy1 hx2 hy2
set sy [expr {$ay1 - 3.0}]
via_stack 1 7 [expr {$xlb1 + 1.0}] $sy [expr {$xlb1 + 4.0}] [expr {$sy + 2.5}]
rect metal1 [expr {$xlb1 + 0.5}] [expr {$sy + 2.0}] $ax2 $ay2
rect metal1 $hx1 $hy1 $hx2 [expr {$hy2 + 3.0}]
via_stack -margin 0.2 1 3 [expr {$hx1 + 0.1}] [expr {$hy2 + 1.5}] [expr {$hx2 - 0.1}] [expr {$hy2 + 2.6}]
set xe [expr {$hx2 + 8.0}]
rect metal3 $hx1 [expr {$hy2 + 1.3}] $xe [expr {$hy2 + 2.8}]
lassign [pin Rbb bbox] - rx1 ry1 rx2 ry2
rf::keepout [expr {$xlb1 + 0.5}] [expr {$sy - 0.5}] $rx2 [expr {$hy2 + 3.0}]

# ---- ground plane (vss) with holes for Q1 and its Metal1, substrate taps beside each device ----
rf::keepout [expr {min($qx1, $bx1)}] [expr {$yb1 - 0.5}] [expr {max($qx2, $cx2)}] [expr {$yc2 + 0.5}]
rf::plane 0 0 $xe $ytop
rf::tap [expr {$qx1 - 3.0}] [expr {$qy2 + 1.0}]
rf::tap [expr {$cpx2 + 6.0}] [expr {$cmy - 6.0}]
rf::tap [expr {$xlb1 + 14.0}] [expr {$yL}]

# ---- pins ----
cell_port in metal7 {*}$in_box
set xcm [expr {($sx1 + $sx2) / 2}]
lassign [wire::row_of Wc1d] - - - c1w c1l
if {abs($c1l - ($ytop - $yc2 - 0.5)) > 0.01} { error "lna1: lna1_c1d l $c1l um, drawn [format %.3f [expr {$ytop - $yc2 - 0.5}]] um" }
wire::strip Wc1d $xcm [expr {$yc2 + 0.5}] N
cell_port c1 metal7 [expr {$xcm - $c1w/2}] [expr {$ytop - 2.0}] [expr {$xcm + $c1w/2}] $ytop
cell_port pcold metal7 $tx1 [expr {$ytop - 2.0}] $tx2 $ytop
rect metal7 $tx1 $ty1 $tx2 $ytop
lassign [pin Rpc 2] - hx1 hy1 hx2 hy2
cell_port vdd metal3 $hx1 [expr {$ytop - 2.0}] $hx2 $ytop
rect metal3 $hx1 [expr {$hy2 + 0.3}] $hx2 $ytop
lassign [pin Rbb 2] - hx1 hy1 hx2 hy2
cell_port vb1 metal3 [expr {$xe - 2.0}] [expr {$hy2 + 1.3}] $xe [expr {$hy2 + 2.8}]
cell_port vss metal1 0.5 0.5 2.5 2.5
wire::end
layout_end
