* cp4_load_fault.inc: load segments, fault form (flow/run_bench.tcl -form fault; the check of a
* planted cp4 fault, faults/faults.tsv check cp4_load/fault or cp4_stress/fault): enable at 5 uA
* to 4.0 us, then 20 uA to 5.75 us.  Each segment is held to the deck's steady-state test (an
* unsettled segment is an ERROR, never a figure).  Gives vout_5u, tstart_us, eff_5u, vout_20u,
* ripple_20u, outsw_drop_20u, eff_20u and, through flow/stress.tcl, the whole-transient stress
* figures.  The ends: the deck's fosc (50 periods from 4 us) and non-overlap (from 4.5 us) need the
* run past ~4.6 us; the slowest-settling fault, the minimum-width output switch (cp4_out_min),
* ends its 5 uA segment at 0.35 mV and its 20 uA segment at 0.23 mV per period (limit 1 mV; cp4_load
* fault form, tt_nom_27), so both ends keep about three times the steady-state test's margin.
Iload vout 0 pwl 0 5u 4u 5u 4.001u 20u 5.75u 20u
.control
set segs = ( "5u" "20u" )
let loads = vector(2)
let tends = vector(2)
let loads[0]=5
let loads[1]=20
let tends[0]=4.0e-6
let tends[1]=5.75e-6
let tstop = tends[1]
.endc
