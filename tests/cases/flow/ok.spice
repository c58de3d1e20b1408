* flow self-test: a divider that prints one good figure
V1 a 0 {{VDD}}
R1 a b 1k
R2 b 0 1k
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
op
let vb = v(b)
echo -n "RESULT vmid "
print vb
.endc
.end
