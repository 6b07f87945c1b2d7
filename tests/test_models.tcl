# tests/test_models.tcl -- the ground surface resistance of the line models (models/stack.tcl, issue #7 QLOAD):
# the layered solution stack::rs_layered must meet its physical limits, and the default method must leave the
# signed-off line models unchanged.
source [root models microstrip.tcl]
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
