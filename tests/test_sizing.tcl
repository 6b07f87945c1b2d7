# tests/test_sizing.tcl -- milestone-1 proof: the hand figures agree with .op / .sp within stated tolerances.
# Runs the short sizing sweep (flow/sizing/run_sizing.tcl -short: 7 small ngspice decks, a few seconds) into
# its own build folder and holds every hand-vs-sim row. Tolerances and their reasons: reports/sizing.md sec. 6.

set sizing_build [build_dir tests sizing]
set ::env(CUSPRX_BUILD) $sizing_build
set sizing_t0 [clock milliseconds]
lassign [tclsh_run [root flow sizing run_sizing.tcl] -short -j 4] sizing_rc sizing_out
set sizing_dt [expr {([clock milliseconds] - $sizing_t0) / 1000.0}]
unset ::env(CUSPRX_BUILD)
set sizing_sum [file join $sizing_build sizing short summary.dict]

test sizing-short-runs {the short sizing sweep runs clean and fast (< 30 s)} -body {
    list $sizing_rc [file exists $sizing_sum] [expr {$sizing_dt < 30.0}]
} -result {0 1 1}

# one test per hand-vs-sim row; the row carries hand, sim, tolerance (see flow/sizing/analysis.tcl hand_vs_sim)
proc sizing_rows {path} {
    if {![file exists $path]} { return {} }
    return [dict get [read_file $path] hvs]
}
set sizing_names {}
foreach r [sizing_rows $sizing_sum] {
    lappend sizing_names [dict get $r name]
    test sizing-hvs-[dict get $r name] "hand vs sim: [dict get $r what] within [dict get $r tol]" -body [list \
        apply {{r} {
            if {![dict get $r ok]} { return "hand [dict get $r hand] vs sim [dict get $r sim] [dict get $r unit] outside [dict get $r tol]" }
            return ok
        }} $r] -result ok
}

test sizing-hvs-complete {the short run holds every kind of hand figure the brief names} -body {
    set want {gm_low_j ft_j4 ft_j30 r_on_10x1 c_off_10x1 stub_10x1 z0_ms50 z0_ms70 qwloss_ms50 qwph_ms50 slope_1x8}
    set missing {}
    foreach w $want { if {$w ni $sizing_names} { lappend missing $w } }
    set missing
} -result {}

# the hand side is really computed: a wrong model-card value must move it (guards against typed numbers)
test sizing-hand-from-card {hand C_off and r_on follow the kit card and scale with size} -body {
    source [root flow sizing hand.tcl]
    set c1 [hand::c_off_f 10 1]; set c5 [hand::c_off_f 10 5]
    lassign [hand::r_on_bounds 10 1] lo1 hi1; lassign [hand::r_on_bounds 10 5] lo5 hi5
    list [within [expr {$c5 / $c1}] 5.0 1e-9] [within [expr {$lo1 / $lo5}] 5.0 1e-9] [expr {$c1 > 5e-15 && $c1 < 20e-15}]
} -result {1 1 1}

test sizing-stub-formula {stub_len_um: an open-circuit limit (C -> 0) is a quarter wave, a large C a short stub} -body {
    source [root flow sizing hand.tcl]
    list [within [hand::stub_len_um 1e-21 68.5 576.4 75e9] 576.4 0.01] [expr {[hand::stub_len_um 1e-12 68.5 576.4 75e9] < 20}]
} -result {1 1}

test sizing-chosen-readable {flow/sizing/chosen.tcl is a Tcl dict with the keys the cell helpers read} -body {
    set d [source [root flow sizing chosen.tcl]]
    set missing {}
    foreach k {lna1_nx lna1_ic_ma lna1_j_ma_um2 lna2_nx lna2_ic_ma sw_nx sw_count sw_stub_um sensor_ratio} {
        if {![dict exists $d $k] || ![string is double -strict [dict get $d $k]]} { lappend missing $k }
    }
    list $missing [expr {[dict get $d sensor_ratio] > 1}] [expr {[dict get $d lna1_nx] >= 1 && [dict get $d lna1_nx] <= 10}]
} -result {{} 1 1}
