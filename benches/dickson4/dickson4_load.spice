* dickson4_load: Vout versus load of the Dickson comparison pump, clocked by cp4's own clock
* generator (ringosc + nonoverlap with drivers, from cells/cp4) and a 10 pF ideal output cap.
* One transient: enable at 50 ns, then the load steps through the segments of the form include.
* Each segment must reach steady state: the whole-period average of vout over the last period
* and five periods earlier differ by < 1 mV per period, else the run prints an ERROR (no pass).
* Corner substituted by flow/run_bench.tcl ({{CORNER}}, form {{FORM}}).
{{LIB}}
.temp {{TEMP}}
.include {{ROOT}}/cells/cp4/cp4_all.spice
.include {{ROOT}}/cells/dickson4/dickson4.spice
* series MIM middle nodes (output cap co1/co2, stage 3-4 caps) have no DC path: give every node
* a 1 TOhm shunt (tau of 20 pF x 1 TOhm = 20 s, no effect within the run)
.option rshunt=1e12
.param vdd={{VDD}}
Vdd vdd 0 pwl 0 0 10n {vdd}
Ven en 0 pwl 0 0 50n 0 50.1n {vdd}
* same clock chain as cp4: regulated clock rail (soft start from en), ring and drivers on vclk
XREG vdd 0 en vclk vr cp4_clkreg
XOSC vclk 0 vclk vr clk ringosc
XNOV vclk 0 clk phi1 phi2 nonoverlap
XDUT vdd 0 phi1 phi2 vout dickson4
Cout vout 0 10p
* load segments (names, currents, ends) per form: dickson4_load_short.inc (CI), dickson4_load_full.inc (sign-off)
.include {{ROOT}}/benches/dickson4/dickson4_load_{{FORM}}.inc
.save v(vout) i(vdd) v(phi1) v(phi2)
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
set vh = {{VDD}}
let vh = {{VDD}}/2
* Integration: trap (the default), max step 0.2 ns: this deck has no overstress walker and its
* figures are whole-period averages.  Against 0.1 ns (full form): tt_nom_27 vout_5u 4.084 / 4.081 V,
* vout_20u 3.455 / 3.457 V, fosc 100.2 / 100.4 MHz, 57 / 114 s; ss_max_m40 4.208 / 4.207 V,
* 3.639 / 3.643 V, 106.1 / 106.3 MHz, 68 / 90 s.
tran 0.2n $&tstop uic
* oscillator frequency over 50 periods from 4 us (after the clock-rail soft start and the ring start-up)
meas tran tr1 when v(phi1)=vh rise=1 td=4u
meas tran tr2 when v(phi1)=vh rise=51 td=4u
let tper = (tr2 - tr1)/50
let fosc = 1e-6/tper
echo -n "RESULT fosc_MHz "
print fosc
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
  let k = k + 1
end
wrdata {{RUN}}/vout.txt v(vout)
.endc
.end
