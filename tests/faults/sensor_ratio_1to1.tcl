# Planted fault (brief): sensor emitter ratio set to 1:1. Q2 keeps one unit (XQ2a), units b..h are commented
# out, so dVBE = nf*VT*ln(1) = 0 and the PTAT slope collapses: the sens_slope row must FAIL.
fault_edit cells/sensor/sensor.spice {(?n)^(XQ2[b-h] )} {*\1}
fault_check {tclsh flow/run_all.tcl -only 'sensor/temp' && tclsh flow/check.tcl -rows sens_slope} {^sens_slope .*FAIL}
