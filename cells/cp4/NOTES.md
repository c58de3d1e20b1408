# cp4 design notes

Cells: `cp_stage.spice` (cp_sw / cp_stage / cp_stage_s2), `cp4_core.spice`, `clkreg.spice`
(cp4_clkreg: the regulated clock rail vclk with soft start), `ringosc.spice` (current-starved ring
at the pump clock), `nonoverlap.spice` (NOR pair fed by the other phase's driven clock + four-stage
tapered drivers), `cp_logic.spice`, `cp4.spice` (+ 3 x 30 pF series output cap), `cp4_all.spice`
(include list).  Sizes: `cp4_sizes.spice`, written by `flow/size_pump.tcl` from eq. (1) with the
parasitic C of each pump node, the ring and the phase nets in `cp4_cpar.tsv` (never edited by hand;
`make cpar-loop` closes size -> layout -> extract -> size; doc/hand_analysis.md#eq1).  Figures per corner:
`doc/signoff_cp4.md` (`make signoff BLOCK=cp4`, all 45 corners) and `doc/cp4.md` (datasheet).

## Architecture

```
 en (pad) --RREF--> vr (diode nfet XMR, ~0.88 V at ~10 uA) --RSS/CSS (tau ~0.7 us)--> vref
 vdd --[pass pfet XMP, 40 x the diode XMD]--> vclk (~1.65 V at tt 1.8 V, 80 pF MOS decap)
 vr --> ring bias (starving nfets; pfet bias through XMB0/XMB1)
 vclk powers: ringosc (NAND enable input tied to vclk) -> nonoverlap + clock drivers
 phi1/phi2 (amplitude vclk, at the pump clock) -> cp4_core (stage-1 input vdd) -> vout
```
The levels in the sketch are design values (vclk 1.65 V is the sizing's rail, `flow/size_pump.tcl`;
vr and its current are the reference's operating point).  The clock, the rail and every other
figure per corner: doc/signoff_cp4.md (`make signoff BLOCK=cp4` on 255a643), sections cp4_load and
cp4_vclk.  Figures below marked "recorded at <commit>" were written into these notes at that commit
by a run whose commit is not recorded; those recorded at 9dfd246 predate the eq. (1) sizing of 23cd9b4.

* Ports `cp4 vdd vss en vout`.  en feeds only the regulator's reference resistor (en = 0: no bias,
  vclk = 0, nothing runs); no MOS gate sees the VDD-level en.  The en pin draws the reference
  current, which the benches count in the input power.
* Every clock-path device sits on vclk, so the pump clock amplitude and with it every pump switch's
  |Vgs|/|Vgd| (~ vclk + droop) and every logic device's stress (~ vclk + its node's kick) stays
  below 1.98 V at a 1.98 V supply.

## Overstress budget

The worst device's |V| = vclk (DC, at its corner, supply and load) + the rail's ripple (peak above
the mean: each driver edge takes its charge from the decap, 85-90 mV peak to peak, recorded at 9dfd246) + the kick of that
device's node past the rail (coupling from the neighbouring edges).  The rows hold 1.98 V; the
design goal is 1.95 V at every corner:
* The **ring** is current-starved with short core devices (below): its nodes stay within ~15 mV of
  the rails (recorded at 9dfd246).  A ring of long-channel inverters (L = 0.85 um) couples ~13 % of
  each gate swing into the next node through the channel charge: ~0.2 V past vclk and below vss,
  enough to make the ring the worst device at the high-supply corners; a divide-by-2 of static NAND
  latches kicks its small internal nodes the same way (~0.25 V cold; these three figures recorded at
  9dfd246 from those cells).  So the ring has short core devices and no divider: it runs at the pump
  clock with a ~50 % duty cycle of its own.
* The **clock rail** is regulated (below); what moves it is the reference (vr follows the nfet
  threshold and, through RREF, en), the load and the drop-out at 1.62 V.  `cp4_vclk` measures it
  alone at every corner (rows cp4_vclk_max <= 1.85 V and cp4_vclk_min >= 1.45 V over VDD
  1.71-1.98 V and 60-350 uA); the rail is highest at ss/snfp, -40 C, 1.98 V, light load.
* What remains on top of vclk: the clock drivers' outputs and the non-overlap NOR inputs (the
  driven 4 pF phase nets ringing on their edges) are the worst devices, then the pump switches.
* Integration: every stress run uses method=gear, maximum step 0.05 ns.  At the worst overstress
  corner (ss_max_m40), recorded at 9dfd246 for the sizes of that commit: gear 0.1 / 0.05 / 0.025 ns
  1.915 / 1.920 / 1.927 V, trap 0.05 / 0.025 ns 1.943 / 1.937 V, trap 0.1 ns 3.02 V (trap rings on
  the stiff nodes at that step).  The bench `cp4_integ` repeats the step-halving and method
  comparison at that corner in every run (rows cp4_integ_step, cp4_integ_method; limits and their
  basis: doc/hand_analysis.md#integ); its figures at the sign-off on 255a643: doc/signoff_cp4.md,
  section cp4_integ.

## Ring oscillator (ringosc.spice)

* Five stages (starved NAND with the enable + four starved inverters), core devices 0.42/0.84 um
  at L 0.15, starving devices at L 1 um: nfets W 3 on vr (mirror 1:3 of XMR, ~30 uA), pfets W 6
  from the pfet diode XMB1 (W 2) fed by XMB0 (W 1 on vr).  Each node carries an nfet gate
  capacitor W = L = cp_osc_wc (from size_pump: the slowest clock that meets the sizing's targets;
  the switch gate stress at the highest supply binds).  f ~ Istarve / (5 Cnode Vclk): it follows the
  bias current and the node capacitance, not the rail; the equal starving currents make the rising
  and falling edges equal (duty ~50 %, no divider).
* The ring alone on an ideal 1.65 V rail, biased as in cp4 (bench `cp4_ring_lay`, tt), schematic
  against extracted (flow/pex.tcl cp4 ringosc): the extracted ring runs at ~0.45 x the schematic's
  clock (cells/cp4/cp4_cpar.tsv, rows ring_f, written by `make cpar-loop` at f4bea9d): each ring
  node carries 23-36 fF of wiring and coupling from the netlist-driven cell (cp4_logic.tcl; the same
  table, rows ring), about as much as the designed node
  capacitance, and the starved internal nodes and the layout's junctions add more.  The sizing takes
  that clock for its post-layout targets; a compact ring layout would bring it back toward the
  schematic.
* Power: the ring with its bias ~60 uW at tt 1.65 V, against ~220 uW at tt 1.8 V for a long-channel
  ring with a divider (both recorded at 9dfd246).

## Clock-rail regulator (clkreg.spice)

* Reference: one diode nfet XMR (W/L 1/1) fed from en by RREF (res_xhigh_po), ~10 uA, near its
  zero-temperature-coefficient current: vr ~0.85-0.93 V over process, temperature and VDD (recorded
  at 9dfd246).
* Balanced transconductor: nfet pair XMA (vref) / XMB (fb) on a 20 uA tail (XMT, 2 x XMR); the
  pass-mirror diode XMD carries I_A + I_0 - I_B (XMBM mirrors I_B into the diode's node, XMC sinks
  I_0 = 5 uA), so the pair stays near balance over the whole load and its offset is small:
  vclk = vr (1 + RD1/RD2).  A single-sided pair runs I_A at 1-3 % of its tail at light load: ~0.15 V
  of input offset that grows with temperature and falls with load (vclk = VDD with no load; recorded
  at 9dfd246 from such a pair).
* Pass XMP = 40 x XMD (4/0.5 um each).  No high-impedance node: the slow pole is vclk with its
  80 pF decap (checked by load steps 50 <-> 150 and 150 <-> 350 uA at tt, ff -40 C, ss 125 C, fs,
  sf: no ringing, < 8 mV overshoot).  Load regulation ~0.3 V/mA; quiescent ~37-44 uA with the
  reference and the divider (these figures recorded at 9dfd246).  The rail per corner, VDD and load:
  doc/signoff_cp4.md, section cp4_vclk.
* Soft start: RSS x CSS on the reference; the pass conducts once vref exceeds the pair's Vgs plus
  the tail's Vds, then vclk ramps with vref.

## Pump core

* Switch sizes from size_pump: wn = wp = 2.5 um (the pfets conduct back from the stage output while
  both clocks are low, in the non-overlap gap; wider pfets lose more per ns of gap).
* The non-overlap gap must stay short: with a ~1.1 ns gap the two branches drift apart within
  2-3 us at 0 uA (stage-3 |Vgs| 3.5 V; recorded at 6d8c1b6, cells/cp4/nonoverlap.spice); each
  phase's NOR takes the other phase's driven output.  The gap per corner: doc/signoff_cp4.md, row
  cp4_nonoverlap.
* Kit DNW junction diodes (`..._diode_pw2dn`, `_ps2dn`) are not instantiated (forward-biased at
  power-up they stop the transient with "timestep too small"); flow/stress.tcl measures their
  reverse voltages from the nodes (DNW = stage pfet bulk, p-well = stage nfet bulk).

## Layout (cells/cp4/*.tcl)

* ringosc is one netlist-driven cell; its bias bn is the regulator's vr, on an m4 lane over the
  logic to the regulator's vr riser.  The phi lanes come down clear of the stages' clock taps.
* The regulator's three parts (MOS, resistors, decap) and the rest: LAYOUT_NOTES.md.
