# cells/bias/bias.mag.tcl -- layout of the LNA bias network (issue #7), generated at layout time from
# cells/bias/bias.spice by flow/layout/gen.tcl: one row of kit devices (PMOS fingers each in an nwell with n+
# ties), a Metal3 track per net above it. Every size (w, l, ng, Nx) is read from the netlist: retune there.
source [file join $::env(LAYOUT_FLOW) gen.tcl]
# the device row packed tighter than gen.tcl's default (gap 4 um): 1.5 um between device boxes keeps every Metal2
# column 0.7 um clear of its neighbours (gen::column checks it), so the block fits the front-end floor plan
# beside the switch (DRC full deck 0, LVS match at 1.5 um, 2026-12-16)
set gen::gap_um 1.5
# DC distribution (issue #7 BGND, reports/layout.md "Bias DC distribution"): the block carries about 2.5 mA of
# mirror reference current (QR1 1:4, QR2 1:12) plus up to 3 mA of PTAT retarget current on vdd at fast 125 C. A 3 %
# collector-current error at 125 C is 1 mV of VBE (VT 34 mV), and 1 mV of PMOS source offset (gm/I about 10 /V)
# is 1 % of the retarget current, so every current path is held to a fraction of an ohm:
#   vss    the ground rail under the row (8 um Metal2 + Metal3); QR1/QR2 first in the row, at the rail's pin;
#   vcc    4 um track (Rf1/Rf2/Rd1 heads, about 2.7 mA);  vdd 6 um track (the PMOS mirror sources, up to 3 mA);
#   ts     Mt's source to its 260 ohm degeneration Rs (a few ohm there is a percent of the retarget current);
#   pd     the PMOS mirror's diode node (Mt's drain current into Mp0);
#   Kelvin the references' pins vb1/vb2 sense the diodes' bases, their feeds (Rf, Mp1/Mp2, QS) on own 3 um
#          tracks, the feeders next to the diodes (Mp2 at VSD 0.4 V loses ~0.15 % of its current per mV of feed
#          drop);
#   vdd, vcc and the feeds doubled on Metal4 + Metal5 (the PMOS mirror's sources span ~120 um: the track's own
#          gradient under 3 mA would be 2-3 mV from Mp0 to Mp2 on Metal3 alone; a Metal3 strap over the mirror
#          ties its sources just above the fingers).
set gen::rail_net vss
set gen::kelvin 1
set gen::feed_w_um 3.0
# qse / qbe: the emitter nets of the beta sink QS and the hot boost QB run into 1.1 / 0.5 um rppd (about 150 / 90
# ohm with heads): on 0.6 um tracks with single via cuts the extracted wiring added 80 ohm to Rqs (122 mV at the
# fast 125 C sink current: ic2 +22 %), so they get fat tracks and 3 x 3 cut columns like ts
set gen::net_width_um {vcc 4.0 vdd 6.0 ts 3.0 pd 1.6 qse 3.0 qbe 3.0}
set gen::double_nets {vdd vcc vb1.f vb2.f}
# the hot boost (QB, its emitter R Re and the vbb divider Rb1/Rb2) sets an exponential current from a 0.75 V base
# against ground, so it sits at the rail's pin, after the references (at the row's east end the rail sat 8 mV above
# the pin). Measured: moving it alone did not change the extracted hot currents (+22 % at fast 125 C); the cause was
# the 0.6 um emitter nets below (reports/signoff.md, "The extracted bias against its schematic").
set gen::near_pin {Rb1 Rb2 QB Re}
gen::block bias
