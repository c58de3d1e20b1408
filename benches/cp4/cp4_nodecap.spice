* cp4_nodecap: device capacitance on one pump node of the switch cell, per um of switch width.
* A pump node xa carries the drain of its own nfet and pfet switch (XNA/XPA, gates on xb) and the
* gates of the opposite branch's switches (XNB/XPB).  xa and xb swing in anti-phase, so the
* node is driven with an ac source of 1 V and xb with -1 V (180 degrees): the xa-xb capacitances
* (gate-drain overlap, gate of the opposite switch to its own drain) count twice, as they do in
* the pump.  C = -Im(I)/(2 pi f) at 1 MHz, averaged over the two states of a half period
* (xa low at `in` with xb high at in + vc, and the reverse), in = VDD, out = VDD + vc.
* Two views of the same devices:
*   sch: cp_sw as the schematic instantiates it (no source/drain area: no junction C);
*   lay: the same four devices with the layout's diffusion (ad = as = 0.29 W,
*        pd = ps = 2 (W + 0.29), as the extracted switch cell carries them).
* Linear fit C = c0 + cn wn + cp wp from three width pairs (2,2) (4,2) (2,4) um, L 0.15:
*   RESULT <view>_cn_ff_um, <view>_cp_ff_um, <view>_c0_ff, and the node C at the design's sizes
*   (cells/cp4/cp4_sizes.spice) <view>_cnode_ff.  flow/size_pump.tcl uses the fit.
* Corner substituted by flow/run_bench.tcl.
{{LIB}}
.temp {{TEMP}}
.include {{ROOT}}/cells/cp4/cp4_sizes.spice
.include {{ROOT}}/cells/cp4/cp_stage.spice
* vc: the clock rail's design value (flow/size_pump.tcl -vclk); dl: the layout's diffusion length
.param vin={{VDD}} vc=1.65 dl=0.29
.subckt sw_lay in out xa xb wn=1 wp=1
XNA xa xb in in sky130_fd_pr__nfet_01v8 W={wn} L={cp_ln} nf=1 ad={dl*wn} as={dl*wn} pd={2*(wn+dl)} ps={2*(wn+dl)}
XNB xb xa in in sky130_fd_pr__nfet_01v8 W={wn} L={cp_ln} nf=1 ad={dl*wn} as={dl*wn} pd={2*(wn+dl)} ps={2*(wn+dl)}
XPA xa xb out out sky130_fd_pr__pfet_01v8 W={wp} L={cp_lp} nf=1 ad={dl*wp} as={dl*wp} pd={2*(wp+dl)} ps={2*(wp+dl)}
XPB xb xa out out sky130_fd_pr__pfet_01v8 W={wp} L={cp_lp} nf=1 ad={dl*wp} as={dl*wp} pd={2*(wp+dl)} ps={2*(wp+dl)}
.ends sw_lay
Vin in 0 {vin}
Vout out 0 {vin+vc}
* instance k = view x width pair x state; state L: xa low, state H: xa high
XS22L in out s22La s22Lb vss cp_sw wn=2 wp=2
XS22H in out s22Ha s22Hb vss cp_sw wn=2 wp=2
XS42L in out s42La s42Lb vss cp_sw wn=4 wp=2
XS42H in out s42Ha s42Hb vss cp_sw wn=4 wp=2
XS24L in out s24La s24Lb vss cp_sw wn=2 wp=4
XS24H in out s24Ha s24Hb vss cp_sw wn=2 wp=4
XSDL in out sDLa sDLb vss cp_sw
XSDH in out sDHa sDHb vss cp_sw
XL22L in out l22La l22Lb sw_lay wn=2 wp=2
XL22H in out l22Ha l22Hb sw_lay wn=2 wp=2
XL42L in out l42La l42Lb sw_lay wn=4 wp=2
XL42H in out l42Ha l42Hb sw_lay wn=4 wp=2
XL24L in out l24La l24Lb sw_lay wn=2 wp=4
XL24H in out l24Ha l24Hb sw_lay wn=2 wp=4
XLDL in out lDLa lDLb sw_lay wn={cp_wn} wp={cp_wp}
XLDH in out lDHa lDHb sw_lay wn={cp_wn} wp={cp_wp}
Vas22L s22La 0 dc {vin} ac 1
Vbs22L s22Lb 0 dc {vin+vc} ac 1 180
Vas22H s22Ha 0 dc {vin+vc} ac 1
Vbs22H s22Hb 0 dc {vin} ac 1 180
Vas42L s42La 0 dc {vin} ac 1
Vbs42L s42Lb 0 dc {vin+vc} ac 1 180
Vas42H s42Ha 0 dc {vin+vc} ac 1
Vbs42H s42Hb 0 dc {vin} ac 1 180
Vas24L s24La 0 dc {vin} ac 1
Vbs24L s24Lb 0 dc {vin+vc} ac 1 180
Vas24H s24Ha 0 dc {vin+vc} ac 1
Vbs24H s24Hb 0 dc {vin} ac 1 180
VasDL sDLa 0 dc {vin} ac 1
VbsDL sDLb 0 dc {vin+vc} ac 1 180
VasDH sDHa 0 dc {vin+vc} ac 1
VbsDH sDHb 0 dc {vin} ac 1 180
Val22L l22La 0 dc {vin} ac 1
Vbl22L l22Lb 0 dc {vin+vc} ac 1 180
Val22H l22Ha 0 dc {vin+vc} ac 1
Vbl22H l22Hb 0 dc {vin} ac 1 180
Val42L l42La 0 dc {vin} ac 1
Vbl42L l42Lb 0 dc {vin+vc} ac 1 180
Val42H l42Ha 0 dc {vin+vc} ac 1
Vbl42H l42Hb 0 dc {vin} ac 1 180
Val24L l24La 0 dc {vin} ac 1
Vbl24L l24Lb 0 dc {vin+vc} ac 1 180
Val24H l24Ha 0 dc {vin+vc} ac 1
Vbl24H l24Hb 0 dc {vin} ac 1 180
ValDL lDLa 0 dc {vin} ac 1
VblDL lDLb 0 dc {vin+vc} ac 1 180
ValDH lDHa 0 dc {vin+vc} ac 1
VblDH lDHb 0 dc {vin} ac 1 180
Vvss vss 0 0
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
set num_threads=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
* view sch: node C (fF) of each width pair, mean of the two states; linear fit
foreach g 22 42 24 D
  let cs{$g} = -(imag(i(vas{$g}l)) + imag(i(vas{$g}h)))/(2*w)*1e15
end
let cn = (cs42 - cs22)/2
let cp = (cs24 - cs22)/2
let c0 = cs22 - 2*cn - 2*cp
echo -n "RESULT sch_cn_ff_um "
print cn
echo -n "RESULT sch_cp_ff_um "
print cp
echo -n "RESULT sch_c0_ff "
print c0
echo -n "RESULT sch_cnode_ff "
print csD
* view lay: node C (fF) of each width pair, mean of the two states; linear fit
foreach g 22 42 24 D
  let cl{$g} = -(imag(i(val{$g}l)) + imag(i(val{$g}h)))/(2*w)*1e15
end
let cn = (cl42 - cl22)/2
let cp = (cl24 - cl22)/2
let c0 = cl22 - 2*cn - 2*cp
echo -n "RESULT lay_cn_ff_um "
print cn
echo -n "RESULT lay_cp_ff_um "
print cp
echo -n "RESULT lay_c0_ff "
print c0
echo -n "RESULT lay_cnode_ff "
print clD
.endc
.end
