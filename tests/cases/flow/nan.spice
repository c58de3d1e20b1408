* flow self-test: a NaN figure must be an error
V1 a 0 1
R1 a 0 1k
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
op
echo RESULT x x = nan
.endc
.end
