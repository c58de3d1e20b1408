#!/usr/bin/env tclsh
# Self-tests of the count of cases each stage of `make test` must show (tests/stage_lib.tcl, the
# judging of tests/run.tcl, its table tests/stages.tsv) and of the fault planter's empty table:
#   - the stage table: the real one reads (three lanes, every tests/test_*.tcl and each of the
#     flow's checks a stage, the planted faults held to every row of faults/faults.tsv); a table
#     missing, of a header alone, with a row removed, a field missing, a least garbled (a word, 0,
#     negative, a fraction), an unknown lane or counts kind, a stage twice, a column renamed or a
#     command that is no tclsh script is an error;
#   - stand-in outputs judged against the real table: every stage printing "0 passed, 0 failed"
#     fails every stage, and so does each kind's own count line at 0; each count met (the control)
#     passes every stage; each stage in turn one case short fails that stage alone, naming the count
#     seen and the count required; a stage with no count line, or its count line not last, fails;
#     a non-zero exit with nothing failed fails; the spec check's open rows count; the fault stage's
#     required count follows the rows of its table (active, passes and pending rows alike), and a
#     table it cannot read fails it;
#   - tests/run.tcl itself in a copy of the runner with stand-in stages: all at 0 fails naming every
#     stage, all met passes, a missing or garbled stage table fails with nothing run;
#   - flow/plant_faults.tcl -table: a header-only table exits non-zero with its ERROR line, run with
#     no PDK_ROOT and a PATH that holds tclsh alone (no simulator could run); one dry row (-dry)
#     edits its copy, exits 0 and prints "fault rows: 1 run, ... of 1 row".
# Works in build/stage_counts_test and build/faults/sc_dry_row; touches nothing else.
# `tclsh tests/test_stage_counts.tcl` from anywhere.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join [file dirname [info script]] lib.tcl]
source [file join $root tests stage_lib.tcl]
set tmp [file join $root build stage_counts_test]
file delete -force $tmp
file mkdir $tmp
proc spit {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc errs {script} { expr {[catch {uplevel 1 $script} e] ? $e : ""} }

# ---- 1. the real table
set real [file join $root tests stages.tsv]
set e [errs { set stages [stage::read $real $root] }]
check "the stage table tests/stages.tsv reads" [expr {$e eq ""}] $e
if {$e ne ""} { puts "$pass passed, $fail failed"; exit 1 }
set names [lmap st $stages { dict get $st stage }]
check "the stage table keeps the two lanes and the fault stage after them" \
    [expr {[lsort -unique [lmap st $stages { dict get $st lane }]] eq {after benches selftests} && [dict get [lindex $stages end] stage] eq "planted faults"}] $names
check "this test is a stage of make test" [expr {"tests/test_stage_counts.tcl" in [lmap st $stages { lindex [dict get $st command] 0 }]}] $names
set fst [lindex $stages [lsearch -exact $names "planted faults"]]
set nf [llength [read_table [file join $root faults faults.tsv]]]
set e [errs { set rq [stage::required $fst $root] }]
check "the planted faults must count every row of faults/faults.tsv ($nf)" [expr {$e eq "" && $rq == $nf && $nf > 0}] "$e required $rq"
set bst [lindex $stages [lsearch -exact $names "benches (short)"]]
lassign [exec_rc tclsh [file join $root flow run_all.tcl] -form short -list] c o
set nruns [expr {[regexp -line {^(\d+) runs of \d+ benches \(short form\)$} $o -> n] ? $n : -1}]
check "the benches stage requires at least the runs run_all.tcl -list names ($nruns)" [expr {$c == 0 && $nruns > 0 && [dict get $bst least] <= $nruns}] "exit $c, least [dict get $bst least]: [string range $o end-200 end]"
check "the benches' command carries FLOW_JOBS" [expr {[lrange [stage::command $bst $root 7] end-1 end] eq {-jobs 7}}] [stage::command $bst $root 7]

# ---- 2. stand-in outputs judged against the real table
# The count line of kind KIND showing N cases, F of them failed (the spec kind: 2 of them open when
# N allows, so the open rows must count for the stage to reach its count).
proc line {kind n {f 0}} {
    switch -- $kind {
        tests  { return "some checks\n[expr {$n - $f}] passed, $f failed\n" }
        spec   { set o [expr {$n - $f >= 2 ? 2 : 0}]; return "PASS x\n$o open (listed in spec/open.tsv)\n[expr {$n - $f - $o}] passed, $f failed\n" }
        runs   { return "run lines\nran $n bench runs, $f failed, 12 s\n" }
        faults { return "fault rows: $n run\nfaults: [expr {$n - $f}] caught, $f escaped\n" }
    }
}
# Judge every stage of STAGES on the output OUT(stage) / exit code RC(stage) (0 when not given):
# returns {failed-stage-names pass fail notes}.
proc judge_all {stages out {rcs {}}} {
    set bad {}; set p 0; set f 0; set notes {}
    foreach st $stages {
        set n [dict get $st stage]
        set rc [expr {[dict exists $rcs $n] ? [dict get $rcs $n] : 0}]
        set v [stage::judge $st $rc [dict get $out $n] $::root]
        incr p [dict get $v pass]; incr f [dict get $v fail]
        lappend notes {*}[dict get $v notes]
        if {[dict get $v fail]} { lappend bad $n }
    }
    list $bad $p $f $notes
}
set need [dict create]
foreach st $stages { dict set need [dict get $st stage] [stage::required $st $root] }
# the control: every stage shows exactly the count it requires, none failed
set met [dict create]
foreach st $stages { dict set met [dict get $st stage] [line [dict get $st counts] [dict get $need [dict get $st stage]]] }
lassign [judge_all $stages $met] bad p f notes
set sum 0; foreach st $stages { incr sum [dict get $need [dict get $st stage]] }
check "control: each stage showing the count it requires passes" [expr {$bad eq {} && $f == 0}] $notes
check "control: the passed count is the stages' own ([expr {$sum - 2}]: the spec check's 2 open rows are neither)" [expr {$p == $sum - 2}] "passed $p"
# case 9: every stage printing "0 passed, 0 failed" and exiting 0
set zero [dict create]
foreach n $names { dict set zero $n "0 passed, 0 failed\n" }
lassign [judge_all $stages $zero] bad p f notes
check "case 9: every stage printing '0 passed, 0 failed' fails every stage ([llength $names])" [expr {$bad eq $names && $p == 0 && $f >= [llength $names]}] "failed: $bad; $notes"
set zero [dict create]
foreach st $stages { dict set zero [dict get $st stage] [line [dict get $st counts] 0] }
lassign [judge_all $stages $zero] bad p f notes
check "case 9: every stage printing its own count line at 0 fails every stage" [expr {$bad eq $names && $p == 0}] "failed: $bad; $notes"
set st0 [lindex $stages 0]
set v [stage::judge $st0 0 "0 passed, 0 failed\n" $root]
check "case 9: the failure names the stage, the count seen (0) and the count required" \
    [expr {[dict get $v notes] eq [list "FAIL [dict get $st0 stage]: ran 0 cases, requires at least [dict get $need [dict get $st0 stage]]"]}] [dict get $v notes]
# one stage in turn one case short; the others met
foreach st $stages {
    set n [dict get $st stage]; set r [dict get $need $n]
    set out [dict replace $met $n [line [dict get $st counts] [expr {$r - 1}]]]
    lassign [judge_all $stages $out] bad p f notes
    check "one case short ($n: [expr {$r - 1}] of $r) fails that stage alone, naming both counts" \
        [expr {$bad eq [list $n] && $f == 1 && $notes eq [list "FAIL $n: ran [expr {$r - 1}] cases, requires at least $r"]}] "failed: $bad; $notes"
}
# one over its count passes (a least is a floor)
set st [lindex $stages 1]; set n [dict get $st stage]
lassign [judge_all $stages [dict replace $met $n [line tests [expr {[dict get $need $n] + 5}]]]] bad p f notes
check "a stage showing more cases than its least passes" [expr {$bad eq {}}] $notes
# failures inside a stage count as failed and as cases
lassign [judge_all $stages [dict replace $met $n [line tests [dict get $need $n] 3]]] bad p f notes
check "a stage's own failures count as failed cases, with no count note" [expr {$bad eq [list $n] && $f == 3 && $notes eq {}}] "$f failed: $notes"
# no count line, or the count line not last
foreach st $stages {
    set n [dict get $st stage]
    foreach {what txt} [list "no count line" "checks ran\nall fine\n" \
                            "its count line not last" "[line [dict get $st counts] [dict get $need $n]]trailing words\n" \
                            "no output" ""] {
        set v [stage::judge $st 0 $txt $root]
        check "$n with $what fails" [expr {[dict get $v fail] == 1 && [dict get $v pass] == 0 && [string match "FAIL $n: no *count line*requires at least [dict get $need $n])" [lindex [dict get $v notes] 0]]}] [dict get $v notes]
    }
}
# the spec check's count line without its open line: no count
set sst [lindex $stages [lsearch -exact $names "spec check (short)"]]
set v [stage::judge $sst 0 "[dict get $need [dict get $sst stage]] passed, 0 failed\n" $root]
check "the spec check without its 'N open' line fails" [expr {[dict get $v fail] == 1 && [string match "*no count line 'N open*" [dict get $v notes]]}] [dict get $v notes]
# a non-zero exit with every count met and nothing failed
set v [stage::judge $st0 1 [dict get $met [dict get $st0 stage]] $root]
check "a non-zero exit with no failure counted fails" [expr {[dict get $v fail] == 1 && [string match "*exit code non-zero*" [dict get $v notes]]}] [dict get $v notes]
# a bench count line with more failures than runs
set v [stage::judge $bst 1 "ran 3 bench runs, 5 failed, 1 s\n" $root]
check "a runs line with more failed than run fails as no count" [expr {[dict get $v pass] == 0 && [dict get $v fail] == 1}] [dict get $v notes]

# the fault stage's count follows the rows of its table (read like flow/plant_faults.tcl reads it)
set fhdr "id | block | status | where | prep | how | check | corner | catch | note\n"
proc ftab {n {pending 0}} {
    set t $::fhdr
    for {set i 1} {$i <= $n} {incr i} {
        set s [expr {$i <= $pending ? "pending" : ($i % 2 ? "active" : "passes")}]
        append t "f$i | x | $s | cells/x.spice | - | text_sub a b | b | tt_nom_27 | v > 1 | n$i\n"
    }
    return $t
}
set frel build/stage_counts_test/faults.tsv
set big [expr {[dict get $fst least] + 3}]
set fst2 [dict replace $fst table $frel]
spit [file join $root $frel] [ftab $big 2]
set v [stage::judge $fst2 0 [line faults [expr {$big - 1}]] $root]
check "a fault table of $big rows (2 pending) above the least: $big-1 counted fails" \
    [expr {[dict get $v notes] eq [list "FAIL planted faults: ran [expr {$big - 1}] cases, requires at least $big"]}] [dict get $v notes]
set v [stage::judge $fst2 0 [line faults $big] $root]
check "a fault table of $big rows: $big counted passes" [expr {[dict get $v fail] == 0}] [dict get $v notes]
spit [file join $root $frel] [ftab 3]
set v [stage::judge $fst2 0 [line faults [dict get $fst least]] $root]
check "a fault table below the least: the least still holds" [expr {[dict get $v fail] == 0}] [dict get $v notes]
set v [stage::judge $fst2 0 [line faults 3] $root]
check "a fault table below the least: its row count alone does not pass" [expr {[dict get $v fail] == 1}] [dict get $v notes]
foreach {what body} [list "a header alone" $fhdr "a garbled row" "${fhdr}f1 | x | active\n"] {
    spit [file join $root $frel] $body
    set v [stage::judge $fst2 0 [line faults 500] $root]
    check "the fault stage's table with $what fails the stage" [expr {[dict get $v fail] == 1 && [string match "FAIL planted faults: cannot tell how many cases*" [lindex [dict get $v notes] 0]]}] [dict get $v notes]
}
file delete [file join $root $frel]
set v [stage::judge $fst2 0 [line faults 500] $root]
check "the fault stage's table missing fails the stage" [expr {[dict get $v fail] == 1 && [string match "*cannot tell how many cases*" [dict get $v notes]]}] [dict get $v notes]

# ---- 3. broken stage tables
set rtxt [slurp $real]
proc with_field {stage col val} {
    set ls [split $::rtxt \n]
    set i [lsearch -regexp $ls "^\\S+\\s*\\|\\s*[string map {( \\( ) \\)} $stage]\\s*\\|"]
    set f [split [lindex $ls $i] |]
    lset f [lsearch -exact {lane stage command counts least table} $col] " $val "
    join [lreplace $ls $i $i [join $f |]] \n
}
proc rowline {stage} { lsearch -inline -regexp [split $::rtxt \n] "^\\S+\\s*\\|\\s*[string map {( \\( ) \\)} $stage]\\s*\\|" }
proc without {stage} { set l [rowline $stage]; join [lsearch -all -inline -exact -not [split $::rtxt \n] $l] \n }
set tf [file join $tmp stages.tsv]
set hdr [lsearch -inline -regexp [split $rtxt \n] {^lane\s*\|}]
foreach {what txt want} [list \
    "a header alone"                        "$hdr\n"                                      "*no stages*" \
    "an empty file"                         ""                                            "*no header*" \
    "the layout gates' row removed"         [without "layout gates"]                      "*tests/test_layout_gates.tcl is the script of no stage*" \
    "this test's row removed"               [without "stage counts"]                      "*tests/test_stage_counts.tcl is the script of no stage*" \
    "the benches' row removed"              [without "benches (short)"]                   "*flow/run_all.tcl is the script of no stage*" \
    "the spec check's row removed"          [without "spec check (short)"]                "*flow/check_spec.tcl is the script of no stage*" \
    "the fault self-test's row removed"     [without "fault planter self-test"]           "*selftest.tcl is the script of no stage*" \
    "the planted faults' row removed"       [without "planted faults"]                    "*lane 'after' has no stage*" \
    "a row with a field missing"            [regsub -line {^(selftests\s*\|\s*conditions\s*\|[^|]*)\|\s*tests\s*\|} $rtxt {\1|}] "*malformed row*" \
    "a least that is a word"                [with_field gates least many]                 "*least 'many' is not a whole number*" \
    "a least of 0"                          [with_field gates least 0]                    "*least '0' is not a whole number*" \
    "a negative least"                      [with_field gates least -292]                 "*least '-292' is not a whole number*" \
    "a least that is a fraction"            [with_field gates least 291.5]                "*least '291.5' is not a whole number*" \
    "an empty least"                        [with_field gates least ""]                   "*empty field 'least'*" \
    "an unknown counts kind"                [with_field gates counts test]                "*counts 'test' is not one of*" \
    "an unknown lane"                       [with_field gates lane self]                  "*lane 'self' is not one of*" \
    "a stage twice"                         [with_field gates stage conditions]           "*stage 'conditions' twice*" \
    "a command that is no tclsh script"     [with_field gates command "make test"]        "*does not start with a tclsh script*" \
    "a command by an absolute path"         [with_field gates command "$root/tests/test_gates.tcl"] "*does not start with a tclsh script relative*" \
    "the least column renamed"              [string map [list "| least |" "| min   |"] $rtxt] "*no column 'least'*" \
] {
    spit $tf $txt
    set e [errs { stage::read $tf $root }]
    check "stage table with $what is an error" [string match $want $e] "got: '$e'"
}
file delete $tf
set e [errs { stage::read $tf $root }]
check "a missing stage table is an error" [string match "*does not exist*" $e] $e

# ---- 4. tests/run.tcl in a copy: stand-in stages, a stand-in slowest-run list and open list
set cr [file join $tmp runner]
file mkdir [file join $cr tests] [file join $cr flow]
foreach f {run.tcl stage_lib.tcl} { file copy [file join $root tests $f] [file join $cr tests $f] }
foreach f [glob -directory [file join $root flow] *.tcl] { file copy $f [file join $cr flow [file tail $f]] }
# a stand-in prints out/<its name>.txt and exits with out/<its name>.rc (0 when absent)
set stand {set d [file join [file dirname [file normalize [info script]]] out]
set k [file rootname [file tail [info script]]]
if {[file exists [file join $d $k.txt]]} { set h [open [file join $d $k.txt]]; puts -nonewline [read $h]; close $h }
exit [expr {[file exists [file join $d $k.rc]] ? 1 : 0}]
}
foreach s {tests/test_a.tcl tests/test_b.tcl tests/cases/faults/selftest.tcl flow/run_all.tcl flow/check_spec.tcl flow/plant_faults.tcl flow/ci_time.tcl flow/open_list.tcl} {
    spit [file join $cr $s] $stand
    file mkdir [file join [file dirname [file join $cr $s]] out]
}
set ctab "lane | stage | command | counts | least | table
selftests | a tests | tests/test_a.tcl | tests | 5 | -
selftests | b tests | tests/test_b.tcl | tests | 3 | -
selftests | fault self-test | tests/cases/faults/selftest.tcl | tests | 2 | -
benches | benches | flow/run_all.tcl -form short -jobs <jobs> | runs | 4 | -
benches | spec | flow/check_spec.tcl -form short | spec | 6 | -
after | faults | flow/plant_faults.tcl | faults | 2 | -
"
proc standin {s txt} { spit [file join $::cr [file dirname $s] out [file rootname [file tail $s]].txt] $txt }
proc runner {} { exec_rc tclsh [file join $::cr tests run.tcl] }
set sts {tests/test_a.tcl tests 5 tests/test_b.tcl tests 3 tests/cases/faults/selftest.tcl tests 2 flow/run_all.tcl runs 4 flow/check_spec.tcl spec 6 flow/plant_faults.tcl faults 2}
spit [file join $cr tests stages.tsv] $ctab
foreach {s k n} $sts { standin $s [line $k $n] }
lassign [runner] c o
check "run.tcl: every stand-in stage at its count passes (control)" [expr {$c == 0 && [regexp {\n20 passed, 0 failed\s*$} $o]}] "exit $c: [string range $o end-800 end]"
foreach {s k n} $sts { standin $s "0 passed, 0 failed\n" }
lassign [runner] c o
set named [llength [regexp -all -inline -line {^FAIL .*: (?:ran 0 cases|no .*count line)} $o]]
check "run.tcl: every stand-in stage printing '0 passed, 0 failed' fails each of the 6 stages" [expr {$c == 1 && $named == 6 && [regexp -line {^0 passed, 6 failed$} $o]}] "exit $c, $named named: [string range $o end-1500 end]"
foreach {s k n} $sts { standin $s [line $k $n] }
standin tests/test_b.tcl [line tests 2]
lassign [runner] c o
check "run.tcl: one stage one case short fails it alone, naming both counts" \
    [expr {$c == 1 && [regexp -line {^FAIL b tests: ran 2 cases, requires at least 3$} $o] && [llength [regexp -all -inline -line {^FAIL } $o]] == 1}] "exit $c: [string range $o end-800 end]"
standin tests/test_b.tcl [line tests 3]
spit [file join $cr tests stages.tsv] [string map [list "| 3 |" "| three |"] $ctab]
lassign [runner] c o
check "run.tcl: a garbled stage table fails and runs nothing" [expr {$c == 1 && [regexp -line {^FAIL the stage table: .*least 'three'} $o] && ![string match "*=== *" $o] && [regexp -line {^0 passed, 1 failed$} $o]}] "exit $c: $o"
file delete [file join $cr tests stages.tsv]
lassign [runner] c o
check "run.tcl: a missing stage table fails and runs nothing" [expr {$c == 1 && [regexp -line {^FAIL the stage table: .*does not exist} $o] && ![string match "*=== *" $o]}] "exit $c: $o"

# ---- 5. the fault planter on a table with no rows, and on one dry row
# PATH holds tclsh alone and PDK_ROOT is unset: no simulator, layout tool or kit could be reached
set bin [file join $tmp bin]
file mkdir $bin
file link -symbolic [file join $bin tclsh] [info nameofexecutable]
# plant_faults.tcl with ARGS, PDK_ROOT set to PDK (unset when empty), PATH the folder of tclsh alone
proc planter {pdk args} {
    set keys {PATH PDK_ROOT FLOW_JOBS}
    set save [dict create]
    foreach k $keys { if {[info exists ::env($k)]} { dict set save $k $::env($k) }; unset -nocomplain ::env($k) }
    set ::env(PATH) $::bin
    if {$pdk ne ""} { set ::env(PDK_ROOT) $pdk }
    set r [exec_rc [info nameofexecutable] [file join $::root flow plant_faults.tcl] {*}$args]
    foreach k $keys { unset -nocomplain ::env($k); if {[dict exists $save $k]} { set ::env($k) [dict get $save $k] } }
    return $r
}
set empty [file join $tmp empty_faults.tsv]
spit $empty "# a fault table with its header alone\n$fhdr"
lassign [planter "" -table $empty] c o
check "plant_faults -table on a header-only table exits non-zero with its ERROR line (no PDK_ROOT, PATH tclsh alone)" \
    [expr {$c != 0 && [regexp -line "^ERROR: [string map {. \\.} $empty] has no fault rows \\(a header alone\\)" $o] && ![string match "*faults: 0 caught*" $o]}] "exit $c: $o"
lassign [planter "" -table $empty -list] c o
check "plant_faults -table -list on a header-only table is the same ERROR" [expr {$c != 0 && [string match "*has no fault rows*" $o]}] "exit $c: $o"
set dry [file join $tmp dry_faults.tsv]
spit $dry "${fhdr}sc_dry_row | ftest | active | tests/cases/faults/ft_terms.txt | - | text_sub {a 1} {a 2} | ft_terms | - | a > 1 | one dry row\n"
file delete -force [file join $root build faults sc_dry_row]
lassign [planter $tmp -table $dry -dry -jobs 1] c o
check "plant_faults -table on one dry row: exit 0, no empty-table ERROR, the row edited" \
    [expr {$c == 0 && ![string match "*no fault rows*" $o] && [regexp -line {^sc_dry_row .*\| EDITED } $o]}] "exit $c: $o"
check "plant_faults: the rows run against the table's count (1 run of 1 row)" \
    [regexp -line "^fault rows: 1 run, 0 pending \\(listed, not run\\), of 1 row in build/stage_counts_test/dry_faults\\.tsv$" $o] $o
set ef [file join $root build faults sc_dry_row tree tests cases faults ft_terms.txt]
check "plant_faults: the dry row's edit is in its copy, marked" [expr {[file exists $ef] && [string match "*FAULT sc_dry_row*a 2*" [slurp $ef]]}] [expr {[file exists $ef] ? [slurp $ef] : "no $ef"}]
file delete -force [file join $root build faults sc_dry_row]

file delete -force $tmp
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
