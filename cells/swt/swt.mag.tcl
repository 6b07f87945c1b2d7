# cells/swt/swt.mag.tcl -- layout of the quarter-wave shunt SPDT switch (cells/swt/swt.spice), Magic Tcl with the
# flow's vocabulary (flow/layout/magic_lib.tcl). Coordinates in um, origin at the centre of the common pad rfc.
#
#        W edge                                                            E edge
#               arm1 (ms_path N then E) ..................................[bank 1 pad] rf1 (TX)
#     [rfc]                  stub1 (ms_line W) <----------------------------'
#               stub2 (ms_line W) <-----------------------------------------.
#               arm2 (ms_path S then E) ..................................[bank 2 pad] rf2 (RX, LNA)
#
# Floor plan: rfc (antenna pad side) on the west edge, both throws on the east edge (rf1 = TX upper, rf2 = RX/LNA
# lower), control pins v1 north / v2 south. Each arm leaves the rfc pad north/south, bends 90 degrees (50 % mitre,
# ms_path) and runs east to its throw pad; each shorted stub leaves the throw pad's west face and runs back west
# between the arms to one ground pad shared by both stub ends. Lines are TopMetal2 ms50 (17.5 um) over one slotted Metal1 plane (vss).
#
# Bank (one per throw, under the throw pad): 5 x npn13G2 Nx=10 in one column at 10 um pitch. Each device's
# emitter (PCell Metal2 strip) goes straight up (via2..TopVia2 over the strip) into the throw pad (TopMetal2), its
# collector strip is widened into a solid Metal1 band that joins a Metal1 bar on the column's west side, which is
# the ground plane itself (the line ends are right there); the base strip leaves at the east end to its rppd and
# the control bus (Metal2), away from the RF node. No emitter bus, no TopMetal1 bus, no Metal2 extensions.
layout_begin swt

set w_um [line_width_um ms50]   ;# arms
set ws_um [line_width_um ms36]  ;# stubs: 30 um ms36 (Q 14.7 vs 13.1 of ms50: the stub's conductor loss is about a third of
                                ;#   the throw tank's loss, reports/swt.md "Margin")
set pad_um 25.0           ;# rfc pad and stub ground pads (> 17.5 um strip: marks the line's end)
set arm_um 460.0          ;# netlist Xarm1/Xarm2 l=460u (centreline, one 90-degree bend)
set stub_um 180.0         ;# netlist Xstub1/Xstub2 l=180u (straight, ms36)
set stub_gnd_um 25.0      ;# the stubs' shared ground pad, along the stubs (< 30 um: Slt.c on every metal of the stack)
set n_dev 5               ;# devices per throw (netlist XQk_1..5)
set y_arm_um 68.5         ;# arm's east-running leg at y = +-68.5 um: it lands on the throw pad at the bank's centre
set y_stub_um 25.0        ;# stub at y = +-25 um: 43.5 um from the arm (19.75 um gap) and 20 um gap between the two stubs
                          ;#   (both >= 2 h = 19.46 um, the geometry check's spacing)
set gnd_margin_um 30.0    ;# plane beyond a strip centre: 8.75 + 21.25 (>= 2 h)
set dev_shift_um 5.0      ;# device column centre 5 um from the arm landing towards the stub (models/bank.tbl bk5 arm_at 18 =
                          ;#   dev_at 3 + 2 pitches - 5): 5 um less pad between the stub and the bank (reports/swt.md "Metal TCR")
set dev_pitch_um 10.0     ;# column pitch: npn13G2 Nx=10 is 7.1 um tall; rppd (8.7 um) beside each device
set pad_ext_um 3.0        ;# throw pad beyond the strips' edges and beyond the outermost device's E-strip centre
set tab_half_um 8.0       ;# TopMetal2 tab from the throw pad to the rf pin on the east edge: 16 um wide
set stack_half_um 4.5     ;# emitter stack: 9 um (+0.5 um metal margin) long over the middle of each emitter strip (4 um: r_on +0.2 ohm, 17 um: C +23 fF; kpex bank-only runs)
# throw pad west face: the arm's centreline = vertical leg (y_arm - pad/2) + east leg
set arm_v_um [expr {$y_arm_um - $pad_um/2}]
set x_bank_um [expr {$arm_um - $arm_v_um}]
set xd [expr {$x_bank_um + 1.5}]   ;# device origin x: PCell E strip from xd-0.745 (inside the pad)
set x_gnd_east [expr {$xd - 1.2}]  ;# the plane/bar's east edge: 0.225 um from the base strips' west ends (M1.b)
set x_cell_east [expr {$xd + 32.0}]
set y_cell_um 120.0       ;# cell half-height

# a TopMetal2 pad centred at x,y, side s
proc tm2_pad {x y s} { rect metal7 [expr {$x-$s/2}] [expr {$y-$s/2}] [expr {$x+$s/2}] [expr {$y+$s/2}] }

# one throw: s = +1 (rf1, north) or -1 (rf2, south)
proc throw {k rf v s} {
    global stack_half_um tab_half_um w_um ws_um pad_um arm_um stub_um n_dev y_arm_um y_stub_um dev_pitch_um pad_ext_um arm_v_um x_bank_um xd \
        x_gnd_east x_cell_east y_cell_um dev_shift_um
    set h [expr {$w_um/2}]
    set hs [expr {$ws_um/2}]
    set dv [expr {$s > 0 ? "N" : "S"}]
    # arm: from the rfc pad's north/south face, bend, east to the throw pad
    ms_path Xarm$k ms50 0 [expr {$s*$pad_um/2}] [list $dv $arm_v_um E $x_bank_um]
    # throw pad: covers the arm end, the stub start and the device column; a tab to the east edge carries the pin
    # pad: from the stub's far edge to past the outermost device; the device column is centred on the arm
    # (centre-fed bank: the arm current reaches every device through at most 2 device pitches of pad; fed from
    # one end, the pad's inductance put about +2 ohm of reactance in series with r_on, models/bank.tcl)
    set ylo [expr {$y_stub_um - $hs - $pad_ext_um}]
    set yhi [expr {max($y_arm_um + $h + $pad_ext_um, $y_arm_um - $dev_shift_um + ($n_dev-1)*$dev_pitch_um/2.0 + $pad_ext_um)}]
    set xp2 [expr {$xd + 11.5}]   ;# pad east face: just past the emitter stacks (TopMetal2 over the column is C to vss)
    rect metal7 $x_bank_um [expr {$s*$ylo}] $xp2 [expr {$s*$yhi}]
    rect metal7 $xp2 [expr {$s*($y_arm_um-$tab_half_um)}] $x_cell_east [expr {$s*($y_arm_um+$tab_half_um)}]
    model_mark Xbk$k bk5 [expr {($x_bank_um + $xp2)/2.0}] [expr {$s*$y_arm_um}] $dv
    cell_port $rf metal7 [expr {$x_cell_east-4}] [expr {$s*$y_arm_um-2}] $x_cell_east [expr {$s*$y_arm_um+2}]
    # shorted stub: west from the throw pad to the shared ground pad, stacked straight down to the plane
    ms_line Xstub$k ms36 $x_bank_um [expr {$s*$y_stub_um}] W $stub_um
    # the stubs' shared ground pad: both stub ends land on one TopMetal2 pad, stub_gnd_um along the stubs and across
    # from the one stub's arm-side edge to the other's (each throw draws its half, they abut at y = 0), stacked down
    # to the plane over all of it: the short's R (stack + plane spreading to under the strip end) was 0.06 ohm
    # per stub with a 25 um end pad per stub (kpex), worth 0.05 dB of IL at slow 125 C post-layout
    set xe [expr {$x_bank_um - $stub_um}]
    set yp2 [expr {$y_stub_um + $hs}]
    rect metal7 [expr {$xe-$::stub_gnd_um}] [expr {min(0.0, $s*$yp2)}] $xe [expr {max(0.0, $s*$yp2)}]
    set yv2 [expr {$yp2 - 0.5}]
    via_stack 1 7 [expr {$xe-$::stub_gnd_um+2.5}] [expr {min(0.0, $s*$yv2)}] [expr {$xe-2.5}] [expr {max(0.0, $s*$yv2)}]
    # its Metal1 is painted again after the slotted plane (a slot row would cut under the Via1 cuts: V1.c)
    lappend ::solid_m1 [list [expr {$xe-$::stub_gnd_um+2.0}] [expr {min(0.0, $s*$yv2)-0.5}] [expr {$xe-2.0}] [expr {max(0.0, $s*$yv2)+0.5}]]
    # device column centred dev_shift_um from the arm landing towards the stub
    set ybot [expr {$s*($y_arm_um - $dev_shift_um) - ($n_dev-1)*$dev_pitch_um/2.0}]
    set ytop [expr {$ybot + ($n_dev-1)*$dev_pitch_um}]
    for {set i 1} {$i <= $n_dev} {incr i} {
        set yd [expr {$ybot + ($i-1)*$dev_pitch_um}]
        device Q${k}_$i npn13G2 {Nx 10} $xd $yd
        device Rb${k}_$i rppd {w 1u l 7.5u} [expr {$xd+22.0}] [expr {$yd-0.9}]
        lassign [pin Q${k}_$i E] - ex1 ey1 ex2 ey2
        lassign [pin Q${k}_$i C] - cx1 cy1 cx2 cy2
        lassign [pin Q${k}_$i B] - bx1 by1 bx2 by2
        lassign [pin Rb${k}_$i 1] - r1x1 r1y1 r1x2 r1y2
        lassign [pin Rb${k}_$i 2] - r2x1 r2y1 r2x2 r2y2
        # emitter: straight up from the middle of the PCell's Metal2 strip into the throw pad (via2..TopVia1, then
        # TopVia2), a 5 um long stack only: the first full-length (17 um) stack put 40 fF of Metal2..TopMetal1 on
        # rf next to the collector Metal1 (kpex, 5 devices); the Metal2 strip spreads the current along the
        # fingers (about 0.1 ohm per device, 0.02 ohm per bank)
        # stack 1.825 um west of the strip's middle: its TopMetal2 (TopVia2 enclosure) ends flush with the pad's
        # east face (centred, it stood 1.8 um out of the pad, 0.23 um from the tab: TM2.b)
        set xe [expr {($ex1+$ex2)/2.0 - 1.825}]
        # Via2 over the E strip; Via3..TopVia1 over a 1 um wider band and TopVia2 over a 2.5 um wider one (Metal3..Metal5
        # plates 3.555 um, TopMetal1 5.055 um across): twice the Via3/Via4 cuts, three times TopVia1, two TopVia2
        # columns. With metal TCR the stacks' R in the off bank's tank cost 0.06 dB at slow 125 C (kpex); the wider
        # plates add 1 fF per device (models/bank.tbl stk_w, tm1_w: -0.015 dB net, isolation +0.25 dB)
        via_stack 2 3 [expr {$xe-$stack_half_um}] [expr {$ey1+0.2}] [expr {$xe+$stack_half_um}] [expr {$ey2-0.2}]
        via_stack 3 6 [expr {$xe-$stack_half_um}] [expr {$ey1-0.5}] [expr {$xe+$stack_half_um}] [expr {$ey2+0.5}]
        via_stack 6 7 [expr {$xe-$stack_half_um}] [expr {$ey1-1.25}] [expr {$xe+$stack_half_um}] [expr {$ey2+1.25}]
        # collector: the PCell strip widened into a solid band up to 0.35 um below the next device's base strip,
        # west into the ground bar (M1.e: a wide Metal1 needs >= 0.22 um space to the base strip; 0.2 failed)
        rect metal1 $x_gnd_east $cy1 $cx2 [expr {$yd + $dev_pitch_um - 1.26 - 0.35}]
        # substrate tap beside each device, in the ground bar (latch-up: LU.d1 wants a tap near every npn)
        rect psd [expr {$xd-5.0}] [expr {$yd+3.0}] [expr {$xd-2.0}] [expr {$yd+5.0}]
        rect psc [expr {$xd-4.1}] [expr {$yd+3.4}] [expr {$xd-2.9}] [expr {$yd+4.6}]
        # base: east end of the base strip to the lower head of its rppd
        rect metal1 [expr {$bx2-0.3}] $by1 $r1x2 $by2
        # upper rppd head east to the control bus (Metal2) through a via
        rect metal1 $r2x1 $r2y1 [expr {$xd+28.0}] $r2y2
        via_stack 1 2 [expr {$xd+25.0}] [expr {$r2y1-0.3}] [expr {$xd+28.0}] [expr {$r2y2+0.3}]
    }
    # ground bar west of the column (Metal1, joins the plane)
    set yb1 [expr {$ybot - 4.0}]; set yb2 [expr {$ytop + $dev_pitch_um - 1.61}]
    rect metal1 [expr {$xd-6.0}] $yb1 $x_gnd_east $yb2
    # control bus (Metal2) east of the rppds, out to the north/south edge; Cdec beyond the throw pad
    set xv1 [expr {$xd+25.0}]; set xv2 [expr {$xd+28.0}]
    set ycap [expr {$s > 0 ? $yhi + 6.0 : -$yhi - 6.0 - 20.0}]   ;# cap origin (lower-left of its 20 x 20 body)
    set xc [expr {$xd+0.0}]
    device Cdec$k cmim {w 20u l 20u} $xc $ycap
    # top plate (TopMetal1, PLUS = v) from above: TopVia2 -> TopMetal2 -> down to the bus (MIM.e: TopMetal1 may not leave the MIM)
    via_stack 6 7 [expr {$xc+5.0}] [expr {$ycap+5.0}] [expr {$xc+15.0}] [expr {$ycap+15.0}]
    rect metal7 [expr {$xc+5.0}] [expr {$ycap+7.0}] $xv2 [expr {$ycap+13.0}]
    via_stack 2 7 $xv1 [expr {$ycap+7.0}] $xv2 [expr {$ycap+13.0}]
    set yb_lo [expr {min($ybot-1.2, $ycap)}]; set yb_hi [expr {max($ytop+7.5, $ycap+20.0)}]
    set yedge [expr {$s*$y_cell_um}]
    if {$s > 0} { set yb_hi $yedge } else { set yb_lo $yedge }
    rect metal2 $xv1 $yb_lo $xv2 $yb_hi
    cell_port $v metal2 $xv1 [expr {$s > 0 ? $yedge-4.0 : $yedge}] $xv2 [expr {$s > 0 ? $yedge : $yedge+4.0}]
    # bottom plate (Metal5, MINUS = vss) west to a stack onto the plane
    rect metal5 [expr {$x_gnd_east-8.0}] [expr {$ycap+6.0}] $xc [expr {$ycap+14.0}]
    via_stack 1 5 [expr {$x_gnd_east-10.0}] [expr {$ycap+6.0}] [expr {$x_gnd_east-3.0}] [expr {$ycap+14.0}]
    lappend ::solid_m1 [list [expr {$x_gnd_east-10.5}] [expr {$ycap+5.5}] [expr {$x_gnd_east-2.5}] [expr {$ycap+14.5}]]
}

set ::solid_m1 {}
tm2_pad 0 0 $pad_um
cell_port rfc metal7 -2 -2 2 2
throw 1 rf1 v1 1
throw 2 rf2 v2 -1
# one slotted Metal1 ground plane under all lines, up to the banks' ground bars
ground_plane [expr {-$gnd_margin_um}] [expr {-$y_cell_um}] $x_gnd_east $y_cell_um
foreach r $::solid_m1 { rect metal1 {*}$r }
cell_port vss metal1 [expr {-$gnd_margin_um+1}] -2 [expr {-$gnd_margin_um+5}] 2
layout_end
