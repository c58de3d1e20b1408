#!/usr/bin/env tclsh
# The open list (spec/open.tsv) held against the items of the brief and of our sign-off
# (spec/items.txt; flow/verdict.tcl, the open list):
#   1 done-when words   each word of the vocabulary met and not met on a tree of its own
#                       (build/open/tree: spec rows, faults, sign-off and CI-time reports of the
#                       cases in tests/cases/open/; build/open/rows: the case benches, whose column
#                       extraction `rows BLOCK extracted` reads, never a row's prose), and each way a
#                       done_when cannot be evaluated or parsed an error, never "done": a document
#                       with the marker of a cell without a figure beside the same without it, a CI
#                       time report with a field twice, garbled, or at odds with its run's other
#                       lines beside the good one
#   2 the list held     flow/open_list.tcl (make open) on the cases' spec, items and list: an item
#                       not done left out, one done listed, an unknown item, a corner, limit or
#                       measured word of an item wrong, malformed analysis or attempts, a missing
#                       anchor, the columns missing, the list or the items table removed or garbled,
#                       a CI corner set, a block or a layout without its item: each fails, the good
#                       list passes; check_spec reads item lines and fails without the items table
#   3 the real tree     the real list holds (control) and prints both kinds; each listed item line
#                       removed fails naming it; a line for each done item fails; each brief quote of
#                       the items table is in the brief; each planted fault, each thing of phase 2
#                       and the CI time bound, read from the brief, have their items (one removed
#                       fails); every spec row whose CI set lacks the
#                       typical and two extreme corners has an item, and a new such row fails
#   4 make release      refused for a named item without analysis, allowed past the list when every
#                       line has an analysis and three attempts, refused for an attempt whose commit
#                       git does not find, for two attempts, for a missing anchor or document
# Writes under build/open only.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join [file dirname [info script]] lib.tcl]
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set dir [file join $::BUILD open]
file delete -force $dir; file mkdir $dir
set cases [file join $::ROOT tests cases open]
foreach v {FLOW_SPEC_TABLES FLOW_OPEN_TABLE FLOW_ITEMS_TABLE FLOW_FROZEN_TABLE FLOW_BENCH_TABLES} { unset -nocomplain env($v) }
set ol [file join $::ROOT flow open_list.tcl]
set rel [file join $::ROOT flow release.tcl]
set head [exec git -C $::ROOT rev-parse --short HEAD]
set commits [split [exec git -C $::ROOT log --format=%h -n 3] \n]
# words in the output: the names of those missing from it
proc missing {o words} { lmap w $words {expr {[string first $w $o] >= 0 ? [continue] : $w}} }

# ------------------------------------------------------------ 1. the done-when words
set tree [file join $dir tree]
file mkdir [file join $tree spec] [file join $tree doc] [file join $tree faults]
file copy [file join $::ROOT spec extraction.txt] [file join $tree spec extraction.txt]
file copy [file join $cases faults.tsv] [file join $tree faults faults.tsv]
# trees of the `rows BLOCK extracted` word: the benches of the case rows (their column extraction),
# and the same benches in a table without that column
spit [file join $dir rows spec extraction.txt] [slurp [file join $::ROOT spec extraction.txt]]
spit [file join $dir rows benches cases benches.tsv] [slurp [file join $cases benches.tsv]]
spit [file join $dir rows_nocol spec extraction.txt] [slurp [file join $::ROOT spec extraction.txt]]
spit [file join $dir rows_nocol benches cases benches.tsv] [regsub -all -line {\s*\|\s*(extraction|typ|-|zz)\s*$} [slurp [file join $cases benches.tsv]] {}]
set spec [dict create]
foreach r [read_table [file join $cases spec_words.tsv]] { dict set spec [dict get $r id] $r }
# sign-off reports of blocks pa..pg from one template
set sot [slurp [file join $cases signoff.md]]
foreach {b c runs cells} [list \
    pa $head        "3 of 3" "12 met, 0 open, 0 failed, 0 without a figure" \
    pb $head        "3 of 3" "11 met, 0 open, 1 failed, 0 without a figure" \
    pc 0000000      "3 of 3" "12 met, 0 open, 0 failed, 0 without a figure" \
    pd $head+dirty  "3 of 3" "12 met, 0 open, 0 failed, 0 without a figure" \
    pe $head        "2 of 3" "12 met, 0 open, 0 failed, 0 without a figure" \
    ph $head        "3 of 3" "11 met, 1 open, 0 failed, 0 without a figure" \
    pi $head        "3 of 3" "11 met, 0 open, 0 failed, 1 without a figure" \
] {
    spit [file join $tree doc signoff_$b.md] [string map [list @COMMIT@ $c @RUNS@ $runs @CELLS@ $cells @INPUTS@ [inputs::hash [inputs::block_manifest $tree $b $spec]]] $sot]
}
set inpa [inputs::hash [inputs::block_manifest $tree pa $spec]]
spit [file join $tree doc signoff_pf.md] [regsub -line {^\| commit .*$} [string map [list @RUNS@ "3 of 3" @CELLS@ "1 met, 0 open, 0 failed, 0 without a figure" @INPUTS@ $inpa] $sot] {}]
spit [file join $tree doc signoff_pg.md] [regsub -line {^\| row x corner cells .*$} [string map [list @COMMIT@ $head @RUNS@ "3 of 3" @INPUTS@ $inpa] $sot] {}]
# the pa report made against another specification, not signed off, or signed off on a tree with changes
set pa [slurp [file join $tree doc signoff_pa.md]]
foreach {t from to} [list \
    so_lim   "| so_a | case figure | tt_nom_27 | 1.2 | min 1.0 V |" "| so_a | case figure | tt_nom_27 | 1.2 | min 0.9 V |" \
    so_miss  "| so_b | case figure | ss_min_125 | 2 | max 1.0 V | -1 | FAIL |\n" "" \
    so_stat  "Status: **signed off on commit `$head`**"               "Status: **not signed off** on commit `$head`" \
    so_none  "Status: **signed off on commit `$head`**: every limit met at every corner of its row's set; every figure from a run on that commit.\n\n" "" \
    so_dirty "Status: **signed off on commit `$head`**"               "Status: **signed off on commit `$head`** (the tree had tracked changes not in that commit)" \
    so_other "Status: **signed off on commit `$head`**"               "Status: **signed off on commit `[lindex $commits 2]`**" \
    so_cells "| a_mc | case figure \\| seeds | mcss | 0.5 | max 1.0 V | +0.5 | met |" "| a_mc | case figure | seeds | mcss | 0.5 | max 1.0 V | +0.5 | met |" \
] {
    if {[string first $from $pa] < 0} { check "case $t: its text is in the pa report" 0 "'$from' not found"; continue }
    spit [file join $dir $t doc signoff_pa.md] [string map [list $from $to] $pa]
}
# generated documents naming (or not) the runs of their figures (flow/doc_lib.tcl ds::runs)
foreach {n line} [list \
    st_one   "Figures from runs on commit `$head` (t_a: 3 corners)." \
    st_two   "Figures from runs: commit `$head` (t_a: tt_nom_27); commit `[lindex $commits 2]` (t_b: no corner)." \
    st_norec "Figures from runs: commit `$head` (t_a: tt_nom_27); run commit not recorded (t_b: tt_nom_27)." \
    st_dirty "Figures from runs on commit `$head-dirty` (t_a: tt_nom_27). `-dirty`: tracked files under cells/, benches/, flow/ or spec/ differed from that commit." \
    st_nogit "Figures from runs: no commit (a tree that is no git checkout) (t_a: tt_nom_27)." \
    st_lost  "Figures from runs on commit `0000000` (t_a: tt_nom_27)." \
    st_none  "Figures from runs: none (no result file could be read)." \
    st_bare  "Figures from runs on a commit (t_a: tt_nom_27)." \
    st_noline "Generated by a case from build/results/ on 2026-01-01 00:00 UTC." \
] {
    spit [file join $tree doc $n.md] "# A generated case\n\n$line\n\n| a | b |\n|---|---|\n| 1 | 2 |\n"
}
# documents with and without the marker of a cell without a figure (flow/doc_lib.tcl ds::missing),
# the one thing `complete` reads: each marked cell beside its control, the same cell with a figure
spit [file join $tree doc complete.md] "# A generated case\n\nA cell marked MISSING has no figure; the cause is given.\n\n| a | b |\n|---|---|\n| 1 | 2 |\n"
spit [file join $tree doc missing.md] "| a | b |\n|---|---|\n| 1 | **MISSING** (bench t_a not run (no build/results/t_a)) |\n"
spit [file join $tree doc notrun.md] "| corner | x |\n|---|---|\n| tt_nom_27 | **MISSING** (not run: no result file build/results/t_a/tt_nom_27.res) |\n"
spit [file join $tree doc notrun_ok.md] "| corner | x |\n|---|---|\n| tt_nom_27 | 0.5 |\n"
spit [file join $tree doc error.md] "| corner | x |\n|---|---|\n| tt_nom_27 | **MISSING** (ERROR: no x in the result) |\n"
spit [file join $tree doc nofig.md] "# Tile bench procedure\n\n- Simulated oscillator frequency: **MISSING** (no figure at 3 corner(s): ff_max_m40: not run: no result file build/results/cp4_load/ff_max_m40.res, ss_min_125: not run: no result file build/results/cp4_load/ss_min_125.res, tt_nom_27: not run: no result file build/results/cp4_load/tt_nom_27.res).\n"
spit [file join $tree doc nofig_ok.md] "# Tile bench procedure\n\n- Simulated oscillator frequency: 32.1 MHz at tt_nom_27; 25.2 .. 40.3 MHz over 3 corner(s) (ff_max_m40, ss_min_125, tt_nom_27).\n"
spit [file join $tree doc nofig_part.md] "# Tile bench procedure\n\n- Simulated oscillator frequency: 32.1 MHz at tt_nom_27; 32.1 .. 40.3 MHz over 2 corner(s) (ff_max_m40, tt_nom_27); **MISSING** (no figure at 1 corner(s): ss_min_125: ERROR: tool error).\n"
spit [file join $tree doc prose.md] "# A generated case\n\n**MISSING** (bold, with a cause) marks a cell without a figure.\n\n| a | b |\n|---|---|\n| 1 | 2 |\n"
# CI time reports, one tree each (the word reads doc/ci_time.md)
set cit [slurp [file join $cases ci_time.md]]
# the report of ci_ok with the fields given changed (a field's value, or EDIT: a regsub of the text)
proc ci_case {t args} {
    set f [dict merge [dict create @COMMIT@ $::head @CORES@ 2 @TOTAL@ 3500 @RESULT@ "1631 passed, 0 failed" \
        @FAULTS@ "27 caught, 0 escaped" @EXIT@ 0 @STAGE@ ok] [dict remove $args EDIT]]
    set txt [string map $f $::cit]
    if {[dict exists $args EDIT]} { lassign [dict get $args EDIT] re sub; set txt [regsub -all -line $re $txt $sub] }
    spit [file join $::dir $t doc ci_time.md] $txt
}
ci_case ci_ok
ci_case ci_at    @TOTAL@ 3600
ci_case ci_slow  @TOTAL@ 3700
ci_case ci_cores @CORES@ 4 @TOTAL@ 3000
ci_case ci_fail  @RESULT@ "1630 passed, 1 failed" @EXIT@ 1
ci_case ci_none  @RESULT@ "0 passed, 0 failed" @FAULTS@ "0 caught, 0 escaped"
ci_case ci_nocom @COMMIT@ 0000000
# garbled, or at odds with the run it reports: each an error
ci_case ci_garbled    EDIT {{^\| total .*\n} {}}
ci_case ci_cores0     @CORES@ 0
ci_case ci_coresword  @CORES@ two
ci_case ci_coreshost  @CORES@ 16
ci_case ci_total0     @TOTAL@ 0
ci_case ci_totalword  @TOTAL@ soon
ci_case ci_total2     EDIT {{^(\| total .*)$} "\\1\n| total | 10 s |"}
ci_case ci_result2    EDIT {{^(\| result .*)$} "\\1\n| result | 5 passed, 0 failed |"}
ci_case ci_commit2    EDIT [list {^(\| commit .*)$} "\\1\n| commit | `[lindex $commits 2]` |"]
ci_case ci_exit1      @EXIT@ 1
ci_case ci_exit0      @RESULT@ "1630 passed, 1 failed"
ci_case ci_escaped    @FAULTS@ "26 caught, 1 escaped"
ci_case ci_caught     @RESULT@ "20 passed, 0 failed"
ci_case ci_nofaults   @FAULTS@ "no closing line of the fault stage"
ci_case ci_stage      @STAGE@ failed
ci_case ci_nostages   EDIT {{^\| (flow self-tests|benches \(short\)|planted faults) \| [0-9]+ \|.*\n} {}}
# the same at odds made consistent: a failure counted beside each, not done
ci_case ci_escaped_f  @FAULTS@ "26 caught, 1 escaped" @RESULT@ "1630 passed, 1 failed" @EXIT@ 1
ci_case ci_stage_f    @STAGE@ failed @RESULT@ "1630 passed, 1 failed" @EXIT@ 1
file mkdir [file join $dir ci_absent doc]
# text, root (tree unless named), expected: 1 met, 0 not met, error
foreach {text root want} [list \
    "row a_sch"                          tree 1 \
    "row zz"                             tree 0 \
    "rows pa extracted"                  rows 1 \
    "rows pb extracted"                  rows 0 \
    "rows pz extracted"                  rows 0 \
    "rows rx extracted"                  rows 0 \
    "rows ry extracted"                  rows 1 \
    "rows rz extracted"                  rows error \
    "rows rn extracted"                  rows error \
    "rows pa extracted"                  rows_nocol error \
    "rows pa mc"                         tree 1 \
    "rows pb mc"                         tree 0 \
    "corner a_pex snfp_nom_27"           tree 1 \
    "corner a_pex ss_min_m40"            tree 0 \
    "corner zz tt_nom_27"                tree error \
    "cicorners a_sch"                    tree 1 \
    "cicorners a_sch a_pex"              tree 1 \
    "cicorners b_sch"                    tree 0 \
    "cicorners c_two"                    tree 0 \
    "cicorners c_ext"                    tree 0 \
    "cicorners c_mmx"                    tree 0 \
    "cicorners a_mc"                     tree 0 \
    "cicorners a_sch b_sch"              tree 0 \
    "cicorners zz"                       tree error \
    "signoff pa"                         tree 1 \
    "signoff pb"                         tree 0 \
    "signoff pc"                         tree 0 \
    "signoff pd"                         tree 0 \
    "signoff pe"                         tree 0 \
    "signoff ph"                         tree 0 \
    "signoff pi"                         tree 0 \
    "signoff pz"                         tree 0 \
    "signoff pa"                         so_lim 0 \
    "signoff pa"                         so_miss 0 \
    "signoff pa"                         so_stat 0 \
    "signoff pa"                         so_none 0 \
    "signoff pa"                         so_dirty 0 \
    "signoff pa"                         so_other 0 \
    "signoff pa"                         so_cells error \
    "signed so_a"                        so_lim 0 \
    "signed so_b"                        so_lim 0 \
    "signoff pf"                         tree error \
    "signoff pg"                         tree error \
    "signed so_a"                        tree 1 \
    "signed so_b"                        tree 0 \
    "signed a_sch"                       tree 0 \
    "signed a_pex"                       tree 0 \
    "signed so_a so_b"                   tree 0 \
    "signed b_sch"                       tree 0 \
    "signed c_two"                       tree 0 \
    "signed so_r"                        tree error \
    "signed zz"                          tree error \
    "catch f_or spec:a_sch"              tree 0 \
    "catch f_or spec:a_sch, spec:a_pex"  tree 1 \
    "catch f_and spec:a_sch"             tree 1 \
    "catch f_and spec:so_a"              tree 0 \
    "catch f_pend spec:a_sch"            tree 0 \
    "catch f_drc msg~dnwell\\.3"         tree 1 \
    "catch f_drc msg~li\\.3"             tree 0 \
    "catch f_drc drc_errors > 0"         tree 1 \
    "catch f_none spec:a_sch"            tree 0 \
    "catch f_mix spec:a_sch"             tree error \
    "catch f_or spec:zz"                 tree error \
    "file doc/complete.md"               tree 1 \
    "file doc/none.md"                   tree 0 \
    "complete doc/complete.md"           tree 1 \
    "complete doc/missing.md"            tree 0 \
    "complete doc/notrun.md"             tree 0 \
    "complete doc/notrun_ok.md"          tree 1 \
    "complete doc/error.md"              tree 0 \
    "complete doc/nofig.md"              tree 0 \
    "complete doc/nofig_part.md"         tree 0 \
    "complete doc/nofig_ok.md"           tree 1 \
    "complete doc/prose.md"              tree 0 \
    "complete doc/signoff_pa.md"         tree 0 \
    "complete doc/none.md"               tree 0 \
    "stamped doc/st_one.md"              tree 1 \
    "stamped doc/st_two.md"              tree 1 \
    "stamped doc/st_norec.md"            tree 0 \
    "stamped doc/st_dirty.md"            tree 0 \
    "stamped doc/st_nogit.md"            tree 0 \
    "stamped doc/st_lost.md"             tree 0 \
    "stamped doc/st_none.md"             tree 0 \
    "stamped doc/st_noline.md"           tree 0 \
    "stamped doc/st_absent.md"           tree 0 \
    "stamped doc/st_bare.md"             tree error \
    "stamped"                            tree error \
    "stamped ../x.md"                    tree error \
    "citime 3600 2"                      ci_ok 1 \
    "citime 3600 2"                      ci_at 1 \
    "citime 3600 2"                      ci_slow 0 \
    "citime 3600 2"                      ci_cores 0 \
    "citime 3600 2"                      ci_fail 0 \
    "citime 3600 2"                      ci_none 0 \
    "citime 3600 2"                      ci_nocom 0 \
    "citime 3600 2"                      ci_absent 0 \
    "citime 3600 2"                      ci_garbled error \
    "citime 3600 2"                      ci_cores0 error \
    "citime 3600 2"                      ci_coresword error \
    "citime 3600 2"                      ci_coreshost error \
    "citime 3600 2"                      ci_total0 error \
    "citime 3600 2"                      ci_totalword error \
    "citime 3600 2"                      ci_total2 error \
    "citime 3600 2"                      ci_result2 error \
    "citime 3600 2"                      ci_commit2 error \
    "citime 3600 2"                      ci_exit1 error \
    "citime 3600 2"                      ci_exit0 error \
    "citime 3600 2"                      ci_escaped error \
    "citime 3600 2"                      ci_caught error \
    "citime 3600 2"                      ci_nofaults error \
    "citime 3600 2"                      ci_stage error \
    "citime 3600 2"                      ci_nostages error \
    "citime 3600 2"                      ci_escaped_f 0 \
    "citime 3600 2"                      ci_stage_f 0 \
    "unknown a_sch"                      tree error \
    "row"                                tree error \
    "row a b"                            tree error \
    "rows pa built"                      tree error \
    "corner a_sch tt_bad_27"             tree error \
    "cicorners"                          tree error \
    "catch f_or"                         tree error \
    "catch f_or spec:a_sch, "            tree error \
    "citime 0 2"                         tree error \
    "citime 3600 two"                    tree error \
    "file ../outside.md"                 tree error \
    "file /etc/hostname"                 tree error \
] {
    set r [expr {$root eq "tree" ? $tree : [file join $dir $root]}]
    set err [catch {verdict::done_when $text $spec $r} res]
    set got [expr {$err ? "error" : [lindex $res 0]}]
    check "done_when '$text'[expr {$root eq {tree} ? {} : " ($root)"}] -> [dict get {1 met 0 {not met} error error} $want]" \
        [expr {$got eq $want}] "gave $got: $res"
}
# the rows, complete and citime words say why: not done (0) or cannot be evaluated (error)
foreach {text root want words} {
    "rows rx extracted"        rows        0     {{none of the 1 spec rows of block rx runs on an extraction}}
    "rows ry extracted"        rows        1     {{y_prose (bench t_a, extraction typ)}}
    "rows rz extracted"        rows        error {{bench t_zz: extraction 'zz' is neither - nor an RC corner}}
    "rows rn extracted"        rows        error {{bench 't_none' is in no bench table}}
    "rows pa extracted"        rows_nocol  error {{bench t_a: no column 'extraction'}}
    "complete doc/nofig.md"    tree        0     {{at line 3} {(1 lines)}}
    "complete doc/prose.md"    tree        0     {{at line 3}}
    "citime 3600 2"            ci_cores0   error {{cores '0' is not of the form}}
    "citime 3600 2"            ci_coreshost error {{16 cores on a machine of 8}}
    "citime 3600 2"            ci_total0   error {{total '0 s' is not a number of seconds above 0}}
    "citime 3600 2"            ci_total2   error {{'total' written 2 times}}
    "citime 3600 2"            ci_result2  error {{'result' written 2 times}}
    "citime 3600 2"            ci_commit2  error {{'commit' written 2 times}}
    "citime 3600 2"            ci_exit1    error {{at odds with the run} {1631 passed, 0 failed, but .ci/run exited 1}}
    "citime 3600 2"            ci_exit0    error {{1630 passed, 1 failed, but .ci/run exited 0}}
    "citime 3600 2"            ci_escaped  error {{the planted faults 26 caught, 1 escaped}}
    "citime 3600 2"            ci_caught   error {{20 passed, 0 failed, but the planted faults 27 caught}}
    "citime 3600 2"            ci_nofaults error {{the fault stage printed no closing line}}
    "citime 3600 2"            ci_stage    error {{1 stage(s) did not end ok: planted faults (failed)}}
    "citime 3600 2"            ci_nostages error {{a stage table without a stage}}
    "citime 3600 2"            ci_fail     0     {{1630 passed, 1 failed}}
} {
    set r [expr {$root eq "tree" ? $tree : [file join $dir $root]}]
    set err [catch {verdict::done_when $text $spec $r} res]
    set got [expr {$err ? "error" : [lindex $res 0]}]
    set why [expr {$err ? $res : [lindex $res 1]}]
    check "done_when '$text' ($root): $got, the reason" [expr {$got eq $want && [missing $why $words] eq {}}] "gave $got: $why"
}
# each not-done sign-off says why (the reason, not only the verdict)
foreach {text root words} {
    "signoff pa" so_lim   {{holds another specification} {so_a at 'min 0.9 V' there, 'min 1.0 V' in spec/}}
    "signoff pa" so_miss  {{so_b is not in its summary}}
    "signoff pa" so_stat  {{no status line 'signed off on commit'}}
    "signoff pa" so_none  {{no status line 'signed off on commit'}}
    "signoff pa" so_dirty {{does not name the commit}}
    "signoff pa" so_other {{does not name the commit}}
    "signed so_a" so_lim  {{so_a: } {holds another specification}}
    "stamped doc/st_norec.md" tree {{a result that names no commit}}
    "stamped doc/st_dirty.md" tree {{a run in a tree with changes}}
    "stamped doc/st_nogit.md" tree {{a run in a tree that is no git checkout}}
    "stamped doc/st_lost.md"  tree {{names commit 0000000, which git does not find}}
    "stamped doc/st_none.md"  tree {{no result}}
    "stamped doc/st_noline.md" tree {{names no run of its figures}}
} {
    set r [verdict::done_when $text $spec [file join $dir $root]]
    check "done_when '$text' ($root): the reason" [expr {[lindex $r 0] == 0 && [missing [lindex $r 1] $words] eq {}}] "gave $r"
}
# an item whose done_when cannot be evaluated is never done
set st [verdict::items_state [list [dict create id x done_when "signoff pf"]] $spec $tree]
check "items_state: a garbled report is an error, not done" [expr {[lindex [dict get $st x] 0] eq "error"}] $st

# ------------------------------------------------------------ 2. the list held against items and spec
set env(FLOW_SPEC_TABLES) [file join $cases spec_list.tsv]
set env(FLOW_ITEMS_TABLE) [file join $cases items.txt]
set good [slurp [file join $cases open.tsv]]
set items [slurp [file join $cases items.txt]]
set an tests/cases/open/analysis.md#case_out_of_reach
# a line of the good list replaced (id -> new text)
proc edited {good id line} {
    set t [regsub -line "^$id\\s+\\|.*$" $good $line]
    if {$t eq $good} { error "no line $id to edit" }
    return $t
}
foreach {what list itext spec2 code words} [list \
    "the good list (control)" $good $items - 0 {{=== open figures (spec/open.tsv): 4 rows} {l_new} {case: no row} {=== items (items.txt): 4, 1 done}} \
    "an item not done left out" [edited $good l_new ""] $items - 1 {{item l_new is not done and not in list.tsv}} \
    "an item done listed" "${good}l_row | - | not run | row l_a | case | here | - | -\n" $items - 1 {{item l_row is done} {remove the line}} \
    "an unknown item" "${good}l_zz | - | not run | row l_zz | case | here | - | -\n" $items - 1 {{no spec row 'l_zz' and no item 'l_zz'}} \
    "an item listed twice" "${good}l_new | - | not built | row l_c | case | here | - | -\n" $items - 1 {{l_new @- listed twice}} \
    "an item at a corner" [edited $good l_new "l_new | tt_nom_27 | not built | row l_c | c | h | - | -"] $items - 1 {{corner 'tt_nom_27', an item's is '-'}} \
    "an item's limit unlike its done_when" [edited $good l_new "l_new | - | not built | row l_d | c | h | - | -"] $items - 1 {{its done_when is 'row l_c'}} \
    "measured a figure and its unit" [edited $good l_new "l_new | - | 7.734 V | row l_c | c | h | - | -"] $items - 0 {{7.734 V}} \
    "measured a figure without its unit" [edited $good l_new "l_new | - | 7.734 | row l_c | c | h | - | -"] $items - 1 {{measured '7.734'}} \
    "measured a figure glued to its unit" [edited $good l_new "l_new | - | 7.734V | row l_c | c | h | - | -"] $items - 1 {{measured '7.734V'}} \
    "measured a word" [edited $good l_new "l_new | - | unknown | row l_c | c | h | - | -"] $items - 1 {{measured 'unknown'}} \
    "measured 'not done'" [edited $good l_new "l_new | - | not done | row l_c | c | h | - | -"] $items - 1 {{measured 'not done'}} \
    "measured 'error' for an item" [edited $good l_new "l_new | - | error | row l_c | c | h | - | -"] $items - 1 {{measured 'error'}} \
    "two attempts (the list may hold fewer than three)" [edited $good l_new "l_new | - | not built | row l_c | c | h | - | [lindex $commits 0]:1.5 V; [lindex $commits 1]:1.6 V"] $items - 0 {{attempts}} \
    "an attempt without a figure" [edited $good l_new "l_new | - | not built | row l_c | c | h | - | [lindex $commits 0]"] $items - 1 {{is not COMMIT:FIGURE}} \
    "an attempt whose commit is no hash" [edited $good l_new "l_new | - | not built | row l_c | c | h | - | HEAD:1.5 V"] $items - 1 {{attempt 'HEAD:1.5 V'}} \
    "an attempt whose figure is no number" [edited $good l_new "l_new | - | not built | row l_c | c | h | - | [lindex $commits 0]:high"] $items - 1 {{is not COMMIT:FIGURE}} \
    "four attempts" [edited $good l_new "l_new | - | not built | row l_c | c | h | - | a1b2c3d:1 V; a1b2c3d:2 V; a1b2c3d:3 V; a1b2c3d:4 V"] $items - 1 {{4 attempts}} \
    "an analysis without an anchor" [edited $good l_new "l_new | - | not built | row l_c | c | h | tests/cases/open/analysis.md | -"] $items - 1 {{is not PATH.md#ANCHOR}} \
    "an analysis that is no document" [edited $good l_new "l_new | - | not built | row l_c | c | h | analysis#case_out_of_reach | -"] $items - 1 {{is not PATH.md#ANCHOR}} \
    "an analysis outside the repository" [edited $good l_new "l_new | - | not built | row l_c | c | h | ../analysis.md#a | -"] $items - 1 {{is not PATH.md#ANCHOR}} \
    "an analysis whose anchor is missing" [edited $good l_new "l_new | - | not built | row l_c | c | h | tests/cases/open/analysis.md#nope | -"] $items - 1 {{no <a id="nope"> in tests/cases/open/analysis.md}} \
    "an analysis whose document is missing" [edited $good l_new "l_new | - | not built | row l_c | c | h | tests/cases/open/none.md#a | -"] $items - 1 {{no tests/cases/open/none.md}} \
    "an analysis that exists" [edited $good l_new "l_new | - | not built | row l_c | c | h | $an | -"] $items - 0 {{analysis tests/cases/open/analysis.md#case_out_of_reach}} \
    "a list without the analysis and attempts columns" [regsub -all -line { \| - \| -$} [regsub -line {^(id \|.*) \| analysis \| attempts$} $good {\1}] {}] $items - 1 {{no analysis and attempts columns}} \
    "a list with analysis but no attempts" [regsub -all -line { \| -$} [regsub -line { \| attempts$} $good {}] {}] $items - 2 {{the two go together}} \
    "a spec-row line at a corner outside its sets" "${good}l_a | tt_mm_nom_27 | 0.5 | min 1.0 | c | h | - | -\n" $items - 1 {{not checked at corner 'tt_mm_nom_27'}} \
    "the list removed" - $items - 2 {{open list:}} \
    "the list emptied" "" $items - 2 {{open list:}} \
    "a line truncated" "${good}l_zz | - | not run\n" $items - 2 {{malformed row}} \
    "the items table removed" $good - - 2 {{items table:}} \
    "the items table garbled (a row truncated)" $good "${items}l_x | ours\n" - 2 {{items table:}} \
    "an item's done_when an unknown word" $good [regsub -line {^l_new \|.*$} $items "l_new | ours | here | c | built l_c"] - 2 {{unknown done-when word 'built'}} \
    "an item from neither brief nor ours" $good [regsub -line {^l_new \|.*$} $items "l_new | them | here | c | row l_c"] - 2 {{neither brief nor ours}} \
    "an item named like a spec row" "${good}l_a | - | not built | row l_zz | c | h | - | -\n" "${items}l_a | ours | here | c | row l_zz\n" - 1 {{item 'l_a' is also a spec row}} \
    "a spec row at one corner in CI without its item" $good $items \
        "[slurp [file join $cases spec_list.tsv]]l_c2 | pl | case figure | schematic | t_l | z | min | 1.0 | - | ours | V | - | ss_min_125 | full\n" 1 \
        {{spec row l_c2 runs in CI at ss_min_125 (no typical corner (tt_nom_27), 1 extreme corner (ss_min_125)): no cicorners item}} \
    "a block without a sign-off item" $good $items \
        "[slurp [file join $cases spec_list.tsv]]l_q | pq | case figure | schematic | t_q | z | min | 1.0 | - | ours | V | - | ci3 | full\n" 1 \
        {{block pq: no 'signoff pq' item}} \
    "a block with a layout without its post-layout item" $good $items \
        "[slurp [file join $cases spec_list.tsv]]l_drc | pl | DRC errors | Magic drc(full) | t_drc | drc_errors | eq | 0 | - | ours | count | - | none | none\n" 1 \
        {{block pl has a layout: no 'rows pl extracted' item}} \
] {
    set f [file join $dir list.tsv]; file delete -force $f
    if {$list ne "-"} { spit $f $list }
    set fi [file join $dir items.txt]; file delete -force $fi
    if {$itext ne "-"} { spit $fi $itext }
    set fs [file join $dir spec_list.tsv]
    spit $fs [expr {$spec2 eq "-" ? [slurp [file join $cases spec_list.tsv]] : $spec2}]
    lassign [exec_rc env FLOW_OPEN_TABLE=$f FLOW_ITEMS_TABLE=$fi FLOW_SPEC_TABLES=$fs tclsh $ol] c o
    set miss [missing $o $words]
    set ok [expr {$miss eq {} && ($code == 0 ? $c == 0 : $c != 0)}]
    # a list that is read but does not hold names each problem on an ERROR line (exit 1); one that
    # cannot be read stops (exit 2)
    if {$code == 1} { set ok [expr {$ok && $c == 1 && [regexp -line {^ERROR: } $o]}] }
    if {$code == 2} { set ok [expr {$ok && $c == 2 && [string match "*ERROR*" $o]}] }
    check "make open: $what -> exit $code" $ok "exit $c, missing [list $miss]: $o"
}
# the spec check reads item lines (their form) and fails without the items table
set cs [file join $::ROOT flow check_spec.tcl]
spit [file join $dir spec_list.tsv] [slurp [file join $cases spec_list.tsv]]
spit [file join $dir frozen.txt] "id | check | limit | brief | reason\nl_a | min | 1.0 | ours | -\nl_b | min | 1.0 | ours | -\n"
set csenv [list FLOW_SPEC_TABLES=[file join $dir spec_list.tsv] FLOW_FROZEN_TABLE=[file join $dir frozen.txt]]
spit [file join $dir list.tsv] $good
lassign [exec_rc env {*}$csenv FLOW_OPEN_TABLE=[file join $dir list.tsv] FLOW_ITEMS_TABLE=[file join $cases items.txt] tclsh $cs -form short] c o
check "check_spec: item lines read and printed, none of them a failure (control)" \
    [expr {![regexp -line {^FAIL (open.tsv|items.txt) } $o] && [missing $o {{l_new} {item: held by make open} {case: no row}}] eq {}}] "exit $c: $o"
spit [file join $dir list.tsv] "${good}l_zz | - | not run | row l_zz | c | h | - | -\n"
lassign [exec_rc env {*}$csenv FLOW_OPEN_TABLE=[file join $dir list.tsv] FLOW_ITEMS_TABLE=[file join $cases items.txt] tclsh $cs -form short] c o
check "check_spec: an unknown item fails" [expr {$c == 1 && [regexp -line {^FAIL open.tsv .*no spec row 'l_zz' and no item} $o]}] "exit $c: $o"
spit [file join $dir list.tsv] $good
lassign [exec_rc env {*}$csenv FLOW_OPEN_TABLE=[file join $dir list.tsv] FLOW_ITEMS_TABLE=[file join $dir noitems.txt] tclsh $cs -form short] c o
check "check_spec: the items table removed fails" [expr {$c == 1 && [regexp -line {^FAIL items.txt .*items table unreadable} $o]}] "exit $c: $o"
unset env(FLOW_SPEC_TABLES) env(FLOW_ITEMS_TABLE)

# ------------------------------------------------------------ 3. the real tree
lassign [exec_rc tclsh $ol] c o
check "the real list holds against the real items (make open, control)" \
    [expr {$c == 0 && ![regexp -line {^ERROR} $o]}] "exit $c: $o"
set orows [verdict::open_read]
set ritems [verdict::items_read]
set rspec [spec_rows]
set state [verdict::items_state $ritems $rspec]
set itemlines [lmap o $orows {expr {[dict get $o corner] eq "-" && ![dict exists $rspec [dict get $o id]] ? $o : [continue]}}]
set rowlines [lmap o $orows {expr {[dict exists $rspec [dict get $o id]] ? $o : [continue]}}]
check "the real list holds both kinds (spec rows and named items)" [expr {[llength $itemlines] > 0 && [llength $rowlines] > 0}] \
    "[llength $rowlines] spec-row lines, [llength $itemlines] item lines"
set o1 [lindex $itemlines 0]
check "make open prints an item line with its cause" \
    [regexp -line "^  [dict get $o1 id] .*\\| [verdict::re_quote [dict get $o1 cause]] \\|" [lindex [exec_rc tclsh $ol] 1]] "no line for [dict get $o1 id]"
# each item line removed: the list fails, naming the item
set real [slurp [verdict::open_file]]
foreach o $itemlines {
    set id [dict get $o id]
    set cut [regsub -line "^$id\\s+\\|.*\n" $real {}]
    check "the real list has a line for $id to remove" [expr {$cut ne $real}] "no line"
    spit [file join $dir real.tsv] $cut
    lassign [exec_rc env FLOW_OPEN_TABLE=[file join $dir real.tsv] tclsh $ol] c out
    check "the real list without $id fails, naming it" [expr {$c == 1 && [string match "*ERROR: item $id is not done and not in real.tsv*" $out]}] "exit $c: [string range $out end-800 end]"
}
# each done item listed: the list fails, telling to remove the line
set done [lmap {id st} $state {expr {[lindex $st 0] eq "1" ? $id : [continue]}}]
set byid [dict create]
foreach it $ritems { dict set byid [dict get $it id] $it }
check "the real items include done ones (brief fault 4 among them)" [expr {"brief_fault4" in $done}] "done: $done"
foreach id $done {
    set dw [dict get $byid $id done_when]
    spit [file join $dir real.tsv] "$real$id | - | not run | $dw | a done item listed | here | - | -\n"
    lassign [exec_rc env FLOW_OPEN_TABLE=[file join $dir real.tsv] tclsh $ol] c out
    check "the real list with done item $id fails: remove the line" [expr {$c == 1 && [string match "*item $id is done*remove the line*" $out]}] "exit $c: [string range $out end-800 end]"
}
# the brief's words of every item are the brief's (whitespace aside)
proc in_brief {words brief} { expr {[string first [regsub -all {\s+} [string trim $words] " "] $brief] >= 0} }
set brief [regsub -all {\s+} [slurp [file join $::ROOT tests fixtures brief.txt]] " "]
set nb 0
foreach it $ritems {
    if {[dict get $it from] ne "brief"} continue
    incr nb
    check "brief item [dict get $it id]: its words are in the brief" [in_brief [dict get $it words] $brief] "not in the brief: '[dict get $it words]'"
}
check "the items table quotes the brief" [expr {$nb > 0}] "no brief item"
check "a quote not in the brief is found out (control)" [expr {![in_brief "which makes Vout fail at every corner" $brief]}] "found"
# the brief's own items each have items in the table, read from the brief's text: each planted
# fault (an item whose done_when demands its stated effect: catch), each thing of phase 2 (two for
# "two- and three-stage"), and the CI time bound (citime at the brief's minutes); so an item of the
# brief cannot drop out of the table, and so out of the list, before what it names exists
set rawbrief [slurp [file join $::ROOT tests fixtures brief.txt]]
proc brief_cover {items rawbrief} {
    set brief [regsub -all {\s+} $rawbrief " "]
    set bad {}
    set mine [lmap it $items {expr {[dict get $it from] eq "brief" ? $it : [continue]}}]
    if {![regexp {Planted faults:\n((?:- [^\n]*\n)+)} $rawbrief -> fb]} { return [list "the brief's planted faults cannot be read"] }
    set bullets [lmap l [split [string trim $fb] \n] {regsub -all {\s+} [string range $l 2 end] " "}]
    if {[llength $bullets] < 4} { lappend bad "the brief's planted faults read as [llength $bullets] bullets, not 4" }
    foreach b $bullets {
        set cov [lmap it $mine {expr {[string match "catch *" [dict get $it done_when]] && [string first [dict get $it words] $b] >= 0 ? [dict get $it id] : [continue]}}]
        if {$cov eq {}} { lappend bad "planted fault '$b': no item demands its stated effect" }
    }
    if {![regexp {Phase 2 adds ([^.]*)\.} $brief -> p2]} { return [concat $bad [list "the brief's phase 2 cannot be read"]] }
    set parts [lmap x [split [regsub -all {,? and (a |an )} $p2 {, \1}] ,] {string trim $x}]
    if {[llength $parts] < 3} { lappend bad "phase 2 read as [llength $parts] parts: $parts" }
    foreach part $parts {
        set need [expr {[regexp {^\w+- and \w+-} $part] ? 2 : 1}]
        set cov [lmap it $mine {expr {[string first $part [dict get $it words]] >= 0 && [regexp {^(signoff|row) } [dict get $it done_when]] ? [dict get $it id] : [continue]}}]
        if {[llength $cov] < $need} { lappend bad "phase 2 '$part': [llength $cov] item(s) ($cov), not $need" }
    }
    if {![regexp {ends within (\d+) minutes} $brief -> mins]} { return [concat $bad [list "the brief's CI time bound cannot be read"]] }
    set cov [lmap it $mine {expr {[regexp {^citime (\S+) } [dict get $it done_when] -> sec] && $sec <= 60 * $mins ? [dict get $it id] : [continue]}}]
    if {$cov eq {}} { lappend bad "the CI time bound ($mins minutes): no citime item at or under [expr {60 * $mins}] s" }
    return $bad
}
set bc [brief_cover $ritems $rawbrief]
check "the brief's planted faults, phase 2 and CI bound each have their items (real table)" [expr {$bc eq {}}] [join $bc "; "]
foreach {what drop edit want} {
    "phase2_cp3 removed"        phase2_cp3   {}                 {phase 2 'two- and three-stage options': 1 item}
    "phase2_negpump removed"    phase2_negpump {}               {phase 2 'a negative pump for bitline assist': 0 item}
    "phase2_16x16 removed"      phase2_16x16 {}                 {phase 2 'a 16x16 array'}
    "brief_fault2 removed"      brief_fault2 {}                 {planted fault 'The output switch is shrunk}
    "brief_fault1 not a catch"  {}           {brief_fault1 done_when {row cp4_x}} {planted fault 'One switch's gate}
    "ci_time at 4000 s"         {}           {ci_time done_when {citime 4000 2}} {the CI time bound (60 minutes)}
} {
    set its [lmap it $ritems {expr {[dict get $it id] eq $drop ? [continue] : $it}}]
    if {$edit ne {}} {
        lassign $edit eid ek ev
        set its [lmap it $its {expr {[dict get $it id] eq $eid ? [dict set it $ek $ev] : $it}}]
    }
    set bc [brief_cover $its $rawbrief]
    check "brief items: $what fails, naming it" [expr {[string first $want [join $bc "; "]] >= 0}] "gave: [join $bc {; }]"
}
set bc [brief_cover $ritems [string map {"Planted faults:" "Faults:"} $rawbrief]]
check "brief items: a brief whose planted faults cannot be read fails" [expr {[string first "cannot be read" [join $bc "; "]] >= 0}] "gave: [join $bc {; }]"
# every spec row whose CI set lacks the typical and two extreme corners has a cicorners item,
# counted here from the corner names (not by verdict::ci_gap)
set held {}
foreach it $ritems {
    set p [verdict::done_parse [dict get $it done_when]]
    if {[lindex $p 0] eq "cicorners"} { lappend held {*}[lrange $p 1 end] }
}
set gaps {}
dict for {id r} $rspec {
    set cl [corners::set_of [dict get $r ci_corners]]
    set nomc [lsearch -all -inline -not -glob $cl *_mm_*]
    if {$cl eq {-} || $nomc eq {}} continue
    set ext [lsort -unique [lsearch -all -inline -not -exact $nomc tt_nom_27]]
    if {"tt_nom_27" ni $cl || [llength $ext] < 2} { lappend gaps $id }
}
foreach id $gaps {
    check "spec row $id (CI at [dict get $rspec $id ci_corners]) has a cicorners item" [expr {$id in $held}] "no item holds it"
}
check "the rows CI runs at fewer corners are found (sram_pex_pat, cp4_pu_vgs, cp4_integ_step among them)" \
    [expr {"sram_pex_pat" in $gaps && "cp4_pu_vgs" in $gaps && "cp4_integ_step" in $gaps}] "found: $gaps"
check "verdict::items_missing agrees on the real tree" [expr {[verdict::items_missing $ritems $rspec] eq {}}] [verdict::items_missing $ritems $rspec]
# a new spec row at one CI corner cannot go unlisted
spit [file join $dir new_row.tsv] "id | block | figure | condition | bench | measure | check | limit | ci_limit | brief | unit | reason | ci_corners | signoff_corners\nzz_new | cp4 | case figure | schematic | cp4_load | x | min | 1.0 | - | ours | V | - | nom | full\n"
lassign [exec_rc env FLOW_SPEC_TABLES=[concat [spec_tables] [list [file join $dir new_row.tsv]]] tclsh $ol] c o
check "a new spec row at nom alone in CI fails make open" [expr {$c == 1 && [string match "*spec row zz_new runs in CI at nom*no cicorners item*" $o]}] "exit $c: [string range $o end-800 end]"
lassign [exec_rc make -s -C $::ROOT open] c o
check "make open on the real tree exits 0" [expr {$c == 0 && [string match "*=== items*" $o]}] "exit $c: [string range $o end-400 end]"
spit [file join $dir real.tsv] "$real| garbled\n"
lassign [exec_rc env FLOW_OPEN_TABLE=[file join $dir real.tsv] make -s -C $::ROOT open] c o
check "make open on a garbled list exits non-zero" [expr {$c != 0}] "exit $c"

# ------------------------------------------------------------ 4. make release
set env(FLOW_SPEC_TABLES) [file join $cases spec_list.tsv]
set env(FLOW_ITEMS_TABLE) [file join $cases items.txt]
set env(FLOW_OPEN_TABLE) [file join $dir rel.tsv]
lassign $commits c1 c2 c3
set att3 "$c1:0.5; $c2:0.6; $c3:0.7"
# every line of the good list with analysis A and attempts T
proc shown {good a t} { regsub -all -line {^(l_\S+\s+\|.*) \| - \| -$} $good "\\1 | $a | $t" }
set tags0 [exec git -C $::ROOT tag --list]
foreach {what list opt code words} [list \
    "a named item without analysis" $good -open 1 {{refused} {l_new @-: no analysis; 0 of 3 attempts} {l_so @-} {l_a @tt_nom_27}} \
    "the same, without -open" $good {} 1 {{refused} {l_new @-: no analysis}} \
    "every line with an analysis and three attempts, two of them items whose done-when measures no figure" [shown $good $an $att3] -open 1 {{l_ci @-: attempt} {measures no figure that an attempt can fail} {l_new @-: attempt}} \
    "one attempt whose commit git does not find" [edited [shown $good $an $att3] l_new "l_new | - | not built | row l_c | c | h | $an | $c1:0.5; $c2:0.6; 0000000:0.7"] -open 1 {{l_new @-: } {attempt 0000000:0.7: git finds no commit 0000000}} \
    "two attempts" [edited [shown $good $an $att3] l_new "l_new | - | not built | row l_c | c | h | $an | $c1:0.5; $c2:0.6"] -open 1 {{l_new @-: 2 of 3 attempts}} \
    "an analysis anchor missing" [edited [shown $good $an $att3] l_new "l_new | - | not built | row l_c | c | h | tests/cases/open/analysis.md#nope | $att3"] -open 1 {{no <a id="nope">}} \
    "an analysis document missing" [edited [shown $good $an $att3] l_so "l_so | - | not run | signoff pl | c | h | tests/cases/open/none.md#a | $att3"] -open 1 {{no tests/cases/open/none.md}} \
    "a list that does not hold (an item left out)" [edited [shown $good $an $att3] l_new ""] -open 1 {{does not hold} {item l_new is not done}} \
] {
    spit [file join $dir rel.tsv] $list
    lassign [exec_rc tclsh $rel {*}$opt] c o
    set miss [missing $o $words]
    check "release: $what -> [expr {$code ? {refused} : {allowed past the list}}]" [expr {$c == $code && $miss eq {}}] "exit $c, missing [list $miss]: $o"
}
# Case 7 of issue 36: an out-of-reach line needs an analysis in a file git tracks and three attempts
# on three distinct commits git finds, each a change under cells/ or benches/ (not a rerun), each
# figure failing the line's limit.  The commits are read from git: three whose cells/ and benches/
# trees differ pairwise, and two whose trees are the same (a commit that changed neither).
set env(FLOW_SPEC_TABLES) [file join $cases spec_rel.tsv]
set env(FLOW_ITEMS_TABLE) [file join $cases items_rel.txt]
set keyed {}; set distinct {}; set same {}
foreach h [split [exec git -C $::ROOT log --format=%h -n 60] \n] {
    set k [list [exec git -C $::ROOT rev-parse $h:cells] [exec git -C $::ROOT rev-parse $h:benches]]
    if {$same eq {}} { foreach {h2 k2} $keyed { if {$k2 eq $k} { set same [list $h2 $h]; break } } }
    if {[llength $distinct] < 3 && [lsearch -exact [lmap {x y} $keyed {set y}] $k] < 0} { lappend distinct $h }
    lappend keyed $h $k
}
check "release case commits: three with distinct cells/ and benches/ trees, two with the same" [expr {[llength $distinct] == 3 && [llength $same] == 2}] "distinct $distinct, same $same"
lassign $distinct d1 d2 d3
lassign $same s1 s2
file mkdir [file join $::BUILD open_rel]
spit [file join $::BUILD open_rel why.md] "# an analysis in an ignored file\n\n<a id=\"why\"></a>\nout of reach.\n"
set rhdr "id | corner | measured | limit | cause | tracked | analysis | attempts\n"
proc rlist {aa ta as ts at tt} {
    return "${::rhdr}l_a | tt_nom_27 | 0.5 | min 1.0 | case | here | $aa | $ta\nl_so | - | 2 open | signoff pl | case | here | $as | $ts\nl_time | - | 2400 s | citime 60 2 | case | here | $at | $tt\n"
}
set ga "$d1:0.5 V; $d2:0.6 V; $d3:0.7 V"
set gs "$d1:3 open; $d2:2 open; $d3:2 open"
set gt "$d1:2600 s; $d2:2500 s; $d3:2400 s"
foreach {what list code words} [list \
    "three changes, each failing (control)" [rlist $an $ga $an $gs $an $gt] 0 {{lets a release through (3 line(s)}} \
    "the same commit three times" [rlist $an "$d1:0.5 V; $d1:0.6 V; $d1:0.7 V" $an $gs $an $gt] 1 {{l_a @tt_nom_27: attempt} {the same commit as attempt}} \
    "two commits with the same cells/ and benches/ (a rerun)" [rlist $an "$s1:0.5 V; $s2:0.6 V; $d3:0.7 V" $an $gs $an $gt] 1 {{the same cells/ and benches/ as attempt} {a rerun}} \
    "an attempt whose figure meets the limit (min 1.0: 1.0)" [rlist $an "$d1:0.5 V; $d2:1.0 V; $d3:0.7 V" $an $gs $an $gt] 1 {{l_a @tt_nom_27: attempt $d2:1.0 V meets the line's limit 'min 1.0'}} \
    "a sign-off attempt with nothing open (0)" [rlist $an $ga $an "$d1:3 open; $d2:0 open; $d3:2 open" $an $gt] 1 {{l_so @-: attempt $d2:0 open meets the line's limit}} \
    "a CI time attempt at the bound (60 s)" [rlist $an $ga $an $gs $an "$d1:2600 s; $d2:2500 s; $d3:60 s"] 1 {{l_time @-: attempt $d3:60 s meets the line's limit}} \
    "a CI time attempt in minutes" [rlist $an $ga $an $gs $an "$d1:2600 s; $d2:2500 s; $d3:40 min"] 1 {{a CI time is a figure in s}} \
    "an analysis in a file git does not track" [rlist build/open_rel/why.md#why $ga $an $gs $an $gt] 1 {{l_a @tt_nom_27: analysis build/open_rel/why.md#why: build/open_rel/why.md is not a file git tracks}} \
] {
    spit [file join $dir rel.tsv] $list
    lassign [exec_rc tclsh $rel -open] c o
    set miss [missing $o [lmap w $words {subst -nocommands -nobackslashes $w}]]
    check "release (issue 36, case 7): $what -> [expr {$code ? {refused} : {allowed past the list}}]" [expr {$c == $code && $miss eq {}}] "exit $c, missing [list $miss]: $o"
}
check "release: no tag was made by the cases" [expr {[exec git -C $::ROOT tag --list] eq $tags0}] "tags changed"
unset env(FLOW_SPEC_TABLES) env(FLOW_ITEMS_TABLE) env(FLOW_OPEN_TABLE)
# the real list: refused while any line stands without analysis and attempts
lassign [exec_rc tclsh $rel -open] c o
set unshown [lmap x $orows {expr {[verdict::open_ready $x] ne "" ? $x : [continue]}}]
check "release on the real list: refused, naming every line that blocks ([llength $unshown])" \
    [expr {$c == 1 && [string match "*[llength $unshown] of the [llength $orows] line(s)*" $o]
           && [missing $o [lmap x $unshown {format "%s @%s:" [dict get $x id] [dict get $x corner]}]] eq {}}] "exit $c: [string range $o end-800 end]"

puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
