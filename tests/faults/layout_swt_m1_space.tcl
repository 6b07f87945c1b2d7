# Planted fault: the bank's vss bus (Metal1) moved 2.25 um west, to 0.125 um from the end of the base strips
# (M1.b: Metal1 space >= 0.18 um). Connectivity is unchanged; DRC must fail on M1.b.
fault_edit cells/swt/swt.mag.tcl {rect metal1 \[expr \{\$xd\+20\.0\}\]} {rect metal1 [expr {$xd+17.75}]}
fault_check {tclsh flow/layout/layout.tcl swt && tclsh flow/layout/drc.tcl swt} {DRC FAIL swt:(.|\n)*M1\.b}
