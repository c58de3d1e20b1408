* nonoverlap: two-phase non-overlapping clock generator with the pump clock drivers.
* Ports: vdd vss clk phi1 phi2.  phi1/phi2 are the driven pump clocks (full swing, each
* loads four pump capacitors).  Non-overlap by construction: each phase's NOR takes the
* OTHER phase's driven output, so a phase can start rising only after the other driven
* clock has fallen below the NOR threshold; the gap includes the driver delay.
*   g1 = NOR(clk,  phi2) -> cp_clkdrv -> phi1      (phi1 high while clk low)
*   g2 = NOR(clkb, phi1) -> cp_clkdrv -> phi2      (phi2 high while clk high)
* The gap must stay SHORT: while both clocks are low both pfets of every stage conduct back
* from the stage output (both high: both nfets back to the input).  Measured (recorded at 6d8c1b6): a
* ~1.1 ns gap (ideal clocks, or two extra delay inverters here) makes the two branches drift
* apart within 2-3 us at 0 uA (stage-3 |Vgs| 3.5 V); a ~0.5 ns gap (ideal) stays at 1.76 V.
* The two drivers are written out stage by stage (nets d1a..d3a, d1b..d3b; same devices as
* cp_clkdrv below) so that the layout can draw the NOR gates and the first two driver stages as
* a small cell of their own, apart from the wide last two stages (cells/cp4/cp4.tcl): in one
* cell the small gates' nets ran along the 100 um channels of the big drivers, and the extracted
* gap grew from 0.34 ns to 1.0-1.5 ns (LAYOUT_NOTES.md#gap).
.subckt nonoverlap vdd vss clk phi1 phi2
XIC clk clkb vdd vss cpl_inv
XG1 clk phi2 g1 vdd vss cpl_nor2 wn={cp_nov_wn} wp={cp_nov_wp}
XG2 clkb phi1 g2 vdd vss cpl_nor2 wn={cp_nov_wn} wp={cp_nov_wp}
XDA1 g1  d1a vdd vss cpl_inv wn={cp_drv1n} wp={cp_drv1p}
XDA2 d1a d2a vdd vss cpl_inv wn={cp_drv2n} wp={cp_drv2p}
XDA3 d2a d3a vdd vss cpl_inv wn={cp_drv3n} wp={cp_drv3p}
XDA4 d3a phi1 vdd vss cpl_inv wn={cp_drv4n} wp={cp_drv4p}
XDB1 g2  d1b vdd vss cpl_inv wn={cp_drv1n} wp={cp_drv1p}
XDB2 d1b d2b vdd vss cpl_inv wn={cp_drv2n} wp={cp_drv2p}
XDB3 d2b d3b vdd vss cpl_inv wn={cp_drv3n} wp={cp_drv3p}
XDB4 d3b phi2 vdd vss cpl_inv wn={cp_drv4n} wp={cp_drv4p}
.ends nonoverlap

* cp_clkdrv: four tapered inverters (non-inverting), final stage drives ~4 pF.
.subckt cp_clkdrv a y vdd vss
XI1 a  d1 vdd vss cpl_inv wn={cp_drv1n} wp={cp_drv1p}
XI2 d1 d2 vdd vss cpl_inv wn={cp_drv2n} wp={cp_drv2p}
XI3 d2 d3 vdd vss cpl_inv wn={cp_drv3n} wp={cp_drv3p}
XI4 d3 y  vdd vss cpl_inv wn={cp_drv4n} wp={cp_drv4p}
.ends cp_clkdrv
