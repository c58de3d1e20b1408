* ringosc: enabled current-starved ring oscillator at the pump clock, PDK devices only (via
* cp_logic.spice).  Ports: vdd vss en bn clk.  en=1 runs, en=0 stops with clk static.
* bn: gate voltage of the nfet bias mirror (the clock-rail regulator's reference diode, ~10 uA in
*   a W/L 1/1 nfet, cells/cp4/clkreg.spice).  XMB0 (W/L cp_osc_wb/cp_osc_ls) mirrors it into the
*   pfet diode XMB1, whose gate bp biases the starving pfets; the starving nfets take bn directly.
* Ring: starved NAND(en, r4) and four starved inverters (5 inversions), each node loaded by an
*   nfet gate capacitor (W = L = cp_osc_wc).  Stage delay ~ C(node) x Vrail/2 / I(starve): the
*   frequency follows the bias current and the node capacitance, not the rail; the short core
*   devices keep the nodes within a few per cent of the swing beyond the rails (long-channel
*   inverters couple their channel charge into the next node: ~0.2 V past vclk and below vss).
* The starving pfets and nfets carry the same mirrored current, so the rising and falling edges of
*   every node take the same time: the duty cycle stays near 50 % with no divider.  Buffered out
*   by XB1, XB2.
.subckt ringosc vdd vss en bn clk
XMB0 bp bn vss vss sky130_fd_pr__nfet_01v8 W={cp_osc_wb} L={cp_osc_ls} nf=1
XMB1 bp bp vdd vdd sky130_fd_pr__pfet_01v8 W={cp_osc_wbp} L={cp_osc_ls} nf=1
XG0 en r4 r0 vdd vss bn bp cpl_snand2
XI1 r0 r1 vdd vss bn bp cpl_sinv
XI2 r1 r2 vdd vss bn bp cpl_sinv
XI3 r2 r3 vdd vss bn bp cpl_sinv
XI4 r3 r4 vdd vss bn bp cpl_sinv
XC0 vss r0 vss vss sky130_fd_pr__nfet_01v8 W={cp_osc_wc} L={cp_osc_wc} nf=1
XC1 vss r1 vss vss sky130_fd_pr__nfet_01v8 W={cp_osc_wc} L={cp_osc_wc} nf=1
XC2 vss r2 vss vss sky130_fd_pr__nfet_01v8 W={cp_osc_wc} L={cp_osc_wc} nf=1
XC3 vss r3 vss vss sky130_fd_pr__nfet_01v8 W={cp_osc_wc} L={cp_osc_wc} nf=1
XC4 vss r4 vss vss sky130_fd_pr__nfet_01v8 W={cp_osc_wc} L={cp_osc_wc} nf=1
XB1 r4 b1 vdd vss cpl_inv
XB2 b1 clk vdd vss cpl_inv
.ends ringosc
