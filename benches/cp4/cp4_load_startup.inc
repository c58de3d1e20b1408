* cp4_load_startup.inc: load segments of the integration check's short form (flow/integ_check.tcl,
* bench cp4_integ in CI; flow/stress.tcl -segs startup): the start-up at 5 uA from enable to 5.5 us
* only, held to the deck's steady-state test like every segment (vectors of two: ngspice takes a
* vector of one for a scalar that cannot be indexed; the second entry is unused).
Iload vout 0 pwl 0 5u 5.5u 5u
.control
set segs = ( "5u" )
let loads = vector(2)
let tends = vector(2)
let loads[0]=5
let tends[0]=5.5e-6
let tstop = tends[0]
.endc
