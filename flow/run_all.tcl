#!/usr/bin/env tclsh
# Run every bench of the tables at the corners of its set, in stage order, N jobs at a time.
#   tclsh flow/run_all.tcl -form short|full ?-jobs N? ?-only bench1,bench2? ?-block name?
# short form uses the bench row's ci_corners, full form its signoff_corners.
# Exit 1 if any run failed (its cause is in its result file; check_spec prints it again).
source [file join [file dirname [info script]] common.tcl]

set form short; set jobs 2; set only {}; set block {}
foreach {k v} $argv {
    switch -- $k {
        -form  { set form $v }
        -jobs  { set jobs $v }
        -only  { set only [split $v ,] }
        -block { set block $v }
        default { die "unknown option $k" }
    }
}
if {[info exists ::env(FLOW_JOBS)]} { set jobs $::env(FLOW_JOBS) }
if {$form ni {short full}} { die "form must be short or full, not '$form'" }
if {![string is integer -strict $jobs] || $jobs < 1} { die "jobs must be a positive integer, not '$jobs'" }
if {[catch {set benches [load_benches]} err]} { die $err }

# Build the job list: {stage bench corner}
set todo {}
dict for {b row} $benches {
    if {$only ne {} && $b ni $only} continue
    if {$block ne {} && [file tail [file dirname [dict get $row _file]]] ne $block} continue
    set set [dict get $row [expr {$form eq "full" ? "signoff_corners" : "ci_corners"}]]
    if {$set eq "skip"} { die "bench $b: corner set 'skip' in the $form form: every bench runs in both forms" }
    if {[catch {set cl [corners::set_of $set]} err]} { die "bench $b: $err" }
    set blk [file tail [file dirname [dict get $row _file]]]
    foreach c $cl { lappend todo [list [dict get $row stage] $b $c [dict get $row timeout_s] $blk] }
}
# within a stage, start the longest runs first (the bench's timeout stands for its expected length)
set todo [lsort -integer -index 0 [lsort -integer -decreasing -index 3 $todo]]

set nfail 0
set running [dict create]
proc reap {chan} {
    global running nfail
    if {[gets $chan line] >= 0} { puts $line; return }
    fconfigure $chan -blocking 1
    if {[catch {close $chan}]} { incr nfail }
    dict unset running $chan
}
set t0 [::tcl::clock::milliseconds]
# Stages order the runs; a stage is not a barrier for the whole flow.  A run of stage s waits for
# every unfinished stage-1 run (the layouts, which any later run may read) and every unfinished run
# of a lower stage in its own block (benches/<block>/) or in the tile block (the tile extraction is
# read by sram_pex_pattern).  A bench that reads another block's results names that block in
# READS below (tile_pump_read holds Vout at cp4_load's level).  So a long run of one block (the
# pump's transients) does not hold up the next stage of another (the tile's density and fill).
array set READS {tile_pump_read cp4}
proc blocked {j} {
    lassign $j s b - - blk
    set from [list $blk tile]
    if {[info exists ::READS($b)]} { lappend from {*}$::READS($b) }
    foreach k [concat $::pending [dict values $::running]] {
        lassign $k sk - - - bk
        if {$sk < $s && ($sk == 1 || $bk in $from)} { return 1 }
    }
    return 0
}
set pending $todo
while {[llength $pending] || [dict size $running]} {
    foreach j $pending {
        if {[dict size $running] >= $jobs} break
        if {[blocked $j]} continue
        lassign $j st b c
        set chan [open |[list tclsh [file join $::ROOT flow run_bench.tcl] $b $c -form $form 2>@1] r]
        fconfigure $chan -blocking 0 -buffering line
        fileevent $chan readable [list reap $chan]
        dict set running $chan $j
        set pending [lsearch -all -inline -not -exact $pending $j]
    }
    if {[dict size $running] == 0} {
        if {[llength $pending]} { die "scheduler: [llength $pending] runs left and none can start" }
        break
    }
    vwait running
}
puts "ran [llength $todo] bench runs, $nfail failed, [format %.0f [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]] s"
exit [expr {$nfail > 0}]
