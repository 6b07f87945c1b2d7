# Planted fault (issue #7, wiring models): the stage-1 collector strip c1 drawn 6 um wide instead of the 3 um its
# own model (models/wiring.tbl lna1_c1d) says. The wiring geometry check (flow/layout/geom_wiring.tcl) must fail:
# the schematic's wiring C would no longer be the drawn one.
fault_edit cells/lna1/lna1.mag.tcl {(wire::strip Wc1d \$xc1 \$yc1 E)} {\1; rect metal7 $xc1 [expr {$yc1 - 3.0}] $E [expr {$yc1 + 3.0}]}
fault_check {tclsh flow/layout/layout.tcl lna1 && tclsh flow/layout/geom.tcl lna1} {XWc1d: width 6.000 um, model 3.0+ um}
