# The one place where a figure is held against a limit, and the one list of figures not yet met.
# Sourced by flow/common.tcl, so check_spec, plant_faults, the datasheets and the tests all judge
# with the same procedures (tests/test_gates.tcl exercises them at and just past every limit).
#
#   verdict::is_number V          1 if V is a finite decimal number (NaN, +-Inf, 1e999, hex, text: 0)
#   verdict::compare V OP LIM     V OP LIM for OP in >= <= > < == !=, both finite numbers, else error
#   verdict::judge CHECK LIM V    {ok why}: does V meet the spec check (min max abs eq report)?
#                                 a value that is not a finite number never meets any check
#   verdict::worse CHECK LIM V W  1 if V is further from meeting the check than W (the row's worst)
#   verdict::negative UNIT V      "" or the cause why V cannot be a figure of UNIT (a count below 0)
#   verdict::open_read ?FILE?     rows of spec/open.tsv (env FLOW_OPEN_TABLE for tests)
#   verdict::open_check ROWS SPEC problems of the list against the spec rows (ids, corners, limits)
#   verdict::open_text ROWS ?SEEN? the list as printed at the end of every spec check
namespace eval verdict {
    variable checks {min max abs eq report}
    variable open_cols {id corner measured limit cause tracked}
    # the units of spec/ whose figures count something (errors, failing bits, runs): never below 0
    variable counted {count runs}
}

proc verdict::is_number {v} {
    # plain decimal only: Tcl's own `string is double` takes 1e999 (= Inf), "Inf", "NaN", 0x10
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} { return 0 }
    if {[catch {expr {double($v)}} d]} { return 0 }
    expr {$d == $d && abs($d) < Inf}
}

proc verdict::compare {v op lim} {
    foreach {what x} [list value $v limit $lim] {
        if {![is_number $x]} { error "$what '$x' is not a finite number" }
    }
    switch -- $op {
        >= { expr {double($v) >= double($lim)} }
        <= { expr {double($v) <= double($lim)} }
        >  { expr {double($v) >  double($lim)} }
        <  { expr {double($v) <  double($lim)} }
        == { expr {double($v) == double($lim)} }
        != { expr {double($v) != double($lim)} }
        default { error "unknown comparison '$op'" }
    }
}

# Returns {1 text} when V meets the check, {0 cause} when it does not.
proc verdict::judge {check lim v} {
    variable checks
    if {$check ni $checks} { error "unknown check '$check' (known: $checks)" }
    if {![is_number $v]} { return [list 0 "'$v' is not a finite number"] }
    if {$check eq "report"} { return [list 1 "measured"] }
    if {![is_number $lim]} { error "limit '$lim' of a $check check is not a finite number" }
    switch -- $check {
        min { set ok [compare $v >= $lim]; set op ">=" }
        max { set ok [compare $v <= $lim]; set op "<=" }
        eq  { set ok [compare $v == $lim]; set op "==" }
        abs { set ok [compare [expr {abs(double($v))}] <= $lim]; set op "|.| <=" }
    }
    list $ok "$v [expr {$ok ? {meets} : {fails}}] $op $lim"
}

# How far a value is from meeting its check (larger is worse); used to pick a row's worst corner.
proc verdict::shortfall {check lim v} {
    switch -- $check {
        min { expr {double($lim) - double($v)} }
        max { expr {double($v) - double($lim)} }
        abs { expr {abs(double($v)) - double($lim)} }
        eq  { expr {abs(double($v) - double($lim))} }
        default { return 0 }
    }
}
proc verdict::worse {check lim v w} {
    if {$w eq {}} { return 1 }
    if {$check eq "report"} { return 0 }
    expr {[shortfall $check $lim $v] > [shortfall $check $lim $w]}
}
# A count that comes out below 0 is a broken measurement, not a figure that meets `max` or a report:
# the spec check and the sign-off report make it an error (the row's unit says it is a count).
proc verdict::negative {unit v} {
    variable counted
    if {$unit in $counted && [is_number $v] && double($v) < 0} { return "a $unit cannot be negative: '$v' is an error, not a figure" }
    return ""
}

# ---------------------------------------------------------------- the open list (spec/open.tsv)
# id | corner | measured | limit | cause | tracked
#   id: a spec row; corner: one corner of that row's CI or sign-off set (or - for a row without
#   corners); measured: the value seen there, or `error` where the run gives no figure (a run that
#   does not finish, its cause in `cause`); limit: the row's check and limit as in spec/ ("min 7.5");
#   cause: what is known of it; tracked: where the work on it is tracked (issue, notes file).
proc verdict::open_file {} {
    if {[info exists ::env(FLOW_OPEN_TABLE)]} { return $::env(FLOW_OPEN_TABLE) }
    file join $::ROOT spec open.tsv
}
proc verdict::open_read {{file {}}} {
    variable open_cols
    if {$file eq {}} { set file [open_file] }
    set rows [read_table $file]
    foreach r $rows {
        foreach k $open_cols {
            if {![dict exists $r $k]} { error "$file:[dict get $r _line]: column '$k' missing (columns: [join $open_cols { | }])" }
        }
    }
    return $rows
}
# Problems of the open list against the spec rows (dict id -> row): each a text naming file:line.
proc verdict::open_check {orows spec} {
    set bad {}; set seen {}
    foreach o $orows {
        set at "[file tail [dict get $o _file]]:[dict get $o _line]"
        set id [dict get $o id]; set c [dict get $o corner]
        if {![dict exists $spec $id]} { lappend bad "$at: no spec row '$id'"; continue }
        if {[list $id $c] in $seen} { lappend bad "$at: $id @$c listed twice"; continue }
        lappend seen [list $id $c]
        set r [dict get $spec $id]
        set sets {}
        foreach k {ci_corners signoff_corners} {
            if {![catch {corners::set_of [dict get $r $k]} cl]} { lappend sets {*}$cl }
        }
        if {$c ni $sets} { lappend bad "$at: $id is not checked at corner '$c' (its sets: [dict get $r ci_corners], [dict get $r signoff_corners])"; continue }
        set lim "[dict get $r check] [dict get $r limit]"
        if {[dict get $o limit] ne $lim} { lappend bad "$at: $id limit written '[dict get $o limit]', spec/ has '$lim'"; continue }
        set m [dict get $o measured]
        if {$m eq "error"} continue
        if {[dict get $r check] eq "report"} { lappend bad "$at: $id is a report row: only a run that gives no figure (measured 'error') can be open"; continue }
        if {![is_number $m]} { lappend bad "$at: $id measured '$m' is neither a number nor 'error'"; continue }
        if {[lindex [judge [dict get $r check] [dict get $r limit] $m] 0]} {
            lappend bad "$at: $id measured $m meets '$lim': a figure that is met is not open"
        }
    }
    return $bad
}
# The list as text.  seen: dict "id corner" -> status of this run (OPEN, PASSES, ...); an entry
# not in it was not checked by this run (a sign-off corner in the short form).
proc verdict::open_text {orows {seen {}} {form {}}} {
    set n [llength $orows]
    set s "=== open figures (spec/open.tsv): $n row[expr {$n == 1 ? {} : {s}}]\n"
    if {$n == 0} { return "${s}  (none)\n" }
    foreach o $orows {
        set k [list [dict get $o id] [dict get $o corner]]
        set st [expr {[dict exists $seen $k] ? [dict get $seen $k] : ($form eq {} ? {} : "not checked by this run ($form form)")}]
        append s [format "  %-18s %-14s %-10s %-12s %s | %s%s\n" [dict get $o id] [dict get $o corner] \
            [dict get $o measured] [dict get $o limit] [dict get $o cause] [dict get $o tracked] \
            [expr {$st eq {} ? {} : " | $st"}]]
    }
    return $s
}
