# tests/test_sensor.tcl -- delta-VBE sensor (cells/sensor): hand slope, start-up, sweep sanity, MC repeatability.

# hand slope from the netlist itself: G * nf * k/q * ln(N) in mV/C.
# N = number of Q2 unit instances (XQ2*) over Q1's one; G = R2/R1 from the rppd lengths (same width);
# nf = 1.018, the npn13G2 forward ideality (sg13g2_hbt_mod.lib).
proc sensor_hand_slope_mv_c {} {
    set t [read_file [root cells sensor sensor.spice]]
    set n_units [llength [regexp -all -inline -line {^XQ2[a-z]? } $t]]
    regexp -line {^XR1 .* l=([0-9.]+)u} $t -> r1_len_um
    regexp -line {^XR2 .* l=([0-9.]+)u} $t -> r2_len_um
    set k_over_q_mv 0.0861733
    set nf 1.018
    return [expr {($r2_len_um / $r1_len_um) * $nf * $k_over_q_mv * log($n_units)}]
}

# Simulated slope sits ~3.5 % above hand (mirror lambda: M3 sees a larger VDS than M1; ideality drift tnf
# across the -15..100 C trim span); corners move it < 1 %. Tolerance 8 %.
test sensor-hand-slope {typ slope agrees with G nf k/q ln N within 8 %} -body {
    set hand [sensor_hand_slope_mv_c]
    set sim [res sensor/temp typ slope_mv_c]
    set ok [within $sim $hand [expr {0.08 * $hand}]]
    if {!$ok} { puts "hand $hand mV/C, sim $sim mV/C" }
    set ok
} -result 1

test sensor-sweep-heats {the in-control temperature sweep really moves device temperature (VBE drop > 100 mV)} -body {
    set ok 1
    foreach c {typ fast slow} {
        if {[res sensor/temp $c tcheck_mv] < 100} { set ok 0; puts "$c: tcheck_mv [res sensor/temp $c tcheck_mv]" }
    }
    set ok
} -result 1

# start-up from 0 V at every corner and temperature: a zero (or near-zero) current state is a failure.
test sensor-startup {sensor starts at every corner and temperature: current flows, vptat at its DC value} -body {
    set bad {}
    foreach c {typ fast slow} {
        foreach t {-40 27 125} {
            set i [res sensor/startup $c i_final_ua $t]
            set v [res sensor/startup $c v_final_mv $t]
            set s [res sensor/startup $c settle_us $t]
            # 3 uA: the operating current is 12-25 uA; the stuck state seen in a first version drew 0.4 uA
            if {$i < 3 || $v < 300 || $s > 40} { lappend bad "$c T$t: i=$i uA v=$v mV settle=$s us" }
        }
    }
    set bad
} -result {}

# Monte Carlo repeatability: the same seeds must give identical numbers. Run A is the suite's own run (or a
# fresh one under -nosim), run B goes to a separate build folder.
proc sensor_mc_numbers {build} {
    set ::env(CUSPRX_BUILD) $build
    set rc [catch {exec [info nameofexecutable] [root flow run_bench.tcl] sensor/mc typ 2>@1} out]
    unset ::env(CUSPRX_BUILD)
    if {$rc} { error "sensor/mc run failed: $out" }
    set r [read_results [file join $build results sensor mc sch_typ_T27.res]]
    return [dict remove $r _runtime_s]
}
test sensor-mc-repeatable {two MC runs with the same setseed sequence give identical numbers} -body {
    set a_file [result_file sensor/mc sch typ 27]
    if {[file exists $a_file]} {
        set a [dict remove [read_results $a_file] _runtime_s]
    } else {
        set a [sensor_mc_numbers [build_dir tests sensor_mc_a]]
    }
    set b [sensor_mc_numbers [build_dir tests sensor_mc_b]]
    expr {$a eq $b ? "identical" : "differ: $a | $b"}
} -result identical
