# Magic Tcl generator of the wordline boost wlboost.  Run by flow/layout.tcl:
#   tclsh flow/layout.tcl wlboost
# Every device comes from the kit generators (magic::gencell sky130::...).  The layout cells are
# the subcircuits of cells/wlboost/wlboost.spice (LVS compares cell by cell):
#   wlb_pump : cp4's pump stage generator (cells/cp4/cp4_stage.tcl) run with the wlb_* sizes (the
#              start-up stage); wlb_pumpr the same with the regulating stage's flying caps
#   wlb_hv   : vboost-domain devices, netlist-driven (cp::logic_cell of cells/cp4/cp4_logic.tcl)
#   wlb_lv   : vdd-domain devices, netlist-driven (cp::logic_cell)
#   wlb_res  : every res_xhigh_po unit, one row, routed from the netlist (wl::res_cell below)
#   wlboost  : the top cell: the four cells in one row, the output MIM column, routing (wl::make_top)
namespace eval cp {
    variable sw {}
    variable stage {}
    variable logic {}
}
namespace eval wl {}
set ::cp::dir [file join $::ROOT cells cp4]
set ::wl::dir [file join $::ROOT cells wlboost]
spice::read_deck [file join $::ROOT benches wlboost lvs_ref.spice]
set ::P [spice::params]
# the pump stage generator reads cp_* sizes: give it the wordline-boost instance's overrides
foreach {cpn wln} {cp_wn wlb_pwn cp_ln wlb_pln cp_wp wlb_pwp cp_lp wlb_plp cp_cw wlb_pcw cp_cl wlb_pcl cp_cm wlb_pcm} {
    if {![dict exists $::P $wln]} { error "size parameter $wln missing in cells/wlboost/wlboost.spice" }
    dict set ::P $cpn [dict get $::P $wln]
}
proc cp::p {name} {
    if {![dict exists $::P $name]} { error "size parameter $name missing" }
    return [dict get $::P $name]
}
source [file join $::cp::dir cp4_stage.tcl]
source [file join $::cp::dir cp4_logic.tcl]
# cp::fetdev (cp4_stage.tcl) reports the middle 1 um of a long gate pad, which the long gates
# here (L 2..12 um) need for met1.3b.

# ---------------------------------------------------------------------------------------------
# wl::res_cell <cell> <subckt>: every leaf of the subckt must be a res_xhigh_po_0p35 (body vss).
# The units stand in one row in netlist order (a series string is a run of neighbours); each
# unit's two terminals are its top and bottom m1 pads.  The terminal that continues the net of
# the previous unit's same side goes to that side, so a string zig-zags and every inner node is
# one short track.  Each net gets m2 track(s) in the channel above and/or below the row (tracks
# shared by left-edge packing); a net on both sides gets an m3 riser across the row.  Ports are
# labelled on their m2 track; vss is also the p-tap strip under the bottom channel.
set ::wl::rpitch 2.0
proc wl::res_cell {cell subckt} {
    set flat [spice::flatten $subckt]
    set lines [split $flat \n]
    set ports [lrange [lindex $lines 0] 2 end]
    set units {}
    foreach l [lrange $lines 1 end] {
        if {![regexp {^X(\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+) (.*)$} $l -> nm a b sub model pars]} continue
        if {$model ne "sky130_fd_pr__res_xhigh_po_0p35"} { error "$subckt: $nm is $model, wl::res_cell draws res_xhigh_po_0p35 only" }
        if {$sub ne "vss"} { error "$subckt: $nm body $sub, the layout puts it on the p-sub (vss)" }
        set len 0
        foreach kv $pars { lassign [split $kv =] k v; if {$k eq "l"} { set len $v } }
        lappend units [list $nm $a $b $len]
    }
    ml::newcell $cell
    # ---- place and orient ----
    set pins [dict create]     ;# side,net -> list of x
    set last [dict create T {} B {}]
    set x 0.0
    set i 0
    set rows {}
    foreach u $units {
        lassign $u nm a b len
        set d [ml::dev R[incr i] sky130_fd_pr__res_xhigh_po_0p35 $x 0 l $len nx 1 snake 0 guard 0]
        # top/bottom pads: the m1 components by y
        set pads [lsort -real -index 1 [dict get $d m1]]
        if {[llength $pads] != 2} { error "$cell: unit $nm has [llength $pads] m1 pads" }
        lassign $pads pb pt
        # orientation: vss always at the bottom (tap strip); else continue a net of the last unit
        if {$a eq "vss" || $b eq [dict get $last T] || $a eq [dict get $last B]} { lassign [list $b $a] top bot } else { lassign [list $a $b] top bot }
        if {$top eq "vss"} { lassign [list $bot $top] top bot }
        dict set last T $top; dict set last B $bot
        lappend rows [list $top $pt $bot $pb]
        set xc [ml::cx $pt]
        dict lappend pins T,$top $xc
        dict lappend pins B,$bot $xc
        lassign [dict get $d bbox] bx1 by1 bx2 by2
        set x [ml::g [expr {$x + $::wl::rpitch}]]
    }
    set xend $x
    # row extent (from the last device)
    set ytopPad -1e9; set ybotPad 1e9
    foreach r $rows { lassign $r t pt b pb; set ytopPad [expr {max($ytopPad,[lindex $pt 3])}]; set ybotPad [expr {min($ybotPad,[lindex $pb 1])}] }
    # ---- nets on both sides need a riser; choose its column (gap between units) ----
    set nets [lsort -unique [concat {*}[lmap k [dict keys $pins] {lindex [split $k ,] 1}]]]
    set risers [dict create]
    set used {}
    foreach n $nets {
        if {![dict exists $pins T,$n] || ![dict exists $pins B,$n]} continue
        set xs [concat [dict get $pins T,$n] [dict get $pins B,$n]]
        set xm [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        set best {}; set bd 1e9
        for {set k 0} {$k < [llength $units]} {incr k} {
            set xc [expr {[ml::cx [lindex [lindex $rows $k] 1]] + $::wl::rpitch / 2.0}]
            if {$xc in $used} continue
            if {abs($xc - $xm) < $bd} { set bd [expr {abs($xc - $xm)}]; set best $xc }
        }
        lappend used $best
        dict set risers $n $best
    }
    # ---- tracks: left-edge packing per side ----
    set ytr [dict create]
    foreach side {T B} {
        set iv {}
        foreach n $nets {
            if {![dict exists $pins $side,$n]} continue
            set xs [dict get $pins $side,$n]
            if {[dict exists $risers $n]} { lappend xs [dict get $risers $n] }
            if {$n in $ports} { lappend xs -1.0 }   ;# ports reach the cell's left edge
            lappend iv [list $n [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set iv [lsort -real -index 1 $iv]
        set tracks {}   ;# list of right ends
        foreach v $iv {
            lassign $v n a b
            set k 0; set placed 0
            foreach r $tracks { if {$r + 1.2 < $a} { set placed 1; break }; incr k }
            if {$placed} { lset tracks $k $b } else { lappend tracks $b }
            dict set ytr $side,$n [list $k $a $b]
        }
        set ntr($side) [llength $tracks]
    }
    set tpitch 0.8
    proc ::wl::ty {side k} {
        upvar ytopPad yt ybotPad yb tpitch p
        if {$side eq "T"} { return [expr {$yt + 1.0 + $k * $p}] }
        return [expr {$yb - 1.0 - $k * $p}]
    }
    # ---- stubs (m1 from pad to track) ----
    foreach r $rows {
        lassign $r top pt bot pb
        foreach side {T B} n [list $top $bot] pad [list $pt $pb] {
            lassign $pad a b c d
            set xc [expr {($a+$c)/2.0}]
            lassign [dict get $ytr $side,$n] k
            set y [wl::ty $side $k]
            if {$side eq "T"} { ml::paint metal1 [expr {$xc-0.13}] $d [expr {$xc+0.13}] $y } else { ml::paint metal1 [expr {$xc-0.13}] $y [expr {$xc+0.13}] $b }
            ml::via1 $xc $y
        }
    }
    # ---- tracks, risers ----
    dict for {key v} $ytr {
        lassign [split $key ,] side n
        lassign $v k a b
        set y [wl::ty $side $k]
        ml::wire metal2 0.3 $a $y $b $y
        if {[dict exists $risers $n]} { ml::via2 [dict get $risers $n] $y }
    }
    dict for {n xr} $risers {
        set y1 [wl::ty B [lindex [dict get $ytr B,$n] 0]]
        set y2 [wl::ty T [lindex [dict get $ytr T,$n] 0]]
        ml::wire metal3 0.3 $xr $y1 $xr $y2
    }
    # ---- p-tap strip (body of every unit, vss) below the bottom channel ----
    set yTap [expr {[wl::ty B $ntr(B)] - 0.6}]
    ml::tapstrip psub -1.0 $yTap [expr {$xend - 1.0}] $yTap
    ml::tapmetal -1.0 $yTap [expr {$xend - 1.0}] $yTap
    if {[dict exists $ytr B,vss]} {
        # vss track joined to the tap by an m1 strap at its left end
        lassign [dict get $ytr B,vss] k a b
        set y [wl::ty B $k]
        set xs [expr {-1.0}]
        ml::wire metal1 0.3 $xs $yTap $xs $y
        ml::via1 $xs $y
        ml::wire metal2 0.3 $xs $y $a $y
    }
    # ---- ports: each on its own m3 column left of the row, up to the cell top (labelled there) ----
    set ytopC [expr {[wl::ty T $ntr(T)] + 0.5}]
    set pn 0
    set pcols [dict create]
    foreach n $ports {
        set xk [expr {-2.0 - 0.8 * $pn}]
        incr pn
        if {$n eq "vss"} {
            set y $yTap
            ml::wire metal1 0.33 $xk $y -1.0 $y
            ml::via1 $xk $y
        } else {
            set side [expr {[dict exists $ytr T,$n] ? "T" : "B"}]
            if {![dict exists $ytr $side,$n]} { error "$subckt: port $n unused" }
            lassign [dict get $ytr $side,$n] k a b
            set y [wl::ty $side $k]
            ml::wire metal2 0.3 $xk $y $a $y
        }
        ml::via2 $xk $y
        ml::wire metal3 0.3 $xk $y $xk $ytopC
        ml::label $n metal3 [expr {$xk-0.15}] [expr {$ytopC-0.6}] [expr {$xk+0.15}] $ytopC $pn
        dict set pcols $n $xk
    }
    set ::wl::res [dict create risers $pcols ytop $ytopC]
    lappend ::CELLS $cell
}

# A MIM column (kit generator, m units) placed at x: returns {cols ytop xright}:
# the m3 column entry of the bottom plate (tab on the top edge of the highest unit's plate) and
# the m4 column entry of the top plate (the kit joins the units' top plates).
proc wl::mimcol {inst x w l m topnet botnet} {
    set m [expr {int(round($m))}]
    set d [cp::mim $inst $x 0.0 $w $l $m]
    lassign [dict get $d bbox] ca cb cc cd
    set tp [dict get $d top]
    set ba -1e9
    foreach r [dict get $d m3] { if {[lindex $r 3] > $ba} { set ba [lindex $r 3]; set best $r } }
    lassign $best pa pb pc pe
    set xm3 [expr {($pa + $pc) / 2.0 - 4.0}]
    ml::paint metal3 [expr {$xm3-1.0}] [expr {$pe-0.5}] [expr {$xm3+1.0}] [expr {$pe+1.5}]
    set xm4 [expr {([lindex $tp 0] + [lindex $tp 2]) / 2.0}]
    set cols [list [list $botnet $xm3 [expr {$pe+0.5}] m3] [list $topnet $xm4 [expr {[lindex $tp 3] - 1.0}] m4]]
    return [list $cols [expr {$pe + 1.5}] $cc]
}

# ---------------------------------------------------------------------------------------------
# wl::make_top: the four cells in one row (bottoms aligned), the output MIM column at the right,
# and one m4 bus per net above everything.  Every pin is brought to an m3 column that rises
# straight to its net's bus (via3 there): logic cells at their port risers and rail ends, wlb_res
# at its port columns, the pump at its clock tabs and (jogged out of its bbox) in/out/vss.
proc wl::make_top {} {
    set inst {
        XHV  wlb_hv  {vdd vboost vss vss vlo vdd en en enb enb x x y y vr vr cmpo cmpo}
        XRES wlb_res {vb vboost vdd vdd vss vss x x y y vr vr n1 n1 n2 n2 n3 n3 vn vn}
        XLV  wlb_lv  {vdd vdd vss vss en en cmpo cmpo vn vn t0 trim0 t1 trim1 t2 trim2 n1 n1 n2 n2 n3 n3 clka clka clkb clkb enb enb clka2 clka2 clkb2 clkb2}
        XPUMP wlb_pumpr {in vdd out vboost clka clka clkb clkb vss vss}
        XPUMPB wlb_pump {in vdd out vboost clka clka2 clkb clkb2 vss vss}
    }
    foreach {i c m} $inst { set bb($c) [ml::bbox $c] }
    ml::newcell wlboost
    set x 0.0
    set cols {}     ;# list of {net x ybottom}
    set ymax -1e9
    # feed-forward MIM vboost -> x (top plate vboost) at the left end, next to wlb_hv
    lassign [wl::mimcol XCF 0.0 [cp::p wlb_fcw] [cp::p wlb_fcl] 1 vboost x] cols ymax x
    set x [expr {$x + 6.0}]
    foreach {i c m} $inst {
        lassign $bb($c) a b cc d
        set x0 [ml::g [expr {$x - $a + ($c in {wlb_pump wlb_pumpr} ? 6.0 : 0.0)}]]
        set y0 [ml::g [expr {-$b}]]
        ml::place $c $i $x0 $y0
        set ymax [expr {max($ymax, $d + $y0)}]
        # pins of the cell (cell coordinates) -> m3 columns (absolute)
        set pins {}
        if {$c in {wlb_hv wlb_lv}} {
            set L [dict get $::cp::logic $c]
            dict for {p rx} [dict get $L risers] { if {$p in [dict get $L ports]} { lappend pins $p $rx [dict get $L ytop] } }
            set xv [expr {[dict get $L xl] + 0.15}]; set yv [dict get $L yvss]
            ml::via1 [expr {$x0+$xv}] [expr {$y0+$yv}]; ml::via2 [expr {$x0+$xv}] [expr {$y0+$yv}]
            lappend pins vss $xv $yv
            set xd [expr {[dict get $L xp0] - 0.3}]; set yd [dict get $L yvdd]
            ml::via1 [expr {$x0+$xd}] [expr {$y0+$yd}]; ml::via2 [expr {$x0+$xd}] [expr {$y0+$yd}]
            lappend pins vdd $xd $yd
        } elseif {$c eq "wlb_res"} {
            dict for {p xk} [dict get $::wl::res risers] { lappend pins $p $xk [dict get $::wl::res ytop] }
        } else {
            set S [dict get $::cp::stage $c]
            foreach {p xy} [dict get $S tabs] { lassign $xy tx ty; lappend pins $p $tx $ty }
            lassign [dict get $S in] ix iy
            set xj [expr {$a - 3.5}]
            ml::wire metal2 0.3 [expr {$x0+$xj}] [expr {$y0+$iy}] [expr {$x0+$ix}] [expr {$y0+$iy}]
            ml::via2 [expr {$x0+$xj}] [expr {$y0+$iy}]
            lappend pins in $xj $iy
            lassign [dict get $S out] ox oy
            set xj [expr {$cc + 3.5}]
            ml::wire metal2 0.3 [expr {$x0+$ox}] [expr {$y0+$oy}] [expr {$x0+$xj}] [expr {$y0+$oy}]
            ml::via2 [expr {$x0+$xj}] [expr {$y0+$oy}]
            lappend pins out $xj $oy
            lassign [dict get $S vss] vx vy
            set xj [expr {$a - 4.3}]
            ml::wire metal1 0.33 [expr {$x0+$xj}] [expr {$y0+$vy}] [expr {$x0+$vx+1.15}] [expr {$y0+$vy}]
            ml::via1 [expr {$x0+$xj}] [expr {$y0+$vy}]; ml::via2 [expr {$x0+$xj}] [expr {$y0+$vy}]
            lappend pins vss $xj $vy
        }
        foreach {p px py} $pins {
            if {![dict exists $m $p]} { error "wlboost: pin $p of $c not in the instance map" }
            lappend cols [list [dict get $m $p] [expr {$x0+$px}] [expr {$y0+$py}] m3]
        }
        set x [expr {$x0 + $cc + 6.0 + ($c in {wlb_pump wlb_pumpr} ? 6.0 : 0.0)}]
    }
    # output reservoir: one MIM column (top plate vboost, bottom plate vss)
    lassign [wl::mimcol XCO [expr {$x + 2.0}] [cp::p wlb_ocw] [cp::p wlb_ocl] [cp::p wlb_ocm] vboost vss] cc ytop xr
    set cols [concat $cols $cc]
    set ymax [expr {max($ymax, $ytop)}]
    # buses: vboost lowest (its m4 column from the top plate must cross no other bus)
    set nets [lsort -unique [lmap c $cols {lindex $c 0}]]
    set nets [concat vboost [lsearch -all -inline -not -exact $nets vboost]]
    set yb [dict create]
    set y [expr {$ymax + 3.0}]
    foreach n $nets { dict set yb $n $y; set y [expr {$y + 1.2}] }
    set span [dict create]
    foreach c $cols {
        lassign $c n px py lay
        set y [dict get $yb $n]
        if {$lay eq "m3"} {
            ml::wire metal3 0.3 $px $py $px $y
            ml::via3 $px $y
        } else {
            ml::wire metal4 0.6 $px $py $px $y
        }
        if {[dict exists $span $n]} { lassign [dict get $span $n] a b; dict set span $n [list [expr {min($a,$px)}] [expr {max($b,$px)}]] } else { dict set span $n [list $px $px] }
    }
    set xl 1e9
    dict for {n s} $span { set xl [expr {min($xl, [lindex $s 0])}] }
    set xl [expr {$xl - 3.0}]
    set pn 0
    foreach n {vdd vss en trim0 trim1 trim2 vboost} {
        if {![dict exists $span $n]} { error "wlboost: port $n has no pin" }
        dict set span $n [list $xl [lindex [dict get $span $n] 1]]
    }
    dict for {n s} $span {
        lassign $s a b
        ml::wire metal4 0.5 $a [dict get $yb $n] $b [dict get $yb $n]
    }
    foreach n {vdd vss en trim0 trim1 trim2 vboost} {
        set y [dict get $yb $n]
        ml::label $n metal4 $xl [expr {$y-0.25}] [expr {$xl+0.5}] [expr {$y+0.25}] [incr pn]
    }
    # the comparator output named on its bus (not a port): the extracted top calls the net cmpo,
    # which the regulation bench reads (v(xdut.cmpo), benches/wlboost/wlb.tcl), not a name Magic
    # takes from a subcell's label
    if {![dict exists $span cmpo]} { error "wlboost: net cmpo has no bus" }
    set xc [lindex [dict get $span cmpo] 0]; set y [dict get $yb cmpo]
    ml::label cmpo metal4 $xc [expr {$y-0.25}] [expr {$xc+0.5}] [expr {$y+0.25}]
    lappend ::CELLS wlboost
}

cp::make_sw
cp::make_stage wlb_pump 1
# the regulating stage: the same switch cell, flying caps wlb_rcw x wlb_rcl
dict set ::P cp_cw [dict get $::P wlb_rcw]; dict set ::P cp_cl [dict get $::P wlb_rcl]
cp::make_stage wlb_pumpr 1
dict set ::P cp_cw [dict get $::P wlb_pcw]; dict set ::P cp_cl [dict get $::P wlb_pcl]
cp::logic_cell wlb_hv wlb_hv
# the ring (and its bias diode) is its own small cell: short tracks, little wiring C on the
# starved ring nodes (drawn inside the 110 um wide vdd-domain cell, the extracted ring did not run)
cp::logic_cell wlb_lv_ring wlb_lv -keep {xosc.* xnb} -ports {vdd vss run ck vn vp}
cp::logic_cell wlb_lv_ctl wlb_lv -drop {xosc.* xnb} -ports {vdd vss en cmpo t0 t1 t2 n1 n2 n3 clka clkb enb clka2 clkb2 run ck vp}
cp::compose wlb_lv wlb_lv_ring wlb_lv_ctl {run ck vp}
wl::res_cell wlb_res wlb_res
wl::make_top
set ::TOPS {wlb_pump wlb_pumpr wlb_hv wlb_lv wlb_res wlboost}
