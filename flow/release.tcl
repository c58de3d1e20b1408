#!/usr/bin/env tclsh
# `make release`: tag a release, the datasheets and the sign-off report at one commit.
#   tclsh flow/release.tcl ?-tag NAME? ?-open?
# Refuses (exit 1, naming the cause) unless, in this order:
#   1. the open list (spec/open.tsv) holds against spec/ and the items of spec/items.txt on the tree
#      (verdict::open_hold: what `make open` checks), and every line that stands is shown out of
#      reach: an analysis whose anchor exists in a file git tracks, and three attempts on three
#      distinct commits git finds, each a change under cells/ or benches/ (not a rerun) with a figure
#      that fails the line's limit (verdict::open_ready); every line that blocks is named;
#   2. the working tree is clean (the tag names a commit, not what is on disk);
#   3. the full-form spec check passes on the results in build/ (run `make` first);
#   4. the hand analysis, the datasheets and the layout section regenerated from those results
#      equal the committed ones (each generator fails on a result it cannot show).
# Then tags HEAD (annotated, the spec report as its message) and copies the report and the
# datasheets to build/release/<tag>/.
# -open: step 1 alone (exit 0 when the list lets a release through), nothing tagged or regenerated.
source [file join [file dirname [info script]] common.tcl]
set tag {}; set open_only 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    switch -- $k {
        -tag  { if {$i + 1 >= [llength $argv]} { die "-tag needs a name" }; set tag [lindex $argv [incr i]] }
        -open { set open_only 1 }
        default { die "unknown option $k" }
    }
}
proc refuse {why} { puts "release refused: $why"; exit 1 }

if {[catch {set orows [verdict::open_read]} err]} { refuse "the open list cannot be read: $err" }
if {[catch {set items [verdict::items_read]} err]} { refuse "the items table cannot be read: $err" }
if {[catch {set spec [spec_rows]} err]} { refuse "the spec tables cannot be read: $err" }
set bad [verdict::open_hold $orows $spec $items]
if {$bad ne {}} {
    puts -nonewline [verdict::open_text $orows]
    refuse "the open list does not hold (make open):\n  [join $bad "\n  "]"
}
set blocked {}
foreach o $orows {
    set why [verdict::open_ready $o]
    if {$why ne ""} { lappend blocked "[dict get $o id] @[dict get $o corner]: $why" }
}
if {$blocked ne {}} {
    puts -nonewline [verdict::open_text $orows]
    refuse "[llength $blocked] of the [llength $orows] line(s) of spec/open.tsv stand without an analysis and three attempts that show them out of reach:\n  [join $blocked "\n  "]"
}
if {$open_only} {
    puts "release: the open list lets a release through ([llength $orows] line(s), each with an analysis and three attempts)"
    exit 0
}
cd $::ROOT
if {[catch {exec git status --porcelain} st]} { refuse "not a git checkout: $st" }
if {$st ne ""} { refuse "the working tree has changes:\n$st" }
set report [file join $::BUILD report_full.md]
if {[catch {exec tclsh [file join $::ROOT flow check_spec.tcl] -form full -report $report 2>@1} out]} {
    puts $out
    refuse "the full-form spec check does not pass on build/results (run `make` first)"
}
# every generated document: the hand analysis, the datasheets, the layout section (a generator
# that cannot show a result it needs exits 1, flow/doc_lib.tcl)
foreach g [concat [list [file join $::ROOT flow hand_analysis.tcl]] [lsort [glob [file join $::ROOT flow datasheet_*.tcl]]] \
               [list [file join $::ROOT benches cp4_layout report.tcl]]] {
    if {[catch {exec tclsh $g 2>@1} out]} { puts $out; refuse "datasheet generator [file tail $g] failed" }
}
if {[catch {exec git status --porcelain -- doc} st] || $st ne ""} {
    refuse "the regenerated datasheets differ from the committed ones (commit them, then release):\n$st"
}
if {$tag eq {}} {
    set n [llength [exec git tag --list release-*]]
    set tag release-[expr {$n + 1}]
}
set fh [open $report]; set msg [read $fh]; close $fh
exec git tag -a $tag -m "$tag: full-form spec check\n\n$msg"
set out [file join $::BUILD release $tag]
file mkdir $out
file copy -force $report $out
foreach f [glob [file join $::ROOT doc *.md]] { file copy -force $f $out }
puts "tagged $tag at [exec git rev-parse --short HEAD]; report and datasheets in $out"
