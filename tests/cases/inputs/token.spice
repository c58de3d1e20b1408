* tests/test_inputs.tcl: a token after the value (RESULT <figure> <number> and nothing after it)
V1 a 0 {{VDD}}
R1 a b 1k
R2 b 0 1k
.control
op
let vb = v(b)
echo RESULT x $&vb 2.50
.endc
.end
