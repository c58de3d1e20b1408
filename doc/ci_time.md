# CI time

Written by `make ci-time` (flow/ci_time.tcl -bench): a clean clone of the commit below, `.ci/run` run as a
fresh machine would (`env -i` with PATH, PDK_ROOT and an empty HOME) under `taskset -c 0,1`.  The
machine's other cores are not held free: what else ran on them shares its memory and caches with this run.
A benchmark, not a test: no verdict comes from a duration; the brief's CI paragraph bounds CI at 60
minutes on two cores (spec/items.txt, ci_time).

| what | value |
|---|---|
| commit | `6b17c59` |
| cores | 2 |
| machine | 8 cores (nproc --all) |
| total | 1641 s |
| result | 3079 passed, 0 failed |
| planted faults | 97 caught, 0 escaped |
| exit code of .ci/run | 0 |

## Stage table (tests/run.tcl)

| stage | s | state |
|---|---:|---|
| flow self-tests | 23 | ok |
| sign-off self-tests | 2 | ok |
| machine set-up | 7 | ok |
| frozen spec | 0 | ok |
| conditions | 7 | ok |
| gates | 1 | ok |
| inputs | 1 | ok |
| open list | 11 | ok |
| layout gates | 78 | ok |
| walker checks | 27 | ok |
| documents | 14 | ok |
| bench reductions | 57 | ok |
| generated files | 0 | ok |
| pump sizing | 34 | ok |
| CI time | 0 | ok |
| fault planter self-test | 24 | ok |
| benches (short) | 1433 | ok |
| spec check (short) | 0 | ok |
| planted faults | 207 | ok |
| all stages | 1640 | |

## The ten slowest runs (of 219)

| run | s |
|---|---:|
| tile_fill_drc @ na | 247.4 |
| tile_density @ na | 243.6 |
| cp4_powerup @ ss_max_m40 | 217.4 |
| cp4_integ @ ss_max_m40 | 200.8 |
| sram_mc @ ss_mm_nom_27 | 190.4 |
| cp4_load @ ff_max_m40 | 146.7 |
| cp4_load @ ss_max_m40 | 134.9 |
| cp4_pex_load @ ff_max_m40 | 132.5 |
| cp4_load @ ff_max_125 | 127.6 |
| cp4_pex_load @ tt_nom_27 | 127.4 |
