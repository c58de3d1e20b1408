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
