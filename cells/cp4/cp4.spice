* cp4: the four-stage two-branch charge pump with on-tile clocking.
* Ports (datasheet pin list): vdd vss en vout
* cp4_clkreg (clock rail vclk ~1.55-1.6 V from vdd, soft start from en) -> ringosc ->
* nonoverlap (NOR latch + pump clock drivers) -> cp4_core -> 10 pF output cap.
* The ring, the non-overlap logic and the clock drivers run from vclk, not vdd: the pump clock
* amplitude (and every pump switch |Vgs|/|Vgd| ~ Vclk + droop) stays below 1.98 V at a 1.98 V
* supply, and the clock amplitude ramps with vclk after enable (soft start).  The ring's NAND
* enable input is tied to vclk: the ring runs whenever vclk is up (enable = en through the
* regulator), so no gate sees the VDD-level en edge.  Stage-1 input is still vdd.
* Output cap: three series MIM sections of 30 pF (10 pF), each holding <= Vout/3
* (open-circuit Vout ~9.9 V at 1.98 V supply).  Middle nodes co1/co2 have no DC path
* (MIM leakage only); benches give them one with `.option rshunt`.
* Needs: cp4_sizes.spice, cp_logic.spice, cp_stage.spice, ringosc.spice, nonoverlap.spice,
*        cp4_core.spice, clkreg.spice (see cp4_all.spice).
.subckt cp4 vdd vss en vout
XREG vdd vss en vclk vr cp4_clkreg
XOSC vclk vss vclk vr clk ringosc
XNOV vclk vss clk phi1 phi2 nonoverlap
XCORE vdd vss phi1 phi2 vout cp4_core
XCO1 vout co1 sky130_fd_pr__cap_mim_m3_1 W={cp_cow} L={cp_col} m={cp_com}
XCO2 co1 co2 sky130_fd_pr__cap_mim_m3_1 W={cp_cow} L={cp_col} m={cp_com}
XCO3 co2 vss sky130_fd_pr__cap_mim_m3_1 W={cp_cow} L={cp_col} m={cp_com}
.ends cp4
