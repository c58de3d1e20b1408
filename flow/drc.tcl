#!/usr/bin/env tclsh
# Full DRC of layout cells with Magic's drc(full) deck.
#   tclsh flow/drc.tcl <block> <cell|all>
# "all" checks every cell the generator made (build/layout/<block>/cells.txt, flow/layout_lib.tcl
# lf_cells: a missing or empty list, a repeated name or a listed cell without its .mag is an
# error).  Per cell Magic prints its bounding box (DRCCELL), the count of "drc list count total"
# (DRCCOUNT; "drc count" has printed 0 with errors present) and per rule the boxes of
# "drc listall why" (DRCRULE, the first three boxes as DRCBOX).  RESULT drc_errors N is the sum of
# the counts over the checked cells.  Log: build/drc/<block>/magic.log.
# The counts are held against what they count; each of these is an error (exit 2, ERROR: cause),
# never a count of 0:
#  - Magic's log: a cell that could not be read or was made anew (lf_magic_read), a Magic error
#    line, a crash, no end marker (lf_magic);
#  - a checked cell without exactly one DRCCELL and one DRCCOUNT line, a line for a cell not
#    checked, a marker line that does not parse (an empty count among them);
#  - a cell whose bounding box is empty (Magic gives a cell with nothing in it the box 0 0 1 1);
#  - the rules against the count: a non-zero count with no rule listed, or a rule listed (with
#    its boxes) for a count of 0.  The two are not equal: the count is Magic's error tiles, the
#    boxes are the rule's error areas, which overlap (an m3 spacing fault: count 2, 4 boxes).
source [file join [file dirname [info script]] layout_lib.tcl]
lassign [lf_args $argv 2 "drc.tcl <block> <cell|all>"] pos opts
lassign $pos block cell
set cells [expr {$cell eq "all" ? [lf_cells $block] : [list $cell]}]
foreach c $cells {
    if {![file exists [file join [lf_layoutdir $block] $c.mag]]} { die "no layout [lf_layoutdir $block]/$c.mag (run flow/layout.tcl $block)" }
}
set dir [file join $::BUILD drc $block]
file mkdir $dir
set script [string map [list @LDIR@ [lf_layoutdir $block] @CELLS@ $cells] {
    addpath @LDIR@
    units internal
    foreach c {@CELLS@} {
        load $c
        select top cell
        puts "DRCCELL $c [box values]"
        drc style drc(full)
        drc on
        drc check
        drc catchup
        puts "DRCCOUNT $c [drc list count total]"
        foreach {msg boxes} [drc listall why] {
            puts "DRCRULE $c [llength $boxes] $msg"
            foreach b [lrange $boxes 0 2] { puts "DRCBOX $c $b" }
        }
    }
}]
set log [lf_magic $dir $script]
lf_magic_read $log $dir
set mlog [file join $dir magic.log]
set total 0
foreach c $cells { set cnt($c) {}; set bbox($c) {}; set rules($c) {} }
foreach l [split $log \n] {
    if {![regexp {^DRC[A-Z]+( |$)} $l]} continue
    if {[regexp {^DRCCELL (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> c x1 y1 x2 y2]} {
        if {![info exists bbox($c)]} { die "DRC reported cell $c, which is not checked ($cells) (log $mlog)" }
        if {$bbox($c) ne {}} { die "DRC reported the box of cell $c twice (log $mlog)" }
        set bbox($c) [list $x1 $y1 $x2 $y2]
    } elseif {[regexp {^DRCCOUNT (\S+) (\d+)$} $l -> c n]} {
        if {![info exists cnt($c)]} { die "DRC counted cell $c, which is not checked ($cells) (log $mlog)" }
        if {$cnt($c) ne {}} { die "DRC counted cell $c twice (log $mlog)" }
        set cnt($c) $n
    } elseif {[regexp {^DRCRULE (\S+) (\d+) (\S.*)$} $l -> c n m]} {
        if {$n == 0} { die "DRC listed rule '$m' of cell $c with no box (log $mlog)" }
        if {![info exists rules($c)]} { die "DRC listed a rule of cell $c, which is not checked (log $mlog)" }
        lappend rules($c) $n $m
    } elseif {[regexp {^DRCBOX (\S+) -?\d+ -?\d+ -?\d+ -?\d+$} $l -> c]} {
        if {![info exists rules($c)]} { die "DRC listed a box of cell $c, which is not checked (log $mlog)" }
    } else {
        die "DRC line not understood: '$l' (log $mlog)"
    }
}
foreach c $cells {
    if {$bbox($c) eq {}} { die "DRC gave no box for cell $c (log $mlog)" }
    if {$cnt($c) eq {}} { die "DRC gave no count for cell $c (log $mlog)" }
    lassign $bbox($c) x1 y1 x2 y2
    if {($x2 - $x1) * ($y2 - $y1) <= 1} { die "cell $c is empty (box $bbox($c)): nothing to check (log $mlog)" }
    set nb 0
    foreach {n m} $rules($c) { incr nb $n }
    lf_count_vs_rules "cell $c" $cnt($c) [expr {[llength $rules($c)] / 2}] $nb $mlog
    incr total $cnt($c)
    puts "cell $c: $cnt($c) errors"
    foreach {n m} $rules($c) { puts "  $c: $n x $m" }
}
foreach l [regexp -all -inline -line {^DRCBOX .*$} $log] {
    regexp {^DRCBOX (\S+) (.*)$} $l -> c b
    puts "    $c at [lmap v $b {format %.3f [expr {$v/200.0}]}] um"
}
puts "RESULT drc_errors $total"
