* tests/test_inputs.tcl: the same figure printed twice, the larger first (a result file keeps each figure once)
V1 a 0 {{VDD}}
R1 a b 1k
R2 b 0 1k
.control
op
let vb = v(b)
echo RESULT x 2.50
echo RESULT x $&vb
.endc
.end
