* deliberately broken bench: the device's node count is wrong (tests/test_flow.tcl runner-ngspice-error)
R1 a
V1 a 0 1
.control
op
echo "RESULT x $&v(a)"
.endc
.end
