# tests/test_flow.tcl -- the flow itself: spec parsing, checker, runner, bad input.

test spec-parses {the committed spec table parses, every brief row present} -body {
    set ids {}
    foreach r [parse_spec [root spec cusprx.spec]] { lappend ids [dict get $r id] }
    lsort $ids
} -result [lsort {sw_il sw_iso sw_rl fe_gain fe_nf fe_op1db fe_k fe_b1 pwr_total area vce_max gain_drift sens_nl sens_i sens_slope sens_mc}]

test spec-brief-figures {brief figures are the customer's (BRIEF.md table)} -body {
    set d {}
    foreach r [parse_spec [root spec cusprx.spec]] { lappend d [dict get $r id] [dict get $r brief] }
    list [dict get $d sw_il] [dict get $d sw_iso] [dict get $d sw_rl] [dict get $d fe_gain] [dict get $d fe_nf] \
         [dict get $d fe_op1db] [dict get $d pwr_total] [dict get $d area] [dict get $d vce_max] [dict get $d gain_drift] \
         [dict get $d sens_nl] [dict get $d sens_i]
} -result {{<= 2.5} {>= 22} {>= 12} {>= 20} {<= 8} {>= 2} {<= 50} {<= 0.5} {< 1.5} {<= 2} {<= 1} {<= 100}}

test spec-malformed-row {a malformed spec row names the file and line, exit 2} -body {
    lassign [tclsh_run [root flow check.tcl] -spec [root tests cases bad_row.spec]] rc out
    list $rc [regexp {bad_row.spec:3: row sw_il: ours limit '<= abc' malformed} $out]
} -result {1 1}

test spec-unreasoned-revision {a limit moved without a written reason is refused} -body {
    lassign [tclsh_run [root flow check.tcl] -spec [root tests cases unreasoned.spec]] rc out
    list $rc [regexp {differs from the brief's without a written reason} $out]
} -result {1 1}

test check-missing-results {a bench that exists but did not run is a FAIL naming the bench} -body {
    set ::env(CUSPRX_BUILD) [build_dir tests empty_build]
    file delete -force $::env(CUSPRX_BUILD)
    lassign [tclsh_run [root flow check.tcl] -spec [root tests cases lines_only.spec]] rc out
    unset ::env(CUSPRX_BUILD)
    list $rc [regexp {no results file .*bench lines/qwave not run} $out] [regexp {FAIL} $out]
} -result {1 1 1}

test check-missing-temperature {a bench result missing at one of the bench's temperatures is a FAIL naming it} -body {
    set ::env(CUSPRX_BUILD) [build_dir tests partial_temps]
    file delete -force $::env(CUSPRX_BUILD)
    foreach c {typ fast slow} {
        foreach t {-40 27} { write_file [result_file frontend/sp sch $c $t] "gain_db = 25.0\n_status = OK\n" }
    }
    lassign [tclsh_run [root flow check.tcl] -spec [root tests cases fe_gain_only.spec]] rc out
    unset ::env(CUSPRX_BUILD)
    list $rc [regexp {no results file .*sch_typ_T125.res: bench frontend/sp not run at 125 C} $out]
} -result {1 1}

test runner-ngspice-error {a bench whose netlist is broken gives a FAIL results file and exit 1} -body {
    set ::env(CUSPRX_BUILD) [build_dir tests broken]
    file delete -force $::env(CUSPRX_BUILD)
    # the case bench lives in tests/cases; run it through a temporary cell folder in the build
    set cell [root cells zz_broken_case]
    file mkdir $cell/bench
    file copy -force [root tests cases broken_bench.sp] $cell/bench/b.sp
    lassign [tclsh_run [root flow run_bench.tcl] zz_broken_case/b typ] rc out
    file delete -force $cell
    set r [read_results [result_file zz_broken_case/b sch typ 27]]
    unset ::env(CUSPRX_BUILD)
    list $rc [string match "FAIL: *" [dict get $r _status]] [regexp {FAIL} $out]
} -result {1 1 1}

test runner-missing-model {a bench naming a model file that does not exist fails with its name} -body {
    set ::env(CUSPRX_BUILD) [build_dir tests nomodel]
    file delete -force $::env(CUSPRX_BUILD)
    set cell [root cells zz_nomodel_case]
    file mkdir $cell/bench
    file copy -force [root tests cases missing_model.sp] $cell/bench/b.sp
    lassign [tclsh_run [root flow run_bench.tcl] zz_nomodel_case/b typ] rc out
    file delete -force $cell
    unset ::env(CUSPRX_BUILD)
    list $rc [regexp {no_such_model_file.lib} $out]
} -result {1 1}

test runner-unknown-corner {an unknown corner is refused with its name} -body {
    lassign [tclsh_run [root flow run_bench.tcl] lines/qwave hot] rc out
    list $rc [regexp {unknown corner 'hot'} $out]
} -result {1 1}

test line-model-quarter-wave {ms50 quarter wave: S21 matches hand loss 0.445 dB (+-0.05) and -90 deg (+-2) at every corner} -body {
    set ok {}
    foreach c {typ fast slow} {
        lappend ok [within [res lines/qwave $c s21_db] -0.445 0.05] [within [res lines/qwave $c s21_deg] -90 2] \
                   [expr {[res lines/qwave $c s11_db] < -25}]
    }
    set ok
} -result {1 1 1 1 1 1 1 1 1}

# flow/compare.tcl (the sign-off table) needs both checks' dumps: a missing one is a loud error, never an empty table
test flow-compare-missing-dump {compare.tcl without build/check/pex.dict exits 2 naming the file} -body {
    set tmp [file join [build_dir] scratch compare_empty]
    file delete -force $tmp; file mkdir [file join $tmp check]
    set old [expr {[info exists ::env(CUSPRX_BUILD)] ? $::env(CUSPRX_BUILD) : ""}]
    set ::env(CUSPRX_BUILD) $tmp
    lassign [tclsh_run [root flow compare.tcl]] rc out
    if {$old eq ""} { unset ::env(CUSPRX_BUILD) } else { set ::env(CUSPRX_BUILD) $old }
    list $rc [regexp {check/(sch|pex)\.dict missing} $out]
} -result {1 1}
