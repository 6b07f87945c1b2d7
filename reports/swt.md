# SPDT switch (cells/swt): schematic (issue #3), layout and post-layout R+C (issue #6)

## Metal TCR (2026-12-16, branch wip-sw-tcr): the switch re-closed with the temperature coefficient of metal R

With the metal TCR in every own model and on every extracted R (wip-tcr, 638019c), the switch failed sw_il at slow
125 C in both views: sch 2.52 dB, pex 2.535 dB (limit 2.5; stubs 180 um, arms 460 um). A stub / arm retune alone
cannot close it: the schematic wants shorter stubs (optimum about 150 um, 2.41 dB), the extraction longer ones
(about 188 um, 2.525 dB), and at no common length do both pass. Three layout changes, each carried into the bank
model `bk5` (models/bank.tbl) and held to the GDS by the geometry check, now pass sw_il / sw_iso / sw_rl in BOTH
views at typ/fast/slow x -40/27/125 C, with the tuning unchanged (arms 460 um, stubs 180 um, one netlist):

| row | limit | sch typ / fast / slow (worst T) | pex typ / fast / slow (worst T) | margin sch | margin pex |
|---|---|---|---|---|---|
| sw_il (dB) | <= 2.5 | 2.17 / 1.97 / **2.44** | 2.29 / 2.17 / **2.48** | +0.057 | +0.019 |
| sw_iso (dB) | >= 22 | 24.3 / 25.8 / 22.8 | 24.8 / 26.4 / 23.2 | +0.77 | +1.22 |
| sw_rl (dB) | >= 12 | 16.1 / 20.0 / 13.5 | 19.2 / 16.9 / 18.1 | +1.46 | +4.93 |

**IL aim <= 2.45 dB at the worst point: met in the schematic (2.443 dB), NOT met post-layout (2.481 dB, 0.03 dB
short).** Worst point in both views: slow, 125 C. TX state (mirror) within 0.001 dB.

Per corner and temperature (bench swt/sp, 75 GHz; sch / pex; margin = distance to the limit):

| corner | T (C) | IL (dB) | IL margin | iso (dB) | iso margin | RL worst (dB) | RL margin | IL min at (GHz) |
|---|---|---|---|---|---|---|---|---|
| typ | -40 | 1.68 / 1.77 | +0.82 / +0.73 | 25.6 / 26.2 | +3.6 / +4.2 | 17.8 / 19.7 | +5.8 / +7.7 | 72 / 77 |
| typ | 27 | 1.88 / 1.98 | +0.62 / +0.52 | 25.1 / 25.7 | +3.1 / +3.7 | 17.1 / 19.6 | +5.1 / +7.6 | 72 / 77 |
| typ | 125 | 2.17 / 2.29 | +0.33 / +0.21 | 24.3 / 24.8 | +2.3 / +2.8 | 16.1 / 19.2 | +4.1 / +7.2 | 72 / 77 |
| fast | -40 | 1.50 / 1.68 | +1.00 / +0.82 | 27.1 / 27.8 | +5.1 / +5.8 | 22.5 / 16.9 | +10.5 / +4.9 | 75 / 80 |
| fast | 27 | 1.69 / 1.88 | +0.81 / +0.62 | 26.6 / 27.3 | +4.6 / +5.3 | 21.5 / 17.2 | +9.5 / +5.2 | 75 / 80 |
| fast | 125 | 1.97 / 2.17 | +0.53 / +0.33 | 25.8 / 26.4 | +3.8 / +4.4 | 20.0 / 17.6 | +8.0 / +5.6 | 75 / 79 |
| slow | -40 | 1.91 / 1.92 | +0.59 / +0.58 | 24.2 / 24.8 | +2.2 / +2.8 | 14.7 / 20.0 | +2.7 / +8.0 | 70 / 75 |
| slow | 27 | 2.12 / 2.15 | +0.38 / +0.35 | 23.7 / 24.2 | +1.7 / +2.2 | 14.2 / 19.3 | +2.2 / +7.3 | 70 / 75 |
| slow | 125 | **2.44 / 2.48** | **+0.06 / +0.02** | 22.8 / 23.2 | +0.8 / +1.2 | 13.5 / 18.1 | +1.5 / +6.1 | 70 / 75 |

(The 27 C rows of the older tables below were taken before the ground-R line-model correction (2deaebe) and are
0.2 dB higher than today's model gives at 27 C for the same circuit; TCR itself does nothing at 27 C, tnom.)

### What changed and why (cells/swt/swt.mag.tcl, models/bank.tbl; netlist and line lengths unchanged)

Where the post-layout dB went at slow 125 C (ablation of the extracted netlists at stub 180-185 um: AC power in
every extracted R, then each group's R / 1000 or its nodes tied to vss): all extracted R 0.15 dB, of which the passing bank's emitter stacks
0.06 dB (its off-state tank current flows through them), ground 0.06 dB (0.047 dB of it the stubs' shorted ends),
the blocked bank's stacks 0.02 dB. With TCR these R are 1.35 x at 125 C, which is why they now matter.

| change | what | effect at slow 125 C (sch / pex IL) |
|---|---|---|
| 1. shared stub ground pad | the two stub end pads (25 x 35 um each, 20 x 34 um stack) replaced by one 25 x 80 um TopMetal2 pad spanning both stub ends (each throw draws its half, they abut at y = 0), stacked to the plane over 20 x 79 um; stays < 30 um along the stubs (Slt.c on every metal) | short R 0.062 -> 0.039 ohm per stub (kpex); 0 / about -0.02 dB (the schematic's stub short is ideal) |
| 2. device column 5 um towards the stub | column centre 5 um from the arm landing towards the stub (`dev_shift_um`); the pad's outer end follows (pad_l 84.5 -> 79.5, arm_at 23 -> 18, stub_at 66.5 -> 61.5) | less pad (L and R) between stub and bank: -0.07 / 0.00 dB; isolation sch -0.25 dB (the arm lands 5 um off the column centre) |
| 3. wider emitter stacks | Via2 stays over the E strip; Via3..TopVia1 over a band 1 um wider, TopVia2 2.5 um wider: Metal3..Metal5 plates 3.555 um, TopMetal1 5.055 um across; cuts per device 66 / 95 / 95 Via2..Via4, 30 TopVia1, 8 TopVia2 (were 66 / 66 / 66, 10, 4) | stack R 0.904 -> 0.537 ohm per device (27 C), C +0.29 fF per device: -0.015 / -0.027 dB, isolation +0.25 / +0.2 dB |

Net at slow 125 C: sch 2.521 -> 2.443 dB, pex 2.535 -> 2.481 dB; isolation sch 22.80 -> 22.77, pex 22.94 -> 23.22.
Throw seen at the pin (cells/swt/throw_y.tcl, 27 C), sch / pex: typ r_on 2.78 + j0.56 / 2.57 - j0.25 ohm, C_off
101.7 / 104.8 fF, R_off 370 / 454 ohm; slow 3.31 + j0.45 / 3.11 - j0.37 ohm, 108.0 / 110.7 fF, 293 / 351 ohm.

### Tried, not taken (one line each; slow 125 C, IL sch / pex unless stated)

- Stub length alone (150-200 um): sch best 2.41 at 150 um, pex best 2.525 at 188 um; at 180 2.52 / 2.535: no common passing length.
- Arm length 430-520 um (with 165-195 um stubs): pex prefers 430-445, sch 470-490; the common worst point moves < 0.01 dB; 460 kept (pins stay).
- Stub landing 10-20 um nearer the bank (model only): sch -0.05..-0.12 dB at 180 um, but not drawable: a stub parallel to the arm needs 43.2 um centre to centre (8.75 + 2 h + 15).
- Shared stub ground pad 40 um long: 0.035 ohm (vs 0.039), DRC Slt.c.M1..TM2 (solid metal > 30 um): 25 um taken.
- Stacks one step wider still (Metal3..5 4.555 um, TopMetal1 6.055 um): sch +0.01 dB (the plate C wins over the cut R).
- Device column 10 um towards the stub: sch 2.39 dB but isolation 22.37 dB (margin 0.37); pex does not move (no pad L in an R+C extraction): not taken.
- Rb (rppd l 4.5 / 11 / 15 um) post-layout: +0.04 / -0.006 / +0.01 dB, isolation +0.6 / -0.6 / -1.2 dB.
- Ground limits post-layout (not a change): every vss node ideal 2.435 dB (-0.046), the stub-end node alone -0.032, the 17 line-end ground pins of pex_cut (small Metal1 squares w/2 into each strip) alone -0.014 dB (their crowding R, 0.025-0.06 ohm each): a flow convention, left as is, flagged to the lead.

**What would close the last 0.03 dB post-layout:** a lower-loss stub/arm cross-section (multi-layer ground, new line
type and geometry rules), or an L-aware extraction of the throw pad (the schematic, which has the pad's L, is at
2.44 dB; see "Why the views still differ").

### Views: agreement (stated tolerances of this cell, re-measured)

IL sch vs pex: within 0.04 dB at slow (the binding corner), 0.09-0.12 dB at typ, **0.18-0.20 dB at fast (above the
0.15 dB stated below; it was already 0.23 dB on wip-tcr before these changes)**: the schematic's pad inductance
(which the R+C extraction cannot see) puts its resonance at 70-75 GHz, the extraction's at 75-80 GHz. Isolation
within 0.4 / 0.5 / 0.6 dB (slow / typ / fast; the fast point is 0.1 dB over the 0.5 dB tolerance); RL >= 12 dB in both.

### Sign-off status (worktree /work/h-sw)

- DRC (kit full deck, density off): **0 errors** (55 s, -mp 3). LVS: **match** (5 s). Geometry: **OK**, 4 lines + 2
  banks, every bk5 field incl. the new stack widths and cut counts (2 s).
- Extraction: `make pex-swt NPROC=3` about 2 min wall (kpex 69-73 s, two runs): 22 devices, 4445 R, 5122 C, 4 lines.
- Faults (tclsh flow/fault.tcl, OMP_NUM_THREADS=3): layout_swt_emitter_open (recipe re-pointed at the new
  `via_stack 2 3` line: Via2 left out), layout_swt_stub_short, layout_swt_arm_short, layout_swt_bank_tab,
  layout_swt_rppd_length, layout_swt_m1_space, swt_stub_short: **all 7 caught**. Stub/arm lengths unchanged, so
  the length-encoding recipes are unchanged.
- tests: `tclsh tests/run.tcl -nosim -only test_swt.tcl` 43 passed, 0 failed.

### What the LNA's input match sees (for the lead's walk re-run, cells/lna1/walk.tcl)

The cell's outline, pins and line lengths are unchanged (rf2 still at (437.5, -68.5), TopMetal2 tab 16 x 20.5 um).
Changed: the bank wiring model bk5 (pad 79.5 um long, arm_at 18, stub_at 61.5, stacks as above) and the layout.
rf2 port at 75 GHz, receive state (v1 = 1 V, v2 = 0 V), pad port and rf1 in 50 ohm (sp_rx.s3p), schematic:

| corner (27 C) | S33 before (wip-tcr) | Z_rf2 before (ohm) | S33 now | Z_rf2 now (ohm) | S31 now |
|---|---|---|---|---|---|
| typ | -0.083 - j0.132 (-16.1 dB) | 41.0 - j11.1 | -0.076 - j0.117 (-17.1 dB) | 41.9 - j10.0 | -1.88 dB, -87.4 deg |
| fast | -0.062 - j0.077 (-20.1 dB) | 43.7 - j6.8 | -0.057 - j0.062 (-21.5 dB) | 44.2 - j5.5 | -1.69 dB, -83.8 deg |
| slow | -0.111 - j0.180 (-13.5 dB) | 37.7 - j14.2 | -0.102 - j0.165 (-14.2 dB) | 38.8 - j13.3 | -2.12 dB, -90.8 deg |

Post-layout now (27 C): typ S33 -0.098 + j0.037 (41.0 + j3.1 ohm), fast -0.099 + j0.095 (40.3 + j7.8 ohm), slow
-0.107 - j0.018 (40.3 - j1.5 ohm). The front-end schematic benches on the new switch (not re-walked; lna1/lna2/bias
untouched): fe_gain slow 125 C 19.53 -> 19.62 dB (still below 20, spec/known_open.txt), s11 slow 125 C -14.5 ->
-15.1 dB, NF slow 125 C 7.40 -> 7.35 dB, typ 27 C gain 27.60 -> 27.64 dB; K min fast -40 C 0.26 -> 0.29 (below 1
already on wip-tcr before this change; flagged, not investigated here).


Quarter-wave shunt SPDT built from reverse-saturated npn13G2 (collector to vss, emitter on the RF node, base
fed at 0 V / 1 V through kit rppd), following Fig. 2 of the E-band paper. Figures come from
`tclsh flow/run_all.tcl -only 'swt/*' [-view pex]`, then `tclsh flow/check.tcl [-view pex] -rows sw_il,sw_iso,sw_rl`.
Throw admittances (both views, same method): `tclsh cells/swt/throw_y.tcl -view sch|pex`.

**2026-12-16 (issue #6 closure): one circuit, two views.** The schematic now carries the bank's drawn wiring as an
own geometric model (`models/bank.tbl` row `bk5`, generated by `models/bank.tcl`, every field held to the GDS by the
geometry check), the bank is fed from its centre, the stubs are 30 um ms36 lines, and ONE tuning (arms 460 um, stubs
180 um) passes sw_il / sw_iso / sw_rl in BOTH views at typ/fast/slow and -40/27/125 C:

| row | brief / ours | E-band paper | sch typ / fast / slow (worst T) | pex typ / fast / slow (worst T) | margin sch | margin pex |
|---|---|---|---|---|---|---|
| sw_il (dB) | <= 2.5 | 2.1 | 2.18 / 1.96 / **2.46** | 2.29 / 2.18 / **2.47** | +0.04 | +0.03 |
| sw_iso (dB) | >= 22 | 26 | 24.5 / 26.0 / 22.9 | 24.6 / 26.2 / 23.1 | +0.9 | +1.1 |
| sw_rl (dB) | >= 12 | 18 | 15.3 / 18.9 / 12.8 | 18.0 / 16.0 / 18.3 | +0.8 | +4.0 |

Worst corner: slow at 125 C in both views. **The aim of >= 0.15 dB IL margin post-layout is not reached: 0.03 dB
(pex) / 0.04 dB (sch).** Against the paper: IL 2.46-2.47 vs 2.1 dB, isolation 22.9-23.1 vs 26 dB, RL 12.8-18.3 vs
18 dB at the worst corner; at typ 27 C IL 2.13 / 2.26, isolation 25.2 / 25.4, RL 15.8 / 18.2 (sch / pex). The loss
budget below says where the dB go and why line tuning and device re-trades do not buy the last 0.1 dB.

Previous states (for the record): 240 um stubs (sch passes, pex IL 2.9-3.3 / RL 6-7 dB); 150 um stubs (pex IL 2.55
at slow 125 C, sch resonates at 90-100 GHz and fails). Both were single-view tunings of two different circuits.

## Circuit

| part | what | why |
|---|---|---|
| Xarm1, Xarm2 | ms50, 460 um centreline (one mitred bend), rfc -> a1 / a2 (the arm's landing on the throw pad) | Quarter-wave arms (563.8 um lambda/4) shortened by the pad C at rfc; 440-480 um within 0.02 dB, 400 um -0.05..-0.1 dB, 360 um fails RL. |
| Xbk1, Xbk2 | bk5 (models/bank.tbl): a, s, rf pin t, device emitters q1..q5, vss | The drawn wiring of one throw (below). rf1 / rf2 (the cell pins) are the tab ends. |
| XQk_1..5 | 5 x npn13G2 Nx=10 per throw, emitters on q k_i | r_on 2.45 ohm, C_off 51.6 fF, R_off 515 ohm for the bare bank (typ, 27 C); with the wiring see "Throw". |
| XRbk_i | rppd w=1 um l=7.5 um (2.0 kohm), one per device | Base feed. 1 k / 4 k were tried: at slow 125 C IL moves by < 0.01 dB while isolation drops 0.6-1.2 dB (4 k). |
| Xstub1, Xstub2 | ms36 (TopMetal2 30 um over Metal1, Z0 36.2 ohm, Q 14.7), 180 um, from the pad's stub landing s to vss | Resonates bank + wiring C. ms36 instead of ms50 (Q 13.1): -0.04 dB at slow 125 C. |
| XCdec1, XCdec2 | cap_cmim 20 x 20 um | Control-pin decoupling. |
| rfpad | pad60 line section | Common-port pad (own RLGC model), unchanged. |

No ideal element in swt.spice or rfpad.spice (test swt-no-ideal-elements accepts kit devices, lines.tbl and bank.tbl
types only). Port order of bench sp: 1 = pad (RFin), 2 = rf1 (TX), 3 = rf2 (RX); receive state v1 = 1 V, v2 = 0 V.

## One circuit, two views: the bank-wiring model (models/bank.tbl, models/bank.tcl)

`.subckt bk5 a s t q1 q2 q3 q4 q5 vss`, generated from the drawn dims of the row (stack: models/stack.tcl, ITF):

| part | geometry (row field, drawn) | model | per throw |
|---|---|---|---|
| throw pad | TopMetal2 13.0 x 79.5 um (pad_w, pad_l; 84.5 before "Metal TCR") over the collector bands / Metal1 | line sections of the own RLGC microstrip (w 13 um: Z0 58.2 ohm, Q 12.1), cut at the arm (arm_at 18.0 um; 23.0 before), every device stack (dev_at 3.0, pitch 10.0) and the stub (stub_at 61.5; 66.5 before); open ends beyond | C 8.0 fF, L and skin-effect R along the pad |
| emitter stacks | Metal3..Metal5 3.555 x 10 um, TopMetal1 5.055 x 10 um; 66 / 95 / 95 Via2..Via4, 30 TopVia1, 8 TopVia2 cuts per device (before "Metal TCR": 2.155 / 3.555 um, 66 / 66 / 66, 10, 4) | R = sum RPV / cuts (0.537 ohm per device at 27 C; was 0.904); C Sakurai-Tamaru per plate over the substrate (2.58 fF per device; was 2.29), half at each end | 12.9 fF, 0.11 ohm |
| PCell E strip | Metal2 1.555 x 18.5 um (kit npn13G2 Nx=10 as generated) | Sakurai-Tamaru at the Metal2 height (1.98 fF per device) | 9.9 fF |
| PCell E straps | 10 x Metal1 0.70 x 1.555 um, 0.25 / 0.235 um from the PCell's C / B strips | Sakurai-Tamaru at the Metal1 height + sidewall plate C to the C and B strips (2.58 fF per device) | 12.9 fF |
| tab | TopMetal2 16 x 20.5 um to the rf pin, no plane under it | Sakurai-Tamaru over the substrate, R = Rs_ac l / w, pi | 2.8 fF, 0.13 ohm |

Every lumped C carries G = w C tan_d; the pad sections carry the line model's R and G. Geometry source of the PCell
parts: the kit's KLayout PCell output (build/layout/swt/devices/npn13G2_Nx_10.gds). Whether the kit's VBIC card
already holds part of that metal C is not documented; kpex extracts it, so the schematic carries it too. Taken to
ground (not to the base): the E-to-B metal C (kpex: about 1.2 fF per device, behind the 2 kohm base feed).

**Geometry check** (`flow/layout/geom.tcl` + `geom_bank.py`, run with the line check): pad width/length, arm / stub
landings, device count, positions and pitch, tab width/length, stack plates and cut counts on every device, the
PCell's strip and straps; lengths +-0.05 um, cuts exact. Planted mismatch `layout_swt_bank_tab` (tab 12 um wide):
`Xbk1: tab_w 12.000 um, model 16.000 um` -- caught. (While re-drawing, the check also caught the pad growing from
72.25 to 84.5 um when the stubs widened.)

**What each view puts on a throw** (cells/swt/throw_y.tcl: the cell without arms and stubs, seen at the rf pin, 75 GHz,
27 C; bare bank = the previous schematic without wiring):

| corner | bare bank r_on / C_off / R_off | sch (with bk5) r_on + jx / C_off / R_off | pex r_on + jx / C_off / R_off |
|---|---|---|---|
| typ | 2.45 / 51.6 fF / 515 | 2.83 + j0.41 / 99.9 fF / 364 | 2.65 - j0.25 / 103.0 fF / 430 |
| fast | 1.94 / 45.5 fF / 665 | 2.35 + j0.48 / 93.5 fF / 458 | 2.16 - j0.16 / 96.9 fF / 553 |
| slow | 3.00 / 57.4 fF / 397 | 3.36 + j0.30 / 106.1 fF / 289 | 3.19 - j0.37 / 108.9 fF / 335 |

Per-layer C on the throw node, model vs kpex (per throw, fF): straps 12.9 / 11.2, E strip 9.9 / 14.0, Metal3-5 6.4 /
10.3, TopMetal1 5.1 / 5.0, pad + tab 11.3 / 10.1, device-terminal pieces 0 / 2.0: total 45.5 / 53.0 (-14 %); seen at
the pin (above) the two views differ by 3 % in C because the model's pad inductance raises the apparent C.

**Why the views still differ, and by how much (stated tolerance).** The extraction is R+C only with DC sheet
resistance; the model's pad is a line section with L and skin-effect R. Two consequences: (1) in the on state the
pad's L between the arm landing and the outer devices adds +j0.3..0.5 ohm to r_on (pex: none); (2) the 43.5 um of pad
between the stub landing and the bank centre is series L in the tank: the schematic resonates 5-6 GHz lower
(IL minimum 70-75 GHz sch, 75-81 GHz pex) and its pad R adds tank loss. Diagnostic: with the pad's L and skin R
removed from bk5 (scratch library), sch vs pex at stub 180 um: IL 2.468 / 2.467 (slow 125 C), 2.284 / 2.261 (typ
27 C), 2.204 / 2.161 (fast -40 C); isolation within 0.2 dB; RL within 1.4 dB. So the model and the extraction
agree where they describe the same physics; the rest is the pad inductance the R+C extraction cannot see.
**Tolerance stated for this cell: IL within 0.15 dB (measured <= 0.14 dB at every corner/T), isolation within 0.5 dB
(<= 0.25 dB), RL both >= 12 dB (the tuning straddles the two resonances: RL differs by up to 5.5 dB).** The
schematic (with L) is the better description of the drawn pad; the pex rows are the sign-off rows of the table.

The stub is tuned ONCE at 180 um, between the two views' optima (sch best about 165 um: IL 2.38 at slow 125 C; pex
best about 185 um: 2.46). At 180 um both views have the same worst-case IL (2.46 / 2.47 dB).

## Post-layout and schematic, per corner and temperature (bench swt/sp, 75 GHz, stubs 180 um, arms 460 um)

| view | corner | T (C) | IL (dB) | iso (dB) | RL worst (dB) | RL pad / rf1 / rf2 (dB) | IL min at (GHz) | RL > 10 dB (GHz) |
|---|---|---|---|---|---|---|---|---|
| sch | typ | -40 | 2.11 | 25.6 | 16.1 | 20.9 / 16.1 / 16.1 | 72 | 60-84 |
| sch | typ | 27 | 2.13 | 25.2 | 15.8 | 20.5 / 15.8 / 15.8 | 72 | 59-84 |
| sch | typ | 125 | 2.18 | 24.5 | 15.3 | 19.8 / 15.3 / 15.3 | 72 | 59-83 |
| sch | fast | -40 | 1.91 | 27.0 | 19.9 | 26.1 / 19.9 / 19.9 | 75 | 61-88 |
| sch | fast | 27 | 1.93 | 26.7 | 19.5 | 25.6 / 19.5 / 19.5 | 75 | 61-87 |
| sch | fast | 125 | 1.96 | 26.0 | 18.9 | 24.6 / 18.9 / 18.9 | 74 | 61-87 |
| sch | slow | -40 | 2.36 | 24.2 | 13.6 | 17.8 / 13.6 / 13.6 | 70 | 58-81 |
| sch | slow | 27 | 2.39 | 23.8 | 13.3 | 17.5 / 13.3 / 13.3 | 70 | 58-80 |
| sch | slow | 125 | **2.46** | 22.9 | 12.8 | 16.9 / 12.8 / 12.8 | 70 | 58-79 |
| pex | typ | -40 | 2.25 | 25.8 | 18.0 | 20.8 / 18.0 / 18.0 | 78 | 66-90 |
| pex | typ | 27 | 2.26 | 25.4 | 18.2 | 21.3 / 18.3 / 18.2 | 78 | 66-90 |
| pex | typ | 125 | 2.29 | 24.6 | 18.6 | 22.4 / 18.7 / 18.6 | 78 | 66-89 |
| pex | fast | -40 | 2.16 | 27.3 | 16.0 | 17.4 / 16.0 / 16.0 | 81 | 68-93 |
| pex | fast | 27 | 2.17 | 26.9 | 16.2 | 17.6 / 16.2 / 16.2 | 80 | 68-92 |
| pex | fast | 125 | 2.18 | 26.1 | 16.6 | 18.3 / 16.6 / 16.7 | 80 | 68-92 |
| pex | slow | -40 | 2.40 | 24.4 | 18.4 | 25.0 / 18.4 / 18.4 | 76 | 65-87 |
| pex | slow | 27 | 2.42 | 24.0 | 18.4 | 25.8 / 18.4 / 18.4 | 76 | 65-87 |
| pex | slow | 125 | **2.47** | 23.1 | 18.3 | 27.4 / 18.3 / 18.3 | 75 | 65-86 |

Mirror (v1/v2 swapped) within 0.02 dB (tests swt-mirror-*). P1dB (27 C): sch 18.8 / 18.3 / 19.1 dBm, pex 18.9 / 18.5 /
19.2 dBm (typ / fast / slow; paper 16 dBm). DC from the control pin 0.18-0.55 mW (-40..125 C), every VCE <= 1.5 mV.
Touchstone: build/sim/swt/sp/<view>_<corner>_T<temp>/sp_rx.s3p, sp_tx.s3p.

## Margin at slow 125 C: where the dB go (issue #6 step 3)

Loss budget by ablation (schematic, slow 125 C, stub ms36, arms 460 um; each part made lossless in a scratch model
library, metal R / 1000 and tan_d 0, the IL drop is its share):

| part | share of IL (dB) | lever tried | result |
|---|---|---|---|
| both arms (ms50, Q 13.1): the receive arm's own loss + the blocked arm's loss turning r_on into a lower blocking impedance (alpha l Z0 = 2.4 ohm beside r_on 3.4) | 0.72 | shorter arms (400 / 430 um) | worse: -0.05..+0.09 dB, RL down; 460 um kept. No 50-ohm line with a better Q in this stack (TopMetal2 over Metal1 is the tallest; a lower ground only narrows the strip) |
| shorted stubs | 0.47 | ms36 (30 um, Q 14.7) instead of ms50 (Q 13.1) | **-0.04 dB** (taken) |
| throw pad (line sections) | 0.13 | centre-fed bank (arm on the bank centre) | taken: the end-fed pad put +j2.1 ohm in series with r_on (isolation -2..-4 dB in the schematic) |
| RF pad pad60 | 0.02 | - | - |
| rest: off banks' R_off (base network) and the blocked bank's r_on through the arm | 1.03 | Rb 1 k / 3 k / 4 k | IL at slow 125 C within +-0.01 dB, isolation -0.6 dB (3 k) / -1.2 dB (4 k): R_off rises, r_on rises, the two cancel at this corner |

Also tried and measured: stacks 7 um instead of 10 um with a 10 um pad and a 9 um tab (-7 fF per throw): -0.00 dB
(the higher via R eats the C saving, isolation -0.3 dB); devices 5 um closer to the stub: -0.035 dB IL for -0.25 dB
isolation (not taken: isolation margin); the pex view's own extra: its ground return (collector bands, bar, plane
to the ground pins, 0.03 ohm per bank) costs 0.06 dB (all vss nodes shorted: IL 2.40 instead of 2.46 at stub 185).
Hand numbers behind the budget (slow 125 C): tank G = 1/R_off(bank, about 3.7 mS) + w C / Q_stub (about 3.5 mS):
IL_tank = 20 log(1 + Z0 G / 2) = 1.4-1.5 dB of the 2.46 dB.

**What would close the last 0.1 dB (not done):** a lower-loss arm (the arms are the largest single share: a thicker
or double-layer ground under TopMetal2 would need a new line type with a multi-layer ground in models/microstrip.tcl
and its own DRC/geometry; about -0.1 dB per 10 % less line loss); or relaxing isolation to 22.0 dB at slow 125 C and
spending it on fewer or smaller devices. The temperature coefficient of the metal R is in neither view (no TCR in the
kit ITF): at 125 C the real line loss is higher than modelled.

## Hand analysis vs simulation (tests/test_swt.tcl, 27 C, dev bench at the arm landing e)

The hand stub resonance includes the throw pad: the stub sees the devices through 43.5 um of pad, a series
inductance L' lp; with N equal devices a pad segment carries the share of the devices beyond it, so its energy counts
with that share squared (lp_s = 35.5 um from the stub landing; the 4 um-equivalent inside the column is already in the
C_off measured at the bank centre and is taken out of it). IL is the ABCD cascade (pad, blocked arm, arm, tank G + jB
with that stub reactance); isolation 20 log(Z0 / r_on) + arm loss less the rfc mismatch.

| corner | r_on (ohm) | C_off (fF) | R_off (ohm) | stub + pad resonance hand / sim (GHz) | IL hand / sim (dB) | iso hand / sim (dB) |
|---|---|---|---|---|---|---|
| typ | 2.71 | 99.5 | 405 | 69.3 / 69.2 | 1.90 / 2.13 | 24.5 / 25.2 |
| fast | 2.22 | 93.1 | 514 | 71.4 / 71.4 | 1.65 / 1.93 | 26.5 / 26.7 |
| slow | 3.24 | 105.7 | 317 | 67.4 / 67.2 | 2.22 / 2.39 | 22.6 / 23.8 |

`tclsh tests/run.tcl -nosim -only test_swt.tcl`: 43 passed, 0 failed (tolerances: resonance 2 %, IL 0.4 dB, iso 1.5 dB).

## Layout (cells/swt/swt.mag.tcl)

![floor plan](img/layout_swt.png)

- **Box:** 467.5 x 240 um = **0.112 mm2** (was 0.117). Origin at the centre of the rfc pad.
- **Pins:** rfc west (TopMetal2 pad at 0, 0); rf1 (TX) east at (437.5, +68.5), rf2 (RX) east at (437.5, -68.5),
  TopMetal2 tabs; v1 north / v2 south (Metal2, x = 430.5-433.5); vss Metal1 on the west edge, the floor is the slotted plane.
  **The rf pins moved** from (454, +-70) to (437.5, +-68.5): the front-end top reads them from the GDS.
- **Arms:** 460 um, north/south from the rfc pad then east at y = +-68.5 um, landing on the throw pad at the bank
  centre. **Stubs:** ms36 at y = +-25 um (19.75 um gap to the arms, 20 um between the stubs), 180 um west to one
  shared 25 x 80 um ground pad under both stub ends, stacked to the plane over 20 x 79 um ("Metal TCR"; before: a
  25 um end pad per stub, flush with the strip on the arm side, 5 um wider on the other).
- **Bank:** 5 x npn13G2 Nx=10 in one column at 10 um pitch, centred 5 um from the arm towards the stub ("Metal TCR";
  before: centred on the arm), under a 13 x 79.5 um throw pad (84.5 before); each
  emitter goes up a 10 um via2..TopVia2 stack (1.825 um west of the strip's middle so that its TopMetal2 ends flush
  with the pad's east face: centred, it stood 0.23 um from the tab, TM2.b); collector bands and ground bar as before.
  The plane's slots no longer cut under the stub and MIM ground stacks (their Metal1 is repainted after the slots:
  V1.c/V1.c1 fired when the wider stubs moved a slot row under them).
- DRC 0 (full deck, density off, 60-90 s), LVS match (8-10 s), geometry OK: 4 lines + 2 banks (3 s).

## Bent lines (convention, also /work/brief/bent_lines.md)

- Drawn with `ms_path INST TYPE x y {DIR LEN ...}` (flow/layout/magic_lib.tcl, new proc; ms_line unchanged):
  legs of centreline length LEN (start -> corner point -> ... -> end), 90-degree bends only, each bend's outer
  corner mitred at 50 % (cut along the corner square's diagonal through the corner point), one polygon.
- **Model:** the RLGC model stays a straight line of the **centreline length** (sum of the legs).
- **Measured (flow/layout/geom.py):** from the GDS, each straight run up to its corner square (cross-section
  bisection to 1 nm, as before), plus w per bend; hints give only the start point and the sequence of directions.
  Spacing (>= 2 h) is held per straight run against every other TopMetal2, including the other runs of the same
  line (meander legs couple like neighbours). Ground coverage over runs + corner squares.
- **Tolerance / bend treatment:** a 50 % mitred bend on ms50 (w/h = 1.8) is counted at its centreline length.
  The optimum mitre at w/h = 1.8 is about 58 %; the residual of a 50 % mitre is a small excess C, of the order of
  1-2 um of equivalent line per bend at 75 GHz (an estimate, not EM-simulated). The arms carry one bend each; the
  post-layout arm sweep shows 0.01 dB per 10 um, so this is below the other uncertainties.
- **Faults:** layout_swt_stub_short (stubs 180 -> 135 um: `Xstub1: length 135.00 um, model 180.00 um`) and the
  layout_swt_arm_short (bent arms 460 -> 345 um: `Xarm1: length 345.00 um, model 460.00 um`) are caught.
  lna1 and lna2 geometry (straight ms70) still pass with the new geom.py (lengths 240/55 and 300/300 um exact).

## Ground end of the re-inserted lines (flow/layout/pex.tcl, pex_cut.py): fixed

- **Before:** each re-inserted ms50 line took its ground terminal from the cell's one vss pin; the extracted banks
  returned through the extracted plane to that pin. The plane R between a bank and the pin was counted twice (the
  RLGC R' already holds the return R).
- **Now:** pex_cut.py puts a small Metal1 pin labelled with the line's ground net (vss) on the plane under each
  end of each cut line (w/2 into the strip, on solid Metal1, searched around the slots). kpex makes every labelled
  pin of a net that net's node (checked: 17 plane nodes tie to `vss` in the switch netlist), so the line's ground
  terminal is the plane right under its ends, where the drawn line meets its ground. A bank's collector path to
  that point is the real plane / bar R (about 0.05-0.1 ohm here).
- pex.tcl now takes the strips to cut from geom.py's `measured.txt.strips` (runs + corner squares of bent lines,
  start/end points and directions) and re-measures if the GDS is newer than the measurement.

## Extraction speed (issue #6 step 1)

Full switch extraction now 80-110 s instead of 20-50 min (about 2 h on the shared machine for the reference run):
every via array of >= 50 um2 becomes one cut of the same total area in the extraction copy. Validation against a full
extraction of the same GDS (per-net C, throw r_on / C_off, sp rows): reports/layout.md "Extraction speed".

## Planted faults (switch)

| recipe | plant | check | result |
|---|---|---|---|
| layout_swt_emitter_open | emitter stack of bank 1 device 3 left out | LVS | caught |
| layout_swt_m1_space | ground bar / collector bands 0.1 um closer to the base strips | DRC M1.b | caught |
| layout_swt_rppd_length | rppd 8 um | LVS | caught |
| layout_swt_stub_short | stubs 180 -> 135 um (a quarter) | geometry | caught (`Xstub1: length 135.00 um, model 180.00 um`) |
| layout_swt_arm_short | arms 460 -> 345 um | geometry | caught (`Xarm1: length 345.00 um, model 460.00 um`) |
| layout_swt_bank_tab (new) | tabs 12 um wide, model 16 um | geometry (bank model) | caught (`Xbk1: tab_w 12.000 um, model 16.000 um`) |
| swt_stub_short (schematic) | Xstub2 180 -> 90 um (halved) | sw_rl (and sw_il) | caught |

The schematic recipe was "shortened by a quarter" before; at 135 um the schematic passes every row (IL <= 2.37 dB,
RL >= 12.8 dB: the IL minimum moves from 70 to about 78 GHz inside a > 20 GHz RL band), so a quarter is not a
spec-level fault of this switch. The brief's fault "stub shortened by a quarter: the geometry check fails" is the
layout recipe.

## Front-end on the new switch schematic (schematic benches, not retuned; the lead re-runs the walk)

`tclsh flow/run_all.tcl -only 'frontend/*'` before (commit 2e60c19) and after, 27 C unless stated:

| figure | typ before / after | fast before / after | slow before / after |
|---|---|---|---|
| fe_gain, sp (dB) | 27.41 / 26.29 | 31.07 / 29.78 | 22.19 / 21.23 |
| fe_gain worst over T (dB) | 25.51 / 24.55 | 29.27 / 28.09 | 20.36 / **19.46** (125 C) |
| fe_nf (dB) | 5.83 / 6.18 | 4.98 / 5.38 | 6.91 / 7.27 |
| s11 (dB) | -9.26 / -7.50 | -5.92 / -5.49 | -12.05 / -9.13 |
| K min | 4.23 / 4.72 | 2.30 / 2.59 (-40 C: 1.29 / 1.50) | 7.98 / 8.80 |
| gain drift -40..125 C (dB) | 1.90 / 1.75 | 1.80 / 1.68 | 1.83 / 1.77 |
| op1dB (dBm) | 3.83 / 3.90 | 3.65 / 3.70 | 2.54 / 2.53 |

The switch schematic now loses 0.25 dB more at 75 GHz and its rf2 output impedance is the drawn one; the LNA's input
match was walked on the old one. **fe_gain fails at slow 125 C (19.46 dB < 20)**: listed in spec/known_open.txt
for the lead's walk re-run.

## What is left

- IL margin at slow 125 C is 0.03 dB (pex) / 0.04 dB (sch), not the 0.15 dB aimed at; the budget above says where
  it would come from (arm loss first).
- The views differ by the pad's inductance and skin-effect R (model has them, the R+C extraction cannot); the stub is
  tuned between the two optima. An EM or L-aware extraction of the throw pad would settle which resonance is real.
- The rfc junction pad (25 x 25 um TopMetal2, kpex 5.6 fF) is in the extraction but not in a schematic model; the
  mitred bends and the T-junction have no EM model (estimates in "Bent lines").
- cells/swt/sweep.tcl (trade-off plots) still plots the schematic without bank wiring for other device counts (extra
  devices share the last tap of bk5); the plots in reports/img are from before the model.
- Metal TCR is in neither view.
- For the lead (files this helper may not edit): `make test` ends 206 passed, 2 failed, both consequences of the
  switch netlist: `lna-op-bench-current` (run `tclsh cells/frontend/gen_op.tcl`: op.sp reads the switch HBTs'
  emitters, now on the bank model's q nodes) and `lna-walk-is-the-match` (the walk on the new switch gives Cdc
  6.0 um, lb 231 um; lna1.spice has 5.1 / 238). After the walk re-run, fe_gain should be re-checked and its
  spec/known_open.txt line removed if it passes.

## History: previous designs (schematic only; kept for the sizing argument)

### Spec rows at 75 GHz, 6 devices, 220 um stubs (previous design, schematic)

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

### Linearity, DC, device voltages (previous 6-device design, schematic; post-layout P1dB/DC of the new design above)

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

### Hand analysis vs simulation, previous 6-device design (current table: under Post-layout)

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

### Trade-off and stub plots (cells/swt/sweep.tcl, typ 27 C, schematic, re-run 2026-12 with the 480 um arms)

![IL vs isolation](img/swt_tradeoff.png)

**IL vs isolation (devices per throw swept, stub retuned by hand for each count to resonate the devices' own C_off;
schematic, no layout C):**

| devices per throw | 2 | 3 | 4 | **5** | 6 | 7 | 8 | 10 |
|---|---|---|---|---|---|---|---|---|
| hand stub (um) | 401 | 338 | 287 | **247** | 216 | 191 | 171 | 140 |
| IL (dB) | 1.70 | 1.69 | 1.75 | **1.84** | 1.94 | 2.06 | 2.18 | 2.43 |
| iso (dB) | 19.5 | 22.5 | 24.6 | **26.3** | 27.7 | 28.9 | 29.9 | 31.6 |

Why 5 devices now: the layout adds about 9 fF per device that the stub must also resonate (post-layout C_off
102 fF for 5 devices). 6 devices would put about 120 fF on the node (stub about 125 um, lower tank Q, more IL);
4 devices give 24.6 dB schematic isolation and, from the lumped layout-aware estimate, about 21 dB post-layout
(r_on + 0.5 ohm): below 22 dB. Post-layout worst-corner isolation with 5 is 22.5 dB.

![stub length vs centre frequency](img/swt_stub.png)

**Stub length vs centre frequency (schematic, 5 devices, IL minimum rfc -> rf2):**

| stub (um) | 140 | 160 | 180 | 200 | 220 | 240 | 260 | 300 |
|---|---|---|---|---|---|---|---|---|
| IL minimum at (GHz), sim | 98 | 92 | 88 | 84 | 81 | 78 | 76 | 72 |
| hand resonance (GHz) | 103.5 | 96.1 | 90.0 | 84.8 | 80.3 | 76.3 | 72.8 | 66.9 |

Post-layout, the signed-off 150 um stub puts the IL minimum at 73-78 GHz (the extracted C about doubles the tank C).

