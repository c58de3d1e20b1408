* tests/test_inputs.tcl: one figure, printed once
V1 a 0 {{VDD}}
R1 a b 1k
R2 b 0 1k
.control
op
let vb = v(b)
echo RESULT x $&vb
.endc
.end
