#!/usr/bin/env tclsh
# A sign-off counts for the design it ran on, and the open list is held against the committed
# sign-off reports (issue 36, cases 3, 4 and 5).  On a copy of this checkout's files (cells/,
# benches/, flow/, spec/, faults/, doc/, tests/cases/ under build/freshness/tree, inside this
# checkout so that git finds its commits), the real sign-off reports are made current: each names
# this checkout's commit and records the hash of its block's inputs in the copy now (the
# `| inputs |` line flow/signoff_report.tcl writes).  Then, each beside its control:
#   3  the amux netlist changed (XML1 W=1.5 L=0.5 -> W=0.42 L=4): `signoff amux` is not done,
#      naming cells/amux/amux.spice; the report as made: done;
#   4  isink_mc_mono's sign-off corner set grown from mcss to three corners: `signoff isink` is not
#      done, naming the row; as made: done;
#   5  the wlb_ripple line at fnsp_max_125 (OPEN in doc/signoff_wlboost.md) removed from the list:
#      `make open` in the copy names it (the report's OPEN cell without a line), with the full list
#      it does not; and with the wlboost report current, a line of a corner the report shows met
#      (wlb_err at tt_nom_27) is named ("remove the line"), with the report not current it is not.
# Closes with "N passed, N failed".
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join [file dirname [info script]] lib.tcl]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
foreach v {FLOW_SPEC_TABLES FLOW_OPEN_TABLE FLOW_ITEMS_TABLE FLOW_FROZEN_TABLE FLOW_BENCH_TABLES} { unset -nocomplain env($v) }
set dir [file join $::BUILD freshness]
set T [file join $dir tree]
file delete -force $dir
if {[catch {exec git -C $::ROOT ls-files --cached --others --exclude-standard -- cells benches flow spec faults doc tests/cases} files]} {
    check "the checkout's files (git ls-files)" 0 $files
    puts "$pass passed, $fail failed"; exit 1
}
foreach f [split $files \n] {
    if {$f eq "" || ![file isfile [file join $::ROOT $f]]} continue
    file mkdir [file dirname [file join $T $f]]
    file copy [file join $::ROOT $f] [file join $T $f]
}
set head [exec git -C $::ROOT rev-parse --short HEAD]
# a committed report made current in the copy: this commit, the block's inputs now (or HASH)
proc current {block {hash {}}} {
    set f [file join $::T doc signoff_$block.md]
    set t [slurp $f]
    if {![regexp -line {^\| commit \| `([0-9a-f]+)` \|$} $t -> c]} { error "doc/signoff_$block.md names no commit" }
    set t [string map [list "`$c`" "`$::head`"] $t]
    set t [regsub -line {^\| inputs \|.*\n} $t {}]
    inputs::forget
    if {$hash eq {}} { set hash [inputs::hash [inputs::block_manifest $::T $block [spec_rows $::T]]] }
    set t [regsub -line {^(\| commit \| `[0-9a-f]+` \|)$} $t "\\1\n| inputs | `$hash` (case) |"]
    spit $f $t
}
proc word {text} {
    inputs::forget
    if {[catch {verdict::done_when $text [spec_rows $::T] $::T} r]} { return [list error $r] }
    return $r
}

# ------------------------------------------------------------ case 3: the design changed since
current amux
lassign [word "signoff amux"] ok why
check "signoff amux, the report current (control): done" [expr {$ok eq "1"}] $why
set nf [file join $T cells amux amux.spice]
set nt [slurp $nf]
set xt [regsub -line {^(XML1 .*)W=1\.5 L=0\.5(.*)$} $nt {\1W=0.42 L=4\2}]
check "case 3: the amux netlist's XML1 is W=1.5 L=0.5 (the case can be made)" [expr {$xt ne $nt}] "no 'XML1 ... W=1.5 L=0.5' line in cells/amux/amux.spice"
spit $nf $xt
lassign [word "signoff amux"] ok why
check "case 3: XML1 changed to W=0.42 L=4 since the sign-off: signoff amux not done, naming cells/amux/amux.spice" \
    [expr {$ok eq "0" && [string match "*stale*cells/amux/amux.spice changed*" $why]}] "$ok: $why"
spit $nf $nt

# ------------------------------------------------------------ case 4: a grown corner set
current isink
lassign [word "signoff isink"] ok why
check "signoff isink, the report current (control): done" [expr {$ok eq "1"}] $why
set sf [file join $T spec tile.tsv]
set st [slurp $sf]
set gt [regsub -line {^(isink_mc_mono\s*\|.*\|\s*)mcss(\s*)$} $st {\1tt_mm_nom_27,ss_mm_nom_27,ff_mm_nom_27\2}]
check "case 4: isink_mc_mono's sign-off set is mcss (the case can be made)" [expr {$gt ne $st}] "no isink_mc_mono row ending in mcss in spec/tile.tsv"
spit $sf $gt
lassign [word "signoff isink"] ok why
check "case 4: isink_mc_mono's corner set grown since the sign-off: signoff isink not done, naming the row" \
    [expr {$ok eq "0" && [string match "*spec/tile.tsv:isink_mc_mono changed*" $why]}] "$ok: $why"
spit $sf $st

# ------------------------------------------------------------ case 5: the list against the reports
set ol [file join $T flow open_list.tcl]
set of [file join $T spec open.tsv]
set ot [slurp $of]
lassign [exec_rc tclsh $ol] c o
check "case 5 control: make open in the copy with the full list names no report cell" \
    [expr {![regexp -line {^ERROR: doc/signoff_\S+\.md: } $o]}] [join [regexp -all -inline -line {^ERROR: doc/signoff.*$} $o] \n]
set cut [regsub -line {^wlb_ripple\s*\|\s*fnsp_max_125\s*\|.*\n} $ot {}]
check "case 5: the list has a wlb_ripple line at fnsp_max_125 (the case can be made)" [expr {$cut ne $ot}] "no such line in spec/open.tsv"
spit $of $cut
lassign [exec_rc tclsh $ol] c o
check "case 5: the wlb_ripple line at fnsp_max_125 removed: make open fails, naming the report's OPEN cell" \
    [expr {$c != 0 && [regexp -line {^ERROR: doc/signoff_wlboost\.md: wlb_ripple @fnsp_max_125 is OPEN there \(not met\) and no line of open\.tsv lists it$} $o]}] "exit $c: [string range $o end-1500 end]"
spit $of $ot
# a corner the current report shows met, listed: named; the report not current: not
set extra "wlb_err | tt_nom_27 | 45 | abs 40 | a met corner listed (case) | tests/test_freshness.tcl | - | -\n"
spit $of "$ot$extra"
foreach {what hash want} [list "the report current" {} 1 "the report not current (its inputs another hash)" [string repeat 0 40] 0] {
    current wlboost $hash
    set bad [verdict::reports_hold [verdict::open_read $of] [spec_rows $T] $T]
    set hit [lsearch -all -inline -glob $bad "*wlb_err @tt_nom_27 is listed, but the current sign-off doc/signoff_wlboost.md on $head shows it met: remove the line*"]
    check "case 5: a met corner listed, $what: [expr {$want ? {named (remove the line)} : {not named}}]" [expr {($hit ne {}) == $want}] [join $bad "\n"]
}
spit $of $ot

puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
