# Shared by the flow's self-tests: the pass/fail counter and a command runner.
# check NAME OK DETAIL: counts a check (globals pass, fail) and prints PASS/FAIL with the detail.
# exec_rc CMD ARGS...: runs a command, stderr joined to stdout; returns {exitcode output}
# (exit code -1 when the command did not end by exiting, e.g. a signal).
set pass 0; set fail 0
proc check {name ok detail} {
    global pass fail
    if {$ok} { incr pass; puts "PASS $name" } else { incr fail; puts "FAIL $name: $detail" }
}
proc exec_rc {args} {
    set rc [catch {exec -ignorestderr {*}$args 2>@1} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $code $out]
}
# Results written by hand (a case's figures, not a run) carry what flow/run_bench.tcl records of a
# run: the commit (`_commit`, this checkout's HEAD) and the hash of the bench's inputs now
# (`_inputs`, flow/inputs.tcl), so the spec check, the sign-off report and the fault planter take
# them as made from today's inputs.  A case bench no table defines gets a row in a table of its own
# (case_bench: DIR/benches.tsv, alone in DIR, which FLOW_BENCH_TABLES then names beside the tables
# it named before).  Needs flow/common.tcl sourced.
proc case_bench {dir bench} {
    set t [file join $dir benches.tsv]
    file mkdir $dir
    if {![file exists $t]} {
        set fh [open $t w]; puts $fh "bench | kind | source | vnom | stage | timeout_s | ci_corners | signoff_corners"; close $fh
    }
    set tabs [expr {[info exists ::env(FLOW_BENCH_TABLES)] ? $::env(FLOW_BENCH_TABLES) : [bench_tables]}]
    if {[file normalize $t] ni [lmap x $tabs {file normalize $x}]} { set ::env(FLOW_BENCH_TABLES) [concat $tabs [list $t]] }
    if {[dict exists [load_benches] $bench]} return
    set fh [open $t a]; puts $fh "$bench | tcl | - | - | 2 | 60 | nom | nom"; close $fh
}
proc head_commit {} {
    if {![info exists ::HEAD_COMMIT]} { set ::HEAD_COMMIT [exec git -C $::ROOT rev-parse --short HEAD] }
    return $::HEAD_COMMIT
}
proc stamp {bench} {
    set b [load_benches]
    if {![dict exists $b $bench]} { error "stamp: no bench table defines $bench" }
    inputs::forget
    return "_commit [head_commit]\n_inputs [inputs::hash [inputs::bench_manifest $::ROOT $bench [dict get $b $bench]]]\n"
}
