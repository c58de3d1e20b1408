#!/usr/bin/env tclsh
# The pump's sizing from eq. (1) with the parasitic C fed back (flow/size_pump.tcl, flow/pump_eq.tcl,
# flow/cpar_feedback.tcl):
#   1. eq. (1) itself on hand-checkable tables (tests/cases/sizing/): no Cpar, and 1 pF of wiring on
#      every pump node: dV per stage and Vout against the values worked by hand;
#   2. the sizes depend on Cpar: -cpar 10 fF and 200 fF of wiring, and every node's Cpar x5, x0.5,
#      each gives sizes other than the committed ones or stops naming the limiting term;
#   3. bad input is an error naming its cause (a non-number, a missing or malformed table);
#   4. worst means worst: every largest value of the sizing and its tables on unequal items in both
#      orders (the larger branch of a pump node, the worst stage's gate stress, the largest row
#      change of two tables and the row named, the largest wiring C, the larger phase net of the
#      clock driver's load, the stage needing the most MIM sections);
#   5. the committed table and sizes are the loop's fixed point: `make cpar-loop CPAR_ITER=1` on a
#      copy of the tracked files converges in one pass and leaves both files as committed; the
#      table check (cpar_feedback.tcl -check, bench cp4_cpar_check) there: one row changed just
#      past / just inside the limit of cp4_cpar_table, and the largest extracted wiring C.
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

# ------------------------------------------------------------ 4. worst means worst
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
# a copy of a case table with rows changed: CH maps "kind | name" to its new value (fF)
proc table_with {src dst ch} {
    set t [slurp $src]
    dict for {k v} $ch {
        set n [regsub -line "^([string map {| \\|} $k]) \\| \[^|\]+ \\|" $t "\\1 | $v |" t]
        if {$n != 1} { error "table_with: row '$k' in $src: $n" }
    }
    spit $dst $t
    return $dst
}
set w1p [file join $cases wire_1p.tsv]
# the larger branch of a pump node, of its fringe and of a middle node (peq::tabmax): on the first
# (xa) or on the second (xb) row
foreach {kind a b pat} {pump S1/xa S1/xb S1/x? fringe S2/xa S2/xb S2/x? mid S3/ma S3/mb S3/m?} {
    foreach {big small} [list $a $b $b $a] {
        peq::load [table_with $w1p [file join $tmp tabmax.tsv] [dict create "$kind | $big" 2500 "$kind | $small" 700]]
        set m [peq::tabmax $kind $pat]
        check "peq::tabmax $kind $pat: 2500 fF on $big, 700 fF on $small: the larger" [expr {abs($m - 2.5e-12) < 1e-24}] "$m"
        if {$kind eq "pump"} {
            set cp [peq::cpar lay 1 2.5 2.5]
            check "peq::cpar lay, stage 1: the larger branch's wiring (2500 fF on $big)" [expr {abs($cp - 2.5e-12) < 1e-24}] "$cp"
        }
    }
}
# the switch gate stress of the worst stage (peq::gstress): the one stage without wiring (T = 1,
# Ce = 1 pF: 1.6 V + (20 uA/2)/(100 MHz x 1 pF) = 1.7 V) first, in the middle, last; the other
# stages carry 1 pF (wire_1p.tsv) and stay lower
foreach {pl k rows} {first 1 {"pump | S1/xa" "pump | S1/xb"} middle 2 {"pump | S2/xa" "pump | S2/xb"}
                     last 4 {"pump | S4/xa" "pump | S4/xb" "mid | S4/ma" "mid | S4/mb"}} {
    set ch [dict create]; foreach r $rows { dict set ch $r 0 }
    peq::load [table_with $w1p [file join $tmp gstress.tsv] $ch]
    set g [peq::gstress lay 2.5 2.5 1.6 100e6 20e-6]
    check "peq::gstress: the worst stage ($pl, stage $k) gives 1.7 V" [expr {abs($g - 1.7) < 1e-9}] "$g"
}
# the largest row change of two tables (peq::table_diff) and the row it names: first or last of the
# rows; one row just past / just inside cp4_cpar_table's limit among rows changed by 0.1 %
set SPEC [spec_rows]
set crow [dict get $SPEC cp4_cpar_table]
check "spec row cp4_cpar_table judges cpar_maxdev with a max limit" [expr {[dict get $crow measure] eq "cpar_maxdev" && [dict get $crow check] eq "max"}] "$crow"
set clim [dict get $crow limit]
foreach {side want what} {1 0 "just past" -1 1 "just inside"} {
    set d [expr {$clim + $side*1e-6}]
    # (table_diff walks the rows sorted by kind and name: dev ... first, ring_f ... last)
    foreach {pl hot} {first "dev | lay_c0_ff" middle "phase | phi1" last "ring_f | wc"} {
        # the same table with every 1000 fF pump row 0.1 % larger, and one row (value 1000, or set to 1000) past
        set ch [dict create]
        foreach r {"pump | S1/xb" "pump | S2/xa" "pump | S3/xb" "pump | S4/xb"} { dict set ch $r 1001 }
        set a [table_with $w1p [file join $tmp diff_a.tsv] [dict create $hot 1000]]
        dict set ch $hot [format %.12g [expr {1000*(1 + $d)}]]
        set b [table_with $w1p [file join $tmp diff_b.tsv] $ch]
        lassign [peq::table_diff $a $b] n mx worst missing
        lassign [verdict::judge max $clim [format %.9g $mx]] ok
        check "peq::table_diff: the $pl row ($hot) changed by $d among rows changed by 0.001: the largest, named, $what" \
            [expr {abs($mx - $d) < 1e-12 && [string match "$hot: *" $worst] && $missing eq {} && $ok == $want}] "maxdev $mx, worst '$worst', missing $missing"
    }
}
# the largest and mean pump-node wiring C (peq::kind_max_mean, cpar_feedback.tcl -check): first,
# middle, last of the pump rows
set prow {"pump | S1/xa" "pump | S2/xb" "pump | S4/xb"}
foreach {pl hot} [list first [lindex $prow 0] middle [lindex $prow 1] last [lindex $prow 2]] {
    set ch [dict create]; foreach r $prow { dict set ch $r 1000 }
    dict set ch $hot 1800
    lassign [peq::kind_max_mean [table_with $w1p [file join $tmp wire.tsv] $ch] pump] mx mean
    check "peq::kind_max_mean pump: 1800 fF on the $pl row ($hot), 1000 on the others: the largest and the mean" \
        [expr {abs($mx - 1800) < 1e-9 && abs($mean - 1100) < 1e-9}] "max $mx mean $mean"
}
set nopump [file join $tmp nopump.tsv]
spit $nopump [regsub -all -line {^pump \|.*\n} [slurp $w1p] {}]
check "peq::kind_max_mean: a table without pump rows is an error" [expr {[catch {peq::kind_max_mean $nopump pump} e] && [string match "*has no 'pump' rows*" $e]}] "$e"
# the clock driver's load takes the larger phase net: 2000 fF on phi1 or on phi2 gives the same
# load, (2000 - the larger committed phase) fF above the committed one
set ctab [file join $::ROOT cells cp4 cp4_cpar.tsv]
proc drvload {tab} {
    lassign [exec_rc tclsh $::sp -cparfile $tab -out [file join $::tmp drv.spice]] c o
    if {$c != 0 || ![regexp -line {^driver: load (\S+) pF} $o -> l]} { return "exit $c: $o" }
    return $l
}
set l0 [drvload $ctab]
peq::load $ctab
set pmax [expr {max([peq::tab phase phi1], [peq::tab phase phi2])*1e15}]
foreach ph {phi1 phi2} {
    set l [drvload [table_with $ctab [file join $tmp phase_$ph.tsv] [dict create "phase | $ph" 2000]]]
    check "size_pump: 2000 fF on phase $ph: the driver's load grows by 2000 fF - the larger phase net ($pmax fF)" \
        [expr {[is_number $l] && [is_number $l0] && abs($l - $l0 - (2000 - $pmax)/1000.0) < 0.011}] "load $l pF, committed $l0 pF"
}
# the stage needing the most MIM sections (the last: k x 1.1 VDD): at VDD 3 V stage 4 needs 3
lassign [exec_rc tclsh $sp -vdd 3 -out [file join $tmp vdd3.spice]] c o
check "size_pump -vdd 3: the stage needing the most sections (3) stops it" [expr {$c != 0 && [string match "*a stage needs 3 series sections*" $o]}] "exit $c: $o"

# ------------------------------------------------------------ 5. the committed state is the loop's fixed point
set copy [file join $tmp repo]
file mkdir $copy
# the tracked files (git), or, in a copy made without git (tests/mutants.tcl's), every file but build/
if {![catch {exec git -C $::ROOT rev-parse --show-toplevel} top] && [file normalize $top] eq $::ROOT} {
    set files [split [exec git -C $::ROOT ls-files] \n]
} else {
    set files {}
    set dirs [list $::ROOT]
    while {[llength $dirs]} {
        set dirs [lassign $dirs d]
        foreach p [glob -nocomplain -directory $d *] {
            if {[file isdirectory $p]} { if {$p ne $::BUILD} { lappend dirs $p } } else { lappend files [string range $p [string length $::ROOT/] end] }
        }
    }
}
foreach f $files {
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
# the table check (bench cp4_cpar_check) on the copy's extraction: its table unchanged, then one row
# just past and just inside cp4_cpar_table's limit
set ctab [file join $copy cells cp4 cp4_cpar.tsv]
set cnew [file join $copy build cpar_check.tsv]
set korig [slurp $ctab]
set kfile [file join $tmp copy_cpar.tsv]
spit $kfile $korig
proc cpar_check {} {
    lassign [exec_rc tclsh [file join $::copy flow cpar_feedback.tcl] -check 1] c o
    set r [dict create exit $c out $o]
    foreach {- k v} [regexp -all -inline -line {^RESULT (\S+) (\S+)$} $o] { dict set r $k $v }
    return $r
}
set r [cpar_check]
set ok [expr {[dict get $r exit] == 0 && [dict exists $r cpar_maxdev] && [dict get $r cpar_maxdev] < 1e-6 && [dict exists $r cpar_wire_max_ff]}]
check "cpar_feedback -check on the loop's own extraction: no row changed" $ok [dict get $r out]
if {$ok} {
    set w [lmap row [read_table $cnew] { expr {[dict get $row kind] eq "pump" ? [dict get $row value_ff] : [continue]} }]
    check "cpar_feedback -check: the largest wiring C of the pump nodes ([format %.2f [tcl::mathfunc::max {*}$w]] fF, the least [tcl::mathfunc::min {*}$w])" \
        [expr {[dict get $r cpar_wire_max_ff] eq [format %.2f [tcl::mathfunc::max {*}$w]] && [tcl::mathfunc::max {*}$w] > [tcl::mathfunc::min {*}$w]}] [dict get $r out]
    set new [dict create]
    foreach row [read_table $cnew] { dict set new "[dict get $row kind] | [dict get $row name]" [dict get $row value_ff] }
    foreach {side want what} {1 0 "just past" -1 1 "just inside"} {
        set d [expr {$clim + $side*1e-6}]
        set v [dict get $new "pump | S2/xa"]
        table_with $kfile $ctab [dict create "pump | S2/xa" [format %.12g [expr {$v/(1 + $d)}]]]
        set r [cpar_check]
        set got [expr {[dict exists $r cpar_maxdev] ? [dict get $r cpar_maxdev] : {}}]
        lassign [verdict::judge max $clim $got] vok
        check "cpar_feedback -check: the committed pump S2/xa row $d below the extraction's, $what cp4_cpar_table" \
            [expr {[dict get $r exit] == 0 && [is_number $got] && abs($got - $d) < 1e-9 && $vok == $want && [string first "pump | S2/xa:" [dict get $r out]] >= 0}] [dict get $r out]
    }
}
spit $ctab $korig
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
