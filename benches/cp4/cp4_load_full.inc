* cp4_load_full.inc: load segments, full form (included by the load deck): the short form's
* segments (5 uA from enable, then 0, 20, 30 uA), run at all 45 corners.  Every spec row of cp4_load
* reads one of these four loads; the deck's steady-state test holds every segment at every corner
* (< 1 mV per period at its end, else ERROR), so a corner that settles slower fails loudly.
.include cp4_load_short.inc
