# Layout generator of cp4_core and the whole pump cp4 (sourced by cells/cp4/cp4.tcl).
#   cp4_core : stages S1..S4 in a row (S1,S2 cp_stage; S3,S4 cp_stage_s2), the in/out chain (m2),
#              the vss guard-ring chain (m1) and the two clock buses phi1/phi2 (m4) above them.
#   cp4      : cp4_core + output capacitor (three series MIM sections) + ringosc + nonoverlap,
#              vdd/vss trunks (m5) and the pins vdd vss en vout.


proc cp::make_core {} {
    set bb(cp_stage) [ml::bbox cp_stage]
    set bb(cp_stage_s2) [ml::bbox cp_stage_s2]
    ml::newcell cp4_core
    set stages {S1 cp_stage phi1 phi2 S2 cp_stage phi2 phi1 S3 cp_stage_s2 phi1 phi2 S4 cp_stage_s2 phi2 phi1}
    set x 0.0
    set pos {}
    set ymax -1e9
    foreach {inst cell ca cb} $stages {
        lassign $bb($cell) a b c d
        set x0 [expr {$x - $a}]
        ml::place $cell $inst $x0 0
        lappend pos $inst $cell $x0
        set x [expr {$x0 + $c + 3.0}]
        set ymax [expr {max($ymax, $d)}]
    }
    # in/out chain: out of Sk (m2, right end of its sw) -> in of Sk+1 (m2, left end)
    set prev {}
    foreach {inst cell x0} $pos {
        set st [dict get $::cp::stage $cell]
        lassign [dict get $st in] ix iy
        lassign [dict get $st out] ox oy
        lassign [dict get $st vss] vx vy
        if {$prev ne {}} {
            lassign $prev pox poy pvx pvy
            set xin [expr {$x0 + $ix}]
            set xm [expr {($pox + $xin) / 2.0}]
            ml::wire metal2 0.3 $pox $poy $xm $poy
            ml::wire metal2 0.3 $xm $poy $xm $iy
            ml::wire metal2 0.3 $xm $iy $xin $iy
            ml::wire metal1 0.33 $pvx $pvy [expr {$x0 + $vx}] $vy
        } else {
            set first [list [expr {$x0 + $ix}] $iy [expr {$x0 + $vx}] $vy]
        }
        set prev [list [expr {$x0 + $ox}] $oy [expr {$x0 + $ox}] $vy]
    }
    set last $prev
    # clock buses (m4) above the tallest stage
    set yb1 [expr {$ymax + 3.0}]
    set yb2 [expr {$yb1 + 3.0}]
    set xb1 -2.0; set xb2 [expr {$x - 3.0 + 2.0}]
    ml::wire metal4 1.2 $xb1 $yb1 $xb2 $yb1
    ml::wire metal4 1.2 $xb1 $yb2 $xb2 $yb2
    set ybus [dict create phi1 $yb1 phi2 $yb2]
    set taps {}
    foreach {inst cell ca cb} $stages {inst2 cell2 x0} $pos {
        set tabs [dict get [dict get $::cp::stage $cell] tabs]
        foreach {clk net} [list clka $ca clkb $cb] {
            lassign [dict get $tabs $clk] tx ty
            set tx [expr {$tx + $x0}]
            set yb [dict get $ybus $net]
            lappend taps $tx
            ml::wire metal3 1.0 $tx $ty $tx $yb
            ml::via3 [expr {$tx - 0.25}] $yb
            ml::via3 [expr {$tx + 0.25}] $yb
        }
    }
    lassign $first fx fy fvx fvy
    lassign $last lx ly lvx lvy
    ml::label vdd metal2 $fx [expr {$fy-0.15}] [expr {$fx+0.3}] [expr {$fy+0.15}] 1
    ml::label vss metal1 [expr {$fvx+1.0}] [expr {$fvy-0.165}] [expr {$fvx+1.3}] [expr {$fvy+0.165}] 2
    ml::label phi1 metal4 $xb1 [expr {$yb1-0.6}] [expr {$xb1+1.0}] [expr {$yb1+0.6}] 3
    ml::label phi2 metal4 $xb1 [expr {$yb2-0.6}] [expr {$xb1+1.0}] [expr {$yb2+0.6}] 4
    ml::label vout metal2 [expr {$lx-0.3}] [expr {$ly-0.15}] $lx [expr {$ly+0.15}] 5
    set ::cp::core [dict create vdd [list $fx $fy] vss [list $fvx $fvy] vssend [list $lvx $lvy] \
        vout [list $lx $ly] phi1 [list $xb2 $yb1] phi2 [list $xb2 $yb2] xend $xb2 ytop [expr {$yb2 + 0.6}] taps $taps]
    lappend ::CELLS cp4_core
}

# Output capacitor: three series sections (vout-co1, co1-co2, co2-vss), each a column of m
# MIM units (W x L), drawn in cp4 below the core with their tops at y = ytop.  Order left to
# right: section 3 (co2-vss), section 2, section 1 (vout-co1, nearest S4).  Section i's bottom
# plate joins section i+1's top plate under the columns (m3 tab, via3, m4); section 3's bottom
# plate comes up as an m3 tab above its column (vss).  Returns dict vout {x y} (top edge of
# section 1's top plate, m4), vss {x y} (m3 tab), xend.
proc cp::m3ext {d} {
    # lowest and highest y of the bottom-plate (m3) paint of a placed MIM column
    set lo 1e9; set hi -1e9
    foreach c [dict get $d m3] { set lo [expr {min($lo, [lindex $c 1])}]; set hi [expr {max($hi, [lindex $c 3])}] }
    list $lo $hi
}
proc cp::outcap {x0 ytop} {
    set w [cp::p cp_cow]; set l [cp::p cp_col]; set m [expr {int(round([cp::p cp_com]))}]
    set d [cp::mim XCO3 0 0 $w $l $m]
    lassign [dict get $d bbox] a b c e
    ml::M select cell XCO3; ml::M delete
    set h [expr {$e - $b}]
    set y0 [ml::g [expr {$ytop - $h}]]
    set x $x0
    set secs [dict create]
    foreach i {3 2 1} {
        set d [cp::mim XCO$i $x $y0 $w $l $m]
        set dy [expr {$ytop - [lindex [dict get $d bbox] 3]}]
        if {abs($dy) > 0.001} {
            ml::M select cell XCO$i; ml::M delete
            set d [cp::mim XCO$i $x [ml::g [expr {$y0 + $dy}]] $w $l $m]
        }
        dict set secs $i $d
        lassign [dict get $d bbox] a b c e
        set x [expr {$c + 4.0}]
    }
    foreach i {1 2} {
        set d [dict get $secs $i]; set n [dict get $secs [expr {$i+1}]]
        lassign [dict get $d bbox] a b c e
        set tp [dict get $n top]
        lassign [cp::m3ext $d] b -
        set xt [expr {($a + $c) / 2.0}]
        set xn [expr {([lindex $tp 0] + [lindex $tp 2]) / 2.0}]
        set yc [expr {$b - 1.5 - 3.0 * ($i - 1)}]
        ml::paint metal3 [expr {$xt-1.0}] [expr {$yc-0.6}] [expr {$xt+1.0}] [expr {$b+0.5}]
        ml::via3 [expr {$xt-0.4}] $yc
        ml::via3 [expr {$xt+0.4}] $yc
        ml::paint metal4 [expr {$xn-0.8}] [expr {$yc-0.4}] [expr {$xt+0.8}] [expr {$yc+0.4}]
        ml::paint metal4 [expr {$xn-0.8}] [expr {$yc-0.4}] [expr {$xn+0.8}] [expr {[lindex $tp 1]+1.0}]
    }
    set d [dict get $secs 3]
    lassign [dict get $d bbox] a b c e
    lassign [cp::m3ext $d] - e
    set xt [expr {($a + $c) / 2.0}]
    ml::paint metal3 [expr {$xt-1.0}] [expr {$e-0.5}] [expr {$xt+1.0}] [expr {$e+1.5}]
    set tp [dict get [dict get $secs 1] top]
    return [dict create vout [list [expr {([lindex $tp 0]+[lindex $tp 2])/2.0}] [lindex $tp 3]] \
        vss [list $xt [expr {$e+1.0}]] xend $x]
}

proc cp::make_top {} {
    set bcore [ml::bbox cp4_core]
    set bosc [ml::bbox ringosc]
    set bnov [ml::bbox nonoverlap]
    set breg [ml::bbox cp4_clkreg]
    ml::newcell cp4
    ml::place cp4_core XCORE 0 0
    set core $::cp::core
    # ---- output capacitor below the core ----
    set oc [cp::outcap 0.0 [expr {[lindex $bcore 1] - 10.0}]]
    # vout: S4 out (m2) -> stack to m4 -> down, left above the columns, into section 1's top plate
    lassign [dict get $core vout] vx vy
    lassign [dict get $oc vout] cx cy
    set xv [expr {$vx + 2.0}]
    set yr [expr {[lindex $bcore 1] - 7.0}]
    ml::wire metal2 0.3 $vx $vy $xv $vy
    ml::stack $xv $vy 2 4
    ml::wire metal4 0.8 $xv $vy $xv $yr
    ml::wire metal4 0.8 $xv $yr $cx $yr
    ml::wire metal4 0.8 $cx $yr $cx [expr {$cy - 1.0}]
    # output cap vss (section 3 bottom plate, m3 tab) -> m1 -> the stage guard-ring chain
    lassign [dict get $oc vss] tx ty
    lassign [dict get $core vss] fvx fvy
    ml::stack $tx $ty 1 3
    ml::wire metal1 0.33 $tx $ty $tx $fvy
    ml::wire metal1 0.33 $tx $fvy $fvx $fvy
    # ---- logic above the clock buses ----
    set ylog [expr {[dict get $core ytop] + 8.0 - [lindex $bosc 1]}]
    set xosc [expr {0.0 - [lindex $bosc 0]}]
    ml::place ringosc XOSC $xosc $ylog
    set xnov [expr {$xosc + [lindex $bosc 2] + 4.0 - [lindex $bnov 0]}]
    set ylogn [expr {[dict get $core ytop] + 8.0 - [lindex $bnov 1]}]
    ml::place nonoverlap XNOV $xnov $ylogn
    set lo [dict get $::cp::logic ringosc]
    set ln [dict get $::cp::logic nonoverlap]
    # clock-rail regulator right of the phi lanes (see below)
    set xlane [expr {$xnov + [lindex $bnov 2] + 2.0}]
    # the phi lanes come down on m3 through the bus rows: clear of every stage's m3 clock tap (1 um
    # wide, up to its bus), or the phi1 lane would touch a phi2 tap
    set clear 0
    while {!$clear} {
        set clear 1
        foreach t [dict get $core taps] {
            foreach xl [list $xlane [expr {$xlane + 2.0}]] { if {abs($xl - $t) < 1.5} { set clear 0 } }
        }
        if {!$clear} { set xlane [ml::g [expr {$xlane + 0.5}]] }
    }
    set xreg [expr {$xlane + 8.0 - [lindex $breg 0]}]
    set ylogr [expr {[dict get $core ytop] + 8.0 - [lindex $breg 1]}]
    ml::place cp4_clkreg XREG $xreg $ylogr
    set lr [dict get $::cp::logic cp4_clkreg]
    # riser top of a port of a logic cell (absolute)
    proc ::cp::rtop {info x y net} {
        list [expr {$x + [dict get [dict get $info risers] $net]}] [expr {$y + [dict get $info ytop]}]
    }
    set ytopmax [expr {max($ylog + [dict get $lo ytop], $ylogn + [dict get $ln ytop], $ylogr + [dict get $lr ytop])}]
    # clk: ringosc clk riser -> nonoverlap clk riser (m3 extension + via3 + m4 over the cells)
    set k 1
    proc ::cp::up {pt yto} {
        lassign $pt x y
        ml::wire metal3 0.3 $x $y $x $yto
        ml::via3 $x $yto
    }
    set yclk [expr {$ytopmax + 1.5}]
    set p1 [cp::rtop $lo $xosc $ylog clk]
    set p2 [cp::rtop $ln $xnov $ylogn clk]
    cp::up $p1 $yclk; cp::up $p2 $yclk
    ml::wire metal4 0.5 [lindex $p1 0] $yclk [lindex $p2 0] $yclk
    # phi1/phi2: nonoverlap riser -> m4 right -> m3 lane down -> via3 onto the bus end
    foreach net {phi1 phi2} dy {3.0 4.5} dl {0.0 2.0} {
        set p [cp::rtop $ln $xnov $ylogn $net]
        set yh [expr {$ytopmax + $dy}]
        cp::up $p $yh
        set xl [expr {$xlane + $dl}]
        ml::wire metal4 0.5 [lindex $p 0] $yh $xl $yh
        ml::via3 $xl $yh
        lassign [dict get $core $net] bx by
        ml::wire metal3 0.5 $xl $yh $xl $by
        ml::via3 $xl $by
        if {$xl > $bx} { ml::wire metal4 1.2 $bx $by $xl $by }
    }
    # ---- vdd trunk (m5) left of everything, vss trunk (m5) right of everything ----
    set xvdd -8.0
    set xvss [expr {max([dict get $oc xend], $xreg + [lindex $breg 2], [dict get $core xend]) + 6.0}]
    set ybot [expr {[lindex $bcore 1] - 2.0}]
    set ytop [expr {$ytopmax + 12.0}]
    ml::wire metal5 1.6 $xvdd $ybot $xvdd $ytop
    ml::wire metal5 1.6 $xvss $ybot $xvss $ytop
    proc ::cp::tie {x y from xt} {
        # stack at (x,y) from layer 'from' to m4, m4 horizontal to the trunk at xt, via4 there
        ml::stack $x $y $from 4
        ml::wire metal4 0.6 $x $y $xt $y
        ml::paint metal4 [expr {$xt-0.8}] [expr {$y-0.8}] [expr {$xt+0.8}] [expr {$y+0.8}]
        ml::paint via4 [expr {$xt-0.59}] [expr {$y-0.59}] [expr {$xt+0.59}] [expr {$y+0.59}]
        ml::paint metal5 [expr {$xt-0.8}] [expr {$y-0.8}] [expr {$xt+0.8}] [expr {$y+0.8}]
    }
    # vdd: S1 in (m2) and the regulator's vdd rail (m1, left end of its pfet region)
    lassign [dict get $core vdd] x y
    cp::tie $x $y 2 $xvdd
    set yv [expr {$ylogr + [dict get $lr yvdd]}]
    set xv [expr {$xreg + [dict get $lr xp0] + 0.5}]
    cp::tie $xv $yv 1 $xvdd
    # vclk: the logic cells' vdd rails (m1) -> m4 left to an m3 trunk at xvclk -> up to an m4 lane
    # over the logic cells -> the regulator's vclk riser; the ring's enable riser (tied to vclk)
    # joins the lane too
    # a cell's vss rail (m1 at xs, ys) to the vss trunk; a tie level with an earlier one (ytie: its m4
    # runs over this cell to the trunk) joins it by a short m4 jog instead (two parallel m4 ties this
    # close would break met4.2)
    proc ::cp::vss_tie {xs ys ytie xvss} {
        set yj {}
        foreach y $ytie { if {abs($ys - $y) < 2.0} { set yj $y } }
        if {$yj ne {}} {
            ml::stack $xs $ys 1 4
            ml::wire metal4 0.6 $xs $ys $xs $yj
        } else {
            cp::tie $xs $ys 1 $xvss
        }
    }
    set xvclk -4.0
    set yvl [expr {$ytopmax + 6.0}]
    set yvmin 1e9
    set ytie {}
    foreach info [list $lo $ln] ox [list $xosc $xnov] oy [list $ylog $ylogn] {
        set yv [expr {$oy + [dict get $info yvdd]}]
        set xv [expr {$ox + [dict get $info xp0] + 0.5}]
        ml::stack $xv $yv 1 4
        ml::wire metal4 0.6 $xv $yv $xvclk $yv
        ml::via3 $xvclk $yv
        set yvmin [expr {min($yvmin, $yv)}]
        set ys [expr {$oy + [dict get $info yvss]}]
        set xs [expr {$ox + [dict get $info xl] + 0.5}]
        cp::vss_tie $xs $ys $ytie $xvss
        lappend ytie $ys
    }
    ml::wire metal3 0.5 $xvclk $yvmin $xvclk $yvl
    ml::via3 $xvclk $yvl
    set pv [cp::rtop $lr $xreg $ylogr vclk]
    set pe [cp::rtop $lo $xosc $ylog en]
    cp::up $pv $yvl; cp::up $pe $yvl
    ml::wire metal4 0.5 $xvclk $yvl [lindex $pv 0] $yvl
    # regulator vss
    set ys [expr {$ylogr + [dict get $lr yvss]}]
    set xs [expr {$xreg + [dict get $lr xl] + 0.5}]
    cp::vss_tie $xs $ys $ytie $xvss
    # vr (the regulator's reference diode, the ring's bias): regulator vr riser -> m4 lane over the
    # cells (above the en pin's top) -> ringosc bn riser
    set yvr [expr {$ytopmax + 10.5}]
    set p1 [cp::rtop $lr $xreg $ylogr vr]
    set p2 [cp::rtop $lo $xosc $ylog bn]
    cp::up $p1 $yvr; cp::up $p2 $yvr
    ml::wire metal4 0.5 [lindex $p2 0] $yvr [lindex $p1 0] $yvr
    # en pin: regulator en riser -> m4 pin at the top
    set pe [cp::rtop $lr $xreg $ylogr en]
    set yen [expr {$ytopmax + 7.5}]
    cp::up $pe $yen
    ml::wire metal4 0.6 [lindex $pe 0] $yen [lindex $pe 0] [expr {$yen + 2.0}]
    ml::label en metal4 [expr {[lindex $pe 0]-0.3}] [expr {$yen+1.4}] [expr {[lindex $pe 0]+0.3}] [expr {$yen+2.0}] 3
    # vss: stage guard-ring chain (m1) extended right to the trunk
    lassign [dict get $core vssend] x y
    ml::wire metal1 0.33 $x $y $xvss $y
    cp::tie $xvss $y 1 $xvss
    # pins
    ml::label vdd metal5 [expr {$xvdd-0.8}] [expr {$ytop-1.6}] [expr {$xvdd+0.8}] $ytop 1
    ml::label vss metal5 [expr {$xvss-0.8}] [expr {$ytop-1.6}] [expr {$xvss+0.8}] $ytop 2
    ml::label vout metal4 [expr {$cx-0.4}] [expr {$yr-0.4}] [expr {$cx+0.4}] [expr {$yr+0.4}] 4
    lappend ::CELLS cp4
}
