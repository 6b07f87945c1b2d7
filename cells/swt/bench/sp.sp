* cells/swt/bench/sp.sp -- SPDT switch + RF pad, 3-port S-parameters 1..150 GHz in both switch states.
* Port 1 = RFin at the pad (the E-band paper quotes the switch with the common-port pad), port 2 = rf1 (TX throw),
* port 3 = rf2 (RX/LNA throw). Receive state v1 = 1 V, v2 = 0 V; transmit state swapped.
* Keys at 75 GHz: il_db = -|S31| rx, iso_db = -|S21| rx, rl_db = worst return loss of the three ports, each port
* taken in the state where it carries signal (S11 in both states, S33 rx, S22 tx): the blocked throw of a
* reflective shunt switch is a short by design (|S22| rx ~ 0 dB) and is not a return-loss port then.
* Also: mirrored-state figures (il_tx_db, iso_tx_db), rl per port, the RL > 10 dB band (bw_rl10_lo/hi/ghz, the
* contiguous band around 75 GHz where S11 and S33 rx are both below -10 dB), f_ilmin_ghz (IL minimum, the centre
* frequency set by the stubs). Touchstone: sp_rx.s3p and sp_tx.s3p in the run folder (RI, 50 ohm).
* corners: typ fast slow
* temps: -40 27 125
* timeout: 120
* views: sch pex
.include @MODELS@
* the pad is an own line model (no layout devices): same netlist in both views
.include @ROOT@/cells/swt/rfpad.spice
.include @CELL:swt@
.param vc1=1 vc2=0
Xpad p1 rfc 0 rfpad
Xsw rfc p2 p3 c1 c2 0 swt
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
V3 p3 0 dc 0 ac 1 portnum 3 z0 50
* control supplies (ideal, bench only)
Vc1 c1 0 {vc1}
Vc2 c2 0 {vc2}
.control
* index i75 = 74 is 75 GHz on the 1 GHz grid
let i75 = 74
* ---------------- receive state: v1 = 1 V, v2 = 0 V ----------------
sp lin 150 1e9 150e9
let il = -db(s_3_1[i75])
let iso = -db(s_2_1[i75])
let rl1rx = -db(s_1_1[i75])
let rl3 = -db(s_3_3[i75])
let s31db = db(s_3_1)
let kmx = 0
let k = 0
while k < length(frequency)
  if s31db[k] > s31db[kmx]
    let kmx = k
  end
  let k = k + 1
end
let fmx = real(frequency[kmx])/1e9
* band: walk out from 75 GHz while S11 and S33 both stay below -10 dB
let rlin = -db(s_1_1)
let rlout = -db(s_3_3)
let lo = i75
let hi = i75
let n = length(frequency)
if rlin[i75] > 10 and rlout[i75] > 10
  while lo > 0
    if rlin[lo-1] > 10 and rlout[lo-1] > 10
      let lo = lo - 1
    else
      break
    end
  end
  while hi < n - 1
    if rlin[hi+1] > 10 and rlout[hi+1] > 10
      let hi = hi + 1
    else
      break
    end
  end
  let flo = real(frequency[lo])/1e9
  let fhi = real(frequency[hi])/1e9
else
  let flo = 75
  let fhi = 75
end
let bw = fhi - flo
* Touchstone of the receive state
let k = 0
echo "! CUSPRX swt + rfpad, receive state (v1=1 V, v2=0 V); port1 pad, port2 rf1, port3 rf2" > sp_rx.s3p
echo "# Hz S RI R 50" >> sp_rx.s3p
while k < n
  let f = real(frequency[k])
  let a = s_1_1[k]
  let b = s_1_2[k]
  let c = s_1_3[k]
  let ar = real(a)
  let ai = imag(a)
  let br = real(b)
  let bi = imag(b)
  let cr = real(c)
  let ci = imag(c)
  echo "$&f $&ar $&ai $&br $&bi $&cr $&ci" >> sp_rx.s3p
  let a = s_2_1[k]
  let b = s_2_2[k]
  let c = s_2_3[k]
  let ar = real(a)
  let ai = imag(a)
  let br = real(b)
  let bi = imag(b)
  let cr = real(c)
  let ci = imag(c)
  echo "    $&ar $&ai $&br $&bi $&cr $&ci" >> sp_rx.s3p
  let a = s_3_1[k]
  let b = s_3_2[k]
  let c = s_3_3[k]
  let ar = real(a)
  let ai = imag(a)
  let br = real(b)
  let bi = imag(b)
  let cr = real(c)
  let ci = imag(c)
  echo "    $&ar $&ai $&br $&bi $&cr $&ci" >> sp_rx.s3p
  let k = k + 1
end
echo "RESULT il_db $&il"
echo "RESULT iso_db $&iso"
echo "RESULT rl3_db $&rl3"
echo "RESULT bw_rl10_lo_ghz $&flo"
echo "RESULT bw_rl10_hi_ghz $&fhi"
echo "RESULT bw_rl10_ghz $&bw"
echo "RESULT f_ilmin_ghz $&fmx"
echo "RESULT rl1_rx_db $&rl1rx"
* carry the receive-state return losses into the transmit plot (vectors do not cross plots)
set rl1rx_v = "$&rl1rx"
set rl3_v = "$&rl3"
* ---------------- transmit state: v1 = 0 V, v2 = 1 V (mirror) ----------------
alterparam vc1 = 0
alterparam vc2 = 1
reset
sp lin 150 1e9 150e9
let iltx = -db(s_2_1[i75])
let isotx = -db(s_3_1[i75])
let rl1tx = -db(s_1_1[i75])
let rl2 = -db(s_2_2[i75])
let n = length(frequency)
let k = 0
echo "! CUSPRX swt + rfpad, transmit state (v1=0 V, v2=1 V); port1 pad, port2 rf1, port3 rf2" > sp_tx.s3p
echo "# Hz S RI R 50" >> sp_tx.s3p
while k < n
  let f = real(frequency[k])
  let a = s_1_1[k]
  let b = s_1_2[k]
  let c = s_1_3[k]
  let ar = real(a)
  let ai = imag(a)
  let br = real(b)
  let bi = imag(b)
  let cr = real(c)
  let ci = imag(c)
  echo "$&f $&ar $&ai $&br $&bi $&cr $&ci" >> sp_tx.s3p
  let a = s_2_1[k]
  let b = s_2_2[k]
  let c = s_2_3[k]
  let ar = real(a)
  let ai = imag(a)
  let br = real(b)
  let bi = imag(b)
  let cr = real(c)
  let ci = imag(c)
  echo "    $&ar $&ai $&br $&bi $&cr $&ci" >> sp_tx.s3p
  let a = s_3_1[k]
  let b = s_3_2[k]
  let c = s_3_3[k]
  let ar = real(a)
  let ai = imag(a)
  let br = real(b)
  let bi = imag(b)
  let cr = real(c)
  let ci = imag(c)
  echo "    $&ar $&ai $&br $&bi $&cr $&ci" >> sp_tx.s3p
  let k = k + 1
end
let rl1rx = $rl1rx_v
let rl3 = $rl3_v
let rl1 = rl1rx
if rl1tx < rl1
  let rl1 = rl1tx
end
let rl = rl1
if rl2 < rl
  let rl = rl2
end
if rl3 < rl
  let rl = rl3
end
echo "RESULT rl_db $&rl"
echo "RESULT rl1_db $&rl1"
echo "RESULT rl1_tx_db $&rl1tx"
echo "RESULT rl2_db $&rl2"
echo "RESULT il_tx_db $&iltx"
echo "RESULT iso_tx_db $&isotx"
.endc
.end
