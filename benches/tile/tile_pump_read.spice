* tile_pump_read: the pump (cp4) loaded by the sink (isink) at 1, 5, 20 and 30 uA, read
* through the mux (ch0, Vout/8, unity buffer) and the kit's analog pad into a 10 Gohm meter.
* Two steps, because the divider tap (4.3 Mohm) and the pad's capacitance settle in ~tens of
* us, far beyond a pump transient:
*   1. one transient of the whole tile from power-up (uic, pump enabled from t=0 as in the cp4
*      benches); full form: sink code 1 for 0..10 us (start-up), then 5, 20, 30 uA for 2 us
*      each; short form: code 5 for 0..10 us.  Vout is averaged over the last 0.5 us of each
*      step (1 us for code 1).  The pump also carries the divider (~Vout / 39 Mohm);
*   2. the pump is stopped (pump_en = 0) and Vout is held at each average by a bench source
*      (force path: 1e15 ohm -> 1 ohm), the sink at the same code; the DC pad reading is taken.
* vout_drift_5u (short form) = mean(9.5-10 us) - mean(8.5-9 us): small when the 10 us start-up
* has settled (reported, not a spec row).
* Corner {{CORNER}}, form {{FORM}}; vdd = {{VDD}}, vdda = vddio = 3.3 V x the corner factor,
* the cell is tile_pump (pump + mux + sink) of cells/tile/tile.spice; the boost is not in it.
{{LIB}}
.include "{{ROOT}}/cells/cp4/cp4_all.spice"
.include "{{ROOT}}/cells/amux/amux.spice"
.include "{{ROOT}}/cells/isink/isink.spice"
.include "{{ROOT}}/cells/tile/tile.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"
.temp {{TEMP}}
.option rshunt=1e12
.param vdd={{VDD}} vdda={{VDD}}*3.3/1.8
Vdd  vdd  0 {vdd}
Vdda vdda 0 {vdda}
Ven  pump_en 0 {vdd}
* mux channel 3 input (the boost level; wlboost is not part of this bench)
Vvb vboost 0 1.3
Vmen amux_en 0 {vdd}
Vs0 s0 0 0
Vs1 s1 0 0
* sink reference through its pad; the code sources are set in .control (pwl)
Iref vdda irefpad 8u
XPI 0 0 irefpad iref vdd vdd vdda vdda vdda 0 0 0 0 vdda sky130_fd_io__top_analog_pad
Vb0 b0 0 pwl(0 0 1 0)
Vb1 b1 0 pwl(0 0 1 0)
Vb2 b2 0 pwl(0 0 1 0)
Vb3 b3 0 pwl(0 0 1 0)
Vb4 b4 0 pwl(0 0 1 0)
XT vdd vdda 0 pump_en amux_en s0 s1 vboost iref b0 b1 b2 b3 b4 core tile_pump
XPO 0 0 pad core vdd vdd vdda vdda vdda 0 0 0 0 vdda sky130_fd_io__top_analog_pad
Rmtr pad 0 10G
Cmtr pad 0 10p
* hold path on the pump output (open in step 1)
Rhold xt.vout hold 1e15
Vhold hold 0 0
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
* figures that outlive their plot (the transient, then one op per code) are vectors of the const
* plot, declared here before the first analysis: a later let assigns them there at full precision
let vddv = {{VDD}}
set vddv = "$&vddv"
let vo1 = 0
let vo5 = 0
let vo20 = 0
let vo30 = 0
let vp1 = 0
let vp5 = 0
let vp20 = 0
let vp30 = 0
set f_{{FORM}} = 1
if $?f_full
  * codes 1 (00001) 0-10 us, 5 (00101) 10-12, 20 (10100) 12-14, 30 (11110) 14-16
  alter vb0 pwl = [ 0 $vddv 12e-6 $vddv 12.001e-6 0 ]
  alter vb1 pwl = [ 0 0 14e-6 0 14.001e-6 $vddv ]
  alter vb2 pwl = [ 0 0 10e-6 0 10.001e-6 $vddv ]
  alter vb3 pwl = [ 0 0 14e-6 0 14.001e-6 $vddv ]
  alter vb4 pwl = [ 0 0 12e-6 0 12.001e-6 $vddv ]
  tran 2n 16u uic
  meas tran m1  avg v(xt.vout) from=9u to=10u
  meas tran m5  avg v(xt.vout) from=11.5u to=12u
  meas tran m20 avg v(xt.vout) from=13.5u to=14u
  meas tran m30 avg v(xt.vout) from=15.5u to=16u
  set codes = ( 1 5 20 30 )
  let vo1 = m1
  let vo20 = m20
  let vo30 = m30
else
  alter vb0 pwl = [ 0 $vddv 1 $vddv ]
  alter vb2 pwl = [ 0 $vddv 1 $vddv ]
  tran 2n 10u uic
  meas tran m5  avg v(xt.vout) from=9.5u to=10u
  meas tran m5e avg v(xt.vout) from=8.5u to=9u
  let drift = m5 - m5e
  echo -n "RESULT vout_drift_5u "
  print drift
  set codes = ( 5 )
end
let vo5 = m5
* step 2: DC readings with the pump stopped and Vout held
alter ven dc = 0
alter rhold r = 1
foreach code $codes
  let c = $code
  let v0 = (c - 2*floor(c/2))*vddv
  let c = floor(c/2)
  let v1 = (c - 2*floor(c/2))*vddv
  let c = floor(c/2)
  let v2 = (c - 2*floor(c/2))*vddv
  let c = floor(c/2)
  let v3 = (c - 2*floor(c/2))*vddv
  let c = floor(c/2)
  let v4 = (c - 2*floor(c/2))*vddv
  alter vb0 pwl = [ 0 $&v0 1 $&v0 ]
  alter vb1 pwl = [ 0 $&v1 1 $&v1 ]
  alter vb2 pwl = [ 0 $&v2 1 $&v2 ]
  alter vb3 pwl = [ 0 $&v3 1 $&v3 ]
  alter vb4 pwl = [ 0 $&v4 1 $&v4 ]
  if $code = 1
    alter vhold dc = vo1
  end
  if $code = 5
    alter vhold dc = vo5
  end
  if $code = 20
    alter vhold dc = vo20
  end
  if $code = 30
    alter vhold dc = vo30
  end
  op
  if $code = 1
    let vp1 = v(pad)
  end
  if $code = 5
    let vp5 = v(pad)
  end
  if $code = 20
    let vp20 = v(pad)
  end
  if $code = 30
    let vp30 = v(pad)
  end
end
if $?f_full
  echo -n "RESULT vout_1u "
  print vo1
  echo -n "RESULT vout_20u "
  print vo20
  echo -n "RESULT vout_30u "
  print vo30
  echo -n "RESULT vpad_1u "
  print vp1
  echo -n "RESULT vpad_20u "
  print vp20
  echo -n "RESULT vpad_30u "
  print vp30
end
echo -n "RESULT vout_5u "
print vo5
echo -n "RESULT vpad_5u "
print vp5
let est5 = vp5/0.125
let esterr = (est5/vo5 - 1)*100
echo -n "RESULT vout_est_5u "
print est5
echo -n "RESULT vout_est_err_pct "
print esterr
.endc
.end
