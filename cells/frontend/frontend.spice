* frontend -- CUSPRX E-band receive front-end, schematic top (issue #4).
* Pins: ant   antenna pad (rfpad pad side), 50 ohm
*       rf1   transmit throw of the SPDT (to the PA), 50 ohm; isolated in the receive state
*       outp outn  differential receive output, 100 ohm differential, DC-blocked
*       vcc   supply 2.4 V (stage-2 cascode, bias references and divider)
*       vdd   LV rail 1.2 V (stage-1 collector, bias references and PTAT retarget, sensor)
*       vss   ground
*       v1 v2 switch control: receive state v1 = 1 V, v2 = 0 V (rfc -> rf2 -> LNA)
* Chain: rfpad -> swt (rfc -> rf2) -> lna1 (CE, line degeneration) -> bal1 (stacked balun, centre taps)
*        -> lna2 (differential cascode) -> outp/outn.  bias (PTAT-retargeted by the sensor) feeds both stages.
.subckt frontend ant rf1 outp outn vcc vdd vss v1 v2
Xpad ant rfc vss rfpad
Xsw rfc rf1 rf2 v1 v2 vss swt
Xs1 rf2 c1 pcold vb1 vdd vss lna1
* balun: primary p1 = stage-1 collector, p2 = cold end (DC feed, RF ground in lna1), primary centre tap unused
* (left to the winding); secondary ends drive stage 2, its centre tap carries vb2 (RF-grounded below)
Xbal c1 pcold pct s1 s2 sct vss bal1
* secondary centre tap: RF/common-mode ground 1.35 pF, fed from vb2 through 130 ohm (LF damping, 2 x 7 uA
* base current -> 2 mV drop)
XCct sct vss cap_cmim w=30u l=30u
XRct sct vb2 vss rppd w=2u l=1u
Xs2 s1 s2 outp outn vcasc vcc vss lna2
Xbias vcc vdd vss vptat vb1 vb2 vcasc bias
Xsen vdd vss vptat sensor
.ends frontend
