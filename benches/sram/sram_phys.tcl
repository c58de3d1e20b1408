#!/usr/bin/env tclsh
# Physical checks of block sram8x8 with the generic flow scripts (flow/layout.tcl, drc.tcl,
# lvs.tcl, pex.tcl).  Called by flow/run_bench.tcl (kind tcl):
#   tclsh benches/sram/sram_phys.tcl drc|lvs -corner - -form F -run DIR
#   drc: builds the layout (cells/sram8x8/sram8x8.tcl), Magic drc(full) on the bitcell tiled 2x2
#        and on the 8x8 array: RESULT drc_errors_cell, drc_errors_array, cell_area_um2 ...
#   lvs: netgen LVS (flow/lvs.tcl: pins, sizes merged and per device, port order) of bitcell8t
#        and sram8x8_array: RESULT lvs_match_cell, lvs_match_array (and each one's
#        lvs_property_errors_<n>, lvs_device_property_errors_<n>), RESULT lvs_match: 1 only when
#        every cell matches (one cell failing fails it); then the C extraction of the array for
#        sram_pex_pattern (build/pex/sram8x8/sram8x8_array_pex.spice): RESULT pex_caps_array.
set root [file normalize [file join [file dirname [info script]] .. ..]]
set what [lindex $argv 0]
proc step {args} {
    global root
    if {[catch {exec -ignorestderr tclsh {*}$args 2>@1} out]} {
        puts [regsub -all -line {^RESULT} $out {  sub}]
        puts "ERROR: [file tail [lindex $args 0]] [lrange $args 1 end] failed"
        exit 1
    }
    return $out
}
proc res {out name} {
    if {![regexp -line "^RESULT $name (\\S+)" $out -> v]} { puts $out; puts "ERROR: no $name"; exit 1 }
    return $v
}
switch -- $what {
    drc {
        set out [step $root/flow/layout.tcl sram8x8]
        puts [regsub -all -line {^RESULT} $out {  sub}]
        foreach {k n} {bitcell8t cell} {
            puts "RESULT cell_area_um2 [res $out area_um2_$k]"
            puts "RESULT cell_width_um [res $out width_um_$k]"
            puts "RESULT cell_height_um [res $out height_um_$k]"
        }
        puts "RESULT array_area_um2 [res $out area_um2_sram8x8_array]"
        foreach {c n} {bitcell8t_2x2 cell sram8x8_array array} {
            set o [step $root/flow/drc.tcl sram8x8 $c]
            puts [regsub -all -line {^RESULT} $o {  sub}]
            puts "RESULT drc_errors_$n [res $o drc_errors]"
        }
    }
    lvs {
        set all 1
        foreach {c ref n} [list bitcell8t $root/cells/bitcell8t/bitcell8t.spice cell \
                                sram8x8_array $root/benches/sram/lvs_array.spice array] {
            set o [step $root/flow/lvs.tcl sram8x8 $c $ref]
            puts [regsub -all -line {^RESULT} $o {  sub}]
            puts "RESULT lvs_match_$n [res $o lvs_match]"
            puts "RESULT lvs_property_errors_$n [res $o lvs_property_errors]"
            puts "RESULT lvs_device_property_errors_$n [res $o lvs_device_property_errors]"
            if {[res $o lvs_match] != 1} { set all 0 }
        }
        puts "RESULT lvs_match $all"
        set o [step $root/flow/pex.tcl sram8x8 sram8x8_array]
        puts [regsub -all -line {^RESULT} $o {  sub}]
        puts "RESULT pex_caps_array [res $o pex_caps]"
        # total extracted C on a few array nets (fF): the read bitline and the wordlines of row/column 0
        set fh [open $root/build/pex/sram8x8/sram8x8_array_pex.spice]; set txt [read $fh]; close $fh
        foreach n {rbl0 rwl0 wwl0 wbl0} { set cap($n) 0.0 }
        foreach l [split $txt \n] {
            if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$} $l -> a b v]} continue
            foreach n {rbl0 rwl0 wwl0 wbl0} { if {$a eq $n || $b eq $n} { set cap($n) [expr {$cap($n) + $v}] } }
        }
        foreach n {rbl0 rwl0 wwl0 wbl0} { puts "RESULT c_${n}_fF [format %.2f $cap($n)]" }
    }
    default { puts "ERROR: usage sram_phys.tcl drc|lvs"; exit 1 }
}
