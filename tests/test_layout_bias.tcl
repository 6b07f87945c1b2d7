# tests/test_layout_bias.tcl -- the bias block's DC distribution post-layout (issue #7 BGND, reports/layout.md
# "Bias DC distribution"). cells/bias/refcheck.tcl runs the front-end op with a given bias netlist against the
# all-schematic op at every corner and temperature and fails when ic1, ic2 or P_total move by more than 3 %
# (1 mV of reference-diode VBE offset at 125 C). Quick tier: the checker on the schematic itself (must pass, 0 %)
# and on a planted reference-ground fault (must fail). Post-layout tier (CUSPRX_LAYOUT_PEX=1, after
# test_layout.tcl's extraction; or whenever a current build/pex/bias/bias.pex.spice exists): the extracted bias.
set refcheck [root cells bias refcheck.tcl]

test bias-refcheck-sch "refcheck: the schematic bias against itself passes with a 0.00 % worst case" -body {
    lassign [tclsh_run $refcheck -pex [root cells bias bias.spice] -view refchk_sch -corners {typ fast} -temps {-40 125}] rc out
    list $rc [regexp {REFCHECK PASS: .*\(worst 0\.00 %} $out]
} -result {0 1}

# planted: 3.5 ohm of emitter wiring under the stage-2 reference diode QR2 (about 2.6 mV at the ~0.75 mA QR2 carries
# at fast 125 C since the metal-TCR retune: stage 2 runs 4.4 mA per side there, was 7.6 mA with 1.3 mA in QR2 and a
# 2 ohm plant): the kind of ground offset the first-pass layout had (20-49 mV), an order of magnitude smaller
test bias-refcheck-fault "refcheck: 3.5 ohm under QR2's emitter (a reference-ground offset of ~2.6 mV) fails" -body {
    set tmp [file join [build_dir] scratch bias_refcheck]
    file mkdir $tmp
    set t [read_file [root cells bias bias.spice]]
    set n [regsub -line {^(XQR2\s+\S+\s+\S+\s+)vss(\s+vss\s+npn13G2.*)$} $t "\\1qr2_e_planted\\2\nRplanted qr2_e_planted vss 3.5" t]
    write_file [file join $tmp bias.spice] $t
    lassign [tclsh_run $refcheck -pex [file join $tmp bias.spice] -view refchk_fault -corners fast -temps 125] rc out
    list $n $rc [regexp {REFCHECK FAIL: .*ic2_ma fast 125C} $out]
} -result {1 1 1}

proc bias_pex_current {} {
    set pex [build_dir pex bias bias.pex.spice]
    set gds [build_dir layout bias bias.gds]
    if {![file exists $pex] || ![file exists $gds]} { return 0 }
    return [expr {[file mtime $pex] >= [file mtime $gds] && [file mtime $pex] >= [file mtime [root cells bias bias.spice]]}]
}
# (defined only where it applies, as test_layout.tcl's extraction tests: a skipped test counts as failed here)
if {([info exists ::env(CUSPRX_LAYOUT_PEX)] && $::env(CUSPRX_LAYOUT_PEX)) || [bias_pex_current]} {
    test bias-refcheck-pex "extracted bias: ic1, ic2, P_total within 3 % of the schematic at every corner and temperature" -body {
        lassign [tclsh_run $refcheck -view refchk_pex] rc out
        if {$rc} { puts $out }
        list $rc [regexp {REFCHECK PASS} $out]
    } -result {0 1}
}
