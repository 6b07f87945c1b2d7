# SPDT switch (cells/swt): schematic (issue #3), layout and post-layout R+C (issue #6)

Quarter-wave shunt SPDT built from reverse-saturated npn13G2 (collector to vss, emitter on the RF node, base
fed at 0 V / 1 V through kit rppd), following Fig. 2 of the E-band paper. Figures come from
`tclsh flow/run_all.tcl -only 'swt/*' [-view pex]`, then `tclsh flow/check.tcl [-view pex] -rows sw_il,sw_iso,sw_rl`.
Plots come from `make swt-sweep` (cells/swt/sweep.tcl).

**2026-12 re-layout:** 5 devices per throw (was 6), arms 480 um (bent), compact bank under the throw pad, box
486 x 240 um = 0.117 mm2 (was 1105 x 415 = 0.459 mm2). **Committed stubs: 240 um, the schematic's tuning, drawn
the same in the layout** (lead decision, below). Schematic (5 devices, 240 um, worst over -40/27/125 C):
IL 1.88 / 1.78 / 2.06 dB, isolation 25.4 / 27.1 / 23.8 dB, RL 22.3 / 18.1 / 22.2 dB (typ / fast / slow): all pass,
and the front-end walk and benches are built on it (reports/lna.md).

The layout adds ~45-50 fF per throw to the bank (table below), so the laid-out switch with 240 um stubs is tuned
low. The layout helper measured a **post-layout-tuned variant (stubs 150 um)**: pex IL 2.33 / 2.18 / 2.55 dB,
isolation 24.0 / 25.5 / 22.5, RL 19.4 / 18.6 / 16.9 (the tables below are that variant) -- but then the schematic
view resonates at 90-100 GHz, fails IL/RL, and drags the whole front-end's schematic chain (walk, drift at fast:
3.4 dB) off a circuit that is not the one drawn. No single stub length serves both views. Why 240 um is committed:
the schematic must describe the drawn circuit for every downstream block; the fix is to put the bank's layout C
into the schematic as an own geometric model (throw pad as a line section, the bank's strap/stack C) and then
re-tune both views to one stub near 150 um -- open under issue #6. The post-layout figures of the committed 240 um
switch are in reports/corners_pex.md (pex view) once `make signoff` has run.

## Circuit

| part | what | why |
|---|---|---|
| Xarm1, Xarm2 | ms50, 480 um centreline (one mitred 90-degree bend), rfc -> rf1 / rf2 | The quarter-wave arms, 563.8 um lambda/4 shortened to absorb the pad C and the blocked arm's leftover susceptance. Post-layout sweep (below): 440-480 um within 0.02 dB. |
| XQk_1..5 | 5 x npn13G2 Nx=10 per throw | The shunt bank. Schematic: r_on 2.44 ohm, C_off 51.1 fF, R_off 515 ohm (typ, bench dev.sp). With the layout (kpex, one bank): r_on 2.95 ohm, C_off 102 fF, R_off 395 ohm. |
| XRbk_i | rppd w=1 um l=7.5 um (2.0 kohm), one per device | Base feed (unchanged). |
| Xstub1, Xstub2 | ms50, 240 um, shorted to vss | Resonates the bank's schematic C_off at 75 GHz (the 150 um post-layout-tuned variant resonates bank + layout C, about 45 fF per throw). Also the DC ground of rf1, rf2, rfc. |
| XCdec1, XCdec2 | cap_cmim 20 x 20 um (0.6 pF) | Control-pin decoupling. |
| rfpad | pad60 line section | Common-port pad (own RLGC model), unchanged. |

- **DC blocks:** none inside the cell (unchanged design call).
- **Ideal elements:** none in swt.spice or rfpad.spice (test swt-no-ideal-elements).
- **Port order:** sp bench port 1 = pad (RFin), port 2 = rf1 (TX), port 3 = rf2 (RX). Receive state v1 = 1 V, v2 = 0 V.

## Post-layout (klayout-pex R+C, lines re-inserted as own models): the 150 um post-layout-tuned variant

Route: `tclsh flow/layout/layout.tcl swt`, `drc.tcl`, `lvs.tcl`, `geom.tcl`, `pex.tcl swt`, then
`tclsh flow/run_all.tcl -view pex -only 'swt/*'` and `tclsh flow/check.tcl -view pex -rows sw_il,sw_iso,sw_rl`.
DRC: 0 errors (full deck, density off). LVS: match. Geometry: 4 lines within +-1 um (two of them bent).
Extraction: 5813 R, 5640 C, 22 kit devices.

Worst over -40/27/125 C, 75 GHz:

| row | brief / ours | sch typ / fast / slow | pex typ / fast / slow | margin sch | margin pex |
|---|---|---|---|---|---|
| sw_il (dB) | <= 2.5 | 3.05 / 3.17 / 2.99 | 2.33 / 2.18 / **2.55** | -0.67 | **-0.05** (slow 125 C only) |
| sw_iso (dB) | >= 22 | 24.9 / 26.6 / 22.3 | 24.0 / 25.5 / 22.5 | +0.3 | +0.5 |
| sw_rl (dB) | >= 12 | 6.9 / 6.1 / 7.8 | 19.4 / 18.6 / 16.9 | -5.9 | +4.9 |

Previous layout (6 devices, 220 um stubs, post-layout): IL 4.20 / 3.73 / 4.69, isolation 21.3 / 22.5 / 20.0,
RL 5.1 / 5.8 / 4.6.

Post-layout per corner and temperature (bench swt/sp -view pex):

| corner | T (C) | IL (dB) | iso (dB) | RL worst (dB) | RL pad / rf1 / rf2 (dB) | IL min at (GHz) | RL > 10 dB band (GHz) |
|---|---|---|---|---|---|---|---|
| typ | -40 | 2.28 | 25.1 | 19.5 | 22.2 / 19.5 / 19.5 | 75 | 25 |
| typ | 27 | 2.30 | 24.7 | 19.5 | 22.7 / 19.5 / 19.5 | 75 | 25 |
| typ | 125 | 2.33 | 24.0 | 19.4 | 23.8 / 19.4 / 19.4 | 75 | 24 |
| fast | -40 | 2.15 | 26.5 | 18.6 | 18.6 / 18.7 / 18.7 | 78 | 26 |
| fast | 27 | 2.16 | 26.2 | 18.9 | 18.9 / 18.9 / 18.9 | 78 | 26 |
| fast | 125 | 2.18 | 25.5 | 19.3 | 19.6 / 19.4 / 19.3 | 77 | 25 |
| slow | -40 | 2.47 | 23.8 | 17.6 | 25.5 / 17.6 / 17.6 | 73 | 24 |
| slow | 27 | 2.50 | 23.3 | 17.4 | 26.1 / 17.4 / 17.4 | 73 | 23 |
| slow | 125 | **2.55** | 22.5 | 16.9 | 27.0 / 16.9 / 17.0 | 73 | 22 |

Post-layout P1dB (27 C): 18.9 / 18.5 / 19.3 dBm (typ / fast / slow); DC 0.30-0.33 mW; VCE <= 1.3 mV.

**Line-length re-tune on the extracted netlist** (the lines are re-inserted models, so their l= can be varied on
the same extraction; slow corner, worst over temperature): stub 140-160 um x arm 400-520 um gives IL 2.53-2.67 dB;
the best points (stub 145-150, arm 440) give IL 2.53 dB, isolation 22.4-22.5 dB, RL 16-17 dB. **Line tuning
cannot close the last 0.05 dB**; it needs less layout C or R at the bank (see "What is left").

### Schematic vs post-layout: one circuit, two views

Per throw the layout adds about 45-50 fF to the bank's 51 fF (kpex, one bank alone, typ):

| layout C on the throw node (fF, kpex 2.5D, bank window) | full-length emitter stacks (first try) | 9 um stacks (signed off) |
|---|---|---|
| Metal2 (the PCell's emitter strip over its own C/B Metal1, plus stack) | 12.9 | about 11 |
| TopMetal2 (throw pad over the collector bands, its fringe to the plane) | 9.5 | about 8.4 |
| Metal1 (PCell emitter straps next to its C/B strips) | 8.1 | 8.1 |
| Metal3..TopMetal1 (emitter stacks) | 20.9 | about 8 |
| total C_off post-layout (sch 51.6) | 116 | 102 |
| r_on post-layout (sch 2.44 ohm) | 2.81 | 2.95 (4 um stacks: 3.17) |

About 20 fF of this is inside the kit PCell (Metal1 straps, Metal2 strip) and cannot be laid out away. With 45 fF
of extra C no single stub length serves both views (lumped and kpex-based sweeps, 5 devices, worst corner):
the schematic needs >= 200 um (RL >= 12 dB), the post-layout view needs 140-155 um. The stubs and arms are
therefore tuned on the post-layout view, which is the real circuit. Consequences, stated plainly:

- The schematic view (swt/sp sch) resonates at 90-100 GHz and fails sw_il (3.0-3.2 dB) and sw_rl (6-8 dB).
  The front-end's schematic-level benches will see this detuned switch (about +0.8 dB IL at 75 GHz against the old
  schematic). The front-end should take the switch's post-layout view (or a Touchstone of it) for its own figures.
- The alternative (stubs 200 um, schematic passes) gives post-layout IL about 3.3-3.5 dB and RL about 6 dB.
- A way to make the schematic carry the layout C honestly: model the throw pad as an own line section (like
  pad60) and take the bank's PCell-internal C from an extracted bank subcircuit. Not done (needs models/ and a
  decision on views).

### Hand analysis with the tank susceptance (tests/test_swt.tcl; table below measured on the 150 um variant, the test holds the committed 240 um cell)

The schematic's tank is off resonance at 75 GHz, so the hand formulas include its susceptance
B = w C_off - 1 / (Z0 tan(beta l_stub)): IL is a closed-form ABCD cascade (pad shunt, blocked arm as a line
shorted by r_on, lossy receive arm, tank G + jB, 50 ohm load); isolation is 20 log(Z0/r_on) + arm loss less the
mismatch at rfc. Schematic, 27 C:

| corner | r_on (ohm) | C_off (fF) | R_off (ohm) | stub resonance hand / sim (GHz) | IL hand / sim (dB) | iso hand / sim (dB) |
|---|---|---|---|---|---|---|
| typ | 2.44 | 51.1 | 515 | 100.0 / 99.9 | 2.91 / 3.05 | 24.3 / 24.5 |
| fast | 1.94 | 45.1 | 665 | 105.7 / 105.6 | 3.00 / 3.16 | 26.0 / 26.1 |
| slow | 3.00 | 57.0 | 397 | 95.3 / 95.2 | 2.89 / 2.99 | 22.7 / 23.1 |

`tclsh tests/run.tcl -nosim -only test_swt.tcl`: 43 passed, 0 failed (after `run_all -only 'swt/*'`).

## Layout (cells/swt/swt.mag.tcl)

![floor plan](img/layout_swt.png)

- **Box:** 486 x 240 um = **0.117 mm2** (target <= 0.15 mm2; was 0.459 mm2). Origin at the centre of the rfc pad.
- **Pins (for the top level):** rfc on the **west** edge (TopMetal2 pad at x = 0, y = 0; the rfpad abuts from the
  west); rf2 (RX, LNA) on the **east** edge at (454, -70) and rf1 (TX) on the **east** edge at (454, +70), both
  TopMetal2 tabs; v1 on the **north** edge (Metal2, 450.5, 118), v2 on the **south** edge (450.5, -118); vss
  Metal1 label on the west edge (-27, 0), the whole cell floor is a slotted Metal1 plane.
- **Arms:** ms_path from the rfc pad's north / south face (57.5 um) with one 50 % mitred 90-degree bend, then east
  (422.5 um) into the throw pad: 480 um centreline, measured 480.00 um.
- **Stubs:** straight, from the throw pad's west face back west at y = +-22.5 um (30 um gap to the arm, 27.5 um between
  the two stubs, both >= 2 h = 19.46 um), each into a 25 um grounded TopMetal2 pad stacked down to the plane.
- **Bank:** 5 x npn13G2 Nx=10 in one column (10 um pitch) under the throw pad (TopMetal2, 13 x 69 um). Each
  emitter goes straight up from the middle of its PCell Metal2 strip (9 um long via2..TopVia2 stack) into the
  pad: no emitter bus, no TopMetal1 bus. Each collector strip is widened into a solid Metal1 band that joins a
  Metal1 bar on the column's west side, which is the ground plane itself, right under the line ends. The bases
  leave at the east end to their rppds and a Metal2 control bus, away from the RF node; Cdec beyond the pad.
  Substrate tap beside every device (LU.d1).
- DRC 0 (full deck, density off, 33-110 s), LVS match (3-7 s), geometry OK (2 s).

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
- **Faults:** layout_swt_stub_short (stubs 150 -> 112.5 um: `Xstub1: length 112.50 um, model 150.00 um`) and the
  new layout_swt_arm_short (bent arms 480 -> 360 um: `Xarm1: length 360.00 um, model 480.00 um`) are caught.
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

## Extraction run time

- Full cell (`flow/layout/pex.tcl swt`): the kpex netlist was written about 38 min after the start, with two other
  kpex runs on the machine (the previous layout took 1110 s alone). Almost all of it is the slotted Metal1 plane
  (tens of thousands of slot edges); the lines themselves are cut out.
- **Faster without losing accuracy (measured):** the same bank extracted as a window (one throw, 90 x 120 um,
  clipped from the cut GDS, kpex 2.5D RC) took **15 s** (62 s for the first, larger stack) and gives the bank's
  r_on / C_off / R_off used above. Because the lines are re-inserted as models and their ground ends land on
  ground pins, a per-throw window extraction plus the rfc pad window would carry everything the full run
  carries except the plane's own R between windows (which the ground pins short anyway). Proposed (not done):
  pex.tcl option `-windows` that clips each line end region + devices and stitches the windows at the labelled
  nodes. `--threads` does not help the 2.5D engine (single core).

## Schematic-only figures of the previous 6-device design (kept for the sizing argument)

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

## Linearity, DC, device voltages (previous 6-device design, schematic; post-layout P1dB/DC of the new design above)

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

## Hand analysis vs simulation, previous 6-device design (current table: under Post-layout)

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

## Trade-off and stub plots (cells/swt/sweep.tcl, typ 27 C, schematic, re-run 2026-12 with the 480 um arms)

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

## Planted fault: stub shortened by a quarter, previous design (tests/faults/swt_stub_short.tcl)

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

## Planted faults (updated)

- `layout_swt_emitter_open` (emitter stack of bank 1 device 3 left out): LVS FAIL. Caught.
- `layout_swt_m1_space` (ground bar / collector bands 0.1 um closer to the base strips, 0.125 um): DRC M1.b. Caught.
- `layout_swt_rppd_length` (rppd 8 um): LVS FAIL. Caught.
- `layout_swt_stub_short` (stubs 112.5 um): geometry FAIL. Caught.
- `layout_swt_arm_short` (new, bent arms 360 um): geometry FAIL. Caught.
- `swt_stub_short` (schematic, Xstub2 150 -> 112.5 um): sw_rl FAIL, but the schematic view already fails sw_rl
  without the fault (detuned, see above): **not a discriminating catch** at schematic level until the views are
  settled. The layout geometry recipes are the discriminating catches.

## What is left

- Post-layout IL at slow 125 C: 2.55 dB against 2.5 (typ, fast and the other slow temperatures pass). Levers, in
  order of size: (1) the kit PCell's internal C (about 20 fF per throw) is fixed, so a bank of 5 Nx=10 devices
  carries >= about 70 fF; (2) the throw pad (8 fF): shrink it (arm/stub pitch 47.5 -> 40 um) and drop the east tab;
  (3) r_on: the emitter stacks' via R (kpex counts each small via cut): stack length trades C against r_on
  (4 um: C_off 93 fF, r_on 3.17 ohm; 9 um: 102 fF, 2.95 ohm; 17 um: 116 fF, 2.81 ohm).
- The schematic view is detuned (see above): a decision for the lead on which view the front-end uses.
- No EM model of the T-junction at rfc or of the mitred bends.
