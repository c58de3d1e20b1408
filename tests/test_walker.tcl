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
#     that fails fails the check.
# The stand-in ngspice (tests/cases/walker/ngspice, case in env WK_CASE) is first on PATH; the case
# benches are tests/cases/walker/benches.tsv (env FLOW_BENCH_TABLES).  Everything is written under
# build/results/wk_*, build/run/wk_* and build/wk_* and removed at the end.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join [file dirname [info script]] lib.tcl]
set cases [file join $::ROOT tests cases walker]
set env(PATH) "$cases:$env(PATH)"
set env(FLOW_BENCH_TABLES) [file join $cases benches.tsv]
unset -nocomplain env(FLOW_HANG_SCALE) env(WK_CASE)
set C tt_nom_27
set stress [file join $::ROOT flow stress.tcl]
set rb [file join $::ROOT flow run_bench.tcl]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc clean {} {
    foreach d [concat [glob -nocomplain -type d [file join $::BUILD results wk_*]] [glob -nocomplain -type d [file join $::BUILD run wk_*]] \
                      [glob -nocomplain -type d [file join $::BUILD wk_*]]] { file delete -force $d }
}
# a bench of the case table through the runner: {exit output result-text}
proc bench {case b} {
    lassign [exec_rc env WK_CASE=$case tclsh $::rb $b $::C] c o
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
proc direct {case} {
    exec_rc env WK_CASE=$case tclsh $::stress -deck tests/cases/walker/wk_deck.spice -vdd 1.8 -corner $::C -form short \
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
    foreach l {{walker: 86 MOSFETs, 15 MIM sections, 4 DNW regions, 4 p-well/DNW junctions} {run=wk_deck: 109 device lines checked against the listing} {RESULT wk_own 1e-05}} {
        if {[string first $l $o] < 0} { lappend miss $l }
    }
    check "walker $case: passes, worst figures and devices right" [expr {$c == 0 && $miss eq {} && ![regexp -line {^ERROR} $o]}] "exit $c, missing [list $miss]: $o"
    set dl [split [string trim [slurp [file join $::BUILD run wk_direct $case devices_deck.txt]]] \n]
    check "walker $case: the per-device list holds the 109 devices once" \
        [expr {[llength $dl] == 109 && [llength [lsort -unique [lmap l $dl {lrange $l 0 1}]]] == 109 && [lsearch $dl "DEV $dev 2.11 2.12 2.13"] >= 0}] "[llength $dl] lines"
}
lassign [bench good_last wk_stress] c o r
check "run_bench wk_stress good_last: figures written" [expr {$c == 0 && [regexp -line {^max_vgs 2.11$} $r] && [regexp -line {^max_ps2dn_v 8.2$} $r]
    && [regexp -line {^wk_own 1e-05$} $r] && [regexp -line {^_form short$} $r]}] "exit $c: $o\n$r"

set BAD {
    segv          {{ngspice ended by signal SIGSEGV} {no end marker 'WALKER_END'}}
    exit1_one     {{ngspice exited with code 1}}
    exit2_full    {{ngspice exited with code 2}}
    noend         {{no end marker 'WALKER_END'}}
    nan_mid       {{xdut.xosc.xb2.xmn: figure 'nan' is not a finite number}}
    inf_mid       {{xdut.xcore.xs3.xcb2: figure 'inf' is not a finite number}}
    text_mid      {{xdut.xosc.xb2.xmn: figure 'abc' is not a finite number}}
    short_mid     {{xdut.xosc.xb2.xmn has 2 figures, 3 expected}}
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
    final_nan   {{load 0 uA: FINAL vout 'nan', rate 'nan': not finite numbers}}
    nan_mid     {{load=0uA: xdut.xosc.xb2.xmn: figure 'nan'}}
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
    && [regexp -line {^max_mim_v 3.5$} $r] && [regexp -line {^n_fets 4$} $r] && [regexp -line {^vout_5u 1e-05$} $r]
    && [llength [split [string trim [slurp [file join $::BUILD run wk_pload $C devices_map.txt]]] \n]] == 7}] \
    "exit $c: $o\n$r"
foreach {case words} {
    segv        {{load: ngspice ended by signal SIGSEGV}}
    exit2_full  {{load: ngspice exited with code 2}}
    noend       {{load: no end marker 'WALKER_END'}}
    nan_mid     {{extracted cp4: x5.f3: figure 'nan'}}
    inf_mid     {{extracted cp4: x5.c2: figure 'inf'}}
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
    && [regexp -line {^integ_dstep 0.00200$} $r] && [regexp -line {^integ_dmethod 0.01000$} $r]}] "exit $c: $o\n$r"
foreach {case words} {
    nan_mid {{the base run () failed} {figure 'nan'}}
    segv    {{the base run () failed} {ngspice ended by signal SIGSEGV}}
} {
    lassign [bench $case wk_integ] c o r
    check "integ_check $case: result ERROR" [failed_res $c $r $words] "exit $c: $o\nresult: $r"
}

clean
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
