#!/usr/bin/env tclsh
# The layout gates fail when they cannot judge.  Each gate (flow/drc.tcl, flow/lvs.tcl,
# flow/density.tcl, flow/fill_drc.tcl, and the extraction flow/pex.tcl) is run on an input that is removed, emptied, truncated,
# garbled (a line repeated, a token added, a count emptied), stale, or that comes from a tool that
# crashed, exited non-zero or printed an error: each must exit non-zero with "ERROR: <cause>" and
# print no RESULT.  Beside them, good inputs must pass with the right RESULT values, so that a gate
# that always fails does not satisfy the test.  Over several items (DRC cells, fill steps and
# passes, density windows, the whole layout and layers), one item just past its limit while the
# rest pass must count, in the first, a middle and the last place, and just inside must not; a
# count or an area below 0 is an error.
# Layouts: the tiny test cell ft_div (tests/cases/faults/ft_div_layout.tcl, two kit resistors) is
# drawn by the real Magic into build/layout/lg_div and checked by the real Magic and netgen (and,
# with m's port taken out of its .mag, as build/layout/lg_ser: two resistors in series); the
# density and fill DRC cases use a stand-in layout build/layout/lg_big (a 1000 um square to the
# stand-ins) with the stand-in tools of tests/cases/layout_gates/ (magic, klayout, netgen: canned
# output, put first on PATH for those cases only).  netgen's verdict forms are held on real
# reports kept there (lvs_*.out, from the cp4 and isink layouts and their planted faults).
# Everything is written under build/layout_gates, build/layout/lg_*, build/drc/lg_*, build/lvs/lg_*,
# build/density/lg_big, build/drc/fill_lg_big and build/results/lg_* (never the real ones).
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join [file dirname [info script]] lib.tcl]
set t00 [clock milliseconds]
set cases [file join $::ROOT tests cases layout_gates]
set work [file join $::BUILD layout_gates]
foreach d [list $work [file join $::BUILD layout lg_div] [file join $::BUILD layout lg_big] [file join $::BUILD drc lg_div] \
               [file join $::BUILD lvs lg_div] [file join $::BUILD density lg_big] [file join $::BUILD drc fill_lg_big] \
               [file join $::BUILD layout lg_ser] [file join $::BUILD lvs lg_ser]] {
    file delete -force $d
}
file mkdir $work
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
foreach tool {magic netgen klayout} {
    set real($tool) [auto_execok $tool]
    if {$real($tool) eq {}} { check "tool $tool on PATH" 0 "$tool not found: the real-tool cases cannot run"; }
}
set realpath $env(PATH)
set standin "$cases:$realpath"
unset -nocomplain env(FLOW_HANG_SCALE)
# run a flow script with the real tools (envs: VAR=value ...); returns {exitcode output}
proc flow {envs script args} { exec_rc env {*}$envs tclsh [file join $::ROOT flow $script] {*}$args }
# ... with the stand-in tools first on PATH
proc stand {envs script args} {
    global real
    flow [concat [list PATH=$::standin LG_MAGIC_REAL=$real(magic) LG_NETGEN_REAL=$real(netgen) LG_KLAYOUT_REAL=$real(klayout)] $envs] $script {*}$args
}
# a failing case: non-zero exit, "ERROR: " with the cause (glob), no RESULT line
proc fails {name cause res} {
    lassign $res c o
    check "$name fails: $cause" [expr {$c != 0 && [string match "*ERROR: *$cause*" $o] && ![regexp -line {^RESULT } $o]}] "exit $c: $o"
}
# a passing case: exit 0 and each RESULT figure at its value
proc passes {name want res} {
    lassign $res c o
    set ok [expr {$c == 0 && ![string match "*ERROR*" $o]}]
    foreach {k v} $want { if {![regexp -line "^RESULT $k (\\S+)$" $o -> got] || $got != $v} { set ok 0 } }
    check "$name passes with [join $want { }]" $ok "exit $c: $o"
}

# ------------------------------------------------------------ the real test layout (Magic)
set ldiv [file join $::BUILD layout lg_div]
proc build_div {} {
    global ldiv cases
    file delete -force $ldiv; file mkdir $ldiv
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set old [pwd]; cd $ldiv
    lassign [exec_rc magic -dnull -noconsole -rcfile $rc [file join $::ROOT tests cases faults ft_div_layout.tcl] </dev/null] c o
    cd $old
    spit [file join $ldiv cells.txt] "ft_div\n"
    return [expr {$c == 0 && [file exists [file join $ldiv ft_div.mag]]}]
}
check "test layout ft_div drawn by Magic (build/layout/lg_div)" [build_div] "no ft_div.mag"
set divmag [slurp [file join $ldiv ft_div.mag]]
set subs [lmap f [glob -directory $ldiv sky130_fd_pr__res_*.mag] {file tail $f}]
check "ft_div has resistor subcells" [expr {[llength $subs] > 0}] "no subcell .mag in $ldiv"
proc restore_div {} {
    global ldiv divmag
    spit [file join $ldiv ft_div.mag] $divmag
    spit [file join $ldiv cells.txt] "ft_div\n"
}

# ================================================================ DRC (flow/drc.tcl)
passes "DRC of ft_div (real Magic)" {drc_errors 0} [flow {} drc.tcl lg_div all]
# a counted error: a met1 sliver 0.05 um wide (met1.1 width 0.14 um) painted into the cell
spit [file join $ldiv ft_div.mag] [regsub {<< end >>} $divmag "<< metal1 >>\nrect 2000 3000 2010 3100\n<< end >>"]
lassign [flow {} drc.tcl lg_div all] c o
check "DRC counts a met1 sliver (real Magic): drc_errors > 0 with its rule listed" \
    [expr {$c == 0 && [regexp -line {^RESULT drc_errors ([1-9]\d*)$} $o] && [regexp {met1\.} $o]}] "exit $c: $o"
restore_div
# the input removed or garbled
file delete [file join $ldiv ft_div.mag]
fails "DRC, ft_div.mag deleted (cells.txt lists it)" "ft_div.mag does not exist" [flow {} drc.tcl lg_div all]
fails "DRC of one cell, its .mag deleted" "no layout" [flow {} drc.tcl lg_div ft_div]
restore_div
spit [file join $ldiv cells.txt] ""
fails "DRC, cells.txt empty" "is empty" [flow {} drc.tcl lg_div all]
file delete [file join $ldiv cells.txt]
fails "DRC, cells.txt missing" "no layout for block lg_div" [flow {} drc.tcl lg_div all]
spit [file join $ldiv cells.txt] "ft_div ft_div\n"
fails "DRC, cells.txt names a cell twice" "lists cell ft_div twice" [flow {} drc.tcl lg_div all]
restore_div
spit [file join $ldiv ft_div.mag] [string range $divmag 0 [expr {[string length $divmag] / 2}]]
fails "DRC, ft_div.mag truncated (real Magic: format error)" "contained format error" [flow {} drc.tcl lg_div all]
spit [file join $ldiv ft_div.mag] [regsub {\n<< } $divmag "\nrect 1 2 x\n<< "]
fails "DRC, ft_div.mag with a garbled line (real Magic)" "Expected \"use\" line but saw: rect 1 2 x" [flow {} drc.tcl lg_div all]
restore_div
set sub [lindex $subs 0]
file rename [file join $ldiv $sub] [file join $work $sub]
fails "DRC, a subcell's .mag deleted (real Magic: subtree not read)" "Failure to read in entire subtree" [flow {} drc.tcl lg_div all]
file rename [file join $work $sub] [file join $ldiv $sub]
# stand-in Magic: canned marker lines and Magic's messages (as Magic 8.3 printed them on broken inputs)
set good "DRCCELL ft_div -17 0 1200 2058\nDRCCOUNT ft_div 0\nMAGIC_SCRIPT_DONE\n"
set bad "DRCCELL ft_div -17 0 1200 2058\nDRCCOUNT ft_div 2\nDRCRULE ft_div 4 Metal3 spacing < 60 (met3.2)\nDRCBOX ft_div 19874 69406 19894 69421\nMAGIC_SCRIPT_DONE\n"
set n 0
proc canned {text} { global work n; set f [file join $work magic_[incr n].txt]; spit $f $text; return $f }
passes "DRC, stand-in Magic: a clean count" {drc_errors 0} [stand [list LG_MAGIC_OUT=[canned $good]] drc.tcl lg_div all]
passes "DRC, stand-in Magic: count 2 with its rule (4 boxes)" {drc_errors 2} [stand [list LG_MAGIC_OUT=[canned $bad]] drc.tcl lg_div all]
foreach {name cause text} [list \
    "count 0 with a rule listed"          "count 0 but 1 rule(s) listed" \
        "DRCCELL ft_div -17 0 1200 2058\nDRCCOUNT ft_div 0\nDRCRULE ft_div 2 Metal3 spacing < 60 (met3.2)\nMAGIC_SCRIPT_DONE\n" \
    "a count with no rule listed"         "3 DRC errors counted but no rule listed" \
        "DRCCELL ft_div -17 0 1200 2058\nDRCCOUNT ft_div 3\nMAGIC_SCRIPT_DONE\n" \
    "an empty count"                      "DRC line not understood: 'DRCCOUNT ft_div'" \
        "DRCCELL ft_div -17 0 1200 2058\nDRCCOUNT ft_div\nMAGIC_SCRIPT_DONE\n" \
    "a count with a token added"          "DRC line not understood" \
        "DRCCELL ft_div -17 0 1200 2058\nDRCCOUNT ft_div 0 1\nMAGIC_SCRIPT_DONE\n" \
    "the count line repeated"             "counted cell ft_div twice" \
        "DRCCELL ft_div -17 0 1200 2058\nDRCCOUNT ft_div 0\nDRCCOUNT ft_div 0\nMAGIC_SCRIPT_DONE\n" \
    "no count"                            "no count for cell ft_div" \
        "DRCCELL ft_div -17 0 1200 2058\nMAGIC_SCRIPT_DONE\n" \
    "no box of the cell"                  "no box for cell ft_div" \
        "DRCCOUNT ft_div 0\nMAGIC_SCRIPT_DONE\n" \
    "the cell loaded empty (box 0 0 1 1)" "cell ft_div is empty" \
        "DRCCELL ft_div 0 0 1 1\nDRCCOUNT ft_div 0\nMAGIC_SCRIPT_DONE\n" \
    "a count of a cell not checked"       "not checked" \
        "DRCCELL ft_div -17 0 1200 2058\nDRCCOUNT ft_div 0\nDRCCOUNT other 0\nMAGIC_SCRIPT_DONE\n" \
    "a rule with no box"                  "with no box" \
        "DRCCELL ft_div -17 0 1200 2058\nDRCCOUNT ft_div 1\nDRCRULE ft_div 0 Metal3 spacing < 60 (met3.2)\nMAGIC_SCRIPT_DONE\n" \
    "'couldn't be read' / 'Creating new cell'" "Cell ft_div couldn't be read" \
        "Cell ft_div couldn't be read\nNo such file or directory\nCreating new cell\n$good" \
    "an Error line"                       "Error while reading cell" \
        "Error while reading cell \"ft_div\" (byte position 20000): Unexpected EOF.\n$good" \
    "no end marker (Magic stopped)"       "magic did not finish" \
        "DRCCELL ft_div -17 0 1200 2058\nDRCCOUNT ft_div 0\n" \
    "a script error"                      "magic script error" \
        "MAGIC_SCRIPT_ERROR: invalid command name \"drc\"\n$good" \
] {
    fails "DRC, stand-in Magic: $name" $cause [stand [list LG_MAGIC_OUT=[canned $text]] drc.tcl lg_div all]
}
fails "DRC, stand-in Magic exits 1 after a clean count" "magic exited with code 1" [stand [list LG_MAGIC_OUT=[canned $good] LG_MAGIC_EXIT=1] drc.tcl lg_div all]
fails "DRC, stand-in Magic crashes (SIGSEGV) after a clean count" "magic" [stand [list LG_MAGIC_OUT=[canned $good] LG_MAGIC_SIGNAL=SEGV] drc.tcl lg_div all]
# through the bench runner: the result is ERROR with the cause, never a figure
set env(FLOW_BENCH_TABLES) [file join $cases benches.tsv]
file delete [file join $ldiv ft_div.mag]
lassign [exec_rc tclsh [file join $::ROOT flow run_bench.tcl] lg_drc -] c o
set rf [file join $::BUILD results lg_drc na.res]
set r [expr {[file exists $rf] ? [slurp $rf] : {}}]
check "run_bench lg_drc, ft_div.mag deleted: result ERROR with the cause" \
    [expr {$c != 0 && [string match "ERROR *ft_div.mag does not exist*" $r] && ![regexp -line {^drc_errors } $r]}] "exit $c, result '$r': $o"
restore_div
lassign [exec_rc tclsh [file join $::ROOT flow run_bench.tcl] lg_drc -] c o
set r [expr {[file exists $rf] ? [slurp $rf] : {}}]
check "run_bench lg_drc on ft_div: drc_errors 0" [expr {$c == 0 && [regexp -line {^drc_errors 0$} $r]}] "exit $c, result '$r': $o"
unset env(FLOW_BENCH_TABLES)
file delete -force [file join $::BUILD results lg_drc] [file join $::BUILD run lg_drc]

# ---------------------------------------------------------------- DRC over cells (stand-in Magic)
# Block lg_cells: three cells a b c (stand-in layouts; the stand-in Magic prints their counts).
# One cell with one error (the limit is 0) while the others are clean, first, in the middle and
# last: drc_errors 1; all clean: 0; counts 2 3 0: their sum 5 (not the largest, not the last); a
# count or a rule's boxes below 0 is an error, never a figure.
set lcells [file join $::BUILD layout lg_cells]
file delete -force $lcells [file join $::BUILD drc lg_cells]
foreach c {a b c} { spit [file join $lcells $c.mag] "magic\ntech sky130A\n<< end >>\n" }
spit [file join $lcells cells.txt] "a b c\n"
# canned output: each cell's box, its count and, for a count above 0, one rule with twice its boxes
proc drccells {counts} {
    set t ""
    foreach c {a b c} k $counts {
        append t "DRCCELL $c 0 0 2000 2000\nDRCCOUNT $c $k\n"
        if {$k > 0} { append t "DRCRULE $c [expr {2 * $k}] Metal3 spacing < 60 (met3.2)\nDRCBOX $c 10 10 20 20\n" }
    }
    return "${t}MAGIC_SCRIPT_DONE\n"
}
passes "DRC over cells a b c: all clean" {drc_errors 0} [stand [list LG_MAGIC_OUT=[canned [drccells {0 0 0}]]] drc.tcl lg_cells all]
foreach counts {{1 0 0} {0 1 0} {0 0 1}} {
    passes "DRC over cells a b c: counts $counts (one cell past 0)" {drc_errors 1} [stand [list LG_MAGIC_OUT=[canned [drccells $counts]]] drc.tcl lg_cells all]
}
passes "DRC over cells a b c: counts 2 3 0 sum to 5" {drc_errors 5} [stand [list LG_MAGIC_OUT=[canned [drccells {2 3 0}]]] drc.tcl lg_cells all]
fails "DRC over cells, a count below 0 (cell b)" "DRC line not understood: 'DRCCOUNT b -1'" \
    [stand [list LG_MAGIC_OUT=[canned [string map {"DRCCOUNT b 0" "DRCCOUNT b -1"} [drccells {0 0 0}]]]] drc.tcl lg_cells all]
fails "DRC over cells, a rule with boxes below 0 (cell c)" "DRC line not understood: 'DRCRULE c -2" \
    [stand [list LG_MAGIC_OUT=[canned [string map {"DRCRULE c 2" "DRCRULE c -2"} [drccells {0 0 1}]]]] drc.tcl lg_cells all]
file delete -force $lcells [file join $::BUILD drc lg_cells]

# ================================================================ LVS: netgen's verdict
# lf_lvs_verdict (flow/layout_lib.tcl) on real reports and garbled copies; a child tclsh prints
# "match M pin P perr N" or exits with the parser's error.
proc verdict {rep top pins} {
    global work
    set f [file join $work report.out]; spit $f $rep
    exec_rc tclsh << "source [list [file join $::ROOT flow layout_lib.tcl]]
        set fh \[open [list $f]\]; set t \[read \$fh\]; close \$fh
        if {\[catch {lf_lvs_verdict \$t [list $top] [list $pins]} v\]} { die \$v }
        puts \"match \[dict get \$v match\] pin \[dict get \$v pin_match\] perr \[dict get \$v property_errors\]\""
}
set cpins {in out clka clkb vss}
set ipins {vdd vdda vss iref b0 b1 b2 b3 b4 sink}
set clean [slurp [file join $cases lvs_match_cp_stage.out]]
foreach {name file top pins want} [list \
    "clean cp_stage: Circuits match uniquely."                                  lvs_match_cp_stage.out    cp_stage $cpins {match 1 pin 1 perr 0} \
    "W 2.5 -> 2.0: match uniquely with property errors (cp4_lvs_size)"          lvs_property_cp_stage.out cp_stage $cpins {match 0 pin 1 perr 1} \
    "m1 bridge xa-xb: failed pin matching, do not match (cp4_lvs_short)"        lvs_short_cp_stage.out    cp_stage $cpins {match 0 pin 0 perr 0} \
    "out cut: port errors, failed pin matching (cp4_lvs_open)"                  lvs_open_cp_stage.out     cp_stage $cpins {match 0 pin 0 perr 0} \
    "p-tap strapped to vss: do not match, pin table cut short (cp4_pw_vss_lay)" lvs_nomatch_cp_stage.out  cp_stage $cpins {match 0 pin 0 perr 0} \
    "b0-b1 bridge: top pin table **Mismatch**, subcell tables equivalent (isink_lvs_short)" lvs_short_isink.out isink $ipins {match 0 pin 0 perr 0} \
] {
    lassign [verdict [slurp [file join $cases $file]] $top $pins] c o
    check "LVS verdict, $name: $want" [expr {$c == 0 && $o eq $want}] "exit $c: $o"
}
# forms of the verdict netgen writes, planted into the clean report
proc plant {re sub} { global clean; regsub -line $re $clean $sub }
foreach {name rep want} [list \
    "final 'Netlists match uniquely with property errors.'" [plant {^Final result: .*$} {Final result: Netlists match uniquely with property errors.}] {match 0 pin 1 perr 1} \
    "'Property errors were found.' after the final result"  [plant {^Final result: .*$} "Final result: Circuits match uniquely.\nProperty errors were found."] {match 0 pin 1 perr 1} \
    "a cell listed under 'had property errors'"             [plant {^Final result: .*$} "Final result: Circuits match uniquely.\n\nThe following cells had property errors:\n cp_stage"] {match 0 pin 1 perr 1} \
    "a property line 'l circuit1: 5 circuit2: 4.8'"          [plant {^Netlists match uniquely\.$} "Netlists match uniquely.\n l circuit1: 5   circuit2: 4.8   (delta=4.08%, cutoff=1%)"] {match 0 pin 1 perr 1} \
    "a property line of strings (exact match req'd)"         [plant {^Netlists match uniquely\.$} "Netlists match uniquely.\n model circuit1: \"a\"   circuit2: \"b\"   (exact match req'd)"] {match 0 pin 1 perr 1} \
    "'Property w in circuit1 has no matching property'"      [plant {^Netlists match uniquely\.$} "Netlists match uniquely.\nProperty w in circuit1 has no matching property in circuit2"] {match 0 pin 1 perr 1} \
    "'Circuit 1 parallel/series network does not match'"     [plant {^Netlists match uniquely\.$} "Netlists match uniquely.\nCircuit 1 parallel/series network does not match Circuit 2"] {match 0 pin 1 perr 1} \
    "'Circuit 2 ... instance ... has no property match'"     [plant {^Netlists match uniquely\.$} "Netlists match uniquely.\nCircuit 2 sky130_fd_pr__nfet_01v8 instance xsw.xna has no property match in circuit 1."] {match 0 pin 1 perr 1} \
    "final 'Circuits match uniquely with port errors.'"     [plant {^Final result: .*$} {Final result: Circuits match uniquely with port errors.}] {match 0 pin 0 perr 0} \
    "final 'Circuits match with 2 symmetries.'"             [plant {^Final result: .*$} {Final result: Circuits match with 2 symmetries.}] {match 0 pin 1 perr 0} \
    "final 'Subcell(s) failed matching.'"                   [plant {^Final result: .*$} "Final result: Subcell(s) failed matching.\n\nThe following subcells failed to match:\n cp_sw(0)"] {match 0 pin 1 perr 0} \
    "top pin row 'out | (no matching pin)', final failed pin matching" \
        [regsub -line {^Final result: .*$} [regsub -line {^Cell pin lists are equivalent\.\nDevice classes cp_stage} [regsub -line {^(out +)\|out +$} $clean {\1|(no matching pin)}] "Cell pin lists for cp_stage and cp_stage altered to match.\nDevice classes cp_stage"] {Final result: Top level cell failed pin matching.}] {match 0 pin 0 perr 0} \
] {
    lassign [verdict $rep cp_stage $cpins] c o
    check "LVS verdict, $name: $want" [expr {$c == 0 && $o eq $want}] "exit $c: $o"
}
set fi [string first "Final result:" $clean]
foreach {name rep cause} [list \
    "report truncated before the final result"   [string range $clean 0 [expr {$fi - 1}]]                 "no 'Final result:' line" \
    "report empty"                                {}                                                      "no 'Final result:' line" \
    "final result repeated"                       [plant {^Final result: .*$} "Final result: Circuits match uniquely.\nFinal result: Circuits match uniquely."] "2 'Final result:' lines" \
    "a token added to the final result"           [plant {^Final result: .*$} {Final result: Circuits match uniquely. maybe}] "final result not recognised" \
    "an unknown final result"                     [plant {^Final result: .*$} {Final result: Circuits are equivalent.}] "final result not recognised" \
    "a line after the final result"               [plant {^Final result: .*$} "Final result: Circuits match uniquely.\nsomething else"] "line after the final result not recognised" \
    "the top cell's result line removed"          [plant {^Netlists match uniquely\.$} {}]                "0 result lines for the top cell" \
    "the top cell's result line repeated"         [plant {^Netlists match uniquely\.$} "Netlists match uniquely.\nNetlists match uniquely."] "2 result lines for the top cell" \
    "the top cell's summary removed (subcells only)" [regsub -all -line {^Subcircuit summary:$} $clean {Summary:}] "no 'Subcircuit summary:'" \
    "the last cell compared is not the top cell"  [string map {"Circuit 1: cp_stage                        |Circuit 2: cp_stage" "Circuit 1: cp_sw                           |Circuit 2: cp_sw"} $clean] "not the top cell cp_stage" \
    "final 'match uniquely', top cell 'do not match'" [plant {^Netlists match uniquely\.$} {Netlists do not match.}] "contradicts itself" \
    "final 'match uniquely', top pin row (no matching pin)" [regsub -line {^(out +)\|out +$} $clean {\1|(no matching pin)}] "contradicts itself" \
    "final 'match uniquely', a top pin missing from the table" [regsub -line {^clka +\|clka +\n} $clean {}] "contradicts itself" \
    "top pin table without its closing line"      [regsub {(\nvss +\|vss +)\n-+\n} $clean "\\1\n"] "contradicts itself" \
    "a top pin table row garbled"                 [regsub -line {^(out +)\|out +$} $clean {out out}]      "pin table row not understood" \
] {
    lassign [verdict $rep cp_stage $cpins] c o
    check "LVS verdict, $name: an error" [expr {$c != 0 && [string match "*ERROR: *$cause*" $o]}] "exit $c: $o"
}

# ================================================================ LVS end to end (flow/lvs.tcl)
set ref [file join $::ROOT tests cases faults ft_div.spice]
passes "LVS of ft_div (real Magic and netgen)" {lvs_match 1 lvs_property_errors 0 lvs_pin_match 1} [flow {} lvs.tcl lg_div ft_div $ref]
# a property error, real netgen: the reference's XR2 5 um long, the layout's too; reference 4.8 um
set ref48 [file join $work ft_div_l48.spice]
spit $ref48 [regsub {XR2 m b vss sky130_fd_pr__res_xhigh_po_0p35 L=5} [slurp $ref] {XR2 m b vss sky130_fd_pr__res_xhigh_po_0p35 L=4.8}]
passes "LVS of ft_div against XR2 L=4.8 (real netgen: property error; the symmetric pins a, b swap)" {lvs_match 0 lvs_pin_match 0} [flow {} lvs.tcl lg_div ft_div $ref48]
lassign [flow {} lvs.tcl lg_div ft_div $ref48] c o
check "LVS of ft_div against XR2 L=4.8: lvs_property_errors > 0" [regexp -line {^RESULT lvs_property_errors [1-9]} $o] $o
# a pin of the reference not in the layout: real netgen
set refx [file join $work ft_div_pin.spice]
spit $refx [regsub {\.subckt ft_div a b m vss} [slurp $ref] {.subckt ft_div a b m vss extra}]
lassign [flow {} lvs.tcl lg_div ft_div $refx] c o
check "LVS of ft_div against a reference with an extra pin (real netgen): lvs_match 0, lvs_pin_match 0" \
    [expr {$c == 0 && [regexp -line {^RESULT lvs_match 0$} $o] && [regexp -line {^RESULT lvs_pin_match 0$} $o]}] "exit $c: $o"
set ng [list LG_NETGEN_REAL=$real(netgen)]
foreach {post cause} {
    exit3     "netgen exited with code 3"
    kill      "netgen "
    noreport  "netgen wrote no report"
    nodone    "no 'LVS Done.'"
    errorline "netgen: Error "
    truncate  "report "
    propfinal ""
} {
    set res [stand [concat $ng [list LG_NETGEN_POST=$post]] lvs.tcl lg_div ft_div $ref]
    if {$post eq "propfinal"} {
        passes "LVS, stand-in netgen: real report with final 'Netlists match uniquely with property errors.'" {lvs_match 0 lvs_property_errors 1} $res
    } else {
        fails "LVS, stand-in netgen: real run, then $post" $cause $res
    }
}
fails "LVS, stand-in netgen copies a report of another cell (cp_stage)" "not the top cell ft_div" \
    [stand [list LG_NETGEN_REPORT=[file join $cases lvs_match_cp_stage.out]] lvs.tcl lg_div ft_div $ref]
# the extraction's input
file delete [file join $ldiv ft_div.mag]
fails "LVS, ft_div.mag deleted" "no layout" [flow {} lvs.tcl lg_div ft_div $ref]
restore_div
spit [file join $ldiv ft_div.mag] [string range $divmag 0 [expr {[string length $divmag] / 2}]]
fails "LVS, ft_div.mag truncated (real Magic)" "contained format error" [flow {} lvs.tcl lg_div ft_div $ref]
restore_div
file rename [file join $ldiv $sub] [file join $work $sub]
fails "LVS, a subcell's .mag deleted (real Magic)" "magic: Fail" [flow {} lvs.tcl lg_div ft_div $ref]
file rename [file join $work $sub] [file join $ldiv $sub]
fails "LVS, reference without the cell" "reference netlist" [flow {} lvs.tcl lg_div ft_div [file join $cases lvs_match_cp_stage.out]]
fails "LVS, stand-in Magic crashes during extraction" "magic" [stand [list LG_MAGIC_OUT=[canned "MAGIC_SCRIPT_DONE\n"] LG_MAGIC_SIGNAL=SEGV] lvs.tcl lg_div ft_div $ref]
fails "LVS, stand-in Magic writes no netlist" "extraction wrote no netlist" [stand [list LG_MAGIC_OUT=[canned "MAGIC_SCRIPT_DONE\n"]] lvs.tcl lg_div ft_div $ref]

# ================================================================ extraction (flow/pex.tcl)
lassign [flow {} pex.tcl lg_div ft_div] c o
check "extraction of ft_div (real Magic) gives its C" [expr {$c == 0 && [regexp -line {^RESULT pex_caps ([1-9][0-9]*)$} $o]}] "exit $c: $o"
file delete [file join $ldiv ft_div.mag]
fails "extraction, ft_div.mag deleted (Magic makes an empty cell)" "the layout checked is not there" [flow {} pex.tcl lg_div ft_div]
restore_div
fails "extraction, stand-in Magic crashes" "magic" [stand [list LG_MAGIC_OUT=[canned "MAGIC_SCRIPT_DONE\n"] LG_MAGIC_SIGNAL=SEGV] pex.tcl lg_div ft_div]
fails "extraction, stand-in Magic writes no netlist" "no extracted netlist" [stand [list LG_MAGIC_OUT=[canned "MAGIC_SCRIPT_DONE\n"]] pex.tcl lg_div ft_div]
# Magic writes the same coupling C in another order from run to run (tests/cases/layout_gates/
# pex_order_a.spice and pex_order_b.spice: one netlist in two orders, nodes swapped): one netlist out
set pexout [file join $::BUILD pex lg_div ft_div_pex.spice]
set got {}
foreach o {a b} {
    lassign [stand [list LG_MAGIC_OUT=[canned "MAGIC_SCRIPT_DONE\n"] "LG_MAGIC_COPY=[file join $cases pex_order_$o.spice] $pexout"] pex.tcl lg_div ft_div] c out
    lappend got [expr {$c == 0 && [file exists $pexout] ? [slurp $pexout] : "exit $c: $out"}]
}
set want "C0 a m 0.12519f\nC1 a vss 2.39831f\nC2 a_1 m 0.02732f\nC3 b vss 1.5f\n.ends"
check "extraction: the same C in two orders gives one netlist, C sorted and numbered anew" \
    [expr {[lindex $got 0] eq [lindex $got 1] && [string first $want [lindex $got 0]] >= 0}] "netlists:\n[join $got "\n----\n"]"

# ================================================================ density (flow/density.tcl)
# Stand-in layout lg_big: 1000 um x 1000 um to the stand-in Magic (BBOX in 0.005 um units), fill in
# 2 x 2 steps; the stand-in KLayout returns the coverage file written here: a 15 x 15 grid of 70 um
# step cells (the last row and column 20 um), every layer at PCT % of each cell.
set lbig [file join $::BUILD layout lg_big]
file mkdir $lbig
spit [file join $lbig lg_big.mag] "magic\ntech sky130A\n<< end >>\n"
after 1100
spit [file join $lbig lg_big.gds] "stand-in gds\n"
set steps {fill_0_0 fill_1_0 fill_0_1 fill_1_1}
set fillout "BBOX 0 0 200000 200000\nFILLSTEPS 2 2\n"
foreach s $steps b {{0 0 140000 140000} {140000 0 200000 140000} {0 140000 140000 200000} {140000 140000 200000 200000}} { append fillout "FILLGDS $s.gds $b\n" }
append fillout "MAGIC_SCRIPT_DONE\n"
set fillfile [canned $fillout]
set fillenv [list LG_MAGIC_OUT=$fillfile "LG_MAGIC_TOUCH=[lmap s $steps {set s $s.gds}]"]
proc covtext {pct {hot {}}} {
    set t "GRID 15 15 70.0 0.0 0.0 1000.0 1000.0\n"
    foreach L {FOM POLY LI1 MET1 MET2 MET3 MET4 MET5} {
        append t "SRC $L 2\n"
        for {set iy 0} {$iy < 15} {incr iy} { for {set ix 0} {$ix < 15} {incr ix} {
            set a [expr {min(70.0, 1000.0 - 70*$ix) * min(70.0, 1000.0 - 70*$iy)}]
            set p [expr {$L eq $hot && $ix < 8 && $iy < 8 ? 90 : $pct}]
            append t [format "%s %d %d %.4f\n" $L $ix $iy [expr {$a * $p / 100.0}]]
        } }
    }
    return "${t}END\n"
}
set covgood [file join $work cov_good.txt]; spit $covgood [covtext 45]
proc dens {envs {cov {}}} {
    global fillenv covgood
    if {$cov eq {}} { set cov $covgood }
    stand [concat $fillenv [list LG_COV=$cov] $envs] density.tcl lg_big lg_big
}
# the kit's limits (check_density.py): FOM, LI1, MET1..MET5 limited; POLY not
passes "density, stand-in tools: every layer 45 %" {density_errors 0 density_windows 36 density_met5_pct 45.0} [dens {}]
set covhot [file join $work cov_hot.txt]; spit $covhot [covtext 45 MET2]
lassign [dens {} $covhot] c o
check "density, MET2 at 90 % over 560 um x 560 um: density_errors > 0 (windows out)" \
    [expr {$c == 0 && [regexp -line {^RESULT density_errors ([1-9]\d*)$} $o] && [regexp -line {^RESULT density_met2_max_pct ([0-9.]+)$} $o -> mx] && $mx > 60}] "exit $c: $o"
# POLY has no kit limit: absent, it is reported, not an error
set covpoly [file join $work cov_poly0.txt]; spit $covpoly [regsub -all -line {^POLY (\d+) (\d+) \S+$} [string map {"SRC POLY 2" "SRC POLY 0"} [covtext 45]] {POLY \1 \2 0.0000}]
passes "density, POLY absent (no kit limit)" {density_errors 0 density_poly_pct 0.0} [dens {} $covpoly]
set n2 0
proc covmut {text} { global work n2; set f [file join $work cov_[incr n2].txt]; spit $f $text; return $f }
set cg [covtext 45]
foreach {name cov cause} [list \
    "MET5 absent from the layout (SRC MET5 0)"  [covmut [string map {"SRC MET5 2" "SRC MET5 0"} $cg]]               "MET5 is absent" \
    "no SRC line for MET3"                      [covmut [string map {"SRC MET3 2\n" ""} $cg]]                       "without its SRC line" \
    "a step cell missing"                       [covmut [regsub -line {^MET1 7 7 .*\n} $cg {}]]                      "no coverage of MET1 in step cell 7 7" \
    "a step cell repeated"                      [covmut [regsub -line {^(MET1 7 7 .*)$} $cg "\\1\n\\1"]]             "MET1 7 7 given twice" \
    "a token added"                             [covmut [regsub -line {^(MET1 7 7 .*)$} $cg {\1 x}]]                  "line not understood" \
    "an area that is no number"                 [covmut [regsub -line {^MET1 7 7 .*$} $cg {MET1 7 7 nan}]]            "is not a number" \
    "an area larger than its cell"              [covmut [regsub -line {^MET1 7 7 .*$} $cg {MET1 7 7 9000.0}]]         "larger than the cell" \
    "truncated in a line"                       [covmut [string range $cg 0 [expr {[string length $cg] / 2}]]]      "line not understood" \
    "truncated after a line (no END)"           [covmut [string range $cg 0 [string last "\n" $cg [expr {[string length $cg] / 2}]]]] "no END line" \
    "empty"                                     [covmut {}]                                                          "no END line" \
    "the grid of another layout (stale)"        [covmut [string map {"GRID 15 15 70.0 0.0 0.0 1000.0 1000.0" "GRID 15 15 70.0 0.0 0.0 1000.0 990.0"} $cg]] "not the layout's box" \
    "two GRID lines"                            [covmut "GRID 15 15 70.0 0.0 0.0 1000.0 1000.0\n$cg"]               "two GRID lines" \
] {
    fails "density, coverage $name" $cause [dens {} $cov]
}
fails "density, stand-in KLayout writes no coverage" "no " [dens [list LG_COV=]]
fails "density, stand-in KLayout exits 1" "klayout exited with code 1" [dens [list LG_KLAYOUT_EXIT=1]]
fails "density, stand-in KLayout crashes (SIGSEGV)" "klayout" [dens [list LG_KLAYOUT_SIGNAL=SEGV]]
# the fill step (stand-in Magic)
fails "density, Magic writes 3 of 4 fill steps" "fill written for 3 of 2 x 2 steps" \
    [dens [list LG_MAGIC_OUT=[canned [regsub -line {^FILLGDS fill_1_1.*\n} $fillout {}]]]]
fails "density, a fill step named but not written" "missing or empty" [dens [list "LG_MAGIC_TOUCH=fill_0_0.gds fill_1_0.gds fill_0_1.gds"]]
fails "density, a fill step repeated" "written twice" [dens [list LG_MAGIC_OUT=[canned [regsub -line {^(FILLGDS fill_1_1.*)$} $fillout "\\1\n\\1"]]]]
fails "density, Magic could not read the cell" "couldn't be read" [dens [list LG_MAGIC_OUT=[canned "Cell lg_big couldn't be read\nNo such file or directory\nCreating new cell\n$fillout"]]]
fails "density, no bounding box from Magic" "no bounding box" [dens [list LG_MAGIC_OUT=[canned [regsub -line {^BBOX .*\n} $fillout {}]]]]
fails "density, Magic crashes (SIGSEGV)" "magic" [dens [list LG_MAGIC_SIGNAL=SEGV]]
fails "density, an Error line of Magic" "Error while reading cell" [dens [list LG_MAGIC_OUT=[canned "Error while reading cell \"lg_big\" (byte position 4): Unexpected EOF.\n$fillout"]]]
# the layout
file rename [file join $lbig lg_big.gds] [file join $work lg_big.gds]
fails "density, the layout's GDS missing" "no " [dens {}]
file rename [file join $work lg_big.gds] [file join $lbig lg_big.gds]
file mtime [file join $lbig lg_big.mag] [expr {[file mtime [file join $lbig lg_big.gds]] + 10}]
fails "density, the GDS older than the .mag (stale)" "older than lg_big.mag" [dens {}]
file mtime [file join $lbig lg_big.mag] [expr {[file mtime [file join $lbig lg_big.gds]] - 10}]
# the kit's limits: a copy of the kit with check_density.py edited (PDK_ROOT of the copy)
set kpy [slurp [file join $env(PDK_ROOT) sky130A libs.tech magic check_density.py]]
set n3 0
proc kitmut {text} {
    global work n3
    set d [file join $work pdk[incr n3]]
    file mkdir [file join $d sky130A libs.tech magic]
    if {$text ne "-"} { spit [file join $d sky130A libs.tech magic check_density.py] $text }
    return $d
}
passes "density, a copy of the kit's check_density.py unchanged" {density_errors 0} [dens [list PDK_ROOT=[kitmut $kpy]]]
foreach {name text cause} [list \
    "check_density.py missing"                          "-"                                                        "no " \
    "check_density.py empty"                            ""                                                         "could not read the density limits" \
    "a MET2 limit written so it does not parse"         [regsub -all {if met2accum > 0.60:} $kpy {if met2accum >0.60:}] "MET2 (60 %) that was not read" \
    "one MET3 minimum changed"                          [regsub {if met3accum < 0.35:} $kpy {if met3accum < 0.30:}] "two min limits of MET3" \
    "a MET4 message with another value"                 [regsub {Error:  MET4 Density > 60%} $kpy {Error:  MET4 Density > 65%}] "its message says 65 %" \
    "a limit of a layer not measured (met6)"            [regsub {(\n(\s*)if met5accum < 0.45:)} $kpy "\n\\2if met6accum < 0.45:\n\\2    print('***Error:  MET6 Density < 45%')\\1"] "met6" \
    "the MET5 maximum removed"                          [regsub -all {elif met5accum > 0.76:\n\s*print\('\*\*\*Error:  MET5 Density > 76%'\)\n} $kpy {}] "MET5 has a minimum density limit and no max" \
] {
    fails "density, kit limits: $name" $cause [dens [list PDK_ROOT=[kitmut $text]]]
}

# ---------------------------------------------------------------- density over windows and layers
# Every layer the kit limits, each side of its limits, each term (a 700 um window, the whole
# layout): one item just past while every other window, the whole layout and every other layer
# pass: density_errors 1, its line says which term; the same item just inside: 0.  The window
# past is the first (0,0), a middle one (2,3) or the last (5,5) of the 6 x 6 windows, in turn.
# The limits are the kit's (its check_density.py); a layer not under test sits between its own.
set klim [dict create]
foreach {- var op v} [regexp -all -inline {if (\w+)accum ([<>]) ([0-9.]+):} $kpy] {
    dict set klim [string map {fom FOM li LI1 met MET} $var] [expr {$op eq "<" ? "min" : "max"}] $v
}
check "density: the kit limits FOM, LI1, MET1..MET5 on both sides" \
    [expr {[lsort [dict keys $klim]] eq {FOM LI1 MET1 MET2 MET3 MET4 MET5} && [lsort -unique [lmap L [dict keys $klim] {dict size [dict get $klim $L]}]] eq 2}] $klim
proc mid {L} {
    global klim
    expr {[dict exists $klim $L] ? ([dict get $klim $L min] + [dict get $klim $L max]) / 2.0 : 0.45}
}
proc cellarea {ix iy} { expr {min(70.0, 1000.0 - 70*$ix) * min(70.0, 1000.0 - 70*$iy)} }
# coverage: layer L at density U in every cell plus DELTA (dict "ix iy" -> um2), the others at mid
proc covfield {L u delta} {
    set t "GRID 15 15 70.0 0.0 0.0 1000.0 1000.0\n"
    foreach K {FOM POLY LI1 MET1 MET2 MET3 MET4 MET5} {
        append t "SRC $K 2\n"
        set d [expr {$K eq $L ? $u : [mid $K]}]
        for {set iy 0} {$iy < 15} {incr iy} { for {set ix 0} {$ix < 15} {incr ix} {
            set a [expr {[cellarea $ix $iy] * $d}]
            if {$K eq $L && [dict exists $delta "$ix $iy"]} { set a [expr {$a + [dict get $delta "$ix $iy"]}] }
            append t [format "%s %d %d %.4f\n" $K $ix $iy $a]
        } }
    }
    return "${t}END\n"
}
# window (wx, wy) of 10 x 10 cells moved by D um2 and no other window: +D at cell (wx, wy); for
# wx > 0 -D at (wx-1, wy) (in every window left of wx, not in wx), the same in y
proc winshift {wx wy D} {
    set gx [expr {$wx == 0 ? [list 0 1] : [list $wx 1 [expr {$wx - 1}] -1]}]
    set gy [expr {$wy == 0 ? [list 0 1] : [list $wy 1 [expr {$wy - 1}] -1]}]
    set d [dict create]
    foreach {ix sx} $gx { foreach {iy sy} $gy { dict set d "$ix $iy" [expr {$sx * $sy * $D}] } }
    return $d
}
# the whole layout moved by S (a fraction) and no full window: the 5 x 5 centre cells (in every
# window, a quarter of a full one) by -3B, the others by +B; then a full window is unchanged, the
# windows at the far edges (less than 10 cells) move against S, and the whole by 0.51 B = S
proc wholeshift {S} {
    set b [expr {-$S / 0.51}]
    set d [dict create]
    for {set iy 0} {$iy < 15} {incr iy} { for {set ix 0} {$ix < 15} {incr ix} {
        set inc [expr {$ix >= 5 && $ix <= 9 && $iy >= 5 && $iy <= 9}]
        dict set d "$ix $iy" [expr {[cellarea $ix $iy] * ($inc ? 3 * $b : -$b)}]
    } }
    return $d
}
set places {{0 0} {2 3} {5 5}}
set li 0
foreach L {FOM LI1 MET1 MET2 MET3 MET4 MET5} {
    set k [string tolower [string map {LI1 LI} $L]]
    set m [dict get $klim $L min]; set M [dict get $klim $L max]
    # side | limit | the rest of the layer (inside by 0.001) | just past | just inside | window place
    foreach {side lim u past inside wp} [list \
        min $m [expr {$m + 0.001}] [expr {$m - 1e-4}] [expr {$m + 1e-4}] [lindex $places [expr {$li % 3}]] \
        max $M [expr {$M - 0.001}] [expr {$M + 1e-4}] [expr {$M - 1e-4}] [lindex $places [expr {($li + 1) % 3}]]] {
        lassign $wp wx wy
        set aw [expr {min(700.0, 1000.0 - 70*$wx) * min(700.0, 1000.0 - 70*$wy)}]
        foreach {case target errs} [list past $past 1 inside $inside 0] {
            set cov [covmut [covfield $L $u [winshift $wx $wy [expr {($target - $u) * $aw}]]]]
            lassign [dens {} $cov] c o
            set lo [format %.1f [expr {100 * ($side eq "min" ? $target : $u)}]]
            set hi [format %.1f [expr {100 * ($side eq "min" ? $u : $target)}]]
            set ok [expr {$c == 0 && [regexp -line "^RESULT density_errors $errs$" $o] && [regexp -line "^RESULT density_${k}_min_pct $lo$" $o]
                          && [regexp -line "^RESULT density_${k}_max_pct $hi$" $o]
                          && [regexp -line "^  $L +whole .*: $errs window\\(s\\) out$" $o]}]
            check "density, $L: window ($wx,$wy) $case its $side $lim ([format %.4f $target]), the rest inside: density_errors $errs, windows $lo .. $hi %" $ok "exit $c: $o"
        }
        # the whole layout just past / just inside while every window is inside by 0.0005
        set u [expr {$side eq "min" ? $m + 0.0005 : $M - 0.0005}]
        foreach {case target errs} [list past $past 1 inside $inside 0] {
            set cov [covmut [covfield $L $u [wholeshift [expr {$target - $u}]]]]
            lassign [dens {} $cov] c o
            set ok [expr {$c == 0 && [regexp -line "^RESULT density_errors $errs$" $o]
                          && [regexp -line "^RESULT density_${k}_pct [format %.1f [expr {100 * $target}]]$" $o]
                          && [regexp -line "^  $L +whole .*: 0 window\\(s\\) out[expr {$errs ? ", whole layout out" : ""}]$" $o]}]
            check "density, $L: the whole layout $case its $side $lim ([format %.4f $target]), every window inside: density_errors $errs" $ok "exit $c: $o"
        }
    }
    incr li
}
# a covered area below 0 is an error, not a density
fails "density, coverage: an area below 0" "covered area '-49.0000' of MET2 3 4 is not a number >= 0" \
    [dens {} [covmut [regsub -line {^MET2 3 4 .*$} [covtext 45] {MET2 3 4 -49.0000}]]]

# density_cov.rb itself (the real KLayout): a GDS of a few boxes on a 3 x 2 grid of 70 um over a
# 150 x 100 um box: drawn and fill MET1 merged (their overlap counted once), a box across four
# step cells, a FOM box cut by the grid's edge; every other layer absent (SRC 0)
set rgen [file join $work covgen.rb]
spit $rgen {ly = RBA::Layout.new
ly.dbu = 0.001
t = ly.create_cell("t")
m1 = ly.layer(68, 20); m1f = ly.layer(36, 28); fom = ly.layer(65, 20)
t.shapes(m1).insert(RBA::Box.new(0, 0, 10000, 10000))
t.shapes(m1f).insert(RBA::Box.new(5000, 5000, 15000, 15000))
t.shapes(m1).insert(RBA::Box.new(60000, 60000, 80000, 90000))
t.shapes(fom).insert(RBA::Box.new(140000, 90000, 160000, 110000))
ly.write($out)
}
set rgds [file join $work cov_t.gds]; set rcov [file join $work cov_t.txt]
lassign [exec_rc $real(klayout) -b -r $rgen -rd out=$rgds] c o
lassign [exec_rc $real(klayout) -b -r [file join $::ROOT flow density_cov.rb] -rd gds=$rgds -rd top=t -rd step=70 -rd "box=0 0 150 100" -rd out=$rcov] c o
set got [expr {[file exists $rcov] ? [lsearch -all -inline -not [split [string trim [slurp $rcov]] \n] {* 0.0000}] : {}}]
set want {{GRID 3 2 70.0 0.0 0.0 150.0 100.0} {SRC FOM 1} {FOM 2 1 100.0000} {SRC POLY 0} {SRC LI1 0} {SRC MET1 2}
          {MET1 0 0 275.0000} {MET1 1 0 100.0000} {MET1 0 1 200.0000} {MET1 1 1 200.0000} {SRC MET2 0} {SRC MET3 0}
          {SRC MET4 0} {SRC MET5 0} END}
check "density_cov.rb (real KLayout): coverage per step cell of merged, split and clipped boxes" \
    [expr {$c == 0 && [join $got \n] eq [join $want \n]}] "exit $c: $o\ngot (cells not 0):\n[join $got \n]"

# ================================================================ fill DRC (flow/fill_drc.tcl)
# the fill of the good density run above (build/density/lg_big: fill.txt and four step GDS)
lassign [dens {}] c o
check "fill DRC: the stand-in fill of lg_big is in place" [expr {$c == 0 && [file exists [file join $::BUILD density lg_big fill.txt]]}] "exit $c: $o"
set ddir [file join $::BUILD density lg_big]
proc filldrc {pairs {outside 0}} {
    set t ""
    foreach s $::steps { foreach how {alone with_cell} {
        set k [expr {[dict exists $pairs $s,$how] ? [dict get $pairs $s,$how] : 0}]
        append t "FILLDRC $s $how $k\n"
        if {$k > 0} { append t "FILLRULE $s $how [expr {2 * $k}] Metal2 spacing < 0.14um (met2.2)\n" }
    } }
    if {$outside ne "-"} { append t "FILLOUTSIDE $outside\n" }
    return "${t}MAGIC_SCRIPT_DONE\n"
}
set fgood [filldrc {}]
proc fdrc {text {envs {}}} { stand [concat [list LG_MAGIC_OUT=[canned $text]] $envs] fill_drc.tcl lg_big lg_big }
passes "fill DRC, stand-in Magic: 4 steps clean" {fill_drc_errors 0 fill_steps 4} [fdrc $fgood]
passes "fill DRC, stand-in Magic: 3 errors in fill_1_0 with the cell" {fill_drc_errors 3 fill_steps 4} [fdrc [filldrc {fill_1_0,with_cell 3}]]
# ---------------------------------------------------------------- fill DRC over steps and passes
# One error (the limit is 0) in one step and one pass while every other count is 0: the first,
# a middle and the last step of fill.txt, alone and with the cell: fill_drc_errors 1; counts in two
# steps sum (2 + 3 = 5: not the largest, not the last); a count below 0 is an error.
foreach s {fill_0_0 fill_0_1 fill_1_1} {
    foreach how {alone with_cell} {
        passes "fill DRC over steps: 1 error in $s $how, the rest clean" {fill_drc_errors 1 fill_steps 4} [fdrc [filldrc [list $s,$how 1]]]
    }
}
passes "fill DRC over steps: 2 in fill_0_0 alone and 3 in fill_1_0 with the cell sum to 5" {fill_drc_errors 5 fill_steps 4} \
    [fdrc [filldrc {fill_0_0,alone 2 fill_1_0,with_cell 3}]]
fails "fill DRC over steps: a count below 0" "fill DRC line not understood: 'FILLDRC fill_1_0 alone -1'" \
    [fdrc [regsub -line {^FILLDRC fill_1_0 alone 0$} $fgood {FILLDRC fill_1_0 alone -1}]]
fails "fill DRC over steps: a rule with boxes below 0" "fill DRC line not understood: 'FILLRULE fill_0_1 with_cell -2" \
    [fdrc [string map {"FILLRULE fill_0_1 with_cell 2" "FILLRULE fill_0_1 with_cell -2"} [filldrc {fill_0_1,with_cell 1}]]]
foreach {name text cause} [list \
    "a step's with_cell count missing"       [regsub -line {^FILLDRC fill_1_1 with_cell 0\n} $fgood {}]       "no with_cell count for step fill_1_1" \
    "a step's alone count missing"           [regsub -line {^FILLDRC fill_0_1 alone 0\n} $fgood {}]            "no alone count for step fill_0_1" \
    "an empty count"                         [regsub -line {^FILLDRC fill_0_1 alone 0$} $fgood {FILLDRC fill_0_1 alone}] "fill DRC line not understood" \
    "a count repeated"                       [regsub -line {^(FILLDRC fill_0_1 alone 0)$} $fgood "\\1\n\\1"] "counted step fill_0_1 alone twice" \
    "a token added"                          [regsub -line {^FILLDRC fill_0_1 alone 0$} $fgood {FILLDRC fill_0_1 alone 0 0}] "fill DRC line not understood" \
    "a count with no rule"                   [regsub -line {^FILLDRC fill_0_1 with_cell 0$} $fgood {FILLDRC fill_0_1 with_cell 2}] "2 DRC errors counted but no rule listed" \
    "a rule with a count of 0"               [regsub -line {^(FILLDRC fill_0_1 with_cell 0)$} $fgood "\\1\nFILLRULE fill_0_1 with_cell 2 Metal2 spacing < 0.14um (met2.2)"] "DRC count 0 but 1 rule(s) listed with 2 box(es)" \
    "a step not in fill.txt"                 "FILLDRC fill_9_9 alone 0\n$fgood"                                    "does not list" \
    "an Error line (a fill GDS not read)"    "Error while reading cell \"fill_1_1\" (byte position 20000): Unexpected EOF.\n$fgood" "Error while reading cell" \
    "'Cannot open' a fill GDS"               "Cannot open fill_1_1.gds.gds, fill_1_1.gds.strm or fill_1_1.gds to read GDS-II stream input.\n$fgood" "Cannot open" \
    "no end marker"                          [string map {MAGIC_SCRIPT_DONE {}} $fgood]                            "magic did not finish" \
    "no FILLOUTSIDE line"                    [filldrc {} -]                                                        "no FILLOUTSIDE line" \
    "two FILLOUTSIDE lines"                  "FILLOUTSIDE 0\n$fgood"                                               "two FILLOUTSIDE lines" \
    "an empty FILLOUTSIDE count"             [filldrc {} {}]                                                       "fill DRC line not understood: 'FILLOUTSIDE '" \
    "1 error tile of the filled cell outside every step" [filldrc {} 1]                                            "1 error tile(s) of lg_big_filled overlap no step" \
] {
    fails "fill DRC, stand-in Magic: $name" $cause [fdrc $text]
}
fails "fill DRC, stand-in Magic crashes (SIGSEGV)" "magic" [fdrc $fgood [list LG_MAGIC_SIGNAL=SEGV]]
fails "fill DRC, stand-in Magic exits 1" "magic exited with code 1" [fdrc $fgood [list LG_MAGIC_EXIT=1]]
# the fill itself
set man [expr {[file exists [file join $ddir fill.txt]] ? [slurp [file join $ddir fill.txt]] : {}}]
file rename [file join $ddir fill_1_1.gds] [file join $work fill_1_1.gds]
fails "fill DRC, a step's GDS deleted" "fill_1_1.gds listed in" [fdrc $fgood]
spit [file join $ddir fill_1_1.gds] ""
fails "fill DRC, a step's GDS empty" "missing or empty" [fdrc $fgood]
file rename -force [file join $work fill_1_1.gds] [file join $ddir fill_1_1.gds]
spit [file join $ddir fill_2_2.gds] "stale\n"
fails "fill DRC, a fill GDS fill.txt does not list" "is not a step of" [fdrc $fgood]
file delete [file join $ddir fill_2_2.gds]
spit [file join $ddir fill.txt] [regsub -line {^STEP fill_1_1 .*\n} $man {}]
fails "fill DRC, fill.txt without a step" "lists 3 steps, its STEPS line 4" [fdrc $fgood]
spit [file join $ddir fill.txt] [regsub -line {^(STEP fill_1_1 .*)$} $man "\\1\n\\1"]
fails "fill DRC, fill.txt with a step repeated" "lists step fill_1_1 twice" [fdrc $fgood]
spit [file join $ddir fill.txt] "$man garbage\n"
fails "fill DRC, fill.txt with a line added" "line not understood" [fdrc $fgood]
file delete [file join $ddir fill.txt]
fails "fill DRC, fill.txt missing" "no fill.txt" [fdrc $fgood]
spit [file join $ddir fill.txt] $man
file mtime [file join $lbig lg_big.mag] [expr {[clock seconds] + 100}]
fails "fill DRC, the layout newer than the fill (stale)" "older than the layout" [fdrc $fgood]
file mtime [file join $lbig lg_big.mag] [expr {[clock seconds] - 100}]
passes "fill DRC, the fill restored" {fill_drc_errors 0 fill_steps 4} [fdrc $fgood]


# ================================================================ LVS: the per-device pass, port order, the mark of a layout fault
# flow/lvs.tcl's second netgen pass (merging off, against spice::per_device's reference), its port
# order check (lf_subckt_ports), the report forms those bring (real reports kept in
# tests/cases/layout_gates/: lvs_dev_*_isink.out from isink's per-device pass, clean and with the
# fault isink_ref_finger; lvs_swap_sram8x8_array.out from the merged pass of sram_ref_swap), and
# the fault planter's mark on a .mag (flow/plant_faults.tcl mark_mag_at), which must change no
# extraction, DRC or LVS.
proc verdict_sym {rep top pins symok} {
    global work
    set f [file join $work report_sym.out]; spit $f $rep
    exec_rc tclsh << "source [list [file join $::ROOT flow layout_lib.tcl]]
        set fh \[open [list $f]\]; set t \[read \$fh\]; close \$fh
        if {\[catch {lf_lvs_verdict \$t [list $top] [list $pins] $symok} v\]} { die \$v }
        puts \"match \[dict get \$v match\] pin \[dict get \$v pin_match\] perr \[dict get \$v property_errors\]\""
}
set apins {}
foreach p {wwl rwl wbl wblb rbl} { for {set i 0} {$i < 8} {incr i} { lappend apins $p$i } }
lappend apins vdd vss
set devok [slurp [file join $cases lvs_dev_match_isink.out]]
foreach {name rep top pins symok want} [list \
    "per-device pass, clean isink: 13 symmetries resolved, Circuits match uniquely" $devok isink $ipins 1 {match 1 pin 1 perr 0} \
    "per-device pass, one XCR finger W 2.03 of 8: symmetries with property errors" [slurp [file join $cases lvs_dev_finger_isink.out]] isink $ipins 1 {match 0 pin 1 perr 1} \
    "merged pass, bitcell rwl/rbl swapped: Networks match locally but not globally, do not match twice" [slurp [file join $cases lvs_swap_sram8x8_array.out]] sram8x8_array $apins 0 {match 0 pin 0 perr 0} \
] {
    lassign [verdict_sym $rep $top $pins $symok] c o
    check "LVS verdict, $name: $want" [expr {$c == 0 && $o eq $want}] "exit $c: $o"
}
foreach {name rep top pins symok cause} [list \
    "merged pass (symmetries not taken): the clean per-device report" $devok isink $ipins 0 "contradicts itself" \
    "per-device pass, 'Networks match locally but not globally' after the symmetries" \
        [regsub -line {^(Netlists match with 13 symmetries\.)$} $devok "\\1\n   Networks match locally but not globally."] isink $ipins 1 "contradicts itself" \
    "'do not match' twice without 'match locally but not globally'" \
        [regsub -all -line {^   Networks match locally but not globally\.$} [slurp [file join $cases lvs_swap_sram8x8_array.out]] {}] sram8x8_array $apins 0 "2 result lines for the top cell" \
] {
    lassign [verdict_sym $rep $top $pins $symok] c o
    check "LVS verdict, $name: an error" [expr {$c != 0 && [string match "*ERROR: *$cause*" $o]}] "exit $c: $o"
}

# spice::per_device (flow/spice_lib.tcl) on small decks: the reference devices written as the
# layout draws them.  A child tclsh reads deck REF, flattens TOP and prints the per-device text
# against layout netlist LAY.
proc perdev {ref lay top} {
    global work
    set rf [file join $work pd_ref.spice]; spit $rf $ref
    set lf [file join $work pd_lay.spice]; spit $lf $lay
    exec_rc tclsh << "source [list [file join $::ROOT flow spice_lib.tcl]]
        if {\[catch {
            spice::read_deck [list $rf]
            set flat \[spice::flatten [list $top]\]
            set fh \[open [list $lf]\]; set l \[read \$fh\]; close \$fh
            puts \[spice::per_device \$flat \$l [list $top]\]
        } e\]} { puts \"ERROR: \$e\"; exit 2 }"
}
# the device lines of a netlist as sorted "name nodes.. model w l" (sizes as numbers)
proc devs {text} {
    set out {}
    foreach l [split $text \n] {
        if {![regexp {^X} $l]} continue
        set w {}; set len {}
        regexp -nocase {\mw=(\S+)} $l -> w
        regexp -nocase {\ml=(\S+)} $l -> len
        set toks [lmap t [regexp -all -inline {\S+} $l] { expr {[string first = $t] >= 0 ? [continue] : $t} }]
        lappend out [concat $toks [expr {$w eq {} ? {-} : $w + 0}] [expr {$len + 0}]]
    }
    lsort $out
}
set n8 sky130_fd_pr__nfet_01v8; set rx sky130_fd_pr__res_xhigh_po_0p35
set pref ".subckt top a b vss\nXg a b vss vss $n8 W=2 L=1 m=3\nXw a vss vss vss $n8 W=12 L=0.15\nXr a b vss $rx L=60\nXs b vss vss $rx L=20\n.ends top\n"
set play ".subckt top a b vss\nX0 a b vss vss $n8 w=2 l=1\nX1 a b vss vss $n8 w=2 l=1\nX2 b a vss vss $n8 w=2 l=1\nX3 a vss vss vss $n8 w=6 l=0.15\nX4 vss a vss vss $n8 w=6 l=0.15\nX5 a n1 vss $rx l=20\nX6 n1 n2 vss $rx l=20\nX7 n2 b vss $rx l=20\nX8 b vss vss $rx l=20\n.ends\n"
lassign [perdev $pref $play top] c o
set want [lsort [list \
    [list Xxg.m1 a b vss vss $n8 2 1] [list Xxg.m2 a b vss vss $n8 2 1] [list Xxg.m3 a b vss vss $n8 2 1] \
    [list Xxw.f1 a vss vss vss $n8 6 0.15] [list Xxw.f2 a vss vss vss $n8 6 0.15] \
    [list Xxr.s1 a Xxr.s1 vss $rx - 20] [list Xxr.s2 Xxr.s1 Xxr.s2 vss $rx - 20] [list Xxr.s3 Xxr.s2 b vss $rx - 20] [list Xxs b vss vss $rx - 20]]]
check "per-device reference: m=3 as 3 devices, W 12 as the layout's 2 fingers of 6, L 60 as its chain of 3 segments of 20, L 20 whole" \
    [expr {$c == 0 && [devs $o] eq $want}] "exit $c: [devs $o]\nwant $want"
# one finger of the three 1.5 % wide: kept whole at its own size (the pass holds it to the layout's 2)
lassign [perdev [string map {"W=2 L=1 m=3" "W=2 L=1 m=2\nXg_f1 a b vss vss sky130_fd_pr__nfet_01v8 W=2.03 L=1"} $pref] $play top] c o
check "per-device reference: a finger of W 2.03 beside two of W 2 stays one device of W 2.03" \
    [expr {$c == 0 && [lsearch [devs $o] [list Xxg_f1 a b vss vss $n8 2.03 1]] >= 0 && [llength [lsearch -all [devs $o] {Xxg.m*}]] == 2}] "exit $c: [devs $o]"
# the scope: the same size drawn whole in one place and cut in another (the tile's 340 um resistors,
# whole in the dividers, 17 x 20 in the regulator): each device cut as the layout cell of its own
# subcircuit draws it, not by the first fit over the whole top
set sref ".subckt top a b c vss\nXq b c vss reg\nXp a b vss $rx L=340\n.ends top\n.subckt reg x y vss\nXr x y vss $rx L=340\n.ends reg\n"
set slay ".subckt reg x y vss\n[join [lmap i {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17} {string cat "X$i n[expr {$i - 1}] n$i vss $rx l=20"}] \n]\n.ends\n.subckt top a b c vss\nX0 a b vss $rx l=340\nXR b c vss reg\n.ends\n"
set slay [string map {"X1 n0 " "X1 x " "X17 n16 n17 " "X17 n16 y "} $slay]
lassign [perdev $sref $slay top] c o
check "per-device reference: top's L 340 kept whole, the regulator cell's L 340 cut into its 17 segments of 20" \
    [expr {$c == 0 && [lsearch [devs $o] [list Xxp a b vss $rx - 340]] >= 0 && [llength [lsearch -all -regexp [devs $o] {^Xxq\.xr\.s\d+ .* 20$}]] == 17}] "exit $c: [devs $o]"
# a layout cell of the same name drawn with other sizes (another block's cell of that name) is no
# scope: the layout's 'reg' holds one resistor of 170 (taken as the scope, it would cut the
# regulator's L 340 into 2 x 170); the device is cut against the top's sizes, first in netlist order
set olay ".subckt reg x y vss\nX1 x y vss $rx l=170\n.ends\n.subckt top a b c vss\nX0 a b vss $rx l=340\n[join [lmap i {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17} {string cat "XS$i s[expr {$i - 1}] s$i vss $rx l=20"}] \n]\nXR b c vss reg\n.ends\n"
lassign [perdev $sref $olay top] c o
check "per-device reference: a layout cell 'reg' with other totals is not the device's scope (cut against the top's sizes)" \
    [expr {$c == 0 && [lsearch [devs $o] [list Xxq.xr b c vss $rx - 340]] >= 0 && [llength [lsearch -all -regexp [devs $o] {^Xxp\.s\d+ .* 20$}]] == 17}] "exit $c: [devs $o]"
lassign [perdev [string map {"m=3" "m=2.5"} $pref] $play top] c o
check "per-device reference: m=2.5 (not a whole count) is an error" [expr {$c != 0 && [string match "*not a whole count*" $o]}] "exit $c: $o"
lassign [perdev $pref [string map {".subckt top " ".subckt other "} $play] top] c o
check "per-device reference: an extracted netlist without the cell is an error" [expr {$c != 0 && [string match "*defines no .subckt top*" $o]}] "exit $c: $o"

# lf_subckt_ports: the extracted cell's ports in order
lassign [exec_rc tclsh << "source [list [file join $::ROOT flow layout_lib.tcl]]
    puts \[lf_subckt_ports \".subckt sub q\\n.ends\\n.subckt ft_div A b\\n+ m vss par=1\\n.ends\" ft_div\]
    puts \[llength \[lf_subckt_ports \".subckt other a\" ft_div\]\]"] c o
check "lf_subckt_ports: continuation joined, lower case, NAME=VALUE dropped; none for a cell not defined" [expr {$c == 0 && $o eq "a b m vss\n0"}] "exit $c: $o"

# end to end on ft_div (real Magic and netgen): both passes and the port order
passes "LVS of ft_div: per-device pass and port order" {lvs_match 1 lvs_device_match 1 lvs_device_property_errors 0 lvs_port_order 1} [flow {} lvs.tcl lg_div ft_div $ref]
set refo [file join $work ft_div_order.spice]
spit $refo [regsub {\.subckt ft_div a b m vss} [slurp $ref] {.subckt ft_div b a m vss}]
passes "LVS of ft_div against a reference with its ports in another order: pins by name, order held" {lvs_match 0 lvs_pin_match 1 lvs_device_match 1 lvs_port_order 0} [flow {} lvs.tcl lg_div ft_div $refo]
fails "LVS takes no option to loosen the port order" "unknown option -port_order" [flow {} lvs.tcl lg_div ft_div $refo -port_order report]
# the per-device pass cannot judge: each way fails the run (stand-in netgen, that pass only)
foreach {post cause} {
    exit3     "netgen exited with code 3 (lvs_dev pass"
    kill      "(lvs_dev pass"
    noreport  "netgen wrote no report (lvs_dev pass"
    nodone    "no 'LVS Done.' (lvs_dev pass"
    errorline "(lvs_dev pass"
    truncate  "lvs_dev.out)"
} {
    fails "LVS, stand-in netgen: per-device pass, then $post" $cause [stand [concat $ng [list LG_NETGEN_PASS=dev LG_NETGEN_POST=$post]] lvs.tcl lg_div ft_div $ref]
}
passes "LVS, stand-in netgen: per-device pass with final 'Netlists match uniquely with property errors.'" \
    {lvs_match 0 lvs_property_errors 0 lvs_device_match 0 lvs_device_property_errors 1} [stand [concat $ng [list LG_NETGEN_PASS=dev LG_NETGEN_POST=propfinal]] lvs.tcl lg_div ft_div $ref]
passes "LVS, stand-in netgen: merged pass with property errors, per-device pass clean" \
    {lvs_match 0 lvs_property_errors 1 lvs_device_match 1 lvs_device_property_errors 0} [stand [concat $ng [list LG_NETGEN_PASS=kit LG_NETGEN_POST=propfinal]] lvs.tcl lg_div ft_div $ref]

# ================================================================ LVS: the per-device pass compared every device alone
# flow/lvs.tcl's per-device pass can merge quietly: netgen takes a merging word it does not know
# ('nope') without a word and leaves merging as the kit set it, and takes an abbreviation
# ('disabl') by prefix; the setup prints nothing either way (isink with 'nope': 22 devices in the
# per-device report against the layout's 138, a planted finger fault matched).  Held, each on its
# own: (1) the words lvs.tcl writes (lf_merge_words: netgen's words that turn merging off, whole);
# (2) the report's device count of the top cell (lf_lvs_devices) against the extraction's through
# its hierarchy and ref_dev.spice's (lf_spice_devices); (3) what netgen holds after the setup, from
# the lines the setup prints (lf_merge_held).  First the parsers in a child tclsh, then end to end
# with the real Magic and netgen: ft_div, and lg_ser (ft_div.mag with m no port: XR1 and XR2 in
# series through an inner node, which netgen merges unless told not to), a copy of flow/ with
# lvs.tcl's words changed, and the stand-in netgen (the setup changed under the flow, its report
# or its output garbled).
# a child tclsh runs SCRIPT with flow/layout_lib.tcl sourced and TEXT in $t: prints the result or
# exits with "ERROR: " and the error
proc lib {text script} {
    global work
    set f [file join $work lib_in.txt]; spit $f $text
    exec_rc tclsh << "source [list [file join $::ROOT flow layout_lib.tcl]]
        set fh \[open [list $f]\]; set t \[read \$fh\]; close \$fh
        if {\[catch {$script} r\]} { die \$r }
        puts \$r"
}
# a parser case that must fail: non-zero exit, "ERROR: " with the cause (glob)
proc liberr {name res cause} {
    lassign $res c o
    check "$name: an error ($cause)" [expr {$c != 0 && [string match "*ERROR: *$cause*" $o]}] "exit $c: $o"
}
# (1) the words: netgen's five words that turn merging off pass, in either order
foreach w {{series disable parallel disable} {parallel disable series disable} {series off parallel no}
           {series false parallel prohibit}} {
    lassign [lib {} "lf_merge_words [list $w]"] c o
    check "merging words '$w': netgen's words that turn merging off" [expr {$c == 0}] "exit $c: $o"
}
foreach {w cause} {
    {series nope parallel disable}      "'nope' in 'property <class> series nope' is not one of netgen's words"
    {series disable parallel nope}      "'nope' in 'property <class> parallel nope' is not one of netgen's words"
    {series nope parallel nope}         "'nope' in 'property <class> series nope'"
    {series disabl parallel disable}    "'disabl' in 'property <class> series disabl' abbreviates netgen's word 'disable'"
    {series disable parallel disabl}    "'disabl' in 'property <class> parallel disabl' abbreviates netgen's word 'disable'"
    {series d parallel disable}         "abbreviates netgen's word 'disable'"
    {series disable parallel prohib}    "abbreviates netgen's word 'prohibit'"
    {series Disable parallel disable}   "'Disable' in 'property <class> series Disable' is not one of"
    {series none parallel disable}      "'none' in 'property <class> series none' is not one of"
    {series o parallel disable}         "'o' in 'property <class> series o' is not one of"
    {series {} parallel disable}        "'' in 'property <class> series ' is not one of"
    {series enable parallel disable}    "'property <class> series enable' turns series merging on"
    {series disable parallel yes}       "'property <class> parallel yes' turns parallel merging on"
    {series disable}                    "must be 'series WORD parallel WORD'"
    {series disable series disable}     "must be 'series WORD parallel WORD'"
    {series disable parallel}           "must be 'series WORD parallel WORD'"
    {series disable parallel disable l add} "must be 'series WORD parallel WORD'"
} {
    liberr "merging words '$w'" [lib {} "lf_merge_words [list $w]"] $cause
}
# (2) the extraction's devices through its hierarchy: a cell called twice counts twice (ft_div's one
# resistor cell, called by XR1 and XR2: 2), continuation lines, names in any case
set p8 sky130_fd_pr__pfet_01v8; set mim sky130_fd_pr__cap_mim_m3_1
set hnet "* hierarchy\n.subckt sw a b\nX0 a b a b $n8 w=1 l=0.15\nX1 a b a b $p8 w=1 l=0.15\n.ends\n.subckt cap a b\nX0 a b $mim l=10 w=10\n.ends\n.subckt stage a b\nXS a b sw\nXC1 a b cap\nXC2 a b CAP\n.ends\n.subckt TOP a b\nXA a b stage\nXB a\n+ b stage\nX2 a b vss [string toupper $rx] l=5\n.ends\n.end\n"
lassign [lib $hnet {set d [lf_spice_devices $t top]; list [dict get $d count] [dict get $d models]}] c o
check "device count of a hierarchy: top 2 stages of (sw 2 + 2 caps) + 1 resistor = 9, its four kit models" \
    [expr {$c == 0 && $o eq [list 9 [lsort [list $mim $n8 $p8 $rx]]]}] "exit $c: $o"
foreach {name net cause} [list \
    "a .subckt not closed"              [regsub {\.ends\n\.end\n$} $hnet {}]                        "not closed by .ends" \
    "a .ends outside a .subckt"         "$hnet.ends\n"                                                 ".ends outside a .subckt" \
    "a .subckt inside another"          [string map {".subckt cap a b\n" ".subckt x q\n.subckt cap a b\n"} $hnet] "inside .subckt x" \
    "a .subckt defined twice"           "$hnet.subckt sw a b\n.ends\n"                                 ".subckt sw defined twice" \
    "a call of an unknown cell"         [string map {"XC2 a b CAP" "XC2 a b capx"} $hnet]              "calls capx, neither a .subckt" \
    "an R element line"                 [string map {"XS a b sw" "R1 a b 1k"} $hnet]                   "element line not understood" \
    "a dot card other than .subckt, .ends, .end" [string map {"* hierarchy" ".include x.spice"} $hnet] "card not understood" \
    "a device line outside any .subckt" "X9 a b stage\n$hnet"                                          "outside any .subckt" \
    "a cell that calls itself"          [string map {"XS a b sw" "XS a b stage"} $hnet]                "calls itself" \
    "a call without a cell"             [string map {"XS a b sw" "XS"} $hnet]                          "without nodes and a cell" \
    "no .subckt of the top cell"        [string map {".subckt TOP" ".subckt other"} $hnet]             "no .subckt top" \
] {
    liberr "device count of a netlist, $name" [lib $net {lf_spice_devices $t top}] $cause
}
# the report's device counts of the top cell: real reports (per-device isink: 138 on both sides;
# cp4_lvs_short's merged report, the counts marked **Mismatch**: 4 and 6)
lassign [lib $devok {lf_lvs_devices $t isink}] c o
check "report device count, per-device isink: 138 138" [expr {$c == 0 && $o eq "138 138"}] "exit $c: $o"
set shortrep [slurp [file join $cases lvs_short_cp_stage.out]]
lassign [lib $shortrep {lf_lvs_devices $t cp_stage}] c o
check "report device count, cp_stage with a bridge (**Mismatch**): 4 6" [expr {$c == 0 && $o eq "4 6"}] "exit $c: $o"
set cre {^Number of devices: 138 +\|Number of devices: 138 +$}
foreach {name rep top cause} [list \
    "the count row deleted"                   [regsub -line {^Number of devices: 138 +\|Number of devices: 138 +\n} $devok {}] isink "0 'Number of devices' rows" \
    "the count row twice"                     [regsub -line $cre $devok "&\n&"]                             isink "2 'Number of devices' rows" \
    "a count not a number (138x)"             [regsub -line $cre $devok "Number of devices: 138x |Number of devices: 138"] isink "device count row not understood" \
    "the reference's count emptied"           [regsub -line $cre $devok "Number of devices: 138 |Number of devices: "] isink "device count row not understood" \
    "the row's second half deleted"           [regsub -line $cre $devok "Number of devices: 138"]           isink "garbled at 'Number of devices: 138'" \
    "the summary's closing rule deleted"      [regsub -line {^(Number of nets: 36 +\|Number of nets: 36 +)\n-+$} $devok {\1}] isink "garbled at" \
    "no summary (every 'Subcircuit summary:' renamed)" [string map {"Subcircuit summary:" "Subcircuit list:"} $devok] isink "no 'Subcircuit summary:'" \
    "the last summary of another cell"        $devok                                                        cp_stage "is not of the top cell cp_stage" \
    "the summary's header rule garbled"       [regsub -line {^(Circuit 1: isink +\|Circuit 2: isink +\n)-+\|-+$} $devok {\1=====|=====}] isink "garbled at '=====|====='" \
    "the summary cut short (report truncated)" [string range $devok 0 [expr {[string first "Number of devices: 138" $devok] - 1}]] isink "does not end" \
] {
    liberr "report device count, $name" [lib $rep "lf_lvs_devices \$t $top"] $cause
}
# (3) what netgen holds after the setup: one line per class and circuit
proc held {k c s p hs hp} { return "LVS_DEV_SETUP circuit$k $c series $s parallel $p: holds series $hs parallel $hp" }
set dm {series disable parallel disable}
set hlog "Reading setup file x\n[held 1 $n8 disable disable 0 0]\n[held 1 ${rx}_abc disable disable 0 0]\n[held 1 $rx disable disable 0 0]\n[held 2 $n8 disable disable 0 0]\n[held 2 $rx disable disable 0 0]\nLVS Done.\n"
lassign [lib $hlog "lf_merge_held \$t [list $dm] [list [list $n8 $rx]] [list [list $n8 $rx]]"] c o
check "setup held: merging off for every class of both circuits: 3 classes of circuit 1, 2 of circuit 2" [expr {$c == 0 && $o eq "3 2"}] "exit $c: $o"
foreach {name log need cause} [list \
    "series merging left on (circuit 1)"   [string map [list [held 1 $rx disable disable 0 0] [held 1 $rx disable disable 1 0]] $hlog] [list $n8 $rx] "did not turn series merging off for $rx (circuit 1)" \
    "parallel merging left on (circuit 2)" [string map [list [held 2 $n8 disable disable 0 0] [held 2 $n8 disable disable 0 1]] $hlog] [list $n8 $rx] "did not turn parallel merging off for $n8 (circuit 2)" \
    "a class of the reference with no line" [string map [list "[held 2 $rx disable disable 0 0]\n" {}] $hlog] [list $n8 $rx] "no per-device setup of $rx (circuit 2)" \
    "a model of the layout not among the classes set" $hlog [list $n8 $rx $p8] "no per-device setup of $p8 (circuit 1)" \
    "no line at all"                        "Reading setup file x\nLVS Done.\n" [list $n8] "no per-device setup of $n8 (circuit 1)" \
    "words other than the flow's"           [string map [list [held 1 $n8 disable disable 0 0] [held 1 $n8 nope disable 0 0]] $hlog] [list $n8] "with 'series nope parallel disable', not the flow's" \
    "a line garbled"                        [string map [list [held 1 $n8 disable disable 0 0] "[held 1 $n8 disable disable 0 0] x"] $hlog] [list $n8] "setup line not understood" \
    "a held state not 0 or 1"               [string map [list [held 1 $n8 disable disable 0 0] [held 1 $n8 disable disable 0 2]] $hlog] [list $n8] "setup line not understood" \
    "a line twice"                          "$hlog[held 1 $n8 disable disable 0 0]\n" [list $n8] "printed twice" \
] {
    liberr "setup held, $name" [lib $log "lf_merge_held \$t [list $dm] [list $need] [list $need]"] $cause
}

# end to end, real Magic and netgen: ft_div passes with 2 devices on both sides of the per-device
# report, every class of both circuits set off in netgen's log
restore_div
lassign [flow {} lvs.tcl lg_div ft_div $ref] c o
set nlog [slurp [file join $::BUILD lvs lg_div ft_div netgen_lvs_dev.log]]
check "LVS of ft_div: per-device report 2 devices = the extraction's 2 (ft_div's one resistor cell called twice), netgen's log shows each class set off" \
    [expr {$c == 0 && [regexp -line {^RESULT lvs_match 1$} $o] && [regexp -line {^RESULT lvs_devices_layout 2$} $o]
           && [string match "*lvs_dev: devices of ft_div: layout 2 in netgen's report, 2 in the extraction; reference 2 in netgen's report, 2 in ref_dev.spice*" $o]
           && [regexp -line "^LVS_DEV_SETUP circuit1 $rx series disable parallel disable: holds series 0 parallel 0$" $nlog]
           && [regexp -line "^LVS_DEV_SETUP circuit2 $rx series disable parallel disable: holds series 0 parallel 0$" $nlog]}] "exit $c: $o"
# lg_ser: m no port, the two resistors in series through it; the merged pass folds them into one
set lser [file join $::BUILD layout lg_ser]
file delete -force $lser; file mkdir $lser
foreach f [glob -directory $ldiv *.mag] { file copy $f $lser }
set sermag [string map [list "rlabel metal1 123 1899 173 1939 0 m\nport 3 nsew\n" "rlabel metal1 123 1899 173 1939 0 m\n"] $divmag]
check "lg_ser: ft_div.mag with m's port line taken out" [expr {$sermag ne $divmag}] "m's port line not found in ft_div.mag"
spit [file join $lser ft_div.mag] $sermag
spit [file join $lser cells.txt] "ft_div\n"
set refser [file join $work ft_ser.spice]
spit $refser ".subckt ft_div a b vss\nXR1 m a vss $rx L=5\nXR2 m b vss $rx L=5\n.ends ft_div\n"
lassign [flow {} lvs.tcl lg_ser ft_div $refser] c o
set serlvs [expr {[file exists [file join $::BUILD lvs lg_ser ft_div lvs.out]] ? [slurp [file join $::BUILD lvs lg_ser ft_div lvs.out]] : {}}]
check "LVS of lg_ser (control): match, the per-device pass 2 devices on both sides, the merged pass 1 (series merged)" \
    [expr {$c == 0 && [regexp -line {^RESULT lvs_match 1$} $o] && [regexp -line {^RESULT lvs_device_match 1$} $o] && [regexp -line {^RESULT lvs_devices_layout 2$} $o]
           && [string match "*lvs_dev: devices of ft_div: layout 2 in netgen's report, 2 in the extraction*" $o]
           && ![catch {lib $serlvs {lf_lvs_devices $t ft_div}} r] && [lindex $r 1] eq "1 1"}] "exit $c: $o; merged report's counts: $r"
# case 10: lvs.tcl's words changed (a copy of flow/ under $work/flowcopy, its layout ft_div): each
# is an ERROR naming the word; the copy unchanged passes (the copy is a working flow)
set fc [file join $work flowcopy]
file delete -force $fc; file mkdir [file join $fc flow] [file join $fc build layout]
foreach f [glob -directory [file join $::ROOT flow] *.tcl] { file copy $f [file join $fc flow] }
file copy $ldiv [file join $fc build layout lg_div]
set lvssrc [slurp [file join $::ROOT flow lvs.tcl]]
set wfind "set devmerge {series disable parallel disable}\n"
set wi [string first $wfind $lvssrc]
check "flow/lvs.tcl sets its merging words once: '[string trim $wfind]'" [expr {$wi >= 0 && [string first $wfind $lvssrc [expr {$wi + 1}]] < 0}] "not found once in flow/lvs.tcl"
lassign [exec_rc tclsh [file join $fc flow lvs.tcl] lg_div ft_div $ref] c o
passes "LVS of ft_div, flow/ copied unchanged (control)" {lvs_match 1 lvs_device_match 1 lvs_devices_layout 2} [list $c $o]
foreach {w cause} {
    {series nope parallel disable}   "'nope' in 'property <class> series nope' is not one of netgen's words"
    {series disable parallel nope}   "'nope' in 'property <class> parallel nope' is not one of netgen's words"
    {series nope parallel nope}      "'nope' in 'property <class> series nope' is not one of netgen's words"
    {series disabl parallel disable} "'disabl' in 'property <class> series disabl' abbreviates netgen's word 'disable'"
    {series disable parallel disabl} "'disabl' in 'property <class> parallel disabl' abbreviates netgen's word 'disable'"
} {
    spit [file join $fc flow lvs.tcl] [string map [list $wfind "set devmerge {$w}\n"] $lvssrc]
    fails "LVS of ft_div, lvs.tcl's words made '$w'" $cause [exec_rc tclsh [file join $fc flow lvs.tcl] lg_div ft_div $ref]
}
file delete -force $fc
# the setup changed under the flow (stand-in netgen: the real netgen given a copy of setup_dev.tcl
# with the word of the command line changed, the printed words left as the flow's).  lg_ser with
# series 'nope': netgen merges the two resistors and the report matches with 1 device against the
# extraction's 2: the count (case 10, a per-device count short of the layout's).  ft_div, nothing
# to merge: the count holds and netgen's readback shows merging on.  'disabl': netgen takes it
# by prefix (merging off, the run passes): the flow refuses it only in the words it writes.
set srs {^(\s*property "-circuit\$k \$c" series) disable$}
set srp {^(\s*property "-circuit\$k \$c" parallel) disable$}
fails "LVS of lg_ser, netgen given 'series nope' (real netgen merges: 1 device)" \
    "per-device pass of ft_div: netgen's report counts 1 layout devices, the extraction 2" \
    [stand [concat $ng [list LG_NETGEN_PASS=dev LG_NETGEN_SETUP_RE=$srs {LG_NETGEN_SETUP_SUB=\1 nope}]] lvs.tcl lg_ser ft_div $refser]
fails "LVS of lg_ser, netgen given 'parallel nope' (nothing in parallel: 2 devices; readback)" \
    "did not turn parallel merging off for $rx (circuit 1): after 'property -circuit1 $rx parallel disable' it holds parallel 1" \
    [stand [concat $ng [list LG_NETGEN_PASS=dev LG_NETGEN_SETUP_RE=$srp {LG_NETGEN_SETUP_SUB=\1 nope}]] lvs.tcl lg_ser ft_div $refser]
fails "LVS of ft_div, netgen given 'series nope' (nothing to merge; readback)" \
    "did not turn series merging off for $rx (circuit 1)" \
    [stand [concat $ng [list LG_NETGEN_PASS=dev LG_NETGEN_SETUP_RE=$srs {LG_NETGEN_SETUP_SUB=\1 nope}]] lvs.tcl lg_div ft_div $ref]
fails "LVS of ft_div, netgen given 'parallel nope' (nothing to merge; readback)" \
    "did not turn parallel merging off for $rx (circuit 1)" \
    [stand [concat $ng [list LG_NETGEN_PASS=dev LG_NETGEN_SETUP_RE=$srp {LG_NETGEN_SETUP_SUB=\1 nope}]] lvs.tcl lg_div ft_div $ref]
passes "LVS of lg_ser, netgen given 'series disabl' (netgen's prefix: merging off)" {lvs_match 1 lvs_device_match 1 lvs_devices_layout 2} \
    [stand [concat $ng [list LG_NETGEN_PASS=dev LG_NETGEN_SETUP_RE=$srs {LG_NETGEN_SETUP_SUB=\1 disabl}]] lvs.tcl lg_ser ft_div $refser]
# the per-device report or netgen's output garbled (stand-in netgen after the real run, that pass only)
foreach {post cause} {
    countshort    "per-device pass of ft_div: netgen's report counts 1 layout devices, the extraction 2"
    countrefshort "per-device pass of ft_div: netgen's report counts 1 reference devices, ref_dev.spice 2"
    countgarble   "device count row not understood"
    countgone     "0 'Number of devices' rows"
    countdup      "2 'Number of devices' rows"
    nosummary     "no 'Subcircuit summary:'"
    setupgone     "no per-device setup of sky130_fd_pr__res_xhigh_po_0p35 (circuit 1)"
    setupgarble   "per-device setup line not understood"
    setupon       "did not turn series merging off"
} {
    fails "LVS of ft_div, stand-in netgen: per-device pass, then $post" $cause [stand [concat $ng [list LG_NETGEN_PASS=dev LG_NETGEN_POST=$post]] lvs.tcl lg_div ft_div $ref]
}
# through the bench runner: a count short of the layout's is the run's ERROR, no lvs_match figure
set env(FLOW_BENCH_TABLES) [file join $cases benches.tsv]
set rf [file join $::BUILD results lg_lvs na.res]
lassign [exec_rc env PATH=$::standin LG_MAGIC_REAL=$real(magic) LG_NETGEN_REAL=$real(netgen) LG_NETGEN_PASS=dev LG_NETGEN_POST=countshort \
    tclsh [file join $::ROOT flow run_bench.tcl] lg_lvs -] c o
set r [expr {[file exists $rf] ? [slurp $rf] : {}}]
check "run_bench lg_lvs, per-device count 1 against the extraction's 2: result ERROR naming ft_div and both counts, no lvs_match" \
    [expr {$c != 0 && [string match "ERROR *per-device pass of ft_div: netgen's report counts 1 layout devices, the extraction 2*" $r] && ![regexp -line {^lvs_match } $r]}] "exit $c, result '$r': $o"
lassign [exec_rc tclsh [file join $::ROOT flow run_bench.tcl] lg_lvs -] c o
set r [expr {[file exists $rf] ? [slurp $rf] : {}}]
check "run_bench lg_lvs on ft_div: lvs_match 1, lvs_devices_layout 2" [expr {$c == 0 && [regexp -line {^lvs_match 1$} $r] && [regexp -line {^lvs_devices_layout 2$} $r]}] "exit $c, result '$r': $o"
unset env(FLOW_BENCH_TABLES)
file delete -force [file join $::BUILD results lg_lvs] [file join $::BUILD run lg_lvs]

# the planter's mark on a .mag: a label on the comment layer, written where an edit's first changed
# line is, changes no extraction, DRC or LVS of the clean cell.  At four places: inside a paint
# section (the section reopened after it), before a section header, before a use block, inside the
# labels section.  Each marked ft_div must give the clean cell's extracted netlist, its DRC count and
# its LVS figures, and its first changed line must be the mark's.
proc extracted {} { regsub -all -line {^\*.*\n} [slurp [file join $::BUILD lvs lg_div ft_div lay.spice]] {} }
proc results {o} { lsort [regexp -all -inline -line {^RESULT \S+ \S+$} $o] }
restore_div
lassign [flow {} lvs.tcl lg_div ft_div $ref] c0 lvs0
set ext0 [extracted]
lassign [flow {} drc.tcl lg_div ft_div] c1 drc0
check "clean ft_div: LVS and DRC run" [expr {$c0 == 0 && $c1 == 0 && [regexp -line {^RESULT lvs_match 1$} $lvs0] && [regexp -line {^RESULT drc_errors 0$} $drc0]}] "$lvs0\n$drc0"
set mi [interp create]
$mi eval [list set ::argv0 [file join $work not_the_planter.tcl]]
$mi eval [list source [file join $::ROOT flow plant_faults.tcl]]
set dl [split $divmag \n]
foreach {what re} {
    "inside a paint section"      {^rect }
    "before a section header"     {^<< metal1 >>$}
    "before a use block"          {^use }
    "inside the labels section"   {^rlabel }
} {
    set at [lsearch -regexp $dl $re]
    if {$what eq "inside a paint section"} { set at [lsearch -regexp [lrange $dl [expr {[lsearch $dl {<< metal1 >>}] + 2}] end] $re]; incr at [expr {[lsearch $dl {<< metal1 >>}] + 2}] }
    set marked [$mi eval [list mark_mag_at $dl $at lg_mark]]
    set ml [split $marked \n]
    set i 0; while {[lindex $ml $i] eq [lindex $dl $i]} { incr i }
    set firstok [expr {[lindex $ml $i] eq "<< labels >>" || [string match "rlabel comment * FAULT_lg_mark_deliberate_test_bug*" [lindex $ml $i]]}]
    spit [file join $ldiv ft_div.mag] $marked
    lassign [flow {} lvs.tcl lg_div ft_div $ref] c lvs1
    set ext1 [extracted]
    lassign [flow {} drc.tcl lg_div ft_div] c2 drc1
    check "the planter's mark on ft_div.mag $what (line $at): first changed line is the mark, extraction, LVS and DRC as the clean cell's" \
        [expr {$firstok && $c == 0 && $c2 == 0 && $ext1 eq $ext0 && [results $lvs1] eq [results $lvs0] && [results $drc1] eq [results $drc0]}] \
        "first changed line [lindex $ml $i]; lvs exit $c, drc exit $c2\n[results $lvs1]\n[results $drc1]\n[expr {$ext1 eq $ext0 ? {} : "extracted:\n$ext1"}]"
}
interp delete $mi
restore_div

foreach d [list [file join $::BUILD layout lg_div] [file join $::BUILD layout lg_big] [file join $::BUILD drc lg_div] \
               [file join $::BUILD lvs lg_div] [file join $::BUILD density lg_big] [file join $::BUILD drc fill_lg_big] \
               [file join $::BUILD layout lg_ser] [file join $::BUILD lvs lg_ser]] {
    file delete -force $d
}
puts "layout gates: [format %.1f [expr {([clock milliseconds] - $t00) / 1000.0}]] s"
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
