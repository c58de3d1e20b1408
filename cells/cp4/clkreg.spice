* cp4_clkreg: clock-rail regulator of cp4.  Ports: vdd vss en vclk vr
* vclk (~1.55-1.6 V, independent of VDD above ~1.65 V) supplies the ring oscillator, the
* non-overlap logic and the pump clock drivers, so the pump clock amplitude, and with it every
* pump switch |Vgs|/|Vgd| (~ Vclk + per-stage droop), no longer follows VDD up to 1.98 V.
* Reference: en (pad, VDD level) -> res_xhigh_po RREF -> vr, one diode-connected nfet (XMR,
*   W/L = 1/1) at ~10 uA, near its zero-temperature-coefficient current: vr ~0.87-0.90 V over
*   tt/ff/ss and -40..125 C (device sweep recorded at 6d8c1b6: 10 uA tt 0.885, ff -40 C 0.867,
*   ss 125 C 0.901 V).  Soft start: vr -> RSS (2.45 Mohm) -> vref, MOS cap CSS to vss; the
*   reference (and with it vclk, the clock amplitude) rises with tau ~RSS*CSS after enable.
*   en = 0: no bias, vref = 0, vclk = 0 (ring, logic and drivers unpowered).
* Error amplifier: nfet pair (vref / fb), tail XMT mirrored from XMR.  The vref-side drain is a
*   diode-connected pfet (XMD) that is the reference of the pass-pfet mirror (1:NP), so
*   fb > vref steals tail current from the pass mirror.  No high-impedance gate node: the slow
*   node is vclk (decap CDEC), one dominant pole.  Pass current limit = NP x tail.
* Divider res_xhigh_po RD1 (vclk-fb) / RD2 (fb-vss): vclk = vref (1 + RD1/RD2) + amp offset.
* Every device sees <= ~1.6 V gate stress.  Sizes: cp_rg_* parameters in cp4_sizes.spice.
.subckt cp4_clkreg vdd vss en vclk vr
* reference + soft start
XRREF en vr vss sky130_fd_pr__res_xhigh_po_0p35 L={cp_rg_lref}
XMR vr vr vss vss sky130_fd_pr__nfet_01v8 W={cp_rg_wr} L={cp_rg_lr} nf=1
XRSS vr vref vss sky130_fd_pr__res_xhigh_po_0p35 L={cp_rg_lss}
XCSS vss vref vss vss sky130_fd_pr__nfet_01v8 W={cp_rg_wss} L={cp_rg_wss} nf=1 m={cp_rg_mss}
* error amplifier
XMT tl vr vss vss sky130_fd_pr__nfet_01v8 W={cp_rg_wt} L={cp_rg_lr} nf=1
XMA pg vref tl vss sky130_fd_pr__nfet_01v8 W={cp_rg_wi} L={cp_rg_li} nf=1
XMB fd fb tl vss sky130_fd_pr__nfet_01v8 W={cp_rg_wi} L={cp_rg_li} nf=1
XMD pg pg vdd vdd sky130_fd_pr__pfet_01v8 W={cp_rg_wd} L={cp_rg_lp} nf=1
XMDB fd fd vdd vdd sky130_fd_pr__pfet_01v8 W={cp_rg_wd} L={cp_rg_lp} nf=1
XMBM pg fd vdd vdd sky130_fd_pr__pfet_01v8 W={cp_rg_wd} L={cp_rg_lp} nf=1
XMC pg vr vss vss sky130_fd_pr__nfet_01v8 W={cp_rg_wc} L={cp_rg_lr} nf=1
* pass device (mirror output)
XMP vclk pg vdd vdd sky130_fd_pr__pfet_01v8 W={cp_rg_wd} L={cp_rg_lp} nf=1 m={cp_rg_np}
* feedback divider
XRD1 vclk fb vss sky130_fd_pr__res_xhigh_po_0p35 L={cp_rg_ld1}
XRD2 fb vss vss sky130_fd_pr__res_xhigh_po_0p35 L={cp_rg_ld2}
* vclk decoupling (nfet gate caps)
XCDEC vss vclk vss vss sky130_fd_pr__nfet_01v8 W={cp_rg_wdec} L={cp_rg_wdec} nf=1 m={cp_rg_mdec}
.ends cp4_clkreg
