# Planted fault (brief): "Stub shortened by a quarter". Schematic level: the RX-throw stub Xstub2 of
# cells/swt/swt.spice goes from 240 um to 180 um (x 0.75). Its inductance drops by about a third and the tank
# resonance moves up, so the receive path at 75 GHz sees the bank's C only partly tuned out: the sw_rl row must
# FAIL (the healthy 240 um switch passes it at every corner, RL >= 18 dB). The layout catch is the geometry check
# (layout_swt_stub_short.tcl: drawn stub vs l=).
fault_edit cells/swt/swt.spice {(Xstub2 rf2 vss vss ms50 l=)240u} {\1180u}
fault_check {tclsh flow/run_all.tcl -only swt/sp && tclsh flow/check.tcl -rows sw_il,sw_iso,sw_rl} {^sw_rl\s.*FAIL\s*$}
