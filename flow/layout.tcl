#!/usr/bin/env tclsh
# Build the layout of a block from scratch with its Magic Tcl generator.
#   tclsh flow/layout.tcl <block>
# Runs cells/<block>/<block>.tcl inside Magic (with flow/magic_lib.tcl loaded) in
# build/layout/<block>/ (wiped first).  The generator sets ::CELLS (every cell it made, leaves
# first) and ::TOPS (cells to write as GDS).  Writes <cell>.mag for all cells, <top>.gds,
# cells.txt, and prints RESULT layout_cells N and RESULT area_um2_<top> A.
# The generators hold no fault switch: a planted fault is an edit that flow/plant_faults.tcl applies
# to a copy of the tree (faults/faults.tsv).
source [file join [file dirname [info script]] layout_lib.tcl]
lassign [lf_args $argv 1 "layout.tcl <block>"] pos opts
set block [lindex $pos 0]
set gen [file join $::ROOT cells $block $block.tcl]
if {![file readable $gen]} { die "generator $gen missing" }
set dir [lf_layoutdir $block]
file delete -force $dir; file mkdir $dir
set script [string map [list @ROOT@ $::ROOT @DIR@ $dir @GEN@ $gen @BLOCK@ $block] {
    set ::ROOT @ROOT@
    set ::BLOCK @BLOCK@
    set ::CELLS {}
    set ::TOPS {}
    cd @DIR@
    source $::ROOT/flow/spice_lib.tcl
    source $::ROOT/flow/magic_lib.tcl
    set ml::outdir @DIR@
    source @GEN@
    if {$::CELLS eq {}} { error "generator set no ::CELLS" }
    # write only the cells this run made (no file path yet, or this directory); never rewrite a
    # cell read from another block's layout: re-saving a read cell has dropped "magscale 1 2"
    # and rounded its 0.005 um coordinates (tile: res_xhigh_po 0.35 -> 0.34 um, poly.1a)
    set ::MINE {}
    foreach c [cellname list allcells] {
        if {$c eq "(UNNAMED)"} continue
        set f [cellname list filepath $c]
        if {[file pathtype $f] eq "absolute" && [file normalize [file dirname $f]] ne [file normalize [pwd]]} continue
        lappend ::MINE $c
    }
    writeall force {*}$::MINE
    set fh [open cells.txt w]; puts $fh $::CELLS; close $fh
    foreach t $::TOPS {
        load $t
        select top cell
        lassign [box values] x1 y1 x2 y2
        puts "RESULT area_um2_$t [format %.1f [expr {($x2-$x1)*($y2-$y1)/40000.0}]]"
        puts "RESULT width_um_$t [format %.2f [expr {($x2-$x1)/200.0}]]"
        puts "RESULT height_um_$t [format %.2f [expr {($y2-$y1)/200.0}]]"
        gds write $t.gds
    }
    puts "RESULT layout_cells [llength $::CELLS]"
}]
set log [lf_magic $dir $script]
foreach l [split $log \n] { if {[string match RESULT* $l]} { puts $l } }
