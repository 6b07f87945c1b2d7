# cells/frontend/frontend.mag.tcl -- the front-end top cell (issue #7), assembled from the signed-off blocks
# (build/layout/<block>/<block>.gds: swt, lna1, balun, lna2, bias, sensor; a missing or stale block is laid out
# first) and the top's own devices (Cct, Rct), all read from cells/frontend/frontend.spice at layout time.
# No block size or pin position is typed here: every box and pin comes from the block's GDS (labels.py,
# edge_metal1.py), so the floor plan re-flows when a block is re-drawn. Coordinates in um.
#
# 2-D floor plan v1 (west -> east = signal flow, south of the RF row = DC):
#
#     +--------+ rf2 ==TM2== in [lna1] c1.. [balun] s1/s2.. [lna2] outp/outn   [Cct Rct]     RF row
#     |  swt   |    |col|          |col|           |col|                                       (north)
#     |  ant   |  ==== Metal5 net bank ("spine"): one track per net, between the rows ==========
#     |(rfc pad)|    |col|  [bias]   |col|  [sensor]                                            DC row
#     +--------+                                                                               (south)
#
#   - the switch at the origin (its rfc pad is the top's `ant` pin: the RF pad is outside the block and the
#     area, its model stays in the netlist); RF row east of it, its bottom set so that lna1's `in` pin lies on
#     the switch's rf2 arm (a straight TopMetal2 strip, no bend);
#   - west of every block a channel: each block pin runs west on Metal3 to its own Metal4 column, and the column
#     runs to its net's Metal5 track in the spine (RF row: down; DC row: up). No top-level wire enters a block.
#   - the DC row hangs under the spine; it starts under the switch when the switch ends above it, else east of it.
#   - ground: the switch's Metal1 plane is tied at its east edge (edge_metal1.py), every other block through its
#     vss pin, all on one vss track. The blocks' planes are NOT merged into one plane (see reports/signoff.md).
# Every top-level wire is logged (net, layer, rectangle) with the block pins and the top ports to
# <cell>.wires: flow/layout/pex_top.tcl turns it into the top-level R+C of the post-layout view.
source [file join $::env(LAYOUT_FLOW) gen.tcl]
layout_begin frontend
set top_spice [root cells frontend frontend.spice]
set block_gap 8.0         ;# clear space east of a block before the next channel (um)
set row_gap 14.0          ;# space between a row's blocks and the spine: near-side stacks and two jogs (um)
set bank_pitch 3.0        ;# Metal5 track 1.0 um wide + 2.0 um space
set col_pitch 3.0         ;# Metal4 channel columns 1.0 um + 2.0 um space
set ::drops {}            ;# {net x y hw}: Metal4 columns to the spine
set ::wires {}            ;# {net layer x1 y1 x2 y2}: every top-level wire, for pex_top.tcl
set ::wpins {}            ;# {net inst pin x y}: block pins reached by the top's wiring
set ::wports {}           ;# {net x y}: top ports
set ::wblocks {}          ;# {block x1 y1 x2 y2}: placed block boxes (the floor plan test reads them)

# ---- logged drawing: a wire is a rect of a net; a stack joins the metals it spans at one spot ----
proc wire {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    lappend ::wires [list $net $layer $x1 $y1 $x2 $y2]
}
proc stack {net args} {
    via_stack {*}$args
    set a [expr {[lindex $args 0] eq "-margin" ? [lrange $args 2 end] : $args}]
    lappend ::wires [list $net stack {*}[lrange $a 2 5]]
}
proc top_port {net layer x1 y1 x2 y2} {
    cell_port $net $layer $x1 $y1 $x2 $y2
    lappend ::wports [list $net [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
}

# ---- a child block's pins and box from its GDS (flow/layout/labels.py); laid out first if missing/stale ----
array set ::cinfo {}
proc child_info {c} {
    if {[info exists ::cinfo($c)]} { return $::cinfo($c) }
    set gds [file join [file dirname $::env(LAYOUT_DIR)] $c $c.gds]
    set stale [expr {![file exists $gds]}]
    foreach src [list [root cells $c $c.spice] [root cells $c $c.mag.tcl]] {
        if {!$stale && [file exists $src] && [file mtime $src] > [file mtime $gds]} { set stale 1 }
    }
    if {$stale} { exec tclsh [root flow layout layout.tcl] $c 2>@1 }
    if {![file exists $gds]} { error "frontend: no layout of $c ($gds)" }
    set lab [file join $::env(LAYOUT_DIR) $c.labels]
    exec klayout -b -r [file join $::env(LAYOUT_FLOW) labels.py] -rd gds=$gds -rd cell=$c -rd result=$lab 2>@1
    set pins [dict create]
    set bbox {}
    foreach l [split [read_file $lab] \n] {
        if {[lindex $l 0] eq "bbox"} { set bbox [lrange $l 1 4] } elseif {[llength $l] == 5} { dict set pins [lindex $l 0] [lrange $l 1 4] }
    }
    set ::cinfo($c) [list $gds $bbox $pins]
    return $::cinfo($c)
}
# Metal1 stretches {edge lo hi} within 5 um of one side of the block's box (block coordinates, edge_metal1.py)
proc edge_metal1 {c side} {
    lassign [child_info $c] gds
    set res [file join $::env(LAYOUT_DIR) $c.edge$side]
    exec klayout -b -r [root cells frontend edge_metal1.py] -rd gds=$gds -rd cell=$c -rd side=$side -rd result=$res 2>@1
    set out {}
    foreach l [split [read_file $res] \n] { if {[llength $l] == 3} { lappend out $l } }
    return $out
}
proc place_child {c x y} {
    lassign [child_info $c] gds bbox pins
    gds read $gds
    load frontend -silent
    box_um $x $y $x $y
    getcell $c child 0 0 parent [lay::um $x] [lay::um $y]
    lassign $bbox bx1 by1 bx2 by2
    lappend ::wblocks [list $c [expr {$bx1+$x}] [expr {$by1+$y}] [expr {$bx2+$x}] [expr {$by2+$y}]]
    return [list $bbox $pins]
}

# ---- the spines: one Metal5 track per net. S: under the RF row, from spine_y0 down (every net); N (plan C
# only): over the RF row, from north_y0 up, for the nets of the blocks placed north of it ----
set bank_nets {}
set north_nets {}
set ::cur_spine S
# supply and ground nets (IR drop: the stage currents are mA) get 5 um tracks and 3 um columns, others 1 um
set ::power {}
proc trk_w {net} { return [expr {$net in $::power ? 5.0 : 1.0}] }
proc col_hw {net} { return [expr {$net in $::power ? 1.5 : 0.5}] }
proc bank_y {net {spine S}} {
    global bank_nets north_nets spine_y0 north_y0
    set list [expr {$spine eq "N" ? $north_nets : $bank_nets}]
    set i [lsearch -exact $list $net]
    if {$i < 0} { error "frontend: net $net has no $spine spine track" }
    # track centres: 2 um space between neighbouring tracks; the first track's near edge at y0 + 0.5 (S) / y0 - 0.5 (N)
    set off 0.0
    foreach n [lrange $list 0 [expr {$i-1}]] { set off [expr {$off + [trk_w $n] + 2.0}] }
    set off [expr {$off + [trk_w $net]/2.0 - 0.5}]
    return [expr {$spine eq "N" ? $north_y0 + $off : $spine_y0 - $off}]
}
proc spine_extent {list} {
    set e 0.0
    foreach n $list { set e [expr {$e + [trk_w $n] + 2.0}] }
    return [expr {$e - 2.0}]
}
proc free_column {x {hw 0.5}} {
    # the first x >= x with 2 um between this column and every other one (columns of every row share x)
    while {1} {
        set hit 0
        foreach d $::drops { if {abs([lindex $d 1] - $x) < $hw + [lindex $d 3] + 2.0 - 0.01} { set hit 1; break } }
        if {!$hit} { return $x }
        set x [expr {$x + 0.5}]
    }
}
proc drop {net x y {hw ""}} {
    if {$hw eq ""} { set hw [col_hw $net] }
    foreach d $::drops { if {abs([lindex $d 1] - $x) < $hw + [lindex $d 3] + 0.5} { error "frontend: Metal4 columns collide at x=$x ($net, [lindex $d 0])" } }
    lappend ::drops [list $net $x $y $hw $::cur_spine]
}
proc draw_drops {} {
    foreach d $::drops {
        lassign $d net x y hw spine
        set yt [bank_y $net $spine]
        set th [expr {[trk_w $net]/2.0}]
        wire $net metal4 [expr {$x-$hw}] [expr {min($y,$yt-$th)-0.4}] [expr {$x+$hw}] [expr {max($y,$yt+$th)+0.4}]
        stack $net -margin 0.1 4 5 [expr {$x-$hw+0.2}] [expr {$yt-$th+0.2}] [expr {$x+$hw-0.2}] [expr {$yt+$th-0.2}]
    }
}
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
proc model_pins {inst} { return [dict keys [lindex [dict get $::conn $inst] 1]] }
# spine nets: every net a block pin or a top device takes to the spine (all nets of the blocks but the switch's
# RF/control pins and the balun's unused primary centre tap), in first-use order
set sw [inst_of swt]
set s1 [inst_of lna1]
foreach inst [list $s1 X$balinst [inst_of lna2] [inst_of bias] [inst_of sensor]] {
    foreach p [model_pins $inst] {
        set n [net_of $inst $p]
        if {($inst eq $s1 && $p eq "in") || ($inst eq "X$balinst" && $p eq "pct")} continue
        if {$n ni $bank_nets} { lappend bank_nets $n }
    }
}
foreach i [gen::instances $top_spice frontend] {
    lassign $i name model nodes
    if {$model in {cap_cmim rppd}} { foreach n [lrange $nodes 0 1] { if {$n ni $bank_nets} { lappend bank_nets $n } } }
}
if {[net_of $sw vss] ni $bank_nets} { lappend bank_nets [net_of $sw vss] }
# supplies and ground: the top's supply pins and the switch's ground
set ::power [list [net_of $sw vss]]
foreach n $tpins { if {$n in {vcc vdd}} { lappend ::power $n } }
# RF outputs: a top pin that is exactly one block pin drawn on TopMetal2 (lna2's outp/outn) is that pin itself:
# the top's port sits on the block's pin, no wire (the RF port is the block edge, as ant is the switch's pad)
set rf_ports [dict create]     ;# inst -> pins made top ports
foreach n $tpins {
    set users {}
    dict for {inst v} $conn { dict for {f nn} [lindex $v 1] { if {$nn eq $n} { lappend users [list $inst [lindex $v 0] $f] } } }
    if {[llength $users] != 1} continue
    lassign [lindex $users 0] inst model f
    if {$model eq "swt" || ![file exists [root cells $model $model.mag.tcl]]} continue
    lassign [child_info $model] - - cp
    if {[dict exists $cp $f] && [lindex [dict get $cp $f] 0] == 134} {
        dict lappend rf_ports $inst $f
        set bank_nets [lsearch -all -inline -not -exact $bank_nets $n]
    }
}
proc rf_skip {inst} { return [expr {[dict exists $::rf_ports $inst] ? [dict get $::rf_ports $inst] : {}}] }
proc rf_port_pins {inst x0 y0 cpins} {
    foreach f [rf_skip $inst] {
        lassign [dict get $cpins $f] - - x y
        set x [expr {$x + $x0}]; set y [expr {$y + $y0}]
        top_port [net_of $inst $f] metal7 [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
    }
}

# ---- the switch at the origin; ant = its rfc pad (pad side of the block) ----
lassign [place_child swt 0 0] sbox spins
lassign $sbox sx1 sy1 sx2 sy2
set padmap [dict create]
foreach i [dict get $top insts] {
    if {[lindex $i 1] eq "rfpad"} { dict set padmap [lindex $i 2 1] [lindex $i 2 0] }
}
foreach p {rfc rf1 v1 v2} {
    set n [net_of $sw $p]
    if {[dict exists $padmap $n]} { set n [dict get $padmap $n] }
    if {$n ni $tpins} continue
    lassign [dict get $spins $p] l - x y
    set layer [dict get {134 metal7 10 metal2 8 metal1} $l]
    set h [expr {$layer eq "metal2" ? 1.5 : 2.0}]
    top_port $n $layer [expr {$x-$h}] [expr {$y-2}] [expr {$x+$h}] [expr {$y+2}]
}

# ---- generic pin access: every block pin leaves through the side it sits on, on its own layer ----
#   near side (facing the spine): its own column straight to the spine;
#   west side: west on its layer to a column in the block's west channel;
#   east side and far side: to a column in the block's east channel (far side: up/down on its layer to a
#   Metal3 run above/below the block, the pin nearest the east end nearest the block, so runs never cross).
set ::levels {8 1 10 2 30 3 50 4 67 5 126 6 134 7}
proc pin_level {gdsl} {
    if {![dict exists $::levels $gdsl]} { error "frontend: a block pin on GDS layer $gdsl (not a metal)" }
    return [dict get $::levels $gdsl]
}
proc stub_w {lv} { return [expr {$lv >= 6 ? 2.0 : 0.6}] }     ;# TM1/TM2 min width 1.64 um; Metal1..5 0.6 um
proc col_step {lv} { return [expr {$lv >= 6 ? 5.0 : $::col_pitch}] }   ;# a TopVia stack is 4 x 4 um
# a stack from level a to level b (either order) over a point: small cuts below TopMetal1, 3 x 3 um above
proc stack_at {net a b x y} {
    if {$a == $b} return
    set lo [expr {min($a,$b)}]; set hi [expr {max($a,$b)}]
    if {$hi >= 6} { stack $net $lo $hi [expr {$x-1.5}] [expr {$y-1.5}] [expr {$x+1.5}] [expr {$y+1.5}] } else {
        stack $net -margin 0.1 $lo $hi [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}] }
}
proc seg {net lv x1 y1 x2 y2} {
    set h [expr {[stub_w $lv]/2.0}]
    wire $net [lay::metal $lv] [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}
# side of a pin: the nearest side of the block's box; a tie goes to the near side (the spine's)
proc pin_side {bbox x y near} {
    lassign $bbox bx1 by1 bx2 by2
    set d [dict create W [expr {$x-$bx1}] E [expr {$bx2-$x}] S [expr {$y-$by1}] N [expr {$by2-$y}]]
    set best $near
    foreach s {W E S N} { if {[dict get $d $s] < [dict get $d $best] - 0.01} { set best $s } }
    return $best
}
# plan a block's pins: {pin side level} and the channel widths it needs, before placing it
proc plan_pins {inst model near skip} {
    lassign [child_info $model] - bbox cp
    set plan {}; set ww 0.0; set we 0.0
    foreach p [model_pins $inst] {
        if {$p in $skip} continue
        if {![dict exists $cp $p]} { error "frontend: block $model has no pin label $p" }
        lassign [dict get $cp $p] l - x y
        set lv [pin_level $l]
        set s [pin_side $bbox $x $y $near]
        lappend plan [list $p $s $lv $x $y]
        if {$s eq "W"} { set ww [expr {$ww + [col_step $lv]}] } elseif {$s ne $near} { set we [expr {$we + [col_step $lv]}] }
    }
    return [list $plan [expr {$ww > 0 ? $ww + 4.0 : 0.0}] [expr {$we > 0 ? $we + 4.0 : 0.0}]]
}
# the west-channel columns of a plan starting at x (free of every column drawn so far), and the channel's end
proc west_cols {inst plan x} {
    set xs {}
    set n0 [llength $::drops]
    set xc [expr {$x + 2.0}]
    foreach pp $plan {
        lassign $pp p s lv
        if {$s ne "W"} continue
        set hw [col_hw [net_of $inst $p]]
        set xc [free_column [expr {$xc + $hw - 0.5}] $hw]
        lappend xs $xc
        lappend ::drops [list __reserve $xc 0 $hw]
        set xc [expr {$xc + max([col_step $lv], 2*$hw + 2.0) - $hw + 0.5}]
    }
    set ::drops [lrange $::drops 0 [expr {$n0-1}]]
    return [list $xs [expr {[llength $xs] ? $xc + 2.0 : $x}]]
}
# route the planned pins of a block placed at (x0, y0); chan_x = west edge of its west channel
proc route_pins {inst model plan x0 y0 near chan_x} {
    lassign [child_info $model] - bbox
    lassign $bbox bx1 by1 bx2 by2
    set bx1 [expr {$bx1+$x0}]; set bx2 [expr {$bx2+$x0}]; set by1 [expr {$by1+$y0}]; set by2 [expr {$by2+$y0}]
    set far [expr {$near eq "S" ? "N" : "S"}]
    set sgn [expr {$far eq "N" ? 1.0 : -1.0}]
    # west channel, left to right in plan order
    lassign [west_cols $inst $plan $chan_x] xcs
    foreach pp [lsearch -all -inline -index 1 $plan W] xc $xcs {
        lassign $pp p s lv x y
        set net [net_of $inst $p]; set x [expr {$x+$x0}]; set y [expr {$y+$y0}]
        if {$xc > $bx1 - 1.0} { error "frontend: $model pin $p: west channel column at $xc runs into the block" }
        seg $net $lv $xc $y $x $y
        stack_at $net $lv 4 $xc $y
        drop $net $xc $y
        lappend ::wpins [list $net $inst $p $x $y]
    }
    # east channel: east-side pins (their y), then far-side pins east to west (runs stacked outwards)
    set xc [expr {$bx2 + 2.0}]
    set fars {}; set nears {}
    foreach pp $plan {
        lassign $pp p s lv x y
        set net [net_of $inst $p]; set x [expr {$x+$x0}]; set y [expr {$y+$y0}]
        if {$s eq "E"} {
            set hw [col_hw $net]
            set xc [free_column [expr {$xc + $hw - 0.5}] $hw]
            seg $net $lv $x $y $xc $y
            stack_at $net $lv 4 $xc $y
            drop $net $xc $y
            lappend ::wpins [list $net $inst $p $x $y]
            set xc [expr {$xc + max([col_step $lv], 2*$hw + 2.0) - $hw + 0.5}]
        } elseif {$s eq $near} {
            lappend nears [list $p $lv $x $y $net]
        } elseif {$s eq $far} { lappend fars [list $p $lv $x $y $net] }
    }
    # near side: straight out to a column under/over the pin; the upper metals first, and a pin whose column
    # is taken jogs on Metal3 to the next free one, 5 um further out per jog (below the straight pins' stacks)
    set dn [expr {$near eq "S" ? -1.0 : 1.0}]
    set j 0
    foreach f [lsort -integer -decreasing -index 1 $nears] {
        lassign $f p lv x y net
        set ye [expr {($near eq "S" ? $by1 : $by2) + $dn * 2.5}]
        set xf [free_column $x [col_hw $net]]
        if {$xf == $x} {
            seg $net $lv $x $y $x $ye
            stack_at $net $lv 4 $x $ye
        } else {
            incr j
            set ye [expr {$ye + $dn * 5.0 * $j}]
            seg $net $lv $x $y $x $ye
            stack_at $net $lv 3 $x $ye
            seg $net 3 $x $ye $xf $ye
            stack_at $net 3 4 $xf $ye
        }
        drop $net $xf $ye
        lappend ::wpins [list $net $inst $p $x $y]
    }
    set k 0
    foreach f [lsort -real -decreasing -index 2 $fars] {
        lassign $f p lv x y net
        set ye [expr {($far eq "N" ? $by2 : $by1) + $sgn * (4.0 + 5.0*$k)}]
        incr k
        set hw [col_hw $net]
        set xc [free_column [expr {$xc + $hw - 0.5}] $hw]
        seg $net $lv $x $y $x $ye
        stack_at $net $lv 3 $x $ye
        seg $net 3 $x $ye $xc $ye
        stack_at $net 3 4 $xc $ye
        drop $net $xc $ye
        lappend ::wpins [list $net $inst $p $x $y]
        set xc [expr {$xc + $hw + 2.5}]
    }
    return [expr {max($bx2, $xc)}]
}

# ---- RF row: lna1, balun, lna2 east of the switch; lna1's `in` pin on the rf2 arm ----
lassign [dict get $spins rf2] - - rx ry
lassign [child_info lna1] - l1box l1pins
lassign [dict get $l1pins in] inl - inx iny
set row_bot [expr {$ry - $iny + [lindex $l1box 1]}]
set spine_y0 [expr {$row_bot - $row_gap}]
set spine_bot [expr {$spine_y0 + 0.5 - [spine_extent $bank_nets]}]
set cursor $sx2
foreach model {lna1 balun lna2} {
    set inst [expr {$model eq "balun" ? "X$balinst" : [inst_of $model]}]
    lassign [child_info $model] - bbox -
    lassign $bbox bx1 by1 bx2 by2
    set y0 [expr {$row_bot - $by1}]
    if {$model eq "balun"} {
        # the stacked balun: all four leads on its south side, primary and secondary leads 12 um apart in y on
        # the same x, so each gets its own column 2.5 um to the side (balun.mag.tcl's lead geometry)
        set x0 [expr {$cursor + 4.0 - $bx1}]
        lassign [place_child $model $x0 $y0] - cpins
        foreach p [model_pins $inst] {
            if {$p eq "pct"} continue      ;# primary centre tap: left to the winding (frontend.spice)
            set net [net_of $inst $p]
            lassign [dict get $cpins $p] l - x y
            set x [expr {$x + $x0}]; set y [expr {$y + $y0}]
            # (pin record at the stack that lands on the lead: the lead itself is the balun's)
            switch -- $p {
                p1 - p2 { set xd [expr {$x + ($p eq "p1" ? 2.5 : -2.5)}]; stack $net 4 7 [expr {$xd-1}] [expr {$y-1}] [expr {$xd+1}] [expr {$y+1}]; drop $net $xd $y; lappend ::wpins [list $net $inst $p $xd $y] }
                s1 - s2 { set xd [expr {$x + ($p eq "s1" ? -2.5 : 2.5)}]; stack $net 4 6 [expr {$xd-1}] [expr {$y-1}] [expr {$xd+1}] [expr {$y+1}]; drop $net $xd $y; lappend ::wpins [list $net $inst $p $xd $y] }
                sct {
                    lappend ::wpins [list $net $inst $p $x $y]
                    stack $net 4 6 [expr {$x-1}] [expr {$y-1}] [expr {$x+1}] [expr {$y+1}]
                    set xd [expr {$bx2 + $x0 + 4.0}]
                    wire $net metal4 $x [expr {$y-0.5}] [expr {$xd+0.5}] [expr {$y+0.5}]
                    drop $net $xd $y
                }
                vss { lappend ::wpins [list $net $inst $p $x $y]; stack $net 1 4 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]; drop $net $x $y }
            }
        }
        set cursor [expr {$bx2 + $x0 + 12.0}]
        continue
    }
    set skip [concat [expr {$model eq "lna1" ? "in" : ""}] [rf_skip $inst]]
    lassign [plan_pins $inst $model S $skip] plan ww we
    if {$model eq "lna1"} {
        set inside [pin_side $bbox $inx $iny S]
        if {$inside eq "W" && $inl == 134 && $ww == 0} {
            # abutment: lna1's TopMetal2 input on its west side meets the switch's rf2 pad, boxes touching;
            # the TopMetal2 join between pad label and pin (inside the two boxes) is 9 um wide (ms70 width)
            set x0 [expr {$sx2 - $bx1}]
            set chan_x $sx2
        } else {
            # a channel between switch and lna1: the input crosses it as one straight TopMetal2 strip
            set chan_x [expr {$cursor + 10.0}]
            set x0 [expr {max([lindex [west_cols $inst $plan $chan_x] 1], $chan_x + 6.0) - $bx1}]
        }
        lassign [place_child $model $x0 $y0] - cpins
        set net [net_of $inst in]
        set px [expr {$inx + $x0}]
        if {$inl == 134} {
            wire $net metal7 $rx [expr {$ry-4.5}] $px [expr {$ry+4.5}]
        } else {
            # an input pin below TopMetal2: the strip ends 3 um short of it, stacks down to the pin's level
            set xe [expr {$px - 3.0}]
            wire $net metal7 $rx [expr {$ry-4.5}] [expr {$xe + 1.5}] [expr {$ry+4.5}]
            stack_at $net 7 [pin_level $inl] $xe $ry
            seg $net [pin_level $inl] $xe $ry $px $ry
        }
        lappend ::wpins [list $net $inst in $px $ry]
        lappend ::wpins [list $net $sw rf2 $rx $ry]
    } else {
        set chan_x $cursor
        set x0 [expr {[lindex [west_cols $inst $plan $cursor] 1] - $bx1}]
        lassign [place_child $model $x0 $y0] - cpins
    }
    rf_port_pins $inst $x0 $y0 $cpins
    set xe [route_pins $inst $model $plan $x0 $y0 S $chan_x]
    set cursor [expr {$xe + $block_gap}]
}

# ---- the top's own devices (Cct, Rct) east of the RF row: gen's device procs, Metal2 columns to Metal4 ----
set gen::cols {}
set x $cursor
set ydev [expr {$row_bot + 2.0}]
gen::tap psub vss [expr {$x + 1.0}] $ydev
set x [expr {$x + 2.5}]
foreach i [gen::instances $top_spice frontend] {
    lassign $i name model nodes params
    switch -- $model {
        cap_cmim { set x [gen::cmim $name $nodes $params $x] }
        rppd     { set x [gen::rppd $name $nodes $params $x] }
        npn13G2 - sg13_lv_pmos - sg13_lv_nmos { error "frontend: top-level $model not placed by this assembly" }
    }
}
set rf_east $x
foreach c $gen::cols {
    lassign $c net x y
    # the top devices' terminals: one pin record per net (pex_top.tcl joins the kit devices there)
    if {[lsearch -exact -index 2 [lsearch -all -inline -index 1 $::wpins dev] $net] < 0} { lappend ::wpins [list $net dev $net $x $y] }
    set yb [expr {$row_bot - 3.0}]
    wire $net metal2 [expr {$x-0.25}] [expr {$yb-0.3}] [expr {$x+0.25}] [expr {$y+0.25}]
    stack $net -margin 0.1 2 4 [expr {$x-0.3}] [expr {$yb-0.3}] [expr {$x+0.3}] [expr {$yb+0.3}]
    drop $net $x $yb 0.3
}

# ---- the switch's ground: its Metal1 plane where it meets the switch's south side (the spine lies south of the
# switch's bottom) or else its east side, at the stretch end nearest the RF row; a Metal1 tab out of the box,
# a stack to Metal4 outside it, a column to the vss track ----
set vnet [net_of $sw vss]
set side [expr {$spine_y0 < $sy1 ? "S" : "E"}]
set best {}
foreach iv [edge_metal1 swt $side] {
    lassign $iv em lo hi
    if {$hi - $lo < 6.0} continue
    set c [expr {$side eq "S" ? $hi - 3.0 : max($lo + 3.0, min($hi - 3.0, ($spine_y0 + $spine_bot)/2.0))}]
    set score [expr {$side eq "S" ? -$c : abs($c - ($spine_y0 + $spine_bot)/2.0)}]
    if {$best eq "" || $score < [lindex $best 2]} { set best [list $em $c $score] }
}
if {$best eq ""} { error "frontend: the switch has no Metal1 stretch >= 6 um on its $side side to tie its ground to" }
lassign $best em c
if {$side eq "S"} {
    set xg $c; set yg [expr {$sy1 - 3.0}]
    wire $vnet metal1 [expr {$xg-2.5}] [expr {$yg-2.0}] [expr {$xg+2.5}] [expr {$em + 1.0}]
    lappend ::wpins [list $vnet $sw vss $xg [expr {$em + 1.0}]]
    # the top's ground pin sits here, on the switch's plane: the RF ground of the antenna pad is the reference
    # the whole chain returns to (supplies come in on the spine)
    if {$vnet in $tpins} { top_port $vnet metal1 [expr {$xg-2.5}] [expr {$yg-2.0}] [expr {$xg+2.5}] [expr {$yg+2.0}] }
} else {
    set xg [expr {$sx2 + 3.0}]; set yg $c
    wire $vnet metal1 [expr {$em - 1.0}] [expr {$yg-2.5}] [expr {$xg + 2.0}] [expr {$yg+2.5}]
    lappend ::wpins [list $vnet $sw vss [expr {$em - 1.0}] $yg]
}
stack $vnet 1 4 [expr {$xg-1.5}] [expr {$yg-1.5}] [expr {$xg+1.5}] [expr {$yg+1.5}]
drop $vnet $xg $yg

# ---- one ground: Metal1 bridges between the planes of neighbouring RF-row blocks ----
# Where two blocks face each other across a gap of at most 30 um (Slt.c.M1: no slits needed below 30 um), every
# stretch where both blocks' Metal1 meets the facing sides (edge_metal1.py) gets Metal1 bridges of at most 10 um
# height, 5 um apart, 1 um into each plane: the blocks' ground planes become one plane along the RF chain. Each
# bridge is logged as vss wiring with a vss pin record at both ends (pex_top.tcl).
set bridge_h_max 10.0       ;# um, bridge height (keeps every bridge far from the 30 um slit rule)
set bridge_space 5.0        ;# um between bridges (> M1.b 0.18 um; leaves room for the planes' own slots)
set bridge_gap_max 30.0     ;# um, widest gap bridged
proc block_origin {c} {
    foreach b $::wblocks { if {[lindex $b 0] eq $c} { lassign [lindex [child_info $c] 1] bx1 by1; return [list [expr {[lindex $b 1]-$bx1}] [expr {[lindex $b 2]-$by1}] [lrange $b 1 4]] } }
    error "frontend: block $c not placed"
}
proc ground_bridges {a ia b ib} {
    lassign [block_origin $a] xa ya boxa
    lassign [block_origin $b] xb yb boxb
    set gap [expr {[lindex $boxb 0] - [lindex $boxa 2]}]
    if {$gap < 0 || $gap > $::bridge_gap_max} { return 0 }
    set na [net_of $ia vss]; set nb [net_of $ib vss]
    if {$na ne $nb} { error "frontend: $a and $b have different grounds ($na, $nb)" }
    set n 0
    foreach ea [edge_metal1 $a E] {
        lassign $ea ema loa hia
        foreach eb [edge_metal1 $b W] {
            lassign $eb emb lob hib
            set lo [expr {max($loa + $ya, $lob + $yb)}]; set hi [expr {min($hia + $ya, $hib + $yb)}]
            set x1 [expr {$ema + $xa - 1.0}]; set x2 [expr {$emb + $xb + 1.0}]
            for {set y $lo} {$y + 1.0 <= $hi} {set y [expr {$y + $::bridge_h_max + $::bridge_space}]} {
                set y2 [expr {min($hi, $y + $::bridge_h_max)}]
                wire $na metal1 $x1 $y $x2 $y2
                set ym [expr {($y + $y2)/2.0}]
                lappend ::wpins [list $na $ia vss [expr {$x1 + 0.5}] $ym] [list $nb $ib vss [expr {$x2 - 0.5}] $ym]
                incr n
            }
        }
    }
    return $n
}
# a Metal1 ground rail under the RF row (10 um, between the blocks' bottoms and the spine), tied by 10 um Metal1
# tabs every 40 um into every vss stretch of each RF block's south side (the switch's included)
set rail_h 10.0             ;# um (< 30 um: no slits, Slt.c.M1); 0.011 ohm per um of run
set tab_w 10.0              ;# um
set tab_pitch 40.0          ;# um
set rail_top [expr {min($row_bot, $sy1) - 2.0}]
set rail_x1 1e9; set rail_x2 -1e9
set vnet [net_of $sw vss]
foreach {c ci} [list swt $sw lna1 $s1 balun X$balinst lna2 [inst_of lna2]] {
    lassign [block_origin $c] xo yo
    foreach st [edge_metal1 $c S] {
        lassign $st em lo hi
        set lo [expr {$lo + $xo}]; set hi [expr {$hi + $xo}]; set em [expr {$em + $yo}]
        if {$hi - $lo < 2.0} continue
        set n [expr {max(1, int(($hi - $lo) / $tab_pitch))}]
        for {set k 0} {$k < $n} {incr k} {
            set xm [expr {$lo + ($hi - $lo) * ($k + 0.5) / $n}]
            set hw [expr {min($tab_w, $hi - $lo) / 2.0}]
            wire $vnet metal1 [expr {$xm-$hw}] [expr {$rail_top - $rail_h}] [expr {$xm+$hw}] [expr {$em + 1.0}]
            lappend ::wpins [list $vnet $ci vss $xm [expr {$em + 0.5}]]
            set rail_x1 [expr {min($rail_x1, $xm-$hw)}]; set rail_x2 [expr {max($rail_x2, $xm+$hw)}]
        }
    }
}
if {$rail_x2 > $rail_x1} { wire $vnet metal1 $rail_x1 [expr {$rail_top - $rail_h}] $rail_x2 $rail_top }
set chain [list swt $sw lna1 $s1 balun X$balinst lna2 [inst_of lna2]]
foreach {a ia b ib} [concat [lrange $chain 0 3] [lrange $chain 2 5] [lrange $chain 4 7]] {
    puts "frontend: ground bridges $a-$b: [ground_bridges $a $ia $b $ib]"
}

# ---- the DC blocks (bias, sensor): the plan with the smallest estimated box --
#   A:  a DC row under the S spine (near side N), under the switch if the spine clears it;
#   B:  appended to the RF row east of the top devices (near side S, like the RF blocks);
#   C:  a set of them in a row NORTH of the RF row (east of the switch) over their own N spine, whose tracks
#       drop to the S spine on risers east of the RF row; the rest appended east as in B.
set dc_models {bias sensor}
proc dc_size {model near} {
    lassign [child_info $model] - bbox
    lassign $bbox bx1 by1 bx2 by2
    lassign [plan_pins [inst_of $model] $model $near {}] - ww we
    return [list [expr {$ww + $bx2 - $bx1 + $we + $::block_gap}] [expr {$by2 - $by1}]]
}
proc nets_of {models} {
    set out {}
    foreach m $models { foreach p [model_pins [inst_of $m]] { set n [net_of [inst_of $m] $p]; if {$n ni $out} { lappend out $n } } }
    return $out
}
set rf_top $sy2
foreach model {lna1 balun lna2} { lassign [lindex [child_info $model] 1] bx1 by1 bx2 by2; set rf_top [expr {max($rf_top, $row_bot + $by2 - $by1)}] }
# the RF row as drawn so far east of the switch (blocks, their far-side runs, the top devices + 10 um margin)
set rf_wired_top -1e9
foreach w $::wires { if {[lindex $w 2] >= $sx2} { set rf_wired_top [expr {max($rf_wired_top, [lindex $w 5])}] } }
foreach b $::wblocks { if {[lindex $b 0] ne "swt"} { set rf_wired_top [expr {max($rf_wired_top, [lindex $b 4])}] } }
set rf_wired_top [expr {$rf_wired_top + 10.0}]
set dc_top [expr {$spine_bot - $row_gap}]
set a_x0 [expr {$dc_top < $sy1 - $row_gap ? $sx1 : $sx2 + 10.0}]
set plans [dict create]
set w 0.0; set h 0.0
foreach m $dc_models { lassign [dc_size $m N] dw dh; set w [expr {$w + $dw}]; set h [expr {max($h, $dh)}] }
dict set plans A [list [expr {(max($rf_east, $a_x0 + $w) - $sx1) * ($rf_top - ($dc_top - $h))}] {}]
set w 0.0; set h 0.0
foreach m $dc_models { lassign [dc_size $m S] dw dh; set w [expr {$w + $dw}]; set h [expr {max($h, $dh)}] }
dict set plans B [list [expr {($rf_east + $block_gap + $w - $sx1) * (max($rf_top, $row_bot + $h) - min($sy1, $spine_bot))}] {}]
foreach north {{bias} {sensor} {bias sensor}} {
    set nn [nets_of $north]
    set ny0 [expr {$rf_wired_top + $row_gap}]
    set nbot [expr {$ny0 - 0.5 + [spine_extent $nn] + $row_gap}]
    set wn [expr {$sx2 + 2.0}]; set hn 0.0
    foreach m $north { lassign [dc_size $m S] dw dh; set wn [expr {$wn + $dw}]; set hn [expr {max($hn, $dh)}] }
    set we [expr {$rf_east + $block_gap + [llength $nn]*$col_pitch + $block_gap}]; set he 0.0
    foreach m $dc_models { if {$m ni $north} { lassign [dc_size $m S] dw dh; set we [expr {$we + $dw}]; set he [expr {max($he, $dh)}] } }
    set top [expr {max($rf_top, $nbot + $hn, $row_bot + $he)}]
    dict set plans "C:[join $north +]" [list [expr {(max($wn, $we) - $sx1) * ($top - min($sy1, $spine_bot))}] $north]
}
set dc_plan A
dict for {k v} $plans { if {[lindex $v 0] < [lindex [dict get $plans $dc_plan] 0]} { set dc_plan $k } }
puts "frontend: DC blocks plan $dc_plan ([join [lmap {k v} $plans {format "%s %.3f" $k [expr {[lindex $v 0]*1e-6}]}] {, }] mm2 estimated)"
set north [lindex [dict get $plans $dc_plan] 1]
set east [expr {$dc_plan eq "A" ? {} : [lmap m $dc_models {expr {$m in $north ? [continue] : $m}}]}]
proc place_dc {model near cursor y_of} {
    set inst [inst_of $model]
    lassign [child_info $model] - bbox
    lassign $bbox bx1 by1 bx2 by2
    lassign [plan_pins $inst $model $near {}] plan
    set x0 [expr {[lindex [west_cols $inst $plan $cursor] 1] - $bx1}]
    set y0 [expr {$y_of eq "top" ? $::dc_top - $by2 : ($y_of eq "north" ? $::north_bot - $by1 : $::row_bot - $by1)}]
    place_child $model $x0 $y0
    return [expr {[route_pins $inst $model $plan $x0 $y0 $near $cursor] + $::block_gap}]
}
if {$dc_plan eq "A"} {
    set cursor $a_x0
    foreach m $dc_models { set cursor [place_dc $m N $cursor top] }
} else {
    set cursor [expr {$rf_east + $block_gap}]
    if {[llength $north]} {
        # risers first (east of the top devices): one Metal4 column per north net from its N track to its S track
        set north_nets [nets_of $north]
        set north_y0 [expr {$rf_wired_top + $row_gap}]
        set north_bot [expr {$north_y0 - 0.5 + [spine_extent $north_nets] + $row_gap}]
        foreach n $north_nets {
            set xr [free_column [expr {$cursor + 2.0}] [col_hw $n]]
            set ::cur_spine S; drop $n $xr [bank_y $n N]
            lappend ::drops [list $n $xr [bank_y $n N] [col_hw $n] N]
            set cursor [expr {$xr + [col_hw $n] + 2.5}]
        }
        set cursor [expr {$cursor + $block_gap}]
        set ::cur_spine N
        set nc [expr {$sx2 + 2.0}]
        foreach m $north { set nc [place_dc $m S $nc north] }
        set ::cur_spine S
    }
    foreach m $east { set cursor [place_dc $m S $cursor row] }
}
draw_drops

# ---- the spine tracks (each from its net's first to its last column); top pins at the S spine's west end ----
set xs [lmap d $::drops {lindex $d 1}]
set bxa [expr {[tcl::mathfunc::min {*}$xs] - 2.0}]
foreach spine {S N} {
    foreach n [expr {$spine eq "S" ? $bank_nets : $north_nets}] {
        set y [bank_y $n $spine]
        set xa 1e9; set xb -1e9
        foreach d $::drops { if {[lindex $d 0] eq $n && [lindex $d 4] eq $spine} { set xa [expr {min($xa, [lindex $d 1] - [lindex $d 3] - 1.5)}]; set xb [expr {max($xb, [lindex $d 1] + [lindex $d 3] + 1.5)}] } }
        if {$xb <= $xa} { error "frontend: net $n reaches the $spine spine nowhere" }
        # a top pin: at the spine's west end (supplies and ground come in beside the switch)
        set port [expr {$spine eq "S" && $n in $tpins && !($n eq [net_of $sw vss] && $side eq "S")}]
        if {$port} { set xa $bxa }
        set th [expr {[trk_w $n]/2.0}]
        wire $n metal5 $xa [expr {$y-$th}] $xb [expr {$y+$th}]
        if {$port} { top_port $n metal5 $xa [expr {$y-$th}] [expr {$xa+2.0}] [expr {$y+$th}] }
    }
}

# ---- the wiring log for the top-level R+C (flow/layout/pex_top.tcl) ----
set f [open [file join $::env(LAYOUT_DIR) frontend.wires] w]
puts $f "# frontend top-level wiring (cells/frontend/frontend.mag.tcl): wire NET LAYER x1 y1 x2 y2 | pin NET INST PIN x y | port NET x y | block CELL x1 y1 x2 y2 (um)"
foreach w $::wires { puts $f "wire $w" }
foreach p $::wpins { puts $f "pin $p" }
foreach p $::wports { puts $f "port $p" }
foreach b $::wblocks { puts $f "block $b" }
puts $f "plan dc $dc_plan"
close $f
layout_end
