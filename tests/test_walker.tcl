#!/usr/bin/env tclsh
# Self-tests of the checks that judge the overstress walk and eq. (1), on a stand-in simulator:
#   - flow/stress.tcl -deck and the by-hand -loads path: a complete canned run passes with the
#     right worst figures and devices (the overstressed device first, in the middle, last); a
#     simulator that crashes (SIGSEGV, exit 1 after one device line, exit 2 after a complete log),
#     a log without its end marker, a figure nan / inf / text, a short line, a device missing,
#     repeated or unknown, an error line on stderr, and a listing that is empty, cut short, crashes,
#     lists a MOSFET twice or one the walker does not judge: each fails (stress.tcl exits non-zero
#     with an ERROR line naming the cause and no RESULT line; flow/run_bench.tcl writes ERROR);
#   - stress.tcl -short_from (bench cp4_stress): each figure of the run read missing or not a
#     number, a failed, empty or form-less result, the run's WORST lines missing, changed or twice;
#   - benches/cp4_layout/pex_load.tcl (its walk on the stand-in) and pex_stress.tcl (the result
#     it reads: each figure, the form, the age against the netlist);
#   - flow/eq1_check.tcl: the run's result, its per-device list and log, the parasitic table and
#     the sizes, each removed or garbled, fail; the good inputs pass with the run's own figures;
#   - flow/integ_check.tcl: three canned runs give the known step and method differences; a run
#     that fails fails the check;
#   - worst means worst (section 7): every largest or least value the walker, the post-layout walk,
#     eq. (1) and the integration check judge, on unequal items in both orders: ONE device, stage,
#     load or figure just past its spec row's limit (1e-6 past) among items that pass, first, in
#     the middle and last, must give that value and fail flow/verdict.tcl's judgement of the row;
#     the same set just inside must pass; a largest |V| (a magnitude) or a peak-to-peak below 0 is
#     an ERROR; the walkers' reductions over time (vecmax in the measure lines they generate) run
#     on the real ngspice (stand-in case real: the walker's lines on PWL sources, a short spike on
#     one node, early, late, negative or before the window).
# The stand-in ngspice (tests/cases/walker/ngspice, case in env WK_CASE) is first on PATH; the case
# benches are tests/cases/walker/benches.tsv (env FLOW_BENCH_TABLES).  Everything is written under
# build/results/wk_*, build/run/wk_* and build/wk_* and removed at the end.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join [file dirname [info script]] lib.tcl]
set cases [file join $::ROOT tests cases walker]
# the real simulator, for the stand-in's case real (the time reductions)
set realng [lindex [auto_execok ngspice] 0]
set env(PATH) "$cases:$env(PATH)"
unset -nocomplain ::auto_execs(ngspice) ;# (auto_execok keeps what it found)
set env(FLOW_BENCH_TABLES) [file join $cases benches.tsv]
unset -nocomplain env(FLOW_HANG_SCALE) env(WK_CASE) env(WK_FIGS) env(WK_HOTLOAD) env(WK_PWL) env(WK_DSTEP) env(WK_DTRAP) env(WK_NGSPICE)
set C tt_nom_27
set stress [file join $::ROOT flow stress.tcl]
set rb [file join $::ROOT flow run_bench.tcl]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc clean {} {
    foreach d [concat [glob -nocomplain -type d [file join $::BUILD results wk_*]] [glob -nocomplain -type d [file join $::BUILD run wk_*]] \
                      [glob -nocomplain -type d [file join $::BUILD wk_*]]] { file delete -force $d }
}
# a bench of the case table through the runner: {exit output result-text}; ENVS: more NAME=value
proc bench {case b {envs {}}} {
    lassign [exec_rc env WK_CASE=$case {*}$envs tclsh $::rb $b $::C] c o
    set f [result_file $b $::C]
    list $c $o [expr {[file exists $f] ? [slurp $f] : ""}]
}
# a failed run: non-zero exit, an ERROR line with every word, no RESULT line
proc failed {c o words} {
    expr {$c != 0 && [regexp -line {^ERROR: } $o] && ![regexp -line {^RESULT } $o]
          && [lmap w $words {expr {[string first $w $o] >= 0 ? [continue] : $w}}] eq {}}
}
# a failed bench: non-zero exit, the result is ERROR (with every word) and _form, no figure
proc failed_res {c r words} {
    set lines [split [string trim $r] \n]
    expr {$c != 0 && [llength $lines] == 2 && [string match "ERROR *" [lindex $lines 0]] && [lindex $lines 1] eq "_form short"
          && [lmap w $words {expr {[string first $w $r] >= 0 ? [continue] : $w}}] eq {}}
}
clean

# ------------------------------------------------------------ 0. the stand-in is the ngspice run
check "the stand-in ngspice is first on PATH" [expr {[auto_execok ngspice] eq [file join $cases ngspice]}] [auto_execok ngspice]
if {[auto_execok ngspice] ne [file join $cases ngspice]} { puts "$pass passed, $fail failed"; exit 1 }

# ------------------------------------------------------------ 1. the walker on one deck (-deck)
proc direct {case {envs {}}} {
    exec_rc env WK_CASE=$case {*}$envs tclsh $::stress -deck tests/cases/walker/wk_deck.spice -vdd 1.8 -corner $::C -form short \
        -run [file join $::BUILD run wk_direct $case]
}
# the canned listing (cells of cp4 as ngspice lists them): 86 MOSFETs, 15 MIM sections, 4 DNW
# regions, 4 p-well/DNW junctions; the overstressed device of each kind first, in the middle, last
set WANT {max_vgs 2.11 max_vgd 2.12 max_vgb 2.13 max_mim_v 3.5 max_pw2dn_v 1.8 max_ps2dn_v 8.2}
foreach {case dev mim pw ps} {
    good_first xdut.xreg.xmr         xdut.xcore.xs1.xca  xdut.xcore.xs1.xsw.pwell_dnw(vdd)            xdut.xcore.xs1.xsw.dnw_psub
    good_mid   xdut.xosc.xb2.xmn     xdut.xcore.xs3.xcb2 xdut.xcore.xs3.xsw.pwell_dnw(xdut.xcore.n2) xdut.xcore.xs3.xsw.dnw_psub
    good_last  xdut.xcore.xs4.xsw.xpb xdut.xco3          xdut.xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3) xdut.xcore.xs4.xsw.dnw_psub
} {
    lassign [direct $case] c o
    set miss {}
    foreach {k v} $WANT {
        set d [dict get [list max_vgs $dev max_vgd $dev max_vgb $dev max_mim_v $mim max_pw2dn_v $pw max_ps2dn_v $ps] $k]
        foreach l [list "RESULT $k $v" "WORST $k $v $d run=wk_deck"] { if {![regexp -line "^[regsub -all {[][().\\]} $l {\\&}]\$" $o]} { lappend miss $l } }
    }
    foreach l {{walker: 86 MOSFETs, 15 MIM sections, 4 DNW regions, 4 p-well/DNW junctions} {run=wk_deck: 109 device lines checked against the listing} {RESULT wk_own vdd = 1.000000000000000e-05}} {
        if {[string first $l $o] < 0} { lappend miss $l }
    }
    check "walker $case: passes, worst figures and devices right" [expr {$c == 0 && $miss eq {} && ![regexp -line {^ERROR} $o]}] "exit $c, missing [list $miss]: $o"
    set dl [split [string trim [slurp [file join $::BUILD run wk_direct $case devices_deck.txt]]] \n]
    check "walker $case: the per-device list holds the 109 devices once" \
        [expr {[llength $dl] == 109 && [llength [lsort -unique [lmap l $dl {lrange $l 0 1}]]] == 109 && [lsearch $dl "DEV $dev 2.11 2.12 2.13"] >= 0}] "[llength $dl] lines"
}
lassign [bench good_last wk_stress] c o r
check "run_bench wk_stress good_last: figures written" [expr {$c == 0 && [regexp -line {^max_vgs 2.11$} $r] && [regexp -line {^max_ps2dn_v 8.2$} $r]
    && [regexp -line {^wk_own 1e-5$} $r] && [regexp -line {^_form short$} $r]}] "exit $c: $o\n$r"

set BAD {
    segv          {{ngspice ended by signal SIGSEGV} {no end marker 'WALKER_END'}}
    exit1_one     {{ngspice exited with code 1}}
    exit2_full    {{ngspice exited with code 2}}
    noend         {{no end marker 'WALKER_END'}}
    nan_mid       {{DEV xdut.xosc.xb2.xmn: 'nan' is not a finite number: 'DEV xdut.xosc.xb2.xmn vgd = nan'}}
    inf_mid       {{MIM xdut.xcore.xs3.xcb2: 'inf' is not a finite number}}
    text_mid      {{DEV xdut.xosc.xb2.xmn: 'abc' is not a finite number}}
    short_mid     {{no line for 1 of 109 devices of the listing: DEV xdut.xosc.xb2.xmn (vgb)}}
    short6_mid    {{DEV xdut.xosc.xb2.xmn: '2.11' is not printed at full precision (set numdgt=15 before print): 'DEV xdut.xosc.xb2.xmn vgs = 2.11'}}
    missing_mid   {{no line for 1 of 109 devices of the listing: DEV xdut.xosc.xb2.xmn}}
    repeat_mid    {{xdut.xosc.xb2.xmn reported twice}}
    extra         {{'xdut.xnot.there', a device not in the listing}}
    stderr_error  {{Error: RHS "vecmax(v(zz))" invalid}}
    listing_empty {{walker found 0 MOSFETs, 0 MIMs in the listing}}
    listing_noend {{listing: no end marker 'WALKER_LISTING_END'}}
    listing_segv  {{listing: ngspice ended by signal SIGSEGV}}
    listing_thick {{MOSFET m.xdut.xcore.xs1.xhv.msky130_fd_pr__nfet_g5v0d10v5 is not a thin-oxide}}
    listing_twice {{listing: instance m.xdut.xreg.xma.msky130_fd_pr__nfet_01v8 appears twice}}
}
foreach {case words} $BAD {
    lassign [direct $case] c o
    check "walker $case: ERROR, no RESULT" [failed $c $o $words] "exit $c: $o"
    lassign [bench $case wk_stress] c o r
    check "run_bench wk_stress $case: result ERROR" [failed_res $c $r $words] "exit $c: $o\nresult: $r"
}

# ------------------------------------------------------------ 2. the by-hand path (-loads)
proc byhand {case} {
    exec_rc env WK_CASE=$case tclsh $::stress -loads {0 20} -tstop 1e-6 -vdd 1.8 -corner $::C -form short -run [file join $::BUILD run wk_loads $case]
}
lassign [byhand good_last] c o
check "-loads good_last: worst over both loads, the first load named" [expr {$c == 0
    && [string first "WORST max_vgd 2.12 xdut.xcore.xs4.xsw.xpb load=0uA" $o] >= 0 && [string first "WORST max_mim_v 3.5 xdut.xco3 load=0uA" $o] >= 0
    && [string first "load=20uA: 109 device lines checked" $o] >= 0 && [regexp -line {^RESULT max_ps2dn_v 8.2$} $o]}] "exit $c: $o"
foreach {case words} {
    final_nan   {{load 0 uA: FINAL vout: 'nan' is not a finite number}}
    nan_mid     {{DEV xdut.xosc.xb2.xmn: 'nan' is not a finite number} {(load=0uA, log}}
    missing_mid {{load=0uA: no line for 1 of 109 devices}}
    noend       {{load_0: no end marker 'WALKER_END'}}
    segv        {{load_0: ngspice ended by signal SIGSEGV}}
    exit2_full  {{load_0: ngspice exited with code 2}}
} {
    lassign [byhand $case] c o
    check "-loads $case: ERROR, no RESULT" [failed $c $o $words] "exit $c: $o"
}

# ------------------------------------------------------------ 3. cp4_stress's reading of a run (-short_from)
set goodres [slurp [file join $cases eq1 load.res]]
set goodlog [slurp [file join $cases eq1 load_log.txt]]
proc short_case {res log} {
    file delete -force [file join $::BUILD run wk_load]
    spit [result_file wk_load $::C] $res
    if {$log ne "-"} { spit [file join $::BUILD run wk_load $::C log.txt] $log }
    bench good_mid wk_short
}
lassign [short_case $goodres $goodlog] c o r
set miss {}
foreach k {max_vgs max_vgd max_vgb max_mim_v max_pw2dn_v max_ps2dn_v} {
    regexp -line "^$k (\\S+)\$" $goodres -> v
    if {![regexp -line "^$k $v\$" $r]} { lappend miss $k }
}
check "-short_from: the run's six figures, its WORST lines, no run here" [expr {$c == 0 && $miss eq {}
    && [string first "WORST max_vgb 1.76517 xdut.xnov.xg2.xmpb run=cp4_load" [slurp [file join $::BUILD run wk_short $C log.txt]]] >= 0}] "exit $c, figures wrong: $miss: $o\n$r"
set shortcases {}
foreach k {max_vgs max_vgd max_vgb max_mim_v max_pw2dn_v max_ps2dn_v} {
    lappend shortcases "$k removed" [regsub -line "^$k .*\n" $goodres {}] $goodlog [list "$k missing"]
}
foreach {what v} {nan nan inf inf 1e999 1e999 text 1.7V} {
    lappend shortcases "max_vgd $what" [regsub -line {^max_vgd .*$} $goodres "max_vgd $v"] $goodlog [list "max_vgd '$v' is not a finite number"]
}
lappend shortcases \
    "a failed run"         "ERROR tool error: ngspice ended by signal SIGSEGV\n_form short\n" $goodlog {{failed: ERROR tool error: ngspice ended by signal SIGSEGV}} \
    "no _form line"        [regsub -line {^_form .*\n} $goodres {}] $goodlog {{no _form line}} \
    "an empty result"      "" $goodlog {wk_load} \
    "no run log"           $goodres - {{no run log}} \
    "a WORST line missing" $goodres [regsub -line {^WORST max_mim_v .*\n} $goodlog {}] {{no WORST line for max_mim_v}} \
    "a WORST value changed" $goodres [regsub -line {^WORST max_vgs \S+} $goodlog {WORST max_vgs 1.5}] {{WORST max_vgs} {is '1.5'} {not one run}} \
    "a WORST line twice"   $goodres "$goodlog[lindex [regexp -inline -line {^WORST max_vgd .*$} $goodlog] 0]\n" {{max_vgd has two WORST lines}} \
    "a result of the other form (simulates, no deck)" [regsub -line {^_form short$} $goodres {_form full}] $goodlog {{deck template} {missing}}
foreach {what res log words} $shortcases {
    lassign [short_case $res $log] c o r
    check "-short_from, $what: result ERROR" [failed_res $c $r $words] "exit $c: $o\nresult: $r"
}

# ------------------------------------------------------------ 4. the post-layout walk (pex_load) and its report (pex_stress)
proc pex_stub {} { spit [file join $::BUILD wk_pex cp4_pex.spice] [slurp [file join $::cases pex cp4_pex.spice]] }
pex_stub
lassign [bench good_mid wk_pload] c o r
check "pex_load good_mid: the walk's maxima and count (x5.f3, x5.c2 overstressed)" [expr {$c == 0
    && [regexp -line {^max_vgs 2.11$} $r] && [regexp -line {^max_vgd 2.12$} $r] && [regexp -line {^max_vgb 2.13$} $r]
    && [regexp -line {^max_mim_v 3.5$} $r] && [regexp -line {^n_fets 4$} $r] && [regexp -line {^vout_5u 1e-5$} $r]
    && [llength [split [string trim [slurp [file join $::BUILD run wk_pload $C devices_map.txt]]] \n]] == 7}] \
    "exit $c: $o\n$r"
foreach {case words} {
    segv        {{load: ngspice ended by signal SIGSEGV}}
    exit2_full  {{load: ngspice exited with code 2}}
    noend       {{load: no end marker 'WALKER_END'}}
    nan_mid     {{DEV x5.f3: 'nan' is not a finite number} {(extracted cp4, log}}
    inf_mid     {{MIM x5.c2: 'inf' is not a finite number} {(extracted cp4, log}}
    missing_mid {{extracted cp4: no line for 1 of 7 devices of the listing: DEV x5.f3}}
    repeat_mid  {{x5.f3 reported twice}}
    extra       {{'xdut.xnot.there', a device not in the listing}}
} {
    lassign [bench $case wk_pload] c o r
    check "pex_load $case: result ERROR" [failed_res $c $r $words] "exit $c: $o\nresult: $r"
}
set pexres [slurp [file join $cases pex load.res]]
proc pstress_case {res {prep {}}} {
    pex_stub
    file delete -force [file join $::BUILD results wk_pexload]
    if {$res ne "-"} { spit [result_file wk_pexload $::C] $res }
    eval $prep
    bench good_mid wk_pstress
}
lassign [pstress_case $pexres] c o r
set miss [lmap k {max_vgs max_vgd max_vgb max_mim_v n_fets} {
    regexp -line "^$k (\\S+)\$" $pexres -> v; expr {[regexp -line "^$k $v\$" $r] ? [continue] : $k}
}]
check "pex_stress: the run's five figures" [expr {$c == 0 && $miss eq {}}] "exit $c, wrong: $miss: $o\n$r"
set pcases {}
foreach k {max_vgs max_vgd max_vgb max_mim_v n_fets} { lappend pcases "$k removed" [regsub -line "^$k .*\n" $pexres {}] {} [list "$k missing"] }
lappend pcases \
    "max_vgb nan"       [regsub -line {^max_vgb .*$} $pexres {max_vgb nan}] {} {{max_vgb 'nan' is not a finite number}} \
    "max_mim_v text"    [regsub -line {^max_mim_v .*$} $pexres {max_mim_v high}] {} {{max_mim_v 'high' is not a finite number}} \
    "n_fets 0"          [regsub -line {^n_fets .*$} $pexres {n_fets 0}] {} {{n_fets in} {not a positive whole number: '0'}} \
    "n_fets 2.5"        [regsub -line {^n_fets .*$} $pexres {n_fets 2.5}] {} {{not a positive whole number: '2.5'}} \
    "a failed run"      "ERROR tool error: timestep too small\n_form short\n" {} {{failed: tool error: timestep too small}} \
    "no _form line"     [regsub -line {^_form .*\n} $pexres {}] {} {{no _form line}} \
    "the other form"    [regsub -line {^_form .*$} $pexres {_form full}] {} {{is of the full form, this run is of the short form}} \
    "no result"         - {} {{no result}} \
    "no netlist"        $pexres {file delete [file join $::BUILD wk_pex cp4_pex.spice]} {{no extracted netlist}} \
    "a netlist newer than the result" $pexres {file mtime [file join $::BUILD wk_pex cp4_pex.spice] [expr {[clock seconds] + 100}]} {{is older than} {rerun wk_pexload}}
foreach {what res prep words} $pcases {
    lassign [pstress_case $res $prep] c o r
    check "pex_stress, $what: result ERROR" [failed_res $c $r $words] "exit $c: $o\nresult: $r"
}

# ------------------------------------------------------------ 5. eq. (1) against the run
set gooddev [slurp [file join $cases eq1 devices_deck.txt]]
set goodcpar [slurp [file join $::ROOT cells cp4 cp4_cpar.tsv]]
set goodsizes [slurp [file join $::ROOT cells cp4 cp4_sizes.spice]]
# the inputs of one eq1 run; "-" removes that input
proc eq1_case {bench {res {}} {dev {}} {log {}} {cpar {}} {sizes {}} {pres {}}} {
    foreach {v good} {res goodres dev gooddev log goodlog cpar goodcpar sizes goodsizes pres pexres} { if {[set $v] eq {}} { set $v [set ::$good] } }
    foreach d {wk_load wk_pexload} { file delete -force [file join $::BUILD results $d] [file join $::BUILD run $d] }
    file delete -force [file join $::BUILD wk_eq1]
    foreach {f t} [list [result_file wk_load $::C] $res [file join $::BUILD run wk_load $::C devices_deck.txt] $dev \
                        [file join $::BUILD run wk_load $::C log.txt] $log [file join $::BUILD wk_eq1 cpar.tsv] $cpar \
                        [file join $::BUILD wk_eq1 sizes.spice] $sizes [result_file wk_pexload $::C] $pres] {
        if {$t ne "-"} { spit $f $t }
    }
    bench good_mid $bench
}
lassign [eq1_case wk_eq1] c o r
set g {}
foreach {- vgd} [regexp -all -inline -line {^DEV xdut\.xcore\.\S+ \S+ (\S+) \S+$} $gooddev] { set g [expr {$g eq {} ? $vgd : max($g, $vgd)}] }
set miss {}
foreach i {0 5 20 30} {
    regexp -line "^vout_${i}u (\\S+)\$" $goodres -> v
    if {![regexp -line "^eq1_vout_${i}u_sim (\\S+)\$" $r -> s] || $s != [format %.5g $v]} { lappend miss eq1_vout_${i}u_sim }
}
if {![regexp -line {^eq1_gstress_sim (\S+)$} $r -> s] || $s != [format %.5g $g]} { lappend miss "eq1_gstress_sim (want [format %.5g $g])" }
set figs [regexp -all -inline -line {^eq1_\S+ \S+$} $r]
set bad [lmap l $figs { expr {[is_number [lindex $l 1]] ? [continue] : $l} }]
check "eq1 sch, good inputs: 47 finite figures, the run's Vout and largest pump-switch |Vgd|" \
    [expr {$c == 0 && [llength $figs] == 47 && $bad eq {} && $miss eq {}}] "exit $c, [llength $figs] figures, not numbers: $bad, wrong: $miss: $o\n$r"
lassign [eq1_case wk_eq1lay] c o r
set figs [regexp -all -inline -line {^eq1_\S+ \S+$} $r]
regexp -line {^vout_20u (\S+)$} $pexres -> v
check "eq1 lay, good inputs: 6 finite figures, the run's Vout" [expr {$c == 0 && [llength $figs] == 6
    && [lmap l $figs { expr {[is_number [lindex $l 1]] ? [continue] : $l} }] eq {} && [regexp -line "^eq1_vout_20u_sim [format %.5g $v]\$" $r]}] "exit $c: $o\n$r"

set E {}
# the result read
set need {fosc_MHz max_vgs max_vgd max_vgb max_mim_v max_pw2dn_v max_ps2dn_v}
foreach i {0 5 20 30} { lappend need vclk_${i}u vout_${i}u vn1_${i}u vn2_${i}u vn3_${i}u }
foreach k $need { lappend E "result: $k removed" wk_eq1 [list res [regsub -line "^$k .*\n" $goodres {}]] [list "has no figure $k"] }
lappend E \
    "result: vn2_20u nan"     wk_eq1 [list res [regsub -line {^vn2_20u .*$} $goodres {vn2_20u nan}]] {{vn2_20u 'nan' is not a finite number}} \
    "result: vclk_5u inf"     wk_eq1 [list res [regsub -line {^vclk_5u .*$} $goodres {vclk_5u inf}]] {{vclk_5u 'inf' is not a finite number}} \
    "result: fosc_MHz text"   wk_eq1 [list res [regsub -line {^fosc_MHz .*$} $goodres {fosc_MHz fast}]] {{fosc_MHz 'fast' is not a finite number}} \
    "result: fosc_MHz 0"      wk_eq1 [list res [regsub -line {^fosc_MHz .*$} $goodres {fosc_MHz 0}]] {{eq. (1) cannot be evaluated with these inputs}} \
    "result: missing"         wk_eq1 {res -} {{no result file}} \
    "result: empty"           wk_eq1 {res { }} {wk_load} \
    "result: a failed run"    wk_eq1 [list res "ERROR tool error: ngspice ended by signal SIGSEGV\n_form short\n"] {{wk_load @ tt_nom_27: tool error: ngspice ended by signal SIGSEGV}} \
    "result: no _form line"   wk_eq1 [list res [regsub -line {^_form .*\n} $goodres {}]] {{no _form line}} \
    "result: the other form"  wk_eq1 [list res [regsub -line {^_form .*$} $goodres {_form full}]] {{is of the full form, this run is of the short form}}
# the walker's device list and log of the run
set xcore [join [lmap l [split [string trim $gooddev] \n] { expr {[string match {DEV xdut.xcore.*} $l] ? [continue] : $l} }] \n]
lappend E \
    "devices: missing"          wk_eq1 {dev -} {{no per-device stress list}} \
    "devices: empty"            wk_eq1 {dev { }} {{devices_deck.txt is empty}} \
    "devices: a figure nan"     wk_eq1 [list dev [regsub -line {^(DEV xdut\.xcore\.xs2\.xsw\.xna \S+) \S+} $gooddev {\1 nan}]] {{xdut.xcore.xs2.xsw.xna: figure 'nan' is not a finite number}} \
    "devices: a short line"     wk_eq1 [list dev [regsub -line {^(DEV xdut\.xcore\.xs2\.xsw\.xna \S+ \S+) \S+$} $gooddev {\1}]] {{unparsed line 'DEV xdut.xcore.xs2.xsw.xna}} \
    "devices: a bare kind line" wk_eq1 [list dev "${gooddev}DEV\n"] {{unparsed line 'DEV'}} \
    "devices: a device twice"   wk_eq1 [list dev "$gooddev[lindex [split $gooddev \n] 5]\n"] {{listed twice}} \
    "devices: no pump switch"   wk_eq1 [list dev "$xcore\n"] {{lists no pump switch (xdut.xcore.*)}} \
    "devices: of another run"   wk_eq1 [list dev [regsub -line {^(DEV xdut\.xcore\.xs2\.xsw\.xna \S+) \S+} $gooddev {\1 1.9}]] {{largest max_vgd 1.9} {not the same run}} \
    "log: missing"              wk_eq1 {log -} {{no run log}} \
    "log: no walker line"       wk_eq1 [list log [regsub -line {^walker: .*\n} $goodlog {}]] {{not one walker line} {(0 found)}} \
    "log: two walker lines"     wk_eq1 [list log "$goodlog[lindex [split $goodlog \n] 0]\n"] {{not one walker line} {(2 found)}} \
    "log: other counts"         wk_eq1 [list log [regsub {walker: 86 MOSFETs} $goodlog {walker: 85 MOSFETs}]] {{has 86 DEV lines, the walker of} {walked 85}}
# the parasitic table and the sizes
lappend E \
    "cpar: missing"             wk_eq1 {cpar -} {{parasitic table: no parasitic table}} \
    "cpar: empty"               wk_eq1 {cpar { }} {{parasitic table:} {has no header}} \
    "cpar: a value nan"         wk_eq1 [list cpar [regsub -line {^(pump \| S2/xa \|) \S+} $goodcpar {\1 nan}]] {{row 'pump | S2/xa': value 'nan' is not a finite number}} \
    "cpar: a value inf"         wk_eq1 [list cpar [regsub -line {^(fringe \| S1/xb \|) \S+} $goodcpar {\1 inf}]] {{row 'fringe | S1/xb': value 'inf' is not a finite number}} \
    "cpar: a value text"        wk_eq1 [list cpar [regsub -line {^(pump \| S2/xa \|) \S+} $goodcpar {\1 ten}]] {{row 'pump | S2/xa': value 'ten' is not a finite number}} \
    "cpar: a malformed row"     wk_eq1 [list cpar [regsub -line {^(pump \| S2/xa \| \S+ \|)} $goodcpar {\1 x |}]] {{malformed row}} \
    "cpar: the dev rows removed" wk_eq1 [list cpar [regsub -all -line {^dev \|.*\n} $goodcpar {}]] {{has no 'dev' rows}} \
    "cpar: a row removed"       wk_eq1 [list cpar [regsub -line {^dev \| sch_cn_ff_um \|.*\n} $goodcpar {}]] {{cannot be evaluated} {has no row 'dev | sch_cn_ff_um'}} \
    "cpar: a lay row removed (lay)" wk_eq1lay [list cpar [regsub -all -line {^pump \| S4/.*\n} $goodcpar {}]] {{cannot be evaluated} {has no 'pump' row matching S4/x?}} \
    "sizes: missing"            wk_eq1 {sizes -} {{sizes: no sizes file}} \
    "sizes: empty"              wk_eq1 {sizes { }} {{no .param line}} \
    "sizes: cp_wn removed"      wk_eq1 [list sizes [regsub {cp_wn=\S+ } $goodsizes {}]] {{no positive cp_wn}} \
    "sizes: cp_wp text"         wk_eq1 [list sizes [regsub {cp_wp=\S+ } $goodsizes {cp_wp=wide }]] {{cp_wp = 'wide' is not a finite number}} \
    "sizes: cp_wn nan"          wk_eq1 [list sizes [regsub {cp_wn=\S+ } $goodsizes {cp_wn=nan }]] {{cp_wn = 'nan' is not a finite number}} \
    "sizes: cp_wn twice"        wk_eq1 [list sizes "$goodsizes.param cp_wn=3\n"] {{cp_wn set twice}} \
    "sizes: cp_wp 0"            wk_eq1 [list sizes [regsub {cp_wp=\S+ } $goodsizes {cp_wp=0 }]] {{no positive cp_wp}} \
    "sizes: a garbled pair"     wk_eq1 [list sizes [regsub {cp_ln=\S+ } $goodsizes {cp_ln = 0.15 }]] {{is not name=value}}
# the post-layout run read by the lay view
foreach k {fclk_mhz vclk_5u vclk_20u vout_5u vout_20u} { lappend E "lay result: $k removed" wk_eq1lay [list pres [regsub -line "^$k .*\n" $pexres {}]] [list "has no figure $k"] }
lappend E \
    "lay result: vout_5u nan"   wk_eq1lay [list pres [regsub -line {^vout_5u .*$} $pexres {vout_5u nan}]] {{vout_5u 'nan' is not a finite number}} \
    "lay result: missing"       wk_eq1lay {pres -} {{no result file}} \
    "lay result: the other form" wk_eq1lay [list pres [regsub -line {^_form .*$} $pexres {_form full}]] {{is of the full form}}
foreach {what b inputs words} $E {
    set args {}
    foreach k {res dev log cpar sizes pres} { lappend args [expr {[dict exists $inputs $k] ? [dict get $inputs $k] : {}}] }
    lassign [eq1_case $b {*}$args] c o r
    check "$b, $what: result ERROR" [failed_res $c $r $words] "exit $c: $o\nresult: $r"
}

# ------------------------------------------------------------ 6. the integration check's three runs
lassign [bench good_mid wk_integ] c o r
check "integ_check: the three runs' worst figures and differences" [expr {$c == 0 && [regexp -line {^integ_worst 2.13$} $r]
    && [regexp -line {^integ_worst_half 2.132$} $r] && [regexp -line {^integ_worst_alt 2.14$} $r]
    && [regexp -line {^integ_dstep 0.002$} $r] && [regexp -line {^integ_dmethod 0.01$} $r]}] "exit $c: $o\n$r"
foreach {case words} {
    nan_mid {{the base run () failed} {DEV xdut.xosc.xb2.xmn: 'nan' is not a finite number}}
    segv    {{the base run () failed} {ngspice ended by signal SIGSEGV}}
} {
    lassign [bench $case wk_integ] c o r
    check "integ_check $case: result ERROR" [failed_res $c $r $words] "exit $c: $o\nresult: $r"
}

# ------------------------------------------------------------ 7. worst means worst
# The limits come from the spec rows (spec/*.tsv); the judgement is flow/verdict.tcl's.
set SPEC [spec_rows]
proc row {id} {
    if {![dict exists $::SPEC $id]} { return {} }
    dict get $::SPEC $id
}
# the one RESULT line of figure K in output O (text), or {} when there is not exactly one
proc rval {o k} {
    set l [regexp -all -inline -line "^(?:RESULT )?$k (\\S+)\$" $o]
    expr {[llength $l] == 2 ? [lindex $l 1] : {}}
}
# does V fail (want 0) or pass (want 1) the spec row ID?  {ok detail}
proc judged {id v want} {
    set r [row $id]
    if {$r eq {} || ![is_number $v]} { return [list 0 "row $id [expr {$r eq {} ? {missing} : {}}], figure '$v'"] }
    lassign [verdict::judge [dict get $r check] [dict get $r limit] $v] ok why
    list [expr {$ok == $want}] "$id: $why"
}
# just past (+1) or just inside (-1) a max limit by 1e-6, and well inside (0.05 below)
proc near {lim side} { format %.6f [expr {$lim + $side*1e-6}] }
proc inside {lim} { format %.6f [expr {$lim - 0.05}] }

# ---- 7a. the walker: one device just past its figure's limit, first / middle / last
# figure -> spec row, stand-in kind, index of the figure in the kind's line
set WFIG {max_vgs {cp4_vgs DEV 0} max_vgd {cp4_vgd DEV 1} max_vgb {cp4_vgb DEV 2} max_mim_v {cp4_mim MIM 0}
          max_pw2dn_v {cp4_pw2dn PW2DN 0} max_ps2dn_v {cp4_ps2dn PS2DN 0}}
foreach {fig d} $WFIG {
    set r [row [lindex $d 0]]
    check "spec row [lindex $d 0] judges $fig of cp4_stress with a max limit" [expr {$r ne {} && [dict get $r measure] eq $fig
        && [dict get $r bench] eq "cp4_stress" && [dict get $r check] eq "max" && [is_number [dict get $r limit]]}] "row: $r"
}
proc wlim {fig} { dict get [row [lindex [dict get $::WFIG $fig] 0]] limit }
# the stand-in's figures (env WK_FIGS): every figure of every device well inside its limit, but
# figure FIG of the overstressed device at V
proc wk_figs {fig v} {
    set in [dict create]
    foreach f [dict keys $::WFIG] { dict set in $f [inside [wlim $f]] }
    set hot $in; dict set hot $fig $v
    set out {}
    foreach {k fl} {DEV {max_vgs max_vgd max_vgb} MIM max_mim_v PS2DN max_ps2dn_v PW2DN max_pw2dn_v} {
        set h [lmap f $fl {dict get $hot $f}]; set o [lmap f $fl {dict get $in $f}]
        lappend out $k [list $h $o]
    }
    return $out
}
# the overstressed device of each kind at each place (the stand-in's index HOT)
set PLACE {
    good_first {dev xdut.xreg.xmr mim xdut.xcore.xs1.xca pw xdut.xcore.xs1.xsw.pwell_dnw(vdd) ps xdut.xcore.xs1.xsw.dnw_psub}
    good_mid   {dev xdut.xosc.xb2.xmn mim xdut.xcore.xs3.xcb2 pw xdut.xcore.xs3.xsw.pwell_dnw(xdut.xcore.n2) ps xdut.xcore.xs3.xsw.dnw_psub}
    good_last  {dev xdut.xcore.xs4.xsw.xpb mim xdut.xco3 pw xdut.xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3) ps xdut.xcore.xs4.xsw.dnw_psub}
}
proc hotdev {case fig} {
    dict get [dict get $::PLACE $case] [dict get {max_vgs dev max_vgd dev max_vgb dev max_mim_v mim max_pw2dn_v pw max_ps2dn_v ps} $fig]
}
foreach {fig d} $WFIG {
    set lim [wlim $fig]
    foreach {side want what} {1 0 "just past" -1 1 "just inside"} {
        set v [near $lim $side]
        foreach case {good_first good_mid good_last} {
            lassign [direct $case [list WK_FIGS=[wk_figs $fig $v]]] c o
            set got [rval $o $fig]
            lassign [judged [lindex $d 0] $got $want] ok why
            # the other five figures pass
            set others [lmap {f dd} $WFIG { if {$f eq $fig} continue; lassign [judged [lindex $dd 0] [rval $o $f] 1] k w; expr {$k ? [continue] : $w} }]
            set wl "WORST $fig $got [hotdev $case $fig] run=wk_deck"
            check "walker, $fig $what its limit ($v) on the $case device among devices inside: the figure, WORST, verdict" \
                [expr {$c == 0 && [is_number $got] && $got == $v && [string first $wl $o] >= 0 && $ok && $others eq {}}] \
                "exit $c, $fig '$got' (want $v, '$wl'), $why, others: $others: [string range $o 0 600]"
        }
    }
}
# over loads (the by-hand path): the device just past its limit in the first or in the last load only
proc byhand_env {case envs} {
    exec_rc env WK_CASE=$case {*}$envs tclsh $::stress -loads {0 20} -tstop 1e-6 -vdd 1.8 -corner $::C -form short -run [file join $::BUILD run wk_loads $case]
}
foreach {fig d} $WFIG {
    set v [near [wlim $fig] 1]
    foreach ld {0 20} {
        lassign [byhand_env good_mid [list WK_FIGS=[wk_figs $fig $v] WK_HOTLOAD=$ld]] c o
        set got [rval $o $fig]
        lassign [judged [lindex $d 0] $got 0] ok why
        set wl "WORST $fig $got [hotdev good_mid $fig] load=${ld}uA"
        check "-loads, $fig just past its limit ($v) at load $ld uA only: the worst over both loads, WORST, verdict" \
            [expr {$c == 0 && [is_number $got] && $got == $v && [string first $wl $o] >= 0 && $ok}] "exit $c, '$got', $why, want '$wl': [string range $o 0 600]"
    }
}

# ---- 7b. a largest |V| or a rate below 0 is an ERROR, not a figure
foreach {case words} {
    neg_mid    {{xdut.xosc.xb2.xmn: figure '-0.5' is negative, not a largest |V|}}
    negmim_mid {{xdut.xcore.xs3.xcb2: figure '-3' is negative, not a largest |V|}}
} {
    lassign [direct $case] c o
    check "walker $case: ERROR, no RESULT" [failed $c $o $words] "exit $c: $o"
    lassign [bench $case wk_stress] c o r
    check "run_bench wk_stress $case: result ERROR" [failed_res $c $r $words] "exit $c: $o\nresult: $r"
}
lassign [byhand final_neg] c o
check "-loads final_neg: a negative FINAL rate is an ERROR" [failed $c $o {{load 0 uA: FINAL rate -1e-5 is negative}}] "exit $c: $o"
foreach k {max_vgs max_vgd max_vgb max_mim_v} {
    set res [regsub -line "^$k .*\$" $goodres "$k -0.1"]
    set log [regsub -line "^WORST $k \\S+" $goodlog "WORST $k -0.1"]
    lassign [short_case $res $log] c o r
    check "-short_from, $k -0.1: result ERROR" [failed_res $c $r [list "$k -0.1 in" "is negative, not a largest |V|"]] "exit $c: $o\nresult: $r"
}
foreach k {max_vgs max_vgd max_vgb max_mim_v} {
    lassign [pstress_case [regsub -line "^$k .*\$" $pexres "$k -0.2"]] c o r
    check "pex_stress, $k -0.2: result ERROR" [failed_res $c $r [list "$k -0.2 in" "is negative, not a largest |V|"]] "exit $c: $o\nresult: $r"
}
pex_stub
foreach {case words} {
    neg_mid    {{extracted cp4: x5.f3: figure '-0.5' is negative}}
    negmim_mid {{extracted cp4: x5.c2: figure '-3' is negative}}
    neg_ripple {{extracted cp4: ripple_20u -0.0426643 is negative, not a peak-to-peak}}
    neg_s3pk   {{extracted cp4: s3_branch_pk_5u -1.64184 is negative, not a peak-to-peak or |peak|}}
} {
    lassign [bench $case wk_pload] c o r
    check "pex_load $case: result ERROR" [failed_res $c $r $words] "exit $c: $o\nresult: $r"
}
lassign [eq1_case wk_eq1 {} [regsub -line {^(DEV xdut\.xcore\.xs2\.xsw\.xna \S+) \S+} $gooddev {\1 -1.2}]] c o r
check "eq1: a negative |Vgd| in the device list: result ERROR" [failed_res $c $r {{xdut.xcore.xs2.xsw.xna: figure '-1.2' is negative}}] "exit $c: $o\nresult: $r"

# ---- 7c. the post-layout walk: one device just past, first / middle / last of each kind
set PFIG {max_vgs {cp4_pex_vgs DEV 0} max_vgd {cp4_pex_vgd DEV 1} max_vgb {- DEV 2} max_mim_v {- MIM 0}}
foreach {fig d} $PFIG {
    lassign $d id
    if {$id ne "-"} {
        set r [row $id]
        check "spec row $id judges $fig of cp4_pex_stress with a max limit" [expr {$r ne {} && [dict get $r measure] eq $fig
            && [dict get $r bench] eq "cp4_pex_stress" && [dict get $r check] eq "max"}] "row: $r"
    }
}
# (max_vgb and max_mim_v of the post-layout walk have no spec row: held at the schematic rows' limits)
set PLIM {max_vgs cp4_pex_vgs max_vgd cp4_pex_vgd max_vgb cp4_vgb max_mim_v cp4_mim}
foreach {fig d} $PFIG {
    set id [dict get $PLIM $fig]
    set lim [dict get [row $id] limit]
    foreach {side want what} {1 0 "just past" -1 1 "just inside"} {
        set v [near $lim $side]
        foreach case {good_first good_mid good_last} {
            pex_stub
            lassign [bench $case wk_pload [list WK_FIGS=[wk_figs $fig $v]]] c o r
            set got [rval $r $fig]
            lassign [judged $id $got $want] ok why
            check "pex_load, $fig $what the limit of $id ($v) on the $case device of its kind, the others inside: figure, verdict" \
                [expr {$c == 0 && [is_number $got] && $got == $v && $ok}] "exit $c, '$got', $why: $o\n$r"
        }
    }
}

# ---- 7d. the walkers' reductions over time on the real ngspice: a spike on one node
check "the real ngspice is on the PATH (the time reductions run on it)" [expr {$realng ne {} && $realng ne [file join $cases ngspice]}] "'$realng'"
set RE [list WK_NGSPICE=$realng]
# the schematic walker (window from 45 ns): the spiked node is the drain of xs2.xna, the gate of
# xs2.xnb and the top of MIM xs2.xca (DEV and MIM figures) or the DNW of stage 2 (xdut.xcore.n2:
# the junctions); every other node 0 V
set T {
    "late spike on a pump node"        xdut.xcore.xs2.xa {pwl(0 0.5 149n 0.5 150n 1.99 151n 0.5 200n 0.5)} {max_vgs 1.99 max_vgd 1.99 max_vgb 1.99 max_mim_v 1.99 max_pw2dn_v 0 max_ps2dn_v 0}
    "early spike on a pump node"       xdut.xcore.xs2.xa {pwl(0 0.5 59n 0.5 60n 1.99 61n 0.5 200n 0.5)} {max_vgs 1.99 max_vgd 1.99 max_vgb 1.99 max_mim_v 1.99}
    "negative spike on a pump node"    xdut.xcore.xs2.xa {pwl(0 -0.5 99n -0.5 100n -1.99 101n -0.5 200n -0.5)} {max_vgs 1.99 max_vgd 1.99 max_vgb 1.99 max_mim_v 1.99}
    "spike before the window (45 ns)"  xdut.xcore.xs2.xa {pwl(0 0 19n 0 20n 3 21n 0.7 200n 0.7)} {max_vgs 0.7 max_vgd 0.7 max_vgb 0.7 max_mim_v 0.7}
    "late spike on a DNW"              xdut.xcore.n2     {pwl(0 1 149n 1 150n 8.2 151n 1 200n 1)} {max_ps2dn_v 8.2 max_pw2dn_v 8.2}
    "early spike on a DNW"             xdut.xcore.n2     {pwl(0 1 59n 1 60n 8.2 61n 1 200n 1)} {max_ps2dn_v 8.2 max_pw2dn_v 8.2}
}
foreach {what node wave want} $T {
    lassign [direct real [concat $RE [list "WK_PWL=$node {$wave}"]]] c o
    set bad [lmap {k v} $want { set g [rval $o $k]; expr {[is_number $g] && abs($g - $v) < 1e-9 ? [continue] : "$k '$g' (want $v)"} }]
    check "walker on the real ngspice, $what: the largest over the window" [expr {$c == 0 && $bad eq {}}] "exit $c, $bad: [string range $o 0 1500]"
}
# one device's |Vgs| just past 1.98 V on the real ngspice: the walker's lines are printed at full
# precision (flow/ngprint.tcl), so 1.980001 V is 1.980001 (ngspice's echo gave 1.98, which passed
# the limit), its |Vgs| figure and the row's verdict fail; and a DNW just below a round figure
# (7.4999996 V, which echo gave as 7.5) keeps its digits
set hot 1.980001
lassign [direct real [concat $RE [list "WK_PWL=xdut.xcore.xs2.xa {pwl(0 0.5 149n 0.5 150n $hot 151n 0.5 200n 0.5)}"]]] c o
set bad [lmap k {max_vgs max_vgd max_vgb max_mim_v} { set g [rval $o $k]; expr {[is_number $g] && $g == $hot ? [continue] : "$k '$g'"} }]
check "walker on the real ngspice, one device at |Vgs| $hot V: max_vgs $hot (all digits)" [expr {$c == 0 && $bad eq {}}] "exit $c, $bad (want $hot): [string range $o 0 1500]"
set g [rval $o max_vgs]
lassign [judged cp4_vgs $g 0] ok why
check "walker on the real ngspice, max_vgs $g fails cp4_vgs (max 1.98)" [expr {$g == $hot && $ok}] "'$g', $why"
check "walker on the real ngspice: the device line is ngspice's print at full precision" \
    [regexp -line {^DEV \S+ vg[sdb] = 1\.980001000000000e\+00$} [set lg [slurp [file join $::BUILD run wk_direct real load_deck.log]]]] \
    [join [lrange [regexp -all -inline -line {^DEV .*$} $lg] 0 5] "; "]
lassign [direct real [concat $RE [list "WK_PWL=xdut.xcore.n2 {pwl(0 1 149n 1 150n 7.4999996 151n 1 200n 1)}"]]] c o
set bad [lmap k {max_ps2dn_v max_pw2dn_v} { set g [rval $o $k]; expr {[is_number $g] && $g == 7.4999996 ? [continue] : "$k '$g'"} }]
check "walker on the real ngspice, a DNW at 7.4999996 V: max_ps2dn_v and max_pw2dn_v keep every digit" [expr {$c == 0 && $bad eq {}}] "exit $c, $bad: [string range $o 0 1500]"
# the post-layout walk (whole transient): the node is drain, gate and MIM plate of the stub's pump
foreach {what wave} {
    "late spike"     {pwl(0 0.5 149n 0.5 150n 1.99 151n 0.5 200n 0.5)}
    "early spike"    {pwl(0 0.5 9n 0.5 10n 1.99 11n 0.5 200n 0.5)}
    "negative spike" {pwl(0 -0.5 99n -0.5 100n -1.99 101n -0.5 200n -0.5)}
} {
    pex_stub
    lassign [bench real wk_pload [concat $RE [list "WK_PWL=x5.xcore_s1_xsw_xa {$wave}"]]] c o r
    set bad [lmap k {max_vgs max_vgd max_vgb max_mim_v} { set g [rval $r $k]; expr {[is_number $g] && abs($g - 1.99) < 1e-9 ? [continue] : "$k '$g'"} }]
    check "pex_load on the real ngspice, $what: the largest over the transient" [expr {$c == 0 && $bad eq {}}] "exit $c, $bad (want 1.99): $o\n$r"
}
# its stage-3 branch imbalance |peak| over 5.5-6 us: the larger of the positive and the negative
# peak of xa - xb, either of them the larger; a larger spike before the window does not count
foreach {what xa xb want} {
    "the positive peak the larger"     {pwl(0 0 5.69u 0 5.7u 1.6 5.71u 0 8u 0)} {pwl(0 0 5.79u 0 5.8u 1.3 5.81u 0 8u 0)} 1.6
    "the negative peak the larger"     {pwl(0 0 5.69u 0 5.7u 1.3 5.71u 0 8u 0)} {pwl(0 0 5.79u 0 5.8u 1.6 5.81u 0 8u 0)} 1.6
    "a larger spike before the window" {pwl(0 0 4.99u 0 5u 3 5.01u 0 5.69u 0 5.7u 1.3 5.71u 0 8u 0)} {pwl(0 0 8u 0)} 1.3
} {
    pex_stub
    lassign [bench real wk_pload [concat $RE [list "WK_PWL=x5.xcore_s3_xsw_xa {$xa} x5.xcore_s3_xsw_xb {$xb}"]]] c o r
    set g [rval $r s3_branch_pk_5u]
    check "pex_load on the real ngspice, branch imbalance, $what: s3_branch_pk_5u $want" [expr {$c == 0 && [is_number $g] && abs($g - $want) < 1e-9}] "exit $c, '$g': $o\n$r"
}

# ---- 7e. eq. (1): the largest |Vgd| of a pump switch, the device list's maxima, and one stage or
# load just past the limit of each judged term (the predictions by flow/pump_eq.tcl as the check
# makes them: the case's parasitic table and sizes, the run's clock and rail, VDD 1.8 V)
set core [lmap l [split [string trim $gooddev] \n] { expr {[string match {DEV xdut.xcore.*} $l] ? [lindex $l 1] : [continue]} }]
check "eq1 cases: the device list has pump switches to place first, in the middle and last" [expr {[llength $core] >= 3}] "[llength $core]"
foreach {pl i} [list first 0 middle [expr {[llength $core]/2}] last [expr {[llength $core]-1}]] {
    set hot [lindex $core $i]
    set dev [join [lmap l [split [string trim $gooddev] \n] {
        lassign $l k n a b g
        expr {$k eq "DEV" && [string match xdut.xcore.* $n] ? "DEV $n $a [expr {$n eq $hot ? 1.5 : 1.0}] $g" : $l}
    }] \n]
    lassign [eq1_case wk_eq1 {} "$dev\n"] c o r
    check "eq1: the largest pump-switch |Vgd| (1.5 on the $pl switch $hot, 1.0 on the others)" [expr {$c == 0 && [rval $r eq1_gstress_sim] eq "1.5"}] "exit $c: $o\n$r"
}
# the device list's largest figure of each kind must be the result's: the largest first, in the
# middle, last; a result holding the least of them is another run
foreach {fig kind idx lo hi} {max_vgs DEV 0 1.0 1.7 max_vgd DEV 1 1.0 1.7 max_vgb DEV 2 1.0 1.7 max_mim_v MIM 0 3.0 3.4
                              max_pw2dn_v PW2DN 0 2.0 2.3 max_ps2dn_v PS2DN 0 8.0 8.3} {
    set names [lmap l [split [string trim $gooddev] \n] { expr {[lindex $l 0] eq $kind ? [lindex $l 1] : [continue]} }]
    foreach {pl i} [list first 0 middle [expr {[llength $names]/2}] last [expr {[llength $names]-1}]] {
        set hot [lindex $names $i]
        set dev [join [lmap l [split [string trim $gooddev] \n] {
            if {[lindex $l 0] ne $kind} { set l } else { lreplace $l [expr {$idx+2}] [expr {$idx+2}] [expr {[lindex $l 1] eq $hot ? $hi : $lo}] }
        }] \n]
        lassign [eq1_case wk_eq1 [regsub -line "^$fig .*\$" $goodres "$fig $hi"] "$dev\n"] c o r
        check "eq1: $fig the largest of the list ($hi on the $pl $kind): accepted" [expr {$c == 0}] "exit $c: $o\n$r"
        if {$pl ne "middle"} continue
        lassign [eq1_case wk_eq1 [regsub -line "^$fig .*\$" $goodres "$fig $lo"] "$dev\n"] c o r
        check "eq1: $fig the least of the list ($lo) in the result: another run, ERROR" [failed_res $c $r [list "largest $fig $hi" "holds $lo (not the same run)"]] "exit $c: $o\nresult: $r"
    }
}
source [file join $::ROOT flow pump_eq.tcl]
peq::load [file join $::ROOT cells cp4 cp4_cpar.tsv]
set SZ [peq::sizes [file join $::ROOT cells cp4 cp4_sizes.spice]]
# the prediction {dV per stage, Vout} at load I uA in a view, from result text RES
proc pred {view res i} {
    set f [expr {[rval $res [expr {$view eq "sch" ? "fosc_MHz" : "fclk_mhz"}]]*1e6}]
    peq::pump $view [dict get $::SZ cp_wn] [dict get $::SZ cp_wp] 1.8 [rval $res vclk_${i}u] $f [expr {$i*1e-6}] 0.0
}
# a sch result whose stages rise by DV(i) (list of 4 per load i), Vout the last node unless VOUT(i) given
proc sch_res {dvs {vout {}}} {
    set res $::goodres
    foreach i {0 5 20 30} {
        set v 1.8; set k 0
        foreach d [dict get $dvs $i] {
            set v [expr {$v + $d}]
            set name [expr {[incr k] < 4 ? "vn${k}_${i}u" : "vout_${i}u"}]
            if {$k == 4 && [dict exists $vout $i]} { set v [dict get $vout $i] }
            set res [regsub -line "^$name .*\$" $res "$name [format %.15g $v]"]
        }
    }
    return $res
}
set P {}
foreach i {0 5 20 30} { dict set P $i [lindex [pred sch $goodres $i] 0] }
# eq1_dv0_err: one stage's |dV_sim - dV_pred| at 0 uA just past 0.1 V (either sign), the others 0.05
foreach {sign want what} {1 0 "just past, above" -1 0 "just past, below" 0 1 "just inside"} {
    set e [expr {$sign == 0 ? [near [dict get [row cp4_eq1_dv0] limit] -1] : $sign*[near [dict get [row cp4_eq1_dv0] limit] 1]}]
    foreach {pl k} {first 0 middle 2 last 3} {
        set dvs $P
        dict set dvs 0 [lmap p [dict get $P 0] j {0 1 2 3} { expr {$p + ($j == $k ? $e : 0.05)} }]
        lassign [eq1_case wk_eq1 [sch_res $dvs]] c o r
        set got [rval $r eq1_dv0_err]
        lassign [judged cp4_eq1_dv0 $got $want] ok why
        check "eq1_dv0_err: stage [expr {$k+1}] ($pl) off by $e at 0 uA, the others by 0.05: $what" \
            [expr {$c == 0 && [is_number $got] && abs($got - abs($e)) < 1e-9 && $ok}] "exit $c, '$got', $why: $o\n$r"
    }
}
# eq1_droop_min / _max: one (load, stage) droop ratio just past 0.6 / 1.8 among ratios of 1
set ITEMS {}; foreach i {5 20 30} { foreach k {0 1 2 3} { lappend ITEMS [list $i $k] } }
foreach {id fig side want what} {cp4_eq1_droop_lo eq1_droop_min -1 0 "just past" cp4_eq1_droop_lo eq1_droop_min 1 1 "just inside"
                                 cp4_eq1_droop_hi eq1_droop_max 1 0 "just past" cp4_eq1_droop_hi eq1_droop_max -1 1 "just inside"} {
    set rr [near [dict get [row $id] limit] $side]
    foreach {pl n} [list first 0 middle [expr {[llength $ITEMS]/2}] last [expr {[llength $ITEMS]-1}]] {
        lassign [lindex $ITEMS $n] hi hk
        set dvs [dict create 0 [dict get $P 0]]
        foreach i {5 20 30} {
            dict set dvs $i [lmap p0 [dict get $P 0] p [dict get $P $i] k {0 1 2 3} {
                expr {$p0 - ($i == $hi && $k == $hk ? $rr : 1.0)*($p0 - $p)}
            }]
        }
        lassign [eq1_case wk_eq1 [sch_res $dvs]] c o r
        set got [rval $r $fig]
        lassign [judged $id $got $want] ok why
        check "$fig: ratio $rr at $hi uA stage [expr {$hk+1}] ($pl of 12), the others 1: $what" \
            [expr {$c == 0 && [is_number $got] && abs($got - $rr) < 1e-9 && $ok}] "exit $c, '$got', $why: $o\n$r"
    }
}
# eq1_vout_err (sch): one load's |Vout_sim - Vout_pred| just past 0.4 V (either sign), the others 0.2
foreach {sign want what} {1 0 "just past, above" -1 0 "just past, below" 0 1 "just inside"} {
    set e [expr {$sign == 0 ? [near [dict get [row cp4_eq1_vout] limit] -1] : $sign*[near [dict get [row cp4_eq1_vout] limit] 1]}]
    foreach {pl hi} {first 0 middle 20 last 30} {
        set vo {}
        foreach i {0 5 20 30} { dict set vo $i [expr {[lindex [pred sch $goodres $i] 1] + ($i == $hi ? $e : 0.2)}] }
        lassign [eq1_case wk_eq1 [sch_res $P $vo]] c o r
        set got [rval $r eq1_vout_err]
        lassign [judged cp4_eq1_vout $got $want] ok why
        check "eq1_vout_err (sch): Vout at $hi uA ($pl) off by $e, the others by 0.2: $what" \
            [expr {$c == 0 && [is_number $got] && abs($got - abs($e)) < 1e-9 && $ok}] "exit $c, '$got', $why: $o\n$r"
    }
}
# eq1_vout_err (lay): the extracted run's Vout at 5 or 20 uA just past 0.4 V, the other 0.2
foreach {sign want what} {1 0 "just past, above" -1 0 "just past, below" 0 1 "just inside"} {
    set e [expr {$sign == 0 ? [near [dict get [row cp4_pex_eq1_vout] limit] -1] : $sign*[near [dict get [row cp4_pex_eq1_vout] limit] 1]}]
    foreach {pl hi} {first 5 last 20} {
        set pres $pexres
        foreach i {5 20} { set pres [regsub -line "^vout_${i}u .*\$" $pres "vout_${i}u [format %.15g [expr {[lindex [pred lay $pexres $i] 1] + ($i == $hi ? $e : 0.2)}]]"] }
        lassign [eq1_case wk_eq1lay {} {} {} {} {} $pres] c o r
        set got [rval $r eq1_vout_err]
        lassign [judged cp4_pex_eq1_vout $got $want] ok why
        check "eq1_vout_err (lay): Vout at $hi uA ($pl) off by $e, the other by 0.2: $what" \
            [expr {$c == 0 && [is_number $got] && abs($got - abs($e)) < 1e-9 && $ok}] "exit $c, '$got', $why: $o\n$r"
    }
}

# ---- 7f. the integration check: the worst of |Vgs| |Vgd| |Vgb| in each place; a difference just
# past its limit (either sign)
foreach {pl hot} {first {2.13 2.12 2.11} middle {2.11 2.13 2.12} last {2.11 2.12 2.13}} {
    lassign [bench good_mid wk_integ [list "WK_FIGS=DEV {{$hot} {1.2 1.3 1.4}}"]] c o r
    check "integ_check: the worst figure 2.13 as the $pl of |Vgs| |Vgd| |Vgb|" [expr {$c == 0 && [rval $r integ_worst] eq "2.13"
        && [rval $r integ_worst_half] eq "2.132" && [rval $r integ_worst_alt] eq "2.14"}] "exit $c: $o\n$r"
}
foreach {id fig var} {cp4_integ_step integ_dstep WK_DSTEP cp4_integ_method integ_dmethod WK_DTRAP} {
    set r [row $id]
    check "spec row $id judges $fig with a max limit" [expr {$r ne {} && [dict get $r measure] eq $fig && [dict get $r check] eq "max"}] "row: $r"
    set lim [dict get $r limit]
    foreach {d want what} [list [near $lim 1] 0 "just past, above" -[near $lim 1] 0 "just past, below" [near $lim -1] 1 "just inside"] {
        lassign [bench good_mid wk_integ [list $var=$d]] c o r
        set got [rval $r $fig]
        lassign [judged $id $got $want] ok why
        check "integ_check: the $fig run's worst off by $d: $what" [expr {$c == 0 && [is_number $got] && abs($got - abs($d)) < 1e-9 && $ok}] "exit $c, '$got', $why: $o\n$r"
    }
}

clean
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
