# CUSPRX front-end sign-off (issue #7) -- state at the end of 2026-12-16

Measured on the 8-core machine (Magic 8.3, KLayout 0.30.8, klayout-pex 0.6.12, ihp-sg13g2 0.3.0), `make signoff`
flow; the per-corner table is generated (`flow/compare.tcl` -> `reports/signoff_table.md`, schematic beside
post-layout, brief beside ours).

**Status: the whole front-end is laid out and signed off physically (every block and the top: DRC 0 on the kit's full
deck, LVS match with pins and device sizes, geometry check of every line and the balun), area 0.397 mm2 (limit 0.5,
paper 0.42). The 75 GHz table does NOT hold post-layout: fe_gain (slow 125 C 18.2 dB), fe_nf (slow 125 C 8.20 dB), gain_drift (typ 2.44, slow 2.47 dB) fail post-layout, and fe_op1db fails at fast and slow in both views (the extracted figure is a coarse hand run: the bench did not finish).** The switch and the sensor rows hold in both views.
What moved the table since the 12:00 state (when the schematic passed every row): a model correction found at
sign-off, the **metal TCR** (below): metal loss rises about 20 % from 27 to 125 C, which no model carried. With it
the schematic first failed gain, drift and K; a retune (reports/lna.md "Metal TCR retune") holds gain, drift, K and
power in the schematic at the cost of OP1dB, and the extraction then costs 2.0 dB of gain at the slow corner.
No limit was revised (the one revision window closed at milestone 1).

![top](img/layout_frontend.png)

## The table, schematic and post-layout (generated: reports/signoff_table.md)

| row | unit | brief | ours | typ sch / pex | fast sch / pex | slow sch / pex | worst pex | margin pex | sch | pex |
|---|---|---|---|---|---|---|---|---|---|---|
| sw_il Switch insertion loss | dB | <= 2.5 | <= 2.5 | 2.17 / 2.29 | 1.97 / 2.17 | 2.44 / 2.48 | 2.48 | 0.0194 | PASS | **PASS** |
| sw_iso Switch isolation | dB | >= 22 | >= 22 | 24.3 / 24.8 | 25.8 / 26.4 | 22.8 / 23.2 | 23.2 | 1.22 | PASS | **PASS** |
| sw_rl Switch return loss, all ports | dB | >= 12 | >= 12 | 16.1 / 19.2 | 20 / 16.9 | 13.5 / 18.1 | 16.9 | 4.93 | PASS | **PASS** |
| fe_gain Front-end gain | dB | >= 20 | >= 20 | 24.6 / 22.3 | 24.2 / 23.9 | 20.2 / 18.2 | 18.2 | -1.84 | PASS | **FAIL** |
| fe_nf Front-end noise figure | dB | <= 8 | <= 8 | 6.45 / 7.27 | 5.68 / 6.46 | 7.39 / 8.2 | 8.2 | -0.201 | PASS | **FAIL** |
| fe_op1db Front-end output P1dB | dBm | >= 2 | >= 2 | 2.96 / - | -0.818 / - | 1.61 / - | - | - | FAIL | **FAIL** |
| fe_k Rollett K, min 1-150 GHz | - | - | >= 1 | 2.63 / 3.06 | 1.97 / 2.67 | 6.77 / 6.17 | 2.67 | 1.67 | PASS | **PASS** |
| fe_b1 Stability measure B1, min | - | - | >= 0 | 0.000976 / 9.26e-06 | 0.000975 / 7.62e-06 | 0.000977 / 1.11e-05 | 7.62e-06 | 7.62e-6 | PASS | **PASS** |
| pwr_total Total DC power | mW | <= 50 | <= 50 | 49.2 / 46.7 | 38.9 / 39.4 | 46.3 / 43.1 | 46.7 | 3.3 | PASS | **PASS** |
| area Area without pads | mm2 | <= 0.5 | <= 0.5 | 0.397 / 0.397 | (layout) | (layout) | 0.397 | 0.103 | PASS | **PASS** |
| vce_max Max HBT VCE | V | < 1.5 | < 1.5 | 1.26 / 1.24 | 1.33 / 1.31 | 1.22 / 1.23 | 1.31 | 0.194 | PASS | **PASS** |
| gain_drift Gain drift -40..125 C | dB | <= 2 | <= 2 | 1.91 / 2.44 | 1.03 / 0.905 | 1.84 / 2.47 | 2.47 | -0.472 | PASS | **FAIL** |
| sens_nl Sensor nonlinearity, 2-pt trim | C | <= 1 | <= 1 | 0.476 / 0.436 | 0.517 / 0.473 | 0.423 / 0.386 | 0.473 | 0.527 | PASS | **PASS** |
| sens_i Sensor current | uA | <= 100 | <= 100 | 22.1 / 22 | 24.7 / 24.5 | 20 / 19.9 | 24.5 | 75.5 | PASS | **PASS** |
| sens_slope Sensor PTAT slope | mV/C | - | >= 1.4 | 1.89 / 1.87 | 1.9 / 1.88 | 1.88 / 1.86 | 1.86 | 0.459 | PASS | **PASS** |
| sens_mc Sensor error after trim, 30-run MC | C | <= 1 | <= 1 | 0.541 / 0.557 | - / - | - / - | 0.557 | 0.443 | PASS | **PASS** |

Worst points: slow 125 C for gain, NF and switch IL in both views; the drift spread is set by 27 C (highest) against 125 C (lowest) at typ and slow.

Against the E-band paper (the goal beyond the brief; paper figures at room temperature, ours post-layout typ 27 C /
worst): switch IL 2.1 vs 1.98 / 2.48 dB, isolation 26 vs 25.7 / 23.2 dB, RL 18 vs 19.6 / 16.9 dB, gain 26 vs 24.7 /
18.2 dB, NF 6.9 vs 6.48 / 8.20 dB, OP1dB +5.5 vs 2.3 / 0.8 dBm, power 45.5 vs 30.5 / 46.7 mW, area 0.42 vs 0.397 mm2.
At typ 27 C the switch, NF, power and area are at or beyond the paper; gain and OP1dB are not, and no worst-case
figure is (the paper states no corners or temperatures).

## Metal TCR: a model correction found at sign-off

**Finding.** No own model (lines, balun, switch bank and LNA wiring) and no extracted R had any temperature
dependence: every metal loss was its 27 C value at -40 and at 125 C. The kit's own model of extracted metal R
(`libs.tech/ngspice/models/resistors_mod.lib`, subckt `Rparasitic`: "aluminum ... value is taken from extraction
routine") carries **TC1 = 3.53e-3 /K** about tnom 27 C: DC metal R is 1.35 x at 125 C and 0.76 x at -40 C. At 75 GHz a
TopMetal2 strip is skin-limited (R_ac ~ sqrt(rho): about 1.16 x at 125 C), a Metal1 ground nearly uniform (close to
1.35 x). A quarter wave of ms50 loses 0.377 / 0.441 / 0.529 dB at -40 / 27 / 125 C (`lines/qwave` in ngspice, held
by `tests/test_models.tcl` to the hand loss of the model re-evaluated at each temperature within 0.02 dB).

**What the flow does now** (`models/stack.tcl`): sheet R is evaluated at `stack::temp_c`; every own model is
generated at tnom and carries ngspice `tc1/tc2` on its R: DC pieces (line R_dc, via stacks, leads, bank stacks) the
kit's TC1; every skin-effect branch (Rx and Lx together, so the branch's phase stays put) a fit of the model's own
R_ac - R_dc re-evaluated at -40 and 125 C (`stack::tc_fit`, exact at the three bench temperatures). Every R written
by `flow/layout/pex.tcl` and `pex_top.tcl` carries the kit's TC1, as the kit's Rparasitic does. At 27 C every model is
unchanged to the printed digit (the generated library with the tc terms removed is identical). NF is now held over
-40/27/125 C too (the noise bench ran at 27 C only; the worst NF is at 125 C).

**Effect on the design as it stood (same netlists; gain at 75 GHz, dB, at -40 / 27 / 125 C; before -> after):**

| view | corner | -40 C | 27 C | 125 C | K min | drift |
|---|---|---|---|---|---|---|
| sch | typ | 26.57 -> 27.61 | 27.60 | 25.82 -> 24.25 | 3.01 -> 1.70 | 1.78 -> 3.35 |
| sch | fast | 28.67 -> 29.48 | 30.62 | 28.87 -> 27.47 | 1.31 -> **0.26** | 1.95 -> 3.14 |
| sch | slow | 21.98 -> 23.07 | 22.77 | 21.03 -> **19.53** | 6.53 -> 4.61 | 1.74 -> 3.55 |
| pex | typ | 24.91 -> 26.09 | 25.40 | 23.78 -> 21.94 | 3.68 -> 2.24 | 1.62 -> 4.15 |
| pex | fast | 27.35 -> 28.28 | 28.29 | 26.65 -> 25.10 | 2.16 -> 1.10 | 1.63 -> 3.19 |
| pex | slow | 20.82 -> 22.14 | 21.20 | 19.53 -> **17.63** | 7.05 -> 4.71 | 1.68 -> 4.51 |

Switch IL at slow 125 C: 2.26 -> 2.52 dB (sch), 2.24 -> 2.54 dB (pex). The cold LNA has less loss, so it is less
stable (K 0.26 at fast -40 C, the dip at 58-61 GHz at the output); the hot LNA loses 1.5-1.9 dB.

**What was done about it (two helpers in parallel, merged by the lead):**
- Switch (reports/swt.md "Metal TCR"): one stub ground pad shared by both stubs, the device column 5 um towards the
  stub, wider emitter stacks (Via3/4 95, TopVia1 30, TopVia2 8 cuts per device), each in the bank model and held
  by the geometry check; IL at slow 125 C 2.44 dB (sch) / 2.48 dB (pex), every switch row passes in both views.
- LNA/bias (reports/lna.md "Metal TCR retune"): a hot-boost npn in the PTAT retarget (current about exponential in
  T), the fixed and linear parts lowered, a stronger process-compensating sink, lna1 le 35 um (walk re-run: Cdc 7.3,
  lb 182 um), lna2 lcas 80 um. Schematic: gain, drift, K, power, NF, VCE pass; OP1dB at 27 C fails at fast and slow
  (the rows conflict at the 50 mW cap: drift and cold stability want little cold/room current, OP1dB wants room
  current in stage 2).
- Lead: bias compaction (area 0.425 -> 0.392 mm2), and the bias layout's DC distribution for the new circuit (below).

## What fails post-layout, and why

Post-layout minus schematic, gain at 75 GHz (dB) at -40 / 27 / 125 C: typ -0.78 / -1.74 / -2.26, fast +0.40 / +0.22 /
-1.39, slow -0.32 / -1.38 / -2.00; NF +0.66..+0.82 dB everywhere. The extraction costs most at 125 C, where every
extracted R is 1.35 x its 27 C value and the extracted bias gives 2-3 % less hot current (below).

| row | post-layout worst | limit | where | cause (measured) |
|---|---|---|---|---|
| fe_gain | 18.16 dB | >= 20 | slow 125 C (sch 20.16) | block loss of the extracted lna1 (about 1 dB: c1 strip, vdd crossing, input field; "Extraction fidelity" below) and lna2 (about 0.5 dB), more at 125 C with the metal TCR on every extracted R |
| fe_nf | 8.20 dB | <= 8 | slow 125 C (sch 7.39) | lna1's extracted input wiring ahead of Q1 (+0.5..0.8 dB) on top of the hot HBT's noise; NF is held over temperature since this session |
| gain_drift | 2.44 / 2.47 dB | <= 2 | typ / slow | the hot end loses 1.5-2 dB more than the cold end post-layout (typ 24.51 / 24.74 / 22.31 dB) |
| fe_op1db | typ 2.31 / fast 0.82 / slow 1.02 dBm (coarse, see below) | >= 2 | 27 C, fast and slow | already short in the schematic at fast and slow (stage-2 current at 27 C, reports/lna.md) |

**What would close it (levers with their measured size; none fits in this session):**
- Gain per mW at hot: the stage-2 load lines lose 4.6 dB at slow 125 C (reports/lna.md "Stage-2 load Q": no line
  of this stack beats ms50 like for like); a transformer or a different output network, not a retune.
- lna1's block loss (about 1 dB, NF +0.5..0.8 dB): a shorter c1 strip and no vdd crossing under c1 (reports/layout.md
  lna1 section), i.e. a re-drawn stage 1.
- OP1dB: an output match sized for the lower stage-2 current, or a room-temperature current step that the drift row
  tolerates; the hot boost's exponential law makes both hard (reports/lna.md).
- Before any tape-out: the hot boost's base is a fixed fraction of vcc (5 % of vcc moves the hot current about 2x,
  1 % of the Rb1/Rb2 ratio 2-4 %): it needs a VBE- or bandgap-referenced vbb and a Monte Carlo of the bias.

## The extracted bias against its schematic (cells/bias/refcheck.tcl, 3 % tolerance)

The retuned bias brought two circuits whose currents are exponential in a few mV: the beta sink's weak-inversion
driver with its low-value emitter R (Rqs 1.1 um) and the hot boost (Re 0.5 um, base at 0.747 V). Worst deviation of
the extracted bias (front-end op, extracted bias, every other block schematic) over 3 corners x 3 temperatures:

| bias layout | worst ic2 | worst P_total | note |
|---|---|---|---|
| as retuned (hot boost at the row's east end, 0.6 um emitter tracks) | +22.1 % (fast 125 C) | +9.5 % | the qse net added 80 ohm beside Rqs (122 mV at the sink current); the rail at the east end sat 8 mV up |
| hot boost at the rail's pin (`gen::near_pin`) | +22.1 % | +9.5 % | the rail was not the cause |
| + fat qse / qbe nets (3 um tracks, 3 x 3 cut columns) | **-3.68 % (typ 125 C), +3.53 % (fast 125 C)** | -3.38 % | **REFCHECK FAIL by 0.7 points at 125 C only**; -40 / 27 C within 1.6 % |

The residual grows with temperature (the extracted wiring's TCR; the schematic bias has no wiring models). Not taken
further here: each bias extraction takes 17 min single-threaded. `make signoff` fails on it (postlayout-bias), as it
must; the post-layout table above uses this extraction.

## DRC / LVS / geometry (final run; kit KLayout decks, full deck with recommended and extra rules, density off)

| cell | DRC errors (s) | LVS, pins and Nx/w/l (s) | geometry |
|---|---|---|---|
| frontend (top) | **0** (27) | **match** (5) | no top-level lines; the balun in place: rings, width, outer, spacing, leads within +-0.05 um of models/balun.tbl |
| swt | 0 (25) | match (7) | 4 lines and 2 banks (models/bank.tbl fields, cuts exact) |
| lna1 | 0 (53) | match (8) | 2 lines, 14 wiring pieces |
| lna2 | 0 (54) | match (7) | 4 lines, 36 wiring pieces |
| bias | 0 (21) | match (3) | no lines |
| sensor | 0 (37) | match (8) | no lines |
| balun | 0 (50) | (no devices) | both windings, leads, DC separate |

DRC times with `--mp 4..8` on a loaded 8-core machine. Density and fill: the front-end is a block placed in the
customer's test vehicle, not a finished tile, so density is off as the brief asks. A trial of the kit's `filler.py` on
a copy of the top placed no fill shapes (not investigated); over the lines and the balun the fill would have to be
blocked, and that keep-out belongs to the integration of the tile.

## Area (row `area`, measured from the GDS)

1081.3 x 367.5 um = **0.397 mm2** (limit 0.5, margin 0.103; the paper's 0.42 mm2 met). The retuned bias row is
longer (four devices, wider PMOS mirrors) and overhangs the switch's west edge by up to 155 um; its Rf2 is drawn
1 um wide (was 2 x 60 um) so the row stays 92 um tall (0.425 mm2 before that).

## Extraction and post-layout run times (final run)

kpex: bias 995-1079 s (single-threaded capacitance distribution; 11 k R / 17 k C), lna2 72 s, lna1 32 s, swt 61 s,
sensor 16 s; an unchanged block reuses its last kpex run (`build/pex/<cell>/kpex_cache`, keyed on the cut GDS with its
date fields masked, the reference and the options). Front-end post-layout benches: sp 3-4 min, noise 3 temperatures
5-8 min, P1dB transient about 8 min per power point on the 28 k-element
netlist, i.e. 70-80 min per corner for the bench's 9-10 sequential points: the bench did not finish in this session
(the first sign-off attempt timed out at 3600 s; the timeout is now 7200 s).

**Post-layout OP1dB, coarse (by hand, not the bench).** The extracted deck of each corner run at 5 input powers in
parallel (-40 dBm reference, -25, -22, -19, -16 dBm; the bench's transient and Fourier sum), the 1 dB point
interpolated linearly on the 3 dB grid (which reads up to ~0.35 dB low past the knee, reports/lna.md):

| corner | small-signal gain (dB) | compression at -25 / -22 / -19 / -16 dBm (dB) | OP1dB (dBm) | schematic bench (dBm) |
|---|---|---|---|---|
| typ | 24.55 | 0.27 / 0.64 / 2.06 / 4.38 | 2.31 | 2.96 |
| fast | 24.71 | 0.66 / 1.14 / 2.34 / 4.51 | 0.82 | -0.82 |
| slow | 20.31 | 0.17 / 0.36 / 0.78 / 1.69 | 1.02 | 1.61 |

So OP1dB fails post-layout at fast and slow as in the schematic (the fast corner's extracted bias carries 1.6 % more
stage-2 current at 27 C than its schematic, and the extracted load is less peaked).

## Planted faults (tests/faults/, every one run by `make test` on a copy of the tree; all caught on the final tree)

| fault (brief / issue) | check that must fail | caught by |
|---|---|---|
| stage-1 emitter length halved (brief) | fe_gain or fe_nf | the schematic rows: slow gain 19.0 dB and NF 8.39 dB FAIL |
| shunt HBT emitter opened in the layout (brief) | LVS | `layout_swt_emitter_open` (the new Via2 stack line): LVS FAIL swt |
| sensor emitter ratio 1:1 (brief) | sens_slope | sens_slope FAIL |
| stub shortened by a quarter (brief) | geometry check | `layout_swt_stub_short` (135 vs 180 um): GEOM FAIL; schematic `swt_stub_short`: sw_rl FAIL |
| balun metal spacing cut (brief) | DRC | `fel_balun_space`: DRC FAIL (TM1.b/TM2.b) and GEOM FAIL (the modelled spacing) |
| a metal spacing cut / a device mis-sized / a net opened (issues 6, 7) | DRC / LVS / LVS + post-layout view | `layout_swt_m1_space` (M1.b), `layout_swt_rppd_length`, `fel_top_sct_open` (LVS and pex_top) |
| drawn geometry off its model | geometry check | `layout_swt_arm_short`, `layout_swt_bank_tab`, `layout_lna1_wiring_wide` |
| 24 GHz variant: body short, one-device stack | its table | `swt24_body_short`, `swt24_stack_one` |
| the bias's reference ground offset (3.5 ohm under QR2) | refcheck | `bias-refcheck-fault` (tests/test_layout_bias.tcl) |


---

## History: floor plan v3 and the block-level closure (12:00-16:30 UTC, before the metal TCR; figures superseded above)

### What is drawn, and how

| cell | source | how |
|---|---|---|
| lna1 (re-drawn) | `cells/lna1/lna1.mag.tcl` | **72.3 x 195.7 um = 0.014 mm2** (v2 226 x 96 = 0.022): input west, c1/pcold east at the balun's lead pitch (14 um, pcold south), vb1/vdd north. Q1 placed turned (Magic "90": collector strip east, base west, emitter stripe north-south), every wiring piece around it the v2 piece turned with it (same models/wiring.tbl rows, stacks/plates drawn -rot); Xle (45 um) south to its ground pad; Xlb (179 um) bent N 82.1 / E 28.6 / S 68.4 um (legs w + 2 h + 0.1 apart), its far end on Cbb just above c1; Cpc south-east under c1, Rpc below it, vdd (Metal3, 3 um) up the east strip crossing under pcold and c1 at right angles; Rbb east of the stub's south leg, its bb feed by Metal2 from a stack on a TopMetal2 tab out of Cbb's field (a stack under the line itself is cut away with the strip in the extraction: Rbb floated and the block lost 20 dB, caught by the block substitution) |
| bias, sensor | unchanged (`gen::block` gap 1.5 um; sensor R2 lying) | bias above the switch (mirrored, pins east), sensor under lna2 east of outn's corridor (mirrored, pins east) |
| balun | unchanged (`cells/balun`, primary opened S, secondary N) | placed turned 90 degrees clockwise (primary leads W onto lna1, secondary E onto lna2); its in-place geometry check takes the turned openings from `frontend.winding` (`geom_balun.tcl`: "bal1 cx cy - - - W E") |
| frontend (top) | `cells/frontend/frontend.mag.tcl` (+ `edge_metal1.py`, `pin_boxes.py`) | floor plan v3; logs every top-level wire, block pin, top port, block box and RF-port corridor (now a box grown to the block edge on one side, N/S/E/W) to `frontend.wires` |

### Floor plan v3

```
 +--[bias (mirrored)]-|spine|==== top bus (Metal5: vcasc vb2 vb1 vptat vdd vcc) ====================|e|
 |  ^ above the strap |     |     |vb1 |vdd        |vb2          |vcasc     ^ outp corridor        |a|
 +==v2=== ground strap ======+  +----+      [Cct Rct]      +---------------------------+      |s|
 |                           |  |lna1|  c1 +-------+  s1    |                           |      |t|
 |  switch (mirrored:   rf2 = in   |  =====|balun  |========| lna2 (inputs west)  outp N |      | |
 |   rf2 north)              |  |    | pcold |(p W,s E)| s2 |                   outn S  |==vcc |s|
ant                          |  +----+     +-------+     +---------------------------+      |p|
 |                    rf1 ==+  |                              ||outn corridor [sensor (mirrored)]=|i|
 |                           |  | rf1 corridor (E, then S)     ||(Metal1 ground, 2nd vss port)     |n|
 +------------------------v1-+--+..............................vv.............................+e+
```

- **switch** at the origin, mirrored top-bottom (its receive throw rf2 north, TX throw rf1 south); its rfc pad is the
  top's `ant` (outside the block and the area, its model `rfpad` in the netlist, as v1/v2).
- **lna1** abuts the switch, `in` on the rf2 pad (9 um TopMetal2 join inside both boxes, as v1/v2); its bottom edge
  stays 108.5 um or less below its input (checked in both cell scripts), so **rf1's corridor** runs east out of the
  switch and then south under lna1 to the block's bottom edge.
- **balun turned 90 degrees** east of lna1: p1 centred on c1, p2 on pcold, the 4.5 um gap bridged by TopMetal2
  joins of the lead width (the drawn lead ring-to-pin is the model's 5.5 um; geometry check in place).
- **lna2 unturned**, abutting the balun: the secondary pads meet inp/inn (no wire); outp looks north, outn south along
  free corridors to the block edge.
- **DC**: the bias above the switch and the ground strap, a Metal4 spine east of it (one track per net: vss 5 um to
  the switch's plane, vcc/vdd 5 um, bias nets 1 um), a Metal5 **top bus** over lna1, the balun, Cct/Rct and lna2 with
  Metal4 drops to lna1's vb1/vdd (north edge), Rct's vb2 and lna2's vcasc; an **east spine** beyond lna2 to lna2's vcc
  pin (the vcc port there: its 10 mA enter right at the pin), the sensor's pins and lna2's plane (the sensor's vss).
  The vdd port is the top of lna1's vdd drop (its 2.2 mA 30 um from the port). The bus crosses outp's corridor at a
  right angle (Metal5, AC-grounded nets); no block sits in a corridor.
- **Cct/Rct** (the top's own devices) above the balun between lna1 and lna2: Cct's top plate and Rct on the balun's
  sct pin (now on the turned balun's north edge) by a Metal2 riser, Cct's bottom plate on lna1's east-edge plane.
- **one ground along the RF chain**: Metal1 bridges lna1-balun (6) and balun-lna2 (6); a 28 um Metal1 strap over
  the switch's top edge from its top-edge plane into lna1's west-edge plane (the switch has no vss Metal1 on its
  east edge: throw pads and device banks); and the output's ground: lna2's plane carried down outn's corridor
  to the block's bottom edge (two 26 um strips, a 4.5 um slit) with a **second vss port** there (the output pad's
  ground; `pex_top.tcl` now takes several ports per net). Without it the whole LNA met the top's only vss pin through
  the strap: +0.12 dB NF (wired vs ideal ground, blocks schematic, typ 27 C); with it +0.06 dB.
- Every top-level wire and stack is checked as it is drawn (any metal of one net within 0.3 um of another net's on
  the same layer is an error before LVS), as v2.

### DRC / LVS / geometry (kit KLayout decks; full deck, recommended + extra rules; density off)

| cell | DRC errors | DRC s | LVS | LVS s | geometry |
|---|---|---|---|---|---|
| frontend (top, v3) | **0** | 105-107 (mp 2) | **match** (hierarchical: pins, Nx/w/l) | 9-12 | 0 top-level lines; **balun in place** (turned): rings w 8.000 / outer 64.000 / openings 6.000 / lead gaps 6.000, leads 5.500 / 5.500 um (joins included), one piece per winding, no TopVia2 on the primary (2.4-3 s) |
| lna1 (re-drawn) | **0** | 57-74 (mp 3) | **match** | 5-9 | Xlb 179.00/179.00 um (bent, 3 legs), spacing 19.55 um (>= 2 h), ground 87.0 %; Xle 45.00/45.00, ground 89.4 %; 14 wiring pieces OK, cuts = model in every stack (3 s) |
| balun, bias, sensor, lna2, swt | unchanged blocks; covered by the top's full-deck DRC (flattened) and hierarchical LVS | | | | |

### Area (spec row `area`, bench frontend/layout, measured from the GDS)

| row | brief | ours | measured | margin |
|---|---|---|---|---|
| area (mm2, no pads) | <= 0.5 (target 0.42) | <= 0.5 | 1001.8 x 337.4 um = **0.338** | **+0.162 PASS** (v2 0.530, v1 0.632) |

Block boxes (um): swt 467.5 x 240 = 0.112; lna2 364.5 x 188.2 = 0.069; bias 392.6 x 58.6 = 0.023; lna1 72.3 x 195.7 =
0.014; sensor 250.5 x 45.1 = 0.011; balun 70.5 x 84 = 0.006: **sum 0.235 mm2, utilisation 70 %** (v2 47 %). The
height is the switch (240) + lna2's drop below it (lna2's inputs sit 95 um above its bottom, the balun centre 7 um
under c1) + the bus over lna1 (lna1's top is its bent stub: 195.7 um block height); the width is the chain plus the
east spine. (`tests/test_frontend_layout.tcl` fel-area-target holds the top <= 0.42 mm2.)

### lna1 re-drawn: what changed electrically, and the block loss

Every RF piece is still a models/wiring.tbl row; the rows are v2's except **lna1_c1d 31.713 -> 35.245 um** (the
plane east of the bent stub's south leg must reach 17 um for the stub's 85 % ground coverage, and the c1 strip runs
from the collector stack to that edge: +2 pH, +0.26 fF; schematic effect +0.03 dB). The b1 drop lna1_bd keeps v2's
14.637 um although the bent stub no longer needs it: the input walk sizes lb without the drop, and the schematic's
match was tuned with it (a 2 um drop cost 0.26 dB of NF at typ in the schematic view; lb 192 um would have
recovered it -- a netlist value, not changed here). Line lengths and device sizes are the netlist's (cdc 7.1, lb
179, le 45 um).

Block substitution (`cells/frontend/blkpex.tcl -blocks lna1`: lna1 R+C, everything else schematic), gain / NF:

| netlist | lna1 layout | schematic typ / fast / slow (dB) | lna1 R+C | loss | NF delta |
|---|---|---|---|---|---|
| today's (cdc 7.1, lb 179), 27 C | v3 | 25.21 / 28.59 / 20.51, NF 6.05 / 5.31 / 6.93 | 24.17 / 27.43 / 19.69 | -1.04 / -1.15 / -0.82 | +0.55 / +0.56 / +0.51 |
| same, -40 C / 125 C | v3 | | | -0.81 / -0.70 / -0.65; -1.08 / -1.27 / -0.85 | +0.55..+0.56; +0.51..+0.56 |
| 7f188ec's (cdc 5.8, lb 186; v2 drawable), 27 C | v2 | 25.01 / 28.45 / 20.21, NF 6.08 / 5.35 / 6.96 | 23.97 / 27.25 / 19.42 | -1.04 / -1.20 / -0.78 | +0.69 / +0.71 / +0.65 |
| same | **v3** | 25.04 / 28.48 / 20.23, NF 6.09 / 5.36 / 6.98 | 23.92 / 27.17 / 19.39 | -1.12 / -1.30 / -0.84 | +0.66 / +0.68 / +0.62 |

(The v2 layout cannot draw today's Cdc 7.1 um: the apples-to-apples row uses the netlist both can draw, in scratch
copies of the tree with today's flow.) **Against v2 the extracted block is 0.03-0.08 dB lower in gain and 0.02 dB
better in NF; its loss against its own schematic grew by 0.05-0.10 dB** (the brief asked for no growth): the longer
c1 strip (in both views) and the vdd crossing under c1 (0.28 fF c1-vdd, not in the schematic: 0.03 dB measured by
removing it from the extracted netlist) account for it; a Metal2 crossing (1.2 um) did not measurably help. What would
close it: c1 back to 31.7 um needs 3.5 um less plane east of the stub (coverage then 83 % < 85 %), i.e. a stub of
two legs with more room (a taller band) or Cbb moved off the south leg's end.

### Post-layout view of the top (`make pex-frontend`: blocks' own R+C + `pex_top.tcl`)

Top-level wiring (ground wired), `build/pex/frontend/wiring.txt`:

| net | R series sum (ohm) | C total (fF) | v2 | note |
|---|---|---|---|---|
| rf2 (switch -> lna1) | 0.03 | 0.8 | 0.03 / 0.8 | 9 um TopMetal2 join |
| c1 / pcold (lna1 -> balun) | 0.02 / 0.02 | 0.74 / 0.74 | same | 4.5 um TopMetal2 joins (the rest of the 5.5 um leads is in the balun model) |
| s1 / s2 (balun -> lna2) | - | - | - | abutment: no wire |
| vcc / vdd / vss | 16.4 / 20.4 / 12.7 | 81 / 93 / 316 | 12.8 / 26.6 / 12.8 | sums over all branches; lna2's vcc and lna1's vdd fed 30 um or less from their ports; vss includes the output ground strips |
| vb1, vb2, vcasc, vptat, sct, v2 | 6.7-75 | 8-58 | 5-113 | bias nets, 1 um (uA) |

Front-end gain / NF at 75 GHz, sp and noise benches, 27 C. **The switch is its schematic** in every row (its kpex run
is the SW helper's); lna1, lna2, bias, sensor extracted 12:00 UTC (klayout-pex 0.6.12, 20-121 s each):

| case | gain typ / fast / slow (dB) | vs all schematic | NF typ / fast / slow (dB) |
|---|---|---|---|
| all schematic | 25.21 / 28.59 / 20.51 | - | 6.05 / 5.31 / 6.93 |
| **top wiring R+C**, blocks schematic, ground wired | 25.47 / 29.04 / 20.66 | +0.26 / +0.45 / +0.15 | 6.11 / 5.38 / 6.98 (+0.06 / +0.07 / +0.05) |
| top wiring R+C, blocks schematic, ground ideal | 25.03 / 28.39 / 20.32 | -0.18 / -0.20 / -0.19 | 6.06 / 5.32 / 6.95 |
| lna2 R+C | 24.75 / 28.24 / 20.03 | -0.47 / -0.35 / -0.48 | +0.01 / +0.01 / +0.02 |
| lna1 + lna2 R+C | 23.62 / 26.93 / 19.18 | -1.59 / -1.65 / -1.33 | +0.56 / +0.57 / +0.53 |
| lna1 + lna2 + bias + sensor R+C | 25.26 / 29.43 / 20.55 | +0.05 / +0.85 / +0.04 | +0.53 / +0.54 / +0.49 |
| **blocks R+C + top wiring R+C** (switch schematic) | **25.29 / 29.54 / 20.55** | +0.07 / +0.95 / +0.04 | 6.62 / 5.89 / 7.46 |

The top wiring costs 0.06 dB of NF; its ground path (the strap and the bridges: R only, no L, each block's plane one
node) raises the gain 0.15-0.45 dB against an ideal ground (v2: +0.11 dB at typ), i.e. some common-ground feedback
between the switch's ground and the LNA's; say so with any figure of this view. The bias's extraction raises the gain
by 1.6-2.5 dB (its DC currents move; the bias block is unchanged here). The corner table in view pex
(`make postlayout-frontend`) still waits for the switch's R+C netlist.

### The balun model follows the drawn balun (models/balun.tcl)

`models/balun.tbl` now carries the openings (p_open S, s_open N) and lead lengths (5.5 / 5.5 um); the model:
openings 180 degrees apart -> the stacked halves run the other way round (K < 0) and the inter-winding C joins
p1/p2 to sct and pct to s1/s2 (the ends lie over the other winding's centre); each lead is a series R + L with C
to ground from the microstrip model of its strip, the two leads of a pair coupled by the image-method mutual
(k 0.31 primary, 0.18 secondary). L1, L2, k, Q are unchanged (they come from outer, width, turns). Schematic
effect (typ, 27 C): gain 27.41 -> 26.91 dB, s11 -9.3 -> -11.7 dB; slow 125 C 20.36 -> 20.29 dB (row >= 20
holds). **fe_k fails at the fast corner: K min 0.69 at 65 GHz, -40 C** (ideal v1 model 1.29; v1's *drawn* balun,
42/30 um leads on one side, would give -0.92). The LNA is marginally stable at fast/cold and any real balun
geometry shows it; `fe_k` is listed in `spec/known_open.txt` for the LNA owner (stability margin at 60-70 GHz),
not hidden by an idealised model.

### Sensor post-layout (view pex, R2 lying along the row)

| row | limit | pex typ / fast / slow | margin | status |
|---|---|---|---|---|
| sens_nl (C) | <= 1 | 0.48 / 0.52 / 0.43 | 0.48 | PASS |
| sens_i (uA) | <= 100 | 22.0 / 24.5 / 19.9 | 75.5 | PASS |
| sens_slope (mV/C) | >= 1.4 | 1.88 / 1.89 / 1.87 | 0.47 | PASS |
| sens_mc (C, typ) | <= 1 | 0.60 | 0.40 | PASS |

(Folding R2 into ten series segments or the PCell's bends was tried first: series rppd left ngspice "singular
matrix" warnings in the temp/mc benches (the r3_cmc internal nodes at the zero-bias start), and the kit deck
extracts a bent rppd's l differently from the PCell's l (19.345 um drawn -> 20.4 um extracted), so a bent R2
cannot match a netlist that simulates the kit model right. Laying R2 down needs neither.)

### Planted faults (tests/faults/, run by tests/test_faults.tcl)

| fault | check | result |
|---|---|---|
| fel_balun_space: ring openings and lead gaps drawn 1.0 um (model 6.0) | DRC + balun geometry | DRC FAIL (TM1.b/TM2.b), GEOM FAIL (spacing 6.000): caught (unchanged) |
| fel_top_sct_open: the Metal2 riser from the sct stack beside Cct towards the balun's sct pin left out (recipe updated to v3) | top LVS + post-layout view | LVS FAIL frontend, PEX FAIL: top-level wiring open on net sct: caught (5 min 18 s: the copy lays out every block) |
| layout_lna1_wiring_wide: the c1 strip drawn 6 um wide against its 3 um model (recipe updated to the east-running strip) | lna1 wiring geometry | GEOM FAIL XWc1d width 6.000: caught (27 s) |

tests/test_frontend_layout.tcl (16 tests, no copy of the tree): fel-floorplan (no box overlap; switch | lna1 | balun |
lna2 west to east, lna1 abutting the switch, the balun within 10 um east of lna1, lna2 abutting the balun),
fel-rf-abutment (the only RF wires are the rf2, c1, pcold TopMetal2 joins; none for s1/s2), fel-rf-ports (rf1 /
outp / outn corridors, grown to the block edge on their side, free of blocks), fel-area-target (<= 0.42 mm2),
fel-balun-geom-top (the turned balun in place), fel-pex-top / fel-pex-top-open. tests/test_layout.tcl's
layout-lna1-floorplan now holds v3's pins: box <= 80 x 200 um, in west, c1/pcold east 14 um apart (pcold south),
vb1/vdd north.

### Time budget

Top layout 70-79 s with the blocks up to date; DRC 105-107 s (mp 2), LVS 9-12 s, balun geometry in place 2.4-3 s,
pex_top 0.2 s, area bench 1 s. lna1: layout 17-21 s, DRC 57-74 s (mp 3), LVS 5-9 s, geometry 3 s, kpex 45-52 s
(2-3 threads), block substitution 10 s. test_frontend_layout.tcl: 16 tests, 2 min.

### Extraction fidelity: how much of the block-level loss is real (2026-12-16, H5 measurements)

Two extraction errors were found and fixed in `flow/layout/pex.tcl` / `pex_cut.py`:
- **Line re-insertion point.** kpex makes a node only where a label sits on a pin-purpose shape; the cut-line
  labels had none, so each re-inserted line hung on a device terminal and skipped the via stacks between strip and
  device. Now each line attaches to the TopMetal2 node nearest its drawn end.
- **Emitter double count.** kpex gives npn13G2 one E terminal on one emitter strap, so all Nx emitters' current
  crossed that strap's 8 Via1 cuts (1.1 ohm at Nx=4). The kit model's terminals are the PCell pin shapes (C, B on
  Metal1, E on Metal2: inferred from the PCell; no kit document states the de-embedding plane), so Metal1/Metal2 R
  inside a device's own terminal area is now shorted. Single device at 75 GHz: the error cost 0.32 dB S21 at Nx=4,
  0.49 dB at Nx=6. (The kit model is VBIC level 9, not HICUM/L2.)

Block substituted into the front-end, rest schematic, 27 C, gain loss against the schematic (budget <= 1.5 dB,
NF <= +0.5 dB):

| block | flow before | both fixes | verdict |
|---|---|---|---|
| lna1 | 1.90 / 1.73 / 1.49 dB, NF +0.66 / +0.88 / +0.40 | 2.12 / 1.90 / 1.72 dB, NF +0.79 / +1.00 / +0.54 | fail by 0.2-0.6 dB |
| lna2, lload 280 um (committed) | 3.90 / 0.69 / 4.79 | 4.13 / 0.84 / 5.07 | fail: extracted C moves the peak to 69 GHz |
| lna2, lload 235 um (layout-aware retune) | 1.43 / -0.24 / 2.18 | 1.37 / -0.16 / 2.06 | fail at slow by 0.56 dB |

The loss is therefore mostly real: the attachment fix costs more than the double-count fix gives back (the old
flow was optimistic). The same trap as the switch (reports/swt.md) holds here: a layout-aware retune (lload 235)
detunes the schematic view. The open fix for both is to carry the drawn wiring C into the schematic as own
geometric models, then tune one value for both views. Not committed: lload stays 280 um.
