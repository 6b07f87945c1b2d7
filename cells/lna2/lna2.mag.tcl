# cells/lna2/lna2.mag.tcl -- RF floor plan of LNA stage 2, the differential cascode (issue #7). Device sizes and
# line lengths are read from cells/lna2/lna2.spice at layout time (rf::netlist): retune there, never here.
# Coordinates in um, block origin lower left. Mirror-symmetric about the row y = Ym: the p side drawn as is above
# it, the n side the same devices mirrored (Magic "v") below it.
#
#   west edge (balun side):  inp / inn (TopMetal2) straight onto the Q2 bases, which face each other at Ym
#   Q2:                      emitter -> Metal2 strap east (lna2_e2) -> via1 field on the plane (lna2_e2g)
#                            collector -> via1 on its strip, Metal2, stack -> Xlcp/Xlcn (lcas, bent: away
#                            from Ym, then east) -> the Q3 emitter pad
#   Q3:                      bases onto one Metal2 bar (vcx), east along Ym under Ccx to Rcx -> vcasc (north)
#                            collector -> op / on -> Xlp (north row) / Xln (south row), ms50 lload, east to vf
#   east end:                both line ends on one TopMetal2 bar (vf) with Cvf between the lines, Rvf -> vcc
#   output edges:            Cop at op -> outp (north edge), Con at on -> outn (south edge), TopMetal2
#   Metal1:                  one slotted ground plane (vss), holes only under non-vss Metal1 and collector stacks.
source [file join $::env(LAYOUT_FLOW) gen.tcl]
source [file join $::env(LAYOUT_FLOW) wiring_lib.tcl]
set nl [rf::netlist lna2]
set nx [rf::param $nl Q2p Nx]
if {[rf::param $nl Q3p Nx] != $nx} { error "lna2: the stacked layout assumes Q3 Nx = Q2 Nx" }
set ll_um [rf::param $nl lp l]
if {[rf::param $nl ln l] != $ll_um} { error "lna2: p/n lines differ in the netlist" }
set h2_um [expr {2 * $gen::h_line_um}]
set w70 [line_width_um ms70]
# line types from the netlist: the peaking lines (lcas) and the load lines (lload)
set tc [lindex [dict get $nl lcp] 0]
set tl [lindex [dict get $nl lp] 0]
if {[lindex [dict get $nl lcn] 0] ne $tc || [lindex [dict get $nl ln] 0] ne $tl} { error "lna2: p/n line types differ in the netlist" }
set wc [line_width_um $tc]
set wl [line_width_um $tl]
layout_begin lna2

set Xd 20.0       ;# device column origin x
set Ym 95.0       ;# symmetry row
set a_um 6.0      ;# Q2 origin row above (below) Ym: the two Q2 bases and input stacks face each other
set lcas_um [rf::param $nl lcp l]
if {[rf::param $nl lcn l] != $lcas_um} { error "lna2: p/n peaking lines differ in the netlist" }
set lcas_out_um 32.0   ;# first leg of the peaking line, away from Ym; the rest runs east to Q3

# y of a point at offset rel from a device row, on side s (+1 p, -1 n)
proc yof {s base rel} { return [expr {$base + $s * $rel}] }
# via stack with y given in either order
proc vstack {args} {
    set m {}
    if {[lindex $args 0] eq "-margin"} { set m [lrange $args 0 1]; set args [lrange $args 2 end] }
    lassign $args f t x1 y1 x2 y2
    via_stack {*}$m $f $t $x1 [expr {min($y1,$y2)}] $x2 [expr {max($y1,$y2)}]
}

# ---- one side ----
# Q2 (CE) at the input edge, Q3 (CB) at the far end of the peaking line Xlc (ms70 lcas, bent: out of the Q2
# collector away from Ym, then east), Q3's collector up (down) to the load line row. Every RF piece between a
# device pin and a line, pin or cap is a modelled wiring piece (models/wiring.tbl rows lna2_*, drawn by wire::*
# with the row's dims; the schematic instantiates the same rows): the low-R choices below are what the first
# extraction asked for (reports/lna.md): Q2 emitter straight down to the plane (no TopMetal2 detour), via fields
# and TopVia2 arrays sized by the cuts' RPV, collector Metal2 kept 0.9 um off the emitter stripe (C-E coupling).
# strip along y on side s: from (x, y) toward +y (p) or -y (n)
proc wstrip {inst s x y dir} {
    if {$s < 0} { set dir [string map {N S S N} $dir] }
    return [wire::strip $inst $x $y $dir]
}
# stack whose field spans rel y ya..yb from base on side s (lower-left corner from the mirrored span)
proc wstack {inst s x1 base ya yb args} {
    set y1 [expr {min([yof $s $base $ya], [yof $s $base $yb])}]
    return [wire::stack $inst $x1 $y1 {*}$args]
}
proc draw_side {s} {
    global Xd Ym a_um nx lcas_um lcas_out_um w70 wl tc keep
    set sfx [expr {$s > 0 ? "p" : "n"}]
    set y2 [expr {$Ym + $s * $a_um}]
    if {$s > 0} { rf::npn Q2p $nx $Xd $y2 } else { rf::npn_mx Q2n $nx $Xd $y2 }
    # device-relative pin numbers from the unmirrored cache (same for both sides)
    set pf [file join $::lay::cache [lay::device_cell npn13G2 [list Nx $nx]].pins]
    foreach l [split [read_file $pf] \n] { if {[llength $l] == 6} { set P([lindex $l 0]) [lrange $l 2 5] } }
    lassign $P(C) rcx1 cy1 rcx2 cy2
    lassign $P(B) rbx1 by1 rbx2 by2
    lassign $P(E) rex1 ey1 rex2 ey2
    lassign $P(bbox) qx1 qy1 qx2 qy2
    set eyc [expr {($ey1 + $ey2) / 2}]
    # collector rows (relative): Metal1 widened over the C strip, via1 field 1.5 um above the strip (its Metal2
    # 2.1 um off the emitter's Metal2: the Q3 collector-emitter coupling set the extracted K at the fast corner),
    # stack Metal2..TopMetal2 (Q2: over the device, east; Q3: east of the device, clear of the emitter stack)
    set ycv1 [expr {$cy2 + 1.5}]
    set yk1 [expr {$cy2 + 3.1}]; set yk2 [expr {$yk1 + [lindex [wire::row_of Wc2s$sfx] 4]}]
    if {[lindex [wire::row_of Wc3s$sfx] 4] != [lindex [wire::row_of Wc2s$sfx] 4]} { error "lna2: Q2/Q3 collector stacks differ in height" }

    # ===== Q2 =====
    set cx1 [expr {$Xd+$rcx1}]; set cx2 [expr {$Xd+$rcx2}]; set bx1 [expr {$Xd+$rbx1}]; set bx2 [expr {$Xd+$rbx2}]
    set sx1 [expr {$Xd + $rex1 + 0.75}]; set sx2 [expr {$Xd + $rex2 - 0.8}]
    # base: B strip widened down along its whole length (fed from one end the 0.24 um strip added ~1.5 ohm),
    # Metal1 west to the input stack (Metal1..TopMetal2, 2 rows of TopVia2), the input strip to the west edge
    rect metal1 $bx1 [yof $s $y2 -2.6] $bx2 [yof $s $y2 $by2]
    lassign [wire::row_of Wibs$sfx] - - - iw il
    set xi2 [expr {$Xd - 3.2}]; set xi1 [expr {$xi2 - $iw}]
    rect metal1 [expr {$xi2 - 0.5}] [yof $s $y2 -2.6] [expr {$bx1 + 0.5}] [yof $s $y2 $by2]
    wstack Wibs$sfx $s $xi1 $y2 -3.5 [expr {-3.5 + $il}]
    set yic [expr {-3.5 + $il / 2.0}]
    lassign [wire::row_of Win$sfx] - - - inw inl
    if {abs($inl - ($xi1 - 0.5)) > 0.01} { error "lna2: lna2_in length $inl um, drawn [expr {$xi1 - 0.5}] um (edge to the input stack)" }
    wire::strip Win$sfx 0.0 [yof $s $y2 $yic] E
    set in [list 0 [yof $s $y2 [expr {$yic - $inw/2}]] 2.0 [yof $s $y2 [expr {$yic + $inw/2}]]]
    # emitter: the stripe widened down over the base Metal1 (Metal2), east as the strap Xwe2 to a via1 field on the
    # plane (the emitter is ground: no TopMetal2 detour, no line)
    rect metal2 [expr {$Xd + $rex1}] [yof $s $y2 -2.2] [expr {$Xd + 10.6}] [yof $s $y2 $ey2]
    lassign [wstrip We2$sfx $s [expr {$Xd + 10.6}] [yof $s $y2 -0.7] E] xe -
    lassign [wire::row_of We2g$sfx] - - - gw gl
    wstack We2g$sfx $s [expr {$xe + 0.1}] $y2 -2.7 [expr {-2.7 + $gl}]
    # collector: Metal1 over the C strip, via1 field, Metal2 up, stack (TopVia2 row wide, west of the device);
    # the peaking line starts on its TopMetal2
    lassign [wire::row_of Wc2v$sfx] - - - vw vl
    rect metal1 $cx1 [yof $s $y2 $cy1] $cx2 [yof $s $y2 [expr {$ycv1 + $vl + 0.1}]]
    wstack Wc2v$sfx $s [expr {$cx1 + 0.1}] $y2 $ycv1 [expr {$ycv1 + $vl}]
    rect metal2 $cx1 [yof $s $y2 [expr {$ycv1 + $vl}]] $cx2 [yof $s $y2 [expr {$yk1 - 0.3}]]
    lassign [wire::row_of Wc2s$sfx] - - - kw kl
    wstack Wc2s$sfx $s $sx1 $y2 $yk1 $yk2
    # the stack (no Metal1) over a hole in the plane (the model takes it over the substrate): its own keep-out above
    # the emitter's via1 field, which must stay on the plane
    lappend keep [list [expr {$sx1 - 0.5}] [yof $s $y2 [expr {$yk1 - 0.5}]] [expr {$sx1 + $kw + 0.5}] [yof $s $y2 [expr {$yk2 + 0.5}]]]
    set xc [expr {($sx1 + $sx2) / 2}]
    set y0 [yof $s $y2 [expr {$yk2 + 0.5}]]
    set lout [expr {$lcas_um - $lcas_out_um}]
    lassign [ms_path Xlc$sfx $tc $xc $y0 [list [expr {$s > 0 ? "N" : "S"}] $lcas_out_um E $lout]] xend yend
    lappend keep [list [expr {min($Xd - 11.5, $xi1 - 0.6)}] [yof $s $y2 -4.0] $bx2 [yof $s $y2 [expr {$yk2 + 0.5}]]]

    # ===== Q3: its emitter stack at the line end =====
    set x3 [expr {$xend + 3.0 - ($rex1 + 0.75 - 0.5)}]
    set y3 [expr {$yend - $s * $eyc}]
    if {$s > 0} { rf::npn Q3p $nx $x3 $y3 } else { rf::npn_mx Q3n $nx $x3 $y3 }
    set cx1 [expr {$x3+$rcx1}]; set cx2 [expr {$x3+$rcx2}]; set bx1 [expr {$x3+$rbx1}]; set bx2 [expr {$x3+$rbx2}]
    set sx1 [expr {$x3 + $rex1 + 0.75}]; set sx2 [expr {$x3 + $rex2 - 0.8}]
    # emitter: stripe widened down (Metal2), via2 field over it, Metal3..TopMetal2 stack from the line end over
    # the device (one TopVia2 row: TM2.b to the collector stack above)
    rect metal2 [expr {$x3 + $rex1}] [yof $s $y3 -2.2] [expr {$x3 + $rex2}] [yof $s $y3 $ey2]
    lassign [wire::row_of We3v$sfx] - - - ew el
    wstack We3v$sfx $s $sx1 $y3 -2.05 [expr {-2.05 + $el}]
    lassign [wire::row_of We3s$sfx] - - - tw tl
    if {abs(($sx2 - $tw - 0.5) - $xend) > 0.02} { error "lna2: lna2_e3s w $tw um: its TopMetal2 must start at the line end ([format %.3f [expr {$sx2 - 0.5 - $xend}]] um)" }
    wstack We3s$sfx $s [expr {$sx2 - $tw}] $y3 [expr {-$tl / 2}] [expr {$tl / 2}]
    # base: Metal1 bus along the B strip, east past the device to a via1 field on the vcx bar (Metal2)
    lassign [wire::row_of Wb3v$sfx] - - - bw bl
    set xb1 [expr {$bx2 + 2.5}]; set xb2 [expr {$xb1 + $bw + 0.4}]
    rect metal1 $bx1 [yof $s $y3 -2.4] [expr {$xb1 + 0.5}] [yof $s $y3 $by2]
    wstack Wb3v$sfx $s [expr {$xb1 + 0.2}] $y3 [expr {0.8 - $bl}] 0.8
    # collector: as Q2's, the stack wide to the east (under the load line's start, 2 um below it)
    rect metal1 $cx1 [yof $s $y3 $cy1] $cx2 [yof $s $y3 [expr {$ycv1 + $vl + 0.1}]]
    wstack Wc3v$sfx $s [expr {$cx1 + 0.1}] $y3 $ycv1 [expr {$ycv1 + $vl}]
    # the collector stack east of the device: no TopMetal1..Metal3 over the emitter stack (their coupling, ~1 fF,
    # fed the output back to the cascode node); Metal2 from the via1 field east to it
    set xc0 [expr {$sx2 + 1.5}]
    rect metal2 $cx1 [yof $s $y3 [expr {$ycv1 - 0.1}]] [expr {$xc0 + 0.5}] [yof $s $y3 [expr {$ycv1 + $vl + 0.1}]]
    lassign [wire::row_of Wc3s$sfx] - - - kw kl
    wstack Wc3s$sfx $s $xc0 $y3 $yk1 $yk2
    lappend keep [list [expr {$xc0 - 0.5}] [yof $s $y3 [expr {$yk1 - 0.5}]] [expr {$xc0 + $kw + 0.5}] [yof $s $y3 [expr {$yk2 + 0.5}]]]
    # keep-out (plane hole) from the emitter stack's west end to the base field, up to the top of the collector
    # stack: the plane under op's Metal2 measured 4.4 fF (of 15 fF on op); the models take these pieces over the
    # substrate
    lappend keep [list [expr {$sx2 - $tw - 0.5}] [yof $s $y3 [expr {0.8 - $bl - 0.1}]] [expr {$xb2 + 0.2}] [yof $s $y3 [expr {$yk2 + 0.5}]]]
    return [dict create in $in xgnd [expr {$Xd + 19.0}] sx1 $sx1 sx2 $sx2 xb1 $xb1 xb2 $xb2 xc0 $xc0 \
        ybar [yof $s $y3 [expr {0.8 - $bl - 0.1}]] ycol0 [yof $s $y3 [expr {$yk2 + 0.5}]] \
        yline [yof $s $y3 [expr {$yk2 + 0.5 + [lindex [wire::row_of Wopd$sfx] 4] + $wl/2}]]]
}
set keep {}
set P [draw_side 1]
set N [draw_side -1]
foreach k $keep { rf::keepout {*}$k }
set sx1 [dict get $P sx1]; set sx2 [dict get $P sx2]
set Yu [dict get $P yline]; set Yl [dict get $N yline]
# the op/on drop (lna2_opd) rises from the collector stack's west part; the load line starts at its east edge
set xd0 [expr {[dict get $P xc0] - 0.5}]
set xl0 [expr {$xd0 + [lindex [wire::row_of Wopdp] 3]}]

# vcx: the Metal2 bar joining both Q3 base fields (lna2_bar per side: field -> the Ym strap), east along Ym to
# Ccx/Rcx (the bases' common-mode RF ground; the differential signal sees the bar's midpoint as ground)
set xbar1 [dict get $P xb1]; set xbar2 [dict get $P xb2]
lassign [wire::row_of Wbarp] - - - barw barl
set xbc [expr {$xbar1 + 0.2 + [lindex [wire::row_of Wb3vp] 3] / 2.0}]
if {abs(([dict get $P ybar] + 0.1 - $barl) - ($Ym + 0.6)) > 0.02} { error "lna2: lna2_bar l $barl um, drawn [format %.3f [expr {[dict get $P ybar] + 0.1 - $Ym - 0.6}]] um (field to the Ym strap)" }
wire::strip Wbarp $xbc [expr {[dict get $P ybar] + 0.1}] S
wire::strip Wbarn $xbc [expr {[dict get $N ybar] - 0.1}] N

# ---- load lines: op / on TopMetal2 drop (lna2_opd) from the collector stack to the line row, lines east ----
foreach d [list $P $N] s {1 -1} sfx {p n} {
    set yL [dict get $d yline]
    set xdc [expr {($xd0 + $xl0) / 2}]
    wstrip Wopd$sfx $s $xdc [dict get $d ycol0] N
    # the drop's top beside the line start (the line's first 9 um are its own model): a junction plate (lna2_opj)
    lassign [wire::row_of Wopj$sfx] - - - jw jl
    if {abs($jl - ($wl/2 + 2.0)) > 0.01} { error "lna2: lna2_opj l must be [expr {$wl/2 + 2.0}] um (line half width + 2)" }
    wire::plate Wopj$sfx $xd0 [expr {min([yof $s $yL [expr {-$wl/2}]], [yof $s $yL 2.0])}]
}
lassign [rf::line lp $tl $xl0 $Yu E $ll_um] xe -
rf::line ln $tl $xl0 $Yl E $ll_um
set body0 [expr {$xl0 + $wl + $h2_um}]          ;# where the lines' spacing-checked body starts
set body1 [expr {$xe - $wl - $h2_um}]
# vf: one TopMetal2 bar over both line ends (5 um wide: not the strip width, so the drawn lengths end there)
rect metal7 $xe [expr {$Yl - 2.0}] [expr {$xe + 5.0}] [expr {$Yu + 2.0}]

# ---- output caps at op / on, outputs to the north / south edges ----
set ytop [expr {$Yu + $wl/2 + $h2_um + 1.0}]
set ybot [expr {$Yl - $wl/2 - $h2_um - 1.0}]
if {$ybot < 0} { error "lna2: block bottom below 0 ($ybot): raise Ym" }
set cw [rf::param $nl Cop w]; set cl [rf::param $nl Cop l]
lassign [rf::cmim_box $cw $cl] mx1 my1 mx2 my2
foreach d [list $P $N] s {1 -1} ci {Cop Con} pn {outp outn} sfx {p n} {
    set yL [dict get $d yline]
    set xo [expr {$xd0 - 2.5 - $mx2}]
    set yo [expr {$yL - ($my1 + $my2) / 2}]
    rf::cmim $ci $cw $cl $xo $yo
    # top plate (op / on, TopMetal1 itself): strap east (lna2_cot) to a TopVia2 field (lna2_cov) in the drop
    lassign [pin $ci PLUS] - px1 py1 px2 py2
    lassign [wire::row_of Wcov$sfx] - - - fw fl
    lassign [wire::row_of Wcot$sfx] - - - sw sl
    if {abs($sl - ($xd0 - $px2)) > 0.01} { error "lna2: lna2_cot l $sl um, drawn [expr {$xd0 - $px2}] um" }
    wire::strip Wcot$sfx $px2 $yL E
    wire::stack Wcov$sfx [expr {$xd0 + 0.5}] [expr {$yL - $fl / 2}]
    # bottom plate (outp / outn) west tab, stack Metal5..TopMetal2 (lna2_ovs), strip to the edge (lna2_out)
    set bx [expr {$xo + $mx1}]
    lassign [wire::row_of Wovs$sfx] - - - ow ol
    set ox2 [expr {$bx - 2.5}]; set ox1 [expr {$ox2 - $ow}]
    rect metal5 [expr {$ox1 - 0.5}] [expr {$yL - $ol/2 - 0.5}] [expr {$bx + 0.5}] [expr {$yL + $ol/2 + 0.5}]
    wire::stack Wovs$sfx $ox1 [expr {$yL - $ol / 2}]
    set yedge [expr {$s > 0 ? $ytop : $ybot}]
    set oy0 [yof $s $yL [expr {$ol / 2 + 0.5}]]
    lassign [wire::row_of Wout$sfx] - - - uw ul
    if {abs($ul - abs($yedge - $oy0)) > 0.01} { error "lna2: lna2_out l $ul um, drawn [format %.3f [expr {abs($yedge - $oy0)}]] um" }
    wstrip Wout$sfx $s [expr {($ox1 + $ox2) / 2}] $oy0 N
    set pin_$pn [list [expr {($ox1 + $ox2) / 2 - $uw/2}] [expr {$yedge - $s * 2.0}] [expr {($ox1 + $ox2) / 2 + $uw/2}] $yedge]
}

# ---- Ccx between the lines at the column (via field on its west side, clear of the lines' bodies), Rcx ----
set xw [rf::param $nl Ccx w]; set xlen [rf::param $nl Ccx l]
lassign [rf::cmim_box $xw $xlen] mx1 my1 mx2 my2
set xo [expr {$xbar2 + 2.5 + 3.5 + 2.0 - $mx1}]
set yo [expr {$Ym - ($my1 + $my2) / 2}]
rf::cmim Ccx $xw $xlen $xo $yo
lassign [pin Ccx PLUS] - px1 py1 px2 py2
via_stack 6 7 [expr {$px1 + 1.0}] [expr {$Ym - 2.5}] [expr {$px1 + 5.0}] [expr {$Ym + 2.5}]
if {$px1 + 5.5 > $body0} { error "lna2: Ccx via field reaches the lines' body" }
# vcx: stack Metal2..TopMetal2 west of the plate, TopMetal2 into the via field; Metal2 from the bar
set xv [expr {$xo + $mx1 - 5.0}]
via_stack 2 7 $xv [expr {$Ym - 1.5}] [expr {$xv + 3.0}] [expr {$Ym + 1.5}]
rect metal7 [expr {$xv - 0.5}] [expr {$Ym - 2.0}] [expr {$px1 + 5.5}] [expr {$Ym + 2.0}]
# Ccx bottom plate (vss): south tab down to the plane
set cmx [expr {$xo + ($mx1 + $mx2) / 2}]; set cmy1 [expr {$yo + $my1}]
rect metal5 [expr {$cmx - 4.0}] [expr {$cmy1 - 4.0}] [expr {$cmx + 4.0}] [expr {$cmy1 + 0.5}]
via_stack 1 5 [expr {$cmx - 3.5}] [expr {$cmy1 - 3.5}] [expr {$cmx + 3.5}] [expr {$cmy1 - 1.0}]
# Rcx east of Ccx: vcx head (1) on the Metal2 row, vcasc head (2) up to Metal3, north across the line to the edge
set rw [rf::param $nl Rcx w]; set rl [rf::param $nl Rcx l]
set xr [expr {$xo + $mx2 + 6.0}]
rf::rppd Rcx $rw $rl $xr [expr {$Ym + 1.0}]
lassign [pin Rcx 1] - ax1 ay1 ax2 ay2
lassign [pin Rcx 2] - hx1 hy1 hx2 hy2
via_stack -margin 0.1 1 2 [expr {$xr - 2.2}] [expr {$Ym - 0.5}] [expr {$xr - 1.2}] [expr {$Ym + 0.5}]
rect metal1 [expr {$xr - 2.3}] [expr {$Ym + 0.3}] [expr {$ax1 + 1.0}] $ay2
rect metal2 $xbar1 [expr {$Ym - 0.6}] [expr {$xr - 1.1}] [expr {$Ym + 0.6}]
rect metal1 $hx1 $hy1 [expr {$hx1 + 4.0}] [expr {$hy2 + 2.5}]
via_stack 1 3 [expr {$hx1 + 0.5}] [expr {$hy2 + 0.8}] [expr {$hx1 + 3.5}] [expr {$hy2 + 1.8}]
rect metal3 $hx1 [expr {$hy2 + 0.3}] [expr {$hx1 + 4.0}] $ytop
set pin_vcasc [list $hx1 [expr {$ytop - 2.0}] [expr {$hx1 + 4.0}] $ytop]
lassign [pin Rcx bbox] - rx1 ry1 rx2 ry2
rf::keepout [expr {$xr - 2.3}] [expr {$Ym - 0.6}] $rx2 [expr {$hy2 + 2.5}]

# ---- Cvf between the line ends, via field next to the vf bar; Rvf west of it, vcc east on Metal3 ----
set vw [rf::param $nl Cvf w]; set vl [rf::param $nl Cvf l]
lassign [rf::cmim_box $vw $vl] mx1 my1 mx2 my2
set xo [expr {$xe - 3.0 - $mx2}]
set yo [expr {$Ym - ($my1 + $my2) / 2}]
rf::cmim Cvf $vw $vl $xo $yo
lassign [pin Cvf PLUS] - px1 py1 px2 py2
via_stack 6 7 [expr {$px2 - 5.0}] [expr {$Ym + 3.0}] [expr {$px2 - 1.0}] [expr {$Ym + 8.0}]
if {$px2 - 5.5 < $body1} { error "lna2: Cvf via field reaches the lines' body" }
rect metal7 [expr {$px2 - 5.5}] [expr {$Ym + 2.5}] $xe [expr {$Ym + 8.5}]
set cmx [expr {$xo + ($mx1 + $mx2) / 2}]; set cmy2 [expr {$yo + $my2}]
rect metal5 [expr {$cmx - 4.0}] [expr {$cmy2 - 0.5}] [expr {$cmx + 4.0}] [expr {$cmy2 + 4.0}]
via_stack 1 5 [expr {$cmx - 3.5}] [expr {$cmy2 + 1.0}] [expr {$cmx + 3.5}] [expr {$cmy2 + 3.5}]
set rw [rf::param $nl Rvf w]; set rl [rf::param $nl Rvf l]
lassign [rf::dev_box rppd [list w [gen::fmt $rw]u l [gen::fmt $rl]u]] rbx1 rby1 rbx2 rby2
set xr [expr {$xo + $mx1 - 4.0 - $rbx2}]
rf::rppd Rvf $rw $rl $xr [expr {$Ym + 1.0}]
lassign [pin Rvf 1] - ax1 ay1 ax2 ay2
lassign [pin Rvf 2] - hx1 hy1 hx2 hy2
# vf head (1): the whole head down to a Metal2 strap (3 um: 10 mA), east under Cvf to a stack on the vf bar.
# The head is the resistor's full width (Rvf w = 100 um): strapped along all of it (Metal1 widened to the strap,
# a via1 row along the head), not fed from one end -- fed from its east end only, the PCell's head Metal1 put
# 18 ohm in series with each head (kpex, issue #7 post-layout: vf 0.54 V low at slow 125 C, Q3 saturated)
rect metal1 [expr {$ax1 + 0.2}] [expr {$Ym - 2.6}] [expr {$ax2 + 1.0}] $ay2
via_stack -margin 0.1 1 2 [expr {$ax1 + 0.4}] [expr {$Ym - 2.4}] [expr {$ax2 + 0.8}] [expr {$Ym - 0.4}]
rect metal2 [expr {$ax1 + 0.2}] [expr {$Ym - 3.0}] [expr {$xe + 4.5}] [expr {$Ym - 0.3}]
via_stack 2 7 [expr {$xe + 0.5}] [expr {$Ym - 3.0}] [expr {$xe + 4.5}] [expr {$Ym - 0.5}]
# vcc head (2): west end up to Metal3, 3.5 um wide east over the resistor, under Cvf and the bar, to the east edge
# (strapped along the whole head as the vf head: Metal1 widened north of it, a via stack to the Metal3 bar over
# all of its length)
rect metal1 $hx1 $hy1 [expr {$hx2 - 0.2}] [expr {$hy2 + 2.5}]
via_stack 1 3 [expr {$hx1 + 0.5}] [expr {$hy2 + 0.8}] [expr {$hx2 - 0.4}] [expr {$hy2 + 1.8}]
set xend [expr {$xe + 8.0}]
rect metal3 $hx1 [expr {$hy2 + 0.3}] $xend [expr {$hy2 + 3.8}]
set pin_vcc [list [expr {$xend - 2.0}] [expr {$hy2 + 0.3}] $xend [expr {$hy2 + 3.8}]]
lassign [pin Rvf bbox] - rx1 ry1 rx2 ry2
rf::keepout $rx1 [expr {$Ym - 2.6}] [expr {$ax2 + 1.0}] [expr {$hy2 + 2.5}]

# ---- ground plane, taps ----
rf::plane 0 $ybot $xend $ytop
foreach d [list $P $N] s {1 -1} {
    rf::tap [expr {[dict get $d xgnd] + 2.0}] [yof $s $Ym [expr {$a_um + 8.0}]]
    rf::tap [expr {[dict get $d xb2] + 3.0}] [expr {[dict get $d ybar] + $s * 1.35}]
}
rf::tap [expr {$xr - 3.0}] [expr {$Ym - 6.0}]
lassign [pin Rcx bbox] - rx1 ry1 rx2 ry2
rf::tap [expr {$rx2 + 3.0}] [expr {$Ym - 6.0}]

# ---- pins ----
cell_port inp metal7 {*}[lreplace [dict get $P in] 2 2 2.0]
cell_port inn metal7 {*}[lreplace [dict get $N in] 2 2 2.0]
cell_port outp metal7 {*}$pin_outp
cell_port outn metal7 {*}$pin_outn
cell_port vcasc metal3 {*}$pin_vcasc
cell_port vcc metal3 {*}$pin_vcc
cell_port vss metal1 0.5 [expr {$ybot + 0.5}] 2.5 [expr {$ybot + 2.5}]
wire::end
layout_end
