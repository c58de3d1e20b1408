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

wlb_refdiv (wlb_res + XNR + XNB + trim switches, the same devices as in the top) exists for the
DC benches wlb_thr and wlb_offset, which force vboost.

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
- nfet_01v8_lvt input pair XM1/XM2 (W 4, L 1), pfet_01v8_lvt mirror XM3/XM4 (W 2, L 1), tail XMT
  and second-stage sink XM6 nfet_01v8 (W 0.42, L 6) mirrored from XNR (gate vr, 2:1 in W/L),
  second stage one pfet_01v8_lvt XM5 (W 2, L 0.5, for speed), then two inverters on vboost.
  Output cmpo high = pump on (x < y).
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
  NAND(ck, st) / NAND(ckn, st) and drivers XD4/XD5 (12/24) clock XPUMPB as well.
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
| pump stage (x2) | cp_stage wn 6, wp 60, L 0.15, MIM 24 x 24 um per branch (~1.2 pF) |
| output reservoir XCO | cap_mim_m3_1 45 x 30 um x 14 (~38 pF) |
| feed-forward XCF | cap_mim_m3_1 10 x 10 um |
| resistor unit | res_xhigh_po_0p35 L 10 um, 73.5 kohm; 128 units in all |
| x string | 18 top / 35 + (1, 2, 4 trimmed) bottom |
| reference / ring bias | 16 units -> XNR (W 0.42 L 12); 32 units -> XNB (lvt, W 1 L 2) |
| load (bench, wl_load.spice) | 8 read-port nfet_01v8 gates W 0.42 L 0.15 + 8 x (40 ohm, 3 fF) wire, pfet driver W 2 L 0.15; 7 unselected rows as off drivers (leakage) + 168 fF |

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
  stages deliver the start-up charge and one regulates.

## Layout (cells/wlboost/wlboost.tcl)

- wlb_pump: cp4's stage generator (cells/cp4/cp4_stage.tcl) with the wlb_* sizes.  Its
  cp::fetdev reports the middle 1 um of a long gate pad as the stub landing, which the long
  gates here (L 2..12 um) need for met1.3b.
- wlb_hv: cp4's netlist-driven cp::logic_cell.
- wlb_lv: cp::compose of two logic cells, the ring with its bias diode (wlb_lv_ring) and the
  rest (wlb_lv_ctl).  The ring is its own small cell because the starved ring nodes are
  sensitive to wiring C: drawn inside the ~110 um wide vdd-domain cell they carried 12-23 fF
  (a few fF in the schematic; recorded at 6d8c1b6) and the extracted ring did not run.
- wlb_res: all 128 units in one row at a 2 um pitch, routed from the netlist (zig-zag strings,
  left-edge packed m2 tracks above and below the row, m3 risers).
- wlboost: XCF, wlb_hv, wlb_res, wlb_lv, XPUMP and XPUMPB in one row, then the output MIM
  column, which sets the height.  wlb_hv sits next to wlb_res to keep x short (x carries about
  50 fF extracted this way, 112 fF with the two cells apart; recorded at 2436baf).  One m3 column per pin rises to
  one m4 bus per net (vboost is the lowest bus); the ports are m4 labels at the buses' left ends.
- Size (wlb_layout, recorded at 2436baf): wlboost 760.9 x 548.8 um; wlb_res 264.7 x 28.0, wlb_lv 195.9 x 104.2,
  wlb_pump 55.5 x 111.4, wlb_hv 67.2 x 61.4 um.
- Checked: DRC 0 on every cell (wlb_drc, drc(full)); LVS unique match, pins matched, 0 property
  errors on wlboost, wlb_pump, wlb_hv, wlb_lv and wlb_res (wlb_lvs*; the CI run on 94aa4ad, with the
  port order held).

## Measured figures (present netlist unless stated)

wlb_reg: en at 0.2 us, wordline switched on at 2 us; level = mean of vboost over 2.2..3 us,
err = level - (vdd + 0.4 V), ripple = max - min there, tsettle from en until vboost stays within
40 mV of the level, drift = mean over 2.6..3 us minus mean over 2.2..2.6 us (non-zero = not
settled).  wlb_pex_reg is the same bench on the C-only extraction of the whole top (extraction
typ), with the schematic's per-process codes.

Short form (ci3), codes from wlb_trimsel tt 2 / ss 1 / ff 4.  The err, ripple and tsettle columns
are the short form on 56dd6dd (check_spec passed the 11 rows it checked); the pex columns are of
`make test` on fdff9c2 (below).  The CI run on 94aa4ad passed every wlboost row at these corners:

| corner | err mV | ripple mV | tsettle us | pex err mV | pex ripple mV | pex drift mV |
|---|---|---|---|---|---|---|
| tt_nom_27 | -0.6 | 26.3 | 0.47 | -2.6 | 75.1 | +6.0 |
| ss_min_125 | -3.9 | 22.8 | 0.49 | -15.8 | 108.0 | +47.2 |
| ff_max_m40 | +5.6 | 25.4 | 0.49 | -2.0 | 71.6 | +25.7 |

The pex columns are of `make test` on fdff9c2 (bench wlb_pex_reg, the corners above; the
extracted netlist written in one order by flow/pex.tcl): err -2.577 / -15.771 / -2.048 mV.

- idd (wlb_reg, same three corners) 4.3 / 4.4 / 4.7 uA, measured with 33 bottom units (codes
  tt 0 / ss 0 / ff 2), otherwise the present netlist (recorded at 2436baf).
- wlb_offset, tt_mm_nom_27, code 4, 4 seeds (short form on 56dd6dd): comparator input offset
  sigma 4.77 mV at x (x = 0.68 vboost at code 4); static level sigma 7.34 mV at vboost (all
  mismatch: comparator, divider, reference).  40 seeds (full form, recorded at fa85767): offset
  sigma 6.38 mV.
- Full form, `make signoff BLOCK=wlboost` on 255a643 (doc/signoff_wlboost.md, every figure per
  corner): wlb_err within 40 mV at every corner, worst +32.432 mV at
  snfp_min_125; trim monotonic at every corner; ripple over the 30 mV limit at 6 corners:
  fnsp_max_125 48.076, ss_max_125 39.287, fnsp_nom_125 33.363, ss_max_27 33.029, ss_nom_125
  32.072, tt_max_27 31.549 mV (the OPEN lines of spec/open.tsv).  Post-layout at ci5:
  snfp_nom_27 -42.088 mV against the specification's 40 mV (OPEN), every other ci5 corner met.
  The 40-seed offset in the same run: doc/signoff_wlboost.md, section wlb_offset.

## Known limits and open points (tracked in issue 20 and spec/open.tsv)

- Schematic ripple over 30 mV at the six hot / high-supply / fnsp corners above: it grows with
  pump strength.  Not yet split between the charge per pump edge and the comparator delay.
  Fixes weighed: a smaller flying cap on the regulating stage only (XPUMPB keeps 24 x 24), which
  needs a second pump cell size in wlboost.tcl; or a faster comparator.
- The extracted loop cycles slower and wider than the schematic: post-layout ripple 72-108 mV
  at ci3 (`make test` on fdff9c2; no spec row; above the schematic row's 30 mV limit) and snfp_nom_27 not settled (above).
  - Comparator: extracted, at ff_max_125, about 100 ns from the crossing to the clock stopping,
    i.e. bursts of about 4-6 pump edges; this sets the 70-120 mV post-layout ripple (measured
    with 33 bottom units; the figures of these three points recorded at c6ec36e).  x, y and vr are all high-impedance nodes (vr about 60 fF
    extracted); a lower-impedance divider or a faster comparator are the candidates.
  - Ring: the extracted ring is much slower than the schematic one; its nodes carry 20-60 fF in
    a row-placed logic cell and wider starve devices lengthen the cell, so C grows with W.  An
    unstarved low-Vt ring and a ring bias fed from vdd (8, 4 or 2 units, mirrors L 2 or L 0.5)
    all ran at about 7-13 MHz extracted at ss_min_m40 (and the schematic ones at ~96 MHz).
  - Start-up at ss cold after layout: the ring bias is ~0.1 uA at enable (vboost = vdd), so the
    extracted ring starts at a few MHz; the extracted top at ss_min_m40 reached only 0.88 V
    (-327 mV; scratch, 33 bottom units).  ss_min_m40 is not a wlb_pex_err corner (ci5), but it
    is a real weakness of the layout.
- Mismatch: a per-process trim leaves the static level's mismatch in the error budget (3 x 7.34
  = 22 mV on the 4-seed sigma of 56dd6dd); a per-die trim would remove it.
