#!/usr/bin/env tclsh
# wlboost bench driver (kind tcl in benches/wlboost/benches.tsv).
#   tclsh wlb.tcl <mode> <netlist> <libfile> <libsec> <vdd> <temp> <nseed> -corner C -form F -run DIR
# mode:
#   trim    : wlb_thr.spice: level_codeN = static regulation threshold of code N (the drawn top's
#             divider and reference on a forced vboost), trim_monotonic, step_mV_min/max; at
#             <process>_nom_27 also the closed loop at code 4 on the real load (wlb_reg.spice,
#             vboost started at level_code4): dyn_mV = its settled mean less level_code4 (comparator
#             offset and delay, ripple asymmetry), used by trimsel.tcl.
#   offset  : wlb_offset.spice, statistics over the seeds.
#   reg     : wlb_reg.spice at the trim code of this corner's process (build/results/wlboost_trim/
#             <process>.code, written by trimsel.tcl), from enable.
#   regbench: wlb_reg_bench.spice (the post-layout bench wlb_pex_reg: NETLIST the extracted top on the
#             earlier one-pfet bench load, benches/wlboost/wl_load.spice; its own measure lines).
# The real load ({{LOAD}}): cells/sram8x8 (periphery and array) on vboost, its rows switched as the
# pattern test switches them (benches/sram/sramstim.tcl: checkerboard written, then each row read in
# turn with the pattern test's read timing, boost on), so every read charges a read wordline from
# vboost and the idle rows' drivers sit on it.
# The settled window (proc window): the last 10 whole relaxation cycles of the run (cycle: from a
# rise of the comparator output cmpo to the next); settled when the means of vboost over its two
# halves (5 cycles each) agree within 2 mV.  A run that has fewer cycles or is not settled is run again
# for twice as long (TENDS_REG, TENDS_PRE); if that one is not settled either, ERROR (never a figure).
# Figures of a window: err_mV = the worst instantaneous vboost - (VDD + 0.4 V) in it (signed, the
# largest magnitude), err_mean_mV = its mean less the target, ripple_mV = max - min, drift_mV = second
# half's mean less the first's, cycle_ns = the mean relaxation cycle, idd_uA = the wlboost supply's
# mean current, iload_uA = the mean current into the array's vboost pin, tsettle_us = the last time
# vboost is more than 40 mV from the window's mean, less the enable time (0.2 us).
# Decks are templates: {{LIB}} {{ROOT}} {{NETLIST}} {{TEMP}} {{VDD}} {{NSEED}} {{CODE}} {{TEND}}
# {{WAVE}} {{LOAD}} {{VNODE}}.  Any ngspice failure, missing value or NaN is an ERROR line and exit 1.
source [file join [file dirname [info script]] .. .. flow common.tcl]
source [file join [file dirname [info script]] .. .. flow ngprint.tcl]
source [file join $::ROOT benches/sram/sramstim.tcl]
proc fail {msg} { puts "ERROR: $msg"; exit 1 }
if {[llength $argv] < 7} { fail "usage: wlb.tcl mode netlist libfile libsec vdd temp nseed -corner C -form F -run DIR" }
lassign $argv mode netlist libfile libsec vdd temp nseed
set opts [dict create]
set rest [lrange $argv 7 end]
if {[llength $rest] % 2} { fail "options must come in pairs: $rest" }
foreach {k v} $rest {
    if {$k ni {-corner -form -run}} { fail "unknown option $k" }
    dict set opts $k $v
}
foreach k {-corner -run} { if {![dict exists $opts $k]} { fail "missing $k" } }
set corner [dict get $opts -corner]
set run [dict get $opts -run]
if {[file pathtype $netlist] ne "absolute"} { set netlist [file join $::ROOT $netlist] }
if {![file readable $netlist]} { fail "netlist $netlist missing" }
set enable_s 0.2e-6
# the two lengths of a regulation transient (s), the second only for a run the first leaves unsettled:
# from enable (reg) 3 and 6 us; started at the code's static level (trim: no start-up) 2 and 4 us
set TENDS_REG {3e-6 6e-6}
set TENDS_PRE {2e-6 4e-6}
set NCYC 10
set SETTLE_MV 2.0

# fill a deck template; returns its text
proc fill {tpl extra} {
    global libfile libsec netlist temp vdd nseed
    set fh [open [file join $::ROOT benches wlboost $tpl]]; set txt [read $fh]; close $fh
    set map [list "{{LIB}}" ".lib \"$libfile\" $libsec" "{{ROOT}}" $::ROOT "{{NETLIST}}" $netlist \
        "{{TEMP}}" $temp "{{VDD}}" $vdd "{{NSEED}}" $nseed {*}$extra]
    set txt [string map $map $txt]
    if {[regexp {\{\{[A-Z_]+\}\}} $txt ph]} { fail "unresolved placeholder $ph in $tpl" }
    return $txt
}
# run deck text TXT as NAME in the run folder; returns ngspice's output (passed through to the log)
proc ngrun {txt name solver} {
    global run
    set d [file join $run $name.spice]
    set fh [open $d w]; puts -nonewline $fh $txt; close $fh
    write_spiceinit $run $solver
    set here [pwd]; cd $run
    set rc [catch {exec ngspice -b $d 2>@1} out]
    cd $here
    set fh [open [file join $run $name.log] w]; puts $fh $out; close $fh
    # the caller's log (run_bench.tcl scans it for tool errors) gets the whole output
    puts $out
    if {$rc} { fail "ngspice failed on $name (log [file join $run $name.log])" }
    if {[set m [ngspice_error $out]] ne ""} { fail "ngspice: $m (log [file join $run $name.log])" }
    return $out
}
# a DC deck printing `VAL <name> <vec> = <value>` lines: dict name -> value
proc deck {tpl name extra} {
    set out [ngrun [fill $tpl $extra] $name sparse]
    # a line that does not read so, a value not finite or not at full precision, or a name twice is an error
    if {[catch {ngprint::figures VAL $out "$tpl, log [file join $::run $name.log]"} vals]} { fail $vals }
    return $vals
}
proc need {vals k} {
    if {![dict exists $vals $k]} { fail "no value $k" }
    return [dict get $vals $k]
}

# ---- the real load: sources and the sram8x8 instance for a transient of TEND seconds
proc load_lines {tend} {
    global vdd
    set ops {}
    foreach op [sramstim::checker 0] { if {[lindex $op 0] eq "w"} { lappend ops $op } }
    set tw [expr {$sramstim::TSU + $sramstim::TWR + $sramstim::TREC}]
    set trd [expr {$sramstim::TPRE + 0.1e-9 + $sramstim::TREAD + 0.9e-9}]
    set nrd [expr {int(ceil(($tend - 1e-9 - 8*$tw) / $trd)) + 1}]
    for {set k 0} {$k < $nrd} {incr k} {
        set r [expr {$k % 8}]
        lappend ops [list r $r [sramstim::chk $r 0]]
    }
    set sch [sramstim::schedule $ops $vdd {on}]
    if {[dict get $sch tstop] < $tend} { fail "the read schedule ends at [dict get $sch tstop] s, before the run's end $tend s" }
    set l {}
    dict for {n steps} [lsort -stride 2 [dict get $sch w]] { lappend l "V$n $n 0 [sramstim::pwl $steps]" }
    lappend l "XSRAM [join [sramstim::pins varr vbs 0]] sram8x8"
    for {set c 0} {$c < 8} {incr c} { lappend l "Cl$c dout$c 0 2f" }
    return [join $l \n]
}

# ---- the waveform file: columns time v(vboost) i(vdd) v(xdut.cmpo) i(vam) (wr_singlescale, a header)
proc read_wave {f} {
    if {![file readable $f]} { fail "waveform file $f missing" }
    set fh [open $f]; set hdr [gets $fh]; set body [read $fh]; close $fh
    set want {v(vboost) i(vdd) v(xdut.cmpo) i(vam)}
    set cols [regexp -all -inline {\S+} $hdr]
    if {[lrange $cols 1 end] ne $want} { fail "waveform file $f: header '$hdr', expected time and $want" }
    set t {}; set v {}; set i {}; set c {}; set a {}
    set n 0
    foreach line [split [string trim $body] \n] {
        incr n
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 5} { fail "waveform file $f line [expr {$n+1}]: [llength $w] values, 5 expected" }
        foreach x $w { if {![string is double -strict $x] || $x != $x} { fail "waveform file $f line [expr {$n+1}]: '$x' is not a number" } }
        lassign $w tt vv ii cc aa
        lappend t $tt; lappend v $vv; lappend i $ii; lappend c $cc; lappend a $aa
    }
    if {$n < 100} { fail "waveform file $f holds $n points" }
    return [list $t $v $i $c $a]
}
# mean of list Y over [A, B] (trapezoids, segments clipped at A and B)
proc tmean {t y a b} {
    set s 0.0
    set n [llength $t]
    for {set k 1} {$k < $n} {incr k} {
        set t0 [lindex $t [expr {$k-1}]]; set t1 [lindex $t $k]
        if {$t1 <= $a || $t0 >= $b || $t1 <= $t0} continue
        set y0 [lindex $y [expr {$k-1}]]; set y1 [lindex $y $k]
        set u0 [expr {max($t0, $a)}]; set u1 [expr {min($t1, $b)}]
        set f0 [expr {$y0 + ($y1 - $y0) * ($u0 - $t0) / ($t1 - $t0)}]
        set f1 [expr {$y0 + ($y1 - $y0) * ($u1 - $t0) / ($t1 - $t0)}]
        set s [expr {$s + 0.5 * ($f0 + $f1) * ($u1 - $u0)}]
    }
    return [expr {$s / ($b - $a)}]
}
# the settled window of a run: dict of figures, or {ok 0 why TEXT}
proc window {wave target} {
    global NCYC SETTLE_MV enable_s
    lassign $wave t v i c a
    # rises of cmpo through half of vboost (its supply), interpolated
    set rises {}
    set n [llength $t]
    for {set k 1} {$k < $n} {incr k} {
        set d0 [expr {[lindex $c [expr {$k-1}]] - 0.5*[lindex $v [expr {$k-1}]]}]
        set d1 [expr {[lindex $c $k] - 0.5*[lindex $v $k]}]
        if {$d0 < 0 && $d1 >= 0} {
            set t0 [lindex $t [expr {$k-1}]]; set t1 [lindex $t $k]
            lappend rises [expr {$t0 + ($t1 - $t0) * (-$d0) / ($d1 - $d0)}]
        }
    }
    set nr [llength $rises]
    if {$nr < $NCYC + 1} {
        return [dict create ok 0 why "$nr rises of the comparator output in [format %.3g [expr {[lindex $t end]*1e6}]] us, [expr {$NCYC+1}] needed for $NCYC relaxation cycles"]
    }
    set w0 [lindex $rises end-$NCYC]
    set wm [lindex $rises end-[expr {$NCYC/2}]]
    set w1 [lindex $rises end]
    set h1 [tmean $t $v $w0 $wm]
    set h2 [tmean $t $v $wm $w1]
    set drift [expr {($h2 - $h1)*1000}]
    if {abs($drift) > $SETTLE_MV} {
        return [dict create ok 0 why "not settled: the halves of the last $NCYC cycles ([format %.4g [expr {$w0*1e6}]]-[format %.4g [expr {$w1*1e6}]] us) differ by [format %.3f $drift] mV (at most $SETTLE_MV)"]
    }
    set mean [tmean $t $v $w0 $w1]
    set worst 0.0; set vmax -1e9; set vmin 1e9
    foreach tt $t vv $v {
        if {$tt < $w0 || $tt > $w1} continue
        set e [expr {$vv - $target}]
        if {abs($e) > abs($worst)} { set worst $e }
        set vmax [expr {max($vmax, $vv)}]; set vmin [expr {min($vmin, $vv)}]
    }
    set tl $enable_s
    foreach tt $t vv $v { if {$tt > $enable_s && abs($vv - $mean) > 0.04} { set tl $tt } }
    return [dict create ok 1 level_V $mean err_mV [expr {$worst*1000}] err_mean_mV [expr {($mean - $target)*1000}] \
        ripple_mV [expr {($vmax - $vmin)*1000}] drift_mV $drift cycle_ns [expr {($w1 - $w0)/$NCYC*1e9}] \
        idd_uA [expr {-[tmean $t $i $w0 $w1]*1e6}] iload_uA [expr {[tmean $t $a $w0 $w1]*1e6}] \
        tsettle_us [expr {($tl - $enable_s)*1e6}] window_us [expr {($w1 - $w0)*1e6}]]
}
# the regulation transient at CODE: TEND1, then TEND2 when not settled; returns the window's figures.
# VPRE: start vboost at this level (a bench switch opens at 10 ns, en rises at the same time) or {}.
proc regrun {code name {vpre {}}} {
    global vdd run TENDS_REG TENDS_PRE
    set target [expr {$vdd + 0.4}]
    set why {}
    foreach tend [expr {$vpre eq "" ? $TENDS_REG : $TENDS_PRE}] {
        set wave [file join $run $name.wave.txt]
        file delete -force $wave
        set txt [fill wlb_reg.spice [list "{{CODE}}" $code "{{TEND}}" $tend "{{WAVE}}" $wave \
            "{{LOAD}}" [load_lines $tend] "{{VNODE}}" [expr {$vpre eq "" ? $vdd : $vpre}]]]
        if {$vpre ne ""} {
            # a pre-charged start: the bench switch SB holds vboost at vpre until 10 ns, en rises at 10 ns
            set txt [string map [list "Ven en 0 pwl(0 0 0.2u 0 0.21u \{vddv\})" \
                "Ven en 0 pwl(0 0 10n 0 11n \{vddv\})\nVpc vpc 0 $vpre\nVsc sc 0 pwl(0 1 10n 1 11n 0)\nSB vpc vboost sc 0 swm\n.model swm sw vt=0.5 ron=1 roff=1e13"] $txt]
            if {![string match "*SB vpc vboost*" $txt]} { fail "wlb_reg.spice: the enable source line to pre-charge was not found" }
        }
        set out [ngrun $txt $name.[format %g [expr {$tend*1e6}]]us klu]
        if {![string match *WAVE_WRITTEN* $out]} { fail "ngspice did not reach the end of $name ([format %g $tend] s)" }
        set w [window [read_wave $wave] $target]
        if {[dict get $w ok]} { dict set w tend_us [expr {$tend*1e6}]; return $w }
        lappend why "[format %g [expr {$tend*1e6}]] us: [dict get $w why]"
        puts "wlb.tcl: $name, [lindex $why end]"
    }
    fail "$name at code $code: no settled window ([join $why {; }])"
}
proc put_window {w} {
    foreach k {level_V err_mV err_mean_mV ripple_mV drift_mV cycle_ns tsettle_us idd_uA iload_uA window_us tend_us} {
        puts "RESULT $k [dict get $w $k]"
    }
}
proc proc_of {corner} {
    if {![regexp {^([a-z]+)(?:_mm)?_(min|nom|max)_(m40|27|125)$} $corner -> p]} { fail "corner '$corner' not understood" }
    return $p
}
proc code_of {corner} {
    set p [proc_of $corner]
    set cf [file join $::BUILD results wlboost_trim $p.code]
    if {![file readable $cf]} { fail "no trim code for process '$p' ($cf missing: run its trim selection at ${p}_nom_27 first)" }
    set fh [open $cf]; set code [string trim [read $fh]]; close $fh
    if {![string is integer -strict $code] || $code < 0 || $code > 7} { fail "bad trim code '$code' in $cf" }
    return $code
}

switch -- $mode {
    trim {
        set t [deck wlb_thr.spice thr {}]
        set thr {}
        for {set c 0} {$c < 8} {incr c} { lappend thr [need $t thr$c] }
        set mono 1; set smin 1e9; set smax -1e9
        for {set c 1} {$c < 8} {incr c} {
            set s [expr {([lindex $thr $c] - [lindex $thr [expr {$c-1}]])*1000}]
            if {$s <= 0} { set mono 0 }
            set smin [expr {min($smin,$s)}]; set smax [expr {max($smax,$s)}]
        }
        # the loop transient only where a trim code is chosen (<process>_nom_27)
        set dodyn [regexp {_nom_27$} $corner]
        if {$dodyn} {
            set w [regrun 4 dyn [lindex $thr 4]]
            set dyn [expr {[dict get $w level_V] - [lindex $thr 4]}]
        }
        # every figure as Tcl writes the double (every digit: never rounded onto a limit or onto the
        # next code's level)
        puts "RESULT trim_monotonic $mono"
        puts "RESULT step_mV_min $smin"
        puts "RESULT step_mV_max $smax"
        if {$dodyn} {
            puts "RESULT dyn_mV [expr {$dyn*1000}]"
            puts "RESULT dyn_ripple_mV [dict get $w ripple_mV]"
            puts "RESULT dyn_cycle_ns [dict get $w cycle_ns]"
        }
        for {set c 0} {$c < 8} {incr c} { puts "RESULT level_code$c [lindex $thr $c]" }
    }
    offset {
        set v [deck wlb_offset.spice offset {}]
        set off {}; set th {}
        for {set s 1} {$s <= $nseed} {incr s} { lappend off [need $v off$s]; lappend th [need $v thr$s] }
        proc stats {l} {
            set n [llength $l]; set m [expr {[tcl::mathop::+ {*}$l]/double($n)}]
            set q 0.0; foreach x $l { set q [expr {$q + ($x-$m)**2}] }
            return [list $m [expr {sqrt($q/($n-1))}]]
        }
        lassign [stats $off] om os
        lassign [stats $th] tm ts
        set omax 0; foreach x $off { set omax [expr {max($omax, abs($x))}] }
        puts "RESULT offset_sigma_mV $os"
        puts "RESULT offset_max_mV $omax"
        puts "RESULT offset_mean_mV $om"
        puts "RESULT level_sigma_mV [expr {$ts*1000}]"
        puts "RESULT nseed $nseed"
    }
    reg {
        set code [code_of $corner]
        put_window [regrun $code reg]
        puts "RESULT code $code"
    }
    regbench {
        # the deck prints its RESULT lines itself (ngspice's print at full precision)
        set code [code_of $corner]
        ngrun [fill wlb_reg_bench.spice [list "{{CODE}}" $code]] reg sparse
    }
    default { fail "unknown mode $mode" }
}
