# CI time (a case for tests/test_open.tcl's `citime` word)

| | |
|---|---|
| commit | `@COMMIT@` |
| cores | @CORES@ |
| total | @TOTAL@ s |
| result | @RESULT@ |
