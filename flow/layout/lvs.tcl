#!/usr/bin/env tclsh
# flow/layout/lvs.tcl <cell> ?-src dir? -- LVS of build/layout/<cell>/<cell>.gds against the reference derived
# from the schematic (netlist.tcl) with the kit's run_lvs.py in deep mode: pins, devices and sizes (Nx, w, l).
# Prints "LVS MATCH <cell>" or "LVS FAIL <cell>: ..."; writes lvs/<cell>.ref.cdl, lvs/summary.txt.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] netlist.tcl]
set a [layout_args $argv]
set cell [dict get $a cell]
set gds [cell_gds $a]
if {![file exists $gds]} { puts stderr "LVS FAIL $cell: no layout $gds (run layout.tcl first)"; exit 1 }
set rd [file join [dict get $a out] lvs]
file delete -force $rd
file mkdir $rd
set ref [file join $rd $cell.ref.cdl]
write_file $ref [net::lvs_reference [cell_spice $a] $cell]
set deck [file join $::kit_klayout tech lvs run_lvs.py]
set log [file join $rd lvs.log]
lassign [run_logged $log "'$::kit_python' '$deck' --layout='$gds' --netlist='$ref' --topcell=$cell --run_dir='$rd' --run_mode=deep"] rc dt
set text [read_file $log]
set why ""
# the deck's verdict line: "Outcome | Comparison mode: PASS (netlists match)."
if {![regexp {Comparison mode: PASS \(netlists match\)} $text] || [regexp {Netlists don't match} $text]} { set why "netlists do not match" }
if {$why eq "" && $rc} { set why "run_lvs.py exit $rc" }
write_file [file join $rd summary.txt] "cell $cell result [expr {$why eq "" ? "match" : $why}] runtime_s $dt\n"
if {$why ne ""} {
    puts "LVS FAIL $cell: $why ([format %.0f $dt] s, $log)\n[log_tail $log 12]"
    exit 1
}
puts "LVS MATCH $cell: netlists match, pins and device sizes ([format %.0f $dt] s)"
