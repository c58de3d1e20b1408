* cp4_load_full.inc: load segments, full form (included by the load deck; name:end_us)
* The segments of the short form: 5 uA from enable to 5.5 us, 0 uA to 7.25 us, 20 uA to 9.5 us,
* 30 uA to 11.75 us.  Every spec row of cp4_load reads one of these four loads (vout_5u vout_0u
* vout_20u vout_30u, ripple, efficiency and output-switch drop at 20 uA, start-up at 5 uA); the
* deck's steady-state test holds every segment at every corner (< 1 mV per period at its end, else
* ERROR), so a corner that settles slower fails loudly instead of passing on a drifting figure.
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
