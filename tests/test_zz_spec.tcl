# tests/test_zz_spec.tcl -- (runs last) the spec table: every measured row must hold at every corner it names.
# Prints the whole table with the brief's figure beside ours. PENDING rows (bench not written) do not fail here;
# make signoff runs the checker with -strict 1, where they do.
foreach view {sch pex} {
    if {$view eq "pex" && ![llength [glob -nocomplain [build_dir results * * pex_*.res]]]} continue
    test spec-table-$view "every spec row holds ($view view)" -body {
        lassign [tclsh_run [root flow check.tcl] -view $view -md [build_dir check $view.md]] rc out
        puts $out
        set rc
    } -result 0
}
