* sram_read: read-port current of bitcell8t (cell holds q=1, so the read stack conducts).
* rbl held at VDD by an ideal source; rwl at VDD (boost off) and at VDD+0.4 V (boost on).
* VDD+0.4 V is the regulated level of cells/wlboost, applied here as an IDEAL bench supply.
* Also: rwl_idle_leak_nA = current one idle read-wordline driver draws from the boost rail.
{{LIB}}
.include {{ROOT}}/cells/bitcell8t/bitcell8t.spice
.include {{ROOT}}/cells/sram8x8/sram8x8.spice
.temp {{TEMP}}
.param vdd={{VDD}}
Vdd vdd 0 {vdd}
Vwwl wwl 0 0
Vwbl wbl 0 {vdd}
Vwblb wblb 0 0
Vrwl rwl 0 {vdd}
Vrbl rbl 0 {vdd}
X1 wwl wbl wblb rwl rbl vdd 0 bitcell8t
.nodeset v(x1.q)={vdd} v(x1.qb)=0
* one read-wordline driver of the array, row not selected (rwl_in = 0): its draw from the boost
* rail (every device of the driver is on vboost: xh at vboost, the stacked pull-up at Vgs = 0,
* rwl held at 0 by XN) is what the boost supplies per idle row
Vbst vbst 0 {vdd+0.4}
XRD 0 rwlx vbst 0 sram_rwldrv
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
op
let ioff = -i(vrbl)*1e6
let q1 = v(x1.q)
alter vrwl dc = {{VDD}} + 0.4
op
let ion = -i(vrbl)*1e6
let ileak = -i(vbst)*1e9
let q2 = v(x1.q)
let ioff = op1.ioff
let q1 = op1.q1
let ratio = ion/ioff
echo "q during the reads, q1 and q2:"
print q1 q2
echo -n "RESULT iread_off_uA "
print ioff
echo -n "RESULT iread_on_uA "
print ion
echo -n "RESULT iread_ratio "
print ratio
echo -n "RESULT rwl_idle_leak_nA "
print ileak
.endc
.end
