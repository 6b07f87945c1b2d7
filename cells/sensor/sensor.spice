* sensor -- delta-VBE PTAT temperature/process sensor (CUSPRX issue #5), npn13G2 + rppd + cap_cmim + LV MOS.
*
* Pins:  vdd   sensor supply, 1.2 V nominal (the LV MOS rail; every HBT VCE < 0.8 V here)
*        vss   ground
*        vptat PTAT output voltage, taken across R2 (source impedance about R2 = 104 kohm:
*              load it with a MOS gate or a high-impedance buffer only, > 10 Mohm for < 1 % gain error)
*
* PTAT transfer (typ, schematic, vdd = 1.2 V; cells/sensor/bench/temp.sp):
*   V(vptat) = G * nf*(k/q)*ln(N) * T,  N = 8 (emitter ratio Q2:Q1), G = R2/R1 = 10, nf = 1.018 (npn13G2 model)
*   hand:  nf*k/q*ln8 = 0.1825 mV/K, times G = 10 -> 1.825 mV/C; at 300.15 K -> 548 mV
*   sim:   547 mV at 27 C (545/549 mV slow/fast), slope 1.89 mV/C (1.88-1.90 over corners),
*          -40 C: 422 mV, 125 C: 734 mV; supply current 12.5-24.7 uA over corners and -40..125 C.
*   vdd sensitivity about 40 mV/V at vptat (2 C per 100 mV: PMOS lambda), so give it a regulated 1.2 V rail.
*   Do NOT power it from the 2.3-3.3 V LNA rail: LV MOS would see > 1.5 V and Q2 VCE = vdd - 0.5 V > 1.5 V.
* Curvature: the npn13G2 model's ideality drifts (tnf = 1.5e-4 /K), so dVBE = nf(T)*VT*ln8 bows by about 1 C
*   over -40..125 C against the end-point line; the two-point trim is therefore done at the two Chebyshev points
*   of the range (-15 C and 100 C), where a minimax line crosses the parabola: the residual halves (bench temp.sp).
*
* Loop: Q1 (1 unit, diode) and Q2 (8 units) share their base (vb). The PMOS mirror M1:M2 forces equal collector
*   currents, so VBE1 - VBE2 = nf*VT*ln8 = I*R1 -> I = nf*VT*ln8/R1 (PTAT, about 5.3 uA at 27 C).
*   M3 copies I into R2: vptat = I*R2 = (R2/R1)*nf*VT*ln8. Same rppd width for R1 and R2: their TC cancels.
*   Q2 collector is the M1 diode (vp = vdd - VSG, about 0.70 V): VCE(Q2) about 0.65 V, VCE(Q1) = VBE.
* Start-up: the loop has a zero-current state and a near-zero one (low beta of the HBTs at nA currents).
*   A current detector (MS4 copy of I vs MS5 weak sink) holds the kick MS3 on until the core carries I.
.subckt sensor vdd vss vptat
* ---- delta-VBE pair: Q1 one unit, Q2 eight units (common-centroid 3x3 in layout, Q1 in the centre) ----
XQ1  vb vb vss  vss npn13G2 Nx=1
* Q2 ratio units (a planted fault comments out b..h to make the ratio 1:1)
XQ2a vp vb e2 vss npn13G2 Nx=1
XQ2b vp vb e2 vss npn13G2 Nx=1
XQ2c vp vb e2 vss npn13G2 Nx=1
XQ2d vp vb e2 vss npn13G2 Nx=1
XQ2e vp vb e2 vss npn13G2 Nx=1
XQ2f vp vb e2 vss npn13G2 Nx=1
XQ2g vp vb e2 vss npn13G2 Nx=1
XQ2h vp vb e2 vss npn13G2 Nx=1
* R1: sets the PTAT current, 40 squares of rppd (260 ohm/sq typ) = 10.4 kohm -> I = 54.8 mV / 10.4 k = 5.3 uA
XR1 e2 vss vss rppd w=0.5u l=20u
* ---- PMOS mirror (long L for low lambda; W/L = 10/2 keeps VSG about 0.5 V so Q2 keeps VCE > 0.6 V) ----
XM1 vp vp vdd vdd sg13_lv_pmos w=10u l=2u ng=1
XM2 vb vp vdd vdd sg13_lv_pmos w=10u l=2u ng=1
* ---- output: M3 copies I into R2 (same width as R1, 10x its length: gain G = 10) ----
XM3 vptat vp vdd vdd sg13_lv_pmos w=10u l=2u ng=1
XR2 vptat vss vss rppd w=0.5u l=200u
* output filter (RF pick-up from the LNA, mirror noise): 20x20 um MIM, about 0.6 pF; with R2 pole about 2.5 MHz
XC1 vptat vss cap_cmim w=20u l=20u
* ---- start-up: a current detector, not a voltage one. MS4 copies the core current into sx against MS5, a
*      weak fixed sink (~0.5 uA, long L). Core off (or in the low-beta near-zero state, <~0.5 uA): MS5 wins,
*      sx low, the kick MS3 pours ~uA into vb, Q1/Q2 conduct, the mirrors lift. Core on (4-8 uA): MS4 wins,
*      sx sits near vdd, MS3 is off (VSG ~ tens of mV, long L for low leakage into vb at 125 C).
*      (A first version keyed on vb = VBE released too early: at -40 C typ it stuck at vb = 0.5 V, 0.4 uA.)
XMS4 sx vp vdd vdd sg13_lv_pmos w=10u l=2u ng=1
XMS5 sx vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1
XMS3 vb sx vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
.ends sensor
