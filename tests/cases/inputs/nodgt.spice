* tests/test_inputs.tcl: a figure printed without numdgt (ngspice's default prints 6 digits after
* the point, 1.980001e+00): run_bench.tcl holds it as not printed at full precision
V1 a 0 {{VDD}}
R1 a b 1k
R2 b 0 1k
.control
op
let vb = v(b)
echo -n "RESULT x "
print vb
.endc
.end
