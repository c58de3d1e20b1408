# Corner definitions: one table, read by every flow script.
# A corner name is <process>_<supply>_<temp>, e.g. tt_nom_27, ss_min_125, ff_max_m40.
#   process: our name -> section of the combined sky130 library.  Names say what the
#            devices measure (device bench checks this): in the combined library the
#            section called "sf" gives a FAST nfet and SLOW pfet, so we call it fnsp.
#   supply : min/nom/max = 0.9/1.0/1.1 x the bench's nominal supply.
#   temp   : degrees C, m40 = -40.
# A process name ending in _mm turns on per-device local mismatch (the kit's *_mm sections).
namespace eval corners {
    variable process {
        tt   tt
        ss   ss
        ff   ff
        fnsp sf
        snfp fs
        tt_mm tt_mm
        ss_mm ss_mm
        ff_mm ff_mm
        fnsp_mm sf_mm
        snfp_mm fs_mm
    }
    variable supply {min 0.9 nom 1.0 max 1.1}
    variable temps  {m40 -40 27 27 125 125}
    # Named corner sets: a bench or spec row names a set, never lists corners twice.
    variable sets
    array set sets {
        nom   {tt_nom_27}
        ci3   {tt_nom_27 ss_min_125 ff_max_m40}
        ci5   {tt_nom_27 ss_min_125 ff_max_m40 fnsp_nom_27 snfp_nom_27}
        ci3ss {tt_nom_27 ss_min_125 ff_max_m40 ss_nom_27}
        mcss  {ss_mm_nom_27}
        none  {-}
    }
    set full {}
    foreach p {tt ss ff fnsp snfp} {
        foreach s {min nom max} {
            foreach t {m40 27 125} { lappend full ${p}_${s}_${t} }
        }
    }
    set sets(full) $full
    # every process at the highest supply (1.1 x nominal) and -40 C, where the clock rail's
    # reference (and the rail) is highest: 5 corners (cp4's power-up)
    set sets(maxcold) [lsearch -all -inline -glob $full *_max_m40]
    # every process and temperature at nominal supply: for a bench that steps the supply itself
    # (cp4_vclk), whose corners differ only in process and temperature
    set sets(pt15) [lsearch -all -inline -glob $full *_nom_*]
    # cp4's CI corners: the worst corners of its 45-corner sign-off (doc/signoff_cp4.md), per row
    # (spec/cp4.tsv names each one's reason), and the Vout5 conditions of the brief, use case 1
    set sets(cp4ci) {tt_nom_27 ss_min_125 ss_max_m40 ff_max_125 fnsp_max_125 ff_max_m40}
    # the clock rail's extremes (cp4_vclk, spec/cp4.tsv): highest at snfp -40 C, lowest at fnsp 125 C
    set sets(vclkci) {tt_nom_27 snfp_nom_m40 fnsp_nom_125}
    # process corners at nominal supply and 27 C (a tester trims here)
    set sets(proc27) {tt_nom_27 ss_nom_27 ff_nom_27 fnsp_nom_27 snfp_nom_27}
    unset full p s t
}

# Parse a corner name; returns dict {process lib section, supply factor, temp} or errors.
proc corners::parse {name} {
    variable process; variable supply; variable temps
    if {$name eq "-"} { return [dict create name - lib {} vfac 1.0 temp 27] }
    if {![regexp {^([a-z]+(?:_mm)?)_(min|nom|max)_(m40|27|125)$} $name -> p s t]} {
        error "unknown corner '$name' (expected <process>_<min|nom|max>_<m40|27|125>)"
    }
    if {![dict exists $process $p]} { error "unknown process '$p' in corner '$name' (known: [dict keys $process])" }
    return [dict create name $name lib [dict get $process $p] vfac [dict get $supply $s] temp [dict get $temps $t]]
}

# The supply (V) a bench of nominal supply vnom runs at this corner: vnom x the corner's supply
# factor, as the decks receive it ({{VDD}}); vnom "-" (a bench without a supply) gives 0.
proc corners::supply {name vnom} {
    if {$vnom eq "-"} { return 0 }
    if {![verdict::is_number $vnom] || $vnom <= 0} { error "nominal supply '$vnom' is not a positive number" }
    format %.4g [expr {$vnom * [dict get [parse $name] vfac]}]
}

proc corners::set_of {setname} {
    variable sets
    if {[info exists sets($setname)]} { return $sets($setname) }
    # an explicit list of corners separated by commas is allowed too
    set l [split $setname ,]
    foreach c $l { parse $c }
    return $l
}
