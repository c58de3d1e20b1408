#!/usr/bin/env tclsh
# Magic drc(full) of a filled layout: the fill written by flow/density.tcl (build/density/<cell>/
# fill_<x>_<y>.gds, one cell per 700 um step, listed in fill.txt) with the drawn cell.
#   tclsh flow/fill_drc.tcl <block> <cell>
# For each step: (1) the fill cell alone (fill-to-fill rules), (2) cell <cell>_filled = <cell> +
# every fill cell, checked over the step's area (fill against the drawn layout).  The drawn cell
# itself is checked by flow/drc.tcl (tile_drc).  Counts with "drc list count total" (FILLDRC
# <step> alone|with_cell N), per rule the boxes of "drc listall why" (FILLRULE <step> alone|with_cell
# N <rule>).  RESULT fill_drc_errors N (sum), RESULT fill_steps N.
# Each of these is an error (exit 2, ERROR: cause), never a count:
#  - the fill: no fill.txt, a step it lists without its GDS (or an empty one), a fill_*.gds it does
#    not list, fill.txt or a step's GDS older than the layout, a line of fill.txt not understood,
#    fewer or more steps than its STEPS line;
#  - Magic: a GDS it could not read, a cell not read, an error line, a crash (flow/layout_lib.tcl);
#  - the counts: a step without exactly one "alone" and one "with_cell" count, a count line for a
#    step not in fill.txt, an empty count or a marker line that does not parse, a non-zero count
#    with no rule listed, a rule listed for a count of 0 (as flow/drc.tcl holds a cell's count).
source [file join [file dirname [info script]] layout_lib.tcl]
lassign [lf_args $argv 2 "fill_drc.tcl <block> <cell>"] pos opts
lassign $pos block cell
set ldir [file normalize [lf_layoutdir $block]]
set ddir [file normalize [file join $::BUILD density $cell]]
set mag [file join $ldir $cell.mag]
if {![file exists $mag]} { die "no layout $mag (run flow/layout.tcl $block)" }
set man [file join $ddir fill.txt]
if {![file exists $man]} { die "no fill in $ddir: no fill.txt (run flow/density.tcl $block $cell first)" }
if {[file mtime $man] < [file mtime $mag]} { die "$man is older than the layout: run flow/density.tcl again" }
set fh [open $man]; set mt [read $fh]; close $fh
set steps {}; set fills {}; set nsteps {}
foreach l [split $mt \n] {
    if {$l eq {}} continue
    if {[regexp {^STEPS (\d+) (\d+)$} $l -> sx sy]} {
        if {$nsteps ne {}} { die "$man: two STEPS lines" }
        set nsteps [expr {$sx * $sy}]
    } elseif {[regexp {^STEP (fill_\d+_\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> n x1 y1 x2 y2]} {
        if {$n in $steps} { die "$man lists step $n twice" }
        set f [file join $ddir $n.gds]
        if {![file exists $f] || [file size $f] == 0} { die "fill step $f listed in $man is missing or empty (run flow/density.tcl again)" }
        if {[file mtime $f] < [file mtime $mag]} { die "$f is older than the layout: run flow/density.tcl again" }
        lappend steps $n; lappend fills $f
    } else {
        die "$man: line not understood: '$l'"
    }
}
if {$nsteps eq {}} { die "$man has no STEPS line" }
if {[llength $steps] == 0 || [llength $steps] != $nsteps} { die "$man lists [llength $steps] steps, its STEPS line $nsteps" }
foreach f [glob -nocomplain -directory $ddir fill_*.gds] {
    if {[file normalize $f] ni $fills} { die "$f is not a step of $man (stale fill: run flow/density.tcl again)" }
}
set paths [list $ldir]
foreach d [lsort [glob -nocomplain -type d -directory [file join $ldir lib] *]] { lappend paths $d }
set dir [file join $::BUILD drc fill_$cell]
file delete -force $dir; file mkdir $dir
set script [string map [list @PATHS@ $paths @CELL@ $cell @FILLS@ $fills] {
    foreach p {@PATHS@} { addpath $p }
    drc off
    gds readonly true
    gds rescale false
    set names {}
    foreach f {@FILLS@} { gds read $f; lappend names [file rootname [file tail $f]] }
    load @CELL@ -dereference
    cellname create @CELL@_filled
    load @CELL@_filled
    box values 0 0 0 0
    getcell @CELL@ child 0 0 parent 0 0
    foreach n $names { box values 0 0 0 0; getcell $n child 0 0 parent 0 0 }
    drc style drc(full)
    foreach n $names {
        load $n
        select top cell
        set bb [box values]
        drc check
        drc catchup
        puts "FILLDRC $n alone [drc list count total]"
        foreach {msg boxes} [drc listall why] { puts "FILLRULE $n alone [llength $boxes] $msg" }
        load @CELL@_filled
        box values {*}$bb
        drc check
        drc catchup
        puts "FILLDRC $n with_cell [drc list count total]"
        foreach {msg boxes} [drc listall why] { puts "FILLRULE $n with_cell [llength $boxes] $msg" }
    }
}]
set log [lf_magic $dir $script 3300]
lf_magic_read $log $dir
set mlog [file join $dir magic.log]
set tot 0
foreach n $steps { foreach how {alone with_cell} { set K($n,$how) {}; set R($n,$how) 0; set NR($n,$how) 0 } }
foreach l [split $log \n] {
    if {![regexp {^FILL[A-Z]+( |$)} $l]} continue
    if {[regexp {^FILLDRC (\S+) (alone|with_cell) (\d+)$} $l -> n how k]} {
        if {![info exists K($n,$how)]} { die "fill DRC counted step $n, which $man does not list (log $mlog)" }
        if {$K($n,$how) ne {}} { die "fill DRC counted step $n $how twice (log $mlog)" }
        set K($n,$how) $k
    } elseif {[regexp {^FILLRULE (\S+) (alone|with_cell) (\d+) (\S.*)$} $l -> n how b m]} {
        if {![info exists R($n,$how)]} { die "fill DRC listed a rule of step $n, which $man does not list (log $mlog)" }
        if {$b == 0} { die "fill DRC listed rule '$m' of step $n $how with no box (log $mlog)" }
        incr R($n,$how) $b; incr NR($n,$how)
        puts "  $n $how: $b x $m"
    } else {
        die "fill DRC line not understood: '$l' (log $mlog)"
    }
}
foreach n $steps {
    foreach how {alone with_cell} {
        set k $K($n,$how)
        if {$k eq {}} { die "fill DRC gave no $how count for step $n (log $mlog)" }
        lf_count_vs_rules "fill DRC: step $n $how" $k $NR($n,$how) $R($n,$how) $mlog
        incr tot $k
        puts "$n $how: $k errors"
    }
}
puts "RESULT fill_steps [llength $steps]"
puts "RESULT fill_drc_errors $tot"
