#!/usr/bin/env tclsh
# The flow's conditions are the spec's and the brief's (no simulation):
#   1 corners   every named corner resolves to the library section, supply and temperature it claims
#               (on a 1.8 V and a 0.9 V bench, the _mm sections too), each section exists in the kit's
#               library, and the process names say what the devices measure (tests/cases/conditions/
#               idsat_27.tsv, from the device bench) in both directions
#   2 supplies  each bench's nominal supply is its folder's (spec/supplies.txt), which is the brief's
#   3 brief     each brief figure's load, process, supply and temperature (spec/conditions.txt, the
#               brief's words) is what its row's corner sets and its bench's load segments apply
#   4 frozen    the frozen table (spec/frozen.txt) against its committed history (git): no row
#               removed, every change of a recorded field (check, limit, brief, bench, measure, corner
#               sets) with a new written reason; a limit never changes: each row's check and limit,
#               in spec/ and in the frozen table, are the first ones the row was frozen with
#   5 extraction the settings flow/pex.tcl runs Magic with are spec/extraction.txt's, which are the
#               hand analysis's (doc/hand_analysis.md#extraction); every post-layout row names its
#               extraction and runs only at the pairs of process corner and RC corner the table lists;
#               every bench's column extraction is the RC corner of the extraction its source makes
#               or reads (`-` for none), and a row's condition that names one names its bench's
#   6 Cpar      the Cpar written beside the pump sizes (cells/cp4/cp4_sizes.spice) is what the
#               committed parasitic table gives (which bench cp4_cpar_check holds, in CI, to what CI
#               extracts), and that check is a row of the spec
#   7 hang guards every bench's timeout_s, and the inner Magic/KLayout guards, at least 5 x the slowest
#               run measured with every core busy (slowest_s in benches/*/benches.tsv)
#   8 mutations each mutation of a condition, applied to a scratch copy, turns this test red there;
#               flow/freeze_spec.tcl -revise refuses a changed check, limit or brief figure and records
#               a reasoned change of corner sets (skipped with -nomut, as the scratch runs themselves are)
#   tclsh tests/test_conditions.tcl ?-root DIR? ?-history REPO? ?-nomut?
#   -root: the tree whose files are held (default this checkout); -history: the git repository whose
#   commits of spec/frozen.txt are the history (default: the root's, else this checkout's).
# Closes with "N passed, N failed"; exit 1 on any failure.
set here [file normalize [file join [file dirname [info script]] ..]]
set root $here; set history {}; set mut 1
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    switch -- $k {
        -root    { set root [file normalize [lindex $argv [incr i]]] }
        -history { set history [file normalize [lindex $argv [incr i]]] }
        -nomut   { set mut 0 }
        default  { puts "ERROR: unknown option $k (use -root DIR -history REPO -nomut)"; exit 2 }
    }
}
source [file join $here tests lib.tcl]
if {[catch {source [file join $root flow common.tcl]} err]} { puts "FAIL flow/common.tcl: $err"; puts "0 passed, 1 failed"; exit 1 }
# a table that cannot be read is a FAIL line, not a traceback
proc table {f} {
    if {[catch {read_table $f} rows]} { check "[file tail $f] readable" 0 $rows; return {} }
    return $rows
}
proc norm {s} { regsub -all {\s+} [string trim $s] " " }
set fh [open [file join $root tests fixtures brief.txt]]; set brief [norm [read $fh]]; close $fh
proc inbrief {q} { expr {[string first [norm $q] $::brief] >= 0} }
proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol * max(1.0, abs($b))} }

# ---- 1. corners ---------------------------------------------------------------------------------
# what the decks receive ({{LIB}} {{VDD}} {{TEMP}}): corner, bench supply -> section, supply, temp
foreach {corner vnom sec vdd temp} {
    tt_nom_27     1.8 tt    1.8  27
    ss_min_125    1.8 ss    1.62 125
    ff_max_m40    1.8 ff    1.98 -40
    fnsp_nom_27   1.8 sf    1.8  27
    snfp_max_125  1.8 fs    1.98 125
    tt_nom_27     0.9 tt    0.9  27
    ss_min_125    0.9 ss    0.81 125
    ff_max_m40    0.9 ff    0.99 -40
    tt_mm_nom_27  0.9 tt_mm 0.9  27
    ss_mm_nom_27  0.9 ss_mm 0.9  27
    ff_mm_min_m40 0.9 ff_mm 0.81 -40
    fnsp_mm_nom_27 1.8 sf_mm 1.8 27
    snfp_mm_nom_27 1.8 fs_mm 1.8 27
} {
    set what "$corner on a $vnom V bench"
    if {[catch {
        set c [corners::parse $corner]
        set v [corners::supply $corner $vnom]
        set m [deck_subst $corner $c short $v /tmp]
    } err]} { check "corner $what" 0 $err; continue }
    set lib [dict get $m "{{LIB}}"]
    set ok [expr {[regexp {^\.lib "[^"]+" (\S+)$} $lib -> got] && $got eq $sec}]
    check "corner $what: section $sec" $ok "the deck gets '$lib', not section $sec"
    set gv [dict get $m "{{VDD}}"]; set gt [dict get $m "{{TEMP}}"]
    check "corner $what: supply $vdd V" [near $gv $vdd] "the deck gets VDD $gv V, not $vdd V"
    check "corner $what: $temp C" [expr {$gt == $temp}] "the deck gets .temp $gt, not $temp"
}
# the sign-off set is every process x supply x temperature, and every named set parses
set full [corners::set_of full]
set want {}
foreach p {tt ss ff fnsp snfp} { foreach s {min nom max} { foreach t {m40 27 125} { lappend want ${p}_${s}_${t} } } }
check "full set: 45 corners" [expr {[lsort $full] eq [lsort $want]}] "full = [llength $full] corners: $full"
foreach s [array names corners::sets] {
    set bad [lmap c $corners::sets($s) { if {$c eq "-" || ![catch {corners::parse $c}]} continue; set c }]
    check "corner set $s parses" [expr {$bad eq {}}] "unknown corners $bad"
}
# each section exists in the kit's combined library
set libfile [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}] sky130A libs.tech combined sky130.lib.spice]
if {[catch {open $libfile} fh]} {
    check "kit library" 0 "cannot read $libfile: $fh"
} else {
    set ltxt [read $fh]; close $fh
    dict for {p sec} $corners::process {
        check "section $sec of $p in the kit" [regexp -line "^\\.lib\\s+$sec\\s*\$" $ltxt] "no .lib $sec in $libfile"
    }
}
# the names say what the devices measure: <n><p> letters f/s/t against tt's Idsat, both devices
set ids [dict create]
foreach r [table [file join $root tests cases conditions idsat_27.tsv]] { dict set ids [dict get $r section] $r }
set letters {tt {t t} ss {s s} ff {f f} fnsp {f s} snfp {s f}}
dict for {p nl} $letters {
    if {![dict exists $corners::process $p]} { check "process $p" 0 "no process $p in flow/corners.tcl"; continue }
    set sec [dict get $corners::process $p]
    if {![dict exists $ids $sec] || ![dict exists $ids tt]} { check "process $p measured" 0 "no Idsat of section '$sec' or tt in idsat_27.tsv"; continue }
    foreach dev {n p} l $nl {
        set x [dict get $ids $sec idsat_${dev}_uA]; set t [dict get $ids tt idsat_${dev}_uA]
        set ok [switch -- $l { f { expr {$x > 1.02*$t} } s { expr {$x < 0.98*$t} } t { expr {$sec eq "tt"} } }]
        set word [dict get {f fast s slow t typical} $l]
        check "process $p: ${dev}fet $word" $ok "$p loads section $sec: ${dev}fet Idsat $x uA against tt $t uA is not $word"
    }
    # the mismatch variant is the same section with local mismatch
    if {[dict exists $corners::process ${p}_mm]} {
        check "process ${p}_mm" [expr {[dict get $corners::process ${p}_mm] eq "${sec}_mm"}] \
            "${p}_mm loads [dict get $corners::process ${p}_mm], not ${sec}_mm"
    } else { check "process ${p}_mm" 0 "no process ${p}_mm" }
}

# ---- 2. supplies --------------------------------------------------------------------------------
set sup [dict create]
foreach r [table [file join $root spec supplies.txt]] {
    set f [dict get $r folder]; set v [dict get $r vnom]; set q [dict get $r brief]
    dict set sup $f $v
    check "supply of $f: brief" [expr {[inbrief $q] && [regexp "(^|\\s)[string map {. \\.} $v] V\\y" $q]}] \
        "'$q' is not the brief's words naming $v V"
}
if {[catch {load_benches} benches]} { check "bench tables" 0 $benches; set benches {} }
dict for {b r} $benches {
    set f [file tail [file dirname [dict get $r _file]]]
    set v [dict get $r vnom]
    if {![dict exists $sup $f]} { check "bench $b supply" 0 "folder $f has no line in spec/supplies.txt"; continue }
    if {$v eq "-"} continue
    check "bench $b supply" [expr {[string is double -strict $v] && [near $v [dict get $sup $f]]}] \
        "vnom $v V, not its folder's [dict get $sup $f] V (spec/supplies.txt)"
}

# ---- 3. brief figures' conditions ---------------------------------------------------------------
if {[catch {spec_rows $root} spec]} { check "spec tables" 0 $spec; set spec {} }
# the load segments a deck defines: {name load_uA} from its .control (set segs, let loads[i]) and the
# current its Iload pwl holds at each segment's end (let tends[i]); one list per include file
proc segments {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    if {![regexp {set segs = \(([^)]*)\)} $t -> names]} { return {} }
    set names [lmap n $names { string trim $n \" }]
    set out {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        set l [expr {[regexp "let loads\\\[$i\\\]=(\\S+)" $t -> x] ? $x : "?"}]
        set e [expr {[regexp "let tends\\\[$i\\\]=(\\S+)" $t -> x] ? $x : "?"}]
        set pw [expr {[regexp -line {^Iload\s+\S+\s+\S+\s+pwl\s+(.*)$} $t -> x] ? [pwl_at $x $e] : "?"}]
        lappend out [list [lindex $names $i] $l $pw]
    }
    return $out
}
# value (uA) of an ngspice pwl list "t0 v0 t1 v1 ..." (suffixes u) just before time t (s)
proc pwl_at {pl t} {
    if {![string is double -strict $t]} { return "?" }
    set pts [lmap x $pl { expr {[string match *u $x] ? [string range $x 0 end-1]*1e-6 : $x} }]
    set t [expr {$t - 1e-12}]; set v "?"
    foreach {t0 v0} $pts {
        if {$t0 <= $t} { set v [expr {$v0*1e6}] }
    }
    return $v
}
set extreme [lmap c $full { if {[regexp {_(min|max)_|_(m40|125)$} $c]} { set c } else continue }]
foreach r [table [file join $root spec conditions.txt]] {
    set id [dict get $r id]
    set q [dict get $r brief]
    check "$id: brief's words" [inbrief $q] "'$q' is not in the brief"
    if {![dict exists $spec $id]} { check "$id: spec row" 0 "no spec row $id"; continue }
    set s [dict get $spec $id]
    set b [dict get $s bench]
    if {![dict exists $benches $b]} { check "$id: bench" 0 "bench $b unknown"; continue }
    set vnom [dict get $benches $b vnom]
    set load [dict get $r load_uA]; set proc_ [dict get $r process]
    set sv [dict get $r supply_V]; set tc [dict get $r temp_C]
    # the table's condition is the brief's
    if {$load ne "-"} { check "$id: load in the brief" [regexp "\\y$load uA\\y" $q] "'$q' does not say $load uA" }
    if {$proc_ ne "every"} { check "$id: process in the brief" [regexp "\\y[regsub {_mm$} $proc_ {}]\\y" $q] "'$q' does not say [regsub {_mm$} $proc_ {}]" }
    if {[string is double -strict $sv]} { check "$id: supply in the brief" [regexp "(^|\\s)[string map {. \\.} $sv] V\\y" $q] "'$q' does not say $sv V" }
    if {[string is double -strict $tc] && $tc != 27} { check "$id: temperature in the brief" [regexp "\\y$tc C\\y" $q] "'$q' does not say $tc C" }
    # the row's corner sets apply it
    foreach k {ci_corners signoff_corners} {
        if {[catch {corners::set_of [dict get $s $k]} cl]} { check "$id: $k" 0 $cl; continue }
        if {$proc_ eq "every"} {
            if {$k eq "signoff_corners"} {
                check "$id: sign-off at every corner" [expr {[lsort $cl] eq [lsort $full]}] "$k [dict get $s $k] is not the 45 corners"
            } else {
                set ext [lmap c $cl { if {$c in $extreme} { set c } else continue }]
                check "$id: CI at tt and two extremes" [expr {"tt_nom_27" in $cl && [llength $ext] >= 2}] "$k [dict get $s $k] = $cl"
            }
            continue
        }
        set want [expr {$sv eq "nom" ? $vnom : $sv}]
        set bad {}
        foreach c $cl {
            set d [corners::parse $c]
            set p [lindex [regexp -inline {^(.*)_(min|nom|max)_} $c] 1]
            set v [corners::supply $c $vnom]
            if {$p ne $proc_ || ![near $v $want 1e-3] || [dict get $d temp] != $tc} { lappend bad "$c ($p, $v V, [dict get $d temp] C)" }
        }
        check "$id: $k apply $proc_ $want V $tc C" [expr {$cl ne {} && $bad eq {}}] "$k [dict get $s $k] gives [join $bad {, }]"
    }
    # the measure names the load, and the bench applies that load under that name
    if {$load ne "-"} {
        set m [dict get $s measure]
        check "$id: measure at $load uA" [regexp "_${load}u\$" $m] "measure $m does not name the ${load} uA load"
        set src [dict get $benches $b source]
        set deck [expr {[regexp {\-deck\s+(\S+)} $src -> x] ? $x : ([dict get $benches $b kind] eq "spice" ? [lindex $src 0] : "")}]
        set seen 0
        if {$deck ne ""} {
            foreach form {short full} {
                set inc [file join $root [file rootname $deck]_$form.inc]
                if {![file exists $inc]} continue
                foreach sg [segments $inc] {
                    lassign $sg n l pw
                    if {$n ne "${load}u"} continue
                    incr seen
                    check "$id: $b ($form) segment $n applies $load uA" [expr {[string is double -strict $l] && $l == $load && [string is double -strict $pw] && abs($pw - $load) < 1e-6}] \
                        "[file tail $inc]: segment $n has loads $l uA, Iload $pw uA at its end"
                }
            }
        } elseif {[dict get $benches $b kind] eq "tcl"} {
            set sf [file join $root [lindex $src 0]]
            set fh [open $sf]; set t [read $fh]; close $fh
            foreach {- v} [regexp -all -inline "IL$load vout$load 0 (?:PWL\\(0 )?(\\S+?)u\\M" $t] {
                incr seen
                check "$id: $b load IL$load applies $load uA" [expr {[string is double -strict $v] && $v == $load}] "IL$load starts at $v uA"
            }
        }
        check "$id: $b defines the $load uA load" [expr {$seen > 0}] "no load segment or instance for $load uA in bench $b"
    }
}

# ---- 4. the frozen table against its history ----------------------------------------------------
set FCOLS {check limit brief bench measure ci_corners signoff_corners}
if {$history eq {}} {
    set history [expr {![catch {exec git -C $root rev-parse --show-toplevel} top] && [file normalize $top] eq $root ? $root : $here}]
}
set ffile [file join $root spec frozen.txt]
# a clone without history (git clone --depth N) shows its oldest commit as adding every file: the
# walk would see one version and pass with nothing to compare, so a shallow clone fails here
if {![catch {exec git -C $history rev-parse --is-shallow-repository} sh] && [string trim $sh] eq "true"} {
    check "frozen history" 0 "$history is a shallow clone: the history of spec/frozen.txt cannot be held (clone it whole, or run `git fetch --unshallow` in it)"
    set hs {}
} elseif {[catch {exec git -C $history log --format=%H --reverse -- spec/frozen.txt} hs] || $hs eq {}} {
    check "frozen history" 0 "no committed history of spec/frozen.txt in $history (git): [string range $hs 0 200]"
    set hs {}
}
set vers {}
set tmpd [file join $::BUILD conditions_hist]; file mkdir $tmpd
foreach h $hs {
    set tf [file join $tmpd $h.txt]
    if {![file exists $tf]} {
        if {[catch {exec git -C $history show $h:spec/frozen.txt > $tf} err]} { check "frozen at $h" 0 $err; continue }
    }
    if {[catch {read_table $tf} rows]} { check "frozen at [string range $h 0 9]" 0 $rows; continue }
    set d [dict create]; foreach r $rows { dict set d [dict get $r id] $r }
    lappend vers [list [string range $h 0 9] $d]
}
set cur [dict create]
foreach r [table $ffile] { dict set cur [dict get $r id] $r }
set specrows [dict create]
if {[catch {spec_rows $root} specrows]} { check "spec tables readable" 0 $specrows; set specrows [dict create] }
lappend vers [list "working tree" $cur]
set ever {}
foreach v $vers { lappend ever {*}[dict keys [lindex $v 1]] }
foreach id [lsort -unique $ever] {
    if {![dict exists $cur $id]} { check "frozen $id kept" 0 "row $id of the committed frozen table is gone"; continue }
    set rcur [dict get $cur $id]
    set seq [lmap v $vers { if {[dict exists [lindex $v 1] $id]} { list [lindex $v 0] [dict get [lindex $v 1] $id] } else continue }]
    set errs {}
    for {set j 1} {$j < [llength $seq]} {incr j} {
        lassign [lindex $seq $j-1] h0 r0; lassign [lindex $seq $j] h1 r1
        foreach k $FCOLS {
            if {$k in {check limit brief}} continue
            if {![dict exists $r0 $k] || ![dict exists $r1 $k]} continue
            set a [dict get $r0 $k]; set b [dict get $r1 $k]
            if {$a eq $b} continue
            # a change needs a written reason now, other than the one the row had before it
            set rn [dict get $rcur reason]; set rb [dict get $r0 reason]
            if {$rn eq "-" || $rn eq $rb} { lappend errs "$k '$a' -> '$b' at $h1 without a new reason (before: '$rb', now: '$rn')" }
        }
    }
    # a limit never changes: the check, limit and brief figure, in the frozen table and in spec/, are
    # the ones the row was first frozen with (a value the history moved and moved back is held by the
    # last versions only; a number is compared as a number: 0.01 is 0.010)
    set r1st [lindex $seq 0 1]; set h1st [lindex $seq 0 0]
    set srow [expr {[dict exists $specrows $id] ? [dict get $specrows $id] : {}}]
    foreach k {check limit brief} {
        if {![dict exists $r1st $k]} continue
        set first [dict get $r1st $k]
        foreach {where row} [list "spec/frozen.txt" $rcur "spec/" $srow] {
            if {$row eq {} || ![dict exists $row $k]} continue
            set now [dict get $row $k]
            set same [expr {[string is double -strict $first] && [string is double -strict $now] ? $first == $now : $first eq $now}]
            if {!$same} { lappend errs "$k '$first' (first frozen, $h1st) is '$now' in $where: a limit never changes" }
        }
    }
    check "frozen $id history" [expr {$errs eq {}}] [join $errs {; }]
}
# (a brief row's limit against the number the brief writes, which it equals: tests/test_spec.tcl)

# ---- 5. extraction ------------------------------------------------------------------------------
if {[catch {extraction_table $root} xt]} { check "spec/extraction.txt" 0 $xt; set xt {} }
set fh [open [file join $root doc hand_analysis.md]]; set ha [read $fh]; close $fh
set hsec [expr {[regexp {<a id="extraction"></a>(.*?)(<a id=|$)} $ha -> x] ? $x : ""}]
check "hand analysis states the extraction" [expr {$hsec ne ""}] "doc/hand_analysis.md has no section <a id=\"extraction\">"
proc hrow {name} {
    if {[regexp -line "^\\|\\s*$name\\s*\\|\\s*(\[^|\]*?)\\s*\\|" $::hsec -> v]} { return $v }
    return "(not stated)"
}
set hrc [hrow {RC corner}]
check "hand analysis: RC corners" [expr {[dict keys $xt] eq [list $hrc]}] "spec/extraction.txt has [dict keys $xt], the hand analysis states '$hrc'"
dict for {rc x} $xt {
    set onoff {on extracted off {not extracted}}
    foreach {name col want} [list {C threshold} cthresh_ff "[dict get $x cthresh_ff] fF" \
            {coupling C} coupling_c [dict get $onoff [dict get $x coupling_c]] \
            {DNW-to-substrate C} dnw_substrate_c [dict get $onoff [dict get $x dnw_substrate_c]] \
            resistance resistance [dict get $onoff [dict get $x resistance]]] {
        set got [hrow $name]
        check "extraction $rc $col as the hand analysis states" [expr {$got eq $want}] "spec/extraction.txt gives '$want', doc/hand_analysis.md#extraction states '$got'"
    }
    # what flow/pex.tcl runs Magic with
    if {[catch {exec tclsh [file join $root flow pex.tcl] cp4 cp4 -rc $rc -script 1 2>@1} scr]} {
        check "pex.tcl -rc $rc" 0 $scr; continue
    }
    set cth [expr {[regexp -line {^\s*ext2spice cthresh (\S+)\s*$} $scr -> v] ? $v : "none"}]
    check "pex.tcl cthresh = $rc's" [expr {[string is double -strict $cth] && [near $cth [dict get $x cthresh_ff]]}] "Magic runs with cthresh $cth, the table says [dict get $x cthresh_ff]"
    foreach {w col} {coupling coupling_c capacitance dnw_substrate_c} {
        set got [expr {[regexp -line "^\\s*extract (do|no) $w\\s*\$" $scr -> v] ? $v : "none"}]
        set want [expr {[dict get $x $col] eq "on" ? "do" : "no"}]
        check "pex.tcl extract $w = $rc's" [expr {$got eq $want}] "Magic runs 'extract $got $w', the table says $col [dict get $x $col]"
    }
    check "pex.tcl extracts no R for $rc" [expr {[dict get $x resistance] eq "off" && ![regexp {extresist} $scr]}] "resistance [dict get $x resistance]"
}
# every post-layout row (its bench simulates or checks an extraction) names its extraction and runs at
# the table's pairs only
dict for {id r} $spec {
    set b [dict get $r bench]
    if {![string match *pex* $b]} continue
    if {![regexp {\yextraction (\w+)} [dict get $r condition] -> rc]} { check "$id names its extraction" 0 "condition '[dict get $r condition]' names no 'extraction <rc>'"; continue }
    if {![dict exists $xt $rc]} { check "$id extraction $rc" 0 "extraction '$rc' is not in spec/extraction.txt"; continue }
    set procs [dict get $xt $rc processes]
    foreach k {ci_corners signoff_corners} {
        if {[catch {corners::set_of [dict get $r $k]} cl]} { check "$id $k" 0 $cl; continue }
        set bad [lmap c $cl { if {$c eq "-" || [lindex [split $c _] 0] in $procs} continue; set c }]
        check "$id $k: pairs of $rc" [expr {$bad eq {}}] "corners $bad are not signed off with extraction $rc (processes: $procs)"
    }
}
# every extraction step runs a known RC corner
dict for {b br} $benches {
    set src [dict get $br source]
    if {![string match "flow/pex.tcl *" $src]} continue
    set rc [expr {[regexp {\-rc\s+(\S+)} $src -> x] ? $x : "typ"}]
    check "bench $b extraction $rc" [dict exists $xt $rc] "runs extraction '$rc', not in spec/extraction.txt"
}
# every bench's column extraction (benches/*/benches.tsv, read by `rows BLOCK extracted` of
# spec/items.txt) is what its source does: the RC corner of the extraction its run makes (flow/pex.tcl
# BLOCK CELL ?-rc RC?, pex.tcl's default without -rc; or a script that calls flow/pex.tcl) or reads
# (an extracted netlist build/pex/BLOCK/CELL_pex.spice: the RC corner of the bench that makes it; or
# the result of a bench that reads one), `-` for a bench that does neither.  What a script reads,
# and on which words of the bench's source, is the table below, each entry found in the script's
# code; a script a bench runs whose code names an extraction (pex) and that the table does not
# hold fails, so a new post-layout script is not left unclassified.
#   script | the words of the source that select it (- : every run) | makes CELL, reads CELL (a
#   netlist BLOCK/CELL) or result BENCH
set xread {
    benches/cp4_layout/pex_load.tcl   -           reads  cp4/cp4
    benches/cp4_layout/pex_stress.tcl -           reads  cp4/cp4
    benches/cp4_layout/ring_lay.tcl   -           reads  cp4/ringosc
    flow/cpar_feedback.tcl            -           reads  cp4/cp4
    flow/eq1_check.tcl                {-view lay} result cp4_pex_load
    benches/sram/sramtest.tcl         {-net tile} reads  tile/sram8x8
    benches/sram/sramtest.tcl         {-net pex}  reads  sram8x8/sram8x8_array
    benches/sram/sram_phys.tcl        lvs         makes  sram8x8/sram8x8_array
}
# the code lines of a file (a comment names no input): not '#' (Tcl) or '*' (SPICE) first
proc code_of {f} {
    if {![file isfile $f]} { return "" }
    set fh [open $f]; set t [read $fh]; close $fh
    join [lmap l [split $t \n] {expr {[regexp {^\s*[#*]} $l] ? [continue] : $l}}] \n
}
# do the words SEQ stand in this order, one after the other, in the list WORDS?
proc words_hold {words seq} {
    set n [llength $seq]
    for {set i 0} {$i + $n <= [llength $words]} {incr i} { if {[lrange $words $i [expr {$i + $n - 1}]] eq $seq} { return 1 } }
    return 0
}
set pexcode [code_of [file join $root flow pex.tcl]]
set pexdef [expr {[regexp {dict get \$opts -rc\] : "(\w+)"} $pexcode -> x] ? $x : ""}]
check "flow/pex.tcl's default RC corner is one of spec/extraction.txt" [dict exists $xt $pexdef] "default '$pexdef' (read from its code), corners [dict keys $xt]"
# the RC corner of a call of flow/pex.tcl given as its words
proc pex_rc {words} { expr {[set i [lsearch -exact $words -rc]] >= 0 ? [lindex $words $i+1] : $::pexdef} }
# each entry of the table found in its script
foreach {s when kind what} $xread {
    set code [code_of [file join $root $s]]
    if {$code eq ""} { check "extraction table: $s" 0 "no script $s (or no code in it)"; continue }
    lassign [split $what /] xb xc
    set re [dict get {reads {pex[ /]+@B[ /]+@C_pex\.spice} makes {pex\.tcl[ ]+@B[ ]+@C\y} result {\y@B\y}} $kind]
    set re [string map [list @B [expr {$kind eq "result" ? $what : $xb}] @C $xc] $re]
    set ok [regexp $re $code]
    foreach w [expr {$when eq "-" ? {} : $when}] { if {[string first $w $code] < 0} { set ok 0 } }
    check "extraction table: $s $kind $what[expr {$when eq {-} ? {} : " on '$when'"}] is in its code" $ok "no /$re/ (or a word of '$when') in the code of $s"
}
# what each bench's run does with an extraction: a list of {makes NETLIST RC}, {reads NETLIST}, {result BENCH}
set does [dict create]
set scripts [dict create]
dict for {b br} $benches {
    set src [dict get $br source]
    set scr [lindex $src 0]
    dict lappend scripts $scr $b
    set acts {}
    if {$scr eq "flow/pex.tcl"} { lappend acts [list makes [lindex $src 1]/[lindex $src 2] [pex_rc $src]] }
    foreach w $src { if {[regexp {^build/pex/([^/]+)/(.+)_pex\.spice$} $w -> xb xc]} { lappend acts [list reads $xb/$xc] } }
    foreach {s when kind what} $xread {
        if {$s ne $scr || ($when ne "-" && ![words_hold $src $when])} continue
        if {$kind eq "makes"} {
            # the RC corner of the script's own call of flow/pex.tcl
            lassign [split $what /] xb xc
            set call [lindex [regexp -inline -line "pex\\.tcl\[ \]+$xb\[ \]+$xc\\y.*\$" [code_of [file join $root $s]]] 0]
            lappend acts [list makes $what [pex_rc [regexp -all -inline {\S+} $call]]]
        } else { lappend acts [list $kind $what] }
    }
    dict set does $b $acts
}
# a script whose code names an extraction is pex.tcl itself or in the table
set known [list flow/pex.tcl]
foreach {s - - -} $xread { lappend known $s }
dict for {scr bs} $scripts {
    if {$scr in $known || ![regexp -nocase {pex} [code_of [file join $root $scr]]]} continue
    check "extraction: $scr (benches [join $bs {, }]) is classified" 0 "its code names an extraction (pex): say in tests/test_conditions.tcl's table what it reads, on which words of its source"
}
# the RC corner a bench's run is on: "" for none; an error for a netlist no bench makes or two corners
proc run_rc {b {depth 0}} {
    if {$depth > 10} { error "results read in a loop from $b" }
    set rcs {}
    foreach act [dict get $::does $b] {
        lassign $act kind what rc
        switch -- $kind {
            makes { lappend rcs $rc }
            reads {
                set mk [lmap {b2 as} $::does {expr {[lsearch -index 1 [lsearch -all -inline -index 0 $as makes] $what] >= 0 ? $b2 : [continue]}}]
                if {$mk eq {}} { error "it reads build/pex/$what\_pex.spice, which no bench makes" }
                foreach b2 $mk { lappend rcs [run_rc $b2 [expr {$depth + 1}]] }
            }
            result {
                if {![dict exists $::does $what]} { error "it reads the result of $what, which is no bench" }
                lappend rcs [run_rc $what [expr {$depth + 1}]]
            }
        }
    }
    set rcs [lsort -unique [lsearch -all -inline -not -exact $rcs ""]]
    if {[llength $rcs] > 1} { error "its run is on extractions of [join $rcs { and }]" }
    return [lindex $rcs 0]
}
dict for {b br} $benches {
    if {![dict exists $br extraction]} { check "bench $b extraction" 0 "[dict get $br _file]: no column extraction (the RC corner of spec/extraction.txt its run makes or reads an extraction at, or -)"; continue }
    set x [dict get $br extraction]
    if {[catch {run_rc $b} want]} { check "bench $b extraction" 0 $want; continue }
    set want [expr {$want eq "" ? "-" : $want}]
    check "bench $b extraction $x is its source's ($want)" [expr {$x eq $want && ($x eq "-" || [dict exists $xt $x])}] \
        "[dict get $br _file]:[dict get $br _line]: column extraction '$x', its source [expr {$want eq {-} ? {reads no extraction (-)} : "runs on extraction $want"}]"
}
# a row whose condition names its extraction names its bench's
dict for {id r} $spec {
    if {![regexp {\yextraction (\w+)} [dict get $r condition] -> rc] || ![dict exists $benches [dict get $r bench]]} continue
    set x [expr {[dict exists $benches [dict get $r bench] extraction] ? [dict get $benches [dict get $r bench] extraction] : "(none)"}]
    check "$id: condition's extraction $rc is its bench's" [expr {$x eq $rc}] "condition '[dict get $r condition]', bench [dict get $r bench] has extraction '$x'"
}

# ---- 6. the Cpar beside the pump sizes ----------------------------------------------------------
if {[catch {
    source [file join $root flow pump_eq.tcl]
    peq::load [file join $root cells cp4 cp4_cpar.tsv]
    set sz [peq::sizes [file join $root cells cp4 cp4_sizes.spice]]
    set fh [open [file join $root cells cp4 cp4_sizes.spice]]; set st [read $fh]; close $fh
} err]} {
    check "pump sizes and parasitic table" 0 $err
} else {
    if {![regexp -line {Cpar stage 1-(\d+) sch (\S+) fF, lay (\S+) fF} $st -> n sch lay]} {
        check "Cpar beside the sizes" 0 "cells/cp4/cp4_sizes.spice states no 'Cpar stage 1-N sch ... fF, lay ... fF'"
    } else {
        foreach view {sch lay} vals [list [split $sch /] [split $lay /]] {
            for {set k 1} {$k <= $n} {incr k} {
                set want [expr {[peq::cpar $view $k [dict get $sz cp_wn] [dict get $sz cp_wp]]*1e15}]
                set got [lindex $vals $k-1]
                # the header rounds to 0.1 fF
                check "Cpar $view stage $k beside the sizes" [expr {[string is double -strict $got] && abs($got - $want) <= 0.051}] \
                    "cp4_sizes.spice says $got fF, cells/cp4/cp4_cpar.tsv gives [format %.2f $want] fF"
            }
        }
    }
    foreach {id chk lim} {cp4_cpar_table max 0.005 cp4_cpar_rows eq 0} {
        set ok [expr {[dict exists $spec $id] && [dict get $spec $id check] eq $chk && [dict get $spec $id limit] <= $lim
                      && [dict get $spec $id bench] eq "cp4_cpar_check" && "-" in [corners::set_of [dict get $spec $id ci_corners]]}]
        check "CI holds the parasitic table to its extraction ($id)" $ok "row $id must check $chk $lim on bench cp4_cpar_check in CI"
    }
}

# ---- 7. hang guards ------------------------------------------------------------------------------
# a wall-clock limit is a hang guard only: at least 5 x the slowest run measured with every core busy
# (slowest_s), for each bench and for the inner tool guards of the steps that set their own
set HANGX 5
dict for {b br} $benches {
    if {![dict exists $br slowest_s]} { check "bench $b slowest_s" 0 "[dict get $br _file]: no column slowest_s"; continue }
    set sl [dict get $br slowest_s]; set to [dict get $br timeout_s]
    check "bench $b hang guard >= $HANGX x slowest run" [expr {$to >= $HANGX * $sl}] "timeout_s $to s < $HANGX x slowest_s $sl s"
}
# inner guards: lf_magic's default (layout, DRC, LVS, extraction) and the limits density and fill set
set fh [open [file join $root flow layout_lib.tcl]]; set ll [read $fh]; close $fh
set inner [dict create]
if {[regexp {proc lf_magic \{dir script \{tmo (\d+)\}\}} $ll -> d]} { dict set inner default $d } else { check "lf_magic default guard" 0 "flow/layout_lib.tcl: no 'proc lf_magic {dir script {tmo N}}'" }
foreach {f b} {density.tcl tile_density fill_drc.tcl tile_fill_drc} {
    set fh [open [file join $root flow $f]]; set t [read $fh]; close $fh
    set gs [concat [regexp -all -inline {lf_magic \$dir \$script (\d+)} $t] [regexp -all -inline {lf_guard (\d+)} $t]]
    set gs [lmap {- g} $gs {set g}]
    if {$gs eq {} || ![dict exists $benches $b]} { check "inner guard of $f" 0 "no guard found in flow/$f or no bench $b"; continue }
    set sl [dict get $benches $b slowest_s]
    foreach g $gs { check "inner guard $g s of $f >= $HANGX x $b's slowest run" [expr {$g >= $HANGX * $sl}] "guard $g s < $HANGX x $sl s" }
}
if {[dict exists $inner default]} {
    set d [dict get $inner default]
    dict for {b br} $benches {
        if {![regexp {^flow/(layout|drc|lvs|pex)\.tcl } [dict get $br source]]} continue
        check "lf_magic guard $d s >= $HANGX x $b's slowest run" [expr {$d >= $HANGX * [dict get $br slowest_s]}] "guard $d s < $HANGX x [dict get $br slowest_s] s"
    }
}

# ---- 8. mutations -------------------------------------------------------------------------------
# Each mutation: name, edits, and the failure it must cause in a scratch copy (red), or "green" for an
# edit the rules allow (a reasoned change of a row's corner sets; a limit written as the same number).  An edit is
#   text FILE OLD NEW         : OLD (found exactly once) replaced by NEW
#   field FILE ID COLUMN VALUE: the row ID of a '|' table gets VALUE in COLUMN
proc edit_text {p o n} {
    set fh [open $p]; set t [read $fh]; close $fh
    set i [string first $o $t]
    if {$i < 0 || [string first $o $t [expr {$i + 1}]] >= 0} { error "'$o' is not in [file tail $p] exactly once" }
    set fh [open $p w]; puts -nonewline $fh [string replace $t $i [expr {$i + [string length $o] - 1}] $n]; close $fh
}
proc edit_field {p id col val} {
    set fh [open $p]; set lines [split [read $fh] \n]; close $fh
    set hdr {}; set done 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^\s*(#|$)} $l]} continue
        set f [lmap x [split [string map [list "\\|" \x01] $l] |] { string map [list \x01 "\\|"] [string trim $x] }]
        if {$hdr eq {}} { set hdr $f; continue }
        if {[lindex $f 0] ne $id} continue
        set k [lsearch -exact $hdr $col]
        if {$k < 0} { error "no column $col in [file tail $p]" }
        lset lines $i [join [lreplace $f $k $k $val] " | "]
        incr done
    }
    if {$done != 1} { error "row $id found $done times in [file tail $p]" }
    set fh [open $p w]; puts -nonewline $fh [join $lines \n]; close $fh
}
if {$mut} {
    set S spec/cp4.tsv; set F spec/frozen.txt
    set muts [list \
        ss_loads_tt      [list [list text flow/corners.tcl {ss   ss} {ss   tt}]] {section ss} \
        min_factor_095   [list [list text flow/corners.tcl {min 0.9 nom} {min 0.95 nom}]] {supply 1.62 V} \
        hot_is_100       [list [list text flow/corners.tcl {125 125} {125 100}]] {125 C} \
        labels_swapped   [list [list text flow/corners.tcl {fnsp sf} {fnsp fs}]] {nfet fast} \
        mm_section       [list [list text flow/corners.tcl {ss_mm ss_mm} {ss_mm ss}]] {process ss_mm} \
        cp4_supply_2v0   [list [list field benches/cp4/benches.tsv cp4_load vnom 2.0]] {bench cp4_load supply} \
        sram_supply_1v8  [list [list field spec/supplies.txt sram vnom 1.8]] {supply of sram} \
        vout5_ss_at_nom  [list [list field $S cp4_vout5_ss ci_corners nom] [list field $S cp4_vout5_ss signoff_corners nom]] {cp4_vout5_ss: ci_corners apply} \
        vout5_tt_at_0u   [list [list field $S cp4_vout5_tt measure vout_0u]] {measure at 5 uA} \
        ripple_not_full  [list [list field $S cp4_ripple20 signoff_corners ci5]] {sign-off at every corner} \
        segment_load     [list [list text benches/cp4/cp4_load_short.inc {let loads[0]=5} {let loads[0]=4}]] {segment 5u applies 5 uA} \
        cthresh_10ff     [list [list field spec/extraction.txt typ cthresh_ff 10]] {as the hand analysis states} \
        pex_cthresh_hard [list [list text flow/pex.tcl {ext2spice cthresh @CTH@} {ext2spice cthresh 10}]] {pex.tcl cthresh} \
        pex_no_coupling  [list [list text flow/pex.tcl {extract @COUP@ coupling} {extract no coupling}]] {extract coupling} \
        pex_row_no_rc    [list [list field $S cp4_pex_vout20 condition extracted]] {names its extraction} \
        pex_row_ff_only  [list [list field spec/extraction.txt typ processes {tt ss}]] {not signed off with extraction typ} \
        xcol_pex_dash    [list [list field benches/cp4_layout/benches.tsv cp4_pex_load extraction -]] {bench cp4_pex_load extraction - is its source's (typ)} \
        xcol_sch_typ     [list [list field benches/amux/benches.tsv amux_char extraction typ]] {bench amux_char extraction typ is its source's (-)} \
        xsrc_sch_netlist [list [list field benches/wlboost/benches.tsv wlb_pex_reg source {benches/wlboost/wlb.tcl reg cells/wlboost/wlboost.spice {{LIBFILE}} {{LIBSEC}} {{VDD}} {{TEMP}} {{NSEED}}}]] {bench wlb_pex_reg extraction typ is its source's (-)} \
        cpar_header      [list [list text cells/cp4/cp4_sizes.spice {lay 23.4/} {lay 12.4/}]] {Cpar lay stage 1} \
        cpar_check_off   [list [list field $S cp4_cpar_table limit 0.05]] {cp4_cpar_table} \
        guard_below_5x   [list [list field benches/cp4/benches.tsv cp4_load timeout_s 6000]] {bench cp4_load hang guard} \
        fill_guard_low   [list [list text flow/fill_drc.tcl {lf_magic $dir $script 3300} {lf_magic $dir $script 3000}]] {inner guard 3000 s of fill_drc.tcl} \
        vout5_7v0_both   [list [list field $S cp4_vout5_tt limit 7.0] [list field $F cp4_vout5_tt limit 7.0]] {limit '7.5' (first frozen} \
        ripple_600_both  [list [list field $S cp4_ripple20 limit 0.600] [list field $F cp4_ripple20 limit 0.600]] {a limit never changes} \
        vgs_4v0_reasoned [list [list field $S cp4_vgs limit 4.0] [list field $S cp4_vgs reason hand_analysis.md#pump] \
                               [list field $F cp4_vgs limit 4.0] [list field $F cp4_vgs reason hand_analysis.md#pump]] {limit '1.98' (first frozen} \
        integ_eased      [list [list field $S cp4_integ_step limit 0.015] [list field $S cp4_integ_step reason hand_analysis.md#pump] \
                               [list field $F cp4_integ_step limit 0.015] [list field $F cp4_integ_step reason hand_analysis.md#pump]] {limit '0.010' (first frozen} \
        integ_tightened  [list [list field $S cp4_integ_step limit 0.009] [list field $F cp4_integ_step limit 0.009]] {limit '0.010' (first frozen} \
        check_flipped    [list [list field $S cp4_eff20 check max] [list field $S cp4_eff20 reason hand_analysis.md#pump] \
                               [list field $F cp4_eff20 check max] [list field $F cp4_eff20 reason hand_analysis.md#pump]] {check 'min' (first frozen} \
        spec_only_limit  [list [list field $S cp4_ripple20 limit 0.061]] {is '0.061' in spec/} \
        corners_both     [list [list field $S cp4_eff20 ci_corners ci3] [list field $F cp4_eff20 ci_corners ci3]] {without a new reason} \
        measure_both     [list [list field $S cp4_eff20 measure eff_5u] [list field $F cp4_eff20 measure eff_5u]] {without a new reason} \
        row_removed      [list [list text $S "\ncp4_vout0 " "\n# cp4_vout0 "] [list text $F "\ncp4_vout0 |" "\n# cp4_vout0 |"]] {frozen cp4_vout0 kept} \
        vout5_7v0_reasoned [list [list field $S cp4_vout5_tt limit 7.0] [list field $S cp4_vout5_tt reason hand_analysis.md#pump] \
                               [list field $F cp4_vout5_tt limit 7.0] [list field $F cp4_vout5_tt reason hand_analysis.md#pump]] {limit '7.5' (first frozen} \
        corners_reasoned [list [list field $S cp4_eff20 ci_corners ci3] [list field $S cp4_eff20 reason hand_analysis.md#pump] \
                               [list field $F cp4_eff20 ci_corners ci3] [list field $F cp4_eff20 reason hand_analysis.md#pump]] green \
        limit_as_number  [list [list field $S cp4_ripple20 limit 0.06] [list field $F cp4_ripple20 limit 0.06]] green \
    ]
    set copies [file join $::BUILD conditions_mut]
    file delete -force $copies
    proc scratch {name} {
        set d [file join $::copies $name]
        file mkdir $d
        foreach sub {flow spec benches cells doc tests} { file copy [file join $::root $sub] $d }
        return $d
    }
    foreach {name edits cause} $muts {
        set d [scratch $name]
        if {[catch {
            foreach e $edits {
                set args [lassign $e kind f]
                if {$kind eq "text"} { edit_text [file join $d $f] {*}$args } else { edit_field [file join $d $f] {*}$args }
            }
        } err]} { check "mutation $name applies" 0 $err; continue }
        lassign [exec_rc tclsh [file join $d tests test_conditions.tcl] -root $d -history $history -nomut] c o
        set fails [regexp -all -inline -line {^FAIL .*$} $o]
        if {$cause eq "green"} {
            check "allowed change $name stays green" [expr {$c == 0}] "exit $c, failures: [string range [join $fails { | }] 0 600]"
        } else {
            check "mutation $name turns the test red" [expr {$c == 1 && [string match "*$cause*" $fails]}] \
                "exit $c, failures: [string range [join $fails { | }] 0 600]"
        }
    }
    # the spec test on the same scratch copies: a brief row whose limit is not the number the brief writes fails
    # there too, though spec/ and the frozen table agree
    foreach {name want} {vout5_7v0_reasoned {cp4_vout5_tt limit is the number the brief writes} vgs_4v0_reasoned {cp4_vgs limit is the number the brief writes}} {
        lassign [exec_rc tclsh [file join $copies $name tests test_spec.tcl]] c o
        check "test_spec on $name fails" [expr {$c == 1 && [string match "*FAIL $want*" $o]}] "exit $c: [string range $o end-400 end]"
    }
    # the revise path (flow/freeze_spec.tcl -revise) takes reasons, benches and corner sets, never a
    # limit: each case edits spec/ in a scratch copy, runs the revision there, and reads the result
    proc frozen_field {d id col} {
        foreach r [read_table [file join $d spec frozen.txt]] { if {[dict get $r id] eq $id} { return [dict get $r $col] } }
        return {}
    }
    foreach {name edits rc want field} [list \
        revise_limit   [list [list field $S cp4_vout5_tt limit 7.0] [list field $S cp4_vout5_tt reason hand_analysis.md#pump]] 1 {limit '7.5' is frozen and never changes} {cp4_vout5_tt limit 7.5} \
        revise_check   [list [list field $S cp4_eff20 check max] [list field $S cp4_eff20 reason hand_analysis.md#pump]] 1 {check 'min' is frozen and never changes} {cp4_eff20 check min} \
        revise_brief   [list [list field $S cp4_ripple20 brief {Ripple at 20 uA}] [list field $S cp4_ripple20 reason hand_analysis.md#pump]] 1 {brief 'Ripple at 20 uA is at most 60 mV' is frozen} {cp4_ripple20 limit 0.060} \
        revise_noreason [list [list field $S cp4_eff20 ci_corners ci3]] 1 {needs its reason in spec/} {cp4_eff20 ci_corners cp4ci} \
        revise_corners [list [list field $S cp4_eff20 ci_corners ci3] [list field $S cp4_eff20 reason hand_analysis.md#pump]] 0 {wrote} {cp4_eff20 ci_corners ci3} \
    ] {
        set d [scratch $name]
        if {[catch { foreach e $edits { edit_field [file join $d [lindex $e 1]] {*}[lrange $e 2 end] } } err]} { check "revision $name applies" 0 $err; continue }
        set id [lindex $edits 0 2]
        lassign [exec_rc tclsh [file join $d flow freeze_spec.tcl] -revise $id] c o
        lassign $field fid fcol fval
        set got [frozen_field $d $fid $fcol]
        set ok [expr {($rc ? $c != 0 : $c == 0) && [string match "*$want*" $o] && $got eq $fval}]
        check "revision $name [expr {$rc ? {refused} : {recorded}}]" $ok "exit $c, frozen $fid $fcol '$got' (want '$fval'): [string range $o 0 400]"
    }
    # a malformed table is a FAIL line naming it, here and in the spec test
    set d [scratch malformed]
    set fh [open [file join $d spec conditions.txt] a]; puts $fh "cp4_vout0 | 0 | tt"; close $fh
    set fh [open [file join $d spec cp4.tsv] a]; puts $fh "cp4_bad | cp4 | x"; close $fh
    lassign [exec_rc tclsh [file join $d tests test_conditions.tcl] -root $d -history $history -nomut] c o
    check "malformed conditions table: a FAIL line" [expr {$c == 1 && [regexp {FAIL conditions.txt readable: [^\n]*malformed row} $o] && ![string match "*while executing*" $o]}] "exit $c: [string range $o end-600 end]"
    lassign [exec_rc tclsh [file join $d tests test_spec.tcl]] c o
    check "malformed spec table: test_spec FAIL line" [expr {$c == 1 && [regexp {FAIL cp4.tsv readable: [^\n]*malformed row} $o] && ![string match "*while executing*" $o]}] "exit $c: [string range $o end-600 end]"
}
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
