* wlb_thr: static regulation threshold per trim code (used by wlb.tcl trim).
* The drawn top (wlboost) with vboost forced by a bench source and en = 0 (clock stopped, the hold
* pfet from vboost to vdd conducts into the ideal supply, which the divider does not see); the
* divider, reference and trim switches are the cell's own.  thr = vboost at which x = y.  The
* comparator's offset and the loop's dynamics are measured separately (wlb_reg.spice at code 4,
* wlb_offset.spice).
{{LIB}}
.include "{{ROOT}}/cells/cp4/cp4_sizes.spice"
.include "{{ROOT}}/cells/cp4/cp_stage.spice"
.include "{{NETLIST}}"
.temp {{TEMP}}
Vdd vdd 0 {{VDD}}
Ven en 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vb vb 0 1.3
XDUT vdd 0 en trim0 trim1 trim2 vb wlboost
* first guesses of the operating point (the divider, reference and ring-bias nodes): from zero a
* Newton iterate can take a resistor body's power law out of range ("out of range for ^") before
* gmin stepping finds the same point
.nodeset v(xdut.x)=0.88 v(xdut.y)=0.88 v(xdut.vr)=0.85 v(xdut.vn)=0.5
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
  dc vb 1.1 1.6 0.01
  meas dc vt when v(xdut.x)=v(xdut.y)
  echo -n "VAL thr$c "
  print vt
end
.endc
.end
