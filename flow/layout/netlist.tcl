# flow/layout/netlist.tcl -- read a cell's hand-written schematic netlist (cells/<cell>/<cell>.spice) and derive
# the LVS reference from it (never hand-copied): kit subckts -> the device names the kit's KLayout LVS deck
# extracts, lines of models/lines.tbl -> DC shorts of their two ends (their gnd pin is vss).
#   net::parse PATH CELL  -> dict: pins {..} insts {{name model nodes params} ..}
#   net::lvs_reference PATH CELL ?short|open? -> CDL text (open: lines left out, for the extraction run that
#                                cuts the line strips from the layout)
namespace eval net {}
# join continuation lines, drop comments
proc net::logical_lines {text} {
    set out {}
    foreach l [split $text \n] {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        regsub {\s;.*$} $t "" t
        if {[string index $t 0] eq "+"} { lset out end "[lindex $out end] [string range $t 1 end]"; continue }
        lappend out $t
    }
    return $out
}
proc net::parse {path cell} {
    set in 0; set pins {}; set insts {}
    foreach l [logical_lines [read_file $path]] {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt" && [lindex $w 1] eq $cell} {
            set in 1
            set defaults [dict create]
            foreach p [lrange $w 2 end] {
                if {[regexp {^([^=]+)=(.*)$} $p -> pk pv]} { dict set defaults $pk $pv } else { lappend pins $p }
            }
            continue
        }
        if {!$in} continue
        if {$k eq ".ends"} break
        if {[string match .* $k]} { error "$path: '$l' inside .subckt $cell is not supported by the layout flow" }
        if {[string index $k 0] ne "x"} { error "$path: '$l': the layout flow expects kit devices and lines as X instances" }
        set nodes {}; set params [dict create]; set model ""
        foreach t [lrange $w 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $t -> pk pv]} {
                # a parameter given by name takes the subckt's default (".subckt lna1 ... le=55u": l=le -> 55u)
                if {[dict exists $defaults $pv]} { set pv [dict get $defaults $pv] }
                dict set params $pk $pv
            } else { lappend nodes $t }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        lappend insts [list [string range [lindex $w 0] 1 end] $model $nodes $params]
    }
    if {!$in} { error "$path: no .subckt $cell" }
    return [dict create pins $pins insts $insts]
}
proc net::line_types {} {
    set out {}
    foreach l [split [read_file [root models lines.tbl]] \n] {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        lappend out [lindex $t 0]
    }
    return $out
}
# balun geometries of models/balun.tbl (their instances reduce to DC connectivity, like the lines)
proc net::balun_types {} {
    set out {}
    foreach l [split [read_file [root models balun.tbl]] \n] {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        lappend out [lindex $t 0]
    }
    return $out
}
# first column (model names) of a models/ table, {} when the table does not exist
proc net::table_names {tbl} {
    set path [root models $tbl]
    if {![file exists $path]} { return {} }
    set out {}
    foreach l [split [read_file $path] \n] {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        lappend out [lindex $t 0]
    }
    return $out
}
# switch-bank wiring models of models/bank.tbl (the drawn pad, stacks and tab around a bank: ".subckt <name> a s t
# q1..qN vss"). They describe metal that IS in the layout: the LVS reference joins all their signal nodes into one
# net (in both modes: the extraction does not cut them, it extracts them), and pex.tcl leaves them out of its
# netlist (kpex has extracted the same metal).
proc net::bank_types {} { return [table_names bank.tbl] }
# drawn wiring pieces of models/wiring.tbl (models/wiring.tcl): metal the layout draws and the extraction sees, so
# their instances are DC shorts in every LVS reference (also the "open" one of the extraction run)
proc net::wiring_types {} { return [table_names wiring.tbl] }
# engineering value "10e-6" / "10u" -> number
proc net::value {v} {
    set v [string trim $v {'"}]
    if {[string is double -strict $v]} { return $v }
    array set sfx {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])} $v -> n s]} { return [expr {$n * $sfx([string tolower $s])}] }
    error "cannot read value '$v'"
}
# union-find over nets shorted by lines; ports keep their own name
proc net::find {var n} {
    upvar $var p
    while {[info exists p($n)] && $p($n) ne $n} { set n $p($n) }
    return $n
}
# the netlist of a project cell used as a subcircuit (cells/*/<model>.spice holding ".subckt <model>"), or ""
proc net::cell_netlist {model} {
    foreach f [glob -nocomplain [root cells * $model.spice]] {
        if {[regexp -line "^\\.subckt\\s+$model\\s" [read_file $f]]} { return $f }
    }
    return ""
}
proc net::lvs_reference {path cell {lines_as short}} {
    set d [parse $path $cell]
    set pins [dict get $d pins]
    set lines [line_types]
    array set p {}
    set baluns [balun_types]
    set wiring [wiring_types]
    # hierarchy: an instance of a project cell (the front-end top) refers to that cell's own reference. Its pins
    # that are one DC net inside it ("rf1,rf2,rfc,vss") join the nets they connect here; a cell without devices
    # (the RF pad: a line section outside the block) leaves only those joins.
    array set child {}
    set subtext ""
    foreach i [dict get $d insts] {
        lassign $i name model nodes params
        set cp [cell_netlist $model]
        if {$cp eq "" || [info exists child($model)]} continue
        set t [lvs_reference $cp $model $lines_as]
        regexp -line "^\\.subckt $model (.*)$" $t -> rp
        set formal [dict get [parse $cp $model] pins]
        set hasdev [regexp -line {^[QRCMX]} $t]
        set child($model) [list $rp $formal $hasdev]
        if {$hasdev} { append subtext $t }
    }
    foreach i [dict get $d insts] {
        lassign $i name model nodes params
        if {![info exists child($model)]} continue
        lassign $child($model) rp formal
        foreach g $rp {
            set mem [split $g ,]
            set a [lindex $nodes [lsearch -exact $formal [lindex $mem 0]]]
            foreach m [lrange $mem 1 end] {
                set b [lindex $nodes [lsearch -exact $formal $m]]
                set ra [find p $a]; set rb [find p $b]
                if {$ra ne $rb} { set p($rb) $ra }
            }
        }
    }
    set banks [bank_types]
    foreach i [dict get $d insts] {
        lassign $i name model nodes params
        # a bank-wiring model: drawn metal joining all its signal nodes (its last node is the ground)
        if {$model in $banks} {
            set a [lindex $nodes 0]
            foreach b [lrange $nodes 1 end-1] {
                set ra [find p $a]; set rb [find p $b]
                if {$ra ne $rb} { set p($rb) $ra }
            }
            continue
        }
        # a balun is two windings: p1 p2 pct (primary) and s1 s2 sct (secondary), each one DC net
        if {$model in $baluns} {
            foreach {a b} [list {*}[lrange $nodes 0 1] [lindex $nodes 0] [lindex $nodes 2] {*}[lrange $nodes 3 4] [lindex $nodes 3] [lindex $nodes 5]] {
                set ra [find p $a]; set rb [find p $b]
                if {$ra ne $rb} { set p($rb) $ra }
            }
            continue
        }
        if {$model in $wiring} {
            # a strip or stack (a b gnd) joins a and b; a plate (a gnd) sits on one node
            if {[llength $nodes] < 3} continue
            lassign $nodes a b
            set ra [find p $a]; set rb [find p $b]
            if {$ra ne $rb} { set p($rb) $ra }
            continue
        }
        if {$model ni $lines || $lines_as eq "open"} continue
        lassign $nodes a b g
        set ra [find p $a]; set rb [find p $b]
        if {$ra ne $rb} { set p($rb) $ra }
    }
    # A DC net that carries several ports (a switch's RF nodes sit on vss through their shorted stubs) is one
    # net in the layout too; KLayout names such a net by all its labels joined with "," in sorted order, so
    # the reference names it the same way: every schematic pin must still label that very net.
    array set pname {}
    foreach q $pins { lappend grp([find p $q]) $q }
    foreach r [array names grp] { set pname($r) [join [lsort $grp($r)] ,] }
    set refpins {}
    foreach q $pins {
        set n $pname([find p $q])
        if {$n ni $refpins} { lappend refpins $n }
    }
    set map {}
    foreach r [array names pname] { lappend map $r $pname($r) }
    set out "* LVS reference of $cell, generated from [file tail $path] by flow/layout/netlist.tcl: do not edit\n"
    append out $subtext
    append out ".subckt $cell [join $refpins]\n"
    foreach i [dict get $d insts] {
        lassign $i name model nodes params
        if {[info exists child($model)]} {
            lassign $child($model) rp formal hasdev
            if {!$hasdev} { append out "* $name ($model): no devices, DC joins only\n"; continue }
            set n {}
            foreach g $rp {
                set r [find p [lindex $nodes [lsearch -exact $formal [lindex [split $g ,] 0]]]]
                lappend n [expr {[dict exists $map $r] ? [dict get $map $r] : $r}]
            }
            append out "X$name [join $n] $model\n"
            continue
        }
        if {$model in $banks} { append out "* $name ($model) drawn bank wiring: one net (extracted, not cut)\n"; continue }
        if {$model in $baluns} { append out "* $name ($model) reduced to DC connectivity: one net per winding with its centre tap\n"; continue }
        if {$model in $wiring} { append out "* $name ($model, drawn wiring) [expr {[llength $nodes] < 3 ? "left out (a pad at one node)" : "reduced to a DC short"}]\n"; continue }
        if {$model in $lines} { append out "* $name ($model l=[dict get $params l]) [expr {$lines_as eq "open" ? "left out (cut from the layout)" : "reduced to a DC short"}]\n"; continue }
        set n {}
        foreach x $nodes {
            set r [find p $x]
            lappend n [expr {[dict exists $map $r] ? [dict get $map $r] : $r}]
        }
        switch -- $model {
            npn13G2 {
                set nx [expr {[dict exists $params Nx] ? [dict get $params Nx] : 1}]
                append out "Q$name [join $n] npn13G2 Nx=$nx le=0.9u we=0.07u\n"
            }
            rppd {
                append out "R$name [join $n] rppd w=[value [dict get $params w]] l=[value [dict get $params l]]\n"
            }
            cap_cmim {
                append out "C$name [join $n] cap_cmim w=[value [dict get $params w]] l=[value [dict get $params l]]\n"
            }
            sg13_lv_pmos - sg13_lv_nmos {
                append out "M$name [join $n] $model W=[value [dict get $params w]] L=[value [dict get $params l]]\n"
            }
            default { error "$path: $name: model $model has no LVS mapping in flow/layout/netlist.tcl" }
        }
    }
    append out ".ends $cell\n"
    # the reference's name of every schematic node of this cell (net::ref_name): nodes joined by wiring pieces
    # (and, in "short" mode, by lines) carry one name, the one the extraction run sees
    variable ref_names [dict create]
    foreach i [dict get $d insts] {
        foreach x [lindex $i 2] {
            set r [find p $x]
            dict set ref_names $x [expr {[dict exists $map $r] ? [dict get $map $r] : $r}]
        }
    }
    return $out
}
# name of schematic node $node in the last reference net::lvs_reference wrote (the node itself if unknown)
proc net::ref_name {node} {
    variable ref_names
    if {[info exists ref_names] && [dict exists $ref_names $node]} { return [dict get $ref_names $node] }
    return $node
}
