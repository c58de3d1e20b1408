# The pump's fluctuation equation (Ker et al., eq. (1)) per stage, with the parasitic C of each pump node:
# one copy for the sizing (flow/size_pump.tcl) and for its check against simulation
# (flow/eq1_check.tcl).  Source after flow/common.tcl.
#   dV_k = Vclk*T_k - (Io/2)/(f*Ce_k)           Vout = VDD + sum_k dV_k - Vsw(Io)
#   T_k  = C/(C+Cpar_k), Ce_k = C + Cpar_k      (one MIM section: Ker et al., eq. (1); one branch
#                                                carries Io/2 per period, the two in anti-phase)
#   two series sections C1, C2 with a middle node Cm to ground:
#   T_k  = C1 C2/((C1+Cpar)(C2+Cm) + C1 Cpar),  Ce_k = C1 (C2+Cm)/(C1+C2+Cm) + Cpar
# Cpar_k per pump node (the larger of the two branches), in two views:
#   sch: the schematic's: the switch devices' C (gates of the opposite switches, overlaps counted
#        twice for the anti-phase swing; no junction: the schematic has no diffusion areas);
#   lay: the layout's: extracted wiring + device C with the layout's junctions; the pump cap gains
#        its extracted fringe and the series middle node its extracted C to ground.
# The device C is the fit c0 + cn*wn + cp*wp of the device bench cp4_nodecap (per um of width).
# The wiring, fringe, middle-node, ring-node and phase-net C come from cells/cp4/cp4_cpar.tsv,
# written by `make cpar-loop` (flow/cpar_feedback.tcl).
namespace eval peq {
    variable T [dict create]   ;# kind -> name -> value (F; dev and ring_f rows as written)
    variable file {}
    variable wire {}           ;# when set: the wiring part of every pump node (F), else the table's
    variable scale 1.0         ;# multiplies every pump node's Cpar (both views)
    variable C 1e-12           ;# pump capacitance per stage
    variable stagecap {1 1 2 2} ;# MIM sections per stage
}
proc peq::load {f} {
    variable T; variable file
    set file $f
    if {![file readable $f]} { error "no parasitic table $f: run make cpar-loop (layout, extraction, device bench)" }
    set T [dict create]
    foreach r [read_table $f] {
        set v [dict get $r value_ff]
        if {![verdict::is_number $v]} { error "$f:[dict get $r _line]: value '$v' is not a finite number" }
        dict set T [dict get $r kind] [dict get $r name] [expr {[dict get $r kind] in {dev ring_f} ? $v : $v*1e-15}]
    }
    foreach k {pump fringe ring ring_f phase phase_x dev} { if {![dict exists $T $k]} { error "$f has no '$k' rows (rerun make cpar-loop)" } }
}
proc peq::tab {kind name} {
    variable T; variable file
    if {![dict exists $T $kind $name]} { error "$file has no row '$kind | $name' (rerun make cpar-loop)" }
    dict get $T $kind $name
}
proc peq::tabmax {kind pattern} {
    variable T; variable file
    set m {}
    if {[dict exists $T $kind]} {
        dict for {nm v} [dict get $T $kind] { if {[string match $pattern $nm]} { set m [expr {$m eq {} ? $v : max($m, $v)}] } }
    }
    if {$m eq {}} { error "$file has no '$kind' row matching $pattern" }
    return $m
}
# the device part of a pump node's C in a view at widths wn, wp (F)
proc peq::cdev {view wn wp} {
    expr {([tab dev ${view}_c0_ff] + [tab dev ${view}_cn_ff_um]*$wn + [tab dev ${view}_cp_ff_um]*$wp)*1e-15}
}
# Cpar of stage k's pump node in a view (F)
proc peq::cpar {view k wn wp} {
    variable wire; variable scale
    set w 0.0
    if {$view eq "lay"} { set w [expr {$wire ne {} ? $wire : [tabmax pump S$k/x?]}] }
    expr {$scale*([cdev $view $wn $wp] + $w)}
}
# {C1 C2 Cm} of stage k in a view: C2 = {} for one section
proc peq::caps {view k} {
    variable C; variable stagecap
    set ns [lindex $stagecap [expr {$k-1}]]
    set lay [expr {$view eq "lay"}]
    if {$ns == 1} { return [list [expr {$C + $lay*[tabmax fringe S$k/x?]}] {} 0.0] }
    list [expr {2*$C + $lay*[tabmax fringe S$k/x?]}] [expr {2*$C + $lay*[tabmax mid_c2 S$k/m?]}] [expr {$lay*[tabmax mid S$k/m?]}]
}
proc peq::tk {c1 c2 cm cp} { expr {$c2 eq {} ? $c1/($c1+$cp) : $c1*$c2/(($c1+$cp)*($c2+$cm) + $c1*$cp)} }
proc peq::cek {c1 c2 cm cp} { expr {$c2 eq {} ? $c1+$cp : $c1*($c2+$cm)/($c1+$c2+$cm) + $cp} }
# per-stage dV list and Vout in a view; vsw: the output switch's drop at that load
proc peq::pump {view wn wp vsup vc f io vsw} {
    variable stagecap
    set dvs {}
    set v $vsup
    for {set k 1} {$k <= [llength $stagecap]} {incr k} {
        lassign [caps $view $k] c1 c2 cm
        set cp [cpar $view $k $wn $wp]
        set d [expr {$vc*[tk $c1 $c2 $cm $cp] - ($io/2.0)/($f*[cek $c1 $c2 $cm $cp])}]
        lappend dvs $d
        set v [expr {$v + $d}]
    }
    list $dvs [expr {$v - $vsw}]
}
# Switch gate stress, worst stage: right after a clock edge the opposite pump nodes of a stage
# differ by the coupled swing plus the droop of the packet just delivered (|Vgd| of the switch
# whose gate and drain are the two nodes).
proc peq::gstress {view wn wp vc f io} {
    variable stagecap
    set g 0
    for {set k 1} {$k <= [llength $stagecap]} {incr k} {
        lassign [caps $view $k] c1 c2 cm
        set cp [cpar $view $k $wn $wp]
        set g [expr {max($g, $vc*[tk $c1 $c2 $cm $cp] + ($io/2.0)/($f*[cek $c1 $c2 $cm $cp]))}]
    }
    return $g
}
# The sizes' .param values as a dict, and their .param lines as text (cells/cp4/cp4_sizes.spice or
# another file; the text compares two passes of the sizing loop and heads the parasitic table)
proc peq::param_lines {f} {
    if {![file readable $f]} { error "no sizes file $f" }
    set fh [open $f]; set t [read $fh]; close $fh
    join [regexp -all -inline -line {^\.param .*$} $t] \n
}
proc peq::sizes {f} {
    set d [dict create]
    foreach {- k v} [regexp -all -inline {(\w+)=(\S+)} [string map {\n " "} [param_lines $f]]] { dict set d $k $v }
    return $d
}
# The largest and the mean value of one kind of rows of a parasitic table file (the pump nodes'
# extracted wiring: doc/cp4_layout.md), {max mean} as written (fF); no such row is an error.
proc peq::kind_max_mean {f kind} {
    set w {}
    foreach r [read_table $f] { if {[dict get $r kind] eq $kind} { lappend w [dict get $r value_ff] } }
    if {$w eq {}} { error "$f has no '$kind' rows" }
    list [tcl::mathfunc::max {*}$w] [expr {[tcl::mathop::+ {*}$w]/double([llength $w])}]
}
# Two parasitic tables row by row (kind and name): {rows maxdev worst missing}: the rows of the
# first, the largest |b - a|/max(|a|, 1) (fF, MHz or um), that row as text, the rows in one table only.
proc peq::table_diff {fa fb} {
    foreach v {a b} {
        set $v [dict create]
        foreach r [read_table [set f$v]] { dict set $v "[dict get $r kind] | [dict get $r name]" [dict get $r value_ff] }
    }
    set mx 0; set worst {}; set missing {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        if {![dict exists $a $k] || ![dict exists $b $k]} { lappend missing $k; continue }
        set x [dict get $a $k]; set y [dict get $b $k]
        set dev [expr {abs($y - $x)/max(abs($x), 1.0)}]
        if {$dev > $mx} { set mx $dev; set worst "$k: $x -> $y" }
    }
    list [dict size $a] $mx $worst $missing
}
