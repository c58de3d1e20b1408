* sram_hold: hold SNM of bitcell8t (butterfly, largest square, Seevinck rotated-axis method).
* The two storage inverters of the cell are instantiated open-loop.  For each rotated coordinate u
* the E sources force x - y = sqrt2*u on each inverter's curve; v = (x+y)/sqrt2; the square side
* in each lobe is max|v1 - v2|/sqrt2; SNM = the smaller lobe.  Ideal sources: bench only.
{{LIB}}
.include {{ROOT}}/cells/bitcell8t/bitcell8t.spice
.temp {{TEMP}}
.param vdd={{VDD}}
Vdd vdd 0 {vdd}
Vu u 0 0
* curve 1: inverter XI1 input x1, output y1; x1 = y1 + sqrt2*u
XA x1 y1 vdd 0 bitcell8t_inv
EX1 x1 0 vol='v(y1) + 1.41421356*v(u)'
* curve 2 (mirrored): inverter XI2 input y2, output x2; y2 = x2 - sqrt2*u
XB y2 x2 vdd 0 bitcell8t_inv
EY2 y2 0 vol='v(x2) - 1.41421356*v(u)'
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
let lim = {{VDD}}/1.41421356
dc vu -$&lim $&lim 0.0005
let d = (v(x1)+v(y1) - v(x2) - v(y2))/1.41421356
let s1 = vecmax(d)/1.41421356
let s2 = vecmax(-d)/1.41421356
let hsnm = 1000*(s1 + s2 - abs(s1 - s2))/2
let l1 = s1*1000
let l2 = s2*1000
echo "lobes (mV), l1 and l2:"
print l1 l2
echo -n "RESULT hsnm_mV "
print hsnm
.endc
.end
