#!/usr/bin/env tclsh
# cells/frontend/blkpex.tcl -- block substitution (issue #7): run front-end benches with the named blocks' R+C
# netlists (build/pex/<block>/<block>.pex.spice, flow/layout/pex.tcl) and every other cell schematic, next to the
# all-schematic run, and print gain / NF per corner and the loss against the schematic.
# usage: tclsh cells/frontend/blkpex.tcl ?-blocks lna1,lna2? ?-corners "typ fast slow"? ?-temp 27? ?-j 3?
#                                         ?-benches "sp noise"?
#   "-blocks lna1,lna2" runs each block alone and, with "+" (lna1+lna2), the blocks together; "-blocks sch"
#   only the schematic. Results: build/results/frontend/<bench>/<view>_<corner>_T<temp>.res with view
#   "sch" or "blk-<a>-<b>" (the flow's runner with a view that picks pex per cell). Exit 1 when any run fails.
source [file join [file dirname [info script]] .. .. flow run_bench.tcl]

# view blk-<cells>: the listed cells by their pex netlist, the rest by their schematic
rename cell_netlist cell_netlist_flow
proc cell_netlist {cell view} {
    if {[string match blk-* $view]} {
        set v [expr {$cell in [lrange [split $view -] 1 end] ? "pex" : "sch"}]
        return [cell_netlist_flow $cell $v]
    }
    return [cell_netlist_flow $cell $view]
}

set opts [dict create -blocks lna1,lna2 -corners {typ fast slow} -temp 27 -j 3 -benches {sp noise} -job ""]
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "blkpex: unknown option $k"; exit 2 }
    dict set opts $k $v
}
# child mode: one bench/corner/view
if {[dict get $opts -job] ne ""} {
    lassign [dict get $opts -job] id corner view
    set ok 1
    foreach t [dict get $opts -temp] { if {![run_one $id $corner $t $view [bench_header $id]]} { set ok 0 } }
    exit [expr {!$ok}]
}
set views {sch}
foreach b [split [dict get $opts -blocks] ,] {
    if {$b eq "sch" || $b eq ""} continue
    set cells [split $b +]
    foreach c $cells {
        if {![file readable [build_dir pex $c $c.pex.spice]]} { puts stderr "blkpex: no R+C netlist of $c (make pex-$c)"; exit 1 }
    }
    lappend views blk-[join $cells -]
}
set jobs {}
foreach v $views { foreach b [dict get $opts -benches] { foreach c [dict get $opts -corners] { lappend jobs [list frontend/$b $c $v] } } }
# run at most -j at once
set running [dict create]; set failed 0
proc reap {} {
    global running failed
    dict for {f job} $running {
        if {[eof $f]} {
            fconfigure $f -blocking 1
            if {[catch {close $f} err]} { incr failed; puts stderr "blkpex: FAIL $job: $err" }
            dict unset running $f
        } else { read $f }
    }
}
foreach job $jobs {
    while {[dict size $running] >= [dict get $opts -j]} { after 200; reap }
    set f [open "|[list [info nameofexecutable] [info script] -job $job -temp [dict get $opts -temp]] 2>@1" r]
    fconfigure $f -blocking 0
    dict set running $f $job
}
while {[dict size $running]} { after 200; reap }
# table
proc val {id view corner temp key} {
    set r [result_file $id $view $corner $temp]
    if {![file exists $r]} { return "" }
    set d [read_results $r]
    if {![dict exists $d $key] || ![is_number [dict get $d $key]]} { return "" }
    return [dict get $d $key]
}
set keys {sp gain_db noise nf_db sp f_peak_ghz}
foreach t [dict get $opts -temp] {
    puts [format "%-16s %-7s %8s %8s %8s %8s %8s" view corner gain_dB dgain nf_dB dnf fpk_GHz]
    foreach v $views {
        foreach c [dict get $opts -corners] {
            set g [val frontend/sp $v $c $t gain_db]; set n [val frontend/noise $v $c $t nf_db]
            set g0 [val frontend/sp sch $c $t gain_db]; set n0 [val frontend/noise sch $c $t nf_db]
            set fp [val frontend/sp $v $c $t f_peak_ghz]
            set dg [if {$g ne "" && $g0 ne ""} { format %+.2f [expr {$g - $g0}] } else { string cat - }]
            set dn [if {$n ne "" && $n0 ne ""} { format %+.2f [expr {$n - $n0}] } else { string cat - }]
            set gs [if {$g ne ""} { format %.2f $g } else { string cat - }]
            set ns [if {$n ne ""} { format %.2f $n } else { string cat - }]
            if {$fp eq ""} { set fp - }
            puts [format "%-16s %-7s %8s %8s %8s %8s %8s" $v $c $gs $dg $ns $dn $fp]
        }
    }
    puts "(T = $t C; dgain/dnf against the schematic view of the same corner)"
}
exit [expr {$failed > 0}]
