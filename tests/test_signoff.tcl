#!/usr/bin/env tclsh
# Self-tests of a block's sign-off (`make signoff BLOCK=<block>`), without simulating a circuit:
#   - an unknown block stops the target, naming the known blocks (make, run_all, check_spec, report);
#   - the benches the target runs for BLOCK=cp4 are the benches of spec/cp4.tsv's rows, plus only
#     lower-stage benches that a named bench needs (run_all.tcl -list), in the full form;
#   - the corner set maxcold: every process at the highest supply and -40 C;
#   - cp4_stress's full form runs no transient of its own: it reports cp4_load's figures of the
#     same form, and fails on a failed or incomplete cp4_load result;
#   - flow/signoff_report.tcl: values, margins, worst devices and the worst corner from result
#     files; a missing, failed or stale result is named in its cell and fails the script; over three
#     corners, the worst corner of each kind and side in every place, one corner just past the limit
#     in every place (FAIL) and just inside (met), the longest run in every place; a count or a
#     run time below 0 is an error; the status line names the commit of the sign-off (signed off
#     only when every cell has a figure of a run on it and no row fails), the header names the
#     runs by commit; a result of another commit, a `-dirty` one, one without `_commit` and a stamp
#     that names no commit fail the script, each named;
#   - the target end to end on the flow's one-line case decks (a passing and a failing block).
# Inputs: tests/cases/signoff/ (written into build/results/ts_*, build/run/ts_*, build/results/tsf_*).
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join [file dirname [info script]] lib.tcl]
proc run {args} { exec_rc {*}$args }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# copy by content: the copy is written now (a result's age is part of what is tested)
proc put {from to} { file mkdir [file dirname $to]; set fh [open $to w]; puts -nonewline $fh [slurp $from]; close $fh }
set cases [file join $::ROOT tests cases signoff]
set ra [file join $::ROOT flow run_all.tcl]
set cs [file join $::ROOT flow check_spec.tcl]
set sr [file join $::ROOT flow signoff_report.tcl]
set stress [file join $::ROOT flow stress.tcl]

# ------------------------------------------------------------ 1. an unknown block
lassign [run make -s -C $::ROOT signoff BLOCK=nokit] c o
check "make signoff BLOCK=nokit stops" [expr {$c != 0 && [string match "*unknown block 'nokit'*cp4*" $o]
    && ![string match "*ran * bench runs*" $o]}] "exit $c: $o"
foreach {what cmd} [list run_all [list tclsh $ra -form full -rows_of nokit -list] \
                         check_spec [list tclsh $cs -form full -block nokit] \
                         signoff_report [list tclsh $sr nokit -out [file join $::BUILD signoff_test nokit.md]]] {
    lassign [run {*}$cmd] c o
    check "$what: unknown block nokit is an error naming the blocks" \
        [expr {$c != 0 && [string match "*unknown block 'nokit'*cp4*wlboost*" $o]}] "exit $c: $o"
}

# ------------------------------------------------------------ 2. the benches of BLOCK=cp4
set benches [load_benches]
set named {}
foreach r [read_table [file join $::ROOT spec cp4.tsv]] {
    if {[dict get $r block] eq "cp4" && [dict get $r bench] ni $named} { lappend named [dict get $r bench] }
}
lassign [run tclsh $ra -form full -rows_of cp4 -list] c o
set listed [dict create]; set nruns 0
foreach {- b st set n why} [regexp -all -inline -line {^(\S+) stage=(\d+) corners=(\S+) runs=(\d+) why=(\S+)$} $o] {
    dict set listed $b [list $st $set $n $why]; incr nruns $n
}
check "run_all -list for cp4 exits 0" [expr {$c == 0 && [dict size $listed]}] "exit $c: $o"
set spec_listed [lsort [lmap b [dict keys $listed] {expr {[lindex [dict get $listed $b] 3] eq "spec" ? $b : [continue]}}]]
check "the benches named by spec/cp4.tsv are exactly the ones chosen for their rows" \
    [expr {$spec_listed eq [lsort $named]}] "named [lsort $named], listed as spec: $spec_listed"
# every other bench listed is needed: a lower stage of the same benches/<dir>/ as a listed bench
set bad {}
dict for {b v} $listed {
    lassign $v s set n why
    if {$why eq "spec"} continue
    if {![regexp {^needed-by:(\S+)$} $why -> by] || ![dict exists $listed $by]} { lappend bad "$b ($why)"; continue }
    set d1 [file dirname [dict get $benches $b _file]]; set d2 [file dirname [dict get $benches $by _file]]
    if {$d1 ne $d2 || [dict get $benches $b stage] >= [dict get $benches $by stage]} { lappend bad "$b (not a lower stage of $by's folder)" }
}
check "the other benches of BLOCK=cp4 are lower stages that a listed bench needs" [expr {$bad eq {}}] [join $bad {; }]
foreach b {cp4_layout cp4_pex} {
    check "BLOCK=cp4 runs $b (the post-layout benches read it)" [dict exists $listed $b] "not listed: $o"
}
# the full form: every bench at its signoff_corners
set wrong {}
dict for {b v} $listed {
    lassign $v s set n
    if {$set ne [dict get $benches $b signoff_corners] || $n != [llength [corners::set_of $set]]} { lappend wrong "$b $set $n" }
}
check "each bench runs at all its signoff_corners" [expr {$wrong eq {}}] [join $wrong {; }]
check "the run count line adds up" [regexp "(?n)^$nruns runs of [dict size $listed] benches \\(full form\\)$" $o] $o
foreach {b set} {cp4_load full cp4_stress full dickson4_load full cp4_powerup maxcold} {
    check "$b signs off at '$set'" [expr {[dict exists $listed $b] && [lindex [dict get $listed $b] 1] eq $set}] \
        "[expr {[dict exists $listed $b] ? [dict get $listed $b] : {not listed}}]"
}
# the target runs that same selection
lassign [run make -n -s -C $::ROOT signoff BLOCK=cp4] c o
check "make signoff BLOCK=cp4 runs run_all -form full -rows_of cp4, check_spec -block cp4, then the report" \
    [regexp {run_all\.tcl -form full -rows_of cp4 -jobs.*check_spec\.tcl -form full -block cp4.*signoff_report\.tcl cp4 } $o] $o
lassign [run make -n -s -C $::ROOT signoff] c o
check "make signoff without BLOCK runs the whole flow" \
    [expr {[regexp {run_all\.tcl -form full -jobs} $o] && ![string match *rows_of* $o]}] $o

# ------------------------------------------------------------ 3. maxcold
set want {}
foreach p {tt ss ff fnsp snfp} { lappend want ${p}_max_m40 }
set got [corners::set_of maxcold]
check "maxcold has 5 distinct corners" [expr {[llength $got] == 5 && [llength [lsort -unique $got]] == 5}] $got
check "maxcold is every process" [expr {[lsort $got] eq [lsort $want]}] $got
set vf [lsort -unique [lmap c $got {dict get [corners::parse $c] vfac}]]
set top [lindex [lsort -real [dict values $corners::supply]] end]
check "maxcold is all at the highest supply ($top x nominal)" [expr {$vf eq $top}] "supply factors $vf"
set tl [lsort -unique [lmap c $got {dict get [corners::parse $c] temp}]]
check "maxcold is all at the lowest temperature" [expr {$tl eq [lindex [lsort -real [dict values $corners::temps]] 0]}] "temperatures $tl"

# ------------------------------------------------------------ 4. cp4_stress's full form runs no transient
set row [dict get $benches cp4_stress]
check "cp4_stress reads cp4_load's run (-short_from cp4_load)" [string match "*-short_from cp4_load*" [dict get $row source]] [dict get $row source]
set res [result_file tsf_load tt_nom_27]
set log [file join $::BUILD run tsf_load tt_nom_27 log.txt]
set srun [file join $::BUILD signoff_test tsf_stress]
# -deck names no file: a run that tried to simulate stops with "deck template ... missing"
set nodeck [list tclsh $stress -short_from tsf_load -deck tests/cases/signoff/no_such_deck.spice -corner tt_nom_27 -vdd 1.8 -run $srun]
put [file join $cases stress load_log.txt] $log
foreach {name file form code words} {
    "full form reports the full-form run's figures"  load_full.res  full  0 {{RESULT max_vgs 1.95} {RESULT max_ps2dn_v 8.5} {WORST max_vgs 1.95 xdut.xosc.xi1.xmp} {no run here}}
    "short form the same"                              load_short.res short 0 {{RESULT max_vgd 1.94} {no run here}}
    "full form refuses a short-form run (simulates)"   load_short.res full  1 {{simulating} {deck template}}
    "a failed cp4_load run fails"                      load_error.res full  1 {{failed} {timestep too small}}
    "a figure missing from cp4_load fails"             load_nofig.res full  1 {{max_vgd missing}}
} {
    put [file join $cases stress $file] $res
    lassign [run {*}$nodeck -form $form] c o
    set miss [lmap w $words {expr {[string first $w $o] >= 0 ? [continue] : $w}}]
    check "cp4_stress: $name" [expr {$c == $code && $miss eq {}}] "exit $c (want $code), missing [list $miss]: $o"
}
file delete -force [file dirname [file dirname $log]] [file dirname $res]

# ------------------------------------------------------------ 5. the sign-off report
set env(FLOW_SPEC_TABLES) [file join $cases spec.tsv]
set env(FLOW_OPEN_TABLE) [file join $cases open_empty.tsv]
# the case benches in a table of their own; a case result gets the hash of its bench's inputs now
# (`_inputs`, as a run records it: tests/lib.tcl stamp) where it has none (seal)
foreach b {ts_load ts_stress ts_drc tsw_b tsn_b} { case_bench [file join $::BUILD signoff_test benches] $b }
proc ins {b} { lindex [regexp -inline -line {^_inputs \S+$} [stamp $b]] 0 }
proc seal {} {
    foreach f [glob -nocomplain [file join $::BUILD results ts_* *.res] [file join $::BUILD results tsw_b *.res] [file join $::BUILD results tsn_b *.res]] {
        set b [file tail [file dirname $f]]
        set t [slurp $f]
        if {[regexp -line {^_inputs } $t] || ![regexp -line {^_form } $t]} continue
        set fh [open $f w]; puts -nonewline $fh [regsub -line {^_form } $t "[ins $b]\n_form "]; close $fh
    }
}
proc lay {} {
    foreach b {ts_load ts_stress ts_drc} {
        file delete -force [file join $::BUILD results $b] [file join $::BUILD run $b]
        foreach f [glob -nocomplain -directory [file join $::cases results $b] *.res] { put $f [file join $::BUILD results $b [file tail $f]] }
        foreach d [glob -nocomplain -type d -directory [file join $::cases run $b] *] {
            put [file join $d log.txt] [file join $::BUILD run $b [file tail $d] log.txt]
        }
    }
    seal
}
set out [file join $::BUILD signoff_test tsig.md]
set rep [list tclsh $sr tsig -out $out -commit abc1234 -run_s 42 -jobs 3]
lay
lassign [run {*}$rep] c o
set md [expr {[file exists $out] ? [slurp $out] : ""}]
check "report of complete results exits 0" [expr {$c == 0}] "exit $c: $o"
foreach {what pat} {
    "commit stamp"                      {| commit | `abc1234` |}
    "run time and jobs"                 {| run phase, wall | 42 s |}
    "value / margin of a min row"       {8.1 / +0.6 |}
    "value / margin of a max row"       {0.015 / +0.045 |}
    "a failing corner marked FAIL"      {**7.4 / -0.1 FAIL**}
    "worst device of a stress figure"   {1.95 / +0.03 `xosc.xi1.xmp`}
    "worst device at the failing corner" {**1.99 / -0.01 `xosc.xi4.xmn` FAIL**}
    "report row: value only"            {| 9 |}
    "corner-less check"                 {| ts_drc | ts_drc | drc_errors | eq 0 count | 0 / +0 |}
    "summary: worst corner of ts_vout"  {| ts_vout | Vout at 5 uA | ss_nom_27 | 7.4 | min 7.5 V | -0.1 | FAIL |}
    "summary: worst corner of ts_vgs"   {| ts_vgs | worst \|Vgs\| | ss_nom_27 | 1.99 | max 1.98 V | -0.01 | FAIL |}
} {
    check "report: $what" [expr {[string first $pat $md] >= 0}] "'$pat' not in:\n$md"
}
check "report: no row of another block" [expr {[string first ts_other $md] < 0}] $md
# an open corner (spec/open.tsv) is OPEN, not FAIL
set env(FLOW_OPEN_TABLE) [file join $cases open_vgs.tsv]
lassign [run {*}$rep] c o
check "report: a listed corner is OPEN" [expr {$c == 0 && [string first {**1.99 / -0.01 `xosc.xi4.xmn` OPEN**} [slurp $out]] >= 0}] "exit $c: $o"
set env(FLOW_OPEN_TABLE) [file join $cases open_empty.tsv]
# results without a figure: each named in its cell, and the script fails
foreach {what setup cellpat} {
    "a missing result file"   {file delete [result_file ts_stress ss_nom_27]}                          {**MISSING (no result file)**}
    "a failed run"            {spit [result_file ts_load ss_nom_27] "ERROR tool error: timestep too small\n"} {**ERROR: tool error: timestep too small**}
    "a figure not in the result" {spit [result_file ts_load tt_nom_27] "vout_5u 8.1\nvout_0u 9\n_commit abc1234\n_form full\n"} {**MISSING (ripple_20u not in the result)**}
    "a corner-less check missing" {file delete [result_file ts_drc -]}                                 {**MISSING (no result file)**}
    "a short-form result"     {spit [result_file ts_load tt_nom_27] "vout_5u 8.1\nripple_20u 0.015\nvout_0u 9\n_commit abc1234\n_form short\n"} {**NOT THE FULL FORM (run in the short form)**}
} {
    lay
    proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
    eval $setup
    seal
    lassign [run {*}$rep] c o
    set md [expr {[file exists $out] ? [slurp $out] : ""}]
    check "report: $what fails the script and is named in its cell" \
        [expr {$c != 0 && [string first $cellpat $md] >= 0 && [string match "*MISSING*" $md]}] "exit $c: $o\n$md"
}
# a result older than the run (-since) is not this run's
lay
lassign [run {*}$rep -since [expr {[clock seconds] + 5}]] c o
check "report: results older than -since are STALE and fail the script" \
    [expr {$c != 0 && [string first {**STALE (result older than this run)**} [slurp $out]] >= 0}] "exit $c: $o"

# the commit of the sign-off: the status line names it; every result must be of a run on it
# the tree's stamp, found here with git itself: the short hash, -dirty with a tracked change under
# cells/ benches/ flow/ spec/
set head [exec git -C $::ROOT rev-parse --short HEAD]
set tstamp [expr {[exec git -C $::ROOT status --porcelain --untracked-files=no -- cells benches flow spec] eq "" ? $head : "$head-dirty"}]
lassign [run tclsh $sr tsig -stamp] c o
check "report: -stamp prints the tree's commit ($tstamp: -dirty with tracked changes under cells/ benches/ flow/ spec/)" [expr {$c == 0 && $o eq $tstamp}] "exit $c: $o"
proc setline {f key val} {
    set t [slurp $f]
    if {![regsub -line "^$key .*\$" $t "$key $val" t2]} { set t2 [regsub -line {^_form } $t "$key $val\n_form "] }
    spit $f $t2
}
proc status {md} { lindex [regexp -inline -line {^Status: .*$} $md] 0 }
proc runsline {md} { lindex [regexp -inline -line {^Figures from runs.*$} $md] 0 }
lay
lassign [run {*}$rep] c o
set md [slurp $out]
check "report: the status line names the commit and says not signed off while a row fails"  [expr {$c == 0 && [string first {Status: **not signed off** on commit `abc1234`: 2 failed, 0 } [status $md]] == 0}] [status $md]
check "report: the runs line names the commit of the results with their benches"  [expr {[runsline $md] eq {Figures from runs on commit `abc1234` (ts_load, ts_stress: ss_nom_27, tt_nom_27; ts_drc: no corner).}}] [runsline $md]
# every limit met (the failing corners raised or listed): signed off on that commit
lay
setline [result_file ts_load ss_nom_27] vout_5u 7.6
set env(FLOW_OPEN_TABLE) [file join $cases open_vgs.tsv]
lassign [run {*}$rep] c o
set md [slurp $out]
check "report: every limit met but one corner listed open: not signed off, the open corner named"  [expr {$c == 0 && [status $md] eq {Status: **not signed off** on commit `abc1234`: 1 corner(s) not met, listed in `spec/open.tsv` (OPEN); every other limit met at every corner of its row's set; every figure from a run on that commit.}}]  "exit $c: [status $md]"
set env(FLOW_OPEN_TABLE) [file join $cases open_empty.tsv]
# every limit met at every corner, nothing open: signed off on that commit
lay
setline [result_file ts_load ss_nom_27] vout_5u 7.6
foreach c {ss_nom_27 tt_nom_27} { setline [result_file ts_stress $c] max_vgs 1.5 }
lassign [run {*}$rep] c o
set md [slurp $out]
check "report: every limit met, nothing open: signed off on commit abc1234"  [expr {$c == 0 && [status $md] eq {Status: **signed off on commit `abc1234`**: every limit met at every corner of its row's set; every figure from a run on that commit.}}]  "exit $c: [status $md]"
# results of other runs than the stamp's: each named in its cell and on the closing line, the script
# fails, the status says not signed off, the runs line names every commit with its benches
foreach {what setup cellpat runspat} {
    "a result of another commit"
        {setline [result_file ts_load ss_nom_27] _commit 1234567}
        {**OTHER COMMIT (run on 1234567, the sign-off names abc1234)**}
        {Figures from runs: commit `1234567` (ts_load: ss_nom_27); commit `abc1234` (ts_load: tt_nom_27; ts_stress: ss_nom_27, tt_nom_27; ts_drc: no corner).}
    "a result of another commit, corner-less"
        {setline [result_file ts_drc -] _commit 1234567}
        {**OTHER COMMIT (run on 1234567, the sign-off names abc1234)**}
        {Figures from runs: commit `1234567` (ts_drc: no corner); commit `abc1234` (ts_load, ts_stress: ss_nom_27, tt_nom_27).}
    "a result of the same commit with tracked changes (-dirty)"
        {setline [result_file ts_stress tt_nom_27] _commit abc1234-dirty}
        {**OTHER COMMIT (run on abc1234-dirty, the sign-off names abc1234)**}
        {commit `abc1234-dirty` (ts_stress: tt_nom_27)}
    "a result without _commit"
        {spit [result_file ts_load tt_nom_27] [regsub -line {^_commit .*\n} [slurp [result_file ts_load tt_nom_27]] {}]}
        {**COMMIT NOT RECORDED (no _commit line)**}
        {Figures from runs: commit `abc1234` (ts_load: ss_nom_27; ts_stress: ss_nom_27, tt_nom_27; ts_drc: no corner); run commit not recorded (ts_load: tt_nom_27).}
} {
    lay
    eval $setup
    seal
    lassign [run {*}$rep] c o
    set md [expr {[file exists $out] ? [slurp $out] : ""}]
    set miss {}
    if {[string first $cellpat $md] < 0} { lappend miss "cell $cellpat" }
    if {[string first [string trim $cellpat *] $o] < 0} { lappend miss "closing line" }
    if {[string first {Status: **not signed off** on commit `abc1234`} [status $md]] != 0} { lappend miss "status: [status $md]" }
    if {[string first $runspat [runsline $md]] < 0} { lappend miss "runs line: [runsline $md]" }
    check "report: $what fails, named in its cell and on the closing line, not signed off" [expr {$c == 1 && $miss eq {}}] "exit $c, missing [list $miss]: $o"
}
# results made from other inputs than today's (issue 36, cases 1 and 3): each named in its cell
foreach {what setup cellpat} {
    "a result without _inputs"
        {spit [result_file ts_load tt_nom_27] [regsub -line {^_inputs .*\n} [slurp [result_file ts_load tt_nom_27]] {}]}
        {**INPUTS NOT RECORDED (no _inputs line)**}
    "a result made from other inputs (its _inputs another hash)"
        {setline [result_file ts_stress ss_nom_27] _inputs [string repeat 0 40]}
        {**OTHER INPUTS (changed since the run: }
} {
    lay
    eval $setup
    lassign [run {*}$rep] c o
    set md [expr {[file exists $out] ? [slurp $out] : ""}]
    check "report: $what fails, named in its cell, not signed off" \
        [expr {$c == 1 && [string first $cellpat $md] >= 0 && [string first {Status: **not signed off**} [status $md]] == 0}] "exit $c: [status $md]\n$o"
}
# the header records the hash of the block's inputs (flow/inputs.tcl block_manifest)
lay
lassign [run {*}$rep] c o
set md [slurp $out]
set bh [inputs::hash [inputs::block_manifest $::ROOT tsig]]
check "report: the header records the hash of the block's inputs ($bh)" [regexp -line "^\\| inputs \\| `$bh` \\(\\d+ inputs" $md] [lindex [regexp -inline -line {^\| inputs .*$} $md] 0]
# Case 6 of issue 36: one verdict with the spec check.  Every limit met, one met corner still listed
# in the open table: the report fails that cell naming the line to remove, is not signed off and
# exits 1; the full-form spec check on the same results (stamped with this checkout's commit)
# fails the same row, naming the same line.  Control: nothing listed, both pass.
foreach {what open code} [list "one met corner still listed" open_vgs.tsv 1 "nothing listed (control)" open_empty.tsv 0] {
    lay
    setline [result_file ts_load ss_nom_27] vout_5u 7.6
    foreach cr {ss_nom_27 tt_nom_27} { setline [result_file ts_stress $cr] max_vgs 1.5 }
    foreach f [glob [file join $::BUILD results ts_* *.res]] { setline $f _commit $head }
    set env(FLOW_OPEN_TABLE) [file join $cases open_vgs.tsv]
    set env(FLOW_OPEN_TABLE) [file join $cases $open]
    lassign [run tclsh $sr tsig -out $out -commit $head] c o
    set md [slurp $out]
    lassign [run env FLOW_FROZEN_TABLE=[file join $cases frozen_none.txt] tclsh $cs -form full -block tsig] c2 o2
    if {$code} {
        check "report (issue 36, case 6): $what: FAIL naming the line, not signed off, exit 1" \
            [expr {$c == 1 && [string first {FAIL: 1.5 meets max 1.98 but spec/open.tsv lists it: remove the line**} $md] >= 0
                   && [string first {Status: **not signed off**} [status $md]] == 0 && [string match "*ts_vgs @ ss_nom_27: 1.5 meets max 1.98 but spec/open.tsv lists it: remove the line*" $o]}] "exit $c: [status $md]\n$o"
        check "check_spec -form full (issue 36, case 6): $what: FAIL ts_vgs naming the line" \
            [expr {$c2 == 1 && [regexp -line {^FAIL ts_vgs .*ss_nom_27: 1.5 meets max 1.98 but spec/open.tsv lists it: remove the line} $o2]}] "exit $c2: $o2"
    } else {
        check "report (issue 36, case 6): $what: signed off on commit $head, exit 0" \
            [expr {$c == 0 && [string first "Status: **signed off on commit `$head`**" [status $md]] == 0}] "exit $c: [status $md]\n$o"
        check "check_spec -form full (issue 36, case 6): $what: ts_vgs passes" [expr {$c2 == 0 && [regexp -line {^PASS ts_vgs } $o2]}] "exit $c2: $o2"
    }
}
set env(FLOW_OPEN_TABLE) [file join $cases open_empty.tsv]
# without -commit the stamp is the tree's: results stamped abc1234 are of another commit
lay
lassign [run tclsh $sr tsig -out $out] c o
set md [slurp $out]
check "report without -commit: the tree's commit ($tstamp) is the stamp, results of abc1234 fail"  [expr {$c == 1 && [string first "**OTHER COMMIT (run on abc1234, the sign-off names $tstamp)**" $md] >= 0
           && [string first "Status: **not signed off** on commit `$tstamp`" [status $md]] == 0}] "exit $c: [status $md]\n$o"
# a stamp that names no commit (runs outside a git checkout): results of that run agree, still refused
lay
foreach f [glob [file join $::BUILD results ts_* *.res]] { setline $f _commit none }
lassign [run tclsh $sr tsig -out $out -commit none] c o
set md [slurp $out]
check "report: a stamp 'none' (no git checkout) fails, named, not signed off"  [expr {$c == 1 && [string match "*the sign-off names no commit ('none')*" $o]
           && [string first {Status: **not signed off** on commit `none`} [status $md]] == 0
           && [string first {Figures from runs: no commit (a tree that is no git checkout) (} [runsline $md]] == 0}] "exit $c: [status $md] | [runsline $md]\n$o"
foreach b {ts_load ts_stress ts_drc} { file delete -force [file join $::BUILD results $b] [file join $::BUILD run $b] }

# ------------------------------------------------------------ 5b. the worst corner, one corner past, the longest run
# Block tsw: bench tsw_b at tt_nom_27, ss_nom_27, ff_nom_27 (the report's order, the full set's).
# Per kind and side, rows of unequal values with the worst first, in the middle and last: the
# summary names that corner and value; one corner just past the limit while the two others pass,
# in each place: the summary's worst corner is it, margin below 0, FAIL; the same corner just
# inside: met.  The run times differ, the longest in each place: the header names it.  A count
# (unit count) below 0 and a run time below 0 are errors named in the report, and it fails.
set wc {tt_nom_27 ss_nom_27 ff_nom_27}
set swdir [file join $::BUILD signoff_test tsw]
file delete -force $swdir
set shdr "id | block | figure | condition | bench | measure | check | limit | ci_limit | brief | unit | reason | ci_corners | signoff_corners\n"
proc placed {p v others} { linsert $others $p $v }
# one row of bench B: figure m_<n> at the three corners (V at place P); returns the row's id
proc wrow {b k l unit p v others} {
    global wtbl wvals wn wc
    set id sw_[incr wn]
    append wtbl "$id | tsw | gate case | - | $b | m_$wn | $k | $l | - | ours | $unit | - | nom | [join $wc ,]\n"
    foreach c $wc vv [placed $p $v $others] { dict lappend wvals [list $b $c] "m_$wn $vv" }
    return $id
}
proc wresults {runtimes} {
    file delete -force [file join $::BUILD results tsw_b] [file join $::BUILD results tsn_b]
    dict for {k ls} $::wvals {
        lassign $k b c
        spit [result_file $b $c] "[join $ls \n]\n_runtime_s [dict get $runtimes $c]\n_commit abc1234\n_form full\n"
    }
    seal
}
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
set wtbl $shdr; set wvals [dict create]; set wn 0; set wwant {}
# per kind and side (over_corners.tsv): unequal values, one just past, just inside
foreach r [read_table [file join $cases over_corners.tsv]] {
    foreach key {kind limit others value meets shown alone} { set $key [dict get $r $key] }
    foreach p {0 1 2} {
        set c [lindex $wc $p]
        set id [wrow tsw_b $kind $limit V $p $value $others]
        lappend wwant "$kind $limit: $value at $c ([expr {$p + 1}] of 3)[expr {$meets ? { meets it} : { fails the row}}]" \
            [format {| %s | gate case | %s | %s | %s %s V | %s} $id [expr {$shown eq "first" ? [lindex $wc 0] : $c}] \
                [format %.5g $value] $kind $limit [expr {$meets ? "+" : "-"}]] [expr {$meets ? "| met |" : "| FAIL |"}]
    }
}
spit [file join $swdir spec.tsv] $wtbl
set env(FLOW_SPEC_TABLES) [file join $swdir spec.tsv]
set wout [file join $swdir tsw.md]
foreach p {0 1 2} {
    set rt [dict create]
    foreach c $wc t [placed $p 50 {30 20}] { dict set rt $c $t }
    wresults $rt
    lassign [run tclsh $sr tsw -out $wout -commit abc1234] c o
    set md [expr {[file exists $wout] ? [slurp $wout] : ""}]
    check "report tsw: exit 0 (longest run in place [expr {$p + 1}])" [expr {$c == 0}] "exit $c: $o"
    check "report tsw: the longest run, in place [expr {$p + 1}] of 3, is named" \
        [regexp "\\| runs with a result \\| 3 of 3; sum of their run times 100 s, longest 50 s \\(tsw_b @ [lindex $wc $p]\\) \\|" $md] \
        [lindex [regexp -inline -line {^\| runs with a result .*$} $md] 0]
    if {$p > 0} continue
    foreach {what pre word} $wwant {
        set line [lindex [regexp -inline -line "^\\| [lindex [split $pre { }] 1] \\|.*$" $md] 0]
        check "report summary, $what" [expr {[string first $pre $line] == 0 && [string first $word $line] > 0}] "want '$pre ... $word': $line"
    }
}
# a count below 0 (unit count, eq 0 and report) and a run time below 0: errors, named, and the script fails
foreach p {0 1 2} {
    set wtbl $shdr; set wvals [dict create]; set wn 100
    set ide [wrow tsn_b eq 0 count $p -1 {0 0}]
    set idr [wrow tsn_b report - count $p -2 {0 0}]
    spit [file join $swdir spec_neg.tsv] $wtbl
    set env(FLOW_SPEC_TABLES) [file join $swdir spec_neg.tsv]
    set rt [dict create]
    foreach c $wc t [placed $p -5 {30 20}] { dict set rt $c $t }
    wresults $rt
    set c0 [lindex $wc $p]
    lassign [run tclsh $sr tsw -out $wout -commit abc1234] c o
    set md [expr {[file exists $wout] ? [slurp $wout] : ""}]
    set miss {}
    foreach w [list "$ide @ $c0 (tsn_b): ERROR: a count cannot be negative: '-1'" "$idr @ $c0 (tsn_b): ERROR: a count cannot be negative: '-2'" \
                   "tsn_b @ $c0: _runtime_s -5 is negative"] {
        if {[string first $w $o] < 0} { lappend miss $w }
    }
    foreach w [list "**ERROR: a count cannot be negative: '-1' is an error, not a figure**" "**ERROR: a count cannot be negative: '-2'" \
                   "sum of their run times 50 s, longest 30 s" "**ERROR: run time below 0: tsn_b @ $c0 (-5 s)**"] {
        if {[string first $w $md] < 0} { lappend miss "report: $w" }
    }
    check "report: a count below 0 (eq and report rows) and a run time below 0 at $c0 are errors, named; exit 1" \
        [expr {$c == 1 && $miss eq {}}] "exit $c, missing [list $miss]: $o"
}
file delete -force [file join $::BUILD results tsw_b] [file join $::BUILD results tsn_b]
unset env(FLOW_SPEC_TABLES) env(FLOW_OPEN_TABLE)

# ------------------------------------------------------------ 6. the target end to end (the flow's case decks)
# block tflow: one good run; block tflowbad: a run that fails (its NaN figure)
foreach {blk code words} {
    tflow    0 {{t_ok stage=1 corners=nom runs=1 why=spec} {ran 1 bench runs, 0 failed} {PASS te_mid}
                {signoff tflow: run phase} {whole target} {jobs}}
    tflowbad 1 {{ran 1 bench runs, 1 failed} {FAIL te_nan} {signoff tflowbad: run phase}}
} {
    set out [file join $::BUILD signoff_test e2e_$blk.md]
    file delete -force $out
    lassign [run env SIGNOFF_OUT=$out FLOW_BENCH_TABLES=[file join $::ROOT tests cases flow benches.tsv] \
        FLOW_SPEC_TABLES=[file join $cases spec_e2e.tsv] FLOW_OPEN_TABLE=[file join $cases open_empty.tsv] \
        make -s -C $::ROOT signoff BLOCK=$blk JOBS=2] c o
    # in a checkout with changes not committed the spec check holds every result stale (its
    # `_commit` is -dirty): the good block fails there, naming the cause
    set xcode $code
    if {[string match *-dirty $tstamp] && !$code} {
        set xcode 1; set words [list {tree with changes not committed} {signoff tflow: run phase}]
    }
    set miss [lmap w $words {expr {[string first $w $o] >= 0 ? [continue] : $w}}]
    check "make signoff BLOCK=$blk: exit [expr {$xcode ? {non-zero} : 0}], run, spec check, times" \
        [expr {($c != 0) == $xcode && $miss eq {}}] "exit $c, missing [list $miss]: $o"
    set md [expr {[file exists $out] ? [slurp $out] : ""}]
    set want [expr {$code ? {**ERROR: RESULT x: 'nan' is not a finite number} : {| tt_nom_27 | 1 / +0.1 |}}]
    check "make signoff BLOCK=$blk writes its report" [expr {[string first $want $md] >= 0 && [regexp {\| run phase, wall \| \d+ s \|} $md]}] "exit $c: $o\n$md"
    # the stamp taken as the run starts is the tree's, and the run's results carry it
    # (a tree with tracked changes is never signed off: its commit is not what ran)
    set st [expr {$code || [string match *-dirty $tstamp] ? "Status: **not signed off** on commit `$tstamp`" : "Status: **signed off on commit `$tstamp`**"}]
    set rl [expr {$code ? "Figures from runs: none" : "Figures from runs on commit `$tstamp` (t_ok: tt_nom_27)."}]
    check "make signoff BLOCK=$blk: the status names the tree's commit ($tstamp), the runs line the runs"  [expr {[string first $st [status $md]] == 0 && [string first $rl [runsline $md]] == 0}] "[status $md] | [runsline $md]"
}

puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
