#!/usr/bin/env tclsh
# Ring-oscillator calibration: the ringosc cell (starved ring + buffers) alone on an ideal clock
# rail with its bias gate bn held at the regulator's reference level (0.88 V, an ideal source), schematic (cells/cp4/ringosc.spice with cp4_sizes.spice) or extracted
# (build/pex/cp4/ringosc_pex.spice from `tclsh flow/pex.tcl cp4 ringosc`); clk into 20 fF.
# Not a CI bench: it gives the figures quoted in flow/size_pump.tcl (ring sizing).
#   tclsh benches/cp4_layout/ring_cal.tcl sch|pex <libsec tt|ss|ff|sf|fs> <vclk> <temp> ?<vbn 0.88>?
# Prints: RESULT <tag> <clk MHz> and the mean rail current (uA).  Runs in build/exp.
lassign $argv kind sec vc temp vbn
if {$vbn eq {}} { set vbn 0.88 }
set root [file normalize [file join [file dirname [info script]] .. ..]]
set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set dir [file join $root build exp]; file mkdir $dir
set tag ring_${kind}_${sec}_${vc}_${temp}
set d [list "* ringosc calibration" ".lib \"$lib\" $sec" ".include $root/cells/cp4/cp4_sizes.spice" ".include $root/cells/cp4/cp_logic.spice"]
if {$kind eq "sch"} { lappend d ".include $root/cells/cp4/ringosc.spice" } else { lappend d ".include $root/build/pex/cp4/ringosc_pex.spice" }
lappend d ".temp $temp" "V1 vdd 0 $vc" "VB bn 0 $vbn" "X1 vdd 0 vdd bn clk ringosc" "C1 clk 0 20f" ".tran 20p 1.0u" ".control" "run" \
    "meas tran t20 trig v(clk) val=[expr {$vc/2}] td=0.2u rise=1 targ v(clk) val=[expr {$vc/2}] td=0.2u rise=21" \
    "meas tran ia avg i(V1) from=0.3u to=1u" "let f = 20/t20/1e6" "let iu = -ia*1e6" "echo RESULT $tag $&f MHz $&iu uA" ".endc" ".end"
set fh [open [file join $dir $tag.spice] w]; puts $fh [join $d \n]; close $fh
file copy -force [file join [file dirname $lib] spinit] [file join $dir .spiceinit]
set fh [open [file join $dir .spiceinit] a]; puts $fh "set num_threads=1"; close $fh   ;# one OpenMP thread (flow/common.tcl write_spiceinit)
cd $dir
catch {exec ngspice -b $tag.spice 2>@1} o
foreach l [split $o \n] { if {[string match RESULT* $l]} { puts $l } }
