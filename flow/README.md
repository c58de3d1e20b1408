# flow/ — how benches, corners and the spec table fit together

All scripts are tclsh 8.6. Outputs go to `build/` (git-ignored).

## Corners (`flow/corners.tcl`)
Name `<process>_<supply>_<temp>`: process `tt ss ff fnsp snfp` (+`_mm` for local mismatch),
supply `min|nom|max` = 0.9/1.0/1.1 x the bench's nominal supply, temp `m40|27|125`.
`fnsp` = fast nfet / slow pfet = the combined library's section `sf` (its header comment is wrong);
`snfp` = library `fs`. Named sets: `nom`, `ci3` (tt_nom_27 ss_min_125 ff_max_m40), `ci3ss` (ci3 + ss_nom_27), `ci5` (ci3 +
fnsp_nom_27 snfp_nom_27), `proc27`, `mcss` (ss_mm_nom_27), `full` (5 x 3 x 3 = 45), `maxcold` (every
process at supply max and -40 C, 5), `none` (`-`, for checks without a corner: DRC, LVS).
A comma list of corner names is also accepted.

## Benches (`benches/<block>/benches.tsv`)
`bench | kind | source | vnom | stage | slowest_s | timeout_s | ci_corners | signoff_corners | extraction`
- `kind spice`: `source` is a deck template. `flow/run_bench.tcl` substitutes
  `{{LIB}}` (the `.lib` line), `{{VDD}}`, `{{TEMP}}`, `{{CORNER}}`, `{{FORM}}` (short|full),
  `{{NSEED}}` (4 short / 40 full), `{{ROOT}}`, `{{RUN}}` (run directory), `{{BUILD}}`,
  `{{LIBFILE}}`, `{{LIBSEC}}`; any placeholder left over is an error. The deck prints each figure
  at full precision (`flow/ngprint.tcl`): `set numdgt=15` in its `.control` block, then per figure
  `echo -n "RESULT <figure> "` and `print <vec>`, which ngspice prints as the one line
  `RESULT <figure> <vec> = <value>` (`%.15e`). Never `echo RESULT fig $&vec`: ngspice 45's echo
  prints a vector with `%g`, 6 digits whatever numdgt is (1.980004 reads 1.98 and passes a max 1.98
  row); a spice deck's `RESULT <figure> <number>` line is an ERROR, and so is a printed value with
  fewer digits (numdgt not set). Figures that outlive an analysis's plot are vectors of the const
  plot (declared before the first analysis), not string variables set from `$&vec`. The walker's
  device lines, the wlboost `VAL` and the SRAM `SMP` lines follow the same protocol
  (`<TAG> <key> <vec> = <value>`); `tests/test_bench_reductions.tcl` (part echo) fails on any `echo`
  of a vector in a deck or deck generator.
- `kind tcl`: `source` is `script.tcl args...`; called as
  `tclsh script args... -corner C -form F -run DIR`, prints `RESULT <figure> <number>` (Tcl
  writes every digit) or passes ngspice's `RESULT <figure> <vec> = <value>` lines through.
  A figure is printed as Tcl writes the double (or `%.9g` and finer), never rounded by a
  `format %.3f`-like form: a value just past a limit must not print onto it (wlb.tcl, trimsel.tcl,
  sramtest.tcl; flow/eq1_check.tcl and integ_check.tcl print their judged figures at `%.9g`).
- `stage`: runs are ordered by stage (1 = layout/extraction before 2 = benches that use it).
  A stage is not a flow-wide barrier: a run waits for all unfinished stage-1 runs and for the
  lower-stage runs of its own block and of the tile block (plus any block it READS, flow/run_all.tcl).
- Start order (flow/run_all.tcl): of the runs that may start, the one with the longest chain of
  measured costs starts first: its own cost plus the longest chain of the runs that wait for it.
  A run's cost is its bench's longest CI run in `benches/ci_cost.tsv` (`bench | ci_s`, with
  `fault:ID` rows for the planted faults), which `make ci-time` writes from a clean-clone CI run
  on two cores; a bench it does not list costs its row's `slowest_s`. So the tile's fill and fill
  DRC (a chain of two long runs) start as soon as the tile layout exists, and a long transient
  never starts last beside an idle core. `run_all.tcl -order` prints the order with each run's cost
  and chain; `plant_faults.tcl -order` the faults' (a fault's own measured run, else its check
  bench's cost). The order decides which free run starts next, never what a run waits for.
- `extraction`: the RC corner of `spec/extraction.txt` of the extraction the bench's run makes or
  reads (`flow/pex.tcl`, a script that calls it, an extracted netlist `build/pex/...`, or the
  result of a bench that reads one), `-` for a run on schematics or a layout check.
  `tests/test_conditions.tcl` holds it to the bench's source; `rows BLOCK extracted` of
  `spec/items.txt` (flow/verdict.tcl) reads it, never a row's condition text.
- Every bench runs in both forms: a corner set `skip` is refused (`run_all.tcl` stops, the spec
  check fails the row, `tests/test_spec.tcl` fails the table).
- Each row is checked when a table is read (`load_benches`, flow/common.tcl): `stage` and
  `timeout_s` positive integers, `vnom` a positive number or `-`, `kind` spice or tcl; a bad value
  is an error naming file:line, column and value.
Results: `build/results/<bench>/<corner>.res`: one `figure value` line per figure, or `ERROR cause`,
or `HANG ...`; then `_runtime_s`, `_commit` (a result with figures) and last `_form`, the form of
the run. `_commit` names the run: the commit of the tree it used, taken as it starts (`run_commit`,
flow/common.tcl): `git rev-parse --short HEAD`, `<hash>-dirty` when `git status` shows a tracked
file under `cells/`, `benches/`, `flow/` or `spec/` changed, `none` where no commit names the tree
(no git, or a copy that is no checkout of its own: the fault planter's `build/faults/<id>/tree`, a
test's copy); it never fails a run. Every generated document names in its header the runs its
figures come from (`ds::runs`: each commit with its benches and corners; a result without
`_commit` is "run commit not recorded"), and the sign-off report's status line names the commit
it ran on and refuses a result of another commit or without one (flow/signoff_report.tcl); it says
"signed off" only when every limit is met at every corner with none open (a corner listed in
`spec/open.tsv` is not met) and the tree had no tracked changes. The
file is strict (`read_result_file`, flow/common.tcl): a figure written twice, a token after the
value, a value that is not a finite number, a line that does not parse, an unknown `_` entry, a
`_commit` that is not a hash, `<hash>-dirty` or `none`, a line after `_form` or no `_form` at all (an
empty or truncated file) is an ERROR naming file and line, and the file then gives no figure.
`run_bench.tcl` writes it so: a RESULT line that does not parse as `RESULT <figure> <number>`, a
figure printed twice, a reserved name (`_...`, ERROR, HANG), a tool
that exits non-zero or on a signal after printing figures: ERROR. The spec check holds `_form` to
the form it checks (a short-form result in `-form full`, or the reverse, fails the row), fails a
stale result (below, Fresh results), and a
bench that reads another's figures reads them with `read_result_form` (cp4_stress, the tile
read's short form, the trim selection): a result of another form is an ERROR there too.
Any tool error, missing RESULT, or NaN is an ERROR, never a pass.
A figure that cannot be negative (a peak-to-peak, a count, a magnitude |x| or a sigma) is declared
in `nonneg.tsv` beside its bench table (`bench | figure | kind | what`, kind `peak-to-peak`, `count`
or `magnitude`); `run_bench.tcl` turns a negative value of it into an ERROR naming the figure (a max
and a min that changed places, a comparison turned round), and a malformed `nonneg.tsv` into an
ERROR of every run of that table (`tests/test_bench_reductions.tcl`).

### Fresh results: the inputs of a run
A result is this design's figure when it was made from today's inputs on a commit, never because
its file is newer (`flow/inputs.tcl`). `run_bench.tcl` records, as a run starts, the hash of its
inputs (`_inputs`) beside its commit (`_commit`) and writes their manifest beside the result
(`build/results/<bench>/<corner>.inputs`, one `SHA-1 PATH` line each). The inputs of a bench: its own
row of its bench table (but the hang guard `timeout_s`, the measured `slowest_s` and the stated
`extraction`, which change no figure); every file of its table's folder and of every folder under
`cells/`, `benches/` or `tests/cases/` an input names, followed to the end, and of the folders it
reads (`benches/reads.tsv`); `flow/run_bench.tcl` and every flow script an input's code names
(a comment or a message names no input); the spec files an input's code reads (`extraction_table`:
`spec/extraction.txt`; `spec_rows`: every spec table). Prose (`*.md`) is no input. The spec check,
the sign-off report and the fault planter's control hold a result to today's hash of its bench's
inputs and to its commit: another hash (naming the inputs changed since the run, from the
manifest), no hash, a `_commit` that is missing, `none`, `-dirty` or unknown to git: stale. A run
made in a tree with changes not committed is so never a figure of the spec check: commit, then run.
A block's inputs (`inputs::block_manifest`) are its benches' (those `make signoff BLOCK=` runs) and
its spec rows (bench, measure, check, limit, unit, corner sets); the sign-off report records their
hash (`| inputs |`), and `make open` counts a sign-off (`signoff`, `signed`) only while today's
inputs hash the same, else names the inputs changed since its commit (from that commit's tree,
extracted once to `build/commit_trees/`). A generated document's runs (`stamped`) count only while
each bench it names has the inputs it had on its run's commit. `make open` also holds the list
against every committed sign-off report: each OPEN or FAIL cell a line of the list; in a current
report each listed corner of its block's sign-off set OPEN there. The spec check and the sign-off
report judge a cell against the list by one rule (`verdict::cell`): a met corner still listed fails
both, naming the line to remove. (`tests/test_inputs.tcl`, `tests/test_signoff.tcl`,
`tests/test_freshness.tcl`, `tests/test_open.tcl`.)

### The hang guard
Verdicts come from figures against the spec, never from a run's duration. A bench's `timeout_s` is
only a hang guard: the tool runs under `timeout` for `ceil(timeout_s x FLOW_HANG_SCALE)` seconds
(`hang_guard`, flow/common.tcl; `FLOW_HANG_SCALE` defaults to 1, a non-number or a value <= 0 is an
error naming it). When the guard fires, the result is one line
`HANG <bench> @ <corner>: no end within the hang guard of N s (timeout_s T x FLOW_HANG_SCALE S); a machine error, not a figure; run folder <dir>`
(plus `_form`) and `run_bench.tcl` exits 3. The inner limits of the tools scale by the same factor
and report the same way: `lf_magic` (flow/layout_lib.tcl, 600 s; 3000 s for density, 3300 s for fill DRC)
and the KLayout coverage of `flow/density.tcl` (3000 s) print `HANG <what>: ...` and exit 3, and
the run's result is HANG. `read_result` keeps a HANG line under `HANG` and under `ERROR` (no
figure for any reader); the spec check shows such a row as `HANG` (bench, corner, run folder),
counts it as failed, and `spec/open.tsv` cannot make it OPEN; the fault planter reports a fault
whose prep, control or check run hangs as `HANG`, neither caught nor escaped, and counts it on the
escaped side of `faults: N caught, N escaped`. A slower or busier machine sets `FLOW_HANG_SCALE`
(2, 3, ...) instead of editing the tables.
Each bench row also holds `slowest_s`, the slowest run of the bench measured with every core busy:
the CI form on a clean clone pinned to two cores with two jobs, or a larger figure recorded on a
loaded machine (the cp4 sign-off's longest run, 1377 s, for every cp4 transient; the tile read's
full form, 4610 s; the tile's fill DRC 649 s and density 383 s on a busy 2-core host).
`tests/test_conditions.tcl` holds every `timeout_s`, and each inner guard against the steps that
use it, to at least 5 x `slowest_s`. A bench's budget of work is counted, not timed: simulated
time, maximum step, periods to a steady state, seeds.

## Spec (`spec/<block>.tsv`)
`id | block | figure | condition | bench | measure | check | limit | ci_limit | brief | unit | reason | ci_corners | signoff_corners`
`check`: `min`, `max`, `abs` (|v| <= limit), `eq`, `report` (must be measured). `ci_limit` is `-`
(the short form holds `limit` too) or, for a count of Monte Carlo runs only, the short form's seed
count (`nseed short`, flow/common.tcl). `brief` is the figure in the brief's own words (its
acceptance lists of use cases 1-4; the test reads them from the fixture `tests/fixtures/brief.txt`)
or `ours`. `reason` is `-` or `hand_analysis.md#<anchor>`, the section
of the hand analysis that sets an own row's limit or gives a change of its bench or corners. A
limit never changes: a brief row's limit is the number the brief writes (`tests/test_spec.tcl`). Each
row's check, limit, brief figure, reason, bench, measure and both corner sets are frozen in
`spec/frozen.txt` (`flow/freeze_spec.tcl -add` records new rows, `-revise ID` a change of reason,
bench, measure or corner sets that has a new written reason; it refuses a changed check, limit or
brief figure); `tests/test_spec.tcl` fails when a row differs from its record,
`tests/test_conditions.tcl` when the record changed in its committed history (git) without a new
reason, when a check, limit or brief figure in the table or in spec/ is not the first one the row
was frozen with, or when a row was removed; the spec check fails when it checks fewer rows than the
frozen table holds.
Every DRC, LVS, density and fill bench has a row.

## Conditions (`spec/supplies.txt`, `spec/conditions.txt`, `spec/extraction.txt`)
What the brief fixes besides the limits, held by `tests/test_conditions.tcl` (no simulation):
- `supplies.txt`: `folder | vnom | brief`, the nominal supply of each bench folder with the words
  of the brief that set it; every bench's `vnom` is its folder's.
- `conditions.txt`: `id | load_uA | process | supply_V | temp_C | brief`, the condition of each brief
  figure; the row's corner sets resolve to it (`corners::parse`, `corners::supply`, as the decks
  receive `{{LIB}} {{VDD}} {{TEMP}}`), its measure names the load and the bench's load segment of
  that name applies it; `every` is the 45-corner sign-off with CI at tt and two extremes.
- `extraction.txt`: `rc | cthresh_ff | coupling_c | dnw_substrate_c | resistance | processes`, the
  RC corners `flow/pex.tcl` runs Magic with (`-rc`, default `typ`) and the process corners signed
  off with each; the hand analysis (`doc/hand_analysis.md#extraction`) states the same values, and
  every post-layout row (bench `*pex*`) names `extraction <rc>` in its condition and runs only at
  those pairs.
The test also holds the corner names to the devices (`tests/cases/conditions/idsat_27.tsv`, from
the device bench: `fnsp` loads a section whose nfet is faster and pfet slower than tt, and so on),
the Cpar written beside the pump sizes to the parasitic table, and applies each of its mutations
(a corner's section, supply factor or temperature, a bench's supply, a row's corner set or measure,
the extraction threshold, a limit moved in both `spec/` and `frozen.txt`) to a scratch copy in
`build/conditions_mut/`, which must fail.

## Verdicts (`flow/verdict.tcl`)
The one comparison of a figure with a limit (`verdict::judge`, `verdict::compare`), used by the
spec check, the fault planter and the datasheets. A figure is a finite decimal number: NaN, Inf,
`1e999`, text, a missing figure, an ERROR line in the result, a missing or empty result file fail
every check kind. `tests/test_gates.tcl` holds each kind at, just inside and just past its limit.

## A gate that cannot judge fails
Every gate gives ERROR (a failed row, never 0, PASS or a skip) when its input is missing, empty,
truncated, garbled, stale, of the wrong form, or comes from a tool that crashed, timed out or left
an error in its log; each has a test in `make test` that removes its input and one that garbles it:
- result files, the bench runner, the spec check, the verdict, the open list, the frozen table and
  its history (a shallow clone fails, naming it): `tests/test_inputs.tcl`; the machine set-up (a
  missing or empty kit file, a missing tool, a tool version that cannot be read): `tests/test_setup.tcl`;
- the layout gates: `tests/test_layout_gates.tcl` (real Magic and netgen on a tiny cell, stand-in
  `magic`, `netgen`, `klayout` in `tests/cases/layout_gates/`). A Magic run fails on a crash, a
  non-zero exit or a log line that means a broken input (`lf_magic_failures`, flow/layout_lib.tcl);
  the gates add `lf_magic_read` (a cell that could not be read or was made anew is an error). DRC
  holds each cell's count against its bounding box (an empty or unread cell is an error) and its
  listed rules; LVS reads netgen's whole report (`lf_lvs_verdict`: the final result, the top cell's
  own result and pin table against the reference pins, property errors in every form), its exit
  code and `LVS Done.`; extraction needs the cell read and defined in the netlist; density holds
  every limit of the kit's `check_density.py` against its message and needs every layer and step
  cell in the coverage (a limited layer that is absent is an error); fill DRC needs both passes of
  every step of `fill.txt`;
- the overstress walker, the post-layout walk, the eq. (1) check and the integration check:
  `tests/test_walker.tcl` (a stand-in `ngspice` in `tests/cases/walker/`). The walker checks the
  run before any figure: ngspice's exit code, no error line in its output or messages, its end
  markers, and every MOSFET (thin oxide, listed once), MIM section and junction of the flattened
  netlist reporting exactly one line of finite figures; a missing, repeated or unknown device or a
  `nan` is an ERROR naming it. `-short_from` needs one WORST line per figure at the result's value.
  `benches/cp4_layout/pex_load.tcl` walks with the same checks; `eq1_check.tcl` checks the run's
  result, its device list and walker line, the parasitic table and the sizes;
- the generated documents and the fault planter's control: `tests/test_docs_gates.tcl`. Every
  generator (`flow/datasheet_*.tcl`, `flow/hand_analysis.tcl`, `benches/cp4_layout/report.tcl`,
  `flow/signoff_report.tcl`) follows one rule (`flow/doc_lib.tcl`): a cell that cannot show a
  figure carries the one marker `**MISSING**` and says why (`ds::missing`: `**MISSING** (not run:
  no result file ...)`, `**MISSING** (ERROR: <cause>)`); the `complete` word of `spec/items.txt`
  reads that marker alone, so document prose never writes it; a table over corners lists
  every corner of the bench's set (signoff_corners when a result is of the full form, else
  ci_corners) and every other corner with a result, so a corner in error is never left out of a
  table or a plot; a picture that cannot be drawn says so in its place; the file is written, then
  the generator exits 1 naming every missing or failed result. The fault planter
  (`flow/plant_faults.tcl`) takes a fault's control (the clean design's result, which must not be
  caught) from `build/results` only when it is of the short form, holds no ERROR or HANG and was
  made from today's inputs on a commit (Fresh results, above); otherwise the control runs in the copy, and the table says why. A `pending` fault row fails the
  stage (listed on a `pending:` line, counted on the escaped side of `faults: N caught, N escaped`).
  A fault table with no rows is an ERROR before anything runs, and the planter prints the rows it
  ran and listed against the table's (`fault rows: N run, N pending ..., of N rows in TABLE`);
  `make test` holds its closing count to every row of `faults/faults.tsv` (tests/stages.tsv,
  tests/test_stage_counts.tcl).

## Worst means worst
Every worst, least or greatest value that is judged, reported or shown (a max or min over devices,
time, loads, corners, seeds, codes, trim steps, density windows, cells or steps; a worst-corner
pick; a range; a largest change) has a test on unequal inputs given in both orders, which fails
when min and max change places or the comparison is turned round; and every check over several
items has a case with one item just past its limit while the rest pass (each side, each term of
the verdict; the walker's overstressed device first, middle and last), beside the same case just
inside, which passes:
- the overstress walker, the post-layout walk, eq. (1) and the integration check:
  `tests/test_walker.tcl` (stand-in ngspice, and the generated measure lines run by the real
  ngspice on a small deck with a spike early, late, negative or before the window);
- the pump's equation tables, the Cpar table's largest change and largest wire C, the sizing:
  `tests/test_sizing.tcl`;
- the spec check (worst corner shown, a report row's range), the verdict, the sign-off report
  (worst corner, longest run), the datasheets (ranges, worst |err|, plot ranges), density
  (every limited layer, window and whole layout, each side), fill DRC steps and DRC cells:
  `tests/test_gates.tcl`, `tests/test_signoff.tcl`, `tests/test_docs_gates.tcl`,
  `tests/test_layout_gates.tcl`;
- the benches' own reductions (each deck's `.control` section run by ngspice on a synthetic
  circuit, the Tcl benches on canned output: ripples, trim steps, Monte Carlo seeds, codes,
  lobes, switches): `tests/test_bench_reductions.tcl`;
- the fault planter's catch terms (`A or B`, `A and B`, each side) and LVS over several cells:
  `tests/cases/faults/selftest.tcl`, `tests/test_layout_gates.tcl`.
A peak-to-peak, a count or a magnitude below zero is an error, not a figure: `nonneg.tsv` beside a
bench table (run_bench), `verdict::negative` for rows whose unit is a count (the spec check and the
sign-off report), and the walkers refuse a negative largest |V|.
Each reduction is a row of `tests/cases/mutants/*.tsv` (file, the exact text, the text turned
round, the test that must fail); `make mutants` (tests/mutants.tcl) makes each change in a copy of
the tree and runs the row's test there (not a stage of `make test`: a test file a row).

LVS (`flow/lvs.tcl`) runs netgen twice: with the kit's setup as it is (1 % tolerance on W and L,
parallel devices merged by adding W, series resistors by adding L), and with merging off for every
device class against a reference whose m=N devices are written out and each device cut into the
fingers or segments the layout draws (`spice::per_device`, flow/spice_lib.tcl), so one finger of
eight or one segment of a chain is held to the tolerance by itself; and it holds the extracted
cell's port order to the netlist's (post-layout benches instantiate an extracted cell by
position; no option loosens it). netgen takes an unknown merging word (`series nope`) without a
word and an abbreviation (`disabl`) by prefix, so the per-device pass's words must be netgen's
words that turn merging off, whole (`lf_merge_words`); its setup prints what netgen holds for every
device class of both circuits, and a class left merging is an ERROR (`lf_merge_held`); and its
report's device count of the top cell must equal the extraction's (through the hierarchy) and the
per-device reference's, or the run is an ERROR naming the cell and both counts (`lf_lvs_devices`,
`lf_spice_devices`, flow/layout_lib.tcl): a pass that merged counts fewer and says nothing of each
device. `lvs_match` is 1 only when both passes match uniquely with no
property error and the order holds. The fault table holds, per block with LVS, one device's W and
L at x1.015 and x0.985 (caught), the same at x1.005 / x0.995 (status `passes`: LVS must still
match), one finger and one segment just past the tolerance, and two ports swapped in a `.subckt`
line (doc/faults.md).

## The open list (`spec/open.tsv`)
Everything not built, not run or not met, in two kinds of line
(`id | corner | measured | limit | cause | tracked | analysis | attempts`):
- a spec row and corner: a figure not yet met. A failing corner listed there is OPEN and does not
  fail the spec check; a failing corner not listed fails it; a listed corner that the run checks and
  finds met fails the run until its line is removed (so sign-off-only corners are held by the full
  form). `measured` is the value seen, or `error` for a run that gives no figure there (its cause in
  `cause`): such a corner is OPEN while the run still errors, and the line must be updated once the
  run gives a figure.
- a named item of `spec/items.txt` (corner `-`): an item of the brief (its words quoted verbatim,
  held against the brief's text by tests/test_open.tcl) or of our own sign-off whose `done_when` is not met on
  the tree. `measured` is the best figure so far with its unit, one a committed document shows with
  the run that made it, else `not built` or `not run`; `limit` is the item's `done_when`.

`done_when` is one word of a fixed vocabulary, evaluated by `verdict::done_when` (flow/verdict.tcl
lists them): `row ID`, `rows BLOCK extracted|mc`, `corner ROW CORNER`, `cicorners ROW...` (the row's
CI set holds tt_nom_27 and two extreme corners), `signoff BLOCK` (doc/signoff_BLOCK.md names a
commit git finds and every cell met), `signed ROW...` (met in its block's sign-off summary),
`catch FAULT TERM, TERM` (the fault is active and every alternative of its catch holds one of the
terms, so the fault stage demands it), `file PATH`, `complete PATH` (a generated document with no
MISSING cell), `citime SECONDS CORES` (doc/ci_time.md: lines `| commit | `HASH` |`, `| cores | N |`,
`| total | T s |`, `| result | N passed, 0 failed |`). A `done_when` that cannot be evaluated is an
error, never done. The table must also hold an item for every spec row whose CI set lacks the
typical and two extreme corners, every block (its sign-off report) and every block with a layout
(its post-layout rows): `verdict::items_missing`.

`make open` (flow/open_list.tcl, also the last lines of `make test`) prints the list and each item's
state, and fails when the list is malformed, an item not done is not listed, a done one is listed,
an item's `done_when` cannot be evaluated, or the table lacks a needed item. Every spec check prints
the list and checks the form of its item lines. `analysis` (a doc anchor `PATH.md#ANCHOR`, `<a
id="ANCHOR">` in it) and `attempts` (at most three `COMMIT:FIGURE`, `;` between) are `-` until
written; `make release` (flow/release.tcl) refuses while any line stands without an analysis in a
file git tracks and three attempts that are three changes to the design or its benches: three
distinct commits git finds, their trees under `cells/` and `benches/` pairwise different (not a
rerun), each figure failing the line's limit (a spec row's check; `citime`: a time in s above the
bound; `signoff`/`signed`: a count above 0 of what is not met; an item of another word measures no
figure, and its line cannot stand at a release), naming each line that blocks (`-open`: that step
alone). `make open` also holds the list against the committed sign-off reports (Fresh results,
above). tests/test_open.tcl and tests/test_freshness.tcl hold all of this.

## CI time (`make ci-time`, flow/ci_time.tcl)
`make test` runs its self-test stages one after another beside the bench stage (two lanes: the
self-tests' one process would leave a core idle), then the planted faults, which take their
controls from the benches' results; it prints the stage table and the ten slowest runs (bench runs
from their result files' `_runtime_s`, planted faults from the fault stage's log). `.ci/run` gives
`make test` one job a core it may use (`nproc`). The 8x8 array's decks (benches/sram/sramtest.tcl,
and the wordline boost's regulation decks, which carry the array as its load: benches/wlboost/wlb.tcl)
use ngspice's KLU direct solver (`write_spiceinit DIR klu`, flow/common.tcl; `make setup` fails on
an ngspice built without it): the largest matrices of the flow, every figure equal to 1e-9 against
Sparse 1.3 in about four fifths of the time. Every other run keeps Sparse 1.3: on the ac analysis
of cp4_nodecap ngspice 45's KLU gives other capacitances than Sparse at any frequency (sch_c0_ff
0.417 against 0.913 fF, sch_cnode_ff 12.68 against 12.27 fF at tt_nom_27), and on the earlier
wlboost transients without the array its roundoff moved the trim code chosen at ss_nom_27 (0 to 1;
the CI runs of 32d0f08 and 1495291). `make ci-time` is a benchmark, not a test: `.ci/run` on a clean clone of HEAD under
`taskset -c 0,1`, as a fresh machine runs it; it writes `doc/ci_time.md` (commit, cores, the
machine's cores, wall time, closing line, stage table, the ten slowest runs) and the measured cost
table `benches/ci_cost.tsv`. No verdict comes from a duration; `tests/test_ci_time.tcl` holds the
slowest-run list, the stage table, the cost table and both start orders on unequal costs given in
both orders.

## Commands
- `tclsh flow/run_bench.tcl <bench> <corner> ?-form short|full?`
- `tclsh flow/run_all.tcl -form short|full ?-jobs N? ?-only b1,b2? ?-block dir? ?-rows_of block? ?-list?`
  (`-block`: the benches of `benches/<dir>/`; `-rows_of`: the benches the spec rows of that block
  name, plus the lower-stage benches of their folders (and of the folders they read) that they
  need; `-list`: print the runs without running them)
- `tclsh flow/check_spec.tcl -form short|full ?-block name? ?-report file.md?` (`-block`: the rows
  whose block column is `name`; a block no row names is an error)
- `make signoff BLOCK=cp4`: `run_all.tcl -form full -rows_of cp4` on `JOBS` jobs, then
  `check_spec.tcl -form full -block cp4` and `tclsh flow/signoff_report.tcl cp4`, which writes the
  committed report `doc/signoff_cp4.md` (per row and corner: value, margin, worst device; the worst
  corner per row; the commit, the hash of the block's inputs, run time, jobs and cores) from the
  result files; a missing, failed or stale result, one from another commit than the stamp or
  without its `_commit`, one of other inputs or without its `_inputs`, or a met corner still listed
  in `spec/open.tsv`, fails it. Prints the wall time of the run phase and of the whole target.
- `tclsh flow/stress.tcl -deck TEMPLATE ... ?-method gear|trap? ?-tmax T? ?-segs NAME? ?-win_from T?`:
  the overstress walker on a deck's one transient (every MOSFET's |Vgs| |Vgd| |Vgb|, MIM sections,
  DNW junctions, from the simulator's flattened netlist); each deck states its integration method
  and maximum step (`.option method=`, the `tran` step), printed as `INTEG method=.. tmax=..`.
- `tclsh flow/integ_check.tcl -deck TEMPLATE` (bench cp4_integ): the deck at its corner with its
  own setting, with the step halved and with the other method; reports the worst figure's change.
- `tclsh flow/size_pump.tcl`: the pump's sizes (cells/cp4/cp4_sizes.spice) from eq. (1)
  (`flow/pump_eq.tcl`) with the parasitic table cells/cp4/cp4_cpar.tsv; stops naming the limiting
  term when no clock meets its targets.
- `tclsh flow/cpar_feedback.tcl` (`make cpar-loop`): size -> layout -> extract -> device C and ring
  benches -> parasitic table -> size, until the sizes stop changing (at most CPAR_ITER passes);
  `-check 1` (bench cp4_cpar_check) holds the committed table against the run's extraction.
- `tclsh flow/eq1_check.tcl -view sch|lay` (benches cp4_eq1, cp4_pex_eq1): eq. (1) against the
  schematic or extracted pump's run at a corner.
- `tclsh flow/open_list.tcl` (`make open`), `tclsh flow/release.tcl ?-tag NAME?` (`make release`)
