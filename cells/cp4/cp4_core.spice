* cp4_core: four cross-coupled doubler stages, two branches in anti-phase (Ker et al., section 2, Fig. 2).
* Ports (datasheet pin list): vdd vss phi1 phi2 vout
*   phi1/phi2: driven non-overlapping pump clocks (full VDD swing)
*   vout: pump output (last stage is the pfet switch pair, not a diode)
* Stage k: in = stage k-1 output (stage 1: vdd).  Clocks alternate per stage, so node 1 of
* branch A and node 1 of branch B are in anti-phase and each stage's neighbour differs.
* Stages 1-2: one MIM per branch (holds ~VDD, ~2 VDD); stages 3-4: two series MIM sections
* per branch (cap DC ~3 VDD, ~4 VDD; 5.94/7.92 V at 1.98 V supply, halved per section).
* DNW of stage k is tied to its output n<k> (vout for stage 4), p-well to its input.
.subckt cp4_core vdd vss phi1 phi2 vout
XS1 vdd n1 phi1 phi2 vss cp_stage
XS2 n1 n2 phi2 phi1 vss cp_stage
XS3 n2 n3 phi1 phi2 vss cp_stage_s2
XS4 n3 vout phi2 phi1 vss cp_stage_s2
.ends cp4_core
