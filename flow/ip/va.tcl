#!/usr/bin/env tclsh
# flow/ip/va.tcl -- Verilog-A release views of CUSPRX (issue #8): compile ip/va/*.va with OpenVAF into
# build/ip/*.osdi, derive the per-corner model cards from the transistor-level results, and check the models:
#   sensor: VA model vs the transistor-level sensor (cells/sensor/sensor.spice) in one deck per corner, same rail,
#           -40..125 C; the error (in C, divided by the transistor slope) must stay within sensor_tol_c.
#   ctrl:   the VA decode truth table over every v1/v2 state and the rails, and the same table read from the
#           transistor-level switch (cells/swt/swt.spice, |S| rfc -> throw at 75 GHz) in each v1/v2 state.
# usage: tclsh flow/ip/va.tcl ?compile|cards|check? ?-corners {typ fast slow}?
#   compile: only the .osdi files;  cards: + build/ip/cards/*.mod;  check (default): + the checks, written to
#   build/ip/va_check.res (key = value, _status = OK|FAIL) and a markdown table build/ip/va_check.md.
source [file join [file dirname [info script]] .. lib.tcl]
source [root models gen_models.tcl]

namespace eval ipva {
    # Tolerance of the sensor model: a quarter of the brief's 1 C trimmed-error budget (sens_nl), so a model
    # error can never be mistaken for the sensor's own nonlinearity in a system simulation.
    variable sensor_tol_c 0.25
    # The temperatures of the comparison: the 13 points of the transistor bench sensor/temp (-40..125 C).
    variable temps_c {-40 -25 -15 0 15 30 45 60 75 90 100 110 125}
    # Centre of the two-point trim (-15 C, 100 C) of sensor/temp; the VA model's tmid.
    variable tmid_c 42.5
    # Supply of the sensor in its bench (sensor/temp: 1.2 V rail), and the switch control levels (swt.spice).
    variable vdd_v 1.2
    variable vctrl_hi_v 1.0
    # Switch truth-table read-back at 75 GHz: a throw "passes" when |S_throw,common| > -pass_db and is "blocked"
    # below -block_db. The brief's IL is <= 2.5 dB in the used states; the both-open splitter state halves the
    # power (3 dB) on top, so 8 dB separates pass from block with margin; blocked = the brief's 22 dB isolation
    # less a 7 dB guard for the both-blocked state (two shorted throws detune the junction).
    variable pass_db 8.0
    variable block_db 15.0
}

# a path relative to the repository root (for generated text that may be committed)
proc ipva::rel {path} {
    set r [root]/
    return [expr {[string first $r $path] == 0 ? [string range $path [string length $r] end] : $path}]
}

proc ipva::osdi {name} { return [build_dir ip $name.osdi] }

# compile every ip/va/*.va whose .osdi is missing or older than its source
proc ipva::compile {} {
    set out {}
    foreach va [lsort [glob -nocomplain [root ip va *.va]]] {
        set name [file rootname [file tail $va]]
        set o [osdi $name]
        file mkdir [file dirname $o]
        if {![file exists $o] || [file mtime $o] < [file mtime $va]} {
            if {[catch {exec openvaf $va -o $o 2>@1} msg]} {
                file delete -force $o
                error "openvaf failed on $va: $msg"
            }
        }
        lappend out $o
    }
    if {![llength $out]} { error "no Verilog-A sources in [root ip va]" }
    return $out
}

proc ipva::results_of {id corner} {
    set f [result_file $id sch $corner 27]
    if {![file exists $f]} { error "results missing: $f (run: tclsh flow/run_all.tcl -only '$id')" }
    set r [read_results $f]
    if {[dict get $r _status] ne "OK"} { error "$f: [dict get $r _status]" }
    return $r
}

# Sensor model card of one corner, from sensor/temp: v27, two-point slope, bow, supply current (SI units).
# The bow: f(T) = v27 + s(T-27) + c(T-27)(T-T2), T2 = 2*tmid - 27; the end points -40 and 125 C give
#   c = (f(-40) + f(125) - 2 v27 - s((-40-27) + (125-27))) / ((-40-27)(-40-T2) + (125-27)(125-T2)).
proc ipva::sensor_card {corner} {
    variable tmid_c
    set r [results_of sensor/temp $corner]
    set v27 [expr {[dict get $r v27_mv] / 1e3}]
    set s [expr {[dict get $r slope_mv_c] / 1e3}]
    set vlo [expr {[dict get $r vm40_mv] / 1e3}]
    set vhi [expr {[dict get $r v125_mv] / 1e3}]
    set t2 [expr {2.0 * $tmid_c - 27}]
    set c [expr {($vlo + $vhi - 2*$v27 - $s*((-40-27) + (125-27))) / ((-40-27)*(-40-$t2) + (125-27)*(125-$t2))}]
    return [dict create v27 $v27 slope $s curv $c tmid $tmid_c idd27 [expr {[dict get $r i27_ua] / 1e6}]]
}

# Control model card: the control pin's load from the switch op bench (receive state: v1 = 1 V carries it all)
proc ipva::ctrl_card {corner} {
    variable vctrl_hi_v
    set r [results_of swt/op $corner]
    set vbe [dict get $r vbe_max_v]
    set i [expr {[dict get $r i_dc_ma] / 1e3}]
    return [dict create vbe_on $vbe r_in [expr {($vctrl_hi_v - $vbe) / $i}]]
}

proc ipva::model_line {name module card} {
    set s ".model $name $module"
    dict for {k v} $card { append s " $k=[format %.6g $v]" }
    return $s
}

# write build/ip/cards/cusprx_sensor_<corner>.mod and cusprx_ctrl_<corner>.mod (the integrator's model cards)
proc ipva::write_cards {corners} {
    foreach c $corners {
        write_file [build_dir ip cards cusprx_sensor_$c.mod] \
            "* CUSPRX sensor, corner $c: from [ipva::rel [result_file sensor/temp sch $c 27]] (generated by flow/ip/va.tcl)\n[model_line cusprx_sensor_$c cusprx_sensor [sensor_card $c]]\n"
        if {![catch {ctrl_card $c} cc]} {
            write_file [build_dir ip cards cusprx_ctrl_$c.mod] \
                "* CUSPRX control pins, corner $c: from [ipva::rel [result_file swt/op sch $c 27]] (generated by flow/ip/va.tcl)\n[model_line cusprx_ctrl_$c cusprx_ctrl $cc]\n"
        }
    }
}

# run ngspice on a deck in its own folder (with the kit's .spiceinit); return the log text
proc ipva::run_deck {dir deck} {
    file delete -force $dir
    file mkdir $dir
    write_file [file join $dir deck.sp] $deck
    file copy -force [pdk::spiceinit] [file join $dir .spiceinit]
    set ::env(PDK) ihp-sg13g2
    if {[catch {exec -ignorestderr sh -c "cd '$dir' && timeout 120 ngspice -b deck.sp > ngspice.log 2>&1"} err]} {
        error "ngspice failed in $dir: $err"
    }
    set text [read_file [file join $dir ngspice.log]]
    foreach pat {{is not a valid .* line, ignored} {unknown subckt} {could not find .*model} {^Error[: ]} {singular matrix} {gmin stepping failed}} {
        if {[regexp -line -nocase -- $pat $text m]} { error "ngspice reported '$m' in $dir/ngspice.log" }
    }
    return $text
}

# one deck per corner: the transistor sensor and the VA model on the same 1.2 V rail, op at each temperature
proc ipva::sensor_deck {corner {override {}}} {
    variable temps_c; variable vdd_v
    set card [dict merge [sensor_card $corner] $override]
    return [join [list \
        "* CUSPRX sensor: Verilog-A model vs transistor level, corner $corner (generated by flow/ip/va.tcl)" \
        [pdk::lib_lines $corner nominal] \
        ".include [root cells sensor sensor.spice]" \
        [model_line sensva cusprx_sensor $card] \
        "Vdd vdd 0 dc $vdd_v" \
        "X1 vdd 0 vtr sensor" \
        "N1 vdd 0 vva sensva" \
        ".control" \
        "pre_osdi [osdi cusprx_sensor]" \
        "foreach t $temps_c" \
        "  option temp = \$t" \
        "  op" \
        "  let vt = v(vtr)" \
        "  let vv = v(vva)" \
        "  echo \"POINT \$t \$&vt \$&vv\"" \
        "end" \
        ".endc" ".end"] \n]
}

# -> dict: err_max_c, worst_t_c, points {T vtr vva ...}; override: card entries to change (a planted mis-trim)
proc ipva::sensor_check {corner {override {}}} {
    set card [sensor_card $corner]
    set tag [expr {[llength $override] ? "sensor_${corner}_override" : "sensor_$corner"}]
    set log [run_deck [build_dir ip va_check $tag] [sensor_deck $corner $override]]
    set pts [regexp -all -inline -line {^POINT\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $log]
    variable temps_c
    if {[llength $pts] != 4*[llength $temps_c]} { error "sensor $corner: [expr {[llength $pts]/4}] points, want [llength $temps_c]" }
    set emax 0.0; set tw ""; set out {}
    foreach {- t vt vv} $pts {
        set e [expr {($vv - $vt) / [dict get $card slope]}]
        if {abs($e) >= $emax} { set emax [expr {abs($e)}]; set tw $t }
        lappend out $t $vt $vv
    }
    return [dict create err_max_c $emax worst_t_c $tw points $out]
}

# the decode the customer reads: v1 v2 -> pass1 pass2 (a throw passes when its control is low)
proc ipva::expected_pass {v1 v2} { return [list [expr {!$v1}] [expr {!$v2}]] }

# VA truth table: 4 control states x rails on/off; returns a list of mismatches (empty = table holds)
proc ipva::ctrl_va_check {} {
    variable vctrl_hi_v
    set lines {}
    set n 0
    foreach {v1 v2} {0 0 1 0 0 1 1 1} {
        foreach {vcc vdd} {2.3 1.2 0 1.2 2.3 0 0 0} {   ;# V: the vcc rail (frontend benches) and vdd on/off
            lappend lines "Vv1_$n a1_$n 0 [expr {$v1 * $vctrl_hi_v}]" "Vv2_$n a2_$n 0 [expr {$v2 * $vctrl_hi_v}]" \
                "Vcc_$n cc_$n 0 $vcc" "Vdd_$n dd_$n 0 $vdd" \
                "N$n a1_$n a2_$n cc_$n dd_$n 0 p1_$n p2_$n en_$n ctrlva" \
                "* STATE $n $v1 $v2 [expr {$vcc > 0}] [expr {$vdd > 0}]"
            incr n
        }
    }
    # the typ card when the switch op results exist (control-pin load), else the model's hand defaults
    set card [expr {[catch {ctrl_card typ} cc] ? {} : $cc}]
    set deck "* CUSPRX control-pin model truth table (generated by flow/ip/va.tcl)\n[model_line ctrlva cusprx_ctrl $card]\n[join $lines \n]\n.control\npre_osdi [osdi cusprx_ctrl]\nop\n"
    for {set k 0} {$k < $n} {incr k} {
        append deck "let a = v(p1_$k)\nlet b = v(p2_$k)\nlet c = v(en_$k)\nlet d = -i(Vv1_$k)\necho \"OUT $k \$&a \$&b \$&c \$&d\"\n"
    }
    append deck ".endc\n.end\n"
    set log [run_deck [build_dir ip va_check ctrl_va] $deck]
    set bad {}
    foreach {- k v1 v2 cc dd} [regexp -all -inline -line {^\* STATE (\d+) (\d) (\d) (\d) (\d)$} $deck] {
        if {![regexp -line "^OUT $k (\\S+) (\\S+) (\\S+) (\\S+)\\s*$" $log -> a b c i1]} { lappend bad "state $k: no output"; continue }
        lassign [expected_pass $v1 $v2] e1 e2
        set en [expr {$cc && $dd}]
        foreach {what got want} [list pass1 $a $e1 pass2 $b $e2 lna_on $c $en] {
            if {[expr {$got > 0.5}] != $want} { lappend bad "v1=$v1 v2=$v2 vcc=$cc vdd=$dd: $what = $got, want $want" }
        }
        # the control pin sinks current only when high (the saturated bank's base current)
        if {($v1 && $i1 < 1e-5) || (!$v1 && $i1 > 1e-6)} { lappend bad "v1=$v1: control-pin current $i1 A" }
    }
    return $bad
}

# The same table from the transistor switch: |S21| (rfc -> rf1) and |S31| (rfc -> rf2) at 75 GHz per state.
# -> dict state "v1 v2" -> {s21_db s31_db}
proc ipva::ctrl_swt_table {corner} {
    variable vctrl_hi_v
    set deck [join [list \
        "* CUSPRX switch truth table at 75 GHz, corner $corner (generated by flow/ip/va.tcl)" \
        [pdk::lib_lines $corner nominal] \
        ".include [models::ensure]" \
        ".include [root cells swt swt.spice]" \
        ".param vc1=0 vc2=0" \
        "Xsw p1 p2 p3 c1 c2 0 swt" \
        "V1 p1 0 dc 0 ac 1 portnum 1 z0 50" \
        "V2 p2 0 dc 0 ac 1 portnum 2 z0 50" \
        "V3 p3 0 dc 0 ac 1 portnum 3 z0 50" \
        "Vc1 c1 0 {vc1}" "Vc2 c2 0 {vc2}" \
        ".control"] \n]
    foreach {v1 v2} {0 0 1 0 0 1 1 1} {
        append deck "\nalterparam vc1=[expr {$v1 * $vctrl_hi_v}]\nalterparam vc2=[expr {$v2 * $vctrl_hi_v}]\nreset\n"
        append deck "sp lin 1 75e9 75e9\nlet a = db(s_2_1)\nlet b = db(s_3_1)\necho \"SW $v1 $v2 \$&a \$&b\"\n"
    }
    append deck ".endc\n.end\n"
    set log [run_deck [build_dir ip va_check swt_$corner] $deck]
    set t {}
    foreach {- v1 v2 a b} [regexp -all -inline -line {^SW (\d) (\d) (\S+) (\S+)\s*$} $log] { dict set t "$v1 $v2" [list $a $b] }
    if {[dict size $t] != 4} { error "switch truth table $corner: [dict size $t] states read, want 4" }
    return $t
}

# compare the transistor table with the decode: -> list of mismatches
proc ipva::ctrl_swt_check {table} {
    variable pass_db; variable block_db
    set bad {}
    dict for {st s} $table {
        lassign $st v1 v2
        foreach want [expected_pass $v1 $v2] got $s throw {rf1 rf2} {
            if {$want && $got < -$pass_db} { lappend bad "v1=$v1 v2=$v2: $throw should pass, |S| = $got dB" }
            if {!$want && $got > -$block_db} { lappend bad "v1=$v1 v2=$v2: $throw should block, |S| = $got dB" }
        }
    }
    return $bad
}

proc ipva::main {argv} {
    variable sensor_tol_c; variable pass_db; variable block_db
    set what [expr {[llength $argv] && [string index [lindex $argv 0] 0] ne "-" ? [lindex $argv 0] : "check"}]
    set corners [pdk::corners]
    if {[set i [lsearch $argv -corners]] >= 0} { set corners [lindex $argv $i+1] }
    compile
    puts "osdi: [join [glob [build_dir ip *.osdi]] { }]"
    if {$what eq "compile"} { return 0 }
    write_cards $corners
    puts "model cards: [build_dir ip cards]"
    if {$what eq "cards"} { return 0 }
    set res "# flow/ip/va.tcl check: Verilog-A models vs transistor level\n"
    set md "| check | corner | measured | limit | margin | status |\n|---|---|---|---|---|---|\n"
    set ok 1
    foreach c $corners {
        set r [sensor_check $c]
        set e [dict get $r err_max_c]
        set pass [expr {$e <= $sensor_tol_c}]
        if {!$pass} { set ok 0 }
        append res "sensor_err_c_$c = [format %.4g $e]\nsensor_worst_t_c_$c = [dict get $r worst_t_c]\n"
        append md "| sensor VA vs transistor, max error -40..125 C (C) | $c | [format %.3g $e] | <= $sensor_tol_c | [format %.3g [expr {$sensor_tol_c - $e}]] | [expr {$pass ? "PASS" : "FAIL"}] |\n"
    }
    set bad [ctrl_va_check]
    if {[llength $bad]} { set ok 0 }
    append res "ctrl_va_mismatches = [llength $bad]\n"
    append md "| control VA truth table (4 v1/v2 states x 4 rail states) | - | [llength $bad] mismatches | 0 | - | [expr {[llength $bad] ? "FAIL" : "PASS"}] |\n"
    foreach b $bad { puts stderr "ctrl VA: $b" }
    foreach c $corners {
        set t [ctrl_swt_table $c]
        set bad [ctrl_swt_check $t]
        if {[llength $bad]} { set ok 0 }
        foreach b $bad { puts stderr "switch $c: $b" }
        append res "ctrl_swt_mismatches_$c = [llength $bad]\n"
        set cells {}
        dict for {st s} $t { lappend cells "$st: [format %.1f/%.1f {*}$s]" }
        append md "| switch truth table, S21/S31 dB at 75 GHz per v1 v2 (pass > -$pass_db, block < -$block_db) | $c | [join $cells {; }] | decode | - | [expr {[llength $bad] ? "FAIL" : "PASS"}] |\n"
        dict for {st s} $t { append res "swt_s21_db_[string map {{ } _} $st]_$c = [lindex $s 0]\nswt_s31_db_[string map {{ } _} $st]_$c = [lindex $s 1]\n" }
    }
    append res "_status = [expr {$ok ? "OK" : "FAIL"}]\n"
    write_file [build_dir ip va_check.res] $res
    write_file [build_dir ip va_check.md] $md
    puts $md
    return [expr {!$ok}]
}

if {[info script] eq $::argv0} { exit [ipva::main $argv] }
