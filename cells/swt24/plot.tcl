#!/usr/bin/env tclsh
# cells/swt24/plot.tcl -- figures for reports/swt24.md from the benches' own output (run the benches first:
# tclsh flow/run_all.tcl -only 'swt24/*'). Not part of make test.
#   reports/img/swt24_sparam.png : receive-state IL (S31), isolation (S21), TX-RX leakage (S23), RL (S11, S33),
#                                  1-50 GHz, typ / fast / slow at 27 C, from sp_rx.s3p
#   reports/img/swt24_p1db.png   : TX-state gain vs available input power, from the p1db bench's "point" lines
# usage: tclsh cells/swt24/plot.tcl
source [file join [file dirname [info script]] .. .. flow lib.tcl]

# one Touchstone 3-port (RI) -> list of {f_ghz s11 s21 s31 s23 s33} in dB
proc s3p_db {path} {
    set nums {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*[!#]} $line] || [string trim $line] eq ""} continue
        lappend nums {*}$line
    }
    set out {}
    foreach {f a1 b1 a2 b2 a3 b3 c1 d1 c2 d2 c3 d3 e1 f1 e2 f2 e3 f3} $nums {
        set db {apply {{re im} { expr {20 * log10(hypot($re, $im))} }}}
        lappend out [list [expr {$f / 1e9}] [{*}$db $a1 $b1] [{*}$db $c1 $d1] [{*}$db $e1 $f1] [{*}$db $c3 $d3] [{*}$db $e3 $f3]]
    }
    return $out
}
proc main {} {
    set dir [build_dir swt24_plot]
    set img [root reports img]
    file mkdir $dir $img
    foreach c {typ fast slow} {
        set d ""
        foreach r [s3p_db [build_dir sim swt24 sp sch_${c}_T27 sp_rx.s3p]] { append d [join $r " "] \n }
        write_file [file join $dir sp_$c.dat] $d
        set d ""
        foreach {- p g} [regexp -all -inline -line {^point pin=(\S+) pout=\S+ gain=(\S+)} [read_file [build_dir sim swt24 p1db sch_${c}_T27 ngspice.log]]] {
            append d "$p $g\n"
        }
        write_file [file join $dir p1db_$c.dat] $d
    }
    set gp [file join $dir plot.gp]
    write_file $gp "set terminal pngcairo size 760,500 font ',11'
set output '[file join $img swt24_sparam.png]'
set title 'swt24 receive state (c1 = 0 V, c2 = 1.2 V), 27 C'
set xlabel 'frequency (GHz)'; set ylabel 'dB'; set grid; set key bottom right
set xrange \[1:50\]; set yrange \[-45:0\]
set arrow from 24,-45 to 24,0 nohead dt 2
plot '$dir/sp_typ.dat' u 1:4 w l lw 2 lc 1 t 'S31 IL typ', '$dir/sp_fast.dat' u 1:4 w l dt 2 lc 1 t 'fast', '$dir/sp_slow.dat' u 1:4 w l dt 3 lc 1 t 'slow', \\
     '$dir/sp_typ.dat' u 1:3 w l lw 2 lc 2 t 'S21 iso typ', '$dir/sp_slow.dat' u 1:3 w l dt 3 lc 2 t 'slow', \\
     '$dir/sp_typ.dat' u 1:5 w l lw 2 lc 4 t 'S23 TX-RX typ', \\
     '$dir/sp_typ.dat' u 1:2 w l lw 2 lc 3 t 'S11 typ', '$dir/sp_typ.dat' u 1:6 w l lw 2 lc 7 t 'S33 typ'
set output '[file join $img swt24_p1db.png]'
set title 'swt24 transmit state (rf1 -> rfc), 24 GHz, short transient'
set xlabel 'available input power (dBm)'; set ylabel 'gain (dB)'; set key bottom left
set autoscale; unset arrow
plot '$dir/p1db_typ.dat' u 1:2 w lp lw 2 t 'typ', '$dir/p1db_fast.dat' u 1:2 w lp t 'fast', '$dir/p1db_slow.dat' u 1:2 w lp t 'slow'
"
    exec gnuplot $gp
    puts "wrote [file join $img swt24_sparam.png] and swt24_p1db.png"
}
main
