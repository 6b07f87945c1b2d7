#!/usr/bin/env tclsh
# cells/swt/sweep.tcl -- switch design sweeps for reports/swt.md (not part of the quick tier):
#   1. IL vs isolation at 75 GHz with the device count per throw swept (npn13G2 Nx=10 each, stub retuned by hand
#      for each count so the bank resonates at 75 GHz): the trade-off of the chosen topology.
#   2. stub length vs centre frequency (the IL minimum of the receive path) with the chosen bank, sim and hand.
# Variants are text edits of cells/swt/swt.spice (the signed-off cell is never touched), run at typ 27 C.
# usage: tclsh cells/swt/sweep.tcl ?-j N?      output: build/swt_sweep/*.dat, reports/img/swt_*.png (gnuplot)
source [file join [file dirname [info script]] .. .. flow lib.tcl]
source [root models gen_models.tcl]

namespace eval sweep {
    variable nx_per_dev 10
    variable coff_ff_per_dev 10.32    ;# fF, bench/dev.sp at typ: 51.6 fF / 5 devices
    variable counts {2 3 4 5 6 7 8 9 10}
    variable stubs_um {140 160 180 200 220 240 260 280 300 320}
    variable dir [build_dir swt_sweep]
}

# swt.spice with n devices per throw and both stubs at stub_um
proc sweep::variant {n stub_um} {
    set out {}
    set text [read_file [root cells swt swt.spice]]
    # the cell's own device count per throw (the last XQ1_<i>): new devices copy that one (same emitter tap of the
    # bank-wiring model: the extra devices share the last tap)
    set nmax [llength [regexp -all -inline -line {^XQ1_\d+ } $text]]
    foreach line [split $text \n] {
        if {[regexp {^X(Q|Rb)([12])_(\d+) } $line -> kind k i]} {
            if {$i > $n} continue
            lappend out $line
            if {$i == $nmax} {
                for {set j [expr {$nmax + 1}]} {$j <= $n} {incr j} {
                    lappend out [string map [list "X${kind}${k}_$nmax " "X${kind}${k}_$j " "b${k}_$nmax " "b${k}_$j "] $line]
                }
            }
            continue
        }
        regsub {^(Xstub[12] \S+ vss vss ms[0-9]+ l=)[0-9.]+u} $line "\\1${stub_um}u" line
        lappend out $line
    }
    return [join $out \n]
}

proc sweep::deck {tag n stub_um} {
    variable dir
    set cell [file join $dir $tag.swt.spice]
    write_file $cell [variant $n $stub_um]
    set s "* swt sweep $tag\n[pdk::lib_lines typ]\n.temp 27\n.include [models::ensure]\n"
    append s ".include [root cells swt rfpad.spice]\n.include $cell\n"
    append s "Xpad p1 rfc 0 rfpad\nXsw rfc p2 p3 c1 c2 0 swt\n"
    append s "V1 p1 0 dc 0 ac 1 portnum 1 z0 50\nV2 p2 0 dc 0 ac 1 portnum 2 z0 50\nV3 p3 0 dc 0 ac 1 portnum 3 z0 50\n"
    append s "Vc1 c1 0 1\nVc2 c2 0 0\n"
    append s {.control
sp lin 121 40e9 160e9
let il = -db(s_3_1[35])
let iso = -db(s_2_1[35])
let rl = -db(s_3_3[35])
let s31 = db(s_3_1)
let kmx = 0
let k = 0
while k < length(frequency)
  if s31[k] > s31[kmx]
    let kmx = k
  end
  let k = k + 1
end
let fmx = real(frequency[kmx])/1e9
echo "SWEEP $&il $&iso $&rl $&fmx"
.endc
.end
}
    write_file [file join $dir $tag.sp] $s
    return [file join $dir $tag.sp]
}

proc sweep::run {decks jobs} {
    variable dir
    file copy -force [pdk::spiceinit] [file join $dir .spiceinit]
    set ::env(PDK) ihp-sg13g2
    set out [dict create]
    set pending $decks
    set running {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $pending]} {
            set d [lindex $pending 0]; set pending [lrange $pending 1 end]
            set ch [open "|sh -c {cd [list $dir] && ngspice -b [list [file tail $d]] 2>&1}" r]
            lappend running [list $ch $d]
        }
        lassign [lindex $running 0] ch d
        set running [lrange $running 1 end]
        set text [read $ch]; catch {close $ch}
        if {![regexp -line {^SWEEP (\S+) (\S+) (\S+) (\S+)} $text -> il iso rl f]} { error "sweep deck $d failed:\n$text" }
        dict set out $d [list $il $iso $rl $f]
    }
    return $out
}

# hand: the stub length (ms50, shorted) whose reactance resonates c_ff at f_hz
proc sweep::stub_for_um {c_ff f_hz} {
    set p [models::line_params ms50]
    set w [expr {2*3.14159265358979*$f_hz}]
    set th [expr {atan(1.0 / ($w * $c_ff*1e-15 * [dict get $p z0]))}]
    return [expr {$th * 2.99792458e8 / ($w * sqrt([dict get $p eps_eff])) * 1e6}]
}
proc sweep::stub_res_ghz {c_ff len_um} {
    set p [models::line_params ms50]
    set lo 20e9; set hi 200e9
    for {set k 0} {$k < 60} {incr k} {
        set m [expr {($lo+$hi)/2}]; set w [expr {2*3.14159265358979*$m}]
        set v [expr {$w*$c_ff*1e-15*[dict get $p z0]*tan($w*$len_um*1e-6*sqrt([dict get $p eps_eff])/2.99792458e8) - 1}]
        if {$v > 0} { set hi $m } else { set lo $m }
    }
    return [expr {$lo/1e9}]
}

proc sweep::main {argv} {
    variable dir; variable counts; variable stubs_um; variable coff_ff_per_dev
    set jobs [expr {[set i [lsearch $argv -j]] >= 0 ? [lindex $argv $i+1] : 4}]
    file mkdir $dir
    set d1 {}; set d2 {}
    set n_cell [llength [regexp -all -inline -line {^XQ1_\d+ } [read_file [root cells swt swt.spice]]]]
    foreach n $counts {
        set st [format %.0f [stub_for_um [expr {$n * $coff_ff_per_dev}] 75e9]]
        lappend d1 [list $n $st [deck n$n $n $st]]
    }
    foreach st $stubs_um { lappend d2 [list $st [deck s$st $n_cell $st]] }
    set res [run [concat [lmap x $d1 {lindex $x 2}] [lmap x $d2 {lindex $x 1}]] $jobs]
    set f1 "# devices_per_throw stub_um il_db iso_db rl3_db f_ilmin_ghz (typ, 27 C, 75 GHz)\n"
    foreach x $d1 { lassign $x n st d; append f1 "$n $st [dict get $res $d]\n" }
    set f2 "# stub_um f_ilmin_sim_ghz f_res_hand_ghz il_db_75 ($n_cell x Nx=10 per throw, typ 27 C)\n"
    foreach x $d2 {
        lassign $x st d; lassign [dict get $res $d] il iso rl f
        append f2 "$st $f [format %.1f [stub_res_ghz [expr {$n_cell*$coff_ff_per_dev}] $st]] $il\n"
    }
    write_file [file join $dir tradeoff.dat] $f1
    write_file [file join $dir stub.dat] $f2
    puts $f1; puts $f2
    set img [root reports img]; file mkdir $img
    set gp [file join $dir plots.gp]
    write_file $gp "set terminal pngcairo size 720,480 font ',11'
set grid
set output '[file join $img swt_tradeoff.png]'
set title 'SPDT at 75 GHz: IL vs isolation, npn13G2 Nx=10 devices per throw (typ, 27 C)'
set yrange \[1.6:2.7\]; set key bottom right
set xlabel 'isolation (dB)'; set ylabel 'insertion loss (dB)'
set arrow from 22, graph 0 to 22, graph 1 nohead dt 2 lc rgb 'red'
set arrow from graph 0, first 2.5 to graph 1, first 2.5 nohead dt 2 lc rgb 'red'
set label 'brief: IL <= 2.5, iso >= 22' at 22.3, 2.58 tc rgb 'red'
plot '[file join $dir tradeoff.dat]' u 4:3 w lp pt 7 t 'sim', '' u 4:3:1 w labels offset 1,0.8 notitle, \\
     '-' u 1:2 w p pt 6 ps 2 lc rgb 'black' t 'E-band paper (2.1 dB, 26 dB)'
26 2.1
e
unset arrow; unset label; set autoscale y; set key top right
set output '[file join $img swt_stub.png]'
set title 'Shorted ms50 stub length vs centre frequency ($n_cell x Nx=10 per throw, typ 27 C, schematic)'
set xlabel 'stub length (um)'; set ylabel 'frequency (GHz)'
plot '[file join $dir stub.dat]' u 1:2 w lp pt 7 t 'sim: IL minimum rfc->rf2', '' u 1:3 w l dt 2 t 'hand: w C_{off} Z_0 tan(bl) = 1', 75 dt 3 lw 2 lc rgb 'gray' t '75 GHz'
"
    exec gnuplot $gp
    puts "plots: [file join $img swt_tradeoff.png] [file join $img swt_stub.png]"
}
sweep::main $argv
