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
make test     # the CI checks: flow self-tests, frozen spec, short benches, spec check, planted faults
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
ngspice (45), Magic (8.3), Netgen (1.5), KLayout (0.30), tclsh 8.6, GNU make, coreutils `timeout`, and the
sky130A kit under `$PDK_ROOT` (combined model library, Magic tech files, Netgen setup).
KLayout (density coverage of the filled tile, layout pictures). Nothing is fetched from a package registry; every package
the brief names is served here.

## Blocks and status
| block | what | folder | status (figures not yet met: `spec/open.tsv`) |
|---|---|---|---|
| devices | device characterisation that feeds the hand analysis | `benches/devices` | done, runs in CI |
| cp4 | four-stage two-branch pump, clock-rail regulator (~1.67 V target), ring oscillator, non-overlap clocks, 10 pF output cap; Dickson comparison | `cells/cp4`, `cells/dickson4`, `benches/cp4` | Sizes from flow/size_pump.tcl (cells/cp4/cp4_sizes.spice): pump pfets 2.5 um, clock-driver last stage 12/18 um, stage 3 1.5/10 um, NOR pfets 1.0 um, ring L 0.85 um. Short form, ci5: every row passes; eff20 26.5 (ff) - 36.3 % (ss), non-overlap 0.236-0.338 ns, Vout5 tt 8.183 V / ss 7.527 V, ripple20 14-18 mV, fosc 71-105 MHz, output-switch drop at 20 uA (cp4_outsw20, 95 mV, hand_analysis#outsw) 74-79 mV. Full form (cp4_load at 18 of the 45 corners: tt, ss and snfp at the 1.98 V supply, ss and snfp at -40 C nominal supply, ss_nom_27, ff_min_125 and ci5; cp4_stress at 13 of them): over the 1.98 V overstress limit at the 1.98 V supply (\|Vgs\| up to 2.043 V at ss_max_125, the ring inverter xosc.xi1) and in \|Vgb\| of the divide-by-2 latch at -40 C (up to 2.047 V at ss_max_m40); eff20 24.1-24.4 % at snfp_max_*: the clock rail follows VDD (issue 13). At ci5 the full form passes every row (Vout5 tt 8.184 V, ss_min_125 7.527 V; max \|Vgs\| 1.957 V at snfp_nom_27); the other corners are not yet run in the full form. |
| cp4 layout | Magic Tcl layout, DRC, LVS, extraction, post-layout benches | `cells/cp4/*.tcl`, `benches/cp4_layout` | Drawn from the sizes of cells/cp4/cp4_sizes.spice: DRC 0, LVS unique match with 0 property errors on all seven cp4 LVS cells; 538.4 x 585.7 um; extracted Cpar 10.38 fF (hand estimate ~50 fF). Post-layout short form (ci3): Vout5 tt 7.726 V, ss 7.122 V, ff 8.022 V; Vout20 6.51-7.55 V; ripple20 32-43 mV; max \|Vgs\|=\|Vgd\| 1.66-1.75 V; full form at ci5: every row passes (max \|Vgs\| 1.772 V at snfp_nom_27). The extracted phi1/phi2 gap is 0.66-1.07 ns (full form, ci5), around and above the ~0.8 ns at which 5 um pump pfets let the branches drift apart; with the 2.5 um pfets the stage-3 branch imbalance stays at 16-62 mV over the 10 us runs (longer runs not made) |
| wlboost | regulated read-wordline boost, 3-bit trim | `cells/wlboost`, `benches/wlboost` | Short form (ci3): err tt -0.6, ss -3.9, ff +5.6 mV; post-layout -2.6/-15.8/-2.0 mV. The clock keeps full swing from ss -40 C to ff 125 C (start-up stage, cut comparator bias). Full form (all 45 corners, schematic): error within 40 mV at every corner (worst +32.4 mV at snfp_min_125), trim monotonic, ripple over 30 mV at 6 hot or high-supply corners (up to 48.1 mV at fnsp_max_125); offset sigma over 40 seeds 6.38 mV. Post-layout (ci5): -42.1 mV at snfp_nom_27, the extracted loop not settled (ripple 129 mV) |
| sram | 8T bitcell, 8x8 array, periphery | `cells/bitcell8t`, `cells/sram8x8`, `benches/sram` | the post-layout pattern test runs on the tile's sram8x8 extracted whole (periphery + bus + array): 0 fails with boost on at tt, 64 with boost off (report only); schematic pattern 0 fails at ci3. Full form of the extracted pattern test (solid, checkerboard, March C-): 0 fails with the boost on at tt_nom_27 and ff_max_m40, 9 at ss_nom_27 and 127 at ss_min_125 (reads of a 1 too slow for the 5.7 ns window); the schematic full form gives 0 at tt_nom_27, ss_nom_27 and ss_min_125 (the other 42 corners not yet run); 40-seed Monte Carlo (ss_mm, 0.9 V, 27 C): 0 runs fail with the boost on, 0 with it off |
| amux, isink | analog mux (buffered) to the kit's analog pad, 1-31 uA sink | `cells/amux`, `cells/isink` | all rows pass at 45 sign-off corners; DRC 0, LVS match |
| tile | tile top, bench procedure | `cells/tile`, `doc/bench_procedure.md` | cp4 + amux + isink + wlboost + sram8x8 with periphery; DRC 0, LVS unique match; density: the tile is filled with the kit's fill rules in build/ and checked in 700 um windows against the kit's limits (0 errors, 58 windows; flow/density.tcl), fill DRC per step (flow/fill_drc.tcl); tile_pump_read has a short form (Vout held at the pump's measured level) |
| faults | planted faults that the checks must catch | `faults/faults.tsv`, `flow/plant_faults.tcl` | 27 faults, all caught. Brief fault 1 (a switch gate on its own branch) does not fail Vout5 on this pump (7.768 V) but breaks the overstress rows (max \|Vgd\| 2.517 V): its catch includes cp4_vgs/cp4_vgd of the same transient. Brief fault 2 (minimum-width output switch) is caught by the output-switch row cp4_outsw20 (Vout20 cannot see it against the frozen 5.5 V). The SRAM fault is in the layout (sram_rd_lay: read driver at 0.42 um in the bitcell layout, tile re-extracted, extracted pattern fails 64 reads), because the schematic pattern test does not see read-port or write-ratio mis-sizes with the 5.7 ns window (doc/faults.md) |

The spec check (`build/report_short.md` after `make test`, `build/report_full.md` after `make`) is
the authority on what holds; `spec/open.tsv` lists what does not.

## CI time
`.ci/run` on a clean clone, pinned to two cores (`taskset -c 0,1`, two jobs, `CI=true`, empty
`HOME`) with one other simulation on the machine's other cores: **539 passed, 0 failed in 3994 s**
(benches 3307 s, planted faults 659 s), above the 60-minute bound on two cores (issue 16). The
long poles of the bench stage are the tile's fill DRC (684 s) and density (466 s), then the pump
transients (cp4_load 340-474 s, cp4_pex_load 408-456 s each).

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
device bench and adds our own rows; `spec/frozen.txt` records the limits and `make test` fails if a
limit, check or brief figure changes.
