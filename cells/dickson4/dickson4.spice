* dickson4: four-stage Dickson charge pump (Ker et al., section 1, Fig. 1), for comparison with cp4 only.
* Ports (datasheet pin list): vdd vss phi1 phi2 vout  (phi1/phi2: driven pump clocks)
* Five diode-connected nfet_01v8 (gate = drain) in series vdd -> d1 -> d2 -> d3 -> d4 -> vout,
* bulk at vss as in Ker et al., Fig. 1 (the body effect is part of what the comparison shows).
* Pump capacitors 2 pF per stage (equal total pump capacitance with cp4: 4 x 2 pF = 8 x 1 pF),
* single MIM each; stages 3-4 hold more than the MIM's 5 V validity range: comparison only,
* not for silicon.  Output capacitor: in the bench.  Sizes from cells/cp4/cp4_sizes.spice.
.subckt dickson4 vdd vss phi1 phi2 vout
XD0 d1 vdd vdd vss sky130_fd_pr__nfet_01v8 W={dk_wn} L={dk_ln} nf=1
XD1 d2 d1 d1 vss sky130_fd_pr__nfet_01v8 W={dk_wn} L={dk_ln} nf=1
XD2 d3 d2 d2 vss sky130_fd_pr__nfet_01v8 W={dk_wn} L={dk_ln} nf=1
XD3 d4 d3 d3 vss sky130_fd_pr__nfet_01v8 W={dk_wn} L={dk_ln} nf=1
XD4 vout d4 d4 vss sky130_fd_pr__nfet_01v8 W={dk_wn} L={dk_ln} nf=1
XC1 d1 phi1 sky130_fd_pr__cap_mim_m3_1 W={dk_cw} L={dk_cl} m=1
XC2 d2 phi2 sky130_fd_pr__cap_mim_m3_1 W={dk_cw} L={dk_cl} m=1
XC3 d3 phi1 sky130_fd_pr__cap_mim_m3_1 W={dk_cw} L={dk_cl} m=1
XC4 d4 phi2 sky130_fd_pr__cap_mim_m3_1 W={dk_cw} L={dk_cl} m=1
.ends dickson4
