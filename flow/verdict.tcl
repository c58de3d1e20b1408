# The one place where a figure is held against a limit, and the one list of figures not yet met.
# Sourced by flow/common.tcl, so check_spec, plant_faults, the datasheets and the tests all judge
# with the same procedures (tests/test_gates.tcl exercises them at and just past every limit).
#
#   verdict::is_number V          1 if V is a finite decimal number (NaN, +-Inf, 1e999, hex, text: 0)
#   verdict::compare V OP LIM     V OP LIM for OP in >= <= > < == !=, both finite numbers, else error
#   verdict::judge CHECK LIM V    {ok why}: does V meet the spec check (min max abs eq report)?
#                                 a value that is not a finite number never meets any check
#   verdict::worse CHECK LIM V W  1 if V is further from meeting the check than W (the row's worst)
#   verdict::cell CHECK LIM V LISTED LERR  {PASS|OPEN|FAIL why}: one cell against the open list
#   verdict::negative UNIT V      "" or the cause why V cannot be a figure of UNIT (a count below 0)
#   verdict::open_read ?FILE?     rows of spec/open.tsv (env FLOW_OPEN_TABLE for tests)
#   verdict::items_read ?FILE?    rows of spec/items.txt, the items the list is held against (env FLOW_ITEMS_TABLE)
#   verdict::done_when TEXT SPEC ?ROOT?  {1 why} / {0 why}: is an item's done_when met on the tree
#   verdict::open_check ROWS SPEC ?ITEMS?  problems of the list's form: spec rows (ids, corners, limits), items
#   verdict::open_hold ROWS SPEC ITEMS ?ROOT? ?STATE?  the same, and the list against the items' state on the tree
#   verdict::open_ready ROW ?ROOT?  why a line cannot stand at a release ("" when it can)
#   verdict::reports_hold ROWS SPEC ROOT  the list against the committed sign-off reports
#   verdict::open_text ROWS ?SEEN? the list as printed at the end of every spec check
namespace eval verdict {
    variable checks {min max abs eq report}
    variable open_cols {id corner measured limit cause tracked}
    # the units of spec/ whose figures count something (errors, failing bits, runs): never below 0
    variable counted {count runs}
}

proc verdict::is_number {v} {
    # plain decimal only: Tcl's own `string is double` takes 1e999 (= Inf), "Inf", "NaN", 0x10
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} { return 0 }
    if {[catch {expr {double($v)}} d]} { return 0 }
    expr {$d == $d && abs($d) < Inf}
}

proc verdict::compare {v op lim} {
    foreach {what x} [list value $v limit $lim] {
        if {![is_number $x]} { error "$what '$x' is not a finite number" }
    }
    switch -- $op {
        >= { expr {double($v) >= double($lim)} }
        <= { expr {double($v) <= double($lim)} }
        >  { expr {double($v) >  double($lim)} }
        <  { expr {double($v) <  double($lim)} }
        == { expr {double($v) == double($lim)} }
        != { expr {double($v) != double($lim)} }
        default { error "unknown comparison '$op'" }
    }
}

# Returns {1 text} when V meets the check, {0 cause} when it does not.
proc verdict::judge {check lim v} {
    variable checks
    if {$check ni $checks} { error "unknown check '$check' (known: $checks)" }
    if {![is_number $v]} { return [list 0 "'$v' is not a finite number"] }
    if {$check eq "report"} { return [list 1 "measured"] }
    if {![is_number $lim]} { error "limit '$lim' of a $check check is not a finite number" }
    switch -- $check {
        min { set ok [compare $v >= $lim]; set op ">=" }
        max { set ok [compare $v <= $lim]; set op "<=" }
        eq  { set ok [compare $v == $lim]; set op "==" }
        abs { set ok [compare [expr {abs(double($v))}] <= $lim]; set op "|.| <=" }
    }
    list $ok "$v [expr {$ok ? {meets} : {fails}}] $op $lim"
}

# How far a value is from meeting its check (larger is worse); used to pick a row's worst corner.
proc verdict::shortfall {check lim v} {
    switch -- $check {
        min { expr {double($lim) - double($v)} }
        max { expr {double($v) - double($lim)} }
        abs { expr {abs(double($v)) - double($lim)} }
        eq  { expr {abs(double($v) - double($lim))} }
        default { return 0 }
    }
}
proc verdict::worse {check lim v w} {
    if {$w eq {}} { return 1 }
    if {$check eq "report"} { return 0 }
    expr {[shortfall $check $lim $v] > [shortfall $check $lim $w]}
}
# The verdict of one cell (a row at a corner) against the open list, one rule for the spec check and
# the sign-off report: {PASS|OPEN|FAIL why}.  LISTED: the list has a line of the row at this corner;
# LERR: that line says the run gives no figure (measured `error`).  A value that meets the check and
# is listed fails ("remove the line"), one that fails and is listed is OPEN, one that fails and is
# not listed fails; a figure where the list says error fails ("update the line").
proc verdict::cell {check lim v listed lerr} {
    lassign [judge $check $lim $v] good why
    if {$lerr} { return [list FAIL "$v measured but spec/open.tsv lists an error here: update the line"] }
    if {$listed && $good} { return [list FAIL "$v meets $check $lim but spec/open.tsv lists it: remove the line"] }
    if {$listed} { return [list OPEN "$v here, listed in spec/open.tsv"] }
    if {!$good} { return [list FAIL $why] }
    list PASS $why
}
# A count that comes out below 0 is a broken measurement, not a figure that meets `max` or a report:
# the spec check and the sign-off report make it an error (the row's unit says it is a count).
proc verdict::negative {unit v} {
    variable counted
    if {$unit in $counted && [is_number $v] && double($v) < 0} { return "a $unit cannot be negative: '$v' is an error, not a figure" }
    return ""
}

# ---------------------------------------------------------------- the open list (spec/open.tsv)
# id | corner | measured | limit | cause | tracked | analysis | attempts
# Two kinds of line:
#   a spec row and corner: id a spec row; corner one corner of that row's CI or sign-off set (or -
#     for a row without corners); measured: the value seen there, or `error` where the run gives no
#     figure (a run that does not finish, its cause in `cause`); limit: the row's check and limit as
#     in spec/ ("min 7.5");
#   a named item (spec/items.txt): an item of the brief or of our own sign-off that is not built, not
#     run or not met; corner `-`; measured: the best figure so far, a number and its unit ("7.734 V"),
#     or `not built` / `not run`; limit: the item's done_when as written in spec/items.txt.
#   cause: what is known of it; tracked: where the work on it is tracked (issue, notes file);
#   analysis: `-`, or the analysis that shows the line out of reach: PATH.md#ANCHOR (PATH from the
#     repository root, `<a id="ANCHOR">` in it);
#   attempts: `-`, or the recorded attempts at it, at most three, `COMMIT:FIGURE; COMMIT:FIGURE; ...`
#     (a commit of 7-40 hex digits, the figure it measured: a number, its unit where it has one).
# A list without the last two columns (the flow's own test cases) reads `-` in both; open_hold, the
# check of `make open` and `make release`, wants them.  `make release` lets a line stand only with
# an analysis in a tracked file and three attempts: three commits git finds, each a change under
# cells/ or benches/, each figure failing the line's limit (open_ready).
#
# spec/items.txt: id | from | words | what | done_when -- the items the list is held against.
#   from: brief (words: the brief's own words, verbatim: tests/test_open.tcl finds each in the
#   brief's text) or ours (words: where our sign-off states it); done_when: one of the
#   words below, which verdict::done_when evaluates on the tree:
#   row ID                   spec row ID exists
#   rows BLOCK extracted     BLOCK has a spec row whose bench runs on an extraction: the bench's
#                            column `extraction` (benches/*/benches.tsv) names an RC corner of
#                            spec/extraction.txt (`-`: none; tests/test_conditions.tcl holds the
#                            column to the bench's source).  The rows' condition text is prose and
#                            is not read; a bench without the column, or naming another RC corner,
#                            is an error
#   rows BLOCK mc            BLOCK has a spec row whose corner sets are Monte Carlo corners (_mm) only
#   corner ROW CORNER        spec row ROW's sign-off set holds CORNER
#   cicorners ROW...         the CI set of each ROW holds the typical corner (tt_nom_27) and at least
#                            two extreme ones (other corners, not Monte Carlo): the brief's CI paragraph
#   signoff BLOCK            doc/signoff_BLOCK.md (flow/signoff_report.tcl) names a commit git finds
#                            (not +dirty) and says every cell met: "N met, 0 open, 0 failed, 0 without
#                            a figure", runs with a result "N of N", its status line "signed off on
#                            commit `HASH`" names that commit alone (no tracked changes), and its
#                            summary holds every row of BLOCK at the limit spec/ holds now, and the
#                            report is current: the block's inputs now (inputs::block_manifest: the
#                            files of the benches its sign-off runs, their flow scripts and spec
#                            files, its spec rows) hash to the report's `| inputs |` line, or, in a
#                            report without one, equal those of its commit's tree (report_current);
#                            else not done, naming the inputs changed since
#   signed ROW...            each ROW (a row with a limit) is `met` in the summary of its block's
#                            sign-off report, which names a commit git finds, at the limit spec/
#                            holds now, and the report is current (as for signoff)
#   catch FAULT TERM[, TERM...]  faults/faults.tsv row FAULT is active and every alternative of its
#                            catch holds one of the TERMs as written there (spec:ROW: that row must
#                            fail), so the fault stage demands one of them
#   file PATH                PATH exists
#   complete PATH            PATH (a generated document) exists and no line of it holds the marker
#                            of a cell without a figure, `**MISSING**` (flow/doc_lib.tcl ds::missing:
#                            "**MISSING** (not run: ...)", "**MISSING** (ERROR: ...)", "**MISSING**
#                            (no figure at ...)"; verdict::nofigure)
#   stamped PATH             PATH (a generated document) names the runs of its figures in its line
#                            "Figures from runs ..." (flow/doc_lib.tcl ds::runs): each a commit git
#                            finds; none without a commit, from a tree with changes or unread; and
#                            each bench it names has the inputs now that it had on its commit
#                            (runs_current), else not done, naming the inputs changed since
#   citime SECONDS CORES     doc/ci_time.md (flow/ci_time.tcl -bench) names a commit git finds
#                            (`| commit | `HASH` |`), the result (`| result | N passed, 0 failed |`,
#                            N >= 1), the cores (`| cores | N |`, an integer from 1 to CORES) and the
#                            total (`| total | T s |`, above 0 and at most SECONDS).  Read strictly:
#                            each line of its first table once in the form flow/ci_time.tcl writes
#                            (those and machine, planted faults, exit code of .ci/run), the cores
#                            within the machine's, and the result as the run's other lines state
#                            it (`| exit code of .ci/run | E |`: 0 exactly when nothing failed;
#                            `| planted faults | C caught, X escaped |`: C within the passes, X
#                            within the failures, no closing line a failure; each stage of its
#                            stage table not `ok` a failure); a field missing, written twice,
#                            garbled or at odds with those is an error
# A done_when that cannot be evaluated (an unknown word, a garbled report, a row it needs missing)
# is an error, never "done".
namespace eval verdict {
    variable open_more {analysis attempts}
    variable item_cols {id from words what done_when}
    variable done_words {row rows corner cicorners signoff signed catch file complete stamped citime}
    variable typical tt_nom_27
}
proc verdict::open_file {} {
    if {[info exists ::env(FLOW_OPEN_TABLE)]} { return $::env(FLOW_OPEN_TABLE) }
    file join $::ROOT spec open.tsv
}
proc verdict::items_file {} {
    if {[info exists ::env(FLOW_ITEMS_TABLE)]} { return $::env(FLOW_ITEMS_TABLE) }
    file join $::ROOT spec items.txt
}
proc verdict::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# S as a regular expression matching itself
proc verdict::re_quote {s} { regsub -all {[][{}()*+?.\\^$|]} $s {\\&} }
proc verdict::open_read {{file {}}} {
    variable open_cols; variable open_more
    if {$file eq {}} { set file [open_file] }
    set out {}
    foreach r [read_table $file] {
        set at "$file:[dict get $r _line]"
        foreach k $open_cols {
            if {![dict exists $r $k]} { error "$at: column '$k' missing (columns: [join [concat $open_cols $open_more] { | }])" }
        }
        set has [lmap k $open_more {expr {[dict exists $r $k] ? $k : [continue]}}]
        if {[llength $has] == 1} { error "$at: column '$has' without '[lsearch -inline -not $open_more $has]': the two go together" }
        dict set r _short [expr {$has eq {}}]
        foreach k $open_more { if {![dict exists $r $k]} { dict set r $k - } }
        lappend out $r
    }
    return $out
}
proc verdict::items_read {{file {}}} {
    variable item_cols
    if {$file eq {}} { set file [items_file] }
    set rows [read_table $file]
    set seen {}
    foreach r $rows {
        set at "[file tail $file]:[dict get $r _line]"
        foreach k $item_cols {
            if {![dict exists $r $k]} { error "$at: column '$k' missing (columns: [join $item_cols { | }])" }
        }
        set id [dict get $r id]
        if {![regexp {^[a-z][a-z0-9_]*$} $id]} { error "$at: item id '$id' is not a name (a-z, 0-9, _)" }
        if {$id in $seen} { error "$at: item '$id' twice" }
        lappend seen $id
        if {[dict get $r from] ni {brief ours}} { error "$at: $id: from '[dict get $r from]' is neither brief nor ours" }
        if {[catch {done_parse [dict get $r done_when]} err]} { error "$at: $id: $err" }
    }
    return $rows
}
# A done_when as {word arg...} (catch: {catch FAULT {TERM...}}); an error when it is not one.
proc verdict::done_parse {text} {
    variable done_words
    set ws [regexp -all -inline {\S+} $text]
    set w [lindex $ws 0]; set a [lrange $ws 1 end]; set n [llength $a]
    switch -- $w {
        row - signoff {
            if {$n != 1} { error "'$w' takes one name: '$text'" }
        }
        file - complete - stamped {
            if {$n != 1} { error "'$w' takes one path: '$text'" }
            set p [lindex $a 0]
            if {[file pathtype $p] ne "relative" || ".." in [file split $p]} { error "'$w' takes a path inside the repository: '$text'" }
        }
        rows {
            if {$n != 2 || [lindex $a 1] ni {extracted mc}} { error "'rows' takes BLOCK extracted|mc: '$text'" }
        }
        corner {
            if {$n != 2} { error "'corner' takes ROW CORNER: '$text'" }
            corners::parse [lindex $a 1]
        }
        cicorners - signed {
            if {$n < 1} { error "'$w' takes one row or more: '$text'" }
        }
        catch {
            if {$n < 2} { error "'catch' takes FAULT TERM[, TERM...]: '$text'" }
            set terms {}
            foreach t [split [join [lrange $a 1 end] " "] ,] {
                set t [string trim $t]
                if {$t eq {}} { error "'catch' with an empty term: '$text'" }
                lappend terms $t
            }
            return [list catch [lindex $a 0] $terms]
        }
        citime {
            if {$n != 2 || ![is_number [lindex $a 0]] || ![is_number [lindex $a 1]] || [lindex $a 0] <= 0 || [lindex $a 1] <= 0} {
                error "'citime' takes SECONDS CORES, two numbers above 0: '$text'"
            }
        }
        default { error "unknown done-when word '$w' (known: $done_words)" }
    }
    return $ws
}
# The CI set of a spec row against the brief's CI paragraph: "" when it holds the typical corner
# and at least two extreme ones, else what it lacks.  ci_applies: the rule holds a row with corners
# that is not a Monte Carlo row (`none`: DRC, LVS, tables; _mm: the brief's short Monte Carlo).
proc verdict::ci_gap {r} {
    variable typical
    set cl [corners::set_of [dict get $r ci_corners]]
    set ext [lsort -unique [lmap c $cl {expr {$c ne $typical && $c ne "-" && ![string match *_mm_* $c] ? $c : [continue]}}]]
    set miss {}
    if {$typical ni $cl} { lappend miss "no typical corner ($typical)" }
    if {[llength $ext] < 2} { lappend miss "[llength $ext] extreme corner[expr {[llength $ext] == 1 ? {} : {s}}][expr {$ext eq {} ? {} : " ([join $ext {, }])"}]" }
    join $miss ", "
}
proc verdict::ci_applies {r} {
    set cl [corners::set_of [dict get $r ci_corners]]
    expr {$cl ne {-} && [lsearch -not -glob $cl *_mm_*] >= 0}
}
# A report's commit line (flow/signoff_report.tcl's header): {1 hash} or {0 why}; an error when
# the report names none.
proc verdict::report_commit {root text what} {
    if {![regexp -line {^\| commit \| `([^`]*)` \|\s*$} $text -> st]} { error "$what names no commit (no '| commit | `HASH` |' line)" }
    if {![regexp {^[0-9a-f]{7,40}$} $st]} { return [list 0 "$what ran on '$st', not on a commit (a tree with changes, or no git)"] }
    if {![commit_known $root $st]} { return [list 0 "$what names commit $st, which git does not find"] }
    list 1 $st
}
# Is a sign-off report of BLOCK on commit ST current: made from the inputs the block has now?
# "" when it is, else the cause naming the inputs that changed since.  The report's inputs are its
# `| inputs | `HASH` |` line (flow/signoff_report.tcl) or, in a report written before that line,
# the inputs of its commit's tree (inputs::commit_tree: its runs were made on that commit, no
# tracked change).  What changed is named from the commit's tree against today's (the commit tree's
# manifest is taken once a process).
namespace eval verdict { variable current_memo [dict create] }
proc verdict::report_current {root text rel block st {spec {}}} {
    variable current_memo
    set now [inputs::block_manifest $root $block $spec]
    # the commit's tree does not change: its manifest is taken once
    set key [list [file normalize $root] $block $st]
    if {![dict exists $current_memo $key]} {
        dict set current_memo $key [list [catch {inputs::block_manifest [inputs::commit_tree $root $st] $block} m] $m]
    }
    lassign [dict get $current_memo $key] rc m
    set then {}; set thenerr {}
    if {$rc} { set thenerr $m } else { set then $m }
    if {[regexp -line {^\| inputs \| `([^`]*)` } $text -> h]} {
        if {![regexp {^[0-9a-f]{40}$} $h]} { error "$rel: inputs '$h' is not a hash (40 hex digits)" }
        set same [expr {$h eq [inputs::hash $now]}]
    } elseif {$thenerr eq {}} {
        set same [expr {[inputs::hash $then] eq [inputs::hash $now]}]
    } else { error "$rel: no '| inputs |' line and the tree of $st cannot be read: $thenerr" }
    if {$same} {
        set why ""
    } elseif {$thenerr eq {}} {
        set why "$rel on $st is stale: inputs of block $block changed since: [inputs::diff_text [inputs::diff $then $now]]"
    } else { set why "$rel on $st is stale: the inputs of block $block differ from its recorded hash" }
    return $why
}
# Are the runs a generated document names current?  Its "Figures from runs" line names commits and
# the benches of each (flow/doc_lib.tcl ds::runs); each bench's inputs on that commit's tree must
# equal its inputs now.  "" or the cause naming the changed inputs.
proc verdict::runs_current {root line rel} {
    set now [load_benches $root]
    set stale {}
    foreach {- c inner} [regexp -all -inline {commit `([0-9a-f]{7,40})` \(([^()]*)\)} $line] {
        set tree [inputs::commit_tree $root $c]
        set then [load_benches $tree]
        foreach part [split $inner ";"] {
            if {![regexp {^\s*([^:]+):} $part -> bs]} { error "$rel: a part of its runs line that names no bench: '$part'" }
            foreach b [split $bs ,] {
                set b [string trim $b]
                # a bench no table defines, then or now, has no inputs to compare (the document's
                # generator and the spec check name it); one defined on one side only has changed
                if {![dict exists $then $b] && ![dict exists $now $b]} continue
                if {![dict exists $then $b]} { lappend stale "$b is a bench now, not on $c"; continue }
                if {![dict exists $now $b]} { lappend stale "$b (run on $c) is no bench now"; continue }
                set d [inputs::diff [inputs::bench_manifest $tree $b [dict get $then $b]] [inputs::bench_manifest $root $b [dict get $now $b]]]
                if {$d ne {}} { lappend stale "$b on $c: [inputs::diff_text $d 3]" }
            }
        }
    }
    if {$stale eq {}} { return "" }
    return "$rel is stale: inputs changed since its runs: [join [lrange $stale 0 3] {; }][expr {[llength $stale] > 4 ? "; and [expr {[llength $stale] - 4}] more benches" : ""}]"
}
# A row's limit as the sign-off report writes it ("min 7.5 V", or "report" for a row without one).
proc verdict::limit_text {r} {
    expr {[dict get $r check] eq "report" ? "report" : "[dict get $r check] [dict get $r limit] [dict get $r unit]"}
}
# The summary of a sign-off report ("## Worst corner per row"): dict id -> {limit verdict-word}.
proc verdict::report_rows {text what} {
    if {![regexp {\n## Worst corner per row\n(.*?)(\n## |$)} $text -> sum]} { error "$what: no summary ('## Worst corner per row')" }
    set rows [dict create]
    foreach l [split $sum \n] {
        if {![string match "| *" $l] || [string match "|---*" $l] || [string match "| row |*" $l]} continue
        set cols [lmap x [split [string map [list "\\|" \x01] $l] |] { string trim $x }]
        # {} id figure corner value limit margin verdict {}
        if {[llength $cols] != 9} { error "$what: summary line of [llength $cols] cells, not 9: $l" }
        dict set rows [lindex $cols 1] [list [lindex $cols 5] [lindex $cols 7]]
    }
    return $rows
}
# Problems of a sign-off report's summary against the block's spec rows as spec/ has them now: a row
# of the block with a limit not in the summary, or shown at another limit (a report made against another
# specification).  Only the rows in IDS when given.
proc verdict::report_spec_diff {rows spec block {ids {}}} {
    set diff {}
    dict for {id r} $spec {
        # the summary holds the rows with a limit (a report row has none to hold)
        if {[dict get $r block] ne $block || [dict get $r check] eq "report" || ($ids ne {} && $id ni $ids)} continue
        if {![dict exists $rows $id]} { lappend diff "$id is not in its summary"; continue }
        set lim [lindex [dict get $rows $id] 0]
        if {$lim ne [limit_text $r]} { lappend diff "$id at '$lim' there, '[limit_text $r]' in spec/" }
    }
    return $diff
}
proc verdict::spec_row_of {spec id} {
    if {![dict exists $spec $id]} { error "no spec row '$id'" }
    dict get $spec $id
}
# The marker of a cell of a generated document that cannot show its figure: flow/doc_lib.tcl
# (ds::missing) writes it, `complete` reads it and nothing else.
namespace eval verdict { variable nofigure "**MISSING**" }
# The bench rows of the tree at ROOT (dict bench -> row): load_benches for this tree (env
# FLOW_BENCH_TABLES when set), ROOT's benches/*/benches.tsv for another tree.
proc verdict::bench_rows {root} {
    load_benches [expr {[file normalize $root] eq [file normalize $::ROOT] ? {} : $root}]
}
# The RC corner a bench's run reads an extraction at (its column `extraction`), "" for none (`-`);
# an error for a bench that is not in BENCHES, a table without the column, or a corner not in RCS.
proc verdict::bench_extraction {benches b rcs} {
    if {![dict exists $benches $b]} { error "bench '$b' is in no bench table" }
    set r [dict get $benches $b]
    set at "[dict get $r _file]:[dict get $r _line]"
    if {![dict exists $r extraction]} { error "$at: bench $b: no column 'extraction' (the RC corner of spec/extraction.txt its run reads an extraction at, or -)" }
    set x [dict get $r extraction]
    if {$x eq "-"} { return "" }
    if {$x ni $rcs} { error "$at: bench $b: extraction '$x' is neither - nor an RC corner of spec/extraction.txt ([join $rcs {, }])" }
    return $x
}
# Is the done_when of an item met on the tree at ROOT (spec: dict id -> row)?  {1 why} or {0 why};
# an error when it cannot be evaluated.
proc verdict::done_when {text spec {root {}}} {
    variable typical
    if {$root eq {}} { set root $::ROOT }
    set p [done_parse $text]
    set a [lrange $p 1 end]
    switch -- [lindex $p 0] {
        row {
            set id [lindex $a 0]
            if {[dict exists $spec $id]} { return [list 1 "spec row $id exists"] }
            return [list 0 "no spec row $id"]
        }
        rows {
            lassign $a block kind
            if {$kind eq "extracted"} {
                # the bench tables' data, never the rows' prose: every row of the block is read (a
                # bench it cannot place is an error even beside a row that is extracted)
                set rcs [dict keys [extraction_table $root]]
                set benches [bench_rows $root]
                set hits {}; set n 0
                dict for {id r} $spec {
                    if {[dict get $r block] ne $block} continue
                    incr n
                    set x [bench_extraction $benches [dict get $r bench] $rcs]
                    if {$x ne ""} { lappend hits "$id (bench [dict get $r bench], extraction $x)" }
                }
                if {$hits ne {}} { return [list 1 "[join [lrange $hits 0 2] {, }][expr {[llength $hits] > 3 ? ", and [expr {[llength $hits] - 3}] more" : {}}]"] }
                return [list 0 "none of the $n spec rows of block $block runs on an extraction (their benches' column extraction is -)"]
            }
            set n 0
            dict for {id r} $spec {
                if {[dict get $r block] ne $block} continue
                incr n
                set cl [concat [corners::set_of [dict get $r ci_corners]] [corners::set_of [dict get $r signoff_corners]]]
                if {[lsearch -not -glob $cl *_mm_*] < 0} { return [list 1 "$id runs at [lsort -unique $cl]"] }
            }
            return [list 0 "none of the $n spec rows of block $block runs over Monte Carlo corners only"]
        }
        corner {
            lassign $a id c
            set cl [corners::set_of [dict get [spec_row_of $spec $id] signoff_corners]]
            if {$c in $cl} { return [list 1 "$id's sign-off set holds $c"] }
            return [list 0 "$id's sign-off set ([dict get $spec $id signoff_corners]) does not hold $c"]
        }
        cicorners {
            set miss {}
            foreach id $a {
                set g [ci_gap [spec_row_of $spec $id]]
                if {$g ne {}} { lappend miss "$id at [dict get $spec $id ci_corners]: $g" }
            }
            if {$miss eq {}} { return [list 1 "[join $a {, }]: typical and two extreme corners in CI"] }
            return [list 0 [join $miss "; "]]
        }
        signoff {
            set block [lindex $a 0]
            set rel doc/signoff_$block.md
            set f [file join $root $rel]
            if {![file exists $f]} { return [list 0 "no sign-off report $rel"] }
            set t [slurp $f]
            lassign [report_commit $root $t $rel] ok st
            if {!$ok} { return [list 0 $st] }
            if {![regexp -line {^\| runs with a result \| (\d+) of (\d+)} $t -> nr nt]} { error "$rel: no '| runs with a result | N of N' line" }
            if {![regexp -line {^\| row x corner cells \| (\d+) met, (\d+) open, (\d+) failed, (\d+) without a figure} $t -> m o fl nf]} {
                error "$rel: no '| row x corner cells | N met, N open, N failed, N without a figure' line"
            }
            if {$nt == 0 || $nr != $nt} { return [list 0 "$rel on $st: runs with a result $nr of $nt"] }
            if {$m == 0 || $o || $fl || $nf} { return [list 0 "$rel on $st: $m met, $o open, $fl failed, $nf without a figure"] }
            # the status line names the commit of every run (a report written before the runs were
            # stamped, or one from a tree with changes, is not a sign-off of a commit)
            if {![regexp -line {^Status: \*\*signed off on commit `([^`]*)`\*\*(.*)$} $t -> sc rest]} {
                return [list 0 "$rel on $st: no status line 'signed off on commit' (a report whose runs name no commit, or not signed off)"]
            }
            if {$sc ne $st || [string match "*tracked changes*" $rest]} { return [list 0 "$rel: status 'signed off on commit $sc$rest' does not name the commit $st alone"] }
            # made from the inputs the block has now (a sign-off of an older design does not count)
            set why [report_current $root $t $rel $block $st $spec]
            if {$why ne ""} { return [list 0 $why] }
            # against the specification as it is now: every row of the block, at its limit
            set diff [report_spec_diff [report_rows $t $rel] $spec $block]
            if {$diff ne {}} { return [list 0 "$rel on $st holds another specification: [join $diff {; }]"] }
            return [list 1 "$rel on $st: $m cells met, none open, failed or without a figure"]
        }
        signed {
            set miss {}; set ok {}
            foreach id $a {
                set r [spec_row_of $spec $id]
                if {[dict get $r check] eq "report"} { error "$id is a report row: a sign-off report gives it no verdict" }
                set rel doc/signoff_[dict get $r block].md
                set f [file join $root $rel]
                if {![file exists $f]} { lappend miss "$id: no sign-off report $rel"; continue }
                set t [slurp $f]
                lassign [report_commit $root $t $rel] c st
                if {!$c} { lappend miss "$id: $st"; continue }
                set rows [report_rows $t $rel]
                if {![dict exists $rows $id]} { lappend miss "$id: no line in the summary of $rel"; continue }
                set diff [report_spec_diff $rows $spec [dict get $r block] [list $id]]
                if {$diff ne {}} { lappend miss "$id: $rel on $st holds another specification: [join $diff {; }]"; continue }
                set word [lindex [dict get $rows $id] 1]
                if {$word ne "met"} { lappend miss "$id: '$word' in $rel on $st"; continue }
                set why [report_current $root $t $rel [dict get $r block] $st $spec]
                if {$why ne ""} { lappend miss "$id: $why"; continue }
                lappend ok "$id met in $rel on $st"
            }
            if {$miss eq {}} { return [list 1 [join $ok "; "]] }
            return [list 0 [join $miss "; "]]
        }
        catch {
            lassign $a fault terms
            set norm {s {regsub -all {\s+} [string trim $s] " "}}
            set terms [lmap t $terms {apply $norm $t}]
            foreach t $terms {
                if {[regexp {^spec:(.*)$} $t -> id]} { spec_row_of $spec $id }
            }
            set rows [read_table [file join $root faults faults.tsv]]
            set fr [lsearch -inline -index 0 -exact [lmap r $rows {list [dict get $r id] $r}] $fault]
            if {$fr eq {}} { return [list 0 "no fault $fault in faults/faults.tsv"] }
            set fr [lindex $fr 1]
            if {[dict get $fr status] ne "active"} { return [list 0 "fault $fault is [dict get $fr status], not active"] }
            # the planter's grammar (flow/plant_faults.tcl eval_catch): terms joined by " or " (any)
            # or " and " (all), not both
            set expr [dict get $fr catch]
            set e [regsub -all {\s+or\s+} $expr \x01]
            set e [regsub -all {\s+and\s+} $e \x02]
            if {[string first \x01 $e] >= 0 && [string first \x02 $e] >= 0} { error "fault $fault: mix of or and and in its catch '$expr'" }
            set alts [expr {[string first \x01 $e] >= 0 ? [split $e \x01] : [list [split $e \x02]]}]
            set without {}
            foreach alt $alts {
                set alt [lmap t $alt {apply $norm $t}]
                if {[llength [lmap t $alt {expr {$t in $terms ? $t : [continue]}}]] == 0} { lappend without [join $alt " and "] }
            }
            if {$without eq {}} { return [list 1 "fault $fault's catch '$expr' demands [join $terms { or }]"] }
            return [list 0 "fault $fault's catch '$expr' is met without [join $terms { or }] (by [join $without { or }])"]
        }
        file {
            set p [lindex $a 0]
            if {[file exists [file join $root $p]]} { return [list 1 "$p exists"] }
            return [list 0 "no $p"]
        }
        complete {
            set p [lindex $a 0]
            set f [file join $root $p]
            if {![file exists $f]} { return [list 0 "no $p"] }
            # the one marker of a cell without a figure (nofigure), nothing else of the text
            variable nofigure
            set n 0; set first {}
            foreach line [split [slurp $f] \n] {
                incr n
                if {[string first $nofigure $line] >= 0} { lappend first "line $n" }
            }
            if {$first eq {}} { return [list 1 "$p shows every figure it lists (no $nofigure cell)"] }
            return [list 0 "$p says a figure is missing ($nofigure) at [join [lrange $first 0 4] {, }][expr {[llength $first] > 5 ? {, ...} : {}}] ([llength $first] lines)"]
        }
        stamped {
            # a generated document names the runs of its figures (flow/doc_lib.tcl ds::runs): every
            # run on a commit git finds, none from a tree with changes, none without a commit
            set p [lindex $a 0]
            set f [file join $root $p]
            if {![file exists $f]} { return [list 0 "no $p"] }
            if {![regexp -line {^Figures from runs.*$} [slurp $f] line]} {
                return [list 0 "$p names no run of its figures (no 'Figures from runs' line: written before its results named their commit)"]
            }
            foreach {re why} {{run commit not recorded} {a result that names no commit} {no commit \(} {a run in a tree that is no git checkout}
                              {-dirty} {a run in a tree with changes} {none \(no result} {no result}} {
                if {[regexp $re $line]} { return [list 0 "$p: $why ($line)"] }
            }
            set cs [regexp -all -inline {commit `([0-9a-f]{7,40})`} $line]
            if {$cs eq {}} { error "$p: a 'Figures from runs' line that names no commit: $line" }
            foreach {- c} $cs {
                if {![commit_known $root $c]} { return [list 0 "$p names commit $c, which git does not find"] }
            }
            # each bench's inputs on its commit equal its inputs now
            set why [runs_current $root $line $p]
            if {$why ne ""} { return [list 0 $why] }
            return [list 1 "$p: [string trimright $line .]"]
        }
        citime {
            lassign $a smax cmax
            set rel doc/ci_time.md
            set f [file join $root $rel]
            if {![file exists $f]} { return [list 0 "no CI time report $rel"] }
            set t [slurp $f]
            # the report's first table (flow/ci_time.tcl -bench): each field once, in its form
            set head [lindex [split [string map [list "\n## " \x01] $t] \x01] 0]
            set form {
                commit                  {^`[^`]*`$}
                cores                   {^([1-9][0-9]*)$}
                machine                 {^([1-9][0-9]*) cores \(nproc --all\)$}
                total                   {^(\S+) s$}
                result                  {^([0-9]+) passed, ([0-9]+) failed$}
                {planted faults}        {^(?:([0-9]+) caught, ([0-9]+) escaped|no closing line of the fault stage)$}
                {exit code of .ci/run}  {^([0-9]+)$}
            }
            foreach {k re} $form {
                set ls [regexp -all -inline -line "^\\|\\s*[re_quote $k]\\s*\\|(.*)\\|\\s*\$" $head]
                if {[llength $ls] == 0} { error "$rel: no '$k' line (a report flow/ci_time.tcl did not write)" }
                if {[llength $ls] > 2} { error "$rel: '$k' written [expr {[llength $ls] / 2}] times" }
                set x [string trim [lindex $ls 1]]
                set v($k) [regexp -inline $re $x]
                if {$v($k) eq {}} { error "$rel: $k '$x' is not of the form the report writes ($re)" }
            }
            lassign $v(cores) - cores
            lassign $v(machine) - host
            lassign $v(total) - total
            lassign $v(result) - np nf
            lassign $v(planted\ faults) - fc fe
            lassign $v(exit\ code\ of\ .ci/run) - code
            if {![is_number $total] || $total <= 0} { error "$rel: total '$total s' is not a number of seconds above 0" }
            if {$cores > $host} { error "$rel: $cores cores on a machine of $host" }
            # the count against what else the report states of the same run: .ci/run exits 1 exactly
            # when a check failed (tests/run.tcl), the planted faults' caught and escaped are among
            # the passes and failures, and a stage that did not end ok counts a failure
            set odd {}
            if {($nf == 0) != ($code == 0)} { lappend odd "$np passed, $nf failed, but .ci/run exited $code" }
            if {$fc eq {}} {
                if {$nf == 0} { lappend odd "0 failed, but the fault stage printed no closing line" }
            } elseif {$fc > $np || $fe > $nf} { lappend odd "$np passed, $nf failed, but the planted faults $fc caught, $fe escaped" }
            set at [string first "\n## Stage table" $t]
            if {$at < 0} { error "$rel: no stage table ('## Stage table')" }
            set stab [string range $t [expr {[string first \n $t [expr {$at + 1}]] + 1}] end]
            set stab [lindex [split [string map [list "\n## " \x01] $stab] \x01] 0]
            set stages 0; set bad {}
            foreach l [split $stab \n] {
                if {![string match "| *" $l] || [string match "|---*" $l] || [string match "| stage |*" $l] || [string match "| all stages |*" $l]} continue
                if {![regexp {^\| (.+?) \| [0-9.]+ \| (\S+) \|\s*$} $l -> sn ss]} { error "$rel: stage table line not understood: '$l'" }
                incr stages
                if {$ss ne "ok"} { lappend bad "$sn ($ss)" }
            }
            if {$stages == 0} { error "$rel: a stage table without a stage" }
            if {[llength $bad] > $nf} { lappend odd "$nf failed, but [llength $bad] stage(s) did not end ok: [join $bad {, }]" }
            if {$odd ne {}} { error "$rel: its result is at odds with the run it reports: [join $odd {; }]" }
            lassign [report_commit $root $t $rel] ok st
            if {!$ok} { return [list 0 $st] }
            if {$np == 0 || $nf != 0} { return [list 0 "$rel on $st: $np passed, $nf failed"] }
            if {$cores > $cmax} { return [list 0 "$rel on $st: $cores cores, more than $cmax"] }
            if {$total > $smax} { return [list 0 "$rel on $st: $total s on $cores cores, over $smax s"] }
            return [list 1 "$rel on $st: $total s on $cores cores, $np passed"]
        }
    }
}
# The state of every item: dict id -> {1 why} (done), {0 why} (not done) or {error why}.
proc verdict::items_state {items spec {root {}}} {
    set st [dict create]
    foreach it $items {
        if {[catch {done_when [dict get $it done_when] $spec $root} r]} { set r [list error $r] }
        dict set st [dict get $it id] $r
    }
    return $st
}
# The items the tree needs (the list cannot leave them out by leaving them out of spec/items.txt):
# a `cicorners` item for every spec row whose CI set lacks the typical and two extreme corners, a
# `signoff` item for every block, a `rows BLOCK extracted` item for every block with a layout (a
# DRC row: measure drc_errors*).  Returns the problems.
proc verdict::items_missing {items spec} {
    set held [dict create]
    foreach it $items {
        set p [done_parse [dict get $it done_when]]
        switch -- [lindex $p 0] {
            cicorners { foreach id [lrange $p 1 end] { dict set held ci $id 1 } }
            signoff   { dict set held signoff [lindex $p 1] 1 }
            rows      { if {[lindex $p 2] eq "extracted"} { dict set held pex [lindex $p 1] 1 } }
        }
    }
    set bad {}
    set blocks {}; set laid {}
    dict for {id r} $spec {
        set b [dict get $r block]
        if {$b ni $blocks} { lappend blocks $b }
        if {[string match drc_errors* [dict get $r measure]] && $b ni $laid} { lappend laid $b }
        if {[catch {ci_applies $r} app]} { lappend bad "spec row $id: $app"; continue }
        if {!$app || [dict exists $held ci $id]} continue
        set g [ci_gap $r]
        if {$g ne {}} { lappend bad "spec row $id runs in CI at [dict get $r ci_corners] ($g): no cicorners item of [file tail [items_file]] holds it" }
    }
    foreach b $blocks {
        if {![dict exists $held signoff $b]} { lappend bad "block $b: no 'signoff $b' item in [file tail [items_file]]" }
    }
    foreach b $laid {
        if {![dict exists $held pex $b]} { lappend bad "block $b has a layout: no 'rows $b extracted' item in [file tail [items_file]]" }
    }
    return $bad
}
# The format of a line's analysis and attempts: problems.
proc verdict::analysis_parse {text} {
    if {![regexp {^([A-Za-z0-9_./-]+\.md)#([A-Za-z0-9_-]+)$} $text -> path anchor] || [file pathtype $path] ne "relative" || ".." in [file split $path]} {
        error "analysis '$text' is not PATH.md#ANCHOR (a document inside the repository and an anchor in it)"
    }
    list $path $anchor
}
proc verdict::attempts_parse {text} {
    if {$text eq "-"} { return {} }
    set out {}
    foreach e [split $text ";"] {
        set e [string trim $e]
        if {![regexp {^([0-9a-f]{7,40}):\s*(\S+)(\s+[A-Za-z%][A-Za-z0-9%/]*)?$} $e -> h v u] || ![is_number $v]} {
            error "attempt '$e' is not COMMIT:FIGURE (a commit of 7-40 hex digits, a number and its unit)"
        }
        lappend out [list $h [string trim "$v$u"]]
    }
    if {[llength $out] > 3} { error "[llength $out] attempts: the column holds three" }
    return $out
}
proc verdict::open_format {o} {
    set bad {}
    if {[dict get $o analysis] ne "-" && [catch {analysis_parse [dict get $o analysis]} err]} { lappend bad $err }
    if {[catch {attempts_parse [dict get $o attempts]} err]} { lappend bad $err }
    return $bad
}
# "" when the analysis anchor exists (PATH under root, `<a id="ANCHOR">` in it), else why.
proc verdict::anchor_problem {text root} {
    lassign [analysis_parse $text] path anchor
    set f [file join $root $path]
    if {![file exists $f]} { return "analysis $text: no $path" }
    if {![regexp "<a id=\"?[re_quote $anchor]\"?>" [slurp $f]]} { return "analysis $text: no <a id=\"$anchor\"> in $path" }
    return ""
}
# Problems of the open list against the spec rows (dict id -> row) and the items (rows of
# spec/items.txt): each a text naming file:line.  The form of each line only; open_hold holds the
# named items against the tree.
proc verdict::open_check {orows spec {items {}}} {
    set bad {}; set seen {}
    set byid [dict create]
    foreach it $items {
        dict set byid [dict get $it id] $it
        if {[dict exists $spec [dict get $it id]]} { lappend bad "[file tail [dict get $it _file]]:[dict get $it _line]: item '[dict get $it id]' is also a spec row" }
    }
    foreach o $orows {
        set at "[file tail [dict get $o _file]]:[dict get $o _line]"
        set id [dict get $o id]; set c [dict get $o corner]
        foreach p [open_format $o] { lappend bad "$at: $id: $p" }
        if {[list $id $c] in $seen} { lappend bad "$at: $id @$c listed twice"; continue }
        lappend seen [list $id $c]
        if {![dict exists $spec $id]} {
            if {![dict exists $byid $id]} { lappend bad "$at: no spec row '$id' and no item '$id' in [file tail [items_file]]"; continue }
            set dw [dict get $byid $id done_when]
            set m [dict get $o measured]
            if {$c ne "-"} { lappend bad "$at: item $id: corner '$c', an item's is '-'"; continue }
            if {[dict get $o limit] ne $dw} { lappend bad "$at: item $id: limit written '[dict get $o limit]', its done_when is '$dw'"; continue }
            if {$m ni {{not built} {not run}} && !([regexp {^(\S+)\s+[A-Za-z%][A-Za-z0-9%/]*$} $m -> v] && [is_number $v])} {
                lappend bad "$at: item $id: measured '$m' is neither a figure and its unit nor 'not built' / 'not run'"
            }
            continue
        }
        set r [dict get $spec $id]
        set sets {}
        foreach k {ci_corners signoff_corners} {
            if {![catch {corners::set_of [dict get $r $k]} cl]} { lappend sets {*}$cl }
        }
        if {$c ni $sets} { lappend bad "$at: $id is not checked at corner '$c' (its sets: [dict get $r ci_corners], [dict get $r signoff_corners])"; continue }
        set lim "[dict get $r check] [dict get $r limit]"
        if {[dict get $o limit] ne $lim} { lappend bad "$at: $id limit written '[dict get $o limit]', spec/ has '$lim'"; continue }
        set m [dict get $o measured]
        if {$m eq "error"} continue
        if {[dict get $r check] eq "report"} { lappend bad "$at: $id is a report row: only a run that gives no figure (measured 'error') can be open"; continue }
        if {![is_number $m]} { lappend bad "$at: $id measured '$m' is neither a number nor 'error'"; continue }
        if {[lindex [judge [dict get $r check] [dict get $r limit] $m] 0]} {
            lappend bad "$at: $id measured $m meets '$lim': a figure that is met is not open"
        }
    }
    return $bad
}
# The list held against the tree (`make open`, the end of `make test`, `make release`): the form
# (open_check), every line with its analysis and attempts columns and an analysis that exists, every
# item not done listed and none done listed, an item whose done_when cannot be evaluated a problem,
# and the items the tree needs (items_missing).  STATE: the items' state (items_state) when the
# caller has it already (`make open` prints it), else evaluated here.
proc verdict::open_hold {orows spec items {root {}} {state {}}} {
    if {$root eq {}} { set root $::ROOT }
    if {$state eq {}} { set state [items_state $items $spec $root] }
    set bad [open_check $orows $spec $items]
    set listed [dict create]
    foreach o $orows {
        set at "[file tail [dict get $o _file]]:[dict get $o _line]"
        if {[dict get $o _short]} { lappend bad "$at: [dict get $o id]: no analysis and attempts columns" }
        if {[dict get $o analysis] ne "-" && ![catch {anchor_problem [dict get $o analysis] $root} p] && $p ne ""} { lappend bad "$at: [dict get $o id]: $p" }
        if {[dict get $o corner] eq "-"} { dict set listed [dict get $o id] $at }
    }
    dict for {id st} $state {
        lassign $st ok why
        if {$ok eq "error"} {
            lappend bad "item $id: its done_when cannot be evaluated: $why"
        } elseif {$ok && [dict exists $listed $id]} {
            lappend bad "[dict get $listed $id]: item $id is done ($why): remove the line"
        } elseif {!$ok && ![dict exists $listed $id]} {
            lappend bad "item $id is not done and not in [file tail [open_file]] ($why)"
        }
    }
    concat $bad [items_missing $items $spec] [reports_hold $orows $spec $root]
}
# The list held against the committed sign-off reports (doc/signoff_<block>.md of each block of
# spec/ at ROOT): every OPEN or FAIL cell of a report is a line of the list (a report that is stale
# still shows what its runs measured: its failing cells stay listed until a new sign-off); and in a
# current report (report_current) each listed corner of a row of its block's sign-off set is OPEN
# there (met there: remove the line).  Returns the problems.
proc verdict::report_cells {text rel} {
    # dict {id corner} -> word (met OPEN FAIL NOFIG) from the per-bench tables and the table of
    # checks without a corner; a column header `ID (limit)` names the row of its cells
    set cells [dict create]
    set sections [regexp -all -inline -indices {\n## [^\n]*\n} $text]
    lappend sections [list [string length $text] [string length $text]]
    for {set i 0} {$i < [llength $sections] - 1} {incr i} {
        set a [lindex $sections $i 0]; set b [lindex $sections [expr {$i + 1}] 0]
        set sec [string range $text $a $b]
        set title [string trim [lindex [split [string trim $sec] \n] 0]]
        if {$title eq "## Worst corner per row"} continue
        set hdr {}
        foreach l [split $sec \n] {
            if {![string match "|*" $l] || [string match "|---*" $l]} continue
            set cols [lmap x [split [string map [list "\\|" \x01] $l] |] { string trim [string map [list \x01 |] $x] }]
            set cols [lrange $cols 1 end-1]
            if {$hdr eq {}} { set hdr $cols; continue }
            if {[llength $cols] != [llength $hdr]} { error "$rel: a line of [llength $cols] cells under a header of [llength $hdr]: $l" }
            if {[lindex $hdr 0] eq "row" && [lindex $hdr 1] eq "bench"} {
                set pairs [list [list [lindex $cols 0] - [lindex $cols end]]]
            } elseif {[lindex $hdr 0] eq "corner"} {
                set pairs {}
                foreach h [lrange $hdr 1 end] x [lrange $cols 1 end] {
                    if {[regexp {^(\S+) \(.*\)$} $h -> id]} { lappend pairs [list $id [lindex $cols 0] $x] }
                }
            } else { error "$rel: a table whose header is neither 'corner | ...' nor 'row | bench | ...': [join $hdr { | }]" }
            foreach p $pairs {
                lassign $p id c x
                if {$x eq ""} continue
                set w [expr {[regexp {OPEN\*\*$} $x] ? "OPEN" : ([regexp {^\*\*[-+0-9.e]+ / \S+.* FAIL} $x] ? "FAIL" : ([string match {\*\**} $x] ? "NOFIG" : "met"))}]
                dict set cells [list $id $c] $w
            }
        }
    }
    return $cells
}
proc verdict::reports_hold {orows spec root} {
    set bad {}
    set listed [dict create]
    foreach o $orows { dict set listed [list [dict get $o id] [dict get $o corner]] "[file tail [dict get $o _file]]:[dict get $o _line]" }
    set blocks [lsort -unique [lmap r [dict values $spec] {dict get $r block}]]
    foreach block $blocks {
        set rel doc/signoff_$block.md
        set f [file join $root $rel]
        if {![file exists $f]} continue
        set t [slurp $f]
        if {[catch {report_cells $t $rel} cells]} { lappend bad $cells; continue }
        dict for {k w} $cells {
            if {$w ni {OPEN FAIL}} continue
            lassign $k id c
            if {![dict exists $spec $id]} { lappend bad "$rel: $id @$c is $w there, and spec/ has no row $id"; continue }
            if {![dict exists $listed $k]} { lappend bad "$rel: $id @$c is $w there (not met) and no line of [file tail [open_file]] lists it" }
        }
        # a current report: each listed corner of its block's sign-off sets is OPEN there
        if {[catch {report_commit $root $t $rel} rc]} { lappend bad $rc; continue }
        lassign $rc ok st
        if {!$ok} continue
        if {[catch {report_current $root $t $rel $block $st $spec} why]} { lappend bad $why; continue }
        if {$why ne ""} continue
        dict for {k at} $listed {
            lassign $k id c
            if {![dict exists $spec $id] || [dict get $spec $id block] ne $block} continue
            if {[catch {corners::set_of [dict get $spec $id signoff_corners]} cl] || $c ni $cl} continue
            set w [expr {[dict exists $cells $k] ? [dict get $cells $k] : "not shown"}]
            if {$w ne "OPEN"} { lappend bad "$at: $id @$c is listed, but the current sign-off $rel on $st shows it [expr {$w eq {met} ? {met: remove the line} : $w}]" }
        }
    }
    return $bad
}
# Why a line cannot stand at a release ("" when it can): an analysis whose anchor exists in a file
# git tracks, and three attempts that are three changes to the design or its benches, each failing
# the line's limit: each attempt's commit one git finds, the three commits distinct, their trees
# under cells/ and benches/ pairwise different (an attempt is a change to the design or bench, not a
# rerun), and each attempt's figure failing the line's limit (attempt_fails).
proc verdict::open_ready {o {root {}}} {
    if {$root eq {}} { set root $::ROOT }
    set why {}
    set an [dict get $o analysis]
    if {$an eq "-"} {
        lappend why "no analysis"
    } elseif {[catch {anchor_problem $an $root} p]} {
        lappend why $p
    } elseif {$p ne ""} {
        lappend why $p
    } else {
        set path [lindex [analysis_parse $an] 0]
        if {[catch {exec git -C $root ls-files --error-unmatch -- $path 2>@1}]} { lappend why "analysis $an: $path is not a file git tracks" }
    }
    if {[catch {attempts_parse [dict get $o attempts]} at]} {
        lappend why $at
    } else {
        if {[llength $at] < 3} { lappend why "[llength $at] of 3 attempts" }
        set fulls [dict create]; set trees [dict create]
        foreach e $at {
            lassign $e h fig
            if {![commit_known $root $h]} { lappend why "attempt $h:$fig: git finds no commit $h"; continue }
            set full [exec git -C $root rev-parse "$h^{commit}"]
            if {[dict exists $fulls $full]} { lappend why "attempt $h:$fig: the same commit as attempt [dict get $fulls $full] (three attempts are three commits)"; continue }
            dict set fulls $full $h
            set tr {}
            foreach d {cells benches} { lappend tr [expr {[catch {exec git -C $root rev-parse "$full:$d" 2>/dev/null} x] ? "-" : $x}] }
            if {[dict exists $trees $tr]} { lappend why "attempt $h:$fig: the same cells/ and benches/ as attempt [dict get $trees $tr] (a rerun, not a change to the design or bench)"; continue }
            dict set trees $tr $h
            if {[catch {attempt_fails $o $fig} f]} { lappend why "attempt $h:$fig: $f"; continue }
            if {!$f} { lappend why "attempt $h:$fig meets the line's limit '[dict get $o limit]': not an attempt that fails it" }
        }
    }
    join $why "; "
}
# Does an attempt's FIGURE fail the line O's limit?  1 or 0; an error when the limit has no figure
# to hold it to.  A spec row's line: its check and limit (verdict::judge).  An item's line: citime
# SECONDS (a time in s above SECONDS fails), signoff and signed (a count above 0 of what is not
# met fails); other done-when words measure no figure.
proc verdict::attempt_fails {o fig} {
    if {![regexp {^(\S+)(?:\s*(\S+))?$} $fig -> v u] || ![is_number $v]} { error "figure '$fig' is not a number and a unit" }
    set lim [dict get $o limit]
    if {[regexp {^(min|max|abs|eq) (\S+)$} $lim -> k l] && [is_number $l]} {
        return [expr {![lindex [judge $k $l $v] 0]}]
    }
    set p [done_parse $lim]
    switch -- [lindex $p 0] {
        citime {
            if {$u ne "s"} { error "a CI time is a figure in s, not '$fig'" }
            return [expr {double($v) > double([lindex $p 1])}]
        }
        signoff - signed { return [expr {double($v) > 0}] }
        default { error "the done-when '$lim' measures no figure that an attempt can fail" }
    }
}
# The list as text.  seen: dict "id corner" -> status of this run (OPEN, PASSES, ...); an entry
# not in it was not checked by this run (a sign-off corner in the short form).
proc verdict::open_text {orows {seen {}} {form {}}} {
    set n [llength $orows]
    set s "=== open figures (spec/open.tsv): $n row[expr {$n == 1 ? {} : {s}}]\n"
    if {$n == 0} { return "${s}  (none)\n" }
    foreach o $orows {
        set k [list [dict get $o id] [dict get $o corner]]
        set st [expr {[dict exists $seen $k] ? [dict get $seen $k] : ($form eq {} ? {} : "not checked by this run ($form form)")}]
        set more {}
        if {[dict get $o analysis] ne "-"} { append more " | analysis [dict get $o analysis]" }
        if {[dict get $o attempts] ne "-"} { append more " | attempts [dict get $o attempts]" }
        append s [format "  %-18s %-14s %-10s %-12s | %s | %s%s%s\n" [dict get $o id] [dict get $o corner] \
            [dict get $o measured] [dict get $o limit] [dict get $o cause] [dict get $o tracked] $more \
            [expr {$st eq {} ? {} : " | $st"}]]
    }
    return $s
}
