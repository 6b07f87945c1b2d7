# Planted fault: the base resistors drawn 8 um long instead of the schematic's 7.5 um (same w). LVS must fail
# on the device size.
fault_edit cells/swt/swt.mag.tcl {rppd \{w 1u l 7\.5u\}} {rppd {w 1u l 8u}}
fault_check {tclsh flow/layout/layout.tcl swt && tclsh flow/layout/lvs.tcl swt} {LVS FAIL swt}
