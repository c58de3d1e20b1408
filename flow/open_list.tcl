#!/usr/bin/env tclsh
# Print the figures not yet met (spec/open.tsv), checked against spec/: `make open`, and the last
# lines of `make test` before its closing count.  Exit 1 when the list is malformed or names a row,
# corner or limit that spec/ does not have.
source [file join [file dirname [info script]] common.tcl]
if {[catch {set orows [verdict::open_read]} err]} { die "open list: $err" }
set spec [spec_rows]
puts -nonewline [verdict::open_text $orows]
set bad [verdict::open_check $orows $spec]
foreach b $bad { puts "ERROR: $b" }
exit [expr {$bad ne {}}]
