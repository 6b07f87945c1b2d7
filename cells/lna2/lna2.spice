* lna2 -- CUSPRX LNA stage 2: differential cascode npn13G2, output matched to 100 ohm differential (issue #4).
* Pins: inp inn   differential input from the balun secondary (bal1 s1 s2); base DC comes through its centre tap
*       outp outn differential output (100 ohm differential load), DC-blocked
*       vcasc     cascode base bias (bias cell, about 1.8 V)
*       vcc       supply (2.3 V)
*       vss       ground
* Each side: Q2 (CE, Nx=nx2=6) under Q3 (common base, Nx=6) at 4.8 mA typ 27 C (2.4 / 7.0 mA at -40 / 125 C):
*   J = 13.8 mA/um2 (higher fT than Nx=8 at the same power: Nx 4/6/8 swept, 6 best, reports/lna.md).
*   VCE(Q2) = vcasc - VBE(Q3) ~ 0.92..0.99 V, VCE(Q3) = vcc - VE(Q3) ~ 1.25..1.36 V: both below 1.5 V at every
*   corner and temperature (frontend/op vce_max_v). OP1dB is set by the Q3 collector swing (it saturates at
*   VCE ~ 0.45 V): the 2.3 V supply (2.2 before, 2.1 first) and the 2.6 ohm feed Rvf buy that swing.
* Output match per side (50 ohm of the 100 ohm differential load): shunt ms70 load line to an RF-grounded vcc
*   feed, series cmim to the output. cout 3.1 um (was 3.0) lowers the collector load line a little (R_par =
*   50 (1 + (X_cout/50)^2)): OP1dB +1 dB for -0.15 dB slow gain; lload 280 um re-centres it (reports/lna.md).
* Cascode-node peaking line lcas (ms70, 70 um per side, Q2 collector -> Q3 emitter): resonates the cascode-node
*   capacitance, about +1.2 dB at slow 125 C. It also raises fast/cold gain (K 6 -> 1.5 at fast) -- the bias cell's
*   beta sink takes that back at the fast corner (reports/lna.md, slow-gain fix).
* Emitter lines le2: 5 um (a stub of a connection): 20-40 um cost 2-7 dB of gain for < 1 dB of OP1dB.
.subckt lna2 inp inn outp outn vcasc vcc vss lload=280u cout_w=3.1u cout_l=3.1u le2=5u nx2=6 lcas=70u
XQ2p cp inp ep vss npn13G2 Nx=nx2
XQ2n cn inn en vss npn13G2 Nx=nx2
* emitter connection lines to ground (ms70 l=le2: the drawn strap from each emitter to the ground plane)
Xlep ep vss vss ms70 l=le2
Xlen en vss vss ms70 l=le2
Xlcp cp cpx vss ms70 l=lcas
Xlcn cn cnx vss ms70 l=lcas
XQ3p op vcx cpx vss npn13G2 Nx=nx2
XQ3n on vcx cnx vss npn13G2 Nx=nx2
* cascode base: RF ground (common to both sides; also sets the common-mode impedance) with a 26 ohm damping
* resistor from the bias line (RC network on the DC path)
XCcx vcx vss cap_cmim w=30u l=30u
XRcx vcx vcasc vss rppd w=10u l=1u
* collector loads: shunt lines to the RF-grounded feed node vf, fed from vcc through 2.6 ohm rppd (LF damping;
* 5.2 ohm dropped 75 mV of Q3 headroom at 2 x 7 mA: halving it gave OP1dB +0.3..0.6 dB, K unchanged)
Xlp op vf vss ms70 l=lload
Xln on vf vss ms70 l=lload
XCvf vf vss cap_cmim w=30u l=30u
XRvf vf vcc vss rppd w=100u l=1u
* output DC blocks, part of the 50 ohm-per-side match
XCop op outp cap_cmim w=cout_w l=cout_l
XCon on outn cap_cmim w=cout_w l=cout_l
.ends lna2
