#!/usr/bin/env tclsh
# Gates of the generated documents and of the fault planter's control, without a simulation.
# Everything runs in a scratch copy of the tree, build/docs_gates/tree (the files git tracks and the
# new ones it does not ignore; in a copy that is no checkout of its own, every file; never .git or
# build/), on results written into the copy's build/results; the documents go to the copy's
# build/doc_out.  The real build/results and doc/ are not touched.
# Each generator (flow/datasheet_*.tcl, benches/cp4_layout/report.tcl, flow/hand_analysis.tcl;
# the rule is flow/doc_lib.tcl's):
#   - a full set of good results (tests/cases/docs_gates/results.tsv at every corner of each
#     bench's ci set, WORST lines, the Monte Carlo table, layouts, a stand-in KLayout that draws a
#     PNG) gives exit 0 and documents without the marker of a cell without a figure (`**MISSING**`,
#     flow/doc_lib.tcl ds::missing), each complete by the `complete` word of spec/items.txt;
#   - the run stamp (flow/doc_lib.tcl ds::runs): each document's header names the commit of its
#     results (`_commit`) and no wall-clock date; a result of a second commit is named beside the
#     first, each with its benches; a result without `_commit` is "run commit not recorded" (the
#     generator still exits 0);
#   - no result files, an ERROR line, an empty result file, one corner's file removed, a figure
#     removed from a result: each must exit non-zero, name that result on the closing line and
#     say why in the document beside the marker, which `complete` then finds (not complete);
#   - a picture (flow/datasheet_sram.tcl, benches/cp4_layout/report.tcl) whose KLayout crashes,
#     writes no PNG or a file that is not a PNG, or whose GDS is missing: each must fail naming it;
#   - cp4: a stress run without WORST lines; sram: no per-seed Monte Carlo table; a result of the
#     full form asks for the bench's whole sign-off set; wlboost: a corner left out of a plot is named;
#   - unequal values over the corners, the least and the greatest first, in the middle and last: the
#     amux/isink ranges and the bench procedure's readings name each with its corner (3 and 45
#     corners); one corner just past a spec row's limit (min, max, abs of either sign, eq either
#     side) fails the row's verdict in each place, just inside passes; wlboost's worst |err| is the
#     largest magnitude, and its error plot's axes and points run from least to greatest.
# flow/signoff_report.tcl on the spec rows of block amux: full-form results of the stamp's commit
# give exit 0; no result files, an ERROR line, an empty file, a short-form result, a result of
# another commit or without `_commit` must fail naming the cell.
# flow/plant_faults.tcl's control (bench ft_probe, tests/cases/faults/): a fresh short-form
# result in build/results serves as the control; one of the full form, of no recorded form, older
# than a source, with an ERROR line, empty or missing does not: the control then runs in the
# copy, where the clean design is caught (the probe's number is 1.5 there), so the run must fail
# and name why build/results did not serve.  A pending row fails a run whose other row is caught.
# Hand-written notes (README.md, doc/faults.md, the NOTES files): every commit they name is one git
# finds, every status cell of the README's block table and every paragraph that says a block is
# signed off names the commit it ran on (and cases of each that must fail).
# Takes about 10 s (7 s measured on one core); `tclsh tests/test_docs_gates.tcl` from anywhere.  The
# scratch tree is removed when every check passes and kept for a look when one fails.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join [file dirname [info script]] lib.tcl]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
set cases [file join $::ROOT tests cases docs_gates]
set S [file join $::BUILD docs_gates tree]
set SB [file join $S build]
set OUT [file join $SB doc_out]
# the generators read these tables themselves; the environment of the caller must not redirect them
foreach v {FLOW_BENCH_TABLES FLOW_SPEC_TABLES FLOW_OPEN_TABLE FLOW_FROZEN_TABLE} { unset -nocomplain env($v) }

# ------------------------------------------------------------ the scratch tree
file delete -force [file dirname $S]
# the files of a tree that is not a git checkout of its own (a copy of the tree without .git, as
# tests/mutants.tcl makes under build/): every file but build/
proc tree_files {root {rel {}}} {
    set out {}
    foreach f [glob -nocomplain -directory [file join $root {*}$rel] -tails * .*] {
        if {$f in {. .. .git} || ($rel eq {} && $f eq "build")} continue
        set p [concat $rel [list $f]]
        if {[file isdirectory [file join $root {*}$p]]} { lappend out {*}[tree_files $root $p] } else { lappend out [join $p /] }
    }
    return $out
}
if {[catch {exec git -C $::ROOT rev-parse --show-toplevel} top] || [file normalize $top] ne [file normalize $::ROOT]} {
    set files [join [tree_files $::ROOT] \n]
} elseif {[catch {exec git -C $::ROOT ls-files --cached --others --exclude-standard} files]} {
    check "scratch tree: the checkout's files (git ls-files)" 0 $files
    puts "$pass passed, $fail failed"; exit 1
}
foreach f [split $files \n] {
    if {$f eq "" || [string match build/* $f] || ![file isfile [file join $::ROOT $f]]} continue
    file mkdir [file dirname [file join $S $f]]
    file copy [file join $::ROOT $f] [file join $S $f]
}
# the copy's sources are dated 100 s back, so that a result written now is newer than all of them
proc files_under {d} {
    set out [glob -nocomplain -types f -directory $d * .*]
    foreach s [glob -nocomplain -types d -directory $d *] { lappend out {*}[files_under $s] }
    return $out
}
set old [expr {[clock seconds] - 100}]
foreach d {cells benches flow spec tests/cases/faults} { foreach f [files_under [file join $S $d]] { file mtime $f $old } }
set benches [load_benches]

proc resfile {bench corner} { file join $::SB results $bench [expr {$corner eq "-" ? "na" : $corner}].res }
proc res_write {bench corner text} { spit [resfile $bench $corner] $text }
# a full set of good results, the WORST lines of the overstress runs, the per-seed Monte Carlo
# table and the layouts the pictures are drawn from (the stand-in KLayout does not read them)
proc lay_good {} {
    file delete -force [file join $::SB results] [file join $::SB run] [file join $::SB layout] $::OUT
    foreach r [read_table [file join $::cases results.tsv]] {
        set b [dict get $r bench]
        set txt "[join [lmap x [dict get $r figures] {list $x 1}] \n]\n_runtime_s 1\n_commit 1111111\n_form short\n"
        foreach c [corners::set_of [dict get $::benches $b ci_corners]] { res_write $b $c $txt }
    }
    foreach b {cp4_stress cp4_powerup} {
        foreach c [corners::set_of [dict get $::benches $b ci_corners]] {
            spit [file join $::SB run $b $c log.txt] "WORST max_vgs 1 xdut.xosc.xi1.xmp\n"
        }
    }
    spit [file join $::SB run sram_mc ss_mm_nom_27 mc_table.tsv] "seed\tfails_on\tfails_off\tmargin_on\tmargin_off (4 seeds)\n1\t0\t0\t0.3\t0.2\n"
    # the regulation waveform the wlboost datasheet plots at its worst corner (benches/wlboost/wlb.tcl)
    foreach c [corners::set_of [dict get $::benches wlb_reg ci_corners]] {
        spit [file join $::SB run wlb_reg $c reg.wave.txt] "time v(vboost) i(vdd) v(xdut.cmpo) i(vam)\n0 0.9 0 0 0\n1e-6 1.3 0 0 0\n2e-6 1.31 0 0 0\n"
    }
    spit [file join $::SB layout sram8x8 bitcell8t.gds] "stand-in layout\n"
    spit [file join $::SB layout cp4 cp4.gds] "stand-in layout\n"
}
# run a script of the scratch tree with a stand-in KLayout first on PATH (none: the machine's PATH)
proc gen {cmd {kl klayout_png}} {
    set path [expr {$kl eq "-" ? $::env(PATH) : "[file join $::cases $kl]:$::env(PATH)"}]
    exec_rc env PATH=$path tclsh [file join $::S [lindex $cmd 0]] {*}[lrange $cmd 1 end]
}
proc texts {outs} { join [lmap f $outs {expr {[file exists $f] ? [slurp $f] : ""}}] \n }
# the `complete` word of spec/items.txt (flow/verdict.tcl) on each document written: 1, 0 or none
proc completes {outs} {
    lmap f $outs { expr {[file exists $f] ? [lindex [verdict::done_when "complete [string range $f [string length $::S/] end]" {} $::S] 0] : "none"} }
}
# the marker of a cell without a figure, then (on the same line) the cause RE
proc marked {re} { return "[regsub -all {[*()]} $verdict::nofigure {\\&}] \\(\[^\n\]*$re" }

# ------------------------------------------------------------ the generators
# name | command (script of the tree, arguments) | files it writes | a result it shows {bench corner figure}
set gens [list \
    cp4           [list flow/datasheet_cp4.tcl -out $OUT/cp4.md]                       [list $OUT/cp4.md]               {cp4_load tt_nom_27 vout_5u} \
    wlboost       [list flow/datasheet_wlboost.tcl -out $OUT/wlboost.md]               [list $OUT/wlboost.md]           {wlb_reg tt_nom_27 err_mV} \
    amux          [list flow/datasheet_amux.tcl -outdir $OUT]                          [list $OUT/amux.md $OUT/isink.md] {amux_char ff_max_m40 ron_kohm} \
    tile          [list flow/datasheet_tile.tcl -out $OUT/bench_procedure.md]          [list $OUT/bench_procedure.md]   {tile_pump_read tt_nom_27 vpad_5u} \
    sram          [list flow/datasheet_sram.tcl -outdir $OUT]                          [list $OUT/sram8t.md $OUT/sram_mc.md] {sram_pattern tt_nom_27 fails_on} \
    cp4_layout    [list benches/cp4_layout/report.tcl -outdir $OUT]                    [list $OUT/cp4_layout.md]        {cp4_lvs - lvs_match} \
    hand_analysis [list flow/hand_analysis.tcl -out $OUT/hand_analysis.md]             [list $OUT/hand_analysis.md]     {devchar tt_nom_27 vthn_vsb0} \
]
set planted "tool error: timestep too small (planted)"
foreach {name cmd outs shown} $gens {
    lassign $shown gb gc gf
    set at "$gb @ $gc"
    lay_good
    lassign [gen $cmd] c o
    set gap [lmap f $outs {expr {[file exists $f] && [string first $verdict::nofigure [slurp $f]] < 0 && ![regexp {not run:|ERROR:} [slurp $f]] ? [continue] : [file tail $f]}}]
    check "$name: a full set of good results gives exit 0 and documents without a gap" \
        [expr {$c == 0 && $gap eq {}}] "exit $c, documents missing or with a gap: $gap\n$o"
    check "$name: its documents are complete (the complete word, control)" [expr {[lsort -unique [completes $outs]] eq {1}}] "complete: [completes $outs]"
    # what is done | a regexp the closing line must match | a regexp the document must match
    foreach {what setup named infile} [list \
        "no result files"                   {file delete -force [file join $::SB results]} \
            "\\m$at: no result file" [marked "not run: no result file build/results/$gb/"] \
        "an ERROR line in a result"          {res_write $gb $gc "ERROR $planted\n_form short\n"} \
            "\\m$at: ERROR [regsub -all {[()]} $planted {\\&}]" [marked "ERROR: [regsub -all {[()]} $planted {\\&}]"] \
        "an empty result file"               {res_write $gb $gc ""} \
            "\\m$at: (empty result file|ERROR )" [marked "ERROR: "] \
        "one corner's result file removed"   {file delete [resfile $gb $gc]} \
            "\\m$at: no result file" [marked "not run: no result file build/results/$gb/[file tail [resfile $gb $gc]]"] \
        "a figure removed from a result"     {spit [resfile $gb $gc] [regsub "(^|\n)$gf \[^\n\]*" [slurp [resfile $gb $gc]] ""]} \
            "\\m$at: no $gf in the result" [marked "ERROR: no $gf in the result"] \
    ] {
        lay_good
        eval $setup
        lassign [gen $cmd] c o
        check "$name: $what fails, naming $at" \
            [expr {$c != 0 && [regexp $named $o] && [regexp $infile [texts $outs]]}] \
            "exit $c; want /$named/ in the output and /$infile/ in the document:\n$o"
        check "$name: $what: a document is not complete (the complete word)" [expr {0 in [completes $outs]}] "complete: [completes $outs]"
    }
}

# ------------------------------------------------------------ the run stamp
# the runs line of each document written ("" when a document has none)
proc runslines {outs} { lmap f $outs { expr {[file exists $f] ? [lindex [regexp -inline -line {^Figures from runs.*$} [slurp $f]] 0] : ""} } }
foreach {name cmd outs shown} $gens {
    lassign $shown gb gc gf
    set tail [expr {$gc eq "-" ? "no corner" : $gc}]
    lay_good
    lassign [gen $cmd] c o
    set rl [runslines $outs]
    set bad [lmap f $outs l $rl {expr {[string match "Figures from runs on commit `1111111` (*)." $l] ? [continue] : "[file tail $f]: '$l'"}}]
    set dated [lmap f $outs {expr {[file exists $f] && [regexp {\d{4}-\d\d-\d\d \d\d:\d\d} [slurp $f]] ? [file tail $f] : [continue]}}]
    check "$name: every document names the commit of its runs (1111111) and no wall-clock date"  [expr {$c == 0 && $bad eq {} && $dated eq {} && [string match "*$gb*" [join $rl]]}] "exit $c; [join $bad {; }]; dated: $dated\n$o"
    # one result of a second commit: both named, each with its benches
    lay_good
    res_write $gb $gc [string map {"_commit 1111111" "_commit 2222222"} [slurp [resfile $gb $gc]]]
    lassign [gen $cmd] c o
    set l [lsearch -inline -glob [runslines $outs] "*2222222*"]
    check "$name: a result of a second commit: both commits named, 2222222 with $gb @ $gc"  [expr {$c == 0 && [string match "Figures from runs: commit `1111111` (*); commit `2222222` ($gb: $tail)." $l]}] "exit $c; runs line '$l'\n$o"
    # a result without _commit: shown as not recorded, the generator does not fail for it
    lay_good
    res_write $gb $gc [regsub -line {^_commit .*\n} [slurp [resfile $gb $gc]] {}]
    lassign [gen $cmd] c o
    set l [lsearch -inline -glob [runslines $outs] "*not recorded*"]
    check "$name: a result without _commit is shown as 'run commit not recorded' ($gb @ $gc), exit 0"  [expr {$c == 0 && [string match "Figures from runs: commit `1111111` (*); run commit not recorded ($gb: $tail)." $l]}] "exit $c; runs line '$l'\n$o"
}

# ------------------------------------------------------------ pictures
foreach {name cmd outs pic} [list \
    sram       [list flow/datasheet_sram.tcl -outdir $OUT]       [list $OUT/sram8t.md]     sram_bitcell8t.png \
    cp4_layout [list benches/cp4_layout/report.tcl -outdir $OUT] [list $OUT/cp4_layout.md] cp4_layout.png \
] {
    lay_good
    lassign [gen $cmd] c o
    set png [file join $OUT img $pic]
    set ok [expr {[file exists $png] && [string first "(img/$pic)" [texts $outs]] >= 0}]
    check "$name: the picture is drawn and shown" [expr {$c == 0 && $ok}] "exit $c, $png [expr {[file exists $png] ? {written} : {missing}}]:\n$o"
    foreach {kl what named infile} {
        klayout_crash "KLayout crashes (exit 139)"              {KLayout exited with code 139} {ERROR: KLayout exited with code 139}
        klayout_nopng "KLayout writes no PNG"                   {KLayout wrote no PNG}         {ERROR: KLayout wrote no PNG}
        klayout_text  "KLayout writes a file that is not a PNG" {KLayout's output \S+ is not a PNG} {ERROR: KLayout's output \S+ is not a PNG}
        no_gds        "the layout has no GDS"                   {no layout build/layout/}      {not run: no layout build/layout/}
    } {
        set infile [marked $infile]
        lay_good
        if {$kl eq "no_gds"} { file delete -force [file join $::SB layout]; set kl klayout_png }
        lassign [gen $cmd $kl] c o
        check "$name: $what fails, naming the picture" \
            [expr {$c != 0 && [regexp "picture $pic: $named" $o] && [regexp $infile [texts $outs]] && ![file exists $png]}] \
            "exit $c, [expr {[file exists $png] ? "$png written" : "no $pic"}]; want /picture $pic: $named/ in the output, /$infile/ in the document:\n$o"
    }
}

# ------------------------------------------------------------ generator-specific inputs
# what | command | what is done to the good set | the output must hold | the document | it must hold
foreach {what cmd setup named doc infile} [list \
    "cp4: a stress run whose log has no WORST line" [list flow/datasheet_cp4.tcl -out $OUT/cp4.md] \
        {file delete [file join $::SB run cp4_stress tt_nom_27 log.txt]} \
        "cp4_stress @ tt_nom_27: no WORST line" $OUT/cp4.md "- tt_nom_27: $verdict::nofigure (ERROR: no WORST line" \
    "cp4: a full-form result (the table asks for every sign-off corner: cp4_load's set is full)" [list flow/datasheet_cp4.tcl -out $OUT/cp4.md] \
        {res_write cp4_load tt_nom_27 [string map {"_form short" "_form full"} [slurp [resfile cp4_load tt_nom_27]]]} \
        "cp4_load @ tt_min_27: no result file" $OUT/cp4.md "| tt_min_27 | $verdict::nofigure (not run: no result file" \
    "sram: no per-seed Monte Carlo table" [list flow/datasheet_sram.tcl -outdir $OUT] \
        {file delete [file join $::SB run sram_mc ss_mm_nom_27 mc_table.tsv]} \
        "sram_mc @ ss_mm_nom_27: no per-seed table" $OUT/sram_mc.md "$verdict::nofigure (not run: no per-seed table" \
    "wlboost: a corner in error (named under the plot it is left out of)" [list flow/datasheet_wlboost.tcl -out $OUT/wlboost.md] \
        {res_write wlb_reg ss_min_125 "ERROR $::planted\n_form short\n"} \
        "wlb_reg @ ss_min_125: ERROR" $OUT/wlboost.md "Not in the plot: $verdict::nofigure (ss_min_125 (ERROR: $planted))" \
] {
    lay_good
    eval $setup
    lassign [gen $cmd] c o
    check "$what fails, naming it" [expr {$c != 0 && [string first $named $o] >= 0 && [string first $infile [texts $doc]] >= 0 && [completes $doc] eq {0}}] \
        "exit $c; want '$named' in the output and '$infile' in [file tail $doc], which is not complete ([completes $doc]):\n$o"
}

# ------------------------------------------------------------ least, greatest and worst over corners
# The ci3 benches' corners in the documents' order (ds::corners: ff_max_m40 ss_min_125 tt_nom_27).
# Unequal values with the least and the greatest first, in the middle and last: the range cells of
# flow/datasheet_amux.tcl and the readings of flow/datasheet_tile.tcl show least (its corner) ..
# greatest (its corner) (over the 45 sign-off corners too); one corner just past a spec row's
# limit (each kind and side) while the others pass fails the row's verdict in each place, and
# just inside passes; flow/datasheet_wlboost.tcl's worst |err| is the largest magnitude (not
# the largest value) in each place, and its plot runs from the least to the greatest value.
set dc {ff_max_m40 ss_min_125 tt_nom_27}
proc placed {p v others} { linsert $others $p $v }
# figure FIG of one result set to V (the good set writes every figure as 1)
proc setfig {bench corner fig v} {
    set f [resfile $bench $corner]
    if {![regsub -line "^$fig \\S+$" [slurp $f] "$fig $v" t]} { error "$fig not in $f" }
    spit $f $t
}
proc g4 {x} { format %.4g $x }
# "least (corner) | greatest (corner)" of values VS at CORNERS, as the documents write them
proc lohi {vs corners} {
    set s [lsort -real -index 1 [lmap c $corners v $vs {list $c $v}]]
    lassign [lindex $s 0] clo lo; lassign [lindex $s end] chi hi
    list $lo $clo $hi $chi
}
# spec rows (block, id, check limit unit) | figure | the two others | just past | just inside
set srows {
    amux  amux_ron     {max 20 kohm} ron_kohm      {12 5}  20.001 19.999
    amux  amux_div_err {abs 2 %}     div_err_pct   {0.5 -1} -2.001 -1.999
    isink isink_imax   {min 30 uA}   imax_uA       {31 33} 29.999 30.001
    isink isink_err1   {abs 10 %}    err_code1_pct {-3 2}  10.001 9.999
    isink isink_mono   {eq 1 bool}   monotonic     {1 1}   0      1
}
set amuxcmd [list flow/datasheet_amux.tcl -outdir $OUT]
foreach p {0 1 2} {
    foreach {case vd} {past **FAIL** inside pass} {
        lay_good
        set want {}
        foreach {blk id lim fig others past inside} $srows {
            set v [expr {$case eq "past" ? $past : $inside}]
            # the eq row past its limit on the other side in the middle place
            if {$id eq "isink_mono" && $case eq "past" && $p == 1} { set v 2 }
            set o [expr {$p == 1 ? [lreverse $others] : $others}]
            set vs [placed $p $v $o]
            foreach c $dc x $vs { setfig [expr {$blk eq "amux" ? "amux_char" : "isink_char"}] $c $fig $x }
            lassign [lohi $vs $dc] lo clo hi chi
            lappend want "| $id | " " | [join $lim { }] | [g4 [lindex $vs 2]] | [g4 $lo] ($clo) | [g4 $hi] ($chi) | 3 | $vd |"
        }
        # a figure of the range table: least and greatest in other places
        set rvs [placed [expr {(2 - $p)}] 3 [expr {$p == 1 ? {7 5} : {5 7}}]]
        foreach c $dc x $rvs { setfig amux_char $c ron_ch0_kohm $x }
        lassign [lohi $rvs $dc] lo clo hi chi
        lappend want "| ron_ch0_kohm: " " | [g4 [lindex $rvs 2]] | [g4 $lo] ($clo) | [g4 $hi] ($chi) | 3 |"
        lassign [gen $amuxcmd] c o
        set t [texts [list $OUT/amux.md $OUT/isink.md]]
        set miss {}
        foreach {head tail} $want {
            set line [lindex [regexp -inline -line "^[regsub -all {[][|.()+*?\\^$]} $head {\\&}].*$" $t] 0]
            if {[string first $tail $line] < 0} { lappend miss "$head...$tail (got: $line)" }
        }
        check "amux datasheet: one corner $case its limit in place [expr {$p + 1}] of 3 ([expr {$case eq {past} ? {FAIL} : {pass}}]), least and greatest with their corners" \
            [expr {$c == 0 && $miss eq {}}] "exit $c; missing:\n[join $miss \n]\n$o"
    }
}
# the bench procedure's readings: least .. greatest over the ci3 corners, and over the 45 sign-off
# corners (with their corners named) when the results are of the full form
set tilecmd [list flow/datasheet_tile.tcl -out $OUT/bench_procedure.md]
set full [lsort [corners::set_of full]]
foreach p {0 1 2} {
    lay_good
    set vs [placed $p 0.12 [expr {$p == 1 ? {0.13 0.125} : {0.125 0.13}}]]
    foreach c $dc x $vs { setfig amux_char $c div_ratio_vout $x }
    lassign [gen $tilecmd] c o
    set want "ratio nominal 1/8 = 0.125: [g4 [lindex $vs 2]] V/V at tt_nom_27; 0.12 .. 0.13 V/V over 3 corner(s) ([join $dc {, }])"
    check "bench procedure: the least reading in place [expr {$p + 1}] of 3 is shown as least" \
        [expr {$c == 0 && [string first $want [texts $OUT/bench_procedure.md]] >= 0}] "exit $c; want '$want':\n$o"
    # the 45 corners of the full form: the least and the greatest first, in the middle, last
    lay_good
    set txt [string map {"_form short" "_form full"} [slurp [resfile amux_char tt_nom_27]]]
    # the least at index i0 of the 45, the greatest at i1
    lassign [lindex {{0 44} {22 0} {44 22}} $p] i0 i1
    foreach c $full { res_write amux_char $c $txt; setfig amux_char $c div_ratio_vout 0.125 }
    setfig amux_char [lindex $full $i0] div_ratio_vout 0.1; setfig amux_char [lindex $full $i1] div_ratio_vout 0.15
    lassign [gen $tilecmd] c o
    set want "ratio nominal 1/8 = 0.125: 0.125 V/V at tt_nom_27; 0.1 ([lindex $full $i0]) .. 0.15 ([lindex $full $i1]) V/V over 45 corners"
    check "bench procedure, 45 full-form corners: the least in place [expr {$i0 + 1}], the greatest in place [expr {$i1 + 1}] of 45" \
        [expr {$c == 0 && [string first $want [texts $OUT/bench_procedure.md]] >= 0}] "exit $c; want '$want':\n$o"
}
# the wordline boost: worst |err| (the largest magnitude, a negative one beside a larger positive
# value, or a positive one) and the error plot's axes and points
set wlbcmd [list flow/datasheet_wlboost.tcl -out $OUT/wlboost.md]
proc svg_points {f} {
    set t [slurp $f]
    list [regexp -all -inline {<circle cx='([-0-9.]+)' cy='([-0-9.]+)'} $t] \
         [regexp -all -inline {<text x='([-0-9.]+)' y='([-0-9.]+)' text-anchor='end'>([^<]*)</text>} $t] \
         [regexp -all -inline {<text x='([-0-9.]+)' y='269' text-anchor='middle'>([^<]*)</text>} $t]
}
foreach p {0 1 2} {
    foreach {worst others} {-30 {20 -5} 30 {-20 5}} {
        lay_good
        # wlb_reg's CI set is tt_nom_27 alone: the other two corners get a copy of its result and waveform
        foreach c $dc {
            if {![file exists [resfile wlb_reg $c]]} {
                file copy [resfile wlb_reg tt_nom_27] [resfile wlb_reg $c]
                file mkdir [file join $::SB run wlb_reg $c]
                file copy [file join $::SB run wlb_reg tt_nom_27 reg.wave.txt] [file join $::SB run wlb_reg $c reg.wave.txt]
            }
        }
        set vs [placed $p $worst $others]
        foreach c $dc x $vs { setfig wlb_reg $c err_mV $x }
        lassign [gen $wlbcmd] c o
        set want "Worst |err| over the corners with a figure: [format %.1f $worst] mV at [lindex $dc $p]."
        set ok [expr {$c == 0 && [string first $want [texts $OUT/wlboost.md]] >= 0}]
        # the plot: points in corner order left to right, a greater value higher (smaller y);
        # the tick labels rise left to right and bottom to top
        set bad {}
        if {![file exists $OUT/img/wlb_err.svg]} { set bad "no wlb_err.svg" } else {
            lassign [svg_points $OUT/img/wlb_err.svg] pts yt xt
            set cx [lmap {- x y} $pts {set x}]; set cy [lmap {- x y} $pts {set y}]
            if {[llength $cx] != 3 || $cx ne [lsort -real $cx]} { lappend bad "points not left to right in corner order: $cx" }
            set byv [lmap i [lsort -real -indices $vs] {lindex $cy $i}]
            if {$byv ne [lsort -real -decreasing $byv]} { lappend bad "a greater value not higher: values $vs, y $cy" }
            set yl [lmap {- x y l} [lsort -real -decreasing -stride 4 -index 2 $yt] {set l}]
            if {[llength $yl] != 5 || $yl ne [lsort -real $yl]} { lappend bad "y tick labels bottom to top: $yl" }
            set xl [lmap {- x l} [lsort -real -stride 3 -index 1 $xt] {set l}]
            if {[llength $xl] != 5 || $xl ne [lsort -real $xl]} { lappend bad "x tick labels left to right: $xl" }
        }
        check "wlboost datasheet: worst |err| $worst in place [expr {$p + 1}] of 3 (others $others) named, the plot's axes rising" \
            [expr {$ok && $bad eq {}}] "exit $c; want '$want'; [join $bad {; }]\n$o"
    }
}


set rows [lmap r [dict values [spec_rows $S]] {expr {[dict get $r block] eq "amux" ? $r : [continue]}}]
set sres [dict create]
foreach r $rows {
    foreach c [corners::set_of [dict get $r signoff_corners]] { dict lappend sres [list [dict get $r bench] $c] [dict get $r measure] }
}
# the hash of a bench's inputs in the scratch tree (flow/inputs.tcl), as a run there records it
set Sbenches [load_benches $S]
proc ins_of {b} {
    inputs::forget
    return "_inputs [inputs::hash [inputs::bench_manifest $::S $b [dict get $::Sbenches $b]]]\n"
}
proc lay_signoff {} {
    file delete -force [file join $::SB results] [file join $::SB run] $::OUT
    dict for {k ms} $::sres {
        res_write {*}$k "[join [lmap m [lsort -unique $ms] {list $m 1}] \n]\n_runtime_s 1\n_commit 1111111\n[ins_of [lindex $k 0]]_form full\n"
    }
}
set r0 [lindex [lmap r $rows {expr {[dict get $r bench] eq "amux_char" ? $r : [continue]}}] 0]
set sid [dict get $r0 id]
set srep [list flow/signoff_report.tcl amux -out $OUT/signoff_amux.md -commit 1111111]
lay_signoff
lassign [gen $srep] c o
check "signoff_report: full-form results of every row and corner give exit 0" \
    [expr {[llength $rows] > 1 && $c == 0 && [string match "*, 0 without a figure*" $o]
           && ![regexp {\*\*(MISSING|ERROR|NOT THE FULL FORM|STALE)} [texts $OUT/signoff_amux.md]]}] "exit $c ([llength $rows] rows): $o"
foreach {what setup cellword} [list \
    "no result files"          {file delete -force [file join $::SB results]}                          {MISSING \(no result file\)} \
    "an ERROR line"            {res_write amux_char tt_nom_27 "ERROR $planted\n_form full\n"}          {ERROR: tool error: timestep too small} \
    "an empty result file"     {res_write amux_char tt_nom_27 ""}                                      {(NOT THE FULL FORM|ERROR: )} \
    "a short-form result"      {res_write amux_char tt_nom_27 [string map {"_form full" "_form short"} [slurp [resfile amux_char tt_nom_27]]]} {NOT THE FULL FORM \(run in the short form\)} \
    "a result of another commit" {res_write amux_char tt_nom_27 [string map {"_commit 1111111" "_commit 2222222"} [slurp [resfile amux_char tt_nom_27]]]} {OTHER COMMIT \(run on 2222222, the sign-off names 1111111\)} \
    "a result without _commit" {res_write amux_char tt_nom_27 [regsub -line {^_commit .*\n} [slurp [resfile amux_char tt_nom_27]] {}]} {COMMIT NOT RECORDED \(no _commit line\)} \
    "a result without _inputs" {res_write amux_char tt_nom_27 [regsub -line {^_inputs .*\n} [slurp [resfile amux_char tt_nom_27]] {}]} {INPUTS NOT RECORDED \(no _inputs line\)} \
    "a result of other inputs" {res_write amux_char tt_nom_27 [regsub -line {^_inputs .*$} [slurp [resfile amux_char tt_nom_27]] "_inputs [string repeat a 40]"]} {OTHER INPUTS \(changed since the run: } \
] {
    lay_signoff
    eval $setup
    lassign [gen $srep] c o
    check "signoff_report: $what fails, naming $sid @ tt_nom_27" \
        [expr {$c != 0 && [regexp "$sid @ tt_nom_27 \\(amux_char\\): \\**$cellword" $o] && [regexp "\\*\\*$cellword" [texts $OUT/signoff_amux.md]]}] "exit $c: $o"
}

# ------------------------------------------------------------ the fault planter's control
set probe [file join $S tests cases faults ft_probe.txt]
set pres [resfile ft_probe -]
# the probe's number in the copy and the main build's control result; @STAMP@ in its text is what a
# run of this commit in the copy records (`_commit`, `_inputs`: flow/inputs.tcl), taken with the
# probe's number MADE (the number the control's inputs had)
set head [exec git -C $::ROOT rev-parse --short HEAD]
set Sall [dict create]
foreach t [concat [glob [file join $S benches * benches.tsv]] [list [file join $S tests cases faults benches.tsv]]] {
    foreach r [read_table $t] { dict set Sall [dict get $r bench] $r }
}
proc control {value text {made {}}} {
    if {$made eq {}} { set made $value }
    spit $::probe "$made\n"
    inputs::forget
    set man [inputs::bench_manifest $::S ft_probe [dict get $::Sall ft_probe]]
    set st "_commit $::head\n_inputs [inputs::hash $man]\n"
    spit $::probe "$value\n"
    file delete -force [file join $::SB results] [file join $::SB faults]
    if {$text ne "-"} {
        res_write ft_probe - [string map [list @STAMP@ $st] $text]
        # the manifest beside it, as flow/run_bench.tcl writes it
        if {[string match *@STAMP@* $text]} { spit [inputs::manifest_file $::pres] [inputs::text $man] }
    }
}
set pf [list flow/plant_faults.tcl -table [file join $cases faults_control.tsv] -jobs 1]
control 0 "x 0\n_runtime_s 0.1\n@STAMP@_form short\n"
lassign [gen $pf -] c o
check "plant_faults: a fresh short-form control in build/results serves and the fault is caught" \
    [expr {$c == 0 && [regexp -line {^dg_probe .*\| CAUGHT .*clean \(build/results\): x=0$} $o] && [regexp {faults: 1 caught, 0 escaped\s*$} $o]}] "exit $c: $o"
set rel build/results/ft_probe/na.res
foreach {what text made why} [list \
    "of the full form"                       "x 0\n_runtime_s 0.1\n@STAMP@_form full\n"  {}  "$rel is of the full form, not short" \
    "of no recorded form"                    "x 0\n_runtime_s 0.1\n@STAMP@"              {}  "$rel has no figure: " \
    "made from other inputs (ft_probe.txt changed since)" "x 0\n_runtime_s 0.1\n@STAMP@_form short\n" 0 "$rel: made from other inputs than today's, changed since the run: tests/cases/faults/ft_probe.txt changed" \
    "without _inputs"                        "x 0\n_runtime_s 0.1\n_commit $head\n_form short\n" {} "$rel: the result records no input hash" \
    "of a commit git does not find"          "x 0\n_runtime_s 0.1\n_commit deadbee\n_inputs [string repeat 0 40]\n_form short\n" {} "$rel: the result names commit deadbee, which git does not find" \
    "with an ERROR line"                     "ERROR $planted\n_form short\n"      {}  "$rel has no figure: $planted" \
    "empty"                                  ""                                   {}  "$rel " \
    "missing"                                -                                    {}  "no $rel" \
] {
    # the copy's clean design is caught (1.5 > 1): a control taken from build/results would hide it
    control 1.5 $text $made
    lassign [gen $pf -] c o
    check "plant_faults: a control result $what does not serve: the control runs in the copy and the run fails" \
        [expr {$c != 0 && [string first "the clean design is caught too (control run \[$why" $o] >= 0
               && [regexp {faults: 0 caught, 1 escaped\s*$} [regsub {child process exited abnormally\s*$} $o {}]]}] "exit $c; want 'control run \[$why': $o"
}
control 0 "x 0\n_runtime_s 0.1\n@STAMP@_form short\n"
lassign [gen [list flow/plant_faults.tcl -table [file join $cases faults_pending.tsv] -jobs 1] -] c o
check "plant_faults: a pending row fails the run, listed with its note and counted as escaped" \
    [expr {$c != 0 && [regexp -line {^dg_probe .*\| CAUGHT } $o] && [regexp -line {^  dg_pending .*no target yet: cell nothing not drawn} $o]
           && [regexp -line {^pending: 1 fault row not run \(dg_pending;} $o]
           && [regexp {faults: 1 caught, 1 escaped\s*$} [regsub {child process exited abnormally\s*$} $o {}]]}] "exit $c: $o"

# ---- hand-written notes name their runs (README.md, the NOTES files, doc/faults.md): every commit
# they name after "on", "at", "commit" or "run" is one git finds; every status cell of the README's
# block table names a commit; a paragraph that says a block is signed off names the commit
proc notes_problems {text what} {
    set bad {}
    foreach {- h} [regexp -all -inline {(?:\mon|\mat|\mcommit|\mrun)\s+`?([0-9a-f]{7,40})\M} $text] {
        if {![commit_known $::ROOT $h]} { lappend bad "$what names commit $h, which git does not find" }
    }
    # paragraphs: blocks between blank lines, each table row one of its own
    set paras {}; set cur {}
    foreach l [split $text \n] {
        if {[string match "|*" $l]} { lappend paras $l; continue }
        if {[string trim $l] eq ""} { if {$cur ne {}} { lappend paras $cur; set cur {} }; continue }
        append cur "$l\n"
    }
    if {$cur ne {}} { lappend paras $cur }
    foreach p $paras {
        if {![regexp -nocase {(?:^|[^t] )signed off|sign-off:} $p] } continue
        if {![regexp {\m[0-9a-f]{7,40}\M} $p h] || ![commit_known $::ROOT $h]} {
            lappend bad "$what: a sign-off claimed without the commit it ran on: [string range [string trim $p] 0 120]"
        }
    }
    if {[regexp {\n## Blocks and status\n(.*?)(\n## |$)} $text -> tab]} {
        foreach l [split $tab \n] {
            if {![string match "| *" $l] || [string match "| block *" $l] || [string match "|---*" $l]} continue
            set cells [lmap x [split $l |] {string trim $x}]
            set st [lindex $cells end-1]
            set hs [regexp -all -inline {\m[0-9a-f]{7,40}\M} $st]
            set ok 0
            foreach h $hs { if {[commit_known $::ROOT $h]} { set ok 1; break } }
            if {!$ok} { lappend bad "$what: status of [lindex $cells 1] names no commit it ran on" }
        }
    }
    return $bad
}
set notes [concat [list README.md doc/faults.md cells/cp4/LAYOUT_NOTES.md] [lsort [lmap f [glob -nocomplain [file join $::ROOT cells * NOTES.md]] {string range $f [string length $::ROOT/] end}]]]
check "notes: the README's block table is read" [regexp {\n## Blocks and status\n} [slurp [file join $::ROOT README.md]]] "README.md has no '## Blocks and status' table"
foreach f $notes {
    set pr [notes_problems [slurp [file join $::ROOT $f]] $f]
    check "notes: $f names its runs by commits git finds" [expr {$pr eq {}}] [join $pr "; "]
}
set head [exec git -C $::ROOT rev-parse --short HEAD]
set rtab "# t\n\n## Blocks and status\n| block | what | folder | status |\n|---|---|---|---|\n"
foreach {what text want} [list \
    "a commit git does not find"     "Vout 7.9 V (run on 0badc0de, cp4_load, tt_nom_27).\n" {names commit 0badc0de, which git does not find} \
    "a sign-off without its commit"  "cp4 is signed off at all 45 corners.\n" {a sign-off claimed without the commit} \
    "a sign-off at a lost commit"    "Sign-off: all rows met on 0badc0de.\n" {a sign-off claimed without the commit} \
    "a status cell without a commit" "${rtab}| x | y | z | done, runs in CI |\n" {status of x names no commit} \
    "a status cell at a lost commit" "${rtab}| x | y | z | met on 0badc0de |\n" {status of x names no commit} \
] {
    set pr [notes_problems $text case]
    check "notes: $what fails" [expr {[string first $want [join $pr "; "]] >= 0}] "gave: [join $pr {; }]"
}
foreach {what text} [list \
    "a sign-off with its commit (control)" "cp4 is signed off on $head at all 45 corners.\n" \
    "not signed off, said plainly (control)" "wlboost is not signed off: no report.\n" \
    "a status cell with its commit (control)" "${rtab}| x | y | z | met in the CI run on $head |\n" \
] {
    set pr [notes_problems $text case]
    check "notes: $what passes" [expr {$pr eq {}}] [join $pr "; "]
}

if {$fail == 0} { file delete -force [file dirname $S] } else { puts "scratch tree kept: $S" }
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
