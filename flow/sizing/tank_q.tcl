#!/usr/bin/env tclsh
# flow/sizing/tank_q.tcl -- issue #7 (QLOAD): which microstrip gives the stage-2 collector tank the highest
# parallel resistance at 75 GHz. Hand analysis, no simulation; numbers quoted in reports/lna.md.
# A shorted line of impedance Z0 and length l resonates the node capacitance C_node when Z0 tan(beta l) = X_node
# = 1/(w C_node); for small loss its parallel resistance at the node is
#   R_p = Z0 sin^2(beta l) / (alpha l) = 2 Q_line Z0 sin^2(beta l) / (beta l),  Q_line = beta / (2 alpha).
# X_node is taken from the drawn design (ms50, 250 um: beta l = 0.696 rad, X = 41.8 ohm, the node C it resonates).
# Each option is listed under both ground surface-R formulas (stack::gnd_rs_method approx / exact), so options
# are compared like with like.
source [file join [file dirname [info script]] .. .. models microstrip.tcl]
set f_hz 75e9
set l_ref_um 250.0       ;# drawn lload (cells/lna2/lna2.spice)
proc beta_l {p l_um f} { expr {2.0 * 3.14159265358979 * $f * sqrt([dict get $p eps_eff]) / $stack::c0 * $l_um * 1e-6} }
set ref [ms::rlgc 17.5 TopMetal2 Metal1 $f_hz]
set x_node [expr {[dict get $ref z0] * tan([beta_l $ref $l_ref_um $f_hz])}]
puts [format "node reactance from ms50 %.0f um: X = %.1f ohm (C_node = %.1f fF)" $l_ref_um $x_node [expr {1e15 / (2*3.14159265358979*$f_hz*$x_node)}]]
puts [format "%-7s %-28s %6s %6s %6s %7s %6s %7s %7s" method option Z0 h_um Rs_gnd loss/mm Q l_um Rp_ohm]
# option: label width_um ground
set opts {
    {"ms70  TM2 9.0 / Metal1"        9.0 Metal1}
    {"ms50  TM2 17.5 / Metal1"      17.5 Metal1}
    {"ms36  TM2 30.0 / Metal1"      30.0 Metal1}
    {"TM2 40.0 / Metal1"            40.0 Metal1}
    {"ms50s TM2 17.5 / M2+M1 stack" 17.5 M2M1}
    {"TM2 15.7 / M2+M1 (50 ohm)"    15.7 M2M1}
    {"TM2 30.0 / M2+M1"             30.0 M2M1}
}
foreach m {approx exact} {
    set stack::gnd_rs_method $m
    foreach o $opts {
        lassign $o lab w g
        set p [ms::rlgc $w TopMetal2 $g $f_hz]
        set q [ms::q_factor $p $f_hz]
        set bl [expr {atan($x_node / [dict get $p z0])}]
        set l_um [expr {$bl / [beta_l $p 1.0 $f_hz]}]
        set rp [expr {2.0 * $q * [dict get $p z0] * sin($bl)**2 / $bl}]
        puts [format "%-7s %-28s %6.1f %6.2f %6.4f %7.3f %6.2f %7.1f %7.0f" $m $lab [dict get $p z0] [dict get $p h_um] \
            [stack::rs_ground $g $f_hz] [ms::loss_db_per_mm $p $f_hz] $q $l_um $rp]
    }
}
