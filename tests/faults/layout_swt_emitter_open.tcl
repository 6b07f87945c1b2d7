# Planted fault: the emitter strap of one shunt HBT (bank 1, device 3) is left out of the switch layout, so its
# emitter floats instead of sitting on rf1. The sign-off LVS must fail.
fault_edit cells/swt/swt.mag.tcl {(\n\s*)rect metal2 \[expr \{\$xd-9\.5\}\] \$ey1 \$ex2 \$ey2} {\1if {!($k == 1 \&\& $i == 3)} { rect metal2 [expr {$xd-9.5}] $ey1 $ex2 $ey2 }}
fault_check {tclsh flow/layout/layout.tcl swt && tclsh flow/layout/lvs.tcl swt} {LVS FAIL swt}
