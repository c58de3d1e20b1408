#!/usr/bin/env tclsh
# Generate doc/hand_analysis.md (or FILE) from doc/hand_analysis.md.in.
#   tclsh flow/hand_analysis.tcl ?-out FILE?
# In the template:  <%= tcl-expression-or-command %> inserts a value,
#                   <% tcl-script %> runs silently (to set variables for later).
# A result that is missing or in error (flow/doc_lib.tcl) stops the expression that reads it:
# in its place the file says why with the marker of a value without a figure (ds::missing:
# "**MISSING** (... not run: no result file ...)", "**MISSING** (... ERROR: ...)"), and so does an
# expression that fails for another cause (a variable an earlier failed block did not set, a
# template error); the file is written, then the script exits 1 naming every such result.  Under
# the title, the runs (commits, benches, corners) the figures come from (ds::runs).
# Commands available: dev <corner> <figure>  (device bench result; error if missing),
#                     cpt, sz, sizeclock, cparf, tkv, eqvout (the pump as built, below),
#                     res <bench> <corner> <figure>, f <value> ?digits? (format, significant digits),
#                     fx <value> ?decimals? (fixed decimals),
#                     speclimit <id>, specbrief <id>, spectable (the frozen table as markdown).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] doc_lib.tcl]
set tpl [file join $::ROOT doc hand_analysis.md.in]
set out [file join $::ROOT doc hand_analysis.md]
foreach {k v} $argv {
    switch -- $k { -out { set out $v } default { die "unknown option $k" } }
}
set fh [open $tpl]; set text [read $fh]; close $fh

interp create calc
calc eval [list set ROOT $::ROOT]
# a figure of a run; an error with the text why not (recorded, flow/doc_lib.tcl)
proc res {bench corner fig} {
    lassign [ds::value $bench $corner $fig ""] ok v
    if {!$ok} { error "$bench @ $corner: $v" }
    return $v
}
proc dev {corner fig} { res devchar $corner $fig }
proc f {v {d 3}} { format "%.${d}g" $v }
proc fx {v {d 3}} { format "%.${d}f" $v }
set spec [spec_rows]
proc speclimit {id} { dict get $::spec $id limit }
proc specbrief {id} { dict get $::spec $id brief }
proc spectable {} {
    set o "| id | figure | condition | check | limit | figure as the brief writes it | unit | reason | corners (CI / sign-off) |\n|---|---|---|---|---|---|---|---|---|\n"
    dict for {id r} $::spec {
        append o "| $id | [dict get $r figure] | [dict get $r condition] | [dict get $r check] | [dict get $r limit] | [string map {| \\|} [dict get $r brief]] | [dict get $r unit] | [dict get $r reason] | [dict get $r ci_corners] / [dict get $r signoff_corners] |\n"
    }
    return $o
}
# The pump as built: the parasitic table and sizes (cells/cp4/), eq. (1) (flow/pump_eq.tcl).
#   cpt <kind> <name>       : a row of cells/cp4/cp4_cpar.tsv as written (fF, MHz or um)
#   sz <param>              : a .param of cells/cp4/cp4_sizes.spice
#   sizeclock sch|lay       : the sizing's clock (MHz) for the schematic / after layout (its header)
#   cparf <view> <k>        : Cpar of stage k's pump node in a view at the sizes (fF)
#   tkv <view> <k>          : C/(C+Cpar) of stage k (series sections: flow/pump_eq.tcl)
#   eqvout <view> <VDD> <Vclk> <f MHz> <Io uA> : Vout by eq. (1), ideal switches
source [file join $::ROOT flow pump_eq.tcl]
set szfile [file join $::ROOT cells cp4 cp4_sizes.spice]
if {[catch {
    peq::load [file join $::ROOT cells cp4 cp4_cpar.tsv]
    set sizes [peq::sizes $szfile]
} err]} { die $err }
proc cpt {kind name} {
    set v [peq::tab $kind $name]
    expr {$kind in {dev ring_f} ? $v : $v*1e15}
}
proc sz {name} { dict get $::sizes $name }
proc sizeclock {view} {
    set fh [open $::szfile]; set t [read $fh]; close $fh
    if {![regexp {clock ([0-9.]+) MHz \(after layout ([0-9.]+) MHz\)} $t -> s l]} { error "$::szfile: no clock in its header" }
    expr {$view eq "sch" ? $s : $l}
}
proc cparf {view k} { expr {[peq::cpar $view $k [sz cp_wn] [sz cp_wp]]*1e15} }
proc tkv {view k} { peq::tk {*}[peq::caps $view $k] [peq::cpar $view $k [sz cp_wn] [sz cp_wp]] }
proc eqvout {view vsup vc fmhz io} { lindex [peq::pump $view [sz cp_wn] [sz cp_wp] $vsup $vc [expr {$fmhz*1e6}] [expr {$io*1e-6}] 0.0] 1 }
# the per-stage Cpar table and the eq. (1) table (predicted against simulated, cp4_eq1 and cp4_pex_eq1)
proc pump_cpar_table {} {
    set rows ""
    foreach k {1 2 3 4} {
        # the larger of the two branches (flow/pump_eq.tcl, as the sizing takes it)
        set wire [expr {[peq::tabmax pump S$k/x?]*1e15}]
        set ds [expr {[peq::cdev sch [sz cp_wn] [sz cp_wp]]*1e15}]
        set dl [expr {[peq::cdev lay [sz cp_wn] [sz cp_wp]]*1e15}]
        set fr [expr {[peq::tabmax fringe S$k/x?]*1e15}]
        set mid [expr {$k > 2 ? [format %.1f [expr {[peq::tabmax mid S$k/m?]*1e15}]] : "-"}]
        append rows "| $k | [format %.1f $wire] | [format %.1f $ds] | [format %.1f $dl] | [format %.1f $fr] | $mid | [format %.1f [cparf sch $k]] | [format %.1f [cparf lay $k]] | [format %.4f [tkv sch $k]] | [format %.4f [tkv lay $k]] |\n"
    }
    return $rows
}
# one row of the eq. (1) table: a figure's predicted and simulated value from a bench's result
proc eq1_row {b c what lbl fig} {
    set p [res $b $c ${fig}_pred]; set s [res $b $c ${fig}_sim]
    return "| $c | $what | $lbl | [format %.3f $p] | [format %.3f $s] | [format %+.3f [expr {$s-$p}]] |\n"
}
proc pump_eq1_table {corners} {
    set rows ""
    foreach c $corners {
        foreach i {5 20} {
            foreach k {1 2 3 4} { append rows [eq1_row cp4_eq1 $c "$i uA" dV$k eq1_dv${k}_${i}u] }
            append rows [eq1_row cp4_eq1 $c "$i uA" **Vout** eq1_vout_${i}u]
        }
        append rows [eq1_row cp4_eq1 $c "0 uA" **Vout** eq1_vout_0u]
    }
    foreach c $corners { foreach i {5 20} { append rows [eq1_row cp4_pex_eq1 $c "$i uA, extracted" **Vout** eq1_vout_${i}u] } }
    return $rows
}
foreach p {res dev f fx speclimit specbrief spectable cpt sz sizeclock cparf tkv eqvout pump_cpar_table pump_eq1_table} { calc alias $p $p }

set result ""
set pos 0
while {[regexp -indices -start $pos {<%(=?)([^%]*)%>} $text all kind body]} {
    append result [string range $text $pos [expr {[lindex $all 0]-1}]]
    set k [string range $text {*}$kind]
    set b [string range $text {*}$body]
    if {[catch {
        if {$k eq "="} { set v [calc eval [list expr $b]] } else { calc eval $b; set v "" }
    } err]} {
        # commands (not expressions) are allowed after '=' too
        if {$k ne "=" || [catch {set v [calc eval $b]} err2]} {
            # a failed result is recorded by res; any other cause is recorded here
            if {$k eq "=" && [regexp {: (not run|ERROR): } $err2]} { set err $err2 }
            if {![regexp {: (not run|ERROR): } $err]} { ds::problem "template '<%$k[string trim $b]%>': $err" }
            set v [ds::missing $err]
        }
    }
    append result $v
    set pos [expr {[lindex $all 1]+1}]
}
append result [string range $text $pos end]
# the header names the runs of the figures (flow/doc_lib.tcl), under the title
set runs [ds::runs]
if {[regexp -indices -line {^# .*$} $result h]} {
    set e [lindex $h 1]
    set result "[string range $result 0 $e]\n\n$runs[string range $result [expr {$e + 1}] end]"
} else {
    set result "$runs\n\n$result"
}
file mkdir [file dirname $out]
set fh [open $out w]
puts -nonewline $fh "<!-- Generated by flow/hand_analysis.tcl from doc/hand_analysis.md.in and the device bench results. Do not edit. -->\n$result"
close $fh
puts "wrote $out"
ds::finish $out
