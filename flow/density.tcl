#!/usr/bin/env tclsh
# Fill and density of a finished layout (issue 7; the brief: "density and fill only on a finished
# tile").  Nothing of the kit is copied; its rules are used where they lie:
#   tclsh flow/density.tcl <block> <cell> ?-fill 1|0?
# In build/density/<cell>/ (the layout in build/layout/<block>/ is not written):
#  1. fill (-fill 1, default), our Magic Tcl driving the kit's own fill rules: the cell is cut into
#     700 um steps (clipped to its bounding box); each step (grown 1.6 um, as the kit's
#     generate_fill.py does) is flattened, the step area painted as "comment", and written with
#     the kit tech's CIF output style "wafflefill(tiled)" (fill shapes only: fom, poly, li,
#     m1..m5 fill, kept out of the drawn layout by the style's keep-out rules) to fill_<x>_<y>.gds.
#     We drive it ourselves rather than with generate_fill.py: that script clips the last step
#     against the cell's width/height instead of its coordinates, and on the tile (origin at
#     y = -330 um) it draws the fill 330 um above the tile.
#  2. coverage: KLayout (flow/density_cov.rb) merges drawn + fill per layer (the layer sets of
#     the kit's Magic "density" style) and sums the covered area in 70 um step cells.
#     (check_density.py itself flattens every 70 um step in Magic: on the filled tile, a 346 MB
#     GDS, it takes about 2 min per step, and it lays 39 x 16 steps over the tile and its misplaced fill: not usable here)
#  3. windows of 10 x 10 step cells (700 um x 700 um, moved in 70 um steps, as the kit's
#     check_density.py does; window area clipped to the layout) and the whole layout, against
#     the limits read from the kit's check_density.py (it prints "***Error: <layer> Density <
#     N%"; they are parsed from it here, not typed in).  POLY has no limit there: reported.
# RESULT density_errors N (window violations + whole-layout violations), density_windows N,
# density_<layer>_pct (whole layout), density_<layer>_min_pct / _max_pct (over the windows),
# fill_runtime_s, cov_runtime_s.
source [file join [file dirname [info script]] layout_lib.tcl]
lassign [lf_args $argv 2 "density.tcl <block> <cell> ?-fill 1|0?"] pos opts
lassign $pos block cell
set fill [expr {[dict exists $opts -fill] ? [dict get $opts -fill] : 1}]
set kit [file join [lf_pdk] sky130A libs.tech magic]
set ldir [file normalize [lf_layoutdir $block]]
if {![file exists [file join $ldir $cell.mag]]} { die "no layout $ldir/$cell.mag (run flow/layout.tcl $block)" }
if {![file exists [file join $ldir $cell.gds]]} { die "no $ldir/$cell.gds (run flow/layout.tcl $block)" }
set dir [file join $::BUILD density $cell]
file delete -force $dir; file mkdir $dir
set dir [file normalize $dir]
set paths [list $ldir]
foreach d [lsort [glob -nocomplain -type d -directory [file join $ldir lib] *]] { lappend paths $d }

# ---- limits from the kit's check_density.py
set fh [open [file join $kit check_density.py]]; set py [read $fh]; close $fh
set lim [dict create]
foreach {- var op v} [regexp -all -inline {if (\w+)accum ([<>]) ([0-9.]+):} $py] {
    set L [dict get {fom FOM poly POLY li LI1 met1 MET1 met2 MET2 met3 MET3 met4 MET4 met5 MET5} $var]
    set k [expr {$op eq "<" ? "min" : "max"}]
    if {![dict exists $lim $L $k]} { dict set lim $L $k $v }
}
if {![dict exists $lim MET1 min] || ![dict exists $lim FOM max]} { die "could not read the density limits from $kit/check_density.py" }

# ---- 1. fill
set t0 [::tcl::clock::milliseconds]
set script [string map [list @PATHS@ $paths @CELL@ $cell @FILL@ $fill] {
    foreach p {@PATHS@} { addpath $p }
    drc off
    snap internal
    load @CELL@ -dereference
    select top cell
    set bb [box values]
    puts "BBOX $bb"
    lassign $bb xmin ymin xmax ymax
    box values 0 0 0 0
    box size 700um 700um
    set st [lindex [box values] 2]
    if {@FILL@} {
        tech unlock *
        cif ostyle wafflefill(tiled)
        set nx [expr {int(ceil(double($xmax - $xmin) / $st))}]
        set ny [expr {int(ceil(double($ymax - $ymin) / $st))}]
        for {set y 0} {$y < $ny} {incr y} {
            for {set x 0} {$x < $nx} {incr x} {
                set xlo [expr {$xmin + $x * $st}]; set ylo [expr {$ymin + $y * $st}]
                set xhi [expr {min($xlo + $st, $xmax)}]; set yhi [expr {min($ylo + $st, $ymax)}]
                box values $xlo $ylo $xhi $yhi
                box grow c 1.6um
                flatten -dobox -nolabels fill_${x}_$y
                load fill_${x}_$y
                select top cell
                erase comment
                box values $xlo $ylo $xhi $yhi
                paint comment
                gds write fill_${x}_$y.gds
                puts "FILLGDS fill_${x}_$y.gds"
                load @CELL@
                cellname delete fill_${x}_$y
            }
        }
    }
}]
set log [lf_magic $dir $script 3000]
if {![regexp {BBOX (\S+) (\S+) (\S+) (\S+)} $log -> bx1 by1 bx2 by2]} { die "no bounding box from Magic" }
set fills [lmap {- f} [regexp -all -inline {FILLGDS (\S+)} $log] { file join $dir $f }]
if {$fill && $fills eq {}} { die "no fill written (log $dir/magic.log)" }
puts "RESULT fill_runtime_s [format %.1f [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]"
# Magic internal units: 0.005 um
set box [lmap v [list $bx1 $by1 $bx2 $by2] { expr {$v * 0.005} }]

# ---- 2. coverage per 70 um step cell
set t0 [::tcl::clock::milliseconds]
set cov [file join $dir cov.txt]
# limit 3000 s before FLOW_HANG_SCALE (flow/layout_lib.tcl lf_guard); when it fires: HANG, exit 3
if {[catch {exec -ignorestderr timeout [lf_guard 3000] klayout -b -r [file join $::ROOT flow density_cov.rb] \
        -rd gds=[join [concat [list [file join $ldir $cell.gds]] $fills] " "] -rd top=$cell -rd step=70 \
        -rd box=$box -rd out=$cov </dev/null >& [file join $dir klayout.log]} err opts]} {
    if {[child_exit 1 $opts] == 124} { lf_hang "klayout (density coverage of $cell)" 3000 $dir/klayout.log }
    die "klayout: $err (log $dir/klayout.log)"
}
if {![file exists $cov]} { die "no $cov (log $dir/klayout.log)" }
puts "RESULT cov_runtime_s [format %.1f [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]"

# ---- 3. windows and whole layout
set fh [open $cov]; set txt [read $fh]; close $fh
if {![regexp {GRID (\d+) (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)} $txt -> nx ny step x1 y1 x2 y2]} { die "no GRID in $cov" }
foreach {- L ix iy a} [regexp -all -inline -line {^([A-Z0-9]+) (\d+) (\d+) (\S+)$} $txt] { set A($L,$ix,$iy) $a }
# area of step cell (ix, iy) inside the layout
proc cellarea {ix iy} {
    global step x1 y1 x2 y2
    set w [expr {min($step, $x2 - ($x1 + $ix*$step))}]; set h [expr {min($step, $y2 - ($y1 + $iy*$step))}]
    expr {$w * $h}
}
set nw [expr {10}]
if {$nx < $nw || $ny < $nw} { die "layout smaller than 700 um x 700 um: the kit's window check does not apply" }
set nerr 0; set nwin 0
foreach L {FOM POLY LI1 MET1 MET2 MET3 MET4 MET5} {
    set k [string tolower [string map {LI1 LI} $L]]
    set tot 0.0; set atot 0.0
    for {set iy 0} {$iy < $ny} {incr iy} { for {set ix 0} {$ix < $nx} {incr ix} {
        set tot [expr {$tot + $A($L,$ix,$iy)}]; set atot [expr {$atot + [cellarea $ix $iy]}]
    } }
    set whole [expr {$tot / $atot}]
    set ds {}
    set nbad 0
    for {set wy 0} {$wy <= $ny - $nw} {incr wy} { for {set wx 0} {$wx <= $nx - $nw} {incr wx} {
        set s 0.0; set a 0.0
        for {set iy $wy} {$iy < $wy + $nw} {incr iy} { for {set ix $wx} {$ix < $wx + $nw} {incr ix} {
            set s [expr {$s + $A($L,$ix,$iy)}]; set a [expr {$a + [cellarea $ix $iy]}]
        } }
        set d [expr {$s / $a}]
        lappend ds $d
        if {([dict exists $lim $L min] && $d < [dict get $lim $L min]) || ([dict exists $lim $L max] && $d > [dict get $lim $L max])} { incr nbad }
    } }
    set nwin [llength $ds]
    set wbad [expr {([dict exists $lim $L min] && $whole < [dict get $lim $L min]) || ([dict exists $lim $L max] && $whole > [dict get $lim $L max])}]
    incr nerr [expr {$nbad + $wbad}]
    set lo [tcl::mathfunc::min {*}$ds]; set hi [tcl::mathfunc::max {*}$ds]
    set lims [expr {[dict exists $lim $L min] ? "[expr {100*[dict get $lim $L min]}]..[expr {100*[dict get $lim $L max]}] %" : "no limit"}]
    puts [format "  %-5s whole %5.1f %%, windows %5.1f .. %5.1f %% (kit limits %s): %d window(s) out%s" $L [expr {100*$whole}] [expr {100*$lo}] [expr {100*$hi}] $lims $nbad [expr {$wbad ? ", whole layout out" : ""}]]
    puts "RESULT density_${k}_pct [format %.1f [expr {100*$whole}]]"
    puts "RESULT density_${k}_min_pct [format %.1f [expr {100*$lo}]]"
    puts "RESULT density_${k}_max_pct [format %.1f [expr {100*$hi}]]"
}
puts "RESULT density_windows $nwin"
puts "RESULT density_errors $nerr"
