# cells/lna1/lna1.mag.tcl -- layout of LNA stage 1 (issue #7), generated at layout time from
# cells/lna1/lna1.spice by flow/layout/gen.tcl: device row (Q1, Cdc, Cbb, Rbb, Cpc, Rpc), Metal3 net tracks,
# and the lines (bias stub Xlb, emitter degeneration Xle, ms70) as straight TopMetal2 strips of the netlist
# length over a slotted Metal1 ground, each end dropped to its net's track. Sizes and lengths come from the
# netlist (subckt defaults le, lb, cdc_w/l, nx1): retune there, never here.
source [file join $::env(LAYOUT_FLOW) gen.tcl]
gen::block lna1
