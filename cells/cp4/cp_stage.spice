* cp_stage: one cross-coupled doubler stage of the two-branch charge pump (Ker et al., section 2, Fig. 2).
* Ports (frozen): in out clka clkb vss
*   in   : stage input (VDD for stage 1, previous stage output otherwise)
*   out  : stage output (next stage input; vout for the last stage)
*   clka : pump clock of branch A (bottom plate of branch-A capacitor)
*   clkb : pump clock of branch B, in anti-phase with clka
*   vss  : substrate (p-sub), anode of the DNW/substrate junction
* Internal pump nodes: xa (branch A), xb (branch B).
* Every switch gate is the opposite branch's pump node, so |Vgs|,|Vgd| <= Vclk ideally.
*   nfets: XNA/XNB in one isolated p-well tied to their source `in`, inside a deep n-well
*          tied to `out` (the stage's highest DC node); the pfets' n-well shares that n region.
*   pfets: XPA/XPB, n-well tied to their source `out`.
* Junctions the layout creates (p-well/DNW: anode in, cathode out; DNW/p-sub: anode vss,
* cathode out) are NOT instantiated as kit diodes.  Measured (recorded at 6d8c1b6): with
* sky130_fd_pr__model__parasitic__diode_pw2dn / _ps2dn in the stage, the transient from power-up
* stops with "timestep too small" as soon as a junction is forward biased (tt 1.8 V: pw2dn;
* ff 1.98 V -40 C: ps2dn too), also with the area given in m^2 (sane rs); without them it runs.
* Their reverse voltages are measured anyway: flow/stress.tcl finds each stage's DNW as the bulk
* of its pfets (the n-well shares the DNW) and its p-well as the bulk of its nfets, and reports
* DNW-p-well (pw2dn) and DNW-vss (ps2dn) over the whole transient.  Their capacitance sits on the
* stage nodes in/out (not the pump nodes); layout extraction adds it.
* Device sizes are parameters whose defaults come from cells/cp4/cp4_sizes.spice (written by
* flow/size_pump.tcl); include that file before instantiating.  An instance may override any
* parameter (e.g. the wordline boost's one-stage pump).
*
* cp_sw    : the four switches (no capacitors)
* cp_stage : cp_sw + one MIM capacitor per branch (stages whose caps hold <= 5 V)
* cp_stage_s2 : cp_sw + two series MIM sections per branch (each section holds half the
*          DC voltage; each section is 2x the capacitance so the series value is the same).
*          The middle nodes ma/mb have no DC path (MIM leakage only): the bench gives them one
*          with `.option rshunt`; their DC value is set by capacitive division from power-up.

.subckt cp_sw in out xa xb vss wn={cp_wn} nl={cp_ln} wp={cp_wp} pl={cp_lp}
XNA xa xb in in sky130_fd_pr__nfet_01v8 W={wn} L={nl} nf=1
XNB xb xa in in sky130_fd_pr__nfet_01v8 W={wn} L={nl} nf=1
XPA xa xb out out sky130_fd_pr__pfet_01v8 W={wp} L={pl} nf=1
XPB xb xa out out sky130_fd_pr__pfet_01v8 W={wp} L={pl} nf=1
.ends cp_sw

.subckt cp_stage in out clka clkb vss wn={cp_wn} nl={cp_ln} wp={cp_wp} pl={cp_lp}
+ cw={cp_cw} cl={cp_cl} cm={cp_cm}
XSW in out xa xb vss cp_sw wn={wn} nl={nl} wp={wp} pl={pl}
XCA xa clka sky130_fd_pr__cap_mim_m3_1 W={cw} L={cl} m={cm}
XCB xb clkb sky130_fd_pr__cap_mim_m3_1 W={cw} L={cl} m={cm}
.ends cp_stage

.subckt cp_stage_s2 in out clka clkb vss wn={cp_wn} nl={cp_ln} wp={cp_wp} pl={cp_lp}
+ cw={cp_cw2} cl={cp_cl2} cm={cp_cm2}
XSW in out xa xb vss cp_sw wn={wn} nl={nl} wp={wp} pl={pl}
XCA1 xa ma sky130_fd_pr__cap_mim_m3_1 W={cw} L={cl} m={cm}
XCA2 ma clka sky130_fd_pr__cap_mim_m3_1 W={cw} L={cl} m={cm}
XCB1 xb mb sky130_fd_pr__cap_mim_m3_1 W={cw} L={cl} m={cm}
XCB2 mb clkb sky130_fd_pr__cap_mim_m3_1 W={cw} L={cl} m={cm}
.ends cp_stage_s2
