* cp4_load: Vout versus load of cp4 with its own oscillator, ripple, efficiency, fosc, non-overlap.
* One transient: enable at 50 ns with 5 uA load from vout = 0 (start-up time to 90 % of the
* 5 uA steady state), then the load steps through the segments of the form include.
* Each segment must reach steady state: the whole-period average of vout over the last period
* and five periods earlier differ by < 1 mV per period, else the run prints an ERROR (no pass).
* Efficiency: Pin = VDD x (I(vdd) + I(en)); en feeds the clock-rail regulator's reference.
* Integration: method=gear, maximum step 0.05 ns (the first tran argument).  At the worst overstress
* corner the worst stress figure moves by less than the cp4_integ rows' limits when the step is halved
* or the method switched to trap (flow/integ_check.tcl, bench cp4_integ).
* Corner substituted by flow/run_bench.tcl ({{CORNER}}, form {{FORM}}).
{{LIB}}
.temp {{TEMP}}
.include {{ROOT}}/cells/cp4/cp4_all.spice
* series MIM middle nodes (output cap co1/co2, stage 3-4 caps) have no DC path: give every node
* a 1 TOhm shunt (tau of 20 pF x 1 TOhm = 20 s, no effect within the run)
.option rshunt=1e12 method=gear
.param vdd={{VDD}}
Vdd vdd 0 pwl 0 0 10n {vdd}
Ven en 0 pwl 0 0 50n 0 50.1n {vdd}
XDUT vdd 0 en vout cp4
* load segments (names, currents, ends) per form: cp4_load_short.inc (CI), cp4_load_full.inc (sign-off)
.include {{ROOT}}/benches/cp4/cp4_load_{{FORM}}.inc
.save v(vout) i(vdd) i(ven) v(xdut.phi1) v(xdut.phi2) v(xdut.xcore.xs4.xa) v(xdut.xcore.xs4.xb)
.save v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3) v(xdut.vclk)
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
set vh = {{VDD}}
let vh = {{VDD}}/2
tran 0.05n $&tstop uic
* oscillator frequency over 50 periods from 4 us (after the clock-rail soft start and the ring start-up)
meas tran tr1 when v(xdut.phi1)=vh rise=1 td=4u
meas tran tr2 when v(xdut.phi1)=vh rise=51 td=4u
let tper = (tr2 - tr1)/50
let fosc = 1e-6/tper
echo -n "RESULT fosc_MHz "
print fosc
* non-overlap at the driven pump clocks from 4.5 us (rail settled), 50 % of VDD: phi1 fall -> phi2 rise, phi2 fall -> phi1 rise
meas tran tf1 when v(xdut.phi1)=vh fall=1 td=4.5u
meas tran tr2b when v(xdut.phi2)=vh rise=1 td=$&tf1
meas tran tf2 when v(xdut.phi2)=vh fall=1 td=$&tr2b
meas tran tr1b when v(xdut.phi1)=vh rise=1 td=$&tf2
let g1 = tr2b - tf1
let g2 = tr1b - tf2
let gmin = g1
if g2 < g1
  let gmin = g2
end
let gns = gmin*1e9
echo -n "RESULT nonoverlap_ns "
print gns
* steady state per segment (segments from the include)
let k = 0
foreach nm $segs
  let te = tends[k]
  let t1 = te - tper
  let t5 = te - 6*tper
  let t6 = te - 5*tper
  let t4 = te - 4*tper
  meas tran va avg v(vout) from=$&t1 to=$&te
  meas tran vb avg v(vout) from=$&t5 to=$&t6
  let rate = abs(va - vb)/5
  let il = loads[k]
  if rate > 1e-3
    echo -n "ERROR: vout_$nm not converged (V per period): "
    print rate
  end
  echo -n "RESULT vout_$nm "
  print va
  echo -n "CONV vout_$nm "
  print rate
* stage outputs n1..n3 and the clock rail over the last four periods: the per-stage dV that
* flow/eq1_check.tcl compares with eq. (1) (doc/hand_analysis.md#eq1)
  meas tran vs1 avg v(xdut.xcore.n1) from=$&t4 to=$&te
  meas tran vs2 avg v(xdut.xcore.n2) from=$&t4 to=$&te
  meas tran vs3 avg v(xdut.xcore.n3) from=$&t4 to=$&te
  meas tran vck avg v(xdut.vclk) from=$&t4 to=$&te
  echo -n "RESULT vn1_$nm "
  print vs1
  echo -n "RESULT vn2_$nm "
  print vs2
  echo -n "RESULT vn3_$nm "
  print vs3
  echo -n "RESULT vclk_$nm "
  print vck
  if il = 20
    meas tran rip pp v(vout) from=$&t4 to=$&te
    echo -n "RESULT ripple_20u "
    print rip
*   output-switch drop: mean over the same whole periods of the positive part of
*   max(xa4, xb4) - vout, i.e. the drop across whichever stage-4 pfet (XPA/XPB, the output
*   switch) conducts: its time average is Io x Ron of the output switch (doc/hand_analysis.md#outsw).
    let dsa = v(xdut.xcore.xs4.xa) - v(vout)
    let dsb = v(xdut.xcore.xs4.xb) - v(vout)
    let dsm = (dsa + dsb + abs(dsa - dsb))/2
    let dsp = (dsm + abs(dsm))/2
    meas tran dsw avg dsp from=$&t4 to=$&te
    echo -n "RESULT outsw_drop_20u "
    print dsw
  end
  if (il = 5) | (il = 20)
    meas tran iin avg i(vdd) from=$&t4 to=$&te
    meas tran ien avg i(ven) from=$&t4 to=$&te
    let pin = -(iin + ien)*vh*2
    let pout = va*il*1e-6
    let eff = 100*pout/pin
    echo -n "RESULT eff_$nm "
    print eff
  end
  if il = 5
    let v90 = 0.9*va
    meas tran t90 when v(vout)=v90 rise=1
    let tst = (t90 - 50e-9)*1e6
    echo -n "RESULT tstart_us "
    print tst
  end
  let k = k + 1
end
wrdata {{RUN}}/vout.txt v(vout)
.endc
.end
