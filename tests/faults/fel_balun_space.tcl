# Planted fault: the balun's winding spacing (ring opening and lead gap, both windings) drawn 1.0 um instead of
# the model's 6.0 um (models/balun.tbl bal1): below the hard minimum spacing of TopMetal2 (TM2.b) and
# TopMetal1 (TM1.b). DRC must fail on those rules, and the geometry check must fail on the modelled spacing
# (it holds the spacing itself: the deck's recommended TM2.bR does not fire in this deck version).
fault_edit cells/balun/balun.mag.tcl {set lead_gap_um \$spacing_um} {set lead_gap_um 1.0}
fault_check {tclsh flow/layout/layout.tcl balun && tclsh flow/layout/drc.tcl balun} {DRC FAIL balun:(.|\n)*TM[12]\.b}
fault_check {tclsh flow/layout/layout.tcl balun && tclsh flow/layout/geom_balun.tcl balun} {GEOM FAIL balun:(.|\n)*spacing 6\.000}
