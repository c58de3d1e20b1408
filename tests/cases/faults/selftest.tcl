#!/usr/bin/env tclsh
# Negative self-test of flow/plant_faults.tcl: an edit that matches nothing, an edit that
# changes nothing, a missing instance/shape, a missing prep and an unknown spec row must each
# be an ERROR; a harmless edit must ESCAPE; a pending row must be listed with its note, named
# on the "pending:" line and counted as escaped; and the script must exit non-zero.  The
# closing line must count every row on the escaped side: the 10 rows run and the pending one.
# Prints "selftest: PASS" / "selftest: FAIL ..." and exits accordingly.
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set tab [file join $root tests cases faults selftest.tsv]
# as many fault runs at a time as the flow runs jobs (FLOW_JOBS, default 2)
set jobs [expr {[info exists env(FLOW_JOBS)] ? $env(FLOW_JOBS) : 2}]
set rc [catch {exec tclsh [file join $root flow plant_faults.tcl] -table $tab -jobs $jobs 2>@1} out]
puts $out
set bad {}
if {!$rc} { lappend bad "plant_faults exited 0 on a table with no catches" }
set fh [open $tab]; set lines [split [read $fh] \n]; close $fh
set nrun 0; set pend {}
foreach l $lines {
    if {[regexp {^\s*(#|$|id\s)} $l]} continue
    set f [lmap x [split $l |] {string trim $x}]
    set id [lindex $f 0]; set want [lindex $f end]
    if {$want eq "PENDING"} {
        lappend pend $id
        # listed with its where (cells/nothing/nothing.spice) and its note (the verdict word)
        if {![regexp -line "^  $id\\s+\\S+\\s+PENDING" $out]} { lappend bad "$id not listed as pending with its note" }
        continue
    }
    incr nrun
    if {![regexp -line "^$id\\s+\\|.*\\|\\s+(\[A-Z\]+)\\s+\\|" $out -> got]} { lappend bad "$id: no table row"; continue }
    if {$got ne $want} { lappend bad "$id: got $got, want $want" }
}
if {$pend eq {} || $nrun != 10} { lappend bad "table changed: $nrun rows run (want 10), pending rows '$pend' (want one)" }
if {![regexp -line "^pending: [llength $pend] fault rows? not run \\([join $pend {, }];" $out]} { lappend bad "no 'pending:' line naming [join $pend {, }]" }
set want "faults: 0 caught, [expr {$nrun + [llength $pend]}] escaped"
if {![regexp -line "^$want\$" $out]} { lappend bad "summary line is not '$want'" }
if {$bad eq {}} { puts "selftest: PASS"; exit 0 }
puts "selftest: FAIL [join $bad {; }]"; exit 1
