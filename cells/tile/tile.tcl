# Magic Tcl generator of the tile top (run by: tclsh flow/layout.tcl tile, after the block
# layouts cp4, amux, isink, wlboost and sram8x8 exist in build/layout/<block>/).
# Cells made here:
#   tile    = subcircuit tile of cells/tile/tile.spice: cp4, amux, isink, wlboost and sram8x8 side
#             by side on one baseline, wired by a bus of m4 tracks (1.2 um, 2.4 um pitch) above
#             them, one track per net; a tile port's track runs to the left edge, where it is
#             labelled (the pad connection).
#   sram8x8 = subcircuit sram8x8 of cells/sram8x8/sram8x8.spice: its periphery cells and the 8x8
#             array (sram8x8_array, block sram8x8) on a local bus (m4 0.5 um, 1.2 um pitch: short
#             read bitlines and wordlines); each port's track runs left to an m3 riser of its
#             own that rises to the cell's top edge (labelled there, m3).
#   periphery, drawn netlist-driven by cp4's cp::logic_cell (kit generators, sizes from the
#             netlist), one cell per driver kind, placed 8 times: tile_wwl (sram_wwldrv),
#             tile_rwhi (sram_rwldrv, every device XPH XNH XP1 XP2 XN: the driver is all on the
#             boost rail, drawn with vboost named vdd: its n-well and pull-ups on vboost),
#             tile_wdrv (sram_wdrv), tile_rcol (sram_rcol).
# Pins are found from port labels (no coordinates typed here); each rises to its track:
#   amux, isink, sram8x8, periphery ports: m3 label on the top edge -> m3 up, via3;
#   periphery vdd/vss: m1 rails -> via1, via2, m3 up;
#   cp4: vdd/vss (m5 straps), en (m4), vout (m4 bar between core and output caps)
#        -> via4 where needed and m5 up to the track, via4;
#   wlboost: m4 port labels at the left ends of its own m4 buses (1.2 um pitch) -> each bus
#        extended left, the lower the bus the further (staggered), via4 at its end, m5 up;
#   sram8x8_array: placed upside down (bitline pins and the vdd/vss straps, m3, on its top edge
#        -> m3 up); the row pins wwl/rwl (m2, left edge) -> m2 stub left to a column of its own,
#        via2, m3 up.

namespace eval tl { variable seen [dict create] }
namespace eval cp { variable logic [dict create] }
proc tl::body {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    regsub -all -line {^timestamp .*$} $t {} t
    return $t
}
# The blocks' layouts are read from copies in build/layout/tile/lib/<block>/: two blocks may hold
# different cells of one name (wlboost's cp_sw, drawn by cp4's stage generator with the wlboost
# sizes, is not cp4's cp_sw), and Magic keeps the first cell of a name it loads.  A cell whose
# name an earlier block already used with other contents is renamed <block>__<name> in the copy
# (file and every "use" of it); cells with equal contents (the kit device cells) are shared.
proc tl::need {block cell} {
    set src [file join $::ROOT build layout $block]
    if {![file exists [file join $src $cell.mag]]} { error "tile: layout of $block missing ($src/$cell.mag): run flow/layout.tcl $block first" }
    set dst [file join $ml::outdir lib $block]
    file mkdir $dst
    set ren [dict create]
    foreach f [glob -directory $src *.mag] {
        set n [file rootname [file tail $f]]
        set b [tl::body $f]
        if {[dict exists $::tl::seen $n] && [dict get $::tl::seen $n] ne $b} {
            dict set ren $n ${block}__$n
        } elseif {![dict exists $::tl::seen $n]} { dict set ::tl::seen $n $b }
    }
    foreach f [glob -directory $src *.mag] {
        set n [file rootname [file tail $f]]
        set fh [open $f]; set t [read $fh]; close $fh
        dict for {a b} $ren { regsub -all -line "^use $a " $t "use $b " t }
        set fh [open [file join $dst [expr {[dict exists $ren $n] ? [dict get $ren $n] : $n}].mag] w]
        puts -nonewline $fh $t; close $fh
    }
    if {[dict exists $ren $cell]} { error "tile: top cell $cell of $block clashes with a cell of an earlier block" }
    if {[dict size $ren]} { puts "tile: $block cells renamed in the copy: [dict keys $ren]" }
    ml::M addpath $dst
    return [file join $dst $cell.mag]
}
# Port labels of a saved cell: dict name -> {layer x1 y1 x2 y2} (um, cell coordinates).
# Internal units per um: 100 x magscale (a .mag without "magscale 1 2" is in 0.01 um).
proc tl::labels {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set s 100.0
    if {[regexp -line {^magscale (\d+) (\d+)} $txt -> ma mb]} { set s [expr {100.0 * $mb / $ma}] }
    set res [dict create]
    set lines [split $txt \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^[rf]label (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)} $l -> layer a b c d name]} {
            if {[string match "port *" [lindex $lines [expr {$i+1}]]]} {
                dict set res $name [list $layer [expr {$a/$s}] [expr {$b/$s}] [expr {$c/$s}] [expr {$d/$s}]]
            }
        }
    }
    return $res
}
proc tl::via4 {x y} { ml::pad metal4 $x $y 1.2; ml::pad metal5 $x $y 1.6; ml::cut via4 $x $y 1.18 }
# Place cell with child point (0,0) at (x,y); orientation n (as drawn) or v (upside down).
proc tl::place {cell inst orient x y} {
    ml::M box values 0 0 0 0
    if {$orient eq "v"} {
        ml::M getcell $cell v child 0 0 parent [ml::u $x] [ml::u $y]
    } else {
        ml::M getcell $cell child 0 0 parent [ml::u $x] [ml::u $y]
    }
    ml::M identify $inst
    ml::M select clear
}
# child point -> tile point
proc tl::xf {orient ox oy x y} {
    if {$orient eq "v"} { return [list [expr {$ox + $x}] [expr {$oy - $y}]] }
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}


# ---- sram8x8 periphery cells (netlist-driven) ----
spice::read_deck [file join $::ROOT benches tile lvs_ref.spice]
set ::P [spice::params]
proc cp::p {name} {
    if {![dict exists $::P $name]} { error "size parameter $name missing" }
    return [dict get $::P $name]
}
source [file join $::ROOT cells cp4 cp4_stage.tcl]
source [file join $::ROOT cells cp4 cp4_logic.tcl]
# cp::logic_cell with net names renamed in the flattened netlist it reads ({from to} pairs, in
# order): sram_rwldrv, whose every device is on vboost, is drawn as a logic cell whose "vdd" is vboost.
proc tl::logic_mapped {map cell subckt args} {
    set ::tl::fmap $map
    rename ::spice::flatten ::spice::flatten_orig
    proc ::spice::flatten {args} {
        set t [::spice::flatten_orig {*}$args]
        foreach {a b} $::tl::fmap { regsub -all "(\[ \n\])${a}(?=\[ \n\]|\$)" $t "\\1$b" t }
        return $t
    }
    set rc [catch { cp::logic_cell $cell $subckt {*}$args } err opts]
    rename ::spice::flatten {}
    rename ::spice::flatten_orig ::spice::flatten
    return -options $opts $err
}
cp::logic_cell tile_wwl  sram_wwldrv
tl::logic_mapped {vboost vdd} tile_rwhi sram_rwldrv -ports {in rwl vdd vss}
cp::logic_cell tile_wdrv sram_wdrv
cp::logic_cell tile_rcol sram_rcol
# (flow/layout.tcl writes these cells with the others; Magic's `save NAME` would rename the edit
# cell, which is why no cell is saved here)
set periph {tile_wwl tile_rwhi tile_wdrv tile_rcol}

# ---- pins of every cell: dict cell -> pin -> {layer x1 y1 x2 y2} (cell coordinates, um) ----
set ::lab [dict create]
foreach {block cell} {cp4 cp4 amux amux isink isink wlboost wlboost sram8x8 sram8x8_array} {
    dict set ::lab $cell [tl::labels [tl::need $block $cell]]
}
foreach c $periph {
    set L [dict get $::cp::logic $c]
    set d [dict create]
    dict for {p rx} [dict get $L risers] {
        if {$p in [dict get $L ports]} { dict set d $p [list metal3 $rx [dict get $L ytop] $rx [dict get $L ytop]] }
    }
    set xv [expr {[dict get $L xl] + 0.15}]; set yv [dict get $L yvss]
    dict set d vss [list m1rail $xv $yv $xv $yv]
    set xd [expr {[dict get $L xp0] - 0.3}]; set yd [dict get $L yvdd]
    dict set d vdd [list m1rail $xd $yd $xd $yd]
    dict set ::lab $c $d
}

# The port number of NET in a cell whose ports are PORTS (the .subckt line's order): its place in
# that list, so that the extracted cell lists its ports as the netlist does (post-layout benches
# instantiate an extracted cell by position; flow/lvs.tcl holds the order).  COUNT, the labels made
# so far, only places the risers.
proc tl::portno {ports net count} {
    set i [lsearch -exact $ports $net]
    if {$i < 0} { error "tile: $net is not a port ($ports)" }
    return [expr {$i + 1}]
}
# tl::assemble cell inst nets ports opts: draw cell from instances placed left to right on one
# baseline (inst: name cell orientation gap-before ...; the first instance at its own origin),
# wired by one m4 track per net above them all (nets: net -> {{instance pin} ...}).
# opts: -tw/-tp m4 track width/pitch; -portmode pad (a port's track runs to the left edge and is
# labelled there, m4) or top (a port's track runs left to an m3 riser of its own that rises to
# the cell's top edge, labelled there, m3: the parent connects from above).
proc tl::assemble {cellname inst nets ports args} {
    set opt [dict merge {-tw 1.2 -tp 2.4 -portmode pad -direct 0} $args]
    set tw [dict get $opt -tw]; set tp [dict get $opt -tp]
    set bb [dict create]
    foreach {i cell o gap} $inst { if {![dict exists $bb $cell]} { dict set bb $cell [ml::bbox $cell] } }
    ml::newcell $cellname
    lassign [dict get $bb [lindex $inst 1]] c1 c2 c3 c4
    set org [dict create]; set orient [dict create]; set cellof [dict create]
    set x $c1
    set ytop -1e9
    foreach {i cell o gap} $inst {
        lassign [dict get $bb $cell] a b c d
        set x [expr {$x + $gap}]
        if {$o eq "v"} {
            # upside down: child y -> oy - y; its bottom (child top d) on the baseline
            dict set org $i [list [ml::g [expr {$x - $a}]] [ml::g [expr {$c2 + $d}]]]
        } else {
            dict set org $i [list [ml::g [expr {$x - $a}]] [ml::g [expr {$c2 - $b}]]]
        }
        set ytop [expr {max($ytop, $c2 + ($d - $b))}]
        set x [expr {$x + ($c - $a)}]
        dict set orient $i $o; dict set cellof $i $cell
        tl::place $cell $i $o {*}[dict get $org $i]
    }
    set yt [ml::g [expr {$ytop + 6.0}]]
    set xl [expr {$c1 - 6.0}]
    # top mode: port risers left of everything, one per port, at 1 um pitch
    set xr0 [expr {$c1 - 3.0}]
    set nports [llength $ports]
    set ycell [expr {$yt + $tp * ([dict size $nets] - 1) + 3.0}]
    set pn 0
    # wlboost: its bus ends, lowest bus first, get the longest stubs (see the header)
    set wlb_stub [dict create]
    if {[dict exists $::lab wlboost]} {
        set wlb_pins [lsort -real -index 2 [lmap p {vdd vss en trim0 trim1 trim2 vboost} {
            lassign [dict get $::lab wlboost $p] layer a b c d; list $p $a [expr {($b+$d)/2.0}] }]]
        set k [llength $wlb_pins]
        foreach p $wlb_pins { dict set wlb_stub [lindex $p 0] [expr {3.0 + 3.5 * ([incr k -1])}] }
    }
    set rowk 0
    dict for {net pins} $nets {
        set xs {}
        # -direct 1 (top mode): a port with one pin on an m3 riser label (the periphery cells)
        # rises straight from that pin to the cell's top edge and is labelled there: no track
        # running to the left edge (such a track puts 100-150 fF on dout/din in the extraction)
        if {[dict get $opt -direct] && [dict get $opt -portmode] eq "top" && $net in $ports && [llength $pins] == 1} {
            lassign [lindex $pins 0] i pin
            set cell [dict get $cellof $i]
            lassign [dict get $::lab $cell $pin] layer a b c d
            if {$layer eq "metal3" && [dict get $orient $i] eq "n"} {
                lassign [dict get $org $i] ox oy
                lassign [tl::xf n $ox $oy $a $b] a b
                lassign [tl::xf n $ox $oy $c $d] c d
                set xm [ml::g [expr {($a+$c)/2.0}]]; set ym [ml::g [expr {($b+$d)/2.0}]]
                ml::wire metal3 0.3 $xm $ym $xm $ycell
                ml::label $net metal3 [expr {$xm-0.15}] [expr {$ycell-0.6}] [expr {$xm+0.15}] $ycell [tl::portno $ports $net [incr pn]]
                set yt [expr {$yt + $tp}]
                continue
            }
        }
        foreach p $pins {
            lassign $p i pin
            set cell [dict get $cellof $i]
            if {![dict exists $::lab $cell $pin]} { error "tile: $cell has no port label '$pin'" }
            lassign [dict get $::lab $cell $pin] layer a b c d
            set o [dict get $orient $i]
            lassign [dict get $org $i] ox oy
            lassign [tl::xf $o $ox $oy $a $b] a b
            lassign [tl::xf $o $ox $oy $c $d] c d
            set xm [ml::g [expr {($a+$c)/2.0}]]; set ym [ml::g [expr {($b+$d)/2.0}]]
            switch -- $cell/$layer {
                wlboost/metal4 {
                    set xv [ml::g [expr {min($a,$c) - [dict get $wlb_stub $pin]}]]
                    ml::wire metal4 0.5 $xv $ym $xm $ym
                    tl::via4 $xv $ym
                    ml::wire metal5 1.6 $xv $ym $xv $yt
                    tl::via4 $xv $yt
                    set xm $xv
                }
                sram8x8_array/metal2 {
                    # row pin on the left edge: met2 stub (the array's track width) to its own column
                    set xv [ml::g [expr {min($a,$c) - 3.5 - 1.0 * $rowk}]]
                    incr rowk
                    ml::wire metal2 0.4 $xv $ym $xm $ym
                    ml::via2 $xv $ym
                    ml::wire metal3 0.3 $xv $ym $xv $yt
                    ml::via3 $xv $yt
                    set xm $xv
                }
                default {
                    switch -- $layer {
                        m1rail {
                            ml::via1 $xm $ym; ml::via2 $xm $ym
                            ml::wire metal3 0.3 $xm $ym $xm $yt
                            ml::via3 $xm $yt
                        }
                        metal3 {
                            ml::wire metal3 0.3 $xm $ym $xm $yt
                            ml::via3 $xm $yt
                        }
                        metal4 {
                            tl::via4 $xm $ym
                            ml::wire metal5 1.6 $xm $ym $xm $yt
                            tl::via4 $xm $yt
                        }
                        metal5 {
                            ml::wire metal5 1.6 $xm $ym $xm $yt
                            tl::via4 $xm $yt
                        }
                        default { error "tile: pin $cell/$pin on $layer not handled" }
                    }
                }
            }
            lappend xs $xm
        }
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$net ni $ports} {
            ml::wire metal4 $tw [tcl::mathfunc::min {*}$xs] $yt $x2 $yt
        } elseif {[dict get $opt -portmode] eq "pad"} {
            ml::wire metal4 $tw $xl $yt $x2 $yt
            ml::label $net metal4 $xl [expr {$yt-$tw/2.0}] [expr {$xl+1.0}] [expr {$yt+$tw/2.0}] [tl::portno $ports $net [incr pn]]
        } else {
            set xr [ml::g [expr {$xr0 - 1.0 * $pn}]]
            ml::wire metal4 $tw $xr $yt $x2 $yt
            ml::via3 $xr $yt
            ml::wire metal3 0.3 $xr $yt $xr $ycell
            ml::label $net metal3 [expr {$xr-0.15}] [expr {$ycell-0.6}] [expr {$xr+0.15}] $ycell [tl::portno $ports $net [incr pn]]
        }
        set yt [expr {$yt + $tp}]
    }
    if {$nports != $pn} { error "tile: $cellname: $pn ports labelled, $nports expected" }
}

# ---- cell sram8x8 (= subcircuit sram8x8, LVS-able alone): the periphery cells and the array on a local bus
# (short read bitlines and wordlines; m4 tracks 0.5 um at 1.2 um pitch) ----
set inst {}
for {set r 0} {$r < 8} {incr r} {
    lappend inst XRH$r tile_rwhi n [expr {$r ? 3 : 0}] XWW$r tile_wwl n 3
}
lappend inst XARR sram8x8_array v 26
# read columns right next to the array (short read bitlines), then the write drivers
for {set c 0} {$c < 8} {incr c} { lappend inst XRC$c tile_rcol n [expr {$c ? 3 : 8}] }
for {set c 0} {$c < 8} {incr c} { lappend inst XWD$c tile_wdrv n 3 }
# track order = dict order, lowest first.  Interleaved per index k: rwl wbl rbl wblb wwl, so that no
# two nets that switch in the same phase lie side by side (the grouped order rbl0..7, rwl0..7, ...
# extracts 7.5 fF read bitline to read bitline of 47 fF and 39 fF rwl to rwl; in a read the
# discharging neighbours pull a held read bitline down; see cells/sram8x8/NOTES.md).  In a
# read the write bitlines and write wordlines are static, in a write the read nets are.
set nets [dict create]
for {set k 0} {$k < 8} {incr k} { foreach n {rwl wbl rbl wblb wwl} { dict set nets $n$k {} } }
dict set nets vdd {}; dict set nets vss {}; dict set nets vboost {}
dict lappend nets vdd {XARR vdd}; dict lappend nets vss {XARR vss}
for {set k 0} {$k < 8} {incr k} {
    foreach i [list XRH$k XWW$k XWD$k XRC$k] {
        dict lappend nets vss [list $i vss]
        dict lappend nets [expr {$i eq "XRH$k" ? "vboost" : "vdd"}] [list $i vdd]
    }
    dict set nets wwl_in$k [list [list XWW$k in]]
    dict set nets rwl_in$k [list [list XRH$k in]]
    dict set nets wwl$k [list [list XWW$k wwl] [list XARR wwl$k]]
    dict set nets rwl$k [list [list XRH$k rwl] [list XARR rwl$k]]
    dict set nets din$k [list [list XWD$k din]]
    dict set nets wbl$k [list [list XWD$k wbl] [list XARR wbl$k]]
    dict set nets wblb$k [list [list XWD$k wblb] [list XARR wblb$k]]
    dict set nets rbl$k [list [list XRC$k rbl] [list XARR rbl$k]]
    dict set nets dout$k [list [list XRC$k dout]]
    dict lappend nets pcb [list XRC$k pcb]
}
set sports {}
foreach n {wwl_in rwl_in din} { for {set k 0} {$k < 8} {incr k} { lappend sports $n$k } }
lappend sports pcb
for {set k 0} {$k < 8} {incr k} { lappend sports dout$k }
lappend sports vdd vboost vss
tl::assemble sram8x8 $inst $nets $sports -tw 0.5 -tp 1.2 -portmode top -direct 1
ml::M save sram8x8
dict set ::lab sram8x8 [tl::labels [file join $ml::outdir sram8x8.mag]]

# ---- cell tile ----
set inst {XCP4 cp4 n 0 XAMUX amux n 8 XISINK isink n 8 XWLBOOST wlboost n 32 XSRAM sram8x8 n 26}
set nets {
    vdd      {{XCP4 vdd} {XAMUX vdd} {XAMUX t1} {XISINK vdd}}
    vss      {{XCP4 vss} {XAMUX vss} {XISINK vss} {XWLBOOST vss} {XSRAM vss}}
    vdda     {{XAMUX vdda} {XAMUX t2} {XISINK vdda}}
    varr     {{XWLBOOST vdd} {XSRAM vdd}}
    vout     {{XCP4 vout} {XAMUX t0} {XISINK sink}}
    vboost   {{XWLBOOST vboost} {XAMUX t3} {XSRAM vboost}}
    pump_en  {{XCP4 en}}
    amux_en  {{XAMUX en}}
    s0       {{XAMUX s0}}
    s1       {{XAMUX s1}}
    amux_out {{XAMUX out}}
    iref     {{XISINK iref}}
    b0 {{XISINK b0}} b1 {{XISINK b1}} b2 {{XISINK b2}} b3 {{XISINK b3}} b4 {{XISINK b4}}
    wlb_en {{XWLBOOST en}} trim0 {{XWLBOOST trim0}} trim1 {{XWLBOOST trim1}} trim2 {{XWLBOOST trim2}}
}
set ports {vdd vdda varr vss pump_en wlb_en trim0 trim1 trim2 amux_en s0 s1 iref b0 b1 b2 b3 b4 amux_out}
foreach p [lrange $sports 0 end-3] { dict set nets $p [list [list XSRAM $p]]; lappend ports $p }
tl::assemble tile $inst $nets $ports
set ::CELLS [concat $periph sram8x8 tile]
set ::TOPS {tile}
