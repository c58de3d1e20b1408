#!/usr/bin/env tclsh
# `make test`: every check CI runs, stage by stage, with the time of each stage.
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
#   4 all benches, short form          flow/run_all.tcl -form short
#   5 results against the spec         flow/check_spec.tcl -form short
#   6 fault planter self-test          tests/cases/faults/selftest.tcl (known-bad rows must not count as caught)
#   7 planted faults                   flow/plant_faults.tcl
# Prints the open list (spec/open.tsv: spec rows and named items, flow/open_list.tcl, a list that does not
# hold counts as a failure), then closes with "N passed, N failed" over all stages; exits 1 on any failure.
set root [file normalize [file join [file dirname [info script]] ..]]
set jobs [expr {[info exists env(FLOW_JOBS)] ? $env(FLOW_JOBS) : 2}]
set stages [list \
    "flow self-tests"     [list tclsh [file join $root tests test_flow.tcl]] \
    "sign-off self-tests" [list tclsh [file join $root tests test_signoff.tcl]] \
    "machine set-up"      [list tclsh [file join $root tests test_setup.tcl]] \
    "frozen spec"         [list tclsh [file join $root tests test_spec.tcl]] \
    "conditions"          [list tclsh [file join $root tests test_conditions.tcl]] \
    "gates"               [list tclsh [file join $root tests test_gates.tcl]] \
    "inputs"              [list tclsh [file join $root tests test_inputs.tcl]] \
    "open list"           [list tclsh [file join $root tests test_open.tcl]] \
    "layout gates"        [list tclsh [file join $root tests test_layout_gates.tcl]] \
    "walker checks"       [list tclsh [file join $root tests test_walker.tcl]] \
    "documents"           [list tclsh [file join $root tests test_docs_gates.tcl]] \
    "bench reductions"    [list tclsh [file join $root tests test_bench_reductions.tcl]] \
    "generated files"     [list tclsh [file join $root tests test_generated.tcl]] \
    "pump sizing"         [list tclsh [file join $root tests test_sizing.tcl]] \
    "benches (short)"     [list tclsh [file join $root flow run_all.tcl] -form short -jobs $jobs] \
    "spec check (short)"  [list tclsh [file join $root flow check_spec.tcl] -form short -report [file join $root build report_short.md]] \
    "fault planter self-test" [list tclsh [file join $root tests cases faults selftest.tcl]] \
    "planted faults"      [list tclsh [file join $root flow plant_faults.tcl]] \
]
set pass 0; set fail 0; set times {}
set t00 [clock milliseconds]
foreach {name cmd} $stages {
    set script [lindex $cmd 1]
    puts "=== $name"
    if {![file exists $script]} {
        puts "FAIL $name: [file tail $script] does not exist yet"
        incr fail; lappend times [list $name 0 missing]; continue
    }
    set t0 [clock milliseconds]
    set log [file join $root build stage_[regsub -all {[^a-z]+} $name _].log]
    file mkdir [file dirname $log]
    set rc [catch {exec -ignorestderr {*}$cmd |& tee $log >@stdout} err opts]
    set s [expr {([clock milliseconds]-$t0)/1000.0}]
    set fh [open $log]; set txt [read $fh]; close $fh
    if {$name eq "benches (short)"} {
        # the runner counts runs; a failed run counts once here, its figures fail again in the spec check
        if {$rc} { incr fail } else { incr pass }
    } elseif {[regexp {(\d+) passed, (\d+) failed\s*$} $txt -> p f] ||
              [regexp {faults: (\d+) caught, (\d+) escaped\s*$} $txt -> p f]} {
        # each checker closes with its own count line; add them up
        incr pass $p; incr fail $f
        if {$f == 0 && $rc} { incr fail; puts "FAIL $name: exit code non-zero with no failure counted" }
    } elseif {[regexp {selftest: (PASS|FAIL)} $txt -> v]} {
        if {$v eq "PASS" && !$rc} { incr pass } else { incr fail }
    } else { incr fail; puts "FAIL $name: no closing count line" }
    lappend times [list $name [format %.0f $s] [expr {$rc ? "failed" : "ok"}]]
}
puts "\n=== stage times"
foreach t $times { puts [format "  %-20s %6s s  %s" {*}$t] }
puts [format "  %-20s %6.0f s" total [expr {([clock milliseconds]-$t00)/1000.0}]]
# the figures not yet met, last before the closing line (a malformed list fails)
puts ""
if {[catch {exec tclsh [file join $root flow open_list.tcl] 2>@1} out]} { incr fail }
puts $out
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
