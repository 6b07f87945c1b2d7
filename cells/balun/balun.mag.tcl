# cells/balun/balun.mag.tcl -- layout of the centre-tapped stacked balun bal1 (issue #7), drawn from its model
# row in models/balun.tbl (outer diameter, winding width, lead spacing, turns, layers): change the geometry there,
# never here. Coordinates in um, origin at the octagon's centre.
#
#            sct/pct stub (N)
#        _____|__|_____
#       /              \        one-turn octagon, flat to flat = outer_um, winding width_um;
#      |     (hole)     |       primary on TopMetal2 right over the secondary on TopMetal1 (same outline),
#       \______  ______/        ring opened at the south by spacing_um, two leads of width_um run south
#              ||               (p1 west / p2 east on TopMetal2, s1 west / s2 east on TopMetal1)
# Metal1 ground shield (vss) under all, slotted (Slt.c.M1). The octagon is drawn by KLayout (balun_oct.py) into
# a GDS cell read read-only, as the kit devices are; leads, stub, shield and pins are painted here.
layout_begin balun
set row {}
foreach l [split [read [set f [open [file join $::env(CUSPRX_ROOT) models balun.tbl]]]][close $f] \n] {
    if {[lindex $l 0] eq "bal1"} { set row $l }
}
if {$row eq ""} { error "models/balun.tbl has no row bal1" }
lassign $row - outer_um width_um spacing_um turns_n
if {$turns_n != 1} { error "balun.mag.tcl draws single-turn windings only (bal1 turns = $turns_n)" }
set lead_gap_um $spacing_um         ;# gap between the two leads where the ring opens (model: spacing_um)
set lead_len_um 30.0                ;# leads run this far south of the ring to the pin pads
set stub_len_um 20.0                ;# centre-tap stub north of the ring
set p_extra_um 12.0                 ;# the primary's (TopMetal2) leads and stub run this much further than the
                                    ;# secondary's, so each pin pad can be reached from below without the other
set shield_margin_um 20.0           ;# Metal1 shield beyond the winding (>= 2 h = 19.5 um, models/stack.tcl)

# the octagonal ring with its opening, both layers, from KLayout (one read-only GDS cell)
set gds [file join $::env(LAYOUT_DIR) balun_ring.gds]
exec klayout -b -r [file join $::env(CUSPRX_ROOT) cells balun balun_oct.py] -rd out=$gds -rd cell=balun_ring \
    -rd outer=$outer_um -rd width=$width_um -rd gap=$lead_gap_um 2>@1
gds read $gds
load balun -silent
box 0 0 0 0
getcell balun_ring child 0 0 parent 0 0

set r [expr {$outer_um / 2.0}]
set g [expr {$lead_gap_um / 2.0}]
set w $width_um
# leads: from inside the ring's south side down to the pads (both layers, stacked)
set ylead [expr {-$r - $lead_len_um}]
set yleadp [expr {$ylead - $p_extra_um}]
set yt [expr {$r + $stub_len_um}]
set ytp [expr {$yt + $p_extra_um}]
foreach {m yl ys} [list metal7 $yleadp $ytp metal6 $ylead $yt] {
    rect $m [expr {-$g-$w}] $yl [expr {-$g}] [expr {-$r + $w}]
    rect $m $g $yl [expr {$g+$w}] [expr {-$r + $w}]
    # centre-tap stub north
    rect $m [expr {-$w/2}] [expr {$r - $w}] [expr {$w/2}] $ys
}
# shield
set s [expr {$r + $shield_margin_um}]
ground_plane [expr {-$s}] [expr {$yleadp - 2.0}] $s [expr {$ytp + 2.0}]
# pins at the lead and stub ends (pads of the lead width, 2 um tall)
cell_port p1 metal7 [expr {-$g-$w}] $yleadp [expr {-$g}] [expr {$yleadp+2.0}]
cell_port p2 metal7 $g $yleadp [expr {$g+$w}] [expr {$yleadp+2.0}]
cell_port s1 metal6 [expr {-$g-$w}] $ylead [expr {-$g}] [expr {$ylead+2.0}]
cell_port s2 metal6 $g $ylead [expr {$g+$w}] [expr {$ylead+2.0}]
cell_port pct metal7 [expr {-$w/2}] [expr {$ytp-2.0}] [expr {$w/2}] $ytp
cell_port sct metal6 [expr {-$w/2}] [expr {$yt-2.0}] [expr {$w/2}] $yt
cell_port vss metal1 [expr {-$s}] [expr {$yleadp - 2.0}] [expr {-$s + 2.0}] $yleadp
# where the winding is, for the geometry check (centre, outer, layers)
set f [open [file join $::env(LAYOUT_DIR) balun.winding] w]
puts $f "bal1 0 0 $ylead"
close $f
layout_end
