* wlb_reg: regulated wordline boost at one corner with the process's trim code.
* Template: placeholders substituted by benches/wlboost/run_deck.tcl ({{CODE}} = chosen code of
* this corner's process, read from build/results/wlboost_trim/<process>.code).
{{LIB}}
.include "{{ROOT}}/cells/cp4/cp4_sizes.spice"
.include "{{ROOT}}/cells/cp4/cp_stage.spice"
.include "{{NETLIST}}"
.include "{{ROOT}}/benches/wlboost/wl_load.spice"
.temp {{TEMP}}
.option method=trap
.param vddv={{VDD}} code={{CODE}}
.param b0={int(code)%2} b1={int(code/2)%2} b2={int(code/4)%2}
Vdd vdd 0 {vddv}
Ven en 0 pwl(0 0 0.2u 0 0.21u {vddv})
Vt0 trim0 0 {b0*vddv}
Vt1 trim1 0 {b1*vddv}
Vt2 trim2 0 {b2*vddv}
XDUT vdd 0 en trim0 trim1 trim2 vboost wlboost
* read wordline of the 8x8 array: one selected row (driver on at t_wl), 7 rows off
Vwlg wlg 0 pwl(0 1.8 2u 1.8 { 2u+1n } 0)
XWL vboost wlg 0 wl_row_sel
XWO vboost 0 wl_rows_off
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
set tend = 3u
tran 0.5n $tend 0 1n
let t0 = 2.2e-6
meas tran level_V avg v(vboost) from=$&t0 to=$tend
meas tran vmax max v(vboost) from=$&t0 to=$tend
meas tran vmin min v(vboost) from=$&t0 to=$tend
meas tran iavg avg i(vdd) from=$&t0 to=$tend
meas tran m1 avg v(vboost) from=2.2e-6 to=2.6e-6
meas tran m2 avg v(vboost) from=2.6e-6 to=3e-6
let drift_mV = (m2 - m1)*1000
let err_mV = (level_V - {{VDD}} - 0.4)*1000
let ripple_mV = (vmax - vmin)*1000
let idd_uA = -iavg*1e6
* settling: last time outside level +- 40 mV after en (0.2 us)
let outb = abs(v(vboost) - level_V) gt 0.04
let tl = vecmax(time * outb)
let tsettle_us = (tl - 0.2e-6)*1e6
* wordline switch-on droop
meas tran vpre find v(vboost) at=2u
meas tran vdip min v(vboost) from=2u to=2.2e-6
let droop_mV = (vpre - vdip)*1000
echo -n "RESULT level_V "
print level_V
echo -n "RESULT err_mV "
print err_mV
echo -n "RESULT ripple_mV "
print ripple_mV
echo -n "RESULT tsettle_us "
print tsettle_us
echo -n "RESULT idd_uA "
print idd_uA
echo -n "RESULT wl_droop_mV "
print droop_mV
echo -n "RESULT drift_mV "
print drift_mV
let code = {{CODE}}
echo -n "RESULT code "
print code
.endc
.end
