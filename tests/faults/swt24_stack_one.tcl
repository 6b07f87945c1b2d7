# Planted fault: series stacks cut from 3 to 1 device (cells/swt24/swt24.spice): the series device of each throw
# next to rfc keeps its place and the other two are shorted out (both inner stack nodes renamed to the throw node:
# their drain tied to their source), so one 300 um device (with its gate / body / NWell resistors and its isolbox) is
# left between rfc and each throw. The off stack then holds about 2 Vth of peak instead of 6 Vth and its C_off
# triples. Measured (reports/swt24.md): TX P1dB 24.0 -> 11.6 dBm typ (10.0 fast, 13.9 slow): sw24_p1db >= 20 fails;
# isolation 29.5 -> 17.2 dB typ: sw24_iso >= 22 fails. Both checks must see their FAIL.
fault_edit cells/swt24/swt24.spice {\mns([12])_[12]\M} {rf\1}
fault_check {tclsh flow/run_all.tcl -only swt24/sp && tclsh flow/check.tcl -spec spec/cusprx24.spec -rows sw24_il,sw24_iso,sw24_rl} {^sw24_(il|iso|rl)\s.*FAIL\s*$}
fault_check {tclsh flow/run_all.tcl -only swt24/p1db && tclsh flow/check.tcl -spec spec/cusprx24.spec -rows sw24_p1db} {^sw24_p1db\s.*FAIL\s*$}
