#!/usr/bin/env tclsh
# Mutants: does a test see a reduction turned round?  Not a stage of `make test` (each row runs a
# test file in a copy of the tree: minutes per row); `make mutants` runs every table.
#   tclsh tests/mutants.tcl ?-repo DIR? ?-table T,T...? ?-only id,id? ?-timeout S?
# Tables tests/cases/mutants/*.tsv (default: all of them), TAB-separated, a header line first,
# '#' lines are comments:
#   id  file  find  replace  test  what
#   file     path from the repo root; find: a literal text that occurs EXACTLY ONCE in it (the
#            reduction: a max, a min, a comparison picking the worst); replace: the same text with
#            min and max swapped or the comparison reversed
#   test     a command line run with sh from the copy's root (e.g. tclsh tests/test_walker.tcl)
#   what     what the reduction is and which test case holds it
# Per row: the tree (files git tracks and untracked ones it does not ignore; not build/) is copied
# to DIR/build/mutants/<id>/, the one replacement is made there, the test runs there.
#   caught   the test exits non-zero
#   UNSEEN   the test exits 0 with the mutant in place
#   ERROR    the find text is absent or occurs more than once, the replacement equals it, the
#            table row is malformed, or the test fails on the unmutated copy (run once per
#            distinct test command: a test that always fails proves nothing)
#   HANG     the test did not end within the hang guard (-timeout, default 1800 s): no verdict
# Closes with "mutants: N caught, N unseen, N error" and exits 1 unless every row is caught.
set root [file normalize [file join [file dirname [info script]] ..]]
set repo $root; set tables {}; set only {}; set tmo 1800
set a $argv
while {[llength $a]} {
    set a [lassign $a k v]
    switch -- $k {
        -repo    { set repo [file normalize $v] }
        -table   { foreach t [split $v ,] { lappend tables $t } }
        -only    { set only [split $v ,] }
        -timeout { if {![regexp {^[1-9][0-9]*$} $v]} { puts stderr "-timeout takes a positive integer of seconds, not '$v'"; exit 2 }; set tmo $v }
        default  { puts stderr "usage: mutants.tcl ?-repo DIR? ?-table T,T? ?-only id,id? ?-timeout S?"; exit 2 }
    }
}
if {![file isdirectory $repo]} { puts stderr "no repo $repo"; exit 2 }
if {$tables eq {}} {
    set tables [lsort [glob -nocomplain -directory [file join $repo tests cases mutants] *.tsv]]
    if {$tables eq {}} { puts stderr "no table under $repo/tests/cases/mutants"; exit 2 }
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# rows: id file find replace test what
set rows {}; set ids {}; set bad 0
foreach t $tables {
    set tf [expr {[file pathtype $t] eq "absolute" ? $t : [file join $repo $t]}]
    if {![file exists $tf]} { puts "ERROR table $t does not exist"; incr bad; continue }
    set n 0; set head 0
    foreach l [split [slurp $tf] \n] {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        if {!$head} { set head 1; continue }
        set f [split $l \t]
        if {[llength $f] != 6} { puts "ERROR $t:$n: [llength $f] TAB-separated fields, 6 expected"; incr bad; continue }
        lassign $f id file find rep test what
        if {$id in $ids} { puts "ERROR $t:$n: id $id repeated"; incr bad; continue }
        lappend ids $id
        if {$only ne {} && $id ni $only} continue
        lappend rows [list $id $file $find $rep $test $what]
    }
    if {!$head} { puts "ERROR table $t has no header line"; incr bad }
}
foreach o $only { if {$o ni $ids} { puts "ERROR -only: no row $o"; incr bad } }
if {$rows eq {} && !$bad} { puts "ERROR no row to run"; incr bad }

set files [split [string trim [exec git -C $repo ls-files -co --exclude-standard]] \n]
proc copy_tree {dst} {
    global repo files
    file delete -force $dst; file mkdir $dst
    set lf $dst.list
    spit $lf [join [lmap f $files { if {[string match build/* $f] || ![file exists [file join $repo $f]]} continue; set f }] \n]
    exec tar -C $repo -cf - -T $lf | tar -C $dst -xf -
    file delete $lf
}
# run a test command in a tree: {code log}; code 0 pass, 1 fail, hang
proc run_test {dir cmd logf} {
    global tmo
    set rc [catch {exec timeout -k 10 $tmo sh -c "cd [list $dir] && $cmd" >$logf 2>@1} e o]
    if {!$rc} { return 0 }
    set ec [lindex [dict get $o -errorcode] 0]
    if {$ec eq "CHILDSTATUS" && [lindex [dict get $o -errorcode] 2] == 124} { return hang }
    return 1
}

set mdir [file join $repo build mutants]
file mkdir $mdir
# controls: each distinct test command on the unmutated copy must pass
set ctrl {}
foreach r $rows {
    set cmd [lindex $r 4]
    if {[dict exists $ctrl $cmd]} continue
    set d [file join $mdir _control[pid]_[dict size $ctrl]]   ;# runs of other tables may share build/mutants
    copy_tree $d
    set c [run_test $d $cmd $d.log]
    dict set ctrl $cmd $c
    puts [format "control %-44s %s" $cmd [expr {$c eq 0 ? "passes" : $c eq "hang" ? "HANG (log $d.log)" : "FAILS unmutated (log $d.log)"}]]
}
set nc 0; set nu 0; set ne $bad
puts [format "%-24s | %-8s | %s" mutant verdict "file: what"]
foreach r $rows {
    lassign $r id file find rep test what
    set d [file join $mdir $id]
    set v ""
    if {[dict get $ctrl $test] ne 0} { set v "ERROR the test does not pass unmutated" }
    if {$v eq "" && $find eq $rep} { set v "ERROR the replacement equals the find text" }
    if {$v eq ""} {
        copy_tree $d
        set p [file join $d $file]
        if {![file exists $p]} { set v "ERROR no file $file" } else {
            set txt [slurp $p]
            set k 0; set i 0
            while {[set j [string first $find $txt $i]] >= 0} { incr k; set i [expr {$j + 1}] }
            if {$k != 1} { set v "ERROR the find text occurs $k times in $file" } else {
                set j [string first $find $txt]
                spit $p [string replace $txt $j [expr {$j + [string length $find] - 1}] $rep]
                set c [run_test $d $test $d.log]
                set v [expr {$c eq "hang" ? "HANG" : $c ? "caught" : "UNSEEN"}]
            }
        }
    }
    switch -glob -- $v { caught { incr nc } UNSEEN { incr nu } default { incr ne } }
    puts [format "%-24s | %-8s | %s: %s" $id [lindex $v 0] $file $what]
    if {[llength $v] > 1} { puts "    [lrange $v 1 end]" }
}
puts "mutants: $nc caught, $nu unseen, $ne error"
exit [expr {($nu + $ne) ? 1 : 0}]
