# Planted fault: the bank's ground bar and collector bands (Metal1) end 0.1 um further east, 0.125 um from the
# west ends of the base strips (M1.b: Metal1 space >= 0.18 um). Connectivity is unchanged; DRC must fail on M1.b.
fault_edit cells/swt/swt.mag.tcl {set x_gnd_east \[expr \{\$xd - 1\.2\}\]} {set x_gnd_east [expr {$xd - 1.1}]}
fault_check {tclsh flow/layout/layout.tcl swt && tclsh flow/layout/drc.tcl swt} {DRC FAIL swt:(.|\n)*M1\.b}
