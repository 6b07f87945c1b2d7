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
proc stack::rsheet {layer}       { variable metal; return [lindex [dict get $metal $layer] 1] }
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
