* amux_char: on-resistance, off leakage, off-channel crosstalk and the divided transfer of
* the amux (divider /8, switches, unity buffer), read through the kit's analog pad (sky130_fd_io__top_analog_pad, included from
* $PDK_ROOT, never copied) into a 10 Gohm || 10 pF meter.  Corner {{CORNER}}.
* Supplies: vdd = {{VDD}} (logic, 1.8 V x corner factor), vdda = vddio = 3.3 V x the same factor.
{{LIB}}
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"
.include "{{ROOT}}/cells/amux/amux.spice"
.temp {{TEMP}}
* op by gmin/source stepping: the direct Newton iteration landed on a false solution with a
* floating divider node at -1e15 V (snfp_min_m40, ch3 selected: v(m1) 3.74 V instead of 0.2 V)
.option noopiter
.param vdd={{VDD}} vdda={{VDD}}*3.3/1.8 vtap=10 vboost=1.3
Vdd  vdd  0 {vdd}
Vdda vdda 0 {vdda}
* selects and taps (bench sources)
Ven  en 0 {vdd}
Vs0  s0 0 0
Vs1  s1 0 0
Vt0  t0 0 {vtap}
Vt1  t1 0 {vdd}
Vt2  t2 0 0
Vt3  t3 0 {vboost}
XA vdd vdda 0 en s0 s1 t0 t1 t2 t3 mx out amux
* sense source between the amux output (buffer) and the pad core: amux current only
Vsns out core 0
* test current out of the switches' common node mx (ron measurement), 0 unless altered
Itst mx 0 0
* force path on mx (leakage of the off switches; 1e15 ohm = open)
Rfm mx fm 1e15
Vfm fm 0 0
* the pad (peer, the kit's own netlist): pins amuxbus_a amuxbus_b pad pad_core vccd vcchib vdda
*   vddio vddio_q vssa vssd vssio vssio_q vswitch
XP 0 0 pad core vdd vdd vdda vdda vdda 0 0 0 0 vdda sky130_fd_io__top_analog_pad
* the meter on the pad, and a force path (1e15 ohm = open; altered to 1 ohm to force the pad)
Rmtr pad 0 10G
Cmtr pad 0 10p
Rfrc pad pf 1e15
Vfrc pf 0 0
.control
* Each op makes a new plot; figures that must outlive it are vectors of the const plot (the current
* plot before the first op), declared here: a later let assigns them there at full precision (a
* string variable set from $&vec would keep 6 digits).  Figures are printed at full precision
* (numdgt 15, echo -n + print: flow/ngprint.tcl).
set numdgt=15
let ratio10 = 0
let ratio5 = 0
let ratio105 = 0
let dv0 = 0
let ron0 = 0
let ratiocal = 0
let ratiob = 0
let ron3 = 0
let ron3h = 0
let vhi = 0
let iso_mv = 0
let isodb = 0
let lk0 = 0
let lk1 = 0
let padleak = 0
let lkm0 = 0
let lkm1 = 0
let vddv = {{VDD}}
let vdda = {{VDD}}*3.3/1.8
* ---- transfer of the Vout channel (ch0) at the highest tap voltage and at 5 V
op
let r = v(pad)/v(t0)
let ratio10 = r
alter vt0 dc = 5
op
let r = v(pad)/v(t0)
let ratio5 = r
alter vt0 dc = 10.5
op
let r = v(pad)/v(t0)
let ratio105 = r
alter vt0 dc = 10
* ---- ron, ch0, tap at 10 V (switch at 1.25 V): two test currents
op
let d = v(xa.m0) - v(mx)
let dv0 = d
alter itst dc = 10e-9
op
let r = (v(xa.m0) - v(mx) - dv0)/10e-9/1000
let ron0 = r
alter itst dc = 0
* ---- ch1 (calibration channel, t1 = vdd)
alter vs0 dc = vddv
op
let r = v(pad)/v(t1)
let ratiocal = r
* ---- ch3 (undivided boost input): ron at vboost and at vdda - 0.3 V
alter vs1 dc = vddv
op
let r = v(pad)/v(t3)
let ratiob = r
let d = v(t3) - v(mx)
let dv0 = d
alter itst dc = 10e-9
op
let r = (v(t3) - v(mx) - dv0)/10e-9/1000
let ron3 = r
alter itst dc = 0
alter vt3 dc = vdda - 0.3
op
let d = v(t3) - v(mx)
let dv0 = d
alter itst dc = 10e-9
op
let r = (v(t3) - v(mx) - dv0)/10e-9/1000
let ron3h = r
alter itst dc = 0
alter vt3 dc = 1.3
* ---- off-channel crosstalk: ch2 selected (tap 0 V, divider source ~4.3 Mohm); ch0 tap 10 V vs 0 V
alter vs0 dc = 0
op
let d = v(pad)
let vhi = d
alter vt0 dc = 0
op
let d = (vhi - v(pad))*1000
let iso_mv = d
let d = 20*log10(abs(vhi - v(pad))/1.25 + 1e-15)
let isodb = d
alter vt0 dc = 10
* ---- leakage, every channel and the buffer off (en = 0), taps at their highest: the amux
*      output (buffer) with the pad forced to 0 and to vdda, and the switches into mx forced
*      to 0 and to vdda (the larger of the four is leak_nA)
alter ven dc = 0
alter vt3 dc = vdda
alter rfrc r = 1
op
let d = abs(i(vsns))*1e9
let lk0 = d
alter vfrc dc = vdda
op
let d = abs(i(vsns))*1e9
let lk1 = d
let d = abs(i(vfrc) + i(vsns))*1e9
let padleak = d
alter vfrc dc = 0
alter rfm r = 1
op
let d = abs(i(vfm))*1e9
let lkm0 = d
alter vfm dc = vdda
op
let d = abs(i(vfm))*1e9
let lkm1 = d
* ---- figures
let err10 = (ratio10/0.125 - 1)*100
let err5 = (ratio5/0.125 - 1)*100
let err105 = (ratio105/0.125 - 1)*100
let errcal = (ratiocal/0.125 - 1)*100
let ron = ron0
if ron3 > ron
  let ron = ron3
end
if ron3h > ron
  let ron = ron3h
end
let leak = lk0
if lk1 > leak
  let leak = lk1
end
if lkm0 > leak
  let leak = lkm0
end
if lkm1 > leak
  let leak = lkm1
end
echo -n "RESULT div_ratio_vout "
print ratio10
echo -n "RESULT div_err_pct "
print err10
echo -n "RESULT div_ratio_vout_5V "
print ratio5
echo -n "RESULT div_err_5V_pct "
print err5
echo -n "RESULT div_ratio_vout_10V5 "
print ratio105
echo -n "RESULT div_err_10V5_pct "
print err105
echo -n "RESULT div_err_cal_pct "
print errcal
echo -n "RESULT div_ratio_cal "
print ratiocal
echo -n "RESULT ratio_boost "
print ratiob
echo -n "RESULT ron_ch0_kohm "
print ron0
echo -n "RESULT ron_ch3_kohm "
print ron3
echo -n "RESULT ron_ch3_hi_kohm "
print ron3h
echo -n "RESULT ron_kohm "
print ron
echo -n "RESULT off_iso_mV "
print iso_mv
echo -n "RESULT iso_dB "
print isodb
echo -n "RESULT leak_nA "
print leak
echo -n "RESULT leak_off_pad0V_nA "
print lk0
echo -n "RESULT leak_off_padvdda_nA "
print lk1
echo -n "RESULT leak_mux_mx0V_nA "
print lkm0
echo -n "RESULT leak_mux_mxvdda_nA "
print lkm1
echo -n "RESULT leak_pad_vdda_nA "
print padleak
.endc
.end
