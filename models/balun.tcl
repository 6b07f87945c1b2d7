# models/balun.tcl -- own coupled-inductor model of the centre-tapped stacked-metal balun (transformer) from
# its drawn geometry (models/balun.tbl). Called by models/gen_models.tcl: balun::library_text $f_fit.
# Method (single-turn octagonal windings, one winding stacked right over the other):
#  - Self inductance: Maxwell/Grover loop formula L = mu0 r (ln(8 r / g) - 2) with the self geometric mean
#    distance of the rectangular winding section g = 0.2235 (w + t) (Grover, "Inductance Calculations", 1946,
#    ch. 14/16). The octagon is replaced by the circle of equal perimeter: r = d_avg/2 * 8 tan(22.5 deg)/pi.
#    Cross-check (printed in the header): modified Wheeler for octagons, L = 2.25 mu0 n^2 d_avg/(1+3.55 rho)
#    (Mohan et al., IEEE JSSC 34(10), 1999).
#  - Mutual inductance: the same loop formula with the GMD of two face-to-face strips of width w whose
#    mid-planes are d apart (Grover): ln g = (d/w)^2 ln d + (1 - d^2/w^2)/2 ln(w^2+d^2)
#    + 2 (d/w) atan(w/d) - 3/2. Then k = M / sqrt(L1 L2).
#  - Winding resistance: R_dc = Rsheet len / w, R_ac with the skin-effect surface resistance of each layer at
#    f_fit (models/stack.tcl, t-limited), current crowding ignored. Q = w L / R_ac.
#  - Capacitance: inter-winding parallel plate eps w len / s_v with a fringe factor (1 + s_v/w); secondary
#    (TopMetal1) to the Metal1 shield: parallel plate over h(TopMetal1,Metal1) with the same fringe factor;
#    the primary is shielded by the secondary below it: its ground C is the two edge fringes only (taken as
#    two 1 um strips over h(TopMetal2,Metal1)).
# Netlist: each winding = two halves (one each side of its centre tap); each half = Rdc + (Rx || Lx) skin
# fit + L, as in the line model. A half couples to the half stacked over it with k (no coupling assumed
# between opposite halves, so the whole-winding L and k equal the computed ones). C split over end/centre nodes.
source [file join [file dirname [info script]] stack.tcl]

namespace eval balun {
    variable dir [file normalize [file dirname [info script]]]
    variable pi 3.14159265358979
}
proc balun::table {} {
    variable dir
    set out {}
    set f [open [file join $dir balun.tbl]]; set t [read $f]; close $f
    foreach line [split $t \n] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {[llength $l] != 8} { error "models/balun.tbl: malformed row '$l' (want 8 fields)" }
        lappend out $l
    }
    return $out
}
# loop inductance of a circle of radius r_m with GMD g_m (H)
proc balun::loop_l {r_m g_m} {
    return [expr {$stack::mu0 * $r_m * (log(8.0 * $r_m / $g_m) - 2.0)}]
}
# GMD of two face-to-face strips of width w at mid-plane distance d (m)
proc balun::gmd_strips {w d} {
    set q [expr {$d / $w}]
    set lng [expr {$q*$q*log($d) + 0.5*(1.0 - $q*$q)*log($w*$w + $d*$d) + 2.0*$q*atan($w/$d) - 1.5}]
    return [expr {exp($lng)}]
}
# electrical parameters of one balun row at f_hz: dict
proc balun::params {row f_hz} {
    variable pi
    lassign $row name outer w sp turns lp ls lg
    if {$turns != 1} { error "balun $name: only single-turn windings are modelled (turns=$turns)" }
    set tp [stack::thickness_um $lp]; set ts [stack::thickness_um $ls]
    set sv [stack::h_um $lp $ls]                  ;# um oxide between windings
    set davg [expr {$outer - $w}]                 ;# um mean diameter
    set len_um [expr {8.0 * $davg * tan($pi/8.0)}] ;# um mean perimeter
    set r [expr {$len_um / (2.0*$pi) * 1e-6}]     ;# m, circle of equal perimeter
    set L1 [loop_l $r [expr {0.2235 * ($w + $tp) * 1e-6}]]
    set L2 [loop_l $r [expr {0.2235 * ($w + $ts) * 1e-6}]]
    set d [expr {($sv + 0.5*($tp + $ts)) * 1e-6}]
    set M [loop_l $r [gmd_strips [expr {$w*1e-6}] $d]]
    set k [expr {$M / sqrt($L1*$L2)}]
    set din [expr {$outer - 2.0*$w}]
    set rho [expr {($outer - $din) / ($outer + $din)}]
    set Lwh [expr {2.25 * $stack::mu0 * $davg * 1e-6 / (1.0 + 3.55*$rho)}]
    set lw [expr {$len_um / $w}]                  ;# squares
    set R1dc [expr {[stack::rsheet $lp] * $lw}]; set R1ac [expr {[stack::rs_ac $lp $f_hz] * $lw}]
    set R2dc [expr {[stack::rsheet $ls] * $lw}]; set R2ac [expr {[stack::rs_ac $ls $f_hz] * $lw}]
    set om [expr {2.0*$pi*$f_hz}]
    set eps [expr {$stack::eps0 * $stack::er_ox}]
    set area [expr {$w * $len_um * 1e-12}]
    set Cps [expr {$eps * $area / ($sv*1e-6) * (1.0 + $sv/$w)}]
    set hs [stack::h_um $ls $lg]
    set Csg [expr {$eps * $area / ($hs*1e-6) * (1.0 + $hs/$w)}]
    set hp [stack::h_um $lp $lg]
    set Cpg [expr {$eps * 2.0 * 1e-6 * $len_um * 1e-6 / ($hp*1e-6)}]
    return [dict create name $name L1 $L1 L2 $L2 M $M k $k L_wheeler $Lwh R1dc $R1dc R1ac $R1ac R2dc $R2dc R2ac $R2ac \
        Q1 [expr {$om*$L1/$R1ac}] Q2 [expr {$om*$L2/$R2ac}] Cps $Cps Csg $Csg Cpg $Cpg len_um $len_um]
}
# one winding half: Rdc + (Rx||Lx) + Ls between a and b, skin-fit as models/microstrip.tcl (x = 3 at f_fit)
proc balun::half {tag a b L Rdc Rac om} {
    set x 3.0
    set Rx [expr {($Rac - $Rdc) * (1.0 + $x*$x) / ($x*$x)}]
    set Lx [expr {$x * $Rx / $om}]
    set Ls [expr {$L - $Rx * $x / (1.0 + $x*$x) / $om}]
    return [format "R%s %s r%s %.5g\nRX%s r%s x%s %.5g\nLX%s r%s x%s %.5g\nL%s x%s %s %.5g\n" \
        $tag $a $tag $Rdc $tag $tag $tag $Rx $tag $tag $tag $Lx $tag $tag $b $Ls]
}
proc balun::subckt {row f_hz} {
    variable pi
    set p [params $row $f_hz]
    set om [expr {2.0*$pi*$f_hz}]
    dict with p {}
    set s "* $name: centre-tapped 1:1 stacked balun, [lindex $row 5] primary over [lindex $row 6] secondary, generated by models/balun.tcl\n"
    append s [format "* geometry: outer %s um, width %s um, lead spacing %s um, %s turn; mean length %.1f um\n" {*}[lrange $row 1 4] $len_um]
    append s [format "* L1=%.1f pH L2=%.1f pH (modified Wheeler %.1f pH) k=%.3f  Q1=%.1f Q2=%.1f at %.0f GHz\n" \
        [expr {$L1*1e12}] [expr {$L2*1e12}] [expr {$L_wheeler*1e12}] $k $Q1 $Q2 [expr {$f_hz/1e9}]]
    append s [format "* R1 dc/ac=%.3f/%.3f ohm R2 dc/ac=%.3f/%.3f ohm  Cps=%.1f fF Csg=%.1f fF Cpg=%.1f fF\n" \
        $R1dc $R1ac $R2dc $R2ac [expr {$Cps*1e15}] [expr {$Csg*1e15}] [expr {$Cpg*1e15}]]
    append s "* pins: p1 p2 primary ends, pct primary centre tap, s1 s2 secondary ends, sct secondary centre tap, gnd shield\n"
    append s ".subckt $name p1 p2 pct s1 s2 sct gnd\n"
    append s [half pa p1 pct [expr {$L1/2}] [expr {$R1dc/2}] [expr {$R1ac/2}] $om]
    append s [half pb pct p2 [expr {$L1/2}] [expr {$R1dc/2}] [expr {$R1ac/2}] $om]
    append s [half sa s1 sct [expr {$L2/2}] [expr {$R2dc/2}] [expr {$R2ac/2}] $om]
    append s [half sb sct s2 [expr {$L2/2}] [expr {$R2dc/2}] [expr {$R2ac/2}] $om]
    # couple the series L of each half to the half stacked over it (Lx skin branches left uncoupled)
    append s [format "Ka Lpa Lsa %.4f\nKb Lpb Lsb %.4f\n" $k $k]
    # inter-winding C: 1/4 at each end, 1/2 at the centre taps; ground C likewise
    foreach {a b f} {p1 s1 0.25 p2 s2 0.25 pct sct 0.5} {
        append s [format "CPS_%s %s %s %.4g\n" $a $a $b [expr {$Cps*$f}]]
    }
    foreach {n f} {s1 0.25 s2 0.25 sct 0.5} { append s [format "CSG_%s %s gnd %.4g\n" $n $n [expr {$Csg*$f}]] }
    foreach {n f} {p1 0.25 p2 0.25 pct 0.5} { append s [format "CPG_%s %s gnd %.4g\n" $n $n [expr {$Cpg*$f}]] }
    append s ".ends $name\n"
    return $s
}
proc balun::library_text {f_hz} {
    set s ""
    foreach row [table] { append s [subckt $row $f_hz] "\n" }
    return $s
}
