# Planted fault: both shorted stubs drawn a quarter short (180 um instead of the model's 240 um). The geometry
# check (drawn length vs the netlist's l=) must fail.
fault_edit cells/swt/swt.mag.tcl {set stub_um 240\.0} {set stub_um 180.0}
fault_check {tclsh flow/layout/layout.tcl swt && tclsh flow/layout/geom.tcl swt} {Xstub1: length 180.00 um, model 240.00 um}
