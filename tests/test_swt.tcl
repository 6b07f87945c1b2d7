# tests/test_swt.tcl -- the SPDT switch (cells/swt): netlist rules, bench keys at every corner, mirrored states,
# hand analysis against simulation, Touchstone output. Sourced by tests/run.tcl (procs res, within, test).
source [root models gen_models.tcl]
source [root flow layout netlist.tcl]
source [root models bank.tcl]

namespace eval swt {
    variable z0 50.0                ;# ohm, port impedance
    variable corners {typ fast slow}
    variable temps {-40 27 125}     ;# the sp and op benches' temperatures
}

# netlist helpers shared by the tests (tests/run.tcl)
proc swt::instances {path} { return [netlist_instances $path] }
proc swt::param {inst name} { return [netlist_param $inst $name] }
# line instances of swt.spice: dict name -> {type length_um from to}
proc swt::line_instances {} {
    set d [dict create]
    foreach i [instances [root cells swt swt.spice]] {
        lassign $i name a b gnd type
        if {$type in [net::line_types]} { dict set d $name [list $type [expr {[param $i l] * 1e6}] $a $b] }
    }
    return $d
}
# the comment block at the top of swt.spice that the geometry check reads: dict name -> {type length_um from to}
proc swt::line_block {} {
    set d [dict create]
    foreach line [split [read_file [root cells swt swt.spice]] \n] {
        if {[regexp {^\*\s+(X\S+)\s+(ms[0-9]+)\s+([0-9.]+)\s+(\S+)\s+(\S+)} $line -> n t l a b]} {
            dict set d $n [list $t $l $a $b]
        }
    }
    return $d
}
# the throw pad between the stub's landing and the devices is a series inductance in the tank (models/bank.tbl: the
# stub lands stub_at - arm_at from the bank centre). With N equal devices along the pad, a segment carries the share
# of the tank current of the devices beyond it, so its stored energy counts with that share squared:
#   lp(x0) = sum over pad segments away from x0 of len * (devices beyond / N)^2        (um)
# seen from the stub landing (lp_s: in series with the stub) and from the bank centre (lp_e: already inside the C_off
# the dev bench measures there at 75 GHz: C = C_meas (1 - w^2 L' lp_e C_meas)). L' of a line of the pad's width.
proc swt::pad_lp_um {x0} {
    set bk [bank::row [swt::bank_type]]
    set n [dict get $bk ndev]
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {[dict get $bk dev_at] + $i * [dict get $bk dev_pitch]}] }
    set lp 0.0
    foreach side {-1 1} {
        set beyond [lsort -real [lmap x $xs {expr {$side * ($x - $x0) > 0 ? abs($x - $x0) : [continue]}}]]
        set prev 0.0; set k [llength $beyond]
        foreach d $beyond {
            set lp [expr {$lp + ($d - $prev) * pow(double($k) / $n, 2)}]
            set prev $d; incr k -1
        }
    }
    return $lp
}
proc swt::pad_lprime {f} {
    set bk [bank::row [swt::bank_type]]
    return [dict get [ms::rlgc [dict get $bk pad_w] TopMetal2 Metal1 $f] L]
}
# reactance (ohm) of the shorted stub seen at the bank: j Z0s tan(beta ls) plus the pad's series inductance (lp_s)
proc swt::stub_x {f type len_um} {
    set p [models::line_params $type]
    set w [expr {2*3.14159265358979*$f}]
    set th [expr {$w * $len_um * 1e-6 * sqrt([dict get $p eps_eff]) / 2.99792458e8}]
    set bk [bank::row [swt::bank_type]]
    set lps [pad_lp_um [dict get $bk stub_at]]
    return [expr {[dict get $p z0] * tan($th) + $w * [pad_lprime $f] * $lps * 1e-6}]
}
# C_off measured at the bank centre (75 GHz) less the pad inductance inside the column (lp_e)
proc swt::c_true_ff {c_ff} {
    set bk [bank::row [swt::bank_type]]
    set w [expr {2*3.14159265358979*75e9}]
    set l [expr {[pad_lprime 75e9] * [pad_lp_um [dict get $bk arm_at]] * 1e-6}]
    return [expr {$c_ff * (1.0 - $w*$w * $l * $c_ff * 1e-15)}]
}
proc swt::bank_type {} {
    foreach i [instances [root cells swt swt.spice]] {
        if {[regexp {^Xbk2 } $i]} { return [lindex [regexp -all -inline {\S+} $i] end] }
    }
    error "swt.spice: no Xbk2"
}
# shorted-stub resonance with a shunt C: w C X_stub = 1 (X_stub seen at the bank, above), bisection in 20..150 GHz
proc swt::stub_resonance_ghz {type len_um c_ff} {
    set c_ff [c_true_ff $c_ff]
    set lo 20e9; set hi 150e9
    for {set k 0} {$k < 60} {incr k} {
        set m [expr {($lo + $hi) / 2}]
        if {2*3.14159265358979*$m * $c_ff * 1e-15 * [stub_x $m $type $len_um] - 1.0 > 0} { set hi $m } else { set lo $m }
    }
    return [expr {$lo / 1e9}]
}
proc swt::arm_loss_db {} {
    set p [models::line_params ms50]
    set len [lindex [dict get [line_instances] Xarm2] 1]
    return [expr {[ms::loss_db_per_mm $p 75e9] * $len / 1000.0}]
}
# hand isolation: the on bank r_on at the far end of a quarter wave: |S21| = r_on / Z0 (r_on << Z0), plus the arm loss
proc swt::iso_hand_db {r_on} {
    variable z0
    return [expr {20*log10($z0 / $r_on) + [arm_loss_db]}]
}
# pad loss as a shunt resistance: R = Q / (w C) of the 60 x 60 um pad (models/lines.tbl pad60, l = 60 um)
proc swt::pad_rpar_ohm {} {
    set p [models::line_params pad60]
    set c [expr {[dict get $p C] * 60e-6}]
    return [expr {[ms::q_factor $p 75e9] / (2*3.14159265358979*75e9 * $c)}]
}
# tank admittance at the throw at 75 GHz: G = 1 / r_par (off bank + stub, dev bench) and B = w C_off - 1 / (Z0s tan bl)
# of the shorted stub (lossless in B). B = 0 when the stub resonates the bank at 75 GHz; the stubs are tuned with
# the layout's extra C (reports/swt.md), so the schematic tank (without it) is detuned and B matters.
proc swt::tank_y {r_par c_off_ff} {
    lassign [dict get [line_instances] Xstub2] type len
    set w [expr {2*3.14159265358979*75e9}]
    set b [expr {$w * $c_off_ff * 1e-15 - 1.0 / [stub_x 75e9 $type $len]}]
    return [list [expr {1.0 / $r_par}] $b]
}
# |1 + Z0 Y / 2| in dB: the loss of a shunt admittance Y = g + jb across a matched Z0 line
proc swt::shunt_db {g b} {
    variable z0
    return [expr {20*log10(hypot(1 + $z0*$g/2, $z0*$b/2))}]
}
# hand insertion loss as a closed-form cascade (ABCD, complex numbers as {re im}): pad shunt (G + jwC of pad60) ->
# blocked arm at rfc (a shorted-by-r_on ms50 line of the arm's length: Zin = Z0 (r_on + j Z0 t) / (Z0 + j r_on t))
# -> receive arm (ms50, its length, loss from the model) -> tank at rf2 (G + jB) -> Z0 load.
# IL = -20 log |S21| with S21 = 2 / (A + B/Z0 + C Z0 + D).
proc swt::c+ {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc swt::c* {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}] }
proc swt::c/ {a b} { lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br+$bi*$bi}]; list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}] }
proc swt::abcd* {m n} {
    lassign $m a b c d; lassign $n e f g h
    list [c+ [c* $a $e] [c* $b $g]] [c+ [c* $a $f] [c* $b $h]] [c+ [c* $c $e] [c* $d $g]] [c+ [c* $c $f] [c* $d $h]]
}
proc swt::shunt {y} { list {1 0} {0 0} $y {1 0} }
proc swt::il_hand_db {r_on r_par c_off_ff} {
    variable z0
    set w [expr {2*3.14159265358979*75e9}]
    set p [models::line_params ms50]
    set zl [dict get $p z0]
    set len [lindex [dict get [line_instances] Xarm2] 1]
    set th [expr {$w * $len * 1e-6 * sqrt([dict get $p eps_eff]) / 2.99792458e8}]
    set al [expr {[arm_loss_db] / 8.686}]   ;# nepers over the arm
    # pad: C of 60 um pad60, G = wC / Q
    set pp [models::line_params pad60]
    set cp [expr {[dict get $pp C] * 60e-6}]
    set ypad [list [expr {1.0 / [pad_rpar_ohm]}] [expr {$w * $cp}]]
    # blocked arm, lossless line shorted by r_on
    set t [expr {tan($th)}]
    set zb [c/ [list [expr {$zl*$r_on}] [expr {$zl*$zl*$t}]] [list $zl [expr {$r_on*$t}]]]
    set yblk [c/ {1 0} $zb]
    # receive arm: lossy line, gamma l = al + j th
    set ch [list [expr {cosh($al)*cos($th)}] [expr {sinh($al)*sin($th)}]]
    set sh [list [expr {sinh($al)*cos($th)}] [expr {cosh($al)*sin($th)}]]
    set arm [list $ch [c* [list $zl 0] $sh] [c/ $sh [list $zl 0]] $ch]
    lassign [tank_y $r_par $c_off_ff] g b
    set m [abcd* [shunt $ypad] [shunt $yblk]]
    set m [abcd* $m $arm]
    set m [abcd* $m [shunt [list $g $b]]]
    lassign $m a bb c d
    set den [c+ [c+ $a [c/ $bb [list $z0 0]]] [c+ [c* $c [list $z0 0]] $d]]
    return [expr {20*log10(hypot([lindex $den 0], [lindex $den 1]) / 2.0)}]
}
# hand isolation: 20 log(Z0 / r_on) + arm loss, less the mismatch at rfc: the receive arm (about a quarter wave)
# turns rf2's load (Z0 || tank) into Y_rx = Z_L / Z0^2 at rfc, and the rfc voltage scales by 2 / |1 + Z0 Y_rx|
proc swt::iso_hand_db {r_on {r_par 1e9} {c_off_ff 0}} {
    variable z0
    set db [expr {20*log10($z0 / $r_on) + [arm_loss_db]}]
    if {$c_off_ff > 0} {
        lassign [tank_y $r_par $c_off_ff] g b
        # Z_L = 1 / (1/Z0 + g + jb); Y_rx = Z_L / Z0^2
        set yr [expr {1.0/$z0 + $g}]
        set den [expr {$yr*$yr + $b*$b}]
        set zr [expr {$yr / $den}]; set zi [expr {-$b / $den}]
        set xr [expr {$z0 * $zr / ($z0*$z0)}]; set xi [expr {$z0 * $zi / ($z0*$z0)}]
        set db [expr {$db + 20*log10(hypot(1 + $xr, $xi) / 2.0)}]
    }
    return $db
}

# ---- netlist rules -------------------------------------------------------------------------------------
test swt-no-ideal-elements {swt.spice and rfpad.spice hold only kit devices and own line models} -body {
    set bad {}
    foreach f {swt.spice rfpad.spice} {
        foreach i [swt::instances [root cells swt $f]] {
            if {![string match -nocase X* $i]} { lappend bad "$f: $i"; continue }
            set toks [regexp -inline -all {\S+} $i]
            set model ""
            foreach t $toks { if {![string match *=* $t]} { set model $t } }
            if {$model ni [concat npn13G2 rppd cap_cmim [net::line_types] [net::bank_types]]} { lappend bad "$f: $i" }
        }
    }
    set bad
} -result {}

test swt-line-block {the geometry block at the top of swt.spice lists every line instance with its type and length} -body {
    set inst [swt::line_instances]
    set blk [swt::line_block]
    set bad {}
    foreach n [lsort [dict keys $inst]] {
        if {![dict exists $blk $n]} { lappend bad "$n missing in block"; continue }
        lassign [dict get $inst $n] t l a b
        lassign [dict get $blk $n] bt bl ba bb
        if {$t ne $bt || abs($l - $bl) > 0.01 || $a ne $ba || $b ne $bb} { lappend bad "$n: netlist {$t $l $a $b} block {$bt $bl $ba $bb}" }
    }
    foreach n [dict keys $blk] { if {![dict exists $inst $n]} { lappend bad "$n in block but not in netlist" } }
    list [dict size $inst] $bad
} -result {4 {}}

test swt-dev-bench-matches-cell {bench/dev.sp's bank and stub are a copy of one throw of swt.spice} -body {
    set cell {}; set dev {}
    foreach i [swt::instances [root cells swt swt.spice]] {
        if {[regexp {^XQ2_} $i]} { lappend cell "npn Nx=[swt::param $i Nx]" }
        if {[regexp {^XRb2_} $i]} { lappend cell "rppd w=[swt::param $i w] l=[swt::param $i l]" }
        if {[regexp {^Xstub2 } $i]} { lappend cell "stub [lindex $i 4] l=[swt::param $i l]" }
        if {[regexp {^Xbk2 } $i]} { lappend cell "bank [lindex [regexp -all -inline {\S+} $i] end]" }
    }
    foreach i [swt::instances [root cells swt bench dev.sp]] {
        if {[string match "*npn13G2*" $i]} { lappend dev "npn Nx=[swt::param $i Nx]" }
        if {[string match "*rppd*" $i]} { lappend dev "rppd w=[swt::param $i w] l=[swt::param $i l]" }
        if {[regexp {^Xstub } $i]} { lappend dev "stub [lindex $i 4] l=[swt::param $i l]" }
        if {[regexp {^Xbk } $i]} { lappend dev "bank [lindex [regexp -all -inline {\S+} $i] end]" }
    }
    expr {[lsort $cell] eq [lsort $dev] ? "same" : "cell: [lsort $cell]\ndev: [lsort $dev]"}
} -result same

# ---- bench keys at every corner -------------------------------------------------------------------------
foreach c $swt::corners {
    foreach t $swt::temps {
        test swt-sp-keys-$c-$t "sp keys present at $c $t C" -body {
            set r [res swt/sp $c "" $t]
            set miss {}
            foreach k {il_db iso_db rl_db rl1_db rl2_db rl3_db il_tx_db iso_tx_db bw_rl10_ghz f_ilmin_ghz} {
                if {![dict exists $r $k]} { lappend miss $k }
            }
            set miss
        } -result {}
        test swt-op-$c-$t "op: keys, every HBT read, VCE < 1.5 V at $c $t C" -body {
            set r [res swt/op $c "" $t]
            set n 0
            foreach i [swt::instances [root cells swt swt.spice]] { if {[string match *npn13G2* $i]} { incr n } }
            list [expr {int([dict get $r n_hbt]) == $n}] [expr {[dict get $r vce_max_v] < 1.5}] \
                 [expr {[dict get $r vbe_max_v] < 1.0}] [expr {[dict get $r p_dc_mw] > 0 && [dict get $r p_dc_mw] < 5}]
        } -result {1 1 1 1}
        test swt-mirror-$c-$t "v1/v2 swapped gives the mirrored figures at $c $t C" -body {
            set r [res swt/sp $c "" $t]
            list [within [dict get $r il_db] [dict get $r il_tx_db] 0.02] \
                 [within [dict get $r iso_db] [dict get $r iso_tx_db] 0.05] \
                 [within [dict get $r rl2_db] [dict get $r rl3_db] 0.05]
        } -result {1 1 1}
    }
    test swt-p1db-keys-$c "p1db found a 1 dB compression point at $c" -body {
        list [expr {[res swt/p1db $c p1db_found] == 1}] [expr {[res swt/p1db $c ip1db_dbm] > 10}]
    } -result {1 1}

    # ---- hand analysis vs simulation (dev bench figures at 27 C) -------------------------------------
    test swt-stub-resonance-$c "hand stub resonance (w C_off Z0 tan(bl) = 1) within 2 % of the bank+stub sim at $c" -body {
        set coff [res swt/dev $c c_off_ff]
        lassign [dict get [swt::line_instances] Xstub2] type len
        set hand [swt::stub_resonance_ghz $type $len $coff]
        set sim [res swt/dev $c f_res_ghz]
        expr {abs($hand - $sim) / $sim <= 0.02 ? "ok" : "hand $hand GHz sim $sim GHz"}
    } -result ok
    test swt-iso-hand-$c "hand isolation 20log(Z0/r_on) + arm loss - rfc mismatch within 1.5 dB of sp at $c" -body {
        set hand [swt::iso_hand_db [res swt/dev $c r_on_ohm] [res swt/dev $c r_par_75_ohm] [res swt/dev $c c_off_ff]]
        set sim [res swt/sp $c iso_db]
        expr {abs($hand - $sim) <= 1.5 ? "ok" : "hand $hand dB sim $sim dB"}
    } -result ok
    # the rest is what the cascade leaves out: the T-junction, the stub's loss in B, the pad's line length
    test swt-il-hand-$c "hand insertion loss (cascade: pad, blocked arm, arm, tank G+jB) within 0.4 dB of sp at $c" -body {
        set hand [swt::il_hand_db [res swt/dev $c r_on_ohm] [res swt/dev $c r_par_75_ohm] [res swt/dev $c c_off_ff]]
        set sim [res swt/sp $c il_db]
        expr {abs($hand - $sim) <= 0.4 ? "ok" : "hand $hand dB sim $sim dB"}
    } -result ok
}

# ---- Touchstone ---------------------------------------------------------------------------------------
test swt-touchstone {sp writes 3-port Touchstone files whose 75 GHz S31 agrees with il_db} -body {
    set dir [build_dir sim swt sp sch_typ_T27]
    set out {}
    foreach st {rx tx} {
        set f [file join $dir sp_$st.s3p]
        set nums {}
        foreach line [split [read_file $f] \n] {
            if {[string index $line 0] in {! #} || [string trim $line] eq ""} continue
            lappend nums {*}$line
        }
        # 150 frequencies x (1 + 18) numbers
        lappend out [llength $nums]
        if {$st eq "rx"} {
            set row [lrange $nums [expr {74*19}] [expr {74*19+18}]]
            lassign [lrange $row 13 14] re im   ;# S31 = third row, first pair
            lappend out [within [expr {-20*log10(hypot($re,$im))}] [res swt/sp typ il_db] 0.01] [expr {[lindex $row 0] == 75e9}]
        }
    }
    set out
} -result {2850 1 1 2850}
