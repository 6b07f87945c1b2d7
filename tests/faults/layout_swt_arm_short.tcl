# Planted fault: both bent arms (ms_path, one 90-degree mitred bend) drawn a quarter short in their east leg
# (centreline 345 um instead of the model's 460 um). The geometry check measures a bent line as the sum of its
# straight runs + w per bend and must fail on the length.
fault_edit cells/swt/swt.mag.tcl {set arm_um 460\.0} {set arm_um 345.0}
fault_check {tclsh flow/layout/layout.tcl swt && tclsh flow/layout/geom.tcl swt} {Xarm1: length 345.00 um, model 460.00 um}
