# wlboost — design notes

Netlist `cells/wlboost/wlboost.spice`, layout generator `cells/wlboost/wlboost.tcl`, benches
benches `benches/wlboost/`, spec rows `spec/wlboost.tsv`, generated datasheet `doc/wlboost.md`.
A figure here names the commit it was measured on ("on <commit>") where that is recorded, else the
commit that wrote it into these notes ("recorded at <commit>": the run that made it is not recorded).
doc/wlboost.md does not show the present divider (its trim codes are 3/0/1).

## Purpose and target

Regulated read-wordline supply for the 8x8 8T array: vboost = VDD + 0.4 V from the 0.9 V array
supply (0.81 / 0.9 / 0.99 V), within 40 mV at every corner (wlb_err), trimmed once per process.
Pump-regulator scheme: a comparator compares the divided output with a reference and gates the
pump clock.

The target moves with VDD at slope 1 plus a constant 0.4 V.  A pure resistor ratio of VDD
(vboost = 1.444 VDD) is 1.30 V at 0.9 V but 1.17 V at 0.81 V and 1.43 V at 0.99 V: -40/+40 mV,
the whole budget, before any other error.  So the level is built from two inputs:

    x = vboost * Nb / (Nt + Nb)       x-string vboost -> vss: Nt = 18 units,
                                      Nb = 35 fixed + 0..7 trimmed units
    y = (vdd + vr) / 2                two equal strings of 10 units, vdd -> y and vr -> y
    comparator: pump runs while x < y   =>   vboost = (Nt + Nb)/Nb * (vdd + vr)/2

The 0.4 V is then (Nt+Nb)/(2Nb) * vr - (1 - (Nt+Nb)/(2Nb)) * vdd: a fixed fraction of a
temperature-flat Vgs (vr).  It is Vth-based; its process spread is what the trim removes.

## Topology

Five parts, one subcircuit per layout cell plus the capacitors:

- wlb_res: every resistor (reference feed, y network, x-string with trim segments, ring bias).
- wlb_hv (vboost domain, n-well on vboost): comparator, level shifter, hold pfet, reference
  diode XNR.
- wlb_lv (vdd domain): enable inverter, clock gate, ring oscillator with its bias diode XNB,
  clock drivers, start-up latch, trim switches.
- wlb_pump, instantiated twice: XPUMP (regulating stage, clka/clkb) and XPUMPB (start-up stage,
  clka2/clkb2), both vdd -> vboost in parallel.
- XCO output reservoir and XCF feed-forward MIM (vboost -> x).

The DC benches wlb_thr and wlb_offset read the drawn top itself: vboost forced by a bench source,
en = 0 (clock stopped), the divider, reference, trim switches and comparator as drawn.

### Divider, reference and 3-bit trim

- Resistor unit: one device, `res_xhigh_po_0p35 L=10` (73.5 kohm), body vss.  Every ratio is a
  count of identical units, so the sheet-resistance corner and the resistor's temperature
  coefficient cancel (unit measured 73.54 / 73.54 / 73.50 kohm at -40 / 27 / 125 C, recorded at
  2436baf).
- Reference: vr is the Vgs of the diode-connected nfet_01v8 XNR (W 0.42, L 12), fed from vboost
  through 16 units (1.18 Mohm, ~0.4 uA).  That bias sits near the device's zero-temperature-
  coefficient current: on the W 1 / L 1 device, Vgs at 10 uA/(W/L) is 0.895 / 0.885 / 0.870 V
  at -40 / 27 / 125 C, about 0.15 mV/K, against ~1 mV/K at low current (recorded at 2436baf).
- Equal vdd/vr weights in y, chosen by simulation: the ideal slope (Nt+Nb)/(2Nb) = 0.71..0.76
  on vdd is not the whole slope, because vr rises with vboost (its bias is (vboost - vr)/R) and
  the resistors have a voltage coefficient to the substrate.  In a sweep with an ideal
  comparator (tt, Nt 18, x-string bottom 33 units) equal weights kept the threshold at 0.81 /
  0.99 V within +-6 mV of its 0.9 V value; a 2:1 weighting gave slope 1.2 (+-18 mV).  The same sweep moved the
  threshold by <= 12 mV from -40 to 125 C at 0.81 V and <= 2 mV at 0.99 V (sweep recorded at 6d8c1b6).
- Trim: the lowest 7 units of the x-string bottom are segments of 1, 2 and 4 units (XS0, XS1,
  XS2), each shorted by an nfet_01v8 (XW0..XW2, W 2, L 0.15, source at the low end, gate trimK
  at vdd level; the segment nodes stay below ~0.15 V, so the switch has >= 0.6 V of gate drive).
  Code up = more units shorted = smaller Nb = higher level: code 0 is Nb 42, code 7 is Nb 35.
  Each step removes whole identical units, so the level is strictly monotonic at any corner
  (wlb_mono).  The ideal step is Nt/(Nb(Nt+Nb)) of the level, 0.71 % (code 0->1) to 0.97 %
  (code 6->7), about 9..13 mV at 1.3 V; the residual error after trim is at most half a step.
- Why 35 fixed bottom units: the closed loop adds a positive offset to the static threshold
  (dyn_mV +16..+21 mV at the tt, ss and snfp nom_27 corners: full form on d62c01c, 33 units).
  With 33 units those processes trim to code 0, an edge code, and their hot / high-supply corners
  sit high (wlb_reg, schematic, on d62c01c: snfp_min_125 +43.9, snfp_max_125 +44.2, ss_max_125
  +34.1 mV).  Two more units lower the level by about two steps: with 35 units the ci3 codes are
  tt 2, ss 1, ff 4, none at an edge (trimsel edge_code 0; short form on 56dd6dd), and the full
  form's worst error is +32.4 mV (recorded at fa85767).
- Process spread before trim: the static threshold at code 3, 0.9 V, 27 C differs by about
  +-20 mV between ss and ff (measured with 33 bottom units, recorded at 2436baf); the trim range
  covers it.

Trim procedure (as a tester trims a die): at 27 C and 0.9 V, per process, take the code whose
regulated level is closest to 1.30 V and hold it over supply and temperature.  In the flow:
`wlb_trim` at <proc>_nom_27 -> `wlb_trimsel` writes `build/results/wlboost_trim/<proc>.code`
-> `wlb_reg` / `wlb_pex_reg` at every corner of that process read it.  The selection uses
level_codeN (static threshold of code N, wlb_thr.spice) + dyn_mV (closed loop at code 4,
pre-charged start, wlb_dyn.spice: mean level minus its static threshold, i.e. ripple asymmetry,
comparator delay and systematic offset).

With 33 bottom units (otherwise the present divider and reference), trimmed at <proc>_nom_27
(tt code 2, ss code 0), the static threshold alone stayed within -11.7..+7.8 mV of VDD + 0.4 V
over 0.81..0.99 V and -40..125 C (tt -8.0..+7.8, ss -11.7..+2.7; ss_max_125 not run; recorded at
2436baf): the
reference/divider scheme tracks the target; the rest of the budget goes to the loop and to
mismatch.

### Comparator (wlb_comp, in wlb_hv)

- Supplied from vboost: its inputs sit at ~0.85-0.9 V, too high for a 0.81 V supply.
- nfet_01v8_lvt input pair XM1/XM2 (W 4, L 1), pfet_01v8_lvt mirror XM3/XM4 (W 4, L 1), tail XMT
  nfet_01v8 (W 0.42, L 6) and second-stage sink XM6 nfet_01v8 (W 0.84, L 6), both mirrored from
  XNR (gate vr; 2:1 and 4:1 in W/L), second stage one pfet_01v8_lvt XM5 (W 0.84, L 0.35: a small
  gate on the first stage's output), then two inverters on vboost.  Output cmpo high = pump on
  (x < y).
- XM6 sinks twice the tail current: with 1:1 (W 0.42) the lvt XM5 at snfp 125 C, 0.81 V leaked more
  than XM6 sank, o2 stayed high and the pump never stopped (vboost +200 mV; scratch run on the
  wlboost netlist with a pulsed 4.8 uA load standing in for the array).  A std-Vt XM5 never turned
  on at ss -40 C 0.81 V.
- y held at high frequency by the MOS capacitor XCY (nfet_01v8 W 5, L 10, about 0.4 pF, in wlb_hv).
  Without it y (368 kohm of source resistance) followed vboost through the comparator's input-pair
  coupling while the pump stepped it: +35 mV of y in one burst at fnsp 125 C, so both inputs moved
  together and the pump stopped one or two pump cycles late (bursts of 3 pump-clock cycles,
  ripple 50 mV there; with XCY 1-2 cycles).
- L 6 on XMT/XM6 keeps the block's own load on vboost small, which is what the pump must beat at
  0.81 V cold: at ss_min_m40 in regulation, comparator + wlb_hv take 0.81 uA and wlb_res
  (reference, divider, ring bias) 0.74 uA.  With L 2 the comparator alone takes 2.7 uA of a
  3.5 uA own load (ss, -40 C, vboost held at 1.21 V; these figures recorded at 2436baf).
- XCF (MIM 10 x 10 um, vboost -> x) feeds ripple forward to x: x sees about 0.9 Mohm (Nt || Nb)
  and carries about 50 fF extracted, a ~45 ns lag otherwise.

### Enable and hold

While en = 0 the lvt pfet XPD (W 4, L 0.35) holds vboost at vdd; when en = 1 its gate is
level-shifted to vboost (wlb_ls), so it cannot conduct back.  At enable vboost = vdd, x < y, the
comparator output is high and the pump starts.

### Clock: gate, ring, drivers, start-up stage (wlb_lv)

- run = en AND cmpo (XGA/XGI).
- Ring oscillator wlb_osc on vdd: NAND(run, r4) + 4 current-starved inverters (wlb_sinv: lvt
  pfet W 1 L 0.35, nfet_01v8 W 1 L 0.15), both edges starved: pull-down XMS nfet_01v8_lvt W 4 L 2
  mirroring the lvt diode XNB (W 1, L 2, 4:1), pull-up XMSP pfet_01v8_lvt W 4 L 2 mirroring the
  pfet diode XPB, which XNPB feeds with a 1:1 copy of the ring-bias current.  Stopped (run = 0):
  r4 = 1, ck = 0.
- Ring bias: 32 units (2.35 Mohm) from vboost into XNB, ~0.35 uA in regulation, so the frequency
  follows a bias current rather than the nfet drive at 0.81 V.
- Both edges starved because a ring starved on the falling edge only settles, at ff 125 C, into
  a small-swing oscillation near vdd (ring nodes 0.6..0.95 V, ck 0..0.46 V) that never toggles
  the drivers: no pump clock, and vboost sinks below vdd.  Starved on both edges, with the
  low-Vt drivers below, the clock keeps full swing from ss -40 C to ff 125 C (schematic).
- The ring output is gated by run a second time (XB1 -> NAND(ckr, run) XB2 -> XB3), so an edge
  already in the ring when the comparator turns off does not reach the pump: one pump edge less
  per comparator cycle at hot corners (tt_max_125, schematic, 33 bottom units: ripple 24.0 mV
  with the gate, 39.9 mV without; recorded at 2436baf).
- Clock drivers wlb_dinv, low-Vt nfet and pfet: XD0 (3/6) -> XD3 (12/24) = clka;
  XD0 -> XD1 (3/6) -> XD2 (12/24) = clkb.  Low-Vt because std-Vt drivers at ss, -40 C, 0.81 V
  cannot swing the pump capacitors (clka stuck high with the ring running).
- Start-up stage: latch XL1/XL2 sets st = 1 at enable and clears it the first time the
  comparator turns the pump off (cmpo = 0); it stays 0 until en falls.  While st = 1,
  NAND(ck, stx) / NAND(ckn, stx) and drivers XD4/XD5 (12/24) clock XPUMPB as well.
- Burst timer: stx = st OR (dt high).  While the pump runs (run = 1), dt charges through 16
  resistor units (1.18 Mohm, XRT in wlb_res) into the MOS capacitor XCT (nfet_01v8 W 3 L 5); when
  the pump stops, XRT's nfet (gate nrun) empties it.  A burst longer than about 0.1 us, when the
  regulating stage alone does not bring vboost up, runs XPUMPB too.  At ss -40 C 0.81 V on the
  array's read load the regulating stage alone could not hold the level: after the start-up
  latch cleared, vboost fell from -15 mV to -79 mV and kept falling (the array load deck, scratch).
  The bursts at the fast corners last 10-25 ns, so the timer never runs the second stage there
  and their charge per burst is the regulating stage's alone.
- All vdd-domain logic uses pfet_01v8_lvt at L 0.35: at 0.81 V, ss, -40 C, pfet_01v8 L 0.15
  conducts only ~0.2 uA/um, the lvt pfet at L 0.35 ~8 uA/um.  (cp4's ring is designed for 1.8 V
  and is not reused.)

### Pump stage

One `cp_stage` of cp4, instantiated from `cells/cp4/cp_stage.spice` with per-instance sizes
(never copied).  In the cross-coupled stage every switch has |Vgs| = VDD.  At |Vgs| = 0.81 V
(W 1, L 0.15): nfet_01v8 12.7 uA (tt 27 C), 3.6 uA (ss -40 C); pfet_01v8 5.4 uA (tt 27 C),
0.2 uA (ss -40 C) (recorded at 6d8c1b6).  The stage is thin-oxide nfet_01v8/pfet_01v8 as cp4's; so at ss cold the
pfets set the delivered current.

## Sizes and why

| item | value |
|---|---|
| pump stages | cp_stage wn 6, wp 60, L 0.15; start-up stage XPUMPB MIM 24 x 24 um per branch (~1.2 pF), regulating stage XPUMP 19 x 19 um (~0.7 pF) |
| output reservoir XCO | cap_mim_m3_1 45 x 30 um x 14 (~38 pF) |
| feed-forward XCF | cap_mim_m3_1 10 x 10 um |
| resistor unit | res_xhigh_po_0p35 L 10 um, 73.5 kohm; 128 units in all |
| x string | 18 top / 35 + (1, 2, 4 trimmed) bottom |
| reference / ring bias | 16 units -> XNR (W 0.42 L 12); 32 units -> XNB (lvt, W 1 L 2) |
| comparator | input pair lvt 4/1, mirror lvt 4/1, XM5 lvt 0.84/0.35, tail 0.42/6, sink XM6 0.84/6 |
| y capacitor XCY | nfet_01v8 W 5 L 10 (MOS, about 0.4 pF) |
| burst timer | 16 units into nfet_01v8 W 3 L 5 (MOS), reset nfet 0.42/0.15 |
| load (benches) | the 8x8 array of cells/sram8x8: periphery and array, rows read in turn (benches/wlboost/wlb.tcl) |

- Stage sizes, from the stage alone with ideal square clocks (amplitude vdd), ss, -40 C,
  0.81 V, output held at 1.21 V, at 33 MHz with 30 x 30 um caps, current delivered:
  wn 12 / wp 30 3.98 uA, wn 12 / wp 60 4.96, wn 6 / wp 60 5.41, wn 6 / wp 90 5.42,
  wn 24 / wp 30 3.22 uA.  pfet L 0.25 / 0.35 instead of 0.15: 0.65 / 0.19 uA.  With
  wn 12 / wp 30, 20 x 20 um: 1.11 / 1.52 / 2.03 uA at 10 / 20 / 50 MHz.  So wide pfets (no gain
  beyond 60 um), a narrow nfet, minimum L and flying-cap area help; frequency helps little
  (these currents recorded at c6ec36e).
- Two stages because one stage cannot meet both ends: start-up from vdd needs about
  0.4 V x C_out in under 2 us at ss cold, while in regulation at fast/hot corners the ripple is
  at least one full pump edge.  One stage with 30 x 30 caps and a 25 pF output gave ss_min_m40
  +2.6 mV but ff_max_125 ripple 51 mV; 26 x 26 caps with 38 pF gave ff_max_125 ripple 27.8 mV
  but ss_min_m40 -83.6 mV (start-up too slow; these four figures recorded at 2436baf).  So both
  stages deliver the start-up charge and one regulates; the burst timer adds the second stage to
  any long burst (the weak corners).

## Layout (cells/wlboost/wlboost.tcl)

- wlb_pump, wlb_pumpr: cp4's stage generator (cells/cp4/cp4_stage.tcl) with the wlb_* sizes (the
  same switch cell; the flying caps 24 x 24 and 19 x 19 um).  Its
  cp::fetdev reports the middle 1 um of a long gate pad as the stub landing, which the long
  gates here (L 2..12 um) need for met1.3b.
- wlb_hv: cp4's netlist-driven cp::logic_cell.
- wlb_lv: cp::compose of two logic cells, the ring with its bias diode (wlb_lv_ring) and the
  rest (wlb_lv_ctl).  The ring is its own small cell because the starved ring nodes are
  sensitive to wiring C: drawn inside the ~110 um wide vdd-domain cell they carried 12-23 fF
  (a few fF in the schematic; recorded at 6d8c1b6) and the extracted ring did not run.
- wlb_res: all 128 units in one row at a 2 um pitch, routed from the netlist (zig-zag strings,
  left-edge packed m2 tracks above and below the row, m3 risers).
- wlboost: XCF, wlb_hv, wlb_res, wlb_lv, XPUMP (wlb_pumpr) and XPUMPB (wlb_pump) in one row, then the output MIM
  column, which sets the height.  wlb_hv sits next to wlb_res to keep x short (x carries about
  50 fF extracted this way, 112 fF with the two cells apart; recorded at 2436baf).  One m3 column per pin rises to
  one m4 bus per net (vboost is the lowest bus); the ports are m4 labels at the buses' left ends.
- Size: doc/wlboost.md (wlb_layout); wlboost 791.7 x 567.2 um on the working tree that added
  wlb_pumpr.
- Checked: DRC 0 on every cell (wlb_drc, drc(full)); LVS unique match, pins matched, 0 property
  errors on wlboost, wlb_pump, wlb_hv, wlb_lv and wlb_res (wlb_lvs*; the CI run on 94aa4ad, with the
  port order held).

## The bench load and the settled window

The regulation benches (wlb_reg and wlb_trim's closed loop at <process>_nom_27) load vboost with
the 8x8 array of cells/sram8x8 itself: its read-wordline drivers, periphery and array,
the checkerboard written, then every row read in turn with the pattern test's read timing
(benches/sram/sramstim.tcl: TPRE 4.7 ns, TREAD 5.7 ns, 11.4 ns a read), boost on.  The current into
the array's vboost pin (iload_uA) is 2.9 uA at ss -40 C 0.81 V to 5.6 uA at ff 125 C 0.99 V (one
read wordline charged every 11.4 ns; measured with vboost an ideal source on the array alone,
scratch).  The read-wordline driver (cells/sram8x8, sram_rwldrv) is all on vboost: an idle row's
stacked pfets see Vgs = 0, where the earlier driver (its gates at VDD, Vgs = -0.4 V) drew 0.9 uA
(tt 125 C) to 2.2 uA (snfp 125 C) per idle row from vboost (DC, one driver, scratch).

Each figure comes from a settled window: the run's last 10 relaxation cycles (a cycle from one
rise of the comparator output to the next), settled when the means of its two halves agree within
2 mV; otherwise the run is made again twice as long (3 then 6 us from enable; 2 then 4 us for the
trim's pre-charged loop), and an ERROR if still not settled.  wlb_err is the worst instant of that
window (ripple and drift included), err_mean_mV its mean.

## Levers of the loop and what set them

Measured on the array-load deck at the extreme corners (scratch runs on the working tree while the
design was changed; the figures of the present netlist are the CI and sign-off runs):
- fnsp 125 C 0.99 V is the fast end: the ring runs at 5.5 ns (ss -40 C 0.81 V: 33 ns), so pump edges
  arrive faster than the comparator turns the clock off.  Bursts of 3 pump-clock cycles gave
  50 mV of ripple.  The comparator's y capacitor (above) cut the turn-off delay to 5-8 ns and the
  bursts to 1-2 cycles; a 4x tail current gained nothing more (the delay was y following vboost,
  not the bias).
- The charge of one pump edge sets what is left: with the regulating stage at 24 x 24 um the
  array-load run at fnsp_max_125 (code 5) gave ripple 37.1 mV and a worst instant of +39.4 mV
  (mean +21.8 mV).  The regulating stage is 19 x 19 um now (wlb_rcw/wlb_rcl); the start-up stage
  keeps 24 x 24.
- ss -40 C 0.81 V is the weak end: the thin-oxide switches are near threshold and the pump's
  open-circuit level there is only about 1.32 V (two stages together settled 20 mV below target on
  the array load with the earlier, 4x-biased comparator); the regulating stage alone could not hold
  the level after the start-up latch cleared.  The burst timer runs the second stage in any burst
  longer than about 0.1 us, so the weak corners get both stages and the fast corners one.
- The reservoir (XCO, ~38 pF) and the feed-forward XCF are unchanged: a larger reservoir would cut
  the ripple in proportion but slow the start-up at ss cold, already near the 5 us limit of
  wlb_tsettle.

## Measured figures

The CI and sign-off runs of the present netlist are in doc/wlboost.md (generated) and
doc/signoff_wlboost.md; spec/open.tsv lists what is not met.  The report doc/signoff_wlboost.md on
255a643 is of an earlier design (the bench load was one pfet and a model of the idle rows, the
comparator had no y capacitor, no burst timer, one pump cell size) and no longer counts.

- wlb_offset, tt_mm_nom_27, code 4: the comparator's input offset and the static level's spread
  from all mismatch, on the drawn top (40 seeds in the sign-off form).

## Known limits and open points (spec/open.tsv)

- `make signoff BLOCK=wlboost` has not been run on this design (each regulation run takes 3-6 us of
  the whole array and the cell: 10-30 min of one core on a loaded machine).
- ss_min_m40 on the 8x8 array: the two stages together level off 60 mV below the target (1.150 V
  at 8 us from enable, wlb_reg on the working tree of this design, code 2), so the comparator
  never turns the pump off and the run has no settled window.  The regulating stage's 19 x 19 um
  caps cost start-up strength there; with 24 x 24 um (and the earlier comparator) the level reached
  -15 mV at 3.3 us but fnsp_max_125 rippled 37 mV.  Both ends need a stronger pump at ss cold
  without more charge per edge at the fast corners (for example a larger start-up stage only).
- The extracted top does not hold the level on the 8x8 array: started at code 4's static level at
  tt_nom_27 it gave 1 rise of the comparator output in 2 us (wlb.tcl's closed loop on the extracted
  netlist, a run on the working tree), and with a pulsed 4.3 uA load standing in for the array it
  rose only to -209 mV at 2 us from enable, where the schematic settles in 0.6 us (scratch).  The
  post-layout bench wlb_pex_reg therefore still loads it with the earlier one-pfet model
  (benches/wlboost/wlb_reg_bench.spice, wl_load.spice); there too it has not reached the level in
  3 us at ci3 (-97 to -118 mV, still rising: spec/open.tsv).  The extracted ring is slower than the
  schematic's, and the regulating stage's smaller flying caps slow the start-up further.
- ss_min_m40 is not in wlb_pex_err's sign-off set (ci5): spec/open.tsv, pex_wlb_ss_min_m40.
- Mismatch: a per-process trim leaves the static level's mismatch in the error budget; a per-die
  trim at 27 C removes its static part (doc/wlboost.md, Error budget).
