#!/usr/bin/env tclsh
# Write spec/frozen.txt: id | check | limit | brief | reason of every spec row.
# Run once at the first milestone (and to record a row added later, never to move a limit:
# tests/test_spec.tcl fails when a frozen row's limit, check or brief changes).
source [file join [file dirname [info script]] common.tcl]
set out [file join $::ROOT spec frozen.txt]
if {[file exists $out] && "-add" ni $argv} { die "$out exists; limits are frozen (use -add to record NEW rows only)" }
set old [dict create]
if {[file exists $out]} { foreach r [read_table $out] { dict set old [dict get $r id] $r } }
set lines {}
foreach t [spec_tables] {
    foreach r [read_table $t] {
        set id [dict get $r id]
        if {[dict exists $old $id]} { set r [dict get $old $id] }
        lappend lines [join [lmap k {id check limit brief reason} {string map {| \\|} [dict get $r $k]}] " | "]
    }
}
set fh [open $out w]
puts $fh "# Frozen specification limits (first milestone; rows added later are appended by -add)."
puts $fh "# Written by flow/freeze_spec.tcl; checked by tests/test_spec.tcl. Do not edit by hand."
puts $fh "id | check | limit | brief | reason"
puts $fh [join $lines \n]
close $fh
puts "wrote $out ([llength $lines] rows)"
