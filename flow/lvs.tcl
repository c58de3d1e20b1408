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
# 3. Two netgen -batch lvs runs.  netgen exits 0 whatever the comparison found, so each report is
#    read whole (flow/layout_lib.tcl lf_lvs_verdict: the final result, the top cell's own result and
#    pin table, property errors in every form).  An error (exit 2, ERROR: cause), never a result:
#    netgen exiting non-zero or ended by a signal, no "LVS Done." or an error line of netgen's own
#    (setup file, cell not found) in its output, no report, a report it cannot read as netgen's
#    whole verdict.
#    a. lvs: $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl as it is (tolerance 1 % on w and
#       l; parallel devices merged with w added, series resistors with l added).
#    b. lvs_dev, per device: the kit's setup with series and parallel merging off for every device
#       class, against ref_dev.spice (spice::per_device, flow/spice_lib.tcl: m=N written as N
#       devices, a device the layout draws as k fingers or segments cut into k equal parts).  The
#       merged pass sees the sum of a group: one finger of eight, or one of sixteen divider
#       segments, can be several times the tolerance off and still match there; here each is held
#       to the tolerance.  The top cell may be left with symmetries (interchangeable fingers) that
#       netgen resolves.
# 4. The extracted cell's port order against the reference's: post-layout benches instantiate an
#    extracted cell by position.  Held: a difference fails lvs_match (there is no option to loosen it).
# RESULT lvs_match 1 only when both passes give a unique match of the top cell, its pin table equal
# and complete, no property error anywhere, and the port order is the reference's;
# RESULT lvs_property_errors N and lvs_pin_match 1|0 (pass a), lvs_device_match 1|0 and
# lvs_device_property_errors N (pass b), lvs_port_order 1|0, lvs_devices_layout N (devices of the
# extracted netlist).
source [file join [file dirname [info script]] layout_lib.tcl]
source [file join [file dirname [info script]] spice_lib.tcl]
lassign [lf_args $argv 3 "lvs.tcl <block> <cell> <ref.spice>"] pos opts
# run_bench adds -corner, -form and -run; any other option is refused (none loosens the check)
foreach k [dict keys $opts] { if {$k ni {-corner -form -run}} { die "unknown option $k (usage: lvs.tcl <block> <cell> <ref.spice>)" } }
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
    # the second pass's reference (spice_lib.tcl: m expanded, cut to the layout's fingers/segments)
    set flatdev [spice::per_device $flat $laytext $cell]
} err]} { die "reference netlist: $err" }
set fh [open [file join $dir ref.spice] w]
puts $fh "* $cell flattened from $ref by flow/lvs.tcl (parameters evaluated)"
puts -nonewline $fh $flat; close $fh
set fh [open [file join $dir ref_dev.spice] w]
puts $fh "* $cell flattened from $ref by flow/lvs.tcl for the per-device pass: m expanded, each device cut into the fingers or segments the layout draws for it (spice::per_device)"
puts -nonewline $fh $flatdev; close $fh

set kit [file join [lf_pdk] sky130A libs.tech netgen sky130A_setup.tcl]
# the per-device pass: the kit's setup, then series and parallel merging off for every device class
set devsetup [file join $dir setup_dev.tcl]
set fh [open $devsetup w]
puts $fh "# flow/lvs.tcl, the per-device pass: the kit's setup with series and parallel merging off"
puts $fh "source [list $kit]"
puts $fh {foreach k {1 2} {
    foreach c [cells list -all -circuit$k] {
        if {![string match sky130_fd_pr__* $c]} continue
        property "-circuit$k $c" series disable
        property "-circuit$k $c" parallel disable
    }
}}
close $fh

# One netgen run (tag: the report's and log's name) against reference file REFF with SETUP; returns
# lf_lvs_verdict's dict (symok: a top cell resolved from symmetries counts as matched, the per-device
# pass's parallel fingers being interchangeable).  Every way the run can fail to judge is an error.
proc netgen_run {tag reff setup symok} {
    global dir lay cell pins
    set out [file join $dir $tag.out]
    file delete -force $out
    set code [child_exit [catch {exec -ignorestderr netgen -batch lvs "$lay $cell" "$reff $cell" \
        $setup $out -json </dev/null 2>@1} log opts] $opts]
    set nlog [file join $dir netgen_$tag.log]
    set fh [open $nlog w]; puts $fh $log; close $fh
    if {$code != 0} { die "netgen [expr {$code < 0 ? {ended by a signal or did not start} : "exited with code $code"}] ($tag pass; log $nlog)" }
    # netgen's own errors: a setup file it could not read, a cell it could not find (no comparison)
    if {[regexp -line {^\s*Error\M.*$|^.*Cannot find cell.*$|^.*Cannot compare.*$|^No cells in queue.*$} $log m]} { die "netgen: [string trim $m] ($tag pass; log $nlog)" }
    if {![regexp -line {^LVS Done\.$} $log]} { die "netgen did not finish its comparison: no 'LVS Done.' ($tag pass; log $nlog)" }
    if {![file exists $out]} { die "netgen wrote no report ($tag pass; log $nlog)" }
    set fh [open $out]; set rep [read $fh]; close $fh
    if {[catch {lf_lvs_verdict $rep $cell $pins $symok} v]} { die "$v (report $out)" }
    # the verdict lines and any mismatch detail
    foreach l [split $rep \n] {
        if {[regexp {Final result|match uniquely|do not match|Property errors|circuit1:|pin|Mismatch|disconnected} $l]} { puts "  $l" }
    }
    puts "$tag: final result: [dict get $v final]; top cell $cell: [dict get $v section]"
    if {![dict get $v pin_match]} { puts "$tag: top cell's pins: [dict get $v pin_detail]" }
    puts "$tag: report $out"
    return $v
}
set v [netgen_run lvs [file join $dir ref.spice] $kit 0]
set vd [netgen_run lvs_dev [file join $dir ref_dev.spice] $devsetup 1]

# the extracted cell's port order against the reference's
set lports [lf_subckt_ports $laytext $cell]
set inorder [expr {$lports eq [string tolower $pins]}]
if {!$inorder} { puts "port order: extracted {$lports}, reference {[string tolower $pins]}" }

set ndev 0
foreach l [split $laytext \n] { if {[regexp {^X\S+ .* sky130_fd_pr__\w+ .*=} $l]} { incr ndev } }
set match [expr {[dict get $v match] && [dict get $vd match] && $inorder}]
puts "RESULT lvs_match $match"
puts "RESULT lvs_property_errors [dict get $v property_errors]"
puts "RESULT lvs_pin_match [dict get $v pin_match]"
puts "RESULT lvs_device_match [dict get $vd match]"
puts "RESULT lvs_device_property_errors [dict get $vd property_errors]"
puts "RESULT lvs_port_order $inorder"
puts "RESULT lvs_devices_layout $ndev"
