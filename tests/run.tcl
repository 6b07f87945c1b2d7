#!/usr/bin/env tclsh
# tests/run.tcl -- the quick tier (make test): run the short form of every bench at its corners,
# then every tests/test_*.tcl (tcltest), and print "N passed, N failed".
# usage: tclsh tests/run.tcl ?-nosim? ?-only test_glob?
package require tcltest
source [file join [file dirname [info script]] .. flow lib.tcl]
namespace import ::tcltest::*
tcltest::configure -verbose {error} 

set nosim [expr {"-nosim" in $argv}]
set only [expr {[set i [lsearch $argv -only]] >= 0 ? [lindex $argv $i+1] : "*"}]

# helper for tests: results of a bench at a corner (fails the test if missing)
proc res {id corner {key ""} {temp 27} {view sch}} {
    set r [read_results [result_file $id $view $corner $temp]]
    if {[dict exists $r _status] && [dict get $r _status] ne "OK"} { error "$id $corner: [dict get $r _status]" }
    if {$key eq ""} { return $r }
    if {![dict exists $r $key]} { error "$id $corner T$temp: no $key" }
    return [dict get $r $key]
}
# instance lines of a netlist (comments and inline ; comments dropped)
proc netlist_instances {path} {
    set out {}
    foreach line [split [read_file $path] \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] in {* .}} continue
        lappend out $line
    }
    return $out
}
# numeric value of name=<v><unit> on an instance line, SI ("" if absent)
proc netlist_param {inst name} {
    if {![regexp -nocase "\\m$name=(\[0-9.e+-\]+)(\[munpf\]?)" $inst -> v u]} { return "" }
    set mult [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $u]]
    return [expr {$v * $mult}]
}
proc within {a b tol} { return [expr {abs($a - $b) <= $tol}] }
proc tclsh_run {args} {
    set rc [catch {exec [info nameofexecutable] {*}$args 2>@1} out]
    return [list $rc $out]
}

if {!$nosim} {
    puts "== running every bench (short form) at its corners"
    lassign [tclsh_run [root flow run_all.tcl]] rc out
    puts $out
    test benches-all-ran {every bench at every corner produced its numbers} -body { set rc } -result 0
}
namespace eval run {}
# order: alphabetical, except that tests which read another test's products run after it (test_ip checks its
# symbols against the LVS netlists that test_layout / test_frontend_layout produce)
proc test_order {files} {
    set late {}; set early {}
    foreach f [lsort $files] { if {[file tail $f] in {test_ip.tcl test_zz_spec.tcl}} { lappend late $f } else { lappend early $f } }
    concat $early $late
}
# (the loop's names are namespaced: the test files set plain globals such as f and t0 of their own)
foreach ::run::file [test_order [glob -nocomplain [root tests test_*.tcl]]] {
    if {![string match $only [file tail $::run::file]]} continue
    puts "== [file tail $::run::file]"
    set ::run::t0 [clock milliseconds]
    source $::run::file
    puts [format "   (%s: %.0f s)" [file tail $::run::file] [expr {([clock milliseconds] - $::run::t0) / 1000.0}]]
}
set p $::tcltest::numTests(Passed)
set fl $::tcltest::numTests(Failed)
set s $::tcltest::numTests(Skipped)
puts "\n$p passed, [expr {$fl + $s}] failed"
exit [expr {($fl + $s) > 0}]
