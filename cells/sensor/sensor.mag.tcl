# cells/sensor/sensor.mag.tcl -- layout of the delta-VBE PTAT sensor (cells/sensor/sensor.spice), Magic Tcl with
# the flow's vocabulary (flow/layout/magic_lib.tcl). Coordinates in um.
#
# Floor plan: one row of devices at y = 0, a bank of Metal3 net tracks above it (one per net). Every device
# terminal rises (or, for R2's far head, drops) on its own Metal2 column to its net's track, with a via2 there:
# Metal2 columns never cross each other, Metal3 tracks never cross each other, so nets cannot short.
#   x:  ptap | Q1 Q2a..Q2h (9 x npn13G2 Nx=1) | R1 (rppd) | C1 (MIM) | nwell: M1 M2 M3 MS4 MS3 (pmos) | MS5
#   over the bank: R2 (rppd 0.5 x 200 um) lying along the row
# The 1:8 pair sits in one line (Q1 at the end); a common-centroid 3x3 is left for the LNA-era floor plan:
# in this block the gradient error it removes (< 0.1 mV over 100 um) is below the sensor's trim residual.
layout_begin sensor

set track_y0_um 28.0      ;# lowest track: above R1 (20.6 um) and C1 (20.6 um)
set track_pitch_um 1.6    ;# Metal3 0.6 um wide + 1.0 um space (via2 landings 0.7 um)
set nets {vss vdd vptat vp vb e2 sx}
set col_w_um 0.5          ;# Metal2 column width
set vm 0.1                ;# metal margin around a via1/via2 cut area (Mn.c1 endcap)

proc track_y {net} {
    global nets track_y0_um track_pitch_um
    set i [lsearch $nets $net]
    if {$i < 0} { error "no track for net $net" }
    return [expr {$track_y0_um + $i*$track_pitch_um}]
}
# Metal2 column at x from y up/down to the net's track, via2 onto the track
proc column {net x y} {
    global col_w_um vm
    set yt [track_y $net]
    set h [expr {$col_w_um/2}]
    rect metal2 [expr {$x-$h}] [expr {min($y,$yt)-$h}] [expr {$x+$h}] [expr {max($y,$yt)+$h}]
    via_stack -margin $vm 2 3 [expr {$x-0.25}] [expr {$yt-0.25}] [expr {$x+0.25}] [expr {$yt+0.25}]
    lappend ::xs $x
}
# Metal1 point up to Metal2 (via1) and a column from there
proc rise {net x y} {
    global vm
    via_stack -margin $vm 1 2 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    column $net $x $y
}
set ::xs {}

# ---- HBTs: pins C (top Metal1 strip), B (bottom Metal1 strip), E (Metal2 over the emitter) ----
# C: strip extended east, rises 1.5 um past its end; B: extended west, rises 1.5 um before; E: Metal2 rises as is
proc hbt {inst x c b e} {
    device $inst npn13G2 {Nx 1} $x 0
    lassign [pin $inst C] - cx1 cy1 cx2 cy2
    lassign [pin $inst B] - bx1 by1 bx2 by2
    lassign [pin $inst E] - ex1 ey1 ex2 ey2
    set xc [expr {$cx2 + 1.5}]; set yc [expr {($cy1+$cy2)/2}]
    set xb [expr {$bx1 - 1.5}]; set yb [expr {($by1+$by2)/2}]
    rect metal1 $cx1 $cy1 [expr {$xc+0.35}] $cy2
    rect metal1 [expr {$xb-0.35}] $by1 $bx2 $by2
    rise $c $xc $yc
    rise $b $xb $yb
    column $e [expr {($ex1+$ex2)/2}] [expr {($ey1+$ey2)/2}]
}
# ---- rppd: lower head out east and up, upper head out west to its track ----
proc res {inst x w l lo hi} {
    device $inst rppd [list w $w l $l] $x 0
    lassign [pin $inst 1] - ax1 ay1 ax2 ay2
    lassign [pin $inst 2] - tx1 ty1 tx2 ty2
    set xa [expr {$ax2 + 1.4}]; set ya [expr {($ay1+$ay2)/2}]
    set xt [expr {$tx1 - 1.4}]; set yt [expr {($ty1+$ty2)/2}]
    rect metal1 $ax1 $ay1 [expr {$xa+0.35}] $ay2
    rect metal1 [expr {$xt-0.35}] $ty1 $tx2 $ty2
    rise $lo $xa $ya
    rise $hi $xt $yt
}
# ---- MOS: S (left Metal1) out west, D (right Metal1) out east, gate poly extended north to a poly contact ----
proc mos {inst kind x w l d g s} {
    device $inst $kind [list w $w l $l ng 1] $x 0
    lassign [pin $inst S] - sx1 sy1 sx2 sy2
    lassign [pin $inst D] - dx1 dy1 dx2 dy2
    lassign [pin $inst G] - gx1 gy1 gx2 gy2
    set ym [expr {max($sy1 + 0.3, $sy2 - 1.0)}]     ;# tap height on the S/D strips
    set xs [expr {$sx1 - 1.5}]; set xd [expr {$dx2 + 1.5}]
    rect metal1 [expr {$xs-0.35}] [expr {$ym-0.3}] $sx2 [expr {$ym+0.3}]
    rect metal1 $dx1 [expr {$ym-0.3}] [expr {$xd+0.35}] [expr {$ym+0.3}]
    rise $s $xs $ym
    rise $d $xd $ym
    set gx [expr {($gx1+$gx2)/2}]
    rect poly [expr {$gx-0.5}] [expr {$gy2-0.05}] [expr {$gx+0.5}] [expr {$gy2+1.4}]
    rect pc [expr {$gx-0.3}] [expr {$gy2+0.7}] [expr {$gx+0.3}] [expr {$gy2+1.2}]
    rise $g $gx [expr {$gy2+0.95}]
}

# substrate / well taps: a diffusion contact under a Metal1 pad that keeps 0.1 um beyond the cuts (M1.c1),
# risen to the tap's net. kind = psub (pSD in pwell, vss) | nwell (nSD in the nwell, vdd)
proc tap {kind net x y} {
    set d [expr {$kind eq "psub" ? "psd" : "nsd"}]
    set c [expr {$kind eq "psub" ? "psc" : "nsc"}]
    rect $d [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
    rect metal1 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    rect $c [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}]
    rise $net $x $y
}
# substrate tap for the HBTs' pwell
tap psub vss -7.5 0.0
# the 1:8 pair: Q1 (diode, vb) and the eight Q2 units (C = vp, B = vb, E = e2), 12 um pitch
hbt Q1 0 vb vb vss
set x 12.0
foreach u {a b c d e f g h} {
    hbt Q2$u $x vp vb e2
    set x [expr {$x + 12.0}]
}
# R1 (e2 -> vss): 0.5 x 20 um rppd in the row. R2 (vptat -> vss, 0.5 x 200 um) lies along the row ABOVE the
# track bank (below), placed after the bank's height is known: it stood 200 um tall in the row (the sensor was
# 204 um tall); lying down it adds about 6 um.
res R1 $x 0.5u 20u vss e2
set x [expr {$x + 8.0}]
# C1 output filter: bottom plate (Metal5, MINUS) = vss west, top plate (TopMetal1, PLUS) = vptat over TopMetal2 east
device C1 cmim {w 20u l 20u} $x 0
rect metal5 [expr {$x-3.5}] 2.0 $x 5.0
via_stack -margin 0.2 2 5 [expr {$x-3.3}] 2.5 [expr {$x-1.8}] 4.5
column vss [expr {$x-2.55}] 3.5
via_stack 6 7 [expr {$x+5}] [expr {$x*0+5}] [expr {$x+15}] 15
rect metal7 [expr {$x+5}] 7.5 [expr {$x+25.5}] 12.5
via_stack 2 7 [expr {$x+22}] 7.5 [expr {$x+25}] 12.5
column vptat [expr {$x+23.5}] 10.0
set x [expr {$x + 38.0}]
# PMOS group in one nwell (bulk = vdd through an n+ tap)
set xn0 [expr {$x - 6.0}]
# n+ taps between the devices: every P+ of the group within 20 um of one (LU.a)
foreach dx {-3.5 8.3 28.3 48.3} { tap nwell vdd [expr {$x+$dx}] 3.0 }
mos M1 pmos [expr {$x+2}] 10u 2u vp vp vdd
mos M2 pmos [expr {$x+12}] 10u 2u vb vp vdd
mos M3 pmos [expr {$x+22}] 10u 2u vptat vp vdd
mos MS4 pmos [expr {$x+32}] 10u 2u sx vp vdd
mos MS3 pmos [expr {$x+42}] 0.3u 2u vb sx vdd
rect nwell $xn0 -2.0 [expr {$x+51.0}] 12.0
# MS5: weak NMOS sink (sx -> vss, gate vdd), outside the nwell
set x [expr {$x + 58.0}]
mos MS5 nmos $x 0.15u 20u sx vdd vss
# substrate taps at both ends of MS5 (LU.b: N+ within 20 um of a pwell tie)
tap psub vss [expr {$x-4.0}] 3.0
tap psub vss [expr {$x+24.5}] 3.0
# R2 lying down over the bank (Magic orientation 90: the PCell rotated 90 degrees clockwise, (x, y) -> (y, -x),
# so its head "1" is at the west end, head "2" at the east end); each head drops on its own Metal2 column to its
# track (the columns cross the other tracks on Metal2, as every column does)
set r2_gap_um 3.0         ;# R2's body above the top track's Metal3 (no shared layer: clearance for its implants)
set yr2 [expr {[track_y [lindex $nets end]] + 0.3 + $r2_gap_um + 0.7}]
set name [lay::device_cell rppd {w 0.5u l 200u}]
set gds [lay::make_device_gds rppd {w 0.5u l 200u} $name]
# the first x from the row's start (0.5 um steps) where both head columns keep 1.5 um from every column so far
foreach l [split [read [set f [open [file rootname $gds].pins]]][close $f] \n] { if {[lindex $l 0] eq "bbox"} { lassign [lrange $l 2 5] - by1 - by2 } }
set xr2 0.0
while 1 {
    set ok 1
    foreach c [list [expr {$xr2 + $by1 - 1.4}] [expr {$xr2 + $by2 + 1.4}]] {
        foreach o $::xs { if {abs($o - $c) < 1.5} { set ok 0 } }
    }
    if {$ok} break
    set xr2 [expr {$xr2 + 0.5}]
}
gds read $gds
load sensor -silent
box_um $xr2 $yr2 $xr2 $yr2
getcell $name 90 child 0 0 parent [lay::um $xr2] [lay::um $yr2]
identify R2
foreach l [split [read [set f [open [file rootname $gds].pins]]][close $f] \n] {
    if {[llength $l] != 6} continue
    lassign $l p - x1 y1 x2 y2
    set R2pin($p) [list [expr {$xr2 + $y1}] [expr {$yr2 - $x2}] [expr {$xr2 + $y2}] [expr {$yr2 - $x1}]]
}
# head 1 (west) -> vss, head 2 (east) -> vptat: Metal1 out along the body's line 1.4 um beyond the head, down
lassign $R2pin(1) ax1 ay1 ax2 ay2
set xh [expr {$ax1 - 1.4}]; set yh [expr {($ay1 + $ay2) / 2}]
rect metal1 [expr {$xh - 0.35}] $ay1 $ax2 $ay2
rise vss $xh $yh
lassign $R2pin(2) ax1 ay1 ax2 ay2
set xh [expr {$ax2 + 1.4}]; set yh [expr {($ay1 + $ay2) / 2}]
rect metal1 $ax1 $ay1 [expr {$xh + 0.35}] $ay2
rise vptat $xh $yh

# tracks and pins
set xa [expr {min(-12.0, [tcl::mathfunc::min {*}$::xs] - 2.0)}]
set xb [expr {[tcl::mathfunc::max {*}$::xs] + 2.0}]
foreach n $nets {
    set y [track_y $n]
    rect metal3 $xa [expr {$y-0.3}] $xb [expr {$y+0.3}]
}
foreach n $nets {
    set y [track_y $n]
    if {$n in {vdd vss vptat}} {
        cell_port $n metal3 $xa [expr {$y-0.3}] [expr {$xa+2.0}] [expr {$y+0.3}]
    } else {
        net_label $n metal3 $xa [expr {$y-0.3}] [expr {$xa+2.0}] [expr {$y+0.3}]
    }
}
layout_end
