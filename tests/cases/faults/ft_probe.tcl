#!/usr/bin/env tclsh
# Test-only bench of the fault planter (no simulation): prints the figures written in a file beside
# it (in the tree it runs in): ft_probe.txt by default (tests/test_docs_gates.tcl, the planter's
# control), or the file named first (ft_terms.txt: the catch terms of tests/cases/faults/selftest.tsv).
# A line holding one number is figure x; a line "name number" is figure name; a line starting with
# '*' (the planter's mark of an edit, flow/plant_faults.tcl) or blank is skipped.
#   tclsh ft_probe.tcl ?file? -corner C -form F -run DIR
set f ft_probe.txt
if {[llength $argv] && ![string match -* [lindex $argv 0]]} { set f [lindex $argv 0] }
set fh [open [file join [file dirname [file normalize [info script]]] $f]]
set lines [split [read $fh] \n]; close $fh
foreach l $lines {
    set l [string trim $l]
    if {$l eq {} || [string index $l 0] eq "*"} continue
    if {[llength $l] == 1} { puts "RESULT x $l" } elseif {[llength $l] == 2} { puts "RESULT [lindex $l 0] [lindex $l 1]" } else {
        puts "ERROR: ft_probe: line not understood: '$l'"; exit 1
    }
}
