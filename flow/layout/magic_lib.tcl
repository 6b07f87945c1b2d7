# flow/layout/magic_lib.tcl -- the small vocabulary a cell's <cell>.mag.tcl draws with, run inside Magic
# (flow/layout/layout.tcl starts Magic in batch with the kit's magicrc). All coordinates in um.
#   layout_begin CELL            new top cell; device GDS cache in the build folder
#   device INST KIND PARAMS X Y  kit PCell (SG13_dev) flattened to GDS, read read-only, origin placed at X,Y
#   pin INST PIN                 {layer x1 y1 x2 y2} of a placed device's pin (from the PCell's pin shapes)
#   rect LAYER x1 y1 x2 y2       paint (or erase with "rect -erase") one rectangle
#   via_stack FROM TO x1 y1 x2 y2  vias and metals between two metal levels over a rectangle
#   ms_line INST TYPE x y DIR LEN  a microstrip of models/lines.tbl TYPE from (x,y) along DIR (E W N S),
#                                TopMetal2 strip over a slotted Metal1 ground; logged for the geometry check
#   ms_path INST TYPE x y {DIR LEN ...}  a bent microstrip: legs of centreline length LEN joined by 90-degree
#                                bends with a 50 % mitre (see ms_path below); logged like ms_line
#   cell_port NAME LAYER x1 y1 x2 y2  a pin label (port) of the cell
#   net_label NAME LAYER x1 y1 x2 y2  name an internal net (not a pin) where LAYER is already drawn
#   layout_end                   write <cell>.gds
namespace eval lay {
    variable grid_um 0.005        ;# manufacturing grid of SG13G2 (5 nm)
    variable pins                 ;# pins(INST,PIN) = {layer x1 y1 x2 y2} in cell coordinates
    array set pins {}
    variable lines {}             ;# drawn lines: {inst type x y dir len_um w_um}
    variable nport 0
    # slotted Metal1 ground under lines: Slt.c.M1 (Metal1 wider than 30 um needs slits); a 20 x 3 um slot at
    # 28 x 25 um pitch leaves no 30 x 30 um solid square (toolchain-facts, probe 2026-12: DRC 0)
    variable slot_w_um 20.0
    variable slot_h_um 3.0
    variable slot_px_um 28.0
    variable slot_py_um 25.0
    variable slot_edge_um 2.0     ;# solid Metal1 kept at the plane's edges
    variable via_margin_um 0.5    ;# metal beyond a via stack's cut area: >= TopVia1 enclosure 0.42 (TV1.d)
}
# magic layer name of each metal level 1..7 (7 = TopMetal2) and of the via above it
proc lay::metal {n} { return [lindex {- metal1 metal2 metal3 metal4 metal5 metal6 metal7} $n] }
proc lay::via_above {n} { return [lindex {- via1 via2 via3 via4 via5 via6} $n] }
proc lay::snap {v} { variable grid_um; return [format %.3f [expr {round($v / $grid_um) * $grid_um}]] }
proc lay::um {v} { return "[snap $v]um" }

proc layout_begin {cell} {
    set ::lay::cell $cell
    set ::lay::cache [file join $::env(LAYOUT_DIR) devices]
    file mkdir $::lay::cache
    drc off
    snap internal
    gds readonly true
    gds rescale false
    load $cell -silent
}
proc box_um {x1 y1 x2 y2} {
    box [lay::um [expr {min($x1,$x2)}]] [lay::um [expr {min($y1,$y2)}]] [lay::um [expr {max($x1,$x2)}]] [lay::um [expr {max($y1,$y2)}]]
}
proc rect {args} {
    set erase [expr {[lindex $args 0] eq "-erase"}]
    if {$erase} { set args [lrange $args 1 end] }
    lassign $args layer x1 y1 x2 y2
    box_um $x1 $y1 $x2 $y2
    if {$erase} { erase $layer } else { paint $layer }
}
# one GDS cell per distinct device size, named after kind and parameters
proc lay::device_cell {kind params} {
    regsub -all {[^A-Za-z0-9]+} "${kind}_[join $params _]" _ name
    return [string trimright $name _]
}
proc lay::make_device_gds {kind params name} {
    variable cache
    set gds [file join $cache $name.gds]
    if {![file exists $gds]} {
        set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech pymacros autorun.lym]
        # a private TMPDIR: the kit's PCell library preprocesses its modules into tempfile.gettempdir() under
        # fixed names (/tmp/bondpad_code_pre.py) and deletes them, so two layouts at once broke each other
        set tmp [file join $cache tmp]
        file mkdir $tmp
        exec env TMPDIR=$tmp klayout -b -rm $kit -r [file join $::env(LAYOUT_FLOW) pcell.py] -rd kind=$kind -rd params=$params \
            -rd cell=$name -rd out=$gds 2>@1
    }
    return $gds
}
proc device {inst kind params x y} {
    set name [lay::device_cell $kind $params]
    set gds [lay::make_device_gds $kind $params $name]
    if {[lsearch [cellname list allcells] $name] < 0} {
        gds read $gds
        load $::lay::cell -silent
    }
    box_um $x $y $x $y
    getcell $name child 0 0 parent [lay::um $x] [lay::um $y]
    identify $inst
    set f [open [file rootname $gds].pins]
    foreach line [split [read $f] \n] {
        if {[llength $line] != 6} continue
        lassign $line p l x1 y1 x2 y2
        set ::lay::pins($inst,$p) [list $l [expr {$x+$x1}] [expr {$y+$y1}] [expr {$x+$x2}] [expr {$y+$y2}]]
    }
    close $f
}
proc pin {inst p} {
    if {![info exists ::lay::pins($inst,$p)]} { error "no pin $p on device $inst" }
    return $::lay::pins($inst,$p)
}
# centre of a device pin, {x y}
proc pin_xy {inst p} {
    lassign [pin $inst $p] l x1 y1 x2 y2
    return [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
}
# metals FROM..TO and the vias between them, all over one rectangle (each via level makes its own cut array)
proc via_stack {args} {
    variable ::lay::via_margin_um
    set m $via_margin_um
    if {[lindex $args 0] eq "-margin"} { set m [lindex $args 1]; set args [lrange $args 2 end] }
    lassign $args from to x1 y1 x2 y2
    # metals first, oversized so every cut keeps its enclosure (TV1.d, Mn.c1 fired on flush metals)
    for {set n $from} {$n <= $to} {incr n} {
        rect [lay::metal $n] [expr {$x1-$m}] [expr {$y1-$m}] [expr {$x2+$m}] [expr {$y2+$m}]
    }
    for {set n $from} {$n < $to} {incr n} {
        rect [lay::via_above $n] $x1 $y1 $x2 $y2
    }
}
# line width of a type in models/lines.tbl (the RLGC model's width)
proc line_width_um {type} {
    set f [open [file join $::env(CUSPRX_ROOT) models lines.tbl]]
    set t [read $f]; close $f
    foreach l [split $t \n] {
        if {[lindex $l 0] eq $type} { return [lindex $l 2] }
    }
    error "line type $type not in models/lines.tbl"
}
# Metal1 ground plane over a rectangle, with slits (see slot_* above), tied to the cell's vss by the caller
proc ground_plane {x1 y1 x2 y2} {
    variable ::lay::slot_w_um; variable ::lay::slot_h_um; variable ::lay::slot_px_um; variable ::lay::slot_py_um
    variable ::lay::slot_edge_um
    set e $slot_edge_um
    rect metal1 $x1 $y1 $x2 $y2
    set row 0
    for {set y [expr {$y1 + 5.0}]} {$y + $slot_h_um <= $y2 - $e} {set y [expr {$y + $slot_py_um}]} {
        # staggered rows; the last slot of a row is clipped at the edge so no solid band wider than 30 um is left
        for {set x [expr {$x1 + $e + ($row % 2) * $slot_px_um / 2.0}]} {$x + $slot_h_um <= $x2 - $e} {set x [expr {$x + $slot_px_um}]} {
            rect -erase metal1 $x $y [expr {min($x + $slot_w_um, $x2 - $e)}] [expr {$y + $slot_h_um}]
        }
        incr row
    }
}
# microstrip: TopMetal2 strip of the type's width from (x,y) along dir for len um; returns the far end {x y}.
# The ground under it is drawn separately (ground_plane), so several lines share one plane.
proc ms_line {inst type x y dir len} {
    set w [line_width_um $type]
    set h [expr {$w / 2.0}]
    switch -- $dir {
        E { set x2 [expr {$x + $len}]; set y2 $y; rect metal7 $x [expr {$y-$h}] $x2 [expr {$y+$h}] }
        W { set x2 [expr {$x - $len}]; set y2 $y; rect metal7 $x2 [expr {$y-$h}] $x [expr {$y+$h}] }
        N { set x2 $x; set y2 [expr {$y + $len}]; rect metal7 [expr {$x-$h}] $y [expr {$x+$h}] $y2 }
        S { set x2 $x; set y2 [expr {$y - $len}]; rect metal7 [expr {$x-$h}] $y2 [expr {$x+$h}] $y }
        default { error "ms_line $inst: dir must be E W N S" }
    }
    lappend ::lay::lines [list $inst $type $x $y $dir $len $w]
    return [list $x2 $y2]
}
# bent microstrip (convention: /work/brief/bent_lines.md, reports/swt.md): a TopMetal2 path of the type's width
# from (x,y) through legs {DIR LEN DIR LEN ...}; LEN is the centreline length of each leg, measured from the start
# to the first bend's corner point (where the two centrelines cross), corner to corner, and the last corner to the
# end. The RLGC model's length is the centreline sum. Every bend is 90 degrees with its outer corner mitred at
# 50 %: the outer corner of the w x w corner square is cut along the square's other diagonal, so the strip's
# straight edges stay full width right up to the corner square (the geometry check measures each straight run
# up to the square and counts w per bend). A middle leg must be >= 2 w, first/last legs >= w (straight run left).
# Drawn as one polygon; returns the far end {x y}.
proc ms_path {inst type x y legs} {
    set w [line_width_um $type]
    set h [expr {$w / 2.0}]
    array set D {E {1 0} W {-1 0} N {0 1} S {0 -1}}
    set n [expr {[llength $legs] / 2}]
    if {$n < 1 || [llength $legs] % 2} { error "ms_path $inst: legs must be {DIR LEN ...}" }
    set pts [list [list $x $y]]; set dirs {}; set total 0.0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lrange $legs [expr {2*$i}] [expr {2*$i+1}]] d len
        if {![info exists D($d)]} { error "ms_path $inst: dir must be E W N S" }
        set min [expr {($i == 0 || $i == $n-1) ? $w : 2*$w}]
        if {$n > 1 && $len < $min} { error "ms_path $inst: leg $i ($len um) shorter than $min um" }
        if {$i > 0} {
            lassign $D([lindex $dirs end]) ax ay; lassign $D($d) bx by
            if {$ax*$bx + $ay*$by != 0} { error "ms_path $inst: only 90-degree bends" }
        }
        lassign [lindex $pts end] px py; lassign $D($d) dx dy
        lappend pts [list [expr {$px + $dx*$len}] [expr {$py + $dy*$len}]]
        lappend dirs $d
        set total [expr {$total + $len}]
    }
    # outline: left side forward, right side backward (left = direction rotated +90 degrees)
    lassign $D([lindex $dirs 0]) dx dy
    lassign [lindex $pts 0] px py
    set L [list [expr {$px - $dy*$h}] [expr {$py + $dx*$h}]]
    set R [list [list [expr {$px + $dy*$h}] [expr {$py - $dx*$h}]]]
    for {set i 1} {$i < $n} {incr i} {
        lassign $D([lindex $dirs [expr {$i-1}]]) dx dy
        lassign $D([lindex $dirs $i]) ex ey
        lassign [lindex $pts $i] px py
        set nx [expr {-$dy}]; set ny $dx
        set left [expr {$dx*$ey - $dy*$ex > 0}]
        # corner square corners: P + (+-d +-n) h
        set pI_L [list [expr {$px + ($nx-$dx)*$h}] [expr {$py + ($ny-$dy)*$h}]]
        set pI_R [list [expr {$px + (-$nx-$dx)*$h}] [expr {$py + (-$ny-$dy)*$h}]]
        if {$left} {
            lappend L {*}$pI_L
            lappend R $pI_R [list [expr {$px + ($dx+$nx)*$h}] [expr {$py + ($dy+$ny)*$h}]]
        } else {
            lappend L {*}$pI_L [expr {$px + ($dx-$nx)*$h}] [expr {$py + ($dy-$ny)*$h}]
            lappend R $pI_R
        }
    }
    lassign $D([lindex $dirs end]) dx dy
    lassign [lindex $pts end] px py
    lappend L [expr {$px - $dy*$h}] [expr {$py + $dx*$h}]
    lappend R [list [expr {$px + $dy*$h}] [expr {$py - $dx*$h}]]
    set poly $L
    foreach p [lreverse $R] { lappend poly {*}$p }
    set args {}
    foreach v $poly { lappend args [lay::um $v] }
    polygon metal7 {*}$args
    lappend ::lay::lines [list $inst $type $x $y $dirs $total $w]
    return [lindex $pts end]
}
# where an own wiring model (models/bank.tbl) was drawn: a point inside it and the direction of its far edge, for the
# geometry check (written to <cell>.lines beside the lines; the check measures the GDS there, never these numbers)
proc model_mark {inst type x y dir} {
    lappend ::lay::lines [list $inst $type $x $y $dir 0 0]
}
proc cell_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr ::lay::nport]
}
# a net name that is not a pin (so the extracted netlist keeps the schematic's internal node names)
proc net_label {name layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
}
proc layout_end {} {
    set out [file join $::env(LAYOUT_DIR) $::lay::cell]
    select top cell
    gds write $out.gds
    # where each line was drawn: the geometry check measures the GDS there (it never trusts these numbers)
    set f [open $out.lines w]
    foreach l $::lay::lines { puts $f $l }
    close $f
    puts "LAYOUT written: $out.gds"
}
