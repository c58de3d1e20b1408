* isink_char: current at every code (0..31) at 5 V drain, error vs code x 1 uA, monotonicity,
* compliance of code 30, code 30 at 10 V.  The reference (8 uA, bench source) enters through the
* kit's analog pad (sky130_fd_io__top_analog_pad from $PDK_ROOT), so its leakage is counted.
* Corner {{CORNER}}; vdd = {{VDD}}, pad ring vddio/vdda = 3.3 V x the same factor.
{{LIB}}
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"
.include "{{ROOT}}/cells/isink/isink.spice"
.temp {{TEMP}}
.param vdd={{VDD}} vdda={{VDD}}*3.3/1.8
Vdd  vdd  0 {vdd}
Vdda vdda 0 {vdda}
Iref vdda irefpad 8u
XP 0 0 irefpad iref vdd vdd vdda vdda vdda 0 0 0 0 vdda sky130_fd_io__top_analog_pad
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vd sink 0 5
XS vdd vdda 0 iref b0 b1 b2 b3 b4 sink isink
.control
* Figures that outlive an op's plot are vectors of the const plot (the current plot before the first
* op), declared here; a later let assigns them there at full precision.  Figures are printed at full
* precision (numdgt 15, echo -n + print: flow/ngprint.tcl).
set numdgt=15
let vddv = {{VDD}}
* ---- every code at 5 V drain: icode[code] in uA; mono = 0 once a code does not raise the current
let icode = vector(32)
let code = 0
let mono = 1
let prev = -1
let i30_10 = 0
dowhile code < 32
  let c = code
  let bit0 = c - 2*floor(c/2)
  let c = floor(c/2)
  let bit1 = c - 2*floor(c/2)
  let c = floor(c/2)
  let bit2 = c - 2*floor(c/2)
  let c = floor(c/2)
  let bit3 = c - 2*floor(c/2)
  let c = floor(c/2)
  let bit4 = c - 2*floor(c/2)
  let v0 = bit0*vddv
  let v1 = bit1*vddv
  let v2 = bit2*vddv
  let v3 = bit3*vddv
  let v4 = bit4*vddv
  alter vb0 dc = v0
  alter vb1 dc = v1
  alter vb2 dc = v2
  alter vb3 dc = v3
  alter vb4 dc = v4
  op
  let iu = -i(vd)*1e6
  let icode[code] = iu
  if iu <= prev
    let mono = 0
  end
  let prev = iu
  let code = code + 1
end
* ---- code 30 at 10 V and the compliance sweep (0..5 V)
alter vb0 dc = 0
alter vb1 dc = vddv
alter vb2 dc = vddv
alter vb3 dc = vddv
alter vb4 dc = vddv
alter vd dc = 10
op
let i30_10 = -i(vd)*1e6
dc vd 0 10.5 0.05
let id = -i(vd)*1e6
let vs = v(sink)
let n = length(id)
* index of 5.00 V
let k5 = 100
let i5 = id[k5]
* lowest drain voltage from which code 30 stays within 5 % of its 5 V value up to 5 V
let k = k5
let go = 1
dowhile go > 0
  if abs(id[k] - i5) > 0.05*i5
    let go = 0
  else
    let vc = vs[k]
    let k = k - 1
    if k < 0
      let go = 0
    end
  end
end
* highest drain voltage up to which it stays within 5 % (the top of the compliance range)
let k = k5
let go = 1
dowhile go > 0
  if abs(id[k] - i5) > 0.05*i5
    let go = 0
  else
    let vh = vs[k]
    let k = k + 1
    if k >= n
      let go = 0
    end
  end
end
let ihi = id[n-1]
let i_0 = icode[0]
let i_1 = icode[1]
let i_16 = icode[16]
let i_30 = icode[30]
let i_31 = icode[31]
let e1 = (i_1 - 1)/1*100
let e30 = (i_30 - 30)/30*100
let reg = (i30_10 - i_30)/i_30*100
echo -n "RESULT i_code0_uA "
print i_0
echo -n "RESULT i_code1_uA "
print i_1
echo -n "RESULT i_code16_uA "
print i_16
echo -n "RESULT i_code30_uA "
print i_30
echo -n "RESULT err_code1_pct "
print e1
echo -n "RESULT err_code30_pct "
print e30
echo -n "RESULT monotonic "
print mono
echo -n "RESULT imax_uA "
print i_31
echo -n "RESULT i_code30_10V_uA "
print i30_10
echo -n "RESULT dreg_code30_5to10V_pct "
print reg
echo -n "RESULT compliance_V "
print vc
echo -n "RESULT compliance_top_V "
print vh
echo -n "RESULT i_code30_10V5_uA "
print ihi
.endc
.end
