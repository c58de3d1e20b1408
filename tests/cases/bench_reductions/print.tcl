#!/usr/bin/env tclsh
# Case bench of tests/test_bench_reductions.tcl: prints the text of env BR_PRINT (RESULT lines as a
# bench prints them) and exits 0; called by flow/run_bench.tcl as a tcl bench.
if {![info exists env(BR_PRINT)]} { puts "ERROR: BR_PRINT not set"; exit 1 }
puts $env(BR_PRINT)
