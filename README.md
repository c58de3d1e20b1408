# uprail-testtile

A SKY130 shuttle tile for a low-voltage memory test effort. It proves, first, that Ker's
two-branch charge pump with cross-coupled charge-transfer switches works from thin-oxide devices
without gate-oxide overstress (every |Vgs|, |Vgd| ≤ 1.98 V over the whole transient), and second,
that a one-stage configuration of the same pump cell gives a regulated read-wordline boost
(VDD + 0.4 V) to our own 8T SRAM at 0.9 V. The customer's brief (use cases 1-4, the planted faults, phase 2 and the CI paragraph) is kept
unedited with the other files taken from elsewhere in `tests/fixtures/`; the figures it states are
rows of the specification (`spec/`), each with the figure the brief states beside the specification's limit.

## The two commands
```
make          # the main job: full sign-off runs (all corners, 40-seed Monte Carlo), spec check, datasheets
make test     # the CI checks: flow self-tests, machine set-up, frozen spec, conditions, gates and their inputs, short benches, spec check, planted faults
```
Both check first that the tools and the kit are present (`make setup`) and stop naming what is
missing. The open list `spec/open.tsv` holds everything not built, not run or not met: a spec row
and corner not yet met, or a named item of `spec/items.txt` (an item of the brief, such as phase 2
or a planted fault's stated effect, or of our own sign-off, such as a block's sign-off report)
whose done-when does not yet hold on the tree, each with its best figure so far, its cause and
where it is tracked. Every spec check and the end of `make test` print it; `make open` prints it
with each item's state and fails when an item not done is missing from it or a done one is still
in it; `make release` (tag a commit with its datasheets and sign-off report) refuses while any line
stands without an analysis (a document anchor) and three recorded attempts (tests/test_open.tcl).
`make signoff BLOCK=cp4` signs off one block alone: the benches its spec rows name (and what they
need), full form, on `JOBS` jobs, its spec check and its report `doc/signoff_cp4.md` (its status
line names the commit every run was made on), with the wall time printed. `make help` lists every
target. All output goes to `build/` (git-ignored): decks, logs,
raw files, layouts, GDS, extraction. CI calls `.ci/run` (= `make test`, one job a core it may use). Every simulation
runs one ngspice OpenMP thread (`set num_threads=1` in its `.spiceinit`, flow/common.tcl): the flow
already runs one job per core, and two threads per job on a 2-core runner made the pump bench ~8x slower.

## Needs
The machine image supplies ngspice 45, Magic 8.3, Netgen 1.5, KLayout 0.30 (density coverage, layout
pictures), tclsh 8.6 with tcllib, and the sky130A kit at `$PDK_ROOT/sky130A` (`PDK`, when set, must
be `sky130A`): sky130_fd_pr (the combined model library and the model files it includes), the Magic
tech files, the Netgen setup and sky130_fd_io's SPICE (the analog pad of the amux, isink and tile benches).
`.ci/run` calls `.ci/setup` first. It runs `apt-get update`, then
`apt-get install -y --no-install-recommends` (as root, or through sudo) of only the Debian packages
of the commands that are missing: `tcl`, `tcllib`, `make`, `coreutils` (`timeout`), `util-linux`
(`taskset`), `git`, `klayout`, `ngspice`, `magic`, `netgen-lvs` (linked as `netgen`). It then checks
ngspice >= 45, Magic >= 8.3, Netgen >= 1.5 and tclsh 8.6, and the kit (`make setup`: flow/setup.tcl
checks every kit file the flow reads), and stops naming what is missing or too old.
`.ci/setup --check-only` runs the checks alone; `--dry-run` prints what it would install.
Debian 13's ngspice (44.2) is too old and its archive has no Magic: those two come with the image.

## Blocks and status
| block | what | folder | status (not built, not run or not met: `spec/open.tsv`) |
|---|---|---|---|
| devices | device characterisation that feeds the hand analysis | `benches/devices` | Signed off on 1ac79ca: `make signoff BLOCK=devices`, every row with a limit met (MIM capacitance per area at 45 corners, the corner labels; the device figures reported at 45 corners): doc/signoff_devices.md, 91 cells met, 0 open, 0 failed; runs in CI at ci5; the hand analysis's device figures are from the short-form run on 893466e (doc/hand_analysis.md names it) |
| cp4 | four-stage two-branch pump, regulated clock rail (vclk ~1.65 V at tt 1.8 V), current-starved ring oscillator at the pump clock, non-overlap clocks, 10 pF output cap; Dickson comparison | `cells/cp4`, `cells/dickson4`, `benches/cp4` | Signed off on 255a643: `make signoff BLOCK=cp4` (7 jobs, run phase 2694 s), every row met at every corner of its sign-off set (all 45 for most rows; the post-layout, power-up, clock-rail and integration rows at their own sets, named in the report): doc/signoff_cp4.md, 897 row-corner cells met, 0 open, 0 failed, the worst corner of every row there; the datasheet doc/cp4.md was regenerated from those runs and names them. Sized by `flow/size_pump.tcl` from eq. (1) with each pump node's Cpar (`cells/cp4/cp4_cpar.tsv`, written by `make cpar-loop` from the extraction) and the extracted ring's clock fed back (doc/hand_analysis.md#eq1). Not built: the off states (disable, supply loss) with a charged output, a second measurement of each figure, the kit's KLayout DRC deck (spec/open.tsv: cp4_offstate, crosscheck_cp4, drc_klayout_cp4). Design notes: cells/cp4/NOTES.md |
| cp4 layout | Magic Tcl layout, DRC, LVS, extraction, post-layout benches | `cells/cp4/*.tcl`, `benches/cp4_layout` | Drawn from the sizes of cells/cp4/cp4_sizes.spice. DRC 0, every LVS row a unique match with 0 property errors, every post-layout row met (cp4_pex_* at ci5): doc/signoff_cp4.md, sign-off on 255a643; area and extracted wiring: doc/cp4_layout.md, regenerated from the layout runs on 255a643. Cpar per pump node and the ring's clock, schematic against extracted (bench cp4_ring_lay, tt): cells/cp4/cp4_cpar.tsv, written by `make cpar-loop` at f4bea9d, held to this extraction by row cp4_cpar_table (met on 255a643). The post-layout overstress walk covers the pump core only (spec/open.tsv: pex_cp4_stress_all). The extracted ring runs at about 0.45 x the schematic's clock (cells/cp4/NOTES.md, LAYOUT_NOTES.md) |
| wlboost | regulated read-wordline boost, 3-bit trim | `cells/wlboost`, `benches/wlboost` | Not signed off on the present design. Its regulation benches load it with the 8x8 array of cells/sram8x8 (drivers, periphery and array, rows read in turn); wlb_err is the worst instant of a settled window of 10 relaxation cycles. The comparator has a capacitor on its reference input y, a burst timer adds the start-up pump stage to long bursts, and the regulating stage has smaller flying caps (cells/wlboost/NOTES.md). The extracted top does not yet hold the level on the array: the post-layout bench keeps the earlier one-pfet load, and there too it misses the level at ci3 (spec/open.tsv). doc/signoff_wlboost.md (255a643) and doc/wlboost.md are of the earlier design and bench (open: signoff_wlboost, runs_wlboost) |
| sram | 8T bitcell, 8x8 array, periphery | `cells/bitcell8t`, `cells/sram8x8`, `benches/sram` | The post-layout pattern test runs on the tile's sram8x8 extracted whole (periphery + bus + array). CI (run on 94aa4ad, every row passed): the extracted pattern test at tt_nom_27 and the schematic pattern test at ci3 with 0 fails with the boost on; the boost-off count is reported only (cells/sram8x8/NOTES.md). Full form of the extracted pattern test (solid, checkerboard, March C-; recorded at fa85767, the run that made it is not recorded): 0 fails with the boost on at tt_nom_27 and ff_max_m40, and fails at ss_nom_27 and ss_min_125 (reads of a 1 too slow for the 5.7 ns window; the counts are the OPEN lines of spec/open.tsv, row sram_pex_pat); the schematic full form has run at tt_nom_27, ss_nom_27 and ss_min_125 only (0 fails, recorded at fa85767), not at the other 42 corners. 40-seed Monte Carlo (ss_mm, 0.9 V, 27 C): doc/sram_mc.md (0 runs fail with the boost on, 0 with it off; written by the run recorded at 3283757, whose commit it does not name). The read-wordline driver is all on the boost rail (an idle row draws leakage only); its turn-on and turn-off times are the bench sram_rwldrv |
| amux, isink | analog mux (buffered) to the kit's analog pad, 1-31 uA sink | `cells/amux`, `cells/isink` | Signed off on 1ac79ca: `make signoff BLOCK=amux` and `make signoff BLOCK=isink`, every row met at every corner of its sign-off set (45 corners; isink's mismatch rows at 40 seeds, ss_mm_nom_27): doc/signoff_amux.md (137 cells met, 0 open, 0 failed), doc/signoff_isink.md (229 cells met, 0 open, 0 failed); the datasheets doc/amux.md and doc/isink.md were regenerated from those runs and name them. Not built: post-layout rows, a mismatch row of the amux, the amux buffer's step response, a walk of the 5 V devices against their ratings (spec/open.tsv: pex_amux, pex_isink, amux_mc, amux_stability, stress_g5v) |
| tile | tile top, bench procedure | `cells/tile`, `doc/bench_procedure.md` | cp4 + amux + isink + wlboost + sram8x8 with periphery; DRC 0, LVS unique match (CI run on 94aa4ad); density: the tile is filled with the kit's fill rules in build/ and checked in 700 um windows against the kit's limits (0 errors, 60 windows: bench tile_density in `make test` on 2436baf; flow/density.tcl), fill DRC per step (flow/fill_drc.tcl); tile_pump_read has a short form (Vout held at the pump's measured level). No post-layout row and no sign-off report for the tile |
| faults | planted faults that the checks must catch | `faults/faults.tsv`, `flow/plant_faults.tcl` | 97 rows: 71 faults that must be caught and 26 controls that must pass (LVS-reference edits within netgen's 1 % tolerance); all 97 as they must in the CI run on 94aa4ad (`faults: 97 caught, 0 escaped`). The 70 LVS-reference rows change one device's W or L by x1.015/x0.985, one finger or segment of a group, or swap two ports, per block with LVS (doc/faults.md). The planted faults of the brief: fault 1 (a switch gate on its own branch) does not make Vout5 fail on this pump but breaks the overstress rows cp4_vgs/cp4_vgd of the same transient; fault 2 (minimum-width output switch) does not fail Vout20 against the specification's 5.5 V and is caught by the output-switch row cp4_outsw20; fault 3 (p-well strap to ground) is caught by cp4_vgb and by LVS; fault 4 (deep n-well spacing) by DRC; the figures, with the run each names: doc/faults.md. The SRAM fault is in the layout (sram_rd_lay: read driver at 0.42 um in the bitcell layout, tile re-extracted), because the schematic pattern test does not see read-port or write-ratio mis-sizes with the 5.7 ns window (doc/faults.md) |

The spec check (`build/report_short.md` after `make test`, `build/report_full.md` after `make`) is
the authority on what holds; `spec/open.tsv` lists what does not.

## A check that cannot run fails
Every gate gives ERROR (a failed row, never 0, PASS or a skip) when its input is missing, empty,
truncated, garbled, stale, of the wrong form, or comes from a tool that crashed, timed out or left
an error in its log: result files are read strictly (one value per figure, a number and nothing
after it, `_form` last and held to the form checked), DRC holds its count against the cell and
its rules, LVS reads netgen's whole report and exit code, the overstress walker holds every device
of the flattened netlist to one line of finite figures and checks ngspice's exit code, density
holds every layer of the kit's limit table, fill DRC both passes of every step, every generated
document names each result it cannot show and exits 1, the fault planter takes a control result
only when fresh and of the short form, a `pending` fault fails, and the frozen table's history
check fails on a shallow clone. For each gate `make test` removes its input and garbles it, and
each case must fail: `tests/test_inputs.tcl`, `tests/test_layout_gates.tcl`,
`tests/test_walker.tcl`, `tests/test_docs_gates.tcl`, `tests/test_setup.tcl` (flow/README.md,
"A gate that cannot judge fails"). A stage that runs nothing fails too: `make test` holds each
stage to the least count of cases of its row of `tests/stages.tsv` (the self-tests' checks, the
benches' runs, the spec rows, every row of the fault tables), and a stage that shows fewer, or no
count line, fails naming both counts; the fault planter stops with an ERROR on a table with no rows
(`tests/test_stage_counts.tcl`).

## CI time
The brief bounds CI at 60 minutes on two cores (spec/items.txt, `ci_time`). `make ci-time` measures
it: `.ci/run` on a clean clone of HEAD as a fresh machine runs it (`env -i` with PATH, PDK_ROOT and
an empty HOME) under `taskset -c 0,1`, and writes `doc/ci_time.md` (commit, cores, wall time,
closing line, stage table, the ten slowest runs) and `benches/ci_cost.tsv` (each bench's longest
run, each planted fault's run). The machine's other cores are not held free during the
measurement; `doc/ci_time.md` names its commit and its figures. What keeps CI short, each
without a check, corner, seed or limit less:
- the self-test stages run beside the bench stage (two lanes), and runs start by their measured
  longest chain of waiting runs (`benches/ci_cost.tsv`, flow/run_all.tcl), so the tile's density
  and fill DRC and the long pump transients start first;
- the planted cp4 faults run a short fault form (5 uA to 4.0 us, then 20 uA to 5.75 us) in which
  every catching row still fails by a clear margin (doc/faults.md);
- the tile's fill DRC checks the filled tile once and reads each step's errors from it; its density
  is a KLayout tiling pass, one tile a 70 um step cell;
- the 8x8 array's decks run ngspice's KLU solver (figures equal to Sparse's to 1e-9);
- the input hashes of the freshness checks are computed in the process (tcllib's sha1, each
  input's scan memoized): `make open` 1.4 s instead of 5.4 s, the open-list stage some 80 s
  instead of 320 s.
The stage table and the ten slowest runs close every CI log (tests/run.tcl).

## Layout of the repository
```
spec/            specification table, one row per figure (block, figure, the specification's limit, the figure the brief states, bench, corners); frozen.txt
doc/             hand analysis (generated from hand_analysis.md.in + device results), datasheets, bench procedure
cells/<block>/   hand-written SPICE subcircuits (PDK devices only) and Magic Tcl layout generators
benches/<block>/ ngspice decks (templates; corners substituted) and benches.tsv (one line per bench)
flow/            tclsh: corners, bench runner, spec check, layout/DRC/LVS/PEX, fault planting (see flow/README.md)
tests/           test runner, flow self-tests; tests/cases = our inputs, tests/fixtures = files from elsewhere
```
Corners are named by what the devices measure: the combined library's section `sf` is a fast nfet /
slow pfet, so we call it `fnsp` (and `fs` `snfp`); the device bench checks this on every run.

## Milestone 1: the specification is frozen
The hand analysis (`doc/hand_analysis.md`) confirms, with numbers from the device bench, each limit
at the figure the brief states (its section 6, "The frozen table", names the section that confirms
each one) and adds our own rows. A limit never changes: `spec/frozen.txt` records each row's limit,
check, brief figure, bench, measure and corner sets; `make test` fails if a check, limit or brief
figure in spec/ or in the table is not the first one the row was frozen with (against the committed
history of the table), if a brief row's limit is not the number the brief writes, if a bench,
measure or corner set changes without a new written reason (`flow/freeze_spec.tcl -revise` records
only those), or if a condition the brief sets (supply, load, process corner, temperature,
extraction settings) is not the one the flow applies (`tests/test_conditions.tcl`,
flow/README.md#conditions). `cp4_integ_step` holds its first frozen limit, 0.010 V; the short-form
run of `cp4_integ` at ss_max_m40 on 893466e gives integ_dstep 5.36 mV.
