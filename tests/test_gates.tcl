#!/usr/bin/env tclsh
# Every gate can fail.  For each check kind and side (min, max, abs of either sign, eq, report) a
# value just past the limit must fail, one at the limit and one just inside must pass; NaN, +-Inf
# (also written 1e999), text, a missing figure, an ERROR line beside a good value and a missing or
# empty result file must fail every kind.  Held twice: by flow/verdict.tcl's judge (the one
# comparison check_spec, plant_faults and the datasheets use) and end to end through
# flow/check_spec.tcl on result files.  Then the open list (spec/open.tsv semantics), the row count
# against the frozen table, the short form's own limit (ci_limit), `make release`'s refusal of a
# line without analysis and attempts, and rows over three corners: the worst corner shown (worst
# first, in the middle, last), one corner just past its limit failing the row in each place (each
# kind and side) and just inside passing, a report row's least..greatest, a count below 0 an error.
# Tables and results are written under build/gates and build/results/tg_* (never the real ones).
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join [file dirname [info script]] lib.tcl]
proc run {args} { exec_rc {*}$args }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
set dir [file join $::BUILD gates]
file delete -force $dir
file mkdir $dir
set cs [file join $::ROOT flow check_spec.tcl]

# ------------------------------------------------------------ 1. values at and past every limit
# check limit value expected(1 = meets)
set near {
    min 1.0 0.999999 0   min 1.0 1.0 1   min 1.0 1.000001 1
    min 7.5 7.4999 0     min 7.5 7.5 1   min 7.5 7.5001 1
    min -2 -2.000001 0   min -2 -2 1     min -2 -1.999999 1
    max 1.0 1.000001 0   max 1.0 1.0 1   max 1.0 0.999999 1
    max 0.060 0.060001 0 max 0.060 0.060 1 max 0.060 0.059999 1
    max 0 1e-9 0         max 0 0 1       max 0 -1e-9 1
    abs 40 40.001 0      abs 40 40 1     abs 40 39.999 1
    abs 40 -40.001 0     abs 40 -40 1    abs 40 -39.999 1
    eq 0 1 0             eq 0 -1 0       eq 0 0 1
    eq 1 1.000001 0      eq 1 0.999999 0 eq 1 1 1
    eq 40 39 0           eq 40 41 0      eq 40 40 1
    report - 0.5 1       report - -3e-12 1 report - 0 1
}
# values that are not figures: each must fail every kind
set notfig {NaN nan Inf -Inf inf 1e999 -1e999 abc 1.5V 0x10}
set kinds {min 1.0 max 1.0 abs 1.0 eq 1 report -}
set cases {}
foreach {k l v e} $near { lappend cases [list $k $l $v $e] }
foreach {k l} $kinds { foreach v $notfig { lappend cases [list $k $l $v 0] } }
foreach c $cases {
    lassign $c k l v e
    lassign [verdict::judge $k $l $v] ok why
    check "judge $k $l: $v [expr {$e ? {meets} : {fails}}]" [expr {$ok == $e}] "judge gave $ok ($why)"
}
# the free-form comparisons of a fault's catch use the same procedure and refuse non-figures
foreach {v op l e} {1.2 > 1.2 0  1.2 >= 1.2 1  0.2 < 0.2 0  0.2 <= 0.2 1  1 == 1 1  1 != 1 0} {
    check "compare $v $op $l" [expr {[verdict::compare $v $op $l] == $e}] "gave [verdict::compare $v $op $l]"
}
foreach v {NaN 1e999 abc} {
    check "compare refuses '$v'" [catch {verdict::compare $v > 0}] "no error"
}
check "judge refuses an unknown check" [catch {verdict::judge between 1 1}] "no error"

# ------------------------------------------------------------ 2. the same through check_spec
set hdr "id | block | figure | condition | bench | measure | check | limit | ci_limit | brief | unit | reason | ci_corners | signoff_corners\n"
proc row {id k l {cil -}  {ci nom} {so nom}} {
    return "$id | t | gate case | - | $id | x | $k | $l | $cil | ours | V | - | $ci | $so\n"
}
# a result file as flow/run_bench.tcl writes it: the text, then the form it ran in (an empty text
# stays an empty file)
proc result {id text {corner tt_nom_27} {form short}} {
    case_bench [file join $::dir benches] $id
    spit [result_file $id $corner] [expr {$text eq "" ? "" : "${text}[stamp $id]_form $form\n"}]
}
proc frozen_of {n} {
    set t "id | check | limit | brief | reason\n"
    for {set i 0} {$i < $n} {incr i} { append t "f$i | min | 0 | ours | -\n" }
    return $t
}
set tbl $hdr; set want [dict create]; set i 0
foreach c $cases {
    lassign $c k l v e
    set id tg_[incr i]
    append tbl [row $id $k $l]
    result $id "x $v\n"
    dict set want $id [list [expr {$e ? "PASS" : "FAIL"}] "$k $l value '$v'"]
}
# result files that hold no valid figure, for every kind
foreach {k l} $kinds {
    foreach {what text} {
        "missing figure"             "y 1\n"
        "ERROR beside a good value"  "x 1\nERROR ngspice: timestep too small\n"
        "empty result file"          ""
        "missing result file"        -
    } {
        set id tg_[incr i]
        append tbl [row $id $k $l]
        file delete -force [file dirname [result_file $id tt_nom_27]]
        if {$text ne "-"} { result $id $text }
        dict set want $id [list FAIL "$k $l: $what"]
    }
}
spit [file join $dir spec.tsv] $tbl
spit [file join $dir open_empty.tsv] "id | corner | measured | limit | cause | tracked\n"
spit [file join $dir frozen.txt] [frozen_of $i]
set env(FLOW_SPEC_TABLES) [file join $dir spec.tsv]
set env(FLOW_OPEN_TABLE) [file join $dir open_empty.tsv]
set env(FLOW_FROZEN_TABLE) [file join $dir frozen.txt]
lassign [run tclsh $cs -form short] code out
set got [dict create]
foreach {- v id} [regexp -all -line -inline {^(PASS|FAIL|OPEN)\s+(tg_\d+)\s} $out] { dict set got $id $v }
dict for {id w} $want {
    lassign $w v what
    set g [expr {[dict exists $got $id] ? [dict get $got $id] : "no line"}]
    check "check_spec $what -> $v" [expr {$g eq $v}] "$id gave $g"
}
check "check_spec exits 1 when a row fails" [expr {$code == 1}] "exit $code"

# ------------------------------------------------------------ 3. the open list
# one run per case: spec rows, results, open list; expected exit code and words in the output
# the results of each case, written in the form its spec check runs
proc open_results {form} {
    result g_low "x 0.5\n" tt_nom_27 $form; result g_high "x 1.5\n" tt_nom_27 $form; result g_low "x 0.5\n" ss_nom_27 $form
    result g_err "ERROR ngspice: timestep too small\n" tt_nom_27 $form
}
open_results short
set two [row g_low min 1.0 - nom tt_nom_27,ss_nom_27][row g_high min 1.0]
set ohdr "id | corner | measured | limit | cause | tracked\n"
foreach {name spec open form code words} [list \
    "failing corner listed: OPEN, run passes" $two "g_low | tt_nom_27 | 0.5 | min 1.0 | gate case | tests/test_gates.tcl\n" short 0 \
        {{OPEN g_low} {1 open} {1 passed, 0 failed} {=== open figures (spec/open.tsv): 1 row} {OPEN (0.5 here)}} \
    "failing corner not listed fails" $two "" short 1 {{FAIL g_low}} \
    "listed corner that now passes fails (stale)" $two "g_high | tt_nom_27 | 0.5 | min 1.0 | gate | here\n" short 1 {{FAIL g_high} {remove the line}} \
    "listed sign-off corner not checked in CI" $two \
        "g_low | tt_nom_27 | 0.5 | min 1.0 | gate | here\ng_low | ss_nom_27 | 0.5 | min 1.0 | gate | here\n" short 0 \
        {{OPEN g_low} {not checked by this run (short form)}} \
    "the same corner checked in the full form: OPEN" $two \
        "g_low | tt_nom_27 | 0.5 | min 1.0 | gate | here\ng_low | ss_nom_27 | 0.5 | min 1.0 | gate | here\n" full 0 \
        {{OPEN g_low} {1 open} {OPEN (0.5 here)}} \
    "unknown id in the list fails" $two "g_none | tt_nom_27 | 0.5 | min 1.0 | gate | here\n" short 1 {{no spec row 'g_none'}} \
    "a listed value that meets its limit fails" $two "g_low | tt_nom_27 | 1.5 | min 1.0 | gate | here\n" short 1 {{a figure that is met is not open}} \
    "a listed limit unlike spec/ fails" $two "g_low | tt_nom_27 | 0.5 | min 2 | gate | here\n" short 1 {{spec/ has 'min 1.0'}} \
    "a listed corner outside the row's sets fails" $two "g_low | ff_nom_27 | 0.5 | min 1.0 | gate | here\n" short 1 {{not checked at corner 'ff_nom_27'}} \
    "an entry listed twice fails" $two "g_low | tt_nom_27 | 0.5 | min 1.0 | a | b\ng_low | tt_nom_27 | 0.5 | min 1.0 | a | b\n" short 1 {{listed twice}} \
    "a row set to skip fails" "[row g_high min 1.0 - skip nom]" "" short 1 {{FAIL g_high} {every row is checked}} \
    "a run listed as giving no figure: OPEN" "[row g_err report -][row g_high min 1.0]" \
        "g_err | tt_nom_27 | error | report - | the run does not finish | here\n" short 0 {{OPEN g_err} {OPEN (no figure here)}} \
    "the same run not listed fails" "[row g_err report -][row g_high min 1.0]" "" short 1 {{FAIL g_err} {timestep too small}} \
    "a listed error where the run now gives a figure fails" $two \
        "g_low | tt_nom_27 | error | min 1.0 | gate | here\n" short 1 {{FAIL g_low} {update the line}} \
    "a report row listed with a number fails" "[row g_err report -][row g_high min 1.0]" \
        "g_err | tt_nom_27 | 3 | report - | gate | here\n" short 1 {{only a run that gives no figure}} \
] {
    spit [file join $dir open.tsv] "$ohdr$open"
    spit [file join $dir spec2.tsv] "$hdr$spec"
    spit [file join $dir frozen2.txt] [frozen_of [llength [regexp -all -inline -line {^g_} $spec]]]
    set env(FLOW_SPEC_TABLES) [file join $dir spec2.tsv]
    set env(FLOW_OPEN_TABLE) [file join $dir open.tsv]
    set env(FLOW_FROZEN_TABLE) [file join $dir frozen2.txt]
    open_results $form
    lassign [run tclsh $cs -form $form] c o
    set miss [lmap w $words {expr {[string first $w $o] >= 0 ? [continue] : $w}}]
    check "open list: $name" [expr {$c == $code && $miss eq {}}] "exit $c (want $code), missing [list $miss]: $o"
}
# the list is printed last, right above the closing line
spit [file join $dir open.tsv] "${ohdr}g_low | tt_nom_27 | 0.5 | min 1.0 | gate case | here\n"
spit [file join $dir spec2.tsv] "$hdr$two"
spit [file join $dir frozen2.txt] [frozen_of 2]
lassign [run tclsh $cs -form short] c o
check "open list printed before the closing line" [regexp {=== open figures[^\n]*\n  g_low[^\n]*\n1 open[^\n]*\n1 passed, 0 failed$} $o] $o

# ------------------------------------------------------------ 4. row count against the frozen table
spit [file join $dir frozen2.txt] [frozen_of 3]
spit [file join $dir open.tsv] $ohdr
lassign [run tclsh $cs -form short] c o
check "fewer rows checked than frozen fails" [expr {$c == 1 && [string match "*2 rows checked in the short form, fewer than the 3 rows*" $o]}] $o
lassign [run tclsh $cs -form short -block t] c o
check "-block checks a part of the table (no count)" [expr {![string match "*fewer than*" $o]}] $o

# ------------------------------------------------------------ 5. a seed count: its own limit in each form
result g_runs "x 4\n" tt_nom_27
spit [file join $dir spec2.tsv] "$hdr[row g_runs eq 40 4]"
spit [file join $dir frozen2.txt] [frozen_of 1]
lassign [run tclsh $cs -form short] c o
check "4 runs meet the short form's ci_limit 4" [expr {$c == 0 && [string match "*PASS g_runs*" $o]}] $o
result g_runs "x 4\n" tt_nom_27 full
lassign [run tclsh $cs -form full] c o
check "4 runs fail the full form's 40" [expr {$c == 1 && [string match "*FAIL g_runs*" $o]}] $o

# ------------------------------------------------------------ 6. make release refuses while a line stands unshown
# the list held against the case's items (block t's sign-off, the CI corners of its rows: not done,
# so listed); no line has an analysis or attempts, so the release is refused at the first step,
# naming the spec row's line (tests/test_open.tcl: the release with analysis and attempts)
spit [file join $dir spec2.tsv] "$hdr$two"
spit [file join $dir frozen2.txt] [frozen_of 2]
spit [file join $dir items.txt] "id | from | words | what | done_when\ntg_so | ours | here | case | signoff t\ntg_ci | ours | here | case | cicorners g_low g_high\n"
set env(FLOW_ITEMS_TABLE) [file join $dir items.txt]
set ohdr8 "id | corner | measured | limit | cause | tracked | analysis | attempts\n"
spit [file join $dir open.tsv] "${ohdr8}g_low | tt_nom_27 | 0.5 | min 1.0 | gate case | here | - | -\ntg_so | - | not run | signoff t | case | here | - | -\ntg_ci | - | not run | cicorners g_low g_high | case | here | - | -\n"
lassign [run tclsh [file join $::ROOT flow open_list.tcl]] c o
check "the release case's list holds (make open, control)" [expr {$c == 0}] "exit $c: $o"
lassign [run tclsh [file join $::ROOT flow release.tcl]] c o
check "release refuses, naming the open row" [expr {$c != 0 && [string match "*g_low @tt_nom_27: no analysis*" $o] && [string match "*refused*" $o]}] "exit $c: $o"
unset env(FLOW_ITEMS_TABLE)

# ------------------------------------------------------------ 7. the worst corner, the range, one corner past
# Rows over three corners, checked in the order tt_nom_27 ss_nom_27 ff_nom_27.  Per kind and side:
# unequal values with the worst first, in the middle and last (the row shows that value at its
# corner); one corner just past the limit while the other two pass, in each place (FAIL, naming
# that corner alone), and the same corner just inside (PASS).  A report row shows least..greatest
# with each in every place.  A count (unit count or runs) below 0 fails as an error in each place,
# also where its check (report, max) would take it; a negative voltage stays a figure.
set wc {tt_nom_27 ss_nom_27 ff_nom_27}
proc urow {id k l unit} { return "$id | t | gate case | - | $id | x | $k | $l | - | ours | $unit | - | [join $::wc ,] | [join $::wc ,]\n" }
# values at the three corners: V at place P, the two others in order around it
proc placed {p v others} { linsert $others $p $v }
set tbl $hdr; set want7 {}; set n7 0
# per kind and side (tests/cases/signoff/over_corners.tsv): unequal values, one just past, just inside
foreach r [read_table [file join $::ROOT tests cases signoff over_corners.tsv]] {
    foreach key {kind limit others value meets shown alone} { set $key [dict get $r $key] }
    foreach p {0 1 2} {
        set c [lindex $wc $p]
        set id tw_[incr n7]
        append tbl [urow $id $kind $limit V]
        foreach cc $wc v [placed $p $value $others] { result $id "x $v\n" $cc }
        set words [list "= [format %.5g $value] @[expr {$shown eq {first} ? [lindex $wc 0] : $c}] V |"]
        if {$alone} { lappend words "fails at (not in spec/open.tsv): $c $value |" }
        lappend want7 $id [expr {$meets ? "PASS" : "FAIL"}] $words "$kind $limit: $value at $c ([expr {$p + 1}] of 3), the others [join $others { and }]"
    }
}
foreach p {0 1 2} {
    set id tw_[incr n7]
    append tbl [urow $id report - V]
    foreach c $wc v [placed $p 8.5 [lindex {{10 9} {9 10} {10 9}} $p]] { result $id "x $v\n" $c }
    lappend want7 $id PASS [list "= 8.5..10 over 3 corners V |"] "report: least in place [expr {$p + 1}], greatest beside it, shown as a range"
}
foreach p {0 1 2} {
    foreach {k l unit v vd} {eq 0 count -1 FAIL  report - count -2 FAIL  max 3 runs -1 FAIL  max 3 V -1 PASS} {
        set id tw_[incr n7]
        append tbl [urow $id $k $l $unit]
        foreach c $wc vv [placed $p $v {0 0}] { result $id "x $vv\n" $c }
        set words [list [expr {$vd eq "FAIL" ? "[lindex $wc $p]: a $unit cannot be negative" : "ours: max 3 | brief: ours"}]]
        lappend want7 $id $vd $words "$k $l $unit: $v at [lindex $wc $p]"
    }
}
spit [file join $dir spec3.tsv] $tbl
spit [file join $dir frozen3.txt] [frozen_of $n7]
set env(FLOW_SPEC_TABLES) [file join $dir spec3.tsv]
set env(FLOW_FROZEN_TABLE) [file join $dir frozen3.txt]
set env(FLOW_OPEN_TABLE) [file join $dir open_empty.tsv]
lassign [run tclsh $cs -form short] c o
foreach {id vd words what} $want7 {
    # the line closed by " |", so that a corner named last is matched with its end
    set got [expr {[regexp -line "^(PASS|FAIL|OPEN)\\s+$id\\s+(.*)$" $o -> v t] ? "$v $t |" : "no line"}]
    set miss [lmap w $words {expr {[string first $w $got] >= 0 ? [continue] : $w}}]
    check "check_spec over corners, $what: $vd" [expr {[lindex $got 0] eq $vd && $miss eq {}}] "want $vd and [list $miss]; $id gave: $got"
}

# ------------------------------------------------------------ 8. no second copy of the comparison
set copies {}
foreach f [concat [glob [file join $::ROOT flow *.tcl]] [glob -nocomplain [file join $::ROOT benches * *.tcl]]] {
    if {[file tail $f] eq "verdict.tcl"} continue
    set fh [open $f]; set t [read $fh]; close $fh
    if {[regexp -line {(>=|<=|==)\s*\$lim\y} $t m]} { lappend copies "[file tail $f]: $m" }
}
check "limits are judged only in flow/verdict.tcl" [expr {$copies eq {}}] [join $copies {; }]
# the spec check and the sign-off report judge a cell against the open list by one rule
# (verdict::cell, which calls verdict::judge)
set fh [open [file join $::ROOT flow verdict.tcl]]; set vt [read $fh]; close $fh
check "verdict::cell judges with verdict::judge" [regexp {proc verdict::cell [^\n]*\n[^\n]*\[judge } $vt] "verdict::cell does not call judge first"
foreach f {check_spec.tcl signoff_report.tcl} {
    set fh [open [file join $::ROOT flow $f]]; set t [read $fh]; close $fh
    check "$f judges a cell with verdict::cell" [string match *verdict::cell* $t] "no call of verdict::cell"
}
foreach f {plant_faults.tcl datasheet_amux.tcl} {
    set fh [open [file join $::ROOT flow $f]]; set t [read $fh]; close $fh
    check "$f judges with verdict::judge" [string match *verdict::judge* $t] "no call of verdict::judge"
}

puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
