* lprobe -- layout-flow probe cell (not part of the front-end): one of each kit device and one line, to prove
* layout -> DRC -> LVS -> geometry -> PEX on a small cell (flow/layout, tests/test_layout.tcl).
.subckt lprobe a b vss
* Q1: HBT, collector on a, base fed through R1 from b
XQ1 a nb vss vss npn13G2 Nx=4
* R1: base resistor, 10 um x 0.5 um rppd
XR1 b nb vss rppd w=0.5e-6 l=10e-6
* C1: 10 x 10 um MIM coupling a (bottom plate, Metal5) to the line (top plate, TopMetal1)
XC1 c1 a cap_cmim w=10e-6 l=10e-6
* L1: 100 um of 50 ohm line from C1 to b
XL1 c1 b vss ms50 l=100e-6
.ends lprobe
