# Planted fault: floating body lost in the 24 GHz switch (cells/swt24/swt24.spice). Every MOS body pin goes
# straight to vss instead of to its own 29 kohm rppd (the body resistors are left dangling on their node), as a
# layout that ties the P-well to the substrate ground would. Each device's drain / source junction capacitance
# (hundreds of fF for 300-600 um of width) then shunts the RF path to ground: the off series stack no longer
# isolates as a small C_off but loads rfc, and the on stack's inner nodes are loaded too. Measured (reports/swt24.md):
# IL at 24 GHz goes from 1.6 dB to about 14 dB: the sw24_il row catches it (and rl / p1db with it).
fault_edit cells/swt24/swt24.spice {(XM[sh][12]_[123] \S+ \S+ \S+ )b[sh][12]_[123]( sg13_lv_nmos)} {\1vss\2}
fault_check {tclsh flow/run_all.tcl -only swt24/sp && tclsh flow/check.tcl -spec spec/cusprx24.spec -rows sw24_il,sw24_iso,sw24_rl} {^sw24_il\s.*FAIL\s*$}
