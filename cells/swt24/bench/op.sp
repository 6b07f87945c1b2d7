* cells/swt24/bench/op.sp -- DC operating point of the 24 GHz switch in the receive state (c1 = 0 V, c2 = 1.2 V).
* Keys: i_ctl_na / p_ctl_uw = current and power drawn from the two control pins (gates only: the control sees no
* DC path but gate and MIM leakage); vgs_on_min_v = the smallest VGS of the devices that must be on (series stack 2
* and shunt stack 1); vgs_off_max_v = the largest VGS of the devices that must be off; vds_max_v = largest |VDS|;
* vth_v = threshold of one off series device (xms1_1) (PSP output, used by the P1dB hand figure in tests/test_swt24.tcl);
* i_nw_na / p_nw_uw = current and power the deep-NWell bias pin vnw draws (isolbox junction leakage only);
* n_mos = number of devices this bench reads (the test holds it equal to the MOS count of swt24.spice).
* corners: typ fast slow
* temps: -40 27 125
* timeout: 60
* views: sch
.include @MODELS@
.include @CELL:swt24@
Xsw p1 p2 p3 c1 c2 vnw 0 swt24
RP1 p1 0 50
RP2 p2 0 50
RP3 p3 0 50
* control supplies (ideal, bench only)
Vc1 c1 0 0
Vc2 c2 0 1.2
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
op
let i1 = -i(Vc1)
let i2 = -i(Vc2)
let ictl = (abs(i1) + abs(i2))*1e9
let pctl = (i1*0 + i2*1.2)*1e6
* on devices: series stack 2 (gates gs2_i) and shunt stack 1 (gates gh1_i); off: series 1 and shunt 2
let von = vector(6)
let voff = vector(6)
let von[0] = v(xsw.gs2_1) - v(p1)
let von[1] = v(xsw.gs2_2) - v(xsw.ns2_1)
let von[2] = v(xsw.gs2_3) - v(xsw.ns2_2)
let von[3] = v(xsw.gh1_1) - v(xsw.nh1_1)
let von[4] = v(xsw.gh1_2) - v(xsw.nh1_2)
let von[5] = v(xsw.gh1_3)
let voff[0] = v(xsw.gs1_1) - v(p1)
let voff[1] = v(xsw.gs1_2) - v(xsw.ns1_1)
let voff[2] = v(xsw.gs1_3) - v(xsw.ns1_2)
let voff[3] = v(xsw.gh2_1) - v(xsw.nh2_1)
let voff[4] = v(xsw.gh2_2) - v(xsw.nh2_2)
let voff[5] = v(xsw.gh2_3)
let vds = vector(4)
let vds[0] = v(p1) - v(p2)
let vds[1] = v(p1) - v(p3)
let vds[2] = v(p2)
let vds[3] = v(p3)
let vonmin = vecmin(von)
let voffmax = vecmax(voff)
let vdsmax = vecmax(abs(vds))
let nm = length(von) + length(voff)
let vth = @n.xsw.xms1_1.nsg13_lv_nmos[vth]
echo "RESULT i_ctl_na $&ictl"
echo "RESULT p_ctl_uw $&pctl"
echo "RESULT vgs_on_min_v $&vonmin"
echo "RESULT vgs_off_max_v $&voffmax"
echo "RESULT vds_max_v $&vdsmax"
echo "RESULT vth_v $&vth"
let inw = -i(Vnw)*1e9
let pnw = -i(Vnw)*3.3*1e6
echo "RESULT n_mos $&nm"
echo "RESULT i_nw_na $&inw"
echo "RESULT p_nw_uw $&pnw"
.endc
.end
