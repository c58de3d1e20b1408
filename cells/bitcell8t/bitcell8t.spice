* bitcell8t: decoupled-read 8T SRAM cell, logic rules, nfet_01v8/pfet_01v8 only.
* 6T storage (q, qb) written through wwl/wbl/wblb; 2T read port: rbl - XRA(gate rwl) - rn - XRD(gate q) - vss.
* Reading q=1 discharges the precharged rbl; the column sense inverter then outputs 1 (dout = q).
* The storage inverter is its own subckt so the hold/write benches break the loop with the very
* same devices; netgen flattens it for LVS (the layout is flat).
* Sizes (W/L um): pull-down 0.42/0.30, pull-up 0.42/0.15, pass gate 2.1/0.30, read driver XRD 1.68/0.15,
* read access XRA 0.84/0.15.  At 0.9 V the narrow devices are near threshold
* and L matters: in these models an nfet at L=0.30 has a lower Vth than at 0.15 (about 0.63-0.68 V
* against 0.76-0.77 V at W 0.42-1.68, tt) and a pfet at L=0.30 a much higher one (0.83-0.91 V against
* 0.70 V).  Hence pass gates and pull-downs at L=0.30.  A first version with 0.42/0.30 pull-ups had
* good static write margin but its written high node took tens of ns to rise.  Write margin:
* with 0.84/0.30 pass gates the write margin at snfp 0.81 V was 67 mV (limit 100).  Pull-ups 0.42/0.20
* with 1.26 pass gates gave 124 mV statically but failed the 40-seed Monte Carlo (2 runs, boost on: the
* first read right after the block write of 1s, the written high node still low).  So the pull-ups stay
* 0.15 long and the pass gates are 2.1 wide: 110 mV at the worst corner (snfp_min_m40) of all 45.
* Read port: the extracted array failed the read of a 1 at ss 0.81 V 125 C with the boost on
* (XRD 1.26 / XRA 0.64): with the boost on XRD, not XRA, limits the stack, rbl fell too slowly and
* the sense inverter (near threshold there) had not switched at the sample.  XRD 1.68 / XRA 0.84 gives
* 1.5x the boosted read current (19.5 against 13.2 uA at ss_min_125) at a boost gain of 2.9.
.subckt bitcell8t_inv in out vdd vss
XPU out in vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XPD out in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1
.ends bitcell8t_inv

.subckt bitcell8t wwl wbl wblb rwl rbl vdd vss
XI1 qb q vdd vss bitcell8t_inv
XI2 q qb vdd vss bitcell8t_inv
XPG1 wbl wwl q vss sky130_fd_pr__nfet_01v8 W=2.1 L=0.3 nf=1
XPG2 wblb wwl qb vss sky130_fd_pr__nfet_01v8 W=2.1 L=0.3 nf=1
XRD rn q vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
XRA rbl rwl rn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
.ends bitcell8t
