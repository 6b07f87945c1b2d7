# cells/bias/bias.mag.tcl -- layout of the LNA bias network (issue #7), generated at layout time from
# cells/bias/bias.spice by flow/layout/gen.tcl: one row of kit devices (PMOS fingers each in an nwell with n+
# ties), a Metal3 track per net above it. Every size (w, l, ng, Nx) is read from the netlist: retune there.
source [file join $::env(LAYOUT_FLOW) gen.tcl]
gen::block bias
