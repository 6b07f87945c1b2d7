* lna1 -- CUSPRX LNA stage 1: common-emitter npn13G2 with microstrip emitter degeneration (issue #4).
* Pins: in    RF input from the switch's receive throw (swt rf2, at 0 V DC through the switch stub); Cdc blocks it
*       c1    collector = RF output, to the balun primary hot end (bal1 p1)
*       pcold balun primary cold end: DC feed of the collector, RF-grounded here
*       vb1   base bias from the bias cell (1:nx1 mirror reference, PTAT-retargeted)
*       vdd   collector supply: the 1.2 V LV rail (VCE about 1.1 V; no dropping element, no wasted power)
*       vss   ground
* Device: Q1 Nx=4 (3.6 um total emitter length) at 2.2 mA typ 27 C (1.3 / 3.2 mA at -40 / 125 C):
*   J = 8.8 mA/um2, twice the NFmin density of the sizing release (4.2 mA/um2) where NFmin is only 0.1 dB higher
*   (1.95 vs 1.86 dB, cells/lna1/walk.tcl) but the available gain is 2 dB higher. Nx=8 (the sizing provisional
*   pick, Zopt ~ 50 ohm) was tried first: its larger output capacitance detunes the balun and the front-end lost
*   3 dB gain and 0.3 dB NF against Nx=4 with the same current (reports/lna.md).
* Emitter line ms70 l=le: degeneration for stability and to pull Gamma_opt and the gain circles together. 35 um
*   since the metal-TCR retune (reports/lna.md "Metal TCR retune": +0.14 dB at slow 125 C; the new bias starves the
*   cold stage 2, so K at fast -40 C stays 1.75; walk re-run: Cdc 7.5 um, lb 180 um); 40 um
*   since the issue-#7 gain retune (K at fast -40 C 1.56 with the new bias); 45 um
*   with the wiring models (issue #7: the walk's end point now weighs gain more, F_rest 12.5 dB); 35 um (55 um
*   before the slow-gain fix) earlier: stage-1 GA at D 9.5 -> 10.1 dB, NF at D 2.44 -> 2.48 dB; front-end K at
*   fast 1.5 (30 um drops it to 1.06, reports/lna.md).
* Input match = the walk of reports/lna.md (cells/lna1/walk.tcl computes it; do not hand-tune): pad (A) ->
*   switch (B) -> series Cdc (C) -> shunt bias stub to an RF ground (D). cdc_w/cdc_l and lb below are the
*   walk's output; tests/test_lna.tcl holds them equal to it.
* Drawn wiring (issue #7): every RF piece between a device pin and a line, pin or cap is an own model generated from
*   its drawn dims (models/wiring.tbl rows lna1_*, models/wiring.tcl: R from sheet R / via cuts, C over the plane
*   or the substrate); the layout draws each with the row's dims and the geometry check holds them to it, so the
*   schematic and the extracted layout describe one circuit. Wiring instances are written line/pin side first.
.subckt lna1 in c1 pcold vb1 vdd vss le=35u lb=182u cdc_w=7.3u cdc_l=7.3u nx1=4
* input edge: TopMetal2/TopMetal1 field, TopMetal1 strap to the DC block
XWiv in int vss lna1_iv
XWit int cdct vss lna1_it
* DC block, sized as a matching element (point B -> C): cap_cmim 1.5 fF/um2 (5.1 x 5.1 um = 39 fF); its bottom plate
* lands on the base stack at Metal5 (b1m)
XCdc cdct b1m cap_cmim w=cdc_w l=cdc_l
* bias network (point C -> D): shunt ms70 stub from the base stack's top (b1) to an RF-grounded feed node bb
XWbd b1 b1t vss lna1_bd
XWbsu b1t b1m vss lna1_bsu
XWbsl b1m b1q vss lna1_bsl
XWbm b1q vss lna1_bm
Xlb b1 bb vss ms70 l=lb
* RF ground of the stub end: 30 x 30 um cmim = 1.35 pF (|Z| 1.6 ohm at 75 GHz)
XCbb bb vss cap_cmim w=30u l=30u
* base feed resistor 520 ohm: damps the stub/decoupling tank at low frequency (RC network on the DC path);
* drop 4 uA x 520 = 2 mV, negligible against the mirror
XRbb bb vb1 vss rppd w=1u l=2u
* the amplifying device; its emitter (via2 fields and stacks, in parallel) and degeneration line to a ground stack
XQ1 c1q b1q e1q vss npn13G2 Nx=nx1
XWes1 e1 e1m vss lna1_es1
XWes2 e1 e1m vss lna1_es2
XWev1 e1m e1q vss lna1_ev1
XWev2 e1m e1q vss lna1_ev2
Xle e1 eg vss ms70 l=le
XWeg vss eg vss lna1_eg
* collector: Metal1 over the C strip, stack, TopMetal2 strip to the c1 pin (balun primary)
XWc1d c1 c1k vss lna1_c1d
XWcs c1k c1q vss lna1_cs
XWcm c1q vss lna1_cm
* collector feed at the balun primary cold end: RF ground + 26 ohm series rppd (LF damping, 60 mV drop at 2.2 mA)
XCpc pcold vss cap_cmim w=30u l=30u
XRpc pcold vdd vss rppd w=10u l=1u
.ends lna1
