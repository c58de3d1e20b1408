* flow self-test: a measure that does not trigger must be an error
V1 a 0 1
R1 a 0 1k
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
tran 1n 10n
meas tran tcross when v(a)=5 cross=1
echo -n "RESULT t "
print tcross
.endc
.end
