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
* Read wordline driver `sram_rwldrv`: a stack of two 6.72/0.15 pfets from vboost.  A level shifter
  in its place sticks at ss/fnsp -40 C (see the sram_rwldrv comment in sram8x8.spice).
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
