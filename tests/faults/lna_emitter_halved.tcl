# Planted fault (brief): stage-1 emitter length halved. npn13G2 scales only with Nx (toolchain facts), so the
# stage-1 device goes from Nx=4 to Nx=2 (total emitter length 3.6 -> 1.8 um). The 1:nx1 bias mirror halves its
# current with it (same J); Gamma_opt moves far from the walked point D (Zopt ~ 2x), stage-1 gain and NF degrade.
# Measured when planted: NF typ 7.9 / fast 6.7 / slow 9.4 dB (healthy: 6.0 / 5.1 / 7.1), gain typ 22.4 dB.
# Re-measured on the wiring-model design (issue #7, 2026-12-16): NF typ 7.38 / fast 6.62 / slow 8.25 dB (healthy
# 5.98 / 5.31 / 6.83), gain typ 23.2 dB: caught by the NF row at the slow corner.
# The NF row must FAIL (it passes at every corner in the healthy design), or the gain row at the typ corner
# (the healthy slow-corner gain has only +0.14 dB margin, reports/lna.md, so a slow-only gain FAIL is not
# counted as caught: it would not prove the fault was seen).
fault_edit cells/lna1/lna1.spice {(?n)^(\.subckt lna1 .*) nx1=4$} {\1 nx1=2}
fault_check {tclsh flow/run_all.tcl -only 'frontend/[sn]*' && tclsh flow/check.tcl -rows fe_gain,fe_nf} {^(fe_nf .*FAIL|fe_gain .* typ=1?[0-9]\.[0-9]* .*FAIL)}
