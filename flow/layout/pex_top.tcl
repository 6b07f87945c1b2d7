#!/usr/bin/env tclsh
# flow/layout/pex_top.tcl ?cell? ?-ground wired|ideal? -- the post-layout (pex) view of the hierarchical front-end
# top: build/pex/<cell>/<cell>.pex.spice (cell = frontend).
#
# Route (reports/signoff.md, "post-layout route of the top"):
#   - every block keeps its OWN R+C netlist (flow/layout/pex.tcl <block>: klayout-pex 2.5D RC with the block's
#     lines re-inserted as their RLGC models); the bench includes them by @CELL:<block>@ in view pex;
#   - the top-level wiring between the blocks (every rectangle cells/frontend/frontend.mag.tcl draws outside the
#     blocks, logged with its net in build/layout/<cell>/<cell>.wires) becomes an R+C ladder here: each wire's
#     centreline is cut at every point where another wire, via stack, block pin or top port of the same net
#     touches it, and each piece (at most seg_max_um long) is a pi section: R = Rsheet * L / W, C/L to the
#     substrate by Sakurai-Tamaru (below), half at each end. Via stacks join what they cover (no R);
#   - the top's own devices (Cct, Rct), the pad and the balun stay the schematic's (kit devices, pad and balun
#     models), connected to the wire nodes where the layout reaches them.
# Not modelled here (say so with every figure): inductance (as in the blocks' R+C), coupling between top-level
# wires (they cross at right angles in the spine; no parallel runs longer than a block side), substrate loss.
# -ground ideal: every block's vss pin straight on the top's vss (the bound a perfect ground would give); the
# default `wired` keeps the drawn vss wiring: the vss track, the Metal1 bridges between neighbouring blocks'
# planes (each block's plane taken as one node where the bridges land: plane R inside a block is not modelled).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] .. .. models stack.tcl]   ;# metal TCR (stack::tc_dc)

# ---- the back-end stack (source: $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf, as models/stack.tcl):
# layer -> {rsheet_ohm_sq thickness_um height_um}; height = conductor bottom above the substrate:
# fox 0.40 + nitride 0.04 + dummyOx 0.64 = 1.08 (Metal1); + ox1 0.92 (Metal2); + ox2..ox4 1.03 each (Metal3..5);
# + ox5 1.34 (TopMetal1); + oxTopMetal1 4.80 (TopMetal2). Oxide er 4.1.
set stackdb {
    metal1 {0.110 0.42 1.08}
    metal2 {0.088 0.49 2.00}
    metal3 {0.088 0.49 3.03}
    metal4 {0.088 0.49 4.06}
    metal5 {0.088 0.49 5.09}
    metal6 {0.018 2.00 6.43}
    metal7 {0.011 3.00 11.23}
}
set er_ox 4.1
set eps0 8.8541878e-12      ;# F/m
set seg_max_um 25.0         ;# ladder section: lambda/80 at 75 GHz in oxide (lambda = 4 mm / sqrt(4.1) = 1.98 mm)

# C per metre of a wire of width w, thickness t at height h over ground (T. Sakurai, K. Tamaru, IEEE Trans.
# Electron Devices ED-30, 1983: C/L = eps (1.15 w/h + 2.80 (t/h)^0.222), within 6 % for 0.3 < w/h, t/h < 30)
proc c_per_m {w t h} {
    return [expr {$::er_ox * $::eps0 * (1.15 * $w / $h + 2.80 * pow($t / $h, 0.222))}]
}

set cell frontend
set opts $argv
if {[llength $opts] % 2 == 1} { set cell [lindex $opts 0]; set opts [lrange $opts 1 end] }
set ground wired
foreach {k v} $opts {
    if {$k ne "-ground" || $v ni {wired ideal}} { puts stderr "usage: pex_top.tcl ?cell? ?-ground wired|ideal?"; exit 2 }
    set ground $v
}
set wfile [build_dir layout $cell $cell.wires]
set spice [root cells $cell $cell.spice]
proc fail {why} { puts stderr "PEX FAIL $::cell: $why"; exit 1 }
if {![file exists $wfile]} { fail "no wiring log $wfile (lay out the top first: flow/layout/layout.tcl $::cell)" }

# ---- read the log ----
set rects {}; set pins {}; set ports {}
foreach l [split [read_file $wfile] \n] {
    switch -- [lindex $l 0] {
        wire { lappend rects [lrange $l 1 end] }
        pin  { lappend pins [lrange $l 1 end] }
        port { lappend ports [lrange $l 1 end] }
    }
}
if {![llength $rects]} { fail "$wfile holds no wires" }

# ---- union-find over node keys ----
array set uf {}
proc uf_find {k} { while {$::uf($k) ne $k} { set ::uf($k) $::uf($::uf($k)); set k $::uf($k) }; return $k }
proc uf_add {k} { if {![info exists ::uf($k)]} { set ::uf($k) $k }; return $k }
proc uf_join {a b} { set ra [uf_find [uf_add $a]]; set rb [uf_find [uf_add $b]]; if {$ra ne $rb} { set ::uf($ra) $rb } }

# rect geometry: centreline axis (x|y), the fixed coordinate, span lo..hi, width
proc geom {r} {
    lassign $r net layer x1 y1 x2 y2
    if {$x2 - $x1 >= $y2 - $y1} { return [list x [expr {($y1+$y2)/2.0}] $x1 $x2 [expr {$y2-$y1}]] }
    return [list y [expr {($x1+$x2)/2.0}] $y1 $y2 [expr {$x2-$x1}]]
}
# position along a rect's centreline of a point (clamped to the span)
proc along {r x y} {
    lassign [geom $r] ax - lo hi
    set v [expr {$ax eq "x" ? $x : $y}]
    return [format %.3f [expr {max($lo, min($hi, $v))}]]
}
proc inside {r x y {tol 0.05}} {
    lassign $r - - x1 y1 x2 y2
    return [expr {$x >= $x1-$tol && $x <= $x2+$tol && $y >= $y1-$tol && $y <= $y2+$tol}]
}
proc overlap {a b} {
    lassign $a - - ax1 ay1 ax2 ay2
    lassign $b - - bx1 by1 bx2 by2
    set x1 [expr {max($ax1,$bx1)}]; set x2 [expr {min($ax2,$bx2)}]
    set y1 [expr {max($ay1,$by1)}]; set y2 [expr {min($ay2,$by2)}]
    if {$x1 > $x2 || $y1 > $y2} { return "" }
    return [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
}
# layers that touch: the same metal, neighbouring metals only through a stack (a stack rect joins what it covers)
proc touches {la lb} { return [expr {$la eq $lb || $la eq "stack" || $lb eq "stack"}] }

# ---- attach points of each rect ----
set n [llength $rects]
array set pts {}         ;# pts(i) = positions along rect i
for {set i 0} {$i < $n} {incr i} {
    set r [lindex $rects $i]
    lassign [geom $r] - - lo hi
    set pts($i) [list [format %.3f $lo] [format %.3f $hi]]
}
for {set i 0} {$i < $n} {incr i} {
    set a [lindex $rects $i]
    for {set j [expr {$i+1}]} {$j < $n} {incr j} {
        set b [lindex $rects $j]
        if {[lindex $a 0] ne [lindex $b 0] || ![touches [lindex $a 1] [lindex $b 1]]} continue
        set o [overlap $a $b]
        if {$o eq ""} continue
        lassign $o ox oy
        set pa [along $a $ox $oy]; set pb [along $b $ox $oy]
        lappend pts($i) $pa; lappend pts($j) $pb
        uf_join "$i:$pa" "$j:$pb"
    }
}
# block pins and top ports: the node where they sit
set pinkey [dict create]
foreach p $pins {
    lassign $p net inst pin x y
    set hit ""
    for {set i 0} {$i < $n} {incr i} {
        set r [lindex $rects $i]
        if {[lindex $r 0] eq $net && [inside $r $x $y 0.6]} { set hit $i; break }
    }
    if {$hit eq ""} { fail "block pin $inst.$pin ($net at $x $y) touches no wire of its net" }
    set pa [along [lindex $rects $hit] $x $y]
    lappend pts($hit) $pa
    uf_add "$hit:$pa"
    # several records of one block pin (a ground plane reached by bridges and by its pin): joined inside the
    # block (its plane), the first is the node the block's netlist sees
    if {[dict exists $pinkey $inst.$pin]} { uf_join [dict get $pinkey $inst.$pin] "$hit:$pa" } else { dict set pinkey $inst.$pin "$hit:$pa" }
}
set portkey [dict create]
foreach p $ports {
    lassign $p net x y
    for {set i 0} {$i < $n} {incr i} {
        set r [lindex $rects $i]
        if {[lindex $r 0] eq $net && [inside $r $x $y 0.6]} {
            set pa [along $r $x $y]; lappend pts($i) $pa; dict lappend portkey $net "$i:$pa"; break
        }
    }
}
# ---- sections: each rect's centreline between consecutive attach points ----
set elems {}          ;# {kind keyA keyB value}
set rtot [dict create]; set ctot [dict create]
for {set i 0} {$i < $n} {incr i} {
    set r [lindex $rects $i]
    lassign $r net layer
    set ps [lsort -real -unique $pts($i)]
    foreach p $ps { uf_add "$i:$p" }
    if {$layer eq "stack"} {
        foreach p [lrange $ps 1 end] { uf_join "$i:[lindex $ps 0]" "$i:$p" }
        continue
    }
    lassign [dict get $stackdb $layer] rs t h
    lassign [geom $r] - - - - w
    set cpm [c_per_m [expr {$w*1e-6}] [expr {$t*1e-6}] [expr {$h*1e-6}]]
    for {set k 0} {$k < [llength $ps] - 1} {incr k} {
        set a [lindex $ps $k]; set b [lindex $ps [expr {$k+1}]]
        set len [expr {$b - $a}]
        if {$len < 0.01} { uf_join "$i:$a" "$i:$b"; continue }
        set ns [expr {max(1, int(ceil($len / $seg_max_um)))}]
        set prev "$i:$a"
        for {set s 1} {$s <= $ns} {incr s} {
            set nxt [expr {$s == $ns ? "$i:$b" : "$i:[format %.3f [expr {$a + $len*$s/$ns}]]"}]
            uf_add $nxt
            set l [expr {$len / $ns}]
            set rv [expr {$rs * $l / $w}]
            set cv [expr {$cpm * $l * 1e-6}]
            lappend elems [list R $prev $nxt $rv] [list C $prev $nxt $cv]
            if {![dict exists $rtot $net]} { dict set rtot $net 0.0; dict set ctot $net 0.0 }
            dict set rtot $net [expr {[dict get $rtot $net] + $rv}]
            dict set ctot $net [expr {[dict get $ctot $net] + $cv}]
            set prev $nxt
        }
    }
}
# ---- node names: a top port's cluster takes the pin name, others <net>_<k> ----
set d [net::parse $spice $cell]
set tpins [dict get $d pins]
array set name {}
# (a net may have several ports, e.g. vss at the antenna's and at the output's side: each is that pin)
dict for {net ks} $portkey { if {$net in $tpins} { foreach k $ks { set name([uf_find $k]) $net } } }
array set cnt {}
proc node {k} {
    set root [uf_find $k]
    if {![info exists ::name($root)]} {
        set net [lindex $::rects [lindex [split $root :] 0] 0]
        if {![info exists ::cnt($net)]} { set ::cnt($net) 0 }
        set ::name($root) ${net}_w[incr ::cnt($net)]
    }
    return $::name($root)
}
# the vss net: its node is the top's vss in `ideal` mode (every block's ground on it) and the caps' reference
set vss [expr {"vss" in $tpins ? "vss" : [lindex $tpins end]}]
proc pin_node {inst pin net} {
    if {$::ground eq "ideal" && $net eq $::vss} { return $::vss }
    if {[dict exists $::pinkey $inst.$pin]} { return [node [dict get $::pinkey $inst.$pin]] }
    return $net
}
# ---- write ----
set out [build_dir pex $cell]
file mkdir $out
set o "* $cell -- post-layout view (flow/layout/pex_top.tcl, ground $ground): the blocks by their own R+C netlists\n"
append o "* (@CELL:<block>@ in view pex), the top-level wiring of [file tail $wfile] as R+C ladders (ITF sheet R,\n"
append o "* Sakurai-Tamaru C to the substrate, sections <= $seg_max_um um), the top's pad, balun and kit devices as drawn.\n"
append o ".subckt $cell [join $tpins]\n"
foreach i [dict get [net::parse $spice $cell] insts] {
    lassign $i iname model nodes params
    set formal ""
    set cp [net::cell_netlist $model]
    if {$cp ne ""} { set formal [dict get [net::parse $cp $model] pins] }
    if {$model in [net::balun_types]} { set formal {p1 p2 pct s1 s2 sct vss}; set key X$iname } else { set key $iname }
    set nn {}
    foreach nd $nodes f $formal {
        if {$f ne ""} { lappend nn [pin_node $key $f $nd] } else { lappend nn [pin_node dev $nd $nd] }
    }
    set ps [join [lmap {k v} $params {string cat $k = $v}]]
    append o "X$iname [join $nn] $model $ps\n"
}
set k 0
foreach e $elems {
    lassign $e kind a b v
    set na [node $a]; set nb [node $b]
    if {$ground eq "ideal" && [lindex $rects [lindex [split $a :] 0] 0] eq $vss} continue
    incr k
    if {$kind eq "R"} {
        if {$na eq $nb} continue
        append o [format "Rw%d %s %s %.4g %s\n" $k $na $nb $v [stack::tc_dc]]
    } else {
        append o [format "Cw%da %s %s %.4g\nCw%db %s %s %.4g\n" $k $na $vss [expr {$v/2}] $k $nb $vss [expr {$v/2}]]
    }
}
append o ".ends $cell\n"
# a net whose nodes stayed apart is an open in the log (or in the layout): fail, never write a broken view
foreach p $pins {
    lassign $p net inst pin
    set r [uf_find [dict get $pinkey $inst.$pin]]
    lappend roots($net) $r
}
set opens {}
foreach net [array names roots] {
    # all pins of a net must sit in one resistive cluster: follow the R elements
    set adj [dict create]
    foreach e $elems { lassign $e kind a b; if {$kind eq "R"} { dict lappend adj [uf_find $a] [uf_find $b]; dict lappend adj [uf_find $b] [uf_find $a] } }
    set seen [dict create [lindex $roots($net) 0] 1]; set todo [list [lindex $roots($net) 0]]
    while {[llength $todo]} {
        set x [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {[dict exists $adj $x]} { foreach y [dict get $adj $x] { if {![dict exists $seen $y]} { dict set seen $y 1; lappend todo $y } } }
    }
    foreach r $roots($net) { if {![dict exists $seen $r]} { lappend opens $net; break } }
}
if {[llength $opens]} { fail "top-level wiring open on net(s) [lsort -unique $opens] (the wires log does not join their pins)" }
write_file [file join $out $cell.pex.spice] $o
set sum "# top-level wiring R+C of $cell (ground $ground): net R_series_sum_ohm C_total_fF\n"
foreach net [lsort [dict keys $ctot]] { append sum [format "%-8s %8.2f %8.2f\n" $net [dict get $rtot $net] [expr {[dict get $ctot $net]*1e15}]] }
write_file [file join $out wiring.txt] $sum
puts "PEX OK $cell: [file join $out $cell.pex.spice] ([llength $rects] wires, [llength $elems] R/C elements, ground $ground)"
puts -nonewline $sum
