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
# Prints "selftest: PASS" / "selftest: FAIL ..." and exits accordingly.
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set tab [file join $root tests cases faults selftest.tsv]
# as many fault runs at a time as the flow runs jobs (FLOW_JOBS, default 2)
set jobs [expr {[info exists env(FLOW_JOBS)] ? $env(FLOW_JOBS) : 2}]
# no control result of the test bench in build/results: every control runs in its copy
set cres [file join $root build results ft_terms na.res]
file delete -force [file dirname $cres]
set rc [catch {exec tclsh [file join $root flow plant_faults.tcl] -table $tab -jobs $jobs 2>@1} out]
puts $out
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set bad {}
if {!$rc} { lappend bad "plant_faults exited 0 on a table with failures" }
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
        if {![regexp -line "^  $id\\s+\\S+\\s+PENDING" $out]} { lappend bad "$id not listed as pending with its note" }
        continue
    }
    if {![regexp -line "^$id\\s+\\|.*\\|\\s+(\[A-Z\]+)\\s+\\|" $out -> got]} { lappend bad "$id: no table row"; continue }
    if {$got ne $want} { lappend bad "$id: got $got, want $want" }
    if {$want eq "ERROR"} continue
    # the mark of the planted edit
    set ef [file join $root build faults $id tree $where]
    if {[string match build/* $where]} {
        set cf [lindex [glob -nocomplain [file join $root build faults _prep * tree $where]] 0]
    } else { set cf [file join $root $where] }
    if {![file exists $ef] || $cf eq {} || ![file exists $cf]} { lappend bad "$id: edited file or its clean copy missing ($ef, '$cf')"; continue }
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
    if {!$ok} { lappend bad "$id: the first changed line of $where is not the mark of the fault: '$first' / '[lindex $b $i+1]'" }
}
foreach k {ERROR ESCAPED CAUGHT PASSED REJECTED PENDING} {
    if {![info exists kinds($k)]} { lappend bad "table changed: no row expecting $k" }
}
if {![regexp -line "^pending: [llength $pend] fault rows? not run \\([join $pend {, }];" $out]} { lappend bad "no 'pending:' line naming [join $pend {, }]" }
set want "faults: $want_c caught, $want_e escaped"
if {![regexp -line "^$want\$" $out]} { lappend bad "summary line is not '$want'" }
# the control taken from build/results only when that result is newer than every source: a result
# of ft_terms written now serves; the same file dated before ft_terms.txt does not (the control
# runs in the copy and says why)
file mkdir [file dirname $cres]
set fh [open $cres w]; puts $fh "a 1\nb 1\n_runtime_s 0.1\n_form short"; close $fh
foreach {age want} [list 0 {clean \(build/results\): a=1$} \
                         [expr {[file mtime [file join $root tests cases faults ft_terms.txt]] - 10 - [clock seconds]}] \
                         {clean \(control run \[build/results/ft_terms/na\.res is not newer than }] {
    if {$age} { file mtime $cres [expr {[clock seconds] + $age}] }
    catch {exec tclsh [file join $root flow plant_faults.tcl] -table $tab -only pass_inside -jobs 1 2>@1} o2
    if {![regexp -line "^pass_inside .*\\| PASSED .*$want" $o2]} { lappend bad "control of pass_inside with a result [expr {$age ? {older than its source} : {written now}}]: not /$want/ in: $o2" }
}
file delete -force [file dirname $cres]
if {$bad eq {}} { puts "selftest: PASS"; exit 0 }
puts "selftest: FAIL [join $bad {; }]"; exit 1
