* wlb_thr: static regulation threshold per trim code (used by wlb.tcl trim).
* The divider and reference (wlb_refdiv, a subcircuit of the cell) on a forced vboost;
* thr = vboost at which x = y.  The comparator's offset and the loop's dynamics are measured
* separately (wlb_dyn.spice, wlb_offset.spice).
{{LIB}}
.include "{{NETLIST}}"
.temp {{TEMP}}
Vdd vdd 0 {{VDD}}
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vb vb 0 1.3
XTH vb vdd 0 trim0 trim1 trim2 x y vr wlb_refdiv
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
foreach c 0 1 2 3 4 5 6 7
  let b0 = $c % 2
  let b1 = floor($c/2) % 2
  let b2 = floor($c/4) % 2
  let v0 = b0*{{VDD}}
  let v1 = b1*{{VDD}}
  let v2 = b2*{{VDD}}
  alter vt0 dc = v0
  alter vt1 dc = v1
  alter vt2 dc = v2
  dc vb 1.05 1.65 0.005
  meas dc vt when v(x)=v(y)
  echo -n "VAL thr$c "
  print vt
end
.endc
.end
