# flow/sizing/hand.tcl -- hand formulas of the sizing release (the "hand" side of hand-vs-sim).
# Device constants are read from the kit's model card at run time (no typed copies):
#   $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib, subckt npn13G2 (VBIC).

namespace eval hand {
    variable k_q   8.617333e-5     ;# V/K, Boltzmann / electron charge
    variable pi    3.14159265358979
    variable card  {}              ;# param -> expression of the npn13G2 model card (first model in file)
}

# expression of one npn13G2 model parameter, e.g. "re" -> 7.13E+00*(4/Nx)**1*vbic_re
proc hand::card_expr {name} {
    variable card
    if {$card eq ""} {
        set text [read_file [file join [pdk::model_dir] sg13g2_hbt_mod.lib]]
        set i [string first ".subckt npn13G2 " $text]
        set j [string first ".ends" $text $i]
        set card [dict create]
        foreach {- k v} [regexp -all -inline -line {^\+\s*([a-z_0-9]+)\s*=\s*(\S+)} [string range $text $i $j]] {
            if {![dict exists $card $k]} { dict set card $k [string trim $v '] }
        }
    }
    if {![dict exists $card $name]} { error "hand: npn13G2 card has no parameter '$name'" }
    return [dict get $card $name]
}
# value at Nx fingers, nominal (corner factors vbic_* = 1, selft = 1, 27 C)
proc hand::card {name nx} {
    set e [card_expr $name]
    set e [regsub -all {vbic_[a-z]+} $e 1.0]
    set e [string map [list Nx [expr {double($nx)}] selft 1.0 temper 27.0] $e]
    return [expr "double($e)"]
}

# thermal voltage, V, at junction temperature T_c (degC)
proc hand::vt {t_c} { variable k_q; return [expr {$k_q * ($t_c + 273.15)}] }

# gm = Ic / (nf VT(Tj)), Tj = T + rth * P (self-heating on in the kit model)
proc hand::gm_s {ic_a vce_v nx {t_c 27.0}} {
    set tj [expr {$t_c + [card rth $nx] * $ic_a * $vce_v}]
    return [expr {$ic_a / ([card nf $nx] * [vt $tj])}]
}

# fT = 1 / (2 pi tau), tau = (Cbe + Cbc + Cbep + Cbcp) / gm + (Cbc + Cbcp)(re + rcx)
# (charge-control with the extrinsic caps and the collector-side Miller charging through re + rcx;
#  capacitances and gm are the .op values of the same bias point)
proc hand::ft_hz {gm cbe cbc cbep cbcp nx} {
    variable pi
    set tau [expr {($cbe + $cbc + $cbep + $cbcp) / $gm + ($cbc + $cbcp) * ([card re $nx] + [card rcx $nx])}]
    return [expr {1.0 / (2.0 * $pi * $tau)}]
}

# switch device, off (VBE = VBC = 0): emitter -> base (Cje + Cbeo) in series with base -> collector
# (Cjc + Cjep + Cbco); the base floats at RF behind the rppd. Zero-bias junction caps, F.
proc hand::c_off_f {nx npar} {
    set cbe [expr {[card cje $nx] + [card cbeo $nx]}]
    set cbc [expr {[card cjc $nx] + [card cjep $nx] + [card cbco $nx]}]
    return [expr {$npar * $cbe * $cbc / ($cbe + $cbc)}]
}
# switch device, on (both junctions forward): r_on between re + rcx (collector fully conductivity-
# modulated) and re + rcx + rci (unmodulated). Returns {low high}, ohm.
proc hand::r_on_bounds {nx npar} {
    set lo [expr {([card re $nx] + [card rcx $nx]) / $npar}]
    set hi [expr {$lo + [card rci $nx] / $npar}]
    return [list $lo $hi]
}

# shorted stub that resonates C at f: Z0s tan(beta l) = 1 / (w C)  ->  l = atan(1/(w C Z0s)) / beta,
# beta = (pi/2) / lambda_g/4. Returns um.
proc hand::stub_len_um {c_f z0s_ohm qw_um f_hz} {
    variable pi
    set x [expr {1.0 / (2.0 * $pi * $f_hz * $c_f * $z0s_ohm)}]
    return [expr {atan($x) / ($pi / 2.0) * $qw_um}]
}

# delta-VBE PTAT slope of a 1:N pair at equal currents: nf k/q ln N, V/K
proc hand::dvbe_slope_v_k {n} {
    variable k_q
    return [expr {[card nf 1] * $k_q * log($n)}]
}
# mismatch: sigma of delta-VBE from an area sigma s per instance: VT * s * sqrt(1 + 1/npar_big) (V)
# (one unit instance on one side, npar independent instances on the other; Nx does not average)
proc hand::dvbe_sigma_v {npar_big {s 0.1} {t_c 27.0}} {
    return [expr {[card nf 1] * [vt $t_c] * $s * sqrt(1.0 + 1.0 / $npar_big)}]
}

# line Z0 from a simulated 2-port Z: Z0 = sqrt(Z11^2 - Z21^2) (symmetric line), complex in {re im}
proc hand::z0_from_z {z11r z11i z21r z21i} {
    # a = Z11^2 - Z21^2
    set ar [expr {$z11r*$z11r - $z11i*$z11i - ($z21r*$z21r - $z21i*$z21i)}]
    set ai [expr {2.0*$z11r*$z11i - 2.0*$z21r*$z21i}]
    set m [expr {sqrt(hypot($ar, $ai))}]
    set ph [expr {atan2($ai, $ar) / 2.0}]
    return [list [expr {$m * cos($ph)}] [expr {$m * sin($ph)}]]
}
# Zopt from Gamma_opt (50 ohm reference)
proc hand::z_from_gamma {gr gi {z0 50.0}} {
    set dr [expr {1.0 - $gr}]; set di [expr {-$gi}]
    set nr [expr {1.0 + $gr}]; set ni $gi
    set d [expr {$dr*$dr + $di*$di}]
    return [list [expr {$z0 * ($nr*$dr + $ni*$di) / $d}] [expr {$z0 * ($ni*$dr - $nr*$di) / $d}]]
}
