# flow/layout/gen.tcl -- netlist-driven block layout (issue #7), run inside Magic after magic_lib.tcl.
#   gen::block CELL      read cells/<CELL>/<CELL>.spice at layout time and draw the whole cell from it
# Nothing of a cell's sizes is typed here or in its .mag.tcl: every device Nx/w/l and every line length is read
# from the netlist (subckt parameter defaults resolved), so a retuned netlist needs no hand edit.
#
# Floor plan (the sensor's proven track scheme, generalised):
#   y = 0 .. row_top   one row of kit devices, left to right in netlist order (PMOS each in its own nwell with an
#                      n+ tap to its bulk net; a p+ substrate tap to vss before every other device)
#   above              a bank of Metal3 net tracks, one per net; every device terminal rises on its own Metal2
#                      column to its net's track (via2 there): Metal2 columns never cross, Metal3 tracks never cross
#   above that         the cell's lines (models/lines.tbl types), one per row, straight TopMetal2 strips of the
#                      netlist length over one slotted Metal1 ground plane (vss); each end drops on its own Metal4
#                      column to its net's track (via3 there). Rows are w + 2 h + 1 um apart (geometry check).
# DC distribution (issue #7 BGND: a 0.6 um track with one 9 ohm via cut per column put the bias's reference
# diodes 20-49 mV off their ground pin). A cell that carries mA sets, in its .mag.tcl:
#   gen::rail_net NET      the ground as a rail UNDER the device row (Metal2 rail_w_um wide, Metal3 doubled, via2
#                          blocks along it), its pin at the rail's west end; every terminal of NET drops straight
#                          onto it (npn emitter Metal2 strap of the pin's width, rppd head Metal1 strap with a via1
#                          array, taps by via1): no track, no via2/via1 chain, a few um of metal per terminal.
#   gen::net_width_um {net w ..}  current-carrying nets: a Metal3 track w um wide, "fat" columns (fat_col_w_um)
#                          with via arrays at both ends (a MOS source/drain gets a Metal1 plate along the whole
#                          finger with a via1 array over it); gates, caps and taps stay thin (no DC current).
#   gen::near_pin {names}  those instances right after the references (at the ground rail's pin)
#   gen::kelvin 1          a diode-connected npn whose base is a pin (a mirror reference) is Kelvin-connected:
#                          everything that feeds it (resistors, MOS drains, other collectors) lands on a second,
#                          unlabelled "feed" track <net>.f that reaches the diode's collector; the pin's own track
#                          reaches only the diode's base strip (C and B joined by Metal1 at the device), so the pin
#                          carries only the mirror's base current and sits at the diode's own VBE. Those diodes
#                          go first in the row, next to the rail's pin (their emitter return is the shortest).
# Defaults keep the plain scheme (rail off, every track 0.6 um, no Kelvin).
# A first-pass generator: DC connectivity and device sizes are exact (LVS), lines exact (geometry check); the RF
# route (long Metal3 tracks between device and line) is NOT an RF floor plan: the post-layout figures say what
# it costs.
namespace eval gen {
    variable gap_um 4.0            ;# clear space between neighbouring device boxes (columns +- 1.5 um each side)
    variable track_w_um 0.6        ;# Metal3 track (sensor.mag.tcl: 0.6 um wide + 1.0 um space)
    variable track_space_um 1.0
    variable col_w_um 0.5          ;# Metal2 column width (sensor.mag.tcl)
    variable fat_col_w_um 1.5      ;# column of a net_width_um net: 3 x 3 via cuts (0.19 um, 0.22 space) per end
    variable feed_w_um 2.0         ;# Metal3 feed track of a Kelvin diode (<net>.f)
    variable net_width_um {}       ;# per-net Metal3 track width, um (the cell's .mag.tcl)
    variable rail_net ""           ;# ground rail under the row ("" = off)
    variable rail_w_um 8.0         ;# rail height (Metal2 + Metal3), um
    variable rail_top_um -1.0      ;# rail's top edge: 0.9 um below the lowest device Metal2 (rppd head pads)
    variable rail_via_pitch_um 20.0 ;# via2 block (1.5 um long) every this many um along the rail
    variable kelvin 0
    variable near_pin {}           ;# instance names (netlist, without X) placed right after the references, at
                                   ;# the rail's pin: circuits whose ground reference must see no rail drop
    variable double_nets {}        ;# tracks doubled by Metal4 and Metal5 (via3/via4 blocks along them): R / 3
    variable double_pitch_um 20.0  ;# one 1.5 um via block every this many um
    variable straps {}             ;# {net x_list ytop}: MOS devices whose fat source net gets a local Metal3 strap
    variable m4_w_um 1.0           ;# Metal4 drop from a line end
    variable vm 0.1                ;# metal margin around via1/via2 cuts (Mn.c1 endcap, sensor.mag.tcl)
    variable cols {}               ;# {net x y w} of every Metal2 column (the track bank spans them)
    variable nets {}               ;# track order
    variable track_y0 0.0          ;# lower edge of the first track
    variable h_line_um 9.73        ;# TopMetal2 over Metal1 dielectric height (models/stack.tcl): 2 h spacing
}
proc root {args} { return [file join $::env(CUSPRX_ROOT) {*}$args] }
proc read_file {path} { set f [open $path]; set t [read $f]; close $f; return $t }
source [file join $::env(LAYOUT_FLOW) netlist.tcl]

# parameter defaults of ".subckt CELL pins k=v ..."
proc gen::defaults {path cell} {
    set d [dict create]
    foreach l [net::logical_lines [read_file $path]] {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            foreach t [lrange $w 2 end] { if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set d $k $v } }
        }
    }
    return $d
}
# instances with parameter names replaced by the subckt defaults
proc gen::instances {path cell} {
    set def [defaults $path $cell]
    set out {}
    foreach i [dict get [net::parse $path $cell] insts] {
        lassign $i name model nodes params
        dict for {k v} $params { if {[dict exists $def $v]} { dict set params $k [dict get $def $v] } }
        lappend out [list $name $model $nodes $params]
    }
    return $out
}
proc gen::um {v} { return [expr {[net::value $v] * 1e6}] }
proc gen::fmt {v} { return [format %g $v] }

# ---- tracks and columns ----
# Metal3 track width of a net; a feed alias <net>.f is fat
proc gen::track_w {net} {
    variable net_width_um; variable track_w_um; variable feed_w_um
    if {[dict exists $net_width_um $net]} { return [dict get $net_width_um $net] }
    if {[string match *.f $net]} { return $feed_w_um }
    return $track_w_um
}
# column width of a current-carrying terminal on the net
proc gen::colw {net} {
    variable track_w_um; variable col_w_um; variable fat_col_w_um
    return [expr {[track_w $net] > $track_w_um ? $fat_col_w_um : $col_w_um}]
}
# centre of a net's track (tracks stacked upwards from track_y0 in first-use order)
proc gen::track_y {net} {
    variable nets; variable track_y0; variable track_space_um
    if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    set y $track_y0
    foreach n $nets {
        set w [track_w $n]
        if {$n eq $net} { return [expr {$y + $w/2.0}] }
        set y [expr {$y + $w + $track_space_um}]
    }
}
proc gen::bank_top {} {
    variable nets; variable track_y0; variable track_space_um
    set y $track_y0
    foreach n $nets { set y [expr {$y + [track_w $n] + $track_space_um}] }
    return $y
}
# Metal2 column w um wide from (x,y) to the net's track (or down to the rail), via2 onto it (drawn at the end,
# when track_y0 is known). Columns never cross: neighbours keep >= 0.7 um clear (M2.b 0.21 um, via pads)
proc gen::column {net x y {w 0.5}} {
    variable cols
    foreach c $cols {
        lassign $c n cx - cw
        if {abs($cx - $x) < ($w + $cw)/2.0 + 0.7} { error "gen: Metal2 column for $net at x=$x collides with one of $n at $cx" }
    }
    lappend cols [list $net $x $y $w]
}
# via1 (cut array of the column's width) at (x,y), and the column
proc gen::rise {net x y {w 0.5}} {
    variable vm
    set c [expr {max(0.25, $w/2.0 - $vm)}]
    via_stack -margin $vm 1 2 [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
    column $net $x $y $w
}
proc gen::draw_columns {} {
    variable cols; variable vm; variable rail_net; variable rail_top_um
    foreach c $cols {
        lassign $c net x y w
        set h [expr {$w/2.0}]
        if {$net eq $rail_net} {
            # straight down onto the rail (same Metal2): no via
            rect metal2 [expr {$x-$h}] [expr {$rail_top_um - 1.0}] [expr {$x+$h}] [expr {$y + max($h, 0.35)}]
            continue
        }
        set yt [track_y $net]
        set cx [expr {max(0.25, $h - $vm)}]
        set cy [expr {max(0.25, [track_w $net]/2.0 - $vm)}]
        rect metal2 [expr {$x-$h}] [expr {min($y,$yt)-max($h, 0.25)}] [expr {$x+$h}] [expr {max($y,$yt)+max($h, 0.25)}]
        via_stack -margin $vm 2 3 [expr {$x-$cx}] [expr {$yt-$cy}] [expr {$x+$cx}] [expr {$yt+$cy}]
    }
}

# ---- device bounding box before placement (PCell generated into the cache) ----
proc gen::bbox {kind params} {
    set name [lay::device_cell $kind $params]
    set gds [lay::make_device_gds $kind $params $name]
    foreach l [split [read_file [file rootname $gds].pins] \n] {
        if {[lindex $l 0] eq "bbox"} { return [lrange $l 2 5] }
    }
    error "no bbox for $name"
}
# place a device with its box's lower-left at (x, 0); returns the box's right edge
proc gen::place {inst kind params x} {
    lassign [bbox $kind $params] bx1 by1 bx2 by2
    device $inst $kind $params [expr {$x - $bx1}] [expr {-$by1}]
    return [expr {$x + $bx2 - $bx1}]
}

# ---- taps (sensor.mag.tcl) ----
# (no DC current: always a thin column; a tap on the rail net is a via1 straight into the rail under it)
proc gen::tap {kind net x y} {
    variable rail_net; variable vm
    set d [expr {$kind eq "psub" ? "psd" : "nsd"}]
    set c [expr {$kind eq "psub" ? "psc" : "nsc"}]
    rect $d [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
    rect metal1 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    rect $c [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}]
    if {$net eq $rail_net} {
        via_stack -margin $vm 1 2 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    } else {
        rise $net $x $y
    }
}
# a Metal1 strap from a device pin box straight down into the rail, with a via1 array where it overlaps the rail
proc gen::rail_strap {x1 x2 ytop} {
    variable rail_top_um; variable vm
    set yb [expr {$rail_top_um - 4.0}]
    rect metal1 $x1 $yb $x2 $ytop
    via_stack -margin $vm 1 2 [expr {$x1+$vm}] [expr {$yb+$vm}] [expr {$x2-$vm}] [expr {$rail_top_um-0.3}]
}

# ---- devices: each returns the next free x ----
# npn13G2 (c b e s): C strip out east, B strip out west, E Metal2 rises as is (or drops onto the rail); s is the
# substrate (tap). A Kelvin diode (c = <b>.f): C and B joined by a Metal1 bar east of the device, C to the feed
# track, B alone to the pin's track.
proc gen::npn {inst nodes params x} {
    variable gap_um; variable rail_net
    lassign $nodes c b e
    set diode [expr {$c eq "$b.f"}]
    set nx [expr {[dict exists $params Nx] ? [dict get $params Nx] : 1}]
    set x [expr {$x + 2.0}]
    set xr [place $inst npn13G2 [list Nx $nx] $x]
    lassign [pin $inst C] - cx1 cy1 cx2 cy2
    lassign [pin $inst B] - bx1 by1 bx2 by2
    lassign [pin $inst E] - ex1 ey1 ex2 ey2
    set wc [colw $c]; set wb [colw $b]
    set xc [expr {max($cx2, $xr) + 1.5 + ($wc - 0.5)/2.0}]; set yc [expr {($cy1+$cy2)/2}]
    set xb [expr {min($bx1, $x) - 1.5 - ($wb - 0.5)/2.0}]; set yb [expr {($by1+$by2)/2}]
    rect metal1 $cx1 $cy1 [expr {$xc+0.35}] $cy2
    rect metal1 [expr {$xb-0.35}] $by1 $bx2 $by2
    if {$diode} {
        rect metal1 $bx2 $by1 [expr {$xc+0.35}] $by2
        rect metal1 [expr {$xc-0.35}] $by1 [expr {$xc+0.35}] $cy2
    }
    rise $c $xc $yc $wc
    rise $b $xb $yb $wb
    if {$e eq $rail_net} {
        column $e [expr {($ex1+$ex2)/2}] [expr {($ey1+$ey2)/2}] [expr {$ex2-$ex1}]
    } else {
        column $e [expr {($ex1+$ex2)/2}] [expr {($ey1+$ey2)/2}] [expr {min([colw $e], $ex2-$ex1)}]
    }
    return [expr {$xc + ($wc - 0.5)/2.0 + $gap_um}]
}
# rppd (a b sub): lower head out east, upper head out west. The resistor is symmetric (LVS), so a head on the
# rail net is made the lower one and drops straight onto the rail.
proc gen::rppd {inst nodes params x} {
    variable gap_um; variable rail_net
    lassign $nodes a b
    if {$b eq $rail_net && $a ne $rail_net} { lassign [list $b $a] a b }
    set x [expr {$x + 2.0}]
    set p [list w [fmt [um [dict get $params w]]]u l [fmt [um [dict get $params l]]]u]
    set xr [place $inst rppd $p $x]
    lassign [pin $inst 1] - ax1 ay1 ax2 ay2
    lassign [pin $inst 2] - tx1 ty1 tx2 ty2
    set wa [colw $a]; set wt [colw $b]
    set xa [expr {max($ax2, $xr) + 1.4 + ($wa - 0.5)/2.0}]; set ya [expr {($ay1+$ay2)/2}]
    set xt [expr {min($tx1, $x) - 1.4 - ($wt - 0.5)/2.0}]; set yt [expr {($ty1+$ty2)/2}]
    if {$a eq $rail_net} {
        rail_strap $ax1 $ax2 $ay2
    } else {
        rect metal1 $ax1 [expr {$ya-0.3}] [expr {$xa+0.35}] [expr {$ya+0.3}]
        rise $a $xa $ya $wa
    }
    rect metal1 [expr {$xt-0.35}] [expr {$yt-0.3}] $tx2 [expr {$yt+0.3}]
    rise $b $xt $yt $wt
    return [expr {$xa + ($wa - 0.5)/2.0 + $gap_um}]
}
# cap_cmim (plus minus): Metal5 bottom plate (MINUS) out west to a stack, TopMetal1 top plate (PLUS) reached from
# TopMetal2 through TopVia2 (MIM.e: no TopMetal1 route off a large plate), TopMetal2 out east to a stack
proc gen::cmim {inst nodes params x} {
    variable gap_um
    lassign $nodes plus minus
    set x [expr {$x + 4.0}]
    set p [list w [fmt [um [dict get $params w]]]u l [fmt [um [dict get $params l]]]u]
    set xr [place $inst cmim $p $x]
    lassign [pin $inst MINUS] - mx1 my1 mx2 my2
    lassign [pin $inst PLUS] - px1 py1 px2 py2
    set ym [expr {($my1+$my2)/2}]
    # bottom plate tab west (3.5 um) with a Metal2..Metal5 stack
    rect metal5 [expr {$mx1-3.5}] [expr {$ym-1.5}] [expr {$mx1+0.5}] [expr {$ym+1.5}]
    via_stack -margin 0.2 2 5 [expr {$mx1-3.3}] [expr {$ym-1.0}] [expr {$mx1-1.8}] [expr {$ym+1.0}]
    column $minus [expr {$mx1-2.55}] $ym
    # top plate: TopVia2 over its middle half (at least 1 x 1 um), TopMetal2 band east to a Metal2..TopMetal2 stack
    set pw [expr {$px2-$px1}]; set ph [expr {$py2-$py1}]
    set cx [expr {($px1+$px2)/2}]; set cy [expr {($py1+$py2)/2}]
    set hx [expr {max(0.5, $pw/4)}]; set hy [expr {max(0.5, $ph/4)}]
    set xe [expr {max($px2, $xr) + 2.0}]
    if {$pw > 10.0} {
        via_stack 6 7 [expr {$cx-$hx}] [expr {$cy-$hy}] [expr {$cx+$hx}] [expr {$cy+$hy}]
        rect metal7 $cx [expr {$cy-2.5}] [expr {$xe+3.5}] [expr {$cy+2.5}]
    } else {
        # a small plate (<= 10 um, not inset: toolchain facts) is left on TopMetal1 itself (no TopVia2 cut fits on
        # a 3 um plate), 2 um wide
        rect metal6 $cx [expr {$cy-1.0}] [expr {$xe+3.5}] [expr {$cy+1.0}]
    }
    via_stack 2 7 $xe [expr {$cy-2.0}] [expr {$xe+3.0}] [expr {$cy+2.0}]
    column $plus [expr {$xe+1.5}] $cy
    return [expr {$xe + 4.0 + $gap_um}]
}
# MOS (d g s b): ng fingers drawn as ng parallel ng=1 devices of w/ng (KLayout LVS sums parallel devices);
# S west, D east, gate poly up to a contact (sensor.mag.tcl). PMOS: own nwell + n+ tap to the bulk net.
# A fat S/D (net_width_um, feed): a Metal1 plate from the column to the PCell's contact strip along the whole
# finger (the strip alone is 0.16 um wide: 14 ohm end to end on a 20 um finger) with a via1 array over it.
proc gen::mos_term {net xcol strip_x1 strip_x2 sy1 sy2 ym west} {
    variable vm
    set w [colw $net]
    if {$w <= 0.5} {
        if {$west} { rect metal1 [expr {$xcol-0.35}] [expr {$ym-0.3}] $strip_x2 [expr {$ym+0.3}] } else {
            rect metal1 $strip_x1 [expr {$ym-0.3}] [expr {$xcol+0.35}] [expr {$ym+0.3}] }
        rise $net $xcol $ym
        return
    }
    set h [expr {$w/2.0}]
    if {$sy2 - $sy1 >= $w} { set py1 $sy1; set py2 $sy2 } else { set py1 [expr {$ym-$h}]; set py2 [expr {$ym+$h}] }
    if {$west} { rect metal1 [expr {$xcol-$h}] $py1 $strip_x2 $py2 } else { rect metal1 $strip_x1 $py1 [expr {$xcol+$h}] $py2 }
    via_stack -margin $vm 1 2 [expr {$xcol-$h+$vm}] [expr {$py1+$vm}] [expr {$xcol+$h-$vm}] [expr {$py2-$vm}]
    column $net $xcol [expr {$py1+$h}] $w
}
proc gen::mos {inst model nodes params x} {
    variable gap_um
    lassign $nodes d g s b
    set kind [expr {$model eq "sg13_lv_pmos" ? "pmos" : "nmos"}]
    set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    set wf [expr {[um [dict get $params w]] / $ng}]
    set l [um [dict get $params l]]
    set ws [colw $s]; set wd [colw $d]
    set x0 $x
    if {$kind eq "pmos"} { set x [expr {$x + 2.0}]; tap nwell $b [expr {$x + 1.0}] 1.5; set x [expr {$x + 3.5}] }
    set ytop 0
    set sxs {}
    for {set f 0} {$f < $ng} {incr f} {
        set i ${inst}_f$f
        # an n+ well tap beside every PMOS finger (LU.a: every P+ within 20 um of a well tie)
        if {$kind eq "pmos" && $f > 0} { tap nwell $b [expr {$x + 1.0}] 1.5; set x [expr {$x + 3.0}] }
        set x [expr {$x + 2.0 + ($ws - 0.5)/2.0}]
        set xr [place $i $kind [list w [fmt $wf]u l [fmt $l]u ng 1] $x]
        lassign [pin $i S] - sx1 sy1 sx2 sy2
        lassign [pin $i D] - dx1 dy1 dx2 dy2
        lassign [pin $i G] - gx1 gy1 gx2 gy2
        set ym [expr {max($sy1 + 0.3, $sy2 - 1.0)}]
        set xs [expr {min($sx1, $x) - 1.5 - ($ws - 0.5)/2.0}]; set xd [expr {max($dx2, $xr) + 1.5 + ($wd - 0.5)/2.0}]
        mos_term $s $xs $sx1 $sx2 $sy1 $sy2 $ym 1
        lappend sxs $xs
        mos_term $d $xd $dx1 $dx2 $dy1 $dy2 $ym 0
        set gx [expr {($gx1+$gx2)/2}]
        rect poly [expr {$gx-0.5}] [expr {$gy2-0.05}] [expr {$gx+0.5}] [expr {$gy2+1.4}]
        rect pc [expr {$gx-0.3}] [expr {$gy2+0.7}] [expr {$gx+0.3}] [expr {$gy2+1.2}]
        rise $g $gx [expr {$gy2+0.95}]
        set ytop [expr {max($ytop, $gy2 + 1.4)}]
        set x [expr {$xd + 2.0 + ($wd - 0.5)/2.0}]
    }
    if {$kind eq "pmos"} {
        rect nwell [expr {$x0 + 0.5}] -1.5 [expr {$x - 0.5}] [expr {$ytop + 1.0}]
    }
    if {$ws > 0.5} { variable straps; lappend straps [list $s $sxs $ytop] }
    return [expr {$x + $gap_um}]
}

# a local Metal3 strap over neighbouring MOS devices (in row order) whose sources share a fat net: it ties their
# source columns just above the fingers (via2 array on each), so a mirror's sources see one potential whatever the
# common drop to the track (1 mV between mirror sources is about 1 % of the mirrored current at gm/I 10 /V)
proc gen::draw_straps {} {
    variable straps; variable fat_col_w_um; variable vm
    set groups {}
    foreach st $straps {
        lassign $st net xs yt
        if {[llength $groups] && [lindex $groups end 0] eq $net} {
            lassign [lindex $groups end] - gx gy
            lset groups end [list $net [concat $gx $xs] [expr {max($gy, $yt)}]]
        } else { lappend groups $st }
    }
    set h [expr {$fat_col_w_um/2.0}]
    foreach g $groups {
        lassign $g net xs yt
        if {$net eq ""} continue
        set y1 [expr {$yt + 1.2}]; set y2 [expr {$yt + 3.7}]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - $h}] $y1 [expr {[tcl::mathfunc::max {*}$xs] + $h}] $y2
        foreach x $xs {
            via_stack -margin $vm 2 3 [expr {$x-$h+$vm}] [expr {$y1+$vm}] [expr {$x+$h-$vm}] [expr {$y2-$vm}]
        }
    }
}

# ---- lines ----
proc gen::line_types {} { return [net::line_types] }
# one line per row; returns {inst type len a b}
# where a line's ends drop: {stack_a stack_b drop_a_x drop_b_x}. Each end gets a 3 x 3 um via stack on a
# TopMetal2 pad just beyond the strip end (narrower than the strip, so the drawn length is exactly the strip:
# geometry check; and the R+C route cuts the strip and labels its ends 0.5 um outside it, on these pads).
proc gen::line_ends {x1 len} {
    set x2 [expr {$x1 + $len}]
    return [list [list [expr {$x1-3.7}] [expr {$x1-0.7}]] [list [expr {$x2+0.7}] [expr {$x2+3.7}]] [expr {$x1-2.2}] [expr {$x2+2.2}]]
}
# one line per row, left-aligned near xmin, rows 2 h + 1 um apart edge to edge; returns {drops maxx ytop}
proc gen::draw_lines {lines y0 xmin} {
    variable h_line_um
    set drops {}
    set y $y0
    set xs $xmin
    set maxx $xmin
    foreach ln $lines {
        lassign $ln inst type len a b
        set w [line_width_um $type]
        set yc [expr {$y + 2*$h_line_um + 1.0 + $w/2}]
        # first start (3 um steps) whose two drops keep >= 3 um from every drop so far
        set x1 $xs
        while 1 {
            lassign [line_ends $x1 $len] - - da db
            set ok 1
            # (and >= 2 um from every device column: their via pads share the Metal3 bank, M3.b)
            foreach o [concat $drops $::gen::cols] { if {abs([lindex $o 1] - $da) < 3.0 || abs([lindex $o 1] - $db) < 3.0} { set ok 0 } }
            if {$ok} break
            set x1 [expr {$x1 + 3.0}]
        }
        ms_line X$inst $type $x1 $yc E $len
        set hw [expr {min(1.5, $w/2 - 0.8)}]
        lassign [line_ends $x1 $len] sa sb da db
        foreach st [list $sa $sb] {
            via_stack 3 7 [lindex $st 0] [expr {$yc-$hw}] [lindex $st 1] [expr {$yc+$hw}]
        }
        # TopMetal2 pads from the stacks to the strip ends
        rect metal7 [expr {$x1-4.2}] [expr {$yc-$hw-0.5}] $x1 [expr {$yc+$hw+0.5}]
        rect metal7 [expr {$x1+$len}] [expr {$yc-$hw-0.5}] [expr {$x1+$len+4.2}] [expr {$yc+$hw+0.5}]
        lappend drops [list $a $da $yc] [list $b $db $yc]
        set maxx [expr {max($maxx, $x1 + $len)}]
        set y [expr {$yc + $w/2}]
        set xs [expr {$x1 + 3.0}]
    }
    set ytop [expr {$y + 2*$h_line_um + 1.0}]
    return [list $drops $maxx $ytop]
}
proc gen::draw_drops {drops} {
    variable m4_w_um
    set h [expr {$m4_w_um/2}]
    set xs {}
    foreach d $drops {
        lassign $d net x y
        foreach o $xs { if {abs($o - $x) < 1.5} { error "gen: Metal4 drops collide at x=$x" } }
        lappend xs $x
        set yt [track_y $net]
        rect metal4 [expr {$x-$h}] [expr {$yt-0.4}] [expr {$x+$h}] $y
        via_stack -margin 0.1 3 4 [expr {$x-0.3}] [expr {$yt-0.25}] [expr {$x+0.3}] [expr {$yt+0.25}]
    }
}

# ---- the whole block ----
# Kelvin feeds: which terminals of a device carry DC current into a diode's net (they land on <net>.f): every
# node but a cap's, a MOS gate and an npn base
proc gen::feed_nodes {model nodes dnets} {
    set out {}
    set k 0
    foreach n $nodes {
        set carries [expr {$model ne "cap_cmim" && !($k == 1 && $model in {npn13G2 sg13_lv_pmos sg13_lv_nmos})}]
        lappend out [expr {$carries && $n in $dnets ? "$n.f" : $n}]
        incr k
    }
    return $out
}
proc gen::block {cell} {
    variable nets; variable track_y0; variable cols; variable kelvin
    variable rail_net; variable rail_w_um; variable rail_top_um; variable rail_via_pitch_um
    set path [root cells $cell $cell.spice]
    set pins [dict get [net::parse $path $cell] pins]
    set ltypes [line_types]
    layout_begin $cell
    # the mirror references (diode-connected npn on a pin net) first: next to the rail's pin
    set first {}; set rest {}; set dnets {}
    foreach i [instances $path $cell] {
        lassign $i name model nodes params
        if {$kelvin && $model eq "npn13G2" && [lindex $nodes 0] eq [lindex $nodes 1] && [lindex $nodes 1] in $pins} {
            lappend first $i; lappend dnets [lindex $nodes 1]
        } else { lappend rest $i }
    }
    # then the devices that feed those diodes (a current terminal on a diode net: Rf, Mp1/Mp2, QS) and the MOS
    # that share a gate net with a feeding MOS (the rest of its mirror, kept contiguous for its source strap), in
    # netlist order: the feed run from a mirror output to its diode stays short (a PMOS output at VSD ~0.4 V loses
    # about 0.15 % of its current per mV on its drain)
    if {[llength $dnets]} {
        set gates {}
        foreach i $rest {
            lassign $i name model nodes
            if {$model in {sg13_lv_pmos sg13_lv_nmos} && [lindex $nodes 0] in $dnets} { lappend gates [lindex $nodes 1] }
        }
        set feeders {}; set others {}
        foreach i $rest {
            lassign $i name model nodes
            set cur [feed_nodes $model $nodes $dnets]
            set feeds [expr {[lsearch -glob $cur *.f] >= 0}]
            set mate [expr {$model in {sg13_lv_pmos sg13_lv_nmos} && [lindex $nodes 1] in $gates}]
            if {$feeds || $mate} { lappend feeders $i } else { lappend others $i }
        }
        set rest [concat $feeders $others]
    }
    # gen::near_pin: those instances (in netlist order) go right after the references, before the feeders
    variable near_pin
    if {[llength $near_pin]} {
        set np {}; set keep {}
        foreach i $rest { if {[lindex $i 0] in $near_pin} { lappend np $i } else { lappend keep $i } }
        foreach n $near_pin { if {$n ni [lmap i $np {lindex $i 0}]} { error "gen: near_pin instance $n is not in $cell" } }
        set rest [concat $np $keep]
    }
    # a diode's pin (sense) carries the mirror's base current (tens of uA): a fat track and columns too
    variable net_width_um; variable feed_w_um
    foreach n $dnets { if {![dict exists $net_width_um $n]} { dict set net_width_um $n $feed_w_um } }
    set x 0.0
    set lines {}
    foreach i [concat $first $rest] {
        lassign $i name model nodes params
        if {$model in $ltypes} {
            if {$rail_net ne ""} { error "gen: lines over a ground rail are not drawn by this generator ($name)" }
            lappend lines [list $name $model [um [dict get $params l]] [lindex $nodes 0] [lindex $nodes 1]]
            continue
        }
        if {[llength $dnets]} {
            if {$i in $first} { lset nodes 0 "[lindex $nodes 0].f" } else { set nodes [feed_nodes $model $nodes $dnets] }
        }
        switch -- $model {
            npn13G2 - rppd - cap_cmim {
                # substrate tap to vss before every non-well device (latch-up, device substrate pin)
                tap psub vss [expr {$x + 1.0}] -2.0
                set x [expr {$x + 2.5}]
                variable straps; lappend straps [list "" {} 0]   ;# a strap never spans another device
                set x [[dict get {npn13G2 npn rppd rppd cap_cmim cmim} $model] $name $nodes $params $x]
            }
            sg13_lv_pmos - sg13_lv_nmos {
                if {$model eq "sg13_lv_nmos"} { tap psub vss [expr {$x + 1.0}] -2.0; set x [expr {$x + 2.5}] }
                set x [mos $name $model $nodes $params $x]
            }
            default { error "gen: no layout rule for model $model ($name)" }
        }
    }
    # every pin and net gets a track; pins first (ports at the bank's west end); the rail net has none
    foreach p $pins { if {$p ne $rail_net} { track_y $p } }
    # the bank sits 5 um above the tallest device
    set ytop 0
    foreach {k v} [array get ::lay::pins] { if {[llength $v] == 5} { set ytop [expr {max($ytop, [lindex $v 4])}] } }
    foreach {k v} [array get ::lay::pins] { if {[string match *,bbox $k]} { set ytop [expr {max($ytop, [lindex $v 4])}] } }
    set track_y0 [expr {$ytop + 5.0}]
    foreach c $cols { if {[lindex $c 0] ne $rail_net} { track_y [lindex $c 0] } }
    foreach ln $lines { track_y [lindex $ln 3]; track_y [lindex $ln 4] }
    if {$rail_net ne "vss"} { track_y vss }
    set xmin [tcl::mathfunc::min {*}[lmap c $cols {lindex $c 1}]]
    set xa [expr {$xmin - 4.0}]
    set xb [expr {max($x, [tcl::mathfunc::max {*}[lmap c $cols {lindex $c 1}]]) + 2.0}]
    set ybank [bank_top]
    # lines above the bank, over one slotted Metal1 plane tied to vss by a Metal4 drop
    if {[llength $lines]} {
        lassign [draw_lines $lines [expr {$ybank + 3.0}] [expr {$xa + 25.0}]] drops maxx ylt
        set gx1 $xa; set gy1 [expr {$ybank + 3.0}]
        set gx2 [expr {$maxx + 25.0}]; set gy2 $ylt
        ground_plane $gx1 $gy1 $gx2 $gy2
        via_stack 1 4 [expr {$gx1+0.5}] [expr {$gy1+0.5}] [expr {$gx1+1.5}] [expr {$gy1+1.5}]
        lappend drops [list vss [expr {$gx1+1.0}] [expr {$gy1+1.0}]]
        draw_drops $drops
        foreach d $drops { set xb [expr {max($xb, [lindex $d 1] + 2.0)}] }
    }
    draw_columns
    draw_straps
    # the ground rail under the row: Metal2 (the straps land on it) doubled by Metal3 through via2 blocks, every
    # 5 um over the first 40 um (the reference diodes' returns to the pin) and every rail_via_pitch_um beyond;
    # the pin at its west end
    if {$rail_net ne ""} {
        set ry1 [expr {$rail_top_um - $rail_w_um}]
        rect metal2 $xa $ry1 $xb $rail_top_um
        rect metal3 $xa $ry1 $xb $rail_top_um
        set vx [expr {$xa + 0.3}]
        while {$vx + 1.5 <= $xb - 0.3} {
            via_stack -margin 0.1 2 3 $vx [expr {$ry1 + 0.3}] [expr {$vx + 1.5}] [expr {$rail_top_um - 0.3}]
            set vx [expr {$vx + ($vx < $xa + 40.0 ? 5.0 : $rail_via_pitch_um)}]
        }
        cell_port $rail_net metal3 $xa $ry1 [expr {$xa+2.0}] $rail_top_um
    }
    # nets joined by a line are one DC net: label each such group once, by the name the LVS reference gives it
    # (netlist.tcl: the union-find root, or its pins), so KLayout does not join two labels on one net
    array set uf {}
    foreach ln $lines {
        set ra [net::find uf [lindex $ln 3]]; set rb [net::find uf [lindex $ln 4]]
        if {$ra ne $rb} { set uf($rb) $ra }
    }
    array set haspin {}
    foreach p $pins { set haspin([net::find uf $p]) 1 }
    foreach n $nets {
        set y [track_y $n]; set h [expr {[track_w $n]/2.0}]
        rect metal3 $xa [expr {$y-$h}] $xb [expr {$y+$h}]
        if {$n in $::gen::double_nets} {
            rect metal4 $xa [expr {$y-$h}] $xb [expr {$y+$h}]
            rect metal5 $xa [expr {$y-$h}] $xb [expr {$y+$h}]
            for {set vx [expr {$xa + 0.3}]} {$vx + 1.5 <= $xb - 0.3} {set vx [expr {$vx + $::gen::double_pitch_um}]} {
                via_stack -margin 0.1 3 5 $vx [expr {$y-$h+0.3}] [expr {$vx+1.5}] [expr {$y+$h-0.3}]
            }
        }
        # a Kelvin feed track is the diode's net joined at the device: no label of its own
        if {[string match *.f $n]} continue
        if {$n in $pins} {
            cell_port $n metal3 $xa [expr {$y-$h}] [expr {$xa+2.0}] [expr {$y+$h}]
        } elseif {[net::find uf $n] eq $n && ![info exists haspin($n)]} {
            net_label $n metal3 $xa [expr {$y-$h}] [expr {$xa+2.0}] [expr {$y+$h}]
        }
    }
    layout_end
}

# =============================================================================================================
# RF floor-plan vocabulary (issue #7, H2): the LNA blocks are drawn by hand in their .mag.tcl with these procs,
# devices at the line ends and RF nodes a few um long. Sizes still come from the netlist (rf::netlist).
#   rf::netlist CELL          dict inst -> {model nodes params} (subckt defaults resolved, lengths/sizes in um)
#   rf::keepout x1 y1 x2 y2   a hole in the Metal1 ground plane (devices, their Metal1, non-vss stacks)
#   rf::plane x1 y1 x2 y2     the slotted Metal1 ground (vss) over the block, minus every keep-out
#   rf::tap x y               p+ substrate tap inside the plane (its Metal1 is the plane)
#   rf::npn / rf::cmim / rf::rppd INST ... X Y   a kit PCell with its origin at X,Y (returns nothing; pins by pin)
#   rf::line INST TYPE x y DIR LEN   ms_line (geometry-checked strip); the caller draws both end pads
# =============================================================================================================
namespace eval rf {
    variable keepouts {}
    variable ko_margin_um 1.0     ;# Metal1 clearance plane -> non-vss Metal1 (M1.b 0.18 um, with room for slivers)
}
proc rf::netlist {cell} {
    set path [root cells $cell $cell.spice]
    set out [dict create]
    foreach i [gen::instances $path $cell] {
        lassign $i name model nodes params
        set p [dict create]
        dict for {k v} $params {
            if {$k in {w l}} { dict set p $k [gen::um $v] } else { dict set p $k $v }
        }
        dict set out $name [list $model $nodes $p]
    }
    return $out
}
proc rf::param {nl inst key} { return [dict get [lindex [dict get $nl $inst] 2] $key] }
proc rf::keepout {x1 y1 x2 y2} {
    variable keepouts; variable ko_margin_um
    set m $ko_margin_um
    lappend keepouts [list [expr {min($x1,$x2)-$m}] [expr {min($y1,$y2)-$m}] [expr {max($x1,$x2)+$m}] [expr {max($y1,$y2)+$m}]]
}
# drawn in its own child cell <cell>_gnd: erasing the holes in the parent would also erase the routes' Metal1 and
# vias there. A parent Metal1 over the plane (taps, vss stacks) joins it.
proc rf::plane {x1 y1 x2 y2} {
    variable keepouts
    set top $::lay::cell
    load ${top}_gnd -silent
    ground_plane $x1 $y1 $x2 $y2
    foreach k $keepouts { rect -erase metal1 {*}$k }
    load $top -silent
    box_um 0 0 0 0
    getcell ${top}_gnd child 0 0 parent 0um 0um
}
proc rf::tap {x y} {
    rect psd [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
    rect metal1 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    rect psc [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}]
}
# device placement with the PCell origin at (x, y); the box is stored as pin "bbox"
proc rf::place {inst kind params x y} {
    device $inst $kind $params $x $y
    set name [lay::device_cell $kind $params]
    foreach l [split [read_file [file join $::lay::cache $name.pins]] \n] {
        if {[lindex $l 0] eq "bbox"} {
            lassign [lrange $l 2 5] a b c d
            set ::lay::pins($inst,bbox) [list {} [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$d}]]
        }
    }
}
proc rf::npn {inst nx x y} { place $inst npn13G2 [list Nx $nx] $x $y }
# the same device mirrored top-bottom about its origin row (Magic orientation "v", GDS m0): collector strip below,
# base strip above; the pins are mirrored with it
proc rf::npn_mx {inst nx x y} {
    set params [list Nx $nx]
    set name [lay::device_cell npn13G2 $params]
    set gds [lay::make_device_gds npn13G2 $params $name]
    if {[lsearch [cellname list allcells] $name] < 0} { gds read $gds; load $::lay::cell -silent }
    box_um $x $y $x $y
    getcell $name v child 0 0 parent [lay::um $x] [lay::um $y]
    identify $inst
    foreach l [split [read_file [file rootname $gds].pins] \n] {
        if {[llength $l] != 6} continue
        lassign $l p lyr x1 y1 x2 y2
        set ::lay::pins($inst,$p) [list $lyr [expr {$x+$x1}] [expr {$y-$y2}] [expr {$x+$x2}] [expr {$y-$y1}]]
    }
}
proc rf::cmim {inst w l x y} { place $inst cmim [list w [gen::fmt $w]u l [gen::fmt $l]u] $x $y }
proc rf::rppd {inst w l x y} { place $inst rppd [list w [gen::fmt $w]u l [gen::fmt $l]u] $x $y }
# box of a device as {x1 y1 x2 y2} before placement (origin at 0,0)
proc rf::dev_box {kind params} { return [gen::bbox $kind $params] }
proc rf::cmim_box {w l} { return [gen::bbox cmim [list w [gen::fmt $w]u l [gen::fmt $l]u]] }
# a large MIM's top plate (PLUS, TopMetal1 inset in the MIM) reached from TopMetal2: TopVia2 over the plate's
# middle half (MIM.e: no TopMetal1 route off a plate over 10 um); returns that TopMetal2 box {x1 y1 x2 y2}
proc rf::mim_top_tm2 {inst} {
    lassign [pin $inst PLUS] - px1 py1 px2 py2
    set cx [expr {($px1+$px2)/2}]; set cy [expr {($py1+$py2)/2}]
    set hx [expr {max(1.0, ($px2-$px1)/4)}]; set hy [expr {max(1.0, ($py2-$py1)/4)}]
    via_stack 6 7 [expr {$cx-$hx}] [expr {$cy-$hy}] [expr {$cx+$hx}] [expr {$cy+$hy}]
    return [list [expr {$cx-$hx-0.5}] [expr {$cy-$hy-0.5}] [expr {$cx+$hx+0.5}] [expr {$cy+$hy+0.5}]]
}
proc rf::line {inst type x y dir len} { return [ms_line X$inst $type $x $y $dir $len] }
