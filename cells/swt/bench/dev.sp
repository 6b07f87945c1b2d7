* cells/swt/bench/dev.sp -- one throw's shunt bank alone (5 x npn13G2 Nx=10, 2.0 kohm rppd base feeds and the drawn
* bank wiring bk5 -- throw pad, emitter stacks, PCell emitter wiring, tab -- as in swt.spice: tests/test_swt.tcl holds
* the two in step) seen from the arm's landing on the throw pad (node e) at 75 GHz, for the hand analysis:
*   r_on_ohm  = Re Z, control 1 V (saturated);  x_on_ohm = Im Z
*   c_off_ff  = Im Y / w, control 0 V;           r_off_ohm = 1 / Re Y
*   f_res_ghz = where Im Y of (off bank + the ms36 180 um shorted stub at the pad's stub landing s) crosses zero:
*               the stub's centre frequency.
* Port 2 is a dummy (ngspice sp needs two ports). The emitter node gets its DC ground from the stub (with stub) or
* a 10 nH bench choke (bank alone: 0.2 % of the bank's admittance at 75 GHz).
* corners: typ fast slow
* temps: 27
* timeout: 60
.include @MODELS@
.param vc=1 wstub=0
* the bank (copy of one throw of swt.spice); t = the tab's end (the rf pin), left open here
Xbk e s t q1 q2 q3 q4 q5 0 bk5
XQ1 0 b1 q1 0 npn13G2 Nx=10
XRb1 c b1 0 rppd w=1u l=7.5u
XQ2 0 b2 q2 0 npn13G2 Nx=10
XRb2 c b2 0 rppd w=1u l=7.5u
XQ3 0 b3 q3 0 npn13G2 Nx=10
XRb3 c b3 0 rppd w=1u l=7.5u
XQ4 0 b4 q4 0 npn13G2 Nx=10
XRb4 c b4 0 rppd w=1u l=7.5u
XQ5 0 b5 q5 0 npn13G2 Nx=10
XRb5 c b5 0 rppd w=1u l=7.5u
XCd c 0 cap_cmim w=20u l=20u
Vc c 0 {vc}
* DC return of the emitter node: bench choke, or the stub when wstub = 1
Lch e ch 10n
Rsel ch 0 {1e-3 + wstub*1e9}
Rsi s si {1e-3 + (1-wstub)*1e9}
Xstub si 0 0 ms36 l=180u
Cblk e p 10p
V1 p 0 dc 0 ac 1 portnum 1 z0 50
Rd q 0 50
V2 q 0 dc 0 ac 0 portnum 2 z0 50
.control
let w75 = 2*3.14159265358979*75e9
* on
sp lin 1 75e9 75e9
let z = 50*(1+s_1_1)/(1-s_1_1) - 1/j(w75*10e-12)
let ron = real(z)
let xon = imag(z)
echo "RESULT r_on_ohm $&ron"
echo "RESULT x_on_ohm $&xon"
* off
alterparam vc = 0
reset
sp lin 1 75e9 75e9
let z = 50*(1+s_1_1)/(1-s_1_1) - 1/j(w75*10e-12)
let y = 1/z
let coff = imag(y)/w75*1e15
let roff = 1/real(y)
echo "RESULT c_off_ff $&coff"
echo "RESULT r_off_ohm $&roff"
set coffv = "$&coff"
* off bank + stub: resonance
alterparam wstub = 1
reset
sp lin 241 30e9 150e9
let z = 50*(1+s_1_1)/(1-s_1_1) - 1/j(2*3.14159265358979*frequency*10e-12)
let b = imag(1/z)
let k = 0
let kr = -1
while k < length(b) - 1
  if b[k] < 0 and b[k+1] >= 0
    let kr = k
    break
  end
  let k = k + 1
end
if kr < 0
  echo "no resonance of bank + stub in 30..150 GHz"
  let fres = 0
else
  let f1 = real(frequency[kr])
  let f2 = real(frequency[kr+1])
  let fres = (f1 - b[kr]*(f2 - f1)/(b[kr+1] - b[kr]))/1e9
end
let bres = real(1/z[120])
let rp75 = 1/bres
echo "RESULT f_res_ghz $&fres"
echo "RESULT r_par_75_ohm $&rp75"
.endc
.end
