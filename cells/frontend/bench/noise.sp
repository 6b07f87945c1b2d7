* frontend/noise -- noise figure at 75 GHz with a 50 ohm source: through pad + switch (nf_db) and of the LNA alone
* (nf_lna_db: the same lna1 + bal1 + lna2 + bias + sensor driven by the 50 ohm source at the lna1 input).
* Output: differential v(outp,outn) into 2 x 50 ohm (100 ohm differential). NF = (N_out - N_loads) / N_src with
* the per-source noise densities of .noise (toolchain facts: matches sp's NF to 0.01 dB).
* corners: typ fast slow
* temps: -40 27 125
* timeout: 900
* views: sch pex
* numerical conditioning: 1 Tohm from every node to ground (1e-12 S, below any conductance in the circuit by
* >= 1e6): without it ngspice reported "singular matrix" at a kit device internal node in ~1 of 10 variants
* (then recovered; the runner rejects the warning). Results unchanged to the printed digits (checked, sp typ 125 C).
.option rshunt=1e12
.include @MODELS@
.include @CELL:lna1@
.include @CELL:lna2@
.include @CELL:bias@
.include @CELL:swt@
.include @ROOT@/cells/swt/rfpad.spice
.include @CELL:sensor@
.include @CELL:frontend@
.param rsrc=50
* --- front-end: source at the antenna pad ---
Xfe ant rf1 outp outn vcc vdd 0 v1 v2 frontend
Rsrc ant sx 50
Vsrc sx 0 dc 0 ac 1
Rrf1 rf1 0 50
Rlp outp 0 50
Rln outn 0 50
* --- LNA alone: the same cells as in frontend.spice without pad and switch ---
Xs1 lin c1 pcold vb1 vdd 0 lna1
Xbal c1 pcold pct s1 s2 sct 0 bal1
XCct sct 0 cap_cmim w=30u l=30u
XRct sct vb2 0 rppd w=2u l=1u
Xs2 s1 s2 loutp loutn vcasc vcc 0 lna2
Xbias vcc vdd 0 vptat vb1 vb2 vcasc bias
Xsen vdd 0 vptat sensor
Rsrc2 lin sx2 50
Vsrc2 sx2 0 dc 0 ac 1
Rlp2 loutp 0 50
Rln2 loutn 0 50
Vcc vcc 0 dc 2.4
Vdd vdd 0 dc 1.2
Vv1 v1 0 dc 1
Vv2 v2 0 dc 0
.control
noise v(outp,outn) Vsrc lin 1 75e9 75e9 1
let nout = onoise_spectrum^2 - onoise_rlp^2 - onoise_rln^2
let nf = 10*log10(nout/onoise_rsrc^2)
let nfv = nf
echo "RESULT nf_db $&nfv"
destroy all
noise v(loutp,loutn) Vsrc2 lin 1 75e9 75e9 1
let nout2 = onoise_spectrum^2 - onoise_rlp2^2 - onoise_rln2^2
let nf2 = 10*log10(nout2/onoise_rsrc2^2)
let nfv2 = nf2
echo "RESULT nf_lna_db $&nfv2"
.endc
.end
