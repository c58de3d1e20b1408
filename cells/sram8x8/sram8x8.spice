* sram8x8 periphery at transistor level (our own gates; no standard cells) and the top sram8x8.
* Supplies: vdd (0.9 V array/logic), vboost (read-wordline supply: the wlboost output,
* VDD+0.4 V regulated; equal to vdd when the boost is off), vss.
* Logic inputs are vdd-level: wwl_in<r> (write row r), rwl_in<r> (read row r), din<c>,
* pcb (read-bitline precharge, active low).  Output dout<c> = stored q of the read row.

* inverters (all L=0.15): sram_inv n 0.42 p 0.84; sram_inv4 n 0.84 p 1.68 (2x despite the name);
* sram_inv16 n 3.36 p 6.72 (8x)
.subckt sram_inv in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XN out in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
.ends sram_inv
.subckt sram_inv4 in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
XN out in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
.ends sram_inv4
.subckt sram_inv16 in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 nf=1
XN out in vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=1
.ends sram_inv16

* write wordline driver: buffer wwl_in -> wwl (vdd domain), four stages tapering up to 4 x sram_inv16
* (stage 2 is sram_inv16: its rising output, pfet-limited, is the slowest stage on the tile
* (extracted: wwl_in 50% -> wwl 50% 3.9 ns with sram_inv4, 3.0 ns with sram_inv16, tt; wwl 103-149 fF))
* (the extracted wwl with 16 pass-gate gates is about 80 fF, and at 0.9 V the devices are near threshold)
.subckt sram_wwldrv in wwl vdd vss
X1 in n1 vdd vss sram_inv4
X2 n1 n2 vdd vss sram_inv16
X3 n2 n3 vdd vss sram_inv16
X4a n3 wwl vdd vss sram_inv16
X4b n3 wwl vdd vss sram_inv16
X4c n3 wwl vdd vss sram_inv16
X4d n3 wwl vdd vss sram_inv16
.ends sram_wwldrv

* read wordline driver, every device on the boost rail (n-well and pull-ups on vboost): an input
* inverter XPH/XNH takes xh to vboost when the row is idle (in = 0) and to vss when it is read
* (in = VDD); xh drives the output inverter, whose pull-up is a stack of two pfets (2 x 6.72/0.15;
* wide: at 0.9 V boost off the stack is near threshold).  An idle row's stacked pfets see Vgs = 0
* and draw leakage only.  The shift from VDD to vboost is the input inverter itself: in a read
* (in = VDD) XPH sees Vgs = VDD - vboost = -0.4 V and its current against XNH (full VDD of gate
* drive, xh stays near vss) is the selected row's draw from vboost.  No latch: a cross-coupled
* level shifter stuck at ss/fnsp -40 C, 0.81 V (nfets near threshold).  Every device sees at most
* vboost.
* Turn-off is XPH charging xh (the output stage's gates); the pattern test leaves rwl 0.775 ns
* from rwl_in's falling 50 % to the next precharge.  XPH is 6.72/0.20, not minimum: the pfet's |Vt|
* drops steeply at L 0.15 and at W 0.42, so a narrow short XPH draws much in a read (Vgs -0.4 V,
* hot, fast pfet) for little turn-off drive (full Vgs, cold, slow pfet).  Bench sram_rwldrv (8 read
* ports + 110.4 fF lumped wire), 45 corners: toff at most 0.630 ns (fnsp_min_m40; ss_min_m40
* 0.558), ton at most 2.569 ns (ss_min_m40), draw at most 0.569 uA (snfp_max_125).  The same deck
* with XPH 0.42/0.15: toff 3.366 ns at fnsp_min_m40, over 0.775 ns at 36 of 45 corners, draw up to
* 1.159 uA (snfp_max_125).  Alternatives measured on that deck: cells/sram8x8/NOTES.md.
.subckt sram_rwldrv in rwl vboost vss
XPH xh in vboost vboost sky130_fd_pr__pfet_01v8 W=6.72 L=0.2 nf=1
XNH xh in vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=1
XP1 m xh vboost vboost sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 nf=1
XP2 rwl xh m vboost sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 nf=1
XN rwl xh vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=1
.ends sram_rwldrv

* write driver: wbl = din, wblb = !din, both driven by sram_inv16 (vdd domain)
.subckt sram_wdrv din wbl wblb vdd vss
X1 din n1 vdd vss sram_inv4
X2 n1 wbl vdd vss sram_inv16
X3 din n2 vdd vss sram_inv4
X4 n2 n3 vdd vss sram_inv4
X5 n3 wblb vdd vss sram_inv16
.ends sram_wdrv

* read column: rbl precharge pfet (pcb active low; 6.72 wide: near threshold at 0.9 V it must
* recharge the extracted ~16 fF read bitline in the precharge phase) and the sense inverter rbl -> dout, its pull-up
* wide (2.52 vs 0.42): at 0.9 V both devices are near threshold around the trip point, and the
* pull-up sets how soon dout rises once rbl falls below it
.subckt sram_rcol pcb rbl dout vdd vss
XPC rbl pcb vdd vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 nf=1
XSP dout rbl vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1
XSN dout rbl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
.ends sram_rcol

.subckt sram8x8 wwl_in0 wwl_in1 wwl_in2 wwl_in3 wwl_in4 wwl_in5 wwl_in6 wwl_in7 rwl_in0 rwl_in1 rwl_in2 rwl_in3 rwl_in4 rwl_in5 rwl_in6 rwl_in7 din0 din1 din2 din3 din4 din5 din6 din7 pcb dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vboost vss
Xarr wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 vdd vss sram8x8_array
XW0 wwl_in0 wwl0 vdd vss sram_wwldrv
XR0 rwl_in0 rwl0 vboost vss sram_rwldrv
XW1 wwl_in1 wwl1 vdd vss sram_wwldrv
XR1 rwl_in1 rwl1 vboost vss sram_rwldrv
XW2 wwl_in2 wwl2 vdd vss sram_wwldrv
XR2 rwl_in2 rwl2 vboost vss sram_rwldrv
XW3 wwl_in3 wwl3 vdd vss sram_wwldrv
XR3 rwl_in3 rwl3 vboost vss sram_rwldrv
XW4 wwl_in4 wwl4 vdd vss sram_wwldrv
XR4 rwl_in4 rwl4 vboost vss sram_rwldrv
XW5 wwl_in5 wwl5 vdd vss sram_wwldrv
XR5 rwl_in5 rwl5 vboost vss sram_rwldrv
XW6 wwl_in6 wwl6 vdd vss sram_wwldrv
XR6 rwl_in6 rwl6 vboost vss sram_rwldrv
XW7 wwl_in7 wwl7 vdd vss sram_wwldrv
XR7 rwl_in7 rwl7 vboost vss sram_rwldrv
XD0 din0 wbl0 wblb0 vdd vss sram_wdrv
XC0 pcb rbl0 dout0 vdd vss sram_rcol
XD1 din1 wbl1 wblb1 vdd vss sram_wdrv
XC1 pcb rbl1 dout1 vdd vss sram_rcol
XD2 din2 wbl2 wblb2 vdd vss sram_wdrv
XC2 pcb rbl2 dout2 vdd vss sram_rcol
XD3 din3 wbl3 wblb3 vdd vss sram_wdrv
XC3 pcb rbl3 dout3 vdd vss sram_rcol
XD4 din4 wbl4 wblb4 vdd vss sram_wdrv
XC4 pcb rbl4 dout4 vdd vss sram_rcol
XD5 din5 wbl5 wblb5 vdd vss sram_wdrv
XC5 pcb rbl5 dout5 vdd vss sram_rcol
XD6 din6 wbl6 wblb6 vdd vss sram_wdrv
XC6 pcb rbl6 dout6 vdd vss sram_rcol
XD7 din7 wbl7 wblb7 vdd vss sram_wdrv
XC7 pcb rbl7 dout7 vdd vss sram_rcol
.ends sram8x8
