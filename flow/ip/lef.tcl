#!/usr/bin/env tclsh
# flow/ip/lef.tcl -- LEF abstracts of the cells whose layout exists (build/layout/<cell>/<cell>.gds, written by
# flow/layout/layout.tcl), with KLayout in batch mode (flow/ip/lef.py: SIZE from the boundary, PIN from the
# labelled pin shapes, OBS on the used metals). Output: build/ip/lef/<cell>.lef.
# usage: tclsh flow/ip/lef.tcl ?cell ...?     (default: every IP cell, frontend and sensor, plus swt; a cell
#        without a GDS is skipped with a note, so the rule can run before the top is laid out)
source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] pins.tcl]

namespace eval iplef {
    # cells tried by default: the IP top, the stand-alone sensor, and the switch (laid out first: the test vehicle)
    variable default_cells {frontend sensor swt}
}

proc iplef::gds {cell} { return [build_dir layout $cell $cell.gds] }
proc iplef::out {cell} { return [build_dir ip lef $cell.lef] }
proc iplef::kit_map {} { return [file join [pdk::root] libs.tech klayout tech sg13g2.map] }

# LEF DIRECTION / USE of a pin from its ip/pins.tbl direction
proc iplef::lef_dir {dir} {
    switch -- $dir {
        in     { return INPUT:SIGNAL }
        out    { return OUTPUT:SIGNAL }
        supply { return INOUT:POWER }
        ground { return INOUT:GROUND }
        default { return INOUT:SIGNAL }
    }
}

proc iplef::klayout {args} {
    set cmd [list klayout -b -r [root flow ip lef.py]]
    foreach {k v} $args { lappend cmd -rd $k=$v }
    if {[catch {exec -ignorestderr {*}$cmd 2>@1} msg]} { error "klayout failed: $msg" }
    return $msg
}

proc iplef::write {cell} {
    set pins {}
    dict for {p d} [ippins::table $cell] { lappend pins "$p:[lef_dir [lindex $d 0]]" }
    file mkdir [file dirname [out $cell]]
    set msg [klayout gds [gds $cell] cell $cell out [out $cell] map [kit_map] pins [join $pins " "]]
    if {![regexp {LEF OK} $msg]} { error "LEF of $cell failed: $msg" }
    return [out $cell]
}

# the GDS read independently of the LEF writer's output: dict box {llx lly urx ury} boundary drawn|bbox
# labels {name {layer x y} ...}
proc iplef::gds_facts {cell} {
    set msg [klayout gds [gds $cell] cell $cell map [kit_map] dump 1]
    set d [dict create labels {}]
    foreach line [split $msg \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            BOX { dict set d box [lrange $w 1 4] }
            BOUNDARY { dict set d boundary [lindex $w 1] }
            LABEL { dict lappend d labels [lindex $w 1] [lrange $w 2 4] }
        }
    }
    if {![dict exists $d box]} { error "no BOX read from [gds $cell]: $msg" }
    return $d
}

# parse a LEF file (the subset lef.py writes): dict macro, size {w h}, pins {name {dir use layers}}, obs layers
proc iplef::parse {path} {
    set d [dict create pins {} obs {}]
    set pin ""; set in_obs 0
    foreach line [split [read_file $path] \n] {
        set w [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $w 0] {
            MACRO { dict set d macro [lindex $w 1] }
            SIZE { dict set d size [list [lindex $w 1] [lindex $w 3]] }
            PIN { set pin [lindex $w 1]; dict set d pins $pin [dict create dir "" use "" layers {}] }
            DIRECTION { dict set d pins $pin dir [lindex $w 1] }
            USE { dict set d pins $pin use [lindex $w 1] }
            LAYER {
                if {$in_obs} {
                    dict lappend d obs [lindex $w 1]
                } elseif {$pin ne ""} {
                    set pd [dict get $d pins $pin]
                    dict lappend pd layers [lindex $w 1]
                    dict set d pins $pin $pd
                }
            }
            OBS { set in_obs 1; set pin "" }
            END { if {[lindex $w 1] eq $pin} { set pin "" } }
        }
    }
    return $d
}

proc iplef::main {argv} {
    variable default_cells
    set cells [expr {[llength $argv] ? $argv : $default_cells}]
    set n 0
    foreach c $cells {
        if {![file exists [gds $c]]} { puts "LEF skip $c: no layout [gds $c] yet"; continue }
        puts "LEF $c: [write $c]"
        incr n
    }
    if {$n == 0} { puts "LEF: no cell laid out yet" }
    return 0
}
if {[info script] eq $::argv0} { exit [iplef::main $argv] }
