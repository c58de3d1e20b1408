# tclsh-side helpers for the layout flow scripts (layout.tcl, drc.tcl, lvs.tcl, pex.tcl).
source [file join [file dirname [info script]] common.tcl]

# Split argv into positional args and options; the bench runner appends -corner/-form/-run.
proc lf_args {argv npos usage} {
    set pos {}; set opts [dict create]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[string match -* $a] && $i+1 < [llength $argv]} {
            dict set opts $a [lindex $argv [incr i]]
        } else { lappend pos $a }
    }
    if {[llength $pos] < $npos} { die "usage: $usage" }
    return [list $pos $opts]
}

proc lf_pdk {} {
    if {![info exists ::env(PDK_ROOT)]} { die "PDK_ROOT not set" }
    return $::env(PDK_ROOT)
}

# An inner hang guard of SECONDS: ceil(seconds x FLOW_HANG_SCALE) (hang_guard, flow/common.tcl); a
# bad FLOW_HANG_SCALE stops the script naming it.
proc lf_guard {seconds} {
    if {[catch {hang_guard $seconds} g]} { die $g }
    return $g
}
# A tool that did not end within its inner guard: "HANG ..." on stdout (flow/run_bench.tcl turns
# it into the run's HANG result) and exit 3, a machine error, not a failed figure.
proc lf_hang {what seconds log} {
    puts "HANG $what: no end within [hang_text $seconds {limit}] (log $log)"
    exit 3
}

# Run a Magic script in batch in directory dir; returns the log text.  Any "Error" printed by
# Magic or a missing end marker is a failure (Magic does not abort on script errors).  tmo is the
# limit in seconds before FLOW_HANG_SCALE (lf_guard): when it fires, HANG (lf_hang).
proc lf_magic {dir script {tmo 600}} {
    set rc [file join [lf_pdk] sky130A libs.tech magic sky130A.magicrc]
    set f [file join $dir run_[pid].tcl]
    set fh [open $f w]
    puts $fh "if {\[catch {\n$script\n} err\]} { puts \"MAGIC_SCRIPT_ERROR: \$err\"; puts \$::errorInfo }"
    puts $fh "puts MAGIC_SCRIPT_DONE"
    puts $fh "quit -noprompt"
    close $fh
    set guard [lf_guard $tmo]
    set old [pwd]; cd $dir
    set code [child_exit [catch {exec -ignorestderr timeout $guard magic -dnull -noconsole -rcfile $rc $f </dev/null 2>@1} log opts] $opts]
    cd $old
    set fh [open [file join $dir magic.log] a]; puts $fh $log; close $fh
    if {$code == 124} { lf_hang "magic in $dir" $tmo [file join $dir magic.log] }
    if {[regexp {MAGIC_SCRIPT_ERROR: ([^\n]*)} $log -> m]} { die "magic script error: $m (log [file join $dir magic.log])" }
    if {![string match *MAGIC_SCRIPT_DONE* $log]} { die "magic did not finish (log [file join $dir magic.log])" }
    return $log
}

proc lf_layoutdir {block} { file join $::BUILD layout $block }
proc lf_cells {block} {
    set f [file join [lf_layoutdir $block] cells.txt]
    if {![file readable $f]} { die "no layout for block $block (run flow/layout.tcl $block first)" }
    set fh [open $f]; set l [string trim [read $fh]]; close $fh
    return $l
}
