# SPDT switch (cells/swt): schematic (issue #3) and post-layout R+C

Quarter-wave shunt SPDT built from reverse-saturated npn13G2 (collector to vss, emitter on the RF node, base
fed at 0 V / 1 V through kit rppd), following Fig. 2 of the E-band paper. All figures below come from
`tclsh flow/run_all.tcl -only 'swt/*'`, then `tclsh flow/check.tcl -rows sw_il,sw_iso,sw_rl`. Plots come from
`make swt-sweep` (cells/swt/sweep.tcl).

## Circuit

| part | what | why |
|---|---|---|
| Xarm1, Xarm2 | ms50, 480 um, rfc -> rf1 / rf2 | The quarter-wave arms. 563.8 um is lambda/4 at 75 GHz; they are shortened to 480 um to absorb the pad C and the blocked arm's leftover susceptance at rfc. The worst-corner sweep chose 480. |
| XQk_1..6 | 6 x npn13G2 Nx=10 per throw | The shunt bank. On: r_on = 2.0 ohm. Off: C_off = 61 fF, R_off = 430 ohm (typ, bench dev.sp). |
| XRbk_i | rppd w=1 um l=7.5 um (2.0 kohm), one per device | Base feed. 0.06 mA per device when on. A higher Rb keeps the off-state Q but raises r_on: 2 k vs 1 k vs 4 k was swept. |
| Xstub1, Xstub2 | ms50, 220 um, shorted to vss | Tunes out the bank's C_off at 75 GHz. Hand length 217 um. It is also the DC ground of rf1, rf2 and rfc. |
| XCdec1, XCdec2 | cap_cmim 20 x 20 um (0.6 pF) | Decouples the control pins, so each base sees Rb into an RF ground. |
| rfpad | pad60 line section, 60 x 60 um TopMetal2 over Metal1 | Common-port pad. C = 16.9 fF (13.4 fF parallel plate + fringe), R_ac = 0.23 ohm, Q = 16.4. The kit's sg13g2_bondpad.lib is an empty placeholder, so the pad uses the project's own RLGC model (a new row in models/lines.tbl). |

- **DC blocks:** none inside the cell. This is a design call: the RF nodes sit at 0 V (grounded by the stubs),
  the LNA has its own DC block after the switch, and the PA must block its own DC.
- **Ideal elements:** none in swt.spice or rfpad.spice. A test enforces this: only npn13G2, rppd, cap_cmim and
  the own ms50/ms70/pad60 models are allowed.
- **Port order:** the sp bench uses port 1 = pad (RFin), port 2 = rf1 (TX), port 3 = rf2 (RX).
- **Receive state:** v1 = 1 V, v2 = 0 V.

## Spec rows at 75 GHz: worst over -40/27/125 C (checker output)

| row | brief | ours | E-band paper | typ | fast | slow | margin (worst) |
|---|---|---|---|---|---|---|---|
| sw_il, IL (dB) | <= 2.5 | <= 2.5 | 2.1 | 1.96 | 1.83 | 2.19 | 0.31 |
| sw_iso, isolation (dB) | >= 22 | >= 22 | 26 | 26.9 | 28.6 | 25.2 | 3.2 |
| sw_rl, return loss (dB) | >= 12 | >= 12 | 18 | 22.4 | 19.3 | 17.9 | 5.9 |

All three rows pass at every corner and temperature.

**Against the paper:** we beat its figures at typ and fast over the full temperature range (IL <= 1.96 dB,
isolation >= 26.9 dB, RL >= 19.3 dB). At the slow corner (hbt_wcs) we do not: IL is 2.11-2.19 dB and isolation
is 25.2-26.7 dB. Return loss beats the paper's 18 dB everywhere except slow 125 C, where it is 17.9 dB.

**Goal beyond the brief (IL <= 2.0 dB and isolation >= 26 dB at the worst corner): not met.** The worst corner
is slow at 125 C, with IL 2.19 dB and isolation 25.2 dB. The reason is the device, not the tuning:

- At hbt_wcs, r_on is +23 % (2.50 ohm), C_off is +11 % (68.5 fF) and R_off is -23 % (331 ohm) against typ.
- The worst-corner Pareto front from the sweep (5-8 devices, Rb 1-5 kohm, stub 160-300 um, arm 440-520 um) gives
  IL 2.33 dB when isolation is 26.2 dB, and IL 2.05 dB when isolation is 23.7 dB.
- Arms of ms70 (68.5 ohm), meant to raise the blocked impedance, break the return loss (< 10.5 dB).

The 6-device point was chosen to hold the paper's 26 dB isolation at typ across temperature, with 3 dB of
isolation margin and 0.3 dB of IL margin at the worst corner.

### Per corner and temperature (bench swt/sp, 75 GHz)

| corner | T (C) | IL (dB) | iso (dB) | RL worst (dB) | RL pad / rf1 / rf2 (dB) | IL min at (GHz) | RL > 10 dB band (GHz) |
|---|---|---|---|---|---|---|---|
| typ | -40 | 1.92 | 28.2 | 22.5 | 24.8 / 22.5 / 22.5 | 77 | 60-96 (36) |
| typ | 27 | 1.93 | 27.8 | 22.6 | 25.7 / 22.6 / 22.6 | 77 | 60-96 (36) |
| typ | 125 | 1.96 | 26.9 | 22.4 | 27.6 / 22.4 / 22.4 | 76 | 60-94 (34) |
| fast | -40 | 1.82 | 30.0 | 19.3 | 19.3 / 19.4 / 19.4 | 81 | 62-98 (36) |
| fast | 27 | 1.82 | 29.5 | 19.7 | 19.7 / 19.9 / 19.9 | 80 | 62-98 (36) |
| fast | 125 | 1.83 | 28.6 | 20.7 | 20.7 / 20.8 / 20.8 | 80 | 62-98 (36) |
| slow | -40 | 2.11 | 26.7 | 19.3 | 27.3 / 19.3 / 19.3 | 74 | 58-92 (34) |
| slow | 27 | 2.13 | 26.1 | 18.9 | 27.1 / 18.9 / 18.9 | 73 | 58-91 (33) |
| slow | 125 | 2.19 | 25.2 | 17.9 | 26.1 / 17.9 / 17.9 | 73 | 58-90 (32) |

**How rl_db is defined.** It is the worst return loss of the three ports, each taken in the state where that
port carries signal:

- pad: both states;
- rf2: the receive state;
- rf1: the transmit state.

In a reflective shunt switch the blocked throw is a short by design (|S22| is about 0 dB in the receive state).
The paper quotes its return losses the same way.

**Bandwidth (RL > 10 dB at pad and rf2):** 60-96 GHz (36 GHz) at typ, against the paper's 65-100 GHz.

**Mirror check:** with v1 and v2 swapped, the figures match within 0.02 dB. The test swt-mirror-* holds this at
all 9 corner/temperature points.

**Touchstone files:** build/sim/swt/sp/<view>_<corner>_T<temp>/sp_rx.s3p and sp_tx.s3p (RI format, 50 ohm,
1-150 GHz).

## Linearity, DC, device voltages

| corner | input P1dB (dBm) | small-signal gain in tran (dB) | r_on (ohm) | C_off (fF) | R_off (ohm) | bank + stub resonance (GHz) |
|---|---|---|---|---|---|---|
| typ | 18.5 | -2.02 | 2.04 | 61.5 | 430 | 74.0 |
| fast | 18.2 | -1.89 | 1.62 | 54.2 | 555 | 78.2 |
| slow | 18.8 | -2.24 | 2.50 | 68.5 | 331 | 70.5 |

**P1dB:**

- Method: a 75 GHz source into the pad, receive state, fundamental at rf2 by a one-bin DFT. The bench uses a
  0.4 ps step, 24 settling periods and 6 measured periods. A 0.15 ps, 60-period reference run gave +0.1 dB.
- Result: 18.2-18.8 dBm. The paper gives 16 dBm.
- What compresses first: the off bank at rf2. Its emitter swings about 1 V peak, so its junctions start to
  forward-bias.
- Side note: the transient's small-signal gain differs from the sp IL by 0.1-0.2 dB, depending on the time step.
  The 1 dB point is referred to the transient's own 0 dBm gain.

**DC (bench op, receive state):**

- Current: 0.22-0.66 mA from the 1 V control pin, i.e. **0.23-0.66 mW**. The paper's switch draws 12 mW.
- Why we can run this low: r_on saturates with base current. Per Nx=10 device, r_on is 12.2 ohm at Rb = 2 k
  and 9.0 ohm at Rb = 100 ohm. The lower Rb would cost 10x the base current, and R_off would drop from 2.6 k
  to 0.39 kohm.

**Device voltages:**

- Every HBT: VCE <= 2 mV. This is reverse saturation; both junctions are forward-biased.
- VBE and VBC max: 0.93 V at -40 C.
- The brief's limit is VCE < 1.5 V: met with 1.5 V of margin.
- **Caveat:** the npn13G2 VBIC fit covers VCE 0.4-2.0 V. A reverse-saturated switch runs outside that range, so
  the r_on and C_off figures are model extrapolations. They should be confirmed on silicon or against the
  kit's measured data when available.

## Hand analysis vs simulation (tests/test_swt.tcl)

| figure | hand | sim typ / fast / slow | tolerance |
|---|---|---|---|
| Stub resonance | w C_off Z0 tan(beta l) = 1, with ms50 Z0 49.95 ohm, eps_eff 3.142 and C_off from the dev bench: 74.4 / 78.6 / 71.0 GHz | 74.0 / 78.2 / 70.5 GHz | 2 % |
| Isolation | 20 log(Z0 / r_on) + arm loss (0.44 dB): 28.2 / 30.2 / 26.5 dB | 27.8 / 29.5 / 26.1 dB | 1.5 dB |
| IL | arm 0.44 dB + (off bank \|\| stub) shunt loss + blocked arm (Z0^2 / r_on) + pad (Q / wC): 1.69 / 1.51 / 1.93 dB | 1.93 / 1.82 / 2.13 dB | 0.4 dB |
| Stub length for 75 GHz | 217 um for 6 x 10.24 fF | 220 um chosen | - |

Notes:

- The IL gap (sim 0.2-0.3 dB above hand) is the reactive residue that the hand formula leaves out: the arms are
  shorter than lambda/4, and the stub resonance sits 1-4 GHz off 75 GHz.
- **Loss budget (typ):**

  | contributor | loss (dB) |
  |---|---|
  | off-bank R_off | 0.5 |
  | stub (Q about 12) | 0.5 |
  | arm | 0.44 |
  | pad | 0.1 |
  | blocked arm | 0.2 |

  The shunt tank at rf2 (R_par = 211 ohm) is the largest term.

## Trade-off and stub plots (cells/swt/sweep.tcl, typ 27 C)

![IL vs isolation](img/swt_tradeoff.png)

**IL vs isolation (devices per throw swept, stub retuned by hand for each count):**

| devices per throw | 2 | 3 | 4 | 5 | **6** | 7 | 8 | 10 |
|---|---|---|---|---|---|---|---|---|
| IL (dB) | 1.70 | 1.68 | 1.74 | 1.83 | **1.94** | 2.06 | 2.18 | 2.43 |
| iso (dB) | 19.6 | 22.5 | 24.6 | 26.3 | **27.7** | 28.9 | 29.9 | 31.6 |

![stub length vs centre frequency](img/swt_stub.png)

**Stub length vs centre frequency (IL minimum, rfc -> rf2):**

| stub (um) | 140 | 180 | 220 | 260 | 320 |
|---|---|---|---|---|---|
| IL minimum at (GHz) | 92 | 83 | 77 | 72 | 65 |

The hand resonance follows the sim within 3.5 GHz between 160 and 240 um. The IL minimum sits 2-3 GHz above the tank
resonance because of the arm and pad.

## Planted fault: stub shortened by a quarter (tests/faults/swt_stub_short.tcl)

Xstub2 goes from 220 to 165 um. At schematic level the switch is broadband enough that IL and isolation still
pass. The return loss does not:

| figure (worst over temperature) | typ | fast | slow |
|---|---|---|---|
| IL (dB) | 2.41 | 2.47 | 2.44 |
| iso (dB) | 26.0 | 27.5 | 24.5 |
| RL (dB) | **11.0** | **9.3** | 13.0 |
| IL minimum at (GHz) | 86 | 90 | 82 |

- The checker fails **sw_rl** at typ and fast. The recipe asserts exactly that row.
- IL comes within 0.03 dB of its limit at fast.
- At the slow corner alone the fault would pass every row. The primary catch stays the layout geometry check:
  drawn stub length against `l=` of Xstub2, which is listed in the comment block at the top of swt.spice (layout
  helper).

## Post-layout (klayout-pex R+C, lines re-inserted as own models): does NOT close

Sign-off route: `make pex-swt`, then `tclsh flow/run_all.tcl -view pex -only 'swt/*'` and
`tclsh flow/check.tcl -view pex -rows sw_il,sw_iso,sw_rl`. Worst over -40/27/125 C, 75 GHz, stubs 220 um, arms 480 um.

| row | brief / ours | sch typ / fast / slow | pex typ / fast / slow | margin sch | margin pex |
|---|---|---|---|---|---|
| sw_il (dB) | <= 2.5 | 1.96 / 1.83 / 2.19 | 4.20 / 3.73 / 4.69 | +0.31 | -2.19 |
| sw_iso (dB) | >= 22 | 26.9 / 28.6 / 25.2 | 21.3 / 22.5 / 20.0 | +3.2 | -1.95 |
| sw_rl (dB) | >= 12 | 22.4 / 19.3 / 17.9 | 5.13 / 5.80 / 4.62 | +5.9 | -7.38 |

The schematic passes. Post-layout fails IL and RL at every corner, and isolation at typ and slow (fast holds at
22.5 dB). Against the previous layout (IL
4.27 / 3.80 / 4.74, isolation 20.1 / 21.2 / 19.1, RL 5.28 / 5.93 / 4.77) two layout changes made here (below) gain
0.9-1.3 dB of isolation. IL improves by only 0.05-0.07 dB and RL gets 0.1-0.2 dB worse, because the stub is still
tuned to 57 GHz. The sign-off extraction is `flow/layout/pex.tcl swt` (5782 R, 4850 C, 1110 s). It gives the same figures as the
scratch extraction of the same geometry.

Post-layout per corner and temperature (bench swt/sp -view pex, 75 GHz, stubs 220 um):

| corner | T (C) | IL (dB) | iso (dB) | RL worst (dB) | IL min at (GHz) |
|---|---|---|---|---|---|
| typ | -40 | 4.06 | 22.1 | 5.3 | 57 |
| typ | 27 | 4.10 | 21.8 | 5.3 | 57 |
| typ | 125 | 4.20 | 21.3 | 5.1 | 56 |
| fast | -40 | 3.61 | 23.3 | 6.0 | 58 |
| fast | 27 | 3.65 | 23.0 | 5.9 | 58 |
| fast | 125 | 3.73 | 22.5 | 5.8 | 58 |
| slow | -40 | 4.51 | 21.0 | 4.8 | 55 |
| slow | 27 | 4.57 | 20.7 | 4.7 | 55 |
| slow | 125 | 4.69 | 20.0 | 4.6 | 55 |

### What the extraction adds (one throw, typ 27 C, bank + wiring without the lines, 1-port at the throw node)

| figure | schematic | post-layout, previous layout | post-layout, this layout |
|---|---|---|---|
| r_on (ohm), bank on | 2.03 | 3.95 | 3.47 |
| C_off (fF), bank off | 61.9 | 125.8 | 127.0 |
| R_off (ohm), bank off, parallel | 430 | 168 | 181 |

Where it comes from (kpex netlist, DC current injection and per-layer capacitance sums, previous layout):

| parasitic | value | where it comes from | under layout control? |
|---|---|---|---|
| C, emitter node to vss/Metal1 | 58 fF per throw | Metal2 emitter strips and M2..TM1 stacks 24 fF; TopMetal1 emitter bus (8 x 106 um) 14 fF; Metal1 emitter straps next to the collector/base straps 13 fF (inside the PCell); Metal3..5 of the stacks 9 fF | partly: about 20 fF is PCell-internal, 6 x Nx=10 |
| R, emitter side | 3.5 ohm per device, 0.86 ohm per bank | mostly single Via1 cuts of 9 ohm each (kpex) between the PCell's Metal1 emitter straps and its Metal2 strip; the bus adds about 0.27 ohm | no: inside the kit PCell |
| R, collector side, common | 1.5 ohm per bank | 1.06 ohm of slotted Metal1 plane (0.110 ohm/sq, 505 / 60 um) from the bank to the cell's one vss pin at rfc, plus 0.45 ohm of 10 um vss bus | yes (fixed in part here) |

The extra C doubles the tank's C, so the 220 um stub resonates at 57 GHz instead of 75 GHz (IL minimum at 55-58 GHz
post-layout). The emitter/collector resistance adds 1.4-1.9 ohm to r_on (isolation -3 dB) and lowers the off bank's
Q (R_off 430 -> 181 ohm, about +0.4 dB IL).

### Layout changes made (cells/swt/swt.mag.tcl; DRC 0, LVS match, geometry OK)

- Ground plane between the banks widened from 60 um to 200 um tall for |x| < 440 um: the plane from each bank to the
  vss pin falls from about 1.06 to about 0.4 ohm (0.28 ohm across the wide part + 0.14 ohm of 60 um plane at each end).
- Bank vss bus (Metal1) widened from 10 um to 20 um. It stays below the 30 um slot limit, and the planted M1.b fault
  still targets the same edge.
- Result (previous -> this layout, stubs 220 um, typ 27 C): r_on 3.95 -> 3.47 ohm, isolation 20.6 -> 21.8 dB.
- Cost: R+C extraction time 613 -> 992 s (kpex 2.5D runs on one core: `-threads` does not help). DRC time is
  unchanged (34-52 s).

### Why the stubs were not re-centred

- With the extracted parasitics, the post-layout optimum is about 130 um. At 130 um, post-layout gives (worst over
  temperature): IL 3.10 / 2.82 / 3.44 dB, isolation 22.4 / 23.6 / 21.2 dB, RL 14.0 / 16.0 / 12.0 dB
  (typ / fast / slow). IL still fails by 0.3-0.9 dB.
- At 130 um the schematic falls to IL 2.7 dB and RL 8.8 dB at typ (resonance at 92 GHz): it would then fail both
  views.
- Between the views, the schematic holds down to 190-200 um (fast RL 13.0 dB at 190 um). Post-layout gains almost
  nothing there (IL 3.7-3.8 dB typ).
- So no single stub length satisfies both views while the layout adds as much C as the devices have. The
  schematic (the design view the front-end uses) keeps 220 um.

### What would close it (layout-aware lumped estimate: schematic + C_par + R_e + R_c per throw, slow 27 C)

| devices | C_par (fF) | R_e + R_c (ohm) | stub (um) | IL (dB) | iso (dB) | RL (dB) |
|---|---|---|---|---|---|---|
| 6 | 60 | 0.8 + 1.7 (as extracted) | 130 | 2.86 (typ) | 21.3 (typ) | 16.2 (typ) |
| 6 | 30 | 0.3 + 0.3 | 160 | 2.49 | 24.3 | 16.9 |
| 5 | 30 | 0.3 + 0.3 | 160 | 2.37 | 23.1 | 19.6 |
| 5 | 45 | 0.3 + 0.3 | 140 | 2.46 | 23.0 | 19.0 |

The lumped estimate is about 0.1-0.3 dB optimistic against kpex, because the real parasitic C sits behind wiring R.
Closing the table post-layout therefore needs all of the following:

- Parasitic C below about 30 fF per throw. That means a bank in one tight row right at the line end, with the
  emitter strips strapped straight up to TopMetal2. It also means no TopMetal1 bus and no Metal2 extensions.
- Total series R below about 0.6 ohm.
- 5 devices, with the stub re-centred to about 160 um in both views.

The 3.5 ohm per device on the emitter side is kpex's 9 ohm per Via1 cut inside the kit npn13G2 PCell. Whether that
resistance is already inside the VBIC fit (i.e. double-counted here) must be settled against the kit's de-embedding
reference plane. If it is, the extracted r_on is pessimistic by up to 0.6 ohm.

### Flow issue found (flow/layout/pex.tcl: not changed, owned by the layout flow)

- **What the netlist does:** the re-inserted ms50 lines take their ground terminal from the cell's single ideal vss
  pin. The extracted banks, however, return through the extracted Metal1 plane to that pin's label (at rfc, about
  0.5 mm away).
- **Why that is wrong:** the RLGC model already contains the plane's return resistance (models/microstrip.tcl:
  R' = Rs_gnd / (w + 2h)), so the plane R between a bank and the pin is counted a second time. Physically, a shunt
  element at a line's end returns into the plane right under that end.
- **Evidence:** the result depends on where the vss label is drawn. Setting all vss wiring R to zero gives an upper
  bound on the effect (typ, 27 C): isolation goes from 20.6 to 23.4 dB on the previous layout and from 21.8 to
  23.4 dB on this one.
- **Fix (for the flow owner):** tie each line's ground terminal to the extracted plane node under each of its ends.
  Either label those points in the cut step (pex_cut.py) and use a 4-terminal line, or attach the lines' ground to
  the nearest extracted vss node.
- **Effect on this report:** the post-layout figures above keep the flow as it is. For this layout the plane
  between bank and pin is now about 0.4 ohm, so the figures are pessimistic on isolation by a few tenths of a dB
  (at most 1.6 dB). IL fails with or without that correction: 3.9 dB with vss R zeroed.

## Not done or left for others

- Views:
  - sp and p1db carry `views: sch pex`;
  - op reads internal base nodes (xsw.b<k>_<i>) and is sch only;
  - the pad stays the own line model in both views.
- No EM model of the T-junction at rfc: it is an ideal node joining two ms50 arms and the pad. The paper used
  AXIEM for this. Expect a few degrees of extra phase, which the 480 um arm length would re-absorb.
- The Metal1 ground under the 60 um pad must be slotted (Slt.c.M1); the model ignores the slots.
