#!/usr/bin/env tclsh
# CI time: what each run of `make test` cost, and the benchmark of the whole CI on two cores.
#   tclsh flow/ci_time.tcl -slowest ?-n 10? ?-build DIR?
#       the N slowest runs of the last `make test` in DIR (default build/): every bench run (its
#       result file's _runtime_s, build/results/<bench>/<corner>.res) and every planted fault and
#       prep template (the fault stage's log, build/stage_planted_faults.log: its `done` lines),
#       slowest first; tests/run.tcl prints it after its stage table.
#   tclsh flow/ci_time.tcl -bench ?-cpus 0,1? ?-out doc/ci_time.md? ?-cost benches/ci_cost.tsv?
#       (`make ci-time`) a clean clone of HEAD in build/ci_time/clone, run as a fresh machine would
#       (`env -i` with PATH, PDK_ROOT and an empty HOME), `bash .ci/run` under `taskset -c CPUS`;
#       writes the report OUT (commit, the cores it ran on and the machine's, the wall time of
#       .ci/run, its closing line, its stage table and its ten slowest runs) and the measured cost
#       table COST (bench | ci_s: the longest run of each bench in that run, and fault:ID rows, the
#       run of each planted fault), by which flow/run_all.tcl and flow/plant_faults.tcl start runs.  HEAD must have no tracked changes under cells/ benches/ flow/ spec/ tests/
#       (the report names the commit it measured).  A benchmark, not a test: no verdict comes from
#       a duration.  Exit 1 when .ci/run fails or its output lacks the stage table or closing line.
#       The run's record (commit, cores, wall time, exit code) goes to build/ci_time/run.txt; the
#       planted faults' closing line is read from the fault stage's own log.
#   tclsh flow/ci_time.tcl -report ?-dir DIR? ?-out FILE? ?-cost FILE?
#       the same report and cost table, written again from the finished run in DIR (default
#       build/ci_time/: run.txt, out.txt, clone/build/).
# Each input is read strictly: a result file without a _runtime_s line, or one that is not a
# number, or a fault log `done` line that does not parse, is an error naming the file and line.
set ::CI_SELF [file normalize [info script]]
source [file join [file dirname [info script]] common.tcl]
namespace eval ci {}

# The slowest N of RUNS ({name seconds} pairs): slowest first, equal times by name.
proc ci::slowest {runs n} {
    foreach r $runs {
        if {[llength $r] != 2 || ![verdict::is_number [lindex $r 1]] || [lindex $r 1] < 0} {
            error "run '$r' is not a name and a time in seconds >= 0"
        }
    }
    lrange [lsort -real -decreasing -index 1 [lsort -index 0 $runs]] 0 [expr {$n - 1}]
}
# Every bench run's time under RESULTS (build/results): {"bench @ corner" seconds}, for the
# benches of the tables (the self-tests' own results there, named tg_*, wk_* ..., are not runs of CI).
proc ci::bench_runs {results} {
    set out {}
    set known [load_benches]
    foreach f [lsort [glob -nocomplain -directory $results */*.res]] {
        set b [file tail [file dirname $f]]; set c [file rootname [file tail $f]]
        if {![dict exists $known $b]} continue
        set fh [open $f]; set t [read $fh]; close $fh
        set v [regexp -all -inline -line {^_runtime_s\s+(\S+)\s*$} $t]
        if {[llength $v] != 2} {
            # a run that failed or hung writes no time: it is named, never left out
            if {[regexp -line {^(ERROR|HANG)\M} $t]} { lappend out [list "$b @ $c (failed: no time)" 0]; continue }
            error "$f: [expr {[llength $v] ? {two _runtime_s lines} : {no _runtime_s line}}]"
        }
        set s [lindex $v 1]
        if {![verdict::is_number $s] || $s < 0} { error "$f: _runtime_s '$s' is not a number of seconds" }
        lappend out [list "$b @ $c" $s]
    }
    return $out
}
# Every planted fault's and prep template's time in the fault stage's log LOG: {"fault ID" s}.
proc ci::fault_runs {log} {
    if {![file exists $log]} { error "no fault stage log $log" }
    set fh [open $log]; set lines [split [read $fh] \n]; close $fh
    set out {}; set n 0
    foreach l $lines {
        incr n
        if {![string match "done *" $l]} continue
        if {![regexp {^done\s+(prep \S+|\S+)\s+\S+\s+([0-9.]+)s(\s.*)?$} $l -> id s]} { error "$log:$n: fault line not understood: '$l'" }
        lappend out [list "fault $id" $s]
    }
    return $out
}
# The measured costs: dict bench -> its longest run (s), from RUNS of ci::bench_runs, and
# fault:ID -> a planted fault's run (s), from runs of ci::fault_runs (prep templates are not faults).
proc ci::costs {runs} {
    set c [dict create]
    foreach r $runs {
        lassign $r name s
        if {[regexp {^(\S+) @ } $name -> b]} {
        } elseif {[regexp {^fault (\S+)$} $name -> id]} { set b fault:$id
        } else continue
        if {![dict exists $c $b] || $s > [dict get $c $b]} { dict set c $b $s }
    }
    return $c
}
# tests/run.tcl's stage table in OUT: list of {stage seconds state}, and the total.
proc ci::stage_table {out} {
    if {![regexp {\n=== stage times[^\n]*\n(.*?)\n  total +([0-9.]+) s\n} $out -> body total]} { error "no stage table ('=== stage times' ... '  total N s') in the output" }
    set rows {}
    foreach l [split $body \n] {
        if {![regexp {^  (.+?) +([0-9.]+) s  (\S+)$} $l -> st s v]} { error "stage table line not understood: '$l'" }
        lappend rows [list $st $s $v]
    }
    list $rows $total
}

if {[file normalize $::argv0] ne $::CI_SELF} return

set mode {}; set n 10; set build $::BUILD; set cpus 0,1; set cidir [file join $::BUILD ci_time]
set out [file join $::ROOT doc ci_time.md]; set costf [file join $::ROOT benches ci_cost.tsv]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    switch -- $k {
        -slowest - -bench - -report { set mode [string range $k 1 end]; continue }
    }
    if {$i + 1 >= [llength $argv]} { die "option $k needs a value" }
    set v [lindex $argv [incr i]]
    switch -- $k {
        -n     { if {![regexp {^[1-9][0-9]*$} $v]} { die "-n must be a positive integer, not '$v'" }; set n $v }
        -build { set build $v }
        -cpus  { if {![regexp {^[0-9]+(,[0-9]+)*$} $v]} { die "-cpus must be a list of core numbers (0,1), not '$v'" }; set cpus $v }
        -out   { set out $v }
        -cost  { set costf $v }
        -dir   { set cidir $v }
        default { die "unknown option $k" }
    }
}
if {$mode eq {}} { die "usage: ci_time.tcl -slowest ?-n N? ?-build DIR? | -bench ?-cpus 0,1? ?-out FILE? ?-cost FILE? | -report ?-dir DIR? ?-out FILE? ?-cost FILE?" }

# The slowest runs of the build in DIR: the bench runs and, when the fault stage ran, the faults.
proc slowest_of {build n} {
    set runs [ci::bench_runs [file join $build results]]
    set flog [file join $build stage_planted_faults.log]
    if {[file exists $flog]} { lappend runs {*}[ci::fault_runs $flog] }
    if {$runs eq {}} { error "no bench run and no fault run in $build" }
    list [ci::slowest $runs $n] [llength $runs]
}

if {$mode eq "slowest"} {
    if {[catch {slowest_of $build $n} r]} { die $r }
    lassign $r top all
    puts "=== the $n slowest runs (of $all: bench runs from build/results, planted faults from the fault stage)"
    foreach t $top { puts [format "  %-40s %8.1f s" {*}$t] }
    exit 0
}

# ---- -bench: the clean-clone run; -report: the report of a finished run
set dir $cidir
set runf [file join $dir run.txt]
if {$mode eq "bench"} {
    if {[catch {exec git -C $::ROOT rev-parse --short HEAD} head]} { die "no git checkout at $::ROOT" }
    set dirty [exec git -C $::ROOT status --porcelain --untracked-files=no -- cells benches flow spec tests .ci Makefile]
    if {[string trim $dirty] ne ""} { die "tracked changes in the tree (commit first: the report names the commit it measured):\n$dirty" }
    file delete -force $dir
    file mkdir [file join $dir home]
    set clone [file join $dir clone]
    exec git clone -q $::ROOT $clone
    set envl [list PATH=$::env(PATH) HOME=[file join $dir home]]
    foreach v {PDK_ROOT PDK} { if {[info exists ::env($v)]} { lappend envl $v=$::env($v) } }
    puts "ci-time: .ci/run of $head in $clone on cores $cpus of [exec nproc --all]"
    set t0 [clock milliseconds]
    set rc [catch {exec env -i {*}$envl taskset -c $cpus bash [file join $clone .ci run] > [file join $dir out.txt] 2>@1} err opts]
    set code [child_exit $rc [expr {$rc ? $opts : {}}]]
    set wall [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    # what the run was, for its report (-report writes it again from this folder)
    set fh [open $runf w]; puts $fh "commit $head\ncpus $cpus\nwall_s $wall\nexit $code"; close $fh
}
# the run's record: commit, cores, wall time, exit code of .ci/run
if {![file exists $runf]} { die "no record of a run in $dir (run.txt): make ci-time first" }
set rec [dict create]
set fh [open $runf]; set rtxt [read $fh]; close $fh
foreach l [split [string trim $rtxt] \n] {
    if {![regexp {^(commit|cpus|wall_s|exit) (\S+)$} $l -> k v] || [dict exists $rec $k]} { die "$runf: line not understood: '$l'" }
    dict set rec $k $v
}
foreach k {commit cpus wall_s exit} { if {![dict exists $rec $k]} { die "$runf: no '$k' line" } }
set head [dict get $rec commit]; set cpus [dict get $rec cpus]; set wall [dict get $rec wall_s]; set code [dict get $rec exit]
set clone [file join $dir clone]
set ncpu [llength [split $cpus ,]]
set host [exec nproc --all]
if {![file exists [file join $dir out.txt]]} { die "no output of the run ($dir/out.txt)" }
set fh [open [file join $dir out.txt]]; set txt [read $fh]; close $fh
if {![regexp -line {^(\d+) passed, (\d+) failed$} [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $txt] end] -> np nf]} {
    die ".ci/run printed no closing 'N passed, N failed' line (output $dir/out.txt)"
}
if {[catch {ci::stage_table $txt} st]} { die "$st (output $dir/out.txt)" }
lassign $st stages total
if {[catch {slowest_of [file join $clone build] 10} r]} { die $r }
lassign $r top all
# the planted faults' closing line, from the fault stage's own log (the fault planter's self-test
# prints a closing line of the same form for its known-bad table, which is not this figure)
set flog [file join $clone build stage_planted_faults.log]
set faults "no closing line of the fault stage"
if {[file exists $flog]} {
    set fh [open $flog]; set ft [read $fh]; close $fh
    set fl [regexp -all -inline -line {^faults: \d+ caught, \d+ escaped$} $ft]
    if {$fl ne {}} { set faults [string range [lindex $fl end] 8 end] }
}
set md {}
lappend md "# CI time" "" \
    "Written by \`make ci-time\` (flow/ci_time.tcl -bench): a clean clone of the commit below, \`.ci/run\` run as a" \
    "fresh machine would (\`env -i\` with PATH, PDK_ROOT and an empty HOME) under \`taskset -c $cpus\`.  The" \
    "machine's other cores are not held free: what else ran on them shares its memory and caches with this run." \
    "A benchmark, not a test: no verdict comes from a duration; the brief's CI paragraph bounds CI at 60" \
    "minutes on two cores (spec/items.txt, ci_time)." "" \
    "| what | value |" "|---|---|" \
    "| commit | `$head` |" \
    "| cores | $ncpu |" \
    "| machine | $host cores (nproc --all) |" \
    "| total | $wall s |" \
    "| result | $np passed, $nf failed |" \
    "| planted faults | $faults |" \
    "| exit code of .ci/run | $code |" "" \
    "## Stage table (tests/run.tcl)" "" "| stage | s | state |" "|---|---:|---|"
foreach s $stages { lappend md "| [lindex $s 0] | [lindex $s 1] | [lindex $s 2] |" }
lappend md "| all stages | $total | |" "" "## The ten slowest runs (of $all)" "" "| run | s |" "|---|---:|"
foreach t $top { lappend md "| [lindex $t 0] | [lindex $t 1] |" }
set fh [open $out w]; puts $fh [join $md \n]; close $fh
# the measured cost table the scheduler starts runs by
set c [ci::costs [concat [ci::bench_runs [file join $clone build results]] [ci::fault_runs $flog]]]
set tl [list "# Measured cost of each bench's run (its longest CI, short-form run) and of each planted fault" \
    "# (fault:ID) in the clean-clone run of `make ci-time` on $ncpu cores ($head, doc/ci_time.md)." \
    "# flow/run_all.tcl starts the run with the longest chain of costs first (a bench not listed costs its" \
    "# row's slowest_s); flow/plant_faults.tcl the fault with the largest cost (a fault not listed costs its" \
    "# check bench's).  Written by flow/ci_time.tcl." \
    "bench | ci_s"]
foreach b [lsort [dict keys $c]] { lappend tl "$b | [dict get $c $b]" }
set fh [open $costf w]; puts $fh [join $tl \n]; close $fh
puts "ci-time: $np passed, $nf failed, $wall s on $ncpu cores; $out and $costf written"
exit [expr {$code != 0 || $nf > 0}]
