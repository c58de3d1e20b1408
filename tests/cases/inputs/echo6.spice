* tests/test_inputs.tcl: a figure in ngspice's 6-digit echo form (echo RESULT x $&vb, %g whatever
* numdgt is), planted: run_bench.tcl takes a spice deck's figure only from print (flow/ngprint.tcl)
V1 a 0 {{VDD}}
R1 a b 1k
R2 b 0 1k
.control
set numdgt=15
op
let vb = v(b)*1.0000001
echo RESULT x $&vb
.endc
.end
