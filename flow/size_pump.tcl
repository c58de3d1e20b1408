#!/usr/bin/env tclsh
# Size the four-stage two-branch charge pump (cp4) and the Dickson comparison (dickson4) from the
# fluctuation equation (Ker et al., eq. (1)) with the parasitic capacitance of each pump node fed back.
#   tclsh flow/size_pump.tcl ?-vdd 1.8? ?-vclk 1.65? ?-cparfile cells/cp4/cp4_cpar.tsv?
#                            ?-cpar F? ?-cparx K? ?-out file?
# The equation per stage, the two views of Cpar (sch: device C of the schematic; lay: extracted wiring
# + device C with the layout's junctions, extracted fringe and series middle node) and the parasitic
# table are in flow/pump_eq.tcl.  -cpar F sets the wiring part of every pump node to F (farad)
# instead of the table's; -cparx K multiplies every pump node's Cpar (both views) by K.
#
# What is solved.  The variables the design owns: the clock frequency (the ring oscillator's node
# capacitor cp_osc_wc sets it), the switch width w (= wn = wp) and the last clock driver's width.
# The ring's node capacitor is stepped down its 0.05 um grid (the clock up); for each step w and
# the driver follow from their rules below, and the first step at which every target holds is
# taken: the slowest clock, i.e. the least ring and driver power, that meets them.  Targets:
#   Vout at 5 uA, tt (VDD, Vclk, f)                         >= cp4_vout5_tt limit + M
#   Vout at 5 uA, worst (0.9 VDD, vclk_lo, klo*f)           >= cp4_vout5_ss limit + M
#   Vout at 20 uA, worst (0.9 VDD, vclk_lo, klo*f)          >= cp4_vout20 limit + M
#   the same three on the lay view against the post-layout rows (cp4_pex_*) + Mlay, with the
#   layout's clock (the extracted ring's);
#   switch gate stress (sch view): right after a clock edge the opposite pump nodes of a stage
#   differ by the coupled swing plus the droop of the packet just delivered,
#   vclk_hi*T_k + (Iomax/2)/(kst*f*Ce_k) <= cp4_vgd limit - Mg (|Vgd| of the switch whose gate
#   and drain are the two nodes);
#   the clock within cp4_fosc_lo/hi over the ring's spread (klo, khi), khi*f at most 90 % of the
#   high bound.
# When no step meets every target, the script stops with an error that names the limiting term:
# charge sharing (Vclk*C/(C+Cpar) alone misses the target at any clock) or the load term
# (Io/(f*(C+Cpar)) still too large at the fastest clock the oscillator rows allow).
# Writes cells/cp4/cp4_sizes.spice (.param lines included by every cp4/dickson4 netlist) and prints
# the predicted Vout per target.  Deterministic: the same inputs give the same file.
set ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $ROOT flow common.tcl]
source [file join $ROOT flow pump_eq.tcl]

# ---- inputs (design point) -------------------------------------------------------------
array set P {
    -vdd 1.8 -vclk 1.65 -n 4 -c 1e-12 -cpar {} -cparx 1 -cparfile cells/cp4/cp4_cpar.tsv
    -out cells/cp4/cp4_sizes.spice
}
foreach {k v} $argv {
    if {![info exists P($k)]} { die "unknown option $k" }
    set P($k) $v
}
foreach k {-vdd -vclk -n -c -cparx} {
    if {![verdict::is_number $P($k)] || $P($k) <= 0} { die "$k must be a positive number, not '$P($k)'" }
}
if {$P(-cpar) ne {} && (![verdict::is_number $P(-cpar)] || $P(-cpar) < 0)} {
    die "-cpar must be a capacitance in farad >= 0, not '$P(-cpar)'"
}
set vdd $P(-vdd); set vclk $P(-vclk); set n $P(-n); set C $P(-c)
set vmin [expr {0.9*$vdd}]          ;# the lowest supply corner (flow/corners.tcl)
# Targets: the spec's limits plus a margin.  M (schematic view) covers what eq. (1) leaves out: the
# transfer switches' own drops (eq. (1) minus simulation at tt: ~0.1 V at 20 uA, bench cp4_eq1) and
# the step to the layout.  Mlay (layout view, which already holds the extracted Cpar and the extracted
# ring's clock) covers what the extraction adds besides: eq. (1) on the layout's Cpar and clock
# stands 0.22-0.24 V above the extracted pump's Vout at 5 uA (bench cp4_pex_eq1, tt and ss), the
# slower clock edges and the rail's drop; Mlay leaves ~0.06 V above that.
set M 0.5; set Mlay 0.3
set spec [spec_rows]
proc lim {id} { dict get $::spec $id limit }
set Mg [lim cp4_integ_method]
set vclk_lo [lim cp4_vclk_min]  ;# the rail's guaranteed low bound while regulating
# vclk_hi: the rail's highest value at the highest supply (cp4_vclk over process x temperature
# measures 1.796 V at snfp -40 C; its row allows 1.85 V).
set vclk_hi 1.80
# The ring's frequency over the corners relative to tt (it follows the bias current and the node
# capacitance; the 45-corner sign-off measures 0.77x at ss 1.62 V -40 C, 1.23x at ff 1.98 V -40 C and
# at least 0.97x at the highest supply, where the rail and the stress are highest).
set klo 0.77; set khi 1.23; set kst 0.97
set io5 5e-6; set io20 20e-6; set iomax 30e-6
set vsw20 [lim cp4_outsw20]

# ---- the parasitic table ----------------------------------------------------------------
if {[catch {peq::load [file join $ROOT $P(-cparfile)]} err]} { die $err }
set peq::wire $P(-cpar); set peq::scale $P(-cparx); set peq::C $C
if {$P(-cpar) ne {}} { set cparsrc "wiring given with -cpar [expr {$P(-cpar)*1e15}] fF" } else { set cparsrc "$P(-cparfile)" }
if {$P(-cparx) != 1} { append cparsrc ", x$P(-cparx)" }

# ---- technology constants (device characterisation, toolchain.md §1) ------------------
set ca   2.0e-15     ;# MIM F/um^2 (kit model sw_cap_mim_ca, nominal)
set dw   0.15        ;# MIM dW = dL (sw_cap_mim_dw) in um
set vmim 5.0         ;# MIM plate-voltage validity limit (V)
set vmax [expr {$vdd*1.1}]   ;# highest supply corner
# Switch on-resistance x width at the worst corner (ss, 125 C, |Vgs| ~ 1.45 V, linear region),
# from devchar Idsat scaled: R*W ~ Vov/(2*Idsat/um).  kOhm*um.
set rn_w 3.0
set rp_w 7.0
# logic / driver saturation current per um at ss 1.62 V (uA/um)
set idn_ss 330.0

# ---- pump capacitors: single section or series sections --------------------------------
proc mimside {cf} { global ca dw; return [format %.2f [expr {sqrt($cf/$ca) - $dw}]] }
# Stage k capacitor holds ~k*Vclk DC (its top plate sits at the stage input k*VDD).
set stagecap {}
for {set k 1} {$k <= $n} {incr k} {
    set vdc [expr {$k*$vmax}]
    set ns [expr {int(ceil($vdc/(0.9*$vmim)))}]
    lappend stagecap $ns
}
set ns_max [tcl::mathfunc::max {*}$stagecap]
if {$ns_max > 2} { die "a stage needs $ns_max series sections; netlist supports 2" }
# Output capacitor 10 pF: sections so that each holds <= 0.7*vmim at the open-circuit Vout.
set cout 10e-12
set voc [expr {$vmax*($n+1)}]
set nout [expr {int(ceil($voc/(0.7*$vmim)))}]
if {$nout != 3} { die "output cap needs $nout sections; cp4.spice has 3 (edit netlist)" }

# ---- eq. (1) per stage (flow/pump_eq.tcl) at switch width w = wn = wp -------------------
set peq::stagecap $stagecap
proc vout {view w vsup vc f io} { global vsw20 io20; lindex [peq::pump $view $w $w $vsup $vc $f $io [expr {$vsw20*$io/$io20}]] 1 }
# the charge-sharing bound: Vout with no load term (an infinitely fast clock), the drop at Io kept
proc vshare {view w vsup vc io} { global vsw20 io20; lindex [peq::pump $view $w $w $vsup $vc 1.0 0.0 [expr {$vsw20*$io/$io20}]] 1 }
proc cpar {view k w} { peq::cpar $view $k $w $w }
proc gstress {w f} { global vclk_hi iomax kst; peq::gstress sch $w $w $vclk_hi [expr {$kst*$f}] $iomax }

# ---- ring oscillator (cells/cp4/ringosc.spice): five current-starved stages at the pump clock ----
# Each stage is a short core pair (Wn/Wp oscwn/oscwp, L 0.15) between a starving pfet and nfet (L
# oscls) biased from the regulator's reference diode XMR (W/L 1/1 at ~10 uA): starving nfet W oscwsn
# (mirror 1:oscwsn), starving pfet W oscwsp through the bias branch XMB0 (oscwb) -> pfet diode XMB1
# (oscwbp): Istarve = oscwsn x 10 uA both ways, so the rising and falling edges match (duty ~50 %,
# no divider).  Each node carries an nfet gate capacitor W = L = oscwc:
#   stage delay td = Cnode (Vclk/2) / Istarve,  f = 1/(2 x 5 x td) = Istarve / (5 Cnode Vclk)
# The frequency follows the bias current and Cnode, not the rail or the core devices' drive.  The
# short core devices carry little channel charge: an input edge kicks the next node a few per cent
# of the swing past the rails (a long-channel core couples ~13 % of its swing, ~0.2 V past vclk).
# After layout each node also carries its wiring (cwring below).
set cox 8.4e-15          ;# nfet gate capacitance per um^2 (inversion)
set oscwn 0.42; set oscwp 0.84; set oscls 1
set oscwsn 3; set oscwsp 6; set oscwb 1; set oscwbp 2
set istarve [expr {$oscwsn*10e-6}]
# core gates and drain junctions on each node, besides the capacitor (~2.5 fF)
set ccore 2.5e-15
# The layout's ring: the ring alone, extracted, runs at f_lay against f_sch for the schematic ring
# with the same node capacitor wc0 (bench cp4_ring_lay, table rows ring_f): its wiring adds
# cwring = Cnode(wc0)*(f_sch/f_lay - 1) to every node (more than the extracted node-to-node wiring
# alone, the ring rows of the table: the starved internal nodes and the layout's junctions count too).
if {[catch {
    set wc0 [peq::tab ring_f wc]
    set cwring [expr {($ccore + $cox*$wc0*$wc0)*([peq::tab ring_f sch]/[peq::tab ring_f lay] - 1.0)}]
} err]} { die $err }
proc fring {wc cw} { global istarve ccore cox vclk; expr {$istarve/(5.0*($ccore + $cox*$wc*$wc + $cw)*$vclk)} }

# ---- switches: charge transfer path PA(k) + NA(k+1) settles in the half period --------
# Charge moves from pump node k to pump node k+1 through two switches in series, effective
# capacitance (C+Cpar)/2; require 3 time constants (worst-corner R) within half a period at the
# clock minus the non-overlap gap, with the path resistance rn_w/w + rp_w/(2w).  3 time constants,
# not 5, and the pfet's term at half weight: the switches also conduct BACK during the gap (both
# pfets while both clocks are low), and that grows with w.  With 5 tau (wn 5.5 / wp 11 um at
# 100 MHz) the two branches drift apart at tt 5 uA after ~5 us (stage-3 |xa-xb| 2.97 V); wn 2.5 /
# wp 5 um stays at 1.85 V.  pfet = nfet width (not 2 x wn, for eff20): the non-overlap gap is the
# time both clocks are low, both pump nodes of a stage are low and BOTH pfets conduct back from the
# stage output (nfets are off then).  That charge is pumped again every period: a loss in Vout and
# in the clock drivers' current.  Measured (a power-breakdown deck, cp4 + 20 uA, 4 us, tt 1.8 V
# 27 C, long-channel ring): wp 5.0 -> 2.5 um: Vout 7.650 -> 7.709 V, supply current 397 -> 377 uA,
# eff20 20.9 -> 22.1 %; wp 1.5: 7.677 V / 22.6 %; wp 1.0: 7.568 V (slower to settle) / 22.5 %.
# The schematic gap is 0.25-0.46 ns at 100 MHz -> tgap 0.5 ns.  Widths on a 0.5 um grid, >= 1 um.
set tgap 0.5e-9
proc wswitch {f} {
    global tgap rn_w rp_w C n
    set w 1.0
    while {$w <= 10.0} {
        set ok 1
        set r [expr {($rn_w*1e3 + $rp_w*1e3/2.0)/$w}]
        for {set k 1} {$k <= $n} {incr k} {
            set ce [expr {$C + [cpar lay $k $w]}]
            if {3.0*$r*$ce/2.0 > 0.5/$f - $tgap} { set ok 0; break }
        }
        if {$ok} { return $w }
        set w [expr {$w + 0.5}]
    }
    return {}
}

# ---- the solve: the slowest clock on the ring's grid that meets every target ----------------
set targets {}
foreach {v pre m} [list sch cp4_ $M lay cp4_pex_ $Mlay] {
    lappend targets [list $v "Vout5 tt"    $vdd  $vclk    1.0  $io5  [expr {[lim ${pre}vout5_tt] + $m}] ${pre}vout5_tt $m]
    lappend targets [list $v "Vout5 worst" $vmin $vclk_lo $klo $io5  [expr {[lim ${pre}vout5_ss] + $m}] ${pre}vout5_ss $m]
    lappend targets [list $v "Vout20 worst" $vmin $vclk_lo $klo $io20 [expr {[lim ${pre}vout20] + $m}] ${pre}vout20 $m]
}
set gmax [expr {[lim cp4_vgd] - $Mg}]
set fhi [expr {0.9*[lim cp4_fosc_hi]*1e6/$khi}]
set flo [expr {[lim cp4_fosc_lo]*1e6/$klo}]
set chosen {}; set last {}
for {set i 60} {$i >= 10} {incr i -1} {
    set wc [expr {$i/20.0}]
    set fs [fring $wc 0.0]; set fl [fring $wc $cwring]
    if {$fs > $fhi} break
    if {$fs < $flo} continue
    set w [wswitch $fs]
    if {$w eq {}} { set last [list $wc $fs $fl {} {switch settling: no width up to 10 um moves the charge in 3 time constants}]; continue }
    set miss {}
    foreach t $targets {
        lassign $t v name vs vc kf io tgt row m
        set f [expr {($v eq "sch" ? $fs : $fl)*$kf}]
        set vo [vout $v $w $vs $vc $f $io]
        if {$vo < $tgt} { lappend miss [list $v $name $vo $tgt $row $vs $vc $io $m] }
    }
    set g [gstress $w $fs]
    if {$g > $gmax} { lappend miss [list sch "gate stress" $g $gmax cp4_vgd] }
    set last [list $wc $fs $fl $w $miss]
    if {$miss eq {}} { set chosen $last; break }
}
if {$chosen eq {}} {
    # name the limiting term at the fastest clock allowed
    lassign $last wc fs fl w miss
    if {$w eq {}} { die "no sizes meet the targets: limiting term: $miss (clock [format %.1f [expr {$fs/1e6}]] MHz)" }
    set why {}
    foreach m $miss {
        lassign $m v name val tgt row vs vc io mg
        if {$name eq "gate stress"} {
            set share [expr {$vclk_hi*[peq::tk {*}[peq::caps sch 1] [cpar sch 1 $w]]}]
            lappend why "gate stress [format %.3f $val] V > [format %.3f $tgt] V ($row - $Mg): [expr {$share > $tgt ? "charge sharing vclk_hi*C/(C+Cpar) alone is [format %.3f $share] V" : "load term (Iomax/2)/(f*(C+Cpar)) at the fastest clock allowed"}]"
            continue
        }
        set vsh [vshare $v $w $vs $vc $io]
        if {$vsh < $tgt} {
            lappend why "$name ($v, $row + $mg V = [format %.2f $tgt] V): limiting term Vclk*C/(C+Cpar), charge sharing: [format %.3f $vsh] V at any clock (Cpar [format %.1f [expr {[cpar $v 1 $w]*1e15}]] fF at stage 1)"
        } else {
            lappend why "$name ($v, $row + $mg V = [format %.2f $tgt] V): limiting term Io/(f*(C+Cpar)), the load droop: [format %.3f $val] V at the fastest clock the oscillator rows allow ([format %.1f [expr {$fs/1e6}]] MHz, [format %.1f [expr {$fl/1e6}]] MHz after layout)"
        }
    }
    die "no clock meets the targets with Cpar from $cparsrc:\n  [join $why "\n  "]"
}
lassign $chosen oscwc f flay w
set wn $w; set wp $w
set ln 0.15; set lp 0.15

# ---- clock driver: final inverter drives n pump caps + their phase net ---------------------
# Load of one phase: the n pump caps as the clock plate sees them (each stage's series value with
# its extracted fringe and middle node) plus the phase net's extracted wiring and twice its C to
# the other phase (anti-phase).
set cload [expr {max([peq::tab phase phi1], [peq::tab phase phi2]) + 2.0*[peq::tab phase_x phi1]}]
for {set k 1} {$k <= $n} {incr k} { set cload [expr {$cload + [peq::cek {*}[peq::caps lay $k] 0.0]}] }
# 10-90 % edge at ss 1.62 V: 3 ns (not 1 ns, for eff20): with 1 ns edges the drivers' own switched C
# is the largest loss.  Measured power breakdown with 1 ns drivers (tt 1.8 V 27 C, 20 uA, long-channel
# ring): total 397 uA + 10 uA en: ring 93, non-overlap + driver stages 1-2 35, driver stages 3-4 225
# (of which ~80 uA is the pump's own charge n*Io), regulator quiescent 25, stage-1 input 20 uA.  A
# 3 ns edge is still short against the half period at ss.
set tedge 3.0e-9
set req [expr {$tedge/(2.2*$cload)}]
set wdn [expr {ceil(0.75*$vmin/($idn_ss*1e-6)/$req)}]
# taper 3 (not 4) and NOR gates of 1.0 um (not the 0.42/1.0 um logic default): in the
# layout each small node of the non-overlap path carries ~15-45 fF of wiring, which made the
# extracted non-overlap gap 1.0-1.5 ns (schematic 0.34 ns) and let the pump's branches drift apart
# (cells/cp4/LAYOUT_NOTES.md#gap); stronger first stages make their own gate load dominate again.
# Widths on a 0.1 um grid: the layout splits W into equal fingers of <= 6 um on the 0.005 um grid.
# NOR pfets 1.0 um (not 2.5; nfets 1.0), for cp4_nonoverlap >= 0.2 ns at ff_max_m40: only the gap
# path is slowed.  The gap is: the falling phase crosses the NOR threshold ->
# NOR output rises (NOR pfets) -> drv1 nfet -> drv2 pfet -> drv3 nfet -> drv4 pfet -> the other phase
# rises; the falling phase goes through the NOR nfets, drv1 pfet, drv2 nfet, drv3 pfet, drv4 nfet.
set novwn 1.0; set novwp 1.0
# Driver stages 1-2 are 1.3 and 3.9 um nfets (pfets 2.5x), not scaled with the last stage: their nets are
# wiring-dominated after layout and set most of the extracted gap (LAYOUT_NOTES.md#gap), so they do not
# follow the smaller last stage.  Stage 4: nfet wdn (falling phase edge), pfet 1.5 x wdn (not 2.5x:
# the slower rising edge lengthens the gap on the 4 pF phase net, i.e. on device C, which the
# extraction changes little); stage 3: pfet 2.5 x wdn/3, nfet wdn/8 (slower d3 fall = later rise).
# Measured (cp4 + 20 uA, 4 us, ff 1.98 V -40 C, wp = wn, long-channel ring L 0.8): symmetric stages
# 3-4 (4/10, 12/30 um) with NOR 1.0/2.5: gap 0.160/0.164 ns; NOR pfet 1.25, drv3 nfet wdn/6, drv4
# pfet 1.5 wdn: 0.220/0.214 ns (flow bench cp4_load ff_max_m40: 0.201 ns, too close to 0.2); NOR pfet
# 1.0 and drv3 nfet wdn/8: 0.244/0.241 ns.  The extracted gap grows with it (cp4_pex_load with the
# 1.25/wdn-6 sizes: tt 0.757/0.692 ns, ss 0.953/0.872 ns, branches stable: stage-3 mean 0.03 V): with
# the pfets at wp = wn the back-conduction per ns of gap is half of what drifted at ~1.3 ns before.
proc wdrv {w} { expr {max(0.42, round($w*10)/10.0)} }
set drv [list {1.3 3.3} {3.9 9.8} [list [wdrv [expr {$wdn/8.0}]] [wdrv [expr {$wdn/3.0*2.5}]]] [list [wdrv $wdn] [wdrv [expr {$wdn*1.5}]]]]

# ---- clock-rail regulator (cells/cp4/clkreg.spice) --------------------------------------
# Reference: one diode nfet W/L 1/1 at ~10 uA (near its zero-TC current, vr ~0.88 V) fed from en
# by res_xhigh_po (~7.2 kOhm per um of length, w 0.35): L = (VDD - vr)/10 uA.
# Balanced transconductor: pair XMA/XMB on a tail of rg_wt x 10 uA; the pass-mirror diode XMD takes
# I_A + I_0 - I_B (XMBM mirrors I_B into it, XMC sinks I_0 = rg_wc x 10 uA), so the pair sits near
# balance over the whole load range (pass current = np x (I_A - I_B + I_0)) and the DC offset is
# small: vclk = vr (1 + RD1/RD2).
set rg_vr 0.88
set rg_lref [expr {round(($vdd - $rg_vr)/10e-6/7.2e3*2)/2.0}]
set rg_ld2 25
set rg_ld1 [expr {round($rg_ld2*($vclk/$rg_vr - 1.0)*2)/2.0}]
# soft start: RSS (L=340, 2.45 Mohm) x CSS (nfet gate 5x5 um): tau ~0.7 us
# pass mirror 1:np of I_0 at balance (np x I_0 = 200 uA, the drivers' and ring's typical draw);
# current limit np x (tail + I_0) = 1 mA
set rg_wt 2; set rg_wc 0.5; set rg_np 40
# decoupling: nfet gate caps 10x10 um x mdec (~0.8 pF each): mdec=100 ~ 80 pF on vclk

# ---- well diodes (intended layout footprint per stage) --------------------------------
# isolated p-well holding the two nfets, DNW holding p-well and the pfet n-well.
set pw_x [expr {2*$wn + 6.0}]; set pw_y 6.0
set dn_x [expr {$pw_x + 2*$wp + 10.0}]; set dn_y 12.0

# ---- report ------------------------------------------------------------------------------
puts "cp4 sizing: VDD=$vdd V Vclk=$vclk V n=$n C=[expr {$C*1e12}] pF; Cpar from $cparsrc"
puts "chosen: ring node cap W=L=$oscwc um -> clock [format %.1f [expr {$f/1e6}]] MHz (after layout [format %.1f [expr {$flay/1e6}]] MHz, the layout adds [format %.1f [expr {$cwring*1e15}]] fF per ring node); switches wn=wp=$wn um; last driver nfet $wdn um"
puts [format "%-5s %-14s %-8s %-8s %-10s %-10s %-8s" view target VDD Vclk "f (MHz)" "Vout (V)" "target"]
foreach t $targets {
    lassign $t v name vs vc kf io tgt row m
    set fx [expr {($v eq "sch" ? $f : $flay)*$kf}]
    puts [format "%-5s %-14s %-8.3f %-8.3f %-10.1f %-10.3f %-8.2f" $v $name $vs $vc [expr {$fx/1e6}] [vout $v $wn $vs $vc $fx $io] $tgt]
}
puts [format "gate stress (sch, %.0f uA, vclk_hi %.2f V): %.3f V (target <= %.3f V)" [expr {$iomax*1e6}] $vclk_hi [gstress $wn $f] $gmax]
puts [format "%-6s %-12s %-12s %-12s %-10s" stage "Cpar sch fF" "Cpar lay fF" "T lay" "dV5 tt lay"]
lassign [peq::pump lay $wn $wn $vdd $vclk $flay $io5 [expr {$vsw20*$io5/$io20}]] dvl
for {set k 1} {$k <= $n} {incr k} {
    puts [format "%-6s %-12.2f %-12.2f %-12.4f %-10.3f" $k [expr {[cpar sch $k $wn]*1e15}] [expr {[cpar lay $k $wn]*1e15}] [peq::tk {*}[peq::caps lay $k] [cpar lay $k $wn]] [lindex $dvl [expr {$k-1}]]]
}
puts "stage cap sections: $stagecap; output cap: $nout series sections of [expr {$nout*$cout*1e12}] pF (open-circuit Vout [format %.2f $voc] V)"
puts "driver: load [format %.2f [expr {$cload*1e12}]] pF, Req [format %.0f $req] Ohm, widths $drv"

# ---- write .param file --------------------------------------------------------------------
set c1 [mimside $C]
set c2 [mimside [expr {2*$C}]]
set cdk [mimside [expr {2*$C}]]
set coutsec [expr {$nout*$cout}]
# output-cap section as m parallel squares of <= 50 um side
set com [expr {int(ceil($coutsec/($ca*50.0*50.0)))}]
set cos [mimside [expr {$coutsec/$com}]]
set lines {}
set stages {}; for {set k 1} {$k <= $n} {incr k} { lappend stages $k }
lappend lines "* cp4 / dickson4 device sizes. GENERATED by flow/size_pump.tcl - do not edit."
lappend lines "* inputs: vdd=$vdd vclk=$vclk n=$n C=$C cpar=[expr {$P(-cpar) eq {} ? "table" : $P(-cpar)}] cparx=$P(-cparx) ($cparsrc)"
lappend lines "* clock [format %.1f [expr {$f/1e6}]] MHz (after layout [format %.1f [expr {$flay/1e6}]] MHz); Cpar stage 1-$n sch [join [lmap k $stages {format %.1f [expr {[cpar sch $k $wn]*1e15}]}] /] fF, lay [join [lmap k $stages {format %.1f [expr {[cpar lay $k $wn]*1e15}]}] /] fF"
lappend lines ".param cp_wn=$wn cp_ln=$ln cp_wp=$wp cp_lp=$lp"
lappend lines ".param cp_cw=$c1 cp_cl=$c1 cp_cm=1"
lappend lines ".param cp_cw2=$c2 cp_cl2=$c2 cp_cm2=1"
lappend lines ".param cp_pw_area=[format %.1f [expr {$pw_x*$pw_y}]] cp_pw_perim=[format %.1f [expr {2*($pw_x+$pw_y)}]]"
lappend lines ".param cp_dnw_area=[format %.1f [expr {$dn_x*$dn_y}]] cp_dnw_perim=[format %.1f [expr {2*($dn_x+$dn_y)}]]"
lappend lines ".param cp_cow=$cos cp_col=$cos cp_com=$com"
lappend lines ".param dk_cw=$cdk dk_cl=$cdk dk_wn=$wn dk_ln=$ln"
set i 0
foreach np $drv {
    incr i
    lassign $np w wpd
    lappend lines ".param cp_drv${i}n=$w cp_drv${i}p=$wpd"
}
lappend lines ".param cp_lg_wn=0.42 cp_lg_wp=1.0 cp_lg_l=0.15 cp_nov_wn=$novwn cp_nov_wp=$novwp"
lappend lines ".param cp_osc_wn=$oscwn cp_osc_wp=$oscwp cp_osc_l=0.15 cp_osc_wsn=$oscwsn cp_osc_wsp=$oscwsp cp_osc_ls=$oscls cp_osc_wb=$oscwb cp_osc_wbp=$oscwbp cp_osc_wc=$oscwc"
lappend lines ".param cp_rg_lref=$rg_lref cp_rg_wr=1 cp_rg_lr=1 cp_rg_lss=340 cp_rg_wss=5 cp_rg_mss=1"
lappend lines ".param cp_rg_wt=$rg_wt cp_rg_wi=20 cp_rg_li=0.5 cp_rg_wd=4 cp_rg_lp=0.5 cp_rg_np=$rg_np cp_rg_wc=$rg_wc"
lappend lines ".param cp_rg_ld1=$rg_ld1 cp_rg_ld2=$rg_ld2 cp_rg_wdec=10 cp_rg_mdec=100"
set fh [open [file join $ROOT $P(-out)] w]
puts $fh [join $lines \n]
close $fh
puts "wrote $P(-out)"
