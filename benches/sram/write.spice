* sram_write: write margin of bitcell8t by a write-wordline sweep.
* The cell holds q=1 (qb=0); wbl=0, wblb=VDD; wwl ramps slowly (quasi-static, 0 -> VDD+0.3 V in
* 2 us).  Vflip = wwl voltage where q crosses qb.  wm_mV = (VDD - Vflip): the margin by which the
* write wordline could drop below VDD and still flip the cell.  Negative when it does not flip at
* VDD; no crossing below VDD+0.3 V is a failed measurement (ERROR), never a pass.
{{LIB}}
.include {{ROOT}}/cells/bitcell8t/bitcell8t.spice
.temp {{TEMP}}
.param vdd={{VDD}}
Vdd vdd 0 {vdd}
Vwbl wbl 0 0
Vwblb wblb 0 {vdd}
Vrwl rwl 0 0
Vrbl rbl 0 {vdd}
Vwwl wwl 0 pwl(0 0 2u {vdd+0.3})
X1 wwl wbl wblb rwl rbl vdd 0 bitcell8t
Ed d 0 x1.q x1.qb 1
.ic v(x1.q)={vdd} v(x1.qb)=0
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
tran 1n 2u uic
meas tran vflip find v(wwl) when v(d)=0 fall=1
let wm = ({{VDD}} - vflip)*1000
echo -n "RESULT wm_mV "
print wm
.endc
.end
