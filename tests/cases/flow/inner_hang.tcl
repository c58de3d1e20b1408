#!/usr/bin/env tclsh
# flow self-test (bench t_innerhang): a Magic run that never ends, under flow/layout_lib.tcl's
# inner hang guard (a limit of 2 s x FLOW_HANG_SCALE): lf_magic prints "HANG ..." and exits 3,
# and flow/run_bench.tcl writes the run's HANG result.
#   tclsh inner_hang.tcl -corner C -form F -run DIR
source [file join [file dirname [file normalize [info script]]] .. .. .. flow layout_lib.tcl]
lassign [lf_args $argv 0 "inner_hang.tcl -corner C -form F -run DIR"] pos opts
lf_magic [dict get $opts -run] {while {1} {}} 2
puts "RESULT x 1"
