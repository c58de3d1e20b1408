#!/usr/bin/env tclsh
# Self-tests of the flow: bad inputs must fail with their cause, good ones must pass.
# Uses the decks and tables in tests/cases/flow/ (never the real benches).
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases flow]
set env(FLOW_BENCH_TABLES) [file join $cases benches.tsv]
# the case tables are held against a one-row frozen table and an empty open list
set env(FLOW_FROZEN_TABLE) [file join $cases frozen_one.txt]
set env(FLOW_OPEN_TABLE) [file join $cases open_empty.tsv]
source [file join [file dirname [info script]] lib.tcl]
# run a flow script; returns {exitcode output}
proc run {args} { exec_rc tclsh {*}$args }
proc resfile {bench corner} {
    global root
    set f [file join $root build results $bench $corner.res]
    if {![file exists $f]} { return "" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}
set rb [file join $root flow run_bench.tcl]
set cs [file join $root flow check_spec.tcl]

# 1. good deck passes and the supply is scaled by the corner
lassign [run $rb t_ok tt_nom_27] c o
check "good deck runs" [expr {$c == 0 && [regexp {vmid 1(\.0+)?\s} [resfile t_ok tt_nom_27]]}] "exit $c: $o"
lassign [run $rb t_ok tt_max_27] c o
check "supply max = 1.1 x nominal" [expr {$c == 0 && [regexp {vmid 1\.1} [resfile t_ok tt_max_27]]}] "exit $c: [resfile t_ok tt_max_27]"

# 2. bad benches: each must exit non-zero and leave ERROR with the cause in its result
foreach {bench corner cause} {
    t_syntax      tt_nom_27 {unknown subckt}
    t_noresult    tt_nom_27 {no RESULT line}
    t_nan         tt_nom_27 {not a number}
    t_inf         tt_nom_27 {not a number}
    t_missmeas    tt_nom_27 {tool error}
    t_placeholder tt_nom_27 {unresolved placeholder}
    t_slow        tt_nom_27 {timeout}
    t_nosuchdeck  tt_nom_27 {missing}
    t_badkind     tt_nom_27 {unknown bench kind}
    t_ok          xx_nom_27 {unknown process}
    t_ok          tt_high_27 {unknown corner}
    t_nobench     tt_nom_27 {unknown bench}
} {
    lassign [run $rb $bench $corner] c o
    set r [resfile $bench $corner]
    check "$bench @ $corner fails with '$cause'" [expr {$c != 0 && [string match "ERROR*" $r] && [string match -nocase "*$cause*" $r]}] "exit $c, result '$r'"
}

# an unknown form is an error with its cause, not a silent short run (runner and spec check)
lassign [run $cs -form bogus] c o
check "check_spec -form bogus fails" [expr {$c != 0 && [string match "*form must be short or full*" $o]}] "exit $c: $o"
lassign [run $rb t_ok tt_nom_27 -form bogus] c o
check "unknown form 'bogus' fails" [expr {$c != 0 && [string match "*form must be short, full or fault*" $o]}] "exit $c: $o"

# 3. the spec checker: one good table passes, each bad one fails with its cause
run $rb t_ok tt_nom_27; run $rb t_ok tt_max_27; run $rb t_nan tt_nom_27; run $rb t_inf tt_nom_27
foreach {tbl want cause} {
    spec_ok.tsv             0 {1 passed, 0 failed}
    spec_violated.tsv       1 {FAIL s_fail}
    spec_malformed.tsv      1 {malformed row}
    spec_missing_figure.tsv 1 {missing from t_ok}
    spec_bad_check.tsv      1 {unknown check}
    spec_bad_corner.tsv     1 {unknown process}
    spec_bad_limit.tsv      1 {not a number}
    spec_run_error.tsv      1 {not a number}
    spec_dup_id.tsv         1 {duplicate id}
    spec_inf.tsv            1 {FAIL s_inf}
} {
    set env(FLOW_SPEC_TABLES) [file join $cases $tbl]
    lassign [run $cs -form short] c o
    check "check_spec $tbl exits $want with '$cause'" [expr {($c != 0) == $want && [string match "*$cause*" $o]}] "exit $c: $o"
}
unset env(FLOW_SPEC_TABLES)
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
