#!/usr/bin/env tclsh
# The ring oscillator alone, schematic and extracted (build/pex/cp4/ringosc_pex.spice, written by
# flow/pex.tcl cp4 ringosc), side by side in one deck: the clock that the layout's wiring leaves.
# Both rings run from an ideal 1.65 V rail (the clock rail's design value) with en high, biased as
# in cp4: the bias line bn is the gate of a diode nfet W/L cp_rg_wr/cp_rg_lr (the regulator's
# reference device XMR) carrying an ideal 10 uA.  Frequency from the 50 % crossings of clk over
# 20 periods after 1 us.  Integration: method=gear, maximum step 0.05 ns.
#   RESULT f_sch_MHz, f_lay_MHz.  make cpar-loop writes them into cells/cp4/cp4_cpar.tsv (ring_f
#   rows); flow/size_pump.tcl derives from their ratio the wiring C per ring node that the layout adds.
#   tclsh ring_lay.tcl <libfile> <libsec> <vdd> <temp> -corner C -form F -run DIR
set a $argv
lassign $a libfile libsec vdd temp
set run [pwd]
foreach {k v} [lrange $a 4 end] { if {$k eq "-run"} { set run $v } }
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow common.tcl]
source [file join $root flow ngprint.tcl]
set pex [file join $root build pex cp4 ringosc_pex.spice]
if {![file readable $pex]} { puts "ERROR: no extracted ring $pex (run flow/pex.tcl cp4 ringosc, bench cp4_pex_ring)"; exit 1 }
set fh [open $pex]; set txt [read $fh]; close $fh
if {![regsub {(?n)^\.subckt ringosc } $txt {.subckt ringosc_lay } txt]} { puts "ERROR: $pex has no .subckt ringosc"; exit 1 }
set txt [string map {# _} $txt]
set fh [open [file join $run ringosc_lay.spice] w]; puts $fh $txt; close $fh
set cells [file join $root cells cp4]
set d [list "* ring oscillator, schematic and extracted" ".lib \"$libfile\" $libsec" ".temp $temp" \
    ".include $cells/cp4_sizes.spice" ".include $cells/cp_logic.spice" ".include $cells/ringosc.spice" \
    ".include [file join $run ringosc_lay.spice]" ".option method=gear" \
    "Vr vr 0 1.65" "Ib vr bn 10u" "XMR bn bn 0 0 sky130_fd_pr__nfet_01v8 W={cp_rg_wr} L={cp_rg_lr} nf=1" \
    "XS vr 0 vr bn clks ringosc" "XL vr 0 vr bn clkl ringosc_lay" \
    ".control" "set numdgt=15" "tran 0.05n 1.6u" \
    "meas tran a1 when v(clks)=0.825 rise=1 td=1u" "meas tran a2 when v(clks)=0.825 rise=21 td=1u" \
    "meas tran b1 when v(clkl)=0.825 rise=1 td=1u" "meas tran b2 when v(clkl)=0.825 rise=21 td=1u" \
    "let fs = 20/(a2-a1)/1e6" "let fl = 20/(b2-b1)/1e6" \
    {*}[ngprint::lines RESULT f_sch_MHz fs] {*}[ngprint::lines RESULT f_lay_MHz fl] ".endc" ".end"]
set fh [open [file join $run ring.spice] w]; puts $fh [join $d \n]; close $fh
write_spiceinit $run
cd $run
if {[catch {exec -ignorestderr ngspice -b ring.spice 2>@1} out]} { puts $out; exit 1 }
puts $out
# RESULT f_sch_MHz fs = <v>, RESULT f_lay_MHz fl = <v> (flow/ngprint.tcl: finite, full precision, once)
if {[catch {ngprint::figures RESULT $out "log [file join $run ring.spice]"} R]} { puts "ERROR: $R"; exit 1 }
if {![dict exists $R f_sch_MHz] || ![dict exists $R f_lay_MHz] || [dict get $R f_lay_MHz] <= 0} {
    puts "ERROR: no clock from one of the rings"; exit 1
}
set fs [dict get $R f_sch_MHz]; set fl [dict get $R f_lay_MHz]
