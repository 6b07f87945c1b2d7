# Layout flow (issue #6): switch and sensor, Magic Tcl -> KLayout sign-off -> R+C -> post-layout benches

Measured 2026-12-16 on the 8-core machine (Magic 8.3, KLayout 0.30.8, klayout-pex 0.6.12, ihp-sg13g2 0.3.0).

## The flow (one make rule per stage, per cell; flow/layout.mk)

| stage | rule | tool | output |
|---|---|---|---|
| layout | `make layout-<cell>` | Magic batch runs `cells/<cell>/<cell>.mag.tcl` with `flow/layout/magic_lib.tcl`; devices are the kit's KLayout PCells (SG13_dev npn13G2, rppd, cmim, pmos, nmos), each flattened to one GDS cell by `pcell.py` and read read-only | `build/layout/<cell>/<cell>.gds` |
| drc | `make drc-<cell>` | kit `run_drc.py`, every table, recommended + extra rules on, `--no_density` (density/fill only on a finished tile) | `drc/summary.txt` |
| lvs | `make lvs-<cell>` | kit `run_lvs.py --run_mode=deep` vs a reference generated from the schematic (`netlist.tcl`) | `lvs/<cell>.ref.cdl` |
| geom | `make geom-<cell>` | `geom.tcl` + `geom.py` (KLayout): each line's width, length, TopMetal2 spacing, Metal1 ground under it, from the GDS | `geom/measured.txt` |
| pex | `make pex-<cell>` | klayout-pex 2.5D, RC mode, MIM caps kept as devices; line strips cut out and the own RLGC lines re-inserted | `build/pex/<cell>/<cell>.pex.spice` |
| postlayout | `make postlayout-<cell>` | the cell's benches with `-view pex`, then `flow/check.tcl -view pex` | `build/results/<cell>/*/pex_*` |

`make layout drc lvs geom pex postlayout` run every cell that has a `<cell>.mag.tcl`. `make layout-png` writes
`reports/img/layout_<cell>.png`. `make layout-probe` runs the flow on its probe cell (tests/cases/layout_probe:
one npn13G2 Nx=4, one rppd, one cmim, 100 um of ms50 over a slotted Metal1 ground).

Conventions the flow relies on (magic_lib.tcl):
- `ms_line INST TYPE x y DIR LEN` draws a straight TopMetal2 strip of the lines.tbl width starting at the
  schematic's **first** node; line ends are marked by a pad of a different width (junction/short pads are 25 um).
- `ground_plane` draws Metal1 with 20 x 3 um slits at 28 x 25 um pitch (Slt.c.M1: no solid 30 x 30 um).
- `via_stack` oversizes the metals by 0.5 um around the cut area (TV1.d, Mn.c1 fired on flush metals).
- cap_cmim PLUS (first pin) = TopMetal1 top plate, MINUS = Metal5 bottom plate (KLayout LVS terminal order).
  A top plate over 10 um is inset inside the MIM: reach it from TopMetal2 (TopVia2), never with TopMetal1 (MIM.e).

## Sign-off (both cells)

| check | swt | sensor | probe | limit |
|---|---|---|---|---|
| DRC, full deck, density off | 0 errors (32-45 s) | 0 errors (24-44 s) | 0 errors (19-26 s) | 0, no waiver |
| LVS deep, pins + Nx/w/l | match (5 s) | match (4-5 s) | match (4 s) | match |
| geometry | 4 lines OK (2 s) | no lines | 1 line OK | see below |
| layout (Magic) | 8-11 s | 17-20 s | 8 s | - |
| R+C extraction | 26 devices, 5454 R, 4665 C, 613 s | 18 devices, 1078 R, 1936 C, 15 s | 3 devices, 377 R, 302 C, 9 s | - |

DRC times are with `--mp 8`; about 2 min of CPU each, so a 2-core CI runs each in about 1-1.5 min.
Geometry limits (geom.tcl): width = lines.tbl +-0.05 um; length = netlist l= +-1 um (0.18 % of lambda/4,
0.3 deg); lateral TopMetal2 gap >= 2 h = 19.5 um; Metal1 under strip +-2 h >= 85 % (slits take 8.6 %).
Measured on swt: Xarm1/2 480.00 um, Xstub1/2 220.00 um, width 17.50 um, no TopMetal2 within 20.5 um, ground 88.7 / 91.9 %.

LVS reference: lines become DC shorts. In the switch, rfc, rf1, rf2 and vss are one DC net (the shorted stubs
ground every RF node); KLayout names a net carrying several labels "rf1,rf2,rfc,vss", so the generated reference
names that pin the same way: every one of the four pins must still label that very net, and the kit deck's
flag_missing_ports stays on.

## Planted faults (tests/faults/layout_*.tcl, run by `make test` through tests/test_faults.tcl)

| fault (on a copy of the tree) | check | result | time |
|---|---|---|---|
| one shunt HBT's emitter strap left out (bank 1, device 3) | LVS | LVS FAIL | 12 s |
| both stubs drawn 165 um instead of 220 um | geometry | GEOM FAIL (Xstub1: length 165.00 um, model 220.00 um) | 9 s |
| vss bus moved to 0.125 um from the base strips | DRC | DRC FAIL, M1.b | 43 s |
| base rppd drawn l=8u instead of 7.5u | LVS | LVS FAIL | 11 s |

## Post-layout (R+C, `flow/check.tcl -view pex`), worst over -40/27/125 C -- with the metal TCR (final, 2026-12-16)

Every own model and every extracted R carry the metal temperature coefficient since the end of 2026-12-16 (the kit's
Rparasitic TC1 3.53e-3/K; reports/signoff.md "Metal TCR"). The switch was re-closed for it (reports/swt.md "Metal
TCR": shared stub ground pad, wider emitter stacks); the sensor needed nothing.

| row | brief | ours | sch typ/fast/slow | pex typ/fast/slow | margin (pex) |
|---|---|---|---|---|---|
| sens_nl (C) | <= 1 | <= 1 | 0.48 / 0.52 / 0.42 | 0.44 / 0.47 / 0.39 | 0.53 PASS |
| sens_i (uA) | <= 100 | <= 100 | 22.1 / 24.7 / 20.0 | 22.0 / 24.5 / 19.9 | 75.5 PASS |
| sens_slope (mV/C) | - | >= 1.4 | 1.89 / 1.90 / 1.88 | 1.87 / 1.88 / 1.86 | 0.46 PASS |
| sens_mc err (C), typ | <= 1 | <= 1 | 0.54 | 0.56 | 0.44 PASS |
| sw_il (dB) | <= 2.5 | <= 2.5 | 2.17 / 1.97 / 2.44 | 2.29 / 2.17 / 2.48 | 0.02 PASS |
| sw_iso (dB) | >= 22 | >= 22 | 24.3 / 25.8 / 22.8 | 24.8 / 26.4 / 23.2 | 1.2 PASS |
| sw_rl (dB) | >= 12 | >= 12 | 16.1 / 20.0 / 13.5 | 19.2 / 16.9 / 18.1 | 4.9 PASS |

Worst point of the switch: slow 125 C in both views (IL margin 0.06 dB sch, 0.02 dB pex: thin, stated). Before the
metal TCR the same rows read IL 2.06 / 1.95 / 2.24 dB post-layout; with it and the old bank 2.35 / 2.24 / 2.54 (FAIL).
Extraction (final run): swt 61 s, sensor 16 s (3 threads). The sensor's post-layout nonlinearity moved 0.48 -> 0.44 C (typ)
with the TCR: its extracted wiring R, now temperature-dependent, sits in series with the ratioed rppd; not
investigated further and not counted as margin.

## Setup and the one patch (README text)

> **Layout flow.** `make layout drc lvs geom pex postlayout` (or `make drc-swt` etc. for one cell). Cells are
> drawn in Magic Tcl (`cells/<cell>/<cell>.mag.tcl`); primitive devices come only from the kit's KLayout PCells.
> Sign-off is the kit's own KLayout decks: DRC full deck with density off (blocks), LVS deep against a
> reference generated from the schematic (lines become DC shorts). A geometry check holds every drawn line to
> its RLGC model. R+C extraction uses klayout-pex (installed by `make kpex-setup` into `build/kpex/venv`,
> Python 3.12). Its bundled IHP LVS deck connects the npn13G2 emitter pin through EmWind (33/0), a layer its
> RC engine does not know, so RC mode refuses any npn; `flow/layout/kpex_setup.tcl` rewrites those two lines of
> `bjt_connections.lvs` into one (`connect(npn13G2_e_pin, metal1_con)`: the emitter pin lies under the
> PCell's Metal1 emitter straps, so connectivity is unchanged). The sign-off LVS never uses that deck.
> In the extracted netlist the modelled lines are cut from the layout and re-inserted as their own ms50/ms70
> models between the extracted end nodes (no inductance is extracted).

## Time budget

`make test` runs tests/test_layout.tcl (layout + DRC + LVS + geometry of swt, sensor and the probe: 2.5 min on
8 cores, about 8-10 min on 2) and the layout faults. PEX and the post-layout benches are not in `make test`; the
switch extraction now takes 80-110 s (next section), the sensor 20 s, lna1 50-75 s.

## Extraction speed (issue #6): via-array consolidation, validated against a full extraction

**What was slow (measured).** Not the slotted plane as assumed before: a faulthandler trace of the running kpex
(every 30 s) sat in `capacitance_distributor.Area.clipped_to_cell` for the whole run. In RC mode kpex gives every
via cut a node of the resistor network and distributes each capacitance over the nearest nodes of its net by
Voronoi clipping in Python: about (nodes of the net)^2 clips per area. The switch's two stub ground stacks are
20 x 20 um of Via1..Via4 (about 2300 cuts per layer each) on vss, the net whose plane-to-substrate and plane-to-pad
areas are the largest. A 110 x 120 um window around the two stub ends extracted in 15 s with those arrays
consolidated and had not finished after 10 min without (stopped).

**Route (flow/layout/pex_cut.py, on by default where it pays off).** In the extraction copy, each via array (cuts of
one layer closer than 0.6 um) of >= 50 um2 becomes one square cut of the same total cut area at the array's centre;
only when such arrays hold >= 5000 cuts in the cell (the switch: 27058 cuts in 18 arrays, 17124 in the validation GDS; lna1: 1544, kept as drawn:
its netlist is byte-identical to before; the sensor has none). Why this is exact where it matters: kpex's via
resistance is per area (ITF RPV x cut area / area), so each array keeps its R; the 2.5D capacitances come from the
metal shapes, not the vias, so C is unchanged; what changes is where the current enters the plates above and below
(centre instead of spread: about Rsheet / (2 pi) ln(r_array / r_cut), < 0.05 ohm on a 20 um Metal1..Metal5 plate,
all on vss or on the MIM control plates) and the node count. The bank's 9 x 1.2 um emitter stacks (about 11 um2)
stay as drawn. Chosen over a geometric window (clip + stitch at labels): kpex's own LVS does not join same-named
islands (no implicit connections), so a window needs stitches or netlist surgery, and the plane was not the cost.

**Validation: one full extraction of the same GDS** (the switch as committed in 2e60c19: end-fed bank, 240 um ms50
stubs; `CUSPRX_BUILD=build/ref_full tclsh flow/layout/pex.tcl swt`, pex_cut without consolidation):

| | full (no consolidation) | consolidated (default) |
|---|---|---|
| kpex run time (single thread, shared 8-core machine) | **7848 s** (2 h 11 min; the README's earlier 20-50 min was on a quieter machine) | **81 s** (82-110 s for the final layout) |
| R / C elements in the netlist | 5827 / 5666 | 4194 / 5040 |
| total C per net: rf1 / rf2 / rfc / v1 / v2 / vss (fF) | 51.85 / 51.77 / 5.60 / 24.96 / 25.71 / 166.92 | identical to 0.01 % |
| base nets (10 nets, fF) | 3.20-3.49 | identical (kpex numbered two pairs differently: n11/n12, n13/n14 swap) |
| R elements per net | vss 2056, rf1/rf2 825, v1/v2 291/289 | vss 423, the others identical |
| throw at the rf pin (cells/swt/throw_y.tcl, 27 C) r_on + jx / C_off / R_off, typ | 2.656 - j0.244 / 101.87 fF / 428.79 | 2.656 - j0.244 / 101.87 fF / 428.81 |
| same, fast / slow | 2.163 / 95.73 / 550.44; 3.192 / 107.79 / 334.19 | 2.163 / 95.73 / 550.47; 3.192 / 107.79 / 334.20 |
| sp rows as committed then (240 um stubs), 9 corner/T points: largest difference IL / iso / RL | - | 0.003 / 0.001 / 0.001 dB |
| sp at a tuned point (stubs re-set to 150 um on both netlists): IL slow 125 C / typ 27 C / fast -40 C | 2.504 / 2.258 / 2.124 | 2.512 / 2.266 / 2.132 (+0.008 dB) |
| same, iso / RL at slow 125 C | 23.16 / 16.93 | 23.16 / 16.89 |

**Tolerance held: IL within 0.05 dB, isolation and RL within 0.3 dB (measured: 0.008 / 0.01 / 0.07 dB at worst).**
The consolidated netlist is pessimistic by 0.008 dB IL near resonance (the centre-fed cut puts slightly more
plate R in the stub's ground return than the spread array). Per-net C is bit-identical: the C engine never saw
the vias. Comparison tool: `tclsh flow/layout/pex_compare.tcl A.pex.spice B.pex.spice` (per-net C and R counts).

Other cells with flow/layout/pex.tcl: sensor 20-24 s (no via array >= 50 um2: unchanged), lna1 49-76 s (1544
cuts in 5 arrays, below the 5000-cut threshold: netlist byte-identical to the previous pex.tcl). lna2 and bias
have no array of that size (5 x 6 um ground stacks). New in pex.tcl for every cell: a kpex resistor of value "inf"
(two nodes of one piece of metal) is taken as a 1 mohm short and counted in the netlist header (merged rule of
the SW and LNA passes), where ngspice used to stop with "unknown parameter (inf)".

## lna1 re-drawn for the front-end floor plan v3 (issue #7, 2026-12-16 12:00 UTC)

`cells/lna1/lna1.mag.tcl` now draws lna1 as one link of the RF chain: input west, c1/pcold east (14 um apart, the
balun's lead pitch), vb1/vdd north; Q1 turned 90 degrees with its v2 wiring pieces (same models/wiring.tbl rows,
-rot), Xle south, Xlb bent N-E-S (ms_path), Cbb above c1, Cpc/Rpc south-east, vdd up the east strip under pcold and
c1. **72.3 x 195.7 um** (was 226 x 96.2), DRC 0, LVS match, Xlb 179.00 um / spacing 19.55 / ground 87.0 %, Xle
45.00 / 89.4 %, 14 wiring pieces OK. Row change: lna1_c1d 31.713 -> 35.245 um. Block loss and the comparison with
v2 at one netlist: reports/signoff.md ("lna1 re-drawn"). Lesson: a via stack under a modelled line is cut away with
the strip in the extraction (pex_cut.py), so the stack's lower metals float there (Rbb floated: -20 dB); a feed off
a line's end node goes through a TopMetal2 tab beside the line.

## lna1 / lna2: wiring models and post-layout closure (issue #7, second pass, 2026-12-16)

Every RF piece between a device pin and a line, pin or cap is now an own model row (`models/wiring.tbl`,
`models/wiring.tcl`; reports/lna.md "Post-layout closure") drawn from its row by `flow/layout/wiring_lib.tcl` and
held by `flow/layout/geom_wiring.tcl` (run from `geom.tcl`). Layout changes, extraction figures and the block
substitution are in reports/lna.md; the sign-off state of the blocks:

| block | box (um) | DRC full deck | LVS | geometry: lines | geometry: wiring |
|---|---|---|---|---|---|
| lna1 | 226.0 x 96.2 (was 276.0 x 96.2: lb 186 um) | 0 (107-120 s, mp 2) | match | Xlb 186/186, Xle 45/45 | 14 pieces OK, cuts = model in every stack |
| lna2 | 365.5 x 188.2 (was 363.8 x 169.2: ms50 load lines, Ym 95) | 0 (44-100 s) | match | Xlcp/n 90/90 (ms70, bent), Xlp/n 250/250 (ms50) | 36 pieces OK |

Pin edges kept (FP's floor plan): lna1 in west, c1/pcold/vdd north, vb1 east; lna2 inp/inn west, outp north, outn
south, vcasc north, vcc east; positions along them moved. `tests/test_frontend_layout.tcl` (top with these blocks,
floor plan v1): 12 passed, area 0.617 mm2. Flow changes (shared files, small hunks): `netlist.tcl` (wiring rows are
DC shorts in every LVS reference, plates left out; `net::ref_name`), `pex.tcl` (line ends attach by the reference
net name; kpex's "inf" R between an npn's Metal2 E pin shape and a Metal2 plate drawn over it taken as a short),
`geom.tcl` (calls the wiring check), `models/stack.tcl` (Metal3/4 and the Metal2..5 / substrate heights),
`models/gen_models.tcl` (sources wiring.tcl). Block extraction 53-129 s at 2 threads.

## lna1 / lna2 RF floor plans (issue #7, 2026-12-16)

![lna1](img/layout_lna1.png)  ![lna2](img/layout_lna2.png)

Hand RF floor plans in Magic Tcl (`cells/lna1/lna1.mag.tcl`, `cells/lna2/lna2.mag.tcl`, vocabulary `rf::*` in
`flow/layout/gen.tcl`). Every device size and line length is still read from the netlist at layout time (the
netlists of commit 526e077: lna1 le 35 um, lb 236 um; lna2 lcas 70 um, lload 280 um, Rvf w 100 um). The bias block
is still generated by `gen::block` (LVS match on the new bias netlist). lna2 draws its peaking lines with
`ms_path` (bent lines, /work/brief/bent_lines.md).

| block | box (um) | limit | DRC full deck | LVS | geometry (drawn / model length, TopMetal2 gap, ground) |
|---|---|---|---|---|---|
| lna1 | 276.0 x 96.2 = 0.027 mm2 | 286 x 136 | 0 | match | Xlb 236.00/236, gap 19.96 um; Xle 35.00/35; ground 91-92 % |
| lna2 | 363.8 x 169.2 = 0.062 mm2 | 365 x 205 | 0 | match | Xlp/Xln 280/280, gap 20.46 um; Xlcp/Xlcn 70/70 (N 32 + E 38); Xlep/Xlen 5/5; ground 89-92 % |

- lna1: Q1 at the start of Xle (east; far end on a 10 x 10 um stack into the plane); Cdc at the west input edge
  on the base node; Xlb east from a 3 um drop under the base, Cbb over its far end, Rbb -> vb1 (Metal3, east
  edge); c1 straight north (3 um TopMetal2) to the north edge, pcold (Cpc right beside it) 22 um from c1, vdd
  (Metal3) north edge, vss = the plane.
- lna2: mirror-symmetric about one row (the n side is the same PCells mirrored, Magic "v"); inp/inn at the west
  edge straight onto the Q2 bases, which face each other; Q2 emitter -> 5 um strap -> 6 x 7 um ground stack;
  Q2 collector -> Xlc (32 um out, 38 um east) -> Q3 emitter pad; both Q3 bases on one vcx Metal2 bar, Ccx between
  the load lines at the bar (via field inside the lines' end zone), Rcx -> vcasc (Metal3, north edge);
  op/on -> Xlp/Xln east to one TopMetal2 vf bar with Cvf between the line ends, Rvf -> vcc (Metal3, east edge);
  Cop/Con at the line starts, outp (north edge) / outn (south edge) on TopMetal2.
- Both: one slotted Metal1 plane in its own child cell `<cell>_gnd`, holes only under non-vss Metal1 and under
  the collector stacks; B and C strips fed along their whole length; collector via1 straight on the PCell strip.

Block substitution (front-end benches with the named block R+C, everything else schematic, 27 C, scratch driver
`build/scratch/h2/blkpex.tcl`). "flow" = `flow/layout/pex.tcl` as it is; "ends" = the same extracted netlist with
each re-inserted line attached at the TopMetal2 node of its drawn strip end (finding below):

| case | gain typ / fast / slow (dB) | vs schematic | NF typ / fast / slow (dB) | vs schematic |
|---|---|---|---|---|
| schematic (all blocks) | 27.05 / 30.25 / 21.80 | - | 6.66 / 5.63 / 7.89 | - |
| lna1 R+C, flow | 25.15 / 28.52 / 20.31 | -1.90 / -1.73 / -1.49 | 7.32 / 6.51 / 8.29 | +0.66 / +0.88 / +0.40 |
| lna1 R+C, ends | 24.70 / 28.16 / 19.86 | -2.35 / -2.09 / -1.94 | 7.54 / 6.72 / 8.52 | +0.88 / +1.09 / +0.63 |
| lna2 R+C, flow (lload 280) | 23.15 / 29.56 / 17.01 | -3.90 / -0.69 / -4.79 | 6.58 / 5.62 / 7.74 | -0.08 / -0.01 / -0.15 |
| lna2 R+C, ends (lload 280) | 21.94 / 28.29 / 15.83 | -5.11 / -1.96 / -5.97 | 6.66 / 5.72 / 7.83 | 0.00 / +0.09 / -0.06 |
| lna2 R+C, flow, lload 235 | 25.62 / 30.49 / 19.62 | -1.43 / +0.24 / -2.18 | 6.59 / 5.62 / 7.75 | -0.07 / -0.01 / -0.14 |
| lna2 R+C, ends, lload 235 | 24.65 / 28.62 / 18.81 | -2.40 / -1.63 / -2.99 | 6.70 / 5.65 / 7.88 | +0.04 / +0.02 / -0.01 |
| lna1 + lna2 R+C, flow (lload 280) | 21.77 / 27.69 / 16.01 | -5.28 / -2.56 / -5.79 | 7.29 / 6.53 / 8.22 | +0.63 / +0.90 / +0.33 |

(Before: the generated blocks lost 20 dB (lna1) and 41 dB (lna2) of 25.3 dB by the same method.)
**Neither block is signed off yet: lna1 misses the 1.5 dB / +0.5 dB budget by 0.4-0.9 dB / 0.2-0.6 dB, lna2
needs the lload retune and still misses typ/slow.** What costs it (one element removed at a time, typ):
- lna2 output tank: about 12 fF of extracted C per side on op/on (collector via1/Metal2/stack, drop, Cop's
  TopMetal1; the plane under the collector Metal2 was 4.4 fF and is now a hole) moves the peak from 76 to
  68 GHz: -3.9 dB at 75 GHz. lload 235 um re-centres it (peak 73-75 GHz). **Proposed netlist retune: lna2
  `lload=235u`** (the schematic then peaks high; the lead/LNA owner decides how a layout-aware value is carried).
- Access resistance, both blocks: removing every extracted R gains +2.9 dB (lna2) / +1.1 dB and -0.76 dB NF (lna1).
  It is spread over every device terminal: each npn pin's access through the PCell's own Metal1 strap and via1
  (kpex: about 1.1 ohm at an npn emitter, 9 ohm per via1 cut) and the TopVia2/TopVia1 cuts of each stack (a 3 x 3 um
  ground stack measured 2.3 ohm; the ground stacks are now 9 x 9 (lna1) and 5 x 6 um (lna2) of cuts).
- lna1 C: c1 about 11 fF (removing it: +1.1 dB but NF 0.4 dB worse: a balun-side tuning shift), b1 about 11 fF
  (removing it: NF -0.37 dB); no single piece above 2.2 fF.

Finding on the extraction route (`flow/layout/pex.tcl`, not changed here): kpex names a net's node at a device
terminal, and pex.tcl re-inserts each line between the nets' *named* nodes. So Xle/Xlep/Xlen attach at the npn
emitter pin and the ideal vss port (emitter stack and ground stack bypassed: optimistic), Xlp/Xln at Cop/Con's
top-plate terminal (2.8 ohm of MIM terminal R in series with the load line: pessimistic). The "ends" rows attach
each line at a TopMetal2 node of its end net (`build/scratch/h2/attach.py`: the net's TopMetal2 node with the most
coupling to the line's other net); pex.tcl should attach by position.

## Bias DC distribution (issue #7 BGND, 2026-12-16)

**Finding (lead):** with the first-pass `gen::block` bias extracted, the front-end op at fast 125 C gave ic1 6.05 mA
/ ic2 11.32 mA / P 67.6 mW against the schematic's 4.50 / 7.62 / 48.9 (+34 / +49 / +38 %). Shorting the extracted R
of one net at a time (fast 125 C) located it: vss (QR1/QR2 emitters 20-35 mV, other vss nodes up to 49 mV above the
pin: every terminal reached its 0.6 um Metal3 track through a 0.5 um Metal2 column and **one 9 ohm via1 + one 9 ohm
via2 cut**), vb1/vb2 (the reference current reached the diodes through the same track the pin sits on: the pin
sat at VBE + I R), vdd (56 mV: the PMOS retarget mirror's sources), ts (Mt's 260 ohm degeneration Rs saw ~20 ohm
of wiring). A 3 % current error at 125 C is 1 mV of VBE (VT 34 mV); 1 mV between PMOS mirror sources is ~1 %.

**What the generator draws now** (`flow/layout/gen.tcl`, options set in `cells/bias/bias.mag.tcl`; defaults keep
the plain scheme, nothing of the bias's sizes is typed, it still works for any netlist values):
- `gen::rail_net vss`: ground as an 8 um Metal2 rail under the device row, Metal3-doubled (via2 blocks every 5 um
  near the pin, 20 um beyond), the pin at its west end. npn emitters drop on a Metal2 strap of the E pin's width,
  rppd heads (the rail head is made the lower one: the resistor is symmetric in LVS) on a Metal1 strap with a via1
  array, taps by via1: a few um of metal per terminal, no via chain.
- `gen::kelvin 1`: a diode-connected npn on a pin net is a mirror reference: it goes first in the row (at the
  rail's pin), its C and B are joined by Metal1 at the device, the pin's track reaches only its base strip (carries
  only the LNA base current), and everything that feeds it (Rf, Mp1/Mp2 drains, QS collector) lands on a separate
  unlabelled feed track `<net>.f` that reaches its collector. The feeders and their mirror mates (Mp0..Mp3) are
  placed right after the diodes: Mp2 runs at VSD ~0.4 V and loses ~0.15 % of its current per mV of feed drop.
- `gen::net_width_um {vcc 4 vdd 6 ts 3 pd 1.6}` (+ 3 um for the feeds and the vb pins): fat Metal3 tracks, 1.5 um
  columns with 3 x 3 via cuts at both ends; a fat MOS source/drain gets a Metal1 plate along the whole finger with
  a via1 array (the PCell's 0.16 um strip is 14 ohm end to end on a 20 um finger).
- a Metal3 strap ties the sources of neighbouring MOS on one fat net just above the fingers (the PMOS mirror spans
  ~120 um); `gen::double_nets {vdd vcc vb1.f vb2.f}`: those tracks doubled on Metal4 + Metal5 (via3/via4 blocks
  every 20 um).
- the top (`frontend.mag.tcl` `place_dc`): a block pin's Metal3 run to its spine track is as wide as the pin and the
  track (vss/vcc/vdd 5 um instead of 0.6 um) and lands on a via array of that width.

Block box 392.6 x 58.6 -> **418.6 x 88.2 um**; top box 1001.8 x 362.2 um, **area 0.363 mm2** (was 0.338; limit 0.5).
bias DRC full deck 0 (54-71 s), LVS match; frontend DRC 0 (57 s), LVS match. Extraction of the bias: 8223 R /
13027 C, **683 s** at 3 threads (was 2617 R / 39 s: the via arrays are what lowers the R; `pex.tcl`'s via-array
consolidation does not apply, every array is < 50 um2).

**Result** (`tclsh cells/bias/refcheck.tcl`: front-end op, extracted bias + every other block schematic, vs the
all-schematic op; ic1 = stage-1 Ic, ic2 = stage-2 Ic per side):

| corner | T (C) | ic1 sch / before / after (mA) | ic2 sch / after (mA) | P sch / after (mW) | after: dic1 / dic2 / dP |
|---|---|---|---|---|---|
| typ | -40 | 1.927 / - / 1.915 | 2.657 / 2.641 | 18.91 / 18.78 | -0.61 / -0.62 / -0.66 % |
| typ | 27 | 2.823 / - / 2.794 | 4.614 / 4.556 | 30.46 / 30.08 | -1.03 / -1.26 / -1.22 % |
| typ | 125 | 3.764 / - / 3.714 | 6.615 / 6.497 | 42.40 / 41.69 | -1.32 / -1.78 / -1.69 % |
| fast | -40 | 2.425 / - / 2.406 | 2.535 / 2.559 | 19.57 / 19.61 | -0.81 / +0.95 / +0.22 % |
| fast | 27 | 3.499 / - / 3.457 | 5.207 / 5.163 | 34.90 / 34.56 | -1.18 / -0.85 / -0.99 % |
| fast | 125 | 4.501 / **6.053** / 4.437 | 7.622 / 7.488 (before **11.320**) | 48.89 / 48.06 (before **67.59**) | -1.42 / -1.76 / -1.71 % |
| slow | -40 | 1.538 / - / 1.531 | 2.226 / 2.214 | 15.87 / 15.78 | -0.47 / -0.54 / -0.55 % |
| slow | 27 | 2.232 / - / 2.213 | 3.759 / 3.716 | 24.97 / 24.70 | -0.88 / -1.14 / -1.08 % |
| slow | 125 | 3.092 / - / 3.054 | 5.495 / 5.402 | 35.55 / 34.99 | -1.22 / -1.70 / -1.58 % |

Worst 1.78 % (limit 3 %). Drops at fast 125 C after: QR1 / QR2 emitters 0.57 / 0.72 mV above the vss pin (were 20 /
35 mV); vb1 / vb2 pin 0.1 / 0.24 mV below the diode base (the LNA base current through the sense path); vdd
sources within the mirror 1.2 mV apart (vdd was 56 mV down); vcc down 6 mV at the Rf heads. The residual (all
negative, growing with T = with the retarget current) is the vdd mirror's source spread and the feed runs; the
next step, if wanted: Mp0 (the mirror's input) between Mp1 and Mp2, or a wider vdd strap.

Tests: `tests/test_layout_bias.tcl` -- quick tier: refcheck of the schematic against itself (0.00 %) and of a
planted 2 ohm under QR2's emitter (must FAIL: ic2 fast 125 C); post-layout tier (CUSPRX_LAYOUT_PEX=1, or a current
`build/pex/bias/bias.pex.spice`): the extracted bias within 3 % at all 9 corner/temperature points.
`make postlayout-bias` (`cells/bias/cell.mk`, part of `make postlayout` / `make signoff`) runs the same check.

**Whole front-end extracted** (`pex_top.tcl frontend` + every block's pex, `run_all -only frontend/op -view pex`):

| corner | T (C) | ic1 sch / pex (mA) | ic2 sch / pex (mA) | P sch / pex (mW) | d ic1 / ic2 / P |
|---|---|---|---|---|---|
| typ | -40 | 1.927 / 2.073 | 2.657 / 2.783 | 18.91 / 19.36 | +7.6 / +4.7 / +2.4 % |
| typ | 27 | 2.823 / 2.934 | 4.614 / 4.647 | 30.45 / 30.36 | +3.9 / +0.7 / -0.3 % |
| typ | 125 | 3.764 / 3.807 | 6.615 / 6.483 | 42.40 / 41.38 | +1.2 / -2.0 / -2.4 % |
| fast | -40 | 2.425 / 2.603 | 2.535 / 2.729 | 19.57 / 20.35 | +7.3 / +7.7 / +4.0 % |
| fast | 27 | 3.499 / 3.627 | 5.207 / 5.280 | 34.90 / 34.98 | +3.7 / +1.4 / +0.2 % |
| fast | 125 | 4.501 / 4.543 (was 6.27) | 7.622 / 7.469 (was 11.27) | 48.89 / 47.71 (was 67.2) | +0.9 / -2.0 / -2.4 % |
| slow | -40 | 1.538 / 1.667 | 2.226 / 2.338 | 15.87 / 16.25 | +8.4 / +5.0 / +2.4 % |
| slow | 27 | 2.232 / 2.331 | 3.759 / 3.796 | 24.97 / 24.91 | +4.4 / +1.0 / -0.2 % |
| slow | 125 | 3.092 / 3.136 | 5.495 / 5.395 | 35.55 / 34.73 | +1.4 / -1.8 / -2.3 % |

**Not closed: the cold end of the whole extraction (+4 to +8 % at -40 C), and it is not the bias block.** Same pex
decks with the bias replaced by its schematic: typ -40 ic1 2.084 / ic2 2.794 mA (+8.1 / +5.1 %), fast -40 2.622 /
2.701, fast 125 4.605 / 7.588; with the top's ground ideal (`pex_top.tcl -ground ideal`, bias extracted): typ -40
2.042 / 2.738 (+6.0 / +3.0 %), fast 125 4.478 / 7.366. So the top's ground wiring is worth ~1.6 % and ~6 % comes
from the extracted lna1/lna2/switch/sensor (sensor alone: -0.5 %) against their schematics, a fixed VBE-like offset
that matters most where VT is smallest. Next step (LNA owners): the stage-1/stage-2 emitter and base return of the
extracted blocks against their wiring models (`blkpex` cannot run op on an extracted lna: its ic probes use the
schematic instance names).
