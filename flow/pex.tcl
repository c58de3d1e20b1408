#!/usr/bin/env tclsh
# Parasitic extraction of one layout cell with Magic.
#   tclsh flow/pex.tcl <block> <cell>
# Writes build/pex/<block>/<cell>_pex.spice: a flat .subckt <cell> with the extracted devices and
# the C of the extraction corner's settings (spec/extraction.txt, -rc, default typ: every C >= 0.01 fF,
# coupling C, node-to-substrate C going to the substrate net, named vss by its label; the
# deep-n-well-to-substrate cap is in that node cap: Magic writes it when the substrate node is named,
# see doc/cp4_layout.md).  R is not extracted (the table's resistance off; the pump nodes are short).
# -script 1: print the Magic script these settings give and exit (tests/test_conditions.tcl).
# The split of that C into what cp4's sizing needs (pump nodes, ring, phase nets) is
# flow/cpar_feedback.tcl's, from this netlist.
# RESULT pex_caps N, RESULT subcap_ff_<cell>_<net> X
# (node-to-substrate C of each deep-n-well net in the .ext files of the block's cells).
source [file join [file dirname [info script]] layout_lib.tcl]
lassign [lf_args $argv 2 "pex.tcl <block> <cell> ?-rc typ? ?-script 1?"] pos opts
lassign $pos block cell
set rc [expr {[dict exists $opts -rc] ? [dict get $opts -rc] : "typ"}]
if {[catch {extraction_table} xt]} { die $xt }
if {![dict exists $xt $rc]} { die "unknown extraction corner '$rc' (spec/extraction.txt: [dict keys $xt])" }
set X [dict get $xt $rc]
if {[dict get $X resistance] ne "off"} { die "extraction $rc: resistance on is not supported by flow/pex.tcl (C only)" }
set dir [file join $::BUILD pex $block]
set out [file join $dir ${cell}_pex.spice]
set script [string map [list @LDIR@ [lf_layoutdir $block] @CELL@ $cell @DIR@ $dir @OUT@ $out \
        @CAP@ [expr {[dict get $X dnw_substrate_c] eq "on" ? "do" : "no"}] \
        @COUP@ [expr {[dict get $X coupling_c] eq "on" ? "do" : "no"}] @CTH@ [dict get $X cthresh_ff]] {
    addpath @LDIR@
    load @CELL@
    select top cell
    extract path @DIR@/ext
    extract @CAP@ capacitance
    extract @COUP@ coupling
    extract all
    ext2spice default
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh @CTH@
    ext2spice -p @DIR@/ext -o @OUT@
}]
if {[dict exists $opts -script]} { puts $script; exit 0 }
file mkdir [file join $dir ext]
file delete -force $out
# a cell that Magic cannot read is made anew, empty, and extracts to an empty netlist: an error
# (lf_magic_read), as is a netlist that does not define the cell or holds no device and no C
set log [lf_magic $dir $script]
lf_magic_read $log $dir
if {![file exists $out]} { die "no extracted netlist $out" }
set fh [open $out]; set txt [read $fh]; close $fh
if {![lf_defines_subckt $txt $cell]} { die "extracted netlist $out does not define .subckt $cell (log $dir/magic.log)" }
if {![regexp -line {^[XMCR]\S*\s} $txt]} { die "extracted netlist $out holds no device and no capacitance: the cell is empty (log $dir/magic.log)" }
# ext2spice marks nets without a DC path with a trailing "**FLOATING" that ngspice reads as a parameter
set txt [regsub -all -line {\s+\*\*FLOATING\s*$} $txt ""]
# "#" in generated net names (a_12_34#) is awkward in ngspice vector expressions: make it "_"
set txt [string map {# _} $txt]
# Magic writes the coupling capacitors in an order (and with their two nodes in an order) that
# changes from run to run: ngspice then sums the same matrix in another order, and a post-layout
# figure moves in its fourth digit between two runs of the same layout.  The capacitors are
# written in one order here: each with its two nodes sorted, the lines sorted by nodes and value,
# numbered anew (a capacitor is the same element with its nodes swapped; Tcl's lsort is stable).
set lines [split $txt \n]
set caps {}; set rest {}
foreach l $lines {
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $l -> a b v]} {
        lappend caps [list {*}[lsort [list $a $b]] $v]
    } else { lappend rest $l }
}
set caps [lsort -dictionary -index 2 $caps]
set caps [lsort -dictionary -index 1 $caps]
set caps [lsort -dictionary -index 0 $caps]
set ends [lsearch -regexp $rest {^\.ends}]
if {[llength $caps] && $ends < 0} { die "extracted netlist $out has no .ends" }
set i -1
set clines [lmap c $caps { string cat C[incr i] " " [join $c " "] }]
set txt [join [linsert $rest $ends {*}$clines] \n]
set txt "* extraction $rc: [join [lmap k {cthresh_ff coupling_c dnw_substrate_c resistance} {list $k [dict get $X $k]}] {, }] (spec/extraction.txt)\n$txt"
set fh [open $out w]; puts -nonewline $fh $txt; close $fh
set ncap [llength [regexp -all -inline -line {^C\S*\s+\S+\s+\S+\s+\S+} $txt]]
# deep n-well to substrate: node-to-substrate C (field 3 of "node" lines, aF) of the nets of
# every cell that draws dnwell, as Magic computed it (these go into the netlist as C to vss).
foreach c [lf_cells $block] {
    set m [file join [lf_layoutdir $block] $c.mag]
    set e [file join $dir ext $c.ext]
    if {![file exists $e] || ![file exists $m]} continue
    set fh [open $m]; set mt [read $fh]; close $fh
    if {![string match "*<< dnwell >>*" $mt]} continue
    set fh [open $e]; set et [read $fh]; close $fh
    foreach {- n cap} [regexp -all -inline -line {^node "([^"/]+)" \S+ (\S+) } $et] {
        if {$cap > 0} { puts "RESULT subcap_ff_${c}_$n [format %.2f [expr {$cap/1000.0}]]" }
    }
}
puts "RESULT pex_caps $ncap"
