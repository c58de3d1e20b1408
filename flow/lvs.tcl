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
#       Its merging words (devmerge below) must be netgen's words that turn merging off, whole
#       (lf_merge_words, flow/layout_lib.tcl): netgen ignores a word it does not know ('nope') and
#       takes an abbreviation ('disabl') by prefix, printing nothing for either, so a word that is
#       not one stops the run before any tool runs.  The setup prints, for every kit device class
#       of both circuits, the words it gave and what netgen holds after them (netgen's own
#       readback, "LVS_DEV_SETUP ..." in netgen_lvs_dev.log); a class that holds series or parallel
#       merging on, or a device model of the extraction (circuit 1) or of ref_dev.spice (circuit 2)
#       with no such line, is an error (lf_merge_held).
#       Its report's device count of the top cell (the last summary's "Number of devices: N |
#       Number of devices: M", lf_lvs_devices) must equal the extraction's devices (lay.spice
#       through its hierarchy, lf_spice_devices) for circuit 1 and ref_dev.spice's for circuit 2:
#       a pass that merged devices counts fewer, and its match says nothing of each device (isink
#       with the words made 'nope': 22 devices against the layout's 138, a planted finger fault
#       matched).  A difference is an error naming the cell and both counts, checked before the
#       setup's lines; a report or netlist whose count cannot be read is an error.
# 4. The extracted cell's port order against the reference's: post-layout benches instantiate an
#    extracted cell by position.  Held: a difference fails lvs_match (there is no option to loosen it).
# RESULT lvs_match 1 only when both passes give a unique match of the top cell, its pin table equal
# and complete, no property error anywhere, and the port order is the reference's;
# RESULT lvs_property_errors N and lvs_pin_match 1|0 (pass a), lvs_device_match 1|0 and
# lvs_device_property_errors N (pass b), lvs_port_order 1|0, lvs_devices_layout N (devices of the
# extracted netlist through its hierarchy: the count pass b is held to).
source [file join [file dirname [info script]] layout_lib.tcl]
source [file join [file dirname [info script]] spice_lib.tcl]
lassign [lf_args $argv 3 "lvs.tcl <block> <cell> <ref.spice>"] pos opts
# run_bench adds -corner, -form and -run; any other option is refused (none loosens the check)
foreach k [dict keys $opts] { if {$k ni {-corner -form -run}} { die "unknown option $k (usage: lvs.tcl <block> <cell> <ref.spice>)" } }
lassign $pos block cell ref
# the per-device pass's merging words: `property <class> series|parallel <word>` for every kit
# device class of both circuits (3b above)
set devmerge {series disable parallel disable}
if {[catch {lf_merge_words $devmerge} err]} { die $err }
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
# the layout's devices through its hierarchy: the per-device pass's count of circuit 1
if {[catch {lf_spice_devices $laytext $cell} laydev]} { die "the extracted netlist $lay: $laydev" }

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
if {[catch {lf_spice_devices $flatdev $cell} refdev]} { die "the per-device reference [file join $dir ref_dev.spice]: $refdev" }

set kit [file join [lf_pdk] sky130A libs.tech netgen sky130A_setup.tcl]
# the per-device pass: the kit's setup, then series and parallel merging off for every device class
set devsetup [file join $dir setup_dev.tcl]
set fh [open $devsetup w]
puts $fh "# flow/lvs.tcl, the per-device pass: the kit's setup with series and parallel merging off;"
puts $fh "# each class set is printed with what netgen holds after it (1: merging on)"
puts $fh "source [list $kit]"
puts $fh [string map [list @S@ [dict get $devmerge series] @P@ [dict get $devmerge parallel]] {foreach k {1 2} {
    foreach c [cells list -all -circuit$k] {
        if {![string match sky130_fd_pr__* $c]} continue
        property "-circuit$k $c" series @S@
        property "-circuit$k $c" parallel @P@
        puts stdout "LVS_DEV_SETUP circuit$k $c series @S@ parallel @P@: holds series [property "-circuit$k $c" series] parallel [property "-circuit$k $c" parallel]"
    }
}}]
close $fh

# One netgen run (tag: the report's and log's name) against reference file REFF with SETUP; returns
# lf_lvs_verdict's dict (symok: a top cell resolved from symmetries counts as matched, the per-device
# pass's parallel fingers being interchangeable) with netgen's output (log) and report (report).
# Every way the run can fail to judge is an error.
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
    return [dict merge $v [dict create log $log report $rep]]
}
set v [netgen_run lvs [file join $dir ref.spice] $kit 0]
set vd [netgen_run lvs_dev [file join $dir ref_dev.spice] $devsetup 1]
# the per-device pass compared every device alone: its counts, then what netgen held after its setup
set ndev [dict get $laydev count]; set nref [dict get $refdev count]
if {[catch {lf_lvs_devices [dict get $vd report] $cell} counts]} { die "$counts (report [file join $dir lvs_dev.out])" }
lassign $counts n1 n2
puts "lvs_dev: devices of $cell: layout $n1 in netgen's report, $ndev in the extraction; reference $n2 in netgen's report, $nref in ref_dev.spice"
if {$n1 != $ndev} { die "per-device pass of $cell: netgen's report counts $n1 layout devices, the extraction $ndev (lay.spice): devices merged in a pass that compares each alone (report [file join $dir lvs_dev.out])" }
if {$n2 != $nref} { die "per-device pass of $cell: netgen's report counts $n2 reference devices, ref_dev.spice $nref: devices merged in a pass that compares each alone (report [file join $dir lvs_dev.out])" }
if {[catch {lf_merge_held [dict get $vd log] $devmerge [dict get $laydev models] [dict get $refdev models]} held]} { die "$held (log [file join $dir netgen_lvs_dev.log])" }
puts "lvs_dev: setup ($devmerge): [lindex $held 0] sky130_fd_pr__ classes of circuit 1 (the layout), [lindex $held 1] of circuit 2 hold series and parallel merging off"

# the extracted cell's port order against the reference's
set lports [lf_subckt_ports $laytext $cell]
set inorder [expr {$lports eq [string tolower $pins]}]
if {!$inorder} { puts "port order: extracted {$lports}, reference {[string tolower $pins]}" }

set match [expr {[dict get $v match] && [dict get $vd match] && $inorder}]
puts "RESULT lvs_match $match"
puts "RESULT lvs_property_errors [dict get $v property_errors]"
puts "RESULT lvs_pin_match [dict get $v pin_match]"
puts "RESULT lvs_device_match [dict get $vd match]"
puts "RESULT lvs_device_property_errors [dict get $vd property_errors]"
puts "RESULT lvs_port_order $inorder"
puts "RESULT lvs_devices_layout $ndev"
