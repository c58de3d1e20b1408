* wlboost: regulated read-wordline boost, VDD + 0.4 V from a 0.9 V array supply.
* Ports: vdd vss en trim0 trim1 trim2 vboost
* Needs (include before this file): cells/cp4/cp4_sizes.spice, cells/cp4/cp_stage.spice
* (the pump stage is instantiated from cp4, never copied).  Sizes: wlb_sizes below.
* Scheme (pump regulator, comparator gates the pump clock) and reasoning: NOTES.md.
*   vboost = level where x = y:
*     x = vboost * Nb/(Nt+Nb)            (res_xhigh_po string, Nb trimmed by 3 bits)
*     y = (vdd + vr)/2                    (two equal strings vdd->y, vr->y)
*     vr = Vgs of a long nfet biased near its zero-temperature-coefficient current
*   => vboost = (Nt+Nb)/Nb * (vdd + vr)/2 : slope ~1 in vdd, vr supplies the 0.4 V offset.
* All resistors are one unit: sky130_fd_pr__res_xhigh_po_0p35 L=10 (73.5 kohm), body vss.
* Only PDK devices and our own subcircuits.

.param wlb_ul=10
* pump stage override (one stage at 0.9 V, light load): the start-up stage wlb_pump; the regulating
* stage wlb_pumpr has the same switches and smaller flying caps (wlb_rcw x wlb_rcl: the charge one
* pump edge moves, which sets the ripple at the fast corners)
.param wlb_pwn=6 wlb_pln=0.15 wlb_pwp=60 wlb_plp=0.15 wlb_pcw=24 wlb_pcl=24 wlb_pcm=1
.param wlb_rcw=19 wlb_rcl=19
* output reservoir (MIM, m instances)
.param wlb_ocw=45 wlb_ocl=30 wlb_ocm=14
* feed-forward MIM vboost -> x (speeds up the divider node x, about 50 fF extracted)
.param wlb_fcw=10 wlb_fcl=10

* ---------------- resistor strings (unit = res_xhigh_po_0p35 L=wlb_ul) -------------
.subckt wlb_r1 a b sub
XR a b sub sky130_fd_pr__res_xhigh_po_0p35 L={wlb_ul}
.ends wlb_r1
.subckt wlb_r2 a b sub
X1 a m sub wlb_r1
X2 m b sub wlb_r1
.ends wlb_r2
.subckt wlb_r4 a b sub
X1 a m sub wlb_r2
X2 m b sub wlb_r2
.ends wlb_r4
.subckt wlb_r8 a b sub
X1 a m sub wlb_r4
X2 m b sub wlb_r4
.ends wlb_r8
.subckt wlb_r16 a b sub
X1 a m sub wlb_r8
X2 m b sub wlb_r8
.ends wlb_r16

* ---------------- reference, divider and trim ------------------------------------
* vb: vboost, vr: reference node, x: divided vboost, y: (vdd+vr)/2
* x string: top 18 units (vb->x), bottom 35 fixed + trim 1/2/4 units (x->vss).
* trimK=1 shorts its segment (nfet switch, source at the low end): code up = level up.
.subckt wlb_res vb vdd vss x y vr n1 n2 n3 vn
* reference: 16 units from vboost into the diode-connected long nfet XNR (in wlb_hv)
XRR vb vr vss wlb_r16
* y network: 10 units each
XYV1 vdd yv vss wlb_r8
XYV2 yv y vss wlb_r2
XYR1 vr yr vss wlb_r8
XYR2 yr y vss wlb_r2
* x string
XT1 vb t16 vss wlb_r16
XT2 t16 x vss wlb_r2
XB1 x b32 vss wlb_r32
XB2 b32 b34 vss wlb_r2
XB3 b34 n3 vss wlb_r1
XS2 n3 n2 vss wlb_r4
XS1 n2 n1 vss wlb_r2
XS0 n1 vss vss wlb_r1
* ring bias: 32 units from vboost into the lvt diode XNB (in wlb_lv)
XRB vb vn vss wlb_r32
.ends wlb_res
.subckt wlb_r32 a b sub
X1 a m sub wlb_r16
X2 m b sub wlb_r16
.ends wlb_r32

* ---------------- comparator (supplied from vboost) --------------------------------
* out high (vb) when x < y: pump on.  Bias mirrored from the reference diode (gate vr).
.subckt wlb_comp vb vss x y vr out
* (vb = the comparator supply, vboost at the top)
XM1 d1 x t vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1
XM2 o1 y t vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1
XM3 d1 d1 vb vb sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1
XM4 o1 d1 vb vb sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1
XMT t vr vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1
XM5 o2 o1 vb vb sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1
XM6 o2 vr vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=6 nf=1
XI1 o2 o3 vb vss wlb_inv
XI2 o3 out vb vss wlb_inv
.ends wlb_comp

* ---------------- logic (nfet p-sub = vss, pfet n-well = supply pin) --------------
.subckt wlb_inv a y vdd vss wn=0.42 wp=1 l=0.15
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={l} nf=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l} nf=1
.ends wlb_inv

* level shifter to the vboost domain: out = vb when in=1, 0 when in=0 (inb = not in)
.subckt wlb_ls vb vss in inb out
XP1 a out vb vb sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XP2 out a vb vb sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XN1 a in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XN2 out inb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.ends wlb_ls

* vdd-domain gates with low-Vt pfets (pfet_01v8 L=0.15 gives only ~0.2 uA/um at 0.81 V, ss,
* -40 C; pfet_01v8_lvt L=0.35 gives ~8 uA/um): lvt-pfet inverter and NAND.
.subckt wlb_linv a y vdd vss wn=0.42 wp=1
XMP y a vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wp} L=0.35 nf=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1
.ends wlb_linv
* clock driver inverter: low-Vt nfet and pfet (std-Vt nfet at ss, -40 C, 0.81 V is too slow
* to swing the pump capacitors)
.subckt wlb_dinv a y vdd vss wn=1 wp=2
XMP y a vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wp} L=0.35 nf=1
XMN y a vss vss sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 nf=1
.ends wlb_dinv
.subckt wlb_dnand2 a b y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1
XMNA y a nm vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1
XMNB nm b vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1
.ends wlb_dnand2
.subckt wlb_lnand2 a b y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
XMNA y a nm vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XMNB nm b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
.ends wlb_lnand2
.subckt wlb_sinv a y vdd vss vn vp
* current-starved inverter, both edges starved (pull-up through a pfet mirroring vp, pull-down
* through an nfet mirroring vn, 4:1 of the bias diodes).  Starving only the falling edge (old
* ring) left a small-swing oscillation near vdd at ff 125 C that never toggled the drivers.
XMSP sp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1
XMP y a sp vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
XMN y a s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMS s vn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
.ends wlb_sinv
* ring oscillator at vdd, frequency set by the ring-bias current (wlb_res: 32 units from vboost
* into the lvt diode XNB, gate vn); XNPB copies it 1:1 into the pfet diode XPB (vp).
* NAND(run, r4) + 4 starved inverters; stopped (run=0): r4 = 1, ck = 0
.subckt wlb_osc vdd vss run ck vn vp
XPB vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1
XNPB vp vn vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
XG0 run r4 r0 vdd vss wlb_lnand2
XI1 r0 r1 vdd vss vn vp wlb_sinv
XI2 r1 r2 vdd vss vn vp wlb_sinv
XI3 r2 r3 vdd vss vn vp wlb_sinv
XI4 r3 r4 vdd vss vn vp wlb_sinv
* output gated by run as well: an edge already travelling in the ring when run falls does not
* reach the pump (one pump edge less per comparator cycle at hot corners)
XB1 r4 ckr vdd vss wlb_dinv wn=1 wp=2
XB2 ckr run ckq vdd vss wlb_dnand2
XB3 ckq ck vdd vss wlb_dinv wn=1 wp=2
.ends wlb_osc

* ---------------- layout cells ---------------------------------------------------------
* The top is four subcircuits, one per layout cell of cells/wlboost/wlboost.tcl, plus the
* output MIM: wlb_res (every resistor), wlb_hv (the vboost domain: comparator, level shifter,
* hold pfet, reference diode; its pfet n-well is its port vdd = vboost), wlb_lv (the vdd
* domain: enable, clock gate, ring, clock drivers, ring-bias diode, trim switches), wlb_pump.

* vboost domain.  vdd = vboost, vlo = array supply.
* disabled: vboost held at vlo by XPD; enabled: XPD gate at vboost (off)
.subckt wlb_hv vdd vss vlo en enb x y vr cmpo
XLS vdd vss en enb enh wlb_ls
XPD vdd enh vlo vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
XNR vr vr vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=12 nf=1
XCMP vdd vss x y vr cmpo wlb_comp
* y held at high frequency: a MOS capacitor (about 0.4 pF) from y to vss.  Without it y (368 kohm of
* source resistance) follows the comparator's input-pair coupling while vboost steps at each pump edge
* (+35 mV of y in one burst at fnsp 125 C): both inputs moved together and the comparator turned the
* pump off one or two pump cycles late.
XCY vss y vss vss sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1
.ends wlb_hv

* vdd domain.
.subckt wlb_lv vdd vss en cmpo vn t0 t1 t2 n1 n2 n3 clka clkb enb clka2 clkb2
XIE en enb vdd vss wlb_linv
* clock gate: run = en AND cmpo
XGA en cmpo nrun vdd vss wlb_lnand2
XGI nrun run vdd vss wlb_linv
XNB vn vn vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
XOSC vdd vss run ck vn vp wlb_osc
* pump clock drivers: clka = ck (2 inversions), clkb = not ck (3); last stages 12/24 um
XD0 ck ckn vdd vss wlb_dinv wn=3 wp=6
XD1 ckn ckp vdd vss wlb_dinv wn=3 wp=6
XD2 ckp clkb vdd vss wlb_dinv wn=12 wp=24
XD3 ckn clka vdd vss wlb_dinv wn=12 wp=24
* start-up latch: st = 1 from enable until the comparator first turns the pump off (cmpo = 0);
* while st = 1 the second pump stage (clka2/clkb2) runs with the first
XL1 cmpo st dn vdd vss wlb_lnand2
XL2 en dn st vdd vss wlb_lnand2
* burst timer: while the pump runs (nrun = 0), XTS lets XTP, a copy of the ring's pull-up bias (gate
* vp, the ring-bias current set by 32 resistor units from vboost, about 0.35 uA), charge the MOS
* capacitor XCT (about 0.13 pF); when the pump stops (nrun = 1) XRT empties it at once.  A burst
* longer than about 0.1 us (dt past XID's threshold: the regulating stage alone does not bring vboost
* up, as at ss 0.81 V -40 C on the read load) runs the second stage too: stx = st OR dt-high.  A
* burst at the fast corners lasts 10-25 ns, far below the timer, so their charge per burst is the
* regulating stage's alone.  (A resistor string from run to dt, whose nodes sit at 0 V between
* bursts, failed the DC benches: a Newton iterate below 0 V takes the resistor body's power law out
* of range.)
XTP tp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1
XTS dt nrun tp vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
XCT vss dt vss vss sky130_fd_pr__nfet_01v8 W=3 L=5 nf=1
XRT dt nrun vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XID dt st2b vdd vss wlb_linv
XIS st stb vdd vss wlb_linv
XGS stb st2b stx vdd vss wlb_lnand2
XG2A ck stx na2 vdd vss wlb_dnand2
XG2B ckn stx nb2 vdd vss wlb_dnand2
XD4 na2 clka2 vdd vss wlb_dinv wn=12 wp=24
XD5 nb2 clkb2 vdd vss wlb_dinv wn=12 wp=24
* trim switches of the x-string bottom (wlb_res n1..n3): trimK=1 shorts its segment
XW2 n3 t2 n2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XW1 n2 t1 n1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XW0 n1 t0 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
.ends wlb_lv


* the one-stage pump: cp4's cp_stage, instantiated with the wordline-boost sizes
.subckt wlb_pump in out clka clkb vss
XP in out clka clkb vss cp_stage wn={wlb_pwn} nl={wlb_pln} wp={wlb_pwp} pl={wlb_plp}
+ cw={wlb_pcw} cl={wlb_pcl} cm={wlb_pcm}
.ends wlb_pump
* the regulating stage: cp4's cp_stage with the same switches, flying caps wlb_rcw x wlb_rcl
.subckt wlb_pumpr in out clka clkb vss
XP in out clka clkb vss cp_stage wn={wlb_pwn} nl={wlb_pln} wp={wlb_pwp} pl={wlb_plp}
+ cw={wlb_rcw} cl={wlb_rcl} cm={wlb_pcm}
.ends wlb_pumpr

* ---------------- top ----------------------------------------------------------------
.subckt wlboost vdd vss en trim0 trim1 trim2 vboost
XHV vboost vss vdd en enb x y vr cmpo wlb_hv
XLV vdd vss en cmpo vn trim0 trim1 trim2 n1 n2 n3 clka clkb enb clka2 clkb2 wlb_lv
XRES vboost vdd vss x y vr n1 n2 n3 vn wlb_res
XPUMP vdd vboost clka clkb vss wlb_pumpr
XPUMPB vdd vboost clka2 clkb2 vss wlb_pump
XCO vboost vss sky130_fd_pr__cap_mim_m3_1 W={wlb_ocw} L={wlb_ocl} m={wlb_ocm}
XCF vboost x sky130_fd_pr__cap_mim_m3_1 W={wlb_fcw} L={wlb_fcl} m=1
.ends wlboost
