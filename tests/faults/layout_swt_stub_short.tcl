# Planted fault: both shorted stubs drawn a quarter short (165 um instead of the model's 220 um). The geometry
# check (drawn length vs the netlist's l=) must fail.
fault_edit cells/swt/swt.mag.tcl {set stub_um 220\.0} {set stub_um 165.0}
fault_check {tclsh flow/layout/layout.tcl swt && tclsh flow/layout/geom.tcl swt} {Xstub1: length 165.00 um, model 220.00 um}
