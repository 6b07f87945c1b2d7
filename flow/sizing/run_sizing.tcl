#!/usr/bin/env tclsh
# flow/sizing/run_sizing.tcl -- milestone-1 sizing sweeps (npn13G2 J sweeps, noise-match size, switch
# size vs IL/isolation, line RLGC, sensor emitter ratio), hand-vs-sim, chosen sizes, reports/sizing.md.
# usage: tclsh flow/sizing/run_sizing.tcl ?-j N? ?-short?
#   full:   build/sizing/full/...  + flow/sizing/chosen.tcl + reports/sizing.md + reports/img/sizing_*.png
#   -short: build/sizing/short/... (hand-vs-sim points only, a few seconds; tests/test_sizing.tcl uses it)
# Both write <mode>/summary.dict (a Tcl dict of every figure) that the tests and the report read.
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
source [root models gen_models.tcl]
source [file join $here decks.tcl]
source [file join $here hand.tcl]
source [file join $here analysis.tcl]
source [file join $here report.tcl]

# ---- parallel ngspice jobs ------------------------------------------------------------------------
# job = dict name corner models body; deck = title + corner .lib lines + .temp 27 + body.
proc sz::run_jobs {jobs nj outdir} {
    set lib [models::ensure]
    set ::env(PDK) ihp-sg13g2
    set pending $jobs
    set running {}
    set done [dict create]
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $nj} {
            set j [lindex $pending 0]; set pending [lrange $pending 1 end]
            set name [dict get $j name]
            set d [file join $outdir $name]
            file delete -force $d; file mkdir $d
            set body [string map [list @MODELS@ $lib] [dict get $j body]]
            write_file $d/deck.sp "* sizing $name corner=[dict get $j corner]\n[pdk::lib_lines [dict get $j corner] [dict get $j models]]\n.temp 27\n$body"
            file copy -force [pdk::spiceinit] $d/.spiceinit
            exec sh -c "cd '$d' && timeout 600 ngspice -b deck.sp > ngspice.log 2>&1; echo \$? > rc" &
            lappend running $name
        }
        after 20
        set still {}
        foreach name $running {
            set d [file join $outdir $name]
            if {[file exists $d/rc] && [string trim [read_file $d/rc]] ne ""} {
                dict set done $name [parse_log $d [string trim [read_file $d/rc]]]
            } else { lappend still $name }
        }
        set running $still
    }
    return $done
}
# ROW lines -> list of dicts. "ROW k=v k=v" -> dict; "ROW name v1 v2 ..." -> {name {v1 v2 ...}}
proc sz::parse_log {d rc} {
    set text [read_file $d/ngspice.log]
    if {$rc != 0} { error "sizing job $d: ngspice exit $rc: [lrange [split [string trim $text] \n] end-3 end]" }
    foreach pat {{^Error[: ]} {is not a valid .* line} {unknown subckt} {singular matrix} {Timestep too small}} {
        if {[regexp -line -nocase -- ".*$pat.*" $text m]} { error "sizing job $d: ngspice reported '$m'" }
    }
    set rows {}
    foreach line [split $text \n] {
        set line [string trim [string map {\" ""} $line]]
        if {![string match "ROW*" $line]} continue
        set toks [lrange $line 1 end]
        if {[string first = [lindex $toks 0]] > 0} {
            set r [dict create tag [lindex $line 0]]
            foreach t $toks {
                lassign [split $t =] k v
                if {![is_number $v] && ![regexp {^[a-z0-9_.]+$} $v]} { error "sizing job $d: bad value '$t'" }
                dict set r $k $v
            }
        } else {
            set r [dict create tag [lindex $line 0] [lindex $toks 0] [lrange $toks 1 end]]
        }
        lappend rows $r
    }
    if {![llength $rows]} { error "sizing job $d: no ROW line in ngspice.log" }
    return $rows
}

proc sz::main {argv} {
    set nj 8
    if {[set i [lsearch $argv -j]] >= 0} { set nj [lindex $argv $i+1] }
    set short [expr {"-short" in $argv}]
    set mode [expr {$short ? "short" : "full"}]
    set out [build_dir sizing $mode]
    file delete -force $out; file mkdir $out
    set t0 [clock milliseconds]
    set s [dict create mode $mode]
    # phase 1: independent sweeps; phase 2: the ones that need phase-1 choices
    set r1 [run_jobs [phase1_jobs $short] $nj $out]
    set s [analyse_phase1 $s $r1 $short]
    set r2 [run_jobs [phase2_jobs $s $short] $nj $out]
    set s [analyse_phase2 $s $r2 $short]
    set s [hand_vs_sim $s]
    dict set s runtime_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict set s jobs [expr {[dict size $r1] + [dict size $r2]}]
    dict set s cores $nj
    write_file $out/summary.dict $s
    if {!$short} {
        write_chosen $s [root flow sizing chosen.tcl]
        sz::report::write_all $s $out
    }
    set bad 0
    foreach row [dict get $s hvs] { if {![dict get $row ok]} { incr bad } }
    puts "sizing ($mode): [dict get $s jobs] ngspice jobs in [dict get $s runtime_s] s on -j $nj; hand-vs-sim: [llength [dict get $s hvs]] checks, $bad out of tolerance"
    return $bad
}
if {[info script] eq $::argv0} { exit [expr {[sz::main $argv] > 0}] }
