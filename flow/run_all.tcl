#!/usr/bin/env tclsh
# Run every bench of the tables at the corners of its set, in stage order, N jobs at a time.
#   tclsh flow/run_all.tcl -form short|full ?-jobs N? ?-only bench1,bench2? ?-block dir?
#                          ?-rows_of block? ?-list?
# short form uses the bench row's ci_corners, full form its signoff_corners.
# -block dir: the benches of benches/<dir>/ only.
# -rows_of block: the benches that the spec rows of that block name (spec/*.tsv, column block),
#    plus what they need: every bench of a lower stage in the same benches/<dir>/ or in a folder the
#    bench READS (below), the same runs the scheduler makes a run wait for.  A block that no spec
#    row names is an error naming the known blocks.  (`make signoff BLOCK=<block>`.)
# -list: print the benches that would run (one line each: stage, corner set, run count, why chosen)
#    and the run count, and exit without running anything.
# Exit 1 if any run failed (its cause is in its result file; check_spec prints it again).
source [file join [file dirname [info script]] common.tcl]

set form short; set jobs 2; set only {}; set block {}; set rows_of {}; set list 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    if {$k eq "-list"} { set list 1; continue }
    if {$i + 1 >= [llength $argv]} { die "option $k needs a value" }
    set v [lindex $argv [incr i]]
    switch -- $k {
        -form    { set form $v }
        -jobs    { set jobs $v }
        -only    { set only [split $v ,] }
        -block   { set block $v }
        -rows_of { set rows_of $v }
        default  { die "unknown option $k" }
    }
}
if {[info exists ::env(FLOW_JOBS)]} { set jobs $::env(FLOW_JOBS) }
if {$form ni {short full}} { die "form must be short or full, not '$form'" }
if {![string is integer -strict $jobs] || $jobs < 1} { die "jobs must be a positive integer, not '$jobs'" }
if {[catch {set benches [load_benches]} err]} { die $err }
# A bench that reads another folder's results or layouts names that folder (benches/<dir>/) here:
# tile_pump_read holds Vout at cp4_load's level, tile_layout places the block layouts, and
# sram_pex_pattern simulates the tile's extracted sram8x8.  Its runs wait for that folder's lower
# stages, and -rows_of takes them along.
array set READS {tile_pump_read cp4 tile_layout {amux cp4_layout isink sram wlboost} sram_pex_pattern tile}
proc bench_dir {row} { file tail [file dirname [dict get $row _file]] }

# -rows_of: bench -> why it runs (a spec row of the block names it, or a bench that needs it)
set chosen [dict create]
if {$rows_of ne {}} {
    if {[catch {set spec [spec_rows]} err]} { die $err }
    if {[catch {spec_block_known $spec $rows_of} err]} { die $err }
    dict for {id r} $spec {
        if {[dict get $r block] ne $rows_of} continue
        set b [dict get $r bench]
        if {![dict exists $benches $b]} { die "spec row $id names bench '$b', which no benches/*/benches.tsv defines" }
        dict set chosen $b spec
    }
    set queue [dict keys $chosen]
    while {[llength $queue]} {
        set queue [lassign $queue b]
        set row [dict get $benches $b]
        set from [list [bench_dir $row]]
        if {[info exists READS($b)]} { lappend from {*}$READS($b) }
        dict for {b2 r2} $benches {
            if {[dict exists $chosen $b2] || [bench_dir $r2] ni $from} continue
            if {[dict get $r2 stage] < [dict get $row stage]} { dict set chosen $b2 "needed-by:$b"; lappend queue $b2 }
        }
    }
}

# Build the job list: {stage bench corner}
set todo {}
dict for {b row} $benches {
    if {$only ne {} && $b ni $only} continue
    if {$block ne {} && [bench_dir $row] ne $block} continue
    if {$rows_of ne {} && ![dict exists $chosen $b]} continue
    set set [dict get $row [expr {$form eq "full" ? "signoff_corners" : "ci_corners"}]]
    if {$set eq "skip"} { die "bench $b: corner set 'skip' in the $form form: every bench runs in both forms" }
    if {[catch {set cl [corners::set_of $set]} err]} { die "bench $b: $err" }
    set blk [bench_dir $row]
    foreach c $cl { lappend todo [list [dict get $row stage] $b $c [dict get $row timeout_s] $blk] }
}
# Start order (a run still waits for what it needs, `blocked` below): first the quick steps (timeout
# <= 300 s: layout checks, extraction) of a block that has runs in a later stage, which unblock that
# stage; then the longest runs first, whatever their stage (the bench's timeout stands for its
# expected length), so that a long later-stage run (a post-layout transient) starts as soon as its
# inputs exist instead of after every earlier-stage run.
set laststage [dict create]
foreach j $todo {
    lassign $j st - - - blk
    if {![dict exists $laststage $blk] || $st > [dict get $laststage $blk]} { dict set laststage $blk $st }
}
set todo [lmap j $todo {
    lassign $j st - - to blk
    linsert $j end [expr {$to <= 300 && $st < [dict get $laststage $blk]}]
}]
set todo [lsort -integer -decreasing -index 5 [lsort -integer -decreasing -index 3 [lsort -integer -index 0 $todo]]]
set todo [lmap j $todo { lrange $j 0 4 }]
if {$list} {
    set seen {}
    foreach j $todo {
        lassign $j st b
        if {$b in $seen} continue
        lappend seen $b
        set n [llength [lsearch -all -index 1 -exact $todo $b]]
        set why [expr {[dict exists $chosen $b] ? [dict get $chosen $b] : "table"}]
        set set [dict get $benches $b [expr {$form eq "full" ? "signoff_corners" : "ci_corners"}]]
        puts "$b stage=$st corners=$set runs=$n why=$why"
    }
    puts "[llength $todo] runs of [llength $seen] benches ($form form)"
    exit 0
}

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
# READS (above).  So a long run of one block (the pump's transients) does not hold up the next
# stage of another (the tile's density and fill).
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
