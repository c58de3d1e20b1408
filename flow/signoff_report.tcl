#!/usr/bin/env tclsh
# The sign-off report of one block (`make signoff BLOCK=<block>` writes it after the spec check):
#   tclsh flow/signoff_report.tcl BLOCK ?-out FILE? ?-commit STAMP? ?-run_s S? ?-jobs N? ?-since EPOCH?
#   tclsh flow/signoff_report.tcl BLOCK -stamp      (print the commit stamp and exit)
# Writes doc/signoff_<block>.md (or FILE) from the full-form results of the spec rows whose block
# column is BLOCK: build/results/<bench>/<corner>.res at each corner of the row's signoff_corners,
# and the worst device of a stress figure from the walker's WORST lines in
# build/run/<bench>/<corner>/log.txt (flow/stress.tcl).  Every number comes from those files.
#   header: the status line, which names the commit the sign-off ran on (-commit, the stamp taken
#           when the run started with -stamp; without it the tree's stamp now: run_commit in
#           flow/common.tcl, a short hash, `<hash>-dirty` with tracked changes under cells/
#           benches/ flow/ spec/, `none` outside a git checkout), the runs the figures come from
#           (ds::runs: the `_commit` of each result shown), the wall time of the run phase
#           (-run_s), the jobs (-jobs) and the machine's cores, the runs and their times;
#   one table per bench (its rows, corner x row): value / margin (limit side, signed, in the row's
#           unit: positive = met by that much) and the worst device where the log names one; rows
#           without a corner (DRC, LVS) in one table; a comparison bench (BESIDE) shows the same
#           figure of the bench it is compared with at each corner;
#   a summary: per row with a limit, the worst corner, value, limit, margin and verdict.
# A cell whose result is missing, failed (ERROR), not a number, not of the full form (its _form
# line, flow/run_bench.tcl), older than -since (a result this run did not write), run on another
# commit than the stamp or without a recorded one (its `_commit` line), made from other inputs than
# today's or without a recorded input hash (its `_inputs` line against the bench's inputs now,
# flow/inputs.tcl, naming the changed input) says so (the same holds for
# the figure of a comparison bench beside it), and every corner of a row's set is a cell, never
# left out; the report is written, then the script exits 1 with one line naming every such cell
# (the rule of every generated document, flow/doc_lib.tcl).  A stamp that names no commit (`none`,
# not a git checkout) fails the sign-off too.  The status line says "signed off on commit <stamp>"
# only when every cell has a figure from a run on that commit and no row fails; else "not signed
# off", with the commit and the counts.  A cell is judged against the open list by the spec check's
# rule (verdict::cell): a met corner still listed, or a figure where the list says the run gives
# none, is FAIL naming the line to correct, and the script exits 1.  The header's `inputs` line is
# the hash of the block's inputs (inputs::block_manifest): `make open` holds it against today's
# (verdict.tcl, done-when `signoff`).  A count below 0 (a row of
# unit count or runs, verdict::negative in flow/verdict.tcl) and a run time below 0 are errors, so
# named.  An unknown block is an error naming the known ones.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] doc_lib.tcl]

if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} {
    die "usage: signoff_report.tcl BLOCK ?-out FILE? ?-commit STAMP? ?-run_s S? ?-jobs N? ?-since EPOCH? | BLOCK -stamp"
}
set block [lindex $argv 0]
array set O [list -out [file join $::ROOT doc signoff_$block.md] -commit {} -run_s {} -jobs {} -since {}]
set stamp_only 0
for {set i 1} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    if {$k eq "-stamp"} { set stamp_only 1; continue }
    if {![info exists O($k)] || $i + 1 >= [llength $argv]} { die "unknown option or missing value: $k" }
    set O($k) [lindex $argv [incr i]]
}

# the commit the sign-off runs on: the stamp of each result it shows (flow/run_bench.tcl `_commit`)
if {$stamp_only} { puts [run_commit]; exit 0 }
set stamp [expr {$O(-commit) ne {} ? $O(-commit) : [run_commit]}]
set stamp_ok [regexp {^[0-9a-f]{4,40}(-dirty)?$} $stamp]

# A bench compared with another: its table shows the other bench's same figure beside each value.
array set BESIDE {dickson4_load cp4_load}

if {[catch {set spec [spec_rows]} err]} { die $err }
if {[catch {spec_block_known $spec $block} err]} { die $err }
set rows [lmap r [dict values $spec] { expr {[dict get $r block] eq $block ? $r : [continue]} }]
if {[catch {set orows [verdict::open_read]} err]} { die "open list: $err" }
set openat [dict create]
foreach o $orows { dict set openat [list [dict get $o id] [dict get $o corner]] [dict get $o measured] }

# Today's inputs of each bench (inputs::today, flow/inputs.tcl)
if {[catch {load_benches} benches]} { die "bench tables: $benches" }
# the block's inputs now: every input of the benches its sign-off runs and its spec rows
if {[catch {inputs::block_manifest $::ROOT $block} blockman]} { die "the inputs of block $block cannot be hashed: $blockman" }

# the cells without a figure: "row @ corner (bench): why"
set bad {}
set tally [dict create met 0 reported 0 open 0 fail 0 nofig 0]
# the cells whose line of the open list is wrong (a met corner still listed, a figure where the line
# says error): each fails the sign-off, named
set listed_bad {}
# One figure of one run: dict with ok (1 = a number), v, text (the cell's words when not ok)
proc figure {bench corner meas} {
    set f [result_file $bench $corner]
    if {![file exists $f]} { return [dict create ok 0 text "MISSING (no result file)"] }
    if {$::O(-since) ne {} && [file mtime $f] < $::O(-since)} {
        return [dict create ok 0 text "STALE (result older than this run)"]
    }
    set d [read_result $bench $corner]
    if {[dict exists $d ERROR]} {
        set e [lindex [dict get $d ERROR] 0]
        if {[string length $e] > 90} { set e "[string range $e 0 86]..." }
        return [dict create ok 0 text "ERROR: [esc $e]"]
    }
    if {![dict exists $d _form] || [dict get $d _form] ne "full"} {
        return [dict create ok 0 text "NOT THE FULL FORM (run in the [expr {[dict exists $d _form] ? [dict get $d _form] : {unrecorded}}] form)"]
    }
    # the run that made it: on the sign-off's commit, and recorded (flow/run_bench.tcl `_commit`)
    ds::note $bench $corner $d
    if {![dict exists $d _commit]} { return [dict create ok 0 text "COMMIT NOT RECORDED (no _commit line)"] }
    if {[dict get $d _commit] ne $::stamp} {
        return [dict create ok 0 text "OTHER COMMIT (run on [dict get $d _commit], the sign-off names $::stamp)"]
    }
    # made from today's inputs (flow/inputs.tcl): its _inputs the hash of the bench's inputs now
    lassign [inputs::today $::benches $bench] tok tm
    if {!$tok} { return [dict create ok 0 text "INPUTS UNKNOWN ($tm)"] }
    if {![dict exists $d _inputs]} { return [dict create ok 0 text "INPUTS NOT RECORDED (no _inputs line)"] }
    if {[dict get $d _inputs] ne [inputs::hash $tm]} {
        set f [result_file $bench $corner]
        set ch [expr {[catch {inputs::result_manifest $f} old] ? $old : [inputs::diff_text [inputs::diff $old $tm] 3]}]
        return [dict create ok 0 text "OTHER INPUTS (changed since the run: $ch)"]
    }
    if {![dict exists $d $meas]} { return [dict create ok 0 text "MISSING ($meas not in the result)"] }
    set v [dict get $d $meas]
    if {![is_number $v]} { return [dict create ok 0 text "NOT A NUMBER ($v)"] }
    dict create ok 1 v $v
}
# worst device of a figure from the run's WORST lines ("" if the log names none)
proc worst_dev {bench corner meas v} {
    set log [file join [run_dir $bench $corner] log.txt]
    if {![file readable $log]} { return "" }
    set fh [open $log]; set t [read $fh]; close $fh
    foreach {- f wv dev} [regexp -all -inline -line {^WORST\s+(\S+)\s+(\S+)\s+(\S+)} $t] {
        if {$f ne $meas} continue
        set dev [regsub {^xdut\.} $dev {}]
        if {![is_number $wv] || abs(double($wv) - double($v)) > 1e-9 * max(1.0, abs(double($v)))} {
            return "$dev (log: $wv, not this result)"
        }
        return $dev
    }
    return ""
}
proc g {v} { format %.5g $v }
# text in a markdown table cell: a bar inside (|Vgs|) would end the cell
proc esc {s} { string map {| \\|} $s }
proc margin {check lim v} { format %+.3g [expr {0.0 - [verdict::shortfall $check $lim $v]}] }
proc lims {r} { verdict::limit_text $r }
# The cell of one row at one corner; counts it.  Returns {text verdict value}
proc cell {r c} {
    set bench [dict get $r bench]; set meas [dict get $r measure]
    set fg [figure $bench $c $meas]
    if {![dict get $fg ok]} {
        lappend ::bad "[dict get $r id] @ $c ($bench): [dict get $fg text]"; dict incr ::tally nofig
        return [list "**[dict get $fg text]**" NOFIG {}]
    }
    set v [dict get $fg v]
    # a count below 0 is an error, not a figure (flow/verdict.tcl)
    set neg [verdict::negative [dict get $r unit] $v]
    if {$neg ne {}} {
        lappend ::bad "[dict get $r id] @ $c ($bench): ERROR: $neg"; dict incr ::tally nofig
        return [list "**ERROR: [esc $neg]**" NOFIG {}]
    }
    set check [dict get $r check]; set lim [dict get $r limit]
    set dev [worst_dev $bench $c $meas $v]
    set dev [expr {$dev eq "" ? "" : " `$dev`"}]
    if {$check eq "report"} { dict incr ::tally reported; return [list "[g $v]$dev" PASS $v] }
    # one verdict with the spec check (verdict::cell): a met corner still listed fails, naming the line
    set k [list [dict get $r id] $c]
    set listed [dict exists $::openat $k]
    set lerr [expr {$listed && [dict get $::openat $k] eq "error"}]
    lassign [verdict::cell $check $lim $v $listed $lerr] word why
    set txt "[g $v] / [margin $check $lim $v]$dev"
    if {$word eq "PASS"} { dict incr ::tally met; return [list $txt PASS $v] }
    if {$word eq "OPEN"} { dict incr ::tally open; return [list "**$txt OPEN**" OPEN $v] }
    dict incr ::tally fail
    if {$listed} {
        lappend ::listed_bad "[dict get $r id] @ $c: $why"
        return [list "**$txt FAIL: [esc $why]**" FAIL $v]
    }
    list "**$txt FAIL**" FAIL $v
}

# ---- groups: the rows of each bench (first-seen order), corner-less rows together
set groups [dict create]; set nocorner {}
foreach r $rows {
    if {[catch {corners::set_of [dict get $r signoff_corners]} cl]} { die "spec row [dict get $r id]: $cl" }
    if {$cl eq "-"} { lappend nocorner $r; continue }
    dict lappend groups [dict get $r bench] $r
}
set body ""; set summary {}
dict for {bench grs} $groups {
    # the corners of the group in the order of the full set, then any others
    set cl {}
    foreach r $grs { foreach c [corners::set_of [dict get $r signoff_corners]] { if {$c ni $cl} { lappend cl $c } } }
    set full [corners::set_of full]
    set cl [concat [lmap c $full {expr {$c in $cl ? $c : [continue]}}] [lmap c $cl {expr {$c ni $full ? $c : [continue]}}]]
    set conds [lsort -unique [lmap r $grs {dict get $r condition}]]
    append body "\n## $bench\n\n"
    if {[llength $conds] == 1} { append body "Condition: [esc [lindex $conds 0]].\n\n" }
    set hdr "| corner |"; set sep "|---|"
    foreach r $grs {
        append hdr " [dict get $r id] ([lims $r]) |"; append sep "---|"
        if {[info exists BESIDE($bench)]} { append hdr " $BESIDE($bench) [dict get $r measure] |"; append sep "---|" }
    }
    append body "$hdr\n$sep\n"
    array unset W
    foreach c $cl {
        set line "| $c |"
        foreach r $grs {
            set id [dict get $r id]
            if {$c ni [corners::set_of [dict get $r signoff_corners]]} {
                append line " |"
                if {[info exists BESIDE($bench)]} { append line " |" }
                continue
            }
            lassign [cell $r $c] txt vd v
            append line " $txt |"
            if {[info exists BESIDE($bench)]} {
                set fg [figure $BESIDE($bench) $c [dict get $r measure]]
                if {![dict get $fg ok]} { lappend bad "$BESIDE($bench) [dict get $r measure] @ $c (beside [dict get $r id]): [dict get $fg text]" }
                append line [expr {[dict get $fg ok] ? " [g [dict get $fg v]] |" : " **[dict get $fg text]** |"}]
            }
            if {$v ne {} && [verdict::worse [dict get $r check] [dict get $r limit] $v [expr {[info exists W($id)] ? [lindex $W($id) 1] : {}}]]} {
                set W($id) [list $c $v $vd]
            }
            if {$vd eq "NOFIG"} { lappend NOFIG($id) $c }
        }
        append body "$line\n"
    }
    foreach r $grs {
        set id [dict get $r id]
        if {[dict get $r check] eq "report"} continue
        lappend summary [list $r [expr {[info exists W($id)] ? $W($id) : {}}] [expr {[info exists NOFIG($id)] ? $NOFIG($id) : {}}]]
    }
}
if {$nocorner ne {}} {
    append body "\n## Checks without a corner (layout, DRC, LVS)\n\n| row | bench | figure | limit | value / margin |\n|---|---|---|---|---|\n"
    foreach r $nocorner {
        lassign [cell $r -] txt vd v
        append body "| [dict get $r id] | [dict get $r bench] | [dict get $r measure] | [lims $r] | $txt |\n"
        if {[dict get $r check] ne "report"} {
            lappend summary [list $r [expr {$v ne {} ? [list - $v $vd] : {}}] [expr {$vd eq "NOFIG" ? "-" : {}}]]
        }
    }
}

# ---- summary: the worst corner of every row with a limit
set sum "| row | figure | worst corner | value | limit | margin | verdict |\n|---|---|---|---|---|---|---|\n"
foreach s $summary {
    lassign $s r w nofig
    set id [dict get $r id]
    set nl [llength $nofig]
    set miss [expr {$nl == 0 ? "" : " ($nl corner[expr {$nl == 1 ? {} : {s}}] without a figure: [join [lrange $nofig 0 4] {, }][expr {$nl > 5 ? ", ..." : ""}])"}]
    if {$w eq {}} {
        append sum "| $id | [esc [dict get $r figure]] | -- | **no figure** | [lims $r] | -- | **MISSING**$miss |\n"
        continue
    }
    lassign $w c v vd
    set word [dict get {PASS met OPEN OPEN FAIL FAIL} $vd]
    if {$nofig ne {}} { set word "**MISSING**" }
    append sum "| $id | [esc [dict get $r figure]] | $c | [g $v] | [lims $r] | [margin [dict get $r check] [dict get $r limit] $v] | $word$miss |\n"
}

# ---- header: status (the commit), runs, times
set ncores [expr {[catch {exec nproc} n] ? "unknown" : $n}]
set nruns 0; set tsum 0.0; set tmax -1.0; set tmaxat ""
set runs {}; set negt {}
foreach r $rows {
    foreach c [corners::set_of [dict get $r signoff_corners]] {
        set k [list [dict get $r bench] $c]
        if {$k in $runs} continue
        lappend runs $k
        set d [read_result {*}$k]
        if {[dict exists $d _runtime_s] && [is_number [dict get $d _runtime_s]]} {
            set t [dict get $d _runtime_s]
            # a run time below 0 is no run time: named in the header, and the script fails
            if {$t < 0} {
                lappend negt "[lindex $k 0] @ [lindex $k 1] ($t s)"
                lappend bad "[lindex $k 0] @ [lindex $k 1]: _runtime_s $t is negative"; continue
            }
            incr nruns
            set tsum [expr {$tsum + $t}]
            if {$t > $tmax} { set tmax $t; set tmaxat "[lindex $k 0] @ [lindex $k 1]" }
        }
    }
}
# the status: signed off only on a commit (no tracked changes), every cell a figure of a run on it,
# no row failed and no corner open (a corner listed in spec/open.tsv is not met: the block is not
# signed off while it stands)
set nfail [dict get $tally fail]; set nopen [dict get $tally open]; set nbad [llength $bad]
if {!$stamp_ok} { lappend bad "the sign-off names no commit ('$stamp'): its runs must be made in a git checkout" }
set dirty [string match *-dirty $stamp]
if {$stamp_ok && $bad eq {} && $nfail == 0 && $nopen == 0 && !$dirty} {
    set status "Status: **signed off on commit `$stamp`**: every limit met at every corner of its row's set; every figure from a run on that commit."
} elseif {$stamp_ok && $bad eq {} && $nfail == 0} {
    set why {}
    if {$nopen} { lappend why "$nopen corner(s) not met, listed in `spec/open.tsv` (OPEN)" }
    if {$dirty} { lappend why "the tree had tracked changes not in that commit" }
    set status "Status: **not signed off** on commit `$stamp`: [join $why {; }]; every other limit met at every corner of its row's set; every figure from a run on that commit."
} else {
    set status "Status: **not signed off** on commit `$stamp`: $nfail failed, $nbad cell(s) or run time(s) without a valid figure from a run on that commit"
    append status [expr {$nopen ? ", $nopen corner(s) open (listed in `spec/open.tsv`)" : ""}]
    append status [expr {$stamp_ok ? "." : "; the stamp names no commit."}]
    if {$listed_bad ne {}} { append status " Lines of `spec/open.tsv` to correct: [join $listed_bad {; }]." }
}
set md "# $block sign-off, full form (generated)\n\n$status\n\n[ds::runs]\n\n"
append md "Written by `flow/signoff_report.tcl $block` (`make signoff BLOCK=$block`) from the result files in\n"
append md "`build/results/` and the overstress walker's WORST lines in `build/run/`; do not edit by hand.\n"
append md "Cells: value / margin in the row's unit (limit side: positive = met by that much), the worst\n"
append md "device (below `xdut`) for a stress figure; OPEN = not met and listed in `spec/open.tsv`, FAIL = not\n"
append md "met and not listed (or met and still listed: remove the line); MISSING / ERROR / NOT THE FULL FORM / STALE /\n"
append md "OTHER COMMIT / COMMIT NOT RECORDED / OTHER INPUTS / INPUTS NOT RECORDED / INPUTS UNKNOWN =\n"
append md "no figure from this run.\n\n"
append md "| | |\n|---|---|\n"
append md "| commit | `$stamp` |\n"
append md "| inputs | `[inputs::hash $blockman]` ([dict size $blockman] inputs: the files of its benches, their flow scripts and spec files, and its spec rows; flow/inputs.tcl) |\n"
append md "| run phase, wall | [expr {$O(-run_s) eq {} ? {not given} : "$O(-run_s) s"}] |\n"
append md "| jobs / cores | [expr {$O(-jobs) eq {} ? {not given} : $O(-jobs)}] / $ncores |\n"
append md "| runs with a result | $nruns of [llength $runs]; sum of their run times [format %.0f $tsum] s[expr {$nruns ? ", longest [format %.0f $tmax] s ($tmaxat)" : ""}][expr {$negt eq {} ? "" : "; **ERROR: run time below 0: [join $negt {, }]**"}] |\n"
append md "| row x corner cells | [dict get $tally met] met, [dict get $tally open] open, [dict get $tally fail] failed, [dict get $tally nofig] without a figure; [dict get $tally reported] reported (no limit) |\n"
append md "\n## Worst corner per row\n\n$sum"
append md $body
file mkdir [file dirname $O(-out)]
set fh [open $O(-out) w]; puts -nonewline $fh $md; close $fh
puts "wrote $O(-out): [dict get $tally met] met, [dict get $tally open] open, [dict get $tally fail] failed, [dict get $tally nofig] without a figure"
if {$listed_bad ne {}} {
    puts stderr "ERROR: [llength $listed_bad] cell(s) met or with a figure where spec/open.tsv says otherwise (see $O(-out)): [join $listed_bad {; }]"
}
if {$bad ne {}} {
    puts stderr "ERROR: [llength $bad] cell(s) or run time(s) without a valid figure from this run (see $O(-out)): [join $bad {; }]"
}
if {$bad ne {} || $listed_bad ne {}} { exit 1 }
