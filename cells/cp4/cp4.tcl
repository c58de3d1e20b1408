# Magic Tcl generator of the whole four-stage pump cp4 (issue 4).  Run by flow/layout.tcl:
#   tclsh flow/layout.tcl cp4
# Every device comes from the kit generators (magic::gencell sky130::...).  Every size is read
# from cells/cp4/cp4_sizes.spice (.param lines written by flow/size_pump.tcl), so a size change
# moves through to the layout.  Cells made (leaves first) are listed in ::CELLS; the names match
# the subcircuits of cells/cp4/*.spice so that LVS compares cell by cell.
namespace eval cp {
    variable sw {}
    variable stage {}
    variable parts {}
}
set ::cp::dir [file join $::ROOT cells cp4]
spice::read_deck [file join $::cp::dir cp4_all.spice]   ;# sizes + every cp4 subcircuit
set ::P [spice::params]
proc cp::p {name} {
    if {![dict exists $::P $name]} { error "size parameter $name missing or not a number in cp4_sizes.spice" }
    return [dict get $::P $name]
}
source [file join $::cp::dir cp4_stage.tcl]

cp::make_sw
cp::make_stage cp_stage 1
cp::make_stage cp_stage_s2 2
set ::TOPS {cp_stage cp_stage_s2}
source [file join $::cp::dir cp4_logic.tcl]
source [file join $::cp::dir cp4_top.tcl]
set ::cp::logic {}
# ringosc: the starved ring, its node capacitors, bias branch and output buffers in one cell
cp::logic_cell ringosc ringosc
# nonoverlap: the input inverter, the two NOR gates and the first two stages of each driver are one
# small cell (short tracks on the small gates' nets: with everything in one cell the extracted
# non-overlap gap was 1.0-1.5 ns, LAYOUT_NOTES.md#gap), the last two driver stages another
set ::cp::nov_front {xic.* xg[12].* xda[12].* xdb[12].*}
cp::logic_cell nov_front nonoverlap -keep $::cp::nov_front -ports {vdd vss clk phi1 phi2 d2a d2b}
cp::logic_cell nov_drv nonoverlap -drop $::cp::nov_front -ports {vdd vss d2a d2b phi1 phi2}
cp::compose nonoverlap nov_front nov_drv {d2a d2b phi1 phi2} {phi1 phi2}
source [file join $::cp::dir cp4_clkreg.tcl]
cp::make_clkreg
lappend ::TOPS ringosc nonoverlap cp4_clkreg
cp::make_core
cp::make_top
lappend ::TOPS cp4_core cp4
