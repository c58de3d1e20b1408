#!/usr/bin/env tclsh
# Generated-but-committed files must match what their generator writes now, so that a figure or
# size is never typed twice.  Each row: generator command, file it writes.
set root [file normalize [file join [file dirname [info script]] ..]]
set pass 0; set fail 0
# generator | committed output | inputs recorded in the output's header that the generator is re-run with
# (size_pump reads its parasitic table cells/cp4/cp4_cpar.tsv, committed beside the sizes; the table
# against the extraction: bench cp4_cpar_check; the loop's fixed point: tests/test_sizing.tcl)
set gens {
    flow/size_pump.tcl  cells/cp4/cp4_sizes.spice  {}
}
# the recorded input's provenance (hand estimate / extraction / command line) is not compared
proc norm {t} { regsub -all -line {^(\* inputs: [^(]*) \(.*\)$} $t {\1} }
foreach {gen out recorded} $gens {
    set g [file join $root $gen]; set o [file join $root $out]
    if {![file exists $g]} { puts "FAIL $out: generator $gen missing"; incr fail; continue }
    if {![file exists $o]} { puts "FAIL $out: not committed"; incr fail; continue }
    set fh [open $o]; set before [read $fh]; close $fh
    set gargs {}; set lacks {}
    foreach {re opt} $recorded {
        if {[regexp $re $before -> v]} { lappend gargs $opt $v } else { lappend lacks $re }
    }
    if {$lacks ne {}} { puts "FAIL $out: header lacks the recorded inputs $lacks"; incr fail; continue }
    set tmp [file join $root build gen_check [file tail $out]]
    file mkdir [file dirname $tmp]
    if {[catch {exec tclsh $g {*}$gargs -out $tmp 2>@1} err]} { puts "FAIL $out: $gen failed: $err"; incr fail; continue }
    set fh [open $tmp]; set after [read $fh]; close $fh
    if {[norm $before] eq [norm $after]} { incr pass } else { puts "FAIL $out differs from what $gen writes now"; incr fail }
}
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
