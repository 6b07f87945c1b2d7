* deliberately includes a model file that does not exist (tests/test_flow.tcl runner-missing-model)
.include no_such_model_file.lib
V1 a 0 1
R1 a 0 1k
.control
op
let x = v(a)
echo "RESULT x $&x"
.endc
.end
