* cells/swt24/bench/sp.sp -- 24 GHz series-shunt SPDT, 3-port S-parameters 1..50 GHz (1 GHz grid) in both states.
* Port 1 = rfc (antenna common node), port 2 = rf1 (TX throw), port 3 = rf2 (RX throw). No pad model: the 24 GHz
* variant is quoted at the cell's ports (the reference paper de-embeds to its GSG probes; a pad row is left to layout).
* Receive state c1 = 0 V, c2 = 1.2 V; transmit state swapped.
* Keys at 24 GHz: il_db = -|S31| rx, iso_db = -|S21| rx (antenna to the blocked TX throw), rl_db = worst return loss
* of the three ports each taken in the state where it carries signal (S11 both states, S33 rx, S22 tx): the blocked
* throw is shorted by its on shunt stack by design. Also il_tx_db / iso_tx_db (mirror state), iso_trx_db = -|S23| rx
* (TX-to-RX leakage, the paper's "Tx-Rx isolation"), f_ilmin_ghz (IL minimum of the receive path).
* Touchstone: sp_rx.s3p and sp_tx.s3p in the run folder (RI, 50 ohm, 1-50 GHz).
* corners: typ fast slow
* temps: -40 27 125
* timeout: 120
* views: sch
.include @MODELS@
.include @CELL:swt24@
.param vc1=0 vc2=1.2
Xsw p1 p2 p3 c1 c2 vnw 0 swt24
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
V3 p3 0 dc 0 ac 1 portnum 3 z0 50
* control supplies (ideal, bench only): 0 / 1.2 V
Vc1 c1 0 {vc1}
Vc2 c2 0 {vc2}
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
* index i24 = 23 is 24 GHz on the 1 GHz grid from 1 GHz
let i24 = 23
* ---------------- receive state: c1 = 0 V, c2 = 1.2 V ----------------
sp lin 50 1e9 50e9
let il = -db(s_3_1[i24])
let iso = -db(s_2_1[i24])
let isotrx = -db(s_2_3[i24])
let rl1rx = -db(s_1_1[i24])
let rl3 = -db(s_3_3[i24])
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
let n = length(frequency)
let k = 0
echo "! CUSPRX swt24, receive state (c1=0 V, c2=1.2 V); port1 rfc, port2 rf1, port3 rf2" > sp_rx.s3p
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
echo "RESULT iso_trx_db $&isotrx"
echo "RESULT rl3_db $&rl3"
echo "RESULT rl1_rx_db $&rl1rx"
echo "RESULT f_ilmin_ghz $&fmx"
* carry the receive-state return losses into the transmit plot (vectors do not cross plots)
set rl1rx_v = "$&rl1rx"
set rl3_v = "$&rl3"
* ---------------- transmit state: c1 = 1.2 V, c2 = 0 V (mirror) ----------------
alterparam vc1 = 1.2
alterparam vc2 = 0
reset
sp lin 50 1e9 50e9
let iltx = -db(s_2_1[i24])
let isotx = -db(s_3_1[i24])
let rl1tx = -db(s_1_1[i24])
let rl2 = -db(s_2_2[i24])
let n = length(frequency)
let k = 0
echo "! CUSPRX swt24, transmit state (c1=1.2 V, c2=0 V); port1 rfc, port2 rf1, port3 rf2" > sp_tx.s3p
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
