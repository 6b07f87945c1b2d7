# CUSPRX front-end layout sign-off (issue #7) -- state at 2026-12-16 03:10 UTC

Measured on the 8-core machine (Magic 8.3, KLayout 0.30.8, ihp-sg13g2 0.3.0). **Status: top cell laid out,
DRC clean, LVS matched, area measured (and FAILS the 0.5 mm2 row at 1.29-1.32 mm2); post-layout R+C of the top
NOT run; block-level R+C shows the generated LNA blocks lose all gain.** The top is an *assembly v0*: right connectivity and device sizes, no RF floor plan yet (see "What is
not done").

![top](img/layout_frontend.png)  ![balun](img/layout_frontend_balun.png)

## What is drawn, and how

| cell | source | how |
|---|---|---|
| bias, lna1, lna2 | `cells/<cell>/<cell>.mag.tcl` -> `flow/layout/gen.tcl` | **generated from the netlist at layout time**: every device Nx/w/l/ng and every line length is read from `cells/<cell>/<cell>.spice` (subckt defaults resolved), so the LNA helper's retuning needs no edit here (it was retuned twice during this work and the layouts followed). One row of kit PCell devices, one Metal3 track per net above it (the sensor's proven scheme), lines as straight TopMetal2 strips of the netlist length over a slotted Metal1 ground, each end dropped to its net's track on Metal4. |
| balun | `cells/balun/balun.mag.tcl` + `balun_oct.py` | drawn from `models/balun.tbl` row bal1 (outer 64, width 8, spacing 6, 1 turn): octagon on TopMetal2 right over TopMetal1, opened at the south by `spacing`, leads south (primary 12 um longer so each pin can be reached), centre taps north, slotted Metal1 shield. |
| frontend (top) | `cells/frontend/frontend.mag.tcl` | hierarchical: switch at the origin, blocks in a row east of it, each block pin west on Metal3 to its own Metal4 column, down to a Metal5 net bank under everything; top devices Cct/Rct drawn with gen's procs. Lays out a missing/stale block itself. |

RF pad: outside the block and outside the area. The top's `ant` pin is the pad side of the block, i.e. the
switch's rfc pad; the pad model (`rfpad`, a pad60 line section) stays in the netlist, and the LVS reference
reduces it to a DC join of ant and rfc (a cell without devices).

## DRC / LVS / geometry (kit KLayout decks; full deck, recommended + extra rules; density off)

| cell | DRC errors | DRC s (mp 8) | LVS | LVS s | geometry |
|---|---|---|---|---|---|
| frontend (top) | 0 | 28-51 | match (hierarchical, pins + Nx/w/l) | 5-6 | 0 top-level lines (the blocks' lines are checked in their cells, used unchanged) |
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

| row | brief | ours | measured | margin |
|---|---|---|---|---|
| area (mm2, no pads) | <= 0.5 | <= 0.5 | 2773.7 x 477.5 um = **1.325** | **-0.82 FAIL** |

Block boxes (um / mm2): swt 1105 x 415 = 0.459; lna2 365 x 205 = 0.075; sensor 260 x 204 = 0.053;
lna1 286 x 136 = 0.039; bias 380 x 62 = 0.024; balun 104 x 142 = 0.015: sum 0.665 mm2 even perfectly packed.
The row cannot pass by placement alone: the switch (two straight 480 um arms + 220 um stubs, 0.46 mm2 box) must
be folded/meandered, and the generated blocks compacted (their line rows are mostly empty ground plane).
The paper's block is 720 x 580 um = 0.42 mm2. The limit is not to be revised.

## Post-layout (R+C): block level only -- the 75 GHz table does NOT hold

The top itself is not extracted (see gaps). What was run: the generated blocks extracted with the flow's route
(`flow/layout/pex.tcl`: klayout-pex 2.5D RC, lines cut and re-inserted as ms70 models; lna1 7 s, lna2 12 s,
bias 14 s), substituted into the front-end benches with the switch, sensor and top wiring still schematic
(scratch driver build/scratch/fel/blkpex.tcl, results under build/scratch/fel/blkpex, not in build/results).
27 C:

| figure | brief | ours | sch typ / fast / slow | blocks R+C typ / fast / slow | margin (R+C) |
|---|---|---|---|---|---|
| fe_gain (dB) | >= 20 | >= 20 | 25.3 / 29.1 / 20.0 | -67.1 / -43.8 / -40.1 | -87 FAIL |
| fe_nf (dB) | <= 8 | <= 8 | 5.97 / 5.09 / 7.09 | 65.4 / 42.0 / 38.7 | FAIL |
| s11 (dB) | - | - | -10.6 / -8.6 / -12.3 | -9.5 / -10.2 / -8.9 | - |
| sdd22 (dB) | - | - | -15.3 / -6.6 / -13.8 | -4.9 / -4.8 / -5.0 | - |

One block at a time (typ, 27 C, others schematic): bias R+C 26.6 dB (fine: DC network), lna1 R+C 5.0 dB
(-20 dB), lna2 R+C -15.9 dB (-41 dB). The generated blocks are DC/LVS-exact but not RF layouts: every RF node
(Q1 emitter to its degeneration line, the cascode midpoints, the collectors to their load lines) runs over the
block's Metal2 columns and a Metal3 track bank hundreds of um long. The LNA blocks need hand RF floor plans
(devices at the line ends, emitters straight onto the ground, no RF node on the bank) before any post-layout
figure can be signed; the generator stays useful for the bias block and as an LVS/area scaffold.
## Planted faults (tests/faults/fel_*.tcl, run by tests/test_faults.tcl)

| fault | check | result | time |
|---|---|---|---|
| fel_balun_space: balun ring opening and lead gap drawn 1.0 um (model 6.0), below TM1.b/TM2.b | DRC + balun geometry | DRC FAIL (TM1.b/TM2.b), GEOM FAIL (spacing vs 6.000) | 33-58 s |
| fel_top_sct_open: the balun's secondary centre-tap run to the bank left out | top LVS | LVS FAIL frontend (netlists do not match) | ~3 min (the copy lays out every block from scratch) |

## Time budget

`make test` now also runs: test_frontend_layout.tcl (top layout ~25 s with blocks up to date, 90 s from a clean
build; balun layout/DRC/geom; area) and, in test_layout.tcl, layout + DRC + LVS + geometry of bias, lna1, lna2
and frontend (about 4 x 1 min on 8 cores; about 8-10 min more on 2 cores), plus the two faults (~3 min on 2 cores).
PEX/post-layout of the top: `make signoff` only, once a real RF floor plan exists.

## What is not done / known gaps of assembly v0

- **Post-layout of the top** (priority 5): `flow/layout/pex.tcl` handles a flat cell whose lines it can cut
  and re-insert; the top's lines live in its blocks. Needed: extract each block with its own lines re-inserted
  (pex.tcl already does that per flat cell) and stitch the top's own wiring (kpex on the top with the blocks as
  black boxes, or a flattened extraction that cuts every line). `make pex-frontend` fails loudly until then.
  When it exists, the frontend benches need `* views: sch pex` in their headers (cells/frontend/bench/sp.sp,
  noise.sp, p1db.sp, op.sp; the LNA helper owns them).
- **Unmodelled interconnect in the top**: the rf2 -> lna1 input run is about 56 um of 9 um TopMetal2 not in the
  netlist, and c1/pcold/s1/s2/sct/vb1/vb2 run through the Metal3/4/5 bank (hundreds of um). RF-wise this is
  not a floor plan: the balun must sit between the stages with c1 and s1/s2 a few um long, and the rf2 run
  must be a netlist line (geometry-checked) or part of the input walk.
- **Area**: 1.29 mm2 (limit 0.5): switch folding + compact block floor plans (see the area section).
- Generated blocks (bias, lna1, lna2): Metal3 tracks 0.6 um carry the stage currents (up to ~10 mA in lna2's
  vcc): fine for DRC, to be widened for EM/IR in the RF floor plan.
