* tests/test_inputs.tcl: a token after the value (RESULT <figure> <vec> = <number> and nothing after it)
V1 a 0 {{VDD}}
R1 a b 1k
R2 b 0 1k
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
op
let vb = v(b)
* a token after the value: the line ngspice prints for vb, and one more word
echo RESULT x vb = 2.500000000000000e+00 2.50
.endc
.end
