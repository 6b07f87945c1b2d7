* cells/swt24/bench/p1db.sp -- input P1dB of the 24 GHz switch in the transmit state (rf1 -> rfc), short transient.
* The reference paper quotes its P-1dB in Tx mode (28.7 dBm): a 24 GHz source with 50 ohm drives rf1 (TX throw),
* 50 ohm loads on rfc (antenna) and rf2 (RX). Transmit state: c1 = 1.2 V, c2 = 0 V. What compresses: the off series
* stack of throw 2 (rfc swing across it, rf2 held by the on shunt stack) and the off shunt stack of throw 1 (rf1
* swing). For each available input power the fundamental at rfc is taken by a one-bin DFT over periods 10..14
* (1 ps step, 42 points a period; a 0.2 ps, 24 + 6 period reference run gave 0.18 dB lower at typ). Gate and body nodes (29 kohm) carry the RF through the device capacitances
* from t = 0; their DC shift by rectification (tau about 17 ns) is not reached in 14 periods: the short-transient
* figure is the "fast" P1dB (as the 75 GHz bench). Gain is referred to the 0 dBm point; the input P1dB is
* interpolated between the two powers that straddle 1 dB of compression; the sweep stops at the first compressed point
* (with the isolbox, 28 dBm does not converge at 1.2 V NBL bias nor reliably at 3.3 V: reports/swt24.md "P1dB").
* corners: typ fast slow
* temps: 27
* timeout: 60
* views: sch
.include @MODELS@
.include @CELL:swt24@
.param amp=0.632
Vs s 0 dc 0 sin(0 {amp} 24e9)
Rs s p2 50
Xsw p1 p2 p3 c1 c2 vnw 0 swt24
RL1 p1 0 50
RL3 p3 0 50
* transmit state controls (ideal supplies, bench only)
Vc1 c1 0 1.2
Vc2 c2 0 0
* deep-NWell (NBL) bias of the isolboxes (ideal supply, bench only): 3.3 V I/O-level rail, junction leakage only
Vnw vnw 0 3.3
* DC guide: the kit isolbox (diodes.lib dincaparea, P-well/NBL) admits a non-physical second DC solution (P-well
* about -3.9 V, NBL about +5.1 V, 1.4 mA out of nothing into vnw; seen at slow -40 C, reports/swt24.md); .nodeset
* starts the op at the physical bias (NBL = vnw, P-well = 0 V) without forcing it. tests/test_swt24.tcl holds i_nw.
.nodeset v(xsw.ws1_1)=3.3 v(xsw.bs1_1)=0 v(xsw.ws1_2)=3.3 v(xsw.bs1_2)=0 v(xsw.ws1_3)=3.3 v(xsw.bs1_3)=0 v(xsw.ws2_1)=3.3 v(xsw.bs2_1)=0 v(xsw.ws2_2)=3.3 v(xsw.bs2_2)=0 v(xsw.ws2_3)=3.3 v(xsw.bs2_3)=0
+ v(xsw.wh1_1)=3.3 v(xsw.bh1_1)=0 v(xsw.wh1_2)=3.3 v(xsw.bh1_2)=0 v(xsw.wh1_3)=3.3 v(xsw.bh1_3)=0 v(xsw.wh2_1)=3.3 v(xsw.bh2_1)=0 v(xsw.wh2_2)=3.3 v(xsw.bh2_2)=0 v(xsw.wh2_3)=3.3 v(xsw.bh2_3)=0
.control
* one solver thread: ngspice's OpenMP default ignores OMP_NUM_THREADS, and its spinning threads slowed this
* bench 50x when several benches ran at once on a loaded machine (reports/swt24.md)
set num_threads=1
* available input powers, dBm: a small-signal reference and a grid across the knee (paper: 28.7 dBm)
set pins = ( 0 19 22 25 28 )
let f0 = 24e9
let tstart = 10/f0
let tstop = 14/f0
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
  tran 1p $&tstop $&tstart
  linearize v(p1)
  let w = 2*3.14159265358979*24e9
  let c = 2*mean(v(p1)*cos(w*time))
  let s = 2*mean(v(p1)*sin(w*time))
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
  * stop at the first point past 1 dB of compression: the points above it are not needed for ip1db_dbm
  if $found = 1
    break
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
