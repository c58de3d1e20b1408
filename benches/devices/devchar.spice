* Device characterisation at one corner: thin-oxide FETs (Vth with body effect, Idsat),
* MIM capacitance per area, res_xhigh_po sheet value, 5 V nfet for the sink and mux.
* Corner substituted by flow/run_bench.tcl.
{{LIB}}
.temp {{TEMP}}
.param vdd={{VDD}}
* nfet_01v8 W=1 L=0.15: Vth at Vsb=0 and Vsb=0.9, Idsat at Vgs=Vds=VDD
Vdn dn 0 {vdd}
Vgn gn 0 {vdd}
Vbn bn 0 0
XMN dn gn 0 bn sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
* pfet_01v8 W=1 L=0.15
Vsp sp 0 {vdd}
Vgp gp 0 0
Vbp bp 0 {vdd}
XMP 0 gp sp bp sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
* nfet_g5v0d10v5 W=1 L=0.5 at Vgs=3.3 V, Vds=5 V
Vdh dh 0 5
Vgh gh 0 3.3
XMH dh gh 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
* read-port style nfet at the array supply: Vds=0.9 V, Vgs=0.9 V (no boost) and 1.3 V (boost)
Vdr dr 0 0.9
Vgr gr 0 0.9
Vgr2 gr2 0 1.3
XMR1 dr gr 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMR2 dr gr2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
* MIM 20x20 um (400 um^2) driven by 1 V ac
Vc ct 0 dc 0 ac 1
XC ct 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* res_xhigh_po_0p35, L=10 um, 0.1 V across
Vr rt 0 0.1
XR rt 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=10
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
op
let vthn0 = @m.xmn.msky130_fd_pr__nfet_01v8[vth]
let idn   = -i(vdn)*1e6
let vthp0 = @m.xmp.msky130_fd_pr__pfet_01v8[vth]
let idp   = -i(vsp)*1e6
let vthh  = @m.xmh.msky130_fd_pr__nfet_g5v0d10v5[vth]
let idh   = -i(vdh)*1e6
let rx    = 0.1 / (-i(vr))
let cggn  = @m.xmn.msky130_fd_pr__nfet_01v8[cgg]*1e15
let cggp  = @m.xmp.msky130_fd_pr__pfet_01v8[cgg]*1e15
let ir09  = @m.xmr1.msky130_fd_pr__nfet_01v8[id]*1e6
let ir13  = @m.xmr2.msky130_fd_pr__nfet_01v8[id]*1e6
echo -n "RESULT cgg_n_fF "
print cggn
echo -n "RESULT cgg_p_fF "
print cggp
echo -n "RESULT id_n_vgs0p9_uA "
print ir09
echo -n "RESULT id_n_vgs1p3_uA "
print ir13
let rsh   = rx * 0.35 / 10
echo -n "RESULT vthn_vsb0 "
print vthn0
echo -n "RESULT vthp_vsb0 "
print vthp0
echo -n "RESULT idsat_n_uA "
print idn
echo -n "RESULT idsat_p_uA "
print idp
echo -n "RESULT vth_g5v0_n "
print vthh
echo -n "RESULT idsat_g5v0_n_uA "
print idh
echo -n "RESULT rxhigh_0p35_l10_ohm "
print rx
echo -n "RESULT rsheet_xhigh_ohm_sq "
print rsh
alter vbn dc = -0.9
alter vbp dc = {{VDD}} + 0.9
op
let vthn9 = @m.xmn.msky130_fd_pr__nfet_01v8[vth]
let vthp9 = @m.xmp.msky130_fd_pr__pfet_01v8[vth]
echo -n "RESULT vthn_vsb0p9 "
print vthn9
echo -n "RESULT vthp_vsb0p9 "
print vthp9
ac lin 1 1meg 1meg
let cff = abs(imag(i(vc))) / (2*3.14159265*1e6) * 1e15 / 400
let cffr = real(cff)
echo -n "RESULT cmim_ff_per_um2 "
print cffr
.endc
.end
