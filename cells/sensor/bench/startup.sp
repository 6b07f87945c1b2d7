* sensor/startup -- start-up from 0 V: vdd ramps 0 -> 1.2 V in 10 us (a slow, worst-case ramp for a
* views: sch pex
*   self-biased loop: the kick must act after the supply is up), 60 us simulated.
* Keys: settle_us (last time vptat is more than 1 % from its final value, counted from the ramp start),
*   v_final_mv (vptat at the end), i_final_ua (vdd current at the end: a zero-current state shows here as ~0),
*   vbe_final_mv (Q1 VBE at the end).
* corners: typ fast slow
* temps: -40 27 125
* models: nominal
* timeout: 120
.include @CELL:sensor@
Vdd vdd 0 dc 0 pwl(0 0 10u 1.2)
Vss vss 0 dc 0
X1 vdd vss vptat sensor
.control
tran 20n 60u
let vf = v(vptat)[length(v(vptat))-1]
let tol = 0.01*vf
let bad = abs(v(vptat) - vf) gt tol
let tset = vecmax(bad*time)*1e6
let vfm = 1000*vf
let ifin = -1e6*i(vdd)[length(i(vdd))-1]
let vbf = 1000*v(x1.vb)[length(v(x1.vb))-1]
echo "RESULT settle_us $&tset"
echo "RESULT v_final_mv $&vfm"
echo "RESULT i_final_ua $&ifin"
echo "RESULT vbe_final_mv $&vbf"
.endc
.end
