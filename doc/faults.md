# Planted faults (issue 8)

`tclsh flow/plant_faults.tcl` (also `make faults`, and stage "planted faults" of `make test`)
plants each fault of `faults/faults.tsv` in a copy of the repository and runs the one check that
must catch it. It ends with `faults: N caught, N escaped` and exits 0 only if every active row is
caught and every `passes` row passes (below). An edit that matches nothing or changes nothing, a
failed prep step, a check bench that errors, or an unknown spec row counts as an error. A prep,
control or check run that outlasts its hang guard (flow/run_bench.tcl) is a HANG, reported on its
own `hang:` line. Errors and hangs are counted as escaped, never as caught.
Faults exist only in these copies: no option of the flow or the cells plants one, and the
planter edits nothing in place (it has no option to).

## How one fault runs
1. `build/faults/<id>/tree` gets a copy of the repository (everything but `build/` and `.git`).
   Its own `flow/run_bench.tcl` runs there, so ROOT and BUILD both point into the copy, and the
   sources are never touched. The runner needs no override option for this.
   `FLOW_BENCH_TABLES` is set to the copy's `benches/*/benches.tsv` plus
   `tests/cases/faults/benches.tsv`.
2. `prep`: benches run first in the copy (e.g. `cp4_layout@-`, which runs
   `flow/layout.tcl cp4`). This is how the generated layout exists before it is edited. Rows with
   the same list share a prep template: at the start of every run each distinct list runs once in
   a copy of its own (`build/faults/_prep/<n>/tree`, made anew in every run from the sources as
   they are, never reused from an earlier run), and each of its faults copies that tree, prep
   output included (a subcell path Magic wrote into a `.mag` is moved to the fault's tree). A
   template that fails fails each of its faults. An entry written `>bench@corner` runs after the
   edits and before the check, in the fault's own tree: a view derived from the edited file,
   such as the tile's sram8x8 extraction after a bitcell layout edit.
3. `how`: the edits, applied to `where` (`in FILE` switches to another file).
   - Netlist edits are done in Tcl: `spice_pin`, `spice_param`, `spice_dparam`, `text_sub`,
     `spice_clone` + `spice_subckt`, and for LVS faults `spice_scale INST NAME FACTOR` (one
     device's W or L times a factor), `spice_finger INST NAME FACTOR` (one finger split off an
     m=N device: N-1 stay, one of NAME x FACTOR), `spice_segment INST NAME N FACTOR` (a resistor
     cut into a chain whose last of N segments is NAME x FACTOR) and `spice_swap SUBCKT A B` (two
     ports of a `.subckt` line swapped). `spice_clone` copies a subcircuit under a new name and
     `spice_subckt` points one instance at it, so the fault hits one instance, not every instance
     of the cell.
   - Layout edits are done in Magic on the generated `.mag`: `mag_move`, `mag_gencell` (which
     regenerates a kit device in place), `mag_fet_trim` (narrows a flattened FET: nmos, pmos, mvnmos or mvpmos),
     `mag_paint`, `mag_erase`, `mag_bridge` and `mag_cut`. A coordinate is a number in µm or
     an expression over label centres, such as `xb.x-1.2` or `{(xa.x+xb.x)/2}`, so an edit
     follows the generator when sizes change. An edit whose label, instance or shape is
     missing is an error. So is an erase that finds nothing, or an edit that leaves the file
     unchanged (for a `.mag`: its body, Magic's header and checkpaint aside).
   - Every edited file is marked at its first changed line as a deliberate test bug: a netlist
     gets the line `* FAULT <id>: a deliberate test bug planted by flow/plant_faults.tcl
     (faults/faults.tsv), not the design` before that line (before the line a `+` line
     continues). A Magic `.mag` has no comment syntax: at its first changed line of the body
     (after Magic's header lines and checkpaint section, which it rewrites on every write) a labels
     section opens with the label `FAULT_<id>_deliberate_test_bug_planted_by_flow/plant_faults.tcl`
     on the comment layer at the cell's first paint rectangle, and the section it interrupts
     reopens after it. No extraction, DRC or LVS reads a comment-layer label:
     `tests/test_layout_gates.tcl` marks the real ft_div cell in a paint section, before a
     section header, before a use block and in the labels section and gets the clean cell's
     extracted netlist, LVS figures and DRC count each time; the self-test checks the mark on
     every row whose edit applied, and its rows `mark_mag_lvs`/`mark_mag_drc` escape LVS and DRC.
4. `check` runs at `corner` in the copy. The fault is judged by `catch`:
   - `spec:<id>`: that spec row's own limit, read from `spec/*.tsv`, must fail;
   - `<figure> <op> <number>`: a direct test on a figure;
   - `msg~REGEX`: the check's log has a matching line (e.g. a DRC rule name).
   Terms can be joined with ` or ` or with ` and `. A spec row of cp4_stress may be the catch of a
   cp4_load check and the other way round, because both read one transient (cp4_load runs its
   deck through flow/stress.tcl -deck; the `SAMERUN` table of flow/plant_faults.tcl).
5. The table shows the figure, the check's own words (the DRC rule, or netgen's property or
   verdict line), the clean design's figure when `build/results` has it, and the time.

`-only id,id`, `-jobs N` (default: FLOW_JOBS, else 2 children), `-list`, `-dry` (prep and edits
only; to try a row's edits while writing it), `-control always` (run the clean check in every copy).

A row's `status` is `active` (the fault must be caught), `passes` (an edit inside what the check
must accept, e.g. a size 0.5 % off against netgen's 1 % tolerance: the row passes when the catch
is not met, verdict PASSED, counted with the caught on the closing line; a catch met is REJECTED,
counted as escaped) or `pending`.

`tests/cases/faults/selftest.tcl` runs `tests/cases/faults/selftest.tsv`, whose last column is the
verdict each row must get: ERROR for the broken rows (an edit that matches or changes nothing, a
missing instance, shape, label, prep or spec row, a clean design already caught), ESCAPED for a
harmless edit, CAUGHT / ESCAPED for the catch terms (bench `ft_terms`, figures a and b from
`ft_terms.txt`, 1 and 1 clean, limit 1): `a > 1 or b > 1` caught with only a at 1.001 and with
only b at 1.001, escaped with both at 0.999; `a > 1 and b > 1` escaped with one at 1.001, caught
with both; the same with `<` (0.999 past, 1.001 inside); PASSED / REJECTED for a `passes` row
inside / past its limit, and PENDING. It checks the closing count and the mark of every edit.

## Adding a block
Add rows to `faults/faults.tsv`; do not add a script. Mark a row `pending` while its target or
check bench does not exist. The script lists pending rows, and CI fails on any active row that
cannot run. A block with LVS gets the rows of "LVS against the reference netlist" (sizes past and inside the
tolerance, a finger, a segment, a port swap), and a `passes` row beside every fault that sits just
past a tolerance.

## Control: the clean design must pass
Before editing, each fault's catch is evaluated on the clean design. The clean result comes from
`build/results/<check>/<corner>.res`, which `make test` refreshes in its bench stage. If that
file is missing, if the catch reads the log (`msg~`), or with `-control always`, the clean check
is run in the copy instead. If the clean design is already "caught", the row is an ERROR
("this fault proves nothing"), so a check that fails anyway cannot count as a catch. The table
shows the clean figure next to the faulty one.

## The faults and their checks
97 rows: 71 active, 26 `passes`, no pending ones.  In the CI run on commit 6b17c59 (`make ci-time`:
`.ci/run` on a clean clone, two pinned cores, doc/ci_time.md) every row ran and did as it must:
`faults: 97 caught, 0 escaped` (71 caught, 26 `passes` rows passed), 207 s for the stage; among
them cp4_gate_own (max |Vgd| 2.485 V caught, vout_5u 7.724 V), cp4_out_min (outsw_drop_20u
0.2647 V) and cp4_pw_vss (max_vgb 8.301 V).  The LVS-reference rows' netgen text is in the table of
the next section.

| block | rows | check |
|---|---|---|
| ftest | ft_inv_gate, ft_lvs_size, ft_lvs_short, ft_lvs_open, ft_drc_space | ft_inv_dc, ft_lvs, ft_drc on the script's own test cells (tests/cases/faults/): a gate pin, a resistor length, a short, an open, a spacing |
| cp4 | cp4_gate_own, cp4_out_min, cp4_pw_vss | schematic, cp4_load or cp4_stress in the fault form at tt_nom_27 (brief faults 1-3, below) |
| cp4 layout | cp4_pw_vss_lay, cp4_dnw_space, cp4_lvs_size, cp4_lvs_short, cp4_lvs_open, cp4_drc_m2 | cp4_lvs_stage (netgen) or cp4_drc (Magic drc(full), by rule name) on the generated layout |
| sram | sram_rd_lay | sram_pex_pattern at tt_nom_27 on the re-extracted sram8x8 (below) |
| sram layout | sram_lvs_size, sram_lvs_short, sram_lvs_open, sram_drc_m2 | sram_lvs (bitcell) or ft_sram_drc_cell |
| isink, amux | four rows each: a narrowed finger, an m3 short, an m3 open, an m3 spacing | isink_lvs/isink_drc, amux_lvs/amux_drc |
| LVS against the reference | cp4_ref_* (14), wlb_ref_* (12), amux_ref_* (12), isink_ref_* (13), sram_ref_* (9), tile_ref_* (9) | the block's LVS bench on the clean layout, the reference netlist edited (next section) |

The cp4 schematic rows run the fault form of cp4_load (benches/cp4/cp4_load_fault.inc: enable at
5 uA to 4.0 us, then 20 uA to 5.75 us, each segment held to the deck's steady-state test; the short
form runs 11.75 us); their control is the clean short-form result at tt_nom_27 in build/results.
The fault form is cut to what the three rows' catches read (vout_5u, ripple_20u, outsw_drop_20u,
vout_20u and the whole-transient max_vgs, max_vgd, max_vgb from enable) while every segment passes
the steady-state test with about three times its margin: the deck's fosc (50 periods from 4 us) and
non-overlap (from 4.5 us) need the run past about 4.6 us, and the slowest-settling fault,
cp4_out_min, ends its 5 uA segment at 0.35 mV and its 20 uA segment at 0.23 mV per period
(cp4_load fault form, tt_nom_27; the test's limit is 1 mV per period).  The faulty figures below
are of the fault stage of the CI run on 6b17c59 (above) with this fault form (cp4_load or
cp4_stress fault form, tt_nom_27), and the clean ones are that run's control (cp4_load short form,
tt_nom_27, in build/results): vout_5u 8.142 V, vout_20u 7.748 V, ripple_20u 14.7 mV, outsw_drop_20u
0.0763 V, max_vgs 1.763 V, max_vgd 1.761 V, max_vgb 1.765 V.  The CI run on 94aa4ad ran the former
fault form (5 uA to 5.5 us, 20 uA to 8.5 us): vout_5u of cp4_gate_own 7.734 V, outsw_drop_20u of
cp4_out_min 0.2672 V and max_vgb of cp4_pw_vss 8.306 V, each caught; the shorter form moves each
catching figure by less than 1 %.

### Brief fault 1: a switch gate on its own branch (`cp4_gate_own`)
Planted in the netlist: stage 2's switch nfet XNA has its gate on its own branch node xa instead of
the opposite node xb (cp_sw is cloned, so only stage 2 is hit).  Catch:
`spec:cp4_vout5_tt or spec:cp4_ripple20 or spec:cp4_vgs or spec:cp4_vgd`.
The brief (planted faults) expects Vout to fail, but how far Vout5 drops depends on the pump's margin, and this pump
keeps Vout5 above 7.5 V with the fault.  What the fault always does is take the switch's gate off
the opposite branch, so its gate is not held to one clock amplitude from its channel: that is
the gate-oxide overstress the pump's two-branch design exists to avoid, and cp4_vgs/cp4_vgd (the
whole-transient stress figures of the same cp4_load run) see it.
Faulty, cp4_load fault form, tt_nom_27: vout_5u 7.724 V (limit min 7.5 V: not caught by Vout;
clean 8.142 V), ripple_20u 32.7 mV (max 60 mV), max_vgs 2.353 V and max_vgd 2.485 V (limit 1.98 V:
caught by cp4_vgs and cp4_vgd, 0.37 V and 0.51 V past it; clean 1.763 / 1.761 V).
The catch moves no limit.

### Brief fault 2: output switch at minimum width (`cp4_out_min`)
The output switch is the stage-4 pfet pair (`cp_sw` XPA/XPB of `cp4_core/XS4`, a `cp_stage_s2`:
`out` reaches only these two devices).  The row sets that instance's `wp` from 2.5 um to 0.42 um,
the kit minimum width of `pfet_01v8` (its model bins start at W 0.42 um); each switch is a single
finger (nf 1, no m), so this is the whole switch at minimum width.  Catch:
`spec:cp4_outsw20 or spec:cp4_vout20`.
Vout20 cannot see this fault: each output pfet conducts in its half period with its gate on the
opposite, low pump node (|Vgs| about the clock amplitude, vclk about 1.65 V at tt 1.8 V), so even
at 0.42/0.15 um it passes 20 uA with about 0.26 V of drop (below), while the specification's frozen
Vout20 limit (5.5 V, ours) sits 2.25 V below the clean 7.748 V.  The limit is not moved to make the fault fail.
The output switch therefore has a row of its own, `cp4_outsw20` (ours, appended to spec/frozen.txt
with `flow/freeze_spec.tcl -add`; no existing limit moved): the mean drop across the conducting
stage-4 pfet at 20 uA, budgeted at one stage's load droop Io/(2f(C+Cpar)) = 95 mV
(doc/hand_analysis.md#outsw).  It is a design figure measured in every cp4_load run (clean
0.0763 V at tt_nom_27 on 2436baf; up to 87.99 mV at fnsp_max_125 in the sign-off on 255a643,
doc/signoff_cp4.md), not a fault-only probe.
A 0.42 um switch has several times the design's on-resistance and an R·C above the half period, so
its drop is several times the budget.
Faulty, cp4_load fault form, tt_nom_27: outsw_drop_20u 0.2647 V (limit 0.095 V: caught by
cp4_outsw20, 2.8 times the limit; clean 0.0763 V), vout_20u 7.623 V against 7.748 V clean (limit
min 5.5 V: not caught by cp4_vout20).  Shrinking the stage-4 nfets as well (the stage's input switches, not
the output switch) would be a different fault.

### Brief fault 3: p-well strapped to vss (`cp4_pw_vss`, `cp4_pw_vss_lay`)
Netlist row `cp4_pw_vss`: the body pins of stage 4's switch nfets XNA/XNB go to vss instead of their
source `in` (cp_sw and cp_stage_s2 are cloned, so only stage 4 is hit).  Check cp4_stress in the
fault form at tt_nom_27, catch `spec:cp4_vgb`.  The nfets' gates swing at the stage-4 pump nodes
(about 6.6 to 8.3 V at tt, 0-5 uA) while their body sits at 0 V, so |Vgb| is several times the
1.98 V limit; the clean design keeps it at 1.765 V (cp4_load short form, tt_nom_27, CI run on
6b17c59), so the control passes.
Faulty, cp4_stress fault form, tt_nom_27: max_vgb 8.301 V: caught, 4.2 times the limit (the control
run: 1.765 V).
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
does not see a read-port mis-size with that window (the figures of this paragraph and the next
were recorded at 6d8c1b6; the runs that made them are not recorded): XRD at W 0.42 um gives a boosted read current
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

## LVS against the reference netlist (`*_ref_*` rows)
Each of these rows draws the block's layout from the clean netlist (its prep, `*_layout@-` or
`sram_drc@-`), then edits the fault tree's copy of the netlist LVS reads as its reference
(cells/..., through benches/*/lvs_ref.spice or benches/sram/lvs_array.spice) and runs the block's
LVS bench.  Nothing in cells/ is changed for a fault to be caught.  For every block with LVS (cp4's
cells, wlboost's cells, the bitcell and the array, amux, isink, the tile):
- one device's W and one device's L at x1.015 and x0.985: caught by the LVS row alone
  (`lvs_match == 0 and lvs_property_errors > 0`); the same edits at x1.005 and x0.995 are `passes`
  rows (netgen's tolerance is 1 %: they must match);
- one finger of a multiplied device and one segment of a resistor chain at x1.015 (isink's XCR,
  m=8; cp4's regulator pass pfet XMP, m=40, and its soft-start resistor XRSS, drawn as 17
  segments; wlboost's output MIM cap XCO, m=14, and one unit of its divider; amux's divider
  segment; isink's ladder segment; the tile's XCR finger and amux segment), with `passes` rows at
  x1.005: the kit's netgen setup merges parallel devices (w added) and series resistors (l added)
  before it compares sizes, so the merged pass sees the group's sum, 0.04-0.19 % off, and matches.
  flow/lvs.tcl's second pass (`lvs_dev`: the kit's setup with `property ... series disable` and
  `parallel disable` for every device class, against a reference with m=N written as N devices
  and each device cut into the fingers or segments the layout draws for it, spice::per_device in
  flow/spice_lib.tcl) compares device by device and reports the 1.49 % (catch
  `lvs_match == 0 and lvs_device_property_errors > 0`).  The MIM cap finger is seen by both
  passes: the kit merges capacitors by area, a property Magic does not write, so the merged pass
  reports `M circuit1: 14 circuit2: 1` beside the width;
- two ports swapped in a `.subckt` line: in a top cell (cp_stage clka/clkb, amux s0/s1, isink
  b0/b1, bitcell8t rwl/rbl) netgen matches pins by name and both passes match; flow/lvs.tcl holds
  the extracted cell's port order to the reference's (post-layout benches instantiate an
  extracted cell by position) and fails lvs_match on it (`lvs_port_order 0`).  In a subcell
  (cp_sw in/out, amux_swls d/db, wlb_res x/y, sram8x8 din0/din1) the parent's LVS, which
  instantiates it by position, fails (pin mismatch, or "Networks match locally but not globally").
  The tile's own `.subckt` line has no parent: its LVS holds the port order (`tile_ref_swap_top`).
- one cell failing while the other matches (sram_lvs checks the bitcell and the array; its
  `lvs_match` is 1 only when both match): `sram_ref_cell_only` (the bitcell's XRD W x1.015, the
  array kept on a clean copy of the cell) and `sram_ref_array_only` (one array cell's XRD W
  x1.015, the bitcell clean) each fail the row; in the tile, `tile_ref_l_dn` (the amux's XN2 L
  x0.985, every other cell clean) fails tile_lvs.

Port order: every LVS cell's layout lists its ports in the netlist's order, and flow/lvs.tcl
holds it (no option loosens it).  The generators number a cell's port labels by their place in the
netlist's .subckt line (cells/tile/tile.tcl `tl::portno` for the tile and its sram8x8,
cells/cp4/cp4_logic.tcl `cp::portno` for a composite logic cell such as wlb_lv); only the port
lines of those .mag files change, no shape (the generated layouts compared line by line), and the
extracted wlboost and sram8x8 give the same post-layout figures (wlb_pex_reg and sram_pex_pattern
at tt_nom_27 equal to the CI run on 8b80264).

What netgen said (netgen 1.5.321, the kit's sky130A_setup.tcl; the run of `tclsh
flow/plant_faults.tcl -only <the 70 ids>` on commit 94aa4ad, one job on one core, the controls run
in the copies; every row as it must: 44 caught, 26 passed).  Per row: each netgen report of the
check (cell/lvs = the merged pass, cell/lvs_dev = the per-device pass): its final result and its
first property line; the check's LVS figures; the planter's verdict:

| fault | status | edit | check | netgen's final result (merged pass / per-device pass) and property line | figures | verdict |
|---|---|---|---|---|---|---|
| cp4_ref_w_up | active | `spice_scale cp_sw/XNA W 1.015` | cp4_lvs_stage | cp_stage/lvs: Circuits match uniquely. w circuit1: 2.5   circuit2: 2.5375; cp_stage/lvs_dev: Circuits match uniquely. w circuit1: 2.5   circuit2: 2.5375 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| cp4_ref_w_dn | active | `spice_scale cp_sw/XPA W 0.985` | cp4_lvs_stage | cp_stage/lvs: Top level cell failed pin matching. w circuit1: 2.5   circuit2: 2.4625; cp_stage/lvs_dev: Top level cell failed pin matching. w circuit1: 2.5   circuit2: 2.4625 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 0, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| cp4_ref_l_up | active | `spice_scale ringosc/XMB0 L 1.015` | cp4_lvs_osc | ringosc/lvs: Circuits match uniquely. l circuit1: 1   circuit2: 1.015; ringosc/lvs_dev: Circuits match uniquely. l circuit1: 1   circuit2: 1.015 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| cp4_ref_l_dn | active | `spice_scale ringosc/XMB1 L 0.985` | cp4_lvs_osc | ringosc/lvs: Circuits match uniquely. l circuit1: 1   circuit2: 0.985; ringosc/lvs_dev: Circuits match uniquely. l circuit1: 1   circuit2: 0.985 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| cp4_ref_w_in | passes | `spice_scale cp_sw/XNA W 1.005` | cp4_lvs_stage | cp_stage/lvs: Circuits match uniquely.; cp_stage/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| cp4_ref_w_in2 | passes | `spice_scale cp_sw/XPA W 0.995` | cp4_lvs_stage | cp_stage/lvs: Circuits match uniquely.; cp_stage/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| cp4_ref_l_in | passes | `spice_scale ringosc/XMB0 L 1.005` | cp4_lvs_osc | ringosc/lvs: Circuits match uniquely.; ringosc/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| cp4_ref_l_in2 | passes | `spice_scale ringosc/XMB1 L 0.995` | cp4_lvs_osc | ringosc/lvs: Circuits match uniquely.; ringosc/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| cp4_ref_finger | active | `spice_finger cp4_clkreg/XMP W 1.015` | cp4_lvs_reg | cp4_clkreg/lvs: Circuits match uniquely.; cp4_clkreg/lvs_dev: Circuits match uniquely. w circuit1: 4   circuit2: 4.06 | lvs_match 0, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| cp4_ref_finger_in | passes | `spice_finger cp4_clkreg/XMP W 1.005` | cp4_lvs_reg | cp4_clkreg/lvs: Circuits match uniquely.; cp4_clkreg/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| cp4_ref_segment | active | `spice_segment cp4_clkreg/XRSS L 17 1.015` | cp4_lvs_reg | cp4_clkreg/lvs: Circuits match uniquely.; cp4_clkreg/lvs_dev: Circuits match uniquely. l circuit1: 20   circuit2: 20.3 | lvs_match 0, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| cp4_ref_segment_in | passes | `spice_segment cp4_clkreg/XRSS L 17 1.005` | cp4_lvs_reg | cp4_clkreg/lvs: Circuits match uniquely.; cp4_clkreg/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| cp4_ref_swap_top | active | `spice_swap cp_stage clka clkb` | cp4_lvs_stage | cp_stage/lvs: Circuits match uniquely.; cp_stage/lvs_dev: Circuits match uniquely. | lvs_match 0, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 0 | CAUGHT |
| cp4_ref_swap_sub | active | `spice_swap cp_sw in out` | cp4_lvs_stage | cp_stage/lvs: Top level cell failed pin matching.; cp_stage/lvs_dev: Top level cell failed pin matching. | lvs_match 0, lvs_property_errors 0, lvs_pin_match 0, lvs_device_match 0, lvs_device_property_errors 0, lvs_port_order 1 | CAUGHT |
| wlb_ref_w_up | active | `spice_scale wlb_hv/XPD W 1.015` | wlb_lvs_hv | wlb_hv/lvs: Circuits match uniquely. w circuit1: 4   circuit2: 4.06; wlb_hv/lvs_dev: Circuits match uniquely. w circuit1: 4   circuit2: 4.06 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| wlb_ref_w_dn | active | `spice_scale wlb_comp/XM1 W 0.985` | wlb_lvs_hv | wlb_hv/lvs: Circuits match uniquely. w circuit1: 4   circuit2: 3.94; wlb_hv/lvs_dev: Circuits match uniquely. w circuit1: 4   circuit2: 3.94 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| wlb_ref_l_up | active | `spice_scale wlb_hv/XNR L 1.015` | wlb_lvs_hv | wlb_hv/lvs: Circuits match uniquely. l circuit1: 12   circuit2: 12.18; wlb_hv/lvs_dev: Circuits match uniquely. l circuit1: 12   circuit2: 12.18 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| wlb_ref_l_dn | active | `spice_scale wlb_lv/XNB L 0.985` | wlb_lvs_lv | wlb_lv/lvs: Circuits match uniquely. l circuit1: 2   circuit2: 1.97; wlb_lv/lvs_dev: Circuits match uniquely. l circuit1: 2   circuit2: 1.97 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| wlb_ref_w_in | passes | `spice_scale wlb_hv/XPD W 1.005` | wlb_lvs_hv | wlb_hv/lvs: Circuits match uniquely.; wlb_hv/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| wlb_ref_w_in2 | passes | `spice_scale wlb_comp/XM1 W 0.995` | wlb_lvs_hv | wlb_hv/lvs: Circuits match uniquely.; wlb_hv/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| wlb_ref_l_in | passes | `spice_scale wlb_hv/XNR L 1.005` | wlb_lvs_hv | wlb_hv/lvs: Circuits match uniquely.; wlb_hv/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| wlb_ref_l_in2 | passes | `spice_scale wlb_lv/XNB L 0.995` | wlb_lvs_lv | wlb_lv/lvs: Circuits match uniquely.; wlb_lv/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| wlb_ref_finger | active | `spice_finger wlboost/XCO W 1.015` | wlb_lvs | wlboost/lvs: Circuits match uniquely. w circuit1: 45   circuit2: 45.675; wlboost/lvs_dev: Circuits match uniquely. w circuit1: 45   circuit2: 45.675 | lvs_match 0, lvs_property_errors 3, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| wlb_ref_segment | active | `spice_clone wlb_r1 wlb_r1_f; spice_scale wlb_r1_f/XR L 1.015; spice_clone wlb_r2 wlb_r2_f; spice_subckt wlb_r2_f/X2 wlb_r1_f; spice_subckt wlb_res/XYV2 wlb_r2_f` | wlb_lvs_res | wlb_res/lvs: Circuits match uniquely.; wlb_res/lvs_dev: Circuits match uniquely. l circuit1: 10   circuit2: 10.15 | lvs_match 0, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| wlb_ref_segment_in | passes | `spice_clone wlb_r1 wlb_r1_f; spice_scale wlb_r1_f/XR L 1.005; spice_clone wlb_r2 wlb_r2_f; spice_subckt wlb_r2_f/X2 wlb_r1_f; spice_subckt wlb_res/XYV2 wlb_r2_f` | wlb_lvs_res | wlb_res/lvs: Circuits match uniquely.; wlb_res/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| wlb_ref_swap | active | `spice_swap wlb_res x y` | wlb_lvs | wlboost/lvs: Netlists do not match.; wlboost/lvs_dev: Netlists do not match. | lvs_match 0, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 0, lvs_port_order 1 | CAUGHT |
| amux_ref_w_up | active | `spice_scale amux_buf/XP1 W 1.015` | amux_lvs | amux/lvs: Circuits match uniquely. w circuit1: 8   circuit2: 8.12; amux/lvs_dev: Circuits match uniquely. w circuit1: 8   circuit2: 8.12 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| amux_ref_w_dn | active | `spice_scale amux_buf/XN1 W 0.985` | amux_lvs | amux/lvs: Circuits match uniquely. w circuit1: 2   circuit2: 1.97; amux/lvs_dev: Circuits match uniquely. w circuit1: 2   circuit2: 1.97 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| amux_ref_l_up | active | `spice_scale amux_buf/XP1 L 1.015` | amux_lvs | amux/lvs: Circuits match uniquely. l circuit1: 2   circuit2: 2.03; amux/lvs_dev: Circuits match uniquely. l circuit1: 2   circuit2: 2.03 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| amux_ref_l_dn | active | `spice_scale amux_buf/XN2 L 0.985` | amux_lvs | amux/lvs: Circuits match uniquely. l circuit1: 4   circuit2: 3.94; amux/lvs_dev: Circuits match uniquely. l circuit1: 4   circuit2: 3.94 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| amux_ref_w_in | passes | `spice_scale amux_buf/XP1 W 1.005` | amux_lvs | amux/lvs: Circuits match uniquely.; amux/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| amux_ref_w_in2 | passes | `spice_scale amux_buf/XN1 W 0.995` | amux_lvs | amux/lvs: Circuits match uniquely.; amux/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| amux_ref_l_in | passes | `spice_scale amux_buf/XP1 L 1.005` | amux_lvs | amux/lvs: Circuits match uniquely.; amux/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| amux_ref_l_in2 | passes | `spice_scale amux_buf/XN2 L 0.995` | amux_lvs | amux/lvs: Circuits match uniquely.; amux/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| amux_ref_segment | active | `spice_clone amux_div8 amux_div8_f; spice_scale amux_div8_f/XR5 L 1.015; spice_subckt amux/Xdv1 amux_div8_f` | amux_lvs | amux/lvs: Circuits match uniquely.; amux/lvs_dev: Circuits match uniquely. l circuit1: 340   circuit2: 345.1 | lvs_match 0, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| amux_ref_segment_in | passes | `spice_clone amux_div8 amux_div8_f; spice_scale amux_div8_f/XR5 L 1.005; spice_subckt amux/Xdv1 amux_div8_f` | amux_lvs | amux/lvs: Circuits match uniquely.; amux/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| amux_ref_swap_top | active | `spice_swap amux s0 s1` | amux_lvs | amux/lvs: Circuits match uniquely.; amux/lvs_dev: Circuits match uniquely. | lvs_match 0, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 0 | CAUGHT |
| amux_ref_swap_sub | active | `spice_swap amux_swls d db` | amux_lvs | amux/lvs: Top level cell failed pin matching.; amux/lvs_dev: Top level cell failed pin matching. | lvs_match 0, lvs_property_errors 0, lvs_pin_match 0, lvs_device_match 0, lvs_device_property_errors 0, lvs_port_order 1 | CAUGHT |
| isink_ref_w_up | active | `spice_scale isink/XPL W 1.015` | isink_lvs | isink/lvs: Circuits match uniquely. w circuit1: 1   circuit2: 1.015; isink/lvs_dev: Circuits match uniquely. w circuit1: 1   circuit2: 1.015 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| isink_ref_w_dn | active | `spice_scale isink/XD1 W 0.985` | isink_lvs | isink/lvs: Circuits match uniquely. w circuit1: 0.42   circuit2: 0.4137; isink/lvs_dev: Circuits match uniquely. w circuit1: 0.42   circuit2: 0.4137 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| isink_ref_l_up | active | `spice_scale isink/XPL L 1.015` | isink_lvs | isink/lvs: Circuits match uniquely. l circuit1: 1   circuit2: 1.015; isink/lvs_dev: Circuits match uniquely. l circuit1: 1   circuit2: 1.015 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| isink_ref_l_dn | active | `spice_scale isink/XD1 L 0.985` | isink_lvs | isink/lvs: Circuits match uniquely. l circuit1: 8   circuit2: 7.88; isink/lvs_dev: Circuits match uniquely. l circuit1: 8   circuit2: 7.88 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| isink_ref_w_in | passes | `spice_scale isink/XPL W 1.005` | isink_lvs | isink/lvs: Circuits match uniquely.; isink/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| isink_ref_w_in2 | passes | `spice_scale isink/XD1 W 0.995` | isink_lvs | isink/lvs: Circuits match uniquely.; isink/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| isink_ref_l_in | passes | `spice_scale isink/XPL L 1.005` | isink_lvs | isink/lvs: Circuits match uniquely.; isink/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| isink_ref_l_in2 | passes | `spice_scale isink/XD1 L 0.995` | isink_lvs | isink/lvs: Circuits match uniquely.; isink/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| isink_ref_finger | active | `spice_finger isink/XCR W 1.015` | isink_lvs | isink/lvs: Circuits match uniquely.; isink/lvs_dev: Circuits match uniquely. w circuit1: 2   circuit2: 2.03 | lvs_match 0, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| isink_ref_finger_in | passes | `spice_finger isink/XCR W 1.005` | isink_lvs | isink/lvs: Circuits match uniquely.; isink/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| isink_ref_segment | active | `spice_scale isink_ladder/XR7 L 1.015` | isink_lvs | isink/lvs: Circuits match uniquely.; isink/lvs_dev: Circuits match uniquely. l circuit1: 340   circuit2: 345.1 | lvs_match 0, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| isink_ref_segment_in | passes | `spice_scale isink_ladder/XR7 L 1.005` | isink_lvs | isink/lvs: Circuits match uniquely.; isink/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| isink_ref_swap | active | `spice_swap isink b0 b1` | isink_lvs | isink/lvs: Circuits match uniquely.; isink/lvs_dev: Circuits match uniquely. | lvs_match 0, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 0 | CAUGHT |
| sram_ref_w_up | active | `spice_scale bitcell8t/XRD W 1.015` | sram_lvs | bitcell8t/lvs: Circuits match uniquely. w circuit1: 1.68   circuit2: 1.7052; bitcell8t/lvs_dev: Circuits match uniquely. w circuit1: 1.68   circuit2: 1.7052; sram8x8_array/lvs: Circuits match uniquely. w circuit1: 1.68   circuit2: 1.7052; sram8x8_array/lvs_dev: Circuits match uniquely. w circuit1: 1.68   circuit2: 1.7052 | lvs_match_cell 0, lvs_property_errors_cell 1, lvs_device_property_errors_cell 1, lvs_match_array 0, lvs_property_errors_array 64, lvs_device_property_errors_array 64, lvs_match 0 | CAUGHT |
| sram_ref_w_dn | active | `spice_scale bitcell8t/XPG1 W 0.985` | sram_lvs | bitcell8t/lvs: Circuits match uniquely. w circuit1: 2.1   circuit2: 2.0685; bitcell8t/lvs_dev: Circuits match uniquely. w circuit1: 2.1   circuit2: 2.0685; sram8x8_array/lvs: Circuits match uniquely. w circuit1: 2.1   circuit2: 2.0685; sram8x8_array/lvs_dev: Circuits match uniquely. w circuit1: 2.1   circuit2: 2.0685 | lvs_match_cell 0, lvs_property_errors_cell 1, lvs_device_property_errors_cell 1, lvs_match_array 0, lvs_property_errors_array 64, lvs_device_property_errors_array 64, lvs_match 0 | CAUGHT |
| sram_ref_l_up | active | `spice_scale bitcell8t/XRA L 1.015` | sram_lvs | bitcell8t/lvs: Circuits match uniquely. l circuit1: 0.15   circuit2: 0.15225; bitcell8t/lvs_dev: Circuits match uniquely. l circuit1: 0.15   circuit2: 0.15225; sram8x8_array/lvs: Circuits match uniquely. l circuit1: 0.15   circuit2: 0.15225; sram8x8_array/lvs_dev: Circuits match uniquely. l circuit1: 0.15   circuit2: 0.15225 | lvs_match_cell 0, lvs_property_errors_cell 1, lvs_device_property_errors_cell 1, lvs_match_array 0, lvs_property_errors_array 64, lvs_device_property_errors_array 64, lvs_match 0 | CAUGHT |
| sram_ref_l_dn | active | `spice_scale bitcell8t_inv/XPD L 0.985` | sram_lvs | bitcell8t/lvs: Circuits match uniquely. l circuit1: 0.3   circuit2: 0.2955; bitcell8t/lvs_dev: Circuits match uniquely. l circuit1: 0.3   circuit2: 0.2955; sram8x8_array/lvs: Circuits match uniquely. l circuit1: 0.3   circuit2: 0.2955; sram8x8_array/lvs_dev: Circuits match uniquely. l circuit1: 0.3   circuit2: 0.2955 | lvs_match_cell 0, lvs_property_errors_cell 2, lvs_device_property_errors_cell 2, lvs_match_array 0, lvs_property_errors_array 128, lvs_device_property_errors_array 128, lvs_match 0 | CAUGHT |
| sram_ref_w_in | passes | `spice_scale bitcell8t/XRD W 1.005` | sram_lvs | bitcell8t/lvs: Circuits match uniquely.; bitcell8t/lvs_dev: Circuits match uniquely.; sram8x8_array/lvs: Circuits match uniquely.; sram8x8_array/lvs_dev: Circuits match uniquely. | lvs_match_cell 1, lvs_property_errors_cell 0, lvs_device_property_errors_cell 0, lvs_match_array 1, lvs_property_errors_array 0, lvs_device_property_errors_array 0, lvs_match 1 | PASSED |
| sram_ref_l_in | passes | `spice_scale bitcell8t/XRA L 0.995` | sram_lvs | bitcell8t/lvs: Circuits match uniquely.; bitcell8t/lvs_dev: Circuits match uniquely.; sram8x8_array/lvs: Circuits match uniquely.; sram8x8_array/lvs_dev: Circuits match uniquely. | lvs_match_cell 1, lvs_property_errors_cell 0, lvs_device_property_errors_cell 0, lvs_match_array 1, lvs_property_errors_array 0, lvs_device_property_errors_array 0, lvs_match 1 | PASSED |
| sram_ref_cell_only | active | `spice_clone bitcell8t bitcell8t_a; spice_scale bitcell8t/XRD W 1.015; in cells/sram8x8/sram8x8_array.spice; text_sub {(vdd vss) bitcell8t(\s)} {\1 bitcell8t_a\2}` | sram_lvs | bitcell8t/lvs: Circuits match uniquely. w circuit1: 1.68   circuit2: 1.7052; bitcell8t/lvs_dev: Circuits match uniquely. w circuit1: 1.68   circuit2: 1.7052; sram8x8_array/lvs: Circuits match uniquely.; sram8x8_array/lvs_dev: Circuits match uniquely. | lvs_match_cell 0, lvs_property_errors_cell 1, lvs_device_property_errors_cell 1, lvs_match_array 1, lvs_property_errors_array 0, lvs_device_property_errors_array 0, lvs_match 0 | CAUGHT |
| sram_ref_array_only | active | `spice_clone bitcell8t bitcell8t_f; spice_scale bitcell8t_f/XRD W 1.015; in cells/sram8x8/sram8x8_array.spice; spice_subckt sram8x8_array/Xr3c4 bitcell8t_f` | sram_lvs | bitcell8t/lvs: Circuits match uniquely.; bitcell8t/lvs_dev: Circuits match uniquely.; sram8x8_array/lvs: Top level cell failed pin matching. w circuit1: 1.68   circuit2: 1.7052; sram8x8_array/lvs_dev: Top level cell failed pin matching. w circuit1: 1.68   circuit2: 1.7052 | lvs_match_cell 1, lvs_property_errors_cell 0, lvs_device_property_errors_cell 0, lvs_match_array 0, lvs_property_errors_array 1, lvs_device_property_errors_array 1, lvs_match 0 | CAUGHT |
| sram_ref_swap | active | `spice_swap bitcell8t rwl rbl` | sram_lvs | bitcell8t/lvs: Circuits match uniquely.; bitcell8t/lvs_dev: Circuits match uniquely.; sram8x8_array/lvs: Top level cell failed pin matching.; sram8x8_array/lvs_dev: Top level cell failed pin matching. | lvs_match_cell 0, lvs_property_errors_cell 0, lvs_device_property_errors_cell 0, lvs_match_array 0, lvs_property_errors_array 0, lvs_device_property_errors_array 0, lvs_match 0 | CAUGHT |
| tile_ref_w_up | active | `spice_clone sram_rwldrv sram_rwldrv_f; spice_scale sram_rwldrv_f/XP1 W 1.015; spice_subckt sram8x8/XR3 sram_rwldrv_f` | tile_lvs_sram | sram8x8/lvs: Top level cell failed pin matching. w circuit1: 6.72   circuit2: 6.8208; sram8x8/lvs_dev: Top level cell failed pin matching. w circuit1: 3.36   circuit2: 3.4104 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 0, lvs_device_match 0, lvs_device_property_errors 2, lvs_port_order 1 | CAUGHT |
| tile_ref_w_dn | active | `spice_clone sram_rcol sram_rcol_f; spice_scale sram_rcol_f/XSP W 0.985; spice_subckt sram8x8/XC5 sram_rcol_f` | tile_lvs | tile/lvs: Top level cell failed pin matching. w circuit1: 2.52   circuit2: 2.4822; tile/lvs_dev: Top level cell failed pin matching. w circuit1: 2.52   circuit2: 2.4822 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 0, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| tile_ref_l_up | active | `spice_clone sram_rcol sram_rcol_f; spice_scale sram_rcol_f/XPC L 1.015; spice_subckt sram8x8/XC2 sram_rcol_f` | tile_lvs_sram | sram8x8/lvs: Top level cell failed pin matching. l circuit1: 0.15   circuit2: 0.15225; sram8x8/lvs_dev: Top level cell failed pin matching. | lvs_match 0, lvs_property_errors 1, lvs_pin_match 0, lvs_device_match 0, lvs_device_property_errors 0, lvs_port_order 1 | CAUGHT |
| tile_ref_l_dn | active | `spice_scale amux_buf/XN2 L 0.985` | tile_lvs | tile/lvs: Circuits match uniquely. l circuit1: 4   circuit2: 3.94; tile/lvs_dev: Circuits match uniquely. l circuit1: 4   circuit2: 3.94 | lvs_match 0, lvs_property_errors 1, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| tile_ref_w_in | passes | `spice_clone sram_rwldrv sram_rwldrv_f; spice_scale sram_rwldrv_f/XP1 W 1.005; spice_subckt sram8x8/XR3 sram_rwldrv_f` | tile_lvs_sram | sram8x8/lvs: Circuits match uniquely.; sram8x8/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| tile_ref_l_in | passes | `spice_scale amux_buf/XN2 L 0.995` | tile_lvs | tile/lvs: Circuits match uniquely.; tile/lvs_dev: Circuits match uniquely. | lvs_match 1, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 1 | PASSED |
| tile_ref_finger | active | `spice_finger isink/XCR W 1.015` | tile_lvs | tile/lvs: Circuits match uniquely.; tile/lvs_dev: Circuits match uniquely. w circuit1: 2   circuit2: 2.03 | lvs_match 0, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| tile_ref_segment | active | `spice_clone amux_div8 amux_div8_f; spice_scale amux_div8_f/XR5 L 1.015; spice_subckt amux/Xdv1 amux_div8_f` | tile_lvs | tile/lvs: Circuits match uniquely.; tile/lvs_dev: Circuits match uniquely. l circuit1: 340   circuit2: 345.1 | lvs_match 0, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 1, lvs_port_order 1 | CAUGHT |
| tile_ref_swap | active | `spice_swap sram8x8 din0 din1` | tile_lvs | tile/lvs: Netlists do not match.; tile/lvs_dev: Netlists do not match. | lvs_match 0, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 0, lvs_device_property_errors 0, lvs_port_order 1 | CAUGHT |
| tile_ref_swap_top | active | `spice_swap tile s0 s1` | tile_lvs | tile/lvs: Circuits match uniquely.; tile/lvs_dev: Circuits match uniquely. | lvs_match 0, lvs_property_errors 0, lvs_pin_match 1, lvs_device_match 1, lvs_device_property_errors 0, lvs_port_order 0 | CAUGHT |

## Fault-stage time
CI's run on a clean clone of 8f7d80a (two pinned cores, two jobs; README, CI time): planted faults
257 s.  Each row's control reuses build/results from the bench stage where the file exists, so no
clean check runs twice.  The cp4 schematic rows are one fault-form cp4_load/cp4_stress transient
each; sram_rd_lay extracts the tile's sram8x8 before and after the edit and runs one
sram_pex_pattern.  The layout and LVS rows run their prep once per distinct prep list (a prep
template, copied by each row) and one DRC or LVS run each.
Measured on dfc6bce with `taskset -c 5,6` and FLOW_JOBS=2 on the shared 8-core host, the controls from a
fresh build/results, `tclsh flow/plant_faults.tcl -only <ids>`:
- the 22 layout rows of the earlier table (ft_lvs_*, ft_drc_space, cp4/isink/amux/sram layout
  rows): 53.2 s wall with the planter of 8b80264 (each row ran its own prep), 30.6 s with the prep
  templates (5 templates);
- those 22 and the 69 LVS-reference rows: 124.9 s wall (7 templates: ft_layout 0.5 s, cp4_layout
  6.5 s, isink_layout 2.6 s, amux_layout 2.4 s, sram_drc 2.5 s, wlb_layout 5.3 s, the tile's six
  layout benches 20.6 s; rows 0.5-1.8 s each for a block cell, 5.1-5.6 s for sram_lvs, 4.6-10.0 s
  for the tile).  The 69 rows add about 94 s to the stage; the templates take about 23 s off it.
  A tile row copies a 54 MB tree (the six layouts).
