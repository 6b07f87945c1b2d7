* lna2 -- CUSPRX LNA stage 2: differential cascode npn13G2, output matched to 100 ohm differential (issue #4).
* Pins: inp inn   differential input from the balun secondary (bal1 s1 s2); base DC comes through its centre tap
*       outp outn differential output (100 ohm differential load), DC-blocked
*       vcasc     cascode base bias (bias cell, about 1.8 V)
*       vcc       supply (2.4 V)
*       vss       ground
* Each side: Q2 (CE, Nx=nx2=6) under Q3 (common base, Nx=6) at 4.6 mA typ 27 C (2.7 / 6.6 mA at -40 / 125 C):
*   J = 13.8 mA/um2 (higher fT than Nx=8 at the same power: Nx 4/6/8 swept, 6 best, reports/lna.md).
*   VCE(Q2) = vcasc - VBE(Q3) ~ 0.92..0.99 V, VCE(Q3) = vcc - VE(Q3) ~ 1.25..1.36 V: both below 1.5 V at every
*   corner and temperature (frontend/op vce_max_v). OP1dB is set by the Q3 collector swing (it saturates at
*   VCE ~ 0.45 V): the 2.4 V supply (2.3 before issue #7, 2.2, 2.1 first) and the 2.6 ohm feed Rvf buy that swing.
* Output match per side (50 ohm of the 100 ohm differential load): shunt load line to an RF-grounded vcc feed,
*   series cmim to the output. cout 3.1 um lowers the collector load line a little (R_par = 50 (1 + (X_cout/50)^2)).
*   The load line is ms50 (Q 13.1 against ms70's 10.7: +0.3 dB at slow 125 C), 250 um with the wiring models'
*   output-node C (issue #7; 280 um ms70 before, when that C was not in the schematic).
* Cascode-node peaking line lcas (ms70, 80 um per side, Q2 collector -> Q3 emitter): resonates the cascode-node
*   capacitance, about +1.1 dB at slow 125 C. 90 -> 80 um in the metal-TCR retune (reports/lna.md): the peaking
*   raises the cold gain more than the hot gain; 80 um lowers the -40/27 C gain 0.3-0.4 dB for -0.05 dB at slow
*   125 C (gain drift) and lifts K at fast -40 C. It also raises fast/cold gain (K 6 -> 1.5 at fast) -- the bias cell's
*   beta sink takes that back at the fast corner (reports/lna.md, slow-gain fix).
* Drawn wiring (issue #7): every RF piece between a device pin and a line, pin or cap is an own model generated from
*   its drawn dims (models/wiring.tbl rows lna2_*, models/wiring.tcl: R from sheet R / via cuts, C over the plane
*   or the substrate); the layout draws each with the row's dims and the geometry check holds them to it, so the
*   schematic and the extracted layout describe one circuit. Wiring instances are written line/pin side first.
* Q2 emitter: straight to the plane through a Metal2 strap and a via1 field (the 5 um ms70 strap and its two
*   TopMetal2 stacks measured 1.2 ohm in series with a 5.4 ohm re: gone).
.subckt lna2 inp inn outp outn vcasc vcc vss lload=250u cout_w=3.1u cout_l=3.1u nx2=6 lcas=80u
* input: edge strip and base stack (balun secondary -> Q2 base)
XWinp inp bip vss lna2_in
XWibsp bip b2p vss lna2_ibs
XWinn inn bin vss lna2_in
XWibsn bin b2n vss lna2_ibs
XQ2p c2p b2p e2p vss npn13G2 Nx=nx2
XQ2n c2n b2n e2n vss npn13G2 Nx=nx2
XWe2gp vss e2gp vss lna2_e2g
XWe2p e2gp e2p vss lna2_e2
XWe2gn vss e2gn vss lna2_e2g
XWe2n e2gn e2n vss lna2_e2
* cascode node: Q2 collector via1 field + stack, peaking line, Q3 emitter stacks
XWc2sp cp c2kp vss lna2_cs
XWc2vp c2kp c2p vss lna2_cv
XWc2sn cn c2kn vss lna2_cs
XWc2vn c2kn c2n vss lna2_cv
Xlcp cp cpx vss ms70 l=lcas
Xlcn cn cnx vss ms70 l=lcas
XWe3sp cpx e3kp vss lna2_e3s
XWe3vp e3kp e3p vss lna2_e3v
XWe3sn cnx e3kn vss lna2_e3s
XWe3vn e3kn e3n vss lna2_e3v
XQ3p c3p b3p e3p vss npn13G2 Nx=nx2
XQ3n c3n b3n e3n vss npn13G2 Nx=nx2
* cascode base: each base's via1 field on the Metal2 bar; the bar's halves meet at vcx (RF ground: common to both
* sides; also sets the common-mode impedance) with a 26 ohm damping resistor from the bias line
XWbarp vcx b3kp vss lna2_bar
XWb3vp b3kp b3p vss lna2_b3v
XWbarn vcx b3kn vss lna2_bar
XWb3vn b3kn b3n vss lna2_b3v
XCcx vcx vss cap_cmim w=30u l=30u
XRcx vcx vcasc vss rppd w=10u l=1u
* output node: Q3 collector via1 field + stack + drop to the load line
XWopdp op c3sp vss lna2_opd
XWopjp op vss lna2_opj
XWc3sp c3sp c3kp vss lna2_cs
XWc3vp c3kp c3p vss lna2_cv
XWopdn on c3sn vss lna2_opd
XWopjn on vss lna2_opj
XWc3sn c3sn c3kn vss lna2_cs
XWc3vn c3kn c3n vss lna2_cv
* collector loads: shunt lines to the RF-grounded feed node vf, fed from vcc through 2.6 ohm rppd (LF damping;
* 5.2 ohm dropped 75 mV of Q3 headroom at 2 x 7 mA: halving it gave OP1dB +0.3..0.6 dB, K unchanged)
Xlp op vf vss ms50 l=lload
Xln on vf vss ms50 l=lload
XCvf vf vss cap_cmim w=30u l=30u
XRvf vf vcc vss rppd w=100u l=1u
* output DC blocks, part of the 50 ohm-per-side match: top plate strap + TopVia2 field in the drop, bottom plate
* stack and strip to the edge pin
XWcovp op cotp vss lna2_cov
XWcotp cotp copp vss lna2_cot
XCop copp cobp cap_cmim w=cout_w l=cout_l
XWoutp outp ovp vss lna2_out
XWovsp ovp cobp vss lna2_ovs
XWcovn on cotn vss lna2_cov
XWcotn cotn conn vss lna2_cot
XCon conn cobn cap_cmim w=cout_w l=cout_l
XWoutn outn ovn vss lna2_out
XWovsn ovn cobn vss lna2_ovs
.ends lna2
