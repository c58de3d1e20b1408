* isink_mc: local mismatch of the sink, {{NSEED}} fixed seeds (1..NSEED; ngspice refuses seed 0 and
* draws from the clock instead: "Cannot use 0 as seed") at corner {{CORNER}}
* (a *_mm library section: per-device mismatch).  Per seed: every code at 5 V drain; figures:
* worst |error| at code 1 and code 30 over the seeds, their spread (sigma), and monotonicity
* over all codes of every seed.  The reference is an ideal 8 uA source here (the pad of
* isink_char is left out: it adds no mismatch, and mc_source re-reads every include per seed).
{{LIB}}
.include "{{ROOT}}/cells/isink/isink.spice"
.temp {{TEMP}}
.param vdd={{VDD}} vdda={{VDD}}*3.3/1.8
Vdd  vdd  0 {vdd}
Vdda vdda 0 {vdda}
Iref vdda iref 8u
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vd sink 0 5
XS vdd vdda 0 iref b0 b1 b2 b3 b4 sink isink
.control
* Figures that outlive an op's plot are vectors of the const plot (the current plot before the first
* op), declared here; a later let assigns them there at full precision.  Figures are printed at full
* precision (numdgt 15, echo -n + print: flow/ngprint.tcl).
set numdgt=15
let vddv = {{VDD}}
let ns = {{NSEED}}
let mono = 1
let e1max = 0
let e30max = 0
let s1 = 0
let s1q = 0
let s30 = 0
let s30q = 0
let prev = -1
let seed = 1
dowhile seed <= ns
  setseed $&seed
  mc_source
  let prev = -1
  let code = 0
  dowhile code < 32
    let c = code
    let v0 = (c - 2*floor(c/2))*vddv
    let c = floor(c/2)
    let v1 = (c - 2*floor(c/2))*vddv
    let c = floor(c/2)
    let v2 = (c - 2*floor(c/2))*vddv
    let c = floor(c/2)
    let v3 = (c - 2*floor(c/2))*vddv
    let c = floor(c/2)
    let v4 = (c - 2*floor(c/2))*vddv
    alter vb0 dc = v0
    alter vb1 dc = v1
    alter vb2 dc = v2
    alter vb3 dc = v3
    alter vb4 dc = v4
    op
    let iu = -i(vd)*1e6
    if iu <= prev
      let mono = 0
    end
    let prev = iu
    if code = 1
      let e = (iu - 1)*100
      let ea = abs(e)
      if ea > e1max
        let e1max = ea
      end
      let s1 = s1 + e
      let s1q = s1q + e*e
    end
    if code = 30
      let e = (iu - 30)/30*100
      let ea = abs(e)
      if ea > e30max
        let e30max = ea
      end
      let s30 = s30 + e
      let s30q = s30q + e*e
    end
    let code = code + 1
  end
  let seed = seed + 1
end
let m1 = s1/ns
let sg1 = sqrt(abs(s1q/ns - m1*m1))
let m30 = s30/ns
let sg30 = sqrt(abs(s30q/ns - m30*m30))
echo -n "RESULT mc_err_code1_max_pct "
print e1max
echo -n "RESULT mc_err_code30_max_pct "
print e30max
echo -n "RESULT mc_err_code1_sigma_pct "
print sg1
echo -n "RESULT mc_err_code30_sigma_pct "
print sg30
echo -n "RESULT mc_monotonic "
print mono
echo -n "RESULT mc_seeds "
print ns
.endc
.end
