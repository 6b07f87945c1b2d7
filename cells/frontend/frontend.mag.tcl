# cells/frontend/frontend.mag.tcl -- the front-end top cell (issue #7), assembled from the signed-off blocks
# (build/layout/<block>/<block>.gds: swt, lna1, balun, lna2, bias, sensor; a missing or stale block is laid out
# first) and the top's own devices (Cct, Rct), all read from cells/frontend/frontend.spice at layout time.
# No block size or pin position is typed here: every box and pin comes from the block's GDS (labels.py,
# pin_boxes.py, edge_metal1.py), so the floor plan re-flows when a block is re-drawn. Coordinates in um.
#
# Floor plan v2 (reports/signoff.md): every RF connection is an abutment, no RF net in the DC wiring.
#
#        +-------------------------------- top bus (Metal5: vcc, vdd, vb1) ---------------------+
#        | [sensor]          |s|  +--------------+                                              |
#        |                   |p|  |  lna2 (R90)  |                                              |
#   outp corridor  <======== |i| outp          outn =========> outn corridor                  |
#        |                   |n|  |   (inputs    |   |vdd                                     |vb1
#        | [bias]            |e|  |    south)    |   |                                        |
#        |                   | | [Cct Rct]-sct[balun]    (vdd run)                              |
#        +---- v2 ------------------------+ leads p1 p2 |                                        |
#        |                                |  +--------------------------+                      |
#        |   switch (mirrored: rf2 north) rf2=in  lna1  c1 pcold vdd   vb1 ----------------------+
#   ant  |                                |  +--------------------------+
#        |                               rf1 =====> rf1 corridor (free to the east edge)
#        +--------------------------------+ v1
#
#   - the switch at the origin, mirrored top-bottom when its rf2 (receive) throw is in its lower half, so lna1 sits
#     at the switch's top; its rfc pad is the top's `ant` pin (the RF pad is outside the block and the area);
#   - lna1 abuts the switch, its `in` on the rf2 pad (a 9 um TopMetal2 join inside both boxes, as v1);
#   - the balun (cells/balun: primary opened south, secondary north) stands on lna1's north edge: its primary leads
#     land on c1 and pcold (TopMetal2 joins of the length models/balun.tbl gives them: lead_p_um in all);
#   - lna2, rotated 90 degrees counter-clockwise (its west edge, inp/inn, faces south), abuts the balun's top: the
#     secondary leads' pads meet inp/inn; its outp (west) and outn (east) look along free corridors to the block
#     edge, rf1 (the switch's TX pad) along a free corridor east under lna1;
#   - DC: bias and sensor (mirrored: pins east) west of lna2, one vertical Metal4 "spine" track per net between
#     them and lna2; a Metal5 "top bus" over lna2 for the nets east of it (vcc: lna2's top pin; vdd: lna1's north
#     pin; vb1: lna1's east pin). Supply/ground tracks 5 um (IR drop of mA stage currents), bias tracks 1 um;
#   - one ground plane along the RF chain: Metal1 bridges between facing vss Metal1 of neighbouring blocks.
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
set ::corridors {}        ;# {port x1 y1 x2 y2}: the free corridor of each RF port to the block edge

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

# ============================== RF chain: switch, lna1, balun, lna2 ==========================================
# the switch at the origin, mirrored when rf2 is in its lower half (lna1 then sits at the switch's top)
lassign [box_of swt 0] - sy1 - sy2
lassign [pin_of swt 0 rf2] - - ry1 - ry2
set sw_o [expr {($ry1 + $ry2) / 2.0 < ($sy1 + $sy2) / 2.0 ? "v" : "0"}]
lassign [place_child swt $sw_o 0 0] sbox
lassign $sbox sx1 sy1 sx2 sy2
lassign [pmid swt rf2] rx ry
if {$sx2 - $rx > 3.0} { error "frontend: the switch's rf2 pin is not on its east edge" }

# lna1 abuts the switch, its `in` on rf2
lassign [box_of lna1 0] lx1 ly1 lx2 ly2
lassign [pin_of lna1 0 in] - ix1 iy1 ix2 iy2
if {($ix1 + $ix2) / 2.0 - $lx1 > 3.0} { error "frontend: lna1's in pin is not on its west edge" }
place_child lna1 0 [expr {$sx2 - $lx1}] [expr {$ry - ($iy1 + $iy2) / 2.0}]
lassign [bx lna1] l1x1 l1y1 l1x2 l1y2
lassign [pmid lna1 in] px py
set net [net_of $s1 in]
# the 9 um TopMetal2 join between the rf2 pad and the in pin (inside both boxes, 0.03 ohm: as v1)
wire $net metal7 $rx [expr {$ry-4.5}] $px [expr {$ry+4.5}]
pin_rec $net $s1 in $px $ry
pin_rec $net $sw rf2 $rx $ry

# the balun on lna1's north edge: its p1 lead centred on c1, the cell's bottom edge lead_p_um - (the leads drawn in
# the cell) above lna1, TopMetal2 joins of the leads' width down to c1 and pcold
set brow [lsearch -inline -index 0 [split [read_file [root models balun.tbl]] \n] bal1]
lassign $brow - b_outer b_w b_gap - - - - b_po b_so b_leadp b_leads
if {$b_po ne "S" || $b_so ne "N"} { error "frontend: the floor plan needs the balun's primary opened south, secondary north" }
set bwf [file join [file dirname $::env(LAYOUT_DIR)] balun balun.winding]
child_info balun
lassign [read_file $bwf] - - - - - b_leadp_cell
set join_um [expr {$b_leadp - $b_leadp_cell}]
lassign [box_of balun 0] bbx1 bby1 bbx2 bby2
lassign [pin_of balun 0 p1] - a1 - a2 -
lassign [pmid lna1 c1] c1x -
set bX [expr {$c1x - ($a1 + $a2) / 2.0}]
set b0 [expr {$l1y2 + $join_um}]
# the balun's box must clear the switch's; a switch pin on its top edge under the balun needs the control run
if {$bX + $bbx1 < $sx2 && $b0 < $sy2 + $v2_clear + 0.5} {
    error "frontend: balun bottom $b0 um leaves no room above the switch (top $sy2 um): raise bal1 lead_p_um"
}
place_child balun 0 $bX [expr {$b0 - $bby1}]
lassign [bx balun] bx1 by1 bx2 by2
set xb $bX            ;# winding centre x (the balun cell's origin is the octagon's centre)
set yb [expr {$b0 - $bby1}]
foreach {p lp} [list p1 c1 p2 pcold] {
    lassign [pbox balun $p] jx1 - jx2 -
    set net [net_of $bi $p]
    if {$net ne [net_of $s1 $lp]} { error "frontend: balun $p and lna1 $lp are different nets" }
    wire $net metal7 $jx1 $l1y2 $jx2 $b0
    pin_rec $net $s1 $lp [expr {($jx1+$jx2)/2.0}] $l1y2
    pin_rec $net $bi $p [expr {($jx1+$jx2)/2.0}] $b0
}
# where the winding is, for its geometry check in the top (geom_balun.tcl frontend): centre only (full leads)
set f [open [file join $::env(LAYOUT_DIR) frontend.winding] w]; puts $f "bal1 $xb $yb"; close $f

# lna2 rotated 90 degrees counter-clockwise (Magic 270: its west edge south): inp/inn straddle the winding's axis,
# its box on the balun's top edge, abutting (the secondary pads meet the input pins)
set l2o 270
lassign [box_of lna2 $l2o] qx1 qy1 qx2 qy2
lassign [pin_of lna2 $l2o inp] - ipx1 ipy1 ipx2 ipy2
lassign [pin_of lna2 $l2o inn] - inx1 iny1 inx2 iny2
set xin [expr {($ipx1 + $ipx2 + $inx1 + $inx2) / 4.0}]
if {($ipx1 + $ipx2) / 2.0 > $xin} { error "frontend: rotated lna2 puts inp east of inn (the balun's s1 lead is west)" }
if {($ipy1 + $ipy2) / 2.0 - $qy1 > 3.0} { error "frontend: rotated lna2's inputs are not on its bottom edge" }
place_child lna2 $l2o [expr {$xb - $xin}] [expr {$by2 - $qy1}]
lassign [bx lna2] q2x1 q2y1 q2x2 q2y2

# ---- RF ports: ant (the switch's rfc pad), rf1 (its TX pad), outp/outn (lna2's output pins), each with its
# corridor to the block edge (kept free of blocks; the floor-plan test checks it) ----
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
lassign [rf_port swt $sw rf1] n x y
lappend ::corridors [list $n $sx2 [expr {$y - $corridor_half}] E [expr {$y + $corridor_half}]]
lassign [rf_port lna2 $s2 outp] n x y
set side [expr {$x < ($q2x1 + $q2x2) / 2.0 ? "W" : "E"}]
lappend ::corridors [list $n [expr {$side eq "W" ? $q2x1 : $q2x2}] [expr {$y - $corridor_half}] $side [expr {$y + $corridor_half}]]
lassign [rf_port lna2 $s2 outn] n x y
set side [expr {$x < ($q2x1 + $q2x2) / 2.0 ? "W" : "E"}]
lappend ::corridors [list $n [expr {$side eq "W" ? $q2x1 : $q2x2}] [expr {$y - $corridor_half}] $side [expr {$y + $corridor_half}]]
set y_corr_lo 1e9; set y_corr_hi -1e9
foreach c $::corridors {
    if {[lindex $c 0] in [list [net_of $s2 outp] [net_of $s2 outn]]} {
        set y_corr_lo [expr {min($y_corr_lo, [lindex $c 2])}]; set y_corr_hi [expr {max($y_corr_hi, [lindex $c 4])}]
    }
}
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
# the switch's plane has no vss Metal1 on its east edge (its device banks sit there): its ground meets the RF
# chain's through a Metal1 strap over the switch's top edge, from the east end of its top-edge plane into the
# balun's shield on the balun's west edge (then the bridges down to lna1's plane). 18 um tall (< 30 um: no
# slits), about 0.1 ohm; a 0.8 um link in the 1.8 um gap under the balun measured 3 ohm of common ground between
# the switch and lna1 and cost 2.7 dB of gain (typ, 27 C, blocks schematic: pex_top.tcl -ground wired vs ideal).
set strap_h 18.0
proc ground_strap {} {
    global sw bi sy2 strap_h vss
    lassign [bx balun] bx1 by1
    set best {}
    foreach st [edge_m1 swt N] {
        lassign $st em lo hi
        if {$hi > $bx1 - 2.0 || $hi - $lo < 20.0} continue
        if {$best eq "" || $hi > [lindex $best 2]} { set best $st }
    }
    set wb {}
    foreach st [edge_m1 balun W] { lassign $st em lo hi; if {$lo < $by1 + 1.0 && $hi > $sy2 + $strap_h} { set wb $st } }
    if {$best eq "" || $wb eq ""} { return 0 }
    lassign $best em lo hi
    lassign $wb emb
    set xa [expr {$hi - 18.0}]
    wire $vss metal1 $xa [expr {$em - 1.0}] [expr {$hi - 2.0}] [expr {$sy2 + 0.3}]
    wire $vss metal1 $xa [expr {$sy2 + 0.3}] [expr {$emb + 1.0}] [expr {$sy2 + $strap_h}]
    pin_rec $vss $sw vss [expr {$xa + 8.0}] [expr {$em - 0.5}]
    pin_rec $vss $bi vss [expr {$emb + 0.5}] [expr {($by1 + $sy2 + $strap_h) / 2.0}]
    puts "frontend: ground strap swt-balun x [format %.1f $xa]..[format %.1f [expr {$emb + 1.0}]]"
    return 1
}
set nbr 0
incr nbr [ground_bridges swt $sw lna1 $s1 H]
if {![ground_bridges swt $sw balun $bi V] && ![ground_strap]} { ground_link swt $sw balun $bi }
incr nbr [ground_bridges lna1 $s1 balun $bi V]
incr nbr [ground_bridges balun $bi lna2 $s2 V]
if {$nbr == 0} { error "frontend: no ground bridge along the RF chain" }

# ============================== DC: spine, bias, sensor, Cct/Rct, top bus ====================================
# spine: one vertical Metal4 track per net west of lna2, from east: vcasc vcc vdd vb1 vb2 vptat vss
set spine_nets [list [net_of $s2 vcasc] vcc vdd [net_of $s1 vb1] [net_of $ib vb2] [net_of $isn vptat] $vss]
proc trk_w {net} { return [expr {$net in [list vcc vdd $::vss] ? $::power_w : $::sig_w}] }
array set ::sx {}
set x [expr {$q2x1 - 2.0}]
foreach n $spine_nets {
    set w [trk_w $n]
    set ::sx($n) [expr {$x - $w / 2.0}]
    set x [expr {$x - $w - $track_space}]
}
set spine_x1 [expr {$x + $track_space}]
array set ::sy {}     ;# sy(net) = {ymin ymax} of the track's connections
proc spine_tap {net y} {
    if {![info exists ::sy($net)]} { set ::sy($net) [list $y $y] }
    lassign $::sy($net) a b
    set ::sy($net) [list [expr {min($a,$y)}] [expr {max($b,$y)}]]
}
# a Metal3 (or Metal2) run from a point to the spine track of its net, stacked onto the track
proc to_spine {net x y {w 0.6} {lv 3}} {
    set xt $::sx($net)
    wire $net [lay::metal $lv] [expr {min($x, $xt) - 0.3}] [expr {$y - $w/2}] [expr {max($x, $xt) + 0.3}] [expr {$y + $w/2}]
    stack $net -margin 0.1 $lv 4 [expr {$xt-0.3}] [expr {$y-0.3}] [expr {$xt+0.3}] [expr {$y+0.3}]
    spine_tap $net $y
}

# bias (mirrored: its pins at its east end) west of the spine, just above the switch and its control run
proc place_dc {c inst xe ybot} {
    lassign [box_of $c h] x1 y1 x2 y2
    place_child $c h [expr {$xe - $x2}] [expr {$ybot - $y1}]
    lassign $::placed($c) - - - - tp
    foreach p [dict keys $tp] {
        if {![dict exists [lindex [dict get $::conn $inst] 1] $p]} continue    ;# internal net labels
        set net [net_of $inst $p]
        lassign [pbox $c $p] px1 py1 px2 py2
        if {![info exists ::sx($net)]} { error "frontend: $c pin $p (net $net) has no spine track" }
        set y [expr {($py1+$py2)/2.0}]
        to_spine $net [expr {$px1 + 0.2}] $y
        pin_rec $net $inst $p [expr {$px1 + 0.5}] $y
    }
}
set dc_xe [expr {$spine_x1 - 3.0}]
place_dc bias $ib $dc_xe [expr {$sy2 + 4.0}]
lassign [bx bias] bix1 biy1 bix2 biy2
if {$biy2 > $y_corr_lo} { error "frontend: the bias reaches into lna2's output corridor" }
# sensor above the output corridor
place_dc sensor $isn $dc_xe [expr {$y_corr_hi + 2.0}]
lassign [bx sensor] snx1 sny1 snx2 sny2
if {$sny2 > $q2y2} { error "frontend: the sensor does not fit beside lna2" }

# vcasc: lna2's pin on its west edge, straight west on Metal3 to the spine
lassign [pmid lna2 vcasc] x y
if {abs([lindex [pbox lna2 vcasc] 0] - $q2x1) > 3.0} { error "frontend: rotated lna2's vcasc is not on its west edge" }
to_spine [net_of $s2 vcasc] [expr {$x + 0.5}] $y 1.0
pin_rec [net_of $s2 vcasc] $s2 vcasc $x $y

# the top's own devices (Cct, Rct) between the spine and the balun, under lna2: Cct's top plate and Rct's head 1 on
# sct (the balun's sct pin on its west edge), Cct's bottom plate on the vss track, Rct's head 2 on the vb2 track
set sctnet [net_of $bi sct]
lassign [pmid balun sct] sctx scty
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
set cx0 [expr {$::sx($vss) + 0.0}]
set cxo [expr {$q2x1 + 2.0 - $mx1}]
set cyo [expr {$sy2 + $strap_h + 3.0 - $my1}]
if {$cxo + $mx2 + 8.0 > $bx1} { error "frontend: no room for Cct between the spine and the balun" }
rf::cmim X$cname $cw $cl $cxo $cyo
lassign [rf::mim_top_tm2 X$cname] tx1 ty1 tx2 ty2
lappend ::wires [list $sctnet stack $tx1 $ty1 $tx2 $ty2]
set xs [expr {$cxo + $mx2 + 2.0}]      ;# sct stack east of the MIM
wire $sctnet metal7 $tx1 $ty1 [expr {$xs + 3.0}] $ty2
stack $sctnet 2 7 $xs [expr {($ty1+$ty2)/2 - 1.5}] [expr {$xs + 3.0}] [expr {($ty1+$ty2)/2 + 1.5}]
set ysc [expr {($ty1+$ty2)/2}]
wire $sctnet metal2 [expr {$xs + 1.0}] [expr {min($ysc, $scty) - 0.5}] [expr {$xs + 2.0}] [expr {max($ysc, $scty) + 0.5}]
wire $sctnet metal2 [expr {$xs + 1.0}] [expr {$scty - 0.5}] $sctx [expr {$scty + 0.5}]
pin_rec $sctnet $bi sct $sctx $scty
pin_rec $sctnet dev $sctnet [expr {$xs + 1.5}] $ysc
# bottom plate (MINUS, Metal5) west tab, stacked down to Metal3, west to the vss track
lassign [pin X$cname MINUS] - bx1m by1m bx2m by2m
set ym [expr {($by1m + $by2m) / 2}]
rect metal5 [expr {$bx1m - 4.0}] [expr {$ym - 2.5}] [expr {$bx1m + 0.5}] [expr {$ym + 2.5}]
stack $vss -margin 0.2 3 5 [expr {$bx1m - 3.5}] [expr {$ym - 2.0}] [expr {$bx1m - 1.0}] [expr {$ym + 2.0}]
to_spine $vss [expr {$bx1m - 2.2}] $ym 3.0
pin_rec $vss dev $vss [expr {$bx1m - 2.2}] $ym
# Rct above Cct: head 1 (sct) down to the sct stack's Metal2, head 2 (vb2) west on Metal3 to the vb2 track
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
        # on Metal2, down beside Cct and west just under it: the bias's pin runs to the spine are Metal3 at the
        # bias's own track heights, which Rct's head shares
        rect metal1 [expr {$hx1 - 2.0}] $hy1 $hx2 $hy2
        stack $hn -margin 0.1 1 2 [expr {$hx1 - 1.8}] [expr {$hy - 0.3}] [expr {$hx1 - 1.2}] [expr {$hy + 0.3}]
        set yv [expr {$cyo + $my1 - 1.5}]
        set xr [expr {$cxo + $mx1 - 1.0}]
        wire $hn metal2 [expr {$xr - 0.3}] [expr {$hy - 0.3}] [expr {$hx1 - 1.2}] [expr {$hy + 0.3}]
        wire $hn metal2 [expr {$xr - 0.3}] [expr {$yv - 0.3}] [expr {$xr + 0.3}] [expr {$hy + 0.3}]
        to_spine $hn $xr $yv 0.6 2
        pin_rec $hn dev $hn [expr {$hx1 - 1.5}] $hy
    }
}
# a substrate tap beside the MIM's bottom-plate tab (the devices' substrate terminal): a p+ tap on Metal1 tied to
# the vss stack's Metal1 would need a Metal1 route; the MIM's substrate is the block's (tapped in every block)

# ---- the switch's ground (its plane at its top edge) on the vss track: a Metal1 tab out of the box under the
# control run, a stack to Metal4 above it ----
set best {}
foreach st [edge_m1 swt N] {
    lassign $st em lo hi
    if {$hi - $lo < 6.0} continue
    # the stretch nearest the vss track
    set xc [expr {max($lo + 3.0, min($hi - 3.0, $::sx($vss)))}]
    set d [expr {abs($xc - $::sx($vss))}]
    if {$best eq "" || $d < [lindex $best 2]} { set best [list $em $xc $d] }
}
if {$best eq ""} { error "frontend: the switch has no vss Metal1 >= 6 um on its top edge to tie the spine's ground to" }
lassign $best em xg
set yg [expr {$sy2 + $v2_clear + 2.2}]
wire $vss metal1 [expr {$xg - 2.5}] [expr {$em - 1.0}] [expr {$xg + 2.5}] [expr {$yg + 1.5}]
stack $vss 1 4 [expr {$xg - 1.5}] [expr {$yg - 1.0}] [expr {$xg + 1.5}] [expr {$yg + 1.0}]
pin_rec $vss $sw vss $xg [expr {$em - 0.5}]
wire $vss metal4 [expr {min($xg, $::sx($vss)) - 1.5}] [expr {$yg - 1.5}] [expr {max($xg, $::sx($vss)) + 1.5}] [expr {$yg + 1.5}]
spine_tap $vss $yg
# the top's ground pin: on the switch's plane at its west edge (the RF ground of the antenna pad)
set wst [lindex [lsort -real -index 1 [edge_m1 swt W]] 0]
if {$wst eq ""} { error "frontend: the switch has no vss Metal1 on its west edge for the ground pin" }
lassign $wst em lo hi
set yp [expr {($lo + $hi) / 2.0}]
wire $vss metal1 $sx1 [expr {$yp - 2.0}] [expr {$em + 1.0}] [expr {$yp + 2.0}]
pin_rec $vss $sw vss [expr {$em + 0.5}] $yp
top_port $vss metal1 $sx1 [expr {$yp - 2.0}] [expr {$sx1 + 2.0}] [expr {$yp + 2.0}]

# ---- top bus over lna2 (Metal5): vcc (lowest: lna2's vcc pin stacks up into it), vdd, vb1 ----
set bus_nets [list vcc vdd [net_of $s1 vb1]]
array set ::by {}
set y [expr {$q2y2 + 2.0}]
foreach n $bus_nets {
    set w [trk_w $n]
    set ::by($n) [expr {$y + $w / 2.0}]
    set y [expr {$y + $w + $track_space}]
}
set bus_top [expr {$y - $track_space}]
array set ::bx {}     ;# bx(net) = {xmin xmax}
proc bus_tap {net x} {
    if {![info exists ::bx($net)]} { set ::bx($net) [list $x $x] }
    lassign $::bx($net) a b
    set ::bx($net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
# each bus net's spine track rises to its bus track (via4 there)
foreach n $bus_nets {
    set h [expr {[trk_w $n] / 2.0 - 0.3}]
    stack $n -margin 0.1 4 5 [expr {$::sx($n) - $h}] [expr {$::by($n) - $h}] [expr {$::sx($n) + $h}] [expr {$::by($n) + $h}]
    spine_tap $n $::by($n)
    bus_tap $n $::sx($n)
}
# vcc: lna2's pin on its top edge, Metal3 up into the vcc bus track and stacked to Metal5
lassign [pbox lna2 vcc] vx1 vy1 vx2 vy2
if {abs($vy2 - $q2y2) > 3.0} { error "frontend: rotated lna2's vcc is not on its top edge" }
set vxm [expr {($vx1+$vx2)/2.0}]
set h [expr {min(1.5, ($vx2-$vx1)/2.0 - 0.2)}]
wire vcc metal3 [expr {$vxm - $h - 0.3}] [expr {$vy2 - 1.0}] [expr {$vxm + $h + 0.3}] [expr {$::by(vcc) + 2.0}]
stack vcc -margin 0.1 3 5 [expr {$vxm - $h}] [expr {$::by(vcc) - 2.0}] [expr {$vxm + $h}] [expr {$::by(vcc) + 2.0}]
pin_rec vcc $s2 vcc $vxm [expr {$vy2 - 0.5}]
bus_tap vcc $vxm
# vdd: lna1's north pin east of the balun: Metal3 up out of lna1, a stack to Metal5, a 5 um Metal5 run east past
# lna2, a 5 um Metal4 column up to the vdd bus track
lassign [pbox lna1 vdd] dx1 dy1 dx2 dy2
set dxa [expr {max($dx1, $bx2 + 1.5)}]
if {$dx2 - $dxa < 3.0} { error "frontend: lna1's vdd pin is under the balun (no 3 um of it east of the balun's box)" }
set yd [expr {$l1y2 + 1.0 + $power_w / 2.0}]
wire vdd metal3 $dxa [expr {$dy2 - 1.0}] $dx2 [expr {$yd + $power_w / 2.0}]
stack vdd -margin 0.1 3 5 [expr {$dxa + 0.4}] [expr {$yd - $power_w/2 + 0.4}] [expr {$dx2 - 0.4}] [expr {$yd + $power_w/2 - 0.4}]
pin_rec vdd $s1 vdd [expr {($dxa+$dx2)/2.0}] [expr {$dy2 - 0.5}]
set xvd [expr {$q2x2 + 2.0 + $power_w / 2.0}]
# the supply comes in at the block's east edge on this strap (lna1's collector current: 2.2 mA typ): 2 x the
# track width up to the block edge (1.0 ohm from the edge to the pin); the bias and sensor take theirs through the
# column and the top bus
set xve [expr {$l1x2 + 1.3}]
wire vdd metal5 $dxa [expr {$yd - $power_w/2}] $xve [expr {$yd + 1.5 * $power_w}]
top_port vdd metal5 [expr {$xve - 2.0}] [expr {$yd - $power_w/2}] $xve [expr {$yd + 1.5 * $power_w}]
stack vdd -margin 0.1 4 5 [expr {$xvd - $power_w/2 + 0.4}] [expr {$yd - $power_w/2 + 0.4}] [expr {$xvd + $power_w/2 - 0.4}] [expr {$yd + $power_w/2 - 0.4}]
wire vdd metal4 [expr {$xvd - $power_w/2}] [expr {$yd - $power_w/2}] [expr {$xvd + $power_w/2}] [expr {$::by(vdd) + $power_w/2}]
stack vdd -margin 0.1 4 5 [expr {$xvd - $power_w/2 + 0.4}] [expr {$::by(vdd) - $power_w/2 + 0.4}] [expr {$xvd + $power_w/2 - 0.4}] [expr {$::by(vdd) + $power_w/2 - 0.4}]
bus_tap vdd $xvd
# vb1: lna1's east pin, Metal3 out of lna1, a Metal4 column up the block's east side to the vb1 bus track
set nvb1 [net_of $s1 vb1]
lassign [pmid lna1 vb1] x y
lassign [pbox lna1 vb1] - - vbx2 -
if {abs($vbx2 - $l1x2) > 3.0} { error "frontend: lna1's vb1 is not on its east edge" }
set xv [expr {$l1x2 + 0.8}]
wire $nvb1 metal3 [expr {$x}] [expr {$y - 0.3}] [expr {$xv + 0.4}] [expr {$y + 0.3}]
stack $nvb1 -margin 0.1 3 4 [expr {$xv - 0.3}] [expr {$y - 0.3}] [expr {$xv + 0.3}] [expr {$y + 0.3}]
wire $nvb1 metal4 [expr {$xv - 0.5}] [expr {$y - 0.4}] [expr {$xv + 0.5}] [expr {$::by($nvb1) + 0.5}]
stack $nvb1 -margin 0.1 4 5 [expr {$xv - 0.3}] [expr {$::by($nvb1) - 0.3}] [expr {$xv + 0.3}] [expr {$::by($nvb1) + 0.3}]
pin_rec $nvb1 $s1 vb1 $x $y
bus_tap $nvb1 $xv

# ---- draw the spine tracks and the bus tracks; supply ports at the bus's west end ----
foreach n $spine_nets {
    if {![info exists ::sy($n)]} { error "frontend: net $n reaches the spine nowhere" }
    lassign $::sy($n) a b
    set h [expr {[trk_w $n] / 2.0}]
    wire $n metal4 [expr {$::sx($n) - $h}] [expr {$a - $h - 0.5}] [expr {$::sx($n) + $h}] [expr {$b + $h + 0.5}]
}
foreach n $bus_nets {
    lassign $::bx($n) a b
    set h [expr {[trk_w $n] / 2.0}]
    wire $n metal5 [expr {$a - $h}] [expr {$::by($n) - $h}] [expr {$b + $h}] [expr {$::by($n) + $h}]
}
# vcc comes in right over lna2's vcc pin (its cascode current: about 10 mA), on the bus track there
top_port vcc metal5 [expr {$vxm - 1.0}] [expr {$::by(vcc) - $power_w/2}] [expr {$vxm + 1.0}] [expr {$::by(vcc) + $power_w/2}]

# ---- the wiring log for the top-level R+C (flow/layout/pex_top.tcl) and the floor plan test ----
set f [open [file join $::env(LAYOUT_DIR) frontend.wires] w]
puts $f "# frontend top-level wiring (cells/frontend/frontend.mag.tcl): wire NET LAYER x1 y1 x2 y2 | pin NET INST PIN x y | port NET x y | block CELL x1 y1 x2 y2 | corridor NET x1 y1 SIDE y2 (um)"
foreach w $::wires { puts $f "wire $w" }
foreach p $::wpins { puts $f "pin $p" }
foreach p $::wports { puts $f "port $p" }
foreach b $::wblocks { puts $f "block $b" }
foreach c $::corridors { puts $f "corridor $c" }
puts $f "plan v2"
close $f
layout_end
