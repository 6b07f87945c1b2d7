#!/usr/bin/env tclsh
# cells/bias/refcheck.tcl -- the bias block's DC distribution held post-layout (issue #7 BGND): the front-end op
# (cells/frontend/bench/op.sp) with the bias block's extracted netlist and every other cell's schematic, against
# the all-schematic op, at every corner and temperature. The mirror references QR1 (1:4 to stage 1) and QR2 (1:12
# to stage 2) copy whatever their ground, base or supply wiring adds to their VBE into the stage currents: at
# 125 C 1 mV of VBE is 3 % of collector current (VT = 34 mV). Budget: ic1, ic2 and P_total within tol_pct (3 %)
# of the schematic's.
# usage: tclsh cells/bias/refcheck.tcl ?-pex FILE? ?-corners "typ fast slow"? ?-temps "-40 27 125"? ?-tol_pct 3?
#                                      ?-j 3? ?-view NAME?
#   -pex FILE: the bias netlist to hold (default build/pex/bias/bias.pex.spice, from make pex-bias); its subckt
#   must be "bias" with the schematic's pins. Prints a table and "REFCHECK PASS|FAIL ..."; exit 1 on FAIL, on a
#   failed or missing run, or a missing netlist (no number = FAIL).
source [file join [file dirname [info script]] .. .. flow run_bench.tcl]

set opts [dict create -pex [build_dir pex bias bias.pex.spice] -corners {typ fast slow} -temps {-40 27 125} \
    -tol_pct 3.0 -j 3 -view refchk -job ""]
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "refcheck: unknown option $k"; exit 2 }
    dict set opts $k $v
}
set pexfile [file normalize [dict get $opts -pex]]
set rview [dict get $opts -view]
# the check's view: the bias by the given netlist, every other cell by its schematic
rename cell_netlist cell_netlist_flow
proc cell_netlist {cell view} {
    if {$view eq $::rview} {
        if {$cell eq "bias"} { return $::pexfile }
        return [cell_netlist_flow $cell sch]
    }
    return [cell_netlist_flow $cell $view]
}
if {[dict get $opts -job] ne ""} {
    lassign [dict get $opts -job] corner temp view
    exit [expr {![run_one frontend/op $corner $temp $view [bench_header frontend/op]]}]
}
if {![file readable $pexfile]} { puts "REFCHECK FAIL: no bias netlist $pexfile (make pex-bias)"; exit 1 }

# ---- runs: sch and the check's view, every corner x temperature, at most -j at once ----
set jobs {}
foreach v [list sch $rview] { foreach c [dict get $opts -corners] { foreach t [dict get $opts -temps] { lappend jobs [list $c $t $v] } } }
set running [dict create]
proc reap {} {
    global running
    dict for {f job} $running {
        if {[eof $f]} {
            fconfigure $f -blocking 1
            catch {close $f}
            dict unset running $f
        } else { read $f }
    }
}
foreach job $jobs {
    while {[dict size $running] >= [dict get $opts -j]} { after 100; reap }
    set f [open "|[list [info nameofexecutable] [info script] -job $job -pex $pexfile -view $rview] 2>@1" r]
    fconfigure $f -blocking 0
    dict set running $f $job
}
while {[dict size $running]} { after 100; reap }

# ---- table ----
proc val {view corner temp key} {
    set r [result_file frontend/op $view $corner $temp]
    if {![file exists $r]} { return "" }
    set d [read_results $r]
    if {![dict exists $d _status] || [dict get $d _status] ne "OK"} { return "" }
    if {![dict exists $d $key] || ![is_number [dict get $d $key]]} { return "" }
    return [dict get $d $key]
}
set tol [dict get $opts -tol_pct]
set fails {}; set worst 0.0
puts [format "%-5s %5s  %-22s %-22s %-22s" corner T_C "ic1 sch/pex mA (d%)" "ic2 sch/pex mA (d%)" "P sch/pex mW (d%)"]
foreach c [dict get $opts -corners] {
    foreach t [dict get $opts -temps] {
        set row [format "%-5s %5s " $c $t]
        foreach k {ic1_ma ic2_ma p_total_mw} {
            set a [val sch $c $t $k]; set b [val $rview $c $t $k]
            if {$a eq "" || $b eq "" || $a == 0} {
                lappend fails "$k $c ${t}C: no number"; append row [format " %-22s" "-"]; continue
            }
            set d [expr {100.0 * ($b - $a) / $a}]
            set worst [expr {max($worst, abs($d))}]
            if {abs($d) > $tol} { lappend fails [format "%s %s %sC %+.2f %%" $k $c $t $d] }
            append row [format " %-22s" [format "%.3f/%.3f (%+.2f)" $a $b $d]]
        }
        puts $row
    }
}
if {[llength $fails]} {
    puts "REFCHECK FAIL: [llength $fails] figure(s) outside +-$tol % of the schematic: [join $fails {; }]"
    exit 1
}
puts [format "REFCHECK PASS: ic1, ic2, P_total within +-%g %% of the schematic at every corner and temperature (worst %.2f %%; %s)" $tol $worst [file tail $pexfile]]
exit 0
