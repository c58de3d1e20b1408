* wlb_reg: the regulated wordline boost on its real load, at one corner and one trim code.
* Template: placeholders substituted by benches/wlboost/wlb.tcl.  CODE: the trim code (the
* chosen code of this corner's process in mode reg, code 4 in mode trim); LOAD: the 8x8 array
* of cells/sram8x8 (periphery and array) on vboost, its rows switched as the pattern test switches
* them (benches/sram/sramstim.tcl: the checkerboard written, then every row read in turn, boost on),
* its vdd an own bench supply (varr, the same voltage); TEND: the transient's length;
* WAVE: the waveform file wlb.tcl reads (vboost, the wlboost supply current, the comparator
* output, the current into the array's vboost pin).  en rises at 0.2 us.
{{LIB}}
.include "{{ROOT}}/cells/cp4/cp4_sizes.spice"
.include "{{ROOT}}/cells/cp4/cp_stage.spice"
.include "{{NETLIST}}"
.include "{{ROOT}}/cells/bitcell8t/bitcell8t.spice"
.include "{{ROOT}}/cells/sram8x8/sram8x8_array.spice"
.include "{{ROOT}}/cells/sram8x8/sram8x8.spice"
.temp {{TEMP}}
.option method=trap
.param vddv={{VDD}} code={{CODE}}
.param b0={int(code)%2} b1={int(code/2)%2} b2={int(code/4)%2}
Vdd vdd 0 {vddv}
Varr varr 0 {vddv}
Ven en 0 pwl(0 0 0.2u 0 0.21u {vddv})
Vt0 trim0 0 {b0*vddv}
Vt1 trim1 0 {b1*vddv}
Vt2 trim2 0 {b2*vddv}
XDUT vdd 0 en trim0 trim1 trim2 vboost wlboost
* the array's vboost pin through an ammeter
Vam vboost vbs 0
* the operating point's first guess of vboost (VNODE: vdd, or the pre-charge level): from zero the first
* Newton iterate overflows a resistor body's power law ("out of range for ^" at ss_nom_27) before gmin
* stepping finds the same point
.nodeset v(vboost)={{VNODE}}
{{LOAD}}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 0.5n {{TEND}} 0 1n
wrdata {{WAVE}} v(vboost) i(vdd) v(xdut.cmpo) i(vam)
echo WAVE_WRITTEN
.endc
.end
