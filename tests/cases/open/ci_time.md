# CI time (a case for tests/test_open.tcl's `citime` word, in the form flow/ci_time.tcl -bench writes it)

| what | value |
|---|---|
| commit | `@COMMIT@` |
| cores | @CORES@ |
| machine | 8 cores (nproc --all) |
| total | @TOTAL@ s |
| result | @RESULT@ |
| planted faults | @FAULTS@ |
| exit code of .ci/run | @EXIT@ |

## Stage table (tests/run.tcl)

| stage | s | state |
|---|---:|---|
| flow self-tests | 23 | ok |
| benches (short) | 2491 | ok |
| planted faults | 640 | @STAGE@ |
| all stages | 3184 | |

## The ten slowest runs (of 2)

| run | s |
|---|---:|
| cp4_load @ tt_nom_27 | 208.8 |
| fault cp4_out_min | 144.7 |
