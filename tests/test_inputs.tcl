#!/usr/bin/env tclsh
# A gate that cannot judge fails.  For each of the gates below, its input is removed and garbled
# (emptied, truncated, a line repeated, a token added, the tool crashed), and each case must fail;
# a good input must pass, so that a gate that always fails does not satisfy the test.
#   1 result files    flow/common.tcl read_result_file: one value per figure, a number and nothing
#                     after it, every line parsed, `_form` last
#   2 bench runner    flow/run_bench.tcl: a figure printed twice, a token after the value, a
#                     reserved name, a tool that crashes on a signal or exits non-zero after a figure,
#                     a control command ngspice refused (setseed 0: a seed drawn from the clock)
#   3 spec check      flow/check_spec.tcl: results of the other form or of none, garbled or stale
#                     results (another, dirty, unknown or no commit; no or another input hash; a spec
#                     file or flow script the run read changed since), the spec, open and frozen
#                     tables removed or garbled
#   4 verdict         flow/verdict.tcl: an empty value or limit, a value with a token after it
#   5 open list       flow/open_list.tcl (make open, the end of make test): the list removed, emptied,
#                     truncated, a field added, an item line left out; the items table (spec/items.txt)
#                     removed, emptied, truncated, a field added, an item repeated, a done_when garbled
#   6 frozen table    tests/test_spec.tcl on a removed, header-only, repeated and garbled record;
#                     tests/test_conditions.tcl on a clone without history (shallow) and a tree without git
# The DRC, LVS, density and fill gates: tests/test_layout_gates.tcl; the overstress walker and the
# eq. (1) check: tests/test_walker.tcl; datasheets, sign-off report and fault planter:
# tests/test_docs_gates.tcl; the machine set-up: tests/test_setup.tcl.
# Writes under build/inputs and build/results/ti_* only (never the real results).
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join [file dirname [info script]] lib.tcl]
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
set dir [file join $::BUILD inputs]
file delete -force $dir; file mkdir $dir
set cases [file join $::ROOT tests cases inputs]
foreach v {FLOW_SPEC_TABLES FLOW_OPEN_TABLE FLOW_ITEMS_TABLE FLOW_FROZEN_TABLE FLOW_BENCH_TABLES FLOW_HANG_SCALE} { unset -nocomplain env($v) }

# ------------------------------------------------------------ 1. result files
set good "max_vgs 1.90\nmax_vgd 1.85\n_runtime_s 12.0\n_form short\n"
set f [file join $dir good.res]; spit $f $good
set d [read_result_file $f]
check "result: a good file gives its figures" [expr {![dict exists $d ERROR] && [dict get $d max_vgs] eq "1.90"
    && [dict get $d max_vgd] eq "1.85" && [dict get $d _form] eq "short"}] $d
foreach {what text want} {
    "empty file"                       ""                                                  {no _form line}
    "blank lines only"                 "\n\n"                                              {no _form line}
    "truncated before _form"           "max_vgs 1.90\nmax_vgd 1.85\n"                      {no _form line}
    "truncated inside a line"          "max_vgs 1.90\nmax_v"                               {unparsed line}
    "a figure repeated, larger first"  "max_vgs 2.50\nmax_vgs 1.90\n_form short\n"        {written a second time}
    "a figure repeated, larger last"   "max_vgs 1.90\nmax_vgs 2.50\n_form short\n"        {written a second time}
    "a token after the value"          "max_vgs 1.90 2.50\n_form short\n"                  {unparsed line}
    "a line of text"                   "max_vgs 1.90\nsimulation ok at 5 us\n_form short\n" {unparsed line}
    "a word for a value"               "max_vgs 1.90\nsimulation ok\n_form short\n"       {not a finite number}
    "a figure with no value"           "max_vgs\n_form short\n"                            {unparsed line}
    "a value that is not a number"     "max_vgs 1.9V\n_form short\n"                       {not a finite number}
    "NaN"                              "max_vgs nan\n_form short\n"                        {not a finite number}
    "an unknown _ entry"               "max_vgs 1.90\n_forms short\n_form short\n"         {unknown entry}
    "an unknown form"                  "max_vgs 1.90\n_form quick\n"                        {is not short, full or fault}
    "_form written twice"              "max_vgs 1.90\n_form short\n_form full\n"           {written a second time}
    "a line after _form"               "max_vgs 1.90\n_form short\nmax_vgd 1.2\n"          {a line after _form}
} {
    set f [file join $dir case.res]; spit $f $text
    set d [read_result_file $f]
    set e [expr {[dict exists $d ERROR] ? [join [dict get $d ERROR] {; }] : ""}]
    set figs [lsearch -all -inline -not -regexp [dict keys $d] {^(ERROR|HANG|_form)$}]
    check "result: $what is an error" [expr {[string match "*$want*" $e] && [string match "*case.res*" $e] && $figs eq {}}] \
        "gave [list $d] (want an ERROR with '$want', naming the file, and no figure)"
}
# the reader's error names the line
spit [file join $dir case.res] "max_vgs 1.90\nmax_vgs 2.50\n_form short\n"
set d [read_result_file [file join $dir case.res]]
check "result: the error names file and line" [string match "*case.res:2:*" [join [dict get $d ERROR]]] $d
file delete [file join $dir case.res]
set d [read_result_file [file join $dir case.res]]
check "result: a missing file is an error" [dict exists $d ERROR] $d
set d [read_result ti_never_run tt_nom_27]
check "result: a bench never run is an error" [string match "*no result file*" [join [dict get $d ERROR]]] $d

# ------------------------------------------------------------ 2. the bench runner
set env(FLOW_BENCH_TABLES) [file join $cases benches.tsv]
set rb [file join $::ROOT flow run_bench.tcl]
proc resf {b c} { set f [result_file $b $c]; if {![file exists $f]} { return "" }; set fh [open $f]; set t [read $fh]; close $fh; return $t }
lassign [exec_rc tclsh $rb ti_ok tt_nom_27] c o
check "run_bench: a figure printed once is taken" [expr {$c == 0 && [regexp {^x 0\.5\S*\n_runtime_s \S+\n_commit \S+\n_inputs [0-9a-f]{40}\n_form short\n$} [resf ti_ok tt_nom_27]]}] "exit $c: $o | [resf ti_ok tt_nom_27]"
# the run records the hash of its inputs and writes their manifest beside the result (flow/inputs.tcl)
set mf [inputs::manifest_file [result_file ti_ok tt_nom_27]]
set man [expr {[file exists $mf] ? [inputs::parse [inputs::slurp $mf] $mf] : {}}]
regexp -line {^_inputs (\S+)$} [resf ti_ok tt_nom_27] -> ih
check "run_bench: the manifest beside the result hashes to its _inputs and lists the deck, the bench's row and run_bench.tcl" \
    [expr {$man ne {} && [info exists ih] && [inputs::hash $man] eq $ih && [dict exists $man flow/run_bench.tcl] && [dict exists $man flow/common.tcl]
           && [llength [lsearch -all -glob [dict keys $man] *benches.tsv:ti_ok]] == 1}] "manifest [dict keys $man]"
foreach {b corner want} {
    ti_twice tt_nom_27 {figure x reported twice}
    ti_token tt_nom_27 {RESULT line does not parse}
    ti_form  -         {reserved}
    ti_seed0 tt_nom_27 {Command 'setseed 0' ignored}
    ti_echo6 tt_nom_27 {RESULT line of a spice deck without print}
    ti_nodgt tt_nom_27 {is not printed at full precision (set numdgt=15 before print)}
    ti_crash -         {tool exited with code -1}
    ti_exit  -         {tool exited with code 1}
} {
    lassign [exec_rc tclsh $rb $b $corner] c o
    set r [resf $b $corner]
    check "run_bench: $b fails ($want)" [expr {$c != 0 && [string match "ERROR *$want*" $r] && ![regexp -line {^x } $r]}] "exit $c: $o | result: $r"
}
unset env(FLOW_BENCH_TABLES)

# ------------------------------------------------------------ 3. the spec check
set cs [file join $::ROOT flow check_spec.tcl]
set hdr "id | block | figure | condition | bench | measure | check | limit | ci_limit | brief | unit | reason | ci_corners | signoff_corners\n"
set spec "${hdr}ti_a | ti | case figure | - | ti_a | x | max | 1.98 | - | ours | V | - | tt_nom_27 | tt_nom_27\n"
set ohdr "id | corner | measured | limit | cause | tracked\n"
spit [file join $dir spec.tsv] $spec
spit [file join $dir open.tsv] $ohdr
spit [file join $dir frozen.txt] "id | check | limit | brief | reason\nti_a | max | 1.98 | ours | -\n"
proc cs_env {{spec spec.tsv} {open open.tsv} {frozen frozen.txt}} {
    set ::env(FLOW_SPEC_TABLES) [file join $::dir $spec]
    set ::env(FLOW_OPEN_TABLE) [file join $::dir $open]
    set ::env(FLOW_FROZEN_TABLE) [file join $::dir $frozen]
}
cs_env
# the case bench ti_a in a table of its own; a result written here carries what a run records
# (`_commit`, `_inputs`: tests/lib.tcl stamp) unless the case removes it
case_bench [file join $dir benches] ti_a
set st [stamp ti_a]
foreach {what text form want} {
    "a good short result, short check"     "x 1.90\n_form short\n"                    short 0
    "a good full result, full check"       "x 1.90\n_form full\n"                     full  0
    "a full result in the short check"     "x 1.90\n_form full\n"                     short 1
    "a short result in the full check"     "x 1.90\n_form short\n"                    full  1
    "a fault-form result"                  "x 1.90\n_form fault\n"                    short 1
    "a result of no stated form"           "x 1.90\n"                                 short 1
    "a repeated figure, the failing first" "x 2.50\nx 1.90\n_form short\n"            short 1
    "a repeated figure, the failing last"  "x 1.90\nx 2.50\n_form short\n"            short 1
    "a token after the value"              "x 1.90 2.50\n_form short\n"               short 1
    "an unparsed line"                     "x 1.90\nconverged\n_form short\n"         short 1
    "an empty result file"                 ""                                         short 1
    "no result file"                       -                                          short 1
} {
    set f [result_file ti_a tt_nom_27]
    file delete -force $f
    if {$text ne "-"} { spit $f [expr {[string match *_form* $text] ? [string map [list "_form" "${st}_form"] $text] : $text}] }
    lassign [exec_rc tclsh $cs -form $form] c o
    set v [expr {$want ? "FAIL" : "PASS"}]
    check "check_spec: $what -> $v" [expr {$c == $want && [regexp -line "^$v\\s+ti_a\\s" $o]}] "exit $c: $o"
}
# Case 1 of issue 36: a result from another commit, a dirty or unknown one, or none, or made from
# other inputs, is stale: FAIL naming the cause (a file time says nothing: a result made from
# today's inputs passes whatever its time, the control)
set head [head_commit]
regexp -line {^_inputs (\S+)$} $st -> ih
set bad_ih [string map {0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 a a b b c c d d e e f f 0} $ih]
foreach {what stampl want words} [list \
    "made from today's inputs on this commit, its file dated 1970 (control)" "_commit $head\n_inputs $ih\n" 0 {} \
    "_commit deadbee (a commit git does not find)"   "_commit deadbee\n_inputs $ih\n"         1 {names commit deadbee, which git does not find} \
    "_commit 0000000-dirty"                          "_commit 0000000-dirty\n_inputs $ih\n"   1 {tree with changes not committed} \
    "_commit $head-dirty"                            "_commit $head-dirty\n_inputs $ih\n"     1 {tree with changes not committed} \
    "_commit none"                                   "_commit none\n_inputs $ih\n"            1 {no git checkout} \
    "no _commit line"                                "_inputs $ih\n"                          1 {names no commit} \
    "no _inputs line"                                "_commit $head\n"                        1 {records no input hash} \
    "an _inputs of other inputs"                     "_commit $head\n_inputs $bad_ih\n"       1 {made from other inputs} \
] {
    spit [result_file ti_a tt_nom_27] "x 1.90\n${stampl}_form short\n"
    file mtime [result_file ti_a tt_nom_27] 0
    lassign [exec_rc tclsh $cs -form short] c o
    set v [expr {$want ? "FAIL" : "PASS"}]
    check "check_spec (issue 36, case 1): $what -> $v" [expr {$c == $want && [regexp -line "^$v\\s+ti_a\\s" $o] && ($words eq {} || [string match "*is stale: *$words*" $o])}] "exit $c: $o"
}
# Case 2 of issue 36: a spec file a run reads is one of its inputs.  In a copy of flow/ and spec/
# (inside this checkout, so git finds its commits), a case bench runs flow/pex.tcl, which reads
# spec/extraction.txt (extraction_table): its result passes; touched, the file is the same input and
# the result still passes; with a line added it is another input, and the result is stale, naming
# spec/extraction.txt; a changed flow/pex.tcl is named likewise.
set tree [file join $dir tree]
file mkdir $tree
foreach d {flow spec} { file copy [file join $::ROOT $d] [file join $tree $d] }
spit [file join $tree benches case benches.tsv] "bench | kind | source | vnom | stage | timeout_s | ci_corners | signoff_corners\nti_pex | tcl | flow/pex.tcl -rc typ | - | 2 | 60 | nom | nom\n"
spit [file join $tree case spec.tsv] "${hdr}ti_px | ti | case figure | - | ti_pex | x | max | 1.98 | - | ours | V | - | tt_nom_27 | tt_nom_27\n"
spit [file join $tree case open.tsv] $ohdr
spit [file join $tree case frozen.txt] "id | check | limit | brief | reason\nti_px | max | 1.98 | ours | -\n"
set tenv [list FLOW_SPEC_TABLES=[file join $tree case spec.tsv] FLOW_OPEN_TABLE=[file join $tree case open.tsv] \
              FLOW_FROZEN_TABLE=[file join $tree case frozen.txt] FLOW_BENCH_TABLES=[file join $tree benches case benches.tsv]]
set prow [lindex [read_table [file join $tree benches case benches.tsv]] 0]
set pman [inputs::bench_manifest $tree ti_pex $prow]
check "the inputs of a bench that runs flow/pex.tcl hold spec/extraction.txt and flow/pex.tcl" \
    [expr {[dict exists $pman spec/extraction.txt] && [dict exists $pman flow/pex.tcl]}] "manifest [dict keys $pman]"
set pres [file join $tree build results ti_pex tt_nom_27.res]
spit $pres "x 1.90\n_commit $head\n_inputs [inputs::hash $pman]\n_form short\n"
spit [inputs::manifest_file $pres] [inputs::text $pman]
set xt [file join $tree spec extraction.txt]; set xtext [inputs::slurp $xt]
set pt [file join $tree flow pex.tcl]; set ptext [inputs::slurp $pt]
foreach {what edit want words} [list \
    "the result of a bench that reads spec/extraction.txt (control)" {} 0 {} \
    "spec/extraction.txt touched (the same content)" {file mtime $xt [expr {[clock seconds] + 5}]} 0 {} \
    "a line added to spec/extraction.txt" {spit $xt "$xtext# a line\n"} 1 {spec/extraction.txt changed} \
    "flow/pex.tcl changed" {spit $xt $xtext; spit $pt "$ptext# a line\n"} 1 {flow/pex.tcl changed} \
] {
    eval $edit
    lassign [exec_rc env {*}$tenv tclsh [file join $tree flow check_spec.tcl] -form short] c o
    set v [expr {$want ? "FAIL" : "PASS"}]
    check "check_spec (issue 36, case 2): $what -> $v" [expr {$c == $want && [regexp -line "^$v\\s+ti_px\\s" $o] && ($words eq {} || [string match "*changed since the run: *$words*" $o])}] "exit $c: $o"
}
spit [result_file ti_a tt_nom_27] "x 1.90\n${st}_form short\n"
foreach {what setup} {
    "the spec table removed"            {cs_env nospec.tsv}
    "the spec table emptied"            {spit [file join $dir e.tsv] ""; cs_env e.tsv}
    "the spec table truncated in a row" {spit [file join $dir t.tsv] "$hdr[string range [lindex [split $spec \n] 1] 0 40]\n"; cs_env t.tsv}
    "a field added to a spec row"       {spit [file join $dir t.tsv] "${spec}[string trim [lindex [split $spec \n] 1]] | x\n"; cs_env t.tsv}
    "a spec row repeated"               {spit [file join $dir t.tsv] "$spec[lindex [split $spec \n] 1]\n"; cs_env t.tsv}
    "the open list removed"             {cs_env spec.tsv noopen.tsv}
    "the open list emptied"             {spit [file join $dir o.tsv] ""; cs_env spec.tsv o.tsv}
    "the open list truncated in a row"  {spit [file join $dir o.tsv] "${ohdr}ti_a | tt_nom_27 | 2.1\n"; cs_env spec.tsv o.tsv}
    "the frozen table removed"          {cs_env spec.tsv open.tsv nofrozen.txt}
    "the frozen table emptied"          {spit [file join $dir fz.txt] ""; cs_env spec.tsv open.tsv fz.txt}
} {
    eval $setup
    lassign [exec_rc tclsh $cs -form short] c o
    check "check_spec: $what fails" [expr {$c == 1 && [regexp -line {^FAIL } $o] && [string match "*passed, * failed*" $o]}] "exit $c: $o"
    cs_env
}
lassign [exec_rc tclsh $cs -form short] c o
check "check_spec: the good case tables pass (control)" [expr {$c == 0}] "exit $c: $o"

# ------------------------------------------------------------ 4. the verdict
foreach {what k l v} {
    "an empty value"            max 1.98 ""
    "a value with a token"      max 1.98 "1.90 2.50"
    "a value with a unit"       max 1.98 "1.90V"
    "a value with a space"      min 7.5  " 8.0"
} {
    lassign [verdict::judge $k $l $v] ok why
    check "verdict: $what fails" [expr {!$ok}] "judge $k $l '$v' gave $ok ($why)"
}
foreach {what k l} {"an empty limit" max "" "a limit with a token" max "1.98 2"} {
    check "verdict: $what is an error" [catch {verdict::judge $k $l 1.0}] "judge $k '$l' 1.0 gave no error"
}

# ------------------------------------------------------------ 5. the open list
# flow/open_list.tcl holds the list against spec/ and an items table (env FLOW_ITEMS_TABLE): the
# case's items are the block's sign-off and ti_a's CI corners, neither done, so the good list names both.
set ol [file join $::ROOT flow open_list.tcl]
set ihdr "id | from | words | what | done_when\n"
set items "${ihdr}ti_so | ours | tests/test_inputs.tcl | case | signoff ti\nti_ci | ours | tests/test_inputs.tcl | case | cicorners ti_a\n"
spit [file join $dir items.txt] $items
set env(FLOW_ITEMS_TABLE) [file join $dir items.txt]
set ohdr8 "id | corner | measured | limit | cause | tracked | analysis | attempts\nti_so | - | not run | signoff ti | case | here | - | -\nti_ci | - | not run | cicorners ti_a | case | here | - | -\n"
foreach {what text want} {
    "the good list (control)"         "HDR"                                                            0
    "the list removed"                -                                                                1
    "the list emptied"                ""                                                               1
    "a row truncated"                 "HDRti_a | tt_nom_27 | 2.1\n"                                    1
    "a field added to a row"          "HDRti_a | tt_nom_27 | 2.1 | max 1.98 | case | here | - | - | more\n"   1
    "a row that names no spec row"    "HDRti_none | tt_nom_27 | 2.1 | max 1.98 | case | here | - | -\n"      1
    "a row repeated"                  "HDRti_a | tt_nom_27 | 2.1 | max 1.98 | c | h | - | -\nti_a | tt_nom_27 | 2.1 | max 1.98 | c | h | - | -\n" 1
    "a garbled measured value"        "HDRti_a | tt_nom_27 | 2.1V | max 1.98 | case | here | - | -\n"        1
    "an item line left out"           "id | corner | measured | limit | cause | tracked | analysis | attempts\nti_so | - | not run | signoff ti | case | here | - | -\n" 1
} {
    set f [file join $dir ol.tsv]
    file delete -force $f
    if {$text ne "-"} { spit $f [string map [list HDR $ohdr8] $text] }
    set env(FLOW_OPEN_TABLE) $f
    lassign [exec_rc tclsh $ol] c o
    check "open list: $what -> exit $want" [expr {$want ? $c != 0 && [string match "*ERROR*" $o] : $c == 0}] "exit $c: $o"
}
# the items table removed or garbled: the list cannot be held, so it fails
spit [file join $dir ol.tsv] $ohdr8
foreach {what text} [list \
    "the items table removed"          - \
    "the items table emptied"          "" \
    "an item row truncated"            "${items}ti_x | ours | here\n" \
    "a field added to an item row"     "${items}ti_x | ours | here | case | row ti_a | more\n" \
    "an item repeated"                 "${items}ti_so | ours | here | case | signoff ti\n" \
    "an item's done_when garbled"      "${ihdr}ti_so | ours | here | case | signed-off ti\nti_ci | ours | here | case | cicorners ti_a\n" \
] {
    set f [file join $dir items_case.txt]
    file delete -force $f
    if {$text ne "-"} { spit $f $text }
    set env(FLOW_ITEMS_TABLE) $f
    lassign [exec_rc tclsh $ol] c o
    check "open list: $what fails" [expr {$c != 0 && [string match "*ERROR*" $o]}] "exit $c: $o"
}
set env(FLOW_ITEMS_TABLE) [file join $dir items.txt]
cs_env

# ------------------------------------------------------------ 6. the frozen table and its history
set ts [file join $::ROOT tests test_spec.tcl]
set real [file join $::ROOT spec frozen.txt]
set fh [open $real]; set ftext [read $fh]; close $fh
set flines [split [string trimright $ftext \n] \n]
set first [lsearch -regexp $flines {^\s*[a-z]}]
set hdrl [lindex $flines $first]
set rowl [lindex $flines [lsearch -start [expr {$first + 1}] -regexp $flines {^\s*[a-z]}]]
unset -nocomplain env(FLOW_SPEC_TABLES) env(FLOW_OPEN_TABLE) env(FLOW_ITEMS_TABLE)
foreach {what text want} [list \
    "the real frozen table (control)"   $ftext                                        0 \
    "the frozen table removed"          -                                             1 \
    "the frozen table emptied"          ""                                            1 \
    "the header alone"                  "$hdrl\n"                                     1 \
    "a record repeated"                 "$ftext$rowl\n"                               1 \
    "a record truncated"                "$ftext[string range $rowl 0 20]\n"           1 \
    "a field added to a record"         "$ftext$rowl | more\n"                        1 \
] {
    set f [file join $dir frozen_case.txt]
    file delete -force $f
    if {$text ne "-"} { spit $f $text }
    set env(FLOW_FROZEN_TABLE) $f
    lassign [exec_rc tclsh $ts] c o
    check "test_spec: $what -> exit $want" [expr {$want ? $c != 0 && [regexp -line {^FAIL } $o] : $c == 0}] "exit $c: [string range $o end-600 end]"
}
unset env(FLOW_FROZEN_TABLE)
# the history: a shallow clone and a tree without git cannot hold it
set tc [file join $::ROOT tests test_conditions.tcl]
set sh [file join $dir shallow]
lassign [exec_rc git clone -q --depth 1 file://$::ROOT $sh] c o
check "a shallow clone of this repository is made" [expr {$c == 0}] "exit $c: $o"
if {$c == 0} {
    lassign [exec_rc tclsh $tc -root $sh -nomut] c o
    check "test_conditions: a shallow clone fails, naming it" [expr {$c != 0 && [string match "*FAIL frozen history*shallow clone*" $o]}] "exit $c: [string range $o end-600 end]"
}
set nogit [file join $dir nogit]
file mkdir $nogit
# (git would find this checkout above build/: it may not look above the folder the test made)
lassign [exec_rc env GIT_CEILING_DIRECTORIES=$dir tclsh $tc -history $nogit -nomut] c o
check "test_conditions: a history that is no git repository fails" [expr {$c != 0 && [string match "*FAIL frozen history*no committed history*" $o]}] "exit $c: [string range $o end-600 end]"

puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
