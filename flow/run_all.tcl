#!/usr/bin/env tclsh
# flow/run_all.tcl -- run every bench at every corner it names, one ngspice process per job, N at a time.
# usage: tclsh flow/run_all.tcl ?-j N? ?-only glob? ?-view sch|pex?
# Correct on 2 cores: jobs are independent (own run folder, own results file). Exit 1 if any job failed.
source [file join [file dirname [info script]] lib.tcl]
source [root models gen_models.tcl]

proc nproc {} {
    if {[catch {exec nproc} n]} { return 2 }
    return $n
}
proc job_done {chan job} {
    global running failed
    if {![eof $chan]} { gets $chan line; if {$line ne ""} { puts "  $job: $line" }; return }
    fconfigure $chan -blocking 1
    if {[catch {close $chan} err]} { lappend failed $job; puts "FAIL $job" } else { puts "ok   $job" }
    incr running -1
}
proc main {argv} {
    global running failed
    set o [dict create -j [nproc] -only * -view sch]
    foreach {k v} $argv { dict set o $k $v }
    models::ensure      ;# generate once before the parallel jobs read it
    set jobs {}
    foreach id [all_benches] {
        if {![string match [dict get $o -only] $id]} continue
        set h [bench_header $id]
        if {[dict get $o -view] ni [dict get $h views]} continue
        foreach c [dict get $h corners] { lappend jobs [list $id $c] }
    }
    set running 0; set failed {}
    set t0 [clock milliseconds]
    foreach j $jobs {
        while {$running >= [dict get $o -j]} { vwait running }
        lassign $j id c
        set ch [open "|[list [info nameofexecutable] [root flow run_bench.tcl] $id $c -view [dict get $o -view]] 2>@1" r]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list job_done $ch "$id@$c"]
        incr running
    }
    while {$running > 0} { vwait running }
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts "run_all: [llength $jobs] jobs, [llength $failed] failed, ${dt} s on -j [dict get $o -j]"
    exit [expr {[llength $failed] > 0}]
}
main $argv
