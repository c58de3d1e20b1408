#!/usr/bin/env tclsh
# Worst means worst, in the benches' own reductions (benches/**): every max, min, peak-to-peak,
# largest |x|, count and worst pick a bench computes is run on unequal inputs given in both orders,
# so that a max and a min that change places, or a comparison turned round, gives a wrong figure;
# each check over several items (seeds, codes, trim steps, supply and load points, switches,
# leakage terms, gaps, lobes, sweep points, time points) gets one item just past its spec limit
# (the limit read from the spec/ row, judged by verdict::judge) while the rest pass, once for each
# side of the limit, and a case with every item just inside, which passes.
#   1 the rule of flow/run_bench.tcl: a peak-to-peak, a count or a magnitude (nonneg.tsv beside a
#     bench table) that comes out negative is an ERROR, not a figure; every declaration of
#     benches/*/nonneg.tsv refuses a negative value; a malformed declaration fails every run
#   2 ngspice measure code: the deck's own .control section (from benches/, placeholders filled)
#     run by real ngspice on a synthetic circuit whose waveforms are known (sources on the nodes
#     the section reads): wlb_reg, wlb_dyn, cp4_vclk, sram hold, isink_char, isink_mc (per-seed
#     values through the seed's own gaussian draw), cp4_load (a stand-in pump: clocks, stage nodes
#     and output); amux_char's figures section on canned operating-point values; the steady-state
#     tests of dickson4_load and cp4_powerup (a drift just past 1 mV per period, each way)
#   3 Tcl reductions on canned ngspice output (a stand-in ngspice first on PATH,
#     tests/cases/bench_reductions/bin/ngspice): wlb.tcl trim and offset, sramtest.tcl (mc and
#     pattern), trimsel.tcl on a canned wlb_trim result and devlabel.tcl on canned devchar results
#     (both in a copy of the tree under build/)
#   tclsh tests/test_bench_reductions.tcl ?-only PART,PART?  (the parts: $PARTS below)
# Real ngspice runs are synthetic and short (the longest, cp4_load's, ~2 s).  Writes under
# build/bench_reductions and build/results/br_* only (never the real results).
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] .. flow ngprint.tcl]
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set dir [file join $::BUILD bench_reductions]
file delete -force $dir; file mkdir $dir
set cases [file join $::ROOT tests cases bench_reductions]
foreach v {FLOW_SPEC_TABLES FLOW_OPEN_TABLE FLOW_FROZEN_TABLE FLOW_BENCH_TABLES FLOW_HANG_SCALE BR_CANNED BR_SRAM BR_PRINT} { unset -nocomplain env($v) }
# one OpenMP thread per ngspice run (the synthetic decks run in $dir)
spit [file join $dir .spiceinit] "set num_threads=1\n"
cd $dir

# ---- helpers
# -only PART,PART: run those parts only (the mutant table's rows run the part that holds their
# reduction); an unknown part is an error
set PARTS {echo rule decl cp4_vclk sram_hold isink_char isink_mc amux_char cp4_load steady wlb_trim wlb_offset trimsel sramtest devlabel wlb_reg}
set ONLY {}
if {[llength $argv]} {
    if {[llength $argv] != 2 || [lindex $argv 0] ne "-only"} { puts "usage: test_bench_reductions.tcl ?-only part,part?"; exit 2 }
    set ONLY [split [lindex $argv 1] ,]
    foreach p $ONLY { if {$p ni $PARTS} { puts "unknown part '$p' (parts: $PARTS)"; exit 2 } }
}
proc part {p} { expr {$::ONLY eq {} || $p in $::ONLY} }
set rb [file join $::ROOT flow run_bench.tcl]
proc resf {b c} { set f [result_file $b $c]; if {![file exists $f]} { return "" }; slurp $f }
set bench_hdr "bench  | kind | source                                 | vnom | stage | timeout_s | ci_corners | signoff_corners\nbr_mag | tcl  | tests/cases/bench_reductions/print.tcl | -    | 1     | 30        | none       | none\n"
# a copy of the tree (flow, benches, spec, these cases) under $dir, made once: its build/ holds
# the results the benches there write and read
proc tree {} {
    set tr [file join $::dir tree]
    if {![file isdirectory $tr]} {
        foreach d {flow benches spec tests/cases/bench_reductions} { file mkdir [file dirname [file join $tr $d]]; file copy [file join $::ROOT $d] [file join $tr $d] }
    }
    return $tr
}
# RESULT (or VAL) lines of an output: dict figure -> value.  A deck's line is ngspice's print at
# full precision (`TAG figure vec = value`, flow/ngprint.tcl; one that is not reads as the parser's
# error text, never a number); a Tcl bench's line is `TAG figure value`
proc figs {out {tag RESULT}} {
    set d [dict create]
    foreach l [regexp -all -inline -line "^$tag\\s.*\$" $out] {
        if {[regexp "^$tag\\s+\\S+\\s+\\S+\\s+=" $l]} {
            if {[catch {ngprint::parse $tag $l figs} r]} { dict set d [lindex $l 1] "unparsed: $r"; continue }
            dict set d [lindex $r 0] [lindex $r 2]
        } elseif {[regexp "^$tag\\s+(\\S+)\\s+(\\S+)\\s*\$" $l -> k v]} { dict set d $k $v }
    }
    return $d
}
proc fig {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : "missing"} }
# |a - b| <= tol, both numbers
proc near {a b tol} { expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) <= $tol} }
# the spec row ID's verdict on V (verdict::judge with the row's check and limit): 1 meets, 0 fails
set SPEC [spec_rows]
proc limit_of {id} { dict get $::SPEC $id limit }
proc meets {id v} { lindex [verdict::judge [dict get $::SPEC $id check] [dict get $::SPEC $id limit] $v] 0 }
# A deck template's .control section to its end, placeholders filled from MAP; a placeholder left
# over is a failed test (the section changed under the test)
proc control_of {tpl map} {
    set t [slurp [file join $::ROOT $tpl]]
    set i [string first "\n.control" $t]
    if {$i < 0} { error "$tpl has no .control section" }
    set c [string map $map [string range $t [expr {$i + 1}] end]]
    if {[regexp {\{\{[A-Z_]+\}\}} $c ph]} { error "$tpl: placeholder $ph left in its .control section" }
    return $c
}
# run a synthetic netlist with a control section in $dir; returns the output ({} and a FAIL when
# ngspice did not run to its end or printed an error line, unless ERROK)
proc ngrun {name netlist control {errok 0}} {
    set f [file join $::dir $name.spice]
    spit $f "* synthetic input of tests/test_bench_reductions.tcl: $name\n$netlist\n$control"
    lassign [exec_rc ngspice -b $f] code out
    set e [ngspice_error $out]
    if {!$errok && ($code != 0 || $e ne "")} {
        check "$name: ngspice runs the deck's own code on the synthetic input" 0 "exit $code, '$e' (deck $f)"
    }
    return $out
}
# the same for a run whose error line is the point: {figures {ngspice's error line or ""}}
proc ngrun_err {name netlist control} {
    set out [ngrun $name $netlist $control 1]
    list [figs $out] [ngspice_error $out]
}
# "pwl(t v t v ...)" of a list of points
proc pwl {pts} { return "pwl([join [lmap x $pts {format %.10g $x}] { }])" }
# a B-source pwl() table of a list of points x y x y ...
proc btab {x pts} { return "pwl($x, [join [lmap p $pts {format %.10g $p}] {, }])" }
# piecewise-linear waveform PTS: value at t, mean over [t0, t1]
proc pwl_at {pts t} {
    if {$t <= [lindex $pts 0]} { return [lindex $pts 1] }
    foreach {ta va} [lrange $pts 0 end-2] {tb vb} [lrange $pts 2 end] {
        if {$tb eq {}} break
        if {$t <= $tb} { return [expr {$tb == $ta ? $vb : $va + ($vb - $va)*($t - $ta)/($tb - $ta)}] }
    }
    return [lindex $pts end]
}
proc pwl_mean {pts t0 t1} {
    set ts [list $t0]
    foreach {t -} $pts { if {$t > $t0 && $t < $t1} { lappend ts $t } }
    lappend ts $t1
    set a 0.0
    foreach ta [lrange $ts 0 end-1] tb [lrange $ts 1 end] { set a [expr {$a + ($tb - $ta)*([pwl_at $pts $ta] + [pwl_at $pts $tb])/2.0}] }
    expr {$a/($t1 - $t0)}
}
# a steady-state test's ERROR line E: the deck's text HEAD, then ngspice's print of the rate (V per
# period, full precision) just past the 1 mV per period the decks allow
proc rate_past {e head} { expr {[string match "$head (V per period): rate = *" $e] && [regexp { = (\S+)$} $e -> r] && [is_number $r] && $r > 1e-3 && $r < 1.002e-3} }
# a triangle of height h at t (half width w) on a level: points
proc tri {t h lvl {w 25e-9}} { list [expr {$t - $w}] $lvl $t [expr {$lvl + $h}] [expr {$t + $w}] $lvl }
# one line as ngspice prints it for a deck's `echo -n "TAG key "` + `print vec` (numdgt 15,
# flow/ngprint.tcl): the canned output of the stand-in ngspice
proc ngline {tag key vec v} { format "%s %s %s = %.15e" $tag $key $vec $v }
# A waveform file as wlb_reg.spice writes it (wrdata, one time column, a header): vboost at LVL with
# triangle EVENTS {t height} (25 ns each side) from 0 to TEND; the comparator output cmpo (swinging
# 0..vboost) rising every PER ns (a relaxation cycle) and high for 10 ns, from 0.3 us; i(vdd) = -IDD uA,
# i(vam) = ILOAD uA.  Points every 2.5 ns, and at every corner of a triangle or a cmpo edge.
proc wave_text {lvl events tend vdd idd iload {per 100} {ramp {}}} {
    set pts [list 0 $lvl]
    if {$ramp ne {}} { set pts [list 0 [lindex $ramp 0] [lindex $ramp 1] $lvl] }
    foreach e [lsort -real -index 0 $events] { lappend pts {*}[tri [lindex $e 0] [lindex $e 1] $lvl] }
    lappend pts $tend $lvl
    set ts {}
    for {set k 0} {$k * 2.5e-9 <= $tend} {incr k} { lappend ts [expr {$k * 2.5e-9}] }
    foreach {x -} $pts { lappend ts $x }
    set p [expr {$per * 1e-9}]
    for {set e 0.3e-6} {$e < $tend} {set e [expr {$e + $p}]} { lappend ts $e [expr {$e + 1e-12}] [expr {$e + 10e-9}] [expr {$e + 10e-9 + 1e-12}] }
    set ts [lsort -real -unique $ts]
    set s "time v(vboost) i(vdd) v(xdut.cmpo) i(vam)\n"
    foreach tt $ts {
        if {$tt > $tend} continue
        set v [pwl_at $pts $tt]
        set hi 0
        if {$tt >= 0.3e-6} { set ph [expr {fmod($tt - 0.3e-6, $p)}]; set hi [expr {$ph > 0.5e-12 && $ph <= 10e-9}] }
        append s [format "%.12e %.12e %.12e %.12e %.12e\n" $tt $v [expr {-$idd*1e-6}] [expr {$hi ? $v : 0.0}] [expr {$iload*1e-6}]]
    }
    return $s
}
# a B-source table on expression X of the integer codes 0, 1, ... with a flat step of +-0.25 around
# each (the value of code k: element k of VALS), so that a code reads exactly its own value
# whatever the rounding of X: two codes given the same value give the same current, bit for bit
proc codetab {x vals} {
    set t {}; set k 0
    foreach v $vals { lappend t [expr {$k - 0.25}] $v [expr {$k + 0.25}] $v; incr k }
    btab $x $t
}

# ==================================================================== 1. the rule (flow/run_bench.tcl)
if {[part rule]} {
    set env(FLOW_BENCH_TABLES) [file join $cases benches.tsv]
    foreach {what text ok want} {
        "a negative peak-to-peak (the swapped wlb_reg ripple at tt_max_27)" "RESULT ripple_mV -31.549"   0 {figure ripple_mV = -31.549 is negative, but it is a peak-to-peak}
        "a negative count"                                                  "RESULT nfail -1"            0 {figure nfail = -1 is negative, but it is a count}
        "a negative sigma"                                                  "RESULT sigma_mV -0.2"       0 {figure sigma_mV = -0.2 is negative, but it is a magnitude}
        "a negative magnitude after good figures"                           "RESULT err_mV -3\nRESULT nfail 0\nRESULT sigma_mV -1e-9" 0 {figure sigma_mV = -1e-9 is negative}
        "a positive peak-to-peak"                                           "RESULT ripple_mV 31.549"    1 {ripple_mV 31.549}
        "a zero count and a zero written -0.000"                            "RESULT nfail 0\nRESULT ripple_mV -0.000" 1 {ripple_mV -0.000}
        "a negative figure not declared (a signed error)"                   "RESULT err_mV -3"           1 {err_mV -3}
    } {
        set env(BR_PRINT) $text
        lassign [exec_rc tclsh $rb br_mag -] c o
        set r [resf br_mag -]
        if {$ok} {
            check "run_bench: $what is a figure" [expr {$c == 0 && [string match "*$want*" $r] && ![string match ERROR* $r]}] "exit $c: $o | $r"
        } else {
            check "run_bench: $what is an ERROR, not a figure" [expr {$c != 0 && [string match "ERROR *$want*" $r] && [string match "*nonneg.tsv:*" $r]}] "exit $c: $o | $r"
        }
    }
    set env(BR_PRINT) "RESULT ripple_mV -1"
    lassign [exec_rc tclsh $rb br_two -] c o
    check "run_bench: a bench that declares nothing keeps a negative figure" [expr {$c == 0 && [string match "ripple_mV -1\n*" [resf br_two -]]}] "exit $c: $o | [resf br_two -]"
    # a declaration that cannot be read fails every run of its table
    set nn_hdr "bench | figure | kind | what\n"
    foreach {what text want} [list \
        "an unknown kind"        "${nn_hdr}br_mag | ripple_mV | range | x\n"                                   {kind 'range' is not one of} \
        "an unknown bench"       "${nn_hdr}br_mag | ripple_mV | count | x\nbr_gone | x | count | x\n"           {'br_gone' is not a bench of} \
        "a figure twice"         "${nn_hdr}br_mag | ripple_mV | count | x\nbr_mag | ripple_mV | magnitude | x\n" {declared twice} \
        "a column missing"       "bench | figure | what\nbr_mag | ripple_mV | x\n"                               {column 'kind' missing} \
        "a malformed row"        "${nn_hdr}br_mag | ripple_mV | count\n"                                       {malformed row} \
        "an empty field"         "${nn_hdr}br_mag | ripple_mV | | x\n"                                          {empty field} \
    ] {
        set t [file join $dir bad [string map {" " _} $what]]
        spit [file join $t benches.tsv] $bench_hdr
        spit [file join $t nonneg.tsv] $text
        set env(FLOW_BENCH_TABLES) [file join $t benches.tsv]
        set env(BR_PRINT) "RESULT ripple_mV 1"
        lassign [exec_rc tclsh $rb br_mag -] c o
        set r [resf br_mag -]
        check "run_bench: nonneg.tsv with $what is an ERROR" [expr {$c != 0 && [string match "ERROR *$want*" $r]}] "exit $c: $o | $r"
    }
    unset env(FLOW_BENCH_TABLES) env(BR_PRINT)

}
# every declaration of benches/*/nonneg.tsv, in a copy of the tree (the benches keep their names;
# results go to the copy's build/): a negative value is an ERROR, a positive one a figure
if {[part decl]} {
    set tree [tree]
    set decl [dict create]
    set ntab 0
    foreach nt [lsort [glob [file join $::ROOT benches * nonneg.tsv]]] {
        incr ntab
        set blk [file tail [file dirname $nt]]
        set rows [read_table $nt]
        set rowsof [dict create]
        foreach r [read_table [file join $::ROOT benches $blk benches.tsv]] { dict set rowsof [dict get $r bench] $r }
        set tab [lindex [split $bench_hdr \n] 0]\n
        foreach b [lsort -unique [lmap r $rows {dict get $r bench}]] { append tab "$b | tcl | tests/cases/bench_reductions/print.tcl | - | 1 | 30 | none | none\n" }
        spit [file join $tree decl $blk benches.tsv] $tab
        file copy [file join $tree benches $blk nonneg.tsv] [file join $tree decl $blk nonneg.tsv]
        set env(FLOW_BENCH_TABLES) [file join $tree decl $blk benches.tsv]
        foreach r $rows {
            lassign [list [dict get $r bench] [dict get $r figure]] b g
            dict set decl "$b $g" [dict get $r kind]
            # the figure is printed by the bench: its name is in the bench's script, deck or folder
            if {![dict exists $rowsof $b]} { check "$blk/nonneg.tsv: $b is a bench of $blk" 0 "no bench $b"; continue }
            set files [glob -nocomplain -type f [file join $::ROOT benches $blk *]]
            foreach w [dict get $rowsof $b source] { if {[file isfile [file join $::ROOT $w]]} { lappend files [file join $::ROOT $w] } }
            set found [lsearch -all -inline -not [lmap f $files { expr {[string first $g [slurp $f]] >= 0 && [file tail $f] ne "nonneg.tsv" ? $f : ""} }] {}]
            check "$blk/nonneg.tsv: $b $g is a figure its bench prints" [expr {$found ne {}}] "'$g' in none of [lmap f $files {file tail $f}]"
            set env(BR_PRINT) "RESULT $g -0.5"
            lassign [exec_rc tclsh [file join $tree flow run_bench.tcl] $b -] c o
            set rt [slurp [file join $tree build results $b na.res]]
            check "$b: a negative $g ([dict get $r kind]) is an ERROR" [expr {$c != 0 && [string match "ERROR figure $g = -0.5 is negative*" $rt]}] "exit $c: $rt"
            set env(BR_PRINT) "RESULT $g 0.5"
            lassign [exec_rc tclsh [file join $tree flow run_bench.tcl] $b -] c o
            set rt [slurp [file join $tree build results $b na.res]]
            check "$b: a positive $g is a figure" [expr {$c == 0 && [string match "$g 0.5\n*" $rt]}] "exit $c: $rt"
        }
    }
    unset env(FLOW_BENCH_TABLES) env(BR_PRINT)
    # the figures of the benches' own reductions that cannot be negative are declared
    foreach {b g} {
        wlb_reg ripple_mV  wlb_reg cycle_ns  wlb_reg idd_uA  wlb_reg iload_uA  wlb_pex_reg ripple_mV  wlb_pex_reg wl_droop_mV  wlb_trim dyn_ripple_mV
        wlb_offset offset_sigma_mV  wlb_offset offset_max_mV  wlb_offset level_sigma_mV  wlb_offset nseed
        isink_mc mc_err_code1_max_pct  isink_mc mc_err_code30_max_pct  isink_mc mc_err_code1_sigma_pct
        isink_mc mc_err_code30_sigma_pct  isink_mc mc_seeds
        sram_pattern fails_on  sram_pattern fails_off  sram_pattern bits_checked  sram_pex_pattern fails_on
        sram_pex_pattern fails_off  sram_mc mc_fails_on  sram_mc mc_fails_off  sram_mc mc_runs
        amux_char leak_nA  amux_char leak_off_pad0V_nA  amux_char leak_off_padvdda_nA  amux_char leak_mux_mx0V_nA
        amux_char leak_mux_mxvdda_nA  amux_char leak_pad_vdda_nA  cp4_load ripple_20u  cp4_load outsw_drop_20u
        devchar cmim_ff_per_um2
    } {
        check "declared non-negative: $b $g" [dict exists $decl "$b $g"] "not in benches/*/nonneg.tsv"
    }

}
# ==================================================================== 2. ngspice measure code
# ---------------------------------------------------------------- cp4_vclk.spice
if {[part cp4_vclk]} {
    # each node holds a value per step (read at 20, 35, 50, 65 us); vreg = the 9 regulated points
    # (1.71-1.98 V x 3 loads), vlow = the 3 points at 1.62 V
    proc vclk_run {name reg low} {
        set net ""
        foreach n {vc60 vc150 vc350} i {0 1 2} {
            set p [list [lindex $low $i] {*}[lrange $reg [expr {3*$i}] [expr {3*$i + 2}]]]
            lassign $p p1 p2 p3 p4
            append net "V$n $n 0 [pwl [list 0 $p1 20.5e-6 $p1 21e-6 $p2 35.5e-6 $p2 36e-6 $p3 50.5e-6 $p3 51e-6 $p4 65e-6 $p4]]\n"
        }
        append net "Vr1 vr1 0 1.2\n"
        figs [ngrun $name $net [control_of benches/cp4/cp4_vclk.spice {}]]
    }
    set reg {1.60 1.62 1.64 1.66 1.68 1.70 1.72 1.74 1.76}
    foreach {order r l} [list ascending $reg {1.50 1.52 1.54} descending [lreverse $reg] {1.54 1.52 1.50} \
                              "largest and least in the middle" {1.70 1.62 1.64 1.76 1.60 1.68 1.72 1.74 1.66} {1.52 1.50 1.54}] {
        set f [vclk_run vclk_[string map {" " _} $order] $r $l]
        check "cp4_vclk ($order): vclk_max is the largest of the 9 regulated points" [near [fig $f vclk_max] 1.76 1e-9] "vclk_max [fig $f vclk_max]"
        check "cp4_vclk ($order): vclk_min is the least of the 9 regulated points" [near [fig $f vclk_min] 1.60 1e-9] "vclk_min [fig $f vclk_min]"
        check "cp4_vclk ($order): vclk_min_162 is the least of the 3 points at 1.62 V" [near [fig $f vclk_min_162] 1.50 1e-9] "vclk_min_162 [fig $f vclk_min_162]"
        check "cp4_vclk ($order): each point is its own" [expr {[near [fig $f vclk_60u_1v71] [lindex $r 0] 1e-9] && [near [fig $f vclk_350u_1v98] [lindex $r 8] 1e-9]}] "$f"
    }
    # spec rows cp4_vclk_max / cp4_vclk_min: one point of the nine just past, first, middle or last
    # (by 1 uV: the 7th digit, which a 6-digit echo would print as the limit itself)
    set hi [limit_of cp4_vclk_max]; set lo [limit_of cp4_vclk_min]
    foreach pos {0 4 8} {
        foreach {id side v} [list cp4_vclk_max above [expr {$hi + 1e-6}] cp4_vclk_min below [expr {$lo - 1e-6}]] {
            set r [lrepeat 9 [expr {($hi + $lo)/2.0}]]
            lset r $pos $v
            set f [vclk_run vclk_${id}_$pos $r {1.5 1.5 1.5}]
            set fg [dict get $SPEC $id measure]
            check "$id: point $pos of 9 just $side its limit fails" [expr {![meets $id [fig $f $fg]]}] "$fg [fig $f $fg]"
        }
    }
    set r [lrepeat 9 [expr {($hi + $lo)/2.0}]]; lset r 2 [expr {$hi - 1e-6}]; lset r 6 [expr {$lo + 1e-6}]
    set f [vclk_run vclk_inside $r {1.5 1.5 1.5}]
    check "cp4_vclk: every point just inside its limits passes" [expr {[meets cp4_vclk_max [fig $f vclk_max]] && [meets cp4_vclk_min [fig $f vclk_min]]}] "$f"

}
# ---------------------------------------------------------------- hold.spice (sram_hold)
if {[part sram_hold]} {
    # curves on the rotated axis u: d(u) = (x1 + y1 - x2 - y2)/sqrt2 with a plateau of L1 sqrt2 (lobe
    # 1) and one of -L2 sqrt2 (lobe 2); hsnm_mV = the smaller lobe
    proc hold_run {name l1 l2} {
        set a [expr {$l1*1.41421356/1000.0}]; set b [expr {$l2*1.41421356/1000.0}]
        set f [btab v(u) [list -1 0 -0.45 0 -0.40 $a -0.20 $a -0.15 0 0.15 0 0.20 [expr {-$b}] 0.40 [expr {-$b}] 0.45 0 1 0]]
        set net "Vu u 0 0\nVx1 x1 0 0\nVy1 y1 0 0\nVx2 x2 0 0\nBy2 y2 0 v = -1.41421356*$f\n"
        set out [ngrun $name $net [control_of benches/sram/hold.spice {{{VDD}} 0.9}]]
        figs $out
    }
    foreach {l1 l2} {150 120 120 150} {
        set f [hold_run hold_${l1}_$l2 $l1 $l2]
        check "sram_hold (lobes $l1, $l2 mV): hsnm_mV is the smaller lobe" [near [fig $f hsnm_mV] 120 1e-4] "hsnm_mV [fig $f hsnm_mV]"
    }
    set lim [limit_of sram_hsnm]
    foreach {what l1 l2 past} [list "lobe 1 just below" [expr {$lim - 0.01}] 150 1 "lobe 2 just below" 150 [expr {$lim - 0.01}] 1 \
                                    "both lobes just above" [expr {$lim + 0.01}] [expr {$lim + 0.01}] 0] {
        set f [hold_run hold_lim_[string map {" " _} $what] $l1 $l2]
        check "sram_hsnm (min $lim): $what [expr {$past ? {fails} : {passes}}]" [expr {[meets sram_hsnm [fig $f hsnm_mV]] != $past}] "hsnm_mV [fig $f hsnm_mV]"
    }

}
# ---------------------------------------------------------------- isink_char.spice
if {[part isink_char]} {
    # the sink: I(code) from a table (uA) times h(v(sink)), h = 0.9 below 1.21 V, 1 from 1.24 V to
    # 8.01 V, 1.1 from 8.04 V, with optional one-point holes (0.9) in the band
    proc isink_char_run {name itab holes} {
        set code "(v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4))/1.8"
        set hp {0 0.9 1.21 0.9 1.24 1.0}
        foreach hv [lsort -real $holes] { lappend hp [expr {$hv - 0.02}] 1.0 [expr {$hv - 0.01}] 0.9 [expr {$hv + 0.01}] 0.9 [expr {$hv + 0.02}] 1.0 }
        lappend hp 8.01 1.0 8.04 1.1 10.5 1.1
        set net "Vdd vdd 0 1.8\nVb0 b0 0 0\nVb1 b1 0 0\nVb2 b2 0 0\nVb3 b3 0 0\nVb4 b4 0 0\nVd sink 0 5\n"
        append net "Bs sink 0 i = 1e-6*[codetab $code $itab]*[btab v(sink) $hp]\n"
        figs [ngrun $name $net [control_of benches/isink/isink_char.spice {{{VDD}} 1.8}]]
    }
    set lin {}; for {set k 0} {$k < 32} {incr k} { lappend lin $k }
    set f [isink_char_run isink_char_clean $lin {}]
    check "isink_char: compliance_V is the lowest point from which the band holds up to 5 V" [near [fig $f compliance_V] 1.25 1e-9] "compliance_V [fig $f compliance_V]"
    check "isink_char: compliance_top_V is the highest point to which it holds from 5 V" [near [fig $f compliance_top_V] 8.0 1e-9] "compliance_top_V [fig $f compliance_top_V]"
    check "isink_char: a rising table is monotonic" [expr {[fig $f monotonic] eq "1"}] "monotonic [fig $f monotonic]"
    set f [isink_char_run isink_char_holes $lin {3.0 6.5}]
    check "isink_char: a hole below 5 V moves compliance_V above it, one above moves compliance_top_V below it" \
        [expr {[near [fig $f compliance_V] 3.05 1e-9] && [near [fig $f compliance_top_V] 6.45 1e-9]}] "compliance_V [fig $f compliance_V], compliance_top_V [fig $f compliance_top_V]"
    # spec row isink_compl: compliance_V is a point of the deck's own sweep (its dc line) as ngspice
    # steps it, read here by a probe run at full precision (the 2.0 V point may read 2.000000000000001,
    # past max 2.0); one point out of the band puts compliance_V on the next point up: the hole on
    # the last point within the limit gives the first point past it, which fails; the hole one point
    # lower gives the last point within it, which passes
    set lim [limit_of isink_compl]
    if {![regexp -line {^dc vd \S+ \S+ \S+$} [control_of benches/isink/isink_char.spice {{{VDD}} 1.8}] dcl]} { error "isink_char.spice: no 'dc vd' sweep line" }
    set pc ".control\nset numdgt=15\n$dcl\nlet vs = v(sink)\nlet k = 0\ndowhile k < length(vs)\n  let p = vs\[k\]\n  set kk = \"\$&k\"\n  echo -n \"SW \$kk \"\n  print p\n  let k = k + 1\nend\n.endc\n.end\n"
    set sw [lmap r [ngprint::all SW [ngrun isink_char_sweep "Vd sink 0 5\nRs sink 0 1k\n" $pc] isink_char_sweep] { lindex $r 2 }]
    set i1 [lsearch -exact [lmap v $sw { meets isink_compl $v }] 0]
    check "isink_compl: the probe reads the deck's sweep, a point past max $lim with two below it" [expr {[llength $sw] > 100 && $i1 > 2}] "[llength $sw] points, first past at index $i1"
    if {$i1 > 2} {
        foreach {what hp cp past} [list \
            "a hole on the first sweep point past the limit"  $i1 [expr {$i1 + 1}] 1 \
            "a hole on the last point within the limit (compliance_V the first point past it)" [expr {$i1 - 1}] $i1 1 \
            "a hole one point lower (compliance_V the last point within the limit)" [expr {$i1 - 2}] [expr {$i1 - 1}] 0 \
        ] {
            set f [isink_char_run isink_char_compl_$hp $lin [list [lindex $sw $hp]]]
            set want [lindex $sw $cp]
            check "isink_compl (max $lim): $what [expr {$past ? {fails} : {passes}}] (compliance_V [fig $f compliance_V])" \
                [expr {[fig $f compliance_V] == $want && [meets isink_compl [fig $f compliance_V]] != $past}] "compliance_V [fig $f compliance_V], sweep point $want"
        }
    }
    # spec row isink_mono: one code no higher than the one before (first, middle, last) fails
    foreach kk {1 16 31} {
        foreach {what d past} {"equal to" 0 1 "just above" 0.001 0} {
            set t $lin; lset t $kk [expr {[lindex $t [expr {$kk - 1}]] + $d}]
            set f [isink_char_run isink_char_mono_${kk}_$past $t {}]
            check "isink_mono: code $kk $what code [expr {$kk - 1}] [expr {$past ? {fails} : {passes}}]" [expr {[meets isink_mono [fig $f monotonic]] != $past}] "monotonic [fig $f monotonic]"
        }
    }

}
# ---------------------------------------------------------------- isink_mc.spice
if {[part isink_mc]} {
    # per seed s the netlist's one gaussian draw g_s (the same draw the deck's setseed + mc_source
    # makes: read by a probe run first) maps, by a pwl table with a plateau around each g_s, to that
    # seed's canned errors: code 1 carries 1 + d1_s uA, code 30 carries 30 + d30_s uA, code K carries
    # glitch_s more; every other code k carries k uA
    set NS 4
    proc mc_net {d1 d30 gl K} {
        global G
        set net ".param gdraw = agauss(0,1,1)\nVg gn 0 {gdraw}\nVdd vdd 0 1.8\nVb0 b0 0 0\nVb1 b1 0 0\nVb2 b2 0 0\nVb3 b3 0 0\nVb4 b4 0 0\nVd sink 0 5\n"
        # the code as an exact integer, and each term of the current, by tables flat around each
        # code (codetab): a code's current does not hang on the rounding of the solved nodes, so
        # two codes given the same current give it bit for bit
        set codes {}; for {set k 0} {$k < 32} {incr k} { lappend codes $k }
        append net "Bc cn 0 v = [codetab (v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4))/1.8 $codes]\n"
        foreach c [list 1 30 $K] { set sel($c) [lrepeat 32 0]; lset sel($c) $c 1 }
        foreach {nm vals} [list m1 $d1 m30 $d30 mg $gl] {
            set ps {}
            foreach g $G v $vals { lappend ps [list $g $v] }
            set tab {}
            foreach p [lsort -real -index 0 $ps] { lassign $p g v; lappend tab [expr {$g - 2e-4}] $v [expr {$g + 2e-4}] $v }
            set T($nm) [btab v(gn) $tab]
        }
        append net "Bs sink 0 i = 1e-6*([codetab v(cn) $codes] + $T(m1)*[codetab v(cn) $sel(1)] + $T(m30)*[codetab v(cn) $sel(30)]"
        append net " + $T(mg)*[codetab v(cn) $sel($K)])\n"
        return $net
    }
    set G {}; for {set s 0} {$s < $NS} {incr s} { lappend G $s }
    set probe [ngrun isink_mc_probe [mc_net [lrepeat $NS 0] [lrepeat $NS 0] [lrepeat $NS 0] 5] \
        ".control\nset numdgt=15\nlet s = 1\ndowhile s <= $NS\n  set sd = \"\$&s\"\n  setseed \$sd\n  mc_source\n  op\n  let g = v(gn)\n  echo -n \"G \$sd \"\n  print g\n  let s = s + 1\nend\n.endc\n.end\n"]
    set G [lmap r [ngprint::all G $probe isink_mc_probe] { lindex $r 2 }]
    set gs [lsort -real $G]; set gap 1
    foreach a [lrange $gs 0 end-1] b [lrange $gs 1 end] { if {$b - $a < 1e-3} { set gap 0 } }
    check "isink_mc: the probe gives $NS distinct draws, one per seed" [expr {[llength $G] == $NS && $gap}] "draws $G"
    proc mc_run {name d1 d30 {gl {}} {K 5}} {
        if {$gl eq {}} { set gl [lrepeat $::NS 0] }
        figs [ngrun $name [mc_net $d1 $d30 $gl $K] [control_of benches/isink/isink_mc.spice [list {{VDD}} 1.8 {{NSEED}} $::NS]]]
    }
    # population sigma (the deck's: sqrt(mean(e^2) - mean(e)^2)) of a list
    proc psig {l} { set m [expr {[tcl::mathop::+ {*}$l]/double([llength $l])}]; set q 0.0; foreach x $l { set q [expr {$q + ($x - $m)**2}] }; expr {sqrt($q/[llength $l])} }
    foreach {order d1 d30} {
        "worst code-1 error negative, second" {0.03 -0.07 0.01 0.02} {0.6 -0.3 0.9 -0.75}
        "the same seeds reversed"             {0.02 0.01 -0.07 0.03} {-0.75 0.9 -0.3 0.6}
        "worst errors positive, first"        {0.08 -0.02 0.01 -0.05} {0.95 -0.3 0.6 -0.45}
    } {
        set f [mc_run isink_mc_[string map {" " _ , ""} $order] $d1 $d30]
        set e1 [lmap x $d1 {expr {$x*100}}]; set e30 [lmap x $d30 {expr {$x/30.0*100}}]
        set w1 [tcl::mathfunc::max {*}[lmap x $e1 {expr {abs($x)}}]]; set w30 [tcl::mathfunc::max {*}[lmap x $e30 {expr {abs($x)}}]]
        check "isink_mc ($order): mc_err_code1_max_pct is the largest |error| at code 1 ($w1)" [near [fig $f mc_err_code1_max_pct] $w1 1e-3] "[fig $f mc_err_code1_max_pct]"
        check "isink_mc ($order): mc_err_code30_max_pct is the largest |error| at code 30 ($w30)" [near [fig $f mc_err_code30_max_pct] $w30 1e-3] "[fig $f mc_err_code30_max_pct]"
        check "isink_mc ($order): the sigmas are the spread of the seeds" [expr {[near [fig $f mc_err_code1_sigma_pct] [psig $e1] 1e-3] && [near [fig $f mc_err_code30_sigma_pct] [psig $e30] 1e-3]}] \
            "[fig $f mc_err_code1_sigma_pct] [fig $f mc_err_code30_sigma_pct], want [psig $e1] [psig $e30]"
        check "isink_mc ($order): monotonic, $NS seeds" [expr {[fig $f mc_monotonic] eq "1" && [fig $f mc_seeds] == $NS}] "$f"
    }
    # spec row isink_mc_mono: in one seed (first, middle, last) one code (first, middle, last) no
    # higher than the one before fails; every code just above passes
    foreach {s K} {0 1 1 17 3 31} {
        foreach {what d past} {"equal to" -1 1 "just above" -0.999 0} {
            set gl [lrepeat $NS 0]; lset gl $s $d
            set f [mc_run isink_mc_mono_${s}_${K}_$past [lrepeat $NS 0] [lrepeat $NS 0] $gl $K]
            check "isink_mc_mono: seed [expr {$s + 1}] code $K $what code [expr {$K - 1}] [expr {$past ? {fails} : {passes}}]" [expr {[meets isink_mc_mono [fig $f mc_monotonic]] != $past}] "mc_monotonic [fig $f mc_monotonic]"
        }
    }

}
# ---------------------------------------------------------------- amux_char.spice (its figures section)
if {[part amux_char]} {
    # the section from "* ---- figures" to .endc on canned operating-point values
    proc amux_run {name ron leak} {
        set t [slurp [file join $::ROOT benches amux amux_char.spice]]
        set i [string first "* ---- figures" $t]; set j [string first "\n.endc" $t]
        if {$i < 0 || $j < $i} { error "amux_char.spice: no '* ---- figures' section before .endc" }
        # the measured values as the deck holds them: vectors of the const plot (let before the op),
        # printed at full precision (numdgt 15)
        set c ".control\nset numdgt=15\n"
        foreach {k v} {ratio10 0.1251 ratio5 0.1249 ratio105 0.1252 ratiocal 0.125 ratiob 0.99 iso_mv 0.01 isodb -90 padleak 0.002} { append c "let $k = $v\n" }
        foreach k {ron0 ron3 ron3h} v $ron { append c "let $k = [format %.17g $v]\n" }
        foreach k {lk0 lk1 lkm0 lkm1} v $leak { append c "let $k = [format %.17g $v]\n" }
        append c "op\n" [string range $t $i $j] ".endc\n.end\n"
        figs [ngrun $name "Vone one 0 1\nRone one 0 1k\n" $c]
    }
    foreach {order ron leak} {
        ascending  {4.1 7.3 9.9} {0.011 0.052 0.093 0.134}
        descending {9.9 7.3 4.1} {0.134 0.093 0.052 0.011}
        "largest in the middle" {4.1 9.9 7.3} {0.052 0.134 0.011 0.093}
    } {
        set f [amux_run amux_[string map {" " _} $order] $ron $leak]
        check "amux_char ($order): ron_kohm is the largest of the three switches" [near [fig $f ron_kohm] 9.9 1e-9] "ron_kohm [fig $f ron_kohm]"
        check "amux_char ($order): leak_nA is the largest of the four leakages" [near [fig $f leak_nA] 0.134 1e-9] "leak_nA [fig $f leak_nA]"
    }
    # spec rows amux_ron, amux_leak: one switch or leakage (each place) just past fails (by 1e-7 of
    # the limit, past the 6 digits of an echo)
    foreach {id n fg} {amux_ron 3 ron_kohm amux_leak 4 leak_nA} {
        set lim [limit_of $id]
        for {set p 0} {$p < $n} {incr p} {
            set l [lrepeat $n [expr {$lim/2.0}]]; lset l $p [expr {$lim*(1 + 1e-7)}]
            set f [expr {$id eq "amux_ron" ? [amux_run amux_${id}_$p $l {0.1 0.1 0.1 0.1}] : [amux_run amux_${id}_$p {5 5 5} $l]}]
            check "$id (max $lim): item [expr {$p + 1}] of $n just past fails" [expr {![meets $id [fig $f $fg]]}] "$fg [fig $f $fg]"
        }
        set l [lrepeat $n [expr {$lim*(1 - 1e-7)}]]
        set f [expr {$id eq "amux_ron" ? [amux_run amux_${id}_in $l {0.1 0.1 0.1 0.1}] : [amux_run amux_${id}_in {5 5 5} $l]}]
        check "$id (max $lim): every item just inside passes" [meets $id [fig $f $fg]] "$fg [fig $f $fg]"
    }

}
# ---------------------------------------------------------------- cp4_load.spice (its .control, fault segments)
if {[part cp4_load]} {
    # A stand-in pump (subcircuit on the deck's node names): phi1/phi2 with 50 % gaps g1 (phi1 fall ->
    # phi2 rise) and g2 (phi2 fall -> phi1 rise) in a 10 ns period; vout ramps to 7.9 V (5 uA segment,
    # to 4.0 us, optionally drifting at its end) then 6.2 V (20 uA, to 5.75 us) with a ripple pulse of
    # 30 mV from 4.5 us and an optional spike in the window; xa4 - vout and xb4 - vout in anti-phase,
    # highs ahi and bhi, lows -0.3 V.
    proc cp4_run {name o} {
        set o [dict merge {g1 0.3 g2 0.5 spike 0 drift 0 ahi 0.10 bhi 0.06} $o]
        dict with o {}
        set T 10e-9
        set h [expr {($T - $g1*1e-9 - $g2*1e-9)/2.0}]
        set td2 [expr {$h + $g1*1e-9}]
        set base [list 0 0 50e-9 0 2.05e-6 7.9 3.90e-6 7.9 4.0e-6 [expr {7.9 + $drift/$T*0.1e-6}] 4.05e-6 6.2 5.75e-6 6.2]
        # the spike: on the ripple's high (positive) or low (negative) part of the period 5.73-5.74 us
        set ts [expr {$spike > 0 ? 5.7325e-6 : 5.7375e-6}]
        set sp [expr {$spike == 0 ? {0 0 5.75e-6 0} : [list 0 0 {*}[tri $ts $spike 0 1e-9] 5.75e-6 0]}]
        set net "Vdd vdd 0 1.8\nRdd vdd 0 1k\nVen en 0 1.8\nRen en 0 100k\n"
        append net "Vbase vb0 0 [pwl $base]\nVrip vb1 vb0 pulse(0 0.03 4.5u 0.1n 0.1n 4.9n 10n)\nVspk vout vb1 [pwl $sp]\n"
        append net ".subckt syn_s4 vo\nVa xa vo pulse(-0.3 $ahi 0 0.1n 0.1n 4.9n 10n)\nVb xb vo pulse($bhi -0.3 0 0.1n 0.1n 4.9n 10n)\n.ends\n"
        append net ".subckt syn_core vo\nVn1 n1 0 3.2\nVn2 n2 0 4.8\nVn3 n3 0 6.3\nXs4 vo syn_s4\n.ends\n"
        append net ".subckt syn_cp4 vdd vss en vout\nVp1 phi1 0 pulse(0 1.8 0 0.1n 0.1n [expr {$h - 0.1e-9}] 10n)\n"
        append net "Vp2 phi2 0 pulse(0 1.8 $td2 0.1n 0.1n [expr {$h - 0.1e-9}] 10n)\nVck vclk 0 1.65\nXcore vout syn_core\n.ends\n"
        append net "XDUT vdd 0 en vout syn_cp4\n.include [file join $::ROOT benches cp4 cp4_load_fault.inc]\n"
        ngrun_err $name $net [control_of benches/cp4/cp4_load.spice [list {{VDD}} 1.8 {{RUN}} $::dir]]
    }
    # the mean of the positive part of max(a, b) over whole periods: highs for 4.9 ns, 0.1 ns edges
    # against each other (a falls while b rises: each edge adds its positive part, computed here)
    proc outsw_mean {ahi bhi} {
        set e 0.0; set n 1000
        foreach {p q} [list $ahi $bhi $bhi $ahi] {
            for {set i 0} {$i < $n} {incr i} {
                set s [expr {($i + 0.5)/$n}]
                set m [expr {max($p + (-0.3 - $p)*$s, -0.3 + ($q + 0.3)*$s)}]
                set e [expr {$e + max($m, 0.0)*0.1/$n}]
            }
        }
        expr {(($ahi + $bhi)*4.9 + $e)/10.0}
    }
    foreach {order o} {
        "gap 1 the smaller, xa the higher" {g1 0.3 g2 0.5 ahi 0.10 bhi 0.06}
        "gap 2 the smaller, xb the higher" {g1 0.5 g2 0.3 ahi 0.06 bhi 0.10}
    } {
        lassign [cp4_run cp4_[string map {" " _ , ""} $order] $o] f e
        check "cp4_load ($order): runs clean" [expr {$e eq ""}] $e
        check "cp4_load ($order): nonoverlap_ns is the smaller gap" [near [fig $f nonoverlap_ns] 0.3 1e-4] "nonoverlap_ns [fig $f nonoverlap_ns]"
        check "cp4_load ($order): ripple_20u is the window's peak-to-peak" [near [fig $f ripple_20u] 0.03 1e-6] "ripple_20u [fig $f ripple_20u]"
        set want [outsw_mean [dict get $o ahi] [dict get $o bhi]]
        check "cp4_load ($order): outsw_drop_20u is the mean positive part of the larger drop ([format %.5f $want])" [near [fig $f outsw_drop_20u] $want 2e-4] "outsw_drop_20u [fig $f outsw_drop_20u]"
        check "cp4_load ($order): vout_20u is the settled level" [near [fig $f vout_20u] 6.215 1e-3] "vout_20u [fig $f vout_20u]"
    }
    # spec rows cp4_nonoverlap and cp4_ripple20, and the deck's steady-state test (< 1 mV per period
    # at each segment's end): one item just past, each side, fails; every item just inside passes
    set gl [limit_of cp4_nonoverlap]; set rl [limit_of cp4_ripple20]
    set gin [expr {$gl + 1e-3}]
    set inside [list g1 $gin g2 $gin spike [expr {$rl - 0.03 - 1e-4}] drift 0.999e-3]
    lassign [cp4_run cp4_inside $inside] f e
    check "cp4_load: every gap, the ripple and the segment's drift just inside pass" \
        [expr {$e eq "" && [meets cp4_nonoverlap [fig $f nonoverlap_ns]] && [meets cp4_ripple20 [fig $f ripple_20u]]}] "$e; nonoverlap_ns [fig $f nonoverlap_ns], ripple_20u [fig $f ripple_20u]"
    foreach {what o id fg} [list \
        "gap 1 just below" [list g1 [expr {$gl - 1e-3}]] cp4_nonoverlap nonoverlap_ns \
        "gap 2 just below" [list g2 [expr {$gl - 1e-3}]] cp4_nonoverlap nonoverlap_ns \
        "one peak just past" [list spike [expr {$rl - 0.03 + 1e-4}]] cp4_ripple20 ripple_20u \
        "one trough just past" [list spike [expr {-($rl - 0.03 + 1e-4)}]] cp4_ripple20 ripple_20u \
    ] {
        lassign [cp4_run cp4_[string map {" " _} $what] [dict merge $inside $o]] f e
        check "$id: $what fails (the rest inside)" [expr {$e eq "" && ![meets $id [fig $f $fg]]}] "$e; $fg [fig $f $fg]"
    }
    foreach {what d} {"rising" 1.001e-3 "falling" -1.001e-3} {
        lassign [cp4_run cp4_drift_$what [dict merge $inside [list drift $d]]] f e
        check "cp4_load: a segment $what just past 1 mV per period is an ERROR naming the 5 uA segment and the rate" [rate_past $e "ERROR: vout_5u not converged"] "'$e'"
    }

}
# ---------------------------------------------------------------- dickson4_load.spice, cp4_powerup.spice (steady-state tests)
if {[part steady]} {
    # the same test as cp4_load's (the change of the whole-period mean over five periods, < 1 mV per
    # period at a segment's end, else an ERROR): vout drifting at the end, 10 ns clock
    proc drift_pts {lvl te d} { list [expr {$te - 0.1e-6}] $lvl $te [expr {$lvl + $d/10e-9*0.1e-6}] }
    # dickson4: segments of its short form (5 uA to 5.0 us, 20 uA to 7.5 us); the drift on the 20 uA segment
    proc dickson_run {name d} {
        set net "Vp phi1 0 pulse(0 1.8 0 0.1n 0.1n 4.9n 10n)\nVq phi2 0 pulse(0 1.8 5n 0.1n 0.1n 4.9n 10n)\nVdd vdd 0 1.8\n"
        append net "Vo vout 0 [pwl [list 0 0 1e-6 4.0 5.0e-6 4.0 5.1e-6 3.4 {*}[drift_pts 3.4 7.5e-6 $d]]]\n"
        append net ".include [file join $::ROOT benches dickson4 dickson4_load_short.inc]\n"
        ngrun_err $name $net [control_of benches/dickson4/dickson4_load.spice [list {{VDD}} 1.8 {{RUN}} $::dir]]
    }
    # cp4_powerup: the hold to 24 us, the period from xdut.phi1
    proc powerup_run {name d} {
        set net ".subckt syn_clk\nVp phi1 0 pulse(0 1.8 0 0.1n 0.1n 4.9n 10n)\n.ends\nXDUT syn_clk\n"
        append net "Vo vout 0 [pwl [list 0 0 20e-6 8.0 {*}[drift_pts 8.0 24e-6 $d]]]\n"
        ngrun_err $name $net [control_of benches/cp4/cp4_powerup.spice [list {{VDD}} 1.8]]
    }
    foreach deck {dickson powerup} fg {vout_20u vout_end} head {"ERROR: vout_20u not converged" "ERROR: vout not in steady state at the end of the power-up"} {
        foreach {what d past} {"rising just past" 1.001e-3 1 "falling just past" -1.001e-3 1 "rising just inside" 0.999e-3 0 "falling just inside" -0.999e-3 0} {
            lassign [${deck}_run ${deck}_[string map {" " _} $what] $d] f e
            if {$past} {
                check "$deck: vout $what 1 mV per period at the end is an ERROR naming the rate just past" [rate_past $e $head] "'$e'"
            } else {
                check "$deck: vout $what 1 mV per period at the end gives its figure" [expr {$e eq "" && [fig $f $fg] ne "missing"}] "'$e'; $f"
            }
        }
    }
}

# ==================================================================== 3. Tcl reductions on canned output
# (the stand-in ngspice of $bin first on PATH; canned outputs under $cdir)
set bin [file join $cases bin]
set cdir [file join $dir canned]
set libfile [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
# ---------------------------------------------------------------- wlb.tcl trim
if {[part wlb_trim]} {
    proc trim_run {name steps {order peak}} {
        set d [file join $::cdir $name]
        # the lines of wlb_thr.spice (VAL thrN vt = ...), as ngspice prints them, and the code-4 loop's
        # waveform (wlb_reg.spice, pre-charged start: deck dyn.2us): settled at 1.3012 V mean, a peak
        # of +9 mV and a trough of -5.5 mV in its window, in the ORDER given
        set thr 1.2; set t "[ngline VAL thr0 vt $thr]\n"; set c 0
        foreach s $steps { set thr [expr {$thr + $s/1000.0}]; append t "[ngline VAL thr[incr c] vt $thr]\n" }
        spit [file join $d thr.out] $t
        set ev [expr {$order eq "peak" ? {{1.2e-6 0.009} {1.5e-6 -0.0055}} : {{1.2e-6 -0.0055} {1.5e-6 0.009}}}]
        spit [file join $d dyn.2us.wave] [wave_text 1.3012 $ev 2e-6 0.9 4 5]
        spit [file join $d dyn.2us.out] "WAVE_WRITTEN\n"
        file mkdir [file join $d run]
        lassign [exec_rc env PATH=$::bin:$::env(PATH) BR_CANNED=$d tclsh [file join $::ROOT benches wlboost wlb.tcl] trim cells/wlboost/wlboost.spice \
            $::libfile tt 0.9 27 4 -corner tt_nom_27 -form short -run [file join $d run]] c o
        if {$c != 0} { check "wlb.tcl trim ($name) runs on the canned output" 0 "exit $c: $o" }
        figs $o
    }
    set st {10 12 9 15 11 13 14}
    foreach {order steps dyn} [list "steps as given, peak first" $st peak \
                                    "steps reversed, trough first" [lreverse $st] trough] {
        set f [trim_run trim_[string map {" " _ , ""} $order] $steps $dyn]
        check "wlb.tcl trim ($order): step_mV_min is the smallest step" [near [fig $f step_mV_min] 9.0 1e-3] "step_mV_min [fig $f step_mV_min]"
        check "wlb.tcl trim ($order): step_mV_max is the largest step" [near [fig $f step_mV_max] 15.0 1e-3] "step_mV_max [fig $f step_mV_max]"
        check "wlb.tcl trim ($order): dyn_ripple_mV is max - min of the window" [near [fig $f dyn_ripple_mV] 14.5 1e-3] "dyn_ripple_mV [fig $f dyn_ripple_mV]"
        # level_code4 = 1.2 + the first four steps; dyn = the window's mean (0.9-1.9 us: 1.3012 V and the two
        # triangles, (9 - 5.5) mV x 25 ns over 1 us) less it
        set l4 [expr {1.2 + [tcl::mathop::+ {*}[lrange $steps 0 3]]/1000.0}]
        set want [expr {(1.3012 + 0.0035*25e-9/1e-6 - $l4)*1000}]
        check "wlb.tcl trim ($order): dyn_mV is the settled mean less level_code4" [near [fig $f dyn_mV] $want 1e-4] "dyn_mV [fig $f dyn_mV], want $want"
        check "wlb.tcl trim ($order): rising steps are monotonic" [expr {[fig $f trim_monotonic] eq "1"}] "trim_monotonic [fig $f trim_monotonic]"
    }
    # spec row wlb_mono: one trim step (first, middle, last) not rising fails; all just rising passes
    foreach p {0 3 6} {
        foreach {what s past} {"flat" 0 1 "falling by 1 uV" -0.001 1 "rising by 1 uV" 0.001 0} {
            set steps $st; lset steps $p $s
            set f [trim_run trim_mono_${p}_[string map {" " _} $what] $steps]
            check "wlb_mono: step [expr {$p + 1}] of 7 $what [expr {$past ? {fails} : {passes}}]" [expr {[meets wlb_mono [fig $f trim_monotonic]] != $past}] "trim_monotonic [fig $f trim_monotonic]"
        }
    }
    set f [trim_run trim_mono_all_in [lrepeat 7 0.001]]
    check "wlb_mono: every step just rising passes" [meets wlb_mono [fig $f trim_monotonic]] "trim_monotonic [fig $f trim_monotonic]"

}
# ---------------------------------------------------------------- wlb.tcl reg (its settled window)
if {[part wlb_reg]} {
    # the trim code of process tt for mode reg
    file mkdir [file join $::BUILD results wlboost_trim]
    set codef [file join $::BUILD results wlboost_trim tt.code]
    set hadcode [file exists $codef]
    if {$hadcode} { file rename -force $codef $codef.keep }
    spit $codef "3\n"
    # WAVES: list of {deck-name wave-text}; returns {figures exit output}
    proc reg_run {name waves {mode reg}} {
        set d [file join $::cdir $name]
        foreach {dn w} $waves { spit [file join $d $dn.wave] $w; spit [file join $d $dn.out] "WAVE_WRITTEN\n" }
        file mkdir [file join $d run]
        lassign [exec_rc env PATH=$::bin:$::env(PATH) BR_CANNED=$d tclsh [file join $::ROOT benches wlboost wlb.tcl] $mode cells/wlboost/wlboost.spice \
            $::libfile tt 0.9 27 1 -corner tt_nom_27 -form short -run [file join $d run]] c o
        list [figs $o] $c $o
    }
    # target 1.3 V (VDD 0.9 V); the last 10 cycles (100 ns each, rises from 0.3 us) end at the last rise
    # before 3 us: 2.9 us, so the window is 1.9-2.9 us
    foreach {order ev werr} {
        "peak before trough" {{2.05e-6 0.025} {2.25e-6 -0.018}} 25.0
        "trough before peak" {{2.05e-6 -0.025} {2.25e-6 0.018}} -25.0
    } {
        lassign [reg_run reg_[string map {" " _} $order] [list reg.3us [wave_text 1.301 $ev 3e-6 0.9 12 4 100 {1.0 0.5e-6}]]] f c o
        check "wlb.tcl reg ($order): runs" [expr {$c == 0}] "exit $c: $o"
        check "wlb.tcl reg ($order): err_mV is the worst instant with its sign ($werr + 1)" [near [fig $f err_mV] [expr {$werr + 1.0}] 1e-6] "err_mV [fig $f err_mV]"
        check "wlb.tcl reg ($order): ripple_mV is max - min over the window (43)" [near [fig $f ripple_mV] 43.0 1e-6] "ripple_mV [fig $f ripple_mV]"
        check "wlb.tcl reg ($order): cycle_ns is the mean relaxation cycle (100)" [near [fig $f cycle_ns] 100.0 1e-3] "cycle_ns [fig $f cycle_ns]"
        check "wlb.tcl reg ($order): idd_uA is the supply's current (12)" [near [fig $f idd_uA] 12.0 1e-6] "idd_uA [fig $f idd_uA]"
        check "wlb.tcl reg ($order): iload_uA is the array's current (4)" [near [fig $f iload_uA] 4.0 1e-6] "iload_uA [fig $f iload_uA]"
        check "wlb.tcl reg ($order): tend_us 3 (the first run settled)" [near [fig $f tend_us] 3.0 1e-9] "tend_us [fig $f tend_us]"
        check "wlb.tcl reg ($order): code is the process's (3)" [expr {[fig $f code] eq "3"}] "code [fig $f code]"
    }
    # the mean: a window at +1 mV with one +25 mV triangle of 50 ns in 1 us: mean +1 + 0.625 mV (its half
    # +1.25 mV from the other: settled)
    lassign [reg_run reg_mean [list reg.3us [wave_text 1.301 {{2.1e-6 0.025}} 3e-6 0.9 12 4 100 {1.0 0.5e-6}]]] f c o
    check "wlb.tcl reg: err_mean_mV is the window's mean less the target (1.625)" [near [fig $f err_mean_mV] 1.625 1e-3] "err_mean_mV [fig $f err_mean_mV]"
    # tsettle: the level ramps from 1.0 V at 0 to 1.301 V at 0.5 us: the last time 40 mV off the mean
    check "wlb.tcl reg: tsettle_us from enable (0.2 us) to the last time 40 mV off the mean" [near [fig $f tsettle_us] [expr {(0.5e-6*(0.301-0.04+0.000625)/0.301 - 0.2e-6)*1e6}] 0.01] "tsettle_us [fig $f tsettle_us]"
    # spec row wlb_err (abs 40): one instant just past +40 mV, one just past -40 mV fails; just inside passes
    set lim [limit_of wlb_err]
    foreach {what ev past} [list \
        "one peak just past"    [list [list 2.05e-6 [expr {$lim/1000.0 + 2e-6}]] {2.25e-6 -0.010}] 1 \
        "one trough just past"  [list {2.05e-6 0.010} [list 2.25e-6 [expr {-$lim/1000.0 - 2e-6}]]] 1 \
        "every instant just inside" [list [list 2.05e-6 [expr {$lim/1000.0 - 2e-6}]] [list 2.25e-6 [expr {-$lim/1000.0 + 2e-6}]]] 0 \
    ] {
        lassign [reg_run reg_lim_[string map {" " _} $what] [list reg.3us [wave_text 1.3 $ev 3e-6 0.9 12 4]]] f c o
        check "wlb_err (abs $lim): $what [expr {$past ? {fails} : {passes}}]" [expr {[meets wlb_err [fig $f err_mV]] != $past}] "err_mV [fig $f err_mV]"
    }
    # spec row wlb_ripple (max 30): a peak and a trough 30 mV + 2 uV apart fails; 2 uV inside passes
    set lim [limit_of wlb_ripple]
    foreach {what h past} [list "just past" [expr {$lim/2000.0 + 1e-6}] 1 "just inside" [expr {$lim/2000.0 - 1e-6}] 0] {
        lassign [reg_run reg_rip_[string map {" " _} $what] [list reg.3us [wave_text 1.3 [list [list 2.05e-6 $h] [list 2.25e-6 -$h]] 3e-6 0.9 12 4]]] f c o
        check "wlb_ripple (max $lim): $what [expr {$past ? {fails} : {passes}}]" [expr {[meets wlb_ripple [fig $f ripple_mV]] != $past}] "ripple_mV [fig $f ripple_mV]"
    }
    # not settled: the halves of the window 2.1 mV apart in the first run (a step at 2.4 us): the second
    # run (6 us) is read; unsettled in both: an ERROR, not a figure
    set step [list {2.4e-6 0.0021}]
    proc stepwave {tend} { wave_text 1.3 {} $tend 0.9 12 4 }
    set w1 [stepwave 3e-6]
    # a level 2.1 mV higher from 2.4 us: the triangles of wave_text cannot make a step, so edit the text
    set lines {}
    foreach l [split [string trim $w1] \n] {
        if {[string match time* $l]} { lappend lines $l; continue }
        lassign $l tt v i c a
        if {$tt >= 2.4e-6} { set v [expr {$v + 0.0021}]; if {$c > 0} { set c $v } }
        lappend lines [format "%.12e %.12e %.12e %.12e %.12e" $tt $v $i $c $a]
    }
    set w1s "[join $lines \n]\n"
    lassign [reg_run reg_unsettled_then_settled [list reg.3us $w1s reg.6us [wave_text 1.302 {} 6e-6 0.9 12 4]]] f c o
    check "wlb.tcl reg: a first run not settled (halves 2.1 mV apart) is run again for 6 us, whose figures count" [expr {$c == 0 && [near [fig $f tend_us] 6.0 1e-9] && [near [fig $f err_mean_mV] 2.0 1e-6]}] "exit $c, tend_us [fig $f tend_us], err_mean_mV [fig $f err_mean_mV]"
    lassign [reg_run reg_unsettled_twice [list reg.3us $w1s reg.6us [string map {"e-06 " "e-06 "} $w1s]]] f c o
    check "wlb.tcl reg: not settled in either run: ERROR, no figure" [expr {$c != 0 && [string match "*ERROR*not settled*" $o] && ![dict exists $f err_mV]}] "exit $c: [string range $o 0 300]"
    # too few cycles: cmpo rises every 400 ns from 0.3 us: 7 rises in 3 us and 15 in 6 us; a 900 ns
    # cycle: 3 and 7 rises (ERROR)
    lassign [reg_run reg_few_cycles [list reg.3us [wave_text 1.3 {} 3e-6 0.9 12 4 400] reg.6us [wave_text 1.3 {} 6e-6 0.9 12 4 400]]] f c o
    check "wlb.tcl reg: 7 rises in 3 us (fewer than 11): the 6 us run is read" [expr {$c == 0 && [near [fig $f tend_us] 6.0 1e-9] && [near [fig $f cycle_ns] 400.0 1e-3]}] "exit $c, tend_us [fig $f tend_us]"
    lassign [reg_run reg_no_cycles [list reg.3us [wave_text 1.3 {} 3e-6 0.9 12 4 900] reg.6us [wave_text 1.3 {} 6e-6 0.9 12 4 900]]] f c o
    check "wlb.tcl reg: 7 rises in 6 us: ERROR, no figure" [expr {$c != 0 && [string match "*ERROR*rises of the comparator output*" $o]}] "exit $c: [string range $o 0 300]"
    # a waveform file without its header, or with a value not a number: ERROR
    lassign [reg_run reg_noheader [list reg.3us [join [lrange [split [wave_text 1.3 {} 3e-6 0.9 12 4] \n] 1 end] \n]]] f c o
    check "wlb.tcl reg: a waveform without its header: ERROR" [expr {$c != 0 && [string match "*ERROR*header*" $o]}] "exit $c: [string range $o 0 300]"
    set wg [wave_text 1.3 {} 3e-6 0.9 12 4]
    set wg [regsub {\n(\S+) \S+} $wg "\n\\1 nan"]
    lassign [reg_run reg_nan [list reg.3us $wg]] f c o
    check "wlb.tcl reg: a value not a number in the waveform: ERROR" [expr {$c != 0 && [string match "*ERROR*not a number*" $o]}] "exit $c: [string range $o 0 300]"
    file delete -force $codef
    if {$hadcode} { file rename -force $codef.keep $codef }
}
# ---------------------------------------------------------------- wlb.tcl offset
if {[part wlb_offset]} {
    proc offset_run {name off thr} {
        set d [file join $::cdir $name]; set t ""; set s 0
        foreach o $off v $thr { incr s; append t "[ngline VAL off$s o $o]\n[ngline VAL thr$s vt $v]\n" }
        spit [file join $d offset.out] $t
        file mkdir [file join $d run]
        lassign [exec_rc env PATH=$::bin:$::env(PATH) BR_CANNED=$d tclsh [file join $::ROOT benches wlboost wlb.tcl] offset cells/wlboost/wlboost.spice \
            $::libfile tt_mm 0.9 27 [llength $off] -corner tt_mm_nom_27 -form short -run [file join $d run]] c o
        if {$c != 0} { check "wlb.tcl offset ($name) runs on the canned output" 0 "exit $c: $o" }
        figs $o
    }
    # sample sigma (n - 1), as the bench states it
    proc ssig {l} { set m [expr {[tcl::mathop::+ {*}$l]/double([llength $l])}]; set q 0.0; foreach x $l { set q [expr {$q + ($x - $m)**2}] }; expr {sqrt($q/([llength $l] - 1))} }
    foreach {order off thr} {
        "worst negative, second" {1.5 -4.25 0.5 3.1} {1.301 1.297 1.305 1.299}
        "reversed"               {3.1 0.5 -4.25 1.5} {1.299 1.305 1.297 1.301}
        "worst positive, last"   {-1.5 2.0 -3.0 4.4} {1.301 1.297 1.305 1.299}
    } {
        set f [offset_run off_[string map {" " _ , ""} $order] $off $thr]
        set w [tcl::mathfunc::max {*}[lmap x $off {expr {abs($x)}}]]
        check "wlb.tcl offset ($order): offset_max_mV is the largest |offset| ($w)" [near [fig $f offset_max_mV] $w 1e-3] "offset_max_mV [fig $f offset_max_mV]"
        check "wlb.tcl offset ($order): offset_sigma_mV is the seeds' sigma" [near [fig $f offset_sigma_mV] [ssig $off] 1e-3] "offset_sigma_mV [fig $f offset_sigma_mV], want [ssig $off]"
        check "wlb.tcl offset ($order): level_sigma_mV is the thresholds' sigma" [near [fig $f level_sigma_mV] [expr {1000*[ssig $thr]}] 1e-3] "level_sigma_mV [fig $f level_sigma_mV]"
    }

}
# ---------------------------------------------------------------- trimsel.tcl (in the copy of the tree)
if {[part trimsel]} {
    # a canned wlb_trim result at tt_nom_27 (target VDD + 0.4 = 1.3 V, dyn 1 mV): the code whose level
    # + dyn is nearest the target, whichever side
    proc trimsel_run {name errs} {
        set r ""; set c 0
        foreach e $errs { append r "level_code$c [format %.6f [expr {1.3 - 0.001 + $e/1000.0}]]\n"; incr c }
        append r "dyn_mV 1.000\ntrim_monotonic 1\n_runtime_s 1.0\n_form short\n"
        spit [file join [tree] build results wlb_trim tt_nom_27.res] $r
        file mkdir [file join $::dir ts $name]
        lassign [exec_rc tclsh [file join [tree] benches wlboost trimsel.tcl] -corner tt_nom_27 -form short -run [file join $::dir ts $name]] c o
        if {$c != 0} { check "trimsel ($name) runs on the canned result" 0 "exit $c: $o" }
        figs $o
    }
    foreach {order errs code} {
        "nearest below, code 3" {-40 -29 -15 -2 3 16 30 41} 3
        "nearest above, code 4 (levels reversed)" {41 30 16 3 -2 -15 -29 -40} 4
        "nearest at the top code" {-100 -80 -60 -40 -20 -9 -5 -1.5} 7
    } {
        set f [trimsel_run ts_[lindex $order 1]_$code $errs]
        set e [lindex $errs $code]
        check "trimsel ($order): the code nearest the target" [expr {[fig $f code] eq $code && [near [fig $f err_sel_mV] $e 0.01]}] "code [fig $f code], err_sel_mV [fig $f err_sel_mV]"
    }

}
# ---------------------------------------------------------------- sramtest.tcl
if {[part sramtest]} {
    # the stand-in gives every sample VDD/2 +- 0.3 V in the right direction, unless BR_SRAM lists it
    proc sram_run {name mode over} {
        set d [file join $::dir sram $name]; file mkdir $d
        spit [file join $d over.txt] $over
        set lib [expr {$mode eq "mc" ? "ss_mm" : "tt"}]
        set corner [expr {$mode eq "mc" ? "ss_mm_nom_27" : "tt_nom_27"}]
        lassign [exec_rc env PATH=$::bin:$::env(PATH) BR_SRAM=[file join $d over.txt] tclsh [file join $::ROOT benches sram sramtest.tcl] \
            $::libfile $lib 0.9 27 4 -mode $mode -net sch -corner $corner -form short -run $d] c o
        if {$c != 0} { check "sramtest ($name) runs on the canned samples" 0 "exit $c: $o" }
        set tab [dict create]
        set tf [file join $d [expr {$mode eq "mc" ? "mc_table.tsv" : "pattern_table.tsv"}]]
        if {[file exists $tf]} { foreach l [split [slurp $tf] \n] { if {[regexp {^(\d+)\t(.*)$} $l -> s rest]} { dict set tab $s [split $rest \t] } } }
        list [figs $o] $tab $d
    }
    # the samples by what they read: lists of k
    proc sram_ks {d boost want} {
        set ks {}
        foreach l [split [slurp [file join $d samples.tsv]] \n] {
            if {$l eq "" || [string index $l 0] eq "#"} continue
            lassign [split $l \t] k b - - w
            if {$b eq $boost && $w == $want} { lappend ks $k }
        }
        return $ks
    }
    lassign [sram_run mc_clean mc ""] f tab d
    check "sramtest mc: clean samples give no fail in 4 seeds" [expr {[fig $f mc_fails_on] eq "0" && [fig $f mc_fails_off] eq "0" && [fig $f mc_runs] eq "4"}] "$f"
    set on1 [sram_ks $d on 1]; set on0 [sram_ks $d on 0]; set off1 [sram_ks $d off 1]
    check "sramtest mc: the sample table holds reads of both values, both boosts" [expr {[llength $on1] && [llength $on0] && [llength $off1]}] "[llength $on1] [llength $on0] [llength $off1]"
    set half 0.45
    # spec row sram_mc_on: one read in one seed (first, last) just past the decision level, each side (by 1 nV:
    # past the 6 digits of an echo, which would print VDD/2 itself)
    foreach {s k what v past} [list \
        1 [lindex $on1 0]   "a 1 read just below VDD/2, seed 1, first cell" [expr {$half - 1e-9}] 1 \
        4 [lindex $on1 end] "a 1 read at VDD/2, seed 4, last cell"          $half                 1 \
        2 [lindex $on0 0]   "a 0 read just above VDD/2, seed 2"             [expr {$half + 1e-9}] 1 \
        3 [lindex $on0 end] "a 0 read at VDD/2, seed 3"                     $half                 0 \
        1 [lindex $on1 0]   "a 1 read just above VDD/2"                     [expr {$half + 1e-9}] 0 \
        4 [lindex $on0 end] "a 0 read just below VDD/2"                     [expr {$half - 1e-9}] 0 \
    ] {
        lassign [sram_run mc_[string map {" " _ / "" , ""} $what] mc "$s $k $v\n"] f
        check "sram_mc_on: $what [expr {$past ? {fails} : {passes}}]" [expr {[meets sram_mc_on [fig $f mc_fails_on]] != $past}] "mc_fails_on [fig $f mc_fails_on]"
        check "sramtest mc: $what leaves the boost-off count alone" [expr {[fig $f mc_fails_off] eq "0"}] "mc_fails_off [fig $f mc_fails_off]"
    }
    # counts: seeds with a fail, not fails; and the per-seed worst margin (least of the seed's cells)
    set over "2 [lindex $on1 0] 0.1\n2 [lindex $on1 end] 0.2\n3 [lindex $on1 3] 0.3\n2 [lindex $off1 0] 0.1\n"
    lassign [sram_run mc_counts mc $over] f tab
    check "sramtest mc: two wrong reads in seed 2 and one in seed 3 count 2 seeds" [expr {[fig $f mc_fails_on] eq "2" && [fig $f mc_fails_off] eq "1"}] "$f"
    foreach {order o} [list "smaller margin first" "1 [lindex $on1 0] 0.52\n1 [lindex $on1 end] 0.61\n" \
                            "smaller margin last"  "1 [lindex $on1 0] 0.61\n1 [lindex $on1 end] 0.52\n"] {
        lassign [sram_run mc_worst_[string map {" " _} $order] mc $o] f tab
        set w [lindex [fig $tab 1] 2]
        check "sramtest mc ($order): the seed's worst margin is its least (0.070 V)" [near $w 0.070 1e-6] "seed 1: [fig $tab 1]"
    }
    # pattern mode: fails_on counts reads; worst_margin_on_mV is the least margin of the boost-on reads
    lassign [sram_run pat_clean pattern ""] f tab d
    check "sramtest pattern: clean samples, no fail, worst margin 300 mV" [expr {[fig $f fails_on] eq "0" && [near [fig $f worst_margin_on_mV] 300 0.05]}] "$f"
    set p1 [sram_ks $d on 1]; set p0 [sram_ks $d on 0]; set q1 [sram_ks $d off 1]
    foreach {order o} [list "least margin first" "0 [lindex $p1 0] 0.47\n0 [lindex $p0 end] 0.37\n0 [lindex $q1 0] 0.46\n" \
                            "least margin last"  "0 [lindex $p1 0] 0.53\n0 [lindex $p0 end] 0.43\n0 [lindex $q1 0] 0.46\n"] {
        lassign [sram_run pat_[string map {" " _} $order] pattern $o] f
        check "sramtest pattern ($order): worst_margin_on_mV is the least boost-on margin (20 mV)" [near [fig $f worst_margin_on_mV] 20.0 0.05] "worst_margin_on_mV [fig $f worst_margin_on_mV]"
    }
    # spec row sram_pat_on: one read just past, each side, fails; two count two
    foreach {what o past} [list \
        "a 1 read just below VDD/2" "0 [lindex $p1 end] [expr {$half - 1e-9}]\n" 1 \
        "a 0 read just above VDD/2" "0 [lindex $p0 0] [expr {$half + 1e-9}]\n" 1 \
        "both just inside"          "0 [lindex $p1 end] [expr {$half + 1e-9}]\n0 [lindex $p0 0] [expr {$half - 1e-9}]\n" 0 \
    ] {
        lassign [sram_run pat_[string map {" " _ / ""} $what] pattern $o] f
        check "sram_pat_on: $what [expr {$past ? {fails} : {passes}}]" [expr {[meets sram_pat_on [fig $f fails_on]] != $past}] "fails_on [fig $f fails_on]"
    }
    lassign [sram_run pat_two pattern "0 [lindex $p1 1] 0.1\n0 [lindex $p0 1] 0.8\n0 [lindex $q1 1] 0.1\n"] f
    check "sramtest pattern: two wrong boost-on reads count 2, one boost-off 1" [expr {[fig $f fails_on] eq "2" && [fig $f fails_off] eq "1" && [fig $f bits_checked] eq "128"}] "$f"

}

# ---------------------------------------------------------------- devlabel.tcl (in the copy of the tree)
if {[part devlabel]} {
    # canned devchar results at tt, fnsp and snfp (27 C nominal): fnsp must have the faster nfet and
    # the slower pfet than tt, snfp the reverse; spec row dev_label
    proc devlabel_run {name fn fp sn sp} {
        foreach {c n p} [list tt_nom_27 500 200 fnsp_nom_27 $fn $fp snfp_nom_27 $sn $sp] {
            spit [file join [tree] build results devchar $c.res] "idsat_n_uA $n\nidsat_p_uA $p\n_runtime_s 1.0\n_form short\n"
        }
        lassign [exec_rc tclsh [file join [tree] benches devices devlabel.tcl] -corner - -form short -run $::dir] c o
        if {$c != 0} { check "devlabel ($name) runs on the canned results" 0 "exit $c: $o" }
        figs $o
    }
    set f [devlabel_run inside 500.001 199.999 499.999 200.001]
    check "dev_label: every device just on its side passes" [meets dev_label [fig $f label_ok]] "label_ok [fig $f label_ok]"
    foreach {what fn fp sn sp} {
        "fnsp nfet no faster than tt"  500 199.999 499.999 200.001
        "fnsp pfet no slower than tt"  500.001 200 499.999 200.001
        "snfp nfet no slower than tt"  500.001 199.999 500 200.001
        "snfp pfet no faster than tt"  500.001 199.999 499.999 200
        "fnsp nfet slower than tt"     499.999 199.999 499.999 200.001
        "snfp pfet slower than tt"     500.001 199.999 499.999 199.999
    } {
        set f [devlabel_run [string map {" " _} $what] $fn $fp $sn $sp]
        check "dev_label: $what fails (the rest on their side)" [expr {![meets dev_label [fig $f label_ok]]}] "label_ok [fig $f label_ok]"
    }
}

# ---------------------------------------------------------------- echo (the RESULT line protocol)
# ngspice 45's `echo ... $&vec` prints a vector with %g (6 significant digits whatever numdgt is:
# 1.980004 V reads 1.98 and passes a max 1.98 row), so no deck and no generated measure line
# echoes a vector: every figure is printed at full precision (flow/ngprint.tcl: numdgt 15,
# echo -n "<TAG> <key> " then print <vec>).  Static: no `echo` line carrying `$&` in a deck or
# include under benches/, in the Tcl that generates decks (benches/, flow/), or in the tests'
# case decks run by the real ngspice (tests/cases/flow, inputs, walker, faults; the one planted case,
# tests/cases/inputs/echo6.spice, says so in its first line); a string variable set from `$&vec`
# only for an integer counter (a seed number) or the bench's supply, which %g gives exactly.
# Each deck that prints a figure with print sets numdgt 15.
if {[part echo]} {
    set files {}
    foreach pat {benches/*/*.spice benches/*/*.inc benches/*/*.tcl flow/*.tcl tests/cases/flow/*.spice tests/cases/inputs/*.spice tests/cases/walker/*.spice tests/cases/faults/*.spice tests/cases/faults/*.tcl} {
        lappend files {*}[glob -nocomplain -directory $::ROOT $pat]
    }
    set bad {}; set nset 0; set necho 0
    foreach f [lsort $files] {
        set txt [slurp $f]
        set rel [string range $f [string length $::ROOT]+1 end]
        if {[string match {*planted*} [lindex [split $txt \n] 0][lindex [split $txt \n] 1]] && $rel eq "tests/cases/inputs/echo6.spice"} continue
        set ln 0
        foreach l [split $txt \n] {
            incr ln
            if {[regexp {^\s*[*#]} $l]} continue
            if {[regexp {\mecho\M[^\n]*\\?\$&} $l]} { lappend bad "$rel:$ln: [string trim $l]"; incr necho }
            if {[regexp {\mset\s+(\w+)\s*=\s*\\?"\\?\$&(\w+)\\?"} $l -> var vec]} {
                incr nset
                if {$vec ni {s seedv vddv}} { lappend bad "$rel:$ln: string variable $var from \$&$vec: [string trim $l]" }
            }
        }
        if {[string match *.spice $f] && [regexp -line {^\s*print\s} $txt] && ![regexp -line {^set numdgt=15$} $txt] && $rel ne "tests/cases/inputs/nodgt.spice"} {
            lappend bad "$rel: prints a figure without set numdgt=15"
        }
    }
    check "no 6-digit echo of a vector in [llength $files] decks and deck generators (print at full precision)" [expr {$bad eq {}}] [join $bad \n]
    check "the scan saw the files it holds (the decks under benches/, flow/stress.tcl, the fault planter's test bench)" \
        [expr {[lsearch -glob $files */flow/stress.tcl] >= 0 && [lsearch -glob $files */benches/cp4/cp4_load.spice] >= 0 && [lsearch -glob $files */tests/cases/faults/ft_inv_dc.spice] >= 0 && [llength $files] > 30}] "[llength $files] files"
    # the rule catches the old form: a planted line in a copy is found
    set probe "echo RESULT ripple_mV \$&ripple_mV"
    check "the scan's pattern catches '$probe'" [regexp {\mecho\M[^\n]*\\?\$&} $probe] $probe
    set probe2 {lappend d "echo DEV $nm \$&a1 \$&a2 \$&a3"}
    check "the scan's pattern catches a generated line '$probe2'" [regexp {\mecho\M[^\n]*\\?\$&} $probe2] $probe2
}

cd $::ROOT
if {$pass + $fail == 0} { check "the parts run assert something" 0 "no check ran (-only $ONLY)" }
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
