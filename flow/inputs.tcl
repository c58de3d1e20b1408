# The inputs of a run: what made a result, so that a result is fresh when it was made from today's
# inputs, not when its file is newer (sourced by flow/common.tcl).
#
# The inputs of a bench (inputs::bench_manifest) are, file by file, each with the SHA-1 of its
# content (sha1sum):
#   - its own row of its bench table (an entry `TABLE:BENCH`: the row's fields but the hang guard
#     timeout_s, the measured slowest_s and the extraction it states (a statement about the bench
#     that done-when words read: the run reads its source, not this column), which change no
#     figure); the other rows of the table are not its inputs;
#   - every file of its table's folder (benches/<dir>/, or tests/cases/... for a test bench) but
#     prose (*.md) and the bench tables, and of every folder under cells/, benches/ or tests/cases/
#     that an input names (`cells/cp4`, `benches/sram` in a deck's .include, a script's path), and of
#     the folders the bench reads (benches/reads.tsv), followed to the end;
#   - the flow scripts it runs: flow/run_bench.tcl, and every file of flow/ that the code lines of
#     an input name (inputs::code: a comment line names no input) (`common.tcl`, `flow/stress.tcl`, `density_cov.rb`), followed to the end;
#   - the spec files it reads: a spec file an input's code names (`spec extraction.txt`,
#     `spec/supplies.txt`); spec/extraction.txt where an input calls extraction_table; every spec
#     table (spec/*.tsv but the open list) where an input calls spec_rows or spec_tables.  The
#     libraries that define those procedures (flow/common.tcl, flow/inputs.tcl) and the verdict
#     module (flow/verdict.tcl, whose readers of the open list and the items run only in the checks)
#     are not read for them: a procedure defined is not a file read.  A spec file is data: the words
#     of its columns name no input.
# The corner set, supply and temperature of a run come from its row (its corner sets, vnom) and
# from flow/corners.tcl, which every run sources (through flow/common.tcl).
# inputs::hash MANIFEST is the SHA-1 of the manifest's text (one `SHA PATH` line per input,
# sorted by path): the `_inputs` of a result (flow/run_bench.tcl), held against today's by the
# spec check, the sign-off report and the fault planter; inputs::diff names what changed.
# A block's inputs (inputs::block_manifest, the sign-off report's `inputs` line): the union of the
# inputs of the benches its sign-off runs (block_benches in flow/common.tcl) and its spec rows
# (`spec/<table>:<id>`: bench, measure, check, limit, unit and corner sets).
# A tree of a commit (inputs::commit_tree): the files under cells/ benches/ flow/ spec/ tests/cases/
# that git holds at that commit, extracted once to build/commit_trees/<full hash>/ (`git archive`), so a
# report of a commit can be held against today's inputs.
# Nothing here is optional: a file that cannot be read or hashed, a missing sha1sum, tcllib sha1
# package or git, is an error, never an empty manifest.
namespace eval inputs {
    variable memo [dict create]
}
# SHA-1 of each file of FILES (absolute paths): dict path -> sha.  Memoized on path, size and mtime
# within one process; inputs::forget clears it (a test that edits a file within one second).
proc inputs::file_shas {files} {
    variable memo
    set out [dict create]; set todo {}
    foreach f $files {
        if {![file isfile $f] || ![file readable $f]} { error "input $f cannot be read" }
        set k [list [file size $f] [file mtime $f]]
        if {[dict exists $memo $f] && [lindex [dict get $memo $f] 0] eq $k} {
            dict set out $f [lindex [dict get $memo $f] 1]
        } else { lappend todo $f }
    }
    # sha1sum in batches (a command line has a length limit)
    while {[llength $todo]} {
        set batch [lrange $todo 0 199]; set todo [lrange $todo 200 end]
        if {[catch {exec sha1sum -- {*}$batch} txt]} { error "sha1sum failed: $txt" }
        set lines [split [string trim $txt] \n]
        if {[llength $lines] != [llength $batch]} { error "sha1sum gave [llength $lines] lines for [llength $batch] files" }
        foreach l $lines f $batch {
            if {![regexp {^\\?([0-9a-f]{40})  } $l -> s]} { error "sha1sum line does not parse: '$l'" }
            dict set out $f $s
            dict set memo $f [list [list [file size $f] [file mtime $f]] $s]
        }
    }
    return $out
}
proc inputs::forget {} { variable memo; variable scanmemo; set memo [dict create]; set scanmemo [dict create] }
# SHA-1 of a text's UTF-8 bytes, in this process (tcllib's sha1: the same digest as `sha1sum` of the
# text; a process per text cost about 5 ms, some 500 times a `make open`)
# (memoized on the text within one process: a block's manifest hashes the same texts again)
proc inputs::sha_text {text} {
    variable textmemo
    if {[info exists textmemo] && [dict exists $textmemo $text]} { return [dict get $textmemo $text] }
    if {[catch {package require sha1 2} err]} { error "tcllib's sha1 package cannot be loaded: $err" }
    set s [sha1::sha1 -hex [encoding convertto utf-8 $text]]
    if {![regexp {^[0-9a-f]{40}$} $s]} { error "sha1 of a text gave '$s'" }
    dict set textmemo $text $s
    return $s
}
proc inputs::slurp {f} { set fh [open $f]; fconfigure $fh -translation binary; set t [read $fh]; close $fh; return $t }
# Every file under the folder REL of ROOT (relative paths), but prose and bench tables.
proc inputs::folder_files {root rel} {
    set out {}
    set todo [list [file join $root $rel]]
    while {[llength $todo]} {
        set todo [lassign $todo d]
        foreach f [lsort [glob -nocomplain -directory $d * .*]] {
            set t [file tail $f]
            if {$t in {. ..}} continue
            if {[file isdirectory $f]} { lappend todo $f; continue }
            if {[string match *.md $t] || $t eq "benches.tsv"} continue
            lappend out [string range $f [string length $root/] end]
        }
    }
    return $out
}
# The code lines of an input: a line that is a comment is left out (Tcl, Ruby, Python and the
# tables: a first word #; SPICE: a first character *), so a file a comment names is not an input;
# in a script, a quoted text that runs no command (no `[` in it: a message, a line of a document)
# is left out too, so a file a message names is not an input.  A script names what it runs as a
# word of its code: `[file join $::ROOT flow pex.tcl]`, `source $::ROOT/flow/layout.tcl`.
proc inputs::code {rel text} {
    set script [expr {[file extension $rel] in {.tcl .rb .py}}]
    switch -- [file extension $rel] {
        .tcl - .rb - .py - .tsv - .txt { set re {^\s*#} }
        .spice - .inc - .sp - .cir - .lib { set re {^\s*\*} }
        default { return $text }
    }
    set out [join [lmap l [split $text \n] {expr {[regexp $re $l] ? [continue] : $l}}] \n]
    if {$script} { set out [regsub -all {"(?:[^"\\\[]|\\.)*"} $out {""}] }
    return $out
}
# The table of folders a bench reads beyond what its files name (another block's results or
# layouts): benches/reads.tsv, bench | reads (folder names under benches/ and cells/), or {} when
# the tree has no such table.
proc inputs::reads {root} {
    set f [file join $root benches reads.tsv]
    if {![file exists $f]} { return {} }
    set out [dict create]
    foreach r [read_table $f] {
        foreach k {bench reads} { if {![dict exists $r $k]} { error "$f:[dict get $r _line]: column '$k' missing (bench | reads)" } }
        dict set out [dict get $r bench] [dict get $r reads]
    }
    return $out
}
# The words of an input's code that name other inputs (bench_manifest): dirs (pairs top name of
# cells/ benches/ tests/cases/ folders), scripts (flow script names), tables (spec table names),
# extraction (names extraction_table), specall (reads every spec table).  The flow's shared
# scripts common.tcl, verdict.tcl and inputs.tcl name no table.
proc inputs::scan_text {rel text} {
    set w [dict create dirs {} scripts {} tables {} extraction 0 specall 0]
    foreach {- top name} [regexp -all -inline {\m(cells|benches|tests/cases)/([A-Za-z0-9_]+)} $text] { dict lappend w dirs $top $name }
    foreach {- name} [regexp -all -inline {\m([A-Za-z0-9_]+\.(?:tcl|rb|py))\M} $text] { dict lappend w scripts $name }
    if {$rel in {flow/common.tcl flow/verdict.tcl flow/inputs.tcl}} { return $w }
    foreach {- name} [regexp -all -inline {\mspec(?:/|\s+)([A-Za-z0-9_]+\.(?:txt|tsv))\M} $text] { dict lappend w tables $name }
    if {[regexp {\mextraction_table\M} $text]} { dict set w extraction 1 }
    if {[regexp {\m(spec_rows|spec_tables)\M} $text]} { dict set w specall 1 }
    return $w
}
# scan_text of the file REL of ROOT (its code lines, inputs::code), memoized on path, size and mtime
# within one process (the flow's scripts are read by every bench's manifest)
proc inputs::scan_file {root rel} {
    variable scanmemo
    set f [file join $root $rel]
    if {![file isfile $f] || ![file readable $f]} { error "input $f cannot be read" }
    set k [list [file size $f] [file mtime $f]]
    if {[info exists scanmemo] && [dict exists $scanmemo $f] && [lindex [dict get $scanmemo $f] 0] eq $k} {
        return [lindex [dict get $scanmemo $f] 1]
    }
    set w [scan_text $rel [code $rel [slurp $f]]]
    dict set scanmemo $f [list $k $w]
    return $w
}
# The manifest of a bench: dict path -> sha (see the header).  ROW: its row (load_benches).
proc inputs::bench_manifest {root bench row} {
    set table [file normalize [dict get $row _file]]
    set root [file normalize $root]
    if {[string first $root/ $table] != 0} { error "bench $bench: its table $table is not inside $root" }
    set trel [string range $table [string length $root/] end]
    set man [dict create]
    # the row (the fields that change a figure)
    set fields {}
    foreach k [lsort [dict keys $row]] {
        if {$k in {_file _line timeout_s slowest_s extraction}} continue
        append fields "$k=[dict get $row $k]\n"
    }
    dict set man $trel:$bench [sha_text $fields]
    set folders [list [file dirname $trel]]
    set rd [reads $root]
    if {[dict exists $rd $bench]} {
        foreach x [dict get $rd $bench] {
            foreach top {benches cells} { if {[file isdirectory [file join $root $top $x]]} { lappend folders $top/$x } }
        }
    }
    set flows [list flow/run_bench.tcl]
    set files {}
    set seen [dict create]
    # texts to scan: the row's source field first
    set scan [list [list row [dict get $row source]]]
    set specall 0
    while {[llength $folders] || [llength $flows] || [llength $scan]} {
        foreach d $folders {
            if {[dict exists $seen D:$d]} continue
            dict set seen D:$d 1
            foreach f [folder_files $root $d] { if {![dict exists $seen F:$f]} { dict set seen F:$f 1; lappend files $f; lappend scan [list $f {}] } }
        }
        set folders {}
        foreach f $flows {
            if {[dict exists $seen F:$f]} continue
            if {![file isfile [file join $root $f]]} { error "bench $bench: flow script $f named by its inputs does not exist" }
            dict set seen F:$f 1; lappend files $f; lappend scan [list $f {}]
        }
        set flows {}
        foreach s $scan {
            lassign $s rel text
            # a spec table is data: the words of its columns name no input
            if {[string match spec/* $rel]} continue
            set w [expr {$rel eq "row" ? [scan_text $rel $text] : [scan_file $root $rel]}]
            foreach {top name} [dict get $w dirs] {
                if {[file isdirectory [file join $root $top $name]]} { lappend folders $top/$name }
            }
            foreach name [dict get $w scripts] {
                if {[file isfile [file join $root flow $name]]} { lappend flows flow/$name }
            }
            foreach name [dict get $w tables] {
                if {$name ni {open.tsv items.txt} && [file isfile [file join $root spec $name]]} { lappend flows spec/$name }
            }
            if {[dict get $w extraction]} { lappend flows spec/extraction.txt }
            if {[dict get $w specall] && $specall == 0} { set specall 1 }
        }
        set scan {}
        if {$specall == 1} {
            set specall 2
            foreach f [lsort [glob -nocomplain -directory [file join $root spec] *.tsv]] {
                if {[file tail $f] ne "open.tsv"} { lappend flows spec/[file tail $f] }
            }
        }
    }
    set abs [lmap f $files {file join $root $f}]
    dict for {f s} [file_shas $abs] { dict set man [string range $f [string length $root/] end] $s }
    return $man
}
# The manifest's text (one "SHA PATH" line per input, sorted by path) and its hash.
proc inputs::text {man} {
    set t ""
    foreach p [lsort [dict keys $man]] { append t "[dict get $man $p] $p\n" }
    return $t
}
proc inputs::hash {man} { sha_text [text $man] }
proc inputs::parse {text what} {
    set man [dict create]; set n 0
    foreach l [split $text \n] {
        incr n
        if {[string trim $l] eq {}} continue
        if {![regexp {^([0-9a-f]{40}) (\S+)$} $l -> s p]} { error "$what:$n: not 'SHA PATH': '[string range $l 0 80]'" }
        dict set man $p $s
    }
    if {![dict size $man]} { error "$what: no input listed" }
    return $man
}
# What differs from OLD to NEW: a list of "PATH changed", "PATH added", "PATH removed"; the
# design's and the benches' inputs (spec rows, cells/, benches/, tests/cases/) before the flow's.
proc inputs::diff {old new} {
    set out {}; set flow {}
    foreach p [lsort -unique [concat [dict keys $old] [dict keys $new]]] {
        if {![dict exists $new $p]} { set e "$p removed" } elseif {![dict exists $old $p]} { set e "$p added" } elseif {[dict get $old $p] ne [dict get $new $p]} { set e "$p changed" } else continue
        if {[string match flow/* $p]} { lappend flow $e } else { lappend out $e }
    }
    concat $out $flow
}
# The first few of a diff as text.
proc inputs::diff_text {d {n 8}} {
    if {$d eq {}} { return "no input differs in the manifests (the recorded hash differs)" }
    set s [join [lrange $d 0 [expr {$n - 1}]] ", "]
    if {[llength $d] > $n} { append s ", and [expr {[llength $d] - $n}] more" }
    return $s
}
# Today's manifest of BENCH (BENCHES: load_benches), taken once a process: {1 manifest}, or {0 why}
# for a bench no table defines or inputs that cannot be hashed (the spec check and the sign-off
# report judge every result of a bench against it).
namespace eval inputs { variable today [dict create] }
proc inputs::today {benches bench} {
    variable today
    if {![dict exists $today $bench]} {
        if {![dict exists $benches $bench]} {
            dict set today $bench [list 0 "bench $bench is defined by no bench table: its inputs cannot be known"]
        } elseif {[catch {bench_manifest $::ROOT $bench [dict get $benches $bench]} m]} {
            dict set today $bench [list 0 "the inputs of $bench cannot be hashed: $m"]
        } else { dict set today $bench [list 1 $m] }
    }
    dict get $today $bench
}
# The manifest a result was made from: build/results/<bench>/<corner>.inputs beside it (written by
# flow/run_bench.tcl), or an error.
proc inputs::manifest_file {resf} { return "[file rootname $resf].inputs" }
proc inputs::result_manifest {resf} {
    set f [manifest_file $resf]
    if {![file exists $f]} { error "no manifest [file tail $f] beside the result" }
    parse [slurp $f] $f
}
# Is the result D (read_result) of BENCH at its file RESF made from today's inputs, on a commit?
# NOW: today's manifest of the bench.  Returns "" or the cause (a text naming the changed input).
# A result is made from today's inputs when its `_inputs` equals the hash of NOW; it names a commit
# when its `_commit` is a commit git finds at ROOT (not `-dirty`, not `none`).
proc inputs::result_problem {root d resf now} {
    if {![dict exists $d _commit]} { return "the result names no commit (no _commit line)" }
    set c [dict get $d _commit]
    if {$c eq "none"} { return "the result was made in a tree that is no git checkout (_commit none)" }
    if {[string match *-dirty $c]} { return "the result was made in a tree with changes not committed (_commit $c): commit, then run it again" }
    if {![commit_known $root $c]} { return "the result names commit $c, which git does not find" }
    if {![dict exists $d _inputs]} { return "the result records no input hash (no _inputs line): run it again" }
    if {[dict get $d _inputs] eq [hash $now]} { return "" }
    if {[catch {result_manifest $resf} old]} { return "made from other inputs than today's ($old): run it again" }
    return "made from other inputs than today's, changed since the run: [diff_text [diff $old $now]]: run it again"
}
# The tree of commit C of the repository at ROOT (the files of cells/ benches/ flow/ spec/
# tests/cases/), extracted once under build/commit_trees/<full hash>/; returns its folder.
proc inputs::commit_tree {root c} {
    if {[catch {exec git -C $root rev-parse --verify -q "$c^{commit}"} full]} { error "git finds no commit $c" }
    if {[catch {exec git -C $root rev-parse --show-toplevel} top]} { error "no git checkout at $root: $top" }
    set dir [file join $root build commit_trees $full]
    if {[file exists [file join $dir .complete]]} { return $dir }
    set tmp $dir.[pid]
    file delete -force $tmp
    file mkdir $tmp
    set paths {}
    foreach p {cells benches flow spec tests/cases} {
        if {![catch {exec git -C $top cat-file -e "$full:$p" 2>@1}]} { lappend paths $p }
    }
    if {$paths eq {}} { file delete -force $tmp; error "commit $c holds none of cells/ benches/ flow/ spec/ tests/cases/" }
    if {[catch {exec git -C $top archive --format=tar $full -- {*}$paths | tar -x -C $tmp} err]} { file delete -force $tmp; error "git archive of $c failed: $err" }
    close [open [file join $tmp .complete] w]
    if {[catch {file rename $tmp $dir}]} { file delete -force $tmp }
    if {![file exists [file join $dir .complete]]} { error "the tree of $c could not be extracted to $dir" }
    return $dir
}
# The manifest of a block at ROOT: the union of its benches' inputs and its spec rows.  SPEC (dict
# id -> row) and BENCHES (load_benches) when the caller has them; else read from ROOT (this tree
# honours the tables the environment names, as the flow's self-tests set them; another root, a
# commit's tree, is read as it is).  A bench that a row names and no table defines is an entry
# `bench:NAME` of its own (its inputs cannot be known: the spec check fails its rows).
proc inputs::block_manifest {root block {spec {}} {benches {}}} {
    set r [expr {[file normalize $root] eq [file normalize $::ROOT] ? {} : $root}]
    if {$spec eq {}} { set spec [spec_rows $r] }
    if {$benches eq {}} { set benches [load_benches $r] }
    set man [dict create]
    set known [dict create]; set undefined {}
    dict for {id row} $spec {
        if {[dict get $row block] ne $block} continue
        if {[dict exists $benches [dict get $row bench]]} { dict set known $id $row } else { lappend undefined [dict get $row bench] }
    }
    foreach b [lsort -unique $undefined] { dict set man bench:$b [sha_text "undefined\n"] }
    foreach b [dict keys [block_benches $known $benches $block $root]] {
        set man [dict merge $man [bench_manifest $root $b [dict get $benches $b]]]
    }
    dict for {id row} $spec {
        if {[dict get $row block] ne $block} continue
        set t [file tail [dict get $row _file]]
        set fields {}
        foreach k {bench measure check limit unit ci_limit ci_corners signoff_corners} {
            append fields "$k=[expr {[dict exists $row $k] ? [dict get $row $k] : {-}}]\n"
        }
        dict set man spec/$t:$id [sha_text $fields]
    }
    return $man
}
