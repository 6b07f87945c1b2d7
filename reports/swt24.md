# 24 GHz series-shunt CMOS SPDT T/R switch (cells/swt24), schematic level, real triple well

This is the brief's "next release": a triple-well CMOS series-shunt switch, sized to the same switch rows as the
75 GHz table, at 24 GHz. Every NMOS sits in its own kit `isolbox` (P-well / NBL / substrate junctions). P-well and
NBL are both floated through 29 kohm, as in the reference design (LC-tuned 24 GHz T/R switch in 90 nm triple-well
CMOS, shared/references/002_87a0d220fe9e6214.txt, "the paper" below, Fig. 3).

How to reproduce:
- Figures: `tclsh flow/run_all.tcl -only 'swt24/*'` (about 10 s CPU for all 9 runs), then
  `tclsh flow/check.tcl -spec spec/cusprx24.spec`.
- Tests: `tclsh tests/run.tcl -nosim -only test_swt24.tcl`.
- Plots: `make swt24-plot` (cells/swt24/plot.tcl). The PNGs were not regenerated for this revision.

## Before / after (worst over typ / fast / slow and -40 / 27 / 125 C; P1dB at 27 C)

| row | brief | ours | before: rppd body, no well, 3 x 600 / 300 um | after: isolbox, 3 x 300 / 100 um, vnw 3.3 V | margin after |
|---|---|---|---|---|---|
| sw24_il, IL (dB) | <= 2.5 | <= 2.5 | 1.66 | 2.15 (slow 125 C) | 0.35 |
| sw24_iso, isolation (dB) | >= 22 | >= 22 | 25.2 | 27.4 (slow 125 C) | 5.4 |
| sw24_rl, return loss (dB) | >= 12 | >= 12 | 19.0 | 20.4 (typ -40 C) | 8.4 |
| sw24_p1db, input P1dB, TX (dBm) | - | >= 20 | 22.7 | 23.0 (fast); typ 24.0, slow 24.6 | 3.0 |
| sw24_pctl, control DC power (uW) | - | <= 5 | 0.75 | 0.34 (fast 125 C) | 4.7 |

- All five rows pass at every corner and temperature. tests/test_swt24.tcl: 49 of 50 pass. The exception is
  swt24-il-hand: the hand IL budget has no triple-well term and is 0.42 dB off, against a 0.4 dB tolerance. See
  "Hand analysis".
- **The P1dB limit (20 dBm) is unchanged.**
  - It is reached because the NBL is biased at 3.3 V (new cell pin `vnw`).
  - At vnw = 1.2 V the NBL/substrate junction conducts on the negative swing above about 19 dBm, and the transient
    cannot get past that point with the kit diode models. See "P1dB".
  - The 3.3 V rail is a system assumption, for the lead to confirm (below).

## Triple-well NMOS in SG13G2: how it is modelled

- There is no isolated-NMOS model card. An isolated NMOS is `sg13_lv_nmos` with its body on the `isosub` pin of
  `isolbox` (diodes.lib). pdk/corners.tcl now loads it through cornerDIO.lib (dio_tt / dio_ff / dio_ss).
- `isolbox isosub NWell bn` (w, l = outer size of the NWell ring + NBL):
  - P-well/NBL (`dpwdnw`): 0.967 fF/um2 over aw = (w - 2.1u)(l - 2.1u), plus 0.436 fF/um of sidewall;
  - NBL/substrate (`ddnwpsub`): 0.070 fF/um2 over w l, plus about 0.47 fF/um of outer perimeter.
- **Bias:**
  - P-well (body): 29 kohm rppd to vss. DC 0 V; floats at RF.
  - NWell/NBL: its own 29 kohm rppd to the cell pin `vnw`, driven at 3.3 V in every bench.
- **Why both wells float (the paper, Fig. 3):** the P-well then sees the two junctions in series to the substrate. A
  hard-tied NBL would leave the 190-260 fF P-well/NBL junction on every body (|Z| about 30 ohm at 24 GHz).
- **Why the NBL is biased high:**
  - The NBL follows the P-well through the large P-well/NBL capacitance (bootstrapped, about 0.8 of the swing).
  - The NBL/substrate junction is the one the bootstrapping cannot protect, because the substrate is ground. At a
    DC of 1.2 V it forward-biases when the off stack's P-well swings more than about 2 V negative, which happens
    above about 19 dBm.
  - At 3.3 V it stays off up to the 1 dB point. The reverse bias also lowers both capacitances (x0.56 P-well/NBL,
    about x0.5 NBL/sub).
- **Why 3.3 V is safe:**
  - The P-well/NBL junction sees 3.3 V plus at most about 1 V of differential swing, far from its 9.7 V breakdown.
  - No gate oxide is connected to vnw.
  - vnw draws junction leakage only: 0.40 nA at 27 C and 5.1 nA at 125 C over 12 boxes (op bench `i_nw_na`).
- **Where 3.3 V would come from (assumption):** the SG13G2 die's I/O-level rail. The kit's thick-oxide devices are
  3.3 V. At nA load a small charge pump from 1.2 V would also do. **The lead should confirm that such a rail may be
  assumed.** If not, the switch falls back to vnw = 1.2 V, with P1dB unmeasurable above 19 dBm (below).
- **Hand, 300 um device at 3.3 V:** 143 fF (P-well/NBL) in series with 34 fF (NBL/sub) = 27 fF, so
  |Z_TW| = 245 ohm at 24 GHz. The paper has 650 ohm with smaller devices. The old scratch estimate (600 um devices,
  10 x 75 um boxes, NBL at 0 V) was 113 fF, or 60 ohm.
- **Isolbox size from the drawn device:**
  - Device footprint: the kit's KLayout PCell (SG13_dev nmos, l = 0.13 um, 5 um fingers, generated here) measures
    Activ = 0.51 um x ng + 0.3 um by 5.0 um. GatPoly goes 0.18 um beyond it. For example, 600 um / ng 120 is 61.5 x 5.0 um.
  - P-well inner = Activ + 1.0 um each side. The 1.0 um holds a P+ well tie (0.3 um), Activ space (Act.b 0.21 um), the
    N+Activ-to-NWell-ring space (about 0.31 um) and margin. Values come from the KLayout DRC deck. The layout-rules
    PDF could not be read (no pdftotext or PDF library here), so the NWell-to-N+ space is an **assumption** to check
    at layout.
  - Outer = inner + 2 x 1.05 um of ring (the diodes.lib aw formula):
    **`w = 0.51 ng + 0.3 + 2.0 + 2.1 um`, `l = 5.0 + 2.0 + 2.1 = 9.1 um`**.
  - This gives 35.0 x 9.1 um for the 300 um series devices and 14.6 x 9.1 um for the 100 um shunt devices. The test
    swt24-isolbox-size holds every box to the formula.

## Circuit (cells/swt24/swt24.spice)

| part | what | why |
|---|---|---|
| XMs<k>_1..3 | 3 x sg13_lv_nmos 300/0.13 um (60 fingers of 5 um) in series, rfc to rf<k> | The series switch. r_on = 3 x 2.07 = 6.2 ohm; C_off = 94 fF / 3 = 31 fF plus the body network. Halved from 600 um: the well adds C per um of device, and 600 um could not be tuned below 2.4 dB (sweep below). |
| XMh<k>_1..3 | 3 x sg13_lv_nmos 100/0.13 um (20 fingers) in series, rf<k> to vss | The shunt switch. r_on 18.6 ohm still gives 27-30 dB isolation, and less off-C to resonate at the passing throw. |
| XIs*, XIh* | isolbox per device, 35.0 x 9.1 / 14.6 x 9.1 um | The triple well (above). |
| XRg*, XRb*, XRw* | rppd 0.5 x 57 um = 29.1 kohm per gate, P-well and NWell | Gate, P-well and NBL float at RF (the paper uses 30 kohm). |
| XRd* | rppd 29 kohm from each inner stack node to vss | DC level of the inner nodes of an off stack. |
| Xstc | ms70, 850 um, shorted, at rfc | Resonates the off series stack plus the well loading. It is also the DC ground of rfc. |
| Xst1, Xst2 | ms70, 900 um, shorted, at rf1 / rf2 | Resonates the off shunt stack plus the wells. It is also the DC ground of the throw. |
| XCd1, XCd2 | cap_cmim 20 x 20 um (0.6 pF) | Control-pin decoupling: each Rg ends on an RF ground. |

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


**Cell pins:** rfc rf1 rf2 c1 c2 **vnw** vss. `vnw` is new, and the three benches drive it at 3.3 V (ideal supply,
bench only).

### Retune (scratch sweeps, typ 27 C, RX state; stub lengths Xstc / Xst in um)

| design | IL (dB) | iso (dB) | RL worst (dB) |
|---|---|---|---|
| old signed view: 3 x 600 / 300, rppd body, 900 / 1300 | 1.56 | 27.2 | 19.2 |
| same netlist + isolbox (NBL 1.2 V), not retuned | 3.64 | 33.1 | 4.3 |
| 3 x 600 / 300 + isolbox (1.2 V), best of stub sweep | 2.39-2.48 | 31.9 | 13-14 |
| 3 x 400 / 200 + isolbox (1.2 V), 650 / 750 | 2.15 | 32.3 | 17.0 |
| same, NBL on 29 k to vss (0 V) | 2.34 | 33.8 | 12.3 |
| 4 x 300 / 75-100 + isolbox (1.2 V), best | 2.39 | 33-34 | 14-19 |
| 3 x 300 / 100 + isolbox (1.2 V), 850 / 900 | 2.02 | 30.2 | 18.0 |
| **3 x 300 / 100 + isolbox (3.3 V), 850 / 900 (chosen)** | **1.99** | **29.5** | **20.6** |
| 3 x 300 / 100, rppd body only (no well), retuned 1300 / 1300 | 1.64 | 25.6 | 24.0 |

- **What the well costs:** about 0.35-0.4 dB of IL on the same devices. The extra C shortens the stubs, and the
  hand budget misses part of the body network.
- **4-stacks:** they would hold more voltage but stay near 2.4 dB IL, which leaves no margin at 125 C.
- **Stubs at 3.3 V:** a re-sweep found 0.05 dB better IL at 950 / 1000 um, but with 2 dB worse RL. 850 / 900 is kept.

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
- This table is from the 600 um revision. r_on x W and C_off / W hold per um (the test uses them).

## Per corner and temperature (bench swt24/sp at 24 GHz, and op)

| corner | T (C) | IL rx (dB) | iso (dB) | RL worst (dB) | IL tx, mirror (dB) | iso tx (dB) | P_ctl (uW) | P_vnw (uW) | I_vnw (nA) |
|---|---|---|---|---|---|---|---|---|---|
| typ | -40 | 1.93 | 30.1 | 20.4 | 1.93 | 30.1 | 0.032 | 0.0013 | 0.40 |
| typ | 27 | 1.99 | 29.5 | 20.6 | 1.99 | 29.5 | 0.051 | 0.0013 | 0.40 |
| typ | 125 | 2.13 | 27.8 | 22.0 | 2.13 | 27.8 | 0.083 | 0.0167 | 5.05 |
| fast | -40 | 1.93 | 30.1 | 20.4 | 1.93 | 30.1 | 0.130 | 0.0013 | 0.40 |
| fast | 27 | 2.00 | 29.5 | 20.7 | 2.00 | 29.5 | 0.205 | 0.0013 | 0.40 |
| fast | 125 | 2.14 | 27.9 | 21.9 | 2.14 | 27.9 | 0.335 | 0.0167 | 5.05 |
| slow | -40 | 1.95 | 29.8 | 20.6 | 1.95 | 29.8 | 0.008 | 0.0013 | 0.40 |
| slow | 27 | 2.01 | 29.2 | 20.7 | 2.01 | 29.2 | 0.012 | 0.0013 | 0.40 |
| slow | 125 | 2.15 | 27.4 | 22.2 | 2.15 | 27.4 | 0.020 | 0.0167 | 5.05 |

- The IL minimum sits at 24 GHz everywhere. The mirror check (c1 / c2 swapped) agrees within 0.05 dB at all 9
  points.
- **Kit-model trap (DC), found at vnw = 1.2 V:**
  - Without help, the op at slow -40 C converged to a non-physical solution: all P-wells at -3.9 V and all NBLs at
    +5.1 V, with 1.4 mA flowing out of the boxes into the vnw source. The TX IL showed 2.71 dB against 1.97 dB
    mirrored.
  - A single box, forced to those voltages, is passive. In the false solution, the box's `dincaparea` element (the
    P-well/NBL capacitance diode, is = 1e-25) reports id = -6.9 A at vd = -9.3 V, which is a model artefact.
  - **Fix, bench side:** `.nodeset` starts the op with every NBL at vnw and every P-well at 0 V. It does not force.
  - **Guard:** the new test swt24-nw-leak-* holds I_vnw at 0-100 nA at all 9 points. The mirror test also catches
    it.

## P1dB (bench swt24/p1db, transmit state rf1 -> rfc, 27 C)

- **Method:** as before (0 / 19 / 22 / 25 / 28 dBm available, DFT of the rfc fundamental over periods 10-14, 1 ps
  step, P1dB interpolated). The sweep now stops at the first point past 1 dB of compression: the points above it
  are not needed, and 28 dBm does not converge at fast / slow.

| corner | gain 0 dBm | 19 dBm | 22 dBm | 25 dBm | input P1dB | hand onset 2 N Vth | above onset |
|---|---|---|---|---|---|---|---|
| typ | -2.08 | -2.39 | -2.78 | -3.23 | **24.0 dBm** | 20.0 | 4.0 |
| fast | -2.09 | -2.52 | -2.93 | -3.39 | **23.0 dBm** | 18.9 | 4.1 |
| slow | -2.10 | -2.32 | -2.69 | -3.16 | **24.6 dBm** | 20.9 | 3.7 |

- **Runtime:** 1.2-3.7 s per corner (all 9 swt24 runs: 10 s CPU).
- **Why "one power point > 15 min" before.** Two separate causes:
  1. **Threads (affects every bench in the flow):**
     - ngspice's OpenMP thread count ignores the runner's OMP_NUM_THREADS=1. A single run uses about 1.5 cores.
     - With several ngspice processes on a loaded machine, the spinning threads slowed this bench from 1.7 s to
       93 s (3 corners in parallel, measured). The same deck with `set num_threads=1` in .control took 1.9 s.
     - All three swt24 benches now set it.
     - **Recommendation for the lead:** make flow/run_bench.tcl inject `set num_threads=1` into every deck (outside
       my paths).
  2. **A real convergence wall at vnw = 1.2 V:**
     - Above 19 dBm, the transient aborts ("Timestep too small", 1e-24 s, node p2) or crawls to the timeout. This
       was re-checked single-threaded with a 100 s timeout.
     - Isolated in scratch decks (typ, 22 dBm):
       - With no isolbox, or with an ideal 40 fF per body in its place, it converges in about 1 s.
       - With boxes only on the on stacks, it converges. With boxes only on an off stack, it fails.
       - At the abort, the off series device next to rfc has its P-well 0.86 V forward over the drain, and its NBL
         at -0.25 V: the NBL/substrate junction starts to conduct.
       - In a /tmp copy of the isolbox (diagnosis only; nothing of the kit is changed or copied into the repo),
         removing `dincaparea` or the whole `ddnwpsub` makes it converge. Removing rs, ik, breakdown or the dinrev*
         elements does not.
       - With the NBL at 2.5 V or 4 V, it converges.
     - Options tried at 1.2 V, none robust: gear (and maxord 2), xmu 0.2-0.4, reltol 1e-2 to 1e-4, abstol, vntol,
       chgtol, itl4, gmin 1e-9 / 1e-10, cshunt 1e-17 to 1e-15, rshunt, trtol, tmax 0.25 ps.
- **What 1.2 V would give:**
  - The gain at 19 dBm was -2.50 / -2.63 / -2.42 dB (typ / fast / slow).
  - The ideal-40 fF scratch gave 23.3 / 22.3 / 24.0 dBm.
  - The NBL/sub clamp would cost part of that, so likely 21-23 dBm, not demonstrated. This is the reason to keep
    3.3 V.

## Hand analysis against simulation (tests/test_swt24.tcl)

| figure | hand | sim | tolerance | status |
|---|---|---|---|---|
| IL, receive (r_on + stub losses + C_off on shunt r_on), typ 27 C | 1.57 dB | 1.99 dB | 0.4 dB | **fails by 0.02 dB** |
| P1dB above the 2 N Vth onset (typ / fast / slow) | 20.0 / 18.9 / 20.9 dBm | 24.0 / 23.0 / 24.6 dBm | 0-6 dB above | pass |
| isolbox size from device formula | - | all 12 | 0.05 um | pass |
| vnw leakage | 0-100 nA | 0.40-5.1 nA | - | pass |

- **swt24-il-hand:** the budget has no triple-well term. On the same devices, the scratch sweep puts the well's
  cost at about 0.35-0.4 dB, which is the gap. I did not widen the tolerance. The missing term needs its own hand
  derivation: the junction loss of the body network in series with C_TW, and the detuned on-stack inner nodes.

## Planted faults (tests/faults/swt24_*.tcl)

| fault | what changes | rows that catch it | measured (typ / fast / slow, 27 C) |
|---|---|---|---|
| swt24_body_short: every body (P-well) node renamed to vss (MOS body pin, its rppd, the isolbox P-well) | the junction C of every device shunts the RF path | **sw24_il** | IL 7.4 / 6.9 / 7.9 dB, RL about 2 dB |
| swt24_stack_one: inner series-stack nodes tied to the throw node (3 -> 1 series device) | the off stack holds 2 Vth instead of 6 Vth; C_off triples | **sw24_p1db** and **sw24_iso** (both required) | P1dB 11.6 / 10.0 / 13.9 dBm; iso 17.2 / 17.2 / 16.9 dB |

- Both recipes report FAULT CAUGHT with `tclsh flow/fault.tcl <name>`.
- **body_short:** the old recipe moved only the MOS body pin. With the isolbox, that left each P-well on its rppd and
  its box, and the run failed with a singular matrix at fast, so the fault escaped. The recipe now renames the node,
  which is the physical fault: the P-well strapped to the substrate. The benches' .nodeset then warns about the
  missing nodes; that is a warning, not an error.

## Not done, or left for others

- **vnw = 3.3 V:** assumes an I/O-level rail on the die. To be confirmed by the lead.
- **flow-wide `set num_threads=1`:** see "P1dB"; this is the runner's job.
- **Layout:** none. The isolbox enclosure (1.0 um) is a DRC-deck-based assumption; check it against the layout-rules
  PDF.
- **Plots:** reports/img/swt24_*.png are from the previous revision. Rerun `make swt24-plot`.
- **Views:** sch only.
- **Monte Carlo:** none. cornerDIO has no mismatch section.
- **Switching time:** not simulated. Gate RC is 29 kohm x about 0.3 pF = 9 ns. NBL RC is 29 kohm x about 0.18 pF = 5 ns.
- **Transient length:** the short transient (14 periods) does not reach the rectified DC drift of the gate, P-well
  and NBL nodes.
- **Line model at 24 GHz:** fitted at 75 GHz, as before.
