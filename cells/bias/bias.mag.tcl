# cells/bias/bias.mag.tcl -- layout of the LNA bias network (issue #7), generated at layout time from
# cells/bias/bias.spice by flow/layout/gen.tcl: one row of kit devices (PMOS fingers each in an nwell with n+
# ties), a Metal3 track per net above it. Every size (w, l, ng, Nx) is read from the netlist: retune there.
source [file join $::env(LAYOUT_FLOW) gen.tcl]
# the device row packed tighter than gen.tcl's default (gap 4 um): 1.5 um between device boxes keeps every Metal2
# column 1.2 um from its neighbours (gen::column checks it) and the row 395 um long instead of 437 um, so the
# block fits the front-end floor plan v2 beside the switch (DRC full deck 0, LVS match at 1.5 um, 2026-12-16)
set gen::gap_um 1.5
gen::block bias
