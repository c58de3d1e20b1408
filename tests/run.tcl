#!/usr/bin/env tclsh
# `make test`: every check CI runs, stage by stage, with the time of each stage.
# The stages are the rows of tests/stages.tsv (lane, name, command, the count line each prints, the
# least count of cases each must show; read and judged by tests/stage_lib.tcl):
#   1 flow self-tests (bad inputs)     tests/test_flow.tcl
#     sign-off self-tests              tests/test_signoff.tcl (make signoff BLOCK=, the report)
#     machine set-up (bad kit, PATH)   tests/test_setup.tcl
#   2 frozen specification             tests/test_spec.tcl
#     conditions (spec, brief, flow)   tests/test_conditions.tcl (corners, supplies, brief conditions,
#                                      frozen history, extraction, Cpar; each mutation must fail)
#     gates (every limit can fail)     tests/test_gates.tcl
#     inputs (a gate that cannot judge fails) tests/test_inputs.tcl (result files, bench runner, spec check,
#                                      verdict, open list, frozen table and its history: removed, garbled)
#     open list against the items      tests/test_open.tcl (spec/open.tsv held against spec/items.txt: each
#                                      done-when word met and not, an item left out or listed when done,
#                                      the real list, the brief's words, CI corner sets, make release)
#     layout gates                     tests/test_layout_gates.tcl (DRC, LVS, extraction, density, fill DRC:
#                                      removed, garbled, the tool crashed; real Magic/netgen on a tiny cell)
#     walker checks                    tests/test_walker.tcl (overstress walker, post-layout walk, eq. (1) check,
#                                      integration check: removed, garbled, a stand-in ngspice that crashes)
#     documents                        tests/test_docs_gates.tcl (datasheets, layout section, hand analysis,
#                                      sign-off report, the fault planter's control: removed, garbled)
#     bench reductions                 tests/test_bench_reductions.tcl (the benches' max, min, peak-to-peak
#                                      and worst picks on unequal inputs in both orders, one item just past
#                                      each limit; a negative peak-to-peak, count or magnitude is an ERROR)
#   3 generated files are current      tests/test_generated.tcl
#     pump sizing from eq. (1)         tests/test_sizing.tcl (the equation by hand, Cpar changes the sizes,
#                                      make cpar-loop's fixed point on a copy)
#     CI time                          tests/test_ci_time.tcl (the slowest runs, the stage table, the cost
#                                      table, the start order of runs and faults: unequal costs both ways)
#     stage counts                     tests/test_stage_counts.tcl (this runner's judging on stand-in
#                                      outputs: every stage at 0, one stage one case short, no count line,
#                                      a broken stage table; the fault planter on an empty table)
#     freshness                        tests/test_freshness.tcl (a sign-off of an older design or of another
#                                      corner set is not done; the list held against the sign-off reports)
#   4 all benches, short form          flow/run_all.tcl -form short
#   5 results against the spec         flow/check_spec.tcl -form short
#   6 fault planter self-test          tests/cases/faults/selftest.tcl (known-bad rows must not count as caught)
#   7 planted faults                   flow/plant_faults.tcl
# Two lanes run side by side, so that the self-tests' single process does not leave a core idle:
#   self-tests (1-3 and 6, one stage at a time; each stage's output is printed whole when it ends)
#   benches (4, on FLOW_JOBS jobs, its output as it comes), then the spec check (5)
# then the planted faults (7), which take their controls from the benches' results.  No stage reads
# what another lane writes (the self-tests work on their own copies and result names).
# Each stage is held to the count of cases of its row: a stage that shows fewer (passed + failed;
# the spec check's open rows, the benches' runs, the faults' caught + escaped), or prints no count
# line, fails, naming the count seen and the count required; the planted faults must count every
# row of faults/faults.tsv.  A stage table that is missing or malformed runs nothing and fails.
# Prints the stage table (each stage's wall time; the lanes overlap, so the stages add up to more
# than the total) and the ten slowest runs (flow/ci_time.tcl -slowest: bench runs and planted
# faults), the open list (spec/open.tsv: spec rows and named items, flow/open_list.tcl, a list that
# does not hold counts as a failure), then closes with "N passed, N failed" over all stages; exits 1
# on any failure.
set root [file normalize [file join [file dirname [info script]] ..]]
set jobs [expr {[info exists env(FLOW_JOBS)] ? $env(FLOW_JOBS) : 2}]
source [file join $root tests stage_lib.tcl]   ;# stage::read stage::command stage::judge
set pass 0; set fail 0; set times {}
set t00 [clock milliseconds]
file mkdir [file join $root build]
# every stage runs in the repo root (the table's paths are relative to it)
cd $root

# The stage table; one that cannot be read runs nothing and fails.
set stable [file join $root tests stages.tsv]
if {[catch {stage::read $stable $root} stages]} {
    puts "FAIL the stage table: $stages"
    puts "0 passed, 1 failed"
    exit 1
}
# One stage's verdict from its exit code and its log (stage::judge): its own counts, and a failure
# when it shows fewer cases than its row of the table requires or no count line.
proc judge {st rc txt} {
    set v [stage::judge $st $rc $txt $::root]
    incr ::pass [dict get $v pass]; incr ::fail [dict get $v fail]
    foreach n [dict get $v notes] { puts $n }
}
# Start the next stage of LANE (its list of stages, rows of the table); a lane that is done counts down
# ::open_lanes.  STREAM: print the output as it comes (else whole, when the stage ends).
proc next_stage {lane stream} {
    upvar #0 ::todo_$lane todo
    if {![llength $todo]} { incr ::open_lanes -1; return }
    set todo [lassign $todo st]
    set name [dict get $st stage]
    set cmd [stage::command $st $::root $::jobs]
    set script [lindex $cmd 1]
    if {![file exists $script]} {
        puts "=== $name\nFAIL $name: [file tail $script] does not exist yet (counted 0 cases, requires at least [dict get $st least])"
        incr ::fail; lappend ::times [list $name 0 missing]
        after idle [list next_stage $lane $stream]; return
    }
    if {$stream} { puts "=== $name" }
    set log [file join $::root build stage_[regsub -all {[^a-z]+} $name _].log]
    set lf [open $log w]
    set ch [open |[list {*}$cmd 2>@1] r]
    fconfigure $ch -blocking 0 -buffering line
    fileevent $ch readable [list stage_out $ch $lane $stream $st $lf $log [clock milliseconds]]
}
proc stage_out {ch lane stream st lf log t0} {
    set name [dict get $st stage]
    if {[gets $ch line] >= 0} {
        puts $lf $line
        if {$stream} { puts $line }
        return
    }
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch}]
    close $lf
    set fh [open $log]; set txt [read $fh]; close $fh
    if {!$stream} { puts "=== $name"; puts -nonewline $txt }
    judge $st $rc $txt
    lappend ::times [list $name [format %.0f [expr {([clock milliseconds]-$t0)/1000.0}]] [expr {$rc ? "failed" : "ok"}]]
    next_stage $lane $stream
}
foreach l {selftests benches after} { set todo_$l [lmap st $stages { expr {[dict get $st lane] eq $l ? $st : [continue]} }] }
set open_lanes 2
next_stage selftests 0
next_stage benches 1
while {$open_lanes > 0} { vwait open_lanes }
set open_lanes 1
next_stage after 1
while {$open_lanes > 0} { vwait open_lanes }

puts "\n=== stage times (self-tests beside the benches, then the planted faults)"
foreach t $times { puts [format "  %-24s %6s s  %s" {*}$t] }
puts [format "  %-24s %6.0f s" total [expr {([clock milliseconds]-$t00)/1000.0}]]
# the slowest runs: where the time goes (a list that cannot be made is a failure)
puts ""
if {[catch {exec tclsh [file join $root flow ci_time.tcl] -slowest -n 10 2>@1} out]} { incr fail; puts "FAIL the slowest runs: $out" } else { puts $out }
# the figures not yet met, last before the closing line (a malformed list fails)
puts ""
if {[catch {exec tclsh [file join $root flow open_list.tcl] 2>@1} out]} { incr fail }
puts $out
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
