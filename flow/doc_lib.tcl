#!/usr/bin/env tclsh
# The datasheet generators' one rule for a result they cannot show, sourced (after common.tcl) by
# flow/datasheet_*.tcl, flow/hand_analysis.tcl, benches/cp4_layout/report.tcl and
# flow/signoff_report.tcl:
#   - every cell that cannot show a figure carries the one marker `**MISSING**` and says why
#     (ds::missing, the only writer of the marker; `complete` of spec/items.txt reads the marker
#     alone, verdict::nofigure): "**MISSING** (not run: no result file <file>)" (the bench has not
#     run at that corner), "**MISSING** (ERROR: <cause>)" (an ERROR or HANG line of the result, an
#     empty result file, a figure not in the result or not a finite number), "**MISSING** (no
#     figure at N corner(s): ...)" beside a range; prose of a document never writes the marker;
#   - a table of a bench over its corners lists every corner of the bench's corner set for the form
#     its results are of (signoff_corners when one of them is of the full form, else ci_corners,
#     benches/*/benches.tsv), then every other corner that has a result file: a corner in error or
#     not run is a row of its own, never left out of a table or a plot;
#   - a picture (KLayout, flow/gds_png.rb) that cannot be drawn (no GDS, KLayout exits non-zero,
#     writes no PNG or a file that is not one) says so where the picture would be, with the marker,
#     and an older picture is not shown;
#   - the generator still writes its file, then exits 1 with one line on stderr naming every
#     result it shows that is missing or in error (ds::finish).  flow/signoff_report.tcl keeps the
#     same rule with its own cell words (MISSING, ERROR, NOT THE FULL FORM, STALE, OTHER COMMIT,
#     COMMIT NOT RECORDED);
#   - every document names in its header the runs its figures come from (ds::runs): the `_commit`
#     of each result file it shows, each commit with its benches and their corners; a result
#     without `_commit` is shown as "run commit not recorded" (never dropped, never a crash).
#   ds::problem WHAT                  record one missing or failed result (each once)
#   ds::missing WHY                   the text of a cell without a figure: "**MISSING** (WHY)"
#   ds::result BENCH CORNER           {1 dict} or {0 why}: the result file, read_result (recorded)
#   ds::get BENCH CORNER              {1 dict} or {0 cell-text}: the same, the cause as a cell
#   ds::value BENCH CORNER FIG ?FMT?  {1 figure} or {0 why}: one figure formatted (recorded)
#   ds::fig BENCH CORNER FIG ?FMT?    the figure formatted, or the cell text why not (recorded)
#   ds::corners BENCH                 the corners a table of BENCH shows (above)
#   ds::table BENCH FIGS              markdown table of FIGS over ds::corners BENCH
#   ds::span BENCH FIG                the figure over ds::corners: dict nom lo hi n corners bad
#   ds::spanmiss SPAN ?PREFIX?        "" or the cell text of a span's corners without a figure
#   ds::picture GDS PNG W H           render GDS to PNG; returns "" or the cell text why not
#   ds::note BENCH CORNER DICT        record the run of a result read (ds::result does it)
#   ds::runs                          the header line naming the runs recorded since the last call
#   ds::finish WHAT                   exit 1 naming every problem, else return
namespace eval ds {
    variable problems {}
    variable benches {}
    # {bench corner} -> the `_commit` of its result ("" when the file has none), since ds::runs
    variable runs {}
}


proc ds::problem {what} {
    variable problems
    if {$what ni $problems} { lappend problems $what }
}
proc ds::at {bench corner} { return "$bench @ $corner" }
# A cause in a markdown table cell: a bar would end the cell, a newline the row.
proc ds::esc {s} { string map {| / \n { }} $s }
# The text of a cell (or a line, or a picture's place) that cannot show its figure: the marker
# (verdict::nofigure, which `complete` reads) and why.  Every generator writes such a cell here.
proc ds::missing {why} { return "$verdict::nofigure ([esc $why])" }

# The result file of a run: {1 dict} when it holds figures, else {0 why} (the problem is recorded).
proc ds::result {bench corner} {
    set f [result_file $bench $corner]
    if {![file exists $f]} {
        problem "[at $bench $corner]: no result file"
        return [list 0 "not run: no result file [file join build results $bench [file tail $f]]"]
    }
    # read strictly (flow/common.tcl): an unreadable, garbled or truncated file is an ERROR there
    set d [read_result $bench $corner]
    if {[dict exists $d ERROR]} {
        set e [join [dict get $d ERROR] {; }]
        problem "[at $bench $corner]: ERROR $e"
        return [list 0 "ERROR: $e"]
    }
    if {[lsearch -not -glob [dict keys $d] _*] < 0} {
        problem "[at $bench $corner]: empty result file (no figure)"
        return [list 0 "ERROR: empty result file (no figure)"]
    }
    note $bench $corner $d
    list 1 $d
}
# The same with the cause as the text of a cell ({0 "**MISSING** (...)"}).
proc ds::get {bench corner} {
    lassign [result $bench $corner] ok d
    list $ok [expr {$ok ? $d : [missing $d]}]
}
# One figure of a run, formatted (FMT "" = as written): {1 figure}, or {0 why} it cannot be shown.
proc ds::value {bench corner fig {fmt %.4g}} {
    lassign [result $bench $corner] ok d
    if {!$ok} { return [list 0 $d] }
    if {![dict exists $d $fig]} {
        set form [expr {[dict exists $d _form] ? " ([dict get $d _form] form)" : ""}]
        problem "[at $bench $corner]: no $fig in the result$form"
        return [list 0 "ERROR: no $fig in the result$form"]
    }
    set v [dict get $d $fig]
    list 1 [expr {$fmt eq "" ? $v : [format $fmt $v]}]
}
# One figure of a run, formatted, or the cell text why it cannot be shown (ds::missing).
proc ds::fig {bench corner fig {fmt %.4g}} {
    lassign [value $bench $corner $fig $fmt] ok v
    expr {$ok ? $v : [missing $v]}
}

# The corners a table of BENCH shows: its corner set for the form of its results (signoff_corners
# when one of them is of the full form, else ci_corners), then every other corner with a result.
proc ds::corners {bench} {
    variable benches
    if {$benches eq {}} {
        if {[catch {load_benches} b]} { die "bench tables: $b" }
        set benches $b
    }
    set have [lmap c [result_corners $bench] { expr {$c eq "na" ? "-" : $c} }]
    if {![dict exists $benches $bench]} {
        problem "$bench: not a bench of benches/*/benches.tsv"
        return $have
    }
    set col ci_corners
    foreach c $have {
        set d [read_result $bench $c]
        if {[dict exists $d _form] && [dict get $d _form] eq "full"} { set col signoff_corners }
    }
    if {[catch {corners::set_of [dict get $benches $bench $col]} want]} {
        problem "$bench: its $col: $want"
        set want {}
    }
    lsort -unique [concat $want $have]
}

# Markdown table of a bench's figures over ds::corners: a run without a figure is a row saying why.
proc ds::table {bench figs} {
    set s "| corner | [join $figs { | }] |\n|---|[string repeat ---| [llength $figs]]\n"
    set cs [corners $bench]
    if {$cs eq {}} {
        problem "$bench: no corner in its set and no result"
        append s "| - | [missing "no corner in the set of $bench and no result"] |[string repeat { |} [expr {[llength $figs] - 1}]]\n"
    }
    foreach c $cs {
        lassign [get $bench $c] ok d
        if {!$ok} { append s "| $c | $d |[string repeat { |} [expr {[llength $figs] - 1}]]\n"; continue }
        append s "| $c | [join [lmap f $figs { fig $bench $c $f }] { | }] |\n"
    }
    return $s
}

# A figure over ds::corners BENCH: dict nom (tt_nom_27's value or ""), lo and hi ({corner value}),
# n (corners with a figure), corners (those corners), bad (list of "corner: why" for the others).
proc ds::span {bench fig} {
    set vals {}; set nom ""; set bad {}
    set cs [corners $bench]
    if {$cs eq {}} {
        problem "$bench: no corner in its set and no result"
        set bad [list "no corner: no corner in the set of $bench and no result"]
    }
    foreach c $cs {
        lassign [value $bench $c $fig ""] ok v
        if {!$ok} { lappend bad "$c: $v"; continue }
        lappend vals [list $c $v]
        if {$c eq "tt_nom_27"} { set nom $v }
    }
    set s [lsort -real -index 1 $vals]
    dict create nom $nom lo [lindex $s 0] hi [lindex $s end] n [llength $vals] \
        corners [lmap x $vals {lindex $x 0}] bad $bad
}
# The cell text of the corners of a span (ds::span) without a figure: "" when every corner has one,
# else PREFIX and "**MISSING** (no figure at N corner(s): corner: why, ...)".
proc ds::spanmiss {span {prefix ""}} {
    set b [dict get $span bad]
    if {$b eq {}} { return "" }
    return "$prefix[missing "no figure at [llength $b] corner(s): [join $b {, }]"]"
}

# Render a GDS top cell to PNG with KLayout (flow/gds_png.rb).  The picture is drawn to a new file
# and replaces PNG only when KLayout exits 0 and the new file is a PNG; returns "" or the text why
# not (ds::missing).
proc ds::picture {gds png w h} {
    set what "picture [file tail $png]"
    if {![file exists $gds]} {
        set rel [file join build [string range $gds [string length $::BUILD/] end]]
        problem "$what: no layout $rel (layout not run)"
        return [missing "not run: no layout $rel"]
    }
    file mkdir [file dirname $png]
    set tmp "[file rootname $png].new.png"
    file delete -force $tmp
    set rc [catch {exec klayout -b -r [file join $::ROOT flow gds_png.rb] -rd gds=$gds -rd out=$tmp -rd w=$w -rd h=$h 2>@1} out opts]
    set code [child_exit $rc $opts]
    set why ""
    if {$code != 0} {
        set why "KLayout exited with code $code: [string range [string trim $out] 0 300]"
    } elseif {![file exists $tmp] || [file size $tmp] == 0} {
        set why "KLayout wrote no PNG ([file tail $tmp])"
    } else {
        set fh [open $tmp rb]; set sig [read $fh 8]; close $fh
        if {$sig ne "\x89PNG\r\n\x1a\n"} { set why "KLayout's output [file tail $tmp] is not a PNG" }
    }
    if {$why ne ""} {
        file delete -force $tmp
        problem "$what: $why"
        return [missing "ERROR: $why"]
    }
    file rename -force $tmp $png
    return ""
}

# Record the run of a result read (its `_commit`, "" when it has none) for ds::runs.
proc ds::note {bench corner d} {
    variable runs
    dict set runs [list $bench $corner] [expr {[dict exists $d _commit] ? [dict get $d _commit] : ""}]
}
# The header line of a document: the runs its figures come from (the results recorded by ds::note
# since the last call), by commit, each with its benches and their corners (named when 3 or
# fewer, else counted; "no corner" for a layout check): "Figures from runs on commit `94aa4ad`
# (cp4_load, cp4_stress: 45 corners each)."  Several commits are each listed with their benches; a
# result without `_commit` is "run commit not recorded", one of `_commit none` "no commit".
proc ds::runs {} {
    variable runs
    set groups [dict create]
    dict for {k c} $runs {
        lassign $k b cr
        dict set groups $c $b [concat [expr {[dict exists $groups $c $b] ? [dict get $groups $c $b] : {}}] [list $cr]]
    }
    set runs {}
    if {![dict size $groups]} { return "Figures from runs: none (no result file could be read)." }
    set ks [dict keys $groups]
    set order [concat [lsort [lsearch -all -inline -not -regexp $ks {^(none)?$}]] \
                      [lsearch -all -inline -exact $ks none] [lsearch -all -inline -exact $ks {}]]
    set parts {}
    foreach c $order {
        # the benches of one commit, grouped by the corners they ran at
        set bycs [dict create]
        dict for {b cs} [dict get $groups $c] { dict lappend bycs [lsort $cs] $b }
        set what {}
        dict for {cs bs} $bycs {
            set n [llength $cs]
            set each [expr {[llength $bs] > 1 ? " each" : ""}]
            set at [expr {$cs eq "-" ? "no corner" : ($n <= 3 ? [join $cs {, }] : "$n corners$each")}]
            lappend what "[join $bs {, }]: $at"
        }
        set label [expr {$c eq "" ? "run commit not recorded" : ($c eq "none" ? "no commit (a tree that is no git checkout)" : "commit `$c`")}]
        lappend parts "$label ([join $what {; }])"
    }
    set dirty [expr {[lsearch -glob $order *-dirty] >= 0 ? " `-dirty`: tracked files under cells/, benches/, flow/ or spec/ differed from that commit." : ""}]
    if {[llength $order] == 1 && [lindex $order 0] ni {none {}}} {
        return "Figures from runs on [lindex $parts 0].$dirty"
    }
    return "Figures from runs: [join $parts {; }].$dirty"
}

# The closing of a generator: every problem on one line (stderr) and exit 1; nothing when none.
proc ds::finish {what} {
    variable problems
    if {$problems eq {}} return
    puts stderr "ERROR: $what: [llength $problems] result(s) shown missing or in error: [join $problems {; }]"
    exit 1
}
