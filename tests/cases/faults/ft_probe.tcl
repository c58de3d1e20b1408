#!/usr/bin/env tclsh
# Test-only bench of the fault planter's control (tests/test_docs_gates.tcl): no simulation; it
# prints the number written in ft_probe.txt beside it (in the tree it runs in) as its figure x.
#   tclsh ft_probe.tcl -corner C -form F -run DIR
set fh [open [file join [file dirname [file normalize [info script]]] ft_probe.txt]]
set v [string trim [read $fh]]; close $fh
puts "RESULT x $v"
