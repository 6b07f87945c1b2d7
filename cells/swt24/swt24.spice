* cells/swt24/swt24.spice -- CUSPRX 24 GHz variant: series-shunt CMOS SPDT T/R switch with floating-body and
* floating-gate bias resistors (next release of the brief; reference: 24 GHz LC-tuned T/R switch in 90 nm triple-well
* CMOS, /work/shared/references/002_87a0d220fe9e6214.txt). Schematic view. Sizing and figures: reports/swt24.md.
*
* Topology, per throw k (k = 1 TX, k = 2 RX):
*   rfc --[series stack: 3 x sg13_lv_nmos 600/0.13 um]-- rfk --[shunt stack: 3 x sg13_lv_nmos 300/0.13 um]-- vss
*   ck = 1.2 V selects throw k: it drives the gates of series stack k and of the shunt stack of the OTHER throw.
*   Receive state: c1 = 0 V, c2 = 1.2 V -> series 2 on, shunt 2 off, series 1 off, shunt 1 on (rf1 shorted).
* Every RF node (rfc, rf1, rf2) sits at 0 V DC through its shorted tuning stub; the gates swing 0 / 1.2 V, so an
* on device has VGS = 1.2 V and an off device VGS = 0 V (single 1.2 V control, as in the paper; no negative rail).
* LC tuning (own line models, no ideal L): the off series stack (C_off about 60 fF at rfc) and the off shunt stack
* (about 30 fF at the passing throw) are resonated at 24 GHz by shorted ms70 stubs: Xstc at rfc, Xst1 / Xst2 at the
* throw nodes. Hand length: w C Z0 tan(beta l) = 1 gives 0.5-0.6 of lambda/4(ms70, 24 GHz) = 1801 um; the lengths
* below are the typ sweep optimum (reports/swt24.md), which also absorb the on stack's junction capacitance.
* Stacking: an off device with AC-floating gate (Rg) and body (Rb) turns on when its share of the swing exceeds
* about 2 Vth; 3 in series triple the voltage it holds (+9.5 dB P1dB) at the same r_on x C_off (each device is 3x
* wider). Rg = Rb = 29 kohm (rppd 0.5 x 57 um; the paper uses 30 kohm): well above 1/(w C) of the gate (about 10 ohm)
* and of the junctions, so gate and body follow the channel at 24 GHz; DC time constant 29 k x 0.6 pF = 17 ns.
* Rd (29 kohm) holds the DC level of the inner stack nodes when the stack is off (no floating DC node).
*
* Floating body, triple well: SG13G2 offers an isolated NMOS (kit README) as an NMOS inside an "isolbox" (NBL + nwell
* ring), modelled by the isolbox subcircuit of diodes.lib, which only cornerDIO.lib loads; pdk/corners.tcl does not load
* cornerDIO.lib, so this view models the body node one can reach: the body pin of sg13_lv_nmos tied to vss through
* its own rppd (the brief's fallback). Consequence, measured (reports/swt24.md): this leaves out the P-well/NBL and
* NBL/substrate junction capacitances (about 0.97 and 0.18 fF/um2 in diodes.lib), i.e. an optimistic body impedance.
*
* Line instances (the geometry check reads this block: instance  type  length_um  from  to)
*   Xstc   ms70  900   rfc  vss   shorted stub at the common node: resonates the off series stack, DC ground of rfc
*   Xst1   ms70  1300  rf1  vss   shorted stub at rf1: resonates the off shunt stack of throw 1, DC ground of rf1
*   Xst2   ms70  1300  rf2  vss   shorted stub at rf2: resonates the off shunt stack of throw 2, DC ground of rf2
*
* Ports: rfc = antenna common node, rf1 = TX throw, rf2 = RX throw, c1 / c2 = control (0 / 1.2 V), vss.
.subckt swt24 rfc rf1 rf2 c1 c2 vss

Xstc rfc vss vss ms70 l=900u    ; common-node tuning stub (see block above)

* ---- throw 1 (rf1): series stack gated by c1, shunt stack gated by c2 ----
Xst1 rf1 vss vss ms70 l=1300u   ; throw tuning stub (see block above)
XCd1 c1 vss cap_cmim w=20u l=20u   ; 0.6 pF control-pin decoupling: each Rg ends on an RF ground
XMs1_1 rfc gs1_1 ns1_1 bs1_1 sg13_lv_nmos w=600u l=0.13u ng=120   ; series device 1/3, 120 fingers x 5 um
XRgs1_1 c1 gs1_1 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbs1_1 bs1_1 vss vss rppd w=0.5u l=57u   ; 29 kohm body resistor: floating body at RF
XRds1_1 ns1_1 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMs1_2 ns1_1 gs1_2 ns1_2 bs1_2 sg13_lv_nmos w=600u l=0.13u ng=120   ; series device 2/3, 120 fingers x 5 um
XRgs1_2 c1 gs1_2 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbs1_2 bs1_2 vss vss rppd w=0.5u l=57u   ; 29 kohm body resistor: floating body at RF
XRds1_2 ns1_2 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMs1_3 ns1_2 gs1_3 rf1 bs1_3 sg13_lv_nmos w=600u l=0.13u ng=120   ; series device 3/3, 120 fingers x 5 um
XRgs1_3 c1 gs1_3 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbs1_3 bs1_3 vss vss rppd w=0.5u l=57u   ; 29 kohm body resistor: floating body at RF
XMh1_1 rf1 gh1_1 nh1_1 bh1_1 sg13_lv_nmos w=300u l=0.13u ng=60   ; shunt device 1/3, 60 fingers x 5 um
XRgh1_1 c2 gh1_1 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbh1_1 bh1_1 vss vss rppd w=0.5u l=57u   ; 29 kohm body resistor: floating body at RF
XRdh1_1 nh1_1 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMh1_2 nh1_1 gh1_2 nh1_2 bh1_2 sg13_lv_nmos w=300u l=0.13u ng=60   ; shunt device 2/3, 60 fingers x 5 um
XRgh1_2 c2 gh1_2 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbh1_2 bh1_2 vss vss rppd w=0.5u l=57u   ; 29 kohm body resistor: floating body at RF
XRdh1_2 nh1_2 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMh1_3 nh1_2 gh1_3 vss bh1_3 sg13_lv_nmos w=300u l=0.13u ng=60   ; shunt device 3/3, 60 fingers x 5 um
XRgh1_3 c2 gh1_3 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbh1_3 bh1_3 vss vss rppd w=0.5u l=57u   ; 29 kohm body resistor: floating body at RF

* ---- throw 2 (rf2): series stack gated by c2, shunt stack gated by c1 ----
Xst2 rf2 vss vss ms70 l=1300u   ; throw tuning stub (see block above)
XCd2 c2 vss cap_cmim w=20u l=20u   ; 0.6 pF control-pin decoupling: each Rg ends on an RF ground
XMs2_1 rfc gs2_1 ns2_1 bs2_1 sg13_lv_nmos w=600u l=0.13u ng=120   ; series device 1/3, 120 fingers x 5 um
XRgs2_1 c2 gs2_1 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbs2_1 bs2_1 vss vss rppd w=0.5u l=57u   ; 29 kohm body resistor: floating body at RF
XRds2_1 ns2_1 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMs2_2 ns2_1 gs2_2 ns2_2 bs2_2 sg13_lv_nmos w=600u l=0.13u ng=120   ; series device 2/3, 120 fingers x 5 um
XRgs2_2 c2 gs2_2 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbs2_2 bs2_2 vss vss rppd w=0.5u l=57u   ; 29 kohm body resistor: floating body at RF
XRds2_2 ns2_2 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMs2_3 ns2_2 gs2_3 rf2 bs2_3 sg13_lv_nmos w=600u l=0.13u ng=120   ; series device 3/3, 120 fingers x 5 um
XRgs2_3 c2 gs2_3 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbs2_3 bs2_3 vss vss rppd w=0.5u l=57u   ; 29 kohm body resistor: floating body at RF
XMh2_1 rf2 gh2_1 nh2_1 bh2_1 sg13_lv_nmos w=300u l=0.13u ng=60   ; shunt device 1/3, 60 fingers x 5 um
XRgh2_1 c1 gh2_1 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbh2_1 bh2_1 vss vss rppd w=0.5u l=57u   ; 29 kohm body resistor: floating body at RF
XRdh2_1 nh2_1 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMh2_2 nh2_1 gh2_2 nh2_2 bh2_2 sg13_lv_nmos w=300u l=0.13u ng=60   ; shunt device 2/3, 60 fingers x 5 um
XRgh2_2 c1 gh2_2 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbh2_2 bh2_2 vss vss rppd w=0.5u l=57u   ; 29 kohm body resistor: floating body at RF
XRdh2_2 nh2_2 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMh2_3 nh2_2 gh2_3 vss bh2_3 sg13_lv_nmos w=300u l=0.13u ng=60   ; shunt device 3/3, 60 fingers x 5 um
XRgh2_3 c1 gh2_3 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbh2_3 bh2_3 vss vss rppd w=0.5u l=57u   ; 29 kohm body resistor: floating body at RF
.ends swt24
