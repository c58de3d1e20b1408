* flow self-test: an unknown placeholder must be an error
V1 a 0 {{NOT_A_PLACEHOLDER}}
R1 a 0 1k
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
op
let x = 1
echo -n "RESULT x "
print x
.endc
.end
