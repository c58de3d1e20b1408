* wlb_offset: comparator offset, fixed-seed local-mismatch Monte Carlo (corner *_mm).
* The drawn top (wlboost) at code 4 with vboost forced by a bench source and en = 0 (clock
* stopped); its divider, reference and comparator as drawn.  Per seed 1..{{NSEED}} (ngspice
* setseed + mc_source: fresh, reproducible draws):
*   off = v(x) - v(y) at the comparator toggle (input-referred offset, incl. systematic part)
*   thr = vboost at the toggle (static level incl. divider and reference mismatch)
{{LIB}}
.include "{{ROOT}}/cells/cp4/cp4_sizes.spice"
.include "{{ROOT}}/cells/cp4/cp_stage.spice"
.include "{{NETLIST}}"
.temp {{TEMP}}
Vdd vdd 0 {{VDD}}
Ven en 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 {{VDD}}
Vb vb 0 1.3
XDUT vdd 0 en trim0 trim1 trim2 vb wlboost
* first guesses of the operating point (the divider, reference and ring-bias nodes): from zero a
* Newton iterate can take a resistor body's power law out of range ("out of range for ^") before
* gmin stepping finds the same point
.nodeset v(xdut.x)=0.88 v(xdut.y)=0.88 v(xdut.vr)=0.85 v(xdut.vn)=0.5
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
let s = 1
dowhile s <= {{NSEED}}
* the seed number as text: an integer counter, which $&s gives exactly (%g prints integers below 1e6 whole)
  set sd = "$&s"
  setseed $sd
  mc_source
  dc vb 1.15 1.45 0.0005
  meas dc vt when v(xdut.cmpo)=v(vb)*0.5 fall=1
  meas dc xo find v(xdut.x) when v(xdut.cmpo)=v(vb)*0.5 fall=1
  meas dc yo find v(xdut.y) when v(xdut.cmpo)=v(vb)*0.5 fall=1
  let o = (xo - yo)*1000
  echo -n "VAL off$sd "
  print o
  echo -n "VAL thr$sd "
  print vt
  let s = s + 1
end
.endc
.end
