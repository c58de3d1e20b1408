* cp4_powerup: slow power-up of cp4, run through flow/stress.tcl -deck with the stress window from
* t = 0 (-win_from 0): the overstress walker covers the whole ramp, not only the steady state.
* VDD ramps 0 -> the corner's supply ({{VDD}} V; 1.98 V at the max-supply corners) over 20 us with
* en tied to VDD (Ven follows the same pwl), then holds for 4 us.
* No load current (0 uA): at no load every pump node rises to its highest level, and a current sink
* on vout while the pump is not yet running would drag vout below ground (a state the circuit never
* sees with its real, resistive loads).
* Integration: method=gear, maximum step 0.05 ns (the step of cp4_load).
* End of the hold: vout averaged over the last whole period (vout_end) and over a period five
* periods earlier differ by < 1 mV per period, else the run prints an ERROR (no pass).
* Corner substituted by flow/stress.tcl ({{CORNER}}).
{{LIB}}
.temp {{TEMP}}
.include {{ROOT}}/cells/cp4/cp4_all.spice
* series MIM middle nodes (output cap co1/co2, stage 3-4 caps) have no DC path: give every node
* a 1 TOhm shunt (tau of 20 pF x 1 TOhm = 20 s, no effect within the run)
.option rshunt=1e12 method=gear
.param vdd={{VDD}}
Vdd vdd 0 pwl 0 0 20u {vdd}
Ven en 0 pwl 0 0 20u {vdd}
XDUT vdd 0 en vout cp4
.save v(vout) i(vdd) i(ven) v(xdut.phi1)
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
let vh = {{VDD}}/2
* max step 0.05 ns (the first tran argument: ngspice takes the step as the maximum step), from
* t = 0 with every node at 0 V (uic: the supply starts at 0)
tran 0.05n 24u uic
* clock period over 10 periods in the hold (from 22 us)
meas tran tr1 when v(xdut.phi1)=vh rise=1 td=22u
meas tran tr2 when v(xdut.phi1)=vh rise=11 td=22u
let tper = (tr2 - tr1)/10
let te = 24e-6
let t1 = te - tper
let t5 = te - 6*tper
let t6 = te - 5*tper
meas tran va avg v(vout) from=$&t1 to=$&te
meas tran vb avg v(vout) from=$&t5 to=$&t6
let rate = abs(va - vb)/5
if rate > 1e-3
  echo -n "ERROR: vout not in steady state at the end of the power-up (V per period): "
  print rate
end
echo -n "RESULT vout_end "
print va
echo -n "CONV vout_end "
print rate
.endc
.end
