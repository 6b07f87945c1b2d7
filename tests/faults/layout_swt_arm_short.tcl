# Planted fault: both bent arms (ms_path, one 90-degree mitred bend) drawn a quarter short in their east leg
# (centreline 360 um instead of the model's 480 um). The geometry check measures a bent line as the sum of its
# straight runs + w per bend and must fail on the length.
fault_edit cells/swt/swt.mag.tcl {set arm_um 480\.0} {set arm_um 360.0}
fault_check {tclsh flow/layout/layout.tcl swt && tclsh flow/layout/geom.tcl swt} {Xarm1: length 360.00 um, model 480.00 um}
