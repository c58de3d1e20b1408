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
# the hang guard's factor is set per check below (the case benches are tiny: no machine needs one)
unset -nocomplain env(FLOW_HANG_SCALE)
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

# 1a. the run's stamp: `_commit` of the tree the run used (flow/common.tcl run_commit), before
# `_form`: here the checkout's short hash (-dirty with a tracked change under cells/ benches/ flow/
# spec/, found here with git itself); in a copy that is no checkout of its own `none`, never a
# failure; in a repository of its own its commit, -dirty only for a tracked change in those folders
set head [exec git -C $root rev-parse --short HEAD]
set tstamp [expr {[exec git -C $root status --porcelain --untracked-files=no -- cells benches flow spec] eq "" ? $head : "$head-dirty"}]
check "t_ok's result records the run's commit ($tstamp) and the hash of its inputs just before _form" \
    [regexp "\n_commit [regsub -all {[-]} $tstamp {\\-}]\n_inputs \[0-9a-f\]{40}\n_form short\n\$" [resfile t_ok tt_nom_27]] [resfile t_ok tt_nom_27]
source [file join $root flow common.tcl]
set d [read_result t_ok tt_nom_27]
check "read_result keeps _commit beside the figures" [expr {![dict exists $d ERROR] && [dict get $d _commit] eq $tstamp && [dict get $d vmid] == 1}] $d
# the reader: a _commit value that is not a commit is an error naming the line, and no figure
set cf [file join $root build commit_case bad.res]
file mkdir [file dirname $cf]
foreach {what v} {"a word" HEAD "a hash with a suffix" abc1234+dirty "upper case" ABC1234} {
    set fh [open $cf w]; puts $fh "vmid 1\n_commit $v\n_form short"; close $fh
    set d [read_result_file $cf]
    check "read_result_file: _commit '$v' ($what) is an error naming the line" \
        [expr {[string match "*bad.res:2: _commit '$v' is not a commit*" [join [dict get $d ERROR]]] && ![dict exists $d vmid]}] $d
}
# a copy under build/ that is no checkout of its own (git would answer for this checkout around it)
proc copy_case {dst} {
    file delete -force $dst
    file mkdir [file join $dst tests cases]
    file copy [file join $::root flow] [file join $dst flow]
    file copy [file join $::root tests cases flow] [file join $dst tests cases flow]
}
proc case_run {dst} {
    lassign [exec_rc env FLOW_BENCH_TABLES=[file join $dst tests cases flow benches.tsv] tclsh [file join $dst flow run_bench.tcl] t_ok tt_nom_27] c o
    set f [file join $dst build results t_ok tt_nom_27.res]
    list $c $o [expr {[file exists $f] ? [string trim [exec cat $f]] : ""}]
}
set nogit [file join $root build commit_case nogit]
copy_case $nogit
lassign [case_run $nogit] c o r
check "a copy that is no git checkout: the run passes and records _commit none" \
    [expr {$c == 0 && [regexp {\n_commit none\n_inputs [0-9a-f]{40}\n_form short$} $r]}] "exit $c: $o | $r"
set repo [file join $root build commit_case repo]
copy_case $repo
set git [list git -C $repo -c user.name=flow -c user.email=flow@case -c commit.gpgsign=false]
exec {*}$git init -q
exec {*}$git add flow tests
exec {*}$git commit -qm "case repository"
set rhead [exec {*}$git rev-parse --short HEAD]
lassign [case_run $repo] c o r
check "a repository of its own, clean: _commit is its commit ($rhead)" [expr {$c == 0 && [regexp "\n_commit $rhead\n_inputs \[0-9a-f\]{40}\n_form short\$" $r]}] "exit $c: $o | $r"
set fh [open [file join $repo flow README.md] a]; puts $fh "a tracked change"; close $fh
lassign [case_run $repo] c o r
check "a repository of its own, a tracked file under flow/ changed: _commit $rhead-dirty" [expr {$c == 0 && [regexp "\n_commit $rhead-dirty\n_inputs \[0-9a-f\]{40}\n_form short\$" $r]}] "exit $c: $o | $r"
exec {*}$git checkout -q -- flow/README.md
set fh [open [file join $repo flow untracked.txt] w]; puts $fh "not tracked"; close $fh
set fh [open [file join $repo tests cases flow frozen_one.txt] a]; puts $fh "# a tracked change outside cells/ benches/ flow/ spec/"; close $fh
lassign [case_run $repo] c o r
check "a repository of its own, an untracked file under flow/ and a change under tests/: _commit $rhead (not dirty)" \
    [expr {$c == 0 && [regexp "\n_commit $rhead\n_inputs \[0-9a-f\]{40}\n_form short\$" $r]}] "exit $c: $o | $r"
file delete -force [file join $root build commit_case]

# 1b. a figure just past a round limit keeps every digit on the real ngspice (flow/ngprint.tcl:
# numdgt 15, echo -n + print): x = 1.980001 gives 1.980001 (ngspice's echo printed 1.98) and fails
# a max 1.98 verdict; y = 7.4999996 gives 7.4999996 (echo: 7.5) and passes a max 7.5 verdict
source [file join $root flow verdict.tcl]
lassign [run $rb t_fullprec tt_nom_27] c o
set r [resfile t_fullprec tt_nom_27]
set fx [expr {[regexp -line {^x (\S+)$} $r -> v] ? $v : {}}]
set fy [expr {[regexp -line {^y (\S+)$} $r -> v] ? $v : {}}]
check "real ngspice: x = 1.980001 is written 1.980001, y = 7.4999996 is written 7.4999996" [expr {$c == 0 && $fx eq "1.980001" && $fy eq "7.4999996"}] "exit $c, x '$fx', y '$fy': $o | $r"
lassign [verdict::judge max 1.98 $fx] ok why
check "real ngspice: x $fx fails max 1.98 (verdict::judge)" [expr {$fx ne {} && !$ok}] "x '$fx': $why"
lassign [verdict::judge max 7.4999995 $fy] ok why
check "real ngspice: y $fy fails max 7.4999995 (one digit past echo's 6)" [expr {$fy ne {} && !$ok}] "y '$fy': $why"
lassign [verdict::judge max 7.5 $fy] ok why
check "real ngspice: y $fy passes max 7.5" [expr {$fy ne {} && $ok}] "y '$fy': $why"
# 2. bad benches: each must exit non-zero and leave ERROR with the cause in its result
foreach {bench corner cause} {
    t_syntax      tt_nom_27 {unknown subckt}
    t_noresult    tt_nom_27 {no RESULT line}
    t_nan         tt_nom_27 {is not a finite number}
    t_inf         tt_nom_27 {is not a finite number}
    t_missmeas    tt_nom_27 {tool error}
    t_placeholder tt_nom_27 {unresolved placeholder}
    t_nosuchdeck  tt_nom_27 {missing}
    t_ok          xx_nom_27 {unknown process}
    t_ok          tt_high_27 {unknown corner}
    t_nobench     tt_nom_27 {unknown bench}
} {
    lassign [run $rb $bench $corner] c o
    set r [resfile $bench $corner]
    check "$bench @ $corner fails with '$cause'" [expr {$c != 0 && [string match "ERROR*" $r] && [string match -nocase "*$cause*" $r]}] "exit $c, result '$r'"
}

# a bench kind other than spice or tcl: an error naming file:line, the column and the value
set env(FLOW_BENCH_TABLES) [file join $cases benches_badkind.tsv]
lassign [run $rb t_badkind tt_nom_27] c o
set r [resfile t_badkind tt_nom_27]
check "t_badkind fails with 'unknown bench kind'" [expr {$c != 0 && [string match "ERROR*benches_badkind.tsv:3:*column kind: 'perl'*unknown bench kind*" $r]}] "exit $c, result '$r'"
set env(FLOW_BENCH_TABLES) [file join $cases benches.tsv]

# 2b. the hang guard: timeout_s x FLOW_HANG_SCALE stops a run that does not end; the run is HANG
# (a machine error naming its run folder, exit 3), never a figure and never a plain ERROR
set slowrun [file join $root build run t_slow tt_nom_27]
foreach {scale guard} {{} 3 2 6} {
    set envs [expr {$scale eq {} ? {} : [list FLOW_HANG_SCALE=$scale]}]
    set t0 [clock milliseconds]
    lassign [exec_rc env {*}$envs tclsh $rb t_slow tt_nom_27] c o
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set r [resfile t_slow tt_nom_27]
    set want "HANG t_slow @ tt_nom_27: no end within the hang guard of $guard s (timeout_s 3 x FLOW_HANG_SCALE [expr {$scale eq {} ? 1 : $scale}]); a machine error, not a figure; run folder $slowrun"
    check "t_slow (FLOW_HANG_SCALE [expr {$scale eq {} ? {unset} : $scale}]): HANG after $guard s, run folder named, exit 3" \
        [expr {$c == 3 && [string first $want $r] == 0 && [regexp -line {^_form short$} $r] && [string first $want $o] >= 0
               && $dt >= $guard - 0.5}] "exit $c after $dt s, result '$r', output: $o"
}
check "a HANG result is no figure (read_result: HANG and ERROR)" [expr {[string match "HANG *" $r] && ![regexp -line {^x } $r]}] $r
# an inner guard (flow/layout_lib.tcl lf_magic: Magic looping, limit 2 s) prints HANG: the run is HANG too
lassign [exec_rc env FLOW_HANG_SCALE=1.5 tclsh $rb t_innerhang -] c o
set r [resfile t_innerhang na]
check "inner guard (lf_magic): HANG with the scaled guard, run folder named, exit 3" \
    [expr {$c == 3 && [string match "HANG t_innerhang @ -: inner guard: magic in *: no end within the hang guard of 3 s (limit 2 x FLOW_HANG_SCALE 1.5)*run folder [file join $root build run t_innerhang na]" [lindex [split $r \n] 0]]}] "exit $c, result '$r', output: $o"
# FLOW_HANG_SCALE must be a positive number
foreach bad {abc 0 -2 {}} {
    lassign [exec_rc env FLOW_HANG_SCALE=$bad tclsh $rb t_ok tt_nom_27] c o
    set r [resfile t_ok tt_nom_27]
    check "FLOW_HANG_SCALE='$bad' is an error naming the variable" \
        [expr {$c != 0 && [string match "ERROR*FLOW_HANG_SCALE*'$bad'*" $r] && [string match "*FLOW_HANG_SCALE*" $o] && ![string match "*while executing*" $o]}] "exit $c, result '$r', output: $o"
}
# the guard itself: ceil(seconds x scale), at least 1 s
set probe "source [list [file join $root flow common.tcl]]; puts \[hang_guard 3\],\[hang_guard 3000\],\[hang_guard 1\]"
foreach {scale want} {1 3,3000,1 1.1 4,3300,2 0.001 1,3,1 2 6,6000,2} {
    lassign [exec_rc env FLOW_HANG_SCALE=$scale tclsh << $probe] c o
    check "hang_guard with FLOW_HANG_SCALE $scale: $want" [expr {$c == 0 && $o eq $want}] "exit $c: $o"
}

# 2c. a bad value in a bench table: an error naming file:line, column and value (run_bench and
# run_all -list), never a Tcl traceback
set ra [file join $root flow run_all.tcl]
foreach {tbl col val} {
    benches_bad_timeout_frac.tsv timeout_s 60.5
    benches_bad_timeout_text.tsv timeout_s abc
    benches_bad_stage.tsv        stage     x
    benches_bad_vnom.tsv         vnom      0
    benches_bad_source.tsv       source    {flow/stress.tcl {{BUILD}}/x -deck}
} {
    set env(FLOW_BENCH_TABLES) [file join $cases $tbl]
    set pat "*$tbl:3: bench t_badtable: column $col: '$val' is *"
    lassign [run $rb t_badtable tt_nom_27] c o
    set r [resfile t_badtable tt_nom_27]
    check "run_bench: $tbl fails naming column $col and '$val'" \
        [expr {$c != 0 && [string match "ERROR $pat" $r] && ![string match "*while executing*" $o]}] "exit $c, result '$r', output: $o"
    lassign [run $ra -form short -list] c o
    check "run_all -list: $tbl fails naming column $col and '$val'" \
        [expr {$c != 0 && [string match $pat $o] && ![string match "*while executing*" $o]}] "exit $c: $o"
}
set env(FLOW_BENCH_TABLES) [file join $cases benches.tsv]
file delete -force [file join $root build results t_badtable] [file join $root build run t_badtable]

# an unknown form is an error with its cause, not a silent short run (runner and spec check)
lassign [run $cs -form bogus] c o
check "check_spec -form bogus fails" [expr {$c != 0 && [string match "*form must be short or full*" $o]}] "exit $c: $o"
lassign [run $rb t_ok tt_nom_27 -form bogus] c o
check "unknown form 'bogus' fails" [expr {$c != 0 && [string match "*form must be short, full or fault*" $o]}] "exit $c: $o"

# 3. the spec checker: one good table passes, each bad one fails with its cause
run $rb t_ok tt_nom_27; run $rb t_ok tt_max_27; run $rb t_nan tt_nom_27; run $rb t_inf tt_nom_27
# In a checkout with changes not committed the runs record `<hash>-dirty`, which the spec check
# holds stale (tests/test_inputs.tcl, case 1); these cases test the spec check's other causes, so
# the stamp is written as a run on a clean checkout of this commit records it (the input hash is
# the run's own).
foreach {b c} {t_ok tt_nom_27 t_ok tt_max_27 t_nan tt_nom_27 t_inf tt_nom_27} {
    set f [result_file $b $c]
    if {![file exists $f]} continue
    set fh [open $f]; set t [read $fh]; close $fh
    set fh [open $f w]; puts -nonewline $fh [regsub -line {^(_commit [0-9a-f]+)-dirty$} $t {\1}]; close $fh
}
foreach {tbl want cause} {
    spec_ok.tsv             0 {1 passed, 0 failed}
    spec_violated.tsv       1 {FAIL s_fail}
    spec_malformed.tsv      1 {malformed row}
    spec_missing_figure.tsv 1 {missing from t_ok}
    spec_bad_check.tsv      1 {unknown check}
    spec_bad_corner.tsv     1 {unknown process}
    spec_bad_limit.tsv      1 {not a number}
    spec_run_error.tsv      1 {is not a finite number}
    spec_dup_id.tsv         1 {duplicate id}
    spec_inf.tsv            1 {FAIL s_inf}
    spec_hang.tsv           1 {HANG s_hang}
} {
    set env(FLOW_SPEC_TABLES) [file join $cases $tbl]
    lassign [run $cs -form short] c o
    check "check_spec $tbl exits $want with '$cause'" [expr {($c != 0) == $want && [string match "*$cause*" $o]}] "exit $c: $o"
}
# a row whose result is HANG: verdict HANG naming bench, corner and run folder, counted as failed;
# the open list cannot make it OPEN (t_slow's result is still the HANG of 2b)
foreach {open what} {open_empty.tsv {not listed} open_hang.tsv {listed as error in the open list}} {
    set env(FLOW_SPEC_TABLES) [file join $cases spec_hang.tsv]
    set env(FLOW_OPEN_TABLE) [file join $cases $open]
    lassign [run $cs -form short] c o
    check "check_spec: a HANG run ($what) is HANG, failed, not OPEN" \
        [expr {$c == 1 && [regexp -line {^HANG s_hang .*HANG t_slow @ tt_nom_27: .*run folder \S+t_slow/tt_nom_27} $o]
               && ![regexp -line {^(OPEN|PASS|FAIL) +s_hang} $o] && [string match "*0 open (listed*" $o]
               && [regexp -line {^0 passed, 1 failed$} $o]}] "exit $c: $o"
}
set env(FLOW_OPEN_TABLE) [file join $cases open_empty.tsv]
unset env(FLOW_SPEC_TABLES)

# the fault planter: a fault whose run does not end (guard 60 s x 0.1) is HANG, neither caught nor
# escaped, a failure counted on the escaped side of the closing line (tests/run.tcl parses it)
lassign [exec_rc env FLOW_HANG_SCALE=0.1 tclsh [file join $root flow plant_faults.tcl] -table [file join $cases faults_hang.tsv] -jobs 1] c o
check "plant_faults: a fault whose run hangs is HANG and fails" \
    [expr {$c == 1 && [regexp -line {^tf_hang +\|.*\| HANG +\|.*HANG ft_inv_dc @ tt_nom_27: no end within the hang guard of 6 s .*run folder } $o]
           && [regexp -line {^hang: 1 fault } $o] && [regexp {faults: 0 caught, 1 escaped\s*$} [regsub {child process exited abnormally\s*$} $o {}]]}] "exit $c: $o"
file delete -force [file join $root build faults tf_hang]

# the product holds no fault switch: a planted fault is an edit applied to a copy (flow/plant_faults.tcl)
set sw {}
foreach d {flow cells} {
    foreach f [glob -nocomplain -directory [file join $root $d] *.tcl */*.tcl] {
        set fh [open $f]; set t [read $fh]; close $fh
        foreach m [regexp -all -inline -line {^.*(?:::FAULT\M|LAYOUT_FAULT|-fault\M).*$} $t] {
            lappend sw "[string range $f [string length $root/] end]: [string trim $m]"
        }
    }
}
check "no fault switch in flow/ or cells/" [expr {$sw eq {}}] [join $sw {; }]
# the mutant runner (tests/mutants.tcl, make mutants) on a tiny repository of its own: a reduction
# the test sees is caught, one it does not see is UNSEEN, a find text absent or repeated, a test that
# fails unmutated and a malformed row are ERRORs; the closing count and exit code follow
set mr [file join $root build mutant_case]
file delete -force $mr; file mkdir [file join $mr tests cases mutants]
proc mspit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
mspit [file join $mr red.tcl] "proc big {a b} { expr {max(\$a, \$b)} }\nproc small {a b} { expr {min(\$a, \$b)} }\nset twice 1; set twice 1\n"
mspit [file join $mr t_big.tcl] "source red.tcl\nexit \[expr {\[big 1 2\] == 2 && \[big 2 1\] == 2 ? 0 : 1}\]\n"
mspit [file join $mr t_fails.tcl] "exit 1\n"
exec git -C $mr init -q
set T "id\tfile\tfind\treplace\ttest\twhat\n"
proc mrow {args} { return "[join $args \t]\n" }
append T [mrow m_seen red.tcl {max(} {min(} {tclsh t_big.tcl} {big: max swapped, seen}]
append T [mrow m_unseen red.tcl {min(} {max(} {tclsh t_big.tcl} {small: no test holds it}]
append T [mrow m_absent red.tcl {nosuch} {x} {tclsh t_big.tcl} {find text absent}]
append T [mrow m_twice red.tcl {set twice 1} {set twice 0} {tclsh t_big.tcl} {find text twice}]
append T [mrow m_ctlfail red.tcl {max(} {min(} {tclsh t_fails.tcl} {a test that fails unmutated}]
mspit [file join $mr tests cases mutants t.tsv] $T
lassign [exec_rc tclsh [file join $root tests mutants.tcl] -repo $mr] c o
foreach {id v} {m_seen caught m_unseen UNSEEN m_absent ERROR m_twice ERROR m_ctlfail ERROR} {
    check "mutant runner: $id -> $v" [regexp -line "^$id +\\| $v " $o] $o
}
check "mutant runner: closing count, exit 1" [expr {$c == 1 && [regexp {mutants: 1 caught, 1 unseen, 3 error} $o]}] "exit $c: $o"
mspit [file join $mr tests cases mutants t.tsv] "${T}bad\trow\n"
lassign [exec_rc tclsh [file join $root tests mutants.tcl] -repo $mr -only m_seen] c o
check "mutant runner: a malformed row is an ERROR" [expr {$c == 1 && [regexp {6 expected} $o]}] "exit $c: $o"
lassign [exec_rc tclsh [file join $root tests mutants.tcl] -repo $mr -only m_seen,nosuch] c o
check "mutant runner: -only naming no row is an ERROR" [expr {$c == 1 && [regexp {no row nosuch} $o]}] "exit $c: $o"
file delete -force $mr
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
