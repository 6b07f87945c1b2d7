# Planted fault: the throw pads' tabs to the rf pins drawn 12 um wide instead of the 16 um that the bank-wiring
# model (models/bank.tbl bk5 tab_w) takes for their C and R. Connectivity is unchanged (LVS passes); the geometry
# check, which measures every field of the bank row in the GDS, must fail on the tab width.
fault_edit cells/swt/swt.mag.tcl {set tab_half_um 8\.0} {set tab_half_um 6.0}
fault_check {tclsh flow/layout/layout.tcl swt && tclsh flow/layout/geom.tcl swt} {Xbk1: tab_w 12\.000 um, model 16\.000 um}
