#!/usr/bin/env tclsh
# The pump's sizing loop closed through the layout (make cpar-loop):
#   tclsh flow/cpar_feedback.tcl ?-iter N? ?-table-only 1? ?-check 1?
# One pass: layout (flow/layout.tcl cp4) -> extraction (flow/pex.tcl cp4 cp4) -> device C bench
# (cp4_nodecap at tt_nom_27) -> the ring alone extracted and simulated beside the schematic ring
# (cp4_pex_ring, cp4_ring_lay at tt_nom_27) -> cells/cp4/cp4_cpar.tsv (the parasitic C of every pump node, split
# into wiring and device parts, the series-MIM middle nodes, the ring nodes and the phase nets) ->
# flow/size_pump.tcl (reads that table, solves eq. (1), rewrites cells/cp4/cp4_sizes.spice).
# The loop ends when a pass leaves the sizes as they were (converged; exit 0) and stops with an
# error after N passes (default 4) that still change them.  -table-only 1 writes the table from the
# extraction and device bench results already in build/ and exits (no layout, no sizing).
# -check 1 (bench cp4_cpar_check, after CI's extraction and benches): builds the table from what
# is in build/ into build/cpar_check.tsv and compares it with the committed one row by row:
# RESULT cpar_rows (rows compared), cpar_maxdev (largest |new - committed|/max(|committed|, 1 fF,
# 1 MHz or 1 um), cpar_missing (rows in one table only), cpar_wire_max_ff / cpar_wire_mean_ff (the
# pump nodes' extracted wiring in this run's table); the worst row is printed.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spice_lib.tcl]
source [file join [file dirname [info script]] pump_eq.tcl]
set iter 4; set tableonly 0; set check 0
foreach {k v} $argv {
    switch -- $k {
        -iter { if {![string is integer -strict $v] || $v < 1} { die "-iter must be a count >= 1, not '$v'" }; set iter $v }
        -table-only { set tableonly $v }
        -check { set check $v }
        -corner - -form - -run {}
        default { die "unknown option $k (cpar_feedback.tcl ?-iter N? ?-table-only 1? ?-check 1?)" }
    }
}
set tablef [file join $::ROOT cells cp4 cp4_cpar.tsv]
set sizesf [file join $::ROOT cells cp4 cp4_sizes.spice]
set pexf [file join $::BUILD pex cp4 cp4_pex.spice]

proc step {args} {
    puts "== tclsh $args"
    if {[catch {exec -ignorestderr tclsh {*}$args 2>@1} out]} { puts $out; die "step failed: $args" }
    foreach l [split $out \n] { if {[regexp {^(RESULT|limiting|chosen)} $l]} { puts "   $l" } }
    return $out
}


# Parse the extracted netlist of cp4 into the table rows {kind name value_ff what}.
#   pump  : every pump node (*/XSW/x[ab]): C to all nets but its own pump capacitor's other plate
#   fringe: C from the pump node to that plate's net (in parallel with the pump cap: adds to C)
#   mid   : each series-MIM middle node: C to all nets but its two plates' partners
#   mid_c2: middle node to the clock (parallel to the lower section; the upper section's is the
#           pump node's fringe)
#   ring  : each ring-oscillator node (gate of a node-cap nfet of W = L = cp_osc_wc in XOSC)
#   phase : each phase net (XNOV/phi1, XNOV/phi2): C to all nets but its pump caps' other plates
#           and the other phase; phase_x: C between the two phases
#   ring_f: the ring alone, schematic and extracted, tt (bench cp4_ring_lay, MHz) and the node-cap
#           width both were drawn with (um)
#   dev   : the device bench's fit (cp4_nodecap at tt_nom_27)
#   device, cpar: each pump node's device C at the drawn sizes and its total Cpar after layout
#           (wiring + device): the split the sizing's header and doc/hand_analysis.md#eq1 print
# C (F) of net n to every net but those in excl; C between nets n and m ({a b value} triples)
proc csum {caps n excl} {
    set s 0.0
    foreach {a b v} $caps {
        if {$a eq $n && $b ni $excl} { set s [expr {$s + $v}] } elseif {$b eq $n && $a ni $excl} { set s [expr {$s + $v}] }
    }
    return $s
}
proc cbetween {caps n m} {
    set s 0.0
    foreach {a b v} $caps { if {($a eq $n && $b eq $m) || ($a eq $m && $b eq $n)} { set s [expr {$s + $v}] } }
    return $s
}
proc cpar_table {pexf} {
    if {![file readable $pexf]} { error "no extracted netlist $pexf (run flow/pex.tcl cp4 cp4)" }
    set fh [open $pexf]; set txt [read $fh]; close $fh
    set caps {}; set mims {}; set ringg {}
    set sz [peq::sizes $::sizesf]
    if {![dict exists $sz cp_osc_wc]} { error "$::sizesf has no cp_osc_wc" }
    set oscwc [spice::num [dict get $sz cp_osc_wc]]
    foreach l [split $txt \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} { lappend caps $a $b [spice::num $v]; continue }
        if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s} $l -> a b]} { lappend mims $a $b; continue }
        if {[regexp {^X\S*\s+(\S+)\s+(XOSC/\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_01v8\s.*\mw=(\S+)\s+l=(\S+)} $l -> d g s b w ln]
            && $d eq "vss" && $s eq "vss" && abs([spice::num $w] - $oscwc) < 1e-3 && abs([spice::num $ln] - $oscwc) < 1e-3} {
            lappend ringg $g
        }
    }
    # partner nets of each MIM terminal
    set part [dict create]
    foreach {a b} $mims { dict lappend part $a $b; dict lappend part $b $a }
    set rows {}
    set pumps [lsort -unique [lmap {a b} $mims {expr {[string match */XSW/x? $a] ? $a : [continue]}}]]
    if {[llength $pumps] != 8} { error "$pexf: [llength $pumps] pump nodes with a MIM (expected 8: 4 stages x 2 branches)" }
    foreach p $pumps {
        regexp {S(\d)/XSW/x(.)$} $p -> k br
        set o [dict get $part $p]
        if {[llength $o] != 1} { error "$pexf: pump node $p has [llength $o] MIM sections on it" }
        lappend rows [list pump S$k/x$br [csum $caps $p $o] "pump node $p: C to every net but its pump cap's other plate"]
        lappend rows [list fringe S$k/x$br [cbetween $caps $p $o] "C from $p to $o, in parallel with the pump cap"]
        if {![string match *phi? $o]} {
            # series sections: $o is the middle node; its other partner is the clock
            set clk [lsearch -inline -not -exact [dict get $part $o] $p]
            lappend rows [list mid S$k/m$br [csum $caps $o [list $p $clk]] "middle node $o to every net but $p and $clk"]
            lappend rows [list mid_c2 S$k/m$br [cbetween $caps $o $clk] "middle node $o to $clk (parallel to the lower section)"]
        }
    }
    if {[llength $ringg] != 5} { error "$pexf: [llength $ringg] ring nodes found (node-cap nfets W = L = $oscwc in XOSC; expected 5)" }
    set i 0
    foreach g [lsort $ringg] { incr i; lappend rows [list ring n$i [csum $caps $g {}] "ring node $g"] }
    foreach ph {XNOV/phi1 XNOV/phi2} {
        if {![dict exists $part $ph]} { error "$pexf: no pump cap on $ph" }
        set other [lsearch -inline -not -exact {XNOV/phi1 XNOV/phi2} $ph]
        lappend rows [list phase [file tail $ph] [csum $caps $ph [concat [dict get $part $ph] $other]] "$ph to every net but its pump caps' other plates and the other phase"]
        lappend rows [list phase_x [file tail $ph] [cbetween $caps $ph $other] "$ph to $other (anti-phase: counts twice for the driver)"]
    }
    set d [read_result cp4_ring_lay tt_nom_27]
    if {[dict exists $d ERROR]} { error "ring bench cp4_ring_lay @ tt_nom_27: [lindex [dict get $d ERROR] 0]" }
    foreach k {f_sch_MHz f_lay_MHz} { if {![dict exists $d $k]} { error "cp4_ring_lay @ tt_nom_27 has no $k" } }
    lappend rows [list ring_f sch [dict get $d f_sch_MHz] "MHz: the schematic ring alone, tt (bench cp4_ring_lay)"]
    lappend rows [list ring_f lay [dict get $d f_lay_MHz] "MHz: the extracted ring alone, tt (bench cp4_ring_lay)"]
    lappend rows [list ring_f wc $oscwc "um: the ring's node capacitor W = L (cp_osc_wc) both rings were drawn with"]
    set d [read_result cp4_nodecap tt_nom_27]
    if {[dict exists $d ERROR]} { error "device C bench cp4_nodecap @ tt_nom_27: [lindex [dict get $d ERROR] 0]" }
    foreach k {sch_cn_ff_um sch_cp_ff_um sch_c0_ff lay_cn_ff_um lay_cp_ff_um lay_c0_ff lay_cnode_ff sch_cnode_ff} {
        if {![dict exists $d $k]} { error "cp4_nodecap @ tt_nom_27 has no $k" }
        lappend rows [list dev $k [dict get $d $k] "device C bench cp4_nodecap, tt_nom_27"]
    }
    # each pump node's Cpar as the layout has it: wiring + the switches' device C at the sizes drawn
    # (the same switches on every node: lay_cnode_ff); size_pump uses the fit above, not these rows
    set cdev [expr {[dict get $d lay_cnode_ff]*1e-15}]
    foreach r $rows {
        lassign $r k n v
        if {$k ne "pump"} continue
        lappend rows [list device $n $cdev "switch device C on $n (cp4_nodecap at the drawn sizes, with junctions)"]
        lappend rows [list cpar $n [expr {$v + $cdev}] "Cpar of $n after layout: wiring + device"]
    }
    return $rows
}
proc write_table {rows f} {
    set fh [open $f w]
    puts $fh "# Parasitic C of cp4's pump, ring and phase nets (fF). GENERATED by flow/cpar_feedback.tcl (make cpar-loop)"
    puts $fh "# from the extraction of the layout drawn with the sizes in cp4_sizes.spice and the device C bench"
    puts $fh "# cp4_nodecap; read by flow/size_pump.tcl.  Do not edit.  kinds: see flow/cpar_feedback.tcl."
    puts $fh "# sizes: [string map {\n { ; }} [peq::param_lines $::sizesf]]"
    puts $fh "kind | name | value_ff | what"
    foreach r $rows {
        lassign $r k n v w
        if {$k ni {dev ring_f}} { set v [expr {$v*1e15}] }
        puts $fh "$k | $n | [format %.3f $v] | $w"
    }
    close $fh
}
proc make_table {} {
    global pexf tablef
    if {[catch {write_table [cpar_table $pexf] $tablef} err]} { die $err }
    puts "wrote [file tail $tablef]"
}

if {$tableonly} { make_table; exit 0 }
if {$check} {
    set new [file join $::BUILD cpar_check.tsv]
    if {[catch {write_table [cpar_table $pexf] $new} err]} { puts "ERROR: $err"; exit 1 }
    if {[catch {peq::table_diff $tablef $new} r]} { puts "ERROR: $r"; exit 1 }
    lassign $r nrows mx worst missing
    foreach k $missing { puts "only in one table: $k" }
    if {$worst ne {}} { puts "largest change (committed -> now): $worst" }
    puts "RESULT cpar_rows $nrows"
    # at 9 significant digits: a change just past its limit is never printed onto it
    puts "RESULT cpar_maxdev [format %.9g $mx]"
    puts "RESULT cpar_missing [llength $missing]"
    # the pump nodes' extracted wiring as this run's table gives it (doc/cp4_layout.md)
    if {[catch {peq::kind_max_mean $new pump} w]} { puts "ERROR: $w"; exit 1 }
    puts "RESULT cpar_wire_max_ff [format %.2f [lindex $w 0]]"
    puts "RESULT cpar_wire_mean_ff [format %.2f [lindex $w 1]]"
    exit 0
}
set fl [file join $::ROOT flow]
for {set i 1} {$i <= $iter} {incr i} {
    puts "---- pass $i of at most $iter"
    set before [peq::param_lines $sizesf]
    step $fl/layout.tcl cp4
    step $fl/pex.tcl cp4 cp4
    step $fl/run_bench.tcl cp4_nodecap tt_nom_27
    step $fl/run_bench.tcl cp4_pex_ring -
    step $fl/run_bench.tcl cp4_ring_lay tt_nom_27
    make_table
    step $fl/size_pump.tcl
    if {[peq::param_lines $sizesf] eq $before} {
        puts "converged: pass $i left the sizes as they were (the table and sizes in cells/cp4/ agree with the layout drawn from them)"
        exit 0
    }
    puts "pass $i changed the sizes"
}
die "the sizes still changed in pass $iter of $iter: not converged"
