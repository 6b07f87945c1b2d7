* frontend/sp_fixed -- the front-end gain over temperature WITHOUT the PTAT retarget: the same cells as
* frontend.spice, but the bias cell's vptat input held at the sensor's 27 C value (0.547 V, cells/sensor typ) by a
* bench source. Compare gain_db's spread over -40..125 C with frontend/sp (retargeted) in reports/lna.md.
* corners: typ fast slow
* temps: -40 27 125
* timeout: 300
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
* frontend.spice with the sensor replaced by a fixed vptat (bench source)
Xpad ant rfc 0 rfpad
Xsw rfc rf1 rf2 v1 v2 0 swt
Xs1 rf2 c1 pcold vb1 vdd 0 lna1
Xbal c1 pcold pct s1 s2 sct 0 bal1
XCct sct 0 cap_cmim w=30u l=30u
XRct sct vb2 0 rppd w=2u l=1u
Xs2 s1 s2 outp outn vcasc vcc 0 lna2
Xbias vcc vdd 0 vptat vb1 vb2 vcasc bias
Vptat vptat 0 dc 0.547
* supplies and switch control (receive state: v1 = 1 V blocks rf1, v2 = 0 V passes rf2)
Vcc vcc 0 dc 2.4
Vdd vdd 0 dc 1.2
Vv1 v1 0 dc 1
Vv2 v2 0 dc 0
* the transmit throw terminated in 50 ohm (the PA side)
Rrf1 rf1 0 50
V1 ant 0 dc 0 ac 1 portnum 1 z0 50
V2 outp 0 dc 0 ac 1 portnum 2 z0 50
V3 outn 0 dc 0 ac 1 portnum 3 z0 50
.control
sp lin 150 1e9 150e9
let sds21 = (s_2_1 - s_3_1)/sqrt(2)
let ssd12 = (s_1_2 - s_1_3)/sqrt(2)
let sdd22 = (s_2_2 - s_2_3 - s_3_2 + s_3_3)/2
let sss11 = s_1_1
let dlt = sss11*sdd22 - ssd12*sds21
let kf = (1 - abs(sss11)^2 - abs(sdd22)^2 + abs(dlt)^2)/(2*abs(ssd12*sds21))
let b1f = 1 + abs(sss11)^2 - abs(sdd22)^2 - abs(dlt)^2
let kmin = vecmin(kf)
let b1min = vecmin(b1f)
let g = db(sds21)
let s11db = db(sss11)
let sdd22db = db(sdd22)
* index 74 = 75 GHz on the 1 GHz grid
let g75 = g[74]
let s1175 = s11db[74]
let sdd2275 = sdd22db[74]
* 3 dB bandwidth around the peak in 60..90 GHz, edges interpolated on the 1 GHz grid
let pk = g[74]
let ip = 74
let i = 59
while i < 90
  if g[i] > pk
    let pk = g[i]
    let ip = i
  end
  let i = i + 1
end
let lo = ip
let run = 1
while run > 0
  if lo < 1
    let run = 0
  else
    if g[lo-1] < pk - 3
      let run = 0
    else
      let lo = lo - 1
    end
  end
end
let hi = ip
let run = 1
while run > 0
  if hi > 148
    let run = 0
  else
    if g[hi+1] < pk - 3
      let run = 0
    else
      let hi = hi + 1
    end
  end
end
let flo = 1 + lo - (g[lo] - (pk - 3))/(g[lo] - g[lo-1])
let fhi = 1 + hi + (g[hi] - (pk - 3))/(g[hi] - g[hi+1])
let bw = fhi - flo
let fpk = 1 + ip
echo "RESULT gain_db $&g75"
echo "RESULT gain_peak_db $&pk"
echo "RESULT f_peak_ghz $&fpk"
echo "RESULT bw3db_ghz $&bw"
echo "RESULT s11_db $&s1175"
echo "RESULT sdd22_db $&sdd2275"
echo "RESULT k_min $&kmin"
echo "RESULT b1_min $&b1min"
.endc
.end
