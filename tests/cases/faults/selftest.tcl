#!/usr/bin/env tclsh
# Self-test of flow/plant_faults.tcl on tests/cases/faults/selftest.tsv, whose `note` column holds the
# verdict the script must give each row:
#  - ERROR: an edit that matches nothing, an edit that changes nothing, a missing instance/shape, a
#    missing prep, an unknown spec row, a clean design that is caught already;
#  - ESCAPED: a harmless edit; a catch term just inside its limit;
#  - CAUGHT: a catch term just past its limit ('a > 1 or b > 1' with only a, then only b, past; 'and'
#    with both past; on both sides, > and <);
#  - PASSED / REJECTED: a row of status passes (an edit the check must accept) that is not caught /
#    is caught;
#  - PENDING: listed with its note, named on the "pending:" line.
# The closing line must count CAUGHT and PASSED rows as caught, every other row (the pending one too)
# as escaped, and the script must exit non-zero.
# Every row whose edits applied must carry the mark of a planted edit at the edited file's first
# changed line: a netlist (or other text file) the comment line naming the row's fault id; a Magic
# .mag the labels section opened there with the comment-layer label naming it (against the file in
# the clean source tree, or the prep template's copy for a file under build/).
# Closes with "N passed, N failed" (tests/run.tcl holds the count to its row of tests/stages.tsv): one
# case a row of the table (its verdict and its mark), one each for the exit code, the verdict kinds
# the table covers, the pending line, the closing line and the two controls below; exits 1 on any
# failure.
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root tests lib.tcl]   ;# check
set tab [file join $root tests cases faults selftest.tsv]
# as many fault runs at a time as the flow runs jobs (FLOW_JOBS, default 2)
set jobs [expr {[info exists env(FLOW_JOBS)] ? $env(FLOW_JOBS) : 2}]
# no control result of the test bench in build/results: every control runs in its copy
set cres [file join $root build results ft_terms na.res]
file delete -force [file dirname $cres]
set rc [catch {exec tclsh [file join $root flow plant_faults.tcl] -table $tab -jobs $jobs 2>@1} out]
puts $out
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
check "plant_faults exits non-zero on a table with failures" $rc "exit 0"
set lines [split [slurp $tab] \n]
set pend {}; set want_c 0; set want_e 0; array set kinds {}
foreach l $lines {
    if {[regexp {^\s*(#|$|id\s)} $l]} continue
    set f [lmap x [split $l |] {string trim $x}]
    lassign $f id - - where
    set want [lindex $f end]
    set kinds($want) 1
    if {$want in {CAUGHT PASSED}} { incr want_c } else { incr want_e }
    if {$want eq "PENDING"} {
        lappend pend $id
        # listed with its where (cells/nothing/nothing.spice) and its note (the verdict word)
        check "$id: listed as pending with its note" [regexp -line "^  $id\\s+\\S+\\s+PENDING" $out] "not listed"
        continue
    }
    if {![regexp -line "^$id\\s+\\|.*\\|\\s+(\[A-Z\]+)\\s+\\|" $out -> got]} { check "$id: $want" 0 "no table row"; continue }
    if {$got ne $want || $want eq "ERROR"} { check "$id: $want" [expr {$got eq $want}] "got $got"; continue }
    # the mark of the planted edit
    set ef [file join $root build faults $id tree $where]
    if {[string match build/* $where]} {
        set cf [lindex [glob -nocomplain [file join $root build faults _prep * tree $where]] 0]
    } else { set cf [file join $root $where] }
    if {![file exists $ef] || $cf eq {} || ![file exists $cf]} { check "$id: $want, marked" 0 "edited file or its clean copy missing ($ef, '$cf')"; continue }
    set a [split [slurp $cf] \n]; set b [split [slurp $ef] \n]
    if {[file extension $where] eq ".mag"} {
        # past Magic's header (up to timestamp) and checkpaint section, rewritten on every write
        set skip {^(magic|tech |magscale |timestamp )}
        set a [lmap x $a {expr {[regexp $skip $x] ? [continue] : $x}}]
        set b [lmap x $b {expr {[regexp $skip $x] ? [continue] : $x}}]
        set ck {}; set a2 {}; foreach x $a { if {[regexp {^<< } $x]} { set ck $x }; if {$ck ne "<< checkpaint >>"} { lappend a2 $x } }
        set ck {}; set b2 {}; foreach x $b { if {[regexp {^<< } $x]} { set ck $x }; if {$ck ne "<< checkpaint >>"} { lappend b2 $x } }
        set a $a2; set b $b2
    }
    set i 0
    while {$i < [llength $a] && [lindex $a $i] eq [lindex $b $i]} { incr i }
    set first [lindex $b $i]
    if {[file extension $where] eq ".mag"} {
        set ok [expr {$first eq "<< labels >>" && [regexp "^rlabel comment -?\\d+ -?\\d+ -?\\d+ -?\\d+ 0 FAULT_${id}_deliberate_test_bug\\S*$" [lindex $b $i+1]]}]
    } else {
        set ok [regexp "^\\* FAULT $id: a deliberate test bug " $first]
    }
    check "$id: $want, marked at the first changed line of $where" $ok "the first changed line is not the mark of the fault: '$first' / '[lindex $b $i+1]'"
}
set nokind [lmap k {ERROR ESCAPED CAUGHT PASSED REJECTED PENDING} { expr {[info exists kinds($k)] ? [continue] : $k} }]
check "the table has a row expecting each verdict" [expr {$nokind eq {}}] "table changed: no row expecting [join $nokind {, }]"
check "the 'pending:' line names [join $pend {, }]" [regexp -line "^pending: [llength $pend] fault rows? not run \\([join $pend {, }];" $out] "no such line"
set want "faults: $want_c caught, $want_e escaped"
check "the closing line is '$want'" [regexp -line "^$want\$" $out] "not found"
# the control taken from build/results only when that result was made from today's inputs on a
# commit (flow/inputs.tcl): a result of ft_terms carrying this commit and the hash of the bench's
# inputs now serves; the same result with the hash of other inputs does not (the control runs in
# the copy and says why)
source [file join $root flow common.tcl]
set trow {}
foreach r [read_table [file join $root tests cases faults benches.tsv]] { if {[dict get $r bench] eq "ft_terms"} { set trow $r } }
set tman [inputs::bench_manifest $root ft_terms $trow]
set head [exec git -C $root rev-parse --short HEAD]
file mkdir [file dirname $cres]
foreach {ih want what} [list [inputs::hash $tman] {clean \(build/results\): a=1$} {made from today's inputs} \
                           [string repeat 0 40] {clean \(control run \[build/results/ft_terms/na\.res: made from other inputs than today's, changed since the run: } {made from other inputs}] {
    set fh [open $cres w]; puts $fh "a 1\nb 1\n_runtime_s 0.1\n_commit $head\n_inputs $ih\n_form short"; close $fh
    set fh [open [inputs::manifest_file $cres] w]; puts -nonewline $fh [inputs::text [expr {$ih eq [inputs::hash $tman] ? $tman : [dict replace $tman tests/cases/faults/ft_terms.txt [string repeat 0 40]]}]]; close $fh
    catch {exec tclsh [file join $root flow plant_faults.tcl] -table $tab -only pass_inside -jobs 1 2>@1} o2
    check "control of pass_inside with a result $what" [regexp -line "^pass_inside .*\\| PASSED .*$want" $o2] "not /$want/ in: $o2"
}
file delete -force [file dirname $cres]
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
