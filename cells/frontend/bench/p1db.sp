* frontend/p1db -- output 1 dB compression point at 75 GHz from a short transient (not from AC).
* A 75 GHz sine from a 50 ohm source at the antenna; outputs into 2 x 50 ohm (100 ohm differential). Each power
* point: 20 periods at 0.15 ps step, the fundamental of v(outp,outn) by a Fourier sum over the last 10 periods
* (uniform grid after linearize). Gain at -40 dBm available input power is the small-signal reference; the
* 1 dB point is bracketed on the grid, the bracket bisected three times, then interpolated. op1db_dbm = output power there.
* Input grid 3-4 dB apart from -33 dBm: the first grid (-40 then -26) jumped past the knee when the gain is
* above ~28 dB (fast corner) and interpolated a 1 dB point far too low (reports/lna.md, gain-fix log).
* corners: typ fast slow
* temps: 27
* timeout: 7200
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
.param vamp=1m
Xfe ant rf1 outp outn vcc vdd 0 v1 v2 frontend
Vcc vcc 0 dc 2.4
Vdd vdd 0 dc 1.2
Vv1 v1 0 dc 1
Vv2 v2 0 dc 0
Rrf1 rf1 0 50
* source: open-circuit amplitude vamp behind 50 ohm -> available power vamp^2/(8*50)
Vs sx 0 dc 0 sin(0 {vamp} 75e9)
Rs sx ant 50
Rlp outp 0 50
Rln outn 0 50
.option method=gear
.control
let f0 = 75e9
let g0 = 0
let found = 0
let op1 = -99
let plo = 0
let glo = 0
let olo = 0
let phi = 0
let ghi = 0
let ohi = 0
let pin = 0
let gain = 0
let pout = 0
foreach pin -40 -33 -29 -26 -23 -20 -17 -14 -11 -8 -5
  if found = 0
    let va = sqrt(8*50*1e-3*10^($pin/10))
    alterparam vamp = $&va
    reset
    tran 0.15p 266.667p 133.333p
    let vd = v(outp) - v(outn)
    linearize vd
    let ac = mean(vd*cos(2*pi*f0*time))
    let as = mean(vd*sin(2*pi*f0*time))
    let amp = 2*sqrt(ac^2 + as^2)
    let const.pout = 10*log10(amp^2/(2*100)/1e-3)
    let const.gain = const.pout - $pin
    setplot const
    echo "point pin=$pin pout=$&pout gain=$&gain"
    if $pin = -40
      let g0 = gain
    else
      if gain < g0 - 1
        let phi = $pin
        let ghi = gain
        let ohi = pout
        let found = 1
      end
    end
    if found = 0
      let plo = $pin
      let glo = gain
      let olo = pout
    end
  end
end
* refine: three bisections of the bracketing input-power step (3-4 dB -> 0.4-0.5 dB) before interpolating,
* because the gain falls steeply past Q3's saturation knee and a linear interpolation over a 3 dB step reads
* the 1 dB point low (H3 gain-fix log: 1.71 dBm on the 3 dB grid vs 2.06 dBm on a 0.5 dB grid)
let nb = 0
while found = 1 & nb < 3
  let pm = (plo + phi)/2
  let va = sqrt(8*50*1e-3*10^(pm/10))
  alterparam vamp = $&va
  reset
  tran 0.15p 266.667p 133.333p
  let vd = v(outp) - v(outn)
  linearize vd
  let ac = mean(vd*cos(2*pi*f0*time))
  let as = mean(vd*sin(2*pi*f0*time))
  let amp = 2*sqrt(ac^2 + as^2)
  let const.pout = 10*log10(amp^2/(2*100)/1e-3)
  let const.gain = const.pout - const.pm
  setplot const
  echo "point pin=$&pm pout=$&pout gain=$&gain (bisection)"
  if gain < g0 - 1
    let phi = pm
    let ghi = gain
    let ohi = pout
  else
    let plo = pm
    let glo = gain
    let olo = pout
  end
  let nb = nb + 1
end
if found = 1
  let fr = (glo - (g0 - 1))/(glo - ghi)
  let op1 = olo + fr*(ohi - olo)
end
echo "RESULT gain_ss_db $&g0"
echo "RESULT op1db_dbm $&op1"
.endc
.end
