#!/usr/bin/env tclsh
# Eq. (1), the equation the pump is sized by (flow/size_pump.tcl), against simulation at one corner.
#   tclsh flow/eq1_check.tcl -view sch|lay -vdd V -corner C ?-form F? ?-run DIR?
#                            ?-from BENCH? ?-cpar TABLE? ?-sizes FILE?
# -vdd: the corner's supply as the runner gives it ({{VDD}}: the bench's nominal x the corner's factor).
# -from: the run read (sch: cp4_load, lay: cp4_pex_load); -cpar, -sizes: the parasitic table and the
#      sizes (cells/cp4/cp4_cpar.tsv, cells/cp4/cp4_sizes.spice).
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
# Every input is checked before a figure is printed; each of these is an ERROR line naming the
# input (exit 1, no RESULT line):
#   the run's result (read_result, flow/common.tcl): missing, failed (ERROR, HANG), unreadable, no
#      `_form` or another form than this run's, a figure missing or not a finite decimal number;
#   the parasitic table: missing, empty, malformed, a row missing, a value that is not a finite
#      decimal number (flow/pump_eq.tcl reads it; NaN and Inf are refused here);
#   the sizes: missing, no .param line, a parameter twice or not a finite decimal number, cp_wn or
#      cp_wp missing or not positive;
#   (sch) the walker's per-device list of the run (build/run/<run>/<corner>/devices_deck.txt,
#      flow/stress.tcl): missing, empty, a line not `DEV name f f f` / `MIM|PS2DN|PW2DN name f` with
#      finite figures, a negative DEV or MIM figure (a largest |V|), a device twice, no pump switch
#      (xdut.xcore.*), or maxima other than the result's stress figures (not the same run);
#   (sch) the run's log (log.txt there): no single walker line `walker: N MOSFETs, N MIM sections,
#      N DNW regions, N p-well/DNW junctions`, or counts other than the device list's;
#   an equation that cannot be evaluated with these inputs (a division by zero, a table row the
#      equation needs).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] pump_eq.tcl]
array set O [list -view {} -corner {} -vdd {} -form short -run {} -from {} \
    -cpar [file join $::ROOT cells cp4 cp4_cpar.tsv] -sizes [file join $::ROOT cells cp4 cp4_sizes.spice]]
foreach {k v} $argv {
    if {![info exists O($k)]} { puts "ERROR: unknown option $k"; exit 2 }
    set O($k) $v
}
set view $O(-view); set corner $O(-corner); set vdd $O(-vdd)
if {$view ni {sch lay}} { puts "ERROR: -view must be sch or lay, not '$view'"; exit 2 }
if {[catch {corners::parse $corner} c]} { puts "ERROR: $c"; exit 2 }
if {$O(-form) ni {short full fault}} { puts "ERROR: -form must be short, full or fault, not '$O(-form)'"; exit 2 }
if {![verdict::is_number $vdd] || $vdd <= 0} { puts "ERROR: -vdd must be the corner's supply in V, not '$vdd'"; exit 2 }
proc fail {m} { puts "ERROR: $m"; exit 1 }

# ---- the parasitic table and the sizes ------------------------------------------------------
set cparf [file join $::ROOT $O(-cpar)]
if {[file readable $cparf] && ![catch {read_table $cparf} rows]} {
    foreach r $rows {
        foreach col {kind name value_ff} { if {![dict exists $r $col]} { fail "parasitic table $cparf has no column $col" } }
        set v [dict get $r value_ff]
        if {![is_number $v]} { fail "parasitic table $cparf:[dict get $r _line]: row '[dict get $r kind] | [dict get $r name]': value '$v' is not a finite number" }
    }
}
if {[catch {peq::load $cparf} err]} { fail "parasitic table: $err" }
set sizesf [file join $::ROOT $O(-sizes)]
if {[catch {peq::param_lines $sizesf} plines]} { fail "sizes: $plines" }
if {$plines eq {}} { fail "sizes $sizesf: no .param line" }
set sz [dict create]
foreach l [split $plines \n] {
    foreach w [lrange [regexp -all -inline {\S+} $l] 1 end] {
        if {![regexp {^(\w+)=(\S+)$} $w -> k v]} { fail "sizes $sizesf: '$w' is not name=value in '$l'" }
        if {![is_number $v]} { fail "sizes $sizesf: $k = '$v' is not a finite number" }
        if {[dict exists $sz $k]} { fail "sizes $sizesf: $k set twice" }
        dict set sz $k $v
    }
}
foreach k {cp_wn cp_wp} {
    if {![dict exists $sz $k] || [dict get $sz $k] <= 0} { fail "sizes $sizesf: no positive $k" }
}
set wn [dict get $sz cp_wn]; set wp [dict get $sz cp_wp]

# ---- the run's result -------------------------------------------------------------------------
set bench [expr {$O(-from) ne {} ? $O(-from) : ($view eq "sch" ? "cp4_load" : "cp4_pex_load")}]
set resf [result_file $bench $corner]
# read strictly and in this run's form (flow/common.tcl): every figure of it is a finite number
set R [read_result_form $bench $corner $O(-form)]
if {[dict exists $R ERROR]} { fail "$bench @ $corner: [lindex [dict get $R ERROR] 0]" }
proc fig {k} {
    if {![dict exists $::R $k]} { fail "$::bench @ $::corner has no figure $k ($::resf)" }
    return [dict get $::R $k]
}
set need [expr {$view eq "sch" ? {fosc_MHz max_vgs max_vgd max_vgb max_mim_v max_pw2dn_v max_ps2dn_v} : {fclk_mhz}}]
foreach i [expr {$view eq "sch" ? {0 5 20 30} : {5 20}}] {
    lappend need vclk_${i}u vout_${i}u
    if {$view eq "sch"} { lappend need vn1_${i}u vn2_${i}u vn3_${i}u }
}
foreach k $need { fig $k }

# ---- (sch) the walker's device list and log of the same run ----------------------------------
if {$view eq "sch"} {
    set rdir [run_dir $bench $corner]
    set dfile [file join $rdir devices_deck.txt]
    if {![file readable $dfile]} { fail "no per-device stress list $dfile ($bench's walker)" }
    set fh [open $dfile]; set dt [string trimright [read $fh]]; close $fh
    if {$dt eq {}} { fail "$dfile is empty" }
    set seen [dict create]; set cnt [dict create DEV 0 MIM 0 PS2DN 0 PW2DN 0]
    set mx [dict create]; set g {}
    foreach l [split $dt \n] {
        if {![regexp {^(DEV|MIM|PS2DN|PW2DN) (\S+) (\S+(?: \S+)*)$} $l -> kind dev figs]
            || [llength $figs] != ($kind eq "DEV" ? 3 : 1)} { fail "$dfile: unparsed line '$l'" }
        foreach v $figs { if {![is_number $v]} { fail "$dfile: $dev: figure '$v' is not a finite number" } }
        if {$kind in {DEV MIM}} {
            foreach v $figs { if {$v < 0} { fail "$dfile: $dev: figure '$v' is negative, not a largest |V|" } }
        }
        if {[dict exists $seen "$kind $dev"]} { fail "$dfile: $kind $dev listed twice" }
        dict set seen "$kind $dev" 1; dict incr cnt $kind
        set fl [dict get {DEV {max_vgs max_vgd max_vgb} MIM max_mim_v PS2DN max_ps2dn_v PW2DN max_pw2dn_v} $kind]
        foreach f $fl v $figs { if {![dict exists $mx $f] || $v > [dict get $mx $f]} { dict set mx $f $v } }
        if {$kind eq "DEV" && [string match xdut.xcore.* $dev]} {
            set vgd [lindex $figs 1]; set g [expr {$g eq {} ? $vgd : max($g, $vgd)}]
        }
    }
    if {$g eq {}} { fail "$dfile lists no pump switch (xdut.xcore.*)" }
    foreach f {max_vgs max_vgd max_vgb max_mim_v max_pw2dn_v max_ps2dn_v} {
        if {![dict exists $mx $f] || [dict get $mx $f] != [fig $f]} {
            fail "$dfile: largest $f [expr {[dict exists $mx $f] ? [dict get $mx $f] : {(none)}}], $resf holds [fig $f] (not the same run)"
        }
    }
    set lf [file join $rdir log.txt]
    if {![file readable $lf]} { fail "no run log $lf ($bench's walker line)" }
    set fh [open $lf]; set lt [read $fh]; close $fh
    set wl [regexp -all -inline -line {^walker: .*$} $lt]
    if {[llength $wl] != 1 || ![regexp {^walker: (\d+) MOSFETs, (\d+) MIM sections, (\d+) DNW regions, (\d+) p-well/DNW junctions$} [lindex $wl 0] -> nm nc nd np]} {
        fail "$lf: not one walker line 'walker: N MOSFETs, N MIM sections, N DNW regions, N p-well/DNW junctions' ([llength $wl] found)"
    }
    foreach k {DEV MIM PS2DN PW2DN} n [list $nm $nc $nd $np] {
        if {[dict get $cnt $k] != $n} { fail "$dfile has [dict get $cnt $k] $k lines, the walker of $lf walked $n" }
    }
}

# ---- eq. (1) ---------------------------------------------------------------------------------
set OUT {}
# the figures shown at 5 significant digits; the judged ones (the worst |err|, the droop ratio's
# least and largest) at 9, so that a figure just past its limit is never printed onto it
proc out {k v {fmt %.5g}} { lappend ::OUT "RESULT $k [format $fmt $v]" }
set rc [catch {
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
    out eq1_dv0_err $e0 %.9g; out eq1_droop_min $rmin %.9g; out eq1_droop_max $rmax %.9g; out eq1_vout_err $ev %.9g
    out eq1_f_MHz [expr {$f/1e6}]
    # the switch gate stress as the sizing models it (flow/size_pump.tcl: the coupled swing plus the
    # droop of the packet just delivered, at 30 uA with this run's clock and rail) against the largest
    # |Vgd| the overstress walker found on a pump switch (xdut.xcore.*) in the same run
    out eq1_gstress_pred [peq::gstress sch $wn $wp [fig vclk_30u] $f 30e-6]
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
    out eq1_vout_err $ev %.9g
    out eq1_f_MHz [expr {$f/1e6}]
}
} err]
if {$rc} { fail "eq. (1) cannot be evaluated with these inputs: $err" }
foreach l $OUT {
    if {![is_number [lindex $l 2]]} { fail "eq. (1) gave '[lindex $l 2]' for [lindex $l 1] (not a finite number)" }
}
puts [join $OUT \n]
