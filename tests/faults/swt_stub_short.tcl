# Planted fault (brief): "Stub shortened by a quarter". Schematic level: the RX-throw stub Xstub2 of
# cells/swt/swt.spice goes from 220 um to 165 um (x 0.75). Its inductance drops from 75 pH to 51 pH, the
# off-bank resonance moves from 74 GHz to about 89 GHz (hand: w C_off Z0 tan(beta l) = 1, C_off = 61 fF), and the
# receive path at 75 GHz sees the bank's 61 fF only partly tuned out. Measured (reports/swt.md): IL minimum moves
# 77 -> 86 GHz (typ), IL at 75 GHz 1.93 -> 2.40 dB (still passes, 0.03 dB margin at fast), isolation barely moves,
# and return loss falls to 11.2 dB typ / 9.3 dB fast: the sw_rl row catches it at schematic level. In layout the
# geometry check (drawn stub length vs the l= of Xstub2) is the primary catch (layout helper's recipe).
fault_edit cells/swt/swt.spice {(Xstub2 rf2 vss vss ms50 l=)220u} {\1165u}
fault_check {tclsh flow/run_all.tcl -only swt/sp && tclsh flow/check.tcl -rows sw_il,sw_iso,sw_rl} {^sw_rl\s.*FAIL\s*$}
