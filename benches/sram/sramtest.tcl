#!/usr/bin/env tclsh
# Transistor-level write/read test of the 8x8 array (cells/sram8x8) with its periphery.
#   tclsh sramtest.tcl <libfile> <libsec> <vdd> <temp> <nseed> -mode pattern|mc -net sch|pex|tile
#   -net: sch = cell netlists; pex = sram8x8 periphery netlist + extracted array (block sram8x8);
#         tile = the sram8x8 cell of the tile layout (periphery + local bus + array) extracted whole.
#                      -corner C -form short|full -run DIR
# Generates one ngspice deck in DIR from an operation list, runs it, samples every column's
# dout at the end of each read window and compares it with what was written.
#   pattern: short = checkerboard + inverse; full = all-0, all-1, checkerboard, inverse,
#            March C- (word-wide, backgrounds 00/FF).  RESULT fails_on fails_off bits_checked.
#   mc     : seeds 1..nseed (setseed N; mc_source; tran), the lib section must be a *_mm one.
#            Per seed: write all 0, read, write all 1, read.  RESULT mc_fails_on mc_fails_off
#            mc_runs; per-seed table DIR/mc_table.tsv.
# DIR/samples.tsv lists every sample k the deck echoes (boost, row, column, the bit it must read,
# the time): a fail is a dout on the wrong side of VDD/2, the worst margin the least over the cells.
# Every read is done twice: boost on (vboost = VDD+0.4 V, the wlboost regulated level applied
# as an IDEAL bench source) and boost off (vboost = VDD).  A dout above VDD/2 reads as 1.
#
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
set TREAD 5.7e-9
set TPRE  4.7e-9
set TWR   12.6e-9
set TSU   0.6e-9   ;# data set-up: din (and so wbl/wblb) settle before the write wordline rises
set TREC  3.0e-9   ;# write recovery: wordline down, the written high node (pull-up near threshold) settles

source [file join [file dirname [info script]] .. .. flow common.tcl]
source [file join [file dirname [info script]] .. .. flow ngprint.tcl]
proc die {msg} { puts "ERROR: $msg"; exit 1 }
set pos {}; set opt [dict create -mode pattern -net sch -corner - -form short -run .]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[regexp {^-[a-z]} $a]} { dict set opt $a [lindex $argv [incr i]] } else { lappend pos $a }
}
lassign $pos libfile libsec vdd temp nseed
if {[llength $pos] != 5} { die "usage: sramtest.tcl libfile libsec vdd temp nseed -mode .. -net .." }
set mode [dict get $opt -mode]; set net [dict get $opt -net]; set form [dict get $opt -form]
set run [dict get $opt -run]
set root [file normalize [file join [file dirname [info script]] .. ..]]
if {$mode eq "mc" && ![string match *_mm $libsec]} { die "mc mode needs a *_mm library section, got $libsec" }

# ---- operation list: {w row bits} / {r row bits}; bits = list of 8 (column 0..7)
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
if {$mode eq "mc"} {
    # block write (all write wordlines together, every cell gets the same value), then every row read
    set ops {}
    foreach v {0 1} {
        lappend ops [list W -1 [word $v]]
        for {set r 0} {$r < 8} {incr r} { lappend ops [list r $r [word $v]] }
    }
    set pats "all-0, all-1 (block write of all rows, row-by-row read)"
} elseif {$form eq "short"} {
    set ops [concat [checker 0] [checker 1]]
    set pats "checkerboard, inverse checkerboard"
} else {
    set ops [concat [solid 0] [solid 1] [checker 0] [checker 1] [marchcm]]
    set pats "all-0, all-1, checkerboard, inverse checkerboard, March C-"
}

# ---- stimuli: piecewise-linear waveforms built op by op
set tr 50e-12
set vb [expr {$vdd + 0.4}]
foreach n {pcb vboost} { set w($n) {} }
for {set r 0} {$r < 8} {incr r} { set w(wwl_in$r) {}; set w(rwl_in$r) {} }
for {set c 0} {$c < 8} {incr c} { set w(din$c) {} }
# each waveform: list of (t v) steps; step to v at t with edge tr
proc step {name t v} { global w tr
    if {[llength $w($name)] && [lindex $w($name) end] == $v} return
    lappend w($name) $t $v }
set t 1e-9
step pcb 0 0; step vboost 0 $vb
for {set r 0} {$r < 8} {incr r} { step wwl_in$r 0 0; step rwl_in$r 0 0 }
for {set c 0} {$c < 8} {incr c} { step din$c 0 0 }
set samples {}
foreach op $ops {
    lassign $op kind r bits
    if {$kind in {w W}} {
        set rows [expr {$kind eq "W" ? {0 1 2 3 4 5 6 7} : $r}]
        for {set c 0} {$c < 8} {incr c} { step din$c $t [expr {[lindex $bits $c] ? $vdd : 0}] }
        foreach rr $rows {
            step wwl_in$rr [expr {$t + $TSU}] $vdd
            step wwl_in$rr [expr {$t + $TSU + $TWR}] 0
        }
        set t [expr {$t + $TSU + $TWR + $TREC}]
    } else {
        foreach boost {on off} {
            step vboost $t [expr {$boost eq "on" ? $vb : $vdd}]
            step pcb $t 0
            step pcb [expr {$t + $TPRE}] $vdd
            set t0 [expr {$t + $TPRE + 0.1e-9}]
            step rwl_in$r $t0 $vdd
            lappend samples [list [expr {$t0 + $TREAD}] $boost $r $bits]
            step rwl_in$r [expr {$t0 + $TREAD + 0.1e-9}] 0
            set t [expr {$t0 + $TREAD + 0.9e-9}]   ;# rwl must be down before the next precharge
        }
    }
}
set tstop [expr {$t + 0.2e-9}]

proc pwl {name} { global w tr
    set s {}
    set prev [lindex $w($name) 1]
    foreach {t v} $w($name) {
        if {$t == 0} { lappend s 0 $v; set prev $v; continue }
        lappend s [format %.7g $t] $prev [format %.7g [expr {$t + $tr}]] $v
        set prev $v
    }
    return "pwl([join $s { }])"
}

# ---- deck
set d {}
lappend d "* generated by benches/sram/sramtest.tcl: mode $mode, net $net, $pats"
lappend d ".lib \"$libfile\" $libsec" ".temp $temp"
# netlists are copied into the run directory: mc_source re-reads them for every seed, so an edit
# of cells/ during a long run must not leak into it
set incs [list $root/cells/sram8x8/sram8x8.spice]
if {$net eq "tile"} {
    # the sram8x8 cell as the tile draws it (periphery, its local m4 bus and the array) extracted
    # whole (C only, flow/pex.tcl tile sram8x8, bench tile_pex_sram): devices and the wordline and
    # bitline wiring load of the tile, in place of both netlists
    set pex [file join $root build pex tile sram8x8_pex.spice]
    if {![file readable $pex]} { die "extracted netlist $pex missing (run the tile_pex_sram bench first)" }
    set incs [list $pex]
} elseif {$net eq "sch"} {
    lappend incs $root/cells/bitcell8t/bitcell8t.spice $root/cells/sram8x8/sram8x8_array.spice
} else {
    set pex [file join $root build pex sram8x8 sram8x8_array_pex.spice]
    if {![file readable $pex]} { die "extracted netlist $pex missing (run the sram_lvs bench first)" }
    lappend incs $pex
}
foreach inc $incs {
    file copy -force $inc [file join $run [file tail $inc]]
    lappend d ".include [file join $run [file tail $inc]]"
}
lappend d "Vdd vdd 0 $vdd" "Vss vss 0 0"
lappend d "* vboost: IDEAL bench source standing in for the wlboost output (VDD+0.4 V regulated)"
foreach n [lsort [array names w]] { lappend d "V$n $n 0 [pwl $n]" }
set pins {}
for {set r 0} {$r < 8} {incr r} { lappend pins wwl_in$r }
for {set r 0} {$r < 8} {incr r} { lappend pins rwl_in$r }
for {set c 0} {$c < 8} {incr c} { lappend pins din$c }
lappend pins pcb
for {set c 0} {$c < 8} {incr c} { lappend pins dout$c }
lappend pins vdd vboost vss
if {$net eq "tile"} {
    # the extracted subcircuit lists its ports in Magic's order: connect them by name
    set fh [open $pex]; set ptxt [read $fh]; close $fh
    if {![regexp {(?n)^\.subckt sram8x8((?:[^\n]*\n\+)*[^\n]*)} $ptxt -> pl]} { die "no .subckt sram8x8 in $pex" }
    set xp [regexp -all -inline {\S+} [string map {"\n+" " "} $pl]]
    if {[lsort $xp] ne [lsort $pins]} { die "extracted sram8x8 ports {$xp} differ from {$pins}" }
    set pins $xp
}
lappend d "X1 [join $pins] sram8x8"
for {set c 0} {$c < 8} {incr c} { lappend d "Cl$c dout$c 0 2f" }
lappend d ".control" "set noaskquit" "set numdgt=15"
# each sample k of seed sd: the line `SMP <sd> s<k> = <v>`, ngspice's print at full precision
# (flow/ngprint.tcl); the seed number as text (an integer counter: $&seedv gives it exactly)
set body {}
lappend body "set sd = \"\$&seedv\"" "tran 50p [format %.4g $tstop]"
set k 0
foreach s $samples {
    lassign $s ts boost r bits
    for {set c 0} {$c < 8} {incr c} {
        lappend body "meas tran s$k find v(dout$c) at=[format %.5g $ts]"
        lappend body {*}[ngprint::lines SMP "\$sd" s$k]
        incr k
    }
}
# the sample table (DIR/samples.tsv): what each sample k reads, as the comparison below takes it
set fh [open [file join $run samples.tsv] w]
puts $fh "# k\tboost\trow\tcol\twant\tt_ns"
set k 0
foreach s $samples {
    lassign $s ts boost r bits
    for {set c 0} {$c < 8} {incr c} { puts $fh [format "%d\t%s\t%d\t%d\t%d\t%.4f" $k $boost $r $c [lindex $bits $c] [expr {$ts*1e9}]]; incr k }
}
close $fh
# seed groups: the full Monte Carlo form runs its seeds in 2 ngspice processes side by side (the
# house limit); the short form and the pattern test in one.
set groups {}
if {$mode eq "mc"} {
    # MC_NPAR (environment) overrides the 2 of the full form; each seed is its own setseed, so the
    # grouping does not change any seed's result
    set npar [expr {$form eq "full" ? 2 : 1}]
    if {$form eq "full" && [info exists ::env(MC_NPAR)] && [string is integer -strict $::env(MC_NPAR)] && $::env(MC_NPAR) > 0} {
        set npar $::env(MC_NPAR)
    }
    set per [expr {($nseed + $npar - 1) / $npar}]
    for {set a 1} {$a <= $nseed} {incr a $per} { lappend groups [list $a [expr {min($nseed, $a + $per - 1)}]] }
} else { set groups {{0 0}} }
set gi 0
foreach g $groups {
    lassign $g a b
    set dd $d
    if {$mode eq "mc"} {
        lappend dd "let seedv = $a" "dowhile seedv <= $b" "setseed \$&seedv" "mc_source"
        set dd [concat $dd $body]
        lappend dd "let seedv = seedv + 1" "end"
    } else {
        lappend dd "let seedv = 0"
        set dd [concat $dd $body]
    }
    lappend dd "echo DONE" ".endc" ".end"
    set fh [open [file join $run sram_deck$gi.spice] w]; puts $fh [join $dd \n]; close $fh
    incr gi
}

# ---- run (groups in parallel; each writes ngspiceN.log and rcN) in the run directory, with the
# .spiceinit of every run (flow/common.tcl write_spiceinit: the kit spinit, one OpenMP thread, and the
# KLU solver, which gives this array's transients the same figures in less time)
cd $run
if {[catch {write_spiceinit $run klu} err]} { die "cannot write $run/.spiceinit: $err" }
for {set i 0} {$i < $gi} {incr i} {
    file delete -force [file join $run rc$i]
    exec sh -c "ngspice -b sram_deck$i.spice > ngspice$i.log 2>&1; echo \$? > rc$i" &
}

set out ""
for {set i 0} {$i < $gi} {incr i} {
    while {![file exists [file join $run rc$i]]} { after 2000 }
    after 200
    set fh [open [file join $run ngspice$i.log]]; set o [read $fh]; close $fh
    if {[set m [ngspice_error $o]] ne ""} { die "ngspice: $m (see [file join $run ngspice$i.log])" }
    if {![string match *DONE* $o]} { die "ngspice did not finish (see ngspice$i.log)" }
    append out $o
}

# ---- compare
set nexp [expr {$mode eq "mc" ? $nseed : 1}]
set got [dict create]
# SMP <seed> s<k> = <v>: finite, at full precision (flow/ngprint.tcl), each sample of each seed once
if {[catch {ngprint::all SMP $out "ngspice logs in $run"} smp]} { die $smp }
foreach r $smp {
    lassign $r sd vec v
    if {![regexp {^\d+$} $sd] || ![regexp {^s(\d+)$} $vec -> k]} { die "SMP line for seed '$sd', sample '$vec': not <seed> s<k> (ngspice logs in $run)" }
    if {[dict exists $got $sd,$k]} { die "sample $k of seed $sd printed twice (ngspice logs in $run)" }
    dict set got $sd,$k $v
}
set nsmp [expr {[llength $samples] * 8}]
if {[dict size $got] != $nsmp * $nexp} { die "expected [expr {$nsmp*$nexp}] samples, got [dict size $got]" }
set seeds [expr {$mode eq "mc" ? [lsort -integer [lmap x [dict keys $got] {lindex [split $x ,] 0}]] : 0}]
set seeds [lsort -unique -integer $seeds]
set table {}
set mcon 0; set mcoff 0; set nshow 0
foreach sd $seeds {
    set f(on) 0; set f(off) 0; set k 0; set nchk 0; set worst(on) 9; set worst(off) 9
    foreach s $samples {
        lassign $s ts boost r bits
        for {set c 0} {$c < 8} {incr c} {
            set v [dict get $got $sd,$k]
            if {![string is double -strict $v]} { die "sample $k seed $sd not a number: $v" }
            set bit [expr {$v > $vdd / 2.0}]
            if {$bit != [lindex $bits $c]} {
                incr f($boost)
                if {[incr nshow] <= 40} { puts [format "mismatch seed %d t=%.3gns boost %s row %d col %d want %d dout %.3f" $sd [expr {$ts*1e9}] $boost $r $c [lindex $bits $c] $v] }
            }
            # margin of the sampled dout from the VDD/2 decision level, in the right direction
            set mg [expr {[lindex $bits $c] ? $v - $vdd/2.0 : $vdd/2.0 - $v}]
            if {$mg < $worst($boost)} { set worst($boost) $mg }
            if {$boost eq "on"} { incr nchk }
            incr k
        }
    }
    lappend table [format "%d\t%d\t%d\t%.3f\t%.3f" $sd $f(on) $f(off) $worst(on) $worst(off)]
    if {$f(on)} { incr mcon }
    if {$f(off)} { incr mcoff }
}
set fh [open [file join $run [expr {$mode eq "mc" ? "mc_table.tsv" : "pattern_table.tsv"}]] w]
puts $fh "# seed\tfails_on\tfails_off\tworst_margin_on_V\tworst_margin_off_V  (patterns: $pats; read window [expr {$TREAD*1e9}] ns; cells read per boost setting: $nchk)"
puts $fh [join $table \n]; close $fh
puts [join $table \n]
if {$mode eq "mc"} {
    puts "RESULT mc_fails_on $mcon"
    puts "RESULT mc_fails_off $mcoff"
    puts "RESULT mc_runs [llength $seeds]"
} else {
    puts "RESULT fails_on $f(on)"
    puts "RESULT fails_off $f(off)"
    puts "RESULT bits_checked $nchk"
    # as Tcl writes the double (every digit: a margin just below 0 never prints as 0.0)
    puts "RESULT worst_margin_on_mV [expr {$worst(on)*1000}]"
}
