# The stages of `make test` and how each stage's output is judged: read by tests/run.tcl, which runs
# the stages, and by tests/test_stage_counts.tcl, which judges stand-in outputs.  Sources
# flow/common.tcl (read_table).
#
# The stage table (tests/stages.tsv, '|'-separated, read with read_table) has one row a stage:
#   lane | stage | command | counts | least | table
#   lane     selftests (one stage at a time, each stage's output printed whole when it ends),
#            benches (beside the self-tests, its output as it comes) or after (once both lanes are
#            done); within a lane the stages run in the order of the table
#   stage    its name, unique (its log: build/stage_<name>.log, lower case, other characters '_')
#   command  a tclsh script, relative to the repo root, and its arguments, split at blanks; the word
#            <jobs> stands for FLOW_JOBS (default 2); a relative path is relative to the repo root
#            (tests/run.tcl runs every stage there)
#   counts   the closing count line the stage prints and what it counts (stage::count):
#              tests   "N passed, N failed": its checks
#              spec    "N open (listed in spec/open.tsv)" and the closing "N passed, N failed": the
#                      spec rows (an open row is checked, neither passed nor failed)
#              runs    "ran N bench runs, N failed, N s": the bench runs (a failed run fails once
#                      here; its figures fail again in the spec check)
#              faults  "faults: N caught, N escaped": the fault rows
#   least    the least count of cases the stage must show (a whole number, at least 1): a stage
#            that shows fewer, or no count line, fails naming the count seen and the count required
#   table    - or a table, relative to the repo root, each of whose rows the stage counts once: the
#            count required is then the larger of least and the table's row count
# A table that is missing, has no header or no rows, a malformed row, an unknown lane or counts
# kind, a least that is not a whole number >= 1, a repeated stage, a lane with no stage, or a check
# of the flow that no stage runs (every tests/test_*.tcl and each script of stage::must) is an
# error: the table, not a stage, fails.
source [file join [file dirname [info script]] .. flow common.tcl]   ;# read_table

namespace eval stage {
    variable lanes {selftests benches after}
    variable kinds {tests spec runs faults}
    variable columns {lane stage command counts least table}
    # the flow's checks that are not tests/test_*.tcl files: each must be the script of a stage
    variable must {flow/run_all.tcl flow/check_spec.tcl tests/cases/faults/selftest.tcl flow/plant_faults.tcl}
}

# The stages of FILE, in its order, each a dict of the columns with command a list of words;
# an error naming the file (and line) on anything the header above calls an error.  ROOT: the repo
# root, whose tests/test_*.tcl files must each be the script of a stage.
proc stage::read {file root} {
    variable lanes; variable kinds; variable columns; variable must
    if {![file exists $file]} { error "stage table $file does not exist" }
    set rows [read_table $file]
    if {![llength $rows]} { error "stage table $file has no stages (a header alone)" }
    set out {}; set names {}
    foreach r $rows {
        set at "$file:[dict get $r _line]"
        foreach k $columns { if {![dict exists $r $k]} { error "$at: no column '$k' (the header must be: [join $columns { | }])" } }
        set name [dict get $r stage]
        if {[dict get $r lane] ni $lanes} { error "$at: lane '[dict get $r lane]' is not one of [join $lanes {, }]" }
        if {[dict get $r counts] ni $kinds} { error "$at: counts '[dict get $r counts]' is not one of [join $kinds {, }]" }
        if {![regexp {^[1-9][0-9]*$} [dict get $r least]]} { error "$at: least '[dict get $r least]' is not a whole number of cases >= 1" }
        if {$name in $names} { error "$at: stage '$name' twice" }
        lappend names $name
        set cmd [regexp -all -inline {\S+} [dict get $r command]]
        if {![string match *.tcl [lindex $cmd 0]] || [file pathtype [lindex $cmd 0]] ne "relative"} {
            error "$at: command '[dict get $r command]' does not start with a tclsh script relative to the repo root"
        }
        dict set r command $cmd
        lappend out $r
    }
    set used [lmap r $out { dict get $r lane }]
    foreach l $lanes { if {$l ni $used} { error "$file: lane '$l' has no stage" } }
    set scripts [lmap r $out { lindex [dict get $r command] 0 }]
    set want $must
    foreach f [lsort [glob -nocomplain -tails -directory $root tests/test_*.tcl]] { lappend want $f }
    foreach f $want {
        if {$f ni $scripts} { error "$file: $f is the script of no stage (a check of the flow that make test would not run)" }
    }
    return $out
}

# The command of stage ST as the words to run: tclsh, the script under ROOT, its arguments with
# <jobs> replaced by JOBS.
proc stage::command {st root jobs} {
    set cmd [dict get $st command]
    set args [lmap w [lrange $cmd 1 end] { expr {$w eq "<jobs>" ? $jobs : $w} }]
    return [list tclsh [file join $root [lindex $cmd 0]] {*}$args]
}

# The count of cases stage ST must show: its least, or the row count of its table when larger.
# An error when the table cannot be read or has no rows.
proc stage::required {st root} {
    set n [dict get $st least]
    set t [dict get $st table]
    if {$t ne "-"} {
        set f [file join $root $t]
        if {[catch {read_table $f} rows]} { error "its table: $rows" }
        if {![llength $rows]} { error "its table $t has no rows" }
        if {[llength $rows] > $n} { set n [llength $rows] }
    }
    return $n
}

# The closing count of output TXT of a stage of kind KIND: {cases passed failed}.  An error when
# the output does not end with the count line of its kind (the spec kind also needs its open line).
proc stage::count {kind txt} {
    switch -- $kind {
        tests {
            if {![regexp {(?:^|\n)(\d+) passed, (\d+) failed\s*$} $txt -> p f]} { error "no closing count line 'N passed, N failed'" }
            return [list [expr {$p + $f}] $p $f]
        }
        spec {
            if {![regexp {(?:^|\n)(\d+) passed, (\d+) failed\s*$} $txt -> p f]} { error "no closing count line 'N passed, N failed'" }
            set o [lindex [regexp -all -inline -line {^(\d+) open \(listed in spec/open\.tsv\)$} $txt] end]
            if {$o eq {}} { error "no count line 'N open (listed in spec/open.tsv)'" }
            return [list [expr {$p + $f + $o}] $p $f]
        }
        runs {
            if {![regexp {(?:^|\n)ran (\d+) bench runs, (\d+) failed, \d+ s\s*$} $txt -> n f]} { error "no closing count line 'ran N bench runs, N failed, N s'" }
            if {$f > $n} { error "its count line says $f of $n runs failed" }
            return [list $n [expr {$n - $f}] $f]
        }
        faults {
            if {![regexp {(?:^|\n)faults: (\d+) caught, (\d+) escaped\s*$} $txt -> c e]} { error "no closing count line 'faults: N caught, N escaped'" }
            return [list [expr {$c + $e}] $c $e]
        }
    }
    error "unknown counts kind '$kind'"
}

# The verdict on one stage from its exit code RC and output TXT: a dict of pass and fail (what the
# stage adds to the closing line of make test) and notes (its FAIL lines).  Its own counts are
# taken as they are; one more failure when it shows fewer cases than required, when it has no
# count line (then it counts nothing else), or when it exits non-zero with no failure counted.
proc stage::judge {st rc txt root} {
    set name [dict get $st stage]
    set pass 0; set fail 0; set notes {}
    if {[catch {required $st $root} need]} {
        incr fail; lappend notes "FAIL $name: cannot tell how many cases it must run: $need"; set need {}
    }
    set req [expr {$need eq {} ? "" : ", requires at least $need"}]
    if {[catch {count [dict get $st counts] $txt} c]} {
        incr fail; lappend notes "FAIL $name: $c (counted 0 cases$req)"
        return [dict create pass $pass fail $fail notes $notes seen {} need $need]
    }
    lassign $c seen p f
    incr pass $p; incr fail $f
    if {$need ne {} && $seen < $need} {
        incr fail; lappend notes "FAIL $name: ran $seen cases, requires at least $need"
    }
    if {$f == 0 && $rc} { incr fail; lappend notes "FAIL $name: exit code non-zero with no failure counted" }
    return [dict create pass $pass fail $fail notes $notes seen $seen need $need]
}
