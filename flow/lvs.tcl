#!/usr/bin/env tclsh
# LVS of one layout cell against the hand-written netlist with netgen and the kit setup.
#   tclsh flow/lvs.tcl <block> <cell> <ref.spice>
# 1. Magic extracts build/layout/<block>/<cell>.mag (ext2spice lvs) -> build/lvs/<block>/<cell>/lay.spice
#    (a cell that could not be read, any Magic error line: an error, flow/layout_lib.tcl
#    lf_magic, lf_magic_read); the netlist must define .subckt <cell>.
# 2. The reference deck (a wrapper that .includes the cells/ netlists) is flattened with its
#    .param expressions evaluated (netgen leaves {expr} unresolved), dropping only the modelled
#    junction diodes (*__parasitic__diode_*: the layout draws them as wells, Magic extracts no
#    device for them).  No cell of ours is black-boxed.
# 3. netgen -batch lvs with $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl.  netgen exits 0
#    whatever the comparison found, so its report is read whole (flow/layout_lib.tcl
#    lf_lvs_verdict: the final result, the top cell's own result and pin table, property errors
#    in every form).  An error (exit 2, ERROR: cause), never a result: netgen exiting non-zero or
#    ended by a signal, no "LVS Done." or an error line of netgen's own (setup file, cell not
#    found) in its output, no report, a report it cannot read as netgen's whole verdict.
#    RESULT lvs_match 1 only on a unique match of the top cell, its pin table equal and complete,
#    and no property error anywhere; RESULT lvs_property_errors N, RESULT lvs_pin_match 1|0,
#    RESULT lvs_devices_layout N (devices of the extracted netlist).
source [file join [file dirname [info script]] layout_lib.tcl]
source [file join [file dirname [info script]] spice_lib.tcl]
lassign [lf_args $argv 3 "lvs.tcl <block> <cell> <ref.spice>"] pos opts
lassign $pos block cell ref
if {[file pathtype $ref] ne "absolute"} { set ref [file join $::ROOT $ref] }
set dir [file join $::BUILD lvs $block $cell]
file delete -force $dir; file mkdir [file join $dir ext]
set ldir [lf_layoutdir $block]
if {![file exists [file join $ldir $cell.mag]]} { die "no layout $ldir/$cell.mag (run flow/layout.tcl $block)" }

set script [string map [list @LDIR@ $ldir @CELL@ $cell @DIR@ $dir] {
    addpath @LDIR@
    load @CELL@
    select top cell
    extract path @DIR@/ext
    extract all
    ext2spice lvs
    ext2spice -p @DIR@/ext -o @DIR@/lay.spice
}]
set log [lf_magic $dir $script]
lf_magic_read $log $dir
set lay [file join $dir lay.spice]
if {![file exists $lay]} { die "extraction wrote no netlist" }
set fh [open $lay]; set laytext [read $fh]; close $fh
if {![lf_defines_subckt $laytext $cell]} { die "the extracted netlist $lay defines no .subckt $cell" }

if {[catch {
    spice::read_deck $ref
    set flat [spice::flatten $cell {*__parasitic__diode_*}]
    set pins [spice::ports $cell]
} err]} { die "reference netlist: $err" }
set fh [open [file join $dir ref.spice] w]
puts $fh "* $cell flattened from $ref by flow/lvs.tcl (parameters evaluated)"
puts -nonewline $fh $flat; close $fh

set setup [file join [lf_pdk] sky130A libs.tech netgen sky130A_setup.tcl]
set out [file join $dir lvs.out]
file delete -force $out
set code [child_exit [catch {exec -ignorestderr netgen -batch lvs "$lay $cell" "[file join $dir ref.spice] $cell" \
    $setup $out -json </dev/null 2>@1} log opts] $opts]
set nlog [file join $dir netgen.log]
set fh [open $nlog w]; puts $fh $log; close $fh
if {$code != 0} { die "netgen [expr {$code < 0 ? {ended by a signal or did not start} : "exited with code $code"}] (log $nlog)" }
# netgen's own errors: a setup file it could not read, a cell it could not find (no comparison)
if {[regexp -line {^\s*Error\M.*$|^.*Cannot find cell.*$|^.*Cannot compare.*$|^No cells in queue.*$} $log m]} { die "netgen: [string trim $m] (log $nlog)" }
if {![regexp -line {^LVS Done\.$} $log]} { die "netgen did not finish its comparison: no 'LVS Done.' (log $nlog)" }
if {![file exists $out]} { die "netgen wrote no report (log $nlog)" }
set fh [open $out]; set rep [read $fh]; close $fh
if {[catch {lf_lvs_verdict $rep $cell $pins} v]} { die "$v (report $out)" }

set ndev 0
foreach l [split $laytext \n] { if {[regexp {^X\S+ .* sky130_fd_pr__\w+ .*=} $l]} { incr ndev } }
# Show the verdict lines and any mismatch detail
foreach l [split $rep \n] {
    if {[regexp {Final result|match uniquely|do not match|Property errors|circuit1:|pin|Mismatch|disconnected} $l]} { puts "  $l" }
}
puts "final result: [dict get $v final]; top cell $cell: [dict get $v section]"
if {![dict get $v pin_match]} { puts "top cell's pins: [dict get $v pin_detail]" }
puts "report: $out"
puts "RESULT lvs_match [dict get $v match]"
puts "RESULT lvs_property_errors [dict get $v property_errors]"
puts "RESULT lvs_pin_match [dict get $v pin_match]"
puts "RESULT lvs_devices_layout $ndev"
