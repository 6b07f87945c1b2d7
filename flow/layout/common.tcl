# flow/layout/common.tcl -- paths and tool calls shared by the layout stages (layout, drc, lvs, geom, pex).
# Every stage takes a cell name and an optional source folder: cells/<cell>/ by default (holding <cell>.spice
# and <cell>.mag.tcl); tests/cases/layout_probe for the flow's own probe cell. Output: build/layout/<cell>/.
source [file join [file dirname [info script]] .. lib.tcl]
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set ::kit_klayout [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
set ::kit_python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python"}]

# parse "<cell> ?-src dir? ?other opts?" -> dict cell src out + opts
proc layout_args {argv {defaults {}}} {
    if {[llength $argv] < 1} { puts stderr "usage: [file tail $::argv0] <cell> ?-src dir? ..."; exit 2 }
    set a [dict merge [dict create -src ""] $defaults]
    set cell [lindex $argv 0]
    foreach {k v} [lrange $argv 1 end] { dict set a $k $v }
    set src [dict get $a -src]
    if {$src eq ""} { set src [root cells $cell] }
    dict set a cell $cell
    dict set a src [file normalize $src]
    dict set a out [build_dir layout $cell]
    return $a
}
proc cell_gds {a} { return [file join [dict get $a out] [dict get $a cell].gds] }
proc cell_spice {a} { return [file join [dict get $a src] [dict get $a cell].spice] }
proc ncores {} {
    if {[catch {exec nproc} n]} { return 2 }
    return $n
}
# run a command, log to file, return {rc seconds}
proc run_logged {log cmd} {
    set t0 [clock milliseconds]
    set rc [catch {exec sh -c "$cmd > '$log' 2>&1"} err]
    return [list $rc [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
proc log_tail {log {n 15}} {
    if {![file readable $log]} { return "" }
    return [join [lrange [split [string trim [read_file $log]] \n] end-$n end] \n]
}
