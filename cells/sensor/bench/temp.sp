* sensor/temp -- PTAT output vs temperature, -40..125 C in 13 points, one run per corner.
* views: sch pex
* Keys: slope_mv_c (two-point-trim line), nl_c (max |residual| after the trim, C), nl_end_c (same with an
*   end-point trim at -40/125 C, for reference), i_max_ua (max vdd current), v27_mv, vm40_mv, v125_mv,
*   i27_ua (supply current at 27 C: tracks the rppd sheet resistance, the process reading),
*   vce_max_v (largest HBT VCE over the sweep: Q2 = vp - e2, Q1 = VBE), vbe27_mv (Q1 VBE at 27 C, hand check), tcheck_mv (Q1 VBE drop -40 -> 125 C: proves the sweep heats the devices).
* Trim points -15 C and 100 C: Chebyshev points of -40..125 (centre 42.5 +- 82.5/sqrt2); hand reason in sensor.spice.
* corners: typ fast slow
* temps: 27
* models: nominal
* timeout: 120
.include @CELL:sensor@
* bench supply: the sensor's nominal 1.2 V rail
Vdd vdd 0 dc 1.2
Vss vss 0 dc 0
X1 vdd vss vptat sensor
.control
let tl = vector(13)
let vo = vector(13)
let vbq = vector(13)
let idd = vector(13)
let vce = vector(13)
let k = 0
foreach t -40 -25 -15 0 15 30 45 60 75 90 100 110 125
  option temp = $t
  op
  let tl[k] = $t
  let vo[k] = v(vptat)
  let vbq[k] = v(x1.vb)
  let idd[k] = -i(vdd)
  let vce[k] = max(v(x1.vp) - v(x1.e2), v(x1.vb))
  let k = k + 1
end
* two-point trim at -15 C (index 2) and 100 C (index 10)
let slope = (vo[10] - vo[2]) / (tl[10] - tl[2])
let err = (vo - vo[2] - slope*(tl - tl[2])) / slope
let nl = vecmax(abs(err))
let slope_end = (vo[12] - vo[0]) / (tl[12] - tl[0])
let err_end = (vo - vo[0] - slope_end*(tl - tl[0])) / slope_end
let nl_end = vecmax(abs(err_end))
let slope_mv = slope*1000
let imax = vecmax(idd)*1e6
* 27 C by linear interpolation between 15 C (index 4) and 30 C (index 5)
let v27 = 1000*(vo[4] + (vo[5]-vo[4])*(27-15)/15)
let vm40 = 1000*vo[0]
let v125 = 1000*vo[12]
let vbe27 = 1000*(vbq[4] + (vbq[5]-vbq[4])*(27-15)/15)
let tcheck = 1000*(vbq[0] - vbq[12])
let i27 = 1e6*(idd[4] + (idd[5]-idd[4])*(27-15)/15)
* per-point lines for the report (reports/sensor.md): CURVE T_C vptat_V err_C err_end_C idd_A
let j = 0
while j < 13
  let a = tl[j]
  let b = vo[j]
  let c = err[j]
  let d = err_end[j]
  let f = idd[j]
  echo "CURVE $&a $&b $&c $&d $&f"
  let j = j + 1
end
echo "RESULT slope_mv_c $&slope_mv"
echo "RESULT nl_c $&nl"
echo "RESULT nl_end_c $&nl_end"
echo "RESULT i_max_ua $&imax"
echo "RESULT v27_mv $&v27"
echo "RESULT i27_ua $&i27"
echo "RESULT vm40_mv $&vm40"
echo "RESULT v125_mv $&v125"
echo "RESULT vbe27_mv $&vbe27"
echo "RESULT tcheck_mv $&tcheck"
let vcemax = vecmax(vce)
echo "RESULT vce_max_v $&vcemax"
.endc
.end
