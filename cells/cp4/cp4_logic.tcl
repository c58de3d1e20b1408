# Netlist-driven layout of the clock-path logic (ring oscillator, non-overlap + drivers).
# cp::logic_cell <cell> <subckt>: flattens the hand-written subcircuit (cells/cp4/*.spice, sizes
# evaluated) and draws every device with the kit generator, nfets in a bottom row on the p-sub,
# pfets in a top row in one n-well.  A device of width W is drawn as k parallel single-finger
# devices of W/k (<= cp::wfmax, on the 0.005 um grid).  Routing:
#   vss = p-tap strip + m1 rail under the nfet row, vdd = n-tap strip + m1 rail over the pfet row,
#   channel B (under nfets, m2 tracks): nfet source/drain nets; channel C (between the rows):
#   gate nets; channel A (over pfets): pfet source/drain nets.  Nets used in more than one
#   channel, and ports, get a vertical m3 riser right of the devices (via2 on each track).
#   Ports are labelled on their riser top (m3); vdd/vss on their m1 rails.
set ::cp::wfmax 6.0
# m2 track pitch in the logic channels: wider than the 0.8 minimum-ish to cut the coupling between
# long parallel tracks (it slowed the extracted ring oscillator)
set ::cp::lpitch 1.6
# m3 riser pitch (adjacent risers run the full channel height in parallel)
set ::cp::rpitch 0.8

proc cp::fingers {w} {
    set u [expr {int(round($w * 200))}]
    for {set k [expr {max(1, int(ceil($w / $::cp::wfmax)))}]} {$k < 200} {incr k} {
        if {$u % $k == 0} { return [list $k [expr {$u / $k / 200.0}]] }
    }
    error "cp::fingers: cannot split W=$w"
}

proc cp::logic_cell {cell subckt args} {
    # options: -keep {glob ...} draw only the devices whose flattened instance name matches one of
    # the patterns (-drop: all but those); -ports {...} the cell's ports (default: the subckt's).
    # A subckt may so be drawn as several cells (see cp::compose) to keep fast nets short.
    set opt [dict merge {-keep {} -drop {} -ports {}} $args]
    set flat [spice::flatten $subckt {*__parasitic__diode_*}]
    set lines [split $flat \n]
    set ports [lrange [lindex $lines 0] 2 end]
    if {[dict get $opt -ports] ne {}} { set ports [dict get $opt -ports] }
    set devs {}
    foreach l [lrange $lines 1 end] {
        if {![regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+) (.*)$} $l -> nm d g s b model pars]} continue
        set hit 0; foreach p [concat [dict get $opt -keep] [dict get $opt -drop]] { if {[string match $p $nm]} { set hit 1 } }
        if {[dict get $opt -keep] ne {} && !$hit} continue
        if {[dict get $opt -drop] ne {} && $hit} continue
        set w 0; set len 0; set mult 1
        foreach kv $pars { lassign [split $kv =] k v; if {$k eq "w"} { set w $v }; if {$k eq "l"} { set len $v }; if {$k eq "m"} { set mult [expr {int(round($v))}] } }
        set t [expr {[string match *nfet* $model] ? "n" : "p"}]
        if {$t eq "n" && $b ne "vss"} { error "$subckt: nfet $nm bulk $b, layout puts logic nfets on the p-sub (vss)" }
        if {$t eq "p" && $b ne "vdd"} { error "$subckt: pfet $nm bulk $b, layout ties the logic n-well to vdd" }
        # m=N: drawn as N devices (N x the fingers)
        for {set mi 0} {$mi < $mult} {incr mi} { lappend devs [list $nm $t $model $w $len $d $g $s] }
    }
    ml::newcell $cell
    set pitch $::cp::lpitch; set tw 0.3
    # ---- place devices (rows at y=0 for nfets; pfets placed later once channel C is sized) ----
    set placed {}
    set x 0.0
    set idx 0
    # nfets in reverse netlist order: the first devices of the subckt (the ring of ringosc, the
    # input gates of nonoverlap) sit next to the riser gap, as the pfets do, so their tracks are short
    foreach dv [lreverse $devs] {
        lassign $dv nm t model w len d g s
        if {$t ne "n"} continue
        lassign [cp::fingers $w] k wf
        for {set i 0} {$i < $k} {incr i} {
            set r [cp::fetdev N[incr idx] $model $x 0 $wf $len top]
            lassign [dict get $r bbox] a b c e
            set x [expr {$c + 0.6}]
            lappend placed [list n $r $d $g $s]
        }
    }
    set xn $x
    # nfet row extent
    set nbot 1e9; set ntop -1e9
    foreach p $placed { lassign [dict get [lindex $p 1] bbox] a b c e; set nbot [expr {min($nbot,$b)}]; set ntop [expr {max($ntop,$e)}] }
    # ---- nets per channel ----
    set chB {}; set chC {}; set chA {}
    foreach dv $devs {
        lassign $dv nm t model w len d g s
        if {$g ni $chC} { lappend chC $g }
        foreach n [list $d $s] {
            if {$t eq "n" && $n ne "vss" && $n ni $chB} { lappend chB $n }
            if {$t eq "p" && $n ne "vdd" && $n ni $chA} { lappend chA $n }
        }
    }
    foreach n [concat $chC] { if {$n in {vdd vss}} { error "$subckt: gate tied to $n not supported" } }
    # channel B tracks below the nfet row
    set ytr [dict create]
    set y [expr {$nbot - 0.9}]
    foreach n $chB { dict set ytr B,$n $y; set y [expr {$y - $pitch}] }
    set yVss [expr {$y - 0.6}]
    # channel C above
    set y [expr {$ntop + 1.5}]
    foreach n $chC { dict set ytr C,$n $y; set y [expr {$y + $pitch}] }
    set ypRow [expr {$y + 1.2}]
    # ---- risers: nets in more than one channel, and ports; placed in a gap between the nfet and
    # the pfet region so that every track runs only from its devices to the gap (short nets) ----
    set rnets {}
    foreach n [lsort -unique [concat $chA $chB $chC $ports]] {
        if {$n in {vdd vss}} continue
        set cnt [expr {($n in $chA) + ($n in $chB) + ($n in $chC)}]
        if {$cnt > 1 || $n in $ports} { lappend rnets $n }
    }
    set risers [dict create]
    set rx [expr {$xn + 0.6}]
    foreach n $rnets { dict set risers $n $rx; set rx [expr {$rx + $::cp::rpitch}] }
    # ---- pfets (right of the risers: no gate stub of one row can cross the other's) ----
    set xp0 [expr {$rx + 1.2}]
    set x $xp0
    foreach dv $devs {
        lassign $dv nm t model w len d g s
        if {$t ne "p"} continue
        lassign [cp::fingers $w] k wf
        for {set i 0} {$i < $k} {incr i} {
            set r [cp::fetdev P[incr idx] $model $x $ypRow $wf $len bot]
            lassign [dict get $r bbox] a b c e
            set x [expr {$c + 0.6}]
            lappend placed [list p $r $d $g $s]
        }
    }
    set xp $x
    set ptop -1e9; set pbot 1e9
    foreach p $placed { if {[lindex $p 0] eq "p"} { lassign [dict get [lindex $p 1] bbox] a b c e; set ptop [expr {max($ptop,$e)}]; set pbot [expr {min($pbot,$b)}] } }
    set y [expr {$ptop + 0.9}]
    foreach n $chA { dict set ytr A,$n $y; set y [expr {$y + $pitch}] }
    set yVdd [expr {$y + 0.6}]
    set xr [expr {$xp + 0.6}]
    set xl -0.8
    # ---- stubs ----
    set span [dict create]   ;# track key -> {xmin xmax}
    proc ::cp::span_add {spv key x} {
        upvar $spv sp
        if {[dict exists $sp $key]} { lassign [dict get $sp $key] a b; dict set sp $key [list [expr {min($a,$x)}] [expr {max($b,$x)}]] } else { dict set sp $key [list $x $x] }
    }
    foreach p $placed {
        lassign $p t r d g s
        lassign [dict get $r sd] sl sr
        set gp [dict get $r [expr {$t eq "n" ? "gate_top" : "gate_bot"}]]
        # the left strip is the source, the right strip the drain (symmetric device)
        foreach strip [list $sl $sr] net [list $s $d] {
            lassign $strip a b c e
            set xm [expr {($a+$c)/2.0}]
            if {$t eq "n"} {
                set yt [expr {$net eq "vss" ? $yVss : [dict get $ytr B,$net]}]
                ml::paint metal1 $a $yt $c $b
                if {$net ne "vss"} { ml::via1 $xm $yt; cp::span_add span B,$net $xm }
            } else {
                set yt [expr {$net eq "vdd" ? $yVdd : [dict get $ytr A,$net]}]
                ml::paint metal1 $a $e $c $yt
                if {$net ne "vdd"} { ml::via1 $xm $yt; cp::span_add span A,$net $xm }
            }
        }
        lassign $gp a b c e
        set xm [expr {($a+$c)/2.0}]
        set yt [dict get $ytr C,$g]
        if {$t eq "n"} { ml::paint metal1 $a $e $c $yt } else { ml::paint metal1 $a $yt $c $b }
        ml::via1 $xm $yt
        cp::span_add span C,$g $xm
    }
    # ---- tracks and risers ----
    dict for {key sp} $span {
        lassign [split $key ,] c n
        lassign $sp a b
        if {[dict exists $risers $n]} { set rx [dict get $risers $n]; set a [expr {min($a,$rx)}]; set b [expr {max($b,$rx)}]; ml::via2 $rx [dict get $ytr $key] }
        ml::wire metal2 $tw $a [dict get $ytr $key] $b [dict get $ytr $key]
    }
    set ytopR [expr {$yVdd + 1.2}]
    dict for {n rx} $risers {
        set ys {}
        foreach c {A B C} { if {[dict exists $ytr $c,$n]} { lappend ys [dict get $ytr $c,$n] } }
        set y1 [tcl::mathfunc::min {*}$ys]
        # only ports rise to the cell top (where the parent connects); other nets span their tracks
        set y2 [expr {$n in $ports ? $ytopR : [tcl::mathfunc::max {*}$ys]}]
        ml::wire metal3 0.3 $rx $y1 $rx $y2
    }
    # ---- wells, taps, rails ----
    set nwx1 [expr {$xp0 - 0.7}]; set nwx2 [expr {$xr + 0.4}]
    ml::paint nwell $nwx1 [expr {$pbot - 1.1}] $nwx2 [expr {$yVdd + 0.8}]
    ml::tapstrip nsub [expr {$xp0 - 0.3}] $yVdd [expr {$xr - 0.4}] $yVdd
    ml::tapmetal [expr {$xp0 - 0.3}] $yVdd [expr {$xr - 0.4}] $yVdd
    ml::tapstrip psub $xl $yVss [expr {$xn - 0.3}] $yVss
    ml::tapmetal $xl $yVss [expr {$xn - 0.3}] $yVss
    # second (li-only) tap strips on the channel-C side of each row (latch-up LU.2/LU.3 < 15 um)
    ml::tapstrip psub $xl [expr {$ntop + 0.6}] [expr {$xn - 0.3}] [expr {$ntop + 0.6}]
    ml::tapstrip nsub [expr {$xp0 - 0.3}] [expr {$pbot - 0.6}] [expr {$xr - 0.4}] [expr {$pbot - 0.6}]
    ml::label vdd metal1 [expr {$xp0 - 0.3}] [expr {$yVdd-0.165}] [expr {$xp0}] [expr {$yVdd+0.165}] 1
    ml::label vss metal1 $xl [expr {$yVss-0.165}] [expr {$xl+0.3}] [expr {$yVss+0.165}] 2
    set pn 3
    foreach n $ports {
        if {$n in {vdd vss}} continue
        set rx [dict get $risers $n]
        ml::label $n metal3 [expr {$rx-0.15}] [expr {$ytopR-0.6}] [expr {$rx+0.15}] [expr {$ytopR+0.15}] [incr pn]
        if {![dict exists $ytr A,$n] && ![dict exists $ytr B,$n] && ![dict exists $ytr C,$n]} { error "$subckt: port $n unused" }
    }
    dict set ::cp::logic $cell [dict create xp0 $xp0 risers $risers ytop $ytopR yvdd $yVdd yvss $yVss xl $xl xr $xr ports $ports]
    lappend ::CELLS $cell
}

# cp::portno ORDER N: the port number of N in a cell whose .subckt line lists ORDER (1 = first)
proc cp::portno {order n} {
    set i [lsearch -exact $order $n]
    if {$i < 0} { error "$n is not a port of the netlist's subckt ($order)" }
    return [expr {$i + 1}]
}
# cp::compose <cell> <partA> <partB> <joins>: a logic subckt drawn as two logic cells side by side
# (made by cp::logic_cell ... -keep/-drop), so that the fast part (the ring of ringosc) is a small
# cell with short tracks instead of sharing 100 um long channels with the divider.  vdd and vss
# rails of the parts are joined outside the parts (m1 below / above), each net of joins (a port of
# both parts) by m3 risers extended up + m4 over the top.  The cell's ports are labelled again on
# the composite (riser tops, rails) and ::cp::logic gets an entry usable by cp::make_top.
proc cp::compose {cell a b joins {jports {}}} {
    set ia [dict get $::cp::logic $a]; set ib [dict get $::cp::logic $b]
    set ba [ml::bbox $a]; set bb [ml::bbox $b]
    ml::newcell $cell
    set xa 0.0
    set xb [ml::g [expr {[lindex $ba 2] + 3.0 - [lindex $bb 0]}]]
    ml::place $a XA $xa 0.0
    ml::place $b XB $xb 0.0
    # vss: from the left end of each part's rail down to a common m1 rail below both parts
    set ybot [expr {min([lindex $ba 1], [lindex $bb 1]) - 1.5}]
    set xs {}
    foreach i [list $ia $ib] x [list $xa $xb] {
        set xv [expr {$x + [dict get $i xl] + 0.3}]
        ml::wire metal1 0.5 $xv [dict get $i yvss] $xv $ybot
        lappend xs $xv
    }
    ml::wire metal1 0.5 [lindex $xs 0] $ybot [lindex $xs 1] $ybot
    # vdd: from the left end of each part's rail (pfet region) up to a common m1 rail above both
    set ytop [expr {max([lindex $ba 3], [lindex $bb 3]) + 1.5}]
    set xs {}
    foreach i [list $ia $ib] x [list $xa $xb] {
        set xv [expr {$x + [dict get $i xp0] - 0.3}]
        # (at the rail's left end, clear of the first pfet's source strip and the parent's tie stack)
        ml::wire metal1 0.4 $xv [dict get $i yvdd] $xv $ytop
        lappend xs $xv
    }
    ml::wire metal1 0.4 [lindex $xs 0] $ytop [lindex $xs 1] $ytop
    # joined nets: m3 riser tops up to a m4 lane above the vdd rail
    set yl [expr {$ytop + 1.5}]
    set yj [dict create]
    foreach n $joins {
        dict set yj $n $yl
        set x1 [expr {$xa + [dict get [dict get $ia risers] $n]}]
        set x2 [expr {$xb + [dict get [dict get $ib risers] $n]}]
        foreach x [list $x1 $x2] i [list $ia $ib] {
            ml::wire metal3 0.3 $x [dict get $i ytop] $x $yl
            ml::via3 $x $yl
        }
        ml::wire metal4 0.5 $x1 $yl $x2 $yl
        set yl [expr {$yl + 1.5}]
    }
    # ports of the composite: the ports of the parts that are not joined
    # port numbers: the places in the netlist's .subckt line of the composite (the extracted cell
    # lists its ports as the netlist does: post-layout benches instantiate it by position, and
    # flow/lvs.tcl holds the order)
    set order [spice::ports $cell]
    set risers [dict create]
    set ycell [expr {$yl + 0.5}]
    ml::label vdd metal1 [expr {[lindex $xs 0]-0.25}] [expr {$ytop-0.25}] [expr {[lindex $xs 0]+0.25}] [expr {$ytop+0.25}] [cp::portno $order vdd]
    ml::label vss metal1 [expr {$xa + [dict get $ia xl] + 0.05}] [expr {$ybot-0.25}] [expr {$xa + [dict get $ia xl] + 0.55}] [expr {$ybot+0.25}] [cp::portno $order vss]
    foreach i [list $ia $ib] x [list $xa $xb] {
        foreach n [dict get $i ports] {
            if {$n in {vdd vss} || $n in $joins} continue
            set rx [expr {$x + [dict get [dict get $i risers] $n]}]
            # extend the port riser to the composite's top so that the parent connects above it
            ml::wire metal3 0.3 $rx [dict get $i ytop] $rx $ycell
            ml::label $n metal3 [expr {$rx-0.15}] [expr {$ycell-0.6}] [expr {$rx+0.15}] [expr {$ycell}] [cp::portno $order $n]
            dict set risers $n $rx
        }
    }
    # jports: joined nets that are also ports of the composite (nonoverlap's phi1/phi2), labelled on
    # part b's riser, extended from its m4 lane up to the composite's top
    foreach n $jports {
        set rx [expr {$xb + [dict get [dict get $ib risers] $n]}]
        ml::wire metal3 0.3 $rx [dict get $yj $n] $rx $ycell
        ml::label $n metal3 [expr {$rx-0.15}] [expr {$ycell-0.6}] [expr {$rx+0.15}] [expr {$ycell}] [cp::portno $order $n]
        dict set risers $n $rx
    }
    # entry for cp::make_top: vdd/vss tie points are those of part a (joined to b above)
    dict set ::cp::logic $cell [dict create xp0 [expr {$xa + [dict get $ia xp0]}] risers $risers ytop $ycell \
        yvdd [dict get $ia yvdd] yvss [dict get $ia yvss] xl [expr {$xa + [dict get $ia xl]}] \
        xr [expr {$xb + [dict get $ib xr]}] ports [concat vdd vss [dict keys $risers]]]
    lappend ::CELLS $cell
}
