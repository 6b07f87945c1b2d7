#!/usr/bin/env tclsh
# flow/layout/pex_compare.tcl A.pex.spice B.pex.spice ?-tol_pct P? -- per-net capacitance of two extracted netlists
# of the same cell (e.g. the consolidated-via extraction against a full one, reports/layout.md "Extraction speed"):
# for every net, the total C to every other net (ground included) and the sum of its series R elements, side by side.
# A net is the part of a node name before kpex's "_P<k>_<layer>" / "_n<k>_<layer>" suffix (pex.tcl node names).
# Exit 1 if a net that carries >= 1 fF differs by more than tol_pct (default 2 %).
proc read_file {p} { set f [open $p]; set t [read $f]; close $f; return $t }
if {[llength $argv] < 2} { puts stderr "usage: pex_compare.tcl A.pex.spice B.pex.spice ?-tol_pct P?"; exit 2 }
lassign $argv fa fb
set tol 2.0
foreach {k v} [lrange $argv 2 end] { if {$k eq "-tol_pct"} { set tol $v } }
proc net_of {n} {
    if {[regexp {^(.+?)_(P|n)[0-9]+_[A-Za-z0-9]+$} $n -> net]} { return $net }
    return $n
}
proc value {v} {
    array set s {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^([-+0-9.eE]+)([fpnumk]?)$} $v -> x u]} { return [expr {$x * ($u eq "" ? 1 : $s($u))}] }
    return 0.0
}
proc totals {path} {
    set c [dict create]; set r [dict create]
    foreach l [split [read_file $path] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] != 4} continue
        set k [string index [lindex $w 0] 0]
        set a [net_of [lindex $w 1]]; set b [net_of [lindex $w 2]]
        set v [value [lindex $w 3]]
        if {$k eq "C" && $a ne $b} {
            foreach n [list $a $b] { dict set c $n [expr {([dict exists $c $n] ? [dict get $c $n] : 0.0) + $v}] }
        }
        if {$k eq "R" && $a eq $b} { dict set r $a [expr {([dict exists $r $a] ? [dict get $r $a] : 0) + 1}] }
    }
    return [list $c $r]
}
lassign [totals $fa] ca ra
lassign [totals $fb] cb rb
set nets [lsort -unique [concat [dict keys $ca] [dict keys $cb]]]
set bad 0
puts [format "%-12s %10s %10s %8s %8s %8s" net C_a_fF C_b_fF diff_% R_a R_b]
foreach n $nets {
    set x [expr {[dict exists $ca $n] ? [dict get $ca $n] * 1e15 : 0.0}]
    set y [expr {[dict exists $cb $n] ? [dict get $cb $n] * 1e15 : 0.0}]
    if {max($x, $y) < 0.05} continue
    set d [expr {$x > 0 ? 100.0 * ($y - $x) / $x : 100.0}]
    set flag ""
    if {max($x, $y) >= 1.0 && abs($d) > $tol} { set flag " <-"; incr bad }
    puts [format "%-12s %10.2f %10.2f %8.2f %8d %8d%s" $n $x $y $d [expr {[dict exists $ra $n] ? int([dict get $ra $n]) : 0}] [expr {[dict exists $rb $n] ? int([dict get $rb $n]) : 0}] $flag]
}
if {$bad} { puts "PEX COMPARE: $bad net(s) of >= 1 fF differ by more than $tol %"; exit 1 }
puts "PEX COMPARE OK: every net of >= 1 fF within $tol %"
