# Planted fault: floating body lost in the 24 GHz switch (cells/swt24/swt24.spice). Every body (P-well) node is
# renamed to vss: the MOS body pins, their body rppd and the isolbox P-well (isosub) all land on the substrate ground,
# as a layout that ties each P-well to the substrate would. Each device's drain / source junction capacitance then
# shunts the RF path to ground: the off series stack no longer isolates as a small C_off but loads rfc, and the on
# stack's inner nodes are loaded too. Measured (reports/swt24.md): IL at 24 GHz goes from 2.0 dB to about 7 dB and
# the sw24_il row catches it (rl moves with it). (The earlier recipe, body pin only, left each isolbox P-well on its
# rppd alone and gave a singular matrix at fast: the node rename is the physical fault.)
fault_edit cells/swt24/swt24.spice {\mb([sh][12]_[123])\M} {vss}
fault_check {tclsh flow/run_all.tcl -only swt24/sp && tclsh flow/check.tcl -spec spec/cusprx24.spec -rows sw24_il,sw24_iso,sw24_rl} {^sw24_il\s.*FAIL\s*$}
