#!/usr/bin/env tclsh
# Magic drc(full) of a filled layout: the fill written by flow/density.tcl (build/density/<cell>/
# fill_<x>_<y>.gds, one cell per 700 um step) with the drawn cell.
#   tclsh flow/fill_drc.tcl <block> <cell>
# For each step: (1) the fill cell alone (fill-to-fill rules), (2) cell <cell>_filled = <cell> +
# every fill cell, checked over the step's area (fill against the drawn layout).  The drawn cell
# itself is checked by flow/drc.tcl (tile_drc).  Counts with "drc list count total".
# RESULT fill_drc_errors N (sum), RESULT fill_steps N.
source [file join [file dirname [info script]] layout_lib.tcl]
lassign [lf_args $argv 2 "fill_drc.tcl <block> <cell>"] pos opts
lassign $pos block cell
set ldir [file normalize [lf_layoutdir $block]]
set ddir [file normalize [file join $::BUILD density $cell]]
set fills [lsort [glob -nocomplain -directory $ddir fill_*_*.gds]]
if {$fills eq {}} { die "no fill in $ddir (run flow/density.tcl $block $cell first)" }
foreach f $fills { if {[file mtime $f] < [file mtime [file join $ldir $cell.mag]]} { die "$f is older than the layout: run flow/density.tcl again" } }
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
        set k [drc list count total]; if {$k eq ""} { set k 0 }
        puts "FILLDRC $n alone $k"
        foreach {msg boxes} [drc listall why] { puts "FILLRULE $n alone [llength $boxes] $msg" }
        load @CELL@_filled
        box values {*}$bb
        drc check
        drc catchup
        set k [drc list count total]; if {$k eq ""} { set k 0 }
        puts "FILLDRC $n with_cell $k"
        foreach {msg boxes} [drc listall why] { puts "FILLRULE $n with_cell [llength $boxes] $msg" }
    }
}]
set log [lf_magic $dir $script 3300]
set tot 0; set n 0
foreach {- f how k} [regexp -all -inline -line {^FILLDRC (\S+) (\S+) (\d+)$} $log] {
    incr tot $k; if {$how eq "alone"} { incr n }
    puts "$f $how: $k errors"
}
foreach l [regexp -all -inline -line {^FILLRULE .*$} $log] { puts "  $l" }
if {$n != [llength $fills]} { die "DRC reported $n of [llength $fills] fill steps (log $dir/magic.log)" }
puts "RESULT fill_steps $n"
puts "RESULT fill_drc_errors $tot"
