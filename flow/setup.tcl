#!/usr/bin/env tclsh
# Check that the tools and the kit are here; write build/.spiceinit.  Stops (exit 2) naming each
# missing item: the kit variables, every tool the flow calls, every kit file the flow reads.
#   tclsh flow/setup.tcl          the check (`make setup`)
#   tclsh flow/setup.tcl -list    print the kit files checked (relative to $PDK_ROOT), one a line
source [file join [file dirname [info script]] common.tcl]

# The kit files the flow reads, relative to $PDK_ROOT, and who reads them.
set kit_files {
    sky130A/libs.tech/combined/sky130.lib.spice
        {the model library: every deck's .lib line (flow/common.tcl deck_subst, flow/run_bench.tcl,
         flow/stress.tcl, benches/sram/sramtest.tcl, benches/wlboost/wlb.tcl, benches/cp4_layout/*.tcl,
         benches/tile/tile_read.tcl); the files its sections include are checked below}
    sky130A/libs.tech/combined/spinit
        {copied into every run's .spiceinit (flow/common.tcl write_spiceinit)}
    sky130A/libs.tech/magic/sky130A.magicrc
        {every Magic run (flow/layout_lib.tcl, flow/plant_faults.tcl, tests/cases/faults/ft_check.tcl)}
    sky130A/libs.tech/magic/sky130A.tech
        {loaded by sky130A.magicrc}
    sky130A/libs.tech/magic/sky130A.tcl
        {sourced by sky130A.magicrc: the device generators of the layouts}
    sky130A/libs.tech/magic/check_density.py
        {the density limits (flow/density.tcl)}
    sky130A/libs.tech/netgen/sky130A_setup.tcl
        {LVS (flow/lvs.tcl, tests/cases/faults/ft_check.tcl)}
    sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice
        {the analog pad, .include'd by benches/amux/amux_char.spice, benches/isink/isink_char.spice,
         benches/tile/tile_pump_read.spice}
}
if {$argv eq "-list"} {
    foreach {f -} $kit_files { puts $f }
    exit 0
} elseif {$argv ne {}} {
    die "usage: tclsh flow/setup.tcl ?-list?"
}

set problems {}
# The tools the flow calls by name (.ci/setup installs the missing ones and checks their versions).
foreach tool {ngspice magic netgen klayout tclsh timeout git} {
    if {[auto_execok $tool] eq ""} { lappend problems "tool '$tool' not on PATH" }
}
# the 8x8 array's runs select the KLU solver (flow/common.tcl write_spiceinit klu); an ngspice built
# without it would fall back to Sparse 1.3 without a word, so the build must say it has KLU
if {[auto_execok ngspice] ne ""} {
    catch {exec ngspice -v </dev/null 2>@1} ngv
    if {![regexp -line {^\*\* Compiled with KLU Direct Linear Solver} $ngv]} {
        lappend problems "ngspice was not built with the KLU solver that the 8x8 array's runs select (option klu, flow/common.tcl write_spiceinit): its -v printed '[string range [string map {\n { }} [string trim $ngv]] 0 200]'"
    }
}

# The files the combined library's sections used by the corners (flow/corners.tcl) include,
# followed through nested .include lines; paths relative to the including file.
proc lib_includes {libfile sections} {
    set fh [open $libfile]; set lines [split [read $fh] \n]; close $fh
    set files {}; set in 0
    foreach l $lines {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $l -> sec]} { set in [expr {$sec in $sections}]; continue }
        if {[regexp -nocase {^\s*\.endl} $l]} { set in 0; continue }
        if {$in && [regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?} $l -> f]} { lappend files $f }
    }
    set dir [file dirname $libfile]
    set todo [lmap f [lsort -unique $files] { file normalize [file join $dir $f] }]
    set seen [dict create]
    while {$todo ne {}} {
        set todo [lassign $todo f]
        if {[dict exists $seen $f]} continue
        dict set seen $f 1
        if {![file readable $f]} continue
        set fh [open $f]; set t [read $fh]; close $fh
        foreach {- g} [regexp -all -inline -line -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?} $t] {
            lappend todo [file normalize [file join [file dirname $f] $g]]
        }
    }
    dict keys $seen
}

if {[info exists ::env(PDK)] && $::env(PDK) ne "sky130A"} {
    lappend problems "PDK is '$::env(PDK)': this flow is for sky130A"
}
if {![info exists ::env(PDK_ROOT)]} {
    lappend problems "PDK_ROOT is not set (it must hold sky130A)"
} elseif {$::env(PDK_ROOT) eq ""} {
    lappend problems "PDK_ROOT is empty (it must hold sky130A)"
} elseif {![file isdirectory $::env(PDK_ROOT)]} {
    lappend problems "PDK_ROOT '$::env(PDK_ROOT)' is not a directory (it must hold sky130A)"
} elseif {![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
    lappend problems "PDK_ROOT '$::env(PDK_ROOT)' holds no sky130A"
} else {
    set root [file normalize $::env(PDK_ROOT)]
    foreach {f -} $kit_files {
        set kf [file join $root $f]
        if {![file readable $kf]} { lappend problems "missing kit file \$PDK_ROOT/$f"
        } elseif {[file size $kf] == 0} { lappend problems "empty kit file \$PDK_ROOT/$f (truncated install)" }
    }
    set lib [file join $root sky130A libs.tech combined sky130.lib.spice]
    if {[file readable $lib]} {
        set sections [lsort -unique [dict values $corners::process]]
        foreach f [lib_includes $lib $sections] {
            if {[file readable $f] && [file size $f] > 0} continue
            # name it under $PDK_ROOT when it lies there (the library reaches into libs.ref/sky130_fd_pr)
            set rel [expr {[string first $root/ $f] == 0 ? "\$PDK_ROOT/[string range $f [string length $root/] end]" : $f}]
            lappend problems "[expr {[file readable $f] ? {empty} : {missing}}] kit file $rel (included by the model library)"
        }
    }
}
if {$problems ne {}} {
    foreach p $problems { puts stderr "ERROR: setup: $p" }
    exit 2
}
file mkdir $::BUILD
write_spiceinit $::BUILD
puts "setup ok: ngspice, magic, netgen, klayout, sky130A at $::env(PDK_ROOT) ([expr {[llength $kit_files] / 2}] kit files + the model library's includes); build/.spiceinit written"
