* cp4_vclk: the clock rail of cp4 (cells/cp4/clkreg.spice) alone, versus supply and load.
* Three regulators, each with en tied to its VDD and a resistive load drawing 60, 150 and 350 uA at
* 1.7 V (the pump's rail draws ~100-300 uA from no load to 30 uA: ring, clock drivers and the n x Io
* the clocks pump).  VDD ramps to 1.62 V in 5 us, then steps 1.71 -> 1.80 -> 1.98 V (2 us ramps, 13 us holds: the
* soft start and the decap settle within them); vclk is read at the end of each hold.
* RESULT vclk_<load>_<vdd>: each point; vclk_max / vclk_min: over VDD 1.71-1.98 V and the three
* loads (the regulated range); vclk_min_162: at 1.62 V (drop-out: the pass device is fully on).
* Corner substituted by flow/run_bench.tcl ({{CORNER}}); the bench's own VDD steps replace {{VDD}}.
{{LIB}}
.temp {{TEMP}}
.include {{ROOT}}/cells/cp4/cp4_all.spice
Vdd vdd 0 pwl 0 0 5u 1.62 20u 1.62 22u 1.71 35u 1.71 37u 1.8 50u 1.8 52u 1.98 65u 1.98
XR1 vdd 0 vdd vc60 vr1 cp4_clkreg
XR2 vdd 0 vdd vc150 vr2 cp4_clkreg
XR3 vdd 0 vdd vc350 vr3 cp4_clkreg
RL1 vc60 0 28.33k
RL2 vc150 0 11.33k
RL3 vc350 0 4.857k
.save v(vc60) v(vc150) v(vc350) v(vr1)
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
tran 20n 65u
meas tran v60_1v62 find v(vc60) at=20u
echo -n "RESULT vclk_60u_1v62 "
print v60_1v62
meas tran v60_1v71 find v(vc60) at=35u
echo -n "RESULT vclk_60u_1v71 "
print v60_1v71
meas tran v60_1v80 find v(vc60) at=50u
echo -n "RESULT vclk_60u_1v80 "
print v60_1v80
meas tran v60_1v98 find v(vc60) at=65u
echo -n "RESULT vclk_60u_1v98 "
print v60_1v98
meas tran v150_1v62 find v(vc150) at=20u
echo -n "RESULT vclk_150u_1v62 "
print v150_1v62
meas tran v150_1v71 find v(vc150) at=35u
echo -n "RESULT vclk_150u_1v71 "
print v150_1v71
meas tran v150_1v80 find v(vc150) at=50u
echo -n "RESULT vclk_150u_1v80 "
print v150_1v80
meas tran v150_1v98 find v(vc150) at=65u
echo -n "RESULT vclk_150u_1v98 "
print v150_1v98
meas tran v350_1v62 find v(vc350) at=20u
echo -n "RESULT vclk_350u_1v62 "
print v350_1v62
meas tran v350_1v71 find v(vc350) at=35u
echo -n "RESULT vclk_350u_1v71 "
print v350_1v71
meas tran v350_1v80 find v(vc350) at=50u
echo -n "RESULT vclk_350u_1v80 "
print v350_1v80
meas tran v350_1v98 find v(vc350) at=65u
echo -n "RESULT vclk_350u_1v98 "
print v350_1v98
let vreg = vector(9)
let vreg[0] = v60_1v71
let vreg[1] = v60_1v80
let vreg[2] = v60_1v98
let vreg[3] = v150_1v71
let vreg[4] = v150_1v80
let vreg[5] = v150_1v98
let vreg[6] = v350_1v71
let vreg[7] = v350_1v80
let vreg[8] = v350_1v98
let vlow = vector(3)
let vlow[0] = v60_1v62
let vlow[1] = v150_1v62
let vlow[2] = v350_1v62
let vmax = vecmax(vreg)
let vmin = vecmin(vreg)
let vmin162 = vecmin(vlow)
echo -n "RESULT vclk_max "
print vmax
echo -n "RESULT vclk_min "
print vmin
echo -n "RESULT vclk_min_162 "
print vmin162
meas tran vr80 find v(vr1) at=50u
echo -n "RESULT vr_1v80 "
print vr80
.endc
.end
