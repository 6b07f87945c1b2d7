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
CI (`.ci/run`) runs exactly `make test`; its last line is `N passed, N failed`.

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
- **Failures are loud**: an ngspice error, an ignored netlist line, a missing model file, no `RESULT`, or a
  non-numeric value writes `_status = FAIL: <cause>` and exits non-zero; the checker turns a missing or failed
  figure into a FAIL naming the bench. A row whose bench is not written yet is PENDING in `make test` and a
  FAIL in `make signoff`.
- **Planted faults** (`tests/faults/*.tcl`, `flow/fault.tcl`): each edits a copy of the tree and requires
  the named check (spec row, LVS, DRC, geometry check) to fail.
- Runs go in parallel (`-j $(nproc)`), one ngspice process per bench/corner; correct on 2 cores.

## Packages
Debian's `gnuplot-nox` is installed by `make setup` for the report plots. Everything else is the machine's
EDA install (ngspice 45, Magic, KLayout, netgen, xschem, OpenVAF, tclsh 8.6) and the IHP kit under PDK_ROOT.

## Blocks and where their figures are

| block | folder | report | status |
|---|---|---|---|
| sizing release (milestone 1) | `flow/sizing/` | `reports/sizing.md` | `make sizing`: 171 ngspice jobs, about 7 s wall on 8 cores |
| SPDT switch | `cells/swt/` | `reports/swt.md` | schematic, typ/fast/slow x -40/27/125 C |
| ΔVBE PTAT sensor | `cells/sensor/` | `reports/sensor.md` | schematic, corners x 12 temperatures, 30-run MC |

- **Sizing** (`make sizing`): npn13G2 J sweeps (min-NF J 4.6 mA/µm², peak-fT J 42 mA/µm² at VCE 1.2 V), Zopt vs
  emitter length (stage 1 Nx = 7), switch r_on/C_off and quarter-wave SPDT IL/isolation vs size, line RLGC, ΔVBE
  ratio and mismatch. Writes `reports/sizing.md` and `flow/sizing/chosen.tcl`; `tests/test_sizing.tcl` holds each
  hand figure against .op/.sp within the stated tolerances.
- **Switch** (`cells/swt`): 6 × npn13G2 Nx=10 per throw (collector to vss, emitter on the RF node), 2 kΩ rppd base
  feeds, ms50 arms of 480 µm and shorted ms50 stubs of 220 µm that resonate C_off and ground every RF node. RF pad
  at the common port: a 60 µm TopMetal2 plate from the own line model (`pad60`), because the kit's
  `sg13g2_bondpad.lib` is an empty placeholder. Return loss is taken at each port in the state where it carries
  signal (the blocked throw is a short by design), as in the E-band paper.
- **Sensor** (`cells/sensor`): npn13G2 1:8 (3×3 common centroid), rppd R2/R1 = 10, LV PMOS mirror, current-sensing
  start-up, MIM output filter, 1.2 V rail. vptat 547 mV at 27 °C, 1.89 mV/C; two-point trim at −15 °C and 100 °C
  (the kit model's ΔVBE bow leaves 1.1 °C with an end-point trim, 0.5 °C with these points).
