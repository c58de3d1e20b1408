#!/usr/bin/env tclsh
# Generate doc/hand_analysis.md from doc/hand_analysis.md.in.
# In the template:  <%= tcl-expression-or-command %> inserts a value,
#                   <% tcl-script %> runs silently (to set variables for later).
# Commands available: dev <corner> <figure>  (device bench result; error if missing),
#                     cpt, sz, sizeclock, cparf, tkv, eqvout (the pump as built, below),
#                     res <bench> <corner> <figure>, f <value> ?digits? (format, significant digits),
#                     fx <value> ?decimals? (fixed decimals),
#                     speclimit <id>, specbrief <id>, spectable (the frozen table as markdown).
source [file join [file dirname [info script]] common.tcl]
set tpl [file join $::ROOT doc hand_analysis.md.in]
set out [file join $::ROOT doc hand_analysis.md]
set fh [open $tpl]; set text [read $fh]; close $fh

interp create calc
calc eval [list set ROOT $::ROOT]
proc res {bench corner fig} {
    set d [read_result $bench $corner]
    if {[dict exists $d ERROR]} { error "$bench @ $corner: [dict get $d ERROR]" }
    if {![dict exists $d $fig]} { error "$bench @ $corner has no $fig" }
    return [dict get $d $fig]
}
proc dev {corner fig} { res devchar $corner $fig }
proc f {v {d 3}} { format "%.${d}g" $v }
proc fx {v {d 3}} { format "%.${d}f" $v }
set spec [spec_rows]
proc speclimit {id} { dict get $::spec $id limit }
proc specbrief {id} { dict get $::spec $id brief }
proc spectable {} {
    set o "| id | figure | condition | check | our limit | brief's figure | unit | reason | corners (CI / sign-off) |\n|---|---|---|---|---|---|---|---|---|\n"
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
        set wire [expr {max([cpt pump S$k/xa], [cpt pump S$k/xb])}]
        set ds [expr {[peq::cdev sch [sz cp_wn] [sz cp_wp]]*1e15}]
        set dl [expr {[peq::cdev lay [sz cp_wn] [sz cp_wp]]*1e15}]
        set fr [expr {max([cpt fringe S$k/xa], [cpt fringe S$k/xb])}]
        set mid [expr {$k > 2 ? [format %.1f [expr {max([cpt mid S$k/ma], [cpt mid S$k/mb])}]] : "-"}]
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
        if {$k eq "=" && [catch {set v [calc eval $b]} err2] == 0} {
        } else { die "hand_analysis template: '<%$k$b%>': $err" }
    }
    append result $v
    set pos [expr {[lindex $all 1]+1}]
}
append result [string range $text $pos end]
set fh [open $out w]
puts -nonewline $fh "<!-- Generated by flow/hand_analysis.tcl from doc/hand_analysis.md.in and the device bench results. Do not edit. -->\n$result"
close $fh
puts "wrote $out"
