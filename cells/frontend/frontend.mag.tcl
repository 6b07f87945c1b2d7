# cells/frontend/frontend.mag.tcl -- the front-end top cell (issue #7), assembled from the signed-off blocks
# (build/layout/<block>/<block>.gds: swt, lna1, balun, lna2, bias, sensor; lay them out first) and the top's own
# devices (Cct, Rct), all read from cells/frontend/frontend.spice at layout time. Coordinates in um.
#
# Assembly v0 -- DC connectivity, sizes and area, NOT an RF floor plan:
#   swt at the origin (its rfc pad is the top's `ant` pin: the RF pad itself is outside the block and outside
#   the area, its model stays in the netlist); the other blocks in one row east of it, bottoms at y = row_y;
#   west of each block a channel: each block pin runs west on Metal3 to its own Metal4 column, down to a bank of
#   Metal5 net tracks under everything (one per net). The switch's rf2 pad reaches stage 1 through a 9 um
#   TopMetal2 strip into the lna1 channel; the balun pins drop straight down on Metal4.
# What this route costs at 75 GHz (long Metal3/4/5 nets between c1 and the balun, the balun far from both stages)
# is what the post-layout benches must show; a compact RF floor plan (balun between the stages, short c1/s1/s2)
# is the next step.
source [file join $::env(LAYOUT_FLOW) gen.tcl]
layout_begin frontend
set top_spice [root cells frontend frontend.spice]
set row_y -130.0          ;# bottom of the block row (inside the switch's height: the switch spans -140 .. 275)
set bank_y0 -160.0        ;# first Metal5 bank track (below the switch's -140 bottom)
set bank_pitch 3.0        ;# Metal5 1.0 um wide + 2.0 um space
set col_pitch 3.0         ;# Metal4 channel columns
set block_gap 8.0         ;# clear space east of a block before the next channel
set bank_nets {}
set ::drops {}            ;# {net x y_top}: Metal4 columns down to the bank

proc bank_y {net} {
    global bank_nets bank_y0 bank_pitch
    set i [lsearch -exact $bank_nets $net]
    if {$i < 0} { lappend bank_nets $net; set i [expr {[llength $bank_nets]-1}] }
    return [expr {$bank_y0 - $i*$bank_pitch}]
}
# a child block's pins and box from its GDS (flow/layout/labels.py)
proc child_info {c} {
    set gds [file join [file dirname $::env(LAYOUT_DIR)] $c $c.gds]
    # a missing child, or one older than its netlist or layout source, is laid out first (its own Magic run)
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
    return [list $gds $bbox $pins]
}
proc place_child {c x y} {
    lassign [child_info $c] gds bbox pins
    gds read $gds
    load frontend -silent
    box_um $x $y $x $y
    getcell $c child 0 0 parent [lay::um $x] [lay::um $y]
    return [list $bbox $pins]
}
# a Metal4 column from (x, y) down to the net's bank track, via4 there
proc drop {net x y} {
    foreach d $::drops { if {abs([lindex $d 1] - $x) < 1.5} { error "frontend: Metal4 drops collide at x=$x ($net, [lindex $d 0])" } }
    lappend ::drops [list $net $x $y]
}
proc draw_drops {} {
    foreach d $::drops {
        lassign $d net x y hw
        if {$hw eq ""} { set hw 0.5 }
        set yt [bank_y $net]
        rect metal4 [expr {$x-$hw}] [expr {$yt-0.4}] [expr {$x+$hw}] $y
        via_stack -margin 0.1 4 5 [expr {$x-0.3}] [expr {$yt-0.3}] [expr {$x+0.3}] [expr {$yt+0.3}]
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
proc net_of {inst pin} { return [dict get [lindex [dict get $::conn $inst] 1] $pin] }
proc inst_of {model} {
    dict for {k v} $::conn { if {[lindex $v 0] eq $model} { return $k } }
    error "frontend.spice has no instance of $model"
}

# ---- the switch at the origin; ant = its rfc pad (pad side of the block) ----
set sw [inst_of swt]
lassign [place_child swt 0 0] sbox spins
lassign $sbox sx1 sy1 sx2 sy2
# the RF pad instance (rfpad: pad core vss): the block's ant pin is the pad's core side, named after the pad node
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
    cell_port $n $layer [expr {$x-$h}] [expr {$y-2}] [expr {$x+$h}] [expr {$y+2}]
}
# the switch's ground (Metal1 plane, its vss pin) to the bank
lassign [dict get $spins vss] - - vx vy
via_stack 1 4 [expr {$vx-1.5}] [expr {$vy-1.5}] [expr {$vx+1.5}] [expr {$vy+1.5}]
drop [net_of $sw vss] $vx $vy

# ---- the row of blocks east of the switch ----
set cursor [expr {$sx2 + 10.0}]
set s1 [inst_of lna1]
foreach model {lna1 balun lna2 bias sensor} {
    set inst [expr {$model eq "balun" ? "" : [inst_of $model]}]
    if {$model eq "balun"} {
        # the balun layout cell stands for the top's bal1 instance: same pin order as the model
        foreach i [dict get $top insts] { if {[lindex $i 1] eq "bal1"} { set bnodes [lindex $i 2] } }
        set m [dict create]
        foreach f {p1 p2 pct s1 s2 sct vss} n $bnodes { dict set m $f $n }
        dict set conn Xbal_layout [list balun $m]
        set inst Xbal_layout
    }
    set pins [dict keys [lindex [dict get $conn $inst] 1]]
    lassign [child_info $model] - bbox -
    lassign $bbox bx1 by1 bx2 by2
    set chan [expr {$model eq "balun" ? 4.0 : 4.0 + $col_pitch * [llength $pins] + ($model eq "lna1" ? 6.0 : 0.0)}]
    set x0 [expr {$cursor + $chan - $bx1}]
    set y0 [expr {$row_y - $by1}]
    lassign [place_child $model $x0 $y0] - cpins
    if {$model eq "lna1"} {
        # the switch's rf2 pad to the stage-1 input: TopMetal2, 9 um (ms70 width), into the channel
        lassign [dict get $spins rf2] - - rx ry
        set xe [expr {$cursor + $chan - 3.5}]
        rect metal7 [expr {$rx + 10.0}] [expr {$ry-4.5}] [expr {$xe + 1.5}] [expr {$ry+4.5}]
        via_stack 4 7 [expr {$xe-1.5}] [expr {$ry-1.5}] [expr {$xe+1.5}] [expr {$ry+1.5}]
        drop [net_of $s1 in] $xe $ry
    }
    set k 0
    foreach p $pins {
        set net [net_of $inst $p]
        if {$model eq "balun"} {
            if {$p eq "pct"} continue      ;# primary centre tap: left to the winding (frontend.spice)
            lassign [dict get $cpins $p] l - x y
            set x [expr {$x + $x0}]; set y [expr {$y + $y0}]
            switch -- $p {
                p1 - p2 { set xd [expr {$x + ($p eq "p1" ? 2.5 : -2.5)}]; via_stack 4 7 [expr {$xd-1}] [expr {$y-1}] [expr {$xd+1}] [expr {$y+1}]; drop $net $xd $y }
                s1 - s2 { set xd [expr {$x + ($p eq "s1" ? -2.5 : 2.5)}]; via_stack 4 6 [expr {$xd-1}] [expr {$y-1}] [expr {$xd+1}] [expr {$y+1}]; drop $net $xd $y }
                sct {
                    via_stack 4 6 [expr {$x-1}] [expr {$y-1}] [expr {$x+1}] [expr {$y+1}]
                    set xd [expr {$bx2 + $x0 + 4.0}]
                    rect metal4 $x [expr {$y-0.5}] [expr {$xd+0.5}] [expr {$y+0.5}]
                    drop $net $xd $y
                }
                vss { via_stack 1 4 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]; drop $net $x $y }
            }
            continue
        }
        # a Metal3 pin at the block's west end: west on Metal3 to its channel column
        lassign [dict get $cpins $p] l - x y
        set x [expr {$x + $x0}]; set y [expr {$y + $y0}]
        set xc [expr {$cursor + 2.0 + $col_pitch * $k}]
        incr k
        rect metal3 [expr {$xc-0.4}] [expr {$y-0.3}] $x [expr {$y+0.3}]
        via_stack -margin 0.1 3 4 [expr {$xc-0.3}] [expr {$y-0.3}] [expr {$xc+0.3}] [expr {$y+0.3}]
        drop $net $xc $y
    }
    set cursor [expr {$bx2 + $x0 + ($model eq "balun" ? 12.0 : $block_gap)}]
}

# ---- the top's own devices (Cct, Rct): gen's device procs, Metal2 columns down to Metal4 drops ----
set gen::cols {}
set x $cursor
gen::tap psub vss [expr {$x + 1.0}] -2.0
set x [expr {$x + 2.5}]
foreach i [gen::instances $top_spice frontend] {
    lassign $i name model nodes params
    switch -- $model {
        cap_cmim { set x [gen::cmim $name $nodes $params $x] }
        rppd     { set x [gen::rppd $name $nodes $params $x] }
        npn13G2 - sg13_lv_pmos - sg13_lv_nmos { error "frontend: top-level $model not placed by this assembly" }
    }
}
foreach c $gen::cols {
    lassign $c net x y
    set yb -8.0
    rect metal2 [expr {$x-0.25}] [expr {$yb-0.3}] [expr {$x+0.25}] [expr {$y+0.25}]
    via_stack -margin 0.1 2 4 [expr {$x-0.3}] [expr {$yb-0.3}] [expr {$x+0.3}] [expr {$yb+0.3}]
    lappend ::drops [list $net $x $yb 0.3]
}
# drops to Metal4 0.6 um where gen's columns sit 1.2 um apart
draw_drops

# ---- the bank; top pins at its west end ----
set xs [lmap d $::drops {lindex $d 1}]
set bxa [expr {min($sx1, [tcl::mathfunc::min {*}$xs]) }]
set bxb [expr {[tcl::mathfunc::max {*}$xs] + 2.0}]
foreach n $bank_nets {
    set y [bank_y $n]
    rect metal5 $bxa [expr {$y-0.5}] $bxb [expr {$y+0.5}]
    if {$n in $tpins} { cell_port $n metal5 $bxa [expr {$y-0.5}] [expr {$bxa+2.0}] [expr {$y+0.5}] }
}
layout_end
