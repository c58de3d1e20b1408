#!/usr/bin/env tclsh
# Eq. (1), the equation the pump is sized by (flow/size_pump.tcl), against simulation at one corner.
#   tclsh flow/eq1_check.tcl -view sch|lay -vdd V -corner C ?-form F? ?-run DIR?
# -vdd: the corner's supply as the runner gives it ({{VDD}}: the bench's nominal x the corner's factor).
# sch: cp4_load's run at the corner (schematic): per stage k the simulated dV_k is the rise of the
#      whole-period mean from the stage's input to its output (n1 - VDD, n2 - n1, n3 - n2, vout - n3)
#      at 0, 5, 20 and 30 uA; eq. (1) predicts it from the same run's clock (fosc_MHz) and rail
#      (vclk_<load>), the corner's supply, the sizes (cells/cp4/cp4_sizes.spice) and the schematic's
#      Cpar (flow/pump_eq.tcl, view sch).  Eq. (1) has ideal switches: the simulated stage also loses
#      the drop across its switches, so its load droop is larger than predicted.
#      RESULT eq1_dv0_err    : worst |dV_sim - dV_pred| over the stages at 0 uA (the coupled swing)
#      RESULT eq1_droop_min/max: over stages and loads 5/20/30 uA, the simulated load droop
#                              dV(0) - dV(Io) over the predicted one (Io/(2 f Ce))
#      RESULT eq1_vout_err   : worst |Vout_sim - Vout_pred| over 0/5/20/30 uA
#      RESULT eq1_gstress_pred / _sim: the sizing's switch gate-stress model at 30 uA with the run's
#                              clock and rail, and the walker's largest |Vgd| on a pump switch
#      and the predicted and simulated dV per stage and Vout per load (eq1_dv<k>_<I>u_pred/_sim,
#      eq1_vout_<I>u_pred/_sim) for the datasheet and doc/hand_analysis.md#eq1.
# lay: cp4_pex_load's run at the corner (extracted netlist): Vout at 5 and 20 uA against eq. (1)
#      with the layout's Cpar (view lay: extracted wiring + device C, fringe, middle nodes) and that
#      run's clock and rail.  RESULT eq1_vout_err, eq1_vout_<I>u_pred/_sim.
# A missing or failed run, or a figure missing from it, is an ERROR line naming it (exit 1).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] pump_eq.tcl]
set view {}; set corner {}; set vdd {}
foreach {k v} $argv {
    switch -- $k {
        -view { set view $v }
        -corner { set corner $v }
        -vdd { set vdd $v }
        -form - -run {}
        default { puts "ERROR: unknown option $k"; exit 2 }
    }
}
if {$view ni {sch lay}} { puts "ERROR: -view must be sch or lay, not '$view'"; exit 2 }
if {[catch {corners::parse $corner} c]} { puts "ERROR: $c"; exit 2 }
proc fail {m} { puts "ERROR: $m"; exit 1 }
if {[catch {peq::load [file join $::ROOT cells cp4 cp4_cpar.tsv]} err]} { fail $err }
if {[catch {peq::sizes [file join $::ROOT cells cp4 cp4_sizes.spice]} sz]} { fail $sz }
set wn [dict get $sz cp_wn]; set wp [dict get $sz cp_wp]
if {![string is double -strict $vdd] || $vdd <= 0} { puts "ERROR: -vdd must be the corner's supply in V, not '$vdd'"; exit 2 }
set bench [expr {$view eq "sch" ? "cp4_load" : "cp4_pex_load"}]
set R [read_result $bench $corner]
if {[dict exists $R ERROR]} { fail "$bench @ $corner: [lindex [dict get $R ERROR] 0]" }
proc fig {k} {
    if {![dict exists $::R $k] || ![is_number [dict get $::R $k]]} { fail "$::bench @ $::corner has no figure $k" }
    dict get $::R $k
}
proc out {k v} { puts "RESULT $k [format %.5g $v]" }

if {$view eq "sch"} {
    set f [expr {[fig fosc_MHz]*1e6}]
    set loads {0 5 20 30}
    foreach i $loads {
        set vc [fig vclk_${i}u]
        lassign [peq::pump sch $wn $wp $vdd $vc $f [expr {$i*1e-6}] 0.0] dvp vp
        set nodes [list $vdd [fig vn1_${i}u] [fig vn2_${i}u] [fig vn3_${i}u] [fig vout_${i}u]]
        set dvs {}
        for {set k 1} {$k <= 4} {incr k} { lappend dvs [expr {[lindex $nodes $k] - [lindex $nodes $k-1]}] }
        set P($i) $dvp; set S($i) $dvs; set VP($i) $vp; set VS($i) [lindex $nodes 4]
        for {set k 1} {$k <= 4} {incr k} {
            out eq1_dv${k}_${i}u_pred [lindex $dvp $k-1]; out eq1_dv${k}_${i}u_sim [lindex $dvs $k-1]
        }
        out eq1_vout_${i}u_pred $vp; out eq1_vout_${i}u_sim $VS($i)
    }
    set e0 0; set rmin {}; set rmax {}; set ev 0
    foreach p $P(0) s $S(0) { set e0 [expr {max($e0, abs($s - $p))}] }
    foreach i {5 20 30} {
        foreach p0 $P(0) s0 $S(0) p $P($i) s $S($i) {
            set r [expr {($s0 - $s)/($p0 - $p)}]
            set rmin [expr {$rmin eq {} ? $r : min($rmin, $r)}]; set rmax [expr {$rmax eq {} ? $r : max($rmax, $r)}]
        }
    }
    foreach i $loads { set ev [expr {max($ev, abs($VS($i) - $VP($i)))}] }
    out eq1_dv0_err $e0; out eq1_droop_min $rmin; out eq1_droop_max $rmax; out eq1_vout_err $ev
    out eq1_f_MHz [expr {$f/1e6}]
    # the switch gate stress as the sizing models it (flow/size_pump.tcl: the coupled swing plus the
    # droop of the packet just delivered, at 30 uA with this run's clock and rail) against the largest
    # |Vgd| the overstress walker found on a pump switch (xdut.xcore.*) in the same run
    out eq1_gstress_pred [peq::gstress sch $wn $wp [fig vclk_30u] $f 30e-6]
    set dfile [file join $::BUILD run cp4_load $corner devices_deck.txt]
    if {![file readable $dfile]} { fail "no per-device stress list $dfile (cp4_load's walker)" }
    set fh [open $dfile]; set dt [read $fh]; close $fh
    set g {}
    foreach {- dev vgd} [regexp -all -inline -line {^DEV\s+(xdut\.xcore\.\S+)\s+\S+\s+(\S+)} $dt] { set g [expr {$g eq {} ? $vgd : max($g, $vgd)}] }
    if {$g eq {}} { fail "$dfile lists no pump switch (xdut.xcore.*)" }
    out eq1_gstress_sim $g
} else {
    set f [expr {[fig fclk_mhz]*1e6}]
    set ev 0
    foreach i {5 20} {
        set vc [fig vclk_${i}u]
        lassign [peq::pump lay $wn $wp $vdd $vc $f [expr {$i*1e-6}] 0.0] dvp vp
        set vs [fig vout_${i}u]
        out eq1_vout_${i}u_pred $vp; out eq1_vout_${i}u_sim $vs
        set ev [expr {max($ev, abs($vs - $vp))}]
    }
    out eq1_vout_err $ev
    out eq1_f_MHz [expr {$f/1e6}]
}
