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
# -order: print every run in its start order (bench, corner, cost, chain) and exit.
# -cost FILE: the measured cost of each bench's run (default benches/ci_cost.tsv, below).
# Exit 1 if any run failed (its cause is in its result file; check_spec prints it again).
source [file join [file dirname [info script]] common.tcl]

set form short; set jobs 2; set only {}; set block {}; set rows_of {}; set list 0; set order 0
set costf [file join $::ROOT benches ci_cost.tsv]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    if {$k eq "-list"} { set list 1; continue }
    if {$k eq "-order"} { set order 1; continue }
    if {$i + 1 >= [llength $argv]} { die "option $k needs a value" }
    set v [lindex $argv [incr i]]
    switch -- $k {
        -form    { set form $v }
        -jobs    { set jobs $v }
        -only    { set only [split $v ,] }
        -block   { set block $v }
        -rows_of { set rows_of $v }
        -cost    { set costf $v }
        default  { die "unknown option $k" }
    }
}
if {[info exists ::env(FLOW_JOBS)]} { set jobs $::env(FLOW_JOBS) }
if {$form ni {short full}} { die "form must be short or full, not '$form'" }
if {![string is integer -strict $jobs] || $jobs < 1} { die "jobs must be a positive integer, not '$jobs'" }
if {[catch {set benches [load_benches]} err]} { die $err }
# A bench that reads another folder's results or layouts names that folder in benches/reads.tsv
# (inputs::reads): its runs wait for that folder's lower stages, and -rows_of takes them along.
if {[catch {inputs::reads $::ROOT} rd]} { die "benches/reads.tsv: $rd" }
array set READS $rd
proc bench_dir {row} { file tail [file dirname [dict get $row _file]] }

# -rows_of: bench -> why it runs (a spec row of the block names it, or a bench that needs it:
# block_benches, flow/common.tcl, the set the sign-off report's inputs cover)
set chosen [dict create]
if {$rows_of ne {}} {
    if {[catch {set spec [spec_rows]} err]} { die $err }
    if {[catch {spec_block_known $spec $rows_of} err]} { die $err }
    if {[catch {block_benches $spec $benches $rows_of} chosen]} { die $chosen }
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
# Start order: longest chain first.  A run's cost is its bench's measured run time (the table
# benches/ci_cost.tsv, written by `make ci-time` from a clean-clone CI run on two cores; a bench it
# does not list, e.g. a new one, costs its row's slowest_s, else a fifth of its hang guard; a row
# that names no bench of the tables read is passed over; a malformed row stops the run).  Its
# chain is its cost plus the longest chain of the runs that wait for it (`waits_for` below, the
# rule the scheduler holds): the tile's fill and fill DRC, which wait for the tile layout, start as
# soon as it exists; a long transient starts before short ones; a quick layout step that a long
# run needs starts first.  The order only decides which free run starts next; what a run waits
# for is unchanged.
set cost [dict create]
if {[file exists $costf]} {
    if {[catch {read_table $costf} rows]} { die "cost table: $rows" }
    foreach r $rows {
        set at "$costf:[dict get $r _line]"
        foreach k {bench ci_s} { if {![dict exists $r $k]} { die "$at: column '$k' missing (bench | ci_s)" } }
        set b [dict get $r bench]; set v [dict get $r ci_s]
        # a bench of another table set (FLOW_BENCH_TABLES: the self-tests' benches) has no run here
        if {![dict exists $benches $b]} continue
        if {[dict exists $cost $b]} { die "$at: bench '$b' listed twice" }
        if {![verdict::is_number $v] || $v < 0} { die "$at: bench $b: ci_s '$v' is not a number of seconds >= 0" }
        dict set cost $b $v
    }
}
proc run_cost {b} {
    if {[dict exists $::cost $b]} { return [dict get $::cost $b] }
    set row [dict get $::benches $b]
    if {[dict exists $row slowest_s]} { return [dict get $row slowest_s] }
    expr {[dict get $row timeout_s] / 5.0}
}
# Does run J wait for run K?  (stage, bench, corner, timeout, block)  K of a lower stage that is a
# layout step (stage 1) or of a block J reads: its own, the tile's, and READS.
proc waits_for {j k} {
    lassign $j s b - - blk
    lassign $k sk - - - bk
    if {$sk >= $s} { return 0 }
    set from [list $blk tile]
    if {[info exists ::READS($b)]} { lappend from {*}$::READS($b) }
    expr {$sk == 1 || $bk in $from}
}
set todo [lsort -integer -index 0 $todo]
set n [llength $todo]
array set chain {}
for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
    set j [lindex $todo $i]
    set after 0.0
    for {set m [expr {$i + 1}]} {$m < $n} {incr m} {
        set k [lindex $todo $m]
        if {[waits_for $k $j] && $chain($m) > $after} { set after $chain($m) }
    }
    set chain($i) [expr {[run_cost [lindex $j 1]] + $after}]
}
set keyed {}
for {set i 0} {$i < $n} {incr i} { lappend keyed [list $chain($i) {*}[lindex $todo $i]] }
# longest chain first; equal chains by stage, then bench and corner (the same order every run)
set keyed [lsort -real -decreasing -index 0 [lsort -index 2 [lsort -index 3 [lsort -integer -index 1 $keyed]]]]
if {$order} {
    foreach k $keyed {
        lassign $k ch st b c
        puts [format "%-18s %-14s stage %d cost %8.1f s chain %8.1f s" $b $c $st [run_cost $b] $ch]
    }
    exit 0
}
set todo [lmap k $keyed { lrange $k 1 5 }]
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
    foreach k [concat $::pending [dict values $::running]] {
        if {[waits_for $j $k]} { return 1 }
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
