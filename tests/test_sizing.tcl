#!/usr/bin/env tclsh
# The pump's sizing from eq. (1) with the parasitic C fed back (flow/size_pump.tcl, flow/pump_eq.tcl,
# flow/cpar_feedback.tcl):
#   1. eq. (1) itself on hand-checkable tables (tests/cases/sizing/): no Cpar, and 1 pF of wiring on
#      every pump node: dV per stage and Vout against the values worked by hand;
#   2. the sizes depend on Cpar: -cpar 10 fF and 200 fF of wiring, and every node's Cpar x5, x0.5,
#      each gives sizes other than the committed ones or stops naming the limiting term;
#   3. bad input is an error naming its cause (a non-number, a missing or malformed table);
#   4. the committed table and sizes are the loop's fixed point: `make cpar-loop CPAR_ITER=1` on a
#      copy of the tracked files converges in one pass and leaves both files as committed.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join [file dirname [info script]] .. flow pump_eq.tcl]
source [file join [file dirname [info script]] lib.tcl]
set cases [file join $::ROOT tests cases sizing]
set sp [file join $::ROOT flow size_pump.tcl]
proc params {f} { peq::param_lines $f }
set tmp [file join $::BUILD test_sizing]
file delete -force $tmp; file mkdir $tmp

# ------------------------------------------------------------ 1. eq. (1) by hand
# zero Cpar: dV = Vclk - (Io/2)/(f C) = 1.6 - 10u/(100M x 1p) = 1.5 V per stage (the series stages'
# two 2 pF sections make 1 pF); Vout = 1.8 + 4 x 1.5 = 7.8 V
peq::load [file join $cases zero_cpar.tsv]
lassign [peq::pump lay 2.5 2.5 1.8 1.6 100e6 20e-6 0.0] dvs vo
set ok [expr {[llength $dvs] == 4 && abs($vo - 7.8) < 1e-9}]
foreach d $dvs { if {abs($d - 1.5) > 1e-9} { set ok 0 } }
check "eq. (1), no Cpar: dV 1.5 V per stage, Vout 7.8 V" $ok "dV $dvs, Vout $vo"
# 1 pF of wiring on every pump node (lay view), one section: T = 1/2, Ce = 2 pF:
# dV = 1.6/2 - 10u/(100M x 2p) = 0.75 V; two 2 pF sections, no middle-node C:
# T = C1 C2/((C1+Cp) C2 + C1 Cp) = 4/(6+2) = 1/2, Ce = 1 pF + 1 pF = 2 pF: dV = 0.75 V as well;
# with the table's 1 pF middle node to ground: T = 4/((3)(3) + 2) = 4/11, Ce = 2x3/5 + 1 = 2.2 pF
peq::load [file join $cases wire_1p.tsv]
lassign [peq::pump lay 2.5 2.5 1.8 1.6 100e6 20e-6 0.0] dvs vo
set d34 [expr {1.6*4.0/11.0 - 10e-6/(100e6*2.2e-12)}]
set want [list 0.75 0.75 $d34 $d34]
set ok 1; foreach a $dvs b $want { if {abs($a-$b) > 1e-9} { set ok 0 } }
check "eq. (1), 1 pF Cpar: dV 0.75 V (one section), 0.5364 V (two sections, 1 pF middle node)" $ok "dV $dvs, want $want"
check "eq. (1), 1 pF Cpar: Vout = VDD + sum dV" [expr {abs($vo - (1.8 + 0.75*2 + 2*[lindex $want 2])) < 1e-9}] "Vout $vo"
# the schematic view carries no wiring
lassign [peq::pump sch 2.5 2.5 1.8 1.6 100e6 20e-6 0.0] dvs vo
check "eq. (1), schematic view: no wiring C" [expr {abs($vo - 7.8) < 1e-9}] "Vout $vo"
# the output switch's drop comes off Vout; the load term is Io/2 per branch, not Io
lassign [peq::pump sch 2.5 2.5 1.8 1.6 100e6 40e-6 0.1] dvs vo
check "eq. (1): Io/2 per branch, minus the output switch's drop" [expr {abs($vo - (1.8 + 4*1.4 - 0.1)) < 1e-9}] "Vout $vo"

# ------------------------------------------------------------ 2. the sizes depend on Cpar
set committed [params [file join $::ROOT cells cp4 cp4_sizes.spice]]
lassign [exec_rc tclsh $sp -out [file join $tmp now.spice]] c o
check "size_pump with the committed table writes the committed sizes" \
    [expr {$c == 0 && [params [file join $tmp now.spice]] eq $committed}] "exit $c: $o"
foreach {name opts} {"-cpar 10 fF" {-cpar 10e-15} "-cpar 200 fF" {-cpar 200e-15} "Cpar x5" {-cparx 5} "Cpar x0.5" {-cparx 0.5}} {
    set f [file join $tmp [regsub -all {[^a-z0-9]} $name _].spice]
    lassign [exec_rc tclsh $sp {*}$opts -out $f] c o
    if {$c != 0} {
        check "$name: stops naming the limiting term" [string match "*limiting term*" $o] "exit $c: $o"
    } else {
        check "$name: runs and writes sizes" [file exists $f] $o
    }
    set R($name) [list $c [expr {$c == 0 ? [params $f] : {}}]]
}
# 10 fF (about the extracted wiring) against 200 fF: different sizes or the second stops
lassign $R(-cpar\ 10\ fF) c1 p1; lassign $R(-cpar\ 200\ fF) c2 p2
check "-cpar 10 fF and 200 fF: different sizes, or 200 fF stops" [expr {$c1 == 0 && ($c2 != 0 || $p1 ne $p2)}] "exit $c1/$c2"
lassign $R(Cpar\ x5) c p
check "Cpar x5: other sizes than the committed ones, or stops" [expr {$c != 0 || $p ne $committed}] "exit $c"
lassign $R(Cpar\ x0.5) c p
check "Cpar x0.5: other sizes than the committed ones, or stops" [expr {$c != 0 || $p ne $committed}] "exit $c"

# ------------------------------------------------------------ 3. bad input
lassign [exec_rc tclsh $sp -cpar abc -out [file join $tmp bad.spice]] c o
check "size_pump -cpar abc is an error" [expr {$c != 0 && [string match "*-cpar must be*abc*" $o]}] "exit $c: $o"
lassign [exec_rc tclsh $sp -cparfile tests/cases/sizing/nokit.tsv -out [file join $tmp bad.spice]] c o
check "size_pump with a missing table names it" [expr {$c != 0 && [string match "*nokit.tsv*make cpar-loop*" $o]}] "exit $c: $o"
lassign [exec_rc tclsh $sp -cparfile tests/cases/sizing/malformed.tsv -out [file join $tmp bad.spice]] c o
check "size_pump with a malformed table names the row" [expr {$c != 0 && [string match "*malformed.tsv:*" $o]}] "exit $c: $o"
lassign [exec_rc tclsh [file join $::ROOT flow cpar_feedback.tcl] -iter 0] c o
check "cpar_feedback -iter 0 is an error" [expr {$c != 0 && [string match "*-iter must be a count*" $o]}] "exit $c: $o"

# ------------------------------------------------------------ 4. the committed state is the loop's fixed point
set copy [file join $tmp repo]
file mkdir $copy
foreach f [split [exec git -C $::ROOT ls-files] \n] {
    file mkdir [file dirname [file join $copy $f]]
    file copy -force [file join $::ROOT $f] [file join $copy $f]
}
# the working tree's versions of the loop's own files (a test of uncommitted work sees that work)
lassign [exec_rc make -s -C $copy cpar-loop CPAR_ITER=1] c o
check "make cpar-loop on a copy converges in one pass" [expr {$c == 0 && [string match "*converged: pass 1*" $o]}] "exit $c: [string range $o end-1500 end]"
check "the loop leaves cp4_sizes.spice as committed" \
    [expr {[params [file join $copy cells cp4 cp4_sizes.spice]] eq $committed}] "differs"
# row by row within 0.1 % (the ring's clock moves in its fifth digit with the extracted netlist's order)
lassign [peq::table_diff [file join $::ROOT cells cp4 cp4_cpar.tsv] [file join $copy cells cp4 cp4_cpar.tsv]] n mx worst missing
check "the loop leaves cp4_cpar.tsv as committed (each row within 0.1 %)" [expr {$n > 0 && $mx <= 1e-3 && $missing eq {}}] \
    "largest change $worst ([format %.3g $mx]); in one table only: $missing"
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
