#!/usr/bin/env tclsh
# Overstress walker for cp4 (issue 3).  Bench kind tcl:
#   tclsh flow/stress.tcl ?-deck TEMPLATE? ?-short_from BENCH? ?-win_from 45e-9? -vdd V
#                         ?-method gear|trap? ?-tmax T? ?-segs NAME?
#                         ?-loads "0 5 20"? ?-tstop 6e-6? -corner C -form F -run DIR
# 1. Asks ngspice for the flattened netlist of cp4 (`listing e`) and walks it: every MOSFET
#    (m.*), every MIM capacitor (c.* from sky130_fd_pr__cap_mim_m3_1, each series section is its
#    own instance), every DNW/substrate diode (ps2dn), and every p-well/DNW junction (the bulk of
#    each nfet inside a stage whose DNW is the ps2dn cathode of the same stage).  No hand-kept list.
#    Every MOSFET of the listing must be a thin-oxide sky130_fd_pr__[np]fet_01v8 inside the pump
#    (the device the 1.98 V limit is for) and appear once; any other MOSFET, a repeated instance, no
#    MOSFET or MIM at all, or a listing without its end marker is an ERROR naming it.
# 2. Measures over the window of the transient (from -win_from seconds to the end) max |Vgs|,
#    |Vgd|, |Vgb| of every MOSFET, max |Vtop-Vbot| of every MIM and the max reverse voltage of
#    every junction: one line per device and figure, ngspice's print at full precision (DEV name vgs|vgd|vgb
#    = v; MIM name vtb = v; PS2DN, PW2DN name vrev = v; flow/ngprint.tcl, numdgt 15), then the
#    end marker line WALKER_END.
# 3. Holds the run against the listing: every device of the walk reports exactly one line with its
#    figures, each once, finite and at full precision (vgs vgd vgb for DEV, one for the others).  A missing device, a device
#    reported twice, a figure that is nan, inf or text, a short line, or a line for a device that is
#    not in the listing is an ERROR naming the device; so is a log without WALKER_END (the run ended
#    early), an ngspice exit code other than 0 or an end by a signal (named, with the log).  ngspice
#    writes its log (stdout, $name.log) and its messages (stderr, $name.err) to separate files, so a
#    warning never lands inside a device line; both are searched for the tool's error lines.
# 4. Prints RESULT max_vgs max_vgd max_vgb max_mim_v max_pw2dn_v max_ps2dn_v (worst over devices)
#    and WORST lines naming the device and the run (load=<uA> or run=<deck>); the per-device lines
#    of a checked run go to devices_<tag>.txt in the run folder (flow/eq1_check.tcl reads them).
# ngspice's exit code: a transient whose .control block ends normally exits 0; the listing run
#    ends with `quit` (without it ngspice 45 in batch mode exits 1, "no simulations run", as the
#    listing deck has no analysis).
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
#    than every cp4 netlist; otherwise it runs -deck itself.  The result is read with read_result
#    (flow/common.tcl): a failed or unreadable result, a figure missing or not a finite number, or
#    a run log (build/run/BENCH/<corner>/log.txt) without exactly one WORST line per figure at the
#    result's value is an error; so is a negative max_vgs, max_vgd, max_vgb or max_mim_v (a largest
#    |V| below 0).  The fault form always runs -deck (a planted fault's tree).
# Without -deck (by hand): one run per load of -loads from enable (vout = 0, uic) to -tstop,
#    checked for steady state (whole-period average of vout changes < 1 mV/period at the end, else
#    ERROR; a FINAL figure that is not a finite number, or a negative rate, is an ERROR); each run
#    is held against the listing as above; the worst figures are over devices and loads (the WORST
#    line names the first device and load with the largest value).
# The walker's checks, shared with benches/cp4_layout/pex_load.tcl (which sources this file for
# them: the script part below runs only when this file is the script tclsh was started with).
namespace eval walker {}
# One ngspice run of DECK in folder DIR: stdout to NAME.log, stderr to NAME.err (apart, so a
# message never lands inside a device line).  An exit code other than 0, an end by a signal, an
# error line of the tool in either file, or a log without the line END (the deck's last echo: the
# run went to its end) is an error naming each and the log.  Returns the log.
proc walker::ngrun {deck dir name end} {
    set base [file join $dir $name]
    set fh [open $base.spice w]; puts $fh $deck; close $fh
    set rc [catch {exec ngspice -b $base.spice > $base.log 2> $base.err} err opts]
    set why {}
    if {$rc} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { lappend why "ngspice exited with code [lindex $ec 2]" }
            CHILDKILLED { lappend why "ngspice ended by signal [lindex $ec 2]" }
            default     { lappend why "ngspice did not run: [string trim $err]" }
        }
    }
    set out {}; set msg {}
    foreach {f var} [list $base.log out $base.err msg] {
        if {[file readable $f]} { set fh [open $f]; set $var [read $fh]; close $fh }
    }
    foreach txt [list $out $msg] {
        if {[set m [ngspice_error $txt]] ne ""} { lappend why $m }
    }
    if {![regexp -line "^$end\$" $out]} { lappend why "no end marker '$end' in the log (the run ended early)" }
    if {$why ne {}} { error "$name: [join $why {; }] (log $base.log, messages $base.err)" }
    return $out
}
# The device lines of one run's log held against the walk: EXPECT maps "KIND name" to the list of
# vectors its lines carry, in order (DEV: vgs vgd vgb; MIM: vtb; PS2DN, PW2DN: vrev).  Each figure is
# one line `KIND name vec = value` printed at full precision (flow/ngprint.tcl: echo -n "KIND name "
# then print vec, numdgt 15).  Every device must have exactly one line per vector, each a finite
# number at full precision; a line for a device or vector not in EXPECT, a figure twice, a missing
# figure, or a figure that is nan, inf, text or of 6 digits is an error naming the device (run
# label LD, log LOG); so is a negative figure of a DEV or MIM line (a largest |V|: a magnitude below
# 0 is a broken measure, not a figure; PS2DN and PW2DN carry a signed reverse voltage).
# Returns "KIND name" -> figures in the order of EXPECT's vectors, devices in the order of the log.
proc walker::lines {out expect ld log} {
    set seen [dict create]
    foreach l [regexp -all -inline -line {^(?:DEV|MIM|PS2DN|PW2DN)\M.*$} $out] {
        set kind [lindex [regexp -inline {^\S+} $l] 0]
        if {[catch {ngprint::parse $kind $l "$ld, log $log"} r]} { error $r }
        lassign $r dev vec v
        set key "$kind $dev"
        if {![dict exists $expect $key]} { error "$ld: a line for '$dev', a device not in the listing: '$l' (log $log)" }
        if {$vec ni [dict get $expect $key]} { error "$ld: $dev: figure '$vec' is not one of its figures ([dict get $expect $key]): '$l' (log $log)" }
        if {[dict exists $seen $key $vec]} { error "$ld: $dev reported twice ($key $vec) (log $log)" }
        if {$kind in {DEV MIM} && $v < 0} { error "$ld: $dev: figure '$v' is negative, not a largest |V|: '$l' (log $log)" }
        dict set seen $key $vec $v
    }
    set miss {}; set out [dict create]
    dict for {key vecs} $expect {
        set lost [lmap x $vecs { expr {[dict exists $seen $key $x] ? [continue] : $x} }]
        if {$lost ne {}} { lappend miss "$key ([join $lost { }])"; continue }
    }
    if {$miss ne {}} {
        error "$ld: no line for [llength $miss] of [dict size $expect] devices of the listing: [join [lrange $miss 0 4] {, }][expr {[llength $miss] > 5 ? ", ..." : ""}] (log $log)"
    }
    dict for {key figs} $seen {
        dict set out $key [lmap x [dict get $expect $key] { dict get $figs $x }]
    }
    return $out
}
# The control lines that measure and print one device's figures: pairs vector expression.
proc walker::meas {kind nm pairs} {
    set l {}
    foreach {vec expr} $pairs { lappend l "let $vec = $expr" {*}[ngprint::lines $kind $nm $vec] }
    return $l
}
if {[file normalize [info script]] ne [file normalize $::argv0]} return

set ROOT [file normalize [file join [file dirname [info script]] ..]]
array set O {-loads {} -tstop {} -corner tt_nom_27 -form short -run {} -vdd {} -deck {} -short_from {} -win_from 45e-9 -method {} -tmax {} -segs {}}
foreach {k v} $argv { if {![info exists O($k)]} { puts "ERROR: unknown option $k"; exit 2 }; set O($k) $v }
source [file join $ROOT flow common.tcl]
source [file join $ROOT flow ngprint.tcl]
set c [corners::parse $O(-corner)]
set FIGS {max_vgs max_vgd max_vgb max_mim_v max_pw2dn_v max_ps2dn_v}
if {$O(-form) ni {short full fault}} { puts "ERROR: form must be short, full or fault, not '$O(-form)'"; exit 2 }
if {$O(-method) ni {{} gear trap}} { puts "ERROR: -method must be gear or trap, not '$O(-method)'"; exit 2 }
if {$O(-tmax) ne {} && (![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)(n|p)?$} $O(-tmax) -> tm un] || ![is_number $tm] || $tm <= 0)} {
    puts "ERROR: -tmax must be a positive time (e.g. 0.05n or 5e-11), not '$O(-tmax)'"; exit 2
}
if {$O(-segs) ne {} && ![regexp {^[a-z0-9]+$} $O(-segs)]} { puts "ERROR: -segs must be a segment set name, not '$O(-segs)'"; exit 2 }
if {![is_number $O(-win_from)] || $O(-win_from) < 0} { puts "ERROR: -win_from must be a time >= 0 in seconds, not '$O(-win_from)'"; exit 2 }
proc fail {msg} { puts "ERROR: $msg"; exit 1 }
# -short_from: BENCH's result is used if written in this form and newer than every cp4 netlist;
# otherwise (a planted fault's tree, a changed netlist, a result of the other form) this bench
# simulates -deck itself.  A result that fails or cannot be read is an error, never a reason to
# simulate, unless it states the other form.
set res [result_file $O(-short_from) $O(-corner)]
set fresh [expr {$O(-short_from) ne {} && $O(-form) in {short full} && [file exists $res]}]
if {$fresh} {
    foreach n [glob -nocomplain [file join $ROOT cells cp4 *.spice]] {
        if {[file mtime $n] >= [file mtime $res]} { set fresh 0 }
    }
    set R [read_result $O(-short_from) $O(-corner)]
    # (a result that does not parse, an empty or truncated one among them, reads as ERROR: below)
    if {[dict exists $R _form] && [dict get $R _form] ne $O(-form)} { set fresh 0 }
}
if {!$fresh && $O(-short_from) ne {}} {
    if {$O(-deck) eq {}} { fail "no current $O(-form)-form result $res (bench $O(-short_from) not run at $O(-corner)) and no -deck" }
    puts "no current $O(-form)-form result of $O(-short_from) at $O(-corner): simulating $O(-deck) here"
}
if {$fresh} {
    if {[dict exists $R ERROR]} { fail "$O(-short_from) at $O(-corner) failed: ERROR [lindex [dict get $R ERROR] 0] ($res)" }
    foreach k $FIGS {
        if {![dict exists $R $k]} { fail "$k missing in $res" }
    }
    # the largest |Vgs| |Vgd| |Vgb| and MIM |V| are magnitudes: below 0 they are a broken run, not figures
    foreach k {max_vgs max_vgd max_vgb max_mim_v} {
        if {[dict get $R $k] < 0} { fail "$k [dict get $R $k] in $res is negative, not a largest |V|" }
    }
    # the worst devices: the run's WORST lines, one per figure, at the result's value (the log and
    # the result of one run)
    set wl [file join [run_dir $O(-short_from) $O(-corner)] log.txt]
    if {![file readable $wl]} { fail "no run log $wl (the WORST lines of $O(-short_from) at $O(-corner))" }
    set fh [open $wl]; set txt [read $fh]; close $fh
    set worst {}
    foreach l [regexp -all -inline -line {^WORST\M.*$} $txt] {
        if {![regexp {^WORST (\S+) (\S+) (\S+) (\S+)$} $l -> k v dev ld] || $k ni $FIGS} { fail "unparsed WORST line in $wl: '$l'" }
        if {[dict exists $worst $k]} { fail "$k has two WORST lines in $wl" }
        if {![is_number $v] || $v != [dict get $R $k]} { fail "WORST $k in $wl is '$v', the result $res holds [dict get $R $k] (not one run)" }
        dict set worst $k $l
    }
    foreach k $FIGS { if {![dict exists $worst $k]} { fail "no WORST line for $k in $wl" } }
    foreach k $FIGS { puts "RESULT $k [dict get $R $k]" }
    foreach k $FIGS { puts [dict get $worst $k] }
    puts "stress figures of the $O(-form) form from $O(-short_from)'s run at $O(-corner) (its one transient; no run here)"
    exit 0
}
set vdd $O(-vdd)
if {![verdict::is_number $vdd] || $vdd <= 0} { puts "ERROR: -vdd must be the corner's supply in V (the runner's {{VDD}}), not '$vdd'"; exit 2 }
set temp [dict get $c temp]
set libfile [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set lib ".lib \"$libfile\" [dict get $c lib]"
if {$O(-loads) eq {}} { set O(-loads) [expr {$O(-form) eq "full" ? {0 5 20 30} : {0 20}}] }
if {$O(-tstop) eq {}} { set O(-tstop) [expr {$O(-form) eq "full" ? 8e-6 : 6e-6}] }
set run [file normalize [expr {$O(-run) eq {} ? [file join $ROOT build run stress_manual] : $O(-run)}]]
if {$O(-deck) ne {}} {
    set tpl [file join $ROOT $O(-deck)]
    if {![file readable $tpl]} { puts "ERROR: deck template $tpl missing"; exit 1 }
}
file mkdir $run
write_spiceinit $run
cd $run
proc ngrun {deck name end} {
    if {[catch {walker::ngrun $deck $::run $name $end} out]} { fail $out }
    return $out
}

set head "* cp4 stress ($O(-corner))\n$lib\n.temp $temp\n.include $ROOT/cells/cp4/cp4_all.spice\n.option rshunt=1e12\n"

# ---- 1. flattened instance list from the simulator ----------------------------------------
set out [ngrun "$head\nVdd vdd 0 $vdd\nVen en 0 0\nXDUT vdd 0 en vout cp4\n.control\nlisting e\necho WALKER_LISTING_END\nquit\n.endc\n.end" listing WALKER_LISTING_END]
set mos {}; set mim {}; set names [dict create]
foreach line [split $out \n] {
    if {![regexp {^\s*\d+\s*:\s*(\S+)\s*(.*)$} $line -> inst rest]} continue
    set inst [string tolower $inst]
    if {![string match {[mc].*} $inst]} continue
    if {[dict exists $names $inst]} { fail "listing: instance $inst appears twice (log $run/listing.log)" }
    dict set names $inst 1
    if {[string match m.* $inst]} {
        if {![regexp {^m\.(xdut\.\S+)\.msky130_fd_pr__([np])fet_01v8$} $inst -> nm t]} {
            fail "listing: MOSFET $inst is not a thin-oxide sky130_fd_pr__nfet_01v8/pfet_01v8 of the pump, the device the walker judges (log $run/listing.log)"
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s|$)} $rest -> d g s b]} { fail "listing: MOSFET $inst has not four nodes: '$line'" }
        lappend mos [list $nm $t $d $g $s $b]
    } elseif {[regexp {^c\.(xdut\.\S+)\.c1$} $inst -> nm]} {
        if {![regexp {^(\S+)\s+(\S+)(\s|$)} $rest -> a b]} { fail "listing: MIM section $inst has not two nodes: '$line'" }
        lappend mim [list $nm $a $b]
    }
}
if {[llength $mos] == 0 || [llength $mim] == 0} {
    fail "walker found [llength $mos] MOSFETs, [llength $mim] MIMs in the listing (log $run/listing.log)"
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
if {[dict size $dsub] == 0} { fail "walker found no deep n-well region" }
puts "walker: [llength $mos] MOSFETs, [llength $mim] MIM sections, [dict size $dsub] DNW regions, [dict size $pw] p-well/DNW junctions"

proc vn {n} { expr {$n eq "0" ? "0" : "v($n)"} }
set nodes {}
set meas {}
# EXPECT: "KIND name" -> the vectors its lines must carry (walker::lines)
set EXPECT [dict create]
foreach m $mos {
    lassign $m nm t d g s b
    foreach n [list $d $g $s $b] { if {$n ne "0"} { dict set nodes $n 1 } }
    lappend meas {*}[walker::meas DEV $nm [list vgs "vecmax(win*abs([vn $g]-[vn $s]))"  vgd "vecmax(win*abs([vn $g]-[vn $d]))" vgb "vecmax(win*abs([vn $g]-[vn $b]))"]]
    dict set EXPECT "DEV $nm" {vgs vgd vgb}
}
foreach m $mim {
    lassign $m nm a b
    foreach n [list $a $b] { if {$n ne "0"} { dict set nodes $n 1 } }
    lappend meas {*}[walker::meas MIM $nm [list vtb "vecmax(win*abs([vn $a]-[vn $b]))"]]
    dict set EXPECT "MIM $nm" vtb
}
dict for {key d} $dsub {
    lassign $d nm a k
    foreach n [list $a $k] { if {$n ne "0"} { dict set nodes $n 1 } }
    lappend meas {*}[walker::meas PS2DN $nm [list vrev "vecmax(win*([vn $k]-[vn $a]))"]]
    dict set EXPECT "PS2DN $nm" vrev
}
dict for {key v} $pw {
    lassign $v nm b k
    lappend meas {*}[walker::meas PW2DN $nm [list vrev "vecmax(win*([vn $k]-[vn $b]))"]]
    dict set EXPECT "PW2DN $nm" vrev
}
# the end marker: the last line of the walker's block
lappend meas "echo WALKER_END"
dict set nodes vout 1
set save ".save [join [lmap n [dict keys $nodes] {string cat v( $n )}] { }] i(vdd)"

# ---- 2. the run: the deck once (-deck), or one run per load from enable (by hand) -----------
array set W {}
proc worst {fig val dev ld} {
    global W
    if {![info exists W($fig)] || $val > [lindex $W($fig) 0]} { set W($fig) [list $val $dev $ld] }
}
# One run's device lines (run label ld: load=<uA> or run=<deck>) held against the walk (EXPECT),
# then its worst figures and the per-device table (devices_<tag>.txt).
proc collect {out ld tag log} {
    global EXPECT
    if {[catch {walker::lines $out $EXPECT $ld $log} seen]} { fail $seen }
    set fh [open [file join $::run devices_$tag.txt] w]
    dict for {key figs} $seen {
        puts $fh "$key $figs"
        lassign $key kind dev
        if {$kind eq "DEV"} {
            lassign $figs a b g
            worst max_vgs $a $dev $ld; worst max_vgd $b $dev $ld; worst max_vgb $g $dev $ld
        } else {
            worst [dict get {MIM max_mim_v PS2DN max_ps2dn_v PW2DN max_pw2dn_v} $kind] [lindex $figs 0] $dev $ld
        }
    }
    close $fh
    puts "$ld: [dict size $seen] device lines checked against the listing"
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
    set add "* overstress walker (flow/stress.tcl): window from $O(-win_from) s to the end\nset numdgt=15\nlet win = time ge $O(-win_from)\n[join $meas \n]\n"
    set deck "[string range $deck 0 [expr {$k-1}]]$add[string range $deck $k end]"
    # the walker's saves join the deck's own .save line
    set deck [regsub -line {^\.control} $deck "$save\n.control"]
    set out [ngrun $deck load_deck WALKER_END]
    collect $out "run=[file rootname [file tail $O(-deck)]]" deck $run/load_deck.log
    # the deck's own figures, once its run is held complete
    foreach {l -} [regexp -all -inline -line {^(RESULT|CONV|ERROR:?)\s.*$} $out] { puts $l }
    set O(-loads) {}
}
foreach ld $O(-loads) {
    set deck "$head.param vdd=$vdd\nVdd vdd 0 pwl 0 0 10n $vdd\nVen en 0 pwl 0 0 50n 0 50.1n $vdd\n"
    append deck "XDUT vdd 0 en vout cp4\nIload vout 0 [expr {$ld*1e-6}]\n$save\n.control\n"
    append deck "set numdgt=15\ntran 0.05n $tstop uic\n"
    # stress window: from -win_from (default 45 ns: supply ramp 0-10 ns done, enable at 50 ns) to the end
    append deck "let win = time ge $O(-win_from)\n"
    append deck "meas tran tr1 when v(xdut.phi1)=[expr {$vdd/2}] rise=20\nmeas tran tr2 when v(xdut.phi1)=[expr {$vdd/2}] rise=70\n"
    append deck "let tper = (tr2-tr1)/50\nlet te = $tstop\nlet t1 = te - tper\nlet t5 = te - 6*tper\nlet t6 = te - 5*tper\n"
    append deck "meas tran va avg v(vout) from=\$&t1 to=\$&te\nmeas tran vb avg v(vout) from=\$&t5 to=\$&t6\n"
    append deck "let rate = abs(va-vb)/5\n[join [concat [ngprint::lines FINAL vout va] [ngprint::lines FINAL rate rate]] \n]\n"
    append deck "let v90 = 0.9*va\nmeas tran t90 when v(vout)=v90 rise=1\nlet t90u = (t90-50e-9)*1e6\n[join [ngprint::lines T90 us t90u] \n]\n"
    append deck [join $meas \n]
    append deck "\n.endc\n.end\n"
    set out [ngrun $deck load_$ld WALKER_END]
    # FINAL vout va = <v>, FINAL rate rate = <v> (flow/ngprint.tcl: finite, at full precision, once each)
    if {[catch {ngprint::figures FINAL $out "load $ld uA, log $run/load_$ld.log"} fin]} { fail "load $ld uA: $fin" }
    if {![dict exists $fin vout] || ![dict exists $fin rate]} { fail "load $ld uA: no FINAL vout and rate lines (log $run/load_$ld.log)" }
    set vf [dict get $fin vout]; set rate [dict get $fin rate]
    if {$rate < 0} { fail "load $ld uA: FINAL rate $rate is negative, not a |change| per period (log $run/load_$ld.log)" }
    if {$rate > 1e-3} { fail "load $ld uA: not in steady state at $tstop s ($rate V/period, vout $vf)" }
    puts "load $ld uA: vout $vf V at end, $rate V/period"
    if {$ld == 5} {
        if {[catch {ngprint::figures T90 $out "load $ld uA, log $run/load_$ld.log"} t9]} { fail "load $ld uA: $t9" }
        if {[dict exists $t9 us]} { set tstart [dict get $t9 us] }
    }
    collect $out "load=${ld}uA" $ld $run/load_$ld.log
}
foreach fig $FIGS {
    if {![info exists W($fig)]} { fail "no value for $fig" }
    lassign $W($fig) v dev ld
    puts "RESULT $fig $v"
    puts "WORST $fig $v $dev $ld"
}
