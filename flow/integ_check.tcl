#!/usr/bin/env tclsh
# Integration check of the overstress runs (bench cp4_integ):
#   tclsh flow/integ_check.tcl -deck TEMPLATE ?-vdd V? -corner C -form F -run DIR
# Runs the deck three times through flow/stress.tcl at the corner: with its own integration setting
# (method M, maximum step h: its `.option method=` and `tran` step), with the step halved (M, h/2),
# and with the other method (trap <-> gear, h).  The worst stress figure of a run is the largest of
# its max |Vgs|, |Vgd|, |Vgb|.  Prints
#   RESULT integ_worst      the worst figure with the deck's own setting
#   RESULT integ_worst_half the same with h/2;  RESULT integ_worst_alt the same with the other method
#   RESULT integ_dstep      |worst(M,h) - worst(M,h/2)|
#   RESULT integ_dmethod    |worst(M,h) - worst(other,h)|
# The three runs are held as inputs: a run that fails (flow/stress.tcl exits non-zero: an ngspice
# crash, a device line missing or not a number, ...), a run whose INTEG line is not exactly the
# setting asked for, or a run without exactly one finite RESULT line per stress figure is an ERROR
# naming the run, and no figure is printed.  Each run's output is kept in <run>/<tag>/stress.out.
# The spec rows cp4_integ_step / cp4_integ_method hold the two differences: the setting of every
# stress run is used only where halving its step and switching its method move the worst figure by
# less than their limits.  Full form: the deck's full load segments; short form: the start-up
# segment only (-segs startup), the same three settings.
set ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $ROOT flow common.tcl]
array set O {-deck {} -vdd {} -corner {} -form short -run {}}
foreach {k v} $argv { if {![info exists O($k)]} { puts "ERROR: unknown option $k"; exit 2 }; set O($k) $v }
if {$O(-form) ni {short full}} { puts "ERROR: form must be short or full, not '$O(-form)'"; exit 2 }
if {$O(-deck) eq {} || $O(-corner) eq {} || $O(-run) eq {}} { puts "ERROR: -deck, -corner and -run are required"; exit 2 }
set tpl [file join $ROOT $O(-deck)]
if {![file readable $tpl]} { puts "ERROR: deck template $tpl missing"; exit 1 }
set fh [open $tpl]; set txt [read $fh]; close $fh
if {[catch {lassign [deck_integ $txt] meth step} err]} { puts "ERROR: $O(-deck) $err"; exit 1 }
if {![regexp {^([0-9.]+)(n|p)$} $step -> hval hunit]} { puts "ERROR: $O(-deck): tran step '$step' not of the form <number>n or <number>p"; exit 1 }
if {$meth ni {gear trap}} { puts "ERROR: $O(-deck): method $meth, expected gear or trap"; exit 1 }
set alt [expr {$meth eq "gear" ? "trap" : "gear"}]
set half "[expr {$hval/2.0}]$hunit"
set segs [expr {$O(-form) eq "full" ? "full" : "startup"}]
set runs [list base {} half [list -tmax $half] alt [list -method $alt]]
set setting_of [dict create base [dict create method $meth tmax $step] half [dict create method $meth tmax $half] alt [dict create method $alt tmax $step]]
array set W {}
foreach {tag extra} $runs {
    set dir [file join $O(-run) $tag]
    file mkdir $dir
    set cmd [list tclsh [file join $ROOT flow stress.tcl] -deck $O(-deck) -corner $O(-corner) -form $O(-form) -segs $segs -run $dir {*}$extra]
    if {$O(-vdd) ne {}} { lappend cmd -vdd $O(-vdd) }
    set rc [catch {exec {*}$cmd 2>@1} out opts]
    set fh [open [file join $dir stress.out] w]; puts $fh $out; close $fh
    if {$rc} {
        set why [lindex [regexp -all -inline -line {^ERROR.*$} $out] 0]
        if {$why eq {}} { set why "exit [child_exit $rc $opts]: [lindex [split [string trim $out] \n] end]" }
        puts "ERROR: the $tag run ($extra) failed: $why (log $dir)"; exit 1
    }
    # the setting the run states must be the one asked for
    set want "method=[dict get $setting_of $tag method] tmax=[dict get $setting_of $tag tmax]"
    set il [regexp -all -inline -line {^INTEG .*$} $out]
    if {$il ne [list "INTEG $want"]} { puts "ERROR: the $tag run states [expr {$il eq {} ? {no INTEG line} : "'[join $il {; }]'"}], not 'INTEG $want' (log $dir)"; exit 1 }
    set worst {}
    foreach k {max_vgs max_vgd max_vgb} {
        set vl [regexp -all -inline -line "^RESULT $k .*\$" $out]
        if {[llength $vl] != 1 || ![regexp "^RESULT $k (\\S+)\$" [lindex $vl 0] -> v] || ![is_number $v]} {
            puts "ERROR: the $tag run gave [llength $vl] RESULT $k lines, not one finite figure: [join $vl {; }] (log $dir)"; exit 1
        }
        if {$worst eq {} || $v > $worst} { set worst $v }
    }
    set W($tag) $worst
    puts "run $tag: $want worst [format %.5f $worst] V"
}
puts "RESULT integ_worst $W(base)"
puts "RESULT integ_worst_half $W(half)"
puts "RESULT integ_worst_alt $W(alt)"
# the differences at 9 significant digits: a difference just past its limit is never printed onto it
puts "RESULT integ_dstep [format %.9g [expr {abs($W(base) - $W(half))}]]"
puts "RESULT integ_dmethod [format %.9g [expr {abs($W(base) - $W(alt))}]]"
