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
let vddv = {{VDD}}
set vddv = "$&vddv"
let ns = {{NSEED}}
set ns = "$&ns"
set mono = 1
set e1max = 0
set e30max = 0
set s1 = 0
set s1q = 0
set s30 = 0
set s30q = 0
let seed = 1
dowhile seed <= $ns
  set sd = "$&seed"
  setseed $sd
  mc_source
  set prev = -1
  let code = 0
  dowhile code < 32
    let c = code
    let v0 = (c - 2*floor(c/2))*$vddv
    let c = floor(c/2)
    let v1 = (c - 2*floor(c/2))*$vddv
    let c = floor(c/2)
    let v2 = (c - 2*floor(c/2))*$vddv
    let c = floor(c/2)
    let v3 = (c - 2*floor(c/2))*$vddv
    let c = floor(c/2)
    let v4 = (c - 2*floor(c/2))*$vddv
    alter vb0 dc = v0
    alter vb1 dc = v1
    alter vb2 dc = v2
    alter vb3 dc = v3
    alter vb4 dc = v4
    set cs = "$&code"
    op
    let iu = -i(vd)*1e6
    set iu = "$&iu"
    if $iu <= $prev
      set mono = 0
    end
    set prev = $iu
    if $cs = 1
      let e = ($iu - 1)*100
      let ea = abs(e)
      if ea > $e1max
        set e1max = "$&ea"
      end
      let t = $s1 + e
      set s1 = "$&t"
      let t = $s1q + e*e
      set s1q = "$&t"
    end
    if $cs = 30
      let e = ($iu - 30)/30*100
      let ea = abs(e)
      if ea > $e30max
        set e30max = "$&ea"
      end
      let t = $s30 + e
      set s30 = "$&t"
      let t = $s30q + e*e
      set s30q = "$&t"
    end
    let code = code + 1
  end
  let seed = seed + 1
end
let m1 = $s1/$ns
let sg1 = sqrt(abs($s1q/$ns - m1*m1))
let m30 = $s30/$ns
let sg30 = sqrt(abs($s30q/$ns - m30*m30))
echo RESULT mc_err_code1_max_pct $e1max
echo RESULT mc_err_code30_max_pct $e30max
echo RESULT mc_err_code1_sigma_pct $&sg1
echo RESULT mc_err_code30_sigma_pct $&sg30
echo RESULT mc_monotonic $mono
echo RESULT mc_seeds $ns
.endc
.end
