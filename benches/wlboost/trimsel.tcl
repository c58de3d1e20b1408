#!/usr/bin/env tclsh
# Trim selection, one code per process, as a tester trims a die: at <process>_nom_27 take the
# trim sweep (build/results/wlb_trim/<corner>.res) and pick the code whose regulated level
# level_codeN + dyn_mV (static threshold + the closed loop's offset measured there) is
# closest to VDD+0.4 V.  Writes build/results/wlboost_trim/<process>.code.
#   tclsh trimsel.tcl -corner <process>_nom_27 -form F -run DIR
source [file join [file dirname [info script]] .. .. flow common.tcl]
proc fail {msg} { puts "ERROR: $msg"; exit 1 }
set opts [dict create]
foreach {k v} $argv { dict set opts $k $v }
if {![dict exists $opts -corner]} { fail "missing -corner" }
set corner [dict get $opts -corner]
if {![regexp {^([a-z]+)_nom_27$} $corner -> proc]} { fail "trim is chosen at <process>_nom_27 only, not '$corner'" }
set benches [load_benches]
set vdd [corners::supply $corner [dict get $benches wlb_trim vnom]]
set target [expr {$vdd + 0.4}]
set form [expr {[dict exists $opts -form] ? [dict get $opts -form] : "short"}]
set r [read_result_form wlb_trim $corner $form]
if {[dict exists $r ERROR]} { fail "wlb_trim at $corner: [dict get $r ERROR]" }
if {![dict exists $r dyn_mV]} { fail "wlb_trim at $corner has no dyn_mV" }
set dyn [expr {[dict get $r dyn_mV]/1000.0}]
set best -1; set besterr 1e9
for {set c 0} {$c < 8} {incr c} {
    if {![dict exists $r level_code$c]} { fail "wlb_trim at $corner has no level_code$c" }
    set e [expr {[dict get $r level_code$c] + $dyn - $target}]
    if {abs($e) < abs($besterr)} { set best $c; set besterr $e }
}
file mkdir [file join $::BUILD results wlboost_trim]
set fh [open [file join $::BUILD results wlboost_trim $proc.code] w]; puts $fh $best; close $fh
puts "RESULT code $best"
# the figures as Tcl writes the double (every digit)
puts "RESULT level_sel_V [expr {[dict get $r level_code$best] + $dyn}]"
puts "RESULT err_sel_mV [expr {$besterr*1000}]"
puts "RESULT edge_code [expr {($best == 0 || $best == 7) ? 1 : 0}]"
