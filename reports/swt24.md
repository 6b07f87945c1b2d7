# 24 GHz series-shunt CMOS SPDT T/R switch (cells/swt24), schematic level

This is the brief's "next release": a triple-well CMOS series-shunt switch with floating-body bias resistors, sized
to the same switch rows as the 75 GHz table, at 24 GHz. The reference design is the LC-tuned 24 GHz T/R switch in
90 nm triple-well CMOS (shared/references/002_87a0d220fe9e6214.txt, "the paper" below).

How to reproduce:
- Figures: `tclsh flow/run_all.tcl -only 'swt24/*'`, then `tclsh flow/check.tcl -spec spec/cusprx24.spec`.
- Plots: `make swt24-plot` (cells/swt24/plot.tcl).
- Tests: `tclsh tests/run.tcl -nosim -only test_swt24.tcl`.

## Triple-well NMOS in SG13G2: what the kit offers

- The kit README (`$PDK_ROOT/ihp-sg13g2/README.md`, line 48) says "NMOS, PMOS and isolated NMOS transistors are
  offered" for both oxides.
- There is **no isolated-NMOS model card**. `sg13g2_moslv_mod.lib` defines only `sg13_lv_nmos`, `sg13_lv_pmos`
  (`d g s b`) and the `nmoscl_*` clamps. `sg13g2_moshv_mod.lib` defines only `sg13_hv_nmos` / `sg13_hv_pmos`.
  A grep of the whole models folder for iso / NBL / triple / deep-nwell finds only `diodes.lib`,
  `cornerDIO.lib` and the `schottky_nbl1` files.
- The isolation itself is modelled: `diodes.lib` has `.subckt isolbox isosub NWell bn` (params w, l). It contains
  - `dpwdnw`: the P-well to NBL/nwell junction, cj = 0.97 fF/um2 of inner area;
  - `ddnwpsub`: the NBL/nwell to substrate junction, about 0.18 fF/um2.

  KLayout LVS extracts it too (`custom_isolbox_extractor.lvs`, `diode_derivations.lvs`: NBL inside an nwell
  ring). An isolated NMOS in SG13G2 is therefore `sg13_lv_nmos` with its body on the isolbox's `isosub`.
- **Why the signed view does not use it:** `isolbox` lives in `diodes.lib`, and only `cornerDIO.lib`
  (dio_tt / dio_ss / dio_ff) loads that file. `pdk/corners.tcl` does not load `cornerDIO.lib`, and benches must
  not load kit models themselves.
- **What the signed view uses instead:** the brief's fallback. The body pin of `sg13_lv_nmos` is the body node you
  can reach, and it goes to vss through its own 29 kohm rppd (the "floating body").
- **Consequence:** this view leaves out the P-well/NBL and NBL/substrate junction capacitances, so the body
  impedance is optimistic. It is quantified in the section "Effect of the real triple well" below.

## Circuit (cells/swt24/swt24.spice)

| part | what | why |
|---|---|---|
| XMs<k>_1..3 | 3 x sg13_lv_nmos 600/0.13 um (120 fingers of 5 um) in series, rfc to rf<k> | The series switch of each throw. When on, r_on = 3 x 1.03 = 3.1 ohm. When off, C_off = 188 fF / 3 = 63 fF. Three devices in series hold three times the voltage (+9.5 dB P1dB) at the same r_on x C_off. |
| XMh<k>_1..3 | 3 x sg13_lv_nmos 300/0.13 um (60 fingers) in series, rf<k> to vss | The shunt switch at each throw port. When on, it shorts the blocked throw (r_on 6.2 ohm), which lifts the isolation. When off, it adds 31 fF, and the throw stub resonates that out. |
| XRg*, XRb* | rppd 0.5 x 57 um = 29.1 kohm (sim op) per gate and per body | AC-floating gate and body, as in the paper (30 kohm). 1/(wC) of a 600 um gate is about 10 ohm at 24 GHz. The DC time constant is about 17 ns. |
| XRd* | rppd 29 kohm from each inner stack node to vss | Holds the DC level of the inner nodes of an off stack. |
| Xstc | ms70, 900 um, shorted, at rfc | Resonates the off series stack plus the on stack's junction capacitance (hand: 96 fF at 24 GHz). It is also the DC ground of rfc. |
| Xst1, Xst2 | ms70, 1300 um, shorted, at rf1 / rf2 | Resonates the off shunt stack (hand: 45 fF). It is also the DC ground of the throw. |
| XCd1, XCd2 | cap_cmim 20 x 20 um (0.6 pF) | Decouples the control pins, so each Rg ends on an RF ground. |

- **Control:** c<k> = 1.2 V selects throw k. It drives the gates of series stack k and of the shunt stack of the
  other throw.
  - Receive state: c1 = 0 V, c2 = 1.2 V.
  - One 1.2 V level, no negative rail.
  - Every RF node sits at 0 V DC, so an on device has VGS = 1.2 V and an off device has VGS = 0 V.
- **Lines:** ms70 (68.5 ohm) gives the stubs their inductance in the shortest length, 45 and 65 degrees. Its
  lambda/4 at 24 GHz is 1801 um. No line type was added to models/lines.tbl.
- **Ideal elements:** none in the cell; a test enforces it. The bench ports and control supplies are ideal, bench
  only.
- **No pad** at 24 GHz: the figures are at the cell ports. The paper de-embeds to its probes.
- **Why the paper's asymmetric topology was not used:**
  - The paper puts a series switch in TX and an LC tank plus shunt switch in RX, and biases S/D with the inverted
    control.
  - The brief asks for series + shunt devices in each throw, so this design is symmetric.
  - S/D biasing to the inverted control cannot work in a symmetric series-shunt throw without DC blocks: the series
    and shunt devices of one throw share a node and sit in opposite states.
  - This design gets the voltage handling from stacking instead.

### Device (scratch 2-port Y at 24 GHz: gate and body each through 29 kohm, S/D at 0 V)

| sg13_lv_nmos 600/0.13 um, ng = 120 | typ | fast (mos_ff) | slow (mos_ss) |
|---|---|---|---|
| r_on at VGS 1.2 V (ohm) | 1.035 | 1.036 | 1.074 |
| C_off at VGS 0 V (fF) | 187.9 | 187.0 | 189.1 |
| R_off parallel (kohm) | 44 | 43 | 47 |
| Vth of an off series device (V, bench op, 27 C) | 0.436 | 0.384 | 0.484 |

- r_on x W = 621 ohm um and C_off / W = 0.313 fF/um. The test uses both.
- r_on barely moves with the MOS corner because the S/D series resistance dominates it at this width. Vth moves by
  ±50 mV.
- The rfmode = 1 (RF) card gave the same r_on (to 0.1 %) and C_off (to 5 %).

## Spec rows at 24 GHz: worst over -40 / 27 / 125 C (checker output, spec/cusprx24.spec)

| row | brief | ours | paper (90 nm TW CMOS) | typ | fast | slow | margin (worst) |
|---|---|---|---|---|---|---|---|
| sw24_il, IL (dB) | <= 2.5 | <= 2.5 | 3.5 (Rx) / 3.4 (Tx) | 1.64 | 1.65 | 1.66 | 0.84 |
| sw24_iso, isolation (dB) | >= 22 | >= 22 | 16 (Rx) / 22 (Tx) | 25.6 | 25.6 | 25.2 | 3.2 |
| sw24_rl, return loss (dB) | >= 12 | >= 12 | > 10 (Rx), > 15 (Tx) | 19.0 | 19.0 | 19.1 | 7.0 |
| sw24_p1db, input P1dB, TX (dBm, 27 C) | - | >= 20 | 28.7 (Tx) | 23.7 | 22.7 | 24.8 | 2.7 |
| sw24_pctl, control DC power (uW) | - | <= 5 | - (1.2 V gate control) | 0.19 | 0.75 | 0.04 | 4.25 |

All five rows pass at every corner and temperature.

**Against the paper:**
- We beat its IL (about 1.6 dB against 3.4-3.5 dB) and its isolation.
- We do not reach its linearity: 22.7-24.8 dBm against 28.7 dBm.
- The comparison is unfair both ways:
  - Our schematic has no probe pads, routing or EM effects. The paper's measured Tx IL is 2 dB above its own
    simulation, which it puts down to junction and routing losses.
  - Our floating body is optimistic (next section).
  - The paper's asymmetric Tx branch (one series device plus an LC-tank-isolated Rx branch, S/D biased to the
    inverted control) holds more swing than our symmetric 3-stack at 0 V bias.

**Our limits:**
- **sw24_p1db >= 20 dBm:**
  - System reason: 20 dBm is the 100 mW EIRP of the 24.05-24.25 GHz SRD band. A PA must be able to push that
    through the switch into a 0 dBi antenna.
  - Hand: an off stack of N devices with floating gate and body (each gate half way between its drain and source)
    conducts when the rfc peak passes 2 N Vth. That gives 2.3-2.9 V, an available-power onset of
    18.9 / 20.0 / 20.9 dBm (fast / typ / slow).
  - The measured 1 dB points sit 3.7-3.9 dB above the onset. A test holds them 0-6 dB above it.
  - One device (N = 1) compresses near 9-13 dBm and fails.
- **sw24_pctl <= 5 uW:**
  - The control pins drive only gates: 2.7 mm of on gate plus two MIM caps.
  - Measured: 0.02-0.75 uW, the most at fast 125 C.
  - 5 uW is 1e-4 of the 50 mW front-end budget. A resistive path from a control pin (a shorted gate or decap) breaks
    it.

### Per corner and temperature (bench swt24/sp, 24 GHz; op)

| corner | T (C) | IL (dB) | iso ant-TX (dB) | RL worst (dB) | RL rfc / rf1 / rf2 (dB) | iso TX-RX S23 (dB) | IL min at (GHz) | P_ctl (uW) | Vth off (V) |
|---|---|---|---|---|---|---|---|---|---|
| typ | -40 | 1.52 | 28.1 | 19.0 | 19.0 / 19.1 / 19.1 | 28.6 | 25 | 0.073 | 0.459 |
| typ | 27 | 1.56 | 27.2 | 19.2 | 19.2 / 19.2 / 19.2 | 27.8 | 25 | 0.114 | 0.436 |
| typ | 125 | 1.64 | 25.6 | 19.4 | 19.4 / 19.4 / 19.4 | 26.3 | 25 | 0.185 | 0.391 |
| fast | -40 | 1.53 | 28.2 | 19.0 | 19.0 / 19.0 / 19.0 | 28.7 | 25 | 0.292 | 0.407 |
| fast | 27 | 1.57 | 27.3 | 19.1 | 19.1 / 19.2 / 19.2 | 27.9 | 25 | 0.460 | 0.384 |
| fast | 125 | 1.65 | 25.6 | 19.4 | 19.4 / 19.4 / 19.4 | 26.3 | 25 | 0.748 | 0.338 |
| slow | -40 | 1.53 | 27.7 | 19.1 | 19.1 / 19.1 / 19.1 | 28.3 | 25 | 0.018 | 0.505 |
| slow | 27 | 1.57 | 26.9 | 19.2 | 19.2 / 19.3 / 19.3 | 27.5 | 25 | 0.028 | 0.484 |
| slow | 125 | 1.66 | 25.2 | 19.4 | 19.4 / 19.4 / 19.4 | 25.9 | 25 | 0.044 | 0.441 |

**How rl_db is defined:** as at 75 GHz (reports/swt.md), each port is taken in the state where it carries signal.
- rfc: both states;
- rf2: the receive state;
- rf1: the transmit state.

The blocked throw is shorted by its on shunt stack by design.

**Other checks:**
- Mirror check: with c1 and c2 swapped, the figures match within 0.05 dB at all 9 points (test swt24-mirror-*).
- Touchstone files: build/sim/swt24/sp/sch_<corner>_T<temp>/sp_rx.s3p and sp_tx.s3p (RI, 50 ohm, 1-50 GHz).
- Band: RL > 12 dB from about 21 to 28 GHz (plot).
- Isolation falls from 27 dB at 24 GHz to 25 dB at 40 GHz. The off stack's C_off gets through more at higher
  frequency.

![S-parameters](img/swt24_sparam.png)

### P1dB (bench swt24/p1db, transmit state rf1 -> rfc, 27 C)

![gain vs input power](img/swt24_p1db.png)

- **Method:** a 24 GHz source with 50 ohm drives rf1; rfc and rf2 see 50 ohm loads. The fundamental at rfc comes
  from a one-bin DFT over periods 10-14, with a 1 ps step. The input powers are 0 / 19 / 22 / 25 / 28 dBm.
- **Step check:** a 0.2 ps run with 24 settling periods and 6 measured periods gave 0.18 dB lower at typ
  (23.56 dBm against 23.74 dBm).
- **Gate and body bias:** they keep their DC value over the 14 periods, because their 17 ns time constant is much
  longer. The figure is the short-transient P1dB; the rectified gate and body bias drift is not included.
- **What compresses:**
  - the off series stack of throw 2 (the rfc swing across three devices; rf2 is held by the on shunt stack);
  - the off shunt stack of throw 1 (the rf1 swing).

### Hand analysis against simulation (tests/test_swt24.tcl)

| figure | hand | sim typ | tolerance |
|---|---|---|---|
| IL, receive | 1.27 dB | 1.56 dB | 0.4 dB |
| P1dB onset, 2 N Vth at rfc + IL | 20.0 / 18.9 / 20.9 dBm (typ / fast / slow) | P1dB 23.7 / 22.7 / 24.8 dBm | P1dB 0-6 dB above onset |
| IL minimum | 24 GHz | 25 GHz | 3 GHz |

**IL budget at typ:**

| contributor | loss (dB) |
|---|---|
| series stack r_on, 3.1 ohm | 0.27 |
| rfc stub (ms70, 900 um: Q-limited, R_par = 447 ohm at 24 GHz) | 0.47 |
| rf2 stub (1300 um: R_par = 508 ohm) | 0.42 |
| off series C_off (63 fF, X = 106 ohm) ending on the shunt r_on (6.2 ohm): R_par = 1.8 kohm | 0.12 |

- The 0.3 dB gap is the residual mismatch and the device junction loss that the budget leaves out.
- The stubs are the largest term. The ms70 line is a 9 um TopMetal2 strip, and its model R at 24 GHz is
  11.6 ohm/mm (R_dc + skin fit). A wider or thicker inductor, or one of the balun helper's stacked-metal
  inductors, would buy back up to 0.5 dB.

## Effect of the real triple well (scratch study, not in the signed view)

- **Method:**
  - In a scratch deck, `.lib cornerDIO.lib dio_tt` was added beside the project's corner libs.
  - Each device's body was put on an `isolbox` with its NWell/NBL node on its own 29 kohm rppd to vss. Both junctions
    are floated, as in the paper's Fig. 3.
  - The isolbox size was estimated from the finger layout: 10 x 25 um per 200 um of width, so 10 x 75 um for a
    600 um device. That is 626 fF P-well/NBL and 138 fF NBL/substrate.
- **Results at typ, 27 C:**

| design | IL (dB) | iso (dB) | RL (dB) | P1dB TX (dBm) |
|---|---|---|---|---|
| signed view (rppd body, stubs 900 / 1300 um) | 1.56 | 27.2 | 19.2 | 23.7 |
| same netlist + isolbox, stubs not retuned | 5.87 | 37.4 | 2.1 | - |
| 3-stack 450 / 225 um + isolbox, stubs retuned to 450 / 600 um | 2.60 | 34.5 | 14.6 | see note |
| 2-stack 400 / 200 um + isolbox, stubs retuned to 500 / 700 um | 2.24 | 30.7 | 14.7 | about 18.7 (2-stack, rppd view) |

- **What changes:** with the real well, each body sees about 113 fF to ground (the two junctions in series) instead
  of 29 kohm. |Z_TW| at 24 GHz is about 60 ohm, against the paper's 650 ohm.
  - About 1 dB of IL comes back.
  - The tuning moves a long way, because the stubs must resonate 2-3x more capacitance.
  - The 3-stack at these areas misses the 2.5 dB IL row by about 0.1 dB.
- **Sensitivity:** the planted fault below, with the body tied straight to vss, gives 14 dB IL.
- **Conclusion for the next step:**
  - Load cornerDIO.lib in pdk/corners.tcl. Note that it has no `*_mismatch` sections (only `dio_*_stat`), so the
    mismatch model set needs a mapping.
  - Then put the isolbox in the cell, draw the P-well as tight as the layout allows, bias the NBL positive for a
    smaller junction capacitance, and retune. It will probably be a 2-stack with a lower P1dB row, or a 3-stack with
    better stub Q.
  - I did not make this change: it is outside my paths.
- P1dB with the isolbox: the transient with the 24 isolboxes (about 150 junction diodes) did not finish its first
  power point in 15 min, so I stopped it. It is not reported.

## Planted faults (tests/faults/swt24_*.tcl)

| fault | what changes | row that catches it | measured (typ / fast / slow, 27 C) |
|---|---|---|---|
| swt24_body_short: every MOS body pin to vss (floating body lost) | the junction capacitance of every device shunts the RF path | **sw24_il** (rl, iso also move) | IL 13.8 / 13.3 / 14.3 dB, RL 0.5 dB |
| swt24_stack_one: inner series-stack nodes tied to the throw node (3 -> 1 series device) | the off stack holds 2 Vth instead of 6 Vth; C_off triples | **sw24_p1db** | P1dB 9.3 / 7.9 / 11.2 dBm; TX small-signal gain -2.72 dB |

- Both recipes pass `flow/fault.tcl` (FAULT CAUGHT).
- The structural test swt24-floating-gate-body also catches the body-short edit in the source tree: every gate and
  body must have exactly one rppd of at least 10 kohm.

## Not done, or left for others

- **Layout:** the geometry block at the top of swt24.spice lists the three stubs. There is no layout, pad or EM model.
- **Views:** sch only.
- **Monte Carlo:** none. No matched pair matters in a switch.
- **Switching time:** not simulated. The hand RC is 29 kohm x about 0.6 pF = 17 ns, which is slower than the paper's
  < 10 ns.
- **Transient length:** the p1db bench does not run long enough to see the gate and body DC drift under large
  signal.
- **Line model at 24 GHz:** the own line model is fitted at 75 GHz. At 24 GHz its R follows the Rdc + Rx||Lx skin
  fit, and its G is the 75 GHz value, which overstates the dielectric loss (negligible against the conductor loss
  here).
