# tests/test_swt24.tcl -- the 24 GHz series-shunt CMOS SPDT variant (cells/swt24): netlist rules (kit devices and
# own lines only, every gate and body on its own rppd), bench keys at every corner, mirrored states, hand figures
# (insertion-loss budget, P1dB onset of the stacks) against simulation, Touchstone output, and the variant's own
# spec table spec/cusprx24.spec. Sourced by tests/run.tcl (procs res, within, tclsh_run, test).
source [root models gen_models.tcl]

namespace eval swt24 {
    variable z0 50.0                ;# ohm, port impedance
    variable f0 24e9                ;# Hz, design frequency of the variant
    variable corners {typ fast slow}
    variable temps {-40 27 125}     ;# the sp and op benches' temperatures
    variable nstack 3               ;# devices per series and per shunt stack (swt24.spice header)
    # sg13_lv_nmos l = 0.13 um, 5 um fingers, typ 27 C, gate 1.2 V / 0 V through 29 kohm, body through 29 kohm:
    # r_on x W = 621 ohm um, C_off / W = 0.313 fF/um (scratch 2-port Y run at 24 GHz, reports/swt24.md "Device")
    variable ron_ohm_um 621.0
    variable coff_ff_um 0.313
    variable rbias_min_ohm 10e3     ;# floating gate / body: "tens of kohm" (brief); 1/(w C) of a 600 um gate is ~10 ohm
}

# netlist helpers shared by the tests (tests/run.tcl)
proc swt24::instances {path} { return [netlist_instances $path] }
proc swt24::param {inst name} { return [netlist_param $inst $name] }
proc swt24::model_of {inst} {
    set model ""
    foreach t [regexp -inline -all {\S+} $inst] { if {![string match *=* $t]} { set model $t } }
    return $model
}
proc swt24::cell {} { return [instances [root cells swt24 swt24.spice]] }
proc swt24::mos {} {
    set out {}
    foreach i [cell] { if {[model_of $i] eq "sg13_lv_nmos"} { lappend out $i } }
    return $out
}
# rppd resistance, hand: 260 ohm/sq (rppd sheet, resistors_mod.lib) x l/w + 2 x 35 ohm heads
proc swt24::rppd_ohm {inst} {
    return [expr {260.0 * [param $inst l] / [param $inst w] + 70.0}]
}
# width of a device of the cell (um)
proc swt24::width_um {name} {
    foreach i [mos] { if {[lindex $i 0] eq $name} { return [expr {[param $i w] * 1e6}] } }
    error "no device $name in swt24.spice"
}
# model series R of a line type at f (the skin fit Rdc + Rx || Lx, x = 3 at 75 GHz: models/microstrip.tcl)
proc swt24::line_r_per_m {p f} {
    set rdc [dict get $p R_dc]
    set rx [expr {([dict get $p R_ac] - $rdc) * 10.0 / 9.0}]
    set x [expr {3.0 * $f / 75e9}]
    return [expr {$rdc + $rx * $x * $x / (1.0 + $x * $x)}]
}
# shunt conductance (S) of a shorted stub of the given type and length at f: Y = 1 / (Zc tanh((a + jb) l))
proc swt24::stub_g_s {type len_um f} {
    set p [models::line_params $type]
    set w [expr {2 * 3.14159265358979 * $f}]
    set L [dict get $p L]; set C [dict get $p C]; set G [dict get $p G]
    set zc [expr {sqrt($L / $C)}]
    set al [expr {([line_r_per_m $p $f] / (2 * $zc) + $G * $zc / 2) * $len_um * 1e-6}]
    set bl [expr {$w * sqrt($L * $C) * $len_um * 1e-6}]
    set den [expr {cosh(2 * $al) + cos(2 * $bl)}]
    set zr [expr {$zc * sinh(2 * $al) / $den}]; set zi [expr {$zc * sin(2 * $bl) / $den}]
    return [expr {$zr / ($zr * $zr + $zi * $zi)}]
}
proc swt24::line_len_um {name} {
    foreach i [cell] { if {[lindex $i 0] eq $name} { return [expr {[param $i l] * 1e6}] } }
    error "no line $name in swt24.spice"
}
# hand insertion loss, receive state (typ): series on-stack r_on + shunt losses at a matched 50 ohm node, each
# 20 log10(1 + Z0 G / 2): the rfc stub, the rf2 stub, and the off series stack's C_off ending on the on shunt
# stack of the blocked throw (R_par = X_off^2 / r_on_shunt). The resonated C's are lossless in this budget.
proc swt24::il_hand_db {} {
    variable z0; variable f0; variable nstack; variable ron_ohm_um; variable coff_ff_um
    set w [expr {2 * 3.14159265358979 * $f0}]
    set ron_s [expr {$nstack * $ron_ohm_um / [width_um XMs2_1]}]
    set ron_h [expr {$nstack * $ron_ohm_um / [width_um XMh1_1]}]
    set coff_s [expr {$coff_ff_um * [width_um XMs1_1] / $nstack * 1e-15}]
    set x_off [expr {1.0 / ($w * $coff_s)}]
    set il [expr {20 * log10(1 + $ron_s / (2 * $z0))}]
    foreach g [list [stub_g_s ms70 [line_len_um Xstc] $f0] [stub_g_s ms70 [line_len_um Xst2] $f0] [expr {$ron_h / ($x_off * $x_off)}]] {
        set il [expr {$il + 20 * log10(1 + $z0 * $g / 2)}]
    }
    return $il
}
# hand P1dB onset (dBm available at the source): an off stack of N devices with AC-floating gate and body turns on
# when its peak exceeds 2 N Vth (each device's gate sits half way between its drain and source); in the matched TX
# path that peak is at rfc: P_out = V^2 / (2 Z0), plus the small-signal loss back to the available input.
proc swt24::p1db_onset_dbm {vth loss_db} {
    variable z0; variable nstack
    set vpk [expr {2.0 * $nstack * $vth}]
    return [expr {10 * log10($vpk * $vpk / (2 * $z0) / 1e-3) + $loss_db}]
}

test swt24-no-ideal-elements {swt24.spice holds only kit MOS / rppd / cap_cmim / isolbox and own line models} -body {
    set bad {}
    foreach i [swt24::cell] {
        if {![string match -nocase X* $i] || [swt24::model_of $i] ni {sg13_lv_nmos rppd cap_cmim isolbox ms50 ms70}} { lappend bad $i }
    }
    set bad
} -result {}

# users of a node: instances with the node among their pins (model and params dropped)
proc swt24::users {insts node} {
    set out {}
    foreach i $insts { if {$node in [lrange [regexp -inline -all {\S+} $i] 1 end-1]} { lappend out $i } }
    return $out
}
test swt24-floating-gate-body {every MOS gate has its own rppd only; every body (P-well) has its own rppd and its own isolbox; every isolbox NWell has its own rppd} -body {
    set bad {}
    set insts [swt24::cell]
    foreach m [swt24::mos] {
        lassign $m name d g s b
        set ug [swt24::users $insts $g]
        set rs [lsearch -all -inline -regexp $ug {\mrppd\M}]
        if {[llength $ug] != 2 || [llength $rs] != 1 || [swt24::rppd_ohm [lindex $rs 0]] < $swt24::rbias_min_ohm} { lappend bad "$name gate $g" }
        set ub [swt24::users $insts $b]
        set rs [lsearch -all -inline -regexp $ub {\mrppd\M}]
        set boxes [lsearch -all -inline -regexp $ub {\misolbox\M}]
        if {[llength $ub] != 3 || [llength $rs] != 1 || [llength $boxes] != 1 || [swt24::rppd_ohm [lindex $rs 0]] < $swt24::rbias_min_ohm} {
            lappend bad "$name body $b: [llength $ub] users"; continue
        }
        # the isolbox's P-well (isosub, pin 1) is the body; its NWell (pin 2) floats on its own rppd; bn (pin 3) is vss
        lassign [lindex $boxes 0] - isosub nw bn
        set un [swt24::users $insts $nw]
        set rs [lsearch -all -inline -regexp $un {\mrppd\M}]
        if {$isosub ne $b || $bn ne "vss" || $nw in [list $b vss] || [llength $un] != 2 || [llength $rs] != 1 || [swt24::rppd_ohm [lindex $rs 0]] < $swt24::rbias_min_ohm} {
            lappend bad "$name isolbox [lindex $boxes 0 0]: isosub $isosub nwell $nw bn $bn"
        }
        if {$b eq "vss" || $g eq "vss"} { lappend bad "$name: gate or body tied to vss" }
    }
    set bad
} -result {}

# isolbox outer size from the drawn device (swt24.spice header): Activ 0.51 ng + 0.3 um by 5 um fingers, P-well 1 um
# beyond Activ (tie + spacing), NWell ring 1.05 um each side (diodes.lib aw = (w - 2.1u)(l - 2.1u))
proc swt24::isolbox_wl_um {ng} {
    return [list [expr {0.51 * $ng + 0.3 + 2.0 + 2.1}] [expr {5.0 + 2.0 + 2.1}]]
}
test swt24-isolbox-size {every isolbox is sized from its device by the header formula (0.05 um)} -body {
    set bad {}
    set insts [swt24::cell]
    foreach m [swt24::mos] {
        set b [lindex $m 4]
        set box [lindex [lsearch -all -inline -regexp [swt24::users $insts $b] {\misolbox\M}] 0]
        lassign [swt24::isolbox_wl_um [expr {int([swt24::param $m ng])}]] w l
        if {abs([swt24::param $box w] * 1e6 - $w) > 0.05 || abs([swt24::param $box l] * 1e6 - $l) > 0.05} { lappend bad "[lindex $m 0]: $box, want w $w l $l" }
    }
    set bad
} -result {}

test swt24-stack-count {the cell holds 2 throws x (series + shunt) stacks of nstack devices} -body {
    llength [swt24::mos]
} -result [expr {4 * $swt24::nstack}]

test swt24-line-block {the geometry block at the top of swt24.spice lists every line instance with its type and length} -body {
    set block [dict create]
    foreach line [split [read_file [root cells swt24 swt24.spice]] \n] {
        if {[regexp {^\*\s+(X\S+)\s+(ms50|ms70)\s+([0-9.]+)\s+(\S+)\s+(\S+)} $line -> n t l a b]} { dict set block $n [list $t $l $a $b] }
    }
    set bad {}
    foreach i [swt24::cell] {
        lassign $i name a b gnd
        set t [swt24::model_of $i]
        if {$t ni {ms50 ms70}} continue
        set want [list $t [format %g [expr {[swt24::param $i l] * 1e6}]] $a $b]
        if {![dict exists $block $name]} { lappend bad "$name missing"; continue }
        lassign [dict get $block $name] bt bl ba bb
        if {[list $bt [format %g $bl] $ba $bb] ne $want} { lappend bad "$name: block [dict get $block $name] vs netlist $want" }
    }
    list [dict size $block] $bad
} -result {3 {}}

foreach c $swt24::corners {
    foreach t $swt24::temps {
        test swt24-sp-keys-$c-$t "sp keys present at $c $t C" -body {
            set r [res swt24/sp $c "" $t]
            set miss {}
            foreach k {il_db iso_db rl_db iso_trx_db il_tx_db iso_tx_db rl1_db rl2_db rl3_db f_ilmin_ghz} {
                if {![dict exists $r $k] || ![is_number [dict get $r $k]]} { lappend miss $k }
            }
            set miss
        } -result {}
        test swt24-mirror-$c-$t "c1/c2 swapped gives the mirrored figures within 0.05 dB at $c $t C" -body {
            set r [res swt24/sp $c "" $t]
            list [within [dict get $r il_db] [dict get $r il_tx_db] 0.05] [within [dict get $r iso_db] [dict get $r iso_tx_db] 0.05] \
                 [within [dict get $r rl3_db] [dict get $r rl2_db] 0.05]
        } -result {1 1 1}
        test swt24-op-$c-$t "op: every device read, on VGS 1.2 V, off VGS 0 V, RF nodes at 0 V at $c $t C" -body {
            set r [res swt24/op $c "" $t]
            list [expr {int([dict get $r n_mos])}] [expr {[dict get $r vgs_on_min_v] > 1.15}] \
                 [expr {abs([dict get $r vgs_off_max_v]) < 0.05}] [expr {[dict get $r vds_max_v] < 0.01}]
        } -result [list [llength [swt24::mos]] 1 1 1]
        # the vnw pin feeds only reverse-biased isolbox junctions: 0.14-4.8 nA measured (12 boxes); the kit model's
        # non-physical second DC solution (benches' .nodeset comment) draws 1.4 mA the other way: 100 nA splits them
        test swt24-nw-leak-$c-$t "op: vnw draws junction leakage only (0 to 100 nA) at $c $t C" -body {
            set i [res swt24/op $c i_nw_na $t]
            expr {$i >= 0 && $i < 100}
        } -result 1
    }
    test swt24-centre-$c "the receive path's IL minimum sits within 3 GHz of 24 GHz at $c" -body {
        within [res swt24/sp $c f_ilmin_ghz] 24 3
    } -result 1
    test swt24-p1db-$c "p1db found compression, 0-6 dB above the hand onset of the 3-stack at $c" -body {
        set vth [res swt24/op $c vth_v]
        set onset [swt24::p1db_onset_dbm $vth [expr {-[res swt24/p1db $c gain_ss_db]}]]
        set p1 [res swt24/p1db $c ip1db_dbm]
        list [expr {int([res swt24/p1db $c p1db_found])}] [expr {$p1 > $onset && $p1 < $onset + 6}]
    } -result {1 1}
}

# The hand budget has no term for the triple well (P-well/NBL and NBL/substrate junctions of each isolbox loading
# the stack nodes): with the isolbox swapped for nothing in a scratch deck the sim drops by 0.35-0.4 dB (reports/swt24.md).
# So the budget is a lower bound: sim must sit at or above it, and within 0.4 dB + that measured well term.
test swt24-il-hand {hand IL budget (stack r_on + two stub losses + off C_off on the on shunt) is a lower bound within 0.8 dB of sp, typ 27 C} -body {
    set h [swt24::il_hand_db]; set s [res swt24/sp typ il_db]
    expr {$s >= $h - 0.05 && $s - $h <= 0.8}
} -result 1

test swt24-touchstone {sp writes 3-port Touchstone files (50 points) whose 24 GHz S31 agrees with il_db} -body {
    set f [build_dir sim swt24 sp sch_typ_T27 sp_rx.s3p]
    set rows {}
    foreach line [split [read_file $f] \n] {
        if {[regexp {^\s*[0-9-]} $line] && [llength $line] in {6 7}} { lappend rows [lrange $line end-5 end] }
    }
    # rows come in threes (S1x, S2x, S3x) per frequency, the frequency dropped; 24 GHz is the 24th frequency
    set s3 [lindex $rows [expr {23 * 3 + 2}]]
    set mag [expr {-20 * log10(hypot([lindex $s3 0], [lindex $s3 1]))}]
    list [llength $rows] [within $mag [res swt24/sp typ il_db] 0.01] [file exists [build_dir sim swt24 sp sch_typ_T27 sp_tx.s3p]]
} -result {150 1 1}

test swt24-spec {every row of spec/cusprx24.spec holds (IL, isolation, RL at 24 GHz, P1dB, control power)} -body {
    lassign [tclsh_run [root flow check.tcl] -spec [root spec cusprx24.spec] -md [build_dir check swt24.md]] rc out
    puts $out
    set rc
} -result 0
