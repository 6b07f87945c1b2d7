# flow/sizing/analysis.tcl -- which sweeps run, what is extracted from them, and the sizing choices.
# Every chosen number is computed here from the sweep results; the rules are stated beside each proc.

namespace eval sz {
    variable vce_list    {1.0 1.2 1.5}              ;# V, brief: every HBT VCE below 1.5 V (1.5 = the edge)
    variable vce_ref     1.2                        ;# V, the LNA's working VCE (margin to 1.5 V)
    variable nx_ref      4                          ;# J sweeps on Nx=4: the model card's reference size
    variable j_lo        0.5                        ;# mA/um2, J sweep range (model valid to 3 mA*Nx = 47.6 mA/um2)
    variable j_hi        60.0
    variable j_points    31
    variable ft_frac     0.9                        ;# stage 2 J: lowest J with fT >= 90 % of peak (gain at less current)
    # stage-1 candidates for the noise match: Nx = 1..10, then parallel Nx=10 devices
    variable lna1_sizes  {{1 1} {2 1} {3 1} {4 1} {5 1} {6 1} {7 1} {8 1} {9 1} {10 1} {10 2} {10 3} {10 4}}
    # stage-2 current from the output P1dB row: Psat = OP1dB(brief +2 dBm) + 1 dB (class-A P1dB ~ Psat - 1 dB)
    # + 1 dB margin = +4 dBm, split over the two sides; Ic >= 2 P_side / Vpk with Vpk = 0.5 V collector swing
    # (the cascode top device, DC VCE 1.0 V, stays inside the model's 0.4..1.6 V VCE range at the peaks)
    variable op1db_dbm   2.0
    variable vpk_v       0.5
    # switch sizes: Nx = 2..10 single, then n x Nx=10 in parallel
    variable sw_sizes    {{2 1} {4 1} {6 1} {8 1} {10 1} {10 2} {10 3} {10 4} {10 5} {10 6} {10 8} {10 10}}
    variable sw_goal     {il 2.0 iso 26.0}          ;# dB, our goal (brief: IL <= 2.5, iso >= 22)
    # sensor: big side {Nx npar}; the unit side is one Nx=1 device
    variable dvbe_cfgs   {{1 1} {2 1} {4 1} {8 1} {10 1} {1 2} {1 4} {1 8}}
    variable dvbe_i_ua   10.0                       ;# uA per branch: 2 branches + amplifier well inside 100 uA
    variable dvbe_runs   100                        ;# fixed-seed mismatch runs per config (setseed 1..100)
    variable corners     {typ fast slow}
}

proc sz::job {name corner body {models nominal}} { return [dict create name $name corner $corner models $models body $body] }
proc sz::area_um2 {nx npar} { variable a_e_um2; return [expr {$nx * $npar * $a_e_um2}] }
proc sz::j_grid {} {
    variable j_lo; variable j_hi; variable j_points
    set out {}
    for {set k 0} {$k < $j_points} {incr k} {
        lappend out [expr {$j_lo * pow($j_hi / $j_lo, double($k) / ($j_points - 1))}]
    }
    return $out
}
proc sz::ic_list {js nx npar} {
    set out {}
    foreach j $js { lappend out [format %.5g [expr {$j * [area_um2 $nx $npar] * 1e-3}]] }
    return $out
}
proc sz::key {nx npar} { return ${nx}x$npar }

# ---- phase 1 --------------------------------------------------------------------------------------
proc sz::phase1_jobs {short} {
    variable vce_list; variable vce_ref; variable nx_ref; variable sw_sizes; variable dvbe_cfgs
    variable dvbe_i_ua; variable dvbe_runs; variable corners
    set jobs {}
    if {$short} {
        # two low-J points (gm, fT near stage 1) and one near the fT peak
        lappend jobs [job hbt_typ_v1.2 typ [hbt_deck 1.2 $nx_ref 1 [ic_list {1.0 4.0 30.0} $nx_ref 1]]]
        lappend jobs [job swdev_10x1 typ [sw_dev_deck 10 1]]
        foreach t {ms50 ms70} { lappend jobs [job line_$t typ [line_deck $t [qw_um $t]]] }
        lappend jobs [job dvbe_1x8_typ typ [dvbe_deck {1 8} $dvbe_i_ua]]
        return $jobs
    }
    foreach c $corners {
        foreach v $vce_list {
            if {$c ne "typ" && $v != $vce_ref} continue
            lappend jobs [job hbt_${c}_v$v $c [hbt_deck $v $nx_ref 1 [ic_list [j_grid] $nx_ref 1]]]
        }
        foreach sz $sw_sizes {
            lassign $sz nx np
            lappend jobs [job swdev_[key $nx $np]_$c $c [sw_dev_deck $nx $np]]
        }
        foreach cfg $dvbe_cfgs {
            lappend jobs [job dvbe_[key {*}$cfg]_$c $c [dvbe_deck $cfg $dvbe_i_ua]]
        }
    }
    foreach cfg $dvbe_cfgs {
        lappend jobs [job dvbemc_[key {*}$cfg] typ [dvbe_mc_deck $cfg $dvbe_i_ua $dvbe_runs] mismatch]
    }
    foreach t {ms50 ms70} { lappend jobs [job line_$t typ [line_deck $t [qw_um $t]]] }
    # does the non-PTAT bow of delta-VBE depend on the bias current? (1:8 pair, typ)
    foreach i {1 3 30} { lappend jobs [job dvbei_${i}ua typ [dvbe_deck {1 8} $i]] }
    return $jobs
}
# lossless lambda/4 of Z0 between 50 ohm ports: S21 = 2 / (j (Z0/50 + 50/Z0)) -> mismatch part of |S21|, dB
proc sz::qw_mismatch_db {z0} { return [expr {20.0 * log10(2.0 / ($z0/50.0 + 50.0/$z0))}] }
proc sz::qw_um {type} { return [ms::quarter_wave_um [models::line_params $type] $models::f_fit] }

# hbt rows (ROW op + ROW2 rf per Ic) -> list of point dicts
proc sz::hbt_points {rows nx npar} {
    variable a_e_um2
    set op [dict create]
    set pts {}
    foreach r $rows {
        set ic [dict get $r ic]
        if {[dict get $r tag] eq "ROW"} { dict set op $ic $r; continue }
        set p [dict merge [dict get $op $ic] $r]
        dict unset p tag
        lassign [hand::z_from_gamma [dict get $p gre] [dict get $p gim]] zr zi
        dict set p zopt_re $zr; dict set p zopt_im $zi
        dict set p j [expr {$ic * 1e3 / [area_um2 $nx $npar]}]
        dict set p nx $nx; dict set p npar $npar
        lappend pts $p
    }
    return $pts
}
# extremum of key over J, refined by a parabola through the best point and its neighbours in ln J
proc sz::extremum {pts key sense} {
    set best 0
    for {set k 1} {$k < [llength $pts]} {incr k} {
        set a [dict get [lindex $pts $k] $key]; set b [dict get [lindex $pts $best] $key]
        if {($sense eq "min" && $a < $b) || ($sense eq "max" && $a > $b)} { set best $k }
    }
    set jb [dict get [lindex $pts $best] j]; set yb [dict get [lindex $pts $best] $key]
    if {$best == 0 || $best == [llength $pts] - 1} { return [list $jb $yb] }
    set x0 [expr {log([dict get [lindex $pts $best-1] j])}]; set y0 [dict get [lindex $pts $best-1] $key]
    set x1 [expr {log($jb)}]; set y1 $yb
    set x2 [expr {log([dict get [lindex $pts $best+1] j])}]; set y2 [dict get [lindex $pts $best+1] $key]
    set den [expr {($x0-$x1)*($x0-$x2)*($x1-$x2)}]
    set A [expr {($x2*($y1-$y0) + $x1*($y0-$y2) + $x0*($y2-$y1)) / $den}]
    set B [expr {($x2*$x2*($y0-$y1) + $x1*$x1*($y2-$y0) + $x0*$x0*($y1-$y2)) / $den}]
    set C [expr {$y0 - $A*$x0*$x0 - $B*$x0}]
    if {$A == 0} { return [list $jb $yb] }
    set xv [expr {-$B / (2.0*$A)}]
    return [list [expr {exp($xv)}] [expr {$A*$xv*$xv + $B*$xv + $C}]]
}
# linear interpolation of key at J (ln J axis)
proc sz::at_j {pts key j} {
    for {set k 1} {$k < [llength $pts]} {incr k} {
        set ja [dict get [lindex $pts $k-1] j]; set jb [dict get [lindex $pts $k] j]
        if {$j >= $ja && $j <= $jb} {
            set t [expr {(log($j) - log($ja)) / (log($jb) - log($ja))}]
            set ya [dict get [lindex $pts $k-1] $key]; set yb [dict get [lindex $pts $k] $key]
            return [expr {$ya + $t * ($yb - $ya)}]
        }
    }
    error "J = $j outside the sweep"
}
# least-squares line y = a + b x; returns {b a max_abs_residual}
proc sz::linfit {xs ys} {
    set n [llength $xs]; set sx 0; set sy 0; set sxx 0; set sxy 0
    foreach x $xs y $ys { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
    set b [expr {($n*$sxy - $sx*$sy) / ($n*$sxx - $sx*$sx)}]
    set a [expr {($sy - $b*$sx) / $n}]
    set r 0
    foreach x $xs y $ys { set r [expr {max($r, abs($y - $a - $b*$x))}] }
    return [list $b $a $r]
}
# two-point trim: the line through (T1, dv1), (T2, dv2) is the sensor's transfer; error in C = worst
# |dv - line| / slope. Returns {error with trims at the range ends, best error over grid pairs, best pair}
proc sz::trim2 {ts vs} {
    set n [llength $ts]
    set best 1e9; set bp {}; set eend 0
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 3}]} {$j < $n} {incr j} {
            set t1 [lindex $ts $i]; set t2 [lindex $ts $j]; set v1 [lindex $vs $i]; set v2 [lindex $vs $j]
            set b [expr {($v2 - $v1) / ($t2 - $t1)}]
            if {$b == 0} continue
            set e 0
            foreach t $ts v $vs { set e [expr {max($e, abs(($v - $v1 - $b*($t - $t1)) / $b))}] }
            if {$i == 0 && $j == $n - 1} { set eend $e }
            if {$e < $best} { set best $e; set bp [list $t1 $t2] }
        }
    }
    return [list $eend $best $bp]
}
proc sz::stats {xs} {
    set n [llength $xs]; set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set v 0; foreach x $xs { set v [expr {$v + ($x-$m)**2}] }
    return [list $m [expr {sqrt($v / ($n - 1))}]]
}

proc sz::analyse_phase1 {s r1 short} {
    variable nx_ref; variable vce_ref; variable f0; variable dvbe_cfgs; variable corners; variable dvbe_i_ua
    # -- HBT J sweeps
    foreach name [lsort [dict keys $r1 hbt_*]] {
        regexp {hbt_([a-z]+)_v([0-9.]+)} $name -> c v
        set pts [hbt_points [dict get $r1 $name] $nx_ref 1]
        dict set s hbt $c $v points $pts
        if {!$short} {
            lassign [extremum $pts nfmin min] jn nfm
            lassign [extremum $pts ft max] jf ftp
            lassign [extremum $pts fmax max] jm fmp
            dict set s hbt $c $v j_nfmin $jn; dict set s hbt $c $v nfmin $nfm
            dict set s hbt $c $v j_ftpeak $jf; dict set s hbt $c $v ft_peak $ftp
            dict set s hbt $c $v j_fmaxpeak $jm; dict set s hbt $c $v fmax_peak $fmp
        }
    }
    # -- switch device 1-port
    foreach name [lsort [dict keys $r1 swdev_*]] {
        regexp {swdev_(\d+)x(\d+)(?:_([a-z]+))?} $name -> nx np c
        if {$c eq ""} { set c typ }
        foreach r [dict get $r1 $name] {
            if {[dict get $r vd] == 1} { set on $r } else { set off $r }
        }
        set w [expr {2.0 * $hand::pi * $f0}]
        dict set s sw $c [key $nx $np] [dict create nx $nx npar $np r_on [dict get $on zr] x_on [dict get $on zi] \
            ib_on_a [dict get $on ib] c_off [expr {[dict get $off b] / $w}] g_off [dict get $off g] \
            r_off_ser [dict get $off zr]]
    }
    # -- lines: hand (model) vs ladder simulation
    foreach t {ms50 ms70} {
        set p [models::line_params $t]
        set r [lindex [dict get $r1 line_$t] 0]
        lassign [hand::z0_from_z [dict get $r z11r] [dict get $r z11i] [dict get $r z21r] [dict get $r z21i]] z0r z0i
        set qw [qw_um $t]
        dict set s line $t [dict create w_um [dict get $p w_um] h_um [dict get $p h_um] z0 [dict get $p z0] \
            eps_eff [dict get $p eps_eff] loss_db_mm [ms::loss_db_per_mm $p $f0] q [ms::q_factor $p $f0] qw_um $qw \
            sim_z0 $z0r sim_z0_im $z0i sim_s21_db [dict get $r s21] sim_s21_deg [dict get $r ph] \
            hand_s21_db [expr {-[ms::loss_db_per_mm $p $f0] * $qw / 1000.0 + [qw_mismatch_db [dict get $p z0]]}]]
    }
    # -- sensor: delta-VBE slope, nonlinearity, mismatch
    set temps {}
    for {set t -40} {$t <= 125} {incr t 5} { lappend temps $t }
    foreach name [lsort [dict keys $r1 dvbe_*]] {
        regexp {dvbe_(\d+)x(\d+)_([a-z]+)} $name -> nx np c
        foreach r [dict get $r1 $name] { if {[dict exists $r dv]} { set dv [dict get $r dv] } }
        if {[llength $dv] != [llength $temps]} { error "sensor $name: [llength $dv] points, want [llength $temps]" }
        lassign [linfit $temps $dv] b a res
        set n [expr {$nx * $np}]
        lassign [trim2 $temps $dv] e_end e_best t_best
        dict set s dvbe $c [key $nx $np] [dict create nx $nx npar $np n $n slope_mv_c [expr {$b*1e3}] \
            hand_mv_c [expr {[hand::dvbe_slope_v_k $n]*1e3}] nl_mv [expr {$res*1e3}] dv27_mv [expr {($a + 27*$b)*1e3}] \
            dv_mv [lmap x $dv {expr {$x*1e3}}] temps $temps nl2_end_c $e_end nl2_best_c $e_best trim_best_c $t_best]
    }
    foreach name [lsort [dict keys $r1 dvbei_*]] {
        regexp {dvbei_(\d+)ua} $name -> i
        foreach r [dict get $r1 $name] { if {[dict exists $r dv]} { set dv [dict get $r dv] } }
        lassign [linfit $temps $dv] b a res
        dict set s dvbei $i [dict create slope_mv_c [expr {$b*1e3}] nl_mv [expr {$res*1e3}]]
    }
    dict set s dvbei $dvbe_i_ua [dict filter [dict get $s dvbe typ 1x8] key slope_mv_c nl_mv]
    foreach name [lsort [dict keys $r1 dvbemc_*]] {
        regexp {dvbemc_(\d+)x(\d+)} $name -> nx np
        set xs {}
        foreach r [dict get $r1 $name] { lappend xs [expr {[dict get $r dv]*1e3}] }
        lassign [stats $xs] m sd
        dict set s dvbemc [key $nx $np] [dict create mean_mv $m sigma_mv $sd runs [llength $xs] \
            hand_sigma_mv [expr {[hand::dvbe_sigma_v $np]*1e3}]]
    }
    if {!$short} { dict set s choice sensor_n [sensor_choice $s] }
    return $s
}

# sensor ratio: among the 1 : npar x Nx=1 pairs (mismatch averages only over instances), the largest
# slope / mismatch-sigma (typ, MC) that still fits a 3 x 3 common-centroid array (unit in the centre: N <= 8)
proc sz::sensor_choice {s} {
    set best 0; set bn 0
    foreach k [dict keys [dict get $s dvbemc]] {
        lassign [split $k x] nx np
        if {$nx != 1 || $np < 2 || $np + 1 > 9} continue
        set fom [expr {[dict get $s dvbe typ $k slope_mv_c] / [dict get $s dvbemc $k sigma_mv]}]
        if {$fom > $best} { set best $fom; set bn $np }
    }
    return $bn
}

# ---- phase 2 --------------------------------------------------------------------------------------
proc sz::sw_stub_um {c_off} { return [hand::stub_len_um $c_off [dict get [models::line_params ms70] z0] [qw_um ms70] $sz::f0] }

proc sz::phase2_jobs {s short} {
    variable vce_ref; variable lna1_sizes; variable sw_sizes; variable corners
    set jobs {}
    set qw [format %.2f [qw_um ms50]]
    if {$short} {
        set st [format %.2f [sw_stub_um [dict get $s sw typ 10x1 c_off]]]
        lappend jobs [job stub_10x1 typ [stub_res_deck 10 1 $st]]
        return $jobs
    }
    set j1 [dict get $s hbt typ $vce_ref j_nfmin]
    foreach c $corners {
        foreach sz $lna1_sizes {
            lassign $sz nx np
            lappend jobs [job lna1_[key $nx $np]_$c $c [hbt_deck $vce_ref $nx $np [ic_list [list $j1] $nx $np]]]
        }
        foreach sz $sw_sizes {
            lassign $sz nx np
            # the stub is cut once, for the typical C_off; corners run the same layout
            set st [format %.2f [sw_stub_um [dict get $s sw typ [key $nx $np] c_off]]]
            lappend jobs [job spdt_[key $nx $np]_$c $c [spdt_deck $nx $np $qw $st]]
            if {$c eq "typ"} { lappend jobs [job stub_[key $nx $np] typ [stub_res_deck $nx $np $st]] }
        }
        # stage 2 at its J, per side (Nx = lna2_nx)
        set j2 [lna2_j $s]
        set n2 [lna2_nx $s]
        lappend jobs [job lna2_$c $c [hbt_deck $vce_ref $n2 1 [ic_list [list $j2] $n2 1]]]
        lappend jobs [job lna2cas_$c $c [cascode_deck $vce_ref $n2 [ic_list [list $j2] $n2 1]]]
    }
    return $jobs
}
# stage-2 J: lowest J on the typ VCE_ref sweep where fT >= ft_frac * peak fT
proc sz::lna2_j {s} {
    variable vce_ref; variable ft_frac
    set pts [dict get $s hbt typ $vce_ref points]
    set target [expr {$ft_frac * [dict get $s hbt typ $vce_ref ft_peak]}]
    for {set k 1} {$k < [llength $pts]} {incr k} {
        set fa [dict get [lindex $pts $k-1] ft]; set fb [dict get [lindex $pts $k] ft]
        if {$fa < $target && $fb >= $target} {
            set ja [dict get [lindex $pts $k-1] j]; set jb [dict get [lindex $pts $k] j]
            return [expr {exp(log($ja) + (log($jb)-log($ja)) * ($target-$fa)/($fb-$fa))}]
        }
    }
    error "fT never reaches $ft_frac of its peak"
}

# stage-2 current per side from OP1dB, and Nx at the stage-2 J (rounded up, at most 10)
proc sz::lna2_ic_min_a {} {
    variable op1db_dbm; variable vpk_v
    set p_side [expr {1e-3 * pow(10.0, ($op1db_dbm + 2.0) / 10.0) / 2.0}]
    return [expr {2.0 * $p_side / $vpk_v}]
}
proc sz::lna2_nx {s} {
    set n [expr {int(ceil([lna2_ic_min_a] * 1e3 / ([lna2_j $s] * [area_um2 1 1])))}]
    return [expr {min(10, $n)}]
}

proc sz::analyse_phase2 {s r2 short} {
    variable lna1_sizes; variable sw_sizes; variable corners; variable sw_goal
    foreach name [lsort [dict keys $r2 stub_*]] {
        regexp {stub_(\d+x\d+)} $name -> k
        set r [lindex [dict get $r2 $name] 0]
        dict set s stub $k [dict create len_um [dict get $r stub] fres [dict get $r fres]]
    }
    if {$short} { return $s }
    foreach c $corners {
        foreach sz $lna1_sizes {
            set k [key {*}$sz]
            dict set s lna1 $c $k [lindex [hbt_points [dict get $r2 lna1_${k}_$c] {*}$sz] 0]
        }
        foreach sz $sw_sizes {
            set k [key {*}$sz]
            set r [lindex [dict get $r2 spdt_${k}_$c] 0]
            dict unset r tag
            dict set s spdt $c $k $r
        }
        dict set s lna2 $c [lindex [hbt_points [dict get $r2 lna2_$c] [lna2_nx $s] 1] 0]
        set r {}
        foreach row [dict get $r2 lna2cas_$c] { set r [dict merge $r $row] }
        dict unset r tag
        dict set s lna2cas $c $r
    }
    # -- stage 1: the size whose Re(Zopt) at the min-NF J is nearest 50 ohm (typ)
    set best ""; set err 1e9
    foreach sz $lna1_sizes {
        set k [key {*}$sz]
        set e [expr {abs([dict get $s lna1 typ $k zopt_re] - 50.0)}]
        if {$e < $err} { set err $e; set best $sz }
    }
    dict set s choice lna1 $best
    # -- switch: smallest device area meeting our goal (IL <= 2.0, iso >= 26 dB) at typ and the brief
    #    (IL <= 2.5, iso >= 22 dB) at every corner; if none, the size with the largest worst-corner margin
    set pick ""
    foreach sz $sw_sizes {
        set k [key {*}$sz]
        set ok [expr {[dict get $s spdt typ $k il] <= [dict get $sw_goal il] && [dict get $s spdt typ $k iso] >= [dict get $sw_goal iso]}]
        foreach c $corners {
            if {[dict get $s spdt $c $k il] > 2.5 || [dict get $s spdt $c $k iso] < 22.0} { set ok 0 }
        }
        if {$ok} { set pick $sz; break }
    }
    dict set s choice sw_goal_met [expr {$pick ne ""}]
    if {$pick eq ""} {
        set bm -1e9
        foreach sz $sw_sizes {
            set k [key {*}$sz]; set m 1e9
            foreach c $corners { set m [expr {min($m, 2.5 - [dict get $s spdt $c $k il], [dict get $s spdt $c $k iso] - 22.0)}] }
            if {$m > $bm} { set bm $m; set pick $sz }
        }
    }
    dict set s choice sw $pick
    return $s
}

# ---- hand vs sim --------------------------------------------------------------------------------
# row: name, what, hand, sim, unit, tol (relative, or absolute with unit), ok
proc sz::hvs_row {name what hand sim unit tol {kind rel}} {
    if {$kind eq "rel"} { set ok [expr {abs($sim - $hand) <= $tol * abs($hand)}]; set tt "[format %g [expr {$tol*100}]] %" } \
    else { set ok [expr {abs($sim - $hand) <= $tol}]; set tt "[format %g $tol] $unit" }
    return [dict create name $name what $what hand $hand sim $sim unit $unit tol $tt ok $ok]
}
proc sz::hand_vs_sim {s} {
    variable vce_ref; variable nx_ref; variable f0
    set rows {}
    set pts [dict get $s hbt typ $vce_ref points]
    # gm at the lowest-J point: Ic/(nf VT(Tj)); high injection (qb) lowers the model's gm as J rises
    set p [lindex $pts 0]
    lappend rows [hvs_row gm_low_j "gm, Nx=$nx_ref, J=[format %.2f [dict get $p j]] mA/um2" \
        [expr {[hand::gm_s [dict get $p ic] $vce_ref $nx_ref]*1e3}] [expr {[dict get $p gm]*1e3}] mS 0.06]
    # fT: charge-control from .op small-signal values vs f*|h21| from .sp, at J about 4 and about 30 mA/um2
    foreach jt {4.0 30.0} {
        set p [lindex $pts 0]
        foreach q $pts { if {abs(log([dict get $q j]/$jt)) < abs(log([dict get $p j]/$jt))} { set p $q } }
        set fth [hand::ft_hz [dict get $p gm] [dict get $p cbe] [dict get $p cbc] [dict get $p cbep] [dict get $p cbcp] $nx_ref]
        lappend rows [hvs_row ft_j[expr {int($jt)}] "fT, Nx=$nx_ref, J=[format %.2f [dict get $p j]] mA/um2" \
            [expr {$fth/1e9}] [expr {[dict get $p ft]/1e9}] GHz 0.12]
    }
    # switch device: C_off series junction caps vs Im(Y)/w; r_on inside [re+rcx, re+rcx+rci]
    foreach k [lsort -dictionary [dict keys [dict get $s sw typ]]] {
        set d [dict get $s sw typ $k]
        if {[dict exists $s choice sw] && $k ne [key {*}[dict get $s choice sw]] && $k ne "10x1"} continue
        lassign [hand::r_on_bounds [dict get $d nx] [dict get $d npar]] lo hi
        set r [hvs_row r_on_$k "switch r_on (sat.), $k" [expr {($lo+$hi)/2}] [dict get $d r_on] ohm [expr {($hi-$lo)/2}] abs]
        dict set r hand_text "[format %.2f $lo]..[format %.2f $hi]"
        lappend rows $r
        lappend rows [hvs_row c_off_$k "switch C_off, $k" [expr {[hand::c_off_f [dict get $d nx] [dict get $d npar]]*1e15}] \
            [expr {[dict get $d c_off]*1e15}] fF 0.10]
    }
    # stub: hand length resonates C_off at 75 GHz -> simulated resonance
    foreach k [lsort -dictionary [dict keys [dict get $s stub]]] {
        if {[dict exists $s choice sw] && $k ne [key {*}[dict get $s choice sw]] && $k ne "10x1"} continue
        lappend rows [hvs_row stub_$k "stub [format %.1f [dict get $s stub $k len_um]] um + off device $k: resonance" \
            [expr {$f0/1e9}] [expr {[dict get $s stub $k fres]/1e9}] GHz 0.03]
    }
    # lines: Z0 (Hammerstad-Jensen) vs Z-parameters of the ladder; lambda/4 loss and phase
    foreach t {ms50 ms70} {
        set d [dict get $s line $t]
        lappend rows [hvs_row z0_$t "$t Z0" [dict get $d z0] [dict get $d sim_z0] ohm 0.02]
        lappend rows [hvs_row qwloss_$t "$t lambda/4 S21" [dict get $d hand_s21_db] [dict get $d sim_s21_db] dB 0.05 abs]
        lappend rows [hvs_row qwph_$t "$t lambda/4 S21 phase" -90.0 [dict get $d sim_s21_deg] deg 2.0 abs]
    }
    # sensor slope nf k/q ln N vs .dc temp sweep; mismatch sigma vs 100-run MC
    foreach k [lsort -dictionary [dict keys [dict get $s dvbe typ]]] {
        set d [dict get $s dvbe typ $k]
        if {[dict get $d n] == 1} continue
        lappend rows [hvs_row slope_$k "delta-VBE slope, 1:[dict get $d n] ($k)" [dict get $d hand_mv_c] [dict get $d slope_mv_c] mV/C 0.08]
    }
    if {[dict exists $s dvbemc]} {
        foreach k [lsort -dictionary [dict keys [dict get $s dvbemc]]] {
            set d [dict get $s dvbemc $k]
            lappend rows [hvs_row sigma_$k "delta-VBE mismatch sigma, 1 : $k" [dict get $d hand_sigma_mv] [dict get $d sigma_mv] mV 0.25]
        }
    }
    dict set s hvs $rows
    return $s
}

# ---- chosen.tcl ---------------------------------------------------------------------------------
proc sz::write_chosen {s path} {
    variable vce_ref; variable dvbe_i_ua; variable rb_w_um; variable rb_l_um
    set lna2_nx [lna2_nx $s]
    lassign [dict get $s choice lna1] n1 p1
    set j1 [dict get $s hbt typ $vce_ref j_nfmin]
    set j2 [lna2_j $s]
    lassign [dict get $s choice sw] ns ps
    set k [key $ns $ps]
    set d [dict get $s lna1 typ [key $n1 $p1]]
    set t "# flow/sizing/chosen.tcl -- GENERATED by flow/sizing/run_sizing.tcl (make sizing); do not edit.\n"
    append t "# Milestone-1 sizing choices; reasons in reports/sizing.md. Read with: set chosen \[source flow/sizing/chosen.tcl\]\n"
    append t "# Units in the key names. npar = parallel devices of Nx fingers each; area = Nx*npar*0.063 um2.\n"
    set body ""
    foreach {kk v c} [list \
        status computed {} \
        area_um2_per_nx 0.063 {one 0.07 x 0.90 um emitter finger} \
        lna1_nx $n1 {stage 1: Re(Zopt) nearest 50 ohm at the min-NF J} \
        lna1_npar $p1 {} \
        lna1_j_ma_um2 [format %.2f $j1] {J of min NFmin at 75 GHz, VCE 1.2 V, typ} \
        lna1_ic_ma [format %.3f [expr {$j1 * [area_um2 $n1 $p1]}]] {} \
        lna1_vce_v $vce_ref {} \
        lna1_zopt_ohm [list [format %.1f [dict get $d zopt_re]] [format %.1f [dict get $d zopt_im]]] {Re Im at 75 GHz, typ} \
        lna1_nfmin_db [format %.2f [dict get $d nfmin]] {} \
        lna2_nx $lna2_nx {stage 2, per side of the differential cascode} \
        lna2_npar 1 {} \
        lna2_j_ma_um2 [format %.2f $j2] {lowest J with fT >= 90 % of peak} \
        lna2_ic_min_ma [format %.2f [expr {[lna2_ic_min_a]*1e3}]] {OP1dB floor per side} \
        lna2_ic_ma [format %.3f [expr {$j2 * [area_um2 $lna2_nx 1]}]] {per side} \
        lna2_vce_v $vce_ref {} \
        sw_nx $ns {switch shunt device: Nx per device} \
        sw_count $ps {parallel devices per arm} \
        sw_rb_w_um $rb_w_um {base rppd per device} \
        sw_rb_l_um $rb_l_um {} \
        sw_stub_type ms70 {} \
        sw_stub_um [format %.1f [dict get $s stub $k len_um]] {shorted stub resonating C_off at 75 GHz} \
        sw_qw_type ms50 {} \
        sw_qw_um [format %.1f [qw_um ms50]] {} \
        sw_c_off_ff [format %.2f [expr {[dict get $s sw typ $k c_off]*1e15}]] {} \
        sw_r_on_ohm [format %.2f [dict get $s sw typ $k r_on]] {} \
        sensor_ratio [dict get $s choice sensor_n] {big side = npar x Nx=1 devices vs one Nx=1} \
        sensor_nx 1 {} \
        sensor_npar [dict get $s choice sensor_n] {} \
        sensor_i_ua $dvbe_i_ua {per branch} \
    ] {
        append body "    [list $kk] [list $v] \\\n"
        if {$c ne ""} { append t [format "#   %-16s %s\n" $kk $c] }
    }
    append t "return \[dict create \\\n$body\]\n"
    write_file $path $t
}
