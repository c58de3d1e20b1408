* Test-only bench for flow/plant_faults.tcl: ft_inv output low/high levels at one corner.
{{LIB}}
.temp {{TEMP}}
.include {{ROOT}}/tests/cases/faults/ft_div.spice
Vdd vdd 0 {{VDD}}
Vin in 0 0
XI in out vdd 0 ft_inv
Cl out 0 10f
.control
* figures at full precision: numdgt 15, echo -n + print (flow/ngprint.tcl; echo $&vec keeps 6 digits)
set numdgt=15
op
let voh = v(out)
echo -n "RESULT voh "
print voh
alter vin dc = {{VDD}}
op
let vol = v(out)
echo -n "RESULT vol "
print vol
.endc
.end
