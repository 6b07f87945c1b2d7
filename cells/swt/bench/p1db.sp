* cells/swt/bench/p1db.sp -- switch input P1dB (receive state, rfc -> rf2) from a short transient.
* A 75 GHz source with 50 ohm at the pad, 50 ohm loads at rf1 and rf2. For each available input power the
* fundamental at rf2 is taken by a one-bin DFT over the last 6 periods (after 24 periods of settling, 0.4 ps step; a 0.15 ps / 60-period reference run gave 0.12 dB higher P1dB: the base
* nodes charge through Rb = 2 kohm into about 40 fF, tau about 80 ps). Gain is referred to the 0 dBm point; the
* input P1dB is interpolated between the two powers that straddle 1 dB of compression.
* corners: typ fast slow
* temps: 27
* timeout: 300
* views: sch pex
.include @MODELS@
.include @ROOT@/cells/swt/rfpad.spice
.include @CELL:swt@
.param amp=0.632
Vs s 0 dc 0 sin(0 {amp} 75e9)
Rs s p1 50
Xpad p1 rfc 0 rfpad
Xsw rfc p2 p3 c1 c2 0 swt
RL2 p2 0 50
RL3 p3 0 50
* receive state controls (ideal supplies, bench only)
Vc1 c1 0 1
Vc2 c2 0 0
.control
* available input powers, dBm: a small-signal reference and a grid across the knee (the paper: 16 dBm)
set pins = ( 0 15 17 19 21 )
let f0 = 75e9
let tstart = 24/f0
let tstop = 30/f0
set g0v = 0
set pprev = 0
set gprev = 0
set p1v = 0
set found = 0
foreach pdbm $pins
  * available power P = A^2 / (8 R) into the 50 ohm source: A = sqrt(8 * 50 * 1e-3 * 10^(P/10))
  let a = sqrt(400e-3*10^($pdbm/10))
  alterparam amp = $&a
  reset
  tran 0.4p $&tstop $&tstart
  linearize v(p3)
  let w = 2*3.14159265358979*75e9
  let c = 2*mean(v(p3)*cos(w*time))
  let s = 2*mean(v(p3)*sin(w*time))
  let pout = 10*log10((c^2+s^2)/(2*50)/1e-3)
  let g = pout - $pdbm
  if $pdbm = 0
    set g0v = "$&g"
  end
  echo "point pin=$pdbm pout=$&pout gain=$&g"
  let lim = $g0v - 1
  if $found = 0
    if g < lim
      let p1 = $pprev + ($pdbm - $pprev)*(lim - $gprev)/(g - $gprev)
      set p1v = "$&p1"
      set found = 1
    end
  end
  set pprev = $pdbm
  set gprev = "$&g"
end
if $found = 0
  set p1v = $pprev
  echo "no 1 dB compression up to $pprev dBm: ip1db_dbm is the top of the sweep (a lower bound)"
end
echo "RESULT ip1db_dbm $p1v"
echo "RESULT gain_ss_db $g0v"
echo "RESULT p1db_found $found"
.endc
.end
