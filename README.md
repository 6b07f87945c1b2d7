# CUSPRX — E-band (75 GHz) receive front-end on IHP SG13G2

A quarter-wave shunt SPDT switch of reverse-saturated npn13G2, a two-stage LNA (CE stage with microstrip
degeneration, stacked-metal balun, differential cascode matched to 100 Ω) and a ΔVBE PTAT sensor that
retargets the LNA bias, on the open IHP SG13G2 kit. The customer brief is `../shared/BRIEF.md`; the
table lives in `spec/cusprx.spec` with the brief's figure beside ours.

## Two commands on a fresh machine

```
make            # full front-end sign-off to a datasheet (make signoff)
make test       # quick tier: every bench (short form) at typ/fast/slow, checker, tests, planted faults
```

Both need `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2` (default `/opt/pdk`); the Makefile sets
`PDK=ihp-sg13g2` itself. `make setup` (run by both) installs Debian's `gnuplot-nox` when gnuplot is missing.
CI (`.ci/run`) runs exactly `make test`; its last line is `N passed, N failed`. `make` takes about 2 h on 8 cores
(the bias extraction 17 min; the extracted P1dB transient about 8 min per power point, 70-80 min per corner, the
corners in parallel) and today ends non-zero, as a sign-off must while
the 75 GHz table does not hold post-layout (reports/signoff.md); `make test` passes with the open schematic rows
listed, with issue and reason, in `spec/known_open.txt`.

Other targets: `make sizing` (milestone-1 sweeps → `reports/sizing.md`), `make sim`, `make check`,
`make faults`, `make refs` (copies `../shared/references/` into `docs/references/` by command),
`make layout drc lvs pex`, `make datasheet`, `make clean`.

## How the flow works

```
netlist + corner -> flow/run_bench.tcl -> ngspice -> build/results/<cell>/<bench>/<view>_<corner>_T<temp>.res
                 -> flow/check.tcl (spec/cusprx.spec) -> table, build/check/<view>.dict -> datasheet
```

- **Corners** (`pdk/corners.tcl`): `typ` = hbt_typ+res_typ+cap_typ+mos_tt, `fast` = *_bcs+mos_ff,
  `slow` = *_wcs+mos_ss; one model load per ngspice process. Temperature is a separate axis (bench header
  `* temps: -40 27 125`). Monte Carlo benches load the `*_mismatch` sections (`* models: mismatch`).
- **Benches** are `cells/<cell>/bench/<name>.sp`, ngspice decks whose `.control` prints `RESULT key value`.
  `@CELL:<name>@` is replaced by the cell's schematic (`cells/<name>/<name>.spice`) or, for `-view pex`, by
  its extracted netlist; `@MODELS@` by the generated own-model library.
- **Own models** (`models/`): RLGC microstrip from the kit's ITF stack (`models/stack.tcl` cites
  `libs.tech/parasitics/itf/sg13g2_typ.itf`), Hammerstad–Jensen Z0/εeff, skin-effect conductor loss, stated Q;
  generated as lossy ladder subcircuits into `build/models/cusprx_models.lib` from `models/lines.tbl`.
  **Metal TCR:** every own-model R carries ngspice `tc1/tc2` (DC metal and via R the kit's TC1 3.53e-3/K of its
  extracted-R model `Rparasitic`; skin-effect branches a fit of the model re-evaluated at −40/125 °C), and so does
  every R of the extracted netlists (`flow/layout/pex.tcl`, `pex_top.tcl`): a quarter wave of ms50 loses 0.38 /
  0.44 / 0.53 dB at −40 / 27 / 125 °C (reports/signoff.md "Metal TCR").
- **Failures are loud**: an ngspice error, an ignored netlist line, a missing model file, no `RESULT`, or a
  non-numeric value writes `_status = FAIL: <cause>` and exits non-zero; the checker turns a missing or failed
  figure into a FAIL naming the bench. A row whose bench is not written yet is PENDING in `make test` and a
  FAIL in `make signoff`.
- **Planted faults** (`tests/faults/*.tcl`, `flow/fault.tcl`): each edits a copy of the tree and requires
  the named check (spec row, LVS, DRC, geometry check) to fail.
- Runs go in parallel (`-j $(nproc)`), one ngspice process per bench/corner; correct on 2 cores.

## Blocks and where their figures are

| block | folder | report |
|---|---|---|
| sizing release (milestone 1) | `flow/sizing/` | `reports/sizing.md` |
| SPDT switch | `cells/swt/` | `reports/swt.md` |
| two-stage LNA, balun, bias, front-end | `cells/lna1`, `cells/lna2`, `models/balun.*`, `cells/bias`, `cells/frontend` | `reports/lna.md` |
| ΔVBE PTAT sensor | `cells/sensor/` | `reports/sensor.md` |
| layout flow (switch, sensor) | `flow/layout/`, `flow/layout.mk`, `cells/*/*.mag.tcl` | `reports/layout.md` |
| front-end layout and sign-off | `cells/frontend/frontend.mag.tcl` | `reports/signoff.md` |
| IP views | `ip/`, `flow/ip/`, `flow/ip.mk` | `reports/ip.md`, `ip/datasheet.md` |
| 24 GHz CMOS switch (next release) | `cells/swt24/`, `spec/cusprx24.spec` | `reports/swt24.md` |

The whole table per corner is printed by `make test` (and `tclsh flow/check.tcl`); `make signoff` writes it to
`reports/corners.md`.

- **Sizing** (`make sizing`, about 7 s on 8 cores): npn13G2 J sweeps (min-NF J 4.6 mA/µm², peak-fT J 42 mA/µm²
  at VCE 1.2 V), Zopt vs emitter length, switch r_on/C_off and quarter-wave SPDT IL/isolation vs size, line RLGC,
  ΔVBE ratio and mismatch. `tests/test_sizing.tcl` holds each hand figure against .op/.sp within stated tolerances.
- **Switch** (`cells/swt`): 5 × npn13G2 Nx=10 per throw (collector to vss, emitter on the RF node), 2 kΩ rppd base
  feeds, ms50 quarter-wave arms (460 µm) and shorted ms36 stubs (30 µm wide, 180 µm) that resonate C_off and ground
  every RF node. The schematic carries the bank's drawn wiring (throw pad, emitter stacks, the PCell's emitter
  metal, tab) as an own model (`models/bank.tbl`, `models/bank.tcl`, held to the GDS by the geometry check), so the
  schematic and the extracted view are one circuit (reports/swt.md). With the metal TCR the worst point is slow
  125 °C: IL 2.44 dB schematic / 2.48 dB post-layout (limit 2.5), isolation >= 22.8 / 23.2 dB, return loss >= 13.5 /
  16.9 dB; one stub ground pad shared by both stubs and wider emitter stacks bought the TCR's 0.27 dB back. RF pad at the
  common port: a 60 µm TopMetal2 plate from the own line model (`pad60`), because the kit's `sg13g2_bondpad.lib`
  is an empty placeholder. Return loss is taken at each port in the state where it carries signal (the blocked
  throw is a short by design), as in the E-band paper.
- **LNA and front-end**: rfpad → SPDT (receive throw rf2) → lna1 (CE npn13G2 Nx=4, microstrip emitter
  degeneration; input match computed by `cells/lna1/walk.tcl` from simulated noise, gain and stability circles,
  points A–D in `reports/img/lna_smith.png`) → bal1 (own stacked TopMetal2/TopMetal1 centre-tapped balun, k 0.64,
  Q about 20) → lna2 (differential cascode) → 100 Ω differential output. The bias (`cells/bias`) uses npn mirrors
  retargeted by the sensor's PTAT voltage through a MOS transconductor and a hot-boost npn (gain drift 1.0-1.9 dB over −40..125 °C,
  5.4-8.4 dB with a fixed bias). Supplies vcc 2.4 V, vdd 1.2 V; switch control v1 = 1 V, v2 = 0 V for receive.
  The drawn wiring of lna1/lna2 (via stacks, straps, pads) is in the schematic as own geometric models
  (`models/wiring.tbl`, `models/wiring.tcl`: R from sheet R and via cuts, C from the kit's extraction coefficients),
  drawn from those rows and held by the wiring geometry check (`flow/layout/geom_wiring.tcl`), so the schematic and
  the extracted blocks are one circuit (block loss 0.4-1.0 dB). **Metal-TCR retune (issue #7):** with the metal TCR in
  every model the gain falls faster with temperature and the cold LNA is less damped, so the PTAT retarget now has a
  hot-boost npn (its current about exponential in T), lower fixed/linear parts and a stronger process-compensating
  sink; lna1 le 35 um, lna2 lcas 80 um. Schematic, worst over -40/27/125 C (typ / fast / slow): gain 24.6 / 24.2 /
  20.2 dB, drift 1.91 / 1.03 / 1.84 dB, K >= 1.97, NF <= 7.39 dB, 49.2 mW, VCE <= 1.33 V pass; **OP1dB at 27 C fails
  at fast (-0.82 dBm) and slow (1.61 dBm)**: those rows conflict at the 50 mW cap (reports/lna.md "Metal TCR
  retune"). Post-layout the table does not hold: see reports/signoff.md and reports/signoff_table.md. The bias
  block's layout carries its mA (ground rail under the row, Kelvin reference diodes next to the ground pin, wide
  supply tracks, fat emitter nets for the sink and the hot boost): `cells/bias/refcheck.tcl` holds the extracted
  bias to the schematic's currents (3 %; reports/signoff.md for the last figure).
- **Sensor** (`cells/sensor`): npn13G2 1:8, rppd R2/R1 = 10, LV PMOS mirror, current-sensing start-up, MIM output
  filter, 1.2 V rail. vptat 547 mV at 27 °C, 1.89 mV/C; two-point trim at −15 °C and 100 °C (the kit model's ΔVBE
  bow leaves 1.1 °C with an end-point trim, 0.5 °C with these points).
- **Layout flow** (`make layout drc lvs geom pex postlayout`, or `make drc-swt` etc. for one cell): cells drawn in
  Magic Tcl; primitive devices only from the kit's KLayout PCells (Magic's own npn13g2/rppd generators fail the
  KLayout sign-off, see `../shared/notes/toolchain-facts.md`). Sign-off is the kit's KLayout decks: DRC full deck
  with density off for blocks, LVS deep against a reference generated from the schematic (lines and the balun
  become DC shorts). A geometry check holds every drawn line (and the balun) to its model. R+C extraction uses
  klayout-pex (PyPI `klayout-pex`, installed by `make kpex-setup` into `build/kpex/venv`, Python 3.12). Its bundled
  IHP LVS deck connects the npn13G2 emitter through EmWind (33/0), a layer its RC engine does not know, so RC mode
  refuses any npn: `flow/layout/kpex_setup.tcl` rewrites those two lines of `bjt_connections.lvs` into one
  (`connect(npn13G2_e_pin, metal1_con)`: the emitter pin lies under the PCell's Metal1 emitter straps, so
  connectivity is unchanged). The sign-off LVS never uses that deck. In the extracted netlist the modelled lines
  are cut from the layout and re-inserted as their own ms50/ms70 models between the extracted end nodes.
  DRC/LVS/geometry and the layout faults run in `make test`; extraction and the post-layout benches run in
  `make signoff`. The switch extracts in 80-110 s: in the extraction copy every via array of >= 50 µm² (the
  stub ground stacks, the MIM plate stacks) becomes one cut of the same area (same via R, far fewer R nodes;
  kpex's capacitance distribution is quadratic in the nodes of a net), validated against a full extraction
  (reports/layout.md "Extraction speed"; the full run took about 2 h). A block whose cut GDS (date fields masked),
  reference netlist and kpex options are unchanged reuses its last kpex run (`build/pex/<cell>/kpex_cache`;
  `pex.tcl <cell> -force 1` always extracts): the bias block alone takes 10-15 min.
- **IP** (`make ip`): Verilog-A models of the sensor and the control pins (`ip/va`, compiled by OpenVAF into
  `build/ip`, model cards per corner from the measured results, checked against the transistor level: `make va`);
  xschem symbols generated from the netlists (`ip/symbols`); LEF abstracts from the GDS (`make lef`); Touchstone
  files of the switch and front-end benches (`make touchstone`, `build/touchstone`); the datasheet
  `ip/datasheet.md` generated from the results only (`make datasheet`; a test fails if the committed copy differs).
- **24 GHz variant** (`cells/swt24`): 3-stack series-shunt CMOS SPDT of `sg13_lv_nmos`, each in its own kit
  `isolbox` (triple well: P-well body and NBL floated through 29 kΩ rppd, NBL biased at 3.3 V on `vnw`), ms70
  stubs. Its own table: `tclsh flow/check.tcl -spec spec/cusprx24.spec`. The kit has no isolated-NMOS model card;
  the triple well exists as `isolbox` in `diodes.lib`, loaded through `cornerDIO.lib` in every corner set.

## Packages
Debian's `gnuplot-nox` is installed by `make setup` for the report plots. PyPI's `klayout-pex` (0.6.12) is
installed into a venv under `build/` by `make kpex-setup` for R+C extraction. Everything else is the machine's
EDA install (ngspice 45, Magic, KLayout, netgen, xschem, OpenVAF, tclsh 8.6) and the IHP kit under PDK_ROOT.
No named package was refused; none was replaced.
