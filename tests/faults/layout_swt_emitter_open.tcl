# Planted fault: the emitter stack of one shunt HBT (bank 1, device 3) is left out of the switch layout (no
# Via2 over its Metal2 emitter strip: the stack above it no longer reaches the strip), so its emitter floats
# instead of sitting on rf1. The sign-off LVS must fail.
fault_edit cells/swt/swt.mag.tcl {(\n\s*)(via_stack 2 3 \[expr \{\$xe-\$stack_half_um\}\][^\n]*)} {\1if {!($k == 1 \&\& $i == 3)} { \2 }}
fault_check {tclsh flow/layout/layout.tcl swt && tclsh flow/layout/lvs.tcl swt} {LVS FAIL swt}
