* flow self-test: a run that does not end within its hang guard (timeout_s 3 x FLOW_HANG_SCALE)
* must give a HANG result naming its run folder, never a figure
V1 a 0 sin(0 1 1meg)
R1 a 0 1k
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
tran 1p 10m
let x = 1
echo -n "RESULT x "
print x
.endc
.end
