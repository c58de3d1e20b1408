#!/usr/bin/env tclsh
# Run one bench at one corner.
#   tclsh flow/run_bench.tcl <bench> <corner> ?-form short|full|fault?
# Forms: short (CI), full (sign-off), fault (a planted fault's check: the deck's shortest run that
# still measures the figures a fault row's catch reads: a deck that includes its segments per
# form, like the cp4 load deck, needs a *_fault.inc (a missing one is an ngspice error); a deck
# without {{FORM}} runs exactly as in the short form).
# The bench row (benches/<block>/benches.tsv) names the kind:
#   spice : the deck template gets {{LIB}} {{VDD}} {{TEMP}} {{CORNER}} {{FORM}} {{ROOT}} {{RUN}}
#           {{BUILD}} {{NSEED}} substituted; never a deck per corner.  The deck prints one line
#           "RESULT <figure> <vec> = <value>" per figure: ngspice's print at full precision
#           (echo -n "RESULT <figure> " then print <vec>, numdgt 15; flow/ngprint.tcl).
#   tcl   : the source is a tclsh script called as: tclsh <script> <args...> -corner C -form F -run DIR
#           that prints "RESULT <figure> <value>" (Tcl, every digit) or passes ngspice's lines through.
# A figure that cannot be negative (a peak-to-peak, a count, a magnitude |x| or a sigma) is declared
# in nonneg.tsv beside the bench's table (bench | figure | kind | what; kind peak-to-peak, count or
# magnitude): such a figure that comes out negative is an ERROR naming it (a max and a min that
# changed places, a comparison turned round, a lost |x|), never a figure.  A table without
# nonneg.tsv declares none; a malformed one (an unknown kind or bench, a figure declared twice) is
# an ERROR of every run of that table's benches.
# Results go to build/results/<bench>/<corner>.res: one "figure value" line per RESULT, then
# _runtime_s (the run's wall time), _commit (the commit of the tree the run used, taken when it
# starts: run_commit in flow/common.tcl; `<hash>-dirty` with tracked changes under cells/ benches/
# flow/ spec/, `none` where no commit names the tree, as in the fault planter's copies: never a
# failure, and never left out of a result with figures), _inputs (the hash of the run's inputs as
# it starts, flow/inputs.tcl; their manifest, one `SHA PATH` line each, is written beside the result
# as <corner>.inputs: a run whose inputs cannot be hashed is an ERROR) and _form (the form it ran in: a bench
# that reports another's figures, cp4_stress, takes them only from a run of its own form).  Any
# failure (tool error, non-zero exit, no RESULT line, a NaN, an unresolved placeholder) writes
# "ERROR <cause>" (and _form) and exits 1.
# The row's timeout_s is a hang guard, not a verdict: the tool runs under
# `timeout [hang_guard timeout_s]` (timeout_s x FLOW_HANG_SCALE, flow/common.tcl).  A run that does
# not end within it, or whose tool reports a HANG line of its own (an inner guard: Magic, KLayout),
# writes "HANG <bench> @ <corner>: ...; run folder <dir>" (and _form) and exits 3: a machine error,
# never a failed figure.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] ngprint.tcl]

set form short
set args $argv
if {[llength $args] < 2} { die "usage: run_bench.tcl <bench> <corner> ?-form short|full|fault?" }
lassign $args bench corner
foreach {k v} [lrange $args 2 end] {
    switch -- $k {
        -form { set form $v }
        default { die "unknown option $k" }
    }
}
if {$form ni {short full fault}} { die "form must be short, full or fault, not '$form'" }

set resf [result_file $bench $corner]
# the run's stamp: the tree as the run starts
set commit [run_commit]
file mkdir [file dirname $resf]
file delete -force $resf [inputs::manifest_file $resf]

proc fail {cause} {
    global resf bench corner form
    set fh [open $resf w]; puts $fh "ERROR $cause\n_form $form"; close $fh
    puts stderr "FAIL $bench @ $corner: $cause"
    exit 1
}
# the run did not end: a HANG result naming the run folder (read_result keeps it under HANG and ERROR)
proc hang {what} {
    global resf bench corner form run
    set line "HANG $bench @ $corner: $what; a machine error, not a figure; run folder $run"
    set fh [open $resf w]; puts $fh "$line\n_form $form"; close $fh
    puts $line
    exit 3
}

if {[catch {set c [corners::parse $corner]} err]} { fail $err }
if {[catch {set benches [load_benches]} err]} { fail $err }
if {![dict exists $benches $bench]} { fail "unknown bench '$bench'" }
set row [dict get $benches $bench]
set kind [dict get $row kind]
set src  [dict get $row source]
set vnom [dict get $row vnom]
set tmo  [dict get $row timeout_s]
if {[catch {set guard [hang_guard $tmo]; set guardtext [hang_text $tmo]} err]} { fail $err }

# The figures of BENCH that cannot be negative: dict figure -> "kind (file:line)", from nonneg.tsv
# beside the bench's table TABLE (none when there is no such file).  BENCHES: every bench row.
proc nonneg_figures {bench table benches} {
    set f [file join [file dirname $table] nonneg.tsv]
    if {![file exists $f]} { return {} }
    set kinds {peak-to-peak count magnitude}
    set out [dict create]; set seen {}
    foreach r [read_table $f] {
        set at "$f:[dict get $r _line]"
        foreach k {bench figure kind what} {
            if {![dict exists $r $k]} { error "$at: column '$k' missing (nonneg.tsv: bench | figure | kind | what)" }
        }
        lassign [list [dict get $r bench] [dict get $r figure] [dict get $r kind]] b g k
        if {$k ni $kinds} { error "$at: kind '$k' is not one of: [join $kinds {, }]" }
        if {![dict exists $benches $b] || [dict get $benches $b _file] ne $table} { error "$at: '$b' is not a bench of [file tail [file dirname $table]]/[file tail $table]" }
        if {[list $b $g] in $seen} { error "$at: $b $g declared twice" }
        lappend seen [list $b $g]
        if {$b eq $bench} { dict set out $g "$k ([file tail [file dirname $f]]/nonneg.tsv:[dict get $r _line])" }
    }
    return $out
}
if {[catch {set nonneg [nonneg_figures $bench [dict get $row _file] $benches]} err]} { fail $err }
# the run's inputs as it starts (flow/inputs.tcl): the manifest beside the result, its hash in it
if {[catch {set man [inputs::bench_manifest $::ROOT $bench $row]} err]} { fail "the inputs of $bench cannot be hashed: $err" }
set inhash [inputs::hash $man]
set fh [open [inputs::manifest_file $resf] w]; puts -nonewline $fh [inputs::text $man]; close $fh

set run [run_dir $bench $corner]
file delete -force $run
file mkdir $run
if {[catch {corners::supply $corner $vnom} vdd]} { fail $vdd }
set lib [dict get $c lib]
set pdkroot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set libfile [file join $pdkroot sky130A libs.tech combined sky130.lib.spice]

set subst [deck_subst $corner $c $form $vdd $run]

set t0 [::tcl::clock::milliseconds]
switch -- $kind {
    spice {
        if {$lib eq ""} { fail "spice bench needs a process corner, got '$corner'" }
        if {![file readable $libfile]} { fail "model library $libfile missing (is PDK_ROOT set?)" }
        set tpl [file join $::ROOT $src]
        if {![file readable $tpl]} { fail "deck template $tpl missing" }
        set fh [open $tpl]; set deck [read $fh]; close $fh
        set deck [string map $subst $deck]
        if {[regexp {\{\{[A-Z_]+\}\}} $deck ph]} { fail "unresolved placeholder $ph in $src" }
        set fh [open [file join $run deck.spice] w]; puts -nonewline $fh $deck; close $fh
        write_spiceinit $run
        set cmd [list timeout $guard ngspice -b [file join $run deck.spice]]
    }
    tcl {
        set script [file join $::ROOT [lindex $src 0]]
        if {![file readable $script]} { fail "script $script missing" }
        set cmd [list timeout $guard tclsh $script {*}[string map $subst [lrange $src 1 end]] -corner $corner -form $form -run $run]
    }
    default { fail "unknown bench kind '$kind'" }
}

set log [file join $run log.txt]
cd $run
set rc [catch {exec -ignorestderr {*}$cmd >& $log} err opts]
set ms [expr {[::tcl::clock::milliseconds] - $t0}]
set fh [open $log]; set out [read $fh]; close $fh
set code [child_exit $rc $opts]
if {$code == 124} { hang "no end within $guardtext" }
# an inner guard of the tool (flow/layout_lib.tcl lf_magic, flow/density.tcl) printed its own HANG
if {[regexp -line {^HANG (.*)$} $out -> m]} { hang "inner guard: [string trim $m]" }
# Tool errors: the lines by which ngspice says a run failed (ngspice_error, flow/common.tcl).
if {[set m [ngspice_error $out]] ne ""} { fail "tool error: $m (log $log)" }
if {$code != 0} { fail "tool exited with code $code (log $log)" }

# RESULT lines, each figure once (the result file is read strictly, flow/common.tcl
# read_result_file).  A figure ngspice prints: `RESULT <figure> <vec> = <number>` at full precision
# (flow/ngprint.tcl: the deck's `echo -n "RESULT <figure> "` and `print <vec>`, numdgt 15); from a
# Tcl bench also `RESULT <figure> <number>` (Tcl prints every digit).  A spice deck gives only the
# first form: its `RESULT <figure> <number>` is ngspice's 6-digit echo, an ERROR.  A token after the
# value, a value that is not a finite number or not printed at full precision: ERROR.
set res {}; set got [dict create]
foreach line [regexp -all -inline -line {^RESULT\M.*$} $out] {
    if {[regexp {^RESULT\s+\S+\s+\S+\s+=} $line]} {
        if {[catch {ngprint::parse RESULT $line "log $log"} r]} { fail $r }
        lassign $r k - v
    } elseif {$kind eq "tcl" && [regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $line -> k v]} {
        if {[string index $k 0] ne "_" && $k ni {ERROR HANG} && ![is_number $v]} { fail "figure $k is not a number: '$v' (log $log)" }
    } elseif {$kind eq "spice" && [regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $line]} {
        fail "RESULT line of a spice deck without print: '[string trim $line]' (ngspice's echo keeps 6 digits; the deck prints a figure with echo -n \"RESULT <figure> \" and print <vec>, numdgt 15) (log $log)"
    } else {
        fail "RESULT line does not parse (RESULT <figure> <vec> = <number>[expr {$kind eq "tcl" ? " or RESULT <figure> <number>" : ""}]): '[string trim $line]' (log $log)"
    }
    if {[string index $k 0] eq "_" || $k in {ERROR HANG}} { fail "figure name '$k' is reserved for the result file (log $log)" }
    if {[dict exists $got $k]} { fail "figure $k reported twice ([dict get $got $k], then $v) (log $log)" }
    dict set got $k $v
    lappend res "$k $v"
}
# a peak-to-peak, a count or a magnitude below zero is a reduction turned round, not a figure
dict for {k v} $got {
    if {[dict exists $nonneg $k] && $v < 0} {
        fail "figure $k = $v is negative, but it is a [dict get $nonneg $k]: an error, not a figure (log $log)"
    }
}
if {$res eq {}} { fail "no RESULT line in output (log $log)" }
lappend res "_runtime_s [format %.1f [expr {$ms/1000.0}]]" "_commit $commit" "_inputs $inhash" "_form $form"
set fh [open $resf w]; puts $fh [join $res \n]; close $fh
puts "ok   $bench @ $corner ([format %.1f [expr {$ms/1000.0}]] s)"
