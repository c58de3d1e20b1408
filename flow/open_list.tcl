#!/usr/bin/env tclsh
# Print the open list (spec/open.tsv): the figures not yet met and the named items not built, not
# run or not met, and hold it against spec/ and the items of spec/items.txt on the tree
# (verdict::open_hold): `make open`, and the last lines of `make test` before its closing count.
# Then one line per item: done (not listed) or not done (listed above).
# Exit 1 when the list is malformed, names a row, corner or limit that spec/ does not have, leaves
# out an item that is not done, lists one that is done, or the tree needs an item the table lacks;
# exit 2 when the list, the items table or spec/ cannot be read.
source [file join [file dirname [info script]] common.tcl]
if {[catch {set orows [verdict::open_read]} err]} { die "open list: $err" }
if {[catch {set items [verdict::items_read]} err]} { die "items table: $err" }
if {[catch {set spec [spec_rows]} err]} { die "spec tables: $err" }
puts -nonewline [verdict::open_text $orows]
set state [verdict::items_state $items $spec]
set ndone [llength [lmap {id st} $state {expr {[lindex $st 0] eq "1" ? $id : [continue]}}]]
puts "=== items ([file tail [verdict::items_file]]): [llength $items], $ndone done (not listed), [expr {[llength $items] - $ndone}] not done"
dict for {id st} $state {
    puts [format "  %-20s %-9s %s" $id [dict get {1 done 0 {not done} error ERROR} [lindex $st 0]] [lindex $st 1]]
}
set bad [verdict::open_hold $orows $spec $items $::ROOT $state]
foreach b $bad { puts "ERROR: $b" }
exit [expr {$bad ne {}}]
