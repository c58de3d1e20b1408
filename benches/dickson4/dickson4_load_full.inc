* dickson4_load_full.inc: load segments, full form (included by the load deck; name:end_us)
* The loads its rows read (dickson_vout5, dickson_vout20), at all 45 corners beside cp4_load:
* 5 uA from enable to 5.5 us, then 20 uA to 8 us.  The deck's steady-state test holds each
* segment (< 1 mV per period at its end, else ERROR).
Iload vout 0 pwl 0 5u 5.5u 5u 5.501u 20u 8u 20u
.control
set segs = ( "5u" "20u" )
let loads = vector(2)
let tends = vector(2)
let loads[0]=5
let loads[1]=20
let tends[0]=5.5e-6
let tends[1]=8e-6
let tstop = tends[1]
.endc
