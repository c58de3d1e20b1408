#!/usr/bin/env tclsh
# Negative self-test of flow/plant_faults.tcl: an edit that matches nothing, an edit that
# changes nothing, a missing instance/shape, a missing prep and an unknown spec row must each
# be an ERROR; a harmless edit must ESCAPE; a pending row must be listed; and the script
# must exit non-zero.  Prints "selftest: PASS" / "selftest: FAIL ..." and exits accordingly.
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set tab [file join $root tests cases faults selftest.tsv]
# as many fault runs at a time as the flow runs jobs (FLOW_JOBS, default 2)
set jobs [expr {[info exists env(FLOW_JOBS)] ? $env(FLOW_JOBS) : 2}]
set rc [catch {exec tclsh [file join $root flow plant_faults.tcl] -table $tab -jobs $jobs 2>@1} out]
puts $out
set bad {}
if {!$rc} { lappend bad "plant_faults exited 0 on a table with no catches" }
set fh [open $tab]; set lines [split [read $fh] \n]; close $fh
foreach l $lines {
    if {[regexp {^\s*(#|$|id\s)} $l]} continue
    set f [lmap x [split $l |] {string trim $x}]
    set id [lindex $f 0]; set want [lindex $f end]
    if {$want eq "PENDING"} {
        if {![regexp -line "^  $id\\s" $out]} { lappend bad "$id not listed as pending" }
        continue
    }
    if {![regexp -line "^$id\\s+\\|.*\\|\\s+(\[A-Z\]+)\\s+\\|" $out -> got]} { lappend bad "$id: no table row"; continue }
    if {$got ne $want} { lappend bad "$id: got $got, want $want" }
}
if {![regexp {faults: 0 caught, 10 escaped} $out]} { lappend bad "summary line wrong" }
if {$bad eq {}} { puts "selftest: PASS"; exit 0 }
puts "selftest: FAIL [join $bad {; }]"; exit 1
