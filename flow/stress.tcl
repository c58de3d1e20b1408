#!/usr/bin/env tclsh
# Overstress walker for cp4 (issue 3).  Bench kind tcl:
#   tclsh flow/stress.tcl ?-deck TEMPLATE? ?-short_from BENCH? ?-win_from 45e-9? -vdd V
#                         ?-method gear|trap? ?-tmax T? ?-segs NAME?
#                         ?-loads "0 5 20"? ?-tstop 6e-6? -corner C -form F -run DIR
# 1. Asks ngspice for the flattened netlist of cp4 (`listing e`) and walks it: every MOSFET
#    (m.*), every MIM capacitor (c.* from sky130_fd_pr__cap_mim_m3_1, each series section is its
#    own instance), every DNW/substrate diode (ps2dn), and every p-well/DNW junction (the bulk of
#    each nfet inside a stage whose DNW is the ps2dn cathode of the same stage).  No hand-kept list.
# 2. Measures over the window of the transient (from -win_from seconds to the end) max |Vgs|,
#    |Vgd|, |Vgb| of every MOSFET, max |Vtop-Vbot| of every MIM and the max reverse voltage of
#    every junction.
# 3. Prints RESULT max_vgs max_vgd max_vgb max_mim_v max_pw2dn_v max_ps2dn_v (worst over devices)
#    and WORST lines naming the device and the run (load=<uA> or run=<deck>).
# -deck TEMPLATE (benches cp4_load, cp4_powerup): run that deck once (placeholders filled here as
#    flow/run_bench.tcl does), with the walker's saves and measures appended to its last .control
#    block: one transient gives the deck's own figures (passed through with its CONV and ERROR
#    lines) and the stress figures over the window (cp4_load: enable at 5 uA, then 0, 20 and
#    30 uA to steady state; cp4_powerup: VDD and en ramped from 0).
# -method M, -tmax T (with -deck): the integration method and maximum time step of the run, in
#    place of the deck's own (its `.option ... method=` and the first argument of its `tran` line);
#    flow/integ_check.tcl runs a deck so with the step halved and the other method.  Each deck
#    states its own setting; the run prints it (INTEG method=.. tmax=..).
# -segs NAME (with -deck): the load segments to include (the deck's {{FORM}} include,
#    benches/cp4/cp4_load_<NAME>.inc) when they differ from the form's own.
# -win_from T: start of the stress window in seconds (default 45e-9: after cp4_load's 10 ns supply
#    ramp, before its enable at 50 ns; 0 walks the whole transient from t = 0, as the power-up does).
# -short_from BENCH (bench cp4_stress, short and full form): report the stress figures and WORST
#    lines of BENCH's run at the same corner (one stage earlier) instead of simulating again, if
#    BENCH's result was written in the same form (its `_form` line, flow/run_bench.tcl) and is newer
#    than every cp4 netlist; otherwise it runs -deck itself.  A failed result or a missing figure is
#    an error.  The fault form always runs -deck (a planted fault's tree).
# Without -deck (by hand): one run per load of -loads from enable (vout = 0, uic) to -tstop,
#    checked for steady state (whole-period average of vout changes < 1 mV/period at the end, else
#    ERROR); the worst figures are over devices and loads.
set ROOT [file normalize [file join [file dirname [info script]] ..]]
array set O {-loads {} -tstop {} -corner tt_nom_27 -form short -run {} -vdd {} -deck {} -short_from {} -win_from 45e-9 -method {} -tmax {} -segs {}}
foreach {k v} $argv { if {![info exists O($k)]} { puts "ERROR: unknown option $k"; exit 2 }; set O($k) $v }
source [file join $ROOT flow common.tcl]
set c [corners::parse $O(-corner)]
set FIGS {max_vgs max_vgd max_vgb max_mim_v max_pw2dn_v max_ps2dn_v}
if {$O(-form) ni {short full fault}} { puts "ERROR: form must be short, full or fault, not '$O(-form)'"; exit 2 }
if {$O(-method) ni {{} gear trap}} { puts "ERROR: -method must be gear or trap, not '$O(-method)'"; exit 2 }
if {$O(-tmax) ne {} && (![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)(n|p)?$} $O(-tmax) -> tm un] || ![is_number $tm] || $tm <= 0)} {
    puts "ERROR: -tmax must be a positive time (e.g. 0.05n or 5e-11), not '$O(-tmax)'"; exit 2
}
if {$O(-segs) ne {} && ![regexp {^[a-z0-9]+$} $O(-segs)]} { puts "ERROR: -segs must be a segment set name, not '$O(-segs)'"; exit 2 }
if {![is_number $O(-win_from)] || $O(-win_from) < 0} { puts "ERROR: -win_from must be a time >= 0 in seconds, not '$O(-win_from)'"; exit 2 }
# -short_from: BENCH's result is used if written in this form and newer than every cp4 netlist;
# otherwise (a planted fault's tree, a changed netlist, a result of the other form) this bench
# simulates -deck itself.
set res [file join $ROOT build results $O(-short_from) $O(-corner).res]
set fresh [expr {$O(-short_from) ne {} && $O(-form) in {short full} && [file exists $res]}]
if {$fresh} {
    foreach n [glob -nocomplain [file join $ROOT cells cp4 *.spice]] {
        if {[file mtime $n] >= [file mtime $res]} { set fresh 0 }
    }
    set R [read_result $O(-short_from) $O(-corner)]
    if {![dict exists $R _form] || [dict get $R _form] ne $O(-form)} { set fresh 0 }
}
if {!$fresh && $O(-short_from) ne {}} {
    if {$O(-deck) eq {}} { puts "ERROR: no current $O(-form)-form result $res (bench $O(-short_from) not run at $O(-corner)) and no -deck"; exit 1 }
    puts "no current $O(-form)-form result of $O(-short_from) at $O(-corner): simulating $O(-deck) here"
}
if {$fresh} {
    if {[dict exists $R ERROR]} { puts "ERROR: $O(-short_from) at $O(-corner) failed: ERROR [lindex [dict get $R ERROR] 0]"; exit 1 }
    foreach k $FIGS {
        if {![dict exists $R $k]} { puts "ERROR: $k missing in $res"; exit 1 }
        puts "RESULT $k [dict get $R $k]"
    }
    set wl [file join $ROOT build run $O(-short_from) $O(-corner) log.txt]
    if {[file exists $wl]} {
        set fh [open $wl]; set txt [read $fh]; close $fh
        foreach l [regexp -all -inline -line {^WORST .*$} $txt] { puts $l }
    }
    puts "stress figures of the $O(-form) form from $O(-short_from)'s run at $O(-corner) (its one transient; no run here)"
    exit 0
}
set vdd $O(-vdd)
if {![string is double -strict $vdd] || $vdd <= 0} { puts "ERROR: -vdd must be the corner's supply in V (the runner's {{VDD}}), not '$vdd'"; exit 2 }
set temp [dict get $c temp]
set libfile [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set lib ".lib \"$libfile\" [dict get $c lib]"
if {$O(-loads) eq {}} { set O(-loads) [expr {$O(-form) eq "full" ? {0 5 20 30} : {0 20}}] }
if {$O(-tstop) eq {}} { set O(-tstop) [expr {$O(-form) eq "full" ? 8e-6 : 6e-6}] }
set run [expr {$O(-run) eq {} ? [file join $ROOT build run stress_manual] : $O(-run)}]
if {$O(-deck) ne {}} {
    set tpl [file join $ROOT $O(-deck)]
    if {![file readable $tpl]} { puts "ERROR: deck template $tpl missing"; exit 1 }
}
file mkdir $run
write_spiceinit $run
cd $run

proc ngrun {deck name} {
    set fh [open $name.spice w]; puts $fh $deck; close $fh
    if {[catch {exec -ignorestderr ngspice -b $name.spice >& $name.log} err]} {
        # ngspice exits non-zero on some warnings; the log is checked below
    }
    set fh [open $name.log]; set out [read $fh]; close $fh
    foreach pat {{(?m)^Error[: ].*$} {(?m)^.*[Tt]imestep too small.*$} {(?m)^.*simulation\(s\) aborted.*$}
                 {(?m)^.*no such vector.*$} {(?m)^.*Unknown subckt.*$} {(?m)^ERROR: .*$} {(?m)^.*measure .* failed.*$} {(?m)^.*Error: measure.*$}} {
        if {[regexp $pat $out m]} { puts "ERROR: $name: [string trim $m] (log $::run/$name.log)"; exit 1 }
    }
    return $out
}

set head "* cp4 stress ($O(-corner))\n$lib\n.temp $temp\n.include $ROOT/cells/cp4/cp4_all.spice\n.option rshunt=1e12\n"

# ---- 1. flattened instance list from the simulator ----------------------------------------
set out [ngrun "$head\nVdd vdd 0 $vdd\nVen en 0 0\nXDUT vdd 0 en vout cp4\n.control\nlisting e\n.endc\n.end" listing]
set mos {}; set mim {}
foreach line [split $out \n] {
    set line [string trim [regsub {^\s*\d+\s*:\s*} $line {}]]
    if {[regexp {^m\.(xdut\.\S+)\.msky130_fd_pr__([np])fet_01v8\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> nm t d g s b]} {
        lappend mos [list $nm $t $d $g $s $b]
    } elseif {[regexp {^c\.(xdut\.\S+)\.c1\s+(\S+)\s+(\S+)} $line -> nm a b]} {
        lappend mim [list $nm $a $b]
    }
}
if {[llength $mos] == 0 || [llength $mim] == 0} {
    puts "ERROR: walker found [llength $mos] MOSFETs, [llength $mim] MIMs"; exit 1
}
# Deep n-well regions: a pfet whose n-well (bulk) is not the top-level vdd sits in a pumped
# n region shared with its stage's DNW (cells/cp4/cp_stage.spice).  Group by hierarchical parent:
# DNW node = that pfet bulk; the p-wells inside = bulks of the nfets under the same parent.
# DNW/p-sub junction (ps2dn): reverse = V(DNW) - V(vss); p-well/DNW (pw2dn): V(DNW) - V(p-well).
set dsub {}; set pw {}
foreach m $mos {
    lassign $m mn t d g s b
    # logic pfets sit in n-wells at vdd or at the clock rail xdut.vclk (cells/cp4/clkreg.spice)
    if {$t ne "p" || $b eq "vdd" || $b eq "xdut.vclk"} continue
    set parent [join [lrange [split $mn .] 0 end-1] .]
    if {![dict exists $dsub $parent]} { dict set dsub $parent [list "$parent.dnw_psub" 0 $b] }
}
dict for {parent v} $dsub {
    set k [lindex $v 2]
    foreach m $mos {
        lassign $m mn t d g s b
        if {$t eq "n" && [string match "$parent.*" $mn] && ![dict exists $pw "$parent:$b"]} {
            dict set pw "$parent:$b" [list "$parent.pwell_dnw($b)" $b $k]
        }
    }
}
if {[dict size $dsub] == 0} { puts "ERROR: walker found no deep n-well region"; exit 1 }
puts "walker: [llength $mos] MOSFETs, [llength $mim] MIM sections, [dict size $dsub] DNW regions, [dict size $pw] p-well/DNW junctions"

proc vn {n} { expr {$n eq "0" ? "0" : "v($n)"} }
set nodes {}
set meas {}
foreach m $mos {
    lassign $m nm t d g s b
    foreach n [list $d $g $s $b] { if {$n ne "0"} { dict set nodes $n 1 } }
    lappend meas "let a1 = vecmax(win*abs([vn $g]-[vn $s]))" "let a2 = vecmax(win*abs([vn $g]-[vn $d]))" \
        "let a3 = vecmax(win*abs([vn $g]-[vn $b]))" "echo DEV $nm \$&a1 \$&a2 \$&a3"
}
foreach m $mim {
    lassign $m nm a b
    foreach n [list $a $b] { if {$n ne "0"} { dict set nodes $n 1 } }
    lappend meas "let a1 = vecmax(win*abs([vn $a]-[vn $b]))" "echo MIM $nm \$&a1"
}
dict for {key d} $dsub {
    lassign $d nm a k
    foreach n [list $a $k] { if {$n ne "0"} { dict set nodes $n 1 } }
    lappend meas "let a1 = vecmax(win*([vn $k]-[vn $a]))" "echo PS2DN $nm \$&a1"
}
dict for {key v} $pw {
    lassign $v nm b k
    lappend meas "let a1 = vecmax(win*([vn $k]-[vn $b]))" "echo PW2DN $nm \$&a1"
}
dict set nodes vout 1
set save ".save [join [lmap n [dict keys $nodes] {string cat v( $n )}] { }] i(vdd)"

# ---- 2. the run: the deck once (-deck), or one run per load from enable (by hand) -----------
array set W {}
proc worst {fig val dev ld} {
    global W
    if {![info exists W($fig)] || $val > [lindex $W($fig) 0]} { set W($fig) [list $val $dev $ld] }
}
# Worst figures of one run's DEV/MIM/PS2DN/PW2DN lines (run label ld: load=<uA> or run=<deck>),
# and the per-device table for the datasheet (devices_<tag>.txt).
proc collect {out ld tag} {
    foreach {- dev a b g} [regexp -all -inline -line {^DEV\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $out] {
        worst max_vgs $a $dev $ld; worst max_vgd $b $dev $ld; worst max_vgb $g $dev $ld
    }
    foreach {- kind dev v} [regexp -all -inline -line {^(MIM|PS2DN|PW2DN)\s+(\S+)\s+(\S+)} $out] {
        worst [dict get {MIM max_mim_v PS2DN max_ps2dn_v PW2DN max_pw2dn_v} $kind] $v $dev $ld
    }
    set fh [open [file join $::run devices_$tag.txt] w]
    foreach l [regexp -all -inline -line {^(DEV|MIM|PS2DN|PW2DN)\s.*$} $out] { puts $fh $l }
    close $fh
}
set tstop $O(-tstop)
set tstart {}
if {$O(-deck) ne {}} {
    # one run of the deck with the walker appended (placeholders as in flow/run_bench.tcl)
    set fh [open $tpl]; set deck [read $fh]; close $fh
    set segs [expr {$O(-segs) eq {} ? $O(-form) : $O(-segs)}]
    set sub [deck_subst $O(-corner) $c $O(-form) $vdd $run]
    dict set sub "{{FORM}}" $segs
    set deck [string map $sub $deck]
    if {[regexp {\{\{[A-Z_]+\}\}} $deck ph]} { puts "ERROR: unresolved placeholder $ph in $O(-deck)"; exit 1 }
    # integration setting: the deck's own, or -method / -tmax in its place
    if {[catch {lassign [deck_integ $deck] meth tmax} err]} { puts "ERROR: $O(-deck) $err"; exit 1 }
    if {$O(-method) ne {}} {
        set deck [regsub -line {^(\.option\s.*\mmethod=)\w+} $deck "\\1$O(-method)"]
        set meth $O(-method)
    }
    if {$O(-tmax) ne {}} {
        set deck [regsub -line {^tran\s+\S+} $deck "tran $O(-tmax)"]
        set tmax $O(-tmax)
    }
    puts "INTEG method=$meth tmax=$tmax"
    set k [string last ".endc" $deck]
    if {$k < 0} { puts "ERROR: $O(-deck) has no .control block"; exit 1 }
    set add "* overstress walker (flow/stress.tcl): window from $O(-win_from) s to the end\nlet win = time ge $O(-win_from)\n[join $meas \n]\n"
    set deck "[string range $deck 0 [expr {$k-1}]]$add[string range $deck $k end]"
    # the walker's saves join the deck's own .save line
    set deck [regsub -line {^\.control} $deck "$save\n.control"]
    set out [ngrun $deck load_deck]
    foreach {l -} [regexp -all -inline -line {^(RESULT|CONV|ERROR:?)\s.*$} $out] { puts $l }
    collect $out "run=[file rootname [file tail $O(-deck)]]" deck
    set O(-loads) {}
}
foreach ld $O(-loads) {
    set deck "$head.param vdd=$vdd\nVdd vdd 0 pwl 0 0 10n $vdd\nVen en 0 pwl 0 0 50n 0 50.1n $vdd\n"
    append deck "XDUT vdd 0 en vout cp4\nIload vout 0 [expr {$ld*1e-6}]\n$save\n.control\n"
    append deck "tran 0.05n $tstop uic\n"
    # stress window: from -win_from (default 45 ns: supply ramp 0-10 ns done, enable at 50 ns) to the end
    append deck "let win = time ge $O(-win_from)\n"
    append deck "meas tran tr1 when v(xdut.phi1)=[expr {$vdd/2}] rise=20\nmeas tran tr2 when v(xdut.phi1)=[expr {$vdd/2}] rise=70\n"
    append deck "let tper = (tr2-tr1)/50\nlet te = $tstop\nlet t1 = te - tper\nlet t5 = te - 6*tper\nlet t6 = te - 5*tper\n"
    append deck "meas tran va avg v(vout) from=\$&t1 to=\$&te\nmeas tran vb avg v(vout) from=\$&t5 to=\$&t6\n"
    append deck "let rate = abs(va-vb)/5\necho FINAL \$&va \$&rate\n"
    append deck "let v90 = 0.9*va\nmeas tran t90 when v(vout)=v90 rise=1\nlet t90u = (t90-50e-9)*1e6\necho T90 \$&t90u\n"
    append deck [join $meas \n]
    append deck "\n.endc\n.end\n"
    set out [ngrun $deck load_$ld]
    if {![regexp {FINAL\s+(\S+)\s+(\S+)} $out -> vf rate]} { puts "ERROR: load $ld uA: no FINAL line"; exit 1 }
    if {$rate > 1e-3} { puts "ERROR: load $ld uA: not in steady state at $tstop s ($rate V/period, vout $vf)"; exit 1 }
    puts "load $ld uA: vout $vf V at end, $rate V/period"
    if {$ld == 5 && [regexp {T90\s+(\S+)} $out -> t90]} { set tstart $t90 }
    collect $out "load=${ld}uA" $ld
}
foreach fig {max_vgs max_vgd max_vgb max_mim_v max_pw2dn_v max_ps2dn_v} {
    if {![info exists W($fig)]} { puts "ERROR: no value for $fig"; exit 1 }
    lassign $W($fig) v dev ld
    puts "RESULT $fig $v"
    puts "WORST $fig $v $dev $ld"
}
