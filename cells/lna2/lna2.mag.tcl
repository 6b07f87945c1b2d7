# cells/lna2/lna2.mag.tcl -- layout of LNA stage 2, the differential cascode (issue #7), generated at layout
# time from cells/lna2/lna2.spice by flow/layout/gen.tcl: device row, Metal3 net tracks, the lines (emitter
# straps Xlep/Xlen, output load lines Xlp/Xln, ms70) as TopMetal2 strips over a slotted Metal1 ground.
# Sizes and lengths come from the netlist (lload, cout_w/l, le2, nx2): retune there, never here.
source [file join $::env(LAYOUT_FLOW) gen.tcl]
gen::block lna2
