# tests/test_models.tcl -- the ground surface resistance of the line models (models/stack.tcl, issue #7 QLOAD):
# the layered solution stack::rs_layered must meet its physical limits, and the default method must leave the
# signed-off line models unchanged; the metal TCR (the kit's parasitic-R TC1) on every own model.
source [root models gen_models.tcl]
proc rel_err {a b} { expr {abs($a - $b) / abs($b)} }
test models-rs-thick {a thick layer (TopMetal2, 9 skin depths at 75 GHz) gives 1/(sigma delta) within 0.5 %} -body {
    set want [expr {1.0 / ([stack::sigma TopMetal2] * [stack::skin_depth_m TopMetal2 75e9])}]
    expr {[rel_err [stack::rs_layered TopMetal2 75e9] $want] < 0.005}
} -result 1
test models-rs-thin {a thin layer (Metal1 at 1 MHz, t << delta) gives its DC sheet R within 1 %} -body {
    expr {[rel_err [stack::rs_layered Metal1 1e6] [stack::rsheet Metal1]] < 0.01}
} -result 1
test models-rs-stack-dc {the stitched M2+M1 ground at 1 MHz gives the two sheets in parallel within 1 %} -body {
    expr {[rel_err [stack::rs_layered M2M1 1e6] [stack::rsheet_ground M2M1]] < 0.01}
} -result 1
test models-rs-default {default method: a single-layer ground by the layered (coth) solution, ms50 Q 15.3 (approx gave 13.1)} -body {
    set p [ms::rlgc 17.5 TopMetal2 Metal1 75e9]
    list $stack::gnd_rs_method [expr {[stack::rs_ground Metal1 75e9] == [stack::rs_layered Metal1 75e9]}] [format %.1f [ms::q_factor $p 75e9]]
} -result {exact 1 15.3}
test models-stack-gnd-no-gain {like for like (layered R for both), the M2+M1 ground lowers the ms50 Q (h 9.73 -> 8.74 um)} -body {
    set old $stack::gnd_rs_method
    set stack::gnd_rs_method exact
    set q1 [ms::q_factor [ms::rlgc 17.5 TopMetal2 Metal1 75e9] 75e9]
    set q2 [ms::q_factor [ms::rlgc 17.5 TopMetal2 M2M1 75e9] 75e9]
    set stack::gnd_rs_method $old
    expr {$q2 < $q1}
} -result 1

# ---- metal TCR (models/stack.tcl): the kit's parasitic-R TC1 on every own-model R, skin branches by a fit ----
test models-tcr-kit {sheet R follows the kit's Rparasitic TC1 3.53e-3 /K about 27 C (1.346 x at 125 C, 0.763 x at -40 C)} -body {
    set r27 [stack::rsheet Metal1]
    set stack::temp_c 125.0; set r125 [stack::rsheet Metal1]
    set stack::temp_c -40.0; set rm40 [stack::rsheet Metal1]
    set stack::temp_c 27.0
    list [format %.3f [expr {$r125 / $r27}]] [format %.3f [expr {$rm40 / $r27}]]
} -result {1.346 0.763}
test models-tcr-fit {tc_fit is exact (to its printed 5 digits) at tnom and both fit temperatures (ms50 R_ac), and R_ac rises slower than the DC R (skin effect)} -body {
    set tc [stack::tc_fit {dict get [ms::rlgc 17.5 TopMetal2 Metal1 75e9] R_ac}]
    regexp {tc1=(\S+) tc2=(\S+)} $tc -> t1 t2
    set ok {}
    foreach t {-40.0 125.0} {
        set stack::temp_c $t; set want [dict get [ms::rlgc 17.5 TopMetal2 Metal1 75e9] R_ac]
        set stack::temp_c 27.0; set r0 [dict get [ms::rlgc 17.5 TopMetal2 Metal1 75e9] R_ac]
        set dt [expr {$t - 27.0}]
        lappend ok [expr {[rel_err [expr {$r0 * (1.0 + $t1 * $dt + $t2 * $dt * $dt)}] $want] < 1e-4}]
    }
    lappend ok [expr {$t1 > 0 && $t1 < $stack::tc1_metal}]
} -result {1 1 1}
test models-tcr-every-r {every R and skin-branch L in the generated own-model library carries a temperature coefficient} -body {
    set bad {}
    foreach l [split [read_file [models::ensure]] \n] {
        if {[regexp {^(R|LX)\S*\s} $l] && ![string match *tc1=* $l]} { lappend bad $l }
    }
    lrange $bad 0 4
} -result {}
test models-tcr-ladder {quarter wave of ms50 in ngspice: S21 at -40 / 27 / 125 C within 0.02 dB of the hand loss of the model evaluated at that temperature} -body {
    set out {}
    foreach t {-40 27 125} {
        set stack::temp_c $t
        set hand [expr {-[ms::loss_db_per_mm [ms::rlgc 17.5 TopMetal2 Metal1 75e9] 75e9] * 0.5638}]
        set stack::temp_c 27.0
        set sim [res lines/qwave typ s21_db $t]
        lappend out [within $sim $hand 0.02]
    }
    set out
} -result {1 1 1}
