* wlb_offset: comparator offset, fixed-seed local-mismatch Monte Carlo (corner *_mm).
* The divider/reference and the comparator (subcircuits of the cell, code 4) on a forced
* vboost.  Per seed 1..{{NSEED}} (ngspice setseed + mc_source: fresh, reproducible draws):
*   off = v(x) - v(y) at the comparator toggle (input-referred offset, incl. systematic part)
*   thr = vboost at the toggle (static level incl. divider and reference mismatch)
{{LIB}}
.include "{{NETLIST}}"
.temp {{TEMP}}
Vdd vdd 0 {{VDD}}
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 {{VDD}}
Vb vb 0 1.3
XTH vb vdd 0 trim0 trim1 trim2 x y vr wlb_refdiv
XC vb 0 x y vr out wlb_comp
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
  meas dc vt when v(out)=v(vb)*0.5 fall=1
  meas dc xo find v(x) when v(out)=v(vb)*0.5 fall=1
  meas dc yo find v(y) when v(out)=v(vb)*0.5 fall=1
  let o = (xo - yo)*1000
  echo -n "VAL off$sd "
  print o
  echo -n "VAL thr$sd "
  print vt
  let s = s + 1
end
.endc
.end
