* cells/swt/bench/op.sp -- switch DC operating point in the receive state (v1 = 1 V, v2 = 0 V), 3 temperatures.
* Keys: i_dc_ma / p_dc_mw = current and power drawn from the two control pins; vce/vbe/vbc_max_v = the largest
* terminal voltage over every HBT of the switch (collector = vss, emitter = rf1/rf2, base = xsw.b<k>_<i>).
* The RF nodes are DC-grounded by the stubs, so VCE ~ 0 V (reverse saturation) and VBE = VBC ~ 0.87 V on.
* n_hbt = number of devices this bench reads: tests/test_swt.tcl holds it equal to the npn count of swt.spice.
* corners: typ fast slow
* temps: -40 27 125
* timeout: 60
* views: sch
.include @MODELS@
.include @ROOT@/cells/swt/rfpad.spice
.include @CELL:swt@
Xpad p1 rfc 0 rfpad
Xsw rfc p2 p3 c1 c2 0 swt
RP1 p1 0 50
RP2 p2 0 50
RP3 p3 0 50
* control supplies (ideal, bench only)
Vc1 c1 0 1
Vc2 c2 0 0
.control
op
let i1 = -i(Vc1)
let i2 = -i(Vc2)
let idc = (i1 + i2)*1e3
let pdc = (i1*1 + i2*0)*1e3
* every HBT: C = 0 (vss), E = p2 (bank 1) or p3 (bank 2), B = its own base node
let vb = vector(10)
let ve = vector(10)
let vb[0] = v(xsw.b1_1)
let ve[0] = v(p2)
let vb[1] = v(xsw.b1_2)
let ve[1] = v(p2)
let vb[2] = v(xsw.b1_3)
let ve[2] = v(p2)
let vb[3] = v(xsw.b1_4)
let ve[3] = v(p2)
let vb[4] = v(xsw.b1_5)
let ve[4] = v(p2)
let vb[5] = v(xsw.b2_1)
let ve[5] = v(p3)
let vb[6] = v(xsw.b2_2)
let ve[6] = v(p3)
let vb[7] = v(xsw.b2_3)
let ve[7] = v(p3)
let vb[8] = v(xsw.b2_4)
let ve[8] = v(p3)
let vb[9] = v(xsw.b2_5)
let ve[9] = v(p3)
let vbe = vb - ve
let vbc = vb
let vce = 0 - ve
let vbemax = vecmax(vbe)
let vbcmax = vecmax(vbc)
let vcemax = vecmax(abs(vce))
let nh = length(vb)
echo "RESULT i_dc_ma $&idc"
echo "RESULT p_dc_mw $&pdc"
echo "RESULT vce_max_v $&vcemax"
echo "RESULT vbe_max_v $&vbemax"
echo "RESULT vbc_max_v $&vbcmax"
echo "RESULT n_hbt $&nh"
.endc
.end
