* Walker case deck (tests/test_walker.tcl): run through flow/stress.tcl -deck with the stand-in
* ngspice of this folder, which answers the walker's lines; the deck states its integration
* setting like the cp4 decks (gear, maximum step 0.05 ns) and one figure of its own.
{{LIB}}
.temp {{TEMP}}
.option rshunt=1e12 method=gear
.param vdd={{VDD}}
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
tran 0.05n 1u uic
echo -n "RESULT wk_own "
print vdd
.endc
.end
