# Planted fault on the top cell: the balun's secondary centre tap (sct) left unrouted (the Metal2 riser from the
# sct stack beside Cct down towards the balun's sct pin dropped; floor plan v3). Stage 2's base feed (Rct) and the centre-tap decoupling (Cct) then hang off
# a net the balun no longer reaches: the top's LVS must fail (hierarchical reference, blocks as subcircuits).
# (A ground tie left out is NOT an LVS fault in this deck: every block's p+ substrate taps join vss through the
# substrate net, which KLayout extracts as a real connection.)
# The post-layout view must refuse it too: the wiring log then leaves sct's pins apart (pex_top.tcl open check).
fault_edit cells/frontend/frontend.mag.tcl {wire \$sctnet metal2 \[expr \{\$xs \+ 1\.0\}\] \[expr \{min\(\$ysc, \$ysr\) - 0\.5\}\][^\n]*} {# (fault) sct riser left out}
fault_check {tclsh flow/layout/layout.tcl frontend && tclsh flow/layout/lvs.tcl frontend} {LVS FAIL frontend: netlists do not match}
fault_check {tclsh flow/layout/layout.tcl frontend && tclsh flow/layout/pex_top.tcl frontend} {PEX FAIL frontend: top-level wiring open on net\(s\) .*sct}
