#!/usr/bin/env tclsh
# wlboost bench driver (kind tcl in benches/wlboost/benches.tsv).
#   tclsh wlb.tcl <mode> <netlist> <libfile> <libsec> <vdd> <temp> <nseed> -corner C -form F -run DIR
# mode:
#   trim   : wlb_thr.spice: level_codeN = static regulation threshold of code N (divider and
#            reference on a forced vboost), trim_monotonic, step_mV_min/max; at <process>_nom_27
#            also wlb_dyn.spice (closed loop at code 4): dyn_mV = regulated mean - level_code4
#            (comparator offset, ripple asymmetry, delay), used by trimsel.tcl.
#   offset : wlb_offset.spice, statistics over the seeds.
#   reg    : wlb_reg.spice at the trim code of this corner's process
#            (build/results/wlboost_trim/<process>.code, written by trimsel.tcl).
# <netlist>: wlboost netlist, relative to the repo root or absolute (extracted).
# Decks are templates: {{LIB}} {{ROOT}} {{NETLIST}} {{TEMP}} {{VDD}} {{NSEED}} {{CODE}} {{VPRE}}.
# Any ngspice failure, missing value or NaN is an ERROR line and exit 1.
source [file join [file dirname [info script]] .. .. flow common.tcl]
source [file join [file dirname [info script]] .. .. flow ngprint.tcl]
proc fail {msg} { puts "ERROR: $msg"; exit 1 }
if {[llength $argv] < 7} { fail "usage: wlb.tcl mode netlist libfile libsec vdd temp nseed -corner C -form F -run DIR" }
lassign $argv mode netlist libfile libsec vdd temp nseed
set opts [dict create]
foreach {k v} [lrange $argv 7 end] { dict set opts $k $v }
foreach k {-corner -run} { if {![dict exists $opts $k]} { fail "missing $k" } }
set corner [dict get $opts -corner]
set run [dict get $opts -run]
if {[file pathtype $netlist] ne "absolute"} { set netlist [file join $::ROOT $netlist] }
if {![file readable $netlist]} { fail "netlist $netlist missing" }
set pdk [file dirname [file dirname $libfile]]

# run one deck template; returns dict of VAL name -> value, passes the log through
proc deck {tpl name extra} {
    global libfile libsec netlist temp vdd nseed run pdk
    set fh [open [file join $::ROOT benches wlboost $tpl]]; set txt [read $fh]; close $fh
    set map [list "{{LIB}}" ".lib \"$libfile\" $libsec" "{{ROOT}}" $::ROOT "{{NETLIST}}" $netlist \
        "{{TEMP}}" $temp "{{VDD}}" $vdd "{{NSEED}}" $nseed {*}$extra]
    set txt [string map $map $txt]
    if {[regexp {\{\{[A-Z_]+\}\}} $txt ph]} { fail "unresolved placeholder $ph in $tpl" }
    set d [file join $run $name.spice]
    set fh [open $d w]; puts -nonewline $fh $txt; close $fh
    write_spiceinit $run
    set here [pwd]; cd $run
    set rc [catch {exec ngspice -b $d 2>@1} out]
    cd $here
    set fh [open [file join $run $name.log] w]; puts $fh $out; close $fh
    # the caller's log (run_bench.tcl scans it for tool errors) gets the whole output
    puts $out
    if {$rc} { fail "ngspice failed on $tpl (log [file join $run $name.log])" }
    # VAL <name> <vec> = <value>, printed at full precision (flow/ngprint.tcl): a line that does not
    # read so, a value not finite or not at full precision, or a name twice is an error
    if {[catch {ngprint::figures VAL $out "$tpl, log [file join $run $name.log]"} vals]} { fail $vals }
    return $vals
}
proc need {vals k} {
    if {![dict exists $vals $k]} { fail "no value $k" }
    return [dict get $vals $k]
}

switch -- $mode {
    trim {
        set t [deck wlb_thr.spice thr {}]
        set thr {}
        for {set c 0} {$c < 8} {incr c} { lappend thr [need $t thr$c] }
        set mono 1; set smin 1e9; set smax -1e9
        for {set c 1} {$c < 8} {incr c} {
            set s [expr {([lindex $thr $c] - [lindex $thr [expr {$c-1}]])*1000}]
            if {$s <= 0} { set mono 0 }
            set smin [expr {min($smin,$s)}]; set smax [expr {max($smax,$s)}]
        }
        # the loop transient only where a trim code is chosen (<process>_nom_27): CI time
        set dodyn [regexp {_nom_27$} $corner]
        if {$dodyn} {
            set d [deck wlb_dyn.spice dyn [list "{{CODE}}" 4 "{{VPRE}}" [lindex $thr 4]]]
            set dyn [expr {[need $d mean] - [lindex $thr 4]}]
        }
        # every figure as Tcl writes the double (every digit: never rounded onto a limit or onto the
        # next code's level)
        puts "RESULT trim_monotonic $mono"
        puts "RESULT step_mV_min $smin"
        puts "RESULT step_mV_max $smax"
        if {$dodyn} {
            puts "RESULT dyn_mV [expr {$dyn*1000}]"
            puts "RESULT dyn_ripple_mV [expr {([need $d vmax]-[need $d vmin])*1000}]"
        }
        for {set c 0} {$c < 8} {incr c} { puts "RESULT level_code$c [lindex $thr $c]" }
    }
    offset {
        set v [deck wlb_offset.spice offset {}]
        set off {}; set th {}
        for {set s 1} {$s <= $nseed} {incr s} { lappend off [need $v off$s]; lappend th [need $v thr$s] }
        proc stats {l} {
            set n [llength $l]; set m [expr {[tcl::mathop::+ {*}$l]/double($n)}]
            set q 0.0; foreach x $l { set q [expr {$q + ($x-$m)**2}] }
            return [list $m [expr {sqrt($q/($n-1))}]]
        }
        lassign [stats $off] om os
        lassign [stats $th] tm ts
        set omax 0; foreach x $off { set omax [expr {max($omax, abs($x))}] }
        puts "RESULT offset_sigma_mV $os"
        puts "RESULT offset_max_mV $omax"
        puts "RESULT offset_mean_mV $om"
        puts "RESULT level_sigma_mV [expr {$ts*1000}]"
        puts "RESULT nseed $nseed"
    }
    reg {
        if {![regexp {^([a-z]+)(?:_mm)?_(min|nom|max)_(m40|27|125)$} $corner -> proc]} { fail "corner '$corner' not understood" }
        set cf [file join $::BUILD results wlboost_trim $proc.code]
        if {![file readable $cf]} { fail "no trim code for process '$proc' ($cf missing: run wlb_trimsel at ${proc}_nom_27 first)" }
        set fh [open $cf]; set code [string trim [read $fh]]; close $fh
        if {![string is integer -strict $code] || $code < 0 || $code > 7} { fail "bad trim code '$code' in $cf" }
        deck wlb_reg.spice reg [list "{{CODE}}" $code]
    }
    default { fail "unknown mode $mode" }
}
