* tests/test_inputs.tcl: a control command ngspice does not carry out (setseed 0 is refused, the
* draws then come from the clock): the run's figure is undecided
V1 a 0 {{VDD}}
R1 a b 1k
R2 b 0 1k
.control
setseed 0
op
let vb = v(b)
echo RESULT x $&vb
.endc
.end
