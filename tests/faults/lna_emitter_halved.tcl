# Planted fault (brief): stage-1 emitter length halved. npn13G2 scales only with Nx (toolchain facts), so the
# stage-1 device goes from Nx=4 to Nx=2 (total emitter length 3.6 -> 1.8 um). The 1:nx1 bias mirror halves its
# current with it (same J); Gamma_opt moves far from the walked point D (Zopt ~ 2x), stage-1 gain and NF degrade.
# Measured when planted: NF typ 7.9 / fast 6.7 / slow 9.4 dB (healthy: 6.0 / 5.1 / 7.1), gain typ 22.4 dB.
# Re-measured on the wiring-model design (issue #7, 2026-12-16): NF typ 7.38 / fast 6.62 / slow 8.25 dB (healthy
# 5.98 / 5.31 / 6.83), gain typ 23.2 dB: caught by the NF row at the slow corner.
# Re-measured after the ground-R model correction (2026-12-16, reports/lna.md): NF typ 6.85 / fast 6.08 / slow 7.69
# dB (healthy 5.72 / 4.98 / 6.59), gain typ 24.2 / fast 27.5 / slow 19.7 dB (healthy 25.8 / 28.7 / 21.0): caught by
# the gain row at the slow corner, where the healthy design now has +1.0 dB of margin (a slow-only gain FAIL
# counts as seen: the fault moves it 1.3 dB). The NF row or the gain row must FAIL.
fault_edit cells/lna1/lna1.spice {(?n)^(\.subckt lna1 .*) nx1=4$} {\1 nx1=2}
fault_check {tclsh flow/run_all.tcl -only 'frontend/[sn]*' && tclsh flow/check.tcl -rows fe_gain,fe_nf} {^(fe_nf .*FAIL|fe_gain .*FAIL)}
