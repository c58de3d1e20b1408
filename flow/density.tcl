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
#     fill.txt lists the steps written ("STEP fill_<x>_<y> xlo ylo xhi yhi", Magic internal
#     units, after "STEPS nx ny"): flow/fill_drc.tcl checks exactly these.
#  2. coverage: KLayout (flow/density_cov.rb) merges drawn + fill per layer (the layer sets of
#     the kit's Magic "density" style) and sums the covered area in 70 um step cells.
#     (check_density.py itself flattens every 70 um step in Magic: on the filled tile, a 346 MB
#     GDS, it takes about 2 min per step, and it lays 39 x 16 steps over the tile and its misplaced fill: not usable here)
#  3. windows of 10 x 10 step cells (700 um x 700 um, moved in 70 um steps, as the kit's
#     check_density.py does; window area clipped to the layout) and the whole layout, against
#     the limits read from the kit's check_density.py (it prints "***Error:  <layer> Density <
#     N%"; they are parsed from it here, not typed in).  POLY has no limit there: reported.
# Each input is held to what it must hold; each of these is an error (exit 2, ERROR: cause):
#  - the limits: a limit of a layer this script does not measure, two different values of one
#    limit, a kit error message ("***Error:  MET2 Density > 60%") without the limit read for it
#    (or with another value), a layer with a minimum and no maximum or the reverse;
#  - the layout: no .mag or .gds, a .gds older than the .mag; Magic: a cell not read, an error
#    line, a crash (flow/layout_lib.tcl), no bounding box, not every step's fill written;
#  - the coverage (cov.txt): KLayout failing, no GRID line or two, a grid other than the layout's
#    box, a layer without its SRC line, a layer the kit limits that is absent from the layout and
#    its fill (SRC ... 0: its coverage would read as 0), a step cell missing or given twice for a
#    layer, an area that is no number or outside 0 .. the cell's area, a line not understood, no
#    END line (a truncated file).
# RESULT density_errors N (window violations + whole-layout violations), density_windows N,
# density_<layer>_pct (whole layout), density_<layer>_min_pct / _max_pct (over the windows),
# fill_runtime_s, cov_runtime_s.
source [file join [file dirname [info script]] layout_lib.tcl]
lassign [lf_args $argv 2 "density.tcl <block> <cell> ?-fill 1|0?"] pos opts
lassign $pos block cell
set fill [expr {[dict exists $opts -fill] ? [dict get $opts -fill] : 1}]
if {$fill ni {0 1}} { die "-fill must be 1 or 0, not '$fill'" }
set kit [file join [lf_pdk] sky130A libs.tech magic]
set ldir [file normalize [lf_layoutdir $block]]
if {![file exists [file join $ldir $cell.mag]]} { die "no layout $ldir/$cell.mag (run flow/layout.tcl $block)" }
if {![file exists [file join $ldir $cell.gds]]} { die "no $ldir/$cell.gds (run flow/layout.tcl $block)" }
if {[file mtime [file join $ldir $cell.gds]] < [file mtime [file join $ldir $cell.mag]]} {
    die "$ldir/$cell.gds is older than $cell.mag: run flow/layout.tcl $block again"
}
set dir [file join $::BUILD density $cell]
file delete -force $dir; file mkdir $dir
set dir [file normalize $dir]
set paths [list $ldir]
foreach d [lsort [glob -nocomplain -type d -directory [file join $ldir lib] *]] { lappend paths $d }

# ---- limits from the kit's check_density.py
set layers {FOM POLY LI1 MET1 MET2 MET3 MET4 MET5}
set kpy [file join $kit check_density.py]
if {![file readable $kpy]} { die "no $kpy (the kit's density limits)" }
set fh [open $kpy]; set py [read $fh]; close $fh
set var2layer {fom FOM poly POLY li LI1 met1 MET1 met2 MET2 met3 MET3 met4 MET4 met5 MET5}
set msg2layer {FOM FOM POLY POLY LI LI1 MET1 MET1 MET2 MET2 MET3 MET3 MET4 MET4 MET5 MET5}
foreach {- var} [regexp -all -inline {(\w+)accum\M} $py] {
    if {![dict exists $var2layer $var]} { die "$kpy measures a layer '$var' (${var}accum) that flow/density.tcl does not" }
}
# the kit tests a minimum as `if <layer>accum < v:` (message `Density < N%`), a maximum with `>`
proc limkind {op} { expr {$op eq "<" ? "min" : "max"} }
set lim [dict create]; set nlim 0
foreach {- var op v} [regexp -all -inline {if (\w+)accum ([<>]) ([0-9.]+):} $py] {
    if {![dict exists $var2layer $var]} { die "$kpy limits a layer '$var' that flow/density.tcl does not measure" }
    set L [dict get $var2layer $var]
    set k [limkind $op]
    if {[dict exists $lim $L $k] && [dict get $lim $L $k] != $v} { die "$kpy gives two $k limits of $L: [dict get $lim $L $k] and $v" }
    dict set lim $L $k $v; incr nlim
}
set nmsg 0
foreach {- name op pct} [regexp -all -inline {\*\*\*Error:\s+(\S+) Density ([<>]) ([0-9.]+)%} $py] {
    if {![dict exists $msg2layer $name]} { die "$kpy limits a layer '$name' that flow/density.tcl does not measure" }
    set L [dict get $msg2layer $name]
    set k [limkind $op]
    if {![dict exists $lim $L $k]} { die "$kpy prints a $k density limit of $L ($pct %) that was not read from it" }
    if {abs(100.0 * [dict get $lim $L $k] - $pct) > 1e-6} { die "$kpy: the $k limit of $L read is [dict get $lim $L $k], its message says $pct %" }
    incr nmsg
}
if {$nlim == 0 || $nmsg != $nlim} { die "could not read the density limits from $kpy ($nlim limits read, $nmsg limit messages)" }
dict for {L m} $lim {
    foreach k {min max} { if {![dict exists $m $k]} { die "$kpy: $L has a [expr {$k eq {min} ? {maximum} : {minimum}}] density limit and no $k" } }
}
puts "kit density limits ($kpy): [join [lmap L [dict keys $lim] {format "%s %s..%s" $L [dict get $lim $L min] [dict get $lim $L max]}] {, }]"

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
        puts "FILLSTEPS $nx $ny"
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
                puts "FILLGDS fill_${x}_$y.gds $xlo $ylo $xhi $yhi"
                load @CELL@
                cellname delete fill_${x}_$y
            }
        }
    }
}]
set log [lf_magic $dir $script 3000]
lf_magic_read $log $dir
if {[llength [regexp -all -inline -line {^BBOX .*$} $log]] != 1 || ![regexp -line {^BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $log -> bx1 by1 bx2 by2]} { die "no bounding box from Magic (log $dir/magic.log)" }
if {($bx2 - $bx1) * ($by2 - $by1) <= 1} { die "cell $cell is empty (box $bx1 $by1 $bx2 $by2) (log $dir/magic.log)" }
set fills {}
if {$fill} {
    if {![regexp -line {^FILLSTEPS (\d+) (\d+)$} $log -> fnx fny]} { die "Magic gave no fill steps (log $dir/magic.log)" }
    set steps [regexp -all -inline -line {^FILLGDS fill_(\d+)_(\d+)\.gds (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $log]
    set man "STEPS $fnx $fny\n"
    foreach {- x y x1 y1 x2 y2} $steps {
        set f [file join $dir fill_${x}_$y.gds]
        if {[info exists seenstep($x,$y)]} { die "fill step fill_${x}_$y written twice (log $dir/magic.log)" }
        set seenstep($x,$y) 1
        if {![file exists $f] || [file size $f] == 0} { die "fill step $f missing or empty (log $dir/magic.log)" }
        lappend fills $f
        append man "STEP fill_${x}_$y $x1 $y1 $x2 $y2\n"
    }
    if {[llength $fills] == 0 || [llength $fills] != $fnx * $fny} { die "fill written for [llength $fills] of $fnx x $fny steps (log $dir/magic.log)" }
    set fh [open [file join $dir fill.txt] w]; puts -nonewline $fh $man; close $fh
}
set fill_s [format %.1f [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]
# Magic internal units: 0.005 um
set box [lmap v [list $bx1 $by1 $bx2 $by2] { expr {$v * 0.005} }]

# ---- 2. coverage per 70 um step cell
set t0 [::tcl::clock::milliseconds]
set cov [file join $dir cov.txt]
# limit 3000 s before FLOW_HANG_SCALE (flow/layout_lib.tcl lf_guard); when it fires: HANG, exit 3
if {[catch {exec -ignorestderr timeout [lf_guard 3000] klayout -b -r [file join $::ROOT flow density_cov.rb] \
        -rd gds=[join [concat [list [file join $ldir $cell.gds]] $fills] " "] -rd top=$cell -rd step=70 \
        -rd box=$box -rd out=$cov </dev/null >& [file join $dir klayout.log]} err opts]} {
    set code [child_exit 1 $opts]
    if {$code == 124} { lf_hang "klayout (density coverage of $cell)" 3000 $dir/klayout.log }
    die "klayout [expr {$code < 0 ? {ended by a signal or did not start} : "exited with code $code"}]: $err (log $dir/klayout.log)"
}
if {![file exists $cov]} { die "no $cov (log $dir/klayout.log)" }
set cov_s [format %.1f [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]

# ---- 3. windows and whole layout
set fh [open $cov]; set txt [read $fh]; close $fh
set grid {}; set ended 0
foreach l [split $txt \n] {
    if {$l eq {}} continue
    if {$ended} { die "$cov: a line after END: '$l'" }
    if {[regexp {^GRID (\d+) (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $l -> gnx gny gstep gx1 gy1 gx2 gy2]} {
        if {$grid ne {}} { die "$cov: two GRID lines" }
        set grid [list $gnx $gny $gstep $gx1 $gy1 $gx2 $gy2]
    } elseif {[regexp {^SRC ([A-Z0-9]+) (\d+)$} $l -> L n]} {
        if {$L ni $layers} { die "$cov: unknown layer $L" }
        if {[info exists SRC($L)]} { die "$cov: two SRC lines for $L" }
        set SRC($L) $n
    } elseif {[regexp {^([A-Z0-9]+) (\d+) (\d+) (\S+)$} $l -> L ix iy a]} {
        if {$grid eq {}} { die "$cov: step cell before the GRID line" }
        if {$L ni $layers || ![info exists SRC($L)]} { die "$cov: step cell of layer $L without its SRC line" }
        if {$ix >= $gnx || $iy >= $gny} { die "$cov: step cell $ix $iy outside the $gnx x $gny grid" }
        if {![verdict::is_number $a] || $a < 0} { die "$cov: covered area '$a' of $L $ix $iy is not a number >= 0" }
        if {[info exists A($L,$ix,$iy)]} { die "$cov: $L $ix $iy given twice" }
        set A($L,$ix,$iy) $a
    } elseif {$l eq "END"} {
        set ended 1
    } else {
        die "$cov: line not understood: '$l'"
    }
}
if {!$ended} { die "$cov has no END line (truncated; log $dir/klayout.log)" }
if {$grid eq {}} { die "no GRID in $cov" }
lassign $grid nx ny step x1 y1 x2 y2
foreach g [list $step $x1 $y1 $x2 $y2] { if {![verdict::is_number $g]} { die "$cov: GRID value '$g' is not a number" } }
foreach g [list $x1 $y1 $x2 $y2] b $box { if {abs($g - $b) > 1e-6} { die "$cov: grid $x1 $y1 $x2 $y2 is not the layout's box $box (stale)" } }
if {$step != 70 || $nx != int(ceil(($x2 - $x1) / $step - 1e-9)) || $ny != int(ceil(($y2 - $y1) / $step - 1e-9))} { die "$cov: grid $nx x $ny of $step um does not cover the box $box" }
# area of step cell (ix, iy) inside the layout
proc cellarea {ix iy} {
    global step x1 y1 x2 y2
    set w [expr {min($step, $x2 - ($x1 + $ix*$step))}]; set h [expr {min($step, $y2 - ($y1 + $iy*$step))}]
    expr {$w * $h}
}
foreach L $layers {
    if {![info exists SRC($L)]} { die "$cov: no SRC line for $L (layer not measured)" }
    if {$SRC($L) == 0 && [dict exists $lim $L]} { die "$L is absent from $cell and its fill (the kit limits it: its coverage would read 0; $cov)" }
    for {set iy 0} {$iy < $ny} {incr iy} { for {set ix 0} {$ix < $nx} {incr ix} {
        if {![info exists A($L,$ix,$iy)]} { die "$cov: no coverage of $L in step cell $ix $iy" }
        if {$A($L,$ix,$iy) > [cellarea $ix $iy] * (1 + 1e-6) + 1e-3} { die "$cov: $L covers $A($L,$ix,$iy) um2 of step cell $ix $iy, larger than the cell" }
    } }
}
set nw [expr {10}]
if {$nx < $nw || $ny < $nw} { die "layout smaller than 700 um x 700 um: the kit's window check does not apply" }
# 1 when the density D (0..1) of layer L is outside the kit's limits (a layer without limits: never)
proc outside {L d} {
    global lim
    expr {([dict exists $lim $L min] && $d < [dict get $lim $L min]) || ([dict exists $lim $L max] && $d > [dict get $lim $L max])}
}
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
        if {[outside $L $d]} { incr nbad }
    } }
    set nwin [llength $ds]
    set wbad [outside $L $whole]
    incr nerr [expr {$nbad + $wbad}]
    set lo [tcl::mathfunc::min {*}$ds]; set hi [tcl::mathfunc::max {*}$ds]
    set lims [expr {[dict exists $lim $L min] ? [format "%.4g..%.4g %%" [expr {100*[dict get $lim $L min]}] [expr {100*[dict get $lim $L max]}]] : "no limit"}]
    puts [format "  %-5s whole %5.1f %%, windows %5.1f .. %5.1f %% (kit limits %s): %d window(s) out%s" $L [expr {100*$whole}] [expr {100*$lo}] [expr {100*$hi}] $lims $nbad [expr {$wbad ? ", whole layout out" : ""}]]
    puts "RESULT density_${k}_pct [format %.1f [expr {100*$whole}]]"
    puts "RESULT density_${k}_min_pct [format %.1f [expr {100*$lo}]]"
    puts "RESULT density_${k}_max_pct [format %.1f [expr {100*$hi}]]"
}
puts "RESULT density_windows $nwin"
puts "RESULT density_errors $nerr"
puts "RESULT fill_runtime_s $fill_s"
puts "RESULT cov_runtime_s $cov_s"
