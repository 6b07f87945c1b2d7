# models/gen_models.tcl -- generate build/models/cusprx_models.lib from models/lines.tbl (and the balun
# generator models/balun.tcl, the switch-bank wiring generator models/bank.tcl when present). models::ensure regenerates it when any models/ file is newer.
source [file join [file dirname [info script]] microstrip.tcl]
namespace eval models {
    variable dir [file normalize [file dirname [info script]]]
    variable f_fit 75e9   ;# Hz: design frequency of the brief's table
    variable nsec 24      ;# ladder sections per line (20 per quarter wave matched the analytic loss)
}
proc models::line_types {} {
    variable dir
    set path [file join $dir lines.tbl]
    set out {}
    set n 0
    foreach line [split [read_file $path] \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {[llength $t] != 4 || ![string is double -strict [lindex $t 2]]} {
            error "$path:$n: malformed line type '$t' (want: name signal_layer width_um ground_layer)"
        }
        lappend out $t
    }
    return $out
}
proc models::line_params {name} {
    variable f_fit
    foreach t [line_types] {
        lassign $t n sig w gnd
        if {$n eq $name} { return [dict merge [ms::rlgc $w $sig $gnd $f_fit] [dict create sig $sig gnd $gnd]] }
    }
    error "line type '$name' not in models/lines.tbl"
}
proc models::library_text {} {
    variable f_fit; variable nsec; variable dir
    set s "* CUSPRX own line and balun models -- generated, do not edit (models/gen_models.tcl)\n"
    foreach t [line_types] {
        lassign $t n sig w gnd
        append s [ms::subckt $n $w $sig $gnd $f_fit $nsec] "\n"
    }
    if {[file exists [file join $dir balun.tcl]]} {
        source [file join $dir balun.tcl]
        append s [balun::library_text $f_fit]
    }
    if {[file exists [file join $dir bank.tcl]]} {
        source [file join $dir bank.tcl]
        append s [bank::library_text $f_fit]
    }
    if {[file exists [file join $dir wiring.tcl]]} {
        source [file join $dir wiring.tcl]
        append s [wiring::library_text]
    }
    return $s
}
proc models::ensure {} {
    variable dir
    set lib [build_dir models cusprx_models.lib]
    set newest 0
    foreach f [glob -nocomplain [file join $dir *]] { set newest [expr {max($newest, [file mtime $f])}] }
    if {![file exists $lib] || [file mtime $lib] < $newest} {
        set tmp $lib.[pid]
        write_file $tmp [library_text]
        file rename -force $tmp $lib
    }
    return $lib
}
