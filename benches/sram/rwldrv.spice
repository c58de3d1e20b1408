* sram_rwldrv: turn-on and turn-off times of the read-wordline driver sram_rwldrv
* (cells/sram8x8/sram8x8.spice) on one row of the array, and its draw from the boost rail while
* its row is read.  Load: the read ports of 8 bitcell8t (cells/bitcell8t/bitcell8t.spice, as in
* one row of sram8x8_array: rwl on every cell's read access gate) and the wordline's wiring as one
* lumped capacitor Cwire (a BENCH element, not part of any cell): 110.4 fF, the largest read
* wordline of the tile's extraction (bench tile_pex_sram, build/pex/tile/sram8x8_pex.spice: net
* XRH1/rwl, every capacitor on that net summed, coupling capacitors taken to ground; the other
* seven rows 81-105 fF).  The extracted wiring's resistance is not modelled (the extraction has
* none: spec/extraction.txt typ, resistance off).
* vboost: IDEAL bench source at VDD+0.4 V (the wlboost regulated level, as in sramtest.tcl).
* rwl_in: IDEAL VDD-level pulse, 50 ps edges, high for TREAD + 0.1 ns = 5.8 ns (the read of
* sramtest.tcl).  Every cell holds q = 1 (its read stack conducts when rwl rises: the channel of
* the access device adds to the gate load) and every rbl is held at VDD by an ideal source
* (precharged).
*   rwl_ton_ns  = rwl_in rising 50 % -> rwl rising through 50 % of vboost
*   rwl_t06_ns  = rwl_in rising 50 % -> rwl rising through 0.6 V (the read window's assumption,
*                 benches/sram/sramstim.tcl: 2.0 ns at ss with the extracted load)
*   rwl_toff_ns = rwl_in falling 50 % -> rwl falling through 50 % of vboost (the pattern test
*                 leaves 0.775 ns from rwl_in's falling 50 % to the next precharge)
*   rwl_isel_uA = the driver's draw from vboost while its row is read: DC, rwl_in held at VDD
*                 (the current out of the ideal vboost source; the read ports draw from rbl)
* A crossing that does not happen is a failed measurement (ERROR), never a pass.
{{LIB}}
.include {{ROOT}}/cells/bitcell8t/bitcell8t.spice
.include {{ROOT}}/cells/sram8x8/sram8x8.spice
.temp {{TEMP}}
.param vdd={{VDD}}
Vdd vdd 0 {vdd}
Vbst vboost 0 {vdd+0.4}
Vwwl wwl 0 0
Vwbl wbl 0 {vdd}
Vwblb wblb 0 0
Vrbl rbl 0 {vdd}
Vin rwl_in 0 pulse(0 {vdd} 1n 50p 50p 5.75n 20n)
XRD rwl_in rwl vboost 0 sram_rwldrv
* the extracted wordline wiring, lumped (bench element, see the header)
Cwire rwl 0 110.4f
XC0 wwl wbl wblb rwl rbl vdd 0 bitcell8t
XC1 wwl wbl wblb rwl rbl vdd 0 bitcell8t
XC2 wwl wbl wblb rwl rbl vdd 0 bitcell8t
XC3 wwl wbl wblb rwl rbl vdd 0 bitcell8t
XC4 wwl wbl wblb rwl rbl vdd 0 bitcell8t
XC5 wwl wbl wblb rwl rbl vdd 0 bitcell8t
XC6 wwl wbl wblb rwl rbl vdd 0 bitcell8t
XC7 wwl wbl wblb rwl rbl vdd 0 bitcell8t
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0
+ v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0
+ v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
let vin50 = {{VDD}}/2
let vrwl50 = ({{VDD}} + 0.4)/2
* the selected row's draw: rwl_in held at VDD (one DC point), current out of vboost
dc Vin {{VDD}} {{VDD}} 0.1
let isel_ua = -i(vbst)*1e6
echo -n "RESULT rwl_isel_uA "
print isel_ua
tran 2p 10n
meas tran ton trig v(rwl_in) val=$&vin50 rise=1 targ v(rwl) val=$&vrwl50 rise=1
meas tran t06 trig v(rwl_in) val=$&vin50 rise=1 targ v(rwl) val=0.6 rise=1
meas tran toff trig v(rwl_in) val=$&vin50 fall=1 targ v(rwl) val=$&vrwl50 fall=1
let ton_ns = ton*1e9
let t06_ns = t06*1e9
let toff_ns = toff*1e9
echo -n "RESULT rwl_ton_ns "
print ton_ns
echo -n "RESULT rwl_t06_ns "
print t06_ns
echo -n "RESULT rwl_toff_ns "
print toff_ns
.endc
.end
