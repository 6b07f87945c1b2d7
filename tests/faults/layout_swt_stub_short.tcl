# Planted fault: both shorted stubs drawn a quarter short (135 um instead of the model's 180 um). The geometry
# check (drawn length vs the netlist's l=) must fail.
fault_edit cells/swt/swt.mag.tcl {set stub_um 180\.0} {set stub_um 135.0}
fault_check {tclsh flow/layout/layout.tcl swt && tclsh flow/layout/geom.tcl swt} {Xstub1: length 135.00 um, model 180.00 um}
