# cells/balun/balun.mag.tcl -- layout of the centre-tapped stacked balun bal1 (issue #7), drawn from its model
# row in models/balun.tbl (outer diameter, winding width, lead spacing, turns, layers, openings, lead lengths):
# change the geometry there, never here. Coordinates in um, origin at the octagon's centre.
#
#                 s1 s2 (TopMetal2 pads over TopVia2, on lna2's inputs)
#                 || ||   secondary leads (TopMetal1) north out of its N opening
#          ______|| ||______
#         /                 \       one-turn octagon, flat to flat = outer_um, winding width_um;
#        |      (hole)       |      primary on TopMetal2 right over the secondary on TopMetal1 (same outline),
#         \_______  ________/       primary opened at the south, secondary at the north (models/balun.tcl:
#                 ||·||             openings 180 deg apart); each centre tap opposite its opening:
#                 p1 p2             pct (north, unused: no stub), sct (south: a stack under the primary's opening
#                                   down to Metal2, Metal2 west under the shield's margin to the sct pin)
# Primary leads (TopMetal2) run lead_p_cell_um south to the cell's bottom edge; the front-end top continues them
# to lna1's c1/pcold so that the drawn lead is lead_p_um (frontend.mag.tcl). Secondary leads run lead_s_um north
# to the cell's top edge, where lna2's inputs abut. Metal1 ground shield (vss) under all, slotted (Slt.c.M1),
# shield_margin_um beyond the winding. The octagon is drawn by KLayout (balun_oct.py) into a GDS cell read
# read-only, as the kit devices are; leads, pads, stack, shield and pins are painted here.
layout_begin balun
set row {}
foreach l [split [read [set f [open [file join $::env(CUSPRX_ROOT) models balun.tbl]]]][close $f] \n] {
    if {[lindex $l 0] eq "bal1"} { set row $l }
}
if {$row eq ""} { error "models/balun.tbl has no row bal1" }
lassign $row - outer_um width_um spacing_um turns_n - - - p_open s_open lead_p_um lead_s_um
if {$turns_n != 1} { error "balun.mag.tcl draws single-turn windings only (bal1 turns = $turns_n)" }
if {$p_open ne "S" || $s_open ne "N"} { error "balun.mag.tcl draws the primary opened south, the secondary north (bal1: $p_open $s_open)" }
set lead_gap_um $spacing_um         ;# gap between the two leads where the ring opens (model: spacing_um)
set lead_p_cell_um 1.0              ;# primary leads inside this cell; the top draws the rest (lead_p_um in all)
set shield_margin_um 10.0           ;# Metal1 shield beyond the winding: >= h(TopMetal2, Metal1) = 9.73 um
                                    ;# (the fringe field of the windings ends on it; models/stack.tcl)
set pad_h_um 3.0                    ;# secondary end pads: TopMetal2 over one row of TopVia2 (TV2.a 0.9, TV2.c/d 0.5)
set tm2_space_um 2.0                ;# TM2.b: the pads keep this from the primary ring
if {$lead_p_um < $lead_p_cell_um} { error "bal1 lead_p_um $lead_p_um < $lead_p_cell_um um drawn in the cell" }

# the octagonal rings with their openings, from KLayout (one read-only GDS cell)
set gds [file join $::env(LAYOUT_DIR) balun_ring.gds]
exec klayout -b -r [file join $::env(CUSPRX_ROOT) cells balun balun_oct.py] -rd out=$gds -rd cell=balun_ring \
    -rd outer=$outer_um -rd width=$width_um -rd gap=$lead_gap_um -rd popen=$p_open -rd sopen=$s_open 2>@1
gds read $gds
load balun -silent
box 0 0 0 0
getcell balun_ring child 0 0 parent 0 0

set r [expr {$outer_um / 2.0}]
set g [expr {$lead_gap_um / 2.0}]
set w $width_um
set ybot [expr {-$r - $lead_p_cell_um}]
set ytop [expr {$r + $lead_s_um}]
if {$ytop - $pad_h_um < $r + $tm2_space_um} { error "bal1 lead_s_um $lead_s_um: no room for the TopMetal2 pads (TM2.b)" }
# primary leads (TopMetal2): from inside the ring's south side down to the cell's bottom edge
rect metal7 [expr {-$g-$w}] $ybot [expr {-$g}] [expr {-$r + $w}]
rect metal7 $g $ybot [expr {$g+$w}] [expr {-$r + $w}]
# secondary leads (TopMetal1): from inside the ring's north side up to the top edge, TopMetal2 pads at the end
foreach x1 [list [expr {-$g-$w}] $g] {
    set x2 [expr {$x1 + $w}]
    rect metal6 $x1 [expr {$r - $w}] $x2 $ytop
    via_stack -margin 0.0 6 7 [expr {$x1 + 0.5}] [expr {$ytop - $pad_h_um + 0.5}] [expr {$x2 - 0.5}] [expr {$ytop - 0.5}]
    rect metal7 $x1 [expr {$ytop - $pad_h_um}] $x2 $ytop
}
# secondary centre tap: a TopMetal1 -> Metal2 stack on the secondary's south side, under the primary's opening
# (no TopMetal2 there), then Metal2 west under the ring and the shield's margin to the sct pin on the west edge
set s [expr {$r + $shield_margin_um}]
set yct [expr {-$r + $w / 2.0}]
via_stack 2 6 -1.5 [expr {$yct - 1.5}] 1.5 [expr {$yct + 1.5}]
rect metal2 [expr {-$s}] [expr {$yct - 0.5}] 1.5 [expr {$yct + 0.5}]
# shield
ground_plane [expr {-$s}] $ybot $s $ytop
# pins: lead ends (primary at the bottom edge, secondary pads at the top edge), sct, vss
cell_port p1 metal7 [expr {-$g-$w}] $ybot [expr {-$g}] [expr {$ybot + 1.0}]
cell_port p2 metal7 $g $ybot [expr {$g+$w}] [expr {$ybot + 1.0}]
cell_port s1 metal7 [expr {-$g-$w}] [expr {$ytop - 1.0}] [expr {-$g}] $ytop
cell_port s2 metal7 $g [expr {$ytop - 1.0}] [expr {$g+$w}] $ytop
cell_port sct metal2 [expr {-$s}] [expr {$yct - 0.5}] [expr {-$s + 1.0}] [expr {$yct + 0.5}]
cell_port vss metal1 [expr {-$s}] $ybot [expr {-$s + 2.0}] [expr {$ybot + 2.0}]
# where the winding is, for the geometry check: model, centre, lead ends (bottom, top), primary lead in the cell
set f [open [file join $::env(LAYOUT_DIR) balun.winding] w]
puts $f "bal1 0 0 $ybot $ytop $lead_p_cell_um"
close $f
layout_end
