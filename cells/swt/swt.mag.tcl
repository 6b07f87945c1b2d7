# cells/swt/swt.mag.tcl -- layout of the quarter-wave shunt SPDT switch (cells/swt/swt.spice), Magic Tcl with the
# flow's vocabulary (flow/layout/magic_lib.tcl). Coordinates in um, origin at the common junction rfc.
#
#   stub1 (N, 220)                                stub2 (N, 220)
#     |                                              |
#   [rf1]====== arm1 (W, 480) ====[rfc]==== arm2 (E, 480) ======[rf2]
#     bank 1 (6 x npn13G2 Nx=10) below            bank 2 below
#
# Lines are TopMetal2 ms50 (17.5 um) over one slotted Metal1 ground plane (vss) with >= 2 h = 19.5 um of plane
# beyond each strip edge. Junctions and the shorted stub ends are 25 x 25 um TopMetal2 pads: wider than the
# strip, so each line's drawn length is exactly its ms_line length (the geometry check measures to the pad edge).
layout_begin swt

set w_um [line_width_um ms50]
set pad_um 25.0           ;# junction / stub-end pad side (> 17.5 um strip: marks the line's end)
set arm_um 480.0          ;# netlist Xarm1/Xarm2 l=480u
set stub_um 220.0         ;# netlist Xstub1/Xstub2 l=220u
set gnd_margin_um 30.0    ;# plane half-width around a strip centre: 8.75 + 21.25 (>= 2 h = 19.5 um)
set x_throw_um [expr {$pad_um/2 + $arm_um + $pad_um/2}]   ;# 505: centre of the rf1/rf2 pads
set vss_bus_w_um 20.0     ;# bank vss bus (Metal1) width: 10 um gave about 0.45 ohm bus + plane in series with r_on (kpex);
                          ;# 20 um halves it and stays under the 30 um slot limit (Slt.c.M1)
set mid_gnd_half_um 100.0 ;# half-height of the ground plane between the banks (|x| < x_mid_gnd_um): the 60 um plane
                          ;# under the arms was 1.06 ohm (0.110 ohm/sq x 505/60 sq, slots +15 %) from each bank to the
                          ;# cell's vss pin at rfc; 200 um cuts it to about 0.4 ohm
set x_mid_gnd_um 440.0    ;# ends 2 um short of bank 2's Cdec ground strap (Metal1 at x = 442 um); DRC clean
set dev_pitch_um 12.0     ;# bank row pitch: npn13G2 Nx=10 is 7.1 um tall + rppd head clearance

# a TopMetal2 pad centred at x,y, side s
proc tm2_pad {x y s} { rect metal7 [expr {$x-$s/2}] [expr {$y-$s/2}] [expr {$x+$s/2}] [expr {$y+$s/2}] }

# one throw: node pad at (xt, 0), its arm from rfc, shorted stub north, bank of 6 shunt HBTs south.
#   rf = rf1|rf2, v = v1|v2, k = 1|2, dir = W|E (arm direction from rfc)
proc throw {k rf v xt dir} {
    global w_um pad_um arm_um stub_um dev_pitch_um gnd_margin_um vss_bus_w_um
    set h [expr {$pad_um/2}]
    # arm from the rfc pad edge to the throw pad edge
    set sx [expr {$dir eq "W" ? -$h : $h}]
    ms_line Xarm$k ms50 $sx 0 $dir $arm_um
    tm2_pad $xt 0 $pad_um
    cell_port $rf metal7 [expr {$xt-2}] -2 [expr {$xt+2}] 2
    # shorted stub north of the throw pad; its far pad goes straight down to the Metal1 plane (vss)
    ms_line Xstub$k ms50 $xt $h N $stub_um
    set ys [expr {$h + $stub_um + $h}]
    tm2_pad $xt $ys $pad_um
    via_stack 1 7 [expr {$xt-10}] [expr {$ys-10}] [expr {$xt+10}] [expr {$ys+10}]
    # throw pad down to Metal2, the emitter bus of the bank: a 6 x 6 um stack over a window in the ground plane
    # (a 20 x 20 um stack over the plane put 55 fF of Metal2-to-Metal1 on rf1 in the first extraction)
    via_stack 2 7 [expr {$xt-3}] -3 [expr {$xt+3}] 3
    # bank: device origins xd, yd (rows going south from below the plane)
    set xd [expr {$xt - 5.0}]
    set y0 [expr {-$gnd_margin_um - 15.0}]
    set ylast [expr {$y0 - 5*$dev_pitch_um}]
    for {set i 1} {$i <= 6} {incr i} {
        set yd [expr {$y0 - ($i-1)*$dev_pitch_um}]
        device Q${k}_$i npn13G2 {Nx 10} $xd $yd
        device Rb${k}_$i rppd {w 1u l 7.5u} [expr {$xd-8.0}] [expr {$yd-0.9}]
        lassign [pin Q${k}_$i E] - ex1 ey1 ex2 ey2
        lassign [pin Q${k}_$i C] - cx1 cy1 cx2 cy2
        lassign [pin Q${k}_$i B] - bx1 by1 bx2 by2
        lassign [pin Rb${k}_$i 1] - r1x1 r1y1 r1x2 r1y2
        lassign [pin Rb${k}_$i 2] - r2x1 r2y1 r2x2 r2y2
        # emitter (Metal2 over the fingers) west, up to the TopMetal1 emitter bus (via2..TopVia1)
        rect metal2 [expr {$xd-9.5}] $ey1 $ex2 $ey2
        via_stack 2 6 [expr {$xd-9.0}] [expr {$ey1+0.1}] [expr {$xd-3.5}] [expr {$ey2-0.1}]
        # collector strip east to the vss bus, widened 2 um upward over the device (the kit strip alone is
        # 0.44 um x 18 um of Metal1, about 5 ohm: in series with r_on it cost isolation in the first extraction)
        rect metal1 $cx1 $cy1 [expr {$xd+30.0}] [expr {$cy2+2.0}]
        # base strip west to the lower head of its rppd
        rect metal1 $r1x1 $by1 $bx1 $by2
        rect metal1 $r1x1 $by1 $r1x2 $r1y2
        # upper rppd head west to the control bus (Metal2) through a via
        rect metal1 [expr {$xd-13.5}] $r2y1 $r2x2 $r2y2
        via_stack 1 2 [expr {$xd-14.0}] [expr {$r2y1-0.3}] [expr {$xd-11.0}] [expr {$r2y2+0.3}]
    }
    # emitter bus: TopMetal1 (0.021 ohm/sq), 8 um wide, from the bottom row up into the throw-pad stack.
    # (The first layout's 1.5 um Metal2 bus was about 7 ohm in series with the bank's 2 ohm r_on: isolation
    # fell from 27 to 16 dB in the extraction.)
    rect metal6 [expr {$xd-10.5}] [expr {$ylast-1.5}] [expr {$xd-2.0}] 0.0
    rect metal6 [expr {$xd-10.5}] -5.0 $xt 0.0
    # vss bus (Metal1, 10 um) east of the bank, up into the ground plane; substrate tap under it
    rect metal1 [expr {$xd+20.0}] [expr {$ylast-2.0}] [expr {$xd+20.0+$vss_bus_w_um}] [expr {-$gnd_margin_um + 1.0}]
    rect psd [expr {$xd+20.5}] [expr {$y0-1.0}] [expr {$xd+23.5}] [expr {$y0+1.0}]
    rect psc [expr {$xd+21.4}] [expr {$y0-0.6}] [expr {$xd+22.6}] [expr {$y0+0.6}]
    # control bus (Metal2) west of the bank, down to the decoupling cap and the control port
    set xv1 [expr {$xd-14.0}]; set xv2 [expr {$xd-11.0}]
    rect metal2 $xv1 [expr {$ylast-35.0}] $xv2 [expr {$y0+8.0}]
    # Cdec: 20 x 20 um MIM, top plate (TopMetal1, PLUS) = v, bottom plate (Metal5, MINUS) = vss
    set xc [expr {$xd-50.0}]; set yc [expr {$ylast-30.0}]
    device Cdec$k cmim {w 20u l 20u} $xc $yc
    # top plate is reached from above (TopVia2 -> TopMetal2): TopMetal1 may not leave the MIM (MIM.e, 0.6 um)
    via_stack 6 7 [expr {$xc+5.0}] [expr {$yc+5.0}] [expr {$xc+15.0}] [expr {$yc+15.0}]
    rect metal7 [expr {$xc+5.0}] [expr {$yc+7.0}] $xv2 [expr {$yc+13.0}]
    via_stack 2 7 $xv1 [expr {$yc+7.0}] $xv2 [expr {$yc+13.0}]
    rect metal5 [expr {$xc-6.0}] [expr {$yc+6.0}] $xc [expr {$yc+14.0}]
    via_stack 1 5 [expr {$xc-8.0}] [expr {$yc+6.0}] [expr {$xc-3.0}] [expr {$yc+14.0}]
    rect metal1 [expr {$xc-8.0}] [expr {$yc+6.0}] [expr {$xc-3.0}] [expr {-$gnd_margin_um + 1.0}]
    cell_port $v metal2 $xv1 [expr {$ylast-35.0}] $xv2 [expr {$ylast-31.0}]
    return $xc
}

tm2_pad 0 0 $pad_um
cell_port rfc metal7 -2 -2 2 2
set xc1 [throw 1 rf1 v1 [expr {-$x_throw_um}] W]
set xc2 [throw 2 rf2 v2 $x_throw_um E]
# one slotted Metal1 ground plane under the arms and the stubs (vss)
set g $gnd_margin_um
set xg [expr {$x_throw_um + $g}]
set ytop [expr {$pad_um + $stub_um + $g}]
ground_plane [expr {$xc1 - 10.0}] [expr {-$g}] [expr {$xg}] $g
ground_plane [expr {-$xg}] [expr {-$g}] [expr {-$x_throw_um + $g}] $ytop
ground_plane [expr {$x_throw_um - $g}] [expr {-$g}] $xg $ytop
# windows in the plane under the throw-pad stacks and the emitter buses (keeps Metal2 of rf1/rf2 off the plane)
foreach xt [list [expr {-$x_throw_um}] $x_throw_um] {
    rect -erase metal1 [expr {$xt-16.0}] [expr {-$g}] [expr {$xt+6.0}] 6.0
}
ground_plane [expr {-$x_mid_gnd_um}] [expr {-$mid_gnd_half_um}] $x_mid_gnd_um $mid_gnd_half_um
cell_port vss metal1 -2 [expr {-$g+1}] 2 [expr {-$g+5}]
layout_end
