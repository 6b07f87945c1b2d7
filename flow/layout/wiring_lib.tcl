# flow/layout/wiring_lib.tcl -- draw the modelled wiring pieces of models/wiring.tbl (issue #7), inside Magic, after
# magic_lib.tcl. A cell's .mag.tcl sources it and draws each piece its schematic instantiates with the row's dims
# (never typed in the layout script), then calls wire::end before layout_end. The geometry check
# (flow/layout/geom_wiring.tcl) measures every piece in the GDS where the log says it was drawn:
#   wire::strip INST x y DIR          strip of the instance's row (layer, w, l) from (x,y) (centre of its start
#                                     edge) along DIR (E W N S); returns the far end {x y}
#   wire::stack INST x1 y1 ?-rot?     via stack of the row (FROM-TO, cut field w along x, l along y; -rot swaps)
#                                     with the field's lower-left corner at (x1,y1), every metal the row's margin
#                                     beyond the field; returns the field {x1 y1 x2 y2}
#   wire::plate INST x1 y1 ?-rot?     pad of the row's layer, w by l, lower-left corner at (x1,y1)
#   wire::end                         write <cell>.wiring (the log)
# INST is the schematic instance name without the X (as rf::param); its model must be a wiring.tbl row.
namespace eval wire {
    variable log {}
    variable rows
    array set rows {}
    set f [open [file join $::env(CUSPRX_ROOT) models wiring.tbl]]
    foreach l [split [read $f] \n] {
        set t [string trim $l]
        if {$t ne "" && [string index $t 0] ne "#"} { set rows([lindex $t 0]) $t }
    }
    close $f
    # magic layer of a wiring.tbl layer name
    variable mlayer {Metal1 metal1 Metal2 metal2 Metal3 metal3 Metal4 metal4 Metal5 metal5 TopMetal1 metal6 TopMetal2 metal7}
    variable level {Metal1 1 Metal2 2 Metal3 3 Metal4 4 Metal5 5 TopMetal1 6 TopMetal2 7}
}
# the wiring.tbl row of a schematic instance (the cell's netlist, parsed by rf::netlist)
proc wire::row_of {inst} {
    variable rows
    set nl [rf::netlist $::lay::cell]
    if {![dict exists $nl $inst]} { error "wire: no instance X$inst in the $::lay::cell netlist" }
    set model [lindex [dict get $nl $inst] 0]
    if {![info exists rows($model)]} { error "wire: X$inst's model $model is not a models/wiring.tbl row" }
    return $rows($model)
}
proc wire::strip {inst x y dir} {
    variable mlayer; variable log
    lassign [row_of $inst] model kind layer w l
    if {$kind ne "strip"} { error "wire::strip X$inst: $model is a $kind" }
    set h [expr {$w / 2.0}]
    switch -- $dir {
        E { set r [list $x [expr {$y-$h}] [expr {$x+$l}] [expr {$y+$h}]]; set e [list [expr {$x+$l}] $y] }
        W { set r [list [expr {$x-$l}] [expr {$y-$h}] $x [expr {$y+$h}]]; set e [list [expr {$x-$l}] $y] }
        N { set r [list [expr {$x-$h}] $y [expr {$x+$h}] [expr {$y+$l}]]; set e [list $x [expr {$y+$l}]] }
        S { set r [list [expr {$x-$h}] [expr {$y-$l}] [expr {$x+$h}] $y]; set e [list $x [expr {$y-$l}]] }
        default { error "wire::strip X$inst: dir must be E W N S" }
    }
    rect [dict get $mlayer $layer] {*}$r
    lappend log [list X$inst $model strip $layer $x $y $dir]
    return $e
}
proc wire::stack {inst x1 y1 {rot ""}} {
    variable level; variable log
    lassign [row_of $inst] model kind layer w l gnd m
    if {$kind ne "stack"} { error "wire::stack X$inst: $model is a $kind" }
    if {$m eq ""} { set m 0.5 }
    if {$rot eq "-rot"} { lassign [list $l $w] w l }
    lassign [split $layer -] from to
    set x2 [expr {$x1 + $w}]; set y2 [expr {$y1 + $l}]
    via_stack -margin $m [dict get $level $from] [dict get $level $to] $x1 $y1 $x2 $y2
    lappend log [list X$inst $model stack $layer $x1 $y1 $x2 $y2 $m]
    return [list $x1 $y1 $x2 $y2]
}
proc wire::plate {inst x1 y1 {rot ""}} {
    variable mlayer; variable log
    lassign [row_of $inst] model kind layer w l
    if {$kind ne "plate"} { error "wire::plate X$inst: $model is a $kind" }
    if {$rot eq "-rot"} { lassign [list $l $w] w l }
    set x2 [expr {$x1 + $w}]; set y2 [expr {$y1 + $l}]
    rect [dict get $mlayer $layer] $x1 $y1 $x2 $y2
    lappend log [list X$inst $model plate $layer $x1 $y1 $x2 $y2]
    return [list $x1 $y1 $x2 $y2]
}
proc wire::end {} {
    variable log
    set f [open [file join $::env(LAYOUT_DIR) $::lay::cell.wiring] w]
    foreach l $log { puts $f $l }
    close $f
}
