# tclsh-side helpers for the layout flow scripts (layout.tcl, drc.tcl, lvs.tcl, pex.tcl,
# density.tcl, fill_drc.tcl): arguments, the kit, the hang guard, Magic runs and the failures
# read from Magic's log, the cells of a block's layout.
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

# Run a Magic script in batch in directory dir; returns the log text.  Magic does not stop on a
# failed command: it prints a message and goes on, so the log is read and the run fails (die) on
#  - a Tcl error of the script (the wrapper prints MAGIC_SCRIPT_ERROR), or no MAGIC_SCRIPT_DONE
#    at its end (Magic ended before the script did);
#  - a non-zero exit or an end by a signal (a crash);
#  - a line of lf_magic_failures (Magic's messages on a broken input, in any run).
# tmo is the limit in seconds before FLOW_HANG_SCALE (lf_guard): when it fires, HANG (lf_hang).
# A run that reads a finished layout (DRC, LVS, density, fill DRC) also calls lf_magic_read.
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
    set mlog [file join $dir magic.log]
    set fh [open $mlog a]; puts $fh $log; close $fh
    if {$code == 124} { lf_hang "magic in $dir" $tmo $mlog }
    if {[regexp {MAGIC_SCRIPT_ERROR: ([^\n]*)} $log -> m]} { die "magic script error: $m (log $mlog)" }
    if {$code != 0} { die "magic [expr {$code < 0 ? {ended by a signal} : "exited with code $code"}] (log $mlog)" }
    if {![regexp -line {^MAGIC_SCRIPT_DONE$} $log]} { die "magic did not finish (log $mlog)" }
    if {[set bad [lf_magic_failures $log]] ne {}} { die "magic: [lindex $bad 0] (log $mlog)" }
    return $log
}
# The lines of a Magic log that mean its input is broken, in any run of the flow (generator,
# check or extraction).  Each was seen in a Magic 8.3 run on a broken input:
#   Error while reading cell "X" (byte position N): ...   a GDS file truncated or not GDS
#   Cannot open F.gds, F.strm or F to read GDS-II stream input.   a GDS file missing
#   File X contained format error                          a .mag file garbled or truncated
#     (after "Expected \"use\" line but saw: ...")
#   ...sky130A.tech: line N: ... Unrecognized layer (type) name "X"   a .mag naming no layer of
#     the tech (Magic drops that paint and goes on)
#   Failure to read in entire subtree of cell. / Failed on cell X.   a subcell's .mag missing
# and any other line holding the word "error" (Magic prints its errors so).  The one such line
# clean runs print is not a failure: "Magic error: writing out-of-date timestamp for X." (the
# generator's writeall of the cells it has just made; every block's layout run prints it).  "No
# errors found." (DRC of a clean cell) does not hold the word.  The flow's own marker lines
# (DRCRULE, FILLRULE, DRCBOX: a rule's text) are not Magic's messages.
proc lf_magic_failures {log} {
    set bad {}
    foreach l [split $log \n] {
        if {[regexp {^(DRCRULE|FILLRULE|DRCBOX) } $l]} continue
        if {[regexp {^Magic error: writing out-of-date timestamp for \S+\.$} $l]} continue
        if {[regexp -nocase {\merror\M|^Cannot open |contained format error|^Expected .* but saw|Unrecognized layer|Failure to read in|^Failed on cell} $l]} {
            lappend bad [string trim $l]
        }
    }
    return $bad
}
# A check of a finished layout reads cells that must exist.  Magic reads a missing .mag file as a
# new empty cell, printing "Cell X couldn't be read" / "No such file or directory" / "Creating
# new cell"; a cell name it does not hold gives "Unknown cell X".  In a generator run (layout.tcl)
# these lines are how each new cell begins; in a check they mean the layout is not there, and the
# run fails naming the line.
proc lf_magic_read {log dir} {
    foreach l [split $log \n] {
        if {[regexp {couldn't be read|^Creating new cell|^Unknown cell } $l]} {
            die "magic: [string trim $l]: the layout checked is not there (log [file join $dir magic.log])"
        }
    }
}

proc lf_layoutdir {block} { file join $::BUILD layout $block }
# The cells the generator made (build/layout/<block>/cells.txt, leaves first).  A missing or empty
# list, a name that is no cell name, a name listed twice or a listed cell without its .mag file
# in the layout folder is an error: the checks that read it (DRC "all") would check less than
# the layout holds.
proc lf_cells {block} {
    set f [file join [lf_layoutdir $block] cells.txt]
    if {![file readable $f]} { die "no layout for block $block (run flow/layout.tcl $block first)" }
    set fh [open $f]; set l [string trim [read $fh]]; close $fh
    if {$l eq {}} { die "$f is empty: no cell to check (run flow/layout.tcl $block)" }
    if {[catch {llength $l}] || ![regexp {^[A-Za-z0-9_\s]+$} $l]} { die "$f: not a list of cell names: '[string range $l 0 80]'" }
    set seen {}
    foreach c $l {
        if {$c in $seen} { die "$f lists cell $c twice" }
        lappend seen $c
        if {![file exists [file join [lf_layoutdir $block] $c.mag]]} { die "$f lists cell $c, but [lf_layoutdir $block]/$c.mag does not exist (run flow/layout.tcl $block)" }
    }
    return $l
}

# A DRC count held against the rules Magic listed for it (flow/drc.tcl per cell, flow/fill_drc.tcl
# per step and pass): a count with no rule listed, or rules (NRULES, with NBOXES boxes) listed for a
# count of 0, is an error.  The two are not equal: the count is Magic's error tiles, the boxes
# the rules' error areas, which overlap.
proc lf_count_vs_rules {what count nrules nboxes log} {
    if {$count > 0 && $nboxes == 0} { die "$what: $count DRC errors counted but no rule listed (log $log)" }
    if {$count == 0 && $nboxes > 0} { die "$what: DRC count 0 but $nrules rule(s) listed with $nboxes box(es) (log $log)" }
}
# Does a netlist Magic wrote (SPICE text) define .subckt CELL (flow/lvs.tcl, flow/pex.tcl)?
proc lf_defines_subckt {text cell} { regexp -line -nocase "^\\s*\\.subckt\\s+[regsub -all {\W} $cell {\\&}]\\M" $text }
# The ports (lower case, in order) of .subckt CELL in a netlist Magic wrote (continuation lines
# joined; NAME=VALUE tokens are parameters, not ports); {} when it defines no such cell.
proc lf_subckt_ports {text cell} {
    set re "^\\s*\\.subckt\\s+[regsub -all {\W} $cell {\\&}]\\s+(.*)$"
    foreach l [split [regsub -all {\n\+} $text " "] \n] {
        if {[regexp -nocase $re $l -> p]} {
            return [lmap t [regexp -all -inline {\S+} [string tolower $p]] { expr {[string first = $t] >= 0 ? [continue] : $t} }]
        }
    }
    return {}
}

# ---- netgen's LVS report
# netgen's whole verdict from its report (the log file of `netgen -batch lvs`) for top cell TOP
# whose reference pins are PINS.  Returns a dict: final (the final result's text), match (1 only
# for a unique match of the top cell with its pins and no property error anywhere), pin_match,
# property_errors, section (the top cell's own result line).  A report it cannot read as netgen's
# whole verdict is an error (Tcl error with the cause), never a match and never a mismatch.
# The report's parts, as netgen 1.5 writes them (netgen.tcl `lvs`; samples of each form in
# tests/cases/layout_gates/):
#  1. the final result, once: "Final result: " and one of
#       Circuits match uniquely.                      (a match; netgen's `verify only`)
#       Circuits match uniquely with port errors.     Circuits match with N symmetries.
#       Netlists match uniquely[ with property errors| with port errors| with port and property errors].
#       Netlists match with N symmetries[ with property errors].     Netlists do not match.
#       Top level cell failed pin matching.           Subcell(s) failed matching.
#     then only: "Property errors were found.", "Top level cell failed pin matching.", "Port
#     matching may fail to disambiguate symmetries.", "The following cells had property errors:"
#     or "The following subcells failed to match:" with their cell lines, blank lines;
#  2. the top cell's section: the last "Subcircuit summary:" before the final result, whose
#     header names TOP on both sides, with exactly one result line of the forms above (a
#     comparison that matches locally but not globally prints "Netlists do not match." twice,
#     around "Networks match locally but not globally.": read as one) and the top
#     cell's pin table ("Subcircuit pins:" with header TOP | TOP, rows "pin | pin", closed by
#     "Cell pin lists are equivalent." or "Cell pin lists for A and B altered to match." / "do not
#     match.").  A subcell's "Cell pin lists are equivalent." says nothing of the top cell's pins.
#     The pins match when every row names the same pin on both sides (no "**Mismatch**", "(no
#     matching pin)", "(no pin, node is ...)"), the rows name every pin of PINS, the table closes
#     with "Cell pin lists are equivalent." and the final result is no pin failure.  A failed
#     comparison (Netlists do not match.) may print a short table: pins 0 then, an error when the
#     final result says the circuits match;
#  3. property errors, in every cell of the report, in each form netgen writes:
#       " w circuit1: 2   circuit2: 2.5   (delta=22.2%, cutoff=1%)" (numbers, strings, or
#       "(property type mismatch)"), "Property P in circuit1 has no matching property in circuit2",
#       "Circuit 1 parallel/series network does not match Circuit 2", "Circuit 2 D instance I
#       property "P" has no match in circuit 1." / "... has no property match in circuit 1.",
#       "unresolved expressions"; their number is property_errors, at least 1 (or the number of
#       cells listed) when only "Property errors were found.", "... with property errors." or
#       "The following cells had property errors:" says so.
# The top cell's "match with N symmetries" is no match, unless SYMOK (flow/lvs.tcl's per-device
# pass, where parallel fingers are interchangeable): then it is the match (or the property-error
# kind) netgen resolved it to, when no "Networks match locally but not globally." follows.
proc lf_lvs_verdict {rep top pins {symok 0}} {
    set lines [split [string map [list \r {}] $rep] \n]
    set fi [lsearch -all -regexp $lines {^Final result:}]
    if {[llength $fi] == 0} { error "no 'Final result:' line in netgen's report (truncated, or not a report of netgen's lvs)" }
    if {[llength $fi] > 1} { error "[llength $fi] 'Final result:' lines in netgen's report" }
    set i [lindex $fi 0]
    regexp {^Final result:\s*(.*?)\s*$} [lindex $lines $i] -> final
    set verdict {
        {^Circuits match uniquely\.$}                                   match
        {^Netlists match uniquely\.$}                                   match
        {^Netlists match uniquely with property errors\.$}              prop
        {^Circuits match uniquely with port errors\.$}                  port
        {^Netlists match uniquely with port errors\.$}                  port
        {^Netlists match uniquely with port and property errors\.$}     port
        {^(Circuits|Netlists) match with \d+ symmetr(y|ies)( with property errors)?\.$} nomatch
        {^Netlists do not match\.$}                                     nomatch
        {^Top level cell failed pin matching\.$}                        port
        {^Subcell\(s\) failed matching\.$}                              nomatch
    }
    set fkind [lf_lvs_kind $verdict $final]
    if {$fkind eq {}} { error "netgen's final result not recognised: '$final'" }
    # 1. what follows the final result
    set marker 0; set plist {}; set subfail 0; set pinfail [expr {$fkind eq "port"}]; set list {}
    foreach l [lrange $lines [expr {$i + 1}] end] {
        if {[regexp {^\s*$} $l]} { set list {}; continue }
        if {$list ne {} && [regexp {^ (\S+)$} $l -> c]} { lappend $list $c; continue }
        switch -regexp -- $l {
            {^Property errors were found\.$} { set marker 1 }
            {^Top level cell failed pin matching\.$} { set pinfail 1 }
            {^Port matching may fail to disambiguate symmetries\.$} {}
            {^\.$} {}
            {^The following cells had property errors:$} { set list plist; set marker 1 }
            {^The following subcells failed to match:$} { set list sublist; set subfail 1 }
            default { error "netgen's report: line after the final result not recognised: '$l'" }
        }
    }
    if {$fkind eq "prop"} { set marker 1 }
    # 2. the top cell's section
    set si -1
    for {set k [expr {$i - 1}]} {$k >= 0} {incr k -1} { if {[lindex $lines $k] eq "Subcircuit summary:"} { set si $k; break } }
    if {$si < 0} { error "netgen's report has no 'Subcircuit summary:' of the top cell $top" }
    if {![regexp {^Circuit 1: (\S+)\s*\|Circuit 2: (\S+)\s*$} [lindex $lines $si+1] -> c1 c2]} {
        error "netgen's report: the last 'Subcircuit summary:' has no header 'Circuit 1: $top |Circuit 2: $top'"
    }
    if {![string equal -nocase $c1 $top] || ![string equal -nocase $c2 $top]} {
        error "netgen's report: the last cell compared is '$c1' / '$c2', not the top cell $top"
    }
    set sec [lrange $lines $si [expr {$i - 1}]]
    set results {}
    foreach l $sec { if {[regexp {^(Circuits|Netlists) (match|do not match)} $l]} { lappend results [string trim $l] } }
    # a comparison that matches locally but not globally (swapped connections) prints "Netlists do
    # not match." twice: after the symmetries it could not resolve, and after the nets it lists
    if {[llength $results] == 2 && [lsort -unique $results] eq {{Netlists do not match.}}
        && [lsearch -regexp $sec {^\s*Networks match locally but not globally\.$}] >= 0} { set results [lrange $results 0 0] }
    if {[llength $results] != 1} { error "netgen's report: [llength $results] result lines for the top cell $top (one expected): $results" }
    set section [lindex $results 0]
    set skind [lf_lvs_kind $verdict $section]
    if {$skind eq {}} { error "netgen's result for the top cell $top not recognised: '$section'" }
    # symok: a top cell left with symmetries that netgen then resolved (no "Networks match locally
    # but not globally." after it) is matched, or of the property-error kind when its line says so
    if {$symok && [regexp {^(Circuits|Netlists) match with \d+ symmetr} $section]} {
        if {[lsearch -regexp $sec {Networks match locally but not globally}] >= 0} { set skind nomatch
        } elseif {[string match "*with property errors." $section]} { set skind prop } else { set skind match }
    }
    if {$skind eq "prop"} { set marker 1 }
    # the top cell's pin table
    set pi [lsearch -exact $sec "Subcircuit pins:"]
    set pinok 0; set pinwhy "no pin table for the top cell"
    if {$pi >= 0} {
        if {[llength [lsearch -all -exact $sec "Subcircuit pins:"]] > 1} { error "netgen's report: two pin tables for the top cell $top" }
        if {![regexp {^Circuit 1: (\S+)\s*\|Circuit 2: (\S+)\s*$} [lindex $sec $pi+1] -> p1 p2] ||
            ![string equal -nocase $p1 $top] || ![string equal -nocase $p2 $top]} {
            error "netgen's report: the top cell's pin table has no header 'Circuit 1: $top |Circuit 2: $top'"
        }
        if {![regexp {^-+\|-+$} [lindex $sec $pi+2]]} { error "netgen's report: the top cell's pin table is garbled at '[lindex $sec $pi+2]'" }
        set rows {}; set bad {}; set close {}; set cut 0
        for {set k [expr {$pi + 3}]} {$k < [llength $sec]} {incr k} {
            set l [lindex $sec $k]
            if {[regexp {^-+$} $l]} { set close [lindex $sec $k+1]; break }
            # netgen stops the table of a failed comparison early: no closing line
            if {[regexp {^Cell pin lists } $l]} { set close $l; set cut 1; break }
            if {![regexp {^(.*?)\s*\|(.*?)\s*$} $l -> a b]} { error "netgen's report: pin table row not understood: '$l'" }
            if {[regexp {\*\*Mismatch\*\*|\(no matching pin\)|\(no pin, node is} "$a $b"] || ![string equal -nocase $a $b]} {
                lappend bad "$a | $b"
            } else { lappend rows [string tolower $a] }
        }
        if {$close eq {}} { error "netgen's report: the top cell's pin table does not end" }
        set missing {}
        foreach p $pins { if {[string tolower $p] ni $rows} { lappend missing $p } }
        if {[regexp {^Cell pin lists are equivalent\.$} $close]} {
            if {$cut} { set pinwhy "the table stops after [llength $rows] row(s), without its closing line"
            } elseif {$bad ne {}} { set pinwhy "pin rows differ: [join $bad {; }]"
            } elseif {$missing ne {}} { set pinwhy "the table lists [llength $rows] pins, not [join $missing {, }]"
            } else { set pinok 1; set pinwhy {} }
        } elseif {[regexp {^Cell pin lists for \S+ and \S+ (altered to match|do not match)\.$} $close]} {
            set pinwhy "$close[expr {$bad ne {} ? " ([join $bad {; }])" : {}}]"
        } else { error "netgen's report: the top cell's pin table closes with '$close'" }
    }
    if {$pinfail} { set pinok 0; if {$pinwhy eq {}} { set pinwhy "final result: $final" } }
    # 3. property errors, every form, every cell
    set perr 0
    foreach l $lines {
        if {[regexp {^\s*\S+ circuit1: } $l] || [regexp {^Property \S+ in circuit[12] has no matching property in circuit[12]} $l]
            || [regexp {^Circuit [12] parallel/series network does not match Circuit [12]} $l]
            || [regexp {^Circuit [12] \S+ instance \S+ (property ".*" has no match|has no property match) in circuit [12]\.} $l]
            || [regexp {unresolved expressions} $l]} { incr perr }
    }
    if {$marker && $perr == 0} { set perr [expr {max(1, [llength $plist])}] }
    set unique [expr {$fkind eq "match"}]
    if {$unique && $skind ne "match" && $skind ne "prop"} { error "netgen's report contradicts itself: final result '$final', top cell '$section'" }
    if {$unique && !$pinok && !$pinfail} { error "netgen's report contradicts itself: final result '$final', top cell's pins: $pinwhy" }
    set match [expr {$unique && $skind in {match prop} && $pinok && $perr == 0 && !$subfail}]
    return [dict create final $final section $section match $match pin_match $pinok property_errors $perr pin_detail $pinwhy]
}
# The kind of a netgen result line by the table of lf_lvs_verdict ({} when no form matches).
proc lf_lvs_kind {table s} {
    foreach {re k} $table { if {[regexp $re $s]} { return $k } }
    return {}
}

# ---- flow/lvs.tcl's per-device pass: every device compared alone
# netgen's words for `property <class> series|parallel <word>` (netgen 1.5, tclnetgen.c,
# _netcmp_property: its yes/no table).  netgen takes any unique prefix of one of them as that word
# ("disabl", "d": disable) and any other word ("nope", "Disable", "o", even the "none" of netgen's
# own comment on the command) without an error and without effect, printing nothing for either:
# merging stays as the kit's setup left it.  The flow writes these words whole, and reads back what
# netgen holds (lf_merge_held).
set ::lf_merge_on  {on yes true enable allow}
set ::lf_merge_off {off no false disable prohibit}
# Check the per-device pass's words WORDS (a dict: series WORD parallel WORD, each once): each must
# be one of netgen's words that turn merging off, whole.  An error names the word: not one of
# netgen's words (netgen would ignore it), an abbreviation of one (netgen would take it by prefix),
# or a word that turns merging on.
proc lf_merge_words {words} {
    if {[catch {dict keys $words} keys] || [llength $words] != 4 || [lsort $keys] ne {parallel series}} {
        error "per-device setup: the merging words must be 'series WORD parallel WORD', not '$words'"
    }
    foreach opt {series parallel} {
        set word [dict get $words $opt]
        if {$word in $::lf_merge_off} continue
        if {$word in $::lf_merge_on} { error "per-device setup: 'property <class> $opt $word' turns $opt merging on (the pass compares every device alone)" }
        set full [lmap w [concat $::lf_merge_off $::lf_merge_on] { expr {$word ne {} && [string first $word $w] == 0 ? $w : [continue]} }]
        if {[llength $full] == 1} { error "per-device setup: '$word' in 'property <class> $opt $word' abbreviates netgen's word '$full' (netgen takes it by prefix, silently): write netgen's word whole" }
        error "per-device setup: '$word' in 'property <class> $opt $word' is not one of netgen's words ([join $::lf_merge_off {, }] turn merging off): netgen ignores it without a word and leaves $opt merging as the kit set it"
    }
}
# What netgen holds after the per-device setup, from its log LOG: flow/lvs.tcl's setup prints one
# line per kit device class of each circuit after setting it,
#   LVS_DEV_SETUP circuit<1|2> <class> series <word> parallel <word>: holds series <0|1> parallel <0|1>
# (netgen's own readback: `property <class> series|parallel` gives 1 while merging is on).  An
# error: such a line not in that form or repeated, words other than WORDS, a class that holds
# merging on, or a class of NEED1 (circuit 1's device models) or NEED2 (circuit 2's) with no line
# (its merging never set).  Returns the number of classes set per circuit: {n1 n2}.
proc lf_merge_held {log words need1 need2} {
    set sw [dict get $words series]; set pw [dict get $words parallel]
    set seen {}; set n(1) 0; set n(2) 0
    foreach l [split [string map [list \r {}] $log] \n] {
        if {![string match LVS_DEV_SETUP* $l]} continue
        if {![regexp {^LVS_DEV_SETUP circuit([12]) (\S+) series (\S+) parallel (\S+): holds series ([01]) parallel ([01])$} $l -> k c s p hs hp]} {
            error "netgen's log: per-device setup line not understood: '$l'"
        }
        set key "$k [string tolower $c]"
        if {$key in $seen} { error "netgen's log: per-device setup of $c (circuit $k) printed twice" }
        lappend seen $key; incr n($k)
        if {$s ne $sw || $p ne $pw} { error "netgen's log: per-device setup of $c (circuit $k) with 'series $s parallel $p', not the flow's 'series $sw parallel $pw'" }
        if {$hs} { error "netgen did not turn series merging off for $c (circuit $k): after 'property -circuit$k $c series $s' it holds series 1" }
        if {$hp} { error "netgen did not turn parallel merging off for $c (circuit $k): after 'property -circuit$k $c parallel $p' it holds parallel 1" }
    }
    foreach k {1 2} need [list $need1 $need2] {
        foreach m $need {
            if {"$k [string tolower $m]" ni $seen} { error "netgen's log shows no per-device setup of $m (circuit $k): its merging was never set off" }
        }
    }
    return [list $n(1) $n(2)]
}
# The devices of cell TOP in the netlist TEXT (Magic's ext2spice lvs output, or a flattened
# reference), through its hierarchy: each subcircuit call of a .subckt defined in TEXT counts that
# cell's devices, each call of a kit device (a sky130_fd_pr__ subcircuit TEXT does not define) one.
# Returns a dict: count (netgen's number of devices for TOP with no merging) and models (the kit
# devices used, lower case).  An error: a .subckt not closed, nested or defined twice, a .ends
# outside one, a dot card other than .subckt, .ends, .end, an element line other than a subcircuit
# call (the kit's devices are all X calls; an R, C or M line is a device the per-device setup does
# not cover), a call without a cell, a call of neither a defined cell nor a kit device, a cell that
# calls itself, or no .subckt TOP.
proc lf_spice_devices {text top} {
    set cur {}; set body [dict create]
    foreach l [split [regsub -all {\n\+} [string map [list \r {}] $text] " "] \n] {
        set l [string trim $l]
        if {$l eq {} || [string index $l 0] eq "*"} continue
        set t [regexp -all -inline {\S+} $l]
        set w0 [string tolower [lindex $t 0]]
        if {$w0 eq ".subckt"} {
            if {$cur ne {}} { error "netlist: .subckt [lindex $t 1] inside .subckt $cur" }
            set cur [string tolower [lindex $t 1]]
            if {$cur eq {}} { error "netlist: .subckt without a name" }
            if {[dict exists $body $cur]} { error "netlist: .subckt $cur defined twice" }
            dict set body $cur {}
        } elseif {$w0 eq ".ends"} {
            if {$cur eq {}} { error "netlist: .ends outside a .subckt" }
            set cur {}
        } elseif {$w0 eq ".end"} {
        } elseif {[string index $w0 0] eq "."} {
            error "netlist: card not understood: '$l'"
        } elseif {$cur eq {}} {
            error "netlist: a line outside any .subckt: '$l'"
        } elseif {[string index $w0 0] ne "x"} {
            error "netlist: element line not understood (kit devices are subcircuit calls X...): '$l'"
        } else {
            set args [lmap a [lrange $t 1 end] { expr {[string first = $a] >= 0 ? [continue] : $a} }]
            if {[llength $args] < 2} { error "netlist: subcircuit call without nodes and a cell: '$l'" }
            dict lappend body $cur [string tolower [lindex $args end]]
        }
    }
    if {$cur ne {}} { error "netlist: .subckt $cur not closed by .ends" }
    set top [string tolower $top]
    if {![dict exists $body $top]} { error "netlist: no .subckt $top" }
    set models {}
    set count [lf_spice_count $body $top {} models]
    return [dict create count $count models [lsort -unique $models]]
}
# lf_spice_devices' count of cell C (PATH: the cells calling it; the kit devices met are added to
# the caller's list MODELSVAR).
proc lf_spice_count {body c path modelsvar} {
    upvar 1 $modelsvar models
    if {$c in $path} { error "netlist: .subckt $c calls itself ([join [concat $path $c] { -> }])" }
    set n 0
    foreach callee [dict get $body $c] {
        if {[dict exists $body $callee]} {
            incr n [lf_spice_count $body $callee [concat $path $c] models]
        } elseif {[string match sky130_fd_pr__* $callee]} {
            incr n; lappend models $callee
        } else { error "netlist: .subckt $c calls $callee, neither a .subckt of the netlist nor a kit device" }
    }
    return $n
}
# The top cell's device counts in a netgen report REP (the per-device pass's): the last "Subcircuit
# summary:" must name TOP on both sides; its table (a rule "---|---", rows "circuit 1 |circuit 2",
# a closing rule) must hold exactly one row "Number of devices: N |Number of devices: M" (netgen adds
# " **Mismatch**" to both when they differ).  Returns {N M} (circuit 1, the layout; circuit 2, the
# reference).  An error: no summary of TOP, the table garbled or not closed, the row missing,
# repeated or not in that form.
proc lf_lvs_devices {rep top} {
    set lines [split [string trimright [string map [list \r {}] $rep] \n] \n]
    set si [lindex [lsearch -all -exact $lines "Subcircuit summary:"] end]
    if {$si eq {}} { error "netgen's per-device report has no 'Subcircuit summary:': no device count of the top cell $top" }
    if {![regexp {^Circuit 1: (\S+)\s*\|Circuit 2: (\S+)\s*$} [lindex $lines $si+1] -> c1 c2]
        || ![string equal -nocase $c1 $top] || ![string equal -nocase $c2 $top]} {
        error "netgen's per-device report: the last 'Subcircuit summary:' is not of the top cell $top: '[lindex $lines $si+1]'"
    }
    if {![regexp {^-+\|-+$} [lindex $lines $si+2]]} { error "netgen's per-device report: the top cell's summary is garbled at '[lindex $lines $si+2]'" }
    set rows {}; set closed 0
    for {set k [expr {$si + 3}]} {$k < [llength $lines]} {incr k} {
        set l [lindex $lines $k]
        if {[regexp {^-+$} $l]} { set closed 1; break }
        if {![regexp {^[^|]*\|[^|]*$} $l]} { error "netgen's per-device report: the top cell's summary is garbled at '$l'" }
        lappend rows $l
    }
    if {!$closed} { error "netgen's per-device report: the top cell's summary does not end" }
    set dl [lsearch -all -inline -regexp $rows {Number of devices}]
    if {[llength $dl] != 1} { error "netgen's per-device report: [llength $dl] 'Number of devices' rows in the top cell's summary (one expected)" }
    set re {^Number of devices: (\d+)(?: \*\*Mismatch\*\*)?\s*\|Number of devices: (\d+)(?: \*\*Mismatch\*\*)?\s*$}
    if {![regexp $re [lindex $dl 0] -> n1 n2]} { error "netgen's per-device report: device count row not understood: '[lindex $dl 0]'" }
    return [list [scan $n1 %d] [scan $n2 %d]]
}
