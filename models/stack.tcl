# models/stack.tcl -- the SG13G2 back-end stack used by the own line and balun models.
# Source: $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf (typical ITF):
#   TopMetal2 t=3.0 um, RPSQ 0.011 ohm/sq; TopMetal1 t=2.0 um, RPSQ 0.018; Metal1 t=0.42 um, RPSQ 0.110;
#   Metal2..5 t=0.49 um, RPSQ 0.088; inter-metal oxide er=4.1; oxTopMetal1 4.8 um; ox5 1.34; ox2..4 1.03;
#   ox1 0.92 (contains Metal1); oxTopMetal2 2 x 1.5 um (contains TopMetal2); nitTop 0.4 um er 6.6.
# ITF conductors sit at the bottom of the dielectric listed just above them, so:
#   Metal1 top -> TopMetal2 bottom = (0.92-0.42) + 3*1.03 + 1.34 + 4.8 = 9.73 um
#   TopMetal1 top -> TopMetal2 bottom = 4.8 - 2.0 = 2.8 um   (TopMetal1 embedded in oxTopMetal1)
#   Metal2..Metal5 bottoms above the Metal1 top: 0.50, 1.53, 2.56, 3.59 um (same ITF sums; wiring models,
#   models/wiring.tcl). Above the substrate ("sub": where a ground plane has a hole, e.g. under a device):
#   Metal1 1.08 (fox 0.40 + nitride 0.04 + dummyOx 0.64), Metal2 2.00, Metal3 3.03, Metal4 4.06, Metal5 5.09,
#   TopMetal1 6.43, TopMetal2 11.23 (as flow/layout/pex_top.tcl).
# Loss tangent of the SiO2 stack is not in the kit: tan_d = 0.001 assumed (thermal/PECVD oxide, literature).
namespace eval stack {
    variable c0   2.99792458e8      ;# m/s
    variable mu0  1.25663706e-6     ;# H/m
    variable eps0 8.8541878e-12     ;# F/m
    variable er_ox 4.1
    variable tan_d 0.001
    # conductor: thickness_um rsheet_ohm_sq
    variable metal {
        TopMetal2 {3.0 0.011}
        TopMetal1 {2.0 0.018}
        Metal5    {0.49 0.088}
        Metal4    {0.49 0.088}
        Metal3    {0.49 0.088}
        Metal2    {0.49 0.088}
        Metal1    {0.42 0.110}
    }
    # dielectric height between a signal layer's bottom and a ground layer's top, um
    variable height_um {
        TopMetal2,Metal1 9.73
        TopMetal2,TopMetal1 2.8
        TopMetal1,Metal1 4.93
        Metal5,Metal1 3.59
        Metal4,Metal1 2.56
        Metal3,Metal1 1.53
        Metal2,Metal1 0.50
        TopMetal2,sub 11.23
        TopMetal1,sub 6.43
        Metal5,sub 5.09
        Metal4,sub 4.06
        Metal3,sub 3.03
        Metal2,sub 2.00
        Metal1,sub 1.08
    }
}
# conductor bottom above the substrate, um (same ITF): fox 0.40 + nitride 0.04 + dummyOx 0.64 = 1.08 (Metal1);
# + ox1 0.92 (Metal2); + 1.03 each (Metal3..5); + ox5 1.34 (TopMetal1); + oxTopMetal1 4.80 (TopMetal2).
# (flow/layout/pex_top.tcl uses the same numbers for the top-level wiring.)
namespace eval stack {
    variable z_um {
        Metal1 1.08 Metal2 2.00 Metal3 3.03 Metal4 4.06 Metal5 5.09 TopMetal1 6.43 TopMetal2 11.23
    }
    # resistance per via cut, ohm (ITF "VIA ... RPV"): Via1..Via4 9, TopVia1 2.2, TopVia2 1.1
    variable rpv_ohm { Via1 9.0 Via2 9.0 Via3 9.0 Via4 9.0 TopVia1 2.2 TopVia2 1.1 }
}
proc stack::z_um {layer} { variable z_um; return [dict get $z_um $layer] }
proc stack::rpv {via} { variable rpv_ohm; return [dict get $rpv_ohm $via] }
# capacitance per metre of a conductor of width w, thickness t whose bottom is h above a ground plane (all um):
# T. Sakurai, K. Tamaru, IEEE Trans. Electron Devices ED-30(2), 1983: C/L = eps (1.15 w/h + 2.80 (t/h)^0.222),
# within 6 % for 0.3 < w/h, t/h < 30 (flow/layout/pex_top.tcl uses it for the top-level wiring)
proc stack::st_c_per_m {w_um t_um h_um} {
    variable eps0; variable er_ox
    return [expr {$er_ox * $eps0 * (1.15 * $w_um / $h_um + 2.80 * pow($t_um / $h_um, 0.222))}]
}
proc stack::thickness_um {layer} { variable metal; return [lindex [dict get $metal $layer] 0] }
# ---- metal temperature coefficient ----
# The ITF gives sheet R at one temperature. The kit's own model of extracted metal R (libs.tech/ngspice/models/
# resistors_mod.lib, subckt Rparasitic: "aluminum ... value is taken from extraction routine") carries TC1 =
# 3.53e-3 /K, TC2 = 0 about tnom 27 C: at 125 C a metal's DC R is 1.35 x, at -40 C 0.76 x. Every own model is
# generated at tnom and carries ngspice tc1/tc2 on its R (and on the L of its skin-effect branch): DC pieces the
# kit's TC1, skin-effect pieces a fit of the model itself re-evaluated at -40 / 125 C (stack::tc_fit), since a
# skin-limited R goes as sqrt(rho). Lead's decision 2026-12-16 (issue #7): a model correction (no model had any
# temperature dependence of metal loss), not a design change.
namespace eval stack {
    variable tc1_metal 3.53e-3   ;# /K, kit Rparasitic TC1
    variable tnom_c 27.0         ;# C, kit tnom of that TC1 (ngspice's default tnom)
    variable temp_c 27.0         ;# C, the temperature rsheet (and so sigma, rs_ac, rs_layered) is evaluated at
    variable tc_fit_temps {-40 125}  ;# C, the fit points of tc_fit (the brief's range; the benches run -40/27/125)
}
proc stack::rsheet {layer} {
    variable metal; variable tc1_metal; variable tnom_c; variable temp_c
    return [expr {[lindex [dict get $metal $layer] 1] * (1.0 + $tc1_metal * ($temp_c - $tnom_c))}]
}
# ngspice "tc1=.. tc2=.." of a DC metal R (the kit's TC1)
proc stack::tc_dc {} { variable tc1_metal; return [format "tc1=%.4g" $tc1_metal] }
# ngspice "tc1=.. tc2=.." that make an element scale like the value of `script` (evaluated in the caller with
# stack::temp_c set to tnom and to each fit temperature): exact at tnom and at the two fit temperatures.
proc stack::tc_fit {script} {
    variable temp_c; variable tnom_c; variable tc_fit_temps
    set keep $temp_c
    set temp_c $tnom_c
    set v0 [uplevel 1 $script]
    set r {}
    foreach t $tc_fit_temps {
        set temp_c $t
        lappend r [expr {[uplevel 1 $script] / double($v0) - 1.0}]
    }
    set temp_c $keep
    lassign $tc_fit_temps ta tb
    set da [expr {$ta - $tnom_c}]; set db [expr {$tb - $tnom_c}]
    lassign $r ra rb
    # ra = tc1 da + tc2 da^2, rb = tc1 db + tc2 db^2
    set det [expr {$da * $db * $db - $db * $da * $da}]
    set tc1 [expr {($ra * $db * $db - $rb * $da * $da) / $det}]
    set tc2 [expr {($da * $rb - $db * $ra) / $det}]
    return [format "tc1=%.5g tc2=%.5g" $tc1 $tc2]
}
# bulk conductivity back-computed from sheet resistance and thickness, S/m
proc stack::sigma {layer} { return [expr {1.0 / ([rsheet $layer] * [thickness_um $layer] * 1e-6)}] }
proc stack::skin_depth_m {layer f_hz} {
    variable mu0
    return [expr {1.0 / sqrt(3.14159265358979 * $f_hz * $mu0 * [sigma $layer])}]
}
# surface resistance at f with finite thickness (current confined to one skin depth, t-limited), ohm/sq
proc stack::rs_ac {layer f_hz} {
    set d [skin_depth_m $layer $f_hz]
    set t [expr {[thickness_um $layer] * 1e-6}]
    return [expr {1.0 / ([sigma $layer] * $d * (1.0 - exp(-$t / $d)))}]
}
proc stack::h_um {sig gnd} {
    variable height_um
    if {![dict exists $height_um $sig,$gnd]} { error "stack: no dielectric height for $sig over $gnd" }
    return [dict get $height_um $sig,$gnd]
}
# ---- ground conductors made of several via-stitched layers (issue #7 QLOAD) ----
# name -> {top_layer gap_um next_layer gap_um ...}: the layers top (facing the line) to bottom and the oxide gap
# under each (ITF: Metal2 bottom 0.50 um above the Metal1 top). A single layer name is its own ground.
namespace eval stack {
    variable ground_stack { M2M1 {Metal2 0.50 Metal1 0.0} }
    # single-layer grounds: "exact" = rs_layered (the surface impedance of a finite-thickness conductor with the
    # field on one side, Z = Zc coth(gamma t): textbook; it tends to the DC sheet R for t << delta) or "approx" =
    # rs_ac (current confined to one skin depth and cut at t). For Metal1 (t = 1.07 delta at 75 GHz) rs_ac gives
    # 0.179 ohm/sq, 63 % above the DC sheet R of a conductor only one skin depth thick, where the current is
    # nearly uniform; the layered solution gives 0.122. Lead's decision 2026-12-16 (issue #7): exact, as a model
    # correction (approx overstated every line's ground loss by 46 %: ms50 Q 13.1 -> 15.3), not a design change;
    # every line model, the switch and the front-end were re-run on it (reports/lna.md, reports/swt.md).
    variable gnd_rs_method exact
    dict set height_um TopMetal2,M2M1 8.74
}
proc stack::ground_layers {gnd} {
    variable ground_stack
    if {[dict exists $ground_stack $gnd]} { return [dict get $ground_stack $gnd] }
    return [list $gnd 0.0]
}
# complex arithmetic on {re im} pairs
proc stack::_cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}] }
proc stack::_cadd {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar+$br}] [expr {$ai+$bi}] }
proc stack::_cdiv {a b} { lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br+$bi*$bi}]; list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}] }
proc stack::_ctanh {z} { lassign $z x y; set d [expr {cosh(2*$x)+cos(2*$y)}]; list [expr {sinh(2*$x)/$d}] [expr {sin(2*$y)/$d}] }
# surface impedance of a layered ground seen by a field on its top side only (the line's return current), 1-D
# (lateral scale h >> skin depth): each metal is a good-conductor section Zc = (1+j)/(sigma delta), gamma =
# (1+j)/delta, thickness t: Z_in = Zc (Z_L + Zc tanh(gamma t)) / (Zc + Z_L tanh(gamma t)); each oxide gap g below a
# metal adds j w mu0 g in series; under the bottom metal the oxide's wave impedance eta0/sqrt(er) (~ open).
# Returns Re(Z_s), ohm/sq. For one thick layer it tends to 1/(sigma delta), for a thin one to the DC sheet R.
proc stack::rs_layered {gnd f_hz} {
    variable mu0; variable er_ox
    set om [expr {2.0 * 3.14159265358979 * $f_hz}]
    set zl [list [expr {376.730313 / sqrt($er_ox)}] 0.0]
    set ls [ground_layers $gnd]
    for {set i [expr {[llength $ls] - 2}]} {$i >= 0} {incr i -2} {
        set lay [lindex $ls $i]; set gap [lindex $ls [expr {$i + 1}]]
        set zl [_cadd $zl [list 0.0 [expr {$om * $mu0 * $gap * 1e-6}]]]
        set d [skin_depth_m $lay $f_hz]
        set r [expr {1.0 / ([sigma $lay] * $d)}]
        set zc [list $r $r]
        set th [_ctanh [list [expr {[thickness_um $lay] * 1e-6 / $d}] [expr {[thickness_um $lay] * 1e-6 / $d}]]]
        set zl [_cmul $zc [_cdiv [_cadd $zl [_cmul $zc $th]] [_cadd $zc [_cmul $zl $th]]]]
    }
    return [lindex $zl 0]
}
# ground surface R at f (ohm/sq): a single layer by rs_ac (method approx, the models' historical formula) or the
# layered solution (method exact); a stacked ground always by the layered solution
proc stack::rs_ground {gnd f_hz} {
    variable gnd_rs_method
    if {[llength [ground_layers $gnd]] == 2 && $gnd_rs_method eq "approx"} { return [rs_ac $gnd $f_hz] }
    return [rs_layered $gnd $f_hz]
}
# DC sheet R of a ground: its layers in parallel
proc stack::rsheet_ground {gnd} {
    set g 0.0
    foreach {lay gap} [ground_layers $gnd] { set g [expr {$g + 1.0 / [rsheet $lay]}] }
    return [expr {1.0 / $g}]
}
