# uprail-testtile

A SKY130 shuttle tile for a low-voltage memory test effort. It proves, first, that Ker's
two-branch charge pump with cross-coupled charge-transfer switches works from thin-oxide devices
without gate-oxide overstress (every |Vgs|, |Vgd| ≤ 1.98 V over the whole transient), and second,
that a one-stage configuration of the same pump cell gives a regulated read-wordline boost
(VDD + 0.4 V) to our own 8T SRAM at 0.9 V. The customer's brief is in `tests/fixtures/brief.txt`
(copied unedited from the shared reference); its acceptance figures are the rows of `spec/`.

## The two commands
```
make          # the main job: full sign-off runs (all corners, 40-seed Monte Carlo), spec check, datasheets
make test     # the CI checks: flow self-tests, machine set-up, frozen spec, conditions, gates and their inputs, short benches, spec check, planted faults
```
Both check first that the tools and the kit are present (`make setup`) and stop naming what is
missing. The figures not yet met are the lines of `spec/open.tsv`, one per spec row and corner,
with the value seen and where the work on it is tracked: every spec check prints them, `make open`
prints them alone, and `make release` (tag a commit with its datasheets and sign-off report)
refuses while the list holds a line. `make signoff BLOCK=cp4` signs off one block alone: the
benches its spec rows name (and what they need), full form, on `JOBS` jobs, its spec check and
its report `doc/signoff_cp4.md`, with the wall time printed. `make help` lists every target.
All output goes to `build/` (git-ignored): decks, logs,
raw files, layouts, GDS, extraction. CI calls `.ci/run` (= `make test`, two jobs). Every simulation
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
| block | what | folder | status (figures not yet met: `spec/open.tsv`) |
|---|---|---|---|
| devices | device characterisation that feeds the hand analysis | `benches/devices` | done, runs in CI |
| cp4 | four-stage two-branch pump, regulated clock rail (vclk ~1.65 V at tt 1.8 V), current-starved ring oscillator at the pump clock, non-overlap clocks, 10 pF output cap; Dickson comparison | `cells/cp4`, `cells/dickson4`, `benches/cp4` | Signed off at all 45 corners (`make signoff BLOCK=cp4`, report `doc/signoff_cp4.md`): every cp4 row holds, none is open. Sized by `flow/size_pump.tcl` from eq. (1) with each pump node's Cpar (extracted wiring 9.4-11.1 fF + switch device C 14.2 fF after layout, 12.5 fF on the schematic) and the extracted ring's clock fed back (`make cpar-loop`, doc/hand_analysis.md#eq1); eq. (1) stands 0.09-0.22 V above the simulated Vout over the 45 corners (rows cp4_eq1_*). Worst \|Vgs\|/\|Vgd\|/\|Vgb\| 1.906/1.903/1.906 V at ss_max_m40 (the clock drivers and non-overlap NORs; design goal 1.95 V, limit 1.98 V), the same in the power-up (VDD and en 0 -> 1.98 V over 20 us, five corners at -40 C); Vout5 tt 8.142 V, ss_min_125 7.553 V; eff20 >= 27.5 % (ff_max_125); output-switch drop up to 88.0 mV (fnsp_max_125, limit 95 mV); clock 70.7-112.3 MHz; vclk 1.485-1.796 V over VDD 1.71-1.98 V, 60-350 uA, every process and temperature (cp4_vclk); integration (gear, 0.05 ns): halving the step moves the worst figure 2.3 mV, trap instead of gear 22.6 mV (cp4_integ). CI checks the worst corners of the sign-off (set cp4ci, reasons in spec/cp4.tsv). Design notes: cells/cp4/NOTES.md |
| cp4 layout | Magic Tcl layout, DRC, LVS, extraction, post-layout benches | `cells/cp4/*.tcl`, `benches/cp4_layout` | Drawn from the sizes of cells/cp4/cp4_sizes.spice: DRC 0, LVS unique match with 0 property errors on all seven cp4 LVS cells; 484.5 x 586.7 um; Cpar per pump node 23.6-25.3 fF (cells/cp4/cp4_cpar.tsv). Post-layout full form (ci5, in the sign-off): Vout5 tt 7.789 V, ss_min_125 7.179 V; Vout20 6.34-7.54 V; ripple20 29-40 mV; max \|Vgs\|=\|Vgd\| 1.70-1.85 V (the walk covers the pump core, issue 19). The extracted pump clock is 33-50 MHz against 71-112 MHz in the schematic: each ring node carries 23-36 fF of wiring, as much as its designed capacitor (the ring alone: 42.8 against 93.2 MHz at tt, bench cp4_ring_lay); the extracted phi1/phi2 gap is 0.63-1.04 ns |
| wlboost | regulated read-wordline boost, 3-bit trim | `cells/wlboost`, `benches/wlboost` | Short form (ci3): err tt -0.6, ss -3.9, ff +5.6 mV; post-layout -2.6/-15.8/-2.0 mV (wlb_pex_reg in `make test` on fdff9c2). The clock keeps full swing from ss -40 C to ff 125 C (start-up stage, cut comparator bias). Full form (all 45 corners, schematic): error within 40 mV at every corner (worst +32.4 mV at snfp_min_125), trim monotonic, ripple over 30 mV at 6 hot or high-supply corners (up to 48.1 mV at fnsp_max_125); offset sigma over 40 seeds 6.38 mV. Post-layout (ci5): -42.1 mV at snfp_nom_27, the extracted loop not settled (ripple 129 mV) |
| sram | 8T bitcell, 8x8 array, periphery | `cells/bitcell8t`, `cells/sram8x8`, `benches/sram` | the post-layout pattern test runs on the tile's sram8x8 extracted whole (periphery + bus + array): 0 fails with boost on at tt, 64 with boost off (report only); schematic pattern 0 fails at ci3. Full form of the extracted pattern test (solid, checkerboard, March C-): 0 fails with the boost on at tt_nom_27 and ff_max_m40, 9 at ss_nom_27 and 127 at ss_min_125 (reads of a 1 too slow for the 5.7 ns window); the schematic full form gives 0 at tt_nom_27, ss_nom_27 and ss_min_125 (the other 42 corners not yet run); 40-seed Monte Carlo (ss_mm, 0.9 V, 27 C): 0 runs fail with the boost on, 0 with it off |
| amux, isink | analog mux (buffered) to the kit's analog pad, 1-31 uA sink | `cells/amux`, `cells/isink` | all rows pass at 45 sign-off corners; DRC 0, LVS match |
| tile | tile top, bench procedure | `cells/tile`, `doc/bench_procedure.md` | cp4 + amux + isink + wlboost + sram8x8 with periphery; DRC 0, LVS unique match; density: the tile is filled with the kit's fill rules in build/ and checked in 700 um windows against the kit's limits (0 errors, 60 windows: bench tile_density in `make test` on 2436baf; flow/density.tcl), fill DRC per step (flow/fill_drc.tcl); tile_pump_read has a short form (Vout held at the pump's measured level) |
| faults | planted faults that the checks must catch | `faults/faults.tsv`, `flow/plant_faults.tcl` | 97 rows: 71 faults that must be caught and 26 controls that must pass (LVS-reference edits within netgen's 1 % tolerance); all 97 as they must in the CI run on 94aa4ad (`faults: 97 caught, 0 escaped`). The 70 LVS-reference rows change one device's W or L by x1.015/x0.985, one finger or segment of a group, or swap two ports, per block with LVS (doc/faults.md). Brief fault 1 (a switch gate on its own branch) does not fail Vout5 on this pump (7.73 V) but breaks the overstress rows (max \|Vgd\| 2.487 V): its catch includes cp4_vgs/cp4_vgd of the same transient. Brief fault 2 (minimum-width output switch) is caught by the output-switch row cp4_outsw20 (Vout20 cannot see it against the frozen 5.5 V). The SRAM fault is in the layout (sram_rd_lay: read driver at 0.42 um in the bitcell layout, tile re-extracted, extracted pattern fails 64 reads), because the schematic pattern test does not see read-port or write-ratio mis-sizes with the 5.7 ns window (doc/faults.md) |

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
"A gate that cannot judge fails").

## CI time
`.ci/run` on a clean clone, run as a fresh machine would (`env -i PATH PDK_ROOT`, `HOME` an empty
folder, `CI` unset so `.ci/run` sets it), pinned to two cores (`taskset -c 0,1`, two jobs):
- fdff9c2 alone on the machine: **1631 passed, 0 failed in 3159 s** (benches 2631 s, planted
  faults 424 s, the gates' input tests 25 s: inputs 1 s, layout gates 15 s, walker checks 4 s,
  documents 5 s).
- 1ebef40 and 2436baf side by side (cores 0,1 and 4,5, each beside the other run): 1632 passed,
  0 failed in 3737 s, and 1165 passed, 0 failed in 3705 s. The gate checks cost about 30 s; a
  cp4_load run on one free core took 208 s (1ebef40) and 204 s (2436baf).
- 94aa4ad (`CI=true` given, the rest as above): **2631 passed, 0 failed in 4388 s** (benches 3532 s,
  planted faults 541 s for 97 rows, layout gates 90 s, bench reductions 75 s, pump sizing 42 s,
  walker checks 32 s, documents 18 s). The machine was slower that day: the same benches of
  8b80264 and 94aa4ad run side by side on two free cores took the same time (cp4_nodecap 7.2 /
  6.7 s, sram_hold 7.1 / 6.6 s, sram_write 6.8 / 6.4 s), against 3.8-4.3 s for them in a CI run
  of 8b80264 the same morning (1634 passed, 0 failed in 3206 s, two jobs, unpinned), so the
  bench stage's 3532 s is the machine, not the new code; the new test stages add about 250 s and
  the 70 LVS-reference faults about 100 s.
The same flow measured 2060 s on 8f7d80a on a faster day of this machine (cp4_load 150-170 s).
The bound is 60 minutes on a 2-core machine; issue 16 brings it to 30. The long poles: the tile's
fill DRC and density, the cp4 transients (cp4_load about 200 s each, the power-up, the
integration check) and the post-layout pump.

## Layout of the repository
```
spec/            specification table, one row per figure (block, figure, our limit, brief's figure, bench, corners); frozen.txt
doc/             hand analysis (generated from hand_analysis.md.in + device results), datasheets, bench procedure
cells/<block>/   hand-written SPICE subcircuits (PDK devices only) and Magic Tcl layout generators
benches/<block>/ ngspice decks (templates; corners substituted) and benches.tsv (one line per bench)
flow/            tclsh: corners, bench runner, spec check, layout/DRC/LVS/PEX, fault planting (see flow/README.md)
tests/           test runner, flow self-tests; tests/cases = our inputs, tests/fixtures = files from elsewhere
```
Corners are named by what the devices measure: the combined library's section `sf` is a fast nfet /
slow pfet, so we call it `fnsp` (and `fs` `snfp`); the device bench checks this on every run.

## Milestone 1: the specification is frozen
`doc/hand_analysis.md` confirms every limit of the brief from hand analysis with numbers from the
device bench and adds our own rows; `spec/frozen.txt` records each row's limit, check, brief figure,
bench, measure and corner sets, and `make test` fails if one changes without a new written reason,
if a limit moves twice or by more than a factor of 2 (against the committed history of the table),
or if a condition the brief sets (supply, load, process corner, temperature, extraction settings)
is not the one the flow applies (`tests/test_conditions.tcl`, flow/README.md#conditions).
