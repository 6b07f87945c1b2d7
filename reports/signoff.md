# CUSPRX front-end layout sign-off (issue #7) -- floor plan v2, state at 2026-12-16 09:00 UTC

Measured on the 8-core machine shared with two other helpers (Magic 8.3, KLayout 0.30.8, ihp-sg13g2 0.3.0).
**Status: top cell re-drawn as floor plan v2: every RF connection between blocks is an abutment (no RF net in
the DC wiring), DRC 0 on the full deck, hierarchical LVS match, balun geometry checked in place, top-level
post-layout view with no open net. Area 765.3 x 692.6 um = 0.530 mm2 (v1 0.632): the row `area` <= 0.5 still
FAILS by 0.030 mm2; below, why no plan with today's block pins reaches 0.5 and which block change does.**
The blocks (switch, lna1, lna2) are read from their GDS at build time (no size typed): these figures are for the
blocks of 08:30 UTC.

![top](img/layout_frontend.png)  ![balun](img/layout_balun.png)

## What is drawn, and how

| cell | source | how |
|---|---|---|
| bias | `cells/bias/bias.mag.tcl` -> `gen::block` | generated from the netlist (every size read at layout time), device gap 1.5 um instead of 4 um: 394.6 x 71.6 um (was 437 x 72); DRC 0, LVS match |
| sensor | `cells/sensor/sensor.mag.tcl` | R2 (rppd 0.5 x 200 um) **lies along the row above the Metal3 track bank** instead of standing: 250.5 x 45.1 um (was 260 x 204). Netlist unchanged (one 200 um rppd: its value, TC and R2/R1 ratio as before); DRC 0, LVS match, post-layout rows pass (below) |
| balun | `cells/balun/balun.mag.tcl` + `balun_oct.py` | drawn from `models/balun.tbl` row bal1 (outer 64, width 8, spacing 6, 1 turn), now with its openings and leads in the table: **primary (TopMetal2) opened south, secondary (TopMetal1) opened north**, straight leads (primary 1 um in the cell + 4.5 um TopMetal2 join in the top = 5.5 um; secondary 5.5 um ending in TopMetal2 pads over TopVia2), sct tapped on the secondary's south side by a stack to Metal2 under the primary's opening, 10 um Metal1 shield margin (>= h(TM2, M1) = 9.73 um). 84 x 70.5 um (was 104 x 142) |
| frontend (top) | `cells/frontend/frontend.mag.tcl` (+ `edge_metal1.py`, `pin_boxes.py`) | floor plan v2, every box and pin (label and pin shape) read from the block GDS; logs every top-level wire, block pin, top port, block box and RF-port corridor to `frontend.wires` (pex_top.tcl, the floor-plan tests) and the balun's placement to `frontend.winding` (its geometry check in place) |

## Floor plan v2

```
  +------------------- top bus (Metal5: vcc 5 um, vdd 5 um, vb1 1 um) -------------------------+
  | [sensor]            |s|  +--------------+                                                   |
  |                     |p|  | lna2 (R90:   |                                                   |
  | <===== outp ======  |i| outp  inputs   outn ======> (outn corridor)                         |
  |                     |n|  |  south)      |  |vdd                                            |vb1
  | [bias]              |e|  +--------------+  |                                               |
  |                     | | [Cct Rct]-sct-[balun] vdd strap ==> (vdd in at the east edge)      |
  +==v2=====ground strap=====================+ p1 p2 joins                                     |
  |                                          [lna1: in  c1 pcold vdd ................... vb1]--+
  |  switch, mirrored (rf2 north)     rf2=in +------------------------------------------+
  ant                                    rf1 =====> (rf1 corridor, free to the east edge)
  +------------------------------------------+ v1
```

- **switch** at the origin, mirrored top-bottom when its receive throw (rf2) is in its lower half, so that lna1
  sits at the switch's top; its rfc pad is the top's `ant` (the pad is outside the block and the area, its model
  `rfpad` stays in the netlist, as v1).
- **lna1** abuts the switch, `in` on the rf2 pad (9 um TopMetal2 join inside both boxes, as v1).
- **balun on lna1's north edge**: its p1 lead centred on lna1's `c1`, p2 lands on the `pcold` plate; the cell's
  bottom edge sits `lead_p_um - 1 um` = 4.5 um above lna1 (room for the switch's top-edge control run v2), the
  gap bridged by two TopMetal2 joins of the lead width: the drawn primary lead, ring to lna1's pin, is the
  model's 5.5 um (geometry check in place).
- **lna2 rotated 90 degrees counter-clockwise** (Magic 270: its west edge, inp/inn, faces south) abutting the
  balun's top: the secondary pads meet inp/inn directly (no wire); its outp looks west and outn east along free
  corridors (ms50 half width + 2 h either side) to the block edge; rf1 looks east under lna1 along its own.
- **DC**: bias and sensor mirrored (pins east) west of lna2, one vertical Metal4 "spine" track per net between
  them and lna2 (supplies/ground 5 um, bias nets 1 um), a Metal5 bus over lna2 for the nets east of it (vcc from
  lna2's top pin, vdd to lna1's north pin, vb1 to lna1's east pin). vdd comes in at the block's east edge on a
  10 um strap straight to lna1's vdd (2.2 mA, 1 ohm), vcc right over lna2's vcc pin (10 mA); the bias and sensor
  take theirs through the bus and spine. v2 (switch control, top edge after the mirror) runs west on Metal2 just
  above the switch; v1 is a pin on the bottom edge. DC tracks cross the outp/outn corridors at right angles on
  Metal4/Metal5 (AC-grounded nets); no block sits in a corridor.
- **one ground along the RF chain**: Metal1 bridges between facing vss planes (lna1-balun 5, balun-lna2 6) and
  an 18 um Metal1 strap from the switch's top-edge plane into the balun's shield (the switch has no vss Metal1 on
  its east edge: its device banks are there). A first version joined them by a 0.8 um link in the 1.8 um gap
  under the balun: 3 ohm of common ground between switch and lna1 cost 2.7 dB (typ, blocks schematic, pex_top
  `-ground wired` 23.9 dB vs `ideal` 26.6 dB); with the strap: wired 26.70 dB, ideal 26.59 dB.
- Every top-level wire and stack is checked as it is drawn: any metal of one net within 0.3 um of another net's
  on the same layer is an error before LVS (added after LVS caught Rct's vb2 run on the bias's vcc pin run).

Why lna2 is rotated (the constraint that sets the area): lna1's c1/pcold sit at its **input end** (Q1 next to
`in`), 20-42 um from the switch, and lna1 runs 278 um east. The balun must therefore stand at lna1's west end, and
an unrotated lna2 (inputs on its west edge) east of the balun overlaps lna1 in x and must sit above it: its outn
(south edge, 54.6 um from its input edge) then faces lna1's top and cannot be reached (every lna1/lna2 mirror
combination puts one output on lna1 or on the switch). Compared plans (today's blocks, abutted RF chain):

| plan | RF connections | outputs | area (est.) |
|---|---|---|---|
| lna2 unrotated over lna1 (the compact one) | primary leads 52 um (lna2's inputs are 85 um above its edge) | **outn blocked by lna1** | 0.37 |
| same + a channel for an outn line | primary leads about 90 um, outn/outp lines about 300 um each | reachable | 0.40-0.44 |
| lna2 east of lna1 | secondary (or primary) leads about 200 um | reachable | 0.45 |
| **v2: lna2 rotated over the balun** | **leads 5.5 / 5.5 um, all abutments** | reachable (corridors) | **0.530 drawn** (0.508 without DC overhead) |

The first three fail the brief on the RF side (a blocked port, or leads that add 30-100 % to the 95 pH winding);
v2 keeps the RF chain clean and misses the area row. **What closes 0.5 (and 0.42)**: lna1's c1/pcold at its east
end, so that the balun stands on lna1's east end and an unrotated lna2 follows it (no x overlap with lna1):
switch | lna1 | balun | lna2 in the 240 um band, bias and sensor over lna1 in the band's free 144 um: estimated
about 1.13 x 0.26 = 0.30 mm2 with short leads; or outp/outn on lna2's east edge (the unrotated plan over lna1:
0.37 mm2, but with 52 um primary leads). Both are lna1/lna2 internal changes (their owner's); the floor plan code
reads every pin from the GDS, but the v2 assembly's lna2 orientation and DC bus would have to follow.

## DRC / LVS / geometry (kit KLayout decks; full deck, recommended + extra rules; density off)

| cell | DRC errors | DRC s (mp 2-3) | LVS | LVS s | geometry |
|---|---|---|---|---|---|
| frontend (top, v2) | **0** (09:00 UTC) | 132-139 | **match** (hierarchical: pins, Nx/w/l) | 10-16 | 0 top-level lines (every RF connection an abutment); **balun in place**: rings w 8.000 / outer 64.000 / openings 6.000 / lead gaps 6.000, leads 5.500 / 5.500 um (joins included), one piece per winding, no TopVia2 on the primary ring (6-8 s) |
| balun | 0 | 60 | no devices (see v1 note) | - | both windings 1 turn, w 8.000, outer 64.000, openings 6.000, lead gaps 6.000, leads 1.000 (cell part) / 5.500 um |
| sensor (R2 lying) | 0 | 90 | match | 8 | no lines |
| bias (gap 1.5 um) | 0 | 67 | match | 6 | no lines |
| lna1, lna2, swt | their owners' blocks as they are; covered by the top's full-deck DRC (flattened) and hierarchical LVS | | | | |

Density: the top is a block, not the tile (no pads, no seal ring): density/fill off as for every block.
LVS reference: `flow/layout/netlist.tcl`, hierarchical, unchanged (the rotated and mirrored instances need nothing).
The balun has no devices; its connectivity is held by `geom_balun.tcl` (now run on the balun cell **and** on the
top, `make geom-frontend`) and by the top's LVS.

## Area (spec row `area`, bench frontend/layout, measured from the GDS)

| row | brief | ours | measured | margin |
|---|---|---|---|---|
| area (mm2, no pads) | <= 0.5 (target 0.42) | <= 0.5 | 765.3 x 692.6 um = **0.530** | **-0.030 FAIL** (v1: 0.632) |

Block boxes (um): swt 486 x 240 = 0.117; lna2 169.2 x 363.8 (rotated) = 0.062; bias 394.6 x 71.6 = 0.028;
lna1 278.0 x 96.2 = 0.027; sensor 250.5 x 45.1 = 0.011; balun 84 x 70.5 = 0.006: **sum 0.250 mm2, utilisation
47 %**. The box is switch + lna1 wide (764 um) and switch bottom to lna2's top high (676 um): 0.516 mm2 before
any DC wiring; the DC overhead is the top bus (17 um over lna2) and 1.3 um for vb1/vdd east of lna1.

## Post-layout view of the top (`make pex-frontend`: blocks' own R+C + `pex_top.tcl`)

Same route as v1 (each block its own klayout-pex R+C netlist, top-level wiring as R+C ladders from the logged
rectangles, no inductance, no coupling between top wires). Top-level wiring now (ground wired):

| net | R series sum (ohm) | C total (fF) | v1 | note |
|---|---|---|---|---|
| rf2 (switch -> lna1) | 0.03 | 0.8 | 0.03 / 0.8 | 9 um TopMetal2 join, as v1 |
| c1 / pcold (lna1 -> balun) | 0.02 / 0.02 | 0.74 / 0.74 | 58 / 56 ohm, 37 / 36 fF | 4.5 um TopMetal2 joins (the rest of the 5.5 um leads is in the balun model) |
| s1 / s2 (balun -> lna2) | - | - | 23 / 21 ohm, 20 / 18 fF | abutment: no wire |
| vcc / vdd / vss | 12.8 / 26.6 / 12.8 | 57 / 151 / 85 | 52 / 86 / 113 ohm | series sums over all branches; main loads fed next to their port |
| vb1, vb2, vcasc, vptat, sct, v2 | 5-113 | 9-92 | 119-177 | bias nets, 1 um (uA) |

Figures, sp and noise benches, view pex, 27 C. **The switch is its schematic** in every row (its kpex run takes
18-50 min and is the SW helper's; not run here); lna1/lna2/bias/sensor R+C extracted 08:20 UTC (klayout-pex
0.6.12, 38-127 s each):

| case | gain typ / fast / slow (dB) | f_peak typ (GHz) | NF typ (dB) |
|---|---|---|---|
| all schematic (through the pex path) | 26.91 / 30.38 / 22.01 | 75 | 5.64 |
| **top wiring R+C**, blocks schematic | **26.70 / 30.11 / 21.85** (-0.21 / -0.27 / -0.16) | 75 | 5.68 |
| blocks R+C, top schematic | 22.83 / 28.72 / 16.98 | 67 | - |
| blocks R+C + top wiring R+C | **22.67 / 28.62 / 16.81** | 67 | 6.29 |
| v1 top (for reference, its blocks of 05:20 UTC): blocks R+C + top R+C | 3.5 (typ) | - | 16.6 |

The floor plan now costs 0.2 dB of gain and 0.04 dB of NF; the remaining loss (4.1 dB typ, 5.0 dB slow, peak at
67 GHz) is inside lna1/lna2 (reports/layout.md: lna2's extracted output-tank C, the lload retune) and is their
owner's. The corner table in view pex (`make postlayout-frontend`) still waits for the switch's R+C netlist.

## The balun model follows the drawn balun (models/balun.tcl)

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

## Sensor post-layout (view pex, R2 lying along the row)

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

## Planted faults (tests/faults/fel_*.tcl, run by tests/test_faults.tcl)

| fault | check | result |
|---|---|---|
| fel_balun_space: ring openings and lead gaps drawn 1.0 um (model 6.0) | DRC + balun geometry | DRC FAIL (TM1.b/TM2.b), GEOM FAIL (spacing 6.000): caught (2 min) |
| fel_top_sct_open: the Metal2 riser from the balun's sct pin to Cct/Rct left out (recipe updated to v2) | top LVS + post-layout view | LVS FAIL frontend, PEX FAIL: top-level wiring open on net sct: caught (6 min: the copy lays out every block) |

tests/test_frontend_layout.tcl (no copy of the tree, seconds each): fel-floorplan (no box overlap; lna1 abuts the
switch, the balun stands on lna1 within 10 um, lna2 abuts the balun), fel-rf-abutment (the only RF wires are the
rf2, c1, pcold TopMetal2 joins; none for s1/s2), fel-rf-ports (rf1/outp/outn corridors free of blocks),
fel-balun-geom-top (the balun in place), fel-pex-top-open (a missing sct wire is a PEX FAIL).

## Time budget

Top layout 80-100 s with the blocks up to date (each block's pins read by two KLayout runs); DRC 132-139 s
(mp 3), LVS 10-16 s, balun geometry in place 6-8 s, pex_top 0.2 s, area bench 1 s. test_frontend_layout.tcl:
15 tests.

## What is not done

- **Area 0.530 > 0.5** (target 0.42): needs the block change above (lna1's c1/pcold at its east end, or lna2's
  outputs on its east edge); not a placement problem any more.
- **fe_k at the fast corner** (0.69 at 65 GHz, -40 C) once the balun model is honest: LNA owner.
- **Post-layout corner table** with the switch's R+C (18-50 min kpex, SW helper's block) not run; figures above
  use the switch's schematic.
- RF ports outp/outn/rf1 are reached along free corridors to the block edge, not by lines to the boundary;
  DC tracks cross the output corridors at right angles (Metal4/5, AC-grounded nets).
- The balun's primary join (4.5 um of the 5.5 um lead) is a top wire: in the pex view it is R+C only, its L is in
  the balun model through lead_p_um (the geometry check holds the drawn total to it).
- Inter-block parasitics of the top are C to substrate only (no coupling between crossing wires), as v1.

## Extraction fidelity: how much of the block-level loss is real (2026-12-16, H5 measurements)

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
