* cells/swt/swt.spice -- CUSPRX quarter-wave shunt SPDT switch (issue #3), schematic view.
* Topology (E-band paper, Fig. 2): common node rfc -> quarter-wave ms50 arm -> throw node rf1 / rf2; at each throw
* node a bank of reverse-saturated npn13G2 (collector to vss, emitter on the RF node, base fed from the control
* pin through its own rppd) and a shorted shunt stub that resonates the bank's off-state capacitance and is the DC
* ground of every RF node (rfc, rf1, rf2 all sit at 0 V DC).
*   v = 1 V: bank saturated, r_on ~ 2.4 ohm (3 ohm with layout) at the throw node; the quarter wave turns it into ~1.2 kohm at rfc:
*            that throw is blocked.      v = 0 V: bank off, C_off ~ 51 fF + ~50 fF layout C resonated by the stub.
*   Receive mode: v1 = 1 V, v2 = 0 V -> rfc -> rf2 (LNA) passes.
* DC blocks: none inside the cell (design call). The RF nodes are held at 0 V by the stubs; the LNA puts its own
* DC block after the switch (the switch is its first matching element) and the PA side must block its own DC.
* The RF pad at the common port is a separate cell (cells/swt/rfpad.spice) placed by the bench / top level.
* Sizing (reports/swt.md): 5 x npn13G2 Nx=10 per throw (r_on x C_off trade with the layout's C: the compact bank
* adds about 45-50 fF per throw (kpex), so 6 would overload the tank and 4 falls below 22 dB isolation post-layout),
* Rb = rppd 1 x 7.5 um = 2.0 kohm per device (260 ohm/sq x 7.5 sq + 2 x 35 ohm heads: 0.06 mA base current each).
* Stub and arm lengths are tuned on the POST-LAYOUT view (the extracted bank C is part of the tank): this schematic
* alone (no layout C) resonates at 90-100 GHz and is detuned at 75 GHz by design (reports/swt.md, "Schematic vs
* post-layout"). Trade-off plots by cells/swt/sweep.tcl.
*
* Line instances (the geometry check reads this block: instance  type  length_um  from  to)
*   Xarm1   ms50  460  rfc  a1    quarter-wave arm to the TX throw (563.8 um lambda/4 shortened by the T-junction
*                                and the residual bank/stub susceptance); drawn bent: centreline length, 1 mitred bend
*   Xarm2   ms50  460  rfc  a2    quarter-wave arm to the RX throw
*   Xstub1  ms36  180  s1   vss   shorted shunt stub at rf1 (resonates bank 1 C_off at 75 GHz, schematic; see reports/swt.md for the layout C)
*   Xstub2  ms36  180  s2   vss   shorted shunt stub at rf2 (resonates bank 2 C_off at 75 GHz, schematic; see reports/swt.md for the layout C)
*
* Ports: rfc = common node (after the pad), rf1 = TX throw, rf2 = RX/LNA throw, v1/v2 = control (0/1 V), vss.
.subckt swt rfc rf1 rf2 v1 v2 vss

* ---- throw 1 (rf1, control v1) ----
Xarm1  rfc a1 vss ms50 l=460u    ; quarter-wave arm (see block above), lands on the throw pad at a1
Xbk1   a1 s1 rf1 q1_1 q1_2 q1_3 q1_4 q1_5 vss bk5   ; drawn bank wiring (models/bank.tbl): pad, stacks, tab to the rf1 pin
Xstub1 s1 vss vss ms36 l=180u   ; shorted stub from the pad (s1): resonates bank C_off, DC ground of rf1
XCdec1 v1 vss cap_cmim w=20u l=20u ; 0.6 pF control-pin decoupling: bases see Rb to an RF ground
XQ1_1 vss b1_1 q1_1 vss npn13G2 Nx=10   ; shunt device 1/5: C=vss, B, E=q1_1 (its stack on the pad), substrate vss
XRb1_1 v1 b1_1 vss rppd w=1u l=7.5u  ; 2.0 kohm base feed of device 1
XQ1_2 vss b1_2 q1_2 vss npn13G2 Nx=10   ; shunt device 2/5: C=vss, B, E=q1_2 (its stack on the pad), substrate vss
XRb1_2 v1 b1_2 vss rppd w=1u l=7.5u  ; 2.0 kohm base feed of device 2
XQ1_3 vss b1_3 q1_3 vss npn13G2 Nx=10   ; shunt device 3/5: C=vss, B, E=q1_3 (its stack on the pad), substrate vss
XRb1_3 v1 b1_3 vss rppd w=1u l=7.5u  ; 2.0 kohm base feed of device 3
XQ1_4 vss b1_4 q1_4 vss npn13G2 Nx=10   ; shunt device 4/5: C=vss, B, E=q1_4 (its stack on the pad), substrate vss
XRb1_4 v1 b1_4 vss rppd w=1u l=7.5u  ; 2.0 kohm base feed of device 4
XQ1_5 vss b1_5 q1_5 vss npn13G2 Nx=10   ; shunt device 5/5: C=vss, B, E=q1_5 (its stack on the pad), substrate vss
XRb1_5 v1 b1_5 vss rppd w=1u l=7.5u  ; 2.0 kohm base feed of device 5

* ---- throw 2 (rf2, control v2) ----
Xarm2  rfc a2 vss ms50 l=460u    ; quarter-wave arm (see block above), lands on the throw pad at a2
Xbk2   a2 s2 rf2 q2_1 q2_2 q2_3 q2_4 q2_5 vss bk5   ; drawn bank wiring (models/bank.tbl): pad, stacks, tab to the rf2 pin
Xstub2 s2 vss vss ms36 l=180u   ; shorted stub from the pad (s2): resonates bank C_off, DC ground of rf2
XCdec2 v2 vss cap_cmim w=20u l=20u ; 0.6 pF control-pin decoupling: bases see Rb to an RF ground
XQ2_1 vss b2_1 q2_1 vss npn13G2 Nx=10   ; shunt device 1/5: C=vss, B, E=q2_1 (its stack on the pad), substrate vss
XRb2_1 v2 b2_1 vss rppd w=1u l=7.5u  ; 2.0 kohm base feed of device 1
XQ2_2 vss b2_2 q2_2 vss npn13G2 Nx=10   ; shunt device 2/5: C=vss, B, E=q2_2 (its stack on the pad), substrate vss
XRb2_2 v2 b2_2 vss rppd w=1u l=7.5u  ; 2.0 kohm base feed of device 2
XQ2_3 vss b2_3 q2_3 vss npn13G2 Nx=10   ; shunt device 3/5: C=vss, B, E=q2_3 (its stack on the pad), substrate vss
XRb2_3 v2 b2_3 vss rppd w=1u l=7.5u  ; 2.0 kohm base feed of device 3
XQ2_4 vss b2_4 q2_4 vss npn13G2 Nx=10   ; shunt device 4/5: C=vss, B, E=q2_4 (its stack on the pad), substrate vss
XRb2_4 v2 b2_4 vss rppd w=1u l=7.5u  ; 2.0 kohm base feed of device 4
XQ2_5 vss b2_5 q2_5 vss npn13G2 Nx=10   ; shunt device 5/5: C=vss, B, E=q2_5 (its stack on the pad), substrate vss
XRb2_5 v2 b2_5 vss rppd w=1u l=7.5u  ; 2.0 kohm base feed of device 5
.ends swt
