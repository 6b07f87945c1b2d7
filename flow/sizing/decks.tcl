# flow/sizing/decks.tcl -- ngspice decks of the milestone-1 sizing sweeps (text generators only).
# Each proc returns the body of one deck (no .lib lines: run_sizing.tcl prepends pdk::lib_lines for the
# corner). The .control block prints one "ROW key=value ..." line per sweep point; run_sizing.tcl parses them.
# Ideal elements here (current sources, E-source bias loop, 1 H / 1 F bias tees) are bench-only.

namespace eval sz {
    variable a_e_um2   [expr {0.07 * 0.90}] ;# emitter area of one npn13G2 finger, um2 (toolchain facts)
    variable f0        75e9                 ;# Hz, design frequency (brief table)
    # sp grid: 10..90 GHz in 5 GHz steps, 17 points; index 13 = 75 GHz; 40..90 GHz = indices 6..16
    variable sp_grid   {lin 17 10e9 90e9}
    variable i75       13
    # switch base resistor: rppd w=0.5 um, l=4 um -> 260 ohm/sq * 8 sq + heads, about 2.1 kohm (cornerRES typ)
    variable rb_w_um   0.5
    variable rb_l_um   4.0
}

# the npn instance(s) of one "device" = npar parallel npn13G2 of Nx fingers, c b e pins
proc sz::npn_group {tag c b e nx npar} {
    set s ""
    for {set k 1} {$k <= $npar} {incr k} {
        append s "X${tag}_$k $c $b $e 0 npn13G2 Nx=$nx\n"
    }
    return $s
}

# control lines shared by the device decks (after "sp" and "let f = real(frequency)"): Mason's unilateral gain U
# from the Y-parameters, fmax = f*sqrt(U) averaged over 40..90 GHz (grid indices 6..16, where U falls at
# 20 dB/dec), and the maximum stable gain MSG = |Y21/Y12| at 75 GHz
proc sz::gain_lines {} {
    variable i75
    set s " let uden = 4*(real(Y_1_1)*real(Y_2_2) - real(Y_1_2)*real(Y_2_1))\n"
    append s " let u = abs(Y_2_1 - Y_1_2)^2 / uden\n let fmx = f*sqrt(abs(u))\n let fmax = mean(fmx\[6,16\])\n"
    append s " let msg = db(Y_2_1\[$i75\]/Y_1_2\[$i75\])\n"
    return $s
}

# ---- 1. HBT small-signal + noise vs collector current ------------------------------------------
# Bias tee: Ic forced by a current source through 1 H; an E-source loop moves VBE until V(c) = vceq
# (loop gain 100 -> VCE error < 1 mV); 1 F DC blocks to the ports. Ports load DC, hence the tees.
# Prints per Ic: op values (gm, cbe, cbc, vbe) of instance 1 and fT, fmax, NFmin, Zopt, Rn, MSG at 75 GHz.
proc sz::hbt_deck {vce nx npar ic_list_a} {
    variable sp_grid; variable i75
    set s "* npn13G2 Nx=$nx x$npar at VCE=$vce V: fT, fmax, NFmin, Zopt, Rn vs Ic\n"
    append s ".param icq=1m vceq=$vce\n"
    append s "Ic 0 cdc dc 'icq'\nLc cdc c 1\n"
    append s "Eb bdc 0 vol='0.85+100*(v(cdc)-vceq)'\nLb bdc b 1\n"
    append s "Cb p1 b 1\nCc p2 c 1\n"
    append s [npn_group q c b 0 $nx $npar]
    append s "V1 p1 0 dc 0 ac 1 portnum 1 z0 50\nV2 p2 0 dc 0 ac 1 portnum 2 z0 50\n"
    append s ".control\n"
    append s "foreach icv [join $ic_list_a { }]\n"
    append s " alterparam icq=\$icv\n reset\n op\n"
    append s " let gm = @q.xq_1.qnpn13g2\[gm\]\n let cbe = @q.xq_1.qnpn13g2\[cbe\]\n let cbc = @q.xq_1.qnpn13g2\[cbc\]\n"
    append s " let cbep = @q.xq_1.qnpn13g2\[cbep\]\n let cbcp = @q.xq_1.qnpn13g2\[cbcp\]\n"
    append s " let vbe = v(b)\n let vc = v(c)\n let ibase = -i(Eb)\n"
    append s " echo \"ROW ic=\$icv vbe=\$&vbe vc=\$&vc ib=\$&ibase gm=\$&gm cbe=\$&cbe cbc=\$&cbc cbep=\$&cbep cbcp=\$&cbcp\"\n"
    append s " sp $sp_grid 1\n"
    append s " let f = real(frequency)\n"
    append s " let fth = f*abs(Y_2_1/Y_1_1)\n let ft = mean(fth)\n"
    append s [gain_lines]
    append s " let nfmin = real(NFmin\[$i75\])\n let rn = real(Rn\[$i75\])\n"
    append s " let gre = real(SOpt\[$i75\])\n let gim = imag(SOpt\[$i75\])\n"
    append s " let nf50 = real(NF\[$i75\])\n"
    append s " echo \"ROW2 ic=\$icv ft=\$&ft fmax=\$&fmax msg=\$&msg nfmin=\$&nfmin nf50=\$&nf50 rn=\$&rn gre=\$&gre gim=\$&gim\"\n"
    append s "end\n.endc\n.end\n"
    return $s
}

# ---- 2b. cascode (stage 2, one side): CE device under a CB device of the same size, both at vceq.
# The CB base is held at 2 vceq - (VBE about 0.88 V) by an ideal source (AC ground); the loop moves the CE
# base until the collector sits at 2 vceq. Prints per Ic: fT-like f|h21|, fmax from U, MSG at 75 GHz.
proc sz::cascode_deck {vce nx ic_list_a} {
    variable sp_grid; variable i75
    set s "* cascode npn13G2 Nx=$nx (CE + CB), VCE=$vce V each: U, MSG vs Ic\n"
    append s ".param icq=1m vceq=$vce\n"
    append s "Ic 0 cdc dc 'icq'\nLc cdc c 1\n"
    append s "Eb bdc 0 vol='0.85+100*(v(cdc)-2*vceq)'\nLb bdc b 1\n"
    append s "Vcb bcb 0 dc '2*vceq-0.2'\n"
    append s "Cb p1 b 1\nCc p2 c 1\n"
    append s "Xce mid b 0 0 npn13G2 Nx=$nx\nXcb c bcb mid 0 npn13G2 Nx=$nx\n"
    append s "V1 p1 0 dc 0 ac 1 portnum 1 z0 50\nV2 p2 0 dc 0 ac 1 portnum 2 z0 50\n"
    append s ".control\nforeach icv [join $ic_list_a { }]\n alterparam icq=\$icv\n reset\n op\n"
    append s " let vmid = v(mid)\n let vc = v(c)\n echo \"ROW ic=\$icv vmid=\$&vmid vc=\$&vc\"\n"
    append s " sp $sp_grid\n let f = real(frequency)\n"
    append s [gain_lines]
    append s " let u75 = 10*log10(abs(u\[$i75\]))\n"
    append s " echo \"ROW2 ic=\$icv fmax=\$&fmax u75=\$&u75 msg=\$&msg\"\nend\n.endc\n.end\n"
    return $s
}

# ---- 3a. switch device 1-port Y at 75 GHz, on (base 1 V) and off (base 0 V) ----------------------
# collector to vss, emitter = RF port, base driven through one kit rppd per device. Port z0 = the DC
# return of the emitter (the switch's stub does this in the cell).
proc sz::sw_dev_deck {nx npar} {
    variable rb_w_um; variable rb_l_um
    set s "* reverse-saturated shunt npn13G2 Nx=$nx x$npar: 1-port Y at 75 GHz vs base drive\n"
    append s ".param vdrv=0\nVdrv drv 0 dc 'vdrv'\n"
    for {set k 1} {$k <= $npar} {incr k} {
        append s "XRb_$k drv b_$k 0 rppd w=${rb_w_um}u l=${rb_l_um}u\n"
        append s "Xs_$k 0 b_$k e 0 npn13G2 Nx=$nx\n"
    }
    # 1 V ac source on the emitter (held at 0 V DC, as the stub holds it): Y = -i(V1)
    append s "V1 e 0 dc 0 ac 1\n"
    append s ".control\nforeach vd 1 0\n alterparam vdrv=\$vd\n reset\n op\n let ib = -i(Vdrv)\n set ibv = \$&ib\n"
    append s " ac lin 1 75e9 75e9\n let y = -i(V1)\n let g = real(y)\n let b = imag(y)\n"
    append s " let zr = real(1/y)\n let zi = imag(1/y)\n"
    append s " echo \"ROW vd=\$vd g=\$&g b=\$&b zr=\$&zr zi=\$&zi ib=\$ibv\"\nend\n.endc\n.end\n"
    return $s
}

# ---- 3b. off device + shorted ms70 stub of the hand length: where does Im(Y) cross zero? ------------
proc sz::stub_res_deck {nx npar stub_um} {
    variable rb_w_um; variable rb_l_um
    set s "* off switch device Nx=$nx x$npar + shorted ms70 stub $stub_um um: resonance vs 75 GHz\n"
    append s ".include @MODELS@\nVdrv drv 0 dc 0\n"
    for {set k 1} {$k <= $npar} {incr k} {
        append s "XRb_$k drv b_$k 0 rppd w=${rb_w_um}u l=${rb_l_um}u\nXs_$k 0 b_$k e 0 npn13G2 Nx=$nx\n"
    }
    append s "Xstub e 0 0 ms70 l=${stub_um}u\nV1 e 0 dc 0 ac 1\n"
    append s ".control\nac lin 301 60e9 90e9\nlet bi = imag(-i(V1))\nlet f = real(frequency)\n"
    # linear search for the sign change of Im(Y) (inductive below, capacitive above resonance)
    append s "let k = 1\nlet fres = 0\nwhile k < 301\n if bi\[k-1\] < 0 & bi\[k\] >= 0\n"
    append s "  let fres = f\[k-1\] - bi\[k-1\]*(f\[k\]-f\[k-1\])/(bi\[k\]-bi\[k-1\])\n end\n let k = k + 1\nend\n"
    append s "echo \"ROW stub=$stub_um fres=\$&fres\"\n.endc\n.end\n"
    return $s
}

# ---- 3c. quarter-wave shunt SPDT estimate: ANT(1) - ms50 l/4 - RX(2) and - TX(3); shunt device + ms70
# stub at each far end. RX arm off (passes), TX arm on (its short turns into an open at ANT).
proc sz::spdt_deck {nx npar qw_um stub_um} {
    variable rb_w_um; variable rb_l_um
    set s "* quarter-wave SPDT estimate, switch Nx=$nx x$npar, stub $stub_um um\n.include @MODELS@\n"
    append s "Xarx ant rx 0 ms50 l=${qw_um}u\nXatx ant tx 0 ms50 l=${qw_um}u\n"
    append s "Vdrx drx 0 dc 0\nVdtx dtx 0 dc 1\n"
    foreach arm {rx tx} {
        for {set k 1} {$k <= $npar} {incr k} {
            append s "XRb${arm}_$k d$arm b${arm}_$k 0 rppd w=${rb_w_um}u l=${rb_l_um}u\n"
            append s "Xs${arm}_$k 0 b${arm}_$k $arm 0 npn13G2 Nx=$nx\n"
        }
        append s "Xst$arm $arm 0 0 ms70 l=${stub_um}u\n"
    }
    append s "V1 ant 0 dc 0 ac 1 portnum 1 z0 50\nV2 rx 0 dc 0 ac 1 portnum 2 z0 50\nV3 tx 0 dc 0 ac 1 portnum 3 z0 50\n"
    append s ".control\nsp lin 3 74e9 76e9\n"
    append s "let il = -db(S_2_1\[1\])\nlet iso = -db(S_3_1\[1\])\nlet isorx = -db(S_3_2\[1\])\n"
    append s "let rl1 = -db(S_1_1\[1\])\nlet rl2 = -db(S_2_2\[1\])\n"
    append s "echo \"ROW nx=$nx npar=$npar stub=$stub_um il=\$&il iso=\$&iso isorx=\$&isorx rl1=\$&rl1 rl2=\$&rl2\"\n.endc\n.end\n"
    return $s
}

# ---- 4. own line model: one line between 50 ohm ports, S21 and Z-parameters at 75 GHz -------------
proc sz::line_deck {type len_um} {
    set s "* $type line $len_um um between 50 ohm ports\n.include @MODELS@\n"
    append s "X1 p1 p2 0 $type l=${len_um}u\n"
    append s "V1 p1 0 dc 0 ac 1 portnum 1 z0 50\nV2 p2 0 dc 0 ac 1 portnum 2 z0 50\n"
    append s ".control\nsp lin 3 74e9 76e9\nlet s21 = db(S_2_1\[1\])\nlet ph = 180/pi*cph(S_2_1)\nlet p = ph\[1\]\n"
    append s "let z11r = real(Z_1_1\[1\])\nlet z11i = imag(Z_1_1\[1\])\nlet z21r = real(Z_2_1\[1\])\nlet z21i = imag(Z_2_1\[1\])\n"
    append s "echo \"ROW type=$type len=$len_um s21=\$&s21 ph=\$&p z11r=\$&z11r z11i=\$&z11i z21r=\$&z21r z21i=\$&z21i\"\n.endc\n.end\n"
    return $s
}

# ---- 5. delta-VBE pair: unit device (1 x Nx=1) and N-area device, diode-connected, equal currents ---
# big = {nx npar}: the N-area side (N = nx*npar). Temperature sweep by .dc temp.
proc sz::dvbe_deck {big i_ua} {
    lassign $big nx npar
    set s "* delta-VBE pair 1 : $nx x$npar at ${i_ua} uA each, -40..125 C\n"
    append s "I1 0 b1 dc ${i_ua}u\nI2 0 b2 dc ${i_ua}u\n"
    append s [npn_group u b1 b1 0 1 1]
    append s [npn_group n b2 b2 0 $nx $npar]
    # temperatures are the dc sweep grid -40, -35 .. 125 C (34 points); the whole vector is echoed
    append s ".control\ndc temp -40 125 5\nlet dv = v(b1)-v(b2)\nlet v1 = v(b1)\n"
    append s "echo \"ROW dv \$&dv\"\necho \"ROW vbe1 \$&v1\"\n.endc\n.end\n"
    return $s
}
# mismatch: nruns fixed-seed draws at 27 C (load the *_mismatch model set)
proc sz::dvbe_mc_deck {big i_ua nruns} {
    lassign $big nx npar
    set s "* delta-VBE pair 1 : $nx x$npar, $nruns fixed-seed mismatch runs at 27 C\n"
    append s "I1 0 b1 dc ${i_ua}u\nI2 0 b2 dc ${i_ua}u\n"
    append s [npn_group u b1 b1 0 1 1]
    append s [npn_group n b2 b2 0 $nx $npar]
    append s ".control\nlet i = 1\nwhile i <= $nruns\n setseed \$&i\n reset\n op\n let dv = v(b1)-v(b2)\n"
    append s " echo \"ROW run=\$&i dv=\$&dv\"\n let i = i + 1\nend\n.endc\n.end\n"
    return $s
}
