# lprobe.mag.tcl -- layout of the probe cell (coordinates in um, Q1 origin at 0,0). Sourced in Magic by
# flow/layout/layout.tcl with flow/layout/magic_lib.tcl. Netlist: lprobe.spice beside this file.
layout_begin lprobe
device Q1 npn13G2 {Nx 4} 0 0
device R1 rppd {w 0.5u l 10u} 142 -20
device C1 cmim {w 10u l 10u} 10 6
# vss: Metal1 bar left of Q1 with a substrate tap (pSD diffusion contact) under it
rect metal1 -8 -40 -4 10
rect psd -7.5 -3 -4.5 -1
rect psc -6.6 -2.6 -5.4 -1.4
# Q1 emitter (Metal2 over the emitters) to the vss bar
rect metal2 -6.5 -0.785 -0.925 0.77
rect via1 -6.5 -0.6 -5 0.6
# a: Q1 collector strip up, stacked to Metal5 = C1 bottom plate
rect metal1 2 1.46 4 12
via_stack 1 5 1 8 5 12
rect metal5 1 8 10 12
cell_port a metal1 2 3 4 5
# c1: C1 top plate (TopMetal1) out to the right, up to TopMetal2, start of L1
rect metal6 20 8 30 14
via_stack 6 7 24 8 30 14
set end [ms_line XL1 ms50 30 11 E 100]
ground_plane 30 -17.75 130 39.75
# b: line end down to Metal2, to R1's upper head
via_stack 2 7 130 8 136 14
rect metal2 130 8 145 14
rect metal2 141 -4 145 14
via_stack 1 2 141 -4 145 0
rect metal1 142.02 -9.9 142.48 -3
cell_port b metal2 141 -4 145 0
# nb: R1 lower head to Q1 base (Metal2 run under the ground plane's edge)
rect metal1 142.02 -24 142.48 -20.2
via_stack 1 2 141 -26 145 -22
rect metal2 1 -26 145 -22
via_stack 1 2 1 -26 5 -22
rect metal1 2 -22 4 -1.1
# ground plane to vss
rect metal1 -8 -40 40 -36
rect metal1 34 -40 40 -17.75
cell_port vss metal1 -8 -40 -4 -36
layout_end
