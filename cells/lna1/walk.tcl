#!/usr/bin/env tclsh
# cells/lna1/walk.tcl -- the stage-1 input-match walk of the E-band paper (Fig. 5/6), computed, not tuned.
#   1. simulate stage 1 (Q1 + its drawn wiring and emitter line, biased by the real bias cell) as a 2-port at 75 GHz:
#      S, NFmin, Gamma_opt, Rn (ngspice sp ... 1);
#   2. simulate the pad and pad+switch with 50 ohm at the antenna: point A (after the pad), point B (after
#      the switch, at rf2);
#   3. from the circles, pick the target source reflection D (noise match, Gamma_opt) and solve the two
#      remaining elements in closed form: series DC block (B -> C, along a constant-R circle) and shunt
#      shorted bias stub with its decoupling cap (C -> D, along a constant-G circle);
#   4. check the solved elements by simulating the real kit/own-model elements (points C and D);
#   5. draw noise, available-gain and source-stability circles and A..D on a Smith chart (gnuplot PNG).
# usage: tclsh cells/lna1/walk.tcl ?corner? ?-png path?   prints "WALK key value" lines; the values of cdc and
# lb in cells/lna1/lna1.spice must equal the printed ones (tests/test_lna.tcl holds them).
source [file join [file dirname [info script]] .. .. flow lib.tcl]
source [root models gen_models.tcl]

namespace eval walk {
    variable f0 75e9          ;# Hz, design frequency (brief's table)
    variable z0 50.0          ;# ohm, reference
    variable pi 3.14159265358979
    variable cmim_fF_um2 1.5  ;# cap_carea (cornerCAP.lib typ)
    variable cmim_fF_um 0.04  ;# CJSW 40e-18 F/m per um of perimeter (capacitors_mod.lib)
    variable cbb_F 1.38e-12   ;# the stub's decoupling cap, 30 x 30 um cmim (lna1.spice XCbb)
    # noise figure of everything after stage 1 (balun + cascode), dB. Friis on the first full runs:
    # nf_lna_db ~ 4.0 dB with F1 ~ 2.0 dB and GA1 ~ 8 dB gives F_rest ~ 8.4 dB. Used only to weigh the
    # stage-1 gain against its noise when the walk picks its end point D (paper: "to attain higher gain").
    variable f_rest_db 12.5
}
# ---- complex numbers as {re im} ------------------------------------------------------------------------
proc c+ {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc c- {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc c* {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}] }
proc c/ {a b} { lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br+$bi*$bi}]
    list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}] }
proc cconj {a} { list [lindex $a 0] [expr {-[lindex $a 1]}] }
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc cabs2 {a} { expr {[lindex $a 0]**2 + [lindex $a 1]**2} }
proc cs {x} { list $x 0.0 }
proc z2g {z} { c/ [c- $z [cs $walk::z0]] [c+ $z [cs $walk::z0]] }
proc g2z {g} { c* [cs $walk::z0] [c/ [c+ [cs 1] $g] [c- [cs 1] $g]] }
proc cfmt {a} { format "%.4f%+.4fj" {*}$a }

# ---- simulation ---------------------------------------------------------------------------------------
# run a deck body at a corner, return the list of "WALK ..." lines' {key re im} values as a dict key -> {re im}
proc walk::ngspice {name corner body} {
    set dir [build_dir lna walk $corner]
    file mkdir $dir
    set body [string map [list @MODELS@ [models::ensure] @ROOT@ [root]] $body]
    while {[regexp {@CELL:([a-z0-9_]+)@} $body -> c]} {
        set body [string map [list @CELL:$c@ [root cells $c $c.spice]] $body]
    }
    write_file [file join $dir $name.sp] "* lna1 walk: $name\n[pdk::lib_lines $corner]\n.temp 27\n$body"
    file copy -force [pdk::spiceinit] [file join $dir .spiceinit]
    set ::env(PDK) ihp-sg13g2
    exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"
    set out [dict create]
    foreach {- k re im} [regexp -all -inline -line {^WALK (\S+) (\S+) (\S+)\s*$} [read_file [file join $dir $name.log]]] {
        dict set out $k [list $re $im]
    }
    if {![dict size $out]} { error "walk: no WALK lines in [file join $dir $name.log]" }
    return $out
}
# the cells the walk needs: bias, the real switch and pad, the sensor
proc walk::includes {} {
    set s ".include @MODELS@\n.include @CELL:bias@\n"
    foreach f {swt/swt.spice swt/rfpad.spice sensor/sensor.spice} {
        if {![file exists [root cells $f]]} { error "walk: cells/$f missing (the walk uses the real switch, pad and sensor)" }
        append s ".include [root cells $f]\n"
    }
    return $s
}
# .control lines that print "WALK key re im" for each pair key expr (complex vectors, first point)
proc walk::echo_c {pairs} {
    set s ""
    foreach {k e} $pairs {
        append s "let wr_$k = real(${e})\nlet wi_$k = imag(${e})\necho \"WALK $k \$&wr_$k \$&wi_$k\"\n"
    }
    return $s
}
# stage-1 design values from the netlist (.subckt line defaults)
proc walk::lna1_param {name} {
    set t [read_file [root cells lna1 lna1.spice]]
    if {![regexp -line {^\.subckt lna1 .*} $t line] || ![regexp "\\m$name=(\\S+)" $line -> v]} {
        error "walk: parameter $name not on the .subckt lna1 line"
    }
    return $v
}
# line type (models/lines.tbl) of lna1's line instance X<inst>
proc lna1_line_type {inst} {
    set t [read_file [root cells lna1 lna1.spice]]
    if {![regexp -line "^X$inst \\S+ \\S+ \\S+ (\\S+) " $t -> type]} { error "walk: no line X$inst in lna1.spice" }
    return $type
}
proc walk::si {v} {
    if {[regexp {^([0-9.eE+-]+)([pnuf]?)$} $v -> x u]} {
        return [expr {$x * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6} $u]}]
    }
    error "walk: cannot read value '$v'"
}
proc walk::sim_device {corner} {
    set le [lna1_param le]
    set nx [lna1_param nx1]
    set body "[includes]
* stage 1 as a 2-port: Q1 (Nx from lna1.spice) + emitter line, bias from the real bias cell through bench chokes
Xb vcc vdd 0 vptat vb1 vb2 vcasc bias
Xs vdd 0 vptat sensor
Vcc vcc 0 dc 2.4
Vdd vdd 0 dc 1.2
* base feed as in lna1 (520 ohm rppd) behind a bench choke
XRbb vb1 bf 0 rppd w=1u l=2u
Lb bf b 10n
Cb p1 b 10p
* the device with its drawn wiring as in lna1.spice (models/wiring.tbl lna1_*): port 1 at the base stack's Metal5
* (where Cdc lands), port 2 at the c1 pin
XWbsl b bq 0 lna1_bsl
XWbm bq 0 lna1_bm
XQ1 cq bq eq 0 npn13G2 Nx=$nx
XWes1 e em 0 lna1_es1
XWes2 e em 0 lna1_es2
XWev1 em eq 0 lna1_ev1
XWev2 em eq 0 lna1_ev2
Xle e eg 0 [lna1_line_type le] l=$le
XWeg 0 eg 0 lna1_eg
XWc1d c ck 0 lna1_c1d
XWcs ck cq 0 lna1_cs
XWcm cq 0 lna1_cm
Lc vdd c 10n
Cc p2 c 10p
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
.control
sp lin 1 75e9 75e9 1
[walk::echo_c {s11 s_1_1 s12 s_1_2 s21 s_2_1 s22 s_2_2 gopt sopt nfmin nfmin rn rn}]
.endc
.end
"
    return [ngspice dev_$corner $corner $body]
}
# Gamma looking back into pad (A) and pad+switch (B), 50 ohm at the antenna; with solved elements, C and D
proc walk::sim_points {corner cdc_w lb} {
    set body "[includes]
Vcc vcc 0 dc 2.4
Vv1 v1 0 dc 1
Vv2 v2 0 dc 0
* A: pad alone
Xpa ant1 a 0 rfpad
* B, C, D: pad + switch + lna1's input wiring (lna1_iv, lna1_it: in -> Cdc's top plate) (+ Cdc (+ bias stub,
* through the base stack's upper part and drop lna1_bsu, lna1_bd, to its decoupled feed))
Xpb ant2 rfc2 0 rfpad
Xsb rfc2 t1 bi v1 v2 0 swt
Rt1 t1 0 50
XWivb bi bj 0 lna1_iv
XWitb bj b 0 lna1_it
Xpc ant3 rfc3 0 rfpad
Xsc rfc3 t3 b3i v1 v2 0 swt
Rt3 t3 0 50
XWivc b3i b3j 0 lna1_iv
XWitc b3j b3 0 lna1_it
XCc b3 c cap_cmim w=$cdc_w l=$cdc_w
Xpd ant4 rfc4 0 rfpad
Xsd rfc4 t4 b4i v1 v2 0 swt
Rt4 t4 0 50
XWivd b4i b4j 0 lna1_iv
XWitd b4j b4 0 lna1_it
XCd b4 d cap_cmim w=$cdc_w l=$cdc_w
XWbsud dt d 0 lna1_bsu
XWbdd dl dt 0 lna1_bd
Xld dl bb 0 [lna1_line_type lb] l=$lb
XCbb bb 0 cap_cmim w=30u l=30u
Ra ant1 0 50
Rb ant2 0 50
Rc ant3 0 50
Rd ant4 0 50
* 1-port probes
Ia 0 a dc 0 ac 1
Ib 0 b dc 0 ac 1
Ic 0 c dc 0 ac 1
Id 0 d dc 0 ac 1
.control
ac lin 1 75e9 75e9
[walk::echo_c {za v(a)}]
.endc
.end
"
    # one probe at a time (superposition would mix them): run four small decks
    set out [dict create]
    foreach p {a b c d} {
        set b $body
        foreach q {a b c d} { if {$q ne $p} { set b [regsub -line "^I$q 0 $q dc 0 ac 1$" $b "I$q 0 $q dc 0"] } }
        set b [string map [list "(v(a)" "(v($p)" "WALK za" "WALK z$p" "wr_za" "wr_z$p" "wi_za" "wi_z$p"] $b]
        set r [ngspice pts_${p}_$corner $corner $b]
        dict set out $p [z2g [dict get $r z$p]]
    }
    return $out
}

# ---- two-port circles (Gonzalez, "Microwave Transistor Amplifiers", 2nd ed., ch. 3-4) ------------------
proc walk::delta {S} { dict with S {}; c- [c* $s11 $s22] [c* $s12 $s21] }
proc walk::rollett {S} {
    dict with S {}
    set d [delta $S]
    expr {(1.0 - [cabs2 $s11] - [cabs2 $s22] + [cabs2 $d]) / (2.0 * [cabs [c* $s12 $s21]])}
}
proc walk::gamma_out {S gs} { dict with S {}; c+ $s22 [c/ [c* [c* $s12 $s21] $gs] [c- [cs 1] [c* $s11 $gs]]] }
proc walk::ga_db {S gs} {
    dict with S {}
    set go [gamma_out $S $gs]
    set ga [expr {[cabs2 $s21] * (1.0 - [cabs2 $gs]) / ([cabs2 [c- [cs 1] [c* $s11 $gs]]] * (1.0 - [cabs2 $go]))}]
    expr {10.0*log10($ga)}
}
proc walk::nf_db {N gs} {
    dict with N {}
    set rn_n [expr {$rn / $walk::z0}]
    set f [expr {$fmin + 4.0*$rn_n*[cabs2 [c- $gs $gopt]] / ((1.0 - [cabs2 $gs]) * [cabs2 [c+ [cs 1] $gopt]])}]
    expr {10.0*log10($f)}
}
proc walk::noise_circle {N nf_db} {
    dict with N {}
    set rn_n [expr {$rn / $walk::z0}]
    set n [expr {(10**($nf_db/10.0) - $fmin) / (4.0*$rn_n) * [cabs2 [c+ [cs 1] $gopt]]}]
    set c [c/ $gopt [cs [expr {1.0+$n}]]]
    set r [expr {sqrt(max(0.0, $n*($n + 1.0 - [cabs2 $gopt]))) / (1.0 + $n)}]
    list $c $r
}
proc walk::ga_circle {S ga_db} {
    dict with S {}
    set d [delta $S]
    set ga [expr {10**($ga_db/10.0) / [cabs2 $s21]}]
    set c1 [c- $s11 [c* $d [cconj $s22]]]
    set den [expr {1.0 + $ga*([cabs2 $s11] - [cabs2 $d])}]
    set c [c* [cs [expr {$ga/$den}]] [cconj $c1]]
    set k [rollett $S]
    set m [cabs [c* $s12 $s21]]
    set r [expr {sqrt(max(0.0, 1.0 - 2.0*$k*$m*$ga + $m*$m*$ga*$ga)) / abs($den)}]
    list $c $r
}
proc walk::source_stability_circle {S} {
    dict with S {}
    set d [delta $S]
    set den [expr {[cabs2 $s11] - [cabs2 $d]}]
    set c [c* [cs [expr {1.0/$den}]] [cconj [c- $s11 [c* $d [cconj $s22]]]]]
    list $c [expr {[cabs [c* $s12 $s21]] / abs($den)}]
}

# ---- the two element solves ---------------------------------------------------------------------------
# B -> C: series C so that Re(1/Z_C) = Re(Y_target); C -> D: shunt stub (shorted through Cbb) gives the rest.
proc walk::solve {gB gT} {
    variable pi; variable f0; variable cbb_F
    set w [expr {2.0*$pi*$f0}]
    lassign [g2z $gB] rb xb
    lassign [c/ [cs 1] [g2z $gT]] gt bt
    set disc [expr {$rb/$gt - $rb*$rb}]
    if {$disc < 0} { error "walk: target conductance $gt S unreachable with a series C from R_B = $rb ohm" }
    # the two constant-G crossings; the series C must lower X: X_C = X_B - 1/(w C) -> choose X_C < X_B
    set best ""
    foreach xc [list [expr {sqrt($disc)}] [expr {-sqrt($disc)}]] {
        if {$xc >= $xb} continue
        set C [expr {1.0 / ($w * ($xb - $xc))}]
        lassign [c/ [cs 1] [list $rb $xc]] - bc
        set bstub [expr {$bt - $bc}]
        # shorted stub (the line type of lna1 Xlb) through Cbb: Z = j (Z0 tan(beta l) - 1/(w Cbb)); need B = -1/X < 0 -> X > 0
        if {$bstub >= 0} continue
        set p [models::line_params [lna1_line_type lb]]
        set x [expr {-1.0/$bstub + 1.0/($w*$cbb_F)}]
        set beta [expr {$w * sqrt([dict get $p eps_eff]) / $stack::c0}]
        set l [expr {atan($x / [dict get $p z0]) / $beta}]
        if {$best eq "" || $C > [lindex $best 0]} { set best [list $C $l $xc $bstub] }
    }
    if {$best eq ""} { error "walk: no series-C + shunt-stub solution from B to the target" }
    return $best
}
proc walk::best_target {S N gB} {
    variable f_rest_db
    set frest [expr {10**($f_rest_db/10.0)}]
    set best ""
    for {set i 0} {$i <= 85} {incr i} {
        set m [expr {$i/100.0}]
        for {set a 0} {$a < 360} {incr a 2} {
            set g [list [expr {$m*cos($a*$walk::pi/180.0)}] [expr {$m*sin($a*$walk::pi/180.0)}]]
            if {[cabs [gamma_out $S $g]] >= 1.0} continue
            set ga [expr {10**([ga_db $S $g]/10.0)}]
            if {$ga <= 0} continue
            set f [expr {10**([nf_db $N $g]/10.0) + ($frest - 1.0)/$ga}]
            if {$best eq "" || $f < [lindex $best 1]} {
                if {[catch {solve $gB $g}]} continue
                set best [list $g $f]
            }
        }
    }
    return $best
}
# square cmim side (um) for capacitance C (F): 1.5 fF/um2 area + 0.04 fF/um perimeter
proc walk::cmim_side_um {C} {
    variable cmim_fF_um2; variable cmim_fF_um
    set cf [expr {$C*1e15}]
    set a $cmim_fF_um2; set b [expr {4.0*$cmim_fF_um}]
    expr {(-$b + sqrt($b*$b + 4.0*$a*$cf)) / (2.0*$a)}
}

# ---- Smith chart (gnuplot) ----------------------------------------------------------------------------
proc walk::circle_pts {c r {n 120}} {
    set s ""
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {2.0*$walk::pi*$i/$n}]
        append s [format "%.5f %.5f\n" [expr {[lindex $c 0]+$r*cos($t)}] [expr {[lindex $c 1]+$r*sin($t)}]]
    }
    return "$s\n"
}
proc walk::smith_png {png S N pts dir corner} {
    set grid ""
    foreach r {0 0.2 0.5 1 2 5} { append grid [circle_pts [list [expr {$r/(1.0+$r)}] 0] [expr {1.0/(1.0+$r)}]] }
    foreach x {0.2 0.5 1 2 5 -0.2 -0.5 -1 -2 -5} {
        # constant-reactance arcs, clipped to the unit disc
        set s ""
        for {set i 0} {$i <= 200} {incr i} {
            set r [expr {10**(-2.0 + 6.0*$i/200.0)}]
            append s [format "%.5f %.5f\n" {*}[c/ [list [expr {$r-1}] $x] [list [expr {$r+1}] $x]]]
        }
        append grid "$s\n"
    }
    write_file $dir/grid.dat $grid
    set nf ""; set nfmin [expr {10*log10([dict get $N fmin])}]
    foreach d {0.25 0.5 1.0 2.0} { append nf [circle_pts {*}[noise_circle $N [expr {$nfmin+$d}]]] }
    write_file $dir/nf.dat $nf
    set ga ""; set gmax [dict get $S gmax_db]
    foreach d {1 2 3 4} { append ga [circle_pts {*}[ga_circle $S [expr {$gmax-$d}]]] }
    write_file $dir/ga.dat $ga
    write_file $dir/ssc.dat [circle_pts {*}[source_stability_circle $S]]
    set walkdat ""; set lbl ""
    foreach p {A B C D} { append walkdat [format "%.5f %.5f %s\n" {*}[dict get $pts $p] $p] }
    write_file $dir/walk.dat $walkdat
    write_file $dir/gopt.dat [format "%.5f %.5f\n" {*}[dict get $N gopt]]
    write_file $dir/smith.gp [subst -nocommands {
set terminal png size 480,480 font ",9"
set output '$png'
set size square
set xrange [-1.05:1.05]
set yrange [-1.05:1.05]
unset xtics
unset ytics
unset border
set key bottom right font ",8"
set title "lna1 input walk, 75 GHz, $corner\\nnoise: NFmin+0.25/0.5/1/2 dB; GA: Gmax (MSG if K<1) -1..-4 dB" font ",9"
plot '$dir/grid.dat' w l lc rgb '#cccccc' notitle, \
     '$dir/nf.dat' w l lc rgb 'blue' t 'noise circles', \
     '$dir/ga.dat' w l lc rgb 'red' t 'available gain circles', \
     '$dir/ssc.dat' w l lc rgb 'dark-green' dt 2 t 'source stability circle', \
     '$dir/walk.dat' u 1:2 w lp pt 7 ps 1.2 lc rgb 'black' t 'walk A-B-C-D', \
     '$dir/walk.dat' u 1:2:3 w labels offset 1,1 notitle, \
     '$dir/gopt.dat' w p pt 3 ps 2 lc rgb 'blue' t 'Gamma opt'
}]
    exec gnuplot $dir/smith.gp
}

proc walk::main {argv} {
    set corner typ
    set png [build_dir lna walk lna_smith.png]
    if {[llength $argv] && [string index [lindex $argv 0] 0] ne "-"} { set corner [lindex $argv 0]; set argv [lrange $argv 1 end] }
    foreach {k v} $argv { if {$k eq "-png"} { set png $v } }
    set d [sim_device $corner]
    set S [dict create s11 [dict get $d s11] s12 [dict get $d s12] s21 [dict get $d s21] s22 [dict get $d s22]]
    set N [dict create fmin [expr {10**([lindex [dict get $d nfmin] 0]/10.0)}] gopt [dict get $d gopt] rn [lindex [dict get $d rn] 0]]
    set K [rollett $S]
    dict set S gmax_db [expr {$K > 1 ? 10*log10([cabs [dict get $S s21]]/[cabs [dict get $S s12]]*($K - sqrt($K*$K-1))) : 10*log10([cabs [dict get $S s21]]/[cabs [dict get $S s12]])}]
    # target D: the source reflection that minimises the cascade noise factor F1(G) + (F_rest - 1)/GA1(G)
    # (Friis) over the stable, reachable part of the chart: between the noise circles' centre (Gamma_opt) and
    # the gain circles' centre, as the paper's Fig. 6 walk moves from C towards higher gain.
    set p0 [sim_points $corner 10u 100u]
    lassign [best_target $S $N [dict get $p0 b]] gT ftot
    lassign [solve [dict get $p0 b] $gT] C lb xc bstub
    set side [cmim_side_um $C]
    set side_r [format %.1f $side]; set lb_r [format %.0f [expr {$lb*1e6}]]
    set pts [sim_points $corner ${side_r}u ${lb_r}u]
    foreach p {a b c d} { dict set pts [string toupper $p] [dict get $pts $p] }
    puts "WALK corner $corner"
    puts [format "WALK K_stage1 %.3f" $K]
    puts [format "WALK nfmin_db %.3f" [expr {10*log10([dict get $N fmin])}]]
    puts "WALK gamma_opt [cfmt [dict get $N gopt]]  (Z [cfmt [g2z [dict get $N gopt]]] ohm)"
    puts [format "WALK rn_ohm %.2f" [dict get $N rn]]
    puts [format "WALK gmax_db %.2f" [dict get $S gmax_db]]
    puts [format "WALK target_cascade_nf_db %.2f (F_rest %.1f dB)" [expr {10*log10($ftot)}] $walk::f_rest_db]
    foreach p {A B C D} {
        set g [dict get $pts $p]
        puts [format "WALK point_%s %s Z %s ohm  NF %.2f dB  GA %.2f dB" $p [cfmt $g] [cfmt [g2z $g]] [nf_db $N $g] [ga_db $S $g]]
    }
    set gD [dict get $pts D]
    puts [format "WALK gamma_out_at_D %.3f (stable source termination if < 1)" [cabs [gamma_out $S $gD]]]
    puts [format "WALK cdc_fF %.1f" [expr {$C*1e15}]]
    puts "WALK cdc_side_um $side_r"
    puts "WALK lb_um $lb_r"
    file mkdir [file dirname $png]
    smith_png $png $S $N $pts [build_dir lna walk $corner] $corner
    puts "WALK png $png"
}
if {[info script] eq $::argv0} { walk::main $argv }
