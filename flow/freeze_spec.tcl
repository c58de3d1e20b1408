#!/usr/bin/env tclsh
# Write spec/frozen.txt: id | check | limit | brief | reason | bench | measure | ci_corners |
# signoff_corners of every spec row.
#   tclsh flow/freeze_spec.tcl -add          record rows added to spec/ since (and columns the frozen
#                                            table did not hold yet); every recorded field is kept
#   tclsh flow/freeze_spec.tcl -revise ID    take row ID's reason, bench, measure and corner sets from
#                                            spec/ as they are now: only with a reason in spec/
#                                            (hand_analysis.md#<anchor>) that differs from the frozen one
#                                            (a change needs its own written reason).  A limit never
#                                            changes: a revision whose check, limit or brief figure
#                                            differs from the frozen record is refused.
# tests/test_spec.tcl fails when a row of spec/ differs from its frozen record in any of these fields;
# tests/test_conditions.tcl holds the frozen table to its committed history (git): every change of a
# recorded field comes with a new reason, and every limit (check and value) equals the first value
# the row was frozen with.
source [file join [file dirname [info script]] common.tcl]
set out [frozen_file]
set cols {id check limit brief reason bench measure ci_corners signoff_corners}
set mode {}; set revise {}
foreach {k v} [concat $argv [list {}]] {
    switch -- $k {
        -add    { set mode add }
        -revise { set mode revise; set revise $v }
        {}      {}
        default { die "unknown option $k (use -add or -revise ID)" }
    }
}
if {[file exists $out] && $mode eq {}} { die "$out exists; limits are frozen (-add records new rows, -revise ID a reasoned change)" }
set old [dict create]
if {[file exists $out]} {
    if {[catch {read_table $out} rows]} { die $rows }
    foreach r $rows { dict set old [dict get $r id] $r }
}
if {[catch {spec_rows} spec]} { die $spec }
if {$mode eq "revise"} {
    if {![dict exists $spec $revise]} { die "no spec row '$revise'" }
    if {![dict exists $old $revise]} { die "row '$revise' is not frozen yet (use -add)" }
    set r [dict get $spec $revise]; set o [dict get $old $revise]
    if {![regexp {^hand_analysis\.md#\S+$} [dict get $r reason]]} {
        die "row $revise: a revision needs its reason in spec/ (hand_analysis.md#<anchor>), not '[dict get $r reason]'"
    }
    if {[dict exists $o reason] && [dict get $o reason] eq [dict get $r reason]} {
        die "row $revise: the reason '[dict get $r reason]' is the frozen one; a change needs a new written reason"
    }
    # a limit never changes: the revision takes reasons, benches and corner sets, never a limit
    foreach k {check limit brief} {
        if {[dict exists $o $k] && [dict get $o $k] ne [dict get $r $k]} {
            die "row $revise: $k '[dict get $o $k]' is frozen and never changes (spec/ has '[dict get $r $k]'); a revision changes reasons, benches and corner sets only"
        }
    }
    dict unset old $revise
}
set lines {}
foreach t [spec_tables] {
    foreach r [read_table $t] {
        set id [dict get $r id]
        if {[dict exists $old $id]} { set r [dict merge $r [dict get $old $id]] }
        lappend lines [join [lmap k $cols {string map {| \\|} [dict get $r $k]}] " | "]
    }
}
set fh [open $out w]
puts $fh "# Frozen specification (first milestone; rows added later are appended by -add, a reasoned change"
puts $fh "# is recorded by -revise ID).  Written by flow/freeze_spec.tcl; checked by tests/test_spec.tcl"
puts $fh "# (spec/ against this table) and tests/test_conditions.tcl (this table against its history)."
puts $fh "# Do not edit by hand."
puts $fh [join $cols " | "]
puts $fh [join $lines \n]
close $fh
puts "wrote $out ([llength $lines] rows)"
