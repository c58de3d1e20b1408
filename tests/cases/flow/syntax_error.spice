* flow self-test: an undefined subcircuit must be an error
V1 a 0 1
X1 a 0 no_such_cell
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
op
let x = 1
echo -n "RESULT x "
print x
.endc
.end
