#!/usr/bin/env tclsh
# tile_pump_read: the pump's output read through the mux (ch0, Vout/8, unity buffer) and the kit's
# analog pad, with the sink loading the pump.  Called by flow/run_bench.tcl (kind tcl):
#   tclsh tile_read.tcl <vdd> -corner C -form short|full -run DIR
# full : the deck benches/tile/tile_pump_read.spice as it stands (one transient of the whole
#        tile_pump from power-up, 10-16 us of the pump; never finished in 2400 s at tt), then the
#        DC pad readings with Vout held at the transient's averages.
# short: the pump is not simulated.  What the bench measures is the read chain: the pad reading
#        for a given pump level with the sink on (tile_pump with the pump stopped, Vout held by a
#        bench source at the level the pump gives, the sink at the same code, a DC operating
#        point: that is step 2 of the full form).  The level is the pump's own 5 uA output,
#        vout_5u of bench cp4_load at the same corner (schematic cp4 with 5 uA load, averaged over
#        its settled window), taken only if that result is newer than every cp4 netlist; without
#        it the bench fails (run cp4_load first).  Not covered here: the extra ~Vout/39 Mohm
#        (~0.2 uA) the divider draws from the pump, which cp4_load does not carry (the full form
#        does).  RESULT vout_5u (the held level), vpad_5u, vout_est_5u = vpad/0.125,
#        vout_est_err_pct, ihold_5u_uA = what the hold source delivers: the sink (code 5), the
#        divider, and what flows back into the stopped pump (24.96 uA at tt_nom_27 with the sink at
#        code 0: the pump is stopped in this form, so that current is the bench's, not
#        the tile's; the pad reading does not depend on it, Vout being forced).
source [file join [file dirname [info script]] .. .. flow common.tcl]
source [file join $::ROOT flow corners.tcl]
set pos {}; set opt [dict create -corner tt_nom_27 -form short -run .]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[regexp {^-[a-z]} $a]} { dict set opt $a [lindex $argv [incr i]] } else { lappend pos $a }
}
lassign $pos vdd
set corner [dict get $opt -corner]; set form [dict get $opt -form]; set run [dict get $opt -run]
set c [corners::parse $corner]
set tpl [file join $::ROOT benches tile tile_pump_read.spice]
set fh [open $tpl]; set deck [read $fh]; close $fh
set subst [deck_subst $corner $c $form $vdd $run]

if {$form eq "short"} {
    set res [file join $::BUILD results cp4_load $corner.res]
    if {![file exists $res]} { die "no result $res: run bench cp4_load at $corner first" }
    foreach f [glob [file join $::ROOT cells cp4 *.spice]] {
        if {[file mtime $f] > [file mtime $res]} { die "$res is older than [file tail $f]: run cp4_load again" }
    }
    # read strictly (flow/common.tcl): a failed, garbled or other-form cp4_load run gives no level
    set R [read_result_form cp4_load $corner $form]
    if {[dict exists $R ERROR]} { die "cp4_load at $corner has no valid result: [join [dict get $R ERROR] {; }]" }
    if {![dict exists $R vout_5u]} { die "no vout_5u in $res" }
    set vo5 [dict get $R vout_5u]
    puts "pump level from cp4_load $corner: vout_5u = $vo5 V"
    # keep the template's netlist part (everything before .control) and replace the analysis
    set i [string first "\n.control" $deck]
    if {$i < 0} { die "no .control in $tpl" }
    set head [string range $deck 0 $i]
    append head [string map [list @VO5@ $vo5] {
* short form (benches/tile/tile_read.tcl): the pump stopped, Vout held at cp4_load's vout_5u,
* sink code 5 (00101), DC operating point
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
let vddv = {{VDD}}
set vddv = "$&vddv"
alter ven dc = 0
alter rhold r = 1
alter vhold dc = @VO5@
alter vb0 pwl = [ 0 $vddv 1 $vddv ]
alter vb2 pwl = [ 0 $vddv 1 $vddv ]
op
let vp = v(pad)
let isnk = -i(vhold)
let vo5 = @VO5@
let est5 = vp/0.125
let esterr = (est5/vo5 - 1)*100
let ihold_u = isnk*1e6
echo -n "RESULT vout_5u "
print vo5
echo -n "RESULT vpad_5u "
print vp
echo -n "RESULT vout_est_5u "
print est5
echo -n "RESULT vout_est_err_pct "
print esterr
echo -n "RESULT ihold_5u_uA "
print ihold_u
.endc
.end
}]
    set deck $head
}
set deck [string map $subst $deck]
if {[regexp {\{\{[A-Z_]+\}\}} $deck ph]} { die "unresolved placeholder $ph" }
set fh [open [file join $run deck.spice] w]; puts -nonewline $fh $deck; close $fh
set pdkroot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
write_spiceinit $run
cd $run
catch {exec -ignorestderr ngspice -b deck.spice 2>@1} out
set fh [open ngspice.log w]; puts $fh $out; close $fh
if {[set m [ngspice_error $out]] ne ""} { die "ngspice: $m (see $run/ngspice.log)" }
foreach l [regexp -all -inline -line {^RESULT .*$} $out] { puts $l }
