* flow self-test: a figure ngspice prints as inf (past the largest double) must be an error, never a pass of a min row
V1 a 0 1
R1 a 0 1k
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
op
* a value past the largest double: ngspice prints it as inf
let x = 1e308*10
echo -n "RESULT x "
print x
.endc
.end
