# flow/ip/pins.tcl -- pin lists of the IP views: from the cell netlists (the truth) and ip/pins.tbl (directions
# and descriptions). Sourced by flow/ip/symbol.tcl, flow/ip/lef.tcl, flow/datasheet.tcl and tests/test_ip.tcl.
#   ippins::subckt_pins NETLIST NAME  -> pin list of ".subckt NAME" (continuation lines joined, params dropped)
#   ippins::table CELL                -> dict pin -> {direction function} from the [CELL] section of ip/pins.tbl
#   ippins::ip_cells                  -> {ip_name subckt netlist} of every IP cell whose netlist exists
namespace eval ippins {
    # the IP cells: symbol/LEF name, subckt name, cell folder
    variable cells {
        cusprx_frontend frontend frontend
        cusprx_sensor   sensor   sensor
    }
}

proc ippins::subckt_pins {netlist name} {
    if {![file exists $netlist]} { return {} }
    set text [string map {"\n+" " "} [read_file $netlist]]
    if {[regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)$" $text -> rest]} {
        set pins {}
        foreach t [regexp -all -inline {\S+} $rest] { if {[string match *=* $t]} break; lappend pins $t }
        return $pins
    }
    return {}
}

proc ippins::table {cell} {
    set d [dict create]
    set p [root ip pins.tbl]
    if {![file exists $p]} { return $d }
    set sect frontend
    foreach line [split [read_file $p] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[(\w+)\]$} $line -> s]} { set sect $s; continue }
        if {$sect ne $cell} continue
        set w [regexp -all -inline {\S+} $line]
        dict set d [lindex $w 0] [list [lindex $w 1] [join [lrange $w 2 end] " "]]
    }
    return $d
}

proc ippins::ip_cells {} {
    variable cells
    set out {}
    foreach {ip sub folder} $cells {
        set n [root cells $folder $folder.spice]
        if {[llength [subckt_pins $n $sub]]} { lappend out [list $ip $sub $n] }
    }
    return $out
}
