* wlb_dyn: regulated transient of the whole cell at trim code {{CODE}}, vboost pre-charged to
* {{VPRE}} V by a bench switch that opens at 10 ns (en rises at the same time); mean of vboost
* over 0.5..1.5 us.  Used by wlb.tcl trim: dyn = mean - thr(code).
{{LIB}}
.include "{{ROOT}}/cells/cp4/cp4_sizes.spice"
.include "{{ROOT}}/cells/cp4/cp_stage.spice"
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=trap
.param vddv={{VDD}} code={{CODE}}
.param b0={int(code)%2} b1={int(code/2)%2} b2={int(code/4)%2}
Vdd vdd 0 {vddv}
Ven en 0 pwl(0 0 10n 0 11n {vddv})
Vt0 trim0 0 {b0*vddv}
Vt1 trim1 0 {b1*vddv}
Vt2 trim2 0 {b2*vddv}
Vpc vpc 0 {{VPRE}}
Vsc sc 0 pwl(0 1 10n 1 11n 0)
SB vpc vboost sc 0 swm
.model swm sw vt=0.5 ron=1 roff=1e13
XDUT vdd 0 en trim0 trim1 trim2 vboost wlboost
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
tran 0.5n 1.5u 0 1n
meas tran vmean avg v(vboost) from=0.5u to=1.5u
meas tran vmax max v(vboost) from=0.5u to=1.5u
meas tran vmin min v(vboost) from=0.5u to=1.5u
echo -n "VAL mean "
print vmean
echo -n "VAL vmax "
print vmax
echo -n "VAL vmin "
print vmin
.endc
.end
