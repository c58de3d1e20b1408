# sram8x8 on the tile: the extracted array and its periphery

The post-layout pattern test `sram_pex_pattern` simulates the sram8x8 cell exactly as the tile
draws it (`cells/tile/tile.tcl`: the periphery cells, the local m4 bus and the array), extracted
whole (C only, `flow/pex.tcl tile sram8x8`, bench `tile_pex_sram`).  The extracted subcircuit lists
its ports in Magic's order; `benches/sram/sramtest.tcl -net tile` connects them by name and checks
the set.

## Local bus
* Track order interleaved per index: rwl_k wbl_k rbl_k wblb_k wwl_k, so no two nets that switch in
  the same phase are neighbours (in a read the write nets are static, in a write the read nets).
  With the read bitlines on adjacent tracks (order rbl0..7, rwl0..7, ...) each read bitline couples
  7.5 fF of its 47 fF to each neighbour (recorded at d48a809): in a checkerboard a held 0 column sits
  between two discharging columns and droops ~0.3 V (2 x 7.5/47 x ~1 V), faster and fully with the
  boosted wordline, so a stored 0 reads as 1 with the boost on.  Interleaved, a read bitline's neighbours are
  wbl_k/wblb_k (9-11 fF, static during reads) and there is no rbl-rbl term.
* Single-pin ports (dout, din) rise at their pin (`tl::assemble -direct 1`): a port track run to the
  cell's left edge puts 124-148 fF on dout (recorded at 1399f3f).

Extracted C per net (build/pex/tile/sram8x8_pex.spice, total C, bench tile_pex_sram; recorded at
1399f3f, the run that made it is not recorded):

| net | C (fF) |
|---|---|
| write wordlines wwl0..7 (`XWWk/wwl`) | 103 .. 149 |
| read wordlines rwl0..7 (`XRHk/rwl`) | 80 .. 117 |
| write bitlines wbl / wblb | 56 .. 84 / 67 .. 90 |
| read bitlines rbl0..7 (`XRCk/rbl`) | 52 .. 65 |
| dout0..7 / din0..7 | 24 / 20 |
| pcb (precharge) | 251 |

## Periphery
Timing and coupling figures of this section were recorded at d48a809 (the run that made them is not
recorded).
* Write wordline driver `sram_wwldrv`: four stages, sram_inv4 then three sram_inv16 (stage 2 is
  sram_inv16 because its rising output, pfet-limited, is the slowest stage: wwl_in 50 % -> wwl
  50 % takes 3.0 ns at tt on the extracted wwl0 of 149 fF, 3.9 ns with an sram_inv4 there); the
  cell flips ~1.2 ns after wwl 50 %.
* Read wordline driver `sram_rwldrv` (ports in rwl vboost vss): every device on vboost.  An input
  inverter (pfet XPH 6.72/0.20, nfet XNH 3.36/0.15) makes xh = !in swinging 0..vboost; xh drives
  the output inverter, a stack of two 6.72/0.15 pfets from vboost over a 3.36/0.15 nfet.  An idle
  row (in = 0) has xh at vboost, so its stacked pfets see Vgs = 0 and draw leakage only from the
  boost rail (sram_read's rwl_idle_leak_nA).  In a read (in = VDD) XPH sees Vgs = -0.4 V against
  XNH's full VDD of gate drive and xh stays near vss: that inverter is the level shift, and XPH's
  current is the selected row's draw from vboost.  A cross-coupled level shifter in its place
  stuck at ss/fnsp -40 C (see the sram_rwldrv comment in sram8x8.spice).  Every device sees at
  most vboost (<= 1.39 V).  On the tile the driver is one cell, tile_rwhi (cells/tile/tile.tcl),
  drawn with vboost as its "vdd": its n-well and pull-ups on vboost.
* Turn-off: the pattern test (benches/sram/sramstim.tcl) drops rwl_in 0.1 ns after the sample and
  starts the next precharge 0.9 ns after it, so rwl has 0.775 ns from rwl_in's falling 50 % to come
  down.  Turn-off is XPH charging xh (the output stage's gates, about 17 um of gate) until XN wins
  over the stack.  Bench `sram_rwldrv` measures it into one row: 8 bitcell8t read ports and a
  lumped bench capacitor of the largest extracted read wordline (tile_pex_sram with this driver:
  XRH1/rwl 110.4 fF, rows 81-110 fF, coupling taken to ground), spec rows sram_rwl_ton,
  sram_rwl_toff and sram_rwl_isel (report only; the datasheet generator flow/datasheet_sram.tcl sets
  toff beside the 0.775 ns).  With XPH 6.72/0.20, all 45 corners: toff at most 0.630 ns
  (fnsp_min_m40; ss_min_m40 0.558 ns), ton at most 2.569 ns and rwl at 0.6 V at most 2.556 ns after
  rwl_in (ss_min_m40), the draw of the row being read at most 0.569 uA (snfp_max_125; 0.441 uA at
  ff_max_125, below 0.01 uA at 27 C and below).  The same deck with the earlier XPH 0.42/0.15:
  toff 3.366 ns at fnsp_min_m40 and over 0.775 ns at 36 of 45 corners, draw up to 1.159 uA
  (snfp_max_125), ton at most 2.426 ns (ss_min_m40).
* Why XPH is wide and at L 0.20: in these models the pfet_01v8's |Vt| drops steeply at L 0.15 and at
  the narrowest W. A pfet's read draw is its current at Vgs = -0.4 V, highest at hot fast-pfet
  corners; its turn-off drive is its current at Vgs = -vboost, lowest at cold slow-pfet corners. One
  device, DC (a one-transistor deck, not a flow bench), Vds = -vboost/2 for the drive and -vboost
  for the draw: 0.42/0.15 drives 4.33 uA at fnsp_min_m40 and draws 0.797 uA at ff_max_125; 0.84/0.15
  13.0 uA and 3.60 uA; 6.72/0.20 37.1 uA and 0.441 uA; 6.72/0.25 12.2 uA and 0.031 uA. So a wider
  pfet at L 0.15 buys turn-off with draw, while at L 0.20 the width buys drive at about half the
  draw of the 0.42/0.15. The cost: tile_rwhi 1.8 um wider (XPH drawn as two 3.36 fingers), sram8x8
  on the tile and so the tile 14.3 um wider (tile_layout, against the same layout with XPH
  0.42/0.15), and XPH's gate 1.34 um^2 instead of 0.063 um^2 on each rwl_in (by hand, about 11 fF
  more at 8.4 fF/um^2).
* Alternatives measured on the sram_rwldrv deck (8 read ports + 108.74 fF lumped: the largest rwl of
  the extraction before this driver; vboost = VDD + 0.4 V).  Each cell: ton / toff in ns with the
  wire C, in brackets without it; "no edge": rwl did not cross 50 % of vboost.  The draw is the
  selected row's at ff_max_125 (DC, rwl_in at VDD).

| driver | tt_nom_27 | ss_nom_27 | ss_min_m40 | fnsp_min_m40 | ff_max_125 | draw ff_max_125 (uA) |
|---|---|---|---|---|---|---|
| XPH 0.42/0.15 (earlier) | 0.64 / 1.01 (0.22 / 0.76) | 0.82 / 1.34 (0.29 / 1.03) | 2.41 / 2.41 (1.11 / 1.95) | 2.03 / 3.36 (0.51 / 2.75) | 0.34 / 0.61 (0.12 / 0.43) | 0.80 |
| XPH 0.84/0.15 | 0.64 / 0.58 (0.23 / 0.40) | 0.82 / 0.72 (0.29 / 0.50) | 2.42 / 1.22 (1.12 / 0.92) | 2.03 / 1.26 (0.52 / 0.95) | 0.34 / 0.39 (0.12 / 0.25) | 3.59 |
| XPH 1.26/0.15 | 0.64 / 0.44 (0.23 / 0.28) | 0.82 / 0.53 (0.30 / 0.35) | 2.43 / 0.89 (1.13 / 0.65) | 2.04 / 0.90 (0.52 / 0.65) | 0.34 / 0.31 (0.12 / 0.19) | 5.41 |
| keeper pfet 0.42/0.15 vboost -> xh, gate rwl (half latch) | 0.68 / 1.01 (0.26 / 0.76) | 0.88 / 1.35 (0.34 / 1.04) | 3.31 / 2.41 (2.54 / 1.97) | 2.09 / 3.38 (0.58 / 2.78) | 0.36 / 0.62 (0.13 / 0.43) | 0.81 |
| keeper 0.84/0.15 | 0.76 / 1.02 (0.32 / 0.77) | 1.00 / 1.35 (0.45 / 1.05) | no edge (no edge) | 2.30 / 3.40 (0.81 / 2.80) | 0.38 / 0.62 (0.14 / 0.44) | 0.85 |
| keeper 1.68/0.15 | 1.16 / 1.03 (0.63 / 0.78) | 1.84 / 1.37 (1.25 / 1.06) | no edge (no edge) | 3.27 / 3.39 (3.90 / 2.85) | 0.44 / 0.62 (0.17 / 0.44) | 0.90 |
| one output pfet 6.72/0.15 (no stack) | 0.32 / 0.74 (0.14 / 0.53) | 0.41 / 0.98 (0.18 / 0.73) | 1.19 / 1.76 (0.68 / 1.40) | 0.77 / 2.44 (0.27 / 1.98) | 0.18 / 0.45 (0.07 / 0.29) | 0.80 |
| one output pfet 4.2/0.15 | 0.42 / 0.63 (0.13 / 0.43) | 0.54 / 0.83 (0.17 / 0.59) | 1.40 / 1.49 (0.62 / 1.16) | 1.09 / 2.05 (0.26 / 1.63) | 0.24 / 0.38 (0.07 / 0.23) | 0.80 |
| output nfet XN 6.72 (pull-down helper on xh) | 0.68 / 1.03 (0.27 / 0.82) | 0.88 / 1.39 (0.35 / 1.13) | 2.66 / 2.63 (1.36 / 2.20) | 2.14 / 3.71 (0.62 / 3.11) | 0.36 / 0.59 (0.14 / 0.44) | 0.80 |
| four inverters: XPH 0.42/0.15 XNH 0.84, then p 0.84 n 0.42, p 3.36 n 1.68, output stage | 0.80 / 0.46 (0.39 / 0.34) | 1.02 / 0.60 (0.50 / 0.46) | 2.70 / 0.95 (1.42 / 0.78) | 2.35 / 0.96 (0.83 / 0.80) | 0.46 / 0.32 (0.24 / 0.22) | 0.98 |
| four inverters: XPH 0.42/0.15 XNH 0.84, then p 0.84 n 0.84, p 4.2 n 1.68, XN 4.2 | 0.86 / 0.40 (0.45 / 0.31) | 1.10 / 0.50 (0.58 / 0.39) | 2.99 / 0.84 (1.70 / 0.70) | 2.47 / 0.96 (0.95 / 0.83) | 0.49 / 0.27 (0.27 / 0.19) | 1.00 |
| XPH 3.36/0.20 | 0.65 / 0.35 | 0.84 / 0.41 | 2.48 / 0.82 | 2.05 / 0.96 | 0.34 / 0.24 | 0.33 |
| XPH 5.04/0.20 | 0.66 / 0.28 | 0.85 / 0.33 | 2.51 / 0.64 | 2.06 / 0.72 | 0.35 / 0.20 | 0.42 |
| **XPH 6.72/0.20 (this driver)** | 0.66 / 0.25 (0.25 / 0.14) | 0.86 / 0.29 (0.33 / 0.16) | 2.55 / 0.56 (1.25 / 0.38) | 2.08 / 0.63 (0.56 / 0.46) | 0.35 / 0.18 (0.13 / 0.09) | 0.44 |
| XPH 8.4/0.20 | 0.67 / 0.23 (0.26 / 0.12) | 0.87 / 0.27 (0.34 / 0.14) | 2.59 / 0.50 (1.29 / 0.33) | 2.09 / 0.55 (0.57 / 0.40) | 0.35 / 0.17 (0.13 / 0.08) | 0.53 |
| XPH 6.72/0.25 | 0.66 / 0.31 | 0.86 / 0.35 | 2.56 / 0.82 | 2.08 / 1.02 | 0.35 / 0.21 | 0.12 |
| XPH 10.08/0.25 | 0.68 / 0.26 (0.27 / 0.14) | 0.88 / 0.30 (0.35 / 0.17) | 2.63 / 0.64 (1.33 / 0.46) | 2.10 / 0.78 (0.58 / 0.59) | 0.36 / 0.18 (0.14 / 0.09) | 0.18 |

  The keeper turns on only once rwl has fallen by |Vtp|, after XN has already started to win, and at
  turn-on XNH must pull xh down against it: no gain in toff, and with a keeper of 0.84 um or
  wider rwl never rises at ss_min_m40. A single output pfet (the stack was there to hold the idle leakage of the earlier Vgs
  = -0.4 V idle state) lowers the load on xh but not enough (toff 1.49-2.44 ns at ss_min_m40 and
  fnsp_min_m40) and leaks 8-15x more per idle row at ff_max_125 (0.18-0.36 uA against 0.024 uA with
  the stack). A wider XN loads xh more than it helps. A buffered chain of four inverters keeps XPH's
  load small but adds two stage delays each way (toff 0.96 ns at fnsp_min_m40, ton up to 3.0 ns).
  XPH 8.4/0.20 has more toff margin (0.55 ns at fnsp_min_m40) for 20 % more draw and a wider cell;
  XPH 6.72/0.20 is drawn as two 3.36 fingers, as the stack's pfets are. The output stage is
  unchanged, so the boost-off turn-on is as before; the boost-off turn-off (vboost = VDD, 108.74 fF,
  tt_nom_27) is 2.31 ns against 4.48 ns with XPH 0.42/0.15.
* Precharge: the pcb rising edge at the end of precharge couples the read bitlines up to
  1.04-1.05 V (rbl to pcb 5.8 fF of 47 fF, plus the 6.72 um precharge pfet's overlap).

## Bench windows (benches/sram/sramtest.tcl)
Derived at ss from the extracted C above (recorded at d48a809); the derivation is in the bench header.  They are the
bench's operating timing, not a spec limit, and the same for sram_pattern, sram_mc and
sram_pex_pattern.

| quantity | value |
|---|---|
| pfet 6.72/0.15, Vgs -0.9, Vds -0.45 (DC, 27 C) | 37 uA tt, 18.8 uA ss (ss/tt 2.0) |
| nfet 3.36/0.15, Vgs 0.9, Vds 0.45 | 119 uA tt, 88 uA ss |
| TWR | 1.5 x 2.0 x (3.0 wwl delay + 1.2 flip, tt simulated) = 12.6 ns |
| TPRE | 1.5 x 65f x 0.9 / 18.8u = 4.7 ns |
| TREAD | 1.5 x (2.0 rwl at ss + 65f x 0.45/21.8u + 0.45 sense) = 5.7 ns |
| TSU, TREC | 0.6, 3.0 ns (wbl 2.2+0.5 ns at ss < wwl delay; TREC is cell-internal) |

A write operation takes 16.2 ns and a read 11.5 ns per boost setting.

## Measured (short form, CI; build/results)
Recorded at 5f2fc34; the run that made these figures is not recorded.  The CI run on 94aa4ad passed
every sram row at its CI corners (sram_pex_pattern at tt_nom_27, the schematic benches at ci3).

| bench | result |
|---|---|
| sram_pex_pattern tt_nom_27 (tile sram8x8 extracted) | fails_on 0, fails_off 64 of 128, worst margin on 445 mV |
| sram_pattern (schematic) tt_nom_27 / ss_min_125 / ff_max_m40 | 0/0, 0/0, 0/0 fails (on/off); margins on 450 / 405 / 495 mV |
| sram_mc short form (4 seeds, ss_mm_nom_27) | mc_fails_on 0, mc_fails_off 0 |
| sram_drc / sram_lvs | 0 errors; LVS match cell and array, 0 property errors |
| tile_drc / tile_lvs / tile_lvs_sram / tile_fill_drc | 0 errors; match, 0 property errors |

Waveforms of the extracted run (tt, row 0, checkerboard): boost on, rbl1 (reading a 1) falls 1.01 ->
0.05 V within 2.8 ns of rwl_in and dout1 reaches 0.9 V; rbl0 (holding a 0) stays at 0.98 V.  Boost
off: all 64 failing bits are reads of a 1 with dout = 0.00 V: the read wordline, driven from
vboost = 0.9 V through the 2-pfet stack of sram_rwldrv, rises only 0.08 -> 0.76 V in 5.7 ns (rwl0
99 fF), so the read access device barely conducts (rbl 1.01 -> 0.97 V).  Boost off is reported only
(spec sram_pat_off); the schematic passes boost off at all ci3 corners.

Run times in CI (two jobs; recorded at 1399f3f, the run is not recorded): sram_pattern 208-249 s,
sram_pex_pattern 377 s, sram_mc short 467 s.

## Open (issue 21)
* The extracted pattern test fails reads of a 1 at ss (spec/open.tsv, row sram_pex_pat):
  ss_nom_27 (the Monte Carlo condition of the brief, use case 3, 0.9 V ss, without mismatch) and
  ss_min_125 (the figures: spec/open.tsv).  The read window is
  derived at ss with a 1.5x factor, so that derivation is not conservative somewhere (rwl rise,
  sense delay or a column's bus C); CI runs sram_pex_pattern at tt only, where it passes.
* Boost-off reads on the extracted tile: the read-wordline pull-up (two stacked 6.72 pfets from
  vboost) is too weak for 80-117 fF at vboost = 0.9 V; a wider stack is the candidate.
* dout-pcb coupling (9.9 fF of 24 fF, recorded at 1399f3f) kicks dout by ~0.3 V at the pcb edges; it
  recovers well before the sample with these windows.
* doc/sram_mc.md (the 40-seed run, read window 5.7 ns) drives the read wordline from an ideal
  VDD + 0.4 V, and its dout margin saturates at 0.450 V for every seed, so it says nothing of margin.
* The planted bitcell fault is in the layout (sram_rd_lay, doc/faults.md): the schematic pattern
  test does not see read-port or write-ratio mis-sizes.
