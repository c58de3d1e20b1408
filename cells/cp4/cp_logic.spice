* Static CMOS logic of the pump's clock path, drawn from nfet_01v8/pfet_01v8 only
* (no standard cells).  Bulk: nfet p-sub = vss, pfet n-well = vdd.
* cpl_inv   a y vdd vss      inverter
* cpl_nand2 a b y vdd vss    2-input NAND
* cpl_nor2  a b y vdd vss    2-input NOR
* Widths/lengths are instance parameters with defaults from cells/cp4/cp4_sizes.spice.

.subckt cpl_inv a y vdd vss wn={cp_lg_wn} wp={cp_lg_wp} lg={cp_lg_l}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={lg} nf=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={lg} nf=1
.ends cpl_inv

.subckt cpl_nand2 a b y vdd vss wn={cp_lg_wn} wp={cp_lg_wp} lg={cp_lg_l}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={lg} nf=1
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={lg} nf=1
XMNA y a nm vss sky130_fd_pr__nfet_01v8 W={2*wn} L={lg} nf=1
XMNB nm b vss vss sky130_fd_pr__nfet_01v8 W={2*wn} L={lg} nf=1
.ends cpl_nand2

.subckt cpl_nor2 a b y vdd vss wn={cp_lg_wn} wp={cp_lg_wp} lg={cp_lg_l}
XMPA pm a vdd vdd sky130_fd_pr__pfet_01v8 W={2*wp} L={lg} nf=1
XMPB y b pm vdd sky130_fd_pr__pfet_01v8 W={2*wp} L={lg} nf=1
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={lg} nf=1
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W={wn} L={lg} nf=1
.ends cpl_nor2

* cpl_sinv: current-starved inverter of the ring oscillator.  The core pair (a -> y) is short and
* narrow; its supply and ground currents pass through the starving pfet (gate bp) and nfet
* (gate bn), long devices at a constant bias, so the stage delay is C(y) x swing / I(bias).
* The core devices carry little channel charge, so an input edge kicks y past the rails by a few
* per cent of the swing only (a long-channel core couples ~13 % of its gate swing into y).
.subckt cpl_sinv a y vdd vss bn bp wn={cp_osc_wn} wp={cp_osc_wp} lg={cp_osc_l} wsn={cp_osc_wsn} wsp={cp_osc_wsp} ls={cp_osc_ls}
XMPS sp bp vdd vdd sky130_fd_pr__pfet_01v8 W={wsp} L={ls} nf=1
XMP y a sp vdd sky130_fd_pr__pfet_01v8 W={wp} L={lg} nf=1
XMN y a sn vss sky130_fd_pr__nfet_01v8 W={wn} L={lg} nf=1
XMNS sn bn vss vss sky130_fd_pr__nfet_01v8 W={wsn} L={ls} nf=1
.ends cpl_sinv

* cpl_snand2: current-starved 2-input NAND (the ring's enable stage), same starving as cpl_sinv.
.subckt cpl_snand2 a b y vdd vss bn bp wn={cp_osc_wn} wp={cp_osc_wp} lg={cp_osc_l} wsn={cp_osc_wsn} wsp={cp_osc_wsp} ls={cp_osc_ls}
XMPS sp bp vdd vdd sky130_fd_pr__pfet_01v8 W={wsp} L={ls} nf=1
XMPA y a sp vdd sky130_fd_pr__pfet_01v8 W={wp} L={lg} nf=1
XMPB y b sp vdd sky130_fd_pr__pfet_01v8 W={wp} L={lg} nf=1
XMNA y a nm vss sky130_fd_pr__nfet_01v8 W={2*wn} L={lg} nf=1
XMNB nm b sn vss sky130_fd_pr__nfet_01v8 W={2*wn} L={lg} nf=1
XMNS sn bn vss vss sky130_fd_pr__nfet_01v8 W={wsn} L={ls} nf=1
.ends cpl_snand2
