#!/usr/bin/env tclsh
# flow/ip/touchstone.tcl -- the Touchstone release files, on demand: run the S-parameter benches that write them
# (swt/sp: sp_rx.s3p / sp_tx.s3p; frontend/sp when it exists: whatever .s2p/.s3p/.s4p it writes), schematic view
# always, post-layout (pex) view of a cell when its extracted netlist exists, and collect every file into
# build/touchstone/<cell>_<file>_<view>_<corner>_T<temp>.s<n>p after checking that it parses.
# usage: tclsh flow/ip/touchstone.tcl ?-rerun 0|1? ?-corners {typ fast slow}? ?-temps {27}? ?-benches {swt/sp ..}?
#   -rerun 0 (default): run a bench only where its run folder holds no Touchstone file yet.
source [file join [file dirname [info script]] .. lib.tcl]

namespace eval ipts {
    # benches that write Touchstone files (cell/bench): the switch and the front-end top
    variable benches {swt/sp frontend/sp}
}

# parse a Touchstone v1 file: -> dict ports n, z0, freqs {..}, s {freq-index -> list of n*n complex {re im},
# row-major S11 S12 .. (the 2-port file order S11 S21 S12 S22 is reordered)}
proc ipts::parse {path} {
    if {![regexp {\.s(\d+)p$} $path -> n]} { error "$path: not a .s<n>p file" }
    set opt ""; set nums {}
    foreach line [split [read_file $path] \n] {
        set line [string trim [lindex [split $line !] 0]]
        if {$line eq ""} continue
        if {[string index $line 0] eq "#"} { set opt [string toupper $line]; continue }
        foreach t [regexp -all -inline {\S+} $line] {
            if {![string is double -strict $t]} { error "$path: '$t' is not a number" }
            lappend nums $t
        }
    }
    if {![regexp {^#\s*(HZ|KHZ|MHZ|GHZ)\s+S\s+(RI|MA|DB)\s+R\s+(\S+)} $opt -> unit fmt z0]} {
        error "$path: option line '$opt' missing or not understood (want '# Hz S RI R 50')"
    }
    set per [expr {1 + 2*$n*$n}]
    if {[llength $nums] == 0 || [llength $nums] % $per} { error "$path: [llength $nums] numbers is not a multiple of $per ($n ports)" }
    set scale [dict get {HZ 1 KHZ 1e3 MHZ 1e6 GHZ 1e9} $unit]
    set freqs {}; set s {}
    for {set i 0} {$i < [llength $nums]} {incr i $per} {
        lappend freqs [expr {[lindex $nums $i] * $scale}]
        set row {}
        for {set k 0} {$k < $n*$n} {incr k} {
            set a [lindex $nums [expr {$i + 1 + 2*$k}]]; set b [lindex $nums [expr {$i + 2 + 2*$k}]]
            switch -- $fmt {
                RI { lappend row [list $a $b] }
                MA { lappend row [list [expr {$a*cos($b*acos(-1)/180)}] [expr {$a*sin($b*acos(-1)/180)}]] }
                DB { set m [expr {pow(10, $a/20.0)}]; lappend row [list [expr {$m*cos($b*acos(-1)/180)}] [expr {$m*sin($b*acos(-1)/180)}]] }
            }
        }
        if {$n == 2} { set row [list [lindex $row 0] [lindex $row 2] [lindex $row 1] [lindex $row 3]] }
        lappend s $row
    }
    foreach a [lrange $freqs 0 end-1] b [lrange $freqs 1 end] {
        if {$b <= $a} { error "$path: frequencies not increasing ($a then $b)" }
    }
    return [dict create ports $n z0 $z0 freqs $freqs s $s]
}

# |S_ij| in dB at every frequency (i, j from 1)
proc ipts::sdb {ts i j} {
    set n [dict get $ts ports]
    set out {}
    foreach row [dict get $ts s] {
        lassign [lindex $row [expr {($i-1)*$n + $j - 1}]] re im
        lappend out [expr {10*log10(max($re*$re + $im*$im, 1e-30))}]
    }
    return $out
}

# index of the frequency point nearest f_hz (the benches write the grid as printed decimals)
proc ipts::nearest {ts f_hz} {
    set best 0; set k 0
    foreach f [dict get $ts freqs] {
        if {abs($f - $f_hz) < abs([lindex [dict get $ts freqs] $best] - $f_hz)} { set best $k }
        incr k
    }
    return $best
}

proc ipts::cell_has_pex {cell} { return [file exists [build_dir pex $cell $cell.pex.spice]] }

# run folders of one bench: build/sim/<cell>/<bench>/<view>_<corner>_T<temp>
proc ipts::run_dir {id view corner temp} {
    lassign [split $id /] cell name
    return [build_dir sim $cell $name ${view}_${corner}_T$temp]
}

# Touchstone files in a folder (*.s<n>p, not deck.sp)
proc ipts::files_in {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *]] { if {[regexp {\.s\d+p$} $f]} { lappend out $f } }
    return $out
}

# every file wanted but not produced is a problem (listed, and make touchstone exits 1)
proc ipts::collect {rerun corners temps} {
    variable benches
    set ::ipts::problems {}
    set out {}
    set dst [build_dir touchstone]
    file mkdir $dst
    foreach id $benches {
        if {![file exists [bench_file $id]]} { puts "touchstone: skip $id (bench not written yet)"; continue }
        lassign [split $id /] cell name
        set views [list sch]
        if {"pex" in [dict get [bench_header $id] views] && [cell_has_pex $cell]} { lappend views pex }
        foreach v $views {
            foreach c $corners {
                foreach t $temps {
                    set d [run_dir $id $v $c $t]
                    if {$rerun || ![llength [files_in $d]]} {
                        if {[catch {exec [info nameofexecutable] [root flow run_bench.tcl] $id $c -view $v -temp $t 2>@1} msg]} {
                            lappend ::ipts::problems "bench $id $v $c T$t failed: [string range $msg 0 300]"; continue
                        }
                    }
                    set files [files_in $d]
                    if {![llength $files]} { lappend ::ipts::problems "bench $id writes no .s<n>p file (looked in $d)"; continue }
                    foreach f $files {
                        parse $f
                        set target [file join $dst "${cell}_[file rootname [file tail $f]]_${v}_${c}_T$t[file extension $f]"]
                        file copy -force $f $target
                        lappend out $target
                    }
                }
            }
        }
    }
    return $out
}

proc ipts::main {argv} {
    variable benches
    set o [dict create -rerun 0 -corners [pdk::corners] -temps 27 -benches $benches]
    foreach {k v} $argv { dict set o $k $v }
    set benches [dict get $o -benches]
    set files [collect [dict get $o -rerun] [dict get $o -corners] [dict get $o -temps]]
    foreach f $files { puts "touchstone: $f" }
    puts "touchstone: [llength $files] files in [build_dir touchstone]"
    foreach p $::ipts::problems { puts stderr "touchstone: MISSING $p" }
    return [expr {[llength $::ipts::problems] > 0}]
}
if {[info script] eq $::argv0} { exit [ipts::main $argv] }
