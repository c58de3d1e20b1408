# Shared helpers for the flow scripts (tclsh 8.6).
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
set ::BUILD [file join $::ROOT build]
source [file join $::ROOT flow corners.tcl]
source [file join $::ROOT flow verdict.tcl]
source [file join $::ROOT flow inputs.tcl]
# The flow starts one simulation per core (-jobs N).  ngspice runs its device models on OpenMP
# threads (2 here by default; OMP_NUM_THREADS=1 in its environment did not change that): with two
# jobs on two cores that is four spinning threads on two cores.  Measured for a97b955, before this setting: cp4_load tt
# with 2 jobs pinned to 2 cores reached 5.9 us in 30 min (two threads, both running, 460k
# voluntary context switches); the same deck as one job on one core ran 14.5 us in 572 s.
# Every run directory therefore gets the kit's spinit plus `set num_threads=1`.
# SOLVER: sparse (ngspice's default, Sparse 1.3) or klu.  KLU is used only where it was shown to
# give the same figures: the 8x8 array's transient decks (benches/sram/sramtest.tcl), whose matrix
# is the largest of the flow, run in about four fifths of the time with every figure equal to 1e-9
# (the sram benches of the CI runs on 32d0f08 and 1495291).  It is not used elsewhere: on the pump's
# node-capacitance bench (cp4_nodecap, an ac analysis) ngspice 45's KLU gives another answer than
# Sparse at any frequency (sch_c0_ff 0.417 against 0.913 fF at tt_nom_27), and on the wlboost
# transients its roundoff moved a trim decision (flow/README.md, CI time).
proc write_spiceinit {dir {solver sparse}} {
    if {$solver ni {sparse klu}} { error "write_spiceinit: solver must be sparse or klu, not '$solver'" }
    set pdkroot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set src [file join $pdkroot sky130A libs.tech combined spinit]
    set fh [open $src]; set t [read $fh]; close $fh
    set fh [open [file join $dir .spiceinit] w]
    puts -nonewline $fh $t
    puts $fh "\n* flow/common.tcl: one OpenMP thread per ngspice (the flow runs one job per core)\nset num_threads=1"
    if {$solver eq "klu"} { puts $fh "* flow/common.tcl: the KLU direct linear solver\noption klu" }
    close $fh
}

proc die {msg} { puts stderr "ERROR: $msg"; exit 2 }

# The exit code of a command run by `catch {exec ...} out opts` that returned rc: 0 when it
# succeeded, the child's exit status (124 from `timeout` when a hang guard fired), -1 when it ended
# without exiting (a signal) or did not start.
proc child_exit {rc opts} {
    if {!$rc} { return 0 }
    set ec [dict get $opts -errorcode]
    expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}
}

# Read a '|'-separated table; '#' lines and blank lines are skipped.
# Returns a list of dicts keyed by the header (first non-comment line).
# A row with the wrong number of fields is an error naming file and line.
proc read_table {file} {
    if {![file readable $file]} { error "table $file not readable" }
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set hdr {}; set rows {}; set n 0
    foreach line $lines {
        incr n
        if {[regexp {^\s*(#|$)} $line]} continue
        set f {}
        # '\|' is a literal bar inside a field (the brief writes |Vgs|)
        set line [string map [list "\\|" \x01] $line]
        foreach x [split $line |] { lappend f [string map [list \x01 |] [string trim $x]] }
        if {$hdr eq {}} { set hdr $f; continue }
        if {[llength $f] != [llength $hdr]} {
            error "$file:$n: malformed row: [llength $f] fields, header has [llength $hdr]"
        }
        set d [dict create _file $file _line $n]
        foreach k $hdr v $f {
            if {$v eq {}} { error "$file:$n: empty field '$k' (write '-' for none)" }
            dict set d $k $v
        }
        lappend rows $d
    }
    if {$hdr eq {}} { error "table $file has no header" }
    return $rows
}

# All bench rows from benches/*/benches.tsv (or files given in env FLOW_BENCH_TABLES), of the tree
# at ROOT (default this tree; another root, such as a commit's tree, ignores the environment).
proc bench_tables {{root {}}} {
    if {$root eq {} && [info exists ::env(FLOW_BENCH_TABLES)]} { return $::env(FLOW_BENCH_TABLES) }
    if {$root eq {}} { set root $::ROOT }
    return [lsort [glob -nocomplain [file join $root benches * benches.tsv]]]
}
# spec/<block>.tsv; spec/open.tsv is the list of figures not yet met, not a spec table
proc spec_tables {{root {}}} {
    if {$root eq {} && [info exists ::env(FLOW_SPEC_TABLES)]} { return $::env(FLOW_SPEC_TABLES) }
    if {$root eq {}} { set root $::ROOT }
    return [lsort [lsearch -all -inline -not [glob -nocomplain [file join $root spec *.tsv]] */open.tsv]]
}
# The spec rows as a dict id -> row (the last of a repeated id; flow/check_spec.tcl reports repeats).
proc spec_rows {{root {}}} {
    set rows [dict create]
    foreach t [spec_tables $root] { foreach r [read_table $t] { dict set rows [dict get $r id] $r } }
    return $rows
}
# A block of the spec rows (dict id -> row, their block column); an unknown one is an error naming them.
proc spec_block_known {spec block} {
    set blocks [lsort -unique [lmap r [dict values $spec] {dict get $r block}]]
    if {$block ni $blocks} { error "unknown block '$block' (blocks of the spec rows: [join $blocks {, }])" }
}
# The benches the sign-off of BLOCK runs (`make signoff BLOCK=`, flow/run_all.tcl -rows_of): the
# benches its spec rows name, and every bench of a lower stage in the same benches/<dir>/, or in a
# folder such a bench reads (benches/reads.tsv, inputs::reads), followed to the end.  SPEC: dict
# id -> row, BENCHES: load_benches.  Returns dict bench -> why (spec, or needed-by:BENCH).  A row
# naming no bench of the tables is an error.
proc block_benches {spec benches block {root {}}} {
    if {$root eq {}} { set root $::ROOT }
    set rd [inputs::reads $root]
    set chosen [dict create]
    dict for {id r} $spec {
        if {[dict get $r block] ne $block} continue
        set b [dict get $r bench]
        if {![dict exists $benches $b]} { error "spec row $id names bench '$b', which no benches/*/benches.tsv defines" }
        dict set chosen $b spec
    }
    set queue [dict keys $chosen]
    while {[llength $queue]} {
        set queue [lassign $queue b]
        set row [dict get $benches $b]
        set from [list [file tail [file dirname [dict get $row _file]]]]
        if {[dict exists $rd $b]} { lappend from {*}[dict get $rd $b] }
        dict for {b2 r2} $benches {
            if {[dict exists $chosen $b2] || [file tail [file dirname [dict get $r2 _file]]] ni $from} continue
            if {[dict get $r2 stage] < [dict get $row stage]} { dict set chosen $b2 "needed-by:$b"; lappend queue $b2 }
        }
    }
    return $chosen
}
# spec/frozen.txt (env FLOW_FROZEN_TABLE for the flow's own tests)
proc frozen_file {} {
    if {[info exists ::env(FLOW_FROZEN_TABLE)]} { return $::env(FLOW_FROZEN_TABLE) }
    file join $::ROOT spec frozen.txt
}
# The extraction (RC) corners of spec/extraction.txt: dict rc -> row, each value checked (flow/pex.tcl
# runs Magic with a row's settings; tests/test_conditions.tcl holds them to the hand analysis).
proc extraction_table {{root {}}} {
    if {$root eq {}} { set root $::ROOT }
    set f [file join $root spec extraction.txt]
    set t [dict create]
    foreach r [read_table $f] {
        set where "[dict get $r _file]:[dict get $r _line]"
        if {![verdict::is_number [dict get $r cthresh_ff]] || [dict get $r cthresh_ff] < 0} {
            error "$where: cthresh_ff '[dict get $r cthresh_ff]' is not a number >= 0"
        }
        foreach k {coupling_c dnw_substrate_c resistance} {
            if {[dict get $r $k] ni {on off}} { error "$where: $k '[dict get $r $k]' must be on or off" }
        }
        foreach p [dict get $r processes] {
            if {![dict exists $corners::process $p]} { error "$where: unknown process '$p' in processes" }
        }
        dict set t [dict get $r rc] $r
    }
    return $t
}

# The hang guard.  A bench's timeout_s (benches/*/benches.tsv) is not a verdict: a figure is judged
# by its count against the spec, never by how long the run took.  The limit only stops a run that
# does not end (a hung tool, a runaway transient); the run then reports HANG (flow/run_bench.tcl),
# a machine error with the run folder named, not a failed figure.  FLOW_HANG_SCALE (default 1)
# scales every guard, the bench limit and the inner tool limits of flow/layout_lib.tcl and
# flow/density.tcl alike (a slower or busier machine sets 2, 3, ...).
proc hang_scale {} {
    if {![info exists ::env(FLOW_HANG_SCALE)]} { return 1 }
    set s [string trim $::env(FLOW_HANG_SCALE)]
    if {![verdict::is_number $s] || $s <= 0} {
        error "FLOW_HANG_SCALE must be a positive number (the factor on every hang guard), not '$::env(FLOW_HANG_SCALE)'"
    }
    return $s
}
# The guard of a limit of SECONDS: ceil(seconds x FLOW_HANG_SCALE), a whole number of seconds >= 1
# (`timeout 0` would mean no guard at all).
proc hang_guard {seconds} {
    if {![verdict::is_number $seconds] || $seconds <= 0} { error "hang guard: '$seconds' is not a positive number of seconds" }
    set g [expr {double($seconds) * [hang_scale]}]
    # 3 x 1.1 is 3.3000000000000003 in binary: a part below 1e-9 s is rounding, not a second more
    expr {max(1, int(ceil($g - 1e-9)))}
}
# The text of a guard for a message: "the hang guard of 6 s (timeout_s 3 x FLOW_HANG_SCALE 2)".
proc hang_text {seconds {what timeout_s}} {
    return "the hang guard of [hang_guard $seconds] s ($what $seconds x FLOW_HANG_SCALE [hang_scale])"
}

# The columns of a bench row and what each must hold; a bad value is an error naming file:line,
# the column and the value (a non-integer timeout_s once stopped run_all.tcl inside lsort).
proc bench_row_check {r} {
    set at "[dict get $r _file]:[dict get $r _line]"
    foreach k {bench kind source vnom stage timeout_s ci_corners signoff_corners} {
        if {![dict exists $r $k]} { error "$at: column '$k' missing (bench tables: bench | kind | source | vnom | stage | timeout_s | ci_corners | signoff_corners)" }
    }
    set b [dict get $r bench]
    foreach k {stage timeout_s} {
        set v [dict get $r $k]
        # decimal digits only: Tcl reads 010 as octal and 0x10 as hex
        if {![regexp {^[1-9][0-9]*$} $v]} {
            error "$at: bench $b: column $k: '$v' is not a positive integer[expr {$k eq {timeout_s} ? { (whole seconds)} : {}}]"
        }
    }
    # slowest_s (the slowest run measured, tests/test_conditions.tcl holds timeout_s >= 5 x it)
    if {[dict exists $r slowest_s]} {
        set v [dict get $r slowest_s]
        if {![verdict::is_number $v] || $v <= 0} { error "$at: bench $b: column slowest_s: '$v' is not a positive number of seconds" }
    }
    set v [dict get $r vnom]
    if {$v ne "-" && (![verdict::is_number $v] || $v <= 0)} {
        error "$at: bench $b: column vnom: '$v' is neither a positive number (V) nor '-'"
    }
    set v [dict get $r kind]
    if {$v ni {spice tcl}} { error "$at: bench $b: column kind: '$v' is not spice or tcl (unknown bench kind)" }
    # a tcl bench's source is a script and its arguments, read as a Tcl list
    if {[catch {llength [dict get $r source]}]} {
        error "$at: bench $b: column source: '[dict get $r source]' is not a list of words (a script and its arguments)"
    }
}
proc load_benches {{root {}}} {
    set all [dict create]
    foreach t [bench_tables $root] {
        foreach r [read_table $t] {
            bench_row_check $r
            set b [dict get $r bench]
            if {[dict exists $all $b]} { error "bench '$b' defined twice ([dict get $all $b _file], $t)" }
            dict set all $b $r
        }
    }
    return $all
}

# The name a corner takes in build/: the corner, or na for a check without one ("-": DRC, LVS).
proc corner_dir {corner} { expr {$corner eq "-" ? "na" : $corner} }
proc result_file {bench corner} {
    return [file join $::BUILD results $bench [corner_dir $corner].res]
}
# The run folder of a bench at a corner (flow/run_bench.tcl): its deck, log.txt and tool files.
proc run_dir {bench corner} { file join $::BUILD run $bench [corner_dir $corner] }

# The newest file under the folders DIRS of the tree (relative to the root): {mtime file}, every
# file tracked by git or not, except the names matching a pattern of SKIP.  A result older than
# the newest source it depends on is stale (flow/check_spec.tcl, flow/plant_faults.tcl).
proc newest_file {dirs {skip {}}} {
    set best [list 0 {}]
    set todo [lmap d $dirs {file join $::ROOT $d}]
    while {[llength $todo]} {
        set todo [lassign $todo d]
        foreach f [glob -nocomplain -directory $d * .*] {
            set t [file tail $f]
            if {$t in {. ..}} continue
            if {[file isdirectory $f]} { lappend todo $f; continue }
            if {[lsearch -glob $skip $t] < 0 && [file mtime $f] > [lindex $best 0]} { set best [list [file mtime $f] $f] }
        }
    }
    return $best
}
# The sources every result depends on: the netlists and layout generators (cells/), the decks and
# bench tables (benches/) and the flow (flow/); prose (*.md) is not a source.
proc newest_source_of_results {} { newest_file {cells benches flow} {*.md} }

# Read a result file: dict figure -> value; key ERROR holds a list of failure causes.  A HANG line
# (the run did not end within its hang guard, flow/run_bench.tcl) is kept under key HANG (its text
# after "HANG ") and under ERROR as "HANG ..." too, so every reader that knows only ERROR still
# sees no figure there.
# The file is strict (flow/run_bench.tcl writes it so): each line is `figure value` with a finite
# decimal number and nothing after it, `ERROR cause`, `HANG cause`, `_runtime_s seconds`, `_commit`
# (the commit of the tree the run used: a short hash, `<hash>-dirty` or `none`, kept as written),
# `_inputs` (the hash of the run's inputs, flow/inputs.tcl: 40 hex digits) and last
# `_form short|full|fault`.  A figure written twice, a token after the value, a value that is not
# a finite number, a line that does not parse, an unknown `_` key, or no `_form` line (a truncated
# or empty file) is an ERROR naming file and line, and then the file gives no figure at all (only
# ERROR, HANG and a valid _form are kept).
proc read_result {bench corner} {
    set f [result_file $bench $corner]
    if {![file exists $f]} { return [dict create ERROR [list "no result file $f (bench not run)"]] }
    read_result_file $f
}
# The same for a bench that reads another's figures in its own run: a result of another form than
# FORM is an ERROR too (a sign-off run left in build/ is not a CI run's input, nor the reverse).
proc read_result_form {bench corner form} {
    set d [read_result $bench $corner]
    if {![dict exists $d ERROR] && [dict get $d _form] ne $form} {
        return [dict create ERROR [list "[result_file $bench $corner] is of the [dict get $d _form] form, this run is of the $form form: run $bench in the $form form"]]
    }
    return $d
}
proc read_result_file {f} {
    if {[catch {set fh [open $f]; set txt [read $fh]; close $fh} err]} {
        return [dict create ERROR [list "result file $f unreadable: $err"]]
    }
    set d [dict create]; set bad {}; set n 0; set last {}
    foreach line [split $txt \n] {
        incr n
        if {[string trim $line] eq {}} continue
        set last $n
        if {[regexp {^ERROR(?:\s+(.*))?$} $line -> m]} { dict lappend d ERROR [expr {$m eq {} ? "(no cause written)" : $m}]; continue }
        if {[regexp {^HANG(?:\s+(.*))?$} $line -> m]} { dict lappend d HANG $m; dict lappend d ERROR "HANG $m"; continue }
        if {![regexp {^(\S+)\s+(\S+)\s*$} $line -> k v]} {
            lappend bad "$f:$n: unparsed line '[string range $line 0 80]' (one figure and one value a line)"; continue
        }
        if {[dict exists $d $k]} { lappend bad "$f:$n: '$k' written a second time ('[dict get $d $k]', then '$v')"; continue }
        if {$k eq "_form"} {
            if {$v ni {short full fault}} { lappend bad "$f:$n: _form '$v' is not short, full or fault"; continue }
            dict set d _form $v; dict set d _form_line $n; continue
        }
        if {$k eq "_inputs"} {
            if {![regexp {^[0-9a-f]{40}$} $v]} { lappend bad "$f:$n: _inputs '$v' is not a hash (40 hex digits)"; continue }
            dict set d _inputs $v; continue
        }
        if {$k eq "_commit"} {
            if {![regexp {^([0-9a-f]{4,40}(-dirty)?|none)$} $v]} { lappend bad "$f:$n: _commit '$v' is not a commit (hash, hash-dirty or none)"; continue }
            dict set d _commit $v; continue
        }
        if {[string index $k 0] eq "_" && $k ne "_runtime_s"} { lappend bad "$f:$n: unknown entry '$k'"; continue }
        if {![is_number $v]} { lappend bad "$f:$n: $k '$v' is not a finite number"; continue }
        dict set d $k $v
    }
    if {![dict exists $d _form]} {
        lappend bad "$f: no _form line (the file is empty or truncated: flow/run_bench.tcl ends every result with it)"
    } elseif {[dict get $d _form_line] != $last} {
        lappend bad "$f:$last: a line after _form (the last line of a result)"
    }
    if {[dict exists $d _form_line]} { dict unset d _form_line }
    if {$bad eq {}} { return $d }
    # no figure from a file that does not parse: only its error lines, hang lines and form
    set e [dict create ERROR [concat [expr {[dict exists $d ERROR] ? [dict get $d ERROR] : {}}] $bad]]
    foreach k {HANG _form} { if {[dict exists $d $k]} { dict set e $k [dict get $d $k] } }
    return $e
}

# The integration setting a deck states: {method step} from its `.option ... method=` and the first
# argument of its `tran` line (ngspice's maximum step when no other is given); an error if it
# states neither (flow/stress.tcl, flow/integ_check.tcl).
proc deck_integ {deck} {
    if {![regexp -line {^\.option\s.*\mmethod=(\w+)} $deck -> meth]} { error "states no integration method (.option method=)" }
    if {![regexp -line {^tran\s+(\S+)} $deck -> step]} { error "has no tran line in its .control block" }
    list $meth $step
}

# The lines by which ngspice says that a run failed or did not do what the deck asked: a broken deck,
# a failed analysis or measure, a control command it did not carry out ("Command 'setseed 0'
# ignored": that seed's draws come from the clock, an undecided result).  One list for every
# reader of an ngspice log (flow/run_bench.tcl, flow/stress.tcl, benches/sram/sramtest.tcl,
# benches/tile/tile_read.tcl).  ngspice_error TEXT: the first such line, trimmed, or "".
set ::NGSPICE_ERRORS {
    {(?m)^Error[: ].*$} {(?m)^.*[Tt]imestep too small.*$} {(?m)^.*simulation\(s\) aborted.*$}
    {(?m)^.*no such vector.*$} {(?m)^.*Could not find include file.*$} {(?m)^.*could not find a valid modelname.*$}
    {(?m)^.*Unknown subckt.*$} {(?m)^ERROR: .*$} {(?m)^.*measure .* failed.*$} {(?m)^.*Error: measure.*$}
    {(?m)^\s*Command '.*' ignored.*$} {(?m)^.*Cannot use .* as seed.*$}
}
proc ngspice_error {text} {
    foreach pat $::NGSPICE_ERRORS { if {[regexp $pat $text m]} { return [string trim $m] } }
    return ""
}

# a finite decimal number (flow/verdict.tcl): NaN, Inf and 1e999 are not figures
proc is_number {v} { verdict::is_number $v }

# Corners at which a bench has a result file (for datasheets).
# The commit of the tree at ROOT (default: this tree) that a run uses: `git rev-parse --short HEAD`,
# with `-dirty` when `git status` shows a tracked file under cells/ benches/ flow/ spec/ changed
# from that commit, or `none` when no commit names the tree: no git, ROOT not the top of a
# checkout of its own (the fault planter's copies under build/faults/, a test's copy under
# build/: git would answer for the checkout around it), or git failing.  flow/run_bench.tcl writes
# it as the result's `_commit`; `flow/signoff_report.tcl BLOCK -stamp` prints it.  Never an error.
proc run_commit {{root {}}} {
    if {$root eq {}} { set root $::ROOT }
    if {[catch {exec git -C $root rev-parse --show-toplevel 2>/dev/null} top]
        || [file normalize $top] ne [file normalize $root]} { return none }
    if {[catch {exec git -C $root rev-parse --short HEAD 2>/dev/null} head] || ![regexp {^[0-9a-f]{4,40}$} $head]} { return none }
    if {[catch {exec git --no-optional-locks -C $root status --porcelain --untracked-files=no -- cells benches flow spec 2>/dev/null} st]} {
        return none
    }
    expr {[string trim $st] eq "" ? $head : "$head-dirty"}
}
# Does git at ROOT find commit HASH?  (A report, a result or a note that names a commit names one
# git has; flow/verdict.tcl, tests/test_docs_gates.tcl.)
proc commit_known {root hash} {
    expr {![catch {exec git -C $root cat-file -e "$hash^{commit}" 2>@1}]}
}
proc result_corners {bench} {
    lsort [lmap f [glob -nocomplain -directory [file join $::BUILD results $bench] *.res] { file rootname [file tail $f] }]
}
# Fixed-seed Monte Carlo: the number of seeds a form runs (the 40 runs of the brief, use case 3, at sign-off; CI runs the
# first 4 of the same seeds).  A spec row that counts the runs made checks this number in each form
# (its ci_limit column holds the short form's count).
proc nseed {form} { expr {$form eq "full" ? 40 : 4} }

# The placeholder map of a deck template (flow/run_bench.tcl, flow/stress.tcl -deck): corner name,
# its parsed dict, form, supply (V) and run directory.  {{NSEED}} is 4 (short) or 40 (full).
proc deck_subst {corner c form vdd run} {
    set pdkroot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set libfile [file join $pdkroot sky130A libs.tech combined sky130.lib.spice]
    set lib [dict get $c lib]
    dict create \
        "{{VDD}}" $vdd "{{TEMP}}" [dict get $c temp] "{{CORNER}}" $corner "{{FORM}}" $form \
        "{{ROOT}}" $::ROOT "{{RUN}}" $run "{{BUILD}}" $::BUILD "{{NSEED}}" [nseed $form] \
        "{{LIBFILE}}" $libfile "{{LIBSEC}}" $lib \
        "{{LIB}}" ".lib \"$libfile\" $lib"
}
