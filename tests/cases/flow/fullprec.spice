* flow self-test on the real ngspice: figures just past a round limit keep every digit (numdgt 15,
* echo -n + print, flow/ngprint.tcl): x = 1.980001 (echo gave 1.98) and y = 7.4999996 (echo gave 7.5)
V1 a 0 {{VDD}}
R1 a 0 1k
.control
set numdgt=15
op
let x = 1.980001
let y = 7.4999996
echo -n "RESULT x "
print x
echo -n "RESULT y "
print y
.endc
.end
