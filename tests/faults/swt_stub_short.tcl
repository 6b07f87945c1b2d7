# Planted fault: the RX-throw stub Xstub2 of cells/swt/swt.spice (schematic) drawn at half its length (180 -> 90 um,
# ms36). Its inductance halves and the tank moves from about 70 to about 90 GHz: the receive path at 75 GHz sees the
# bank's C mostly untuned and sw_il and sw_rl must FAIL.
# Why not "shortened by a quarter" here: the brief's fault "stub shortened by a quarter" is caught by the geometry
# check (layout_swt_stub_short.tcl: drawn stub vs l=). At schematic level a quarter-short stub (135 um) only moves the
# IL minimum from 70 to about 78 GHz; the switch's RL > 10 dB band is > 20 GHz wide and the schematic still passes
# every row (measured 2026-12: IL <= 2.37 dB, RL >= 12.8 dB): a quarter is not a spec-level fault of this switch.
fault_edit cells/swt/swt.spice {(Xstub2 s2 vss vss ms36 l=)180u} {\190u}
fault_check {tclsh flow/run_all.tcl -only swt/sp && tclsh flow/check.tcl -rows sw_il,sw_iso,sw_rl} {^sw_rl\s.*FAIL\s*$}
