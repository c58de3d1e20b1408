# Planted faults (issue 8)

`tclsh flow/plant_faults.tcl` (also `make faults`, and stage "planted faults" of `make test`)
plants each fault of `faults/faults.tsv` in a copy of the repository and runs the one check that
must catch it. It ends with `faults: N caught, N escaped` and exits 0 only if every active row is
caught. An edit that matches nothing or changes nothing, a failed prep step, a check bench that
errors, or an unknown spec row counts as an error. A prep, control or check run that outlasts its
hang guard (flow/run_bench.tcl) is a HANG, reported on its own `hang:` line. Errors and hangs are
counted as escaped, never as caught.

## How one fault runs
1. `build/faults/<id>/tree` gets a copy of the repository (everything but `build/` and `.git`).
   Its own `flow/run_bench.tcl` runs there, so ROOT and BUILD both point into the copy, and the
   sources are never touched. The runner needs no override option for this.
   `FLOW_BENCH_TABLES` is set to the copy's `benches/*/benches.tsv` plus
   `tests/cases/faults/benches.tsv`.
2. `prep`: benches run first in the copy (e.g. `cp4_layout@-`, which runs
   `flow/layout.tcl cp4`). This is how the generated layout exists before it is edited. An entry
   written `>bench@corner` runs after the edits and before the check: a view derived from the
   edited file, such as the tile's sram8x8 extraction after a bitcell layout edit.
3. `how`: the edits, applied to `where` (`in FILE` switches to another file).
   - Netlist edits are done in Tcl: `spice_pin`, `spice_param`, `spice_dparam`, `text_sub`, and
     `spice_clone` + `spice_subckt`. The last pair copies a subcircuit under a new name and
     points one instance at it, so the fault hits one stage, not every instance of the cell.
   - Layout edits are done in Magic on the generated `.mag`: `mag_move`, `mag_gencell` (which
     regenerates a kit device in place), `mag_fet_trim` (narrows a flattened FET: nmos, pmos, mvnmos or mvpmos),
     `mag_paint`, `mag_erase`, `mag_bridge` and `mag_cut`. A coordinate is a number in µm or
     an expression over label centres, such as `xb.x-1.2` or `{(xa.x+xb.x)/2}`, so an edit
     follows the generator when sizes change. An edit whose label, instance or shape is
     missing is an error. So is an erase that finds nothing, or an edit that leaves the file
     unchanged.
4. `check` runs at `corner` in the copy. The fault is judged by `catch`:
   - `spec:<id>`: that spec row's own limit, read from `spec/*.tsv`, must fail;
   - `<figure> <op> <number>`: a direct test on a figure;
   - `msg~REGEX`: the check's log has a matching line (e.g. a DRC rule name).
   Terms can be joined with ` or ` or with ` and `. A spec row of cp4_stress may be the catch of a
   cp4_load check and the other way round, because both read one transient (cp4_load runs its
   deck through flow/stress.tcl -deck; the `SAMERUN` table of flow/plant_faults.tcl).
5. The table shows the figure, the check's own words (the DRC rule, or netgen's property or
   verdict line), the clean design's figure when `build/results` has it, and the time.

`-only id,id`, `-jobs N` (default: FLOW_JOBS, else 2 children), `-list`, `-dry` (prep and edits only),
`-control always` (run the clean check in every copy), and
`-edit build/.../file "HOW"` (to try an edit on a generated file while writing a row).
`tests/cases/faults/selftest.tcl` runs `tests/cases/faults/selftest.tsv`. Every row in that
table must come out as ERROR or ESCAPED, which shows that the script cannot report a false
catch.

## Adding a block
Add rows to `faults/faults.tsv`; do not add a script. Mark a row `pending` while its target or
check bench does not exist. The script lists pending rows, and CI fails on any active row that
cannot run.

## Control: the clean design must pass
Before editing, each fault's catch is evaluated on the clean design. The clean result comes from
`build/results/<check>/<corner>.res`, which `make test` refreshes in its bench stage. If that
file is missing, if the catch reads the log (`msg~`), or with `-control always`, the clean check
is run in the copy instead. If the clean design is already "caught", the row is an ERROR
("this fault proves nothing"), so a check that fails anyway cannot count as a catch. The table
shows the clean figure next to the faulty one.

## The faults and their checks
27 active rows, no pending ones; all 27 are caught in CI's fault stage (README, faults status).

| block | rows | check |
|---|---|---|
| ftest | ft_inv_gate, ft_lvs_size, ft_lvs_short, ft_lvs_open, ft_drc_space | ft_inv_dc, ft_lvs, ft_drc on the script's own test cells (tests/cases/faults/): a gate pin, a resistor length, a short, an open, a spacing |
| cp4 | cp4_gate_own, cp4_out_min, cp4_pw_vss | schematic, cp4_load or cp4_stress in the fault form at tt_nom_27 (brief faults 1-3, below) |
| cp4 layout | cp4_pw_vss_lay, cp4_dnw_space, cp4_lvs_size, cp4_lvs_short, cp4_lvs_open, cp4_drc_m2 | cp4_lvs_stage (netgen) or cp4_drc (Magic drc(full), by rule name) on the generated layout |
| sram | sram_rd_lay | sram_pex_pattern at tt_nom_27 on the re-extracted sram8x8 (below) |
| sram layout | sram_lvs_size, sram_lvs_short, sram_lvs_open, sram_drc_m2 | sram_lvs (bitcell) or ft_sram_drc_cell |
| isink, amux | four rows each: a narrowed finger, an m3 short, an m3 open, an m3 spacing | isink_lvs/isink_drc, amux_lvs/amux_drc |

The cp4 schematic rows run the fault form of cp4_load (benches/cp4/cp4_load_fault.inc: enable at
5 uA to 5.5 us, then 20 uA to 8.5 us, each segment held to the short form's steady-state test); their
control is the clean short-form result at tt_nom_27 in build/results.  The clean figures quoted
below are that result: vout_5u 8.142 V, vout_20u 7.748 V, ripple_20u 14.7 mV, outsw_drop_20u
0.0763 V, max_vgs 1.763 V, max_vgd 1.761 V, max_vgb 1.765 V, fosc 91.3 MHz (cp4_load short form,
tt_nom_27).  The faulty figures carry the tree they were measured on where it differs from the
current pump.

### Brief fault 1: a switch gate on its own branch (`cp4_gate_own`)
Planted in the netlist: stage 2's switch nfet XNA has its gate on its own branch node xa instead of
the opposite node xb (cp_sw is cloned, so only stage 2 is hit).  Catch:
`spec:cp4_vout5_tt or spec:cp4_ripple20 or spec:cp4_vgs or spec:cp4_vgd`.
The brief expects Vout to fail, but how far Vout5 drops depends on the pump's margin, and this pump
keeps Vout5 above 7.5 V with the fault.  What the fault always does is take the switch's gate off
the opposite branch, so its gate is not held to one clock amplitude from its channel: that is
the gate-oxide overstress the pump's two-branch design exists to avoid, and cp4_vgs/cp4_vgd (the
whole-transient stress figures of the same cp4_load run) see it.
Faulty, cp4_load fault form, tt_nom_27: vout_5u 7.734 V (limit min 7.5 V: not caught by Vout;
clean 8.142 V), ripple_20u 32.3 mV (max 60 mV), max_vgs 2.355 V and max_vgd 2.487 V (limit 1.98 V:
caught by cp4_vgs and cp4_vgd; clean 1.763 / 1.761 V).
The catch moves no limit.

### Brief fault 2: output switch at minimum width (`cp4_out_min`)
The output switch is the stage-4 pfet pair (`cp_sw` XPA/XPB of `cp4_core/XS4`, a `cp_stage_s2`:
`out` reaches only these two devices).  The row sets that instance's `wp` from 2.5 um to 0.42 um,
the kit minimum width of `pfet_01v8` (its model bins start at W 0.42 um); each switch is a single
finger (nf 1, no m), so this is the whole switch at minimum width.  Catch:
`spec:cp4_outsw20 or spec:cp4_vout20`.
Vout20 cannot see this fault: each output pfet conducts in its half period with its gate on the
opposite, low pump node (|Vgs| about the clock amplitude, vclk about 1.65 V at tt 1.8 V), so even
at 0.42/0.15 um it passes 20 uA with about 0.27 V of drop (below), while the frozen Vout20 limit
(5.5 V, ours) sits 2.25 V below the clean 7.748 V.  The limit is not moved to make the fault fail.
The output switch therefore has a row of its own, `cp4_outsw20` (ours, appended to spec/frozen.txt
with `flow/freeze_spec.tcl -add`; no existing limit moved): the mean drop across the conducting
stage-4 pfet at 20 uA, budgeted at one stage's load droop Io/(2f(C+Cpar)) = 95 mV
(doc/hand_analysis.md#outsw).  It is a design figure measured in every cp4_load run (clean
0.0763 V at tt_nom_27; up to 88.0 mV at fnsp_max_125 in the sign-off), not a fault-only probe.
A 0.42 um switch has several times the design's on-resistance and an R·C above the half period, so
its drop is several times the budget.
Faulty, cp4_load fault form, tt_nom_27: outsw_drop_20u 0.267 V (limit 0.095 V: caught by
cp4_outsw20; clean 0.0763 V), vout_20u 7.616 V against 7.748 V clean (limit min 5.5 V: not caught
by cp4_vout20).  Shrinking the stage-4 nfets as well (the stage's input switches, not
the output switch) would be a different fault.

### Brief fault 3: p-well strapped to vss (`cp4_pw_vss`, `cp4_pw_vss_lay`)
Netlist row `cp4_pw_vss`: the body pins of stage 4's switch nfets XNA/XNB go to vss instead of their
source `in` (cp_sw and cp_stage_s2 are cloned, so only stage 4 is hit).  Check cp4_stress in the
fault form at tt_nom_27, catch `spec:cp4_vgb`.  The nfets' gates swing at the stage-4 pump nodes
(about 6.6 to 8.3 V at tt, 0-5 uA) while their body sits at 0 V, so |Vgb| is several times the
1.98 V limit; the clean design keeps it at 1.765 V (tt_nom_27), so the control passes.
Faulty, cp4_stress fault form, tt_nom_27: max_vgb 8.306 V: caught (the control run: 1.765 V).
Layout row `cp4_pw_vss_lay`: in the generated cp_sw.mag both m1 drops from the switch's p-tap ring
to `in` are erased and the ring is strapped by m2 (two via1) to the vss guard ring; cp4_lvs_stage
reports no unique match (catch `lvs_match == 0`).

### Brief fault 4: deep n-well spacing (`cp4_dnw_space`)
A deep n-well is painted in cp4_core.mag 5.0 um from stage S1's deep n-well (rule dnwell.3:
6.3 um); cp4_drc must report errors and name dnwell.3.

### SRAM: read driver at minimum width, in the layout (`sram_rd_lay`)
The row trims the bitcell's read driver XRD to the kit minimum width in
build/layout/sram8x8/bitcell8t.mag (W 1.68 -> 0.42 um: the top 1.26 um of its channel erased; the
extracted sram8x8 then has 64 more W 0.42 nfets and no W 1.68 ones), re-extracts the tile's sram8x8
(prep entries after the edit: `>tile_layout@-,>tile_pex_sram@-`) and runs sram_pex_pattern (short
form, boost on) at tt_nom_27, catch `spec:sram_pex_pat`.  Faulty: fails_on 64 of 128 (every read of
a 1); clean: fails_on 0 (build/results).
Why the fault sits in the layout: the read window of the pattern benches is 5.7 ns, derived from
the tile's extracted read bitline (52-65 fF; cells/sram8x8/NOTES.md, bench windows).  The schematic
array's rbl carries only its devices (about 16 fF), so the schematic pattern test (sram_pattern)
does not see a read-port mis-size with that window: XRD at W 0.42 um gives a boosted read current
of 9.78 / 4.18 / 2.80 uA at tt 0.9 V / ss 0.9 V / ss 0.81 V 125 C against 45.7 / 32.6 / 19.5 uA
clean, and that still discharges 16 fF in time (sram_pattern at ss_min_125: fails_on 0).  With a
2.1 ns window, sized for the schematic rbl alone, the same edit gives fails_on 64 of 128 at
ss_min_125 (every read of a 1); the window follows the extracted bitline instead.  Other
schematic mis-sizes give fails_on 0 in sram_pattern with the 5.7 ns window (clean 0): pull-ups
W 4.2 (10x) at tt and
ss_min_125; both write pass gates L 3.0 (10x) at tt and ss_min_125, one of them at ss_min_125;
XRD L 0.6 at ss_min_125; XRD 0.42/0.3 at tt and ss_min_125; XRA (read access) L 1.5 at tt and
ss_min_125.
The write side does not show a ratio error either: the 8T write is a pass-gate-versus-pull-up
ratio, and at 0.9 V the 0.42/0.15 pull-up is near threshold, so the two-sided write wins.
Single-cell write margin (benches/sram/write.spice, tt, 27 C) with the pull-up widened to
0.42/0.84/1.26/1.68/2.1 um: 245/219/209/202/195 mV; the cell always writes.
The row runs at tt_nom_27 because the clean extracted pattern test fails reads of a 1 at ss
(spec/open.tsv, sram_pex_pat at ss_nom_27 and ss_min_125; issue 21), so a control at ss would
already be caught; CI runs sram_pex_pattern at tt, where the clean array gives fails_on 0.

## Fault-stage time
CI's run on a clean clone of 8f7d80a (two pinned cores, two jobs; README, CI time): planted faults
257 s.  Each row's control reuses build/results from the bench stage where the file exists, so no
clean check runs twice.  The layout rows are one layout build and one DRC or LVS run each; the cp4
schematic rows are one fault-form cp4_load/cp4_stress transient each; sram_rd_lay builds the tile
layout, extracts the tile's sram8x8 before and after the edit and runs one sram_pex_pattern.
