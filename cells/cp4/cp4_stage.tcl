# Layout generator of the pump stage cells (sourced by cells/cp4/cp4.tcl inside Magic).
#   cp_sw       : the four switches, isolated p-well (tied to in) in a deep n-well whose n-well
#                 ring and the pfets' n-well are tied to out; p-sub guard ring = vss.
#   cp_stage    : cp_sw + one MIM per branch (top plate = pump node, bottom plate = clock)
#   cp_stage_s2 : cp_sw + two series MIM sections per branch
# Sizes come from cells/cp4/cp4_sizes.spice (dict ::P, see cp4.tcl).
#
# Floor plan of cp_sw (y up):
#   p-sub ring (vss) around everything, outside the n-well
#   n-tap ring (out) on the n-well, inside the DNW edge
#   channel A  : m2 tracks out (full width), xa2 / xb2
#   pfets PA PB (gate pad at the bottom)
#   channel C  : m2 gate tracks gxa, gxb
#   p-tap ring (in) around nfets NA NB (gate pad at the top), the isolated p-well (n-well hole)
#   channel B  : m2 tracks in (full width), xa / xb
# The gate pads of NA and PA share a column (both gates are xb), NB/PB share the other (xa).
# Vertical m1 spines at the left (xa) and right (xb) join the tracks and rise to the caps.

proc cp::fetdev {inst type x y w l gate {flat 1}} {
    # gate: top|bot = which single gate pad is drawn
    set tc [expr {$gate eq "top"}]; set bc [expr {$gate eq "bot"}]
    set d [ml::dev $inst $type $x $y -flatten $flat w $w l $l nf 1 guard 0 topc $tc botc $bc]
    set d [dict merge $d [ml::fetpins $d]]
    # long gates (clkreg L 1..10 um): the kit gate pad spans the whole length; a stub painted as
    # wide as a pad wider than 3 um needs 0.28 um to the source/drain strips (met1.3b), so the
    # reported pad (where stubs land) is its middle 1 um
    foreach k {gate_top gate_bot} {
        set r [dict get $d $k]
        if {$r eq {}} continue
        lassign $r a b c e
        if {$c - $a > 1.0} {
            set m [expr {($a + $c) / 2.0}]
            dict set d $k [list [ml::g [expr {$m - 0.5}]] $b [ml::g [expr {$m + 0.5}]] $e]
        }
    }
    return $d
}

# Width/height of a FET bbox without placing it (place at far away, read, delete is costly);
# derived from the generator's geometry: x = l + 2*0.29 (+2*0.18 n-well for pfet),
# y = w + 0.44 for one gate pad side + 0 on the other... we place and then shift instead.

proc cp::make_sw {} {
    set wn [cp::p cp_wn]; set ln [cp::p cp_ln]; set wp [cp::p cp_wp]; set lp [cp::p cp_lp]
    ml::newcell cp_sw
    set pitch 0.8      ;# m2 track pitch
    set tw 0.3         ;# m2 track width
    # ---- x plan (um) -------------------------------------------------------------
    # xa spine | p-tap ring | NA ... NB | p-tap ring | xb spine ; column gap between NA and NB
    set xL 0.0                        ;# left edge of the DNW
    set xNtap [expr {$xL + 1.2}]      ;# n-tap ring left centre line (inside n-well ring)
    set xSpA  [expr {$xNtap + 1.0}]   ;# xa spine
    set xPtap [expr {$xSpA + 1.2}]    ;# p-tap ring left centre line
    set xA    [expr {$xPtap + 1.5}]   ;# NA / PA left bbox edge (nfet)
    # nfets: place NA, NB at y=0 first, then read sizes
    set yN 0.0
    set na [cp::fetdev NA sky130_fd_pr__nfet_01v8 $xA $yN $wn $ln top]
    lassign [dict get $na bbox] a1 b1 a2 b2
    set nbx [expr {$a2 + 1.6}]
    set nb [cp::fetdev NB sky130_fd_pr__nfet_01v8 $nbx $yN $wn $ln top]
    lassign [dict get $nb bbox] c1 d1 c2 d2
    set xPtapR [expr {$c2 + 1.5}]
    set xSpB  [expr {$xPtapR + 1.2}]
    set xNtapR [expr {$xSpB + 1.0}]
    set xR [expr {$xNtapR + 1.2}]
    # gate columns
    set gA [ml::cx [dict get $na gate_top]]
    set gB [ml::cx [dict get $nb gate_top]]
    # ---- y plan -----------------------------------------------------------------
    set nTop $b2                      ;# top of nfet bbox (gate pad)
    set nBot $b1
    set yPtapB [expr {$nBot - 1.0}]
    set yIn    [expr {$yPtapB - 1.0}] ;# channel B: in track
    set yXab   [expr {$yIn - $pitch}] ;# channel B: xa / xb tracks
    set yNtapB [expr {$yXab - 1.0}]
    set yPtapT [expr {$nTop + 0.8}]
    set yGxb   [expr {$yPtapT + 1.2}] ;# channel C
    set yGxa   [expr {$yGxb + $pitch}]
    # pfets: bottom gate pad; place with left edge so that the gate column matches the nfet's
    set pa [cp::fetdev PA sky130_fd_pr__pfet_01v8 0 [expr {$yGxa + 1.2}] $wp $lp bot 0]
    # move PA so its gate centre is at gA: delete and re-place at the right x
    set off [expr {$gA - [ml::cx [dict get $pa gate_bot]]}]
    ml::M select cell PA; ml::M delete
    set pa [cp::fetdev PA sky130_fd_pr__pfet_01v8 [ml::g $off] [expr {$yGxa + 1.2}] $wp $lp bot]
    set pbx [ml::g [expr {[lindex [dict get $pa bbox] 0] + ($gB - $gA)}]]
    set pb [cp::fetdev PB sky130_fd_pr__pfet_01v8 $pbx [expr {$yGxa + 1.2}] $wp $lp bot]
    lassign [dict get $pa bbox] e1 f1 e2 f2
    if {abs([ml::cx [dict get $pb gate_bot]] - $gB) > 0.001 || abs([ml::cx [dict get $pa gate_bot]] - $gA) > 0.001} {
        error "cp_sw: pfet gate columns do not line up with the nfets"
    }
    set yXab2 [expr {$f2 + 1.0}]      ;# channel A: xa2 / xb2 tracks
    set yOut  [expr {$yXab2 + $pitch}]
    set yNtapT [expr {$yOut + 1.0}]
    # ---- wells -------------------------------------------------------------------
    set dnx1 [expr {$xNtap - 1.0}]; set dnx2 [expr {$xNtapR + 1.0}]
    set dny1 [expr {$yNtapB - 1.0}]; set dny2 [expr {$yNtapT + 1.0}]
    ml::paint dnwell $dnx1 $dny1 $dnx2 $dny2
    # n-well: DNW + 0.4 all round, minus the p-well hole around the p-tap ring
    set hx1 [expr {$xPtap - 0.6}]; set hx2 [expr {$xPtapR + 0.6}]
    set hy1 [expr {$yPtapB - 0.6}]; set hy2 [expr {$yPtapT + 0.6}]
    # painted as four rectangles around the hole (painting n-well over flattened nfets turns
    # their ndiff into pdiff in this tech, so the hole is never painted)
    set nx1 [expr {$dnx1-0.4}]; set ny1 [expr {$dny1-0.4}]; set nx2 [expr {$dnx2+0.4}]; set ny2 [expr {$dny2+0.4}]
    ml::paint nwell $nx1 $ny1 $nx2 $hy1
    ml::paint nwell $nx1 $hy2 $nx2 $ny2
    ml::paint nwell $nx1 $hy1 $hx1 $hy2
    ml::paint nwell $hx2 $hy1 $nx2 $hy2
    # ---- taps ---------------------------------------------------------------------
    ml::tapring psub $xPtap $yPtapB $xPtapR $yPtapT
    ml::tapmetal $xPtap $yPtapB $xPtap $yPtapT
    ml::tapmetal $xPtapR $yPtapB $xPtapR $yPtapT
    ml::tapring nsub $xNtap $yNtapB $xNtapR $yNtapT
    ml::tapmetal $xNtap $yNtapB $xNtap $yNtapT
    ml::tapmetal $xNtapR $yNtapB $xNtapR $yNtapT
    # p-sub guard ring (vss) outside the n-well: n-well edge + 1.0
    set gx1 [expr {$dnx1 - 0.4 - 1.0}]; set gx2 [expr {$dnx2 + 0.4 + 1.0}]
    set gy1 [expr {$dny1 - 0.4 - 1.0}]; set gy2 [expr {$dny2 + 0.4 + 1.0}]
    ml::tapring psub $gx1 $gy1 $gx2 $gy2
    ml::tapmetal $gx1 $gy1 $gx2 $gy1
    # ---- stubs and tracks -----------------------------------------------------------
    # nfets: SD strips down to channel B; gate pads up (joined to the pfet pads)
    lassign [dict get $na sd] naL naR
    lassign [dict get $nb sd] nbL nbR
    lassign [dict get $pa sd] paL paR
    lassign [dict get $pb sd] pbL pbR
    proc ::cp::stub {r ytrack} {
        # m1 from the strip r (bbox) straight to ytrack, via1 there
        lassign $r a b c d
        set x [expr {($a+$c)/2.0}]
        if {$ytrack < $b} { ml::paint metal1 $a $ytrack $c $b } else { ml::paint metal1 $a $d $c $ytrack }
        ml::via1 $x $ytrack
        return $x
    }
    set x_naL [cp::stub $naL $yIn]
    set x_naR [cp::stub $naR $yXab]
    set x_nbL [cp::stub $nbL $yXab]
    set x_nbR [cp::stub $nbR $yIn]
    set x_paL [cp::stub $paL $yOut]
    set x_paR [cp::stub $paR $yXab2]
    set x_pbL [cp::stub $pbL $yXab2]
    set x_pbR [cp::stub $pbR $yOut]
    # gate columns: nfet top pad to pfet bottom pad
    foreach n [list $na $nb] p [list $pa $pb] ytr [list $yGxb $yGxa] {
        lassign [dict get $n gate_top] a b c d
        lassign [dict get $p gate_bot] e f g h
        ml::paint metal1 [expr {min($a,$e)}] $b [expr {max($c,$g)}] $h
        ml::via1 [expr {($a+$c)/2.0}] $ytr
    }
    # spines (m1) from channel B to above channel A
    set ySpTop [expr {$gy2 + 1.5}]
    ml::wire metal1 0.3 $xSpA $yXab $xSpA $ySpTop
    ml::wire metal1 0.3 $xSpB $yXab $xSpB $ySpTop
    foreach y [list $yXab $yXab2] { ml::via1 $xSpA $y; ml::via1 $xSpB $y }
    ml::via1 $xSpA $yGxa
    ml::via1 $xSpB $yGxb
    # tracks (m2)
    ml::wire metal2 $tw $xSpA $yXab $x_naR $yXab
    ml::wire metal2 $tw $x_nbL $yXab $xSpB $yXab
    ml::wire metal2 $tw $xSpA $yXab2 $x_paR $yXab2
    ml::wire metal2 $tw $x_pbL $yXab2 $xSpB $yXab2
    ml::wire metal2 $tw $xSpA $yGxa $gB $yGxa
    ml::wire metal2 $tw $gA $yGxb $xSpB $yGxb
    # in: p-tap ring sides + nfet sources, extended to the left cell edge
    ml::via1 $xPtap $yIn; ml::via1 $xPtapR $yIn
    ml::wire metal1 0.33 $xPtap $yPtapB $xPtap $yIn
    ml::wire metal1 0.33 $xPtapR $yPtapB $xPtapR $yIn
    ml::wire metal2 $tw $gx1 $yIn $xPtapR $yIn
    # out: n-tap ring sides + pfet sources, extended to the right cell edge
    ml::via1 $xNtap $yOut; ml::via1 $xNtapR $yOut
    ml::wire metal2 $tw $xNtap $yOut $gx2 $yOut
    # ---- pins -------------------------------------------------------------------------
    set h [expr {$tw/2.0}]
    ml::label in metal2 $gx1 [expr {$yIn-$h}] [expr {$gx1+0.3}] [expr {$yIn+$h}] 1
    ml::label out metal2 [expr {$gx2-0.3}] [expr {$yOut-$h}] $gx2 [expr {$yOut+$h}] 2
    ml::label xa metal1 [expr {$xSpA-0.15}] [expr {$ySpTop-0.3}] [expr {$xSpA+0.15}] [expr {$ySpTop+0.15}] 3
    ml::label xb metal1 [expr {$xSpB-0.15}] [expr {$ySpTop-0.3}] [expr {$xSpB+0.15}] [expr {$ySpTop+0.15}] 4
    ml::label vss metal1 [expr {$gx1+1}] [expr {$gy1-0.165}] [expr {$gx1+1.3}] [expr {$gy1+0.165}] 5
    # remember geometry for the stage cells
    set ::cp::sw [dict create xa [list $xSpA $ySpTop] xb [list $xSpB $ySpTop] in [list $gx1 $yIn] \
        out [list $gx2 $yOut] vss [list $gx1 $gy1] bbox [list $gx1 $gy1 $gx2 $gy2] ytop $ySpTop]
    lappend ::CELLS cp_sw
}

# Place a MIM section of m units (a connected column, ny=m) with lower-left at (x,y).
# Returns dict bbox, top (top-plate m4 bbox of the lowest unit), m3 (bottom plate bbox).
proc cp::mim {inst x y w l m} {
    # The kit generator clamps w and l to its wmax/lmax defaults (30 um) without a word; the
    # model (libs.ref cap_mim_m3_1) scales with w*l and perimeter and has no size limit, and the
    # DRC deck has no maximum MIM rule, so raise wmax/lmax to the asked size: the layout draws
    # exactly what cp4_sizes.spice asks (LVS compares it).  Above 30 um is outside the generator's
    # guideline range: reported by the generator and in LAYOUT_NOTES.md.
    set wmax [expr {max(30.0, $w)}]; set lmax [expr {max(30.0, $l)}]
    if {$w > 30.0 || $l > 30.0} { puts "NOTE $inst: MIM w=$w l=$l above the kit generator guideline 30 um (drawn as asked)" }
    set d [ml::dev $inst sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l wmax $wmax lmax $lmax nx 1 ny $m]
    # top plate = largest m4 component
    set best {}; set ba 0
    foreach c [dict get $d m4] {
        lassign $c a b e f
        set ar [expr {($e-$a)*($f-$b)}]
        if {$ar > $ba} { set ba $ar; set best $c }
    }
    dict set d top $best
    return $d
}

# m4 stub from (x,y) (a via stack m1->m4 already there or to be made) up into a top plate.
proc cp::m4up {x y top} {
    lassign $top a b c d
    if {$x < $a + 0.5 || $x > $c - 0.5} { error "cp::m4up: x=$x outside top plate $top" }
    ml::wire metal4 0.6 $x $y $x [expr {$b + 1.0}]
}

# cell: cp_stage (nsec=1) or cp_stage_s2 (nsec=2)
proc cp::make_stage {cell nsec} {
    if {$nsec == 1} { set w [cp::p cp_cw]; set l [cp::p cp_cl]; set m [cp::p cp_cm]
    } else { set w [cp::p cp_cw2]; set l [cp::p cp_cl2]; set m [cp::p cp_cm2] }
    set m [expr {int(round($m))}]
    ml::newcell $cell
    ml::M box values 0 0 0 0
    ml::M getcell cp_sw child 0 0 parent 0 0
    ml::M select cell cp_sw_0; ml::M identify XSW; ml::M select clear
    set sw $::cp::sw
    lassign [dict get $sw xa] xSpA ytop
    lassign [dict get $sw xb] xSpB -
    lassign [dict get $sw bbox] sx1 sy1 sx2 sy2
    # via stacks m1 -> m4 at the spine tops
    foreach x [list $xSpA $xSpB] { ml::stack $x $ytop 1 4 }
    set gap 3.0
    set y [expr {$ytop + 1.5}]
    set tabs {}
    foreach br {A B} xs [list $xSpA $xSpB] clk {clka clkb} {
        set yy $y
        set prev {}
        for {set s 1} {$s <= $nsec} {incr s} {
            set inst C$br[expr {$nsec > 1 ? $s : ""}]
            # place once to learn the size, then at the right x
            set d [cp::mim $inst 0 $yy $w $l $m]
            lassign [dict get $d bbox] a b c e
            set tp [dict get $d top]
            ml::M select cell $inst; ml::M delete
            if {$br eq "A"} {
                set x0 [ml::g [expr {$xs - ([lindex $tp 2] - $a) + 1.2}]]
            } else {
                set x0 [ml::g [expr {$xs - ([lindex $tp 0] - $a) - 1.2}]]
            }
            set d [cp::mim $inst $x0 $yy $w $l $m]
            lassign [dict get $d bbox] a b c e
            set tp [dict get $d top]
            if {$s == 1} {
                cp::m4up $xs $ytop $tp
            } else {
                # previous section's bottom plate (m3) -> this section's top plate (m4)
                lassign $prev pa pb pc pe
                set xm [expr {([lindex $tp 0] + [lindex $tp 2]) / 2.0}]
                ml::paint metal3 [expr {$xm-1.0}] [expr {$pe-0.5}] [expr {$xm+1.0}] [expr {$pe+0.9}]
                ml::via3 [expr {$xm-0.4}] [expr {$pe+0.5}]
                ml::via3 [expr {$xm+0.4}] [expr {$pe+0.5}]
                ml::paint metal4 [expr {$xm-0.8}] [expr {$pe+0.2}] [expr {$xm+0.8}] [expr {[lindex $tp 1] + 1.0}]
            }
            set prev [dict get $d bbox]
            set yy [expr {$e + $gap}]
        }
        # clock tab (m3) on top of the last section's bottom plate
        lassign $prev pa pb pc pe
        set xm [expr {($pa + $pc) / 2.0}]
        ml::paint metal3 [expr {$xm-1.0}] [expr {$pe-0.5}] [expr {$xm+1.0}] [expr {$pe+1.0}]
        ml::label $clk metal3 [expr {$xm-1.0}] [expr {$pe+0.5}] [expr {$xm+1.0}] [expr {$pe+1.0}] [expr {$br eq "A" ? 3 : 4}]
        lappend tabs $clk [list $xm [expr {$pe+0.75}]]
    }
    # ports of the switch cell brought up as labels on the same paint (in, out, vss)
    lassign [dict get $sw in] x y
    ml::label in metal2 $x [expr {$y-0.15}] [expr {$x+0.3}] [expr {$y+0.15}] 1
    lassign [dict get $sw out] x y
    ml::label out metal2 [expr {$x-0.3}] [expr {$y-0.15}] $x [expr {$y+0.15}] 2
    lassign [dict get $sw vss] x y
    ml::label vss metal1 [expr {$x+1}] [expr {$y-0.165}] [expr {$x+1.3}] [expr {$y+0.165}] 5
    dict set ::cp::stage $cell [dict create tabs $tabs in [dict get $sw in] out [dict get $sw out] vss [dict get $sw vss]]
    lappend ::CELLS $cell
}
