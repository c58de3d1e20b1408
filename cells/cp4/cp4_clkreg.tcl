# Layout generator of the clock-rail regulator cp4_clkreg (sourced by cells/cp4/cp4.tcl).
# The subckt (cells/cp4/clkreg.spice, sizes cp_rg_* of cp4_sizes.spice) is drawn as three part
# cells side by side, bottoms at y=0, composed into cp4_clkreg (LVS compares the composite):
#   rg_mos : every MOS device but the vclk decap, netlist-driven (cp::logic_cell; m=N drawn as N)
#   rg_res : the res_xhigh_po_0p35 resistors (cp::res_cell below): each resistor of length L is a
#            zig-zag series string of ceil(L/cp::rseg) equal units (netgen adds series lengths)
#   rg_cap : the vclk decap (nfet gate caps, W x L, m of them) as a grid (cp::capgrid below)
# Nets shared by the parts run on m4 lanes above the parts (m3 risers of the parts, via3).
set ::cp::rseg 20.0

# cp::res_cell <cell> <subckt>: the resistors of the subckt in one row, one string per resistor.
# Every terminal pad goes by an m1 stub to its net's m2 track (top or bottom channel, one track
# per net and side); every net has an m3 column left of the row that crosses its tracks (via2)
# and rises to the cell top (the cell's ports).  Body: p-tap strip under the bottom channel (vss).
proc cp::res_cell {cell subckt} {
    set flat [spice::flatten $subckt]
    set res {}
    foreach l [lrange [split $flat \n] 1 end] {
        if {![regexp {^X(\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__res_xhigh_po_0p35) (.*)$} $l -> nm a b sub model pars]} continue
        if {$sub ne "vss"} { error "$subckt: $nm body $sub, the layout puts it on the p-sub (vss)" }
        set len 0
        foreach kv $pars { lassign [split $kv =] k v; if {$k eq "l"} { set len $v } }
        lappend res [list $nm $a $b $len]
    }
    ml::newcell $cell
    set pitch 2.0
    set x 0.0
    set i 0
    set term {}      ;# list {net side pad}
    set jumps {}     ;# list {padA padB}
    foreach r $res {
        lassign $r nm a b len
        set k [expr {max(1, int(ceil($len / $::cp::rseg - 1e-9)))}]
        # unit length on the 0.005 grid such that k units add to L exactly
        set ul [expr {$len / double($k)}]
        if {abs(round($ul * 200.0) - $ul * 200.0) > 1e-6} { error "$subckt: $nm L=$len not divisible into $k units on the grid" }
        set prev {}
        for {set j 0} {$j < $k} {incr j} {
            set d [ml::dev R[incr i] sky130_fd_pr__res_xhigh_po_0p35 $x 0 l $ul nx 1 snake 0 guard 0]
            set pads [lsort -real -index 1 [dict get $d m1]]
            if {[llength $pads] != 2} { error "$cell: unit of $nm has [llength $pads] m1 pads" }
            lassign $pads pb pt
            # unit j: the string enters at the bottom for even j, at the top for odd j
            if {$j % 2 == 0} { set pin $pb; set pout $pt; set sin B; set sout T } else { set pin $pt; set pout $pb; set sin T; set sout B }
            if {$j == 0} { lappend term [list $a $sin $pin] } else { lappend jumps [list $prev $pin] }
            if {$j == $k - 1} { lappend term [list $b $sout $pout] }
            set prev $pout
            set x [ml::g [expr {$x + $pitch}]]
        }
    }
    set xend $x
    foreach jp $jumps {
        lassign $jp p q
        lassign $p a b c e; lassign $q a2 b2 c2 e2
        ml::paint metal1 $a [expr {max($b,$b2)}] $c2 [expr {min($e,$e2)}]
    }
    set ytp -1e9; set ybp 1e9
    foreach t $term { lassign [lindex $t 2] a b c e; set ytp [expr {max($ytp,$e)}]; set ybp [expr {min($ybp,$b)}] }
    foreach jp $jumps { foreach p $jp { lassign $p a b c e; set ytp [expr {max($ytp,$e)}]; set ybp [expr {min($ybp,$b)}] } }
    # nets (ports of the cell: every net of the resistors, in first-use order; vss first)
    set nets {vss}
    foreach t $term { if {[lindex $t 0] ni $nets} { lappend nets [lindex $t 0] } }
    set tp 0.8
    set ytr [dict create]; set nT 0; set nB 0
    foreach n $nets {
        foreach s {T B} {
            foreach t $term {
                if {[lindex $t 0] eq $n && [lindex $t 1] eq $s && ![dict exists $ytr $s,$n]} {
                    if {$s eq "T"} { dict set ytr T,$n [expr {$ytp + 1.0 + $nT * $tp}]; incr nT } else { dict set ytr B,$n [expr {$ybp - 1.0 - $nB * $tp}]; incr nB }
                }
            }
        }
    }
    set yTap [expr {$ybp - 1.0 - $nB * $tp - 0.4}]
    set ytop [expr {$ytp + 1.0 + $nT * $tp + 0.5}]
    # m3 columns left of the row
    set cols [dict create]
    set xc -2.0
    foreach n $nets { dict set cols $n $xc; set xc [expr {$xc - 0.8}] }
    set span [dict create]
    foreach t $term {
        lassign $t n s pad
        lassign $pad a b c e
        set xm [expr {($a + $c) / 2.0}]
        set y [dict get $ytr $s,$n]
        if {$s eq "T"} { ml::paint metal1 [expr {$xm-0.13}] $e [expr {$xm+0.13}] $y } else { ml::paint metal1 [expr {$xm-0.13}] $y [expr {$xm+0.13}] $b }
        ml::via1 $xm $y
        if {[dict exists $span $s,$n]} { dict set span $s,$n [expr {max([dict get $span $s,$n], $xm)}] } else { dict set span $s,$n $xm }
    }
    dict for {key xmax} $span {
        lassign [split $key ,] s n
        set y [dict get $ytr $key]
        set xk [dict get $cols $n]
        ml::wire metal2 0.3 $xk $y $xmax $y
        ml::via2 $xk $y
    }
    # p-tap strip (vss body) under the bottom channel, from the vss column to the row end
    set xv [dict get $cols vss]
    ml::tapstrip psub $xv $yTap [expr {$xend - 1.0}] $yTap
    ml::tapmetal $xv $yTap [expr {$xend - 1.0}] $yTap
    ml::stack $xv $yTap 1 3
    set pn 0
    foreach n $nets {
        set xk [dict get $cols $n]
        set ys {}
        foreach s {T B} { if {[dict exists $ytr $s,$n]} { lappend ys [dict get $ytr $s,$n] } }
        if {$n eq "vss"} { lappend ys $yTap }
        ml::wire metal3 0.3 $xk [tcl::mathfunc::min {*}$ys] $xk $ytop
        ml::label $n metal3 [expr {$xk-0.15}] [expr {$ytop-0.6}] [expr {$xk+0.15}] $ytop [incr pn]
    }
    dict set ::cp::parts $cell [dict create risers $cols ytop $ytop]
    lappend ::CELLS $cell
}

# cp::capgrid <cell> <subckt> <inst>: the MOS capacitor <inst> of the subckt (nfet, drain = source =
# bulk = vss, gate = the cap net, w l m) as a grid of m single devices, ncol per row.  Per row: the
# gate pads (top) joined by an m1 bar, source/drain strips down to an m1 vss rail over a p-tap strip.
# Rows' vss rails join on an m1 spine at the left, gate bars on an m2 spine at the right; both
# spines end in m3 columns (ports vss and the gate net) at the cell top.
proc cp::capgrid {cell subckt inst} {
    set flat [spice::flatten $subckt]
    set found 0
    foreach l [lrange [split $flat \n] 1 end] {
        if {![regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__nfet_01v8) (.*)$} $l -> nm d g s b model pars]} continue
        if {$nm ne $inst} continue
        if {$d ne "vss" || $s ne "vss" || $b ne "vss"} { error "$subckt: $inst is not a gate cap to vss" }
        set w 0; set len 0; set m 1
        foreach kv $pars { lassign [split $kv =] k v; if {$k eq "w"} { set w $v }; if {$k eq "l"} { set len $v }; if {$k eq "m"} { set m [expr {int(round($v))}] } }
        set net $g; set found 1
    }
    if {!$found} { error "$subckt: no device $inst" }
    ml::newcell $cell
    set ncol [expr {int(ceil(sqrt($m)))}]
    set nrow [expr {int(ceil($m / double($ncol)))}]
    set y 0.0
    set xr -1e9
    set rows {}
    set n 0
    for {set r 0} {$r < $nrow} {incr r} {
        set x 0.0
        set pads {}; set sds {}
        set ybot 1e9; set ytp -1e9
        for {set c 0} {$c < $ncol && $n < $m} {incr c} {
            incr n
            set dv [cp::fetdev C$n sky130_fd_pr__nfet_01v8 $x $y $w $len top]
            lassign [dict get $dv bbox] a b cc e
            set ybot [expr {min($ybot,$b)}]; set ytp [expr {max($ytp,$e)}]
            lappend pads [dict get $dv gate_top]
            foreach sd [dict get $dv sd] { lappend sds $sd }
            set x [expr {$cc + 0.6}]
        }
        set xr [expr {max($xr, $x)}]
        # gate bar over the pads (pad height), sd strips down to the vss rail
        lassign [lindex $pads 0] a b c e
        set yg [expr {($b + $e) / 2.0}]
        set yv [expr {$ybot - 0.6}]
        foreach sd $sds { lassign $sd a b c e; ml::paint metal1 $a $yv $c $b }
        lappend rows [list $yv $yg [lindex [lindex $pads 0] 1] [lindex [lindex $pads 0] 3]]
        set y [expr {$ytp + 2.0 - ($ybot - $y)}]
    }
    set xl -1.0
    set xg [expr {$xr + 0.6}]
    foreach rw $rows {
        lassign $rw yv yg gb gt
        ml::tapstrip psub $xl $yv [expr {$xr - 1.0}] $yv
        ml::tapmetal $xl $yv [expr {$xr - 1.0}] $yv
        ml::paint metal1 0.0 $gb $xg $gt
        ml::via1 $xg $yg
    }
    set yv0 [lindex [lindex $rows 0] 0]; set yvN [lindex [lindex $rows end] 0]
    set yg0 [lindex [lindex $rows 0] 1]; set ygN [lindex [lindex $rows end] 1]
    set ytop [expr {$ygN + 2.0}]
    ml::wire metal1 0.5 $xl $yv0 $xl $yvN
    ml::wire metal2 0.5 $xg $yg0 $xg $ygN
    ml::stack $xl $yvN 1 3
    ml::via2 $xg $ygN
    ml::wire metal3 0.3 $xl $yvN $xl $ytop
    ml::wire metal3 0.3 $xg $ygN $xg $ytop
    ml::label vss metal3 [expr {$xl-0.15}] [expr {$ytop-0.6}] [expr {$xl+0.15}] $ytop 1
    ml::label $net metal3 [expr {$xg-0.15}] [expr {$ytop-0.6}] [expr {$xg+0.15}] $ytop 2
    dict set ::cp::parts $cell [dict create risers [dict create vss $xl $net $xg] ytop $ytop]
    lappend ::CELLS $cell
}

# cp::make_clkreg: the three parts in a row and their nets on m4 lanes; ports vdd vss (m1 rails of
# rg_mos, as the logic cells) en vclk vr (m3 risers up to the cell top; vr biases the ring).  ::cp::logic gets an entry
# for cp::make_top (same keys as the logic cells).
proc cp::make_clkreg {} {
    set sub cp4_clkreg
    cp::logic_cell rg_mos $sub -drop {xcdec} -ports {vdd vss vr vref fb vclk}
    cp::res_cell rg_res $sub
    cp::capgrid rg_cap $sub xcdec
    set im [dict get $::cp::logic rg_mos]
    # the nfet-row vss rail of rg_mos as an m3 riser: m1 left of the rail end, stack to m3
    set xs [expr {[dict get $im xl] - 1.5}]
    set bm [ml::bbox rg_mos]; set br [ml::bbox rg_res]; set bc [ml::bbox rg_cap]
    ml::newcell $sub
    ml::place rg_mos XM 0.0 0.0
    set xr [ml::g [expr {[lindex $bm 2] + 4.0 - [lindex $br 0]}]]
    ml::place rg_res XR $xr 0.0
    set xc [ml::g [expr {$xr + [lindex $br 2] + 4.0 - [lindex $bc 0]}]]
    ml::place rg_cap XC $xc 0.0
    set yvs [dict get $im yvss]
    ml::wire metal1 0.33 $xs $yvs [expr {[dict get $im xl] + 0.3}] $yvs
    ml::stack $xs $yvs 1 3
    # riser tops (absolute) per net and part
    set pts [dict create]
    dict for {n rx} [dict get $im risers] { dict lappend pts $n [list $rx [dict get $im ytop]] }
    dict lappend pts vss [list $xs $yvs]
    foreach p {rg_res rg_cap} x0 [list $xr $xc] {
        set ip [dict get $::cp::parts $p]
        dict for {n rx} [dict get $ip risers] { dict lappend pts $n [list [expr {$x0 + $rx}] [dict get $ip ytop]] }
    }
    set ymax [tcl::mathfunc::max [lindex $bm 3] [lindex $br 3] [lindex $bc 3]]
    set yl [expr {$ymax + 1.5}]
    foreach n [lsort [dict keys $pts]] {
        set ps [dict get $pts $n]
        if {[llength $ps] < 2} continue
        set xs_ {}
        foreach pt $ps {
            lassign $pt x y
            ml::wire metal3 0.3 $x $y $x $yl
            ml::via3 $x $yl
            lappend xs_ $x
        }
        ml::wire metal4 0.5 [tcl::mathfunc::min {*}$xs_] $yl [tcl::mathfunc::max {*}$xs_] $yl
        set yl [expr {$yl + 1.5}]
    }
    # ports: en (rg_res column), vclk and vr (rg_mos risers) up to the top; vdd, vss on the rg_mos rails
    set ycell [expr {$yl + 0.5}]
    set risers [dict create]
    set pn 2
    foreach n {en vclk vr} p {rg_res rg_mos rg_mos} x0 [list $xr 0.0 0.0] {
        set ip [expr {$p eq "rg_mos" ? $im : [dict get $::cp::parts $p]}]
        set rx [expr {$x0 + [dict get [dict get $ip risers] $n]}]
        ml::wire metal3 0.3 $rx [dict get $ip ytop] $rx $ycell
        ml::label $n metal3 [expr {$rx-0.15}] [expr {$ycell-0.6}] [expr {$rx+0.15}] $ycell [incr pn]
        dict set risers $n $rx
    }
    set xv [expr {[dict get $im xp0] - 0.3}]; set yv [dict get $im yvdd]
    ml::label vdd metal1 $xv [expr {$yv-0.165}] [expr {$xv+0.3}] [expr {$yv+0.165}] 1
    set xl [dict get $im xl]
    ml::label vss metal1 $xl [expr {$yvs-0.165}] [expr {$xl+0.3}] [expr {$yvs+0.165}] 2
    dict set ::cp::logic $sub [dict create xp0 [dict get $im xp0] risers $risers ytop $ycell \
        yvdd $yv yvss $yvs xl $xl xr [expr {$xc + [lindex $bc 2]}] ports {vdd vss en vclk vr}]
    lappend ::CELLS $sub
}
