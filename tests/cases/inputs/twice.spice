* tests/test_inputs.tcl: the same figure printed twice, the larger first (a result file keeps each figure once)
V1 a 0 {{VDD}}
R1 a b 1k
R2 b 0 1k
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
op
let vb = v(b)
echo RESULT x vb = 2.500000000000000e+00
echo -n "RESULT x "
print vb
.endc
.end
