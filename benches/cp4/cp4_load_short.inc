* cp4_load_short.inc: load segments, short form (included by the load deck; name:end_us)
* 5 uA from enable to 5.5 us, 0 uA to 7.25 us, 20 uA to 9.5 us, 30 uA to 11.75 us: the same
* segments as the full form (cp4_load_full.inc includes this file).  The start-up
* takes ~2 us (tstart), a load step settles within ~1.5 us; the deck's steady-state test holds every
* segment (< 1 mV per period at its end, else ERROR), so a corner that settles slower fails loudly.
Iload vout 0 pwl 0 5u 5.5u 5u 5.501u 0u 7.25u 0u 7.251u 20u 9.5u 20u 9.501u 30u 11.75u 30u
.control
set segs = ( "5u" "0u" "20u" "30u" )
let loads = vector(4)
let tends = vector(4)
let loads[0]=5
let loads[1]=0
let loads[2]=20
let loads[3]=30
let tends[0]=5.5e-6
let tends[1]=7.25e-6
let tends[2]=9.5e-6
let tends[3]=11.75e-6
let tstop = tends[3]
.endc
