#!/usr/bin/env tclsh
# Plant faults in copies of the design and prove the checks catch them.
#   tclsh flow/plant_faults.tcl ?-table faults/faults.tsv? ?-only id,id? ?-jobs N? ?-list? ?-order? ?-dry?
#                               ?-cost benches/ci_cost.tsv?
#   (-dry: prep and edit only, no check; -list: print the table; -order: print the order the
#    faults start in, with their costs, and run nothing; -cost: the measured cost table (below);
#    -control always: run the clean check in every copy before the edits instead of reusing a
#    fresh one of build/results)
# Every edit is made in a copy (build/faults/<id>/tree), never in place; the product has no fault
# switch (no option of the flow or the cells plants a fault).
#
# The fault table (faults/faults.tsv, '|'-separated, see its header) has one row per fault:
#   id | block | status | where | prep | how | check | corner | catch | note
#   status  active | passes | pending
#           active: the fault must be caught;
#           passes: an edit inside what the check must accept (e.g. a size 0.5 % off, inside
#             netgen's 1 % tolerance): the row passes when the catch is NOT met (verdict PASSED,
#             counted with the caught) and fails when it is (REJECTED, counted as escaped);
#           pending: the target does not exist yet; listed with its note, not run, and a failure
#             (counted on the escaped side of the closing line)
#   where   the file edited, relative to the repo root (a netlist under cells/, or a layout
#           file the prep benches generate under build/, e.g. build/layout/cp4/cp4.mag)
#   prep    benches run first in the copy, as bench@corner,bench@corner (- for none); this
#           is how generated layout exists before a Magic edit
#           (an entry written >bench@corner runs after the edits, before the check: a view
#           derived from the edited file, e.g. the tile extraction after a bitcell layout edit)
#   how     one or more edit commands separated by ";" (procs below, spice_* or mag_*);
#           "in FILE" switches the file the following commands edit
#   check   the one bench run against the faulty copy (BENCH/FORM: in that form of
#           flow/run_bench.tcl, e.g. cp4_load/fault; default short); corner: its corner (- for none)
#   catch   when the fault counts as caught: 'spec:<spec id>' (that spec row's check fails
#           on the figure at this corner, limit read from spec/*.tsv) or '<figure> <op> <num>'
#           (op < <= > >= == !=) or 'msg~REGEX' (the check's log has a line matching REGEX,
#           e.g. a DRC rule name); several joined with ' or ' (any) or ' and ' (all).
#
# Per fault: the repo (without build/ and .git) is copied to build/faults/<id>/tree; the
# prep benches run there (tree/flow/run_bench.tcl, so ROOT and BUILD are the copy's own), the
# edits are applied there, then the check bench runs there.  Nothing outside build/faults is
# touched.  Rows with the same list of pre-edit prep benches share a prep template: at the start
# of every run, one copy per distinct list (build/faults/_prep/<n>/tree) has the list run in it
# (never reused from an earlier run), and each of those faults copies it, prep output included,
# instead of running the list itself.  An edit that matches nothing, or leaves the file unchanged,
# is an ERROR (not a catch); so is a failed prep (a failed template fails each of its faults) or a
# check bench that errors.
# Every edited file carries the mark of the fault at its first changed line (mark_netlist,
# mark_mag below): a comment naming the fault as a deliberate test bug; in a Magic .mag, which has
# no comment syntax, a label on the comment layer (no extraction, DRC or LVS reads it:
# tests/test_layout_gates.tcl).
# The control: before the edits the clean design's figure must NOT be caught.  It is the check
# bench's result in the main build/results when that is fresh and of the control's form: its _form
# is short (the control is defined in the short form, whatever BENCH/FORM the check runs), it has
# no ERROR or HANG line, and it was made from today's inputs on a commit (its `_inputs` the hash of
# the bench's inputs in the tree now, flow/inputs.tcl; its `_commit` a commit git finds, not -dirty,
# not none: main_control).  Otherwise (and with -control always, or a catch that reads the log) the
# check runs in the copy before the edits; the table's "clean (...)" says which, and why.  A prep, control or check run that
# does not end within its hang guard (HANG, flow/run_bench.tcl) makes the fault HANG: a machine
# error, neither caught nor escaped, and a failure.
# Jobs: FLOW_JOBS (default 2) or -jobs N, a positive integer (templates and faults alike).
# Prints: fault | where | check | verdict | figure or message | seconds, then the pending rows with
#   their notes, "hang: N ..." when a fault hung, "pending: N ..." when a row is pending,
#   "passes rows: ..." when the table has any, "fault rows: N run, N pending (listed, not run), of
#   N rows in TABLE" (the rows run and listed against the table's), and "faults: N caught, N escaped"
#   (caught includes the passes rows that passed; escaped the errors, hangs, pending and REJECTED
#   rows: every row run or listed is counted once) and exits 1 unless every active row is caught,
#   every passes row passes and none is pending.  A table with no fault rows (a header alone) is an
#   ERROR (exit 2) before anything runs: tests/run.tcl holds the closing line's count to the table's
#   rows, and a count of 0 proves nothing.
source [file join [file dirname [info script]] common.tcl]   ;# ROOT BUILD read_table die
set ::SELF [file normalize [info script]]

# ---------------------------------------------------------------- netlist edits (tclsh)
# Each takes the file text and returns the new text; errors if nothing matched.
namespace eval edit {}

# Locate instance lines: inst is NAME or SUBCKT/NAME (only inside .subckt SUBCKT .. .ends).
# Returns a list of {first last} line-index ranges (continuation '+' lines included).
# Escape a literal for a Tcl regexp.
proc edit::q {s} { regsub -all {[][\\$^.*+?(){}|]} $s {\\&} }

proc edit::find_inst {lines inst} {
    set sub {}
    if {[regexp {^([^/]+)/(.+)$} $inst -> sub inst]} {}
    set in [expr {$sub eq {}}]; set out {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {$sub ne {}} {
            if {[regexp -nocase "^\\s*\\.subckt\\s+[q $sub](\\s|$)" $l]} { set in 1; continue }
            if {[regexp -nocase {^\s*\.ends} $l]} { set in 0; continue }
        }
        if {!$in} continue
        if {[string equal -nocase [lindex [split [string trim $l]] 0] $inst]} {
            set j $i
            while {$j + 1 < [llength $lines] && [regexp {^\s*\+} [lindex $lines [expr {$j+1}]]]} { incr j }
            lappend out [list $i $j]
        }
    }
    if {$out eq {}} { error "instance '$inst' not found[expr {$sub ne {} ? " in subckt $sub" : {}}]" }
    return $out
}

# spice_pin INST POS NET : set the POS-th node (1 = first after the name) of INST to NET.
proc edit::spice_pin {text inst pos net} {
    set lines [split $text \n]
    foreach r [find_inst $lines $inst] {
        set i [lindex $r 0]
        set toks [regexp -all -inline {\S+} [lindex $lines $i]]
        if {$pos < 1 || $pos >= [llength $toks] || [string first = [lindex $toks $pos]] >= 0} {
            error "$inst has no node $pos on its first line"
        }
        if {[lindex $toks $pos] eq $net} { error "$inst node $pos is already '$net' (edit would change nothing)" }
        lset toks $pos $net
        lset lines $i [join $toks " "]
    }
    return [join $lines \n]
}

# spice_param INST NAME VALUE : set NAME=VALUE on INST (added on its first line if absent).
proc edit::spice_param {text inst name value} {
    set lines [split $text \n]
    foreach r [find_inst $lines $inst] {
        lassign $r a b; set done 0
        for {set i $a} {$i <= $b} {incr i} {
            set l [lindex $lines $i]
            set re "(?i)(^|\\s)([q $name]\\s*=\\s*)(\\{\[^\}\]*\\}|\\S+)"
            if {[regexp $re $l -> pre eq old]} {
                if {$old eq $value} { error "$inst $name is already $value" }
                regsub $re $l "\\1\\2$value" l
                lset lines $i $l; set done 1; break
            }
        }
        if {!$done} { lset lines $a "[lindex $lines $a] $name=$value" }
    }
    return [join $lines \n]
}

# spice_dparam NAME VALUE : change NAME=... on a .param line.
proc edit::spice_dparam {text name value} {
    set lines [split $text \n]; set n 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {![regexp -nocase {^\s*\.param\s} $l]} continue
        set re "(?i)(\\s)([q $name]\\s*=\\s*)(\\S+)"
        if {[regexp $re $l -> - - old]} {
            if {$old eq $value} { error ".param $name is already $value" }
            regsub $re $l "\\1\\2$value" l; lset lines $i $l; incr n
        }
    }
    if {$n == 0} { error ".param $name not found" }
    return [join $lines \n]
}

# text_sub REGEXP REPLACEMENT : regsub -all on the file; error if no match.
proc edit::text_sub {text re rep} {
    set n [regsub -all -- $re $text $rep text]
    if {$n == 0} { error "pattern '$re' matched nothing" }
    return $text
}

# spice_clone SUBCKT NEW : append a copy of .subckt SUBCKT named NEW (then edit NEW only and
# point one instance at it with spice_subckt, so the fault hits one instance, not all).
proc edit::spice_clone {text sub new} {
    if {[regexp -nocase "(?n)^\\s*\\.subckt\\s+[q $new](\\s|$)" $text]} { error "subckt $new exists already" }
    set in 0; set blk {}
    foreach l [split $text \n] {
        if {!$in && [regexp -nocase "^\\s*\\.subckt\\s+[q $sub](\\s|$)" $l]} {
            set in 1; regsub -nocase "^(\\s*\\.subckt\\s+)[q $sub]" $l "\\1$new" l
        }
        if {$in} {
            if {[regexp -nocase {^\s*\.ends} $l]} { lappend blk ".ends $new"; set in 0; set done 1; break }
            lappend blk $l
        }
    }
    if {$blk eq {}} { error "subckt $sub not found" }
    if {$in} { error "subckt $sub has no .ends" }
    return "$text\n* fault copy of $sub\n[join $blk \n]\n"
}

# spice_subckt INST NAME : make instance INST instantiate subckt (or model) NAME (the last
# token before the first NAME=VALUE on its first line).
proc edit::spice_subckt {text inst name} {
    set lines [split $text \n]
    foreach r [find_inst $lines $inst] {
        set i [lindex $r 0]
        set toks [regexp -all -inline {\S+} [lindex $lines $i]]
        set k [llength $toks]
        for {set j 1} {$j < [llength $toks]} {incr j} { if {[string first = [lindex $toks $j]] >= 0} { set k $j; break } }
        incr k -1
        if {$k < 2} { error "$inst: cannot find its subckt name" }
        if {[lindex $toks $k] eq $name} { error "$inst already instantiates $name" }
        lset toks $k $name
        lset lines $i [join $toks " "]
    }
    return [join $lines \n]
}

# A parameter value times FACTOR: a number as the product (6 digits), anything else (an
# expression {e}, a number with a unit suffix, a parameter name) as the expression {(e)*FACTOR}.
proc edit::times {old f} {
    if {[string is double -strict $old]} { return [format %.6g [expr {$old * $f}]] }
    if {[regexp {^\{(.*)\}$} $old -> e]} { set old $e }
    return "{($old)*$f}"
}
proc edit::factor_ok {f} {
    if {![string is double -strict $f] || $f <= 0} { error "factor '$f' is not a positive number" }
    if {$f == 1} { error "factor 1 changes nothing" }
}
# The value of NAME= on one line (or {}), and the line with it replaced by NEW.
proc edit::get_kv {line name} {
    if {[regexp "(?i)(^|\\s)[q $name]\\s*=\\s*(\\{\[^\}\]*\\}|\\S+)" $line -> - v]} { return $v }
    return {}
}
proc edit::set_kv {line name new} {
    set re "(?i)(^|\\s)([q $name]\\s*=\\s*)(\\{\[^\}\]*\\}|\\S+)"
    if {![regexp $re $line]} { error "no $name= on '$line'" }
    regsub $re $line "\\1\\2[regsub -all {[\\&]} $new {\\\\&}]" line
    return $line
}

# spice_scale INST NAME FACTOR : multiply parameter NAME of INST by FACTOR (one device's W or L,
# e.g. 1.015: 1.5 % past netgen's 1 % tolerance).  INST must carry NAME= (on any of its lines).
proc edit::spice_scale {text inst name factor} {
    factor_ok $factor
    set lines [split $text \n]
    foreach r [find_inst $lines $inst] {
        lassign $r a b; set done 0
        for {set i $a} {$i <= $b && !$done} {incr i} {
            set l [lindex $lines $i]
            set old [get_kv $l $name]
            if {$old ne {}} { lset lines $i [set_kv $l $name [times $old $factor]]; set done 1 }
        }
        if {!$done} { error "$inst has no $name= to scale" }
    }
    join $lines \n
}

# spice_finger INST NAME FACTOR : split one finger off a multiplied device (m=N on its one line, N a
# whole number >= 2 or an expression, e.g. {cp_rg_np}): INST keeps N-1 (m, and mult where given),
# a copy named INST_f1 right after it is the one finger (m=1, mult=1) with NAME times FACTOR.
proc edit::spice_finger {text inst name factor} {
    factor_ok $factor
    set lines [split $text \n]
    set rs [find_inst $lines $inst]
    foreach r [lreverse $rs] {
        lassign $r a b
        if {$a != $b} { error "$inst spans [expr {$b - $a + 1}] lines (write it on one)" }
        set l [lindex $lines $a]
        set m [get_kv $l m]
        if {$m eq {} || ([string is double -strict $m] && !([string is integer -strict $m] && $m >= 2))} { error "$inst has no m=N with a whole N >= 2 (m='$m')" }
        set mult [get_kv $l mult]
        if {$mult ne {} && $mult ne $m} { error "$inst has mult=$mult, not its m=$m" }
        set less [expr {[string is integer -strict $m] ? $m - 1 : "{([string trim $m {{}}])-1}"}]
        set keep [set_kv $l m $less]
        set one [set_kv $l m 1]
        if {$mult ne {}} { set keep [set_kv $keep mult $less]; set one [set_kv $one mult 1] }
        set old [get_kv $one $name]
        if {$old eq {}} { error "$inst has no $name= to scale" }
        set one [set_kv $one $name [times $old $factor]]
        set nm [lindex [regexp -all -inline {\S+} $l] 0]
        regsub {^(\s*)\S+} $one "\\1${nm}_f1" one
        set lines [lreplace $lines $a $a $keep $one]
    }
    join $lines \n
}

# spice_segment INST NAME N FACTOR : cut a two-terminal device (a resistor: nodes a b, then body
# and model) into a series chain: INST from a to a new node <INST>_seg with NAME x (N-1)/N, and
# INST_s1 from that node to b with NAME / N x FACTOR: one segment of N off by FACTOR (the layout
# draws the device as N segments).  INST on one line.
proc edit::spice_segment {text inst name n factor} {
    factor_ok $factor
    if {![string is integer -strict $n] || $n < 2} { error "segment count '$n' is not a whole number >= 2" }
    set lines [split $text \n]
    foreach r [lreverse [find_inst $lines $inst]] {
        lassign $r a b
        if {$a != $b} { error "$inst spans [expr {$b - $a + 1}] lines (write it on one)" }
        set l [lindex $lines $a]
        set old [get_kv $l $name]
        if {$old eq {}} { error "$inst has no $name= to cut" }
        set toks [regexp -all -inline {\S+} $l]
        if {[llength $toks] < 4 || [string first = [lindex $toks 2]] >= 0} { error "$inst has no two nodes to cut between" }
        set nm [lindex $toks 0]; set mid "[string tolower $nm]_seg"
        if {[regexp -nocase "(^|\\s)[q $mid](\\s|$)" $text]} { error "node $mid exists already" }
        set ex [expr {[regexp {^\{(.*)\}$} $old -> e] ? $e : $old}]
        set first [lreplace $toks 2 2 $mid]
        set last [lreplace $toks 1 1 $mid]
        lset last 0 "${nm}_s1"
        set first [set_kv [join $first " "] $name "{($ex)*[expr {$n - 1}]/$n}"]
        set last [set_kv [join $last " "] $name "{($ex)/$n*$factor}"]
        set lines [lreplace $lines $a $a $first $last]
    }
    join $lines \n
}

# spice_swap SUBCKT PORT_A PORT_B : swap two ports of the .subckt SUBCKT line (continuation lines
# included): every instance of the cell then connects them the other way round.
proc edit::spice_swap {text sub pa pb} {
    if {[string equal -nocase $pa $pb]} { error "swapping $pa with itself changes nothing" }
    set lines [split $text \n]
    set a -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[regexp -nocase "^\\s*\\.subckt\\s+[q $sub](\\s|$)" [lindex $lines $i]]} { set a $i; break }
    }
    if {$a < 0} { error "subckt $sub not found" }
    set b $a
    while {$b + 1 < [llength $lines] && [regexp {^\s*\+} [lindex $lines [expr {$b+1}]]]} { incr b }
    # the ports: the tokens after the name up to the first NAME=VALUE or params:
    set pos {}; set params 0
    for {set i $a} {$i <= $b} {incr i} {
        set toks [regexp -all -inline {\S+} [lindex $lines $i]]
        for {set k [expr {$i == $a ? 2 : 0}]} {$k < [llength $toks]} {incr k} {
            set t [lindex $toks $k]
            if {$t eq "+"} continue
            if {[string first = $t] >= 0 || [string equal -nocase $t params:]} { set params 1; break }
            foreach p [list $pa $pb] { if {[string equal -nocase $t $p]} { dict lappend pos [string tolower $p] [list $i $k] } }
        }
        if {$params} break
    }
    foreach p [list $pa $pb] {
        set p [string tolower $p]
        if {![dict exists $pos $p] || [llength [dict get $pos $p]] != 1} { error "subckt $sub has [expr {[dict exists $pos $p] ? [llength [dict get $pos $p]] : 0}] ports named $p (one needed)" }
    }
    lassign [lindex [dict get $pos [string tolower $pa]] 0] ia ka
    lassign [lindex [dict get $pos [string tolower $pb]] 0] ib kb
    set ta [regexp -all -inline {\S+} [lindex $lines $ia]]
    set tb [regexp -all -inline {\S+} [lindex $lines $ib]]
    set va [lindex $ta $ka]; set vb [lindex $tb $kb]
    if {$ia == $ib} {
        lset ta $ka $vb; lset ta $kb $va; lset lines $ia [join $ta " "]
    } else {
        lset ta $ka $vb; lset tb $kb $va; lset lines $ia [join $ta " "]; lset lines $ib [join $tb " "]
    }
    join $lines \n
}

# ---------------------------------------------------------------- the mark of a planted edit
# Every edited file says, at its first changed line, that what follows is a deliberate test bug.
# A netlist: a comment line inserted before the first changed line (before the line it continues,
# when that is a '+' line).  A Magic .mag (no comment syntax): a label on the comment layer, which
# no extraction, DRC or LVS reads (tests/test_layout_gates.tcl holds that on a real cell), written
# where the first changed line of the cell's body is: in a labels section opened there, the section
# it interrupts reopened after it.  The body is all but Magic's own header (magic, tech, magscale,
# timestamp: rewritten on every write) and the checkpaint section (Magic's record of the checked area).
proc mark_text {id} { return "* FAULT $id: a deliberate test bug planted by flow/plant_faults.tcl (faults/faults.tsv), not the design" }
proc mark_label {id} { return "FAULT_${id}_deliberate_test_bug_planted_by_flow/plant_faults.tcl" }
# the index of the first differing line of two line lists ({} when equal)
proc first_diff {a b} {
    set n [expr {min([llength $a], [llength $b])}]
    for {set i 0} {$i < $n} {incr i} { if {[lindex $a $i] ne [lindex $b $i]} { return $i } }
    expr {[llength $a] == [llength $b] ? {} : $n}
}
proc mark_netlist {before after id} {
    set bl [split $before \n]; set al [split $after \n]
    set i [first_diff $bl $al]
    if {$i eq {}} { error "the edits left the file unchanged" }
    while {$i > 0 && $i < [llength $al] && [regexp {^\s*\+} [lindex $al $i]]} { incr i -1 }
    join [linsert $al $i [mark_text $id]] \n
}
# a .mag's lines with the section each is in, and the index where its body starts
proc mag_body {lines} {
    set sec {}; set out {}
    foreach l $lines {
        if {[regexp {^<< (\S+) >>$} $l -> s]} { set sec $s }
        lappend out $sec
    }
    return $out
}
proc mag_body_lines {lines} {
    set secs [mag_body $lines]; set out {}
    foreach l $lines s $secs { if {$s ne {} && $s ne "checkpaint"} { lappend out $l } }
    return $out
}
proc mark_mag {before after id} {
    set bl [split $before \n]; set al [split $after \n]
    set ab [mag_body_lines $al]
    set j [first_diff [mag_body_lines $bl] $ab]
    if {$j eq {}} { error "the edits left the cell's body unchanged" }
    # back to the index in the whole file
    set secs [mag_body $al]; set i -1; set k -1
    foreach s $secs { incr i; if {$s ne {} && $s ne "checkpaint"} { incr k; if {$k == $j} break } }
    if {$k < $j} { set i [llength $al] }
    mark_mag_at $al $i $id
}
# The lines of a .mag with the mark written before line index I (returned as text).
proc mark_mag_at {al i id} {
    set secs [mag_body $al]
    # a changed line inside a use block (use, timestamp, transform, box) or a port line: mark before
    # the use or rlabel line it belongs to
    while {$i > 0 && $i < [llength $al] && [regexp {^(timestamp|transform|box|array|port) } [lindex $al $i]]} { incr i -1 }
    # the label sits on the cell's first rectangle of paint (inside its bounding box)
    set x 0; set y 0
    foreach l $al s $secs { if {$s ne {} && $s ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) } $l -> x y]} break }
    set ins [list "<< labels >>" "rlabel comment $x $y $x $y 0 [mark_label $id]"]
    set sec [lindex $secs $i]; set cur [expr {$i < [llength $al] ? [lindex $al $i] : {}}]
    if {$sec eq "labels" && ![regexp {^<< } $cur]} {
        set ins [lrange $ins 1 end]
    } elseif {$sec ne {} && $sec ne "end" && ![regexp {^(<< |use )} $cur]} {
        lappend ins "<< $sec >>"
    }
    join [linsert $al $i {*}$ins] \n
}

# ---------------------------------------------------------------- layout edits (Magic)
# Defined inside Magic (sent as a script).  Coordinates are in um, in the top cell.
set ::MAGIC_PROCS {
proc um {v} { return [expr {round($v / 0.005)}] }
# A coordinate (um) is a number or LABEL.x / LABEL.y with an optional +/-offset: the centre of
# a top-cell label, so an edit follows the generated geometry when sizes change.
# Any arithmetic is allowed: {(xa.x+xb.x)/2}.
proc fault_c {tok} {
    if {[string is double -strict $tok]} { return $tok }
    set save [box values]
    set e $tok
    foreach {m lab ax} [regexp -all -inline {\m([A-Za-z_][A-Za-z0-9_]*)\.(x|y)\M} $tok] {
        lassign [fault_label_box $lab] a1 a2 a3 a4
        set v [expr {$ax eq "x" ? ($a1+$a3)/2.0*0.005 : ($a2+$a4)/2.0*0.005}]
        set e [string map [list $m "($v)"] $e]
    }
    box values {*}$save
    if {![regexp {^[-+*/(). 0-9eE]+$} $e] || [catch {expr $e} c]} {
        error "coordinate '$tok' is neither a number nor an expression of LABEL.x/LABEL.y"
    }
    return $c
}
proc fault_box {x1 y1 x2 y2} {
    units internal
    set v [lmap t [list $x1 $y1 $x2 $y2] { fault_c $t }]
    lassign $v x1 y1 x2 y2
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
}
proc fault_label_box {name} {
    units internal
    # a sentinel box: findlabel leaves the box alone when the label does not exist
    box values -999999 -999999 -999998 -999998
    if {[catch {findlabel $name} e]} { error "label '$name' not found: $e" }
    set b [box values]
    if {$b eq {} || [lindex $b 0] == -999999} { error "label '$name' not found in [cellname list self]" }
    return $b
}
# shift the selection by (dx,dy) internal units
proc fault_shift {dx dy} {
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
}
proc fault_inst_bbox {inst} {
    select clear
    if {[catch {select cell $inst}] || [lindex [what -list] 2] eq {}} { error "instance '$inst' not found" }
    return [select bbox]
}
# mag_move INST DX DY : move a subcell instance by (DX,DY) um.
proc mag_move {inst dx dy} {
    units internal
    set before [fault_inst_bbox $inst]
    fault_shift [um $dx] [um $dy]
    if {[fault_inst_bbox $inst] eq $before} { error "instance '$inst' did not move" }
    select clear
}
# mag_gencell INST KEY VAL ... : regenerate a gencell instance with changed parameters, in
# place (the new cell is re-centred on the old one, so its wiring stays where it was).
proc mag_gencell {inst args} {
    units internal
    set cd [instance list celldef $inst]
    if {$cd eq {}} { error "instance '$inst' not found" }
    set gtype [cellname list property $cd gencell]
    set lib [cellname list property $cd library]
    if {$gtype eq {}} { error "instance '$inst' ($cd) is not a gencell" }
    lassign [fault_inst_bbox $inst] x1 y1 x2 y2
    select clear
    magic::gencell ${lib}::$gtype $inst {*}$args
    set nd [instance list celldef $inst]
    if {$nd eq {} || $nd eq $cd} { error "gencell $inst ($cd) unchanged after setting $args" }
    lassign [fault_inst_bbox $inst] u1 u2 u3 u4
    fault_shift [expr {(($x1+$x2)-($u1+$u3))/2}] [expr {(($y1+$y2)-($u2+$u4))/2}]
    select clear
}
# mag_fet_trim nmos|pmos|mvnmos|mvpmos X1 Y1 X2 Y2 SIDE D : shrink the width of the one flattened FET of
# that type whose channel lies in the box (the box must hold only that one channel of the
# type), by D um at its SIDE (top|bottom for a vertical channel, left|right for a horizontal
# one): channel and diffusion/contacts are erased in that strip and the gate poly painted
# back, so gate and S/D stay connected.  Error if the box holds no such channel.
proc mag_fet_trim {type x1 y1 x2 y2 side d} {
    select clear; fault_box $x1 $y1 $x2 $y2
    set sb [box values]
    set found {}
    set kinds {nmos {ndiff ndiffc} pmos {pdiff pdiffc} mvnmos {mvndiff mvndiffc} mvpmos {mvpdiff mvpdiffc}}
    if {![dict exists $kinds $type]} { error "type must be one of [dict keys $kinds], not $type" }
    foreach {chan diff} [dict filter $kinds key $type] {
        box values {*}$sb
        select clear; select area $chan
        if {[lsearch [lindex [what -list] 0] $chan] >= 0} { lappend found $chan $diff [select bbox] }
    }
    select clear
    if {[llength $found] == 0} { error "no $type channel in the box" }
    lassign $found chan diff cb
    lassign $cb c1 c2 c3 c4
    set dd [um $d]; set m [um 0.6]
    switch -- $side {
        top    { if {$dd >= $c4-$c2} { error "trim $d um >= channel width" }; set s [list [expr {$c1-$m}] [expr {$c4-$dd}] [expr {$c3+$m}] $c4]; set p [list $c1 [expr {$c4-$dd}] $c3 $c4] }
        bottom { if {$dd >= $c4-$c2} { error "trim $d um >= channel width" }; set s [list [expr {$c1-$m}] $c2 [expr {$c3+$m}] [expr {$c2+$dd}]]; set p [list $c1 $c2 $c3 [expr {$c2+$dd}]] }
        right  { if {$dd >= $c3-$c1} { error "trim $d um >= channel width" }; set s [list [expr {$c3-$dd}] [expr {$c2-$m}] $c3 [expr {$c4+$m}]]; set p [list [expr {$c3-$dd}] $c2 $c3 $c4] }
        left   { if {$dd >= $c3-$c1} { error "trim $d um >= channel width" }; set s [list $c1 [expr {$c2-$m}] [expr {$c1+$dd}] [expr {$c4+$m}]]; set p [list $c1 $c2 [expr {$c1+$dd}] $c4] }
        default { error "side must be top, bottom, left or right" }
    }
    box values {*}$s
    foreach l [concat $chan $diff] { erase $l }
    box values {*}$p
    paint poly
}
# mag_paint LAYER X1 Y1 X2 Y2 : paint a rectangle (um).
proc mag_paint {layer x1 y1 x2 y2} { select clear; fault_box $x1 $y1 $x2 $y2; paint $layer }
# mag_erase LAYER X1 Y1 X2 Y2 : erase LAYER in a rectangle (um); error if none was there.
proc mag_erase {layer x1 y1 x2 y2} {
    select clear; fault_box $x1 $y1 $x2 $y2
    select area $layer
    if {[lindex [what -list] 0] eq {}} { error "no $layer in the box to erase" }
    select clear
    erase $layer
}
# mag_bridge LAYER LABEL_A LABEL_B W : paint an L-shaped LAYER path W um wide from the
# centre of top-cell label A to the centre of label B (shorts the two nets).
proc mag_bridge {layer la lb w} {
    lassign [fault_label_box $la] a1 a2 a3 a4
    lassign [fault_label_box $lb] b1 b2 b3 b4
    set ax [expr {($a1+$a3)/2}]; set ay [expr {($a2+$a4)/2}]
    set bx [expr {($b1+$b3)/2}]; set by [expr {($b2+$b4)/2}]
    set h [expr {[um $w]/2}]
    set xl [expr {min($ax,$bx)}]; set xh [expr {max($ax,$bx)}]
    set yl [expr {min($ay,$by)}]; set yh [expr {max($ay,$by)}]
    select clear
    box values [expr {$xl-$h}] [expr {$ay-$h}] [expr {$xh+$h}] [expr {$ay+$h}]; paint $layer
    box values [expr {$bx-$h}] [expr {$yl-$h}] [expr {$bx+$h}] [expr {$yh+$h}]; paint $layer
}
# mag_cut LAYER LABEL DX1 DY1 DX2 DY2 : erase LAYER in a box given relative (um) to the centre
# of a top-cell label (opens the wire the label sits on); error if no LAYER was there.
proc mag_cut {layer lab dx1 dy1 dx2 dy2} {
    lassign [fault_label_box $lab] a1 a2 a3 a4
    set cx [expr {($a1+$a3)/2*0.005}]; set cy [expr {($a2+$a4)/2*0.005}]
    mag_erase $layer [expr {$cx+$dx1}] [expr {$cy+$dy1}] [expr {$cx+$dx2}] [expr {$cy+$dy2}]
}
}

# ---------------------------------------------------------------- one fault
proc copy_tree {dst} {
    file delete -force $dst
    file mkdir $dst
    foreach e [glob -nocomplain -tails -directory $::ROOT * .*] {
        if {$e in {. .. .git build}} continue
        file copy [file join $::ROOT $e] [file join $dst $e]
    }
}

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# Split 'a; b; c' into Tcl command lists (each a proper list).
proc split_cmds {how} {
    set out {}
    foreach c [split $how ";"] {
        set c [string trim $c]
        if {$c eq {}} continue
        if {[catch {llength $c}]} { error "edit '$c' is not a well-formed command" }
        lappend out $c
    }
    return $out
}

proc run_bench_in {tree bench corner {form short}} {
    set rb [file join $tree flow run_bench.tcl]
    set rc [catch {exec tclsh $rb $bench $corner -form $form 2>@1} out]
    set rf [file join $tree build results $bench [corner_dir $corner].res]
    set d [dict create]
    if {[file exists $rf]} {
        # HANG lines under HANG and ERROR (flow/common.tcl)
        set d [read_result_file $rf]
    } else {
        dict set d ERROR "no result file ([string range $out 0 300])"
    }
    if {$rc && ![dict exists $d ERROR]} { dict set d ERROR "run_bench failed: [string range $out 0 300]" }
    return $d
}

# Apply a row's edits.  Commands go to `where` until an `in FILE` command switches the file
# (so one fault can edit a cell and the netlist that instantiates it).  Every file touched
# must change.
proc apply_edits {tree where cmds id} {
    set groups [list $where {}]
    foreach c $cmds {
        if {[lindex $c 0] eq "in"} {
            if {[llength $c] != 2} { error "'in' takes one file: $c" }
            lappend groups [lindex $c 1] {}
        } else {
            lset groups end [concat [lindex $groups end] [list $c]]
        }
    }
    foreach {file gcmds} $groups {
        if {$gcmds eq {}} { error "no edit commands for $file" }
        apply_group $tree $file $gcmds $id
    }
}

proc apply_group {tree where cmds id} {
    set f [file join $tree $where]
    if {![file exists $f]} { error "target $where does not exist in the copy" }
    set before [slurp $f]
    set mag {}; set net {}
    foreach c $cmds {
        set p [lindex $c 0]
        if {[string match mag_* $p]} { lappend mag $c } elseif {[info commands edit::$p] ne {}} { lappend net $c } else {
            error "unknown edit procedure '$p'"
        }
    }
    if {$net ne {} && $mag ne {}} { error "one row edits either a netlist or a layout, not both" }
    if {$net ne {}} {
        set t $before
        foreach c $net {
            if {[catch {set t [edit::[lindex $c 0] $t {*}[lrange $c 1 end]]} e]} { error "edit '$c': $e" }
        }
        if {[catch {mark_netlist $before $t $id} t]} { error "$where: $t" }
        spit $f $t
    } else {
        if {[file extension $f] ne ".mag"} { error "Magic edits need a .mag target, not $where" }
        set dir [file dirname $f]; set cell [file rootname [file tail $f]]
        set s "$::MAGIC_PROCS\nload $cell\nselect top cell\nexpand\nset ::fault_ok 1\n"
        foreach c $mag {
            append s "if {\[catch {[list {*}$c]} e\]} { puts \"FAULTEDIT_FAIL {[string map {\" '} $c]}: \$e\"; set ::fault_ok 0 } else { puts \"FAULTEDIT_OK\" }\n"
        }
        append s "if {\$::fault_ok} { load $cell; writeall force }\nputs FAULTEDIT_END\nquit -noprompt\n"
        set sf [file join $dir _fault_edit.tcl]; spit $sf $s
        set rcf [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
        set cwd [pwd]; cd $dir
        catch {exec magic -dnull -noconsole -rcfile $rcf $sf 2>@1} out
        cd $cwd
        spit [file join $dir _fault_edit.log] $out
        if {[regexp {FAULTEDIT_FAIL ([^\n]*)} $out -> m]} { error "layout edit failed: $m" }
        if {![string match *FAULTEDIT_END* $out] || [regexp -all {FAULTEDIT_OK} $out] != [llength $mag]} {
            error "Magic did not run all edits (log [file join $dir _fault_edit.log])"
        }
        if {[catch {mark_mag $before [slurp $f] $id} t]} { error "$where: $t" }
        spit $f $t
    }
}

# Benches whose figures come out of one and the same transient: cp4_load runs its deck through
# flow/stress.tcl -deck, so its result holds the cp4_stress figures (max_vgs ...) of that run, and
# cp4_stress in the short/fault form runs the same deck.  A spec row of either bench may be the catch
# of a fault checked by the other.
array set ::SAMERUN {cp4_load cp4_stress cp4_stress cp4_load}

# Evaluate one catch term against result dict d; returns {caught text}.
proc eval_term {term d tree corner bench lf} {
    set term [string trim $term]
    if {[regexp {^spec:(\S+)$} $term -> sid]} {
        set rows [spec_rows $tree]
        if {![dict exists $rows $sid]} { error "spec row '$sid' not found" }
        set row [dict get $rows $sid]
        set rb [dict get $row bench]
        if {$rb ne $bench && !([info exists ::SAMERUN($bench)] && $rb in $::SAMERUN($bench))} {
            error "spec row $sid is measured by $rb, not $bench"
        }
        set fig [dict get $row measure]; set chk [dict get $row check]; set lim [dict get $row limit]
        # faults run the short (or fault) form: its own limit where the row gives one
        if {[dict get $row ci_limit] ne "-"} { set lim [dict get $row ci_limit] }
        if {$chk eq "report"} { error "spec row $sid has check '$chk': cannot fail" }
        if {![dict exists $d $fig]} { error "figure $fig missing from $bench" }
        set v [dict get $d $fig]
        # a figure that is not a finite number is a broken run, not a catch
        if {![is_number $v]} { error "figure $fig is '$v'" }
        lassign [verdict::judge $chk $lim $v] ok why
        return [list [expr {!$ok}] "$fig=[format %.4g $v] (spec $sid: $chk $lim)"]
    }
    if {[regexp {^msg~(.+)$} $term -> re]} {
        # the check's log must say it (e.g. the DRC rule name)
        if {![file exists $lf]} { error "no log of $bench to search for '$re'" }
        set hit [regexp -line -- $re [slurp $lf] mline]
        return [list $hit [expr {$hit ? "log: [string trim $mline]" : "log has no '$re'"}]]
    }
    if {[regexp {^(\S+)\s*(<=|>=|==|!=|<|>)\s*(\S+)$} $term -> fig op lim]} {
        if {![dict exists $d $fig]} { error "figure $fig missing from $bench" }
        set v [dict get $d $fig]
        if {![is_number $v]} { error "figure $fig is '$v'" }
        return [list [verdict::compare $v $op $lim] "$fig=[format %.4g $v] (caught if $op $lim)"]
    }
    error "catch term '$term' not understood"
}

proc eval_catch {expr d tree corner bench lf} {
    # terms joined by " or " (any) or " and " (all); a bar would split the table row
    set e [regsub -all {\s+or\s+} $expr \x01]
    set e2 [regsub -all {\s+and\s+} $e \x02]
    set hasor [expr {[string first \x01 $e2] >= 0}]; set all [expr {[string first \x02 $e2] >= 0}]
    if {$hasor && $all} { error "mix of or and and in '$expr'" }
    set terms [split [string map {\x02 \x01} $e2] \x01]
    set res [expr {$all ? 1 : 0}]; set txt {}
    foreach t $terms {
        lassign [eval_term $t $d $tree $corner $bench $lf] c m
        lappend txt $m
        set res [expr {$all ? ($res && $c) : ($res || $c)}]
    }
    return [list $res [join $txt "; "]]
}

# The control's result from the main build, or why it cannot serve (the rule in the header):
# returns {dict ""} or {"" why}.  It serves when it holds a figure of the short form made from
# today's inputs on a commit (flow/inputs.tcl: its `_inputs` the hash of the bench's inputs now,
# its `_commit` a commit git finds, not -dirty, not none).
proc main_control {bench cdir} {
    set mf [file join $::BUILD results $bench $cdir.res]
    set rel "build/results/$bench/$cdir.res"
    if {![file exists $mf]} { return [list "" "no $rel"] }
    # read strictly (flow/common.tcl): an unreadable, empty or truncated file is an ERROR there
    set d [read_result_file $mf]
    if {[dict exists $d ERROR]} { return [list "" "$rel has no figure: [lindex [dict get $d ERROR] 0]"] }
    if {[dict get $d _form] ne "short"} { return [list "" "$rel is of the [dict get $d _form] form, not short"] }
    # the bench's row in the main tree's tables (the planter points FLOW_BENCH_TABLES at a copy's)
    set row {}
    foreach t [tree_tables $::ROOT] {
        if {[catch {read_table $t} rows]} { return [list "" "bench table [file tail $t]: $rows"] }
        foreach r $rows { if {[dict exists $r bench] && [dict get $r bench] eq $bench} { set row $r } }
    }
    if {$row eq {}} { return [list "" "no bench table of the main tree defines $bench"] }
    if {[catch {inputs::bench_manifest $::ROOT $bench $row} now]} { return [list "" "the inputs of $bench cannot be hashed: $now"] }
    set why [inputs::result_problem $::ROOT $d $mf $now]
    if {$why ne ""} { return [list "" "$rel: $why"] }
    list $d ""
}

# Run prep benches (a flat list bench corner ...) in the copy; returns "" or the first failure as
# {error message} or {hang message}.
proc run_preps {tree list what} {
    foreach {pb pc} $list {
        set d [run_bench_in $tree $pb $pc]
        if {[dict exists $d HANG]} { return [list hang "$what $pb: HANG [join [dict get $d HANG] {; }]"] }
        if {[dict exists $d ERROR]} { return [list error "$what $pb failed: [join [dict get $d ERROR] {; }]"] }
    }
    return ""
}

# A row's prep entries: {pre post}, each a flat list bench corner ...  Entries run before the edits;
# one written >bench@corner runs after them (a view derived from the edited file, e.g. the tile's
# extraction after a bitcell layout edit).  A malformed entry is an error.
proc prep_lists {row} {
    set pre {}; set post {}
    if {[dict get $row prep] ne "-"} {
        foreach p [split [dict get $row prep] ,] {
            set p [string trim $p]
            set after [expr {[string index $p 0] eq ">"}]
            if {![regexp {^>?([^@]+)@(\S+)$} $p -> pb pc]} { error "prep '$p' is not bench@corner" }
            if {$after} { lappend post $pb $pc } else { lappend pre $pb $pc }
        }
    }
    list $pre $post
}
# The bench tables of a tree (its own, and the planter's test benches).
proc tree_tables {tree} {
    set tabs [lsort [glob -nocomplain [file join $tree benches * benches.tsv]]]
    set ft [file join $tree tests cases faults benches.tsv]
    if {[file exists $ft]} { lappend tabs $ft }
    return $tabs
}
# A prep template: one copy of the repository with one list of pre-edit prep benches run in it,
# made at the start of every run (never kept from an earlier one) for the rows that share the list;
# each such fault copies it instead of running the list itself.  Returns "" or {error|hang msg}.
proc make_template {tdir pre} {
    set tree [file join $tdir tree]
    copy_tree $tree
    set ::env(FLOW_BENCH_TABLES) [tree_tables $tree]
    run_preps $tree $pre "prep"
}
# A fault's tree from its template: the template's tree copied whole (build/ with the prep's output
# included).  Magic writes the folder of a subcell read from another folder into the parent's .mag
# (use ... <path>), so the template's path in a .mag under build/ becomes the fault tree's.
proc tree_from_template {tdir tree} {
    set src [file join $tdir tree]
    if {![file isdirectory $src]} { error "no prep template $src" }
    file delete -force $tree
    file mkdir [file dirname $tree]
    file copy $src $tree
    set todo [list [file join $tree build]]
    while {[llength $todo]} {
        set todo [lassign $todo d]
        foreach f [glob -nocomplain -directory $d *] {
            if {[file isdirectory $f]} { lappend todo $f; continue }
            if {[file extension $f] ne ".mag"} continue
            set t [slurp $f]
            if {[string first $src/ $t] >= 0} { spit $f [string map [list $src/ $tree/] $t] }
        }
    }
}

# Run one fault row (tdir: its prep template, {} when it has no pre-edit prep); returns {verdict
# message} with verdict caught|escaped|error|hang (a run that did not end within its hang guard:
# no verdict on the fault).
proc run_fault {row {tdir {}}} {
    set id [dict get $row id]
    set dir [file join $::BUILD faults $id]
    set tree [file join $dir tree]
    if {[catch {prep_lists $row} pp]} { return [list error $pp] }
    lassign $pp pre post
    if {$tdir ne {}} {
        if {[catch {tree_from_template $tdir $tree} e]} { return [list error "prep template: $e"] }
    } else {
        copy_tree $tree
    }
    set ::env(FLOW_BENCH_TABLES) [tree_tables $tree]
    if {$tdir eq {} && [set e [run_preps $tree $pre "prep"]] ne ""} { return $e }
    set bench [dict get $row check]; set corner [dict get $row corner]; set form short
    # check BENCH/FORM: the faulty copy runs BENCH in that form (cp4_load/fault: enable at 5 uA,
    # then 20 uA, each segment held to the same steady-state test as the short form); the
    # control stays the clean design's short-form result (same bench, same settled figures).
    regexp {^([^/]+)/(\S+)$} $bench -> bench form
    set cdir [corner_dir $corner]
    # Control: the clean design must NOT be caught, or the catch proves nothing.  Its result is
    # the main build's when fresh and of the short form (main_control, the rule in the header),
    # else the check run in the copy before the edits.
    if {!$::dry} {
        if {$::control eq "always"} {
            set why "-control always"
        } elseif {[string match *msg~* [dict get $row catch]]} {
            set why "the catch reads the check's log"
        } else {
            lassign [main_control $bench $cdir] cd why
        }
        if {$why ne ""} {
            set cd [run_bench_in $tree $bench $corner]
            set cl [file join $dir clean_log.txt]
            set tl [file join $tree build run $bench $cdir log.txt]
            if {[file exists $tl]} { file copy -force $tl $cl }
            set csrc "control run \[$why\]"
        } else {
            set cl [file join $::BUILD run $bench $cdir log.txt]; set csrc "build/results"
        }
        if {[dict exists $cd HANG]} {
            return [list hang "clean check ($csrc): HANG [join [dict get $cd HANG] {; }]"]
        }
        if {[dict exists $cd ERROR]} {
            return [list error "clean check ($csrc) has no valid result: [join [dict get $cd ERROR] {; }]"]
        }
        if {[catch {eval_catch [dict get $row catch] $cd $tree $corner $bench $cl} r]} { return [list error "clean check ($csrc): $r"] }
        lassign $r cc cm
        if {$cc} { return [list error "the clean design is caught too ($csrc: $cm): this fault proves nothing"] }
    }
    if {[catch {apply_edits $tree [dict get $row where] [split_cmds [dict get $row how]] $id} e]} {
        return [list error "edit did not apply: $e"]
    }
    if {$::dry} { return [list edited "edits applied in $tree"] }
    if {[set e [run_preps $tree $post "post-edit prep"]] ne ""} { return $e }
    set d [run_bench_in $tree $bench $corner $form]
    if {[dict exists $d HANG]} { return [list hang "check $bench: HANG [join [dict get $d HANG] {; }]"] }
    if {[dict exists $d ERROR]} { return [list error "check $bench failed to run: [join [dict get $d ERROR] {; }]"] }
    set lf [file join $tree build run $bench $cdir log.txt]
    if {[catch {eval_catch [dict get $row catch] $d $tree $corner $bench $lf} r]} { return [list error $r] }
    lassign $r c m
    # the check's own words: DRC rule lines, LVS verdict/property lines (first two found)
    if {[file exists $lf]} {
        set said {}
        foreach l [split [slurp $lf] \n] {
            if {[regexp {^\s*\S+: \d+ x .*$|circuit1:.*circuit2:|Final result:.*$|^drc: .*$} $l]} {
                lappend said [regsub -all {\s+} [string trim $l] " "]
            }
            if {[llength $said] >= 2} break
        }
        if {$said ne {}} { append m " | [join $said { / }]" }
    }
    append m " | clean ($csrc): [regsub -all {; log has no [^;|]*| \((caught if|spec) [^)]*\)} $cm {}]"
    return [list [expr {$c ? "caught" : "escaped"}] $m]
}

# ---------------------------------------------------------------- main
# Sourced by a test (tests/test_layout_gates.tcl: the procs above on a scratch copy), it stops here.
if {[file normalize $::argv0] ne $::SELF} return
set table [file join $::ROOT faults faults.tsv]
# jobs: FLOW_JOBS as given (default 2), or -jobs N; either must be a positive integer
proc jobs_ok {v what} {
    if {![regexp {^[1-9][0-9]*$} $v]} { die "$what must be a positive integer (fault runs at a time), not '$v'" }
    return $v
}
set jobs [expr {[info exists ::env(FLOW_JOBS)] ? [jobs_ok $::env(FLOW_JOBS) FLOW_JOBS] : 2}]
set only {}; set one {}; set from {}; set tmpl {}; set listonly 0; set ::dry 0; set ::control auto; set orderonly 0
set costf [file join $::ROOT benches ci_cost.tsv]
set a $argv
while {[llength $a]} {
    set a [lassign $a k]
    switch -- $k {
        -table { set a [lassign $a table] }
        -only  { set a [lassign $a only]; set only [split $only ,] }
        -jobs  { set a [lassign $a jobs]; jobs_ok $jobs -jobs }
        -one   { set a [lassign $a one] }
        -from  { set a [lassign $a from] }
        -template { set a [lassign $a tmpl tmplprep] }
        -list  { set listonly 1 }
        -order { set orderonly 1 }
        -cost  { set a [lassign $a costf] }
        -dry   { set ::dry 1 }
        -control { set a [lassign $a ::control]; if {$::control ni {auto always}} { die "-control auto|always" } }
        default { die "unknown option $k (use -table F -only ids -jobs N -list -order -cost F -dry -control auto|always)" }
    }
}
if {$tmpl ne {}} {
    # child mode: make one prep template, print one machine line
    set t0 [::tcl::clock::milliseconds]
    if {[catch {make_template $tmpl $tmplprep} r]} { set r [list error "internal: $r"] }
    if {$r eq ""} { set r [list ok ""] }
    puts "FAULTRESULT [list [lindex $r 0] [lindex $r 1] [format %.1f [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]]"
    exit 0
}
if {[catch {set rows [read_table $table]} e]} { die $e }
set need {id block status where prep how check corner catch note}
set ids {}
foreach r $rows {
    foreach k $need { if {![dict exists $r $k]} { die "$table:[dict get $r _line]: missing column $k" } }
    if {[dict get $r status] ni {active passes pending}} { die "$table:[dict get $r _line]: status must be active, passes or pending" }
    if {[dict get $r id] in $ids} { die "$table: duplicate fault id [dict get $r id]" }
    lappend ids [dict get $r id]
}
# A table with no fault rows (a header alone) would close with "faults: 0 caught, 0 escaped" and
# show nothing caught: an ERROR, before anything runs.
set nrows [llength $rows]
if {!$nrows} { die "$table has no fault rows (a header alone): no fault to plant, nothing shown caught" }

if {$one ne {}} {
    # child mode: run one fault (from its prep template, -from DIR), print one machine line
    foreach r $rows { if {[dict get $r id] eq $one} { set row $r } }
    if {![info exists row]} { die "no fault $one" }
    set t0 [::tcl::clock::milliseconds]
    if {[catch {run_fault $row $from} r]} { set r [list error "internal: $r"] }
    set s [format %.1f [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]
    puts "FAULTRESULT [list [lindex $r 0] [lindex $r 1] $s]"
    exit 0
}

if {$only ne {}} {
    foreach o $only { if {$o ni $ids} { die "-only: no fault '$o' in $table" } }
    set rows [lmap r $rows { expr {[dict get $r id] in $only ? $r : [continue]} }]
}
if {![info exists ::env(PDK_ROOT)]} { die "PDK_ROOT is not set" }

set pending [lmap r $rows { expr {[dict get $r status] eq "pending" ? $r : [continue]} }]
set active  [lmap r $rows { expr {[dict get $r status] ne "pending" ? $r : [continue]} }]
if {$listonly} {
    foreach r $rows { puts [format "%-8s %-22s %-10s %s" [dict get $r status] [dict get $r id] [dict get $r check] [dict get $r note]] }
    exit 0
}

# The jobs: one prep template per distinct pre-edit prep list (build/faults/_prep/<n>), then the
# faults, each started once its template is made; up to $jobs at a time, each in a child tclsh.
set T0 [::tcl::clock::milliseconds]
set queue {}; set tkeys {}; array set tdir {}; array set tdone {}
foreach r $active {
    if {[catch {lindex [prep_lists $r] 0} pre] || $pre eq {}} { continue }
    if {$pre ni $tkeys} {
        lappend tkeys $pre
        set tdir($pre) [file join $::BUILD faults _prep [llength $tkeys]]
        lappend queue [list template $pre]
    }
}
# Faults start longest first: a fault's cost is its own measured run (row fault:ID of
# benches/ci_cost.tsv, written by `make ci-time`), else the measured cost of its check bench's run
# and of the benches it runs after its edits (a bench not listed costs 0), so the long pump
# transients do not start last beside an idle core.  Equal costs keep the table's order.
set ::cost [dict create]
if {[file exists $costf]} {
    if {[catch {read_table $costf} crows]} { die "cost table: $crows" }
    foreach cr $crows {
        if {![dict exists $cr bench] || ![dict exists $cr ci_s] || ![string is double -strict [dict get $cr ci_s]]} {
            die "$costf:[dict get $cr _line]: not a row 'bench | ci_s' with a number of seconds"
        }
        dict set ::cost [dict get $cr bench] [dict get $cr ci_s]
    }
}
proc fault_cost {r} {
    if {[dict exists $::cost fault:[dict get $r id]]} { return [dict get $::cost fault:[dict get $r id]] }
    set c 0.0
    set benches [list [lindex [split [dict get $r check] /] 0]]
    if {![catch {prep_lists $r} pp]} { foreach {b -} [lindex $pp 1] { lappend benches $b } }
    foreach b $benches { if {[dict exists $::cost $b]} { set c [expr {$c + [dict get $::cost $b]}] } }
    return $c
}
set byc {}; set k 0
foreach r $active { lappend byc [list [fault_cost $r] [incr k] $r] }
foreach x [lsort -real -decreasing -index 0 [lsort -integer -index 1 $byc]] {
    set r [lindex $x 2]
    set pre {}
    catch {lindex [prep_lists $r] 0} pre
    lappend queue [list fault $r [expr {[info exists tdir($pre)] ? $tdir($pre) : {}}] $pre]
}
if {$orderonly} {
    foreach j $queue {
        if {[lindex $j 0] eq "fault"} { puts [format "%-22s %8.1f s" [dict get [lindex $j 1] id] [fault_cost [lindex $j 1]]] }
    }
    exit 0
}
set running 0; array set result {}
# Start the first job that can run (a template, or a fault whose template is made); returns 0 when
# none can, 1 when one was started or settled without a run (its template failed).
proc start_next {} {
    global queue running tdone result
    for {set i 0} {$i < [llength $queue]} {incr i} {
        set j [lindex $queue $i]
        if {[lindex $j 0] eq "template"} break
        set pre [lindex $j 3]
        if {[lindex $j 2] eq {} || [info exists tdone($pre)]} break
    }
    if {$i >= [llength $queue]} { return 0 }
    set queue [lreplace $queue $i $i]
    if {[lindex $j 0] eq "template"} {
        set pre [lindex $j 1]
        set ch [open "|[list tclsh $::SELF -template $::tdir($pre) $pre] 2>@1" r]
        set tag "prep [file tail $::tdir($pre)]"
    } else {
        lassign $j - r td pre
        set id [dict get $r id]
        if {$td ne {} && [lindex $tdone($pre) 0] ne "ok"} {
            # its template failed: the fault fails with it, unrun
            lassign $tdone($pre) v m s
            set result($id) [list $v "prep template [file tail $td]: $m" 0]
            puts [format "done   %-22s %-8s %6ss (prep template failed)" $id $v 0]
            return 1
        }
        set ch [open "|[list tclsh $::SELF -table $::table -control $::control {*}[expr {$::dry ? "-dry" : ""}] -one $id -from $td] 2>@1" r]
        set tag $id
    }
    fconfigure $ch -blocking 0
    fileevent $ch readable [list child_out $ch $j $tag]
    incr running
    puts "start  $tag"
    return 1
}
# start jobs up to $jobs running; when none runs and none can start, the run is over
proc fill {} {
    while {$::running < $::jobs && [start_next]} {}
    if {$::running == 0} { set ::alldone 1 }
}
proc child_out {ch job tag} {
    global running result tdone
    if {[gets $ch line] >= 0} {
        if {[string match "FAULTRESULT *" $line]} { set ::last($tag) [string range $line 12 end] }
        return
    }
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        catch {close $ch}
        set r [expr {[info exists ::last($tag)] ? $::last($tag) : [list error "child process gave no result" 0]}]
        if {[lindex $job 0] eq "template"} {
            set tdone([lindex $job 1]) $r
        } else {
            set result([dict get [lindex $job 1] id]) $r
        }
        puts [format "done   %-22s %-8s %6ss" $tag [lindex $r 0] [lindex $r 2]]
        incr running -1
        fill
    }
}
set ::alldone 0
fill
if {!$::alldone} { vwait ::alldone }
# a job left in the queue could never start (cannot happen: templates start first); not silent
foreach j $queue { if {[lindex $j 0] eq "fault"} { set result([dict get [lindex $j 1] id]) [list error "never started" 0] } }
foreach pre $tkeys {
    lassign $tdone($pre) v m s
    puts [format "prep template %-3s %-8s %6ss  %s" [file tail $tdir($pre)] $v $s [join [lmap {b c} $pre {string cat $b @ $c}] ,]]
}

# verdicts: an active row is caught or not; a passes row (an edit inside what the check must accept)
# passes when not caught and is REJECTED when caught
set ncaught 0; set nesc 0; set nerr 0; set nedit 0; set nhang 0; set npassed 0; set nrej 0
puts ""
puts [format "%-16s | %-54s | %-20s | %-8s | %6s | %s" fault "where planted (edit procedures; full edits in the table)" check verdict "time_s" "figure or message"]
puts [string repeat - 150]
foreach r $active {
    set id [dict get $r id]
    lassign $result($id) v m s
    if {[dict get $r status] eq "passes"} {
        switch -- $v { caught { set v rejected } escaped { set v passed } }
    }
    switch -- $v { caught { incr ncaught } escaped { incr nesc } passed { incr npassed } rejected { incr nrej } edited { incr nedit } hang { incr nhang } default { incr nerr } }
    set procs {}; foreach c [split_cmds [dict get $r how]] { set p [lindex $c 0]; if {$p eq "in"} { set p "in [lindex $c 1]" }; if {[lindex $procs end] ne $p} { lappend procs $p } }
    set where "[dict get $r where]: [join $procs {, }]"
    set chk "[dict get $r check]@[dict get $r corner]"
    puts [format "%-16s | %-54s | %-20s | %-8s | %6s | %s" $id $where $chk [string toupper $v] $s $m]
}
if {[llength $pending]} {
    puts ""
    puts "pending rows (not run: target, check or a passing clean design missing; see note):"
    set known [expr {[catch {load_benches} kb] ? {} : [dict keys $kb]}]
    foreach r $pending {
        set hint {}
        set w [dict get $r where]
        set tw [expr {[string match build/* $w] || [file exists [file join $::ROOT $w]]}]
        if {$tw && [lindex [split [dict get $r check] /] 0] in $known} { set hint " \[target and check exist now\]" }
        puts [format "  %-20s %-40s %s%s" [dict get $r id] $w [dict get $r note] $hint]
    }
}
set npend [llength $pending]
# the rows run and listed against the table's: every row of the table unless -only chose some
set trel [expr {[string first $::ROOT/ [file normalize $table]] == 0 ? [string range [file normalize $table] [string length $::ROOT/] end] : $table}]
puts "fault rows: [llength $active] run, $npend pending (listed, not run), of $nrows row[expr {$nrows == 1 ? {} : {s}}] in $trel[expr {$only ne {} ? " (-only: [llength $rows] chosen)" : {}}]"
set tot [format %.1f [expr {([::tcl::clock::milliseconds]-$T0)/1000.0}]]
puts ""
puts "fault run: ${tot} s wall, [llength $active] run, [llength $tkeys] prep templates, [llength $pending] pending, $nerr errors, $nhang hang"
if {$::dry} { puts "dry run (edits only, no checks): $nedit edited, $nerr errors, $nhang hang"; exit [expr {$nerr + $nhang > 0}] }
# a fault whose run hung is neither caught nor escaped: a machine error, counted on the escaped
# side of the closing line (tests/run.tcl reads that line as "N passed, N failed")
if {$nhang} { puts "hang: $nhang fault[expr {$nhang == 1 ? {} : {s}}] with a run that did not end within its hang guard (not caught, not escaped: a machine error; counted as escaped below)" }
# a pending row is a fault the checks are not shown to catch: a failure, counted the same way
if {$npend} { puts "pending: $npend fault row[expr {$npend == 1 ? {} : {s}}] not run ([join [lmap r $pending {dict get $r id}] {, }]; causes in the notes above; counted as escaped below)" }
# a passes row did what it must when it passed: counted with the caught; one rejected is a failure
if {$npassed + $nrej} { puts "passes rows: $npassed passed as they must (counted as caught below), $nrej rejected (the check flags an edit inside its tolerance: counted as escaped below)" }
puts "faults: [expr {$ncaught + $npassed}] caught, [expr {$nesc + $nerr + $nhang + $npend + $nrej}] escaped"
exit [expr {($nesc + $nerr + $nhang + $npend + $nrej) > 0}]
