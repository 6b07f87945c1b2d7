# Planted fault: series stacks cut from 3 to 1 device (cells/swt24/swt24.spice): the series device of each throw
# next to rfc keeps its place and the other two are shorted out (both inner stack nodes renamed to the throw node:
# their drain tied to their source), so one 600 um device with one gate and one body resistor is left between rfc
# and each throw. The off stack then holds about 2 Vth of peak instead of 6 Vth (hand onset 9.5 dB lower), so the
# TX-state P1dB falls from 23.7 dBm to 9.3 dBm typ (7.9-11.2 dBm over corners, interpolated on the bench's coarse
# 0 / 19 dBm grid) and the sw24_p1db row (>= 20 dBm) catches it. The tripled C_off also detunes the rfc stub: the
# small-signal TX gain in the same bench drops from -1.58 to -2.72 dB.
fault_edit cells/swt24/swt24.spice {\mns([12])_[12]\M} {rf\1}
fault_check {tclsh flow/run_all.tcl -only swt24/p1db && tclsh flow/check.tcl -spec spec/cusprx24.spec -rows sw24_p1db} {^sw24_p1db\s.*FAIL\s*$}
