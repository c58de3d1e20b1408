#!/usr/bin/env tclsh
# Post-layout overstress figures of the extracted cp4: whole-transient maxima of |Vgs| |Vgd| |Vgb|
# over every pump transistor and |V| over every MIM, both pumps (5 uA and 20 uA) from enable.
# They are measured in the same simulation as the load figures (benches/cp4_layout/pex_load.tcl,
# bench cp4_pex_load, one stage earlier) to keep CI short; this bench reports them from that run's
# result at the same corner.
#   tclsh pex_stress.tcl ?-from BENCH? ?-pex NETLIST? -corner C -form F -run DIR
# -from: the bench whose result is read (cp4_pex_load); -pex: the extracted netlist that run
# simulated (build/pex/cp4/cp4_pex.spice).  The result is read with read_result (flow/common.tcl).
# An error, never a figure: no result, no netlist, a result older than the netlist, a failed or
# unreadable result (ERROR, HANG), a result without `_form` or of another form than this run's, a
# figure missing or not a finite decimal number, a walked-transistor count n_fets that is not a
# positive whole number, a negative max_* (a largest |V| below 0).
# RESULT max_vgs, max_vgd, max_vgb, max_mim_v (V) - the same names as the schematic stress bench -
# and n_fets (pump transistors walked).
source [file join [file dirname [info script]] .. .. flow common.tcl]
array set O [list -from cp4_pex_load -pex [file join $::BUILD pex cp4 cp4_pex.spice] -corner {} -form {} -run {}]
foreach {k v} $argv {
    if {![info exists O($k)]} { puts "ERROR: unknown option $k"; exit 2 }
    set O($k) $v
}
if {$O(-corner) eq ""} { puts "ERROR: no -corner"; exit 2 }
if {$O(-form) ni {short full fault}} { puts "ERROR: -form must be short, full or fault, not '$O(-form)'"; exit 2 }
proc fail {m} { puts "ERROR: $m"; exit 1 }
set res [result_file $O(-from) $O(-corner)]
set pex [file join $::ROOT $O(-pex)]
if {![file exists $res]} { fail "no result $res (bench $O(-from) not run at $O(-corner))" }
if {![file exists $pex]} { fail "no extracted netlist $pex" }
if {[file mtime $res] < [file mtime $pex]} { fail "$res is older than $pex (rerun $O(-from))" }
# read strictly and in this run's form (flow/common.tcl): every figure of it is a finite number
set R [read_result_form $O(-from) $O(-corner) $O(-form)]
if {[dict exists $R ERROR]} { fail "$O(-from) at $O(-corner) failed: [lindex [dict get $R ERROR] 0] ($res)" }
foreach k {max_vgs max_vgd max_vgb max_mim_v n_fets} {
    if {![dict exists $R $k]} { fail "$k missing in $res" }
}
if {![regexp {^[1-9][0-9]*$} [dict get $R n_fets]]} { fail "n_fets in $res is not a positive whole number: '[dict get $R n_fets]'" }
foreach k {max_vgs max_vgd max_vgb max_mim_v} {
    if {[dict get $R $k] < 0} { fail "$k [dict get $R $k] in $res is negative, not a largest |V|" }
}
foreach k {max_vgs max_vgd max_vgb max_mim_v n_fets} { puts "RESULT $k [dict get $R $k]" }
