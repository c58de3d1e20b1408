#!/usr/bin/env tclsh
# The specification table is frozen: every brief row stays, each row's check, limit, brief figure,
# reason, bench, measure and both corner sets match spec/frozen.txt (its history: tests/test_conditions.tcl),
# each brief figure reads as in the brief (tests/fixtures/brief.txt), a brief row's limit is the
# number the brief writes (a limit never changes), and a reason points at a section of doc/hand_analysis.md.
source [file join [file dirname [info script]] .. flow common.tcl]
# results are counted per spec row: a row passes when every check on it passes
set bad [dict create]; set ids {}
proc check {name ok detail} {
    global bad ids
    set id [lindex $name 0]
    if {$id ni $ids} { lappend ids $id }
    if {!$ok} { dict lappend bad $id $detail; puts "FAIL $name: $detail" }
}
proc norm {s} { regsub -all {\s+} [string trim $s] " " }
set fh [open [file join $::ROOT tests fixtures brief.txt]]; set brief [norm [read $fh]]; close $fh
set fh [open [file join $::ROOT doc hand_analysis.md]]; set ha [read $fh]; close $fh
set anchors [regexp -all -inline {<a id="([^"]+)"></a>} $ha]
# unit -> {kind factor-to-base}: the brief's number is compared in the row's own unit
set UNITS {V {volt 1} mV {volt 1e-3} uA {amp 1e-6} nA {amp 1e-9} MHz {freq 1e6} us {time 1e-6} ns {time 1e-9}}
set briefnum [dict create]
# a malformed table is a FAIL line naming file and line, not a traceback
set rows [dict create]
foreach t [spec_tables] {
    if {[catch {read_table $t} trows]} { check "[file tail $t] readable" 0 "malformed table: $trows"; continue }
    foreach r $trows {
        set miss [lmap k {id check limit ci_limit brief unit reason bench measure ci_corners signoff_corners} {expr {[dict exists $r $k] ? [continue] : $k}}]
        if {$miss ne {}} { check "[file tail $t]:[dict get $r _line]" 0 "malformed row: missing columns $miss"; continue }
        if {[dict exists $rows [dict get $r id]]} { check "[dict get $r id] once" 0 "[file tail $t]:[dict get $r _line]: id written a second time"; continue }
        dict set rows [dict get $r id] $r
    }
}
set frozen [dict create]
if {[catch {read_table [frozen_file]} frows]} {
    check "frozen.txt readable" 0 "malformed table: $frows"; set frows {}
}
# a frozen record written twice would let its second copy stand for the first
foreach r $frows {
    if {![dict exists $r id]} { check "frozen.txt:[dict get $r _line]" 0 "no id column"; continue }
    if {[dict exists $frozen [dict get $r id]]} { check "[dict get $r id] frozen once" 0 "[file tail [frozen_file]]:[dict get $r _line]: recorded a second time"; continue }
    dict set frozen [dict get $r id] $r
}
if {$frows eq {}} { check "frozen.txt rows" 0 "[frozen_file] records no row" }
set FROZEN_COLS {check limit brief reason bench measure ci_corners signoff_corners}

# every frozen row still exists with the same check, limit and brief figure
dict for {id f} $frozen {
    if {![dict exists $rows $id]} { check "$id kept" 0 "frozen row $id was removed from spec/"; continue }
    set r [dict get $rows $id]
    foreach k $FROZEN_COLS {
        if {![dict exists $f $k] || ![dict exists $r $k]} { check "$id $k" 0 "column $k missing (spec/ or frozen.txt)"; continue }
        set how [expr {$k in {check limit brief} ? "a limit never changes" : "a reasoned change: flow/freeze_spec.tcl -revise $id"}]
        check "$id $k" [expr {[dict get $r $k] eq [dict get $f $k]}] "$k changed: frozen '[dict get $f $k]', now '[dict get $r $k]' ($how)"
    }
}
dict for {id r} $rows {
    check "$id frozen" [dict exists $frozen $id] "row $id is not in spec/frozen.txt (record new rows with flow/freeze_spec.tcl -add)"
    set b [dict get $r brief]
    if {$b ne "ours"} {
        check "$id brief verbatim" [expr {[string first [norm $b] $brief] >= 0}] "brief figure '$b' is not in the brief"
    }
    set reason [dict get $r reason]
    if {$reason ne "-"} {
        check "$id reason" [expr {[regexp {^hand_analysis\.md#(\S+)$} $reason -> a] && [lsearch -exact $anchors $a] >= 0}] \
            "reason '$reason' must be hand_analysis.md#<anchor> of an existing <a id> in doc/hand_analysis.md"
    }
    # a brief row's limit is the number the brief writes.  That
    # number is the first one written with a unit of the row's own kind (a V row reads "60 mV",
    # not the "20 uA" of its condition); \y is Tcl's word boundary.
    set ru [dict get $r unit]
    if {$b ne "ours" && [dict get $r check] ne "report" && [dict exists $::UNITS $ru]} {
        set lim [dict get $r limit]
        foreach {- num unit} [regexp -all -inline {(\d+(?:\.\d+)?)\s*(mV|V|uA|nA|MHz|us|ns)\y} $b] {
            if {![dict exists $::UNITS $unit] || [lindex [dict get $::UNITS $unit] 0] ne [lindex [dict get $::UNITS $ru] 0]} continue
            # both in the base unit of their kind
            set limb [expr {$lim * [lindex [dict get $::UNITS $ru] 1]}]
            set numb [expr {$num * [lindex [dict get $::UNITS $unit] 1]}]
            dict set ::briefnum $id [list $num $unit]
            # a limit never changes: a brief row's limit is the number the brief writes (no revision)
            check "$id limit is the number the brief writes" [expr {abs($limb - $numb) <= 1e-9 * abs($numb)}] \
                "limit $lim $ru differs from the $num $unit the brief writes: a limit never changes"
            break
        }
    }
}
# the parse above must find each brief number with its unit, or the revision check never fires
foreach {id want} {cp4_ripple20 {60 mV} cp4_vout5_tt {7.5 V} cp4_vout5_ss {6.5 V} cp4_vgs {1.98 V} wlb_err {40 mV} isink_imax {30 uA}} {
    set got [expr {[dict exists $briefnum $id] ? [dict get $briefnum $id] : "nothing"}]
    check "$id brief number" [expr {$got eq $want}] "brief figure read as '$got', not '$want'"
}
# nothing is skipped: every row is checked, every bench runs, in both forms
dict for {id r} $rows {
    foreach k {ci_corners signoff_corners} {
        check "$id $k" [expr {[dict get $r $k] ne "skip"}] "corner set 'skip': a row not checked passes in silence"
    }
    # a limit of its own in the short form only for a count of seeds: the short form's seed count
    set cl [dict get $r ci_limit]
    if {$cl ne "-"} {
        check "$id ci_limit" [expr {[dict get $r check] eq "eq" && [dict get $r limit] == [nseed full] && $cl == [nseed short]}] \
            "ci_limit '$cl' is only for a count of Monte Carlo runs: limit [nseed full] (full form), ci_limit [nseed short] (short form)"
    }
}
set benches [load_benches]
set checked [lsort -unique [lmap r [dict values $rows] {dict get $r bench}]]
dict for {b br} $benches {
    foreach k {ci_corners signoff_corners} {
        check "bench:$b $k" [expr {[dict get $br $k] ne "skip"}] "bench $b has corner set 'skip'"
    }
    # every DRC, LVS, density and fill check that runs holds a spec row, or its verdict goes unread
    if {[regexp {flow/(drc|lvs|fill_drc|density)\.tcl|sram_phys\.tcl} [dict get $br source]]} {
        check "bench:$b spec row" [expr {$b in $checked}] "DRC/LVS bench $b has no spec row: its mismatch would pass CI"
    }
}
foreach id [dict keys $rows] {
    set b [dict get $rows $id bench]
    check "$id bench" [dict exists $benches $b] "bench '$b' of row $id is in no benches/*/benches.tsv"
}
# the rows of the brief's acceptance figures that must always be present
foreach id {cp4_vout5_tt cp4_vout5_ss cp4_ripple20 cp4_vgs cp4_vgd dickson_vout5 wlb_err wlb_mono
            sram_mc_on sram_mc_off sram_pat_on isink_imax amux_div cp4_drc cp4_lvs cp4_pex_vout5_tt} {
    check "$id present" [dict exists $rows $id] "brief row $id missing from spec/"
}
set fail [dict size $bad]
puts "[expr {[llength $ids] - $fail}] passed, $fail failed"
exit [expr {$fail > 0}]
