# cells/frontend/frontend.mag.tcl -- the front-end top cell (issue #7), assembled from the signed-off blocks
# (build/layout/<block>/<block>.gds: swt, lna1, balun, lna2, bias, sensor; a missing or stale block is laid out
# first) and the top's own devices (Cct, Rct), all read from cells/frontend/frontend.spice at layout time.
# No block size or pin position is typed here: every box and pin comes from the block's GDS (labels.py,
# pin_boxes.py, edge_metal1.py), so the floor plan re-flows when a block is re-drawn. Coordinates in um.
#
# Floor plan v3 (reports/signoff.md): the RF chain switch | lna1 | balun | lna2 runs east in one band, every RF
# connection an abutment (or a join of the balun's modelled lead), no RF net in the DC wiring.
#
#    +--[bias (mirrored)]-|spine|==== top bus (Metal5: vcasc vb2 vb1 vptat vdd vcc) ===================|e|
#    |  ^ above the strap |     |     |vb1 |vdd        |vb2          |vcasc     ^ outp corridor       |a|
#    +==v2=== ground strap =======+  +----+      [Cct Rct]      +---------------------------+     |s|
#    |                            |  |lna1|  c1 +-------+  s1    |                           |     |t|
#    |  switch (mirrored:   rf2 = in   |  =====|balun  |========| lna2 (inputs west)  outp N |     | |
#    |   rf2 north)                |  |    | pcold |(p W,s E)| s2 |                   outn S  |==vcc|s|
#  ant                              |  +----+     +-------+     +---------------------------+     |p|
#    |                     rf1 ==+  |                                 | outn       [sensor (mirrored)]==|i|
#    |                            |  | rf1 corridor (east, then south)  | corridor                  |n|
#    +-------------------------v1-+--+ .................................v.........................+e+
#
#   - the switch at the origin, mirrored top-bottom when its rf2 (receive) throw is in its lower half, so that rf1
#     (TX) is below and lna1 stands above rf1's corridor; its rfc pad is the top's `ant` pin (the RF pad is outside
#     the block and the area);
#   - lna1 abuts the switch, its `in` on the rf2 pad (a 9 um TopMetal2 join inside both boxes, as v1/v2);
#   - the balun (cells/balun: primary opened south, secondary north) turned 90 degrees clockwise (Magic "90":
#     primary leads west, secondary east), its p1 lead on lna1's c1 (east edge), p2 on pcold, the gap bridged by
#     TopMetal2 joins of the lead width (the drawn lead is models/balun.tbl's lead_p_um in all);
#   - lna2 unturned east of the balun, abutting it: the secondary leads' pads meet inp/inn; outp looks north and
#     outn south along free corridors to the block edge; rf1's corridor runs east then south, under lna1;
#   - DC: bias (mirrored: pins east) above the switch and the ground strap, one vertical Metal4 "spine" track per
#     net east of it, a Metal5 "top bus" over lna1, the balun and lna2 (drops on Metal4 to lna1's north pins,
#     Rct, lna2's vcasc), an "east spine" beyond lna2 down to lna2's vcc pin and the sensor (mirrored: pins
#     east) under lna2 east of the outn corridor. Supply tracks 5 um (IR drop of mA stage currents), bias 1 um;
#   - one ground along the RF chain: Metal1 bridges between facing vss Metal1 of neighbouring blocks, a Metal1
#     strap over the switch's top edge into lna1's plane (the switch has no vss Metal1 on its east edge).
# Every top-level wire is logged (net, layer, rectangle) with the block pins and the top ports to <cell>.wires:
# flow/layout/pex_top.tcl turns it into the top-level R+C of the post-layout view; the balun's placement goes to
# <cell>.winding for its geometry check in place (flow/layout/geom_balun.tcl frontend).
source [file join $::env(LAYOUT_FLOW) gen.tcl]
layout_begin frontend
set top_spice [root cells frontend frontend.spice]
set ::wires {}            ;# {net layer x1 y1 x2 y2}: every top-level wire, for pex_top.tcl
set ::wpins {}            ;# {net inst pin x y}: block pins reached by the top's wiring
set ::wports {}           ;# {net x y}: top ports
set ::wblocks {}          ;# {block x1 y1 x2 y2}: placed block boxes (the floor plan test reads them)
set ::corridors {}        ;# {port x1 y1 x2 y2 SIDE}: each RF port's corridor, the box grown to the block edge on SIDE

set power_w 5.0           ;# supply/ground track width (5 um: 1 um tracks lost 20 dB through IR drop, v1)
set sig_w 1.0             ;# bias track width (uA currents)
set track_space 1.5       ;# space between neighbouring tracks of one bank (Metal4/Metal5: M4.b/M5.b 0.21 um)
set v2_clear 0.9          ;# the switch's top-edge control run: Metal2 0.6 um wide, 0.3 um above the switch box
set corridor_half 28.25   ;# half width of an RF port's corridor: ms50 half width 8.75 + 2 h = 19.46 (geom.tcl)

# ---- logged drawing: a wire is a rect of a net; a stack joins the metals it spans at one spot ----
# (a wire of one net within 0.3 um of a wire of another net on the same layer is an error here, before LVS)
set ::drawn {}            ;# {net layer x1 y1 x2 y2}: every metal rectangle of the top's wiring (the check below)
proc check_clear {net layer r} {
    lassign $r p q u v
    foreach w $::drawn {
        lassign $w n l a b c d
        if {$l ne $layer || $n eq $net} continue
        if {$p < $c + 0.3 && $a < $u + 0.3 && $q < $d + 0.3 && $b < $v + 0.3} {
            error "frontend: $layer of $net at {$r} runs into $n at {$a $b $c $d}"
        }
    }
    lappend ::drawn [list $net $layer {*}$r]
}
proc wire {net layer x1 y1 x2 y2} {
    set r [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
    check_clear $net $layer $r
    rect $layer $x1 $y1 $x2 $y2
    lappend ::wires [list $net $layer {*}$r]
}
proc stack {net args} {
    set m $::lay::via_margin_um
    set a $args
    if {[lindex $a 0] eq "-margin"} { set m [lindex $a 1]; set a [lrange $a 2 end] }
    lassign $a lo hi x1 y1 x2 y2
    for {set k $lo} {$k <= $hi} {incr k} {
        check_clear $net [lay::metal $k] [list [expr {$x1-$m}] [expr {$y1-$m}] [expr {$x2+$m}] [expr {$y2+$m}]]
    }
    via_stack {*}$args
    lappend ::wires [list $net stack $x1 $y1 $x2 $y2]
}
proc top_port {net layer x1 y1 x2 y2} {
    cell_port $net $layer $x1 $y1 $x2 $y2
    lappend ::wports [list $net [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
}
proc pin_rec {net inst pin x y} { lappend ::wpins [list $net $inst $pin $x $y] }

# ---- orientation of a placed child (Magic getcell names): child (x, y) -> parent origin + xf(x, y) ----
proc xf {o x y} {
    switch -- $o {
        0 { return [list $x $y] }
        v { return [list $x [expr {-$y}]] }
        h { return [list [expr {-$x}] $y] }
        90 { return [list $y [expr {-$x}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list [expr {-$y}] $x] }
        default { error "frontend: orientation $o not handled" }
    }
}
proc xfbox {o X Y x1 y1 x2 y2} {
    lassign [xf $o $x1 $y1] a b; lassign [xf $o $x2 $y2] c d
    return [list [expr {$X + min($a,$c)}] [expr {$Y + min($b,$d)}] [expr {$X + max($a,$c)}] [expr {$Y + max($b,$d)}]]
}

# ---- a child block's box and pins from its GDS; laid out first if missing/stale ----
array set ::cinfo {}
proc child_info {c} {
    if {[info exists ::cinfo($c)]} { return $::cinfo($c) }
    set gds [file join [file dirname $::env(LAYOUT_DIR)] $c $c.gds]
    set stale [expr {![file exists $gds]}]
    foreach src [list [root cells $c $c.spice] [root cells $c $c.mag.tcl] [root models balun.tbl]] {
        if {$c ne "balun" && [file tail $src] eq "balun.tbl"} continue
        if {!$stale && [file exists $src] && [file mtime $src] > [file mtime $gds]} { set stale 1 }
    }
    if {$stale} { exec tclsh [root flow layout layout.tcl] $c 2>@1 }
    if {![file exists $gds]} { error "frontend: no layout of $c ($gds)" }
    set lab [file join $::env(LAYOUT_DIR) $c.labels]
    exec klayout -b -r [file join $::env(LAYOUT_FLOW) labels.py] -rd gds=$gds -rd cell=$c -rd result=$lab 2>@1
    set pb [file join $::env(LAYOUT_DIR) $c.pinboxes]
    exec klayout -b -r [root cells frontend pin_boxes.py] -rd gds=$gds -rd cell=$c -rd result=$pb 2>@1
    set bbox {}
    foreach l [split [read_file $lab] \n] { if {[lindex $l 0] eq "bbox"} { set bbox [lrange $l 1 4] } }
    set pins [dict create]
    foreach l [split [read_file $pb] \n] { if {[llength $l] == 6} { dict set pins [lindex $l 0] [lrange $l 1 5] } }
    set ::cinfo($c) [list $gds $bbox $pins]
    return $::cinfo($c)
}
# place a child with orientation o, its origin at (X, Y); remembers box and pins in top coordinates
array set ::placed {}
proc place_child {c o X Y} {
    lassign [child_info $c] gds bbox pins
    gds read $gds
    load frontend -silent
    box_um $X $Y $X $Y
    getcell $c $o child 0 0 parent [lay::um $X] [lay::um $Y]
    set tb [xfbox $o $X $Y {*}$bbox]
    set tp [dict create]
    dict for {p v} $pins {
        lassign $v l x1 y1 x2 y2
        dict set tp $p [list $l {*}[xfbox $o $X $Y $x1 $y1 $x2 $y2]]
    }
    set ::placed($c) [list $o $X $Y $tb $tp]
    lappend ::wblocks [list $c {*}$tb]
    return [list $tb $tp]
}
# origin (X, Y) that puts a child's box corner (x1 or x2, y1 or y2 after orientation) at a point
proc box_of {c o} { lassign [child_info $c] - bbox; return [xfbox $o 0 0 {*}$bbox] }
proc pin_of {c o p} {
    lassign [child_info $c] - - pins
    if {![dict exists $pins $p]} { error "frontend: block $c has no pin $p" }
    lassign [dict get $pins $p] l x1 y1 x2 y2
    return [list $l {*}[xfbox $o 0 0 $x1 $y1 $x2 $y2]]
}
proc pbox {c p} {
    lassign $::placed($c) - - - - tp
    if {![dict exists $tp $p]} { error "frontend: block $c has no pin $p" }
    return [lrange [dict get $tp $p] 1 4]
}
proc pmid {c p} { lassign [pbox $c $p] x1 y1 x2 y2; return [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]] }
proc pbox_layer {c p} { lassign $::placed($c) - - - - tp; return [lindex [dict get $tp $p] 0] }
proc bx {c} { return [lindex $::placed($c) 3] }

# ---- the netlist: which block pin is which top net ----
set top [net::parse $top_spice frontend]
set tpins [dict get $top pins]
set conn [dict create]      ;# conn(inst) = {model {formal->net}}
foreach i [gen::instances $top_spice frontend] {
    lassign $i name model nodes params
    set cp [net::cell_netlist $model]
    if {$cp eq ""} continue
    set formal [dict get [net::parse $cp $model] pins]
    set m [dict create]
    foreach f $formal n $nodes { dict set m $f $n }
    dict set conn $name [list $model $m]
}
# the balun layout cell stands for the top's bal1 instance: same pin order as the model
foreach i [dict get $top insts] { if {[lindex $i 1] eq "bal1"} { set balinst [lindex $i 0]; set bnodes [lindex $i 2] } }
set m [dict create]
foreach f {p1 p2 pct s1 s2 sct vss} n $bnodes { dict set m $f $n }
dict set conn X$balinst [list balun $m]
proc net_of {inst pin} { return [dict get [lindex [dict get $::conn $inst] 1] $pin] }
proc inst_of {model} {
    dict for {k v} $::conn { if {[lindex $v 0] eq $model} { return $k } }
    error "frontend.spice has no instance of $model"
}
set sw [inst_of swt]; set s1 [inst_of lna1]; set s2 [inst_of lna2]; set bi X$balinst
set ib [inst_of bias]; set isn [inst_of sensor]
set vss [net_of $sw vss]
foreach n [list vcc vdd] { if {$n ni $tpins} { error "frontend: the top has no $n pin (supply tracks are sized by name)" } }


# ============================== RF chain: switch, lna1, balun, lna2 (one band, west to east) ====================
# the switch at the origin, mirrored when rf2 is in its lower half (rf2 north, rf1 south)
lassign [box_of swt 0] - sy1 - sy2
lassign [pin_of swt 0 rf2] - - ry1 - ry2
set sw_o [expr {($ry1 + $ry2) / 2.0 < ($sy1 + $sy2) / 2.0 ? "v" : "0"}]
lassign [place_child swt $sw_o 0 0] sbox
lassign $sbox sx1 sy1 sx2 sy2
lassign [pmid swt rf2] rx ry
lassign [pmid swt rf1] r1x r1y
if {$sx2 - $rx > 3.0 || $sx2 - $r1x > 3.0} { error "frontend: the switch's rf1/rf2 pins are not on its east edge" }
if {$r1y > $ry} { error "frontend: the switch's rf1 is above rf2 after the mirror" }

# lna1 abuts the switch, its `in` on rf2; c1 and pcold on its east edge, the DC pins on its north edge
lassign [box_of lna1 0] lx1 ly1 lx2 ly2
lassign [pin_of lna1 0 in] - ix1 iy1 ix2 iy2
if {($ix1 + $ix2) / 2.0 - $lx1 > 3.0} { error "frontend: lna1's in pin is not on its west edge" }
foreach p {c1 pcold} {
    lassign [pin_of lna1 0 $p] - px1 - px2 -
    if {$lx2 - ($px1 + $px2) / 2.0 > 3.0} { error "frontend: lna1's $p pin is not on its east edge (floor plan v3)" }
}
place_child lna1 0 [expr {$sx2 - $lx1}] [expr {$ry - ($iy1 + $iy2) / 2.0}]
lassign [bx lna1] l1x1 l1y1 l1x2 l1y2
lassign [pmid lna1 in] px py
set net [net_of $s1 in]
# the 9 um TopMetal2 join between the rf2 pad and the in pin (inside both boxes, 0.03 ohm: as v1)
wire $net metal7 $rx [expr {$ry-4.5}] $px [expr {$ry+4.5}]
pin_rec $net $s1 in $px $ry
pin_rec $net $sw rf2 $rx $ry
# rf1's corridor (east out of the switch, then south to the block edge) must pass under lna1
set rf1_top [expr {$r1y + $corridor_half}]
if {$l1y1 < $rf1_top + 0.5} {
    error "frontend: lna1's bottom ([format %.1f $l1y1]) reaches into rf1's corridor (top [format %.1f $rf1_top]): lna1 too tall below its input"
}

# the balun turned 90 degrees (primary leads west, secondary east): its p1 lead centred on lna1's c1, its west edge
# join_um east of lna1 (the join completes the lead: lead_p_um in all), TopMetal2 joins of the lead width
set brow [lsearch -inline -index 0 [split [read_file [root models balun.tbl]] \n] bal1]
lassign $brow - b_outer b_w b_gap - - - - b_po b_so b_leadp b_leads
if {$b_po ne "S" || $b_so ne "N"} { error "frontend: the floor plan needs the balun cell's primary opened south, secondary north" }
set bo 90
set b_popen W; set b_sopen E                          ;# the openings after the turn (the geometry check's sides)
set bwf [file join [file dirname $::env(LAYOUT_DIR)] balun balun.winding]
child_info balun
lassign [read_file $bwf] - - - - - b_leadp_cell
set join_um [expr {$b_leadp - $b_leadp_cell}]
lassign [box_of balun $bo] bbx1 bby1 bbx2 bby2
lassign [pin_of balun $bo p1] - - a1 - a2
lassign [pin_of balun $bo p2] - - a3 - a4
if {($a1 + $a2) < ($a3 + $a4)} { error "frontend: the turned balun puts p1 south of p2 (lna1's c1 is north of pcold)" }
lassign [pmid lna1 c1] - c1y
set bX [expr {$l1x2 + $join_um - $bbx1}]
set bY [expr {$c1y - ($a1 + $a2) / 2.0}]
place_child balun $bo $bX $bY
lassign [bx balun] bx1 by1 bx2 by2
set xb $bX; set yb $bY            ;# winding centre (the balun cell's origin is the octagon's centre)
foreach {p lp} [list p1 c1 p2 pcold] {
    lassign [pbox balun $p] - jy1 - jy2
    set net [net_of $bi $p]
    if {$net ne [net_of $s1 $lp]} { error "frontend: balun $p and lna1 $lp are different nets" }
    lassign [pbox lna1 $lp] - ly1p - ly2p
    # p2 lands on pcold's TopMetal2 (wider than the lead: the lead ends at the block edge); p1 on the narrower c1
    if {$lp eq "pcold" && ($jy1 < $ly1p - 0.01 || $jy2 > $ly2p + 0.01)} {
        error "frontend: the balun's p2 lead ([format %.2f $jy1]..[format %.2f $jy2]) does not land on lna1's pcold pin"
    }
    wire $net metal7 $l1x2 $jy1 $bx1 $jy2
    pin_rec $net $s1 $lp $l1x2 [expr {($jy1+$jy2)/2.0}]
    pin_rec $net $bi $p $bx1 [expr {($jy1+$jy2)/2.0}]
}
# where the winding is and how it is turned, for its geometry check in the top (geom_balun.tcl frontend)
set f [open [file join $::env(LAYOUT_DIR) frontend.winding] w]; puts $f "bal1 $xb $yb - - - $b_popen $b_sopen"; close $f

# lna2 unturned east of the balun, abutting it: inp/inn (west edge) on the secondary pads s1/s2
lassign [box_of lna2 0] qx1 qy1 qx2 qy2
lassign [pin_of lna2 0 inp] - ipx1 ipy1 ipx2 ipy2
lassign [pin_of lna2 0 inn] - inx1 iny1 inx2 iny2
if {($ipx1 + $ipx2) / 2.0 - $qx1 > 3.0} { error "frontend: lna2's inputs are not on its west edge" }
lassign [pin_of balun $bo s1] - - s1a - s1b
if {($ipy1 + $ipy2) < ($iny1 + $iny2) || ($s1a + $s1b) < 0} { error "frontend: lna2's inp and the balun's s1 are not both north" }
set yin2 [expr {($ipy1 + $ipy2 + $iny1 + $iny2) / 4.0}]
place_child lna2 0 [expr {$bx2 - $qx1}] [expr {$yb - $yin2}]
lassign [bx lna2] q2x1 q2y1 q2x2 q2y2

# ---- RF ports: ant (the switch's rfc pad), rf1 (its TX pad), outp/outn (lna2's output pins), each with its
# corridor (ms50 half width + 2 h either side) to the block edge, kept free of blocks (the floor-plan test) ----
set padmap [dict create]
foreach i [dict get $top insts] { if {[lindex $i 1] eq "rfpad"} { dict set padmap [lindex $i 2 1] [lindex $i 2 0] } }
proc rf_port {c inst p} {
    set n [net_of $inst $p]
    if {[dict exists $::padmap $n]} { set n [dict get $::padmap $n] }
    if {$n ni $::tpins} { error "frontend: $c pin $p is not a top RF port" }
    lassign [pmid $c $p] x y
    top_port $n [lay::metal [dict get {134 7 126 6 10 2 8 1} [pbox_layer $c $p]]] [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
    return [list $n $x $y]
}
rf_port swt $sw rfc
# rf1: out of the switch's east edge, then south: the corridor is the line's box east of the switch, grown south
lassign [rf_port swt $sw rf1] n x y
lappend ::corridors [list $n $sx2 [expr {$y - $corridor_half}] [expr {$sx2 + 2 * $corridor_half}] [expr {$y + $corridor_half}] S]
foreach p {outp outn} {
    lassign [rf_port lna2 $s2 $p] n x y
    set side [expr {abs($y - $q2y2) < 3.0 ? "N" : (abs($y - $q2y1) < 3.0 ? "S" : "")}]
    if {$side eq ""} { error "frontend: lna2's $p is on neither its north nor its south edge" }
    set ye [expr {$side eq "N" ? $q2y2 : $q2y1}]
    lappend ::corridors [list $n [expr {$x - $corridor_half}] $ye [expr {$x + $corridor_half}] $ye $side]
}
set outn_x1 1e9
foreach c $::corridors { if {[lindex $c 0] eq [net_of $s2 outn]} { set outn_x1 [lindex $c 1]; set outn_x2 [lindex $c 3] } }
# the switch's control pins: one on its bottom edge is a top port as it is; one on its top edge runs west on Metal2
# just above the switch to the block's west edge
foreach p {v1 v2} {
    lassign [pbox swt $p] x1 y1 x2 y2
    set n [net_of $sw $p]
    set xm [expr {($x1+$x2)/2.0}]
    if {abs($y1 - $sy1) < 3.0} {
        top_port $n metal2 [expr {$xm-1.5}] $sy1 [expr {$xm+1.5}] [expr {$sy1+2.0}]
    } elseif {abs($y2 - $sy2) < 3.0} {
        set yv [expr {$sy2 + 0.3}]
        wire $n metal2 [expr {$xm-0.3}] [expr {$y2 - 1.0}] [expr {$xm+0.3}] [expr {$yv + 0.6}]
        wire $n metal2 $sx1 $yv [expr {$xm+0.3}] [expr {$yv + 0.6}]
        pin_rec $n $sw $p $xm [expr {$y2 - 0.5}]
        top_port $n metal2 $sx1 $yv [expr {$sx1 + 2.0}] [expr {$yv + 0.6}]
    } else { error "frontend: switch pin $p on neither its top nor its bottom edge" }
}
# ============================== one ground: Metal1 bridges between facing planes =============================
# Where two placed blocks face each other across a gap of at most 30 um (Slt.c.M1: no slits needed below 30 um),
# every stretch where both blocks' vss Metal1 meets the facing sides (edge_metal1.py, top coordinates) gets Metal1
# bridges of at most 10 um, 5 um apart, 1 um into each plane. Each bridge is logged as vss wiring with a vss pin
# record at both ends (pex_top.tcl).
set bridge_w_max 10.0
set bridge_space 5.0
set bridge_gap_max 30.0
proc edge_m1 {c side} {
    lassign $::placed($c) o X Y
    lassign [child_info $c] gds
    set res [file join $::env(LAYOUT_DIR) $c.edge$side]
    exec klayout -b -r [root cells frontend edge_metal1.py] -rd gds=$gds -rd cell=$c -rd side=$side -rd orient=$o \
        -rd ox=$X -rd oy=$Y -rd result=$res 2>@1
    set out {}
    foreach l [split [read_file $res] \n] { if {[llength $l] == 3} { lappend out $l } }
    return $out
}
# a below/left of b: vertical pair (a's N edge faces b's S edge) or horizontal (a's E faces b's W)
proc ground_bridges {a ia b ib dir} {
    set na [net_of $ia vss]; set nb [net_of $ib vss]
    if {$na ne $nb} { error "frontend: $a and $b have different grounds ($na, $nb)" }
    lassign [expr {$dir eq "V" ? {N S} : {E W}}] sa sb
    set n 0
    foreach ea [edge_m1 $a $sa] {
        lassign $ea ema loa hia
        foreach eb [edge_m1 $b $sb] {
            lassign $eb emb lob hib
            if {$emb - $ema > $::bridge_gap_max || $emb - $ema < -0.01} continue
            set lo [expr {max($loa, $lob)}]; set hi [expr {min($hia, $hib)}]
            for {set u $lo} {$u + 1.0 <= $hi} {set u [expr {$u + $::bridge_w_max + $::bridge_space}]} {
                set u2 [expr {min($hi, $u + $::bridge_w_max)}]
                set m [expr {($u + $u2) / 2.0}]
                if {$dir eq "V"} {
                    wire $na metal1 $u [expr {$ema - 1.0}] $u2 [expr {$emb + 1.0}]
                    pin_rec $na $ia vss $m [expr {$ema - 0.5}]; pin_rec $nb $ib vss $m [expr {$emb + 0.5}]
                } else {
                    wire $na metal1 [expr {$ema - 1.0}] $u [expr {$emb + 1.0}] $u2
                    pin_rec $na $ia vss [expr {$ema - 0.5}] $m; pin_rec $nb $ib vss [expr {$emb + 0.5}] $m
                }
                incr n
            }
        }
    }
    puts "frontend: ground bridges $a-$b: $n"
    return $n
}
# a below b, their facing vss stretches side by side (no overlap along the edge, at most link_reach apart): a
# Metal1 link in the gap between the two boxes (a run 0.5 um clear of both boxes, a 2 um stub into each plane)
set link_reach 40.0
proc ground_link {a ia b ib} {
    set na [net_of $ia vss]
    set best {}
    foreach ea [edge_m1 $a N] {
        lassign $ea ema loa hia
        foreach eb [edge_m1 $b S] {
            lassign $eb emb lob hib
            set gap [expr {$emb - $ema}]
            if {$gap < 1.4 || $gap > $::bridge_gap_max} continue
            # b's stretch east of a's (a's east end to b's west end), or west of it
            foreach {xa xb} [list [expr {$hia - 4.0}] [expr {$lob + 1.0}] [expr {$loa + 4.0}] [expr {$hib - 1.0}]] {
                set d [expr {abs($xb - $xa)}]
                if {$d > $::link_reach || $d < 4.0} continue
                if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $xa $xb $ema $emb] }
            }
        }
    }
    if {$best eq ""} { puts "frontend: ground link $a-$b: none"; return 0 }
    lassign $best - xa xb ema emb
    set y1 [expr {$ema + 0.5}]; set y2 [expr {$emb - 0.5}]
    wire $na metal1 [expr {$xa - 1.0}] [expr {$ema - 1.0}] [expr {$xa + 1.0}] $y2
    wire $na metal1 [expr {min($xa,$xb) - 1.0}] $y1 [expr {max($xa,$xb) + 1.0}] $y2
    wire $na metal1 [expr {$xb - 1.0}] $y1 [expr {$xb + 1.0}] [expr {$emb + 1.0}]
    pin_rec $na $ia vss $xa [expr {$ema - 0.5}]; pin_rec $na $ib vss $xb [expr {$emb + 0.5}]
    puts "frontend: ground link $a-$b at x [format %.1f $xa]..[format %.1f $xb]"
    return 1
}
# the switch's plane has no vss Metal1 on its east edge (its throw pads and device banks are there): its ground meets
# the RF chain's through a Metal1 strap over the switch's top edge, from the east end of its top-edge plane into
# lna1's plane on lna1's west edge (lna1 stands above the switch's top edge there). 28 um tall (< 30 um: no slits),
# about 0.2 ohm; floor plan v2 measured why it must be a strap: a 0.8 um link (3 ohm of common ground between the
# switch and lna1) cost 2.7 dB of gain (typ, 27 C, blocks schematic: pex_top.tcl -ground wired vs ideal).
set strap_h 28.0
proc ground_strap {} {
    global sw s1 sy2 strap_h vss
    lassign [bx lna1] l1x1 l1y1 l1x2 l1y2
    set best {}
    foreach st [edge_m1 swt N] {
        lassign $st em lo hi
        if {$hi - $lo < 20.0} continue
        if {$best eq "" || $hi > [lindex $best 2]} { set best $st }
    }
    set wl {}
    foreach st [edge_m1 lna1 W] { lassign $st em lo hi; if {$lo < $sy2 + 1.0 && $hi > $sy2 + $strap_h} { set wl $st } }
    if {$best eq "" || $wl eq ""} { error "frontend: no switch top-edge plane or no lna1 west-edge plane above it for the ground strap" }
    lassign $best em lo hi
    lassign $wl eml
    set xa [expr {$hi - $strap_h}]
    wire $vss metal1 $xa [expr {$em - 1.0}] [expr {$hi - 2.0}] [expr {$sy2 + 0.3}]
    wire $vss metal1 $xa [expr {$sy2 + 0.3}] [expr {$eml + 1.0}] [expr {$sy2 + $strap_h}]
    pin_rec $vss $sw vss [expr {$xa + 8.0}] [expr {$em - 0.5}]
    pin_rec $vss $s1 vss [expr {$eml + 0.5}] [expr {$sy2 + $strap_h / 2.0}]
    puts "frontend: ground strap swt-lna1 x [format %.1f $xa]..[format %.1f [expr {$eml + 1.0}]]"
    return [list $xa [expr {$eml + 1.0}]]
}
set strap_x [ground_strap]
set nbr 0
incr nbr [ground_bridges lna1 $s1 balun $bi H]
incr nbr [ground_bridges balun $bi lna2 $s2 H]
if {$nbr == 0} { error "frontend: no ground bridge along the RF chain" }
# the output's ground: lna2's plane carried down outn's corridor to the block's bottom edge (the Metal1 ground the
# outn line runs over, two 26 um strips with a 4.5 um slit: Slt.c.M1), a second vss port there (the differential
# output pad's ground). Without it the whole LNA's ground met the top's only vss pin through the strap: pex_top
# measured +0.12 dB NF (wired against ideal ground, blocks schematic, typ 27 C).
set gstr {}
foreach st [edge_m1 lna2 S] {
    lassign $st em lo hi
    if {$lo <= $outn_x1 + 0.01 && $hi >= $outn_x2 - 0.01} { set gstr $st }
}
if {$gstr eq ""} { error "frontend: lna2 has no plane along its south edge across outn's corridor" }
lassign $gstr gem
set gw [expr {($outn_x2 - $outn_x1 - 4.5) / 2.0}]
foreach gx [list $outn_x1 [expr {$outn_x2 - $gw}]] {
    wire $vss metal1 $gx $sy1 [expr {$gx + $gw}] [expr {$gem + 1.0}]
    pin_rec $vss $s2 vss [expr {$gx + $gw / 2.0}] [expr {$gem + 0.5}]
}
top_port $vss metal1 $outn_x1 $sy1 [expr {$outn_x1 + $gw}] [expr {$sy1 + 2.0}]

# ============================== DC: bias + spine, top bus, drops, Cct/Rct, east spine + sensor ===============
# vertical Metal4 track banks ("spines") and horizontal Metal5 bus rows, one track per net; a track's extent is the
# span of its taps (each tap a via stack onto it, or a Metal3 run ending in one)
proc trk_w {net} { return [expr {$net in [list vcc vdd $::vss] ? $::power_w : $::sig_w}] }
array set ::TX {}         ;# TX(bank,net) = x of the net's vertical track in that bank
array set ::TY {}         ;# TY(bank,net) = {ymin ymax} of its taps
array set ::RY {}         ;# RY(net) = y of the net's bus row
array set ::RX {}         ;# RX(net) = {xmin xmax} of its taps
proc bank {name nets x0 dir} {
    # tracks from x0 outwards (dir -1: westwards, +1: eastwards), in list order; returns the far edge
    set x $x0
    foreach n $nets {
        set w [trk_w $n]
        set ::TX($name,$n) [expr {$x + $dir * $w / 2.0}]
        set x [expr {$x + $dir * ($w + $::track_space)}]
    }
    return [expr {$x - $dir * $::track_space}]
}
proc vtap {b net y} {
    if {![info exists ::TY($b,$net)]} { set ::TY($b,$net) [list $y $y] }
    lassign $::TY($b,$net) a c
    set ::TY($b,$net) [list [expr {min($a,$y)}] [expr {max($c,$y)}]]
}
proc htap {net x} {
    if {![info exists ::RX($net)]} { set ::RX($net) [list $x $x] }
    lassign $::RX($net) a c
    set ::RX($net) [list [expr {min($a,$x)}] [expr {max($c,$x)}]]
}
# a Metal3 (or Metal2) run from a point to the net's track in bank b, stacked onto the track
# (a run wider than 0.6 um lands on a via array as wide as the run and the track allow: a supply pin's run carries mA)
proc to_track {b net x y {w 0.6} {lv 3}} {
    set xt $::TX($b,$net)
    wire $net [lay::metal $lv] [expr {min($x, $xt) - 0.3}] [expr {$y - $w/2}] [expr {max($x, $xt) + 0.3}] [expr {$y + $w/2}]
    set hx [expr {$w > 0.6 ? max(0.3, [trk_w $net]/2.0 - 0.3) : 0.3}]
    set hy [expr {max(0.3, $w/2.0 - 0.1)}]
    stack $net -margin 0.1 $lv 4 [expr {$xt-$hx}] [expr {$y-$hy}] [expr {$xt+$hx}] [expr {$y+$hy}]
    vtap $b $net $y
}
# a vertical track meets its bus row: via4 there
proc track_to_row {b net} {
    set h [expr {[trk_w $net] / 2.0 - 0.3}]
    set x $::TX($b,$net); set y $::RY($net)
    stack $net -margin 0.1 4 5 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    vtap $b $net $y
    htap $net $x
}
# a block's DC pin on its north edge: stack Metal3 -> Metal4 at the pin, a Metal4 column up to the net's bus row
proc drop {net c inst p {w 1.0} {ytop ""}} {
    lassign [pbox $c $p] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set h [expr {max(0.3, min($w, $x2 - $x1) / 2.0 - 0.2)}]
    stack $net -margin 0.1 3 4 [expr {$x - $h}] [expr {$y2 - 1.5}] [expr {$x + $h}] [expr {$y2 - 0.5}]
    set yt [expr {$ytop eq "" ? $::RY($net) + [trk_w $net] / 2.0 : $ytop}]
    wire $net metal4 [expr {$x - $w/2}] [expr {$y2 - 1.6}] [expr {$x + $w/2}] $yt
    set hh [expr {min($w, [trk_w $net]) / 2.0 - 0.3}]
    stack $net -margin 0.1 4 5 [expr {$x - $hh}] [expr {$::RY($net) - $hh}] [expr {$x + $hh}] [expr {$::RY($net) + $hh}]
    pin_rec $net $inst $p $x [expr {$y2 - 1.0}]
    htap $net $x
    return $x
}

# ---- the bias above the ground strap, mirrored (pins east), its spine east of it and west of lna1 ----
set bias_nets [list $vss vcc vdd [net_of $isn vptat] [net_of $s1 vb1] [net_of $ib vb2] [net_of $s2 vcasc]]
set spine_x2 [expr {$l1x1 - 2.0}]
set spine_x1 [bank W [lreverse $bias_nets] $spine_x2 -1]
proc place_dc {c inst o xe ybot b} {
    # a DC block mirrored (pins on its east side), its east edge at xe, bottom at ybot; each pin by Metal3 to bank b
    lassign [box_of $c $o] x1 y1 x2 y2
    place_child $c $o [expr {$xe - $x2}] [expr {$ybot - $y1}]
    lassign $::placed($c) - - - - tp
    foreach p [dict keys $tp] {
        if {![dict exists [lindex [dict get $::conn $inst] 1] $p]} continue    ;# internal net labels
        set net [net_of $inst $p]
        lassign [pbox $c $p] px1 py1 px2 py2
        if {![info exists ::TX($b,$net)]} { error "frontend: $c pin $p (net $net) has no track in bank $b" }
        set y [expr {($py1+$py2)/2.0}]
        # the run as wide as the pin and the net's track (a supply/ground pin of the bias is 4-8 um: its mA)
        set w [expr {max(0.6, min($py2 - $py1, [trk_w $net]))}]
        to_track $b $net [expr {$px1 + 0.2}] $y $w
        pin_rec $net $inst $p [expr {$px1 + 0.5}] $y
    }
}
lassign $strap_x strap_x1
place_dc bias $ib h [expr {$spine_x1 - 3.0}] [expr {$sy2 + $strap_h + 2.0}] W
lassign [bx bias] bix1 biy1 bix2 biy2
# the bias with its DC distribution (ground rail, Kelvin reference diodes, wide supply tracks: issue #7 BGND) is
# longer than the switch: it may overhang the switch's west edge (the top's box grows with it; the ant pad sits
# at the switch's mid-height, below the strap), but not by more than bias_overhang_max_um. 60 -> 155 um with the
# metal-TCR retune (reports/lna.md: the bias row gained the hot boost QB with its divider and emitter R and three
# mirror fingers, ~90 um): the guard holds the area, and the top box is then 1083 x 392.5 um = 0.425 mm2 (row 0.5)
set bias_overhang_max_um 155.0
if {$bix1 < $sx1 - $bias_overhang_max_um} { error "frontend: the bias overhangs the switch by more than $bias_overhang_max_um um ([format %.1f $bix1] < [format %.1f $sx1])" }

# ---- the switch's ground on the spine's vss track: a Metal1 tab on its top-edge plane, a stack to Metal4 ----
set best {}
foreach st [edge_m1 swt N] {
    lassign $st em lo hi
    if {$hi - $lo < 6.0} continue
    set xc [expr {max($lo + 3.0, min($hi - 3.0, $::TX(W,$vss)))}]
    set d [expr {abs($xc - $::TX(W,$vss))}]
    if {$best eq "" || $d < [lindex $best 2]} { set best [list $em $xc $d] }
}
if {$best eq ""} { error "frontend: the switch has no vss Metal1 >= 6 um on its top edge to tie the spine's ground to" }
lassign $best em xg
set yg [expr {$sy2 + $v2_clear + 2.2}]
wire $vss metal1 [expr {$xg - 2.5}] [expr {$em - 1.0}] [expr {$xg + 2.5}] [expr {$yg + 1.5}]
stack $vss 1 4 [expr {$xg - 1.5}] [expr {$yg - 1.0}] [expr {$xg + 1.5}] [expr {$yg + 1.0}]
pin_rec $vss $sw vss $xg [expr {$em - 0.5}]
wire $vss metal4 [expr {min($xg, $::TX(W,$vss)) - 1.5}] [expr {$yg - 1.5}] [expr {max($xg, $::TX(W,$vss)) + 1.5}] [expr {$yg + 1.5}]
vtap W $vss $yg
# the top's ground pin: on the switch's plane at its west edge (the RF ground of the antenna pad)
set wst [lindex [lsort -real -index 1 [edge_m1 swt W]] 0]
if {$wst eq ""} { error "frontend: the switch has no vss Metal1 on its west edge for the ground pin" }
lassign $wst em lo hi
set yp [expr {($lo + $hi) / 2.0}]
wire $vss metal1 $sx1 [expr {$yp - 2.0}] [expr {$em + 1.0}] [expr {$yp + 2.0}]
pin_rec $vss $sw vss [expr {$em + 0.5}] $yp
top_port $vss metal1 $sx1 [expr {$yp - 2.0}] [expr {$sx1 + 2.0}] [expr {$yp + 2.0}]

# ---- the top's own devices (Cct, Rct) above the balun, between lna1 and lna2: Cct's top plate and Rct's head on
# sct (the turned balun's sct pin on its north edge), Cct's bottom plate on lna1's plane (its east edge), Rct's
# other head (vb2) up to the bus ----
set sctnet [net_of $bi sct]
lassign [pmid balun sct] sctx scty
if {abs($scty - $by2) > 1.5} { error "frontend: the turned balun's sct pin is not on its north edge" }
foreach i [gen::instances $top_spice frontend] {
    lassign $i name model nodes params
    switch -- $model {
        cap_cmim { set cct [list $name $nodes $params] }
        rppd { set rct [list $name $nodes $params] }
        npn13G2 - sg13_lv_pmos - sg13_lv_nmos { error "frontend: top-level $model not placed by this assembly" }
    }
}
lassign $cct cname cnodes cparams
if {[lindex $cnodes 0] ne $sctnet} { error "frontend: Cct's top plate is not on sct" }
set cw [gen::um [dict get $cparams w]]; set cl [gen::um [dict get $cparams l]]
lassign [rf::cmim_box $cw $cl] mx1 my1 mx2 my2
set cxo [expr {$l1x2 + 6.0 - $mx1}]                 ;# 6 um east of lna1: room for the vss tab and its stack
set cyo [expr {$by2 + 3.5 - $my1}]
if {$cxo + $mx2 + 6.0 > $q2x1} { error "frontend: no room for Cct between lna1 and lna2" }
rf::cmim X$cname $cw $cl $cxo $cyo
lassign [rf::mim_top_tm2 X$cname] tx1 ty1 tx2 ty2
lappend ::wires [list $sctnet stack $tx1 $ty1 $tx2 $ty2]
set xs [expr {$cxo + $mx2 + 2.0}]      ;# sct stack east of the MIM
wire $sctnet metal7 $tx1 $ty1 [expr {$xs + 3.0}] $ty2
set ysc [expr {($ty1+$ty2)/2}]
stack $sctnet 2 7 $xs [expr {$ysc - 1.5}] [expr {$xs + 3.0}] [expr {$ysc + 1.5}]
# the sct riser: Metal2 from the stack down to just above the balun, west to over the sct pin, down onto it
set ysr [expr {$by2 + 1.5}]
wire $sctnet metal2 [expr {$xs + 1.0}] [expr {min($ysc, $ysr) - 0.5}] [expr {$xs + 2.0}] [expr {max($ysc, $ysr) + 0.5}]
wire $sctnet metal2 [expr {min($sctx, $xs + 1.0) - 0.5}] [expr {$ysr - 0.5}] [expr {$xs + 2.0}] [expr {$ysr + 0.5}]
wire $sctnet metal2 [expr {$sctx - 0.5}] [expr {$scty - 0.5}] [expr {$sctx + 0.5}] [expr {$ysr + 0.5}]
pin_rec $sctnet $bi sct $sctx $scty
pin_rec $sctnet dev $sctnet [expr {$xs + 1.5}] $ysc
# bottom plate (MINUS, Metal5): west tab, stacked down to Metal1, Metal1 west 1 um into lna1's plane
lassign [pin X$cname MINUS] - bx1m by1m bx2m by2m
set ym [expr {($by1m + $by2m) / 2}]
set estr [lsearch -inline -all -index 0 [edge_m1 lna1 E] *]
set ok 0
foreach st $estr { lassign $st eml lo hi; if {$lo < $ym - 3.0 && $hi > $ym + 3.0} { set ok 1; set eml1 $eml } }
if {!$ok} { error "frontend: lna1 has no plane on its east edge beside Cct's tab" }
rect metal5 [expr {$bx1m - 4.0}] [expr {$ym - 2.5}] [expr {$bx1m + 0.5}] [expr {$ym + 2.5}]
stack $vss -margin 0.2 1 5 [expr {$bx1m - 3.5}] [expr {$ym - 2.0}] [expr {$bx1m - 1.0}] [expr {$ym + 2.0}]
wire $vss metal1 [expr {$eml1 - 1.0}] [expr {$ym - 2.5}] [expr {$bx1m - 1.0}] [expr {$ym + 2.5}]
pin_rec $vss $s1 vss [expr {$eml1 - 0.5}] $ym
pin_rec $vss dev $vss [expr {$bx1m - 2.2}] $ym
# Rct above Cct: head on sct to the sct stack's Metal2; head on vb2: a stack to Metal4, a column up to the bus
lassign $rct rname rnodes rparams
set rw [gen::um [dict get $rparams w]]; set rl [gen::um [dict get $rparams l]]
set rxo [expr {$cxo + $mx1 + 4.0}]
set ryo [expr {$cyo + $my2 + 6.0}]
rf::rppd X$rname $rw $rl $rxo $ryo
foreach hp {1 2} hn [lrange $rnodes 0 1] {
    lassign [pin X$rname $hp] - hx1 hy1 hx2 hy2
    set hy [expr {($hy1+$hy2)/2}]
    if {$hn eq $sctnet} {
        rect metal1 $hx1 $hy1 [expr {$xs + 2.0}] $hy2
        stack $sctnet -margin 0.1 1 2 [expr {$xs + 1.2}] [expr {$hy - 0.3}] [expr {$xs + 1.8}] [expr {$hy + 0.3}]
        wire $sctnet metal2 [expr {$xs + 1.0}] [expr {$ysc}] [expr {$xs + 2.0}] [expr {$hy + 0.5}]
    } else {
        set rct_vb2 [list $hn [expr {($hx1 + $hx2) / 2.0}] $hy $hx1 $hx2 $hy1 $hy2]
    }
}

# ---- top bus rows (Metal5) over lna1, the balun, Cct/Rct and lna2 ----
set bus_nets [list [net_of $s2 vcasc] [net_of $ib vb2] [net_of $s1 vb1] [net_of $isn vptat] vdd vcc]
set ybus0 [expr {max($l1y2, $q2y2, $biy2 - 20.0, $ryo + 4.0) + 2.0}]
set y $ybus0
foreach n $bus_nets {
    set w [trk_w $n]
    set ::RY($n) [expr {$y + $w / 2.0}]
    set y [expr {$y + $w + $track_space}]
}
set bus_top [expr {$y - $track_space}]
foreach n $bus_nets { track_to_row W $n }
# drops: lna1's vb1 and vdd (north edge), the vdd column on to the block's top edge (the vdd port), Rct's vb2, lna2's
# vcasc (north edge)
drop [net_of $s1 vb1] lna1 $s1 vb1
set xvdd [drop vdd lna1 $s1 vdd $power_w $bus_top]
top_port vdd metal4 [expr {$xvdd - $power_w/2}] [expr {$bus_top - 2.0}] [expr {$xvdd + $power_w/2}] $bus_top
lassign $rct_vb2 hn hxm hy hx1 hx2 hy1 hy2
rect metal1 $hx1 $hy1 $hx2 [expr {$hy2 + 1.5}]
stack $hn -margin 0.2 1 4 [expr {$hx1 + 0.1}] [expr {$hy2 + 0.5}] [expr {$hx2 - 0.1}] [expr {$hy2 + 1.3}]
wire $hn metal4 [expr {$hxm - 0.5}] [expr {$hy2 + 0.3}] [expr {$hxm + 0.5}] [expr {$::RY($hn) + 0.5}]
stack $hn -margin 0.1 4 5 [expr {$hxm - 0.2}] [expr {$::RY($hn) - 0.2}] [expr {$hxm + 0.2}] [expr {$::RY($hn) + 0.2}]
pin_rec $hn dev $hn $hxm $hy
htap $hn $hxm
lassign [pbox lna2 vcasc] vx1 vy1 vx2 vy2
if {abs($vy2 - $q2y2) > 3.0} { error "frontend: lna2's vcasc is not on its north edge" }
drop [net_of $s2 vcasc] lna2 $s2 vcasc

# ---- east spine beyond lna2: vss (to lna2's plane), vptat, vdd, vcc (eastmost: the vcc port) ----
set east_nets [list $vss [net_of $isn vptat] vdd vcc]
set ex2 [bank E $east_nets [expr {$q2x2 + 2.0}] 1]
foreach n [list [net_of $isn vptat] vdd vcc] { track_to_row E $n }
# lna2's vcc (east edge): Metal3 east to the vcc track; the vcc port on the track there (lna2's 10 mA come in here)
lassign [pmid lna2 vcc] x y
if {abs([lindex [pbox lna2 vcc] 2] - $q2x2) > 3.0} { error "frontend: lna2's vcc is not on its east edge" }
to_track E vcc [expr {$x - 0.5}] $y 1.5
pin_rec vcc $s2 vcc $x $y
set hv [expr {$power_w / 2.0}]
top_port vcc metal4 [expr {$::TX(E,vcc) - $hv}] [expr {$y - 2.0}] [expr {$::TX(E,vcc) + $hv}] [expr {$y + 2.0}]
# the sensor under lna2, east of outn's corridor, mirrored (pins east), its pins on the east spine
lassign [box_of sensor h] snx1 sny1 snx2 sny2
if {$q2x2 - ($snx2 - $snx1) < $outn_x2 + 1.0} { error "frontend: the sensor does not fit under lna2 east of outn's corridor" }
place_dc sensor $isn h $q2x2 [expr {$q2y1 - 2.0 - ($sny2 - $sny1)}] E
lassign [bx sensor] snx1 sny1 snx2 sny2
# the east spine's vss on lna2's plane: a Metal1 tab from lna2's east-edge plane, a stack to Metal4 on the track
set best {}
foreach st [edge_m1 lna2 E] {
    lassign $st em lo hi
    if {$hi - $lo < 8.0} continue
    set best $st
}
if {$best eq ""} { error "frontend: lna2 has no vss Metal1 on its east edge for the east spine's ground" }
lassign $best em lo hi
set yt [expr {$lo + 4.0}]
set xt $::TX(E,$vss)
wire $vss metal1 [expr {$em - 1.0}] [expr {$yt - 2.0}] [expr {$xt + 1.5}] [expr {$yt + 2.0}]
stack $vss 1 4 [expr {$xt - 1.5}] [expr {$yt - 1.5}] [expr {$xt + 1.5}] [expr {$yt + 1.5}]
pin_rec $vss $s2 vss [expr {$em - 0.5}] $yt
vtap E $vss $yt

# ---- draw the tracks and the rows ----
foreach key [array names ::TY] {
    lassign [split $key ,] b n
    lassign $::TY($key) a c
    set h [expr {[trk_w $n] / 2.0}]
    wire $n metal4 [expr {$::TX($b,$n) - $h}] [expr {$a - $h - 0.5}] [expr {$::TX($b,$n) + $h}] [expr {$c + $h + 0.5}]
}
foreach n $bus_nets {
    if {![info exists ::RX($n)]} { error "frontend: bus row $n has no tap" }
    lassign $::RX($n) a c
    set h [expr {[trk_w $n] / 2.0}]
    wire $n metal5 [expr {$a - $h}] [expr {$::RY($n) - $h}] [expr {$c + $h}] [expr {$::RY($n) + $h}]
}

# ---- the wiring log for the top-level R+C (flow/layout/pex_top.tcl) and the floor plan test ----
set f [open [file join $::env(LAYOUT_DIR) frontend.wires] w]
puts $f "# frontend top-level wiring (cells/frontend/frontend.mag.tcl): wire NET LAYER x1 y1 x2 y2 | pin NET INST PIN x y | port NET x y | block CELL x1 y1 x2 y2 | corridor NET x1 y1 x2 y2 SIDE (um)"
foreach w $::wires { puts $f "wire $w" }
foreach p $::wpins { puts $f "pin $p" }
foreach p $::wports { puts $f "port $p" }
foreach b $::wblocks { puts $f "block $b" }
foreach c $::corridors { puts $f "corridor $c" }
puts $f "plan v3"
close $f
layout_end
