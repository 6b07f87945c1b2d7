* cells/swt24/swt24.spice -- CUSPRX 24 GHz variant: series-shunt CMOS SPDT T/R switch with floating gate, floating
* body and floating deep well: every NMOS sits in its own triple well (kit isolbox). Reference: 24 GHz LC-tuned T/R
* switch in 90 nm triple-well CMOS, /work/shared/references/002_87a0d220fe9e6214.txt. Schematic view.
* Sizing and figures: reports/swt24.md.
*
* Topology, per throw k (k = 1 TX, k = 2 RX):
*   rfc --[series stack: 3 x sg13_lv_nmos 300/0.13 um]-- rfk --[shunt stack: 3 x sg13_lv_nmos 100/0.13 um]-- vss
*   ck = 1.2 V selects throw k: it drives the gates of series stack k and of the shunt stack of the OTHER throw.
*   Receive state: c1 = 0 V, c2 = 1.2 V -> series 2 on, shunt 2 off, series 1 off, shunt 1 on (rf1 shorted).
* Every RF node (rfc, rf1, rf2) sits at 0 V DC through its shorted tuning stub; the gates swing 0 / 1.2 V, so an
* on device has VGS = 1.2 V and an off device VGS = 0 V (single 1.2 V control, as in the paper; no negative rail).
*
* Triple well (isolated NMOS): each device's body is the P-well (isosub) of an isolbox (diodes.lib via cornerDIO.lib:
* P-well/NBL junction 0.97 fF/um2 of inner area, NBL/substrate 0.07 fF/um2 + 0.47 fF/um of outer perimeter). As in
* the paper (Fig. 3) both wells float at RF: P-well through Rb (29 kohm to vss, DC 0 V) and NWell/NBL through Rw
* (29 kohm to the vnw pin). The body then sees the two junctions IN SERIES to the substrate (hand, 3.3 V reverse bias:
* 143 fF and 34 fF in series = 27 fF for a 300 um device, |Z| = 245 ohm at 24 GHz) instead of the P-well/NBL junction
* alone. vnw = 3.3 V (the die's I/O-level rail of the kit's 3.3 V thick-oxide devices; it feeds reverse-biased
* junctions only, nA of leakage): it keeps the NBL/substrate junction off under the bootstrapped NBL swing. At
* vnw = 1.2 V that junction conducts above about 19 dBm and the kit diode models stop the transient (reports/swt24.md);
* P-well/NBL sees 3.3 V + at most about 1 V of swing, far from its 9.7 V breakdown; no gate oxide sees vnw.
* Isolbox size, from the drawn device (kit KLayout PCell sg13_lv_nmos, 5 um fingers: Activ = 0.51 um x ng + 0.3 um
* long, 5.0 um wide, gate poly 0.18 um past Activ): P-well inner = (Activ + 2 x 1.0 um) in both directions, the
* 1.0 um holding the P+ well tie (0.3 um) + Activ space (0.21 um) + N+Activ to NWell ring space (about 0.31 um) +
* margin (assumption: the layout-rules PDF could not be read here; the DRC deck gives Act.b 0.21 um, LU.b 20 um);
* the isolbox outer w / l add its 1.05 um NWell ring each side (diodes.lib aw = (w - 2.1u)(l - 2.1u)):
*   w = 0.51 ng + 0.3 + 2.0 + 2.1 um,  l = 5.0 + 2.0 + 2.1 = 9.1 um   (300 um, ng 60: 35.0 x 9.1; 100 um: 14.6 x 9.1)
* LC tuning (own line models, no ideal L): shorted ms70 stubs resonate at 24 GHz the off series stack + the isolbox
* loading at rfc (Xstc) and the off shunt stack + isolboxes at each throw (Xst1 / Xst2); lengths are the typ sweep
* optimum (reports/swt24.md). Stacking: 3 devices with AC-floating gate and body hold about 3 x the voltage of one.
* Rg = Rb = Rw = 29 kohm (rppd 0.5 x 57 um; the paper uses 30 kohm); Rd holds the inner stack nodes' DC level.
*
* Line instances (the geometry check reads this block: instance  type  length_um  from  to)
*   Xstc   ms70  850   rfc  vss   shorted stub at the common node: resonates the off series stack, DC ground of rfc
*   Xst1   ms70  900   rf1  vss   shorted stub at rf1: resonates the off shunt stack of throw 1, DC ground of rf1
*   Xst2   ms70  900   rf2  vss   shorted stub at rf2: resonates the off shunt stack of throw 2, DC ground of rf2
*
* Ports: rfc = antenna common node, rf1 = TX throw, rf2 = RX throw, c1 / c2 = control (0 / 1.2 V),
*        vnw = deep-NWell (NBL) bias (3.3 V, leakage only), vss.
.subckt swt24 rfc rf1 rf2 c1 c2 vnw vss
Xstc rfc vss vss ms70 l=850u   ; tuning stub (see line block above)

* ---- throw 1 (rf1): series stack gated by c1, shunt stack gated by c2 ----
Xst1 rf1 vss vss ms70 l=900u   ; tuning stub (see line block above)
XCd1 c1 vss cap_cmim w=20u l=20u   ; 0.6 pF control-pin decoupling: each Rg ends on an RF ground
XMs1_1 rfc gs1_1 ns1_1 bs1_1 sg13_lv_nmos w=300u l=0.13u ng=60   ; series device (60 fingers x 5 um), body on its own isolbox
XRgs1_1 c1 gs1_1 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbs1_1 bs1_1 vss vss rppd w=0.5u l=57u   ; 29 kohm P-well (body) resistor: body floats at RF, DC 0 V
XIs1_1 bs1_1 ws1_1 vss isolbox w=35.00u l=9.10u   ; triple well of the series device: P-well / NBL / substrate junctions (box formula above)
XRws1_1 ws1_1 vnw vss rppd w=0.5u l=57u   ; 29 kohm NWell/NBL feed from vnw (3.3 V): NBL floats at RF, DC reverse-biases both junctions
XRds1_1 ns1_1 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMs1_2 ns1_1 gs1_2 ns1_2 bs1_2 sg13_lv_nmos w=300u l=0.13u ng=60   ; series device (60 fingers x 5 um), body on its own isolbox
XRgs1_2 c1 gs1_2 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbs1_2 bs1_2 vss vss rppd w=0.5u l=57u   ; 29 kohm P-well (body) resistor: body floats at RF, DC 0 V
XIs1_2 bs1_2 ws1_2 vss isolbox w=35.00u l=9.10u   ; triple well of the series device: P-well / NBL / substrate junctions (box formula above)
XRws1_2 ws1_2 vnw vss rppd w=0.5u l=57u   ; 29 kohm NWell/NBL feed from vnw (3.3 V): NBL floats at RF, DC reverse-biases both junctions
XRds1_2 ns1_2 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMs1_3 ns1_2 gs1_3 rf1 bs1_3 sg13_lv_nmos w=300u l=0.13u ng=60   ; series device (60 fingers x 5 um), body on its own isolbox
XRgs1_3 c1 gs1_3 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbs1_3 bs1_3 vss vss rppd w=0.5u l=57u   ; 29 kohm P-well (body) resistor: body floats at RF, DC 0 V
XIs1_3 bs1_3 ws1_3 vss isolbox w=35.00u l=9.10u   ; triple well of the series device: P-well / NBL / substrate junctions (box formula above)
XRws1_3 ws1_3 vnw vss rppd w=0.5u l=57u   ; 29 kohm NWell/NBL feed from vnw (3.3 V): NBL floats at RF, DC reverse-biases both junctions
XMh1_1 rf1 gh1_1 nh1_1 bh1_1 sg13_lv_nmos w=100u l=0.13u ng=20   ; shunt device (20 fingers x 5 um), body on its own isolbox
XRgh1_1 c2 gh1_1 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbh1_1 bh1_1 vss vss rppd w=0.5u l=57u   ; 29 kohm P-well (body) resistor: body floats at RF, DC 0 V
XIh1_1 bh1_1 wh1_1 vss isolbox w=14.60u l=9.10u   ; triple well of the shunt device (box formula above)
XRwh1_1 wh1_1 vnw vss rppd w=0.5u l=57u   ; 29 kohm NWell/NBL feed from vnw (3.3 V): NBL floats at RF, DC reverse-biases both junctions
XRdh1_1 nh1_1 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMh1_2 nh1_1 gh1_2 nh1_2 bh1_2 sg13_lv_nmos w=100u l=0.13u ng=20   ; shunt device (20 fingers x 5 um), body on its own isolbox
XRgh1_2 c2 gh1_2 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbh1_2 bh1_2 vss vss rppd w=0.5u l=57u   ; 29 kohm P-well (body) resistor: body floats at RF, DC 0 V
XIh1_2 bh1_2 wh1_2 vss isolbox w=14.60u l=9.10u   ; triple well of the shunt device (box formula above)
XRwh1_2 wh1_2 vnw vss rppd w=0.5u l=57u   ; 29 kohm NWell/NBL feed from vnw (3.3 V): NBL floats at RF, DC reverse-biases both junctions
XRdh1_2 nh1_2 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMh1_3 nh1_2 gh1_3 vss bh1_3 sg13_lv_nmos w=100u l=0.13u ng=20   ; shunt device (20 fingers x 5 um), body on its own isolbox
XRgh1_3 c2 gh1_3 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbh1_3 bh1_3 vss vss rppd w=0.5u l=57u   ; 29 kohm P-well (body) resistor: body floats at RF, DC 0 V
XIh1_3 bh1_3 wh1_3 vss isolbox w=14.60u l=9.10u   ; triple well of the shunt device (box formula above)
XRwh1_3 wh1_3 vnw vss rppd w=0.5u l=57u   ; 29 kohm NWell/NBL feed from vnw (3.3 V): NBL floats at RF, DC reverse-biases both junctions

* ---- throw 2 (rf2): series stack gated by c2, shunt stack gated by c1 ----
Xst2 rf2 vss vss ms70 l=900u   ; tuning stub (see line block above)
XCd2 c2 vss cap_cmim w=20u l=20u   ; 0.6 pF control-pin decoupling: each Rg ends on an RF ground
XMs2_1 rfc gs2_1 ns2_1 bs2_1 sg13_lv_nmos w=300u l=0.13u ng=60   ; series device (60 fingers x 5 um), body on its own isolbox
XRgs2_1 c2 gs2_1 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbs2_1 bs2_1 vss vss rppd w=0.5u l=57u   ; 29 kohm P-well (body) resistor: body floats at RF, DC 0 V
XIs2_1 bs2_1 ws2_1 vss isolbox w=35.00u l=9.10u   ; triple well of the series device: P-well / NBL / substrate junctions (box formula above)
XRws2_1 ws2_1 vnw vss rppd w=0.5u l=57u   ; 29 kohm NWell/NBL feed from vnw (3.3 V): NBL floats at RF, DC reverse-biases both junctions
XRds2_1 ns2_1 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMs2_2 ns2_1 gs2_2 ns2_2 bs2_2 sg13_lv_nmos w=300u l=0.13u ng=60   ; series device (60 fingers x 5 um), body on its own isolbox
XRgs2_2 c2 gs2_2 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbs2_2 bs2_2 vss vss rppd w=0.5u l=57u   ; 29 kohm P-well (body) resistor: body floats at RF, DC 0 V
XIs2_2 bs2_2 ws2_2 vss isolbox w=35.00u l=9.10u   ; triple well of the series device: P-well / NBL / substrate junctions (box formula above)
XRws2_2 ws2_2 vnw vss rppd w=0.5u l=57u   ; 29 kohm NWell/NBL feed from vnw (3.3 V): NBL floats at RF, DC reverse-biases both junctions
XRds2_2 ns2_2 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMs2_3 ns2_2 gs2_3 rf2 bs2_3 sg13_lv_nmos w=300u l=0.13u ng=60   ; series device (60 fingers x 5 um), body on its own isolbox
XRgs2_3 c2 gs2_3 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbs2_3 bs2_3 vss vss rppd w=0.5u l=57u   ; 29 kohm P-well (body) resistor: body floats at RF, DC 0 V
XIs2_3 bs2_3 ws2_3 vss isolbox w=35.00u l=9.10u   ; triple well of the series device: P-well / NBL / substrate junctions (box formula above)
XRws2_3 ws2_3 vnw vss rppd w=0.5u l=57u   ; 29 kohm NWell/NBL feed from vnw (3.3 V): NBL floats at RF, DC reverse-biases both junctions
XMh2_1 rf2 gh2_1 nh2_1 bh2_1 sg13_lv_nmos w=100u l=0.13u ng=20   ; shunt device (20 fingers x 5 um), body on its own isolbox
XRgh2_1 c1 gh2_1 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbh2_1 bh2_1 vss vss rppd w=0.5u l=57u   ; 29 kohm P-well (body) resistor: body floats at RF, DC 0 V
XIh2_1 bh2_1 wh2_1 vss isolbox w=14.60u l=9.10u   ; triple well of the shunt device (box formula above)
XRwh2_1 wh2_1 vnw vss rppd w=0.5u l=57u   ; 29 kohm NWell/NBL feed from vnw (3.3 V): NBL floats at RF, DC reverse-biases both junctions
XRdh2_1 nh2_1 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMh2_2 nh2_1 gh2_2 nh2_2 bh2_2 sg13_lv_nmos w=100u l=0.13u ng=20   ; shunt device (20 fingers x 5 um), body on its own isolbox
XRgh2_2 c1 gh2_2 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbh2_2 bh2_2 vss vss rppd w=0.5u l=57u   ; 29 kohm P-well (body) resistor: body floats at RF, DC 0 V
XIh2_2 bh2_2 wh2_2 vss isolbox w=14.60u l=9.10u   ; triple well of the shunt device (box formula above)
XRwh2_2 wh2_2 vnw vss rppd w=0.5u l=57u   ; 29 kohm NWell/NBL feed from vnw (3.3 V): NBL floats at RF, DC reverse-biases both junctions
XRdh2_2 nh2_2 vss vss rppd w=0.5u l=57u   ; 29 kohm DC hold of the inner stack node
XMh2_3 nh2_2 gh2_3 vss bh2_3 sg13_lv_nmos w=100u l=0.13u ng=20   ; shunt device (20 fingers x 5 um), body on its own isolbox
XRgh2_3 c1 gh2_3 vss rppd w=0.5u l=57u   ; 29 kohm gate feed: gate floats at RF
XRbh2_3 bh2_3 vss vss rppd w=0.5u l=57u   ; 29 kohm P-well (body) resistor: body floats at RF, DC 0 V
XIh2_3 bh2_3 wh2_3 vss isolbox w=14.60u l=9.10u   ; triple well of the shunt device (box formula above)
XRwh2_3 wh2_3 vnw vss rppd w=0.5u l=57u   ; 29 kohm NWell/NBL feed from vnw (3.3 V): NBL floats at RF, DC reverse-biases both junctions
.ends swt24
