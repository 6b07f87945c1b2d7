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
# Openings (floor plan v2, reports/signoff.md): each winding is opened on one side of the octagon (p_open,
# s_open: N E S W) and its centre tap sits opposite its opening. Same side (0 deg): p1 over s1, p2 over s2,
# pct over sct (the v1 balun). Opposite sides (180 deg): the secondary's halves still lie on the primary's
# halves (p1-pct over s1-sct, the west halves) but run the other way round (mutual -M, K < 0); its ends lie
# over the primary's centre and its centre tap under the primary's ends, so the inter-winding C joins p1/p2 to
# sct and pct to s1/s2. 90-degree offsets would need quarter windings: refused.
# Leads: each winding's two leads (lead_p_um, lead_s_um from the ring's outer edge to the pin) are drawn
# straight and of the winding width; each is a series Rdc + L with C to ground from the microstrip model of a
# strip of that width on its layer over the shield (models/microstrip.tcl); the two leads of a pair carry
# opposite currents side by side: their mutual is that of two parallel wires at centre distance d = w + spacing
# over a ground plane at height h (image method: M' = mu0/(4 pi) ln(1 + (2h/d)^2), h to the strip's mid-plane),
# coupled with k = M'/L' (both leads oriented pin -> ring, so k > 0 lowers the differential loop L).
source [file join [file dirname [info script]] microstrip.tcl]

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
        if {[llength $l] != 12} { error "models/balun.tbl: malformed row '$l' (want 12 fields)" }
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
# angle between the two windings' openings (0 or 180 deg)
proc balun::opening_offset {row} {
    lassign [lrange $row 8 9] po so
    set a [dict create E 0 N 90 W 180 S 270]
    if {![dict exists $a $po] || ![dict exists $a $so]} { error "balun [lindex $row 0]: openings must be N E S W (got $po $so)" }
    set d [expr {([dict get $a $so] - [dict get $a $po] + 360) % 360}]
    if {$d != 0 && $d != 180} { error "balun [lindex $row 0]: openings $po/$so 90 deg apart: not modelled (halves would not stack)" }
    return $d
}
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
# (tcx: the skin branch's tc1/tc2, models/stack.tcl; Rdc carries the kit's metal TC1)
proc balun::half {tag a b L Rdc Rac om tcx} {
    set x 3.0
    set Rx [expr {($Rac - $Rdc) * (1.0 + $x*$x) / ($x*$x)}]
    set Lx [expr {$x * $Rx / $om}]
    set Ls [expr {$L - $Rx * $x / (1.0 + $x*$x) / $om}]
    set tcdc [stack::tc_dc]
    return [format "R%s %s r%s %.5g %s\nRX%s r%s x%s %.5g %s\nLX%s r%s x%s %.5g %s\nL%s x%s %s %.5g\n" \
        $tag $a $tag $Rdc $tcdc $tag $tag $tag $Rx $tcx $tag $tag $tag $Lx $tcx $tag $tag $b $Ls]
}
# one lead: port a -> ring end b, Rdc + L (microstrip of width w_um on layer over gnd, len_um), C/2 each end
proc balun::lead {tag a b w_um layer gnd len_um f_hz} {
    if {$len_um <= 0} { return "R$tag $a $b 1e-6\n" }
    set p [ms::rlgc $w_um $layer $gnd $f_hz]
    set l [expr {$len_um * 1e-6}]
    set R [expr {[stack::rsheet $layer] * $len_um / $w_um}]
    set L [expr {[dict get $p L] * $l}]
    set C [expr {[dict get $p C] * $l / 2.0}]
    return [format "R%s %s l%s %.5g %s\nL%s l%s %s %.5g\nC%sa %s gnd %.4g\nC%sb %s gnd %.4g\n" \
        $tag $a $tag $R [stack::tc_dc] $tag $tag $b $L $tag $a $C $tag $b $C]
}
# coupling factor of a lead pair: M'/L' (image method, see the header)
proc balun::lead_k {w_um sp_um layer gnd f_hz} {
    set p [ms::rlgc $w_um $layer $gnd $f_hz]
    set h [expr {([stack::h_um $layer $gnd] + [stack::thickness_um $layer] / 2.0) * 1e-6}]
    set d [expr {($w_um + $sp_um) * 1e-6}]
    set m [expr {$stack::mu0 / (4.0 * 3.14159265358979) * log(1.0 + pow(2.0 * $h / $d, 2))}]
    return [expr {$m / [dict get $p L]}]
}
proc balun::subckt {row f_hz} {
    variable pi
    set p [params $row $f_hz]
    set om [expr {2.0*$pi*$f_hz}]
    set rot [opening_offset $row]
    lassign [lrange $row 1 11] - w - - lp ls lg po so leadp leads
    dict with p {}
    set s "* $name: centre-tapped 1:1 stacked balun, $lp primary over $ls secondary, generated by models/balun.tcl\n"
    append s [format "* geometry: outer %s um, width %s um, lead spacing %s um, %s turn; mean length %.1f um\n" {*}[lrange $row 1 4] $len_um]
    append s "* openings: primary $po, secondary $so ($rot deg apart); leads: primary $leadp um, secondary $leads um\n"
    append s [format "* L1=%.1f pH L2=%.1f pH (modified Wheeler %.1f pH) k=%.3f  Q1=%.1f Q2=%.1f at %.0f GHz\n" \
        [expr {$L1*1e12}] [expr {$L2*1e12}] [expr {$L_wheeler*1e12}] $k $Q1 $Q2 [expr {$f_hz/1e9}]]
    append s [format "* R1 dc/ac=%.3f/%.3f ohm R2 dc/ac=%.3f/%.3f ohm  Cps=%.1f fF Csg=%.1f fF Cpg=%.1f fF\n" \
        $R1dc $R1ac $R2dc $R2ac [expr {$Cps*1e15}] [expr {$Csg*1e15}] [expr {$Cpg*1e15}]]
    append s "* pins: p1 p2 primary ends, pct primary centre tap, s1 s2 secondary ends, sct secondary centre tap, gnd shield\n"
    append s ".subckt $name p1 p2 pct s1 s2 sct gnd\n"
    # leads between the pins and the ring ends r1 r2 (primary) q1 q2 (secondary)
    append s [lead lp1 p1 r1 $w $lp $lg $leadp $f_hz] [lead lp2 p2 r2 $w $lp $lg $leadp $f_hz]
    append s [lead ls1 s1 q1 $w $ls $lg $leads $f_hz] [lead ls2 s2 q2 $w $ls $lg $leads $f_hz]
    set sp [lindex $row 3]
    if {$leadp > 0} { append s [format "Klp Llp1 Llp2 %.4f\n" [lead_k $w $sp $lp $lg $f_hz]] }
    if {$leads > 0} { append s [format "Kls Lls1 Lls2 %.4f\n" [lead_k $w $sp $ls $lg $f_hz]] }
    set tc1x [stack::tc_fit {set q [params $row $f_hz]; expr {[dict get $q R1ac] - [dict get $q R1dc]}}]
    set tc2x [stack::tc_fit {set q [params $row $f_hz]; expr {[dict get $q R2ac] - [dict get $q R2dc]}}]
    append s "* metal TCR: R [stack::tc_dc], skin branch primary $tc1x, secondary $tc2x\n"
    append s [half pa r1 pct [expr {$L1/2}] [expr {$R1dc/2}] [expr {$R1ac/2}] $om $tc1x]
    append s [half pb pct r2 [expr {$L1/2}] [expr {$R1dc/2}] [expr {$R1ac/2}] $om $tc1x]
    append s [half sa q1 sct [expr {$L2/2}] [expr {$R2dc/2}] [expr {$R2ac/2}] $om $tc2x]
    append s [half sb sct q2 [expr {$L2/2}] [expr {$R2dc/2}] [expr {$R2ac/2}] $om $tc2x]
    # couple the series L of each half to the half stacked over it (Lx skin branches left uncoupled); openings
    # on opposite sides: the stacked halves run the other way round
    set kk [expr {$rot == 180 ? -$k : $k}]
    append s [format "Ka Lpa Lsa %.4f\nKb Lpb Lsb %.4f\n" $kk $kk]
    # inter-winding C at the stacked points: ends and centre taps (1/4 at each end, 1/2 at the centres)
    if {$rot == 0} { set cps {r1 q1 0.25 r2 q2 0.25 pct sct 0.5} } else { set cps {r1 sct 0.25 r2 sct 0.25 pct q1 0.25 pct q2 0.25} }
    foreach {a b f} $cps { append s [format "CPS_%s_%s %s %s %.4g\n" $a $b $a $b [expr {$Cps*$f}]] }
    foreach {n f} {q1 0.25 q2 0.25 sct 0.5} { append s [format "CSG_%s %s gnd %.4g\n" $n $n [expr {$Csg*$f}]] }
    foreach {n f} {r1 0.25 r2 0.25 pct 0.5} { append s [format "CPG_%s %s gnd %.4g\n" $n $n [expr {$Cpg*$f}]] }
    append s ".ends $name\n"
    return $s
}
proc balun::library_text {f_hz} {
    set s ""
    foreach row [table] { append s [subckt $row $f_hz] "\n" }
    return $s
}
