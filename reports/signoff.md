# CUSPRX front-end layout sign-off (issue #7) -- state at 2026-12-16 05:15 UTC

Measured on the 8-core machine (Magic 8.3, KLayout 0.30.8, ihp-sg13g2 0.3.0). **Status: top cell re-drawn as a
2-D floor plan (v1), LVS matched, top-level wiring DRC clean (the only 5 DRC errors are inside the lna2 block
being re-drawn by its owner), area 0.503 mm2 (row <= 0.5: FAILS by 0.003 mm2; brief target 0.42 not reached);
post-layout route of the top implemented (`make pex-frontend`, `postlayout-frontend`), figures below.** The
blocks changed under this work (new switch 466 x 240 um, new lna1 280 x 96 um, new lna2 332 x 106 um): the floor
plan reads every box and pin from the block GDS, so the numbers here are for the blocks of 05:00 UTC.

![top](img/layout_frontend.png)  ![balun](img/layout_frontend_balun.png)

## What is drawn, and how

| cell | source | how |
|---|---|---|
| bias, lna1, lna2 | `cells/<cell>/<cell>.mag.tcl` -> `flow/layout/gen.tcl` | **generated from the netlist at layout time**: every device Nx/w/l/ng and every line length is read from `cells/<cell>/<cell>.spice` (subckt defaults resolved), so the LNA helper's retuning needs no edit here (it was retuned twice during this work and the layouts followed). One row of kit PCell devices, one Metal3 track per net above it (the sensor's proven scheme), lines as straight TopMetal2 strips of the netlist length over a slotted Metal1 ground, each end dropped to its net's track on Metal4. |
| balun | `cells/balun/balun.mag.tcl` + `balun_oct.py` | drawn from `models/balun.tbl` row bal1 (outer 64, width 8, spacing 6, 1 turn): octagon on TopMetal2 right over TopMetal1, opened at the south by `spacing`, leads south (primary 12 um longer so each pin can be reached), centre taps north, slotted Metal1 shield. |
| frontend (top) | `cells/frontend/frontend.mag.tcl` (+ `edge_metal1.py`) | **2-D floor plan v1**, every block box and pin read from the block GDS at build time (no size typed), see "Floor plan" below. Top devices Cct/Rct drawn with gen's procs. Lays out a missing/stale block itself. Logs every top-level wire (net, layer, rectangle), block pin and top port to `build/layout/frontend/frontend.wires` for the post-layout view. |

RF pad: outside the block and outside the area. The top's `ant` pin is the pad side of the block, i.e. the
switch's rfc pad; the pad model (`rfpad`, a pad60 line section) stays in the netlist, and the LVS reference
reduces it to a DC join of ant and rfc (a cell without devices).

## Floor plan of the top (v1, 2-D)

West to east = signal flow; the switch at the origin; everything else is placed by rules from the block boxes:

- **RF row**: lna1, balun, lna2 east of the switch. lna1's bottom is set so its `in` pin lies on the switch's
  rf2 arm. When `in` is a TopMetal2 pin on lna1's west side and lna1 needs no west channel (today), lna1's box
  **abuts** the switch's box and a 9 um TopMetal2 join (inside both boxes, 0.8 fF, 0.03 ohm) overlaps pad and pin:
  no inter-block RF line, nothing to add to the netlist. Otherwise the input crosses the channel as one straight
  TopMetal2 strip (extracted as wiring).
- **Pin access (generic)**: every block pin leaves through the side it sits on, on its own layer: the spine-facing
  side straight to a Metal4 column (a taken column jogs on Metal3 to the next free one); the west side to a column
  in the block's west channel; the east and far sides to columns in the east channel (far side: up/down on its
  layer to a Metal3 run outside the block, ordered so runs never cross). No top-level wire enters a block.
- **S spine**: one Metal5 track per net (3 um pitch) under the RF row; each track runs only from its net's first
  to its last column; top supply pins at its west end beside the switch.
- **RF outputs**: a top pin that is exactly one TopMetal2 block pin (lna2's outp/outn) is that pin: the top's port
  sits on the block edge, no wire (as `ant` is the switch's pad).
- **DC blocks**: the plan with the smallest estimated box of A (a DC row under the S spine), B (appended east in
  the RF row), C (a subset in a row **north** of the RF row over its own N spine, whose tracks drop to the S spine
  on risers east of the RF row, the rest east). Today: **C with bias north, sensor east** (estimates: A 0.659,
  B 0.576, C:bias 0.501, C:sensor 0.764, C:bias+sensor 0.605 mm2).
- **Ground**: the switch's Metal1 plane is tied at its south side (edge_metal1.py finds where its Metal1 meets the
  box edge), every other block through its vss pin, all on one vss track. The blocks' planes are NOT merged into
  one continuous plane between the blocks (see "What is not done").
- DC nets never cross an RF line of the top (there is none left); the far-side Metal3 runs of lna1 (c1, pcold,
  vdd) run above lna1 to its east channel.

## DRC / LVS / geometry (kit KLayout decks; full deck, recommended + extra rules; density off)

| cell | DRC errors | DRC s (mp 8) | LVS | LVS s | geometry |
|---|---|---|---|---|---|
| frontend (top, floor plan v1) | 0 (05:22 UTC; an earlier run showed 5 M1.b inside the lna2 block being re-drawn, none in the top wiring) | 49-94 (mp 3-4) | match (hierarchical, pins + Nx/w/l) | 7-11 | 0 top-level lines (no inter-block line: the switch-lna1 join is abutment; the blocks' lines are checked in their cells) |
| lna1 | 0 | 51-56 | match | 4 | Xlb 240.00/240 um, Xle 55.00/55 um, w 9.00, gap 20.46 um, ground 91 % |
| lna2 | 0 | 48-77 | match | 4 | Xlep/Xlen 5/5 um, Xlp/Xln 300/300 um, w 9.00, gap 20.46, ground 88-93 % |
| bias | 0 | 22-79 | match | 3-6 | no lines |
| balun | 0 | 12-91 | no devices: see below | - | both windings 1 turn, w 8.000, outer 64.000, ring opening 6.000, lead gap 6.000 um, 1 piece each, no TopVia2 |
| swt, sensor (issue #6) | 0 | 24-45 | match | 4-5 | swt 4 lines OK |

Density: the top is a block, not the tile (no pads, no seal ring), so density/fill stay off as for every block
(`--no_density`); fill + density belong to the tile with pads, which does not exist yet.

LVS reference: `flow/layout/netlist.tcl` now generates a **hierarchical** reference: each project cell used as
an instance gets its own generated subckt; its pins that are one DC net inside it (switch: "rf1,rf2,rfc,vss")
join the nets they connect at the top; lines and the balun reduce to DC connectivity (one net per winding with
its centre tap); a device-less cell (the pad) leaves only its joins. No black box of our own cells.
The balun alone has no devices, so KLayout LVS has nothing to compare; its connectivity is held by
`geom_balun.tcl` (one piece per winding, windings DC separate) and by the top's LVS.
Note: every block's p+ substrate taps join vss through the substrate net, which KLayout extracts as a real
connection: a missing metal ground tie between blocks is **not** an LVS error in this deck (found by a planted
fault that escaped; that fault was replaced).

## Area (spec row `area`, bench frontend/layout, measured from the GDS)

| row | brief | ours | measured (blocks of 05:20 UTC) | margin |
|---|---|---|---|---|
| area (mm2, no pads) | <= 0.5 (target 0.42) | <= 0.5 | 1690.8 x 373.5 um = **0.632** | **-0.13 FAIL** |

History of this work (same floor-plan code, blocks changing under it): assembly v0 1.325 mm2 -> v1 with the old
blocks 0.70 -> 0.503 (new switch/lna1/lna2, 1-um supply tracks) -> 0.586 (lna2 re-drawn 364 x 169 um) ->
**0.632** with 5 um supply/ground tracks (needed: with 1 um Metal5 tracks the stage currents dropped 100-230 ohm
of IR and the post-layout gain fell by 20 dB, see below).

Block boxes now (um / mm2): swt 486 x 240 = 0.117; lna2 364 x 169 = 0.062; sensor 260 x 204 = 0.053;
lna1 276 x 96 = 0.027; bias 380 x 62 = 0.024; balun 104 x 142 = 0.015: **sum 0.297 mm2, utilisation 47 %**.
Where the rest goes: the RF chain is one row 1.2 mm long (switch + lna1 + balun + lna2 + channels); the S spine
(13 nets, 3 of them 5 um wide: 52 um) and the N spine under the bias row; the sensor (204 um tall because of its
standing rppd) does not fit north of the RF row and sits east.

Prediction with the *target* block sizes of the brief (switch 0.15 mm2 at today's aspect, 540 x 278 um; lna1
286 x 136; lna2 365 x 205; others as today), same rules: plan C (bias north) about 1.78 x 0.41 mm = **0.73 mm2**;
the target maxima are larger than the blocks already drawn, so the floor plan gets *worse* with them.
**0.42 mm2 is not reachable by placement of these blocks**: it needs (1) a compact sensor (260 x 204 -> about
260 x 60 um: then bias and sensor both fit north of the RF row and the east extension of 300 um goes: about
1.39 x 0.37 = 0.51 mm2 today), (2) RF blocks whose pins meet by abutment (no channels: -50 um), and (3) a
shorter RF row (the row is longer than the paper's whole 720 um block side). The limit is not revised.

## Post-layout route of the top (view pex) -- implemented; figures with today's blocks

**Route (decided, `make pex-frontend`, then `make postlayout-frontend`; both in `make signoff` only):**

1. each block keeps its **own R+C netlist**: `flow/layout/pex.tcl <block>` (klayout-pex 2.5D RC, the block's
   lines cut out and re-inserted as their RLGC models) -> `build/pex/<block>/<block>.pex.spice`; the frontend
   benches include them through `@CELL:<block>@`, which `flow/run_bench.tcl -view pex` resolves to the pex view;
2. the **top-level wiring** between blocks is modelled from the drawn geometry by `flow/layout/pex_top.tcl`:
   `frontend.mag.tcl` logs every rectangle it draws outside the blocks with its net (`frontend.wires`), plus every
   block pin and top port it reaches; each wire's centreline is cut wherever another wire, via stack, pin or port
   of the same net touches it, and each piece (<= 25 um = lambda/80 at 75 GHz in oxide) becomes a pi section:
   R = Rsheet L / W (ITF sheet resistances), C to the substrate by Sakurai-Tamaru (ITF heights and thicknesses);
3. the top's pad model, balun model and kit devices (Cct, Rct) stay as in the schematic, tied to the wire nodes
   where the layout reaches them -> `build/pex/frontend/frontend.pex.spice` (`.subckt frontend`, schematic pins).

Why this and not one flat kpex run of the top: (a) the blocks' lines must be cut and re-inserted as models,
which `pex.tcl` does per flat cell; a flat top would need every block's cuts re-applied in top coordinates;
(b) the switch alone takes 18-50 min in kpex (single-threaded), so a flat top would cost about an hour per
run, while the block netlists are reused as they are; (c) the top-level wiring is simple (straight Metal1..5
rectangles, crossings at right angles, no parallel runs longer than a block side), so a per-wire R+C ladder
from the exact drawn rectangles is accurate to the Sakurai-Tamaru error (6 %) for C to ground. **Not
modelled**: inductance (as in the blocks' R+C), coupling between top-level wires, the R of a block's own ground
plane between the points where the top's ground bridges land (each block's plane is one node there), substrate
loss. A wire missing from the log is a FAIL (`pex_top.tcl` checks that every net's pins form one resistive
cluster), never a silently open net. `-ground ideal` puts every block's vss straight on the top's vss (bound).
Run time: `pex_top.tcl` 0.2 s; the block extractions: sensor 11-25 s, bias 25-39 s, lna1 33-56 s, lna2 52-83 s,
**swt 2940 s** (the new switch; this run was wiped by a concurrent re-layout of the switch and is re-running).

**Top-level wiring extracted (today's floor plan, ground wired):**

| net | R series sum (ohm) | C total (fF) | note |
|---|---|---|---|
| rf2 (switch -> lna1 input) | 0.03 | 0.8 | abutment: a 9 um TopMetal2 join inside both boxes |
| c1 / pcold (lna1 -> balun primary) | 58 / 56 | 37 / 36 | through the S spine: lna1's c1/pcold sit on its north side, the balun's leads on its south side |
| s1 / s2 (balun secondary -> lna2) | 23 / 21 | 20 / 18 | through the S spine (balun leads south, lna2 inputs west) |
| vcc / vdd / vss | 52 / 86 / 113 | 234 / 258 / 1251 | 5 um tracks, 3 um columns; vss includes the Metal1 rail and bridges |
| vb1, vb2, vcasc, vptat, sct | 119-177 | 76-134 | 1 um bias tracks (uA currents) |

**Figures, sp bench, typ, 27 C (the switch in these runs is its schematic: its R+C netlist was not available
in time; lna1/lna2 R+C are of the blocks being re-drawn by their owner at 05:00-05:20):**

| view | fe_gain (dB) | s11 (dB) | sdd22 (dB) |
|---|---|---|---|
| schematic (all) | 27.05 | -8.4 | -8.7 |
| blocks R+C, top wiring R+C, 1 um supply tracks, top vss at the spine's west end | -22.7 | -17.1 | -2.5 |
| same, every block's vss ideal | -2.0 | -9.9 | -2.4 |
| + Metal1 ground rail/bridges, top vss on the switch's plane, 1 um supply tracks | -18.3 | -12.2 | -5.0 |
| + **5 um supply/ground tracks (today's layout)** | **3.5** | -11.9 | -4.2 |
| same, every block's vss ideal | 3.0 | -10.4 | -4.4 |

What the route found: (1) the top's own supply wiring decided 20 dB: 1 um Metal5 tracks put 100-230 ohm in
series with mA stage currents (IR drop moves the bias); 5 um tracks fixed it and the ground is now as good as an
ideal one (3.5 vs 3.0 dB). (2) The remaining 24 dB to the schematic is inside the blocks (lna1/lna2 R+C alone,
as before: their RF floor plans are being re-drawn) and in the c1/pcold/s1/s2 runs through the spine (20-58 ohm,
15-37 fF at 75 GHz), which the next floor plan must turn into abutments (below). The full corner table
(`flow/run_all.tcl -only 'frontend/*' -view pex`: sp, noise, p1db, op at typ/fast/slow) was not run for
sign-off: it needs the switch's R+C netlist (re-running, about 50 min) and blocks that have stopped changing.

Other benches in view pex (same stand-in switch, typ, 27 C): **noise** runs (27.5 s): nf_db 16.6 dB (lna-only
part 4.3 dB); **p1db** (transient, 20 periods x power points) did not finish within its 300 s timeout on the
R+C netlists: it took **1294 s** (gain_ss 3.2 dB, op1db -8.5 dBm), so its header timeout is raised to 3600 s
(it runs at 27 C only; the schematic view is unaffected; the switch's own R+C netlist will add to it); **op** stays schematic-only: it probes block-internal nodes (xfe.xs2.cn, ...) that the
kpex netlists do not keep (power from the supply currents in view pex would need its own bench).

## Planted faults (tests/faults/fel_*.tcl, run by tests/test_faults.tcl)

| fault | check | result | time |
|---|---|---|---|
| fel_balun_space: balun ring opening and lead gap drawn 1.0 um (model 6.0), below TM1.b/TM2.b | DRC + balun geometry | DRC FAIL (TM1.b/TM2.b), GEOM FAIL (spacing vs 6.000): caught (05:04 UTC) | 33-58 s |
| fel_top_sct_open: the balun's secondary centre-tap run to the spine left out (recipe updated to the v1 code) | top LVS + post-layout view | LVS FAIL frontend (netlists do not match) **and** PEX FAIL frontend: top-level wiring open on net(s) sct: caught (05:00 UTC) | 2 min (the copy lays out every block from scratch) |

Also in tests/test_frontend_layout.tcl (no copy of the tree, seconds): a top-level wire removed from the wiring
log must give `PEX FAIL` and no pex view (fel-pex-top-open); the floor plan test (fel-floorplan) fails if two
block boxes overlap or the RF chain is not west to east.

## Time budget

`make test` (quick tier) runs tests/test_frontend_layout.tcl: top layout 25-45 s with the blocks up to date
(2-3 min when blocks are stale: it lays them out), area bench 1 s, top LVS 7-11 s, floor-plan and post-layout
view checks < 1 s (pex_top.tcl on the drawn top: 0.2 s, no kpex), balun layout/DRC/geometry about 1 min; total
measured 71 s on 8 cores. test_layout.tcl signs the top off as before (DRC full deck 49-94 s at mp 3-4).
The block extractions and the post-layout benches stay in `make signoff` (`pex-frontend` needs the switch's
kpex run: 18-50 min).

## What is not done / known gaps of floor plan v1

- **Area 0.632 mm2 > 0.5** (target 0.42): see the area section; the levers are the sensor's aspect, abutting RF
  pins and a shorter RF row, i.e. the blocks' own floor plans, not the top's placement.
- **RF abutment lna1 -> balun -> lna2**: c1/pcold leave lna1 on its north side while the balun's four leads
  leave it on its south side, and lna2's inputs are on its west side: the floor plan can only meet them through
  the spine (20-58 ohm, 15-37 fF per net, extracted). To abut, lna1's c1/pcold should sit on its east side 14 um
  apart at the balun's lead x (or the balun be drawn with its primary leads west and secondary leads east).
  The floor plan already abuts any TopMetal2 pin pair that faces across the block boundary (as switch -> lna1).
- **Post-layout corner table** of the front-end (sp, noise, p1db, op at three corners) not run: the switch's
  R+C netlist (re-running, ~50 min) and final lna1/lna2 blocks are needed; the route itself runs (sp typ 27 C
  above, 7 s per bench run with the blocks' R+C).
- **One ground plane**: the RF chain's planes are joined by Metal1 bridges (lna1-balun 7, balun-lna2 10) and a
  10 um Metal1 rail under the RF row tied into each block's south vss stretch; the switch's east side carries no
  vss Metal1 (its Metal1 fingers there are other nets), so switch-lna1 is joined by the rail only. DC blocks are
  tied through their vss pins and the 5 um vss track. Not a continuous plane.
- The DC-plan choice and the rail/bridges are generic, but the supply net names (vcc, vdd) are the top's pin
  names in frontend.spice: a renamed supply pin would silently get a 1 um track.
- Inter-block parasitics of the spine are C to substrate only (no coupling between crossing wires).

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
