#!/usr/bin/env tclsh
# Hold measured results against the specification table (spec/*.tsv).
#   tclsh flow/check_spec.tcl -form short|full ?-block name? ?-report file.md?
# Per row: the value at every corner of the row's set (ci_corners in the short form, signoff_corners
# in the full one), judged by flow/verdict.tcl against the specification's limit (ci_limit in the short form when the
# row gives one); the worst corner is shown with the figure the brief states.
# check kinds: min (value >= limit), max (value <= limit), eq (value == limit),
#              report (must be measured, a finite number), abs (|value| <= limit)
# Missing results, NaN, Inf, a count below 0 (a row of unit count or runs: verdict::negative), a
# run error, a result file that does not parse (flow/common.tcl read_result_file), a result of the
# other form (its `_form` line, flow/run_bench.tcl), a stale
# result (not made from today's inputs on a commit: its `_inputs` hash is not that of the bench's
# inputs now, flow/inputs.tcl, naming the input that changed; its `_commit` is missing, `none`,
# `-dirty` or a commit git does not find), a malformed
# row, an unknown corner, a row or bench set to skip: FAIL with the cause.
# The open list (spec/open.tsv, verdict::open_read): a corner that fails and is listed there is OPEN
# and does not fail the run; one that fails and is not listed fails it; a listed corner that this
# run checked and that now meets its limit fails the run until its line is removed.  A line whose
# measured value is `error` holds a run that gives no figure there (its cause in the line); once
# the run gives a figure, the line must be updated or removed.  A line of a named item (an id of
# spec/items.txt, corner -) is checked for its form here (verdict::open_check: a known item, its
# done_when as limit, a measured figure with its unit or not built / not run); whether the item is
# done is held on the tree by flow/open_list.tcl (`make open`, the end of `make test`), not by a
# run's results.  An unreadable items table fails the run.  The list is printed at the end.
# A corner whose run did not end within its hang guard (result HANG, flow/run_bench.tcl) cannot be
# judged: the row's verdict is HANG, naming bench, corner and run folder, counted as failed, and
# spec/open.tsv cannot make it OPEN (a hang is a machine error, not a figure not yet met).
# -block NAME checks only the rows whose block column is NAME (a block that no
# row names is an error); without -block, fewer rows checked than spec/frozen.txt holds fails the run.
# Closes with "N passed, N failed" (a HANG row counts as failed); exit 1 on any failure.
source [file join [file dirname [info script]] common.tcl]

set form short; set block {}; set report {}
foreach {k v} $argv {
    switch -- $k {
        -form   { set form $v }
        -block  { set block $v }
        -report { set report $v }
        default { die "unknown option $k" }
    }
}
if {$form ni {short full}} { die "form must be short or full, not '$form'" }
set npass 0; set nfail 0; set nopen 0; set nhang 0; set lines {}
proc verdict {v id text} {
    global npass nfail nopen nhang lines
    switch -- $v { PASS { incr npass } OPEN { incr nopen } HANG { incr nhang; incr nfail } default { set v FAIL; incr nfail } }
    puts [format "%-4s %-22s %s" $v $id $text]
    lappend lines [list $v $id $text]
}
set rows {}
foreach t [spec_tables] {
    if {[catch {lappend rows {*}[read_table $t]} err]} { verdict FAIL [file tail $t] "malformed table: $err" }
}
set need {id block figure condition bench measure check limit ci_limit brief unit reason ci_corners signoff_corners}
set spec [dict create]
foreach r $rows {
    set id [expr {[dict exists $r id] ? [dict get $r id] : "?"}]
    set miss [lmap k $need {expr {[dict exists $r $k] ? [continue] : $k}}]
    if {$miss ne {}} { verdict FAIL $id "[dict get $r _file]:[dict get $r _line]: missing columns $miss"; continue }
    if {[dict exists $spec $id]} { verdict FAIL $id "duplicate id"; continue }
    dict set spec $id $r
}
# -block selects the rows by their block column; a block no row names is an error, not "0 passed"
if {$block ne {} && [catch {spec_block_known $spec $block} err]} { die $err }
# the open list: malformed or inconsistent with spec/ and the items table fails the run
set orows {}; set items {}
if {[catch {set items [verdict::items_read]} err]} { verdict FAIL items.txt "items table unreadable: $err" }
if {[catch {set orows [verdict::open_read]} err]} {
    verdict FAIL open.tsv "open list unreadable: $err"
} else {
    foreach p [verdict::open_check $orows $spec $items] { verdict FAIL open.tsv $p }
}
set openat [dict create]
set seen [dict create]
foreach o $orows {
    set k [list [dict get $o id] [dict get $o corner]]
    dict set openat $k $o
    # a named item is held against the tree by flow/open_list.tcl, not by the results of a run
    if {![dict exists $spec [dict get $o id]]} { dict set seen $k "item: held by make open" }
}

# A result is this design's figure when it was made from today's inputs on a commit: its `_inputs`
# equals the hash of the bench's inputs now (flow/inputs.tcl), and its `_commit` is a commit git
# finds, not `-dirty` and not `none`.  Else it is stale, the cause naming the changed input.
# Today's manifest of each bench, once (an unknown bench or inputs that cannot be hashed: the cause).
if {[catch {load_benches} benches]} { verdict FAIL benches "bench tables unreadable: $benches"; set benches [dict create] }
set nchecked 0
dict for {id r} $spec {
    if {$block ne {} && [dict get $r block] ne $block} continue
    incr nchecked
    set check [dict get $r check]; set lim [dict get $r limit]
    if {$form eq "short" && [dict get $r ci_limit] ne "-"} { set lim [dict get $r ci_limit] }
    if {$check ni $verdict::checks} { verdict FAIL $id "unknown check '$check'"; continue }
    if {$check ne "report" && ![is_number $lim]} { verdict FAIL $id "limit '$lim' is not a number"; continue }
    set set [dict get $r [expr {$form eq "full" ? "signoff_corners" : "ci_corners"}]]
    if {$set eq "skip"} { verdict FAIL $id "corner set 'skip' in the $form form: every row is checked in both forms"; continue }
    if {[catch {set cl [corners::set_of $set]} err]} { verdict FAIL $id $err; continue }
    set meas [dict get $r measure]; set bench [dict get $r bench]
    set worst {}; set wc {}; set errs {}; set ok 1; set vals {}; set opened {}; set failed {}; set hung {}
    foreach c $cl {
        set d [read_result $bench $c]
        set k [list $id $c]
        set listed [dict exists $openat $k]
        set lerr [expr {$listed && [dict get $openat $k measured] eq "error"}]
        # no end within the hang guard: not judged, and no line of the open list holds it
        if {[dict exists $d HANG]} {
            if {$listed} { dict set seen $k "HANG here: a machine error, the list cannot hold it (see the row)" }
            lappend hung "HANG [join [dict get $d HANG] {; }]"; set ok 0
            continue
        }
        set rf [result_file $bench $c]
        if {[file exists $rf] && ![dict exists $d ERROR]} {
            lassign [inputs::today $benches $bench] tok tm
            set why [expr {$tok ? [inputs::result_problem $::ROOT $d $rf $tm] : $tm}]
            if {$why ne ""} {
                if {$listed} { dict set seen $k "stale result here (see the row)" }
                lappend errs "$c: the result of $bench is stale: $why"; set ok 0
                continue
            }
        }
        # a result of another form (a stale sign-off run in a CI check, a CI run in the sign-off)
        # or of no stated form is not this check's figure, and no line of the open list holds it
        if {![dict exists $d ERROR] && (![dict exists $d _form] || [dict get $d _form] ne $form)} {
            set rf [expr {[dict exists $d _form] ? "the [dict get $d _form] form" : "no stated form"}]
            if {$listed} { dict set seen $k "result of $rf here, not the $form form (see the row)" }
            lappend errs "$c: the result of $bench is of $rf, this check is the $form form: run it in the $form form"; set ok 0
            continue
        }
        # no valid figure: a failure, OPEN only where the list says this run errors
        set nofig {}
        if {[dict exists $d ERROR]} {
            set nofig [join [dict get $d ERROR] {; }]
        } elseif {![dict exists $d $meas]} {
            set nofig "figure '$meas' missing from $bench"
        } elseif {![is_number [dict get $d $meas]]} {
            set nofig "'[dict get $d $meas]' is not a finite number"
        } elseif {[set neg [verdict::negative [dict get $r unit] [dict get $d $meas]]] ne {}} {
            set nofig $neg
        }
        if {$nofig ne {}} {
            if {$lerr} {
                dict set seen $k "OPEN (no figure here)"; lappend opened "$c error"; append nofig " (listed)"
                lappend errs "$c: $nofig"
            } else {
                if {$listed} { dict set seen $k "no valid figure here (see the row)" }
                lappend errs "$c: $nofig"; set ok 0
            }
            continue
        }
        set v [dict get $d $meas]
        # one rule with the sign-off report (verdict::cell)
        lassign [verdict::cell $check $lim $v $listed $lerr] word why
        if {$lerr} {
            dict set seen $k "gives a figure now ($v): write it in the line, or remove the line if met"
            lappend errs "$c: $why"; set ok 0
        } elseif {$listed && $word eq "FAIL"} {
            dict set seen $k "PASSES now ($v): remove this line"
            lappend errs "$c: $why"; set ok 0
        } elseif {$word eq "OPEN"} {
            dict set seen $k "OPEN ($v here)"; lappend opened "$c $v"
        } elseif {$word eq "FAIL"} { set ok 0; lappend failed "$c $v" }
        lappend vals $v
        if {[verdict::worse $check $lim $v $worst]} { set worst $v; set wc $c }
    }
    set lims [expr {$check eq "report" ? "report only" : "$check $lim"}]
    if {$check eq "report" && [llength $vals] > 1} {
        set shown "[format %.5g [tcl::mathfunc::min {*}$vals]]..[format %.5g [tcl::mathfunc::max {*}$vals]] over [llength $vals] corners"
    } else {
        set shown "[expr {$worst eq {} ? {--} : [format %.5g $worst]}] @$wc"
    }
    set txt "[dict get $r figure] = $shown [dict get $r unit] | ours: $lims | brief: [dict get $r brief]"
    if {$failed ne {}} { append txt " | fails at (not in spec/open.tsv): [join $failed {, }]" }
    if {$opened ne {}} { append txt " | open (spec/open.tsv): [join $opened {, }]" }
    if {$errs ne {}} { append txt " | [join $errs { | }]" }
    if {$hung ne {}} {
        verdict HANG $id "$bench did not end at [llength $hung] corner[expr {[llength $hung] == 1 ? {} : {s}}] (cannot be judged) | [join $hung { | }] | $txt"
        continue
    }
    verdict [expr {!$ok ? "FAIL" : ($opened ne {} ? "OPEN" : "PASS")}] $id $txt
}
if {$block eq {}} {
    # a row that stops being checked must be seen: count against the frozen table
    if {[catch {set nfrozen [llength [read_table [frozen_file]]]} err]} {
        verdict FAIL frozen.txt "cannot count the frozen rows: $err"
    } elseif {$nchecked < $nfrozen} {
        verdict FAIL rows "$nchecked rows checked in the $form form, fewer than the $nfrozen rows of [file tail [frozen_file]]"
    }
}
set otext [verdict::open_text $orows $seen $form]
if {$report ne {}} {
    set fh [open $report w]
    puts $fh "| verdict | id | figure (worst @corner) / limit / brief |\n|---|---|---|"
    foreach l $lines { puts $fh "| [lindex $l 0] | [lindex $l 1] | [string map {| /} [lindex $l 2]] |" }
    puts $fh "\n```\n$otext```"
    close $fh
}
puts ""
puts -nonewline $otext
puts "$nopen open (listed in spec/open.tsv)"
if {$nhang} { puts "HANG: $nhang row[expr {$nhang == 1 ? {} : {s}}] with a run that did not end within its hang guard (a machine error, counted as failed)" }
puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
