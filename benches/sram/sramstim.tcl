# The pattern test's timing and stimulus, shared by the benches that switch the 8x8 array's rows:
# benches/sram/sramtest.tcl (pattern and Monte Carlo tests) and benches/wlboost/wlb.tcl (the
# wordline boost loaded by the array, its rows switched as the pattern test switches them).
#   source benches/sram/sramstim.tcl
#   sramstim::schedule OPS VDD BOOSTS -> dict: w (name -> list of t v steps), samples, tstop
#   sramstim::pwl STEPS               -> "pwl(...)" of one waveform, edges of sramstim::tr
#   sramstim::pins VDD VBOOST VSS     -> the ports of sram8x8 in order, its supplies so named
# OPS: list of {w row bits} (write one row), {W -1 bits} (write every row), {r row bits} (read);
# bits = 8 values, column 0..7.  BOOSTS: the boost settings each read is done at, in order:
# {on off} (sramtest: vboost an ideal bench source switched between VDD + 0.4 V and VDD; the
# waveform vboost is made) or {on} (vboost not driven here: it comes from the wlboost cell).
# A sample {t boost row bits} is the end of a read window.
namespace eval sramstim {
namespace export word chk solid checker marchcm
variable tr 50e-12
# Read window (fixed, from hand analysis at the Monte Carlo condition of the brief, use case 3, 0.9 V ss 27 C; see
# doc/sram8t.md "Read window"; not tuned to pass):
#   C_rbl ~ 8 fF (8 read-port drains ~2 fF, precharge drain 0.4 fF, sense gate 1.5 fF,
#   wire ~3 fF, margin).  Sense inverter trips near VDD/2 = 0.45 V.
#   iread_on(ss_nom_27) = 12.6 uA, iread_off = 3.76 uA (sram_read).
#   t_dis,on = 8f*0.45/12.6u = 0.29 ns;  t_dis,off = 8f*0.45/3.76u = 0.96 ns.
#   Read-wordline driver delay at ss 0.9 V 27 C: 1.1 ns (driver alone, rwl_in 50% to rwl 0.6 V).
#   Window = t_drv + 2 x t_dis,on = 1.1 + 0.58 = 1.7 ns from rwl_in rise to the sample.
#   Boost off needs 1.1 + 0.96 = 2.1 ns by the same estimate, so it may fail at ss.
#   (That first window, 1.7 ns, was derived for the first cell, read stack 0.42/0.84.)
# Re-derived ONCE after layout extraction (same formula and margin, extracted C, sense delay added;
# the cell had been re-sized to read stack 0.64/1.26, pull-ups L 0.15):
#   C_rbl = 16 fF (sram_lvs c_rbl0_fF); iread_on(ss_nom_27) = 21.8 uA, iread_off = 8.1 uA (sram_read).
#   t_dis,on = 16f*0.45/21.8u = 0.33 ns;  t_dis,off = 16f*0.45/8.1u = 0.89 ns.
#   rwl rise with the extracted load, boost on, ss 27 C: 0.6 ns (driver + extracted array alone).
#   Sense inverter near threshold: ~5 uA into ~5 fF for 0.45 V: 0.45 ns.
#   Window = 1.5 x (0.6 + 0.33 + 0.45) = 2.1 ns.  Boost off: its rwl rises near threshold (about 1.5 ns
#   to 0.6 V), 1.5 + 0.89 + 0.45 = 2.8 ns > 2.1 ns, so boost off may fail at ss while boost on passes.
# Windows in use, derived from the tile's EXTRACTED sram8x8 (build/pex/tile, bench
# tile_pex_sram, local bus interleaved; total C per net): wwl 103-149 fF, rwl 80-99 fF, wbl/wblb
# 56-90 fF, rbl 52-65 fF.  Drive currents, DC at VDD 0.9 V, Vgs 0.9, |Vds| 0.45 V, 27 C:
#   pfet 6.72/0.15 (sram_inv16 pull-up, precharge): 37 uA tt, 18.8 uA ss; nfet 3.36/0.15: 119 uA tt, 88 uA ss.
#   The rising edges are pfet-limited; ss/tt pull-up ratio 37/18.8 = 2.0, used to scale tt delays
#   simulated on the extracted netlist to ss (the windows stay derived at ss, as before).
# Write wordline: wwl_in 50% -> wwl 50% simulated 3.0 ns at tt on the extracted net (stage 4 alone by
#   hand 149f*0.45/(4*37u) = 0.45 ns; the rest is the slow pfet-limited input slopes of stages 2-4);
#   cell flip after wwl 50%: 1.2 ns tt.  ss: 2.0 x (3.0 + 1.2) = 8.4 ns; TWR = 1.5 x 8.4 = 12.6 ns.
# Data set-up: wbl/wblb by sram_inv16, 90f*0.45/18.8u = 2.2 ns at ss (+0.5 ns pre-driver), shorter than
#   the wordline delay (6 ns at ss), so TSU stays 0.6 ns (the wordline rises after the data).
# Precharge: pfet 6.72 recharges a fully discharged rbl: 65f*0.9/18.8u = 3.1 ns at ss -> TPRE = 1.5 x 3.1 = 4.7 ns.
# Read: rwl rise to 0.6 V with the extracted load, boost on, tt: 1.0 ns (seen on an extraction with
#   rwl 72-135 fF, more than the 80-99 fF above, so conservative) -> ss 2.0 ns;
#   t_dis,on = 65f*0.45/21.8u = 1.34 ns (iread_on ss_nom_27 as before); sense 0.45 ns;
#   TREAD = 1.5 x (2.0 + 1.34 + 0.45) = 5.7 ns.  Boost off: t_dis,off = 65f*0.45/8.1u = 3.6 ns,
#   2.0 x 1.5 + 3.6 + 0.45 = 7.1 ns > 5.7 ns, so boost off may fail at ss (reported only).
#   Seen afterwards (extracted, tt): at boost off rwl reaches only 0.76 V in 5.7 ns (the 2-pfet stack from
#   vboost = 0.9 V into 99 fF), so boost-off reads of a 1 fail on the tile even at tt (cells/sram8x8/NOTES.md).
# Write recovery TREC unchanged (3.0 ns: the written high node, cell-internal, no extracted net).
variable TREAD 5.7e-9
variable TPRE  4.7e-9
variable TWR   12.6e-9
variable TSU   0.6e-9   ;# data set-up: din (and so wbl/wblb) settle before the write wordline rises
variable TREC  3.0e-9   ;# write recovery: wordline down, the written high node (pull-up near threshold) settles

# ---- operation lists
proc word {v} { set l {}; for {set c 0} {$c < 8} {incr c} { lappend l $v }; return $l }
proc chk {r inv} { set l {}; for {set c 0} {$c < 8} {incr c} { lappend l [expr {(($r + $c) % 2) ^ $inv}] }; return $l }
proc solid {v} { set o {}; for {set r 0} {$r < 8} {incr r} { lappend o [list w $r [word $v]] }
                 for {set r 0} {$r < 8} {incr r} { lappend o [list r $r [word $v]] }; return $o }
proc checker {inv} { set o {}; for {set r 0} {$r < 8} {incr r} { lappend o [list w $r [chk $r $inv]] }
                     for {set r 0} {$r < 8} {incr r} { lappend o [list r $r [chk $r $inv]] }; return $o }
proc marchcm {} {
    set o {}; set up {0 1 2 3 4 5 6 7}; set dn {7 6 5 4 3 2 1 0}
    foreach r $up { lappend o [list w $r [word 0]] }
    foreach r $up { lappend o [list r $r [word 0]] [list w $r [word 1]] }
    foreach r $up { lappend o [list r $r [word 1]] [list w $r [word 0]] }
    foreach r $dn { lappend o [list r $r [word 0]] [list w $r [word 1]] }
    foreach r $dn { lappend o [list r $r [word 1]] [list w $r [word 0]] }
    foreach r $up { lappend o [list r $r [word 0]] }
    return $o
}

# ---- stimuli: piecewise-linear waveforms built op by op; each a list of (t v) steps, a step to v
# at t with edge tr
proc schedule {ops vdd boosts} {
    variable TREAD; variable TPRE; variable TWR; variable TSU; variable TREC
    foreach b $boosts { if {$b ni {on off}} { error "sramstim::schedule: boost setting '$b' is not on or off" } }
    set vb [expr {$vdd + 0.4}]
    set w [dict create pcb {}]
    if {"off" in $boosts} { dict set w vboost {} }
    for {set r 0} {$r < 8} {incr r} { dict set w wwl_in$r {}; dict set w rwl_in$r {} }
    for {set c 0} {$c < 8} {incr c} { dict set w din$c {} }
    set step {{name t v} {
        upvar 1 w w
        set l [dict get $w $name]
        if {[llength $l] && [lindex $l end] == $v} return
        dict lappend w $name $t $v
    }}
    set t 1e-9
    apply $step pcb 0 0
    if {"off" in $boosts} { apply $step vboost 0 $vb }
    for {set r 0} {$r < 8} {incr r} { apply $step wwl_in$r 0 0; apply $step rwl_in$r 0 0 }
    for {set c 0} {$c < 8} {incr c} { apply $step din$c 0 0 }
    set samples {}
    foreach op $ops {
        lassign $op kind r bits
        if {$kind in {w W}} {
            set rows [expr {$kind eq "W" ? {0 1 2 3 4 5 6 7} : $r}]
            for {set c 0} {$c < 8} {incr c} { apply $step din$c $t [expr {[lindex $bits $c] ? $vdd : 0}] }
            foreach rr $rows {
                apply $step wwl_in$rr [expr {$t + $TSU}] $vdd
                apply $step wwl_in$rr [expr {$t + $TSU + $TWR}] 0
            }
            set t [expr {$t + $TSU + $TWR + $TREC}]
        } elseif {$kind eq "r"} {
            foreach boost $boosts {
                if {"off" in $boosts} { apply $step vboost $t [expr {$boost eq "on" ? $vb : $vdd}] }
                apply $step pcb $t 0
                apply $step pcb [expr {$t + $TPRE}] $vdd
                set t0 [expr {$t + $TPRE + 0.1e-9}]
                apply $step rwl_in$r $t0 $vdd
                lappend samples [list [expr {$t0 + $TREAD}] $boost $r $bits]
                apply $step rwl_in$r [expr {$t0 + $TREAD + 0.1e-9}] 0
                set t [expr {$t0 + $TREAD + 0.9e-9}]   ;# rwl must be down before the next precharge
            }
        } else { error "sramstim::schedule: operation '$kind' is not w, W or r" }
    }
    return [dict create w $w samples $samples tstop [expr {$t + 0.2e-9}]]
}

# The ports of subcircuit sram8x8 in its .subckt order, its supplies named VDD VBOOST VSS
proc pins {vdd vboost vss} {
    set p {}
    for {set r 0} {$r < 8} {incr r} { lappend p wwl_in$r }
    for {set r 0} {$r < 8} {incr r} { lappend p rwl_in$r }
    for {set c 0} {$c < 8} {incr c} { lappend p din$c }
    lappend p pcb
    for {set c 0} {$c < 8} {incr c} { lappend p dout$c }
    lappend p $vdd $vboost $vss
    return $p
}

proc pwl {steps} {
    variable tr
    set s {}
    set prev [lindex $steps 1]
    foreach {t v} $steps {
        if {$t == 0} { lappend s 0 $v; set prev $v; continue }
        lappend s [format %.7g $t] $prev [format %.7g [expr {$t + $tr}]] $v
        set prev $v
    }
    return "pwl([join $s { }])"
}
}
