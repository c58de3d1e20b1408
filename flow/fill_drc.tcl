#!/usr/bin/env tclsh
# Magic drc(full) of a filled layout: the fill written by flow/density.tcl (build/density/<cell>/
# fill_<x>_<y>.gds, one cell per 700 um step, listed in fill.txt) with the drawn cell.
#   tclsh flow/fill_drc.tcl <block> <cell>
# One Magic session checks everything once, then reads the result per step:
#  1. every fill cell alone (fill-to-fill rules) and the cells of <cell> (their error planes feed
#     the interaction check) are marked over their whole area and checked ("drc catchup");
#  2. cell <cell>_filled = <cell> + every fill cell: placing the cells marks their whole area of
#     <cell>_filled, and one "drc catchup" checks it (fill against the drawn layout and across
#     steps).  The drawn cell itself is checked by flow/drc.tcl (tile_drc).
#  3. per step of fill.txt: (alone) the count of the fill cell's error tiles ("drc list count
#     total") and the boxes per rule of "drc listall why" over the cell; (with_cell) the error
#     tiles of <cell>_filled ("drc find", each tile once) that overlap the step's box of fill.txt,
#     and "drc listall why" over that box.  "box values" returns Magic internal units, as
#     fill.txt writes them; it reads a bare number as lambda (2 internal units), so the step's
#     box is set with the suffix i (internal units).
# Output: FILLDRC <step> alone|with_cell N, FILLRULE <step> alone|with_cell N <rule>, FILLOUTSIDE N
# (error tiles of <cell>_filled that overlap no step).  RESULT fill_drc_errors N (sum of the
# counts), RESULT fill_steps N.
# Each of these is an error (exit 2, ERROR: cause), never a count:
#  - the fill: no fill.txt, a step it lists without its GDS (or an empty one), a fill_*.gds it does
#    not list, fill.txt or a step's GDS older than the layout, a line of fill.txt not understood,
#    fewer or more steps than its STEPS line;
#  - Magic: a GDS it could not read, a cell not read, an error line, a crash (flow/layout_lib.tcl),
#    an error tile "drc find" does not return;
#  - the counts: a step without exactly one "alone" and one "with_cell" count, a count line for a
#    step not in fill.txt, an empty count or a marker line that does not parse, a non-zero count
#    with no rule listed, a rule listed for a count of 0 (as flow/drc.tcl holds a cell's count),
#    no FILLOUTSIDE line or two, an error tile of the filled cell outside every step.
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
set steps {}; set fills {}; set sboxes {}; set nsteps {}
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
        lappend steps $n; lappend fills $f; lappend sboxes [list $n $x1 $y1 $x2 $y2]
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
set script [string map [list @PATHS@ $paths @CELL@ $cell @FILLS@ $fills @STEPS@ $sboxes] {
    foreach p {@PATHS@} { addpath $p }
    drc off
    gds readonly true
    gds rescale false
    set names {}
    foreach f {@FILLS@} { gds read $f; lappend names [file rootname [file tail $f]] }
    load @CELL@ -dereference
    drc style drc(full)
    # 1. each fill cell alone and the drawn cell's cells, each over its whole area
    foreach n $names {
        load $n
        select top cell
        drc check
    }
    load @CELL@
    select top cell
    drc check
    drc catchup
    # 2. the filled cell: placing the cells marks their area; the check covers all of it
    cellname create @CELL@_filled
    load @CELL@_filled
    box values 0 0 0 0
    getcell @CELL@ child 0 0 parent 0 0
    foreach n $names { box values 0 0 0 0; getcell $n child 0 0 parent 0 0 }
    drc catchup
    # its error tiles, each once
    select top cell
    set ntot [drc list count total]
    set errs {}
    for {set i 1} {$i <= $ntot} {incr i} {
        set r [drc list find $i]
        if {$r eq {} || $r eq {-1} || $r eq {0}} { error "drc find $i of $ntot error tiles of @CELL@_filled found none" }
        lappend errs [box values]
    }
    # 3. per step
    foreach s {@STEPS@} {
        lassign $s n sx1 sy1 sx2 sy2
        load $n
        select top cell
        puts "FILLDRC $n alone [drc list count total]"
        foreach {msg boxes} [drc listall why] { puts "FILLRULE $n alone [llength $boxes] $msg" }
        load @CELL@_filled
        set k 0
        foreach e $errs {
            lassign $e ex1 ey1 ex2 ey2
            if {$ex1 < $sx2 && $ex2 > $sx1 && $ey1 < $sy2 && $ey2 > $sy1} { incr k; set in($e) 1 }
        }
        puts "FILLDRC $n with_cell $k"
        box values ${sx1}i ${sy1}i ${sx2}i ${sy2}i
        foreach {msg boxes} [drc listall why] { puts "FILLRULE $n with_cell [llength $boxes] $msg" }
    }
    puts "FILLOUTSIDE [expr {[llength $errs] - [array size in]}]"
}]
set log [lf_magic $dir $script 3300]
lf_magic_read $log $dir
set mlog [file join $dir magic.log]
set tot 0; set outside {}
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
    } elseif {[regexp {^FILLOUTSIDE (\d+)$} $l -> o]} {
        if {$outside ne {}} { die "fill DRC gave two FILLOUTSIDE lines (log $mlog)" }
        set outside $o
    } else {
        die "fill DRC line not understood: '$l' (log $mlog)"
    }
}
if {$outside eq {}} { die "fill DRC gave no FILLOUTSIDE line: the error tiles of ${cell}_filled were not placed in steps (log $mlog)" }
if {$outside != 0} { die "fill DRC: $outside error tile(s) of ${cell}_filled overlap no step of $man (log $mlog)" }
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
