#!/usr/bin/env tclsh
# Self-tests of what CI prints about its own time and of the order runs start in:
#   - flow/ci_time.tcl: the slowest runs (slowest first whichever order they come in, the slowest
#     in the middle and last; a time that is no number fails), the bench runs' times read from
#     result files (a result without _runtime_s, with two, or with text there fails; a failed run is
#     named, never left out; the self-tests' own results are not runs), the fault stage's `done`
#     lines (a line that does not parse, a missing log fail), the stage table of tests/run.tcl (a
#     missing table or a garbled line fails), the cost table (each bench's longest run);
#   - flow/run_all.tcl -order: the run with the longest chain of measured costs starts first (two
#     benches of unequal cost, in both orders of the table and of the cost file); a short step that
#     a long run waits for starts before a longer run that waits for nothing; a malformed cost
#     table stops the run;
#   - flow/plant_faults.tcl -order: the fault with the largest measured cost starts first (its own
#     run, else its check bench's; both orders of the table); a malformed cost table stops it.
# Works in build/ci_time_test; touches nothing else.  `tclsh tests/test_ci_time.tcl` from anywhere.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join [file dirname [info script]] lib.tcl]
set argv0 test
source [file join $root flow ci_time.tcl]
set tmp [file join $root build ci_time_test]
file delete -force $tmp
file mkdir $tmp
proc spit {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }
proc errs {script} { expr {[catch {uplevel 1 $script} e] ? $e : ""} }

# ---- 1. the slowest runs: unequal times, the slowest first, in the middle and last
foreach {what runs} {
    first  {{a 9.5} {b 1} {c 3} {d 2}}
    middle {{b 1} {c 3} {a 9.5} {d 2}}
    last   {{b 1} {c 3} {d 2} {a 9.5}}
} {
    set top [ci::slowest $runs 2]
    check "slowest: the slowest $what of the input comes first, then the next" [expr {$top eq {{a 9.5} {c 3}}}] $top
}
set top [ci::slowest {{x 0.4} {y 0.5}} 1]
check "slowest: 0.5 s before 0.4 s (a max, not a min)" [expr {$top eq {{y 0.5}}}] $top
set top [ci::slowest {{y 0.5} {x 0.4}} 1]
check "slowest: 0.5 s before 0.4 s, the other order" [expr {$top eq {{y 0.5}}}] $top
set top [ci::slowest {{p 10} {q 9}} 5]
check "slowest: times compared as numbers (10 s before 9 s)" [expr {$top eq {{p 10} {q 9}}}] $top
set e [errs { ci::slowest {{a x}} 1 }]
check "slowest: a time that is no number is an error" [string match "*is not a name and a time*" $e] $e
set e [errs { ci::slowest {{a -1}} 1 }]
check "slowest: a negative time is an error" [string match "*is not a name and a time*" $e] $e

# ---- 2. bench runs from result files (benches of the tables only)
set res [file join $tmp results]
spit [file join $res cp4_load tt_nom_27.res] "vout_5u 8\n_runtime_s 208.8\n_commit abc1234\n_form short\n"
spit [file join $res cp4_load ss_min_125.res] "vout_5u 7\n_runtime_s 193.3\n_commit abc1234\n_form short\n"
spit [file join $res devchar tt_nom_27.res] "ERROR tool error\n_form short\n"
spit [file join $res tg_selftest tt_nom_27.res] "x 1\n_form short\n"
set runs [ci::bench_runs $res]
check "bench runs: each result's _runtime_s" [expr {[lsearch -exact $runs {{cp4_load @ tt_nom_27} 208.8}] >= 0 && [lsearch -exact $runs {{cp4_load @ ss_min_125} 193.3}] >= 0}] $runs
check "bench runs: a failed run is named, not left out" [expr {[lsearch -glob $runs {*devchar @ tt_nom_27 (failed*}] >= 0}] $runs
check "bench runs: a self-test's own result (no bench of the tables) is not a run" [expr {[lsearch -glob $runs *tg_selftest*] < 0}] $runs
set c [ci::costs $runs]
check "cost table: a bench's longest run (208.8 of 208.8 and 193.3)" [expr {[dict get $c cp4_load] == 208.8}] $c
set c [ci::costs [lreverse $runs]]
check "cost table: the longest run, the other order" [expr {[dict get $c cp4_load] == 208.8}] $c
foreach {what body want} {
    "no _runtime_s"        "vout_5u 8\n_commit abc1234\n_form short\n"                    "*no _runtime_s line*"
    "two _runtime_s"       "vout_5u 8\n_runtime_s 1\n_runtime_s 2\n_form short\n"       "*two _runtime_s lines*"
    "text as its time"     "vout_5u 8\n_runtime_s fast\n_form short\n"                    "*is not a number of seconds*"
} {
    spit [file join $res cp4_load ff_max_m40.res] $body
    set e [errs { ci::bench_runs $res }]
    check "bench runs: a result with $what is an error naming it" [expr {[string match $want $e] && [string match *ff_max_m40.res* $e]}] $e
}
file delete [file join $res cp4_load ff_max_m40.res]

# ---- 3. the fault stage's log
set flog [file join $tmp faults.log]
spit $flog "start  cp4_out_min\ndone   cp4_out_min            caught    144.7s\ndone   prep 3                 ok         22.4s\ndone   sram_rd_lay            caught    210.4s (prep template failed)\n"
set fr [ci::fault_runs $flog]
check "fault runs: every done line, prep templates too" [expr {$fr eq {{{fault cp4_out_min} 144.7} {{fault prep 3} 22.4} {{fault sram_rd_lay} 210.4}}}] $fr
set c [ci::costs $fr]
check "cost table: a fault's run is fault:ID, a prep template is none" [expr {[dict get $c fault:cp4_out_min] == 144.7 && [dict get $c fault:sram_rd_lay] == 210.4 && ![dict exists $c fault:prep] && [dict size $c] == 2}] $c
spit $flog "done   cp4_out_min  caught  soon\n"
set e [errs { ci::fault_runs $flog }]
check "fault runs: a done line without its time is an error naming the line" [string match "*:1: fault line not understood*" $e] $e
set e [errs { ci::fault_runs [file join $tmp nolog.log] }]
check "fault runs: a missing log is an error" [string match "no fault stage log*" $e] $e

# ---- 4. the stage table of tests/run.tcl
set good "x\n=== stage times (self-tests beside the benches, then the planted faults)\n  flow self-tests              23 s  ok\n  benches (short)            2491 s  ok\n  total                      3184 s\n\nmore"
lassign [ci::stage_table $good] rows total
check "stage table: rows and total" [expr {$total == 3184 && $rows eq {{{flow self-tests} 23 ok} {{benches (short)} 2491 ok}}}] "$rows / $total"
set e [errs { ci::stage_table "no table here" }]
check "stage table: none in the output is an error" [string match "no stage table*" $e] $e
set e [errs { ci::stage_table [string map {"23 s  ok" "23 s"} $good] }]
check "stage table: a garbled line is an error naming it" [string match "*line not understood*flow self-tests*" $e] $e

# ---- 5. run_all -order: longest chain first
set bt [file join $tmp benches.tsv]
proc order {costbody {tab {}}} {
    set cf [file join $::tmp cost.tsv]
    spit $cf $costbody
    set env(FLOW_BENCH_TABLES) $::bt
    lassign [exec_rc env FLOW_BENCH_TABLES=$::bt tclsh [file join $::root flow run_all.tcl] -form short -order -cost $cf] c o
    list $c [lmap l [split $o \n] { lindex $l 0 }]
}
set hdr "bench | kind | source | vnom | stage | slowest_s | timeout_s | ci_corners | signoff_corners\n"
foreach {what rows} [list \
    "the table lists the short one first" "t_short | tcl | x.tcl | 1.8 | 2 | 1 | 60 | tt_nom_27 | tt_nom_27\nt_long | tcl | x.tcl | 1.8 | 2 | 1 | 60 | tt_nom_27 | tt_nom_27\n" \
    "the table lists the long one first"  "t_long | tcl | x.tcl | 1.8 | 2 | 1 | 60 | tt_nom_27 | tt_nom_27\nt_short | tcl | x.tcl | 1.8 | 2 | 1 | 60 | tt_nom_27 | tt_nom_27\n" \
] {
    spit $bt "$hdr$rows"
    foreach {cwhat cost} {
        "" "bench | ci_s\nt_short | 5\nt_long | 300\n"
        ", the cost file the other way round" "bench | ci_s\nt_long | 300\nt_short | 5\n"
    } {
        lassign [order $cost] c o
        check "run_all -order: 300 s starts before 5 s ($what$cwhat)" [expr {$c == 0 && $o eq {t_long t_short}}] "exit $c: $o"
    }
    lassign [order "bench | ci_s\nt_short | 300\nt_long | 5\n"] c o
    check "run_all -order: the measured cost decides, not the name ($what)" [expr {$c == 0 && $o eq {t_short t_long}}] "exit $c: $o"
}
# a quick stage-1 step that a long stage-2 run waits for starts before a medium run of its own
spit $bt "$hdr[join {
    {t_mid | tcl | x.tcl | 1.8 | 2 | 1 | 60 | tt_nom_27 | tt_nom_27}
    {t_lay | tcl | x.tcl | -   | 1 | 1 | 60 | none      | none}
    {t_long | tcl | x.tcl | 1.8 | 2 | 1 | 60 | tt_nom_27 | tt_nom_27}
} \n]\n"
lassign [order "bench | ci_s\nt_mid | 100\nt_lay | 2\nt_long | 300\n"] c o
check "run_all -order: a 2 s layout step a 300 s run waits for starts first, then 300 s, then 100 s" [expr {$c == 0 && $o eq {t_lay t_long t_mid}}] "exit $c: $o"
# a bench the cost table does not list costs its slowest_s
lassign [order "bench | ci_s\nt_mid | 100\nt_lay | 2\n"] c o
check "run_all -order: a bench without a measured cost costs its slowest_s (1 s: last)" [expr {$c == 0 && $o eq {t_lay t_mid t_long}}] "exit $c: $o"
foreach {what body} {
    "a cost that is no number"  "bench | ci_s\nt_mid | soon\n"
    "a bench listed twice"      "bench | ci_s\nt_mid | 1\nt_mid | 2\n"
    "a missing column"          "bench | secs\nt_mid | 1\n"
    "a short row"               "bench | ci_s\nt_mid\n"
} {
    lassign [order $body] c o
    check "run_all -order: $what in the cost table stops the run" [expr {$c != 0}] "exit $c: $o"
}

# ---- 6. plant_faults -order: the fault with the largest measured cost starts first
set ft [file join $tmp faults.tsv]
proc forder {tab cost} {
    spit $::ft "id | block | status | where | prep | how | check | corner | catch | note\n$tab"
    spit [file join $::tmp fcost.tsv] $cost
    lassign [exec_rc tclsh [file join $::root flow plant_faults.tcl] -table $::ft -order -cost [file join $::tmp fcost.tsv]] c o
    list $c [lmap l [split $o \n] { lindex $l 0 }]
}
set fa "f_a | x | active | cells/x.spice | - | text_sub a b | b_short | tt_nom_27 | v > 1 | a\n"
set fb "f_b | x | active | cells/x.spice | - | text_sub a b | b_long/fault | tt_nom_27 | v > 1 | b\n"
foreach {what tab} [list "the table lists the short one first" "$fa$fb" "the table lists the long one first" "$fb$fa"] {
    lassign [forder $tab "bench | ci_s\nb_short | 5\nb_long | 300\n"] c o
    check "plant_faults -order: a check bench of 300 s starts before one of 5 s ($what)" [expr {$c == 0 && $o eq {f_b f_a}}] "exit $c: $o"
    lassign [forder $tab "bench | ci_s\nb_short | 5\nb_long | 300\nfault:f_a | 400\n"] c o
    check "plant_faults -order: a fault's own measured run (400 s) outranks its check bench's cost ($what)" [expr {$c == 0 && $o eq {f_a f_b}}] "exit $c: $o"
}
lassign [forder "$fa$fb" "bench | ci_s\nb_short | soon\n"] c o
check "plant_faults -order: a cost that is no number stops the run" [expr {$c != 0}] "exit $c: $o"

# ---- 7. the report of a finished run (ci_time.tcl -report -dir): the planted faults' closing line
# is the fault stage's, from its own log, never the fault planter self-test's line of the same form
# in the run's output; a run record that is missing or garbled stops it
set rd [file join $tmp run]
set rout "=== fault planter self-test\nfaults: 7 caught, 20 escaped\n=== stage times (self-tests beside the benches, then the planted faults)\n  flow self-tests              23 s  ok\n  planted faults              207 s  ok\n  total                      1640 s\n\n3079 passed, 0 failed\n"
spit [file join $rd out.txt] $rout
spit [file join $rd clone build stage_planted_faults.log] "done   cp4_out_min    caught    144.7s\nfaults: 97 caught, 0 escaped\n"
spit [file join $rd clone build results cp4_load tt_nom_27.res] "x 1\n_runtime_s 208.8\n_form short\n"
proc report {runtxt} {
    spit [file join $::rd run.txt] $runtxt
    file delete -force [file join $::tmp rep.md]
    lassign [exec_rc tclsh [file join $::root flow ci_time.tcl] -report -dir $::rd -out [file join $::tmp rep.md] -cost [file join $::tmp rcost.tsv]] c o
    list $c $o [expr {[file exists [file join $::tmp rep.md]] ? [exec cat [file join $::tmp rep.md]] : ""}]
}
lassign [report "commit 6b17c59\ncpus 0,1\nwall_s 1641\nexit 0\n"] c o md
check "report: the planted faults' line is the fault stage's (97 caught), not the self-test's (7 caught)" \
    [expr {$c == 0 && [string first "| planted faults | 97 caught, 0 escaped |" $md] >= 0 && [string first "| planted faults | 7 caught" $md] < 0}] "exit $c: $o\n$md"
check "report: commit, cores, total and result from the run's record and output" \
    [expr {[string first "| commit | `6b17c59` |" $md] >= 0 && [string first "| cores | 2 |" $md] >= 0 && [string first "| total | 1641 s |" $md] >= 0
           && [string first "| result | 3079 passed, 0 failed |" $md] >= 0}] $md
spit [file join $rd clone build stage_planted_faults.log] "done   cp4_out_min    caught    144.7s\n"
lassign [report "commit 6b17c59\ncpus 0,1\nwall_s 1641\nexit 0\n"] c o md
check "report: a fault stage log without its closing line says so (not the self-test's line)" \
    [expr {[string first "| planted faults | no closing line of the fault stage |" $md] >= 0}] "exit $c: $o\n$md"
foreach {what runtxt} {
    "no run record"            -
    "a record without its wall time" "commit 6b17c59\ncpus 0,1\nexit 0\n"
    "a record line twice"      "commit 6b17c59\ncpus 0,1\nwall_s 1641\nwall_s 1700\nexit 0\n"
    "a garbled record line"    "commit 6b17c59\ncpus 0,1\nwall 1641\nexit 0\n"
} {
    if {$runtxt eq "-"} {
        file delete -force [file join $rd run.txt] [file join $tmp rep.md]
        lassign [exec_rc tclsh [file join $root flow ci_time.tcl] -report -dir $rd -out [file join $tmp rep.md] -cost [file join $tmp rcost.tsv]] c o
    } else { lassign [report $runtxt] c o md }
    check "report: $what stops it, no report written" [expr {$c != 0 && ![file exists [file join $tmp rep.md]]}] "exit $c: $o"
}

file delete -force $tmp
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
