#!/usr/bin/env tclsh
# Size the four-stage two-branch charge pump (cp4) and the Dickson comparison (dickson4).
#   tclsh flow/size_pump.tcl ?-vdd 1.8? ?-vclk 1.6? ?-f 100e6? ?-io 5e-6? ?-n 4? ?-c 1e-12? ?-cpar F? ?-out file?
# Per-stage fluctuation (Ker eq. 1, one branch carries Io/2 per period in the two-branch pump):
#   dV = Vclk*C/(C+Cpar) - (Io/2)/(f*(C+Cpar))        Vout ~ VDD + n*dV  (switches, no Vt loss)
# Vclk is the regulated clock rail (cells/cp4/clkreg.spice, ~1.6 V; VDD at the 1.62 V corner,
# where the regulator is in drop-out), not VDD: the pump switch |Vgs|/|Vgd| ~ Vclk + droop.
# f = 100 MHz: the per-stage droop I/(f C) adds to the overstress; half of it at 50 MHz.
# Cpar (pump-node parasitic) defaults to the hand estimate below; when layout extraction exists,
# build/pex/cp4/cpar.txt (lines "<node> <farad>") is read and the largest value is used.
# Writes cells/cp4/cp4_sizes.spice (.param lines included by every cp4/dickson4 netlist).
# The output is deterministic: rerunning with the same inputs gives the same file.
set ROOT [file normalize [file join [file dirname [info script]] ..]]

# ---- inputs (design point) -------------------------------------------------------------
array set P {
    -vdd 1.8 -vclk 1.65 -vmin 1.62 -f 100e6 -fmin 50e6 -io 5e-6 -n 4 -c 1e-12 -cpar 50e-15
    -out cells/cp4/cp4_sizes.spice
}
foreach {k v} $argv {
    if {![info exists P($k)]} { puts stderr "unknown option $k"; exit 2 }
    set P($k) $v
}
set vdd $P(-vdd); set vclk $P(-vclk); set f $P(-f); set io $P(-io); set n $P(-n); set C $P(-c)
set cpar $P(-cpar); set cparsrc "hand estimate (doc/hand_analysis.md)"
set cparf [file join $ROOT build pex cp4 cpar.txt]
# an explicit -cpar on the command line wins over the extraction result
if {"-cpar" in $argv} {
    set cparsrc "given with -cpar"
} elseif {[file readable $cparf]} {
    set fh [open $cparf]; set mx 0
    foreach line [split [read $fh] \n] {
        if {[regexp {^\s*(\S+)\s+([-+0-9.eE]+)\s*$} $line -> node val] && $val > $mx} { set mx $val }
    }
    close $fh
    if {$mx > 0} { set cpar $mx; set cparsrc "extracted (build/pex/cp4/cpar.txt, largest node)" }
}

# ---- technology constants (device characterisation, toolchain.md §1) ------------------
set ca   2.0e-15     ;# MIM F/um^2 (kit model sw_cap_mim_ca, nominal)
set dw   0.15        ;# MIM dW = dL (sw_cap_mim_dw) in um
set vmim 5.0         ;# MIM plate-voltage validity limit (V)
set vmax [expr {$vdd*1.1}]   ;# highest supply corner
# Switch on-resistance x width at the worst corner (ss, 125 C, |Vgs| ~ 1.45 V, linear region),
# from devchar Idsat scaled: R*W ~ Vov/(2*Idsat/um).  kOhm*um.
set rn_w 3.0
set rp_w 7.0
# logic / driver saturation current per um at ss 1.62 V (uA/um) and gate cap per um of W
set idn_ss 330.0
set cg_um  1.6e-15    ;# gate cap per um of width at L=0.15 (Cox*L + overlap)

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
if {$ns_max > 2} { puts stderr "a stage needs $ns_max series sections; netlist supports 2"; exit 1 }
# Output capacitor 10 pF: sections so that each holds <= 0.7*vmim at the open-circuit Vout.
set cout 10e-12
set voc [expr {$vmax*($n+1)}]
set nout [expr {int(ceil($voc/(0.7*$vmim)))}]
if {$nout != 3} { puts stderr "output cap needs $nout sections; cp4.spice has 3 (edit netlist)"; exit 1 }

# ---- switches: charge transfer path PA(k) + NA(k+1) settles in the half period --------
# Charge moves from pump cap k to pump cap k+1 through two switches in series, effective
# capacitance C/2; require 3 time constants (worst-corner R) within half a period at the design
# clock minus
# the non-overlap gap.
# The schematic gap is 0.25-0.46 ns at 100 MHz -> tgap 0.5 ns; 3 time constants, not 5: the
# switches also conduct BACK during the gap (both pfets while both clocks are low), and that grows
# with W.  With 5 tau (wn 5.5 / wp 11 um at 100 MHz) the two branches drift apart at tt 5 uA after
# ~5 us (stage-3 |xa-xb| 2.97 V); wn 2.5 / wp 5 um stays at 1.85 V.
set tgap 0.5e-9
set thalf [expr {0.5/$f - $tgap}]
set rmax [expr {$thalf/3.0/($C/2.0)}]
# Rn/W + Rp/(2W) = rmax  (pfet twice the nfet width)
set wn [expr {($rn_w*1e3 + $rp_w*1e3/2.0)/$rmax}]
set wn [expr {max(1.0, ceil($wn*2)/2.0)}]
# pfet = nfet width (not 2 x wn, for eff20): the non-overlap gap is the time both
# clocks are low, both pump nodes of a stage are low and BOTH pfets conduct back from the stage output
# (nfets are off then).  That charge is pumped again every period: a loss in Vout and in the clock
# drivers' current.  Measured (a power-breakdown deck, cp4 + 20 uA, 4 us, tt 1.8 V 27 C, long-channel ring):
# wp 5.0 -> 2.5 um: Vout 7.650 -> 7.709 V, supply current 397 -> 377 uA, eff20 20.9 -> 22.1 %;
# wp 1.5: 7.677 V / 22.6 %; wp 1.0: 7.568 V (slower to settle) / 22.5 %.  wn keeps the criterion above.
set wp $wn
set ln 0.15; set lp 0.15

# ---- parasitic of a pump node, predicted Vout ------------------------------------------
set alpha [expr {$C/($C+$cpar)}]
proc dv {v io fr} { global C cpar; expr {$v*$C/($C+$cpar) - ($io/2.0)/($fr*($C+$cpar))} }

# ---- clock driver: final inverter drives n pump caps + bottom-plate parasitic ---------
set cbot 0.05           ;# bottom-plate (m3) to substrate, fraction of C
set cload [expr {$n*$C*(1+$cbot)}]
# 10-90 % edge at ss 1.62 V: 3 ns (not 1 ns, for eff20): with 1 ns edges the drivers' own switched C
# is the largest loss.  Measured power breakdown with 1 ns drivers (tt 1.8 V 27 C, 20 uA, long-channel
# ring): total 397 uA + 10 uA en: ring 93, non-overlap + driver stages 1-2 35, driver stages 3-4 225
# (of which ~80 uA is the pump's own charge n*Io), regulator quiescent 25, stage-1 input 20 uA.  A
# 3 ns edge is still short against the half period at ss.
set tedge 3.0e-9
set req [expr {$tedge/(2.2*$cload)}]
set wdn [expr {ceil(0.75*$P(-vmin)/($idn_ss*1e-6)/$req)}]
set wdp [expr {ceil(2.5*$wdn)}]
# taper 3 (not 4) and NOR gates of 1.0 um (not the 0.42/1.0 um logic default): in the
# layout each small node of the non-overlap path carries ~15-45 fF of wiring, which made the
# extracted non-overlap gap 1.0-1.5 ns (schematic 0.34 ns) and let the pump's branches drift apart
# (cells/cp4/LAYOUT_NOTES.md#gap); stronger first stages make their own gate load dominate again.
# Widths on a 0.1 um grid: the layout splits W into equal fingers of <= 6 um on the 0.005 um grid.
set taper 3.0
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
set cox 8.4e-15          ;# nfet gate capacitance per um^2 (inversion)
set oscwn 0.42; set oscwp 0.84; set oscls 1
set oscwsn 3; set oscwsp 6; set oscwb 1; set oscwbp 2
set istarve [expr {$oscwsn*10e-6}]
# core gates and drain junctions on each node, besides the capacitor (~2.5 fF)
set ccore 2.5e-15
set cnode [expr {$istarve/(5.0*$f*$vclk)}]
set oscwc [expr {round(sqrt(($cnode - $ccore)/$cox)*20)/20.0}]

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
puts "cp4 sizing: VDD=$vdd V Vclk=$vclk V f=[expr {$f/1e6}] MHz Io=[expr {$io*1e6}] uA n=$n C=[expr {$C*1e12}] pF"
puts "Cpar = [format %.1f [expr {$cpar*1e15}]] fF from $cparsrc; alpha = C/(C+Cpar) = [format %.4f $alpha]"
puts [format "%-8s %-10s %-10s %-10s" "Io(uA)" "dV(V)" "Vout(V)" "Vout@vmin,fmin"]
foreach i {0 1 2 5 10 20 30} {
    set d [dv $vclk [expr {$i*1e-6}] $f]
    set d2 [dv [expr {min($vclk, $P(-vmin) - 0.1)}] [expr {$i*1e-6}] $P(-fmin)]
    puts [format "%-8s %-10.3f %-10.3f %-10.3f" $i $d [expr {$vdd+$n*$d}] [expr {$P(-vmin)+$n*$d2}]]
}
puts "stage cap sections: $stagecap (cap DC at [format %.2f $vmax] V supply: [lmap k [lsort -integer [lrange {1 2 3 4 5 6 7 8} 0 [expr {$n-1}]]] {format %.2f [expr {$k*$vmax}]}])"
puts "output cap: $nout series sections of [expr {$nout*$cout*1e12}] pF (open-circuit Vout [format %.2f $voc] V)"
puts "switch: Rmax [format %.0f $rmax] Ohm -> wn=$wn wp=$wp"
puts "driver: load [format %.2f [expr {$cload*1e12}]] pF, Req [format %.0f $req] Ohm, nfet widths $drv"

# ---- write .param file --------------------------------------------------------------------
set c1 [mimside $C]
set c2 [mimside [expr {2*$C}]]
set cdk [mimside [expr {2*$C}]]
set coutsec [expr {$nout*$cout}]
# output-cap section as m parallel squares of <= 50 um side
set com [expr {int(ceil($coutsec/($ca*50.0*50.0)))}]
set cos [mimside [expr {$coutsec/$com}]]
set lines {}
lappend lines "* cp4 / dickson4 device sizes. GENERATED by flow/size_pump.tcl - do not edit."
lappend lines "* inputs: vdd=$vdd f=$f io=$io n=$n C=$C cpar=$cpar ($cparsrc)"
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
