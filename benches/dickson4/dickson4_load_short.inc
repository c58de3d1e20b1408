* dickson4_load_short.inc: load segments, short form (included by the load deck; name:end_us)
* 5 uA from enable to 5.0 us, then 20 uA to 7.5 us.
* The deck's steady-state test holds each segment (< 1 mV per period, else ERROR).
Iload vout 0 pwl 0 5u 5.0u 5u 5.001u 20u 7.5u 20u
.control
set segs = ( "5u" "20u" )
let loads = vector(2)
let tends = vector(2)
let loads[0]=5
let loads[1]=20
let tends[0]=5.0e-6
let tends[1]=7.5e-6
let tstop = tends[1]
.endc
