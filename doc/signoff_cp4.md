# cp4 sign-off, full form (generated)

Status: **signed off on commit `255a643`**: every limit met at every corner of its row's set; every figure from a run on that commit.

Figures from runs on commit `255a643` (cp4_load, cp4_stress, dickson4_load, cp4_eq1: 45 corners each; cp4_powerup: 5 corners; cp4_vclk: 15 corners; cp4_integ: ss_max_m40; cp4_pex_load, cp4_pex_stress, cp4_pex_eq1: 5 corners each; cp4_drc, cp4_lvs, cp4_lvs_stage, cp4_lvs_stage_s2, cp4_lvs_osc, cp4_lvs_nov, cp4_lvs_core, cp4_lvs_reg, cp4_cpar_check: no corner).

Written by `flow/signoff_report.tcl cp4` (`make signoff BLOCK=cp4`) from the result files in
`build/results/` and the overstress walker's WORST lines in `build/run/`; do not edit by hand.
Cells: value / margin in the row's unit (limit side: positive = met by that much), the worst
device (below `xdut`) for a stress figure; OPEN = not met and listed in `spec/open.tsv`, FAIL = not
met and not listed; MISSING / ERROR / NOT THE FULL FORM / STALE / OTHER COMMIT / COMMIT NOT RECORDED =
no figure from this run.

| | |
|---|---|
| commit | `255a643` |
| run phase, wall | 2694 s |
| jobs / cores | 7 / 7 |
| runs with a result | 225 of 225; sum of their run times 16833 s, longest 801 s (cp4_pex_load @ ff_max_m40) |
| row x corner cells | 897 met, 0 open, 0 failed, 0 without a figure; 240 reported (no limit) |

## Worst corner per row

| row | figure | worst corner | value | limit | margin | verdict |
|---|---|---|---|---|---|---|
| cp4_vout5_tt | Vout at 5 uA, tt | tt_nom_27 | 8.142 | min 7.5 V | +0.642 | met |
| cp4_vout5_ss | Vout at 5 uA, ss hot low supply | ss_min_125 | 7.5531 | min 6.5 V | +1.05 | met |
| cp4_ripple20 | Output ripple at 20 uA | snfp_max_125 | 0.019026 | max 0.060 V | +0.041 | met |
| cp4_vout20 | Vout at 20 uA | fnsp_min_125 | 6.8985 | min 5.5 V | +1.4 | met |
| cp4_outsw20 | Output-switch drop at 20 uA | fnsp_max_125 | 0.087992 | max 0.095 V | +0.00701 | met |
| cp4_eff20 | Power efficiency at 20 uA | ff_max_125 | 27.464 | min 25 % | +2.46 | met |
| cp4_tstart | Startup to 90 % of final Vout | fnsp_min_m40 | 2.4549 | max 20 us | +17.5 | met |
| cp4_fosc_lo | Oscillator frequency, low bound | ss_min_m40 | 70.697 | min 25 MHz | +45.7 | met |
| cp4_fosc_hi | Oscillator frequency, high bound | ff_max_m40 | 112.31 | max 150 MHz | +37.7 | met |
| cp4_nonoverlap | phi1/phi2 non-overlap gap | ff_max_m40 | 0.226 | min 0.2 ns | +0.026 | met |
| cp4_vgs | Worst \|Vgs\| of any MOSFET | ss_max_m40 | 1.9056 | max 1.98 V | +0.0744 | met |
| cp4_vgd | Worst \|Vgd\| of any MOSFET | ss_max_m40 | 1.9032 | max 1.98 V | +0.0768 | met |
| cp4_vgb | Worst \|Vgb\| of any MOSFET | ss_max_m40 | 1.9056 | max 1.98 V | +0.0744 | met |
| cp4_mim | Worst MIM plate voltage | snfp_max_m40 | 3.7377 | max 5.0 V | +1.26 | met |
| cp4_pw2dn | Worst p-well/DNW reverse bias | snfp_max_m40 | 2.4963 | max 5.0 V | +2.5 | met |
| cp4_ps2dn | Worst DNW/substrate reverse bias | snfp_max_m40 | 8.9042 | max 10.5 V | +1.6 | met |
| cp4_pu_vgs | Power-up worst \|Vgs\| of any MOSFET | ss_max_m40 | 1.9056 | max 1.98 V | +0.0744 | met |
| cp4_pu_vgd | Power-up worst \|Vgd\| of any MOSFET | ss_max_m40 | 1.9031 | max 1.98 V | +0.0769 | met |
| cp4_pu_vgb | Power-up worst \|Vgb\| of any MOSFET | ss_max_m40 | 1.9056 | max 1.98 V | +0.0744 | met |
| cp4_vclk_max | Clock rail vclk, highest | snfp_nom_m40 | 1.7963 | max 1.85 V | +0.0537 | met |
| cp4_vclk_min | Clock rail vclk, lowest while regulating | fnsp_nom_125 | 1.485 | min 1.45 V | +0.035 | met |
| cp4_integ_step | Overstress integration: step halved | ss_max_m40 | 0.0023023 | max 0.010 V | +0.0077 | met |
| cp4_integ_method | Overstress integration: method switched | ss_max_m40 | 0.022646 | max 0.030 V | +0.00735 | met |
| cp4_pex_vout5_tt | Post-layout Vout at 5 uA, tt | tt_nom_27 | 7.7887 | min 7.5 V | +0.289 | met |
| cp4_pex_vout5_ss | Post-layout Vout at 5 uA, ss | ss_min_125 | 7.1791 | min 6.5 V | +0.679 | met |
| cp4_pex_vout20 | Post-layout Vout at 20 uA | ss_min_125 | 6.343 | min 5.5 V | +0.843 | met |
| cp4_pex_ripple20 | Post-layout ripple at 20 uA | snfp_nom_27 | 0.039887 | max 0.060 V | +0.0201 | met |
| cp4_pex_vgs | Post-layout worst \|Vgs\| | snfp_nom_27 | 1.8477 | max 1.98 V | +0.132 | met |
| cp4_pex_vgd | Post-layout worst \|Vgd\| | snfp_nom_27 | 1.8477 | max 1.98 V | +0.132 | met |
| cp4_eq1_dv0 | Eq. (1) against simulation: coupled swing per stage | snfp_max_125 | 0.073452 | max 0.1 V | +0.0265 | met |
| cp4_eq1_droop_lo | Eq. (1) against simulation: load droop, lowest ratio | snfp_min_m40 | 0.79245 | min 0.6 ratio | +0.192 | met |
| cp4_eq1_droop_hi | Eq. (1) against simulation: load droop, highest ratio | fnsp_min_m40 | 1.3281 | max 1.8 ratio | +0.472 | met |
| cp4_eq1_vout | Eq. (1) against simulation: Vout | fnsp_max_125 | 0.22234 | max 0.4 V | +0.178 | met |
| cp4_pex_eq1_vout | Eq. (1) against the extracted pump: Vout | snfp_nom_27 | 0.24205 | max 0.4 V | +0.158 | met |
| cp4_drc | DRC errors, whole pump | - | 0 | eq 0 count | +0 | met |
| cp4_lvs | LVS unique match, pins and sizes | - | 1 | eq 1 bool | +0 | met |
| cp4_lvs_prop | LVS property errors | - | 0 | eq 0 count | +0 | met |
| cp4_lvs_stage | LVS cp_stage: pump stage, one MIM per branch (switch cell and caps) | - | 1 | eq 1 bool | +0 | met |
| cp4_lvs_stage_s2 | LVS cp_stage_s2: pump stage, two MIM sections in series per branch | - | 1 | eq 1 bool | +0 | met |
| cp4_lvs_osc | LVS ringosc: ring oscillator | - | 1 | eq 1 bool | +0 | met |
| cp4_lvs_nov | LVS nonoverlap: non-overlap clock generator | - | 1 | eq 1 bool | +0 | met |
| cp4_lvs_core | LVS cp4_core: pump core (four stages, both branches) | - | 1 | eq 1 bool | +0 | met |
| cp4_lvs_reg | LVS cp4_clkreg: clock-rail regulator | - | 1 | eq 1 bool | +0 | met |
| cp4_cpar_table | Parasitic table against this extraction | - | 0 | max 0.005 ratio | +0.005 | met |
| cp4_cpar_rows | Parasitic table rows in one table only | - | 0 | eq 0 count | +0 | met |

## cp4_load

| corner | cp4_vout5_tt (min 7.5 V) | cp4_vout5_ss (min 6.5 V) | cp4_ripple20 (max 0.060 V) | cp4_vout20 (min 5.5 V) | cp4_outsw20 (max 0.095 V) | cp4_vout0 (report) | cp4_vout30 (report) | cp4_eff20 (min 25 %) | cp4_eff5 (report) | cp4_tstart (max 20 us) | cp4_fosc_lo (min 25 MHz) | cp4_fosc_hi (max 150 MHz) | cp4_nonoverlap (min 0.2 ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_min_m40 | | | 0.013318 / +0.0467 | 7.233 / +1.73 | 0.070849 / +0.0242 | 7.835 | 6.9062 | 44.072 / +19.1 | 17.738 | 2.2018 / +17.8 | 77.528 / +52.5 | 77.528 / +72.5 | 0.292 / +0.092 |
| tt_min_27 | | | 0.014122 / +0.0459 | 7.1539 / +1.65 | 0.074629 / +0.0204 | 7.7585 | 6.8272 | 42.32 / +17.3 | 16.73 | 2.1247 / +17.9 | 78.583 / +53.6 | 78.583 / +71.4 | 0.291 / +0.091 |
| tt_min_125 | | | 0.015445 / +0.0446 | 7.0111 / +1.51 | 0.078801 / +0.0162 | 7.6223 | 6.6791 | 39.422 / +14.4 | 15.123 | 2.0563 / +17.9 | 78.93 / +53.9 | 78.93 / +71.1 | 0.297 / +0.097 |
| tt_nom_m40 | | | 0.013858 / +0.0461 | 7.852 / +2.35 | 0.072483 / +0.0225 | 8.3655 | 7.5795 | 37.665 / +12.7 | 14.075 | 2.0096 / +18 | 91.798 / +66.8 | 91.798 / +58.2 | 0.259 / +0.059 |
| tt_nom_27 | 8.142 / +0.642 | | 0.014744 / +0.0453 | 7.7478 / +2.25 | 0.07628 / +0.0187 | 8.2679 | 7.47 | 36.309 / +11.3 | 13.384 | 1.9597 / +18 | 91.335 / +66.3 | 91.335 / +58.7 | 0.264 / +0.064 |
| tt_nom_125 | | | 0.015984 / +0.044 | 7.5906 / +2.09 | 0.08121 / +0.0138 | 8.1267 | 7.3023 | 33.986 / +8.99 | 12.254 | 1.9131 / +18.1 | 89.878 / +64.9 | 89.878 / +60.1 | 0.275 / +0.075 |
| tt_max_m40 | | | 0.014063 / +0.0459 | 8.2462 / +2.75 | 0.075925 / +0.0191 | 8.6981 | 8.0083 | 32.589 / +7.59 | 11.609 | 1.8561 / +18.1 | 104.36 / +79.4 | 104.36 / +45.6 | 0.249 / +0.049 |
| tt_max_27 | | | 0.015107 / +0.0449 | 8.1646 / +2.66 | 0.079812 / +0.0152 | 8.6249 | 7.92 | 31.516 / +6.52 | 11.081 | 1.8223 / +18.2 | 102.85 / +77.9 | 102.85 / +47.1 | 0.255 / +0.055 |
| tt_max_125 | | | 0.016437 / +0.0436 | 8.0374 / +2.54 | 0.084672 / +0.0103 | 8.5161 | 7.7834 | 29.579 / +4.58 | 10.198 | 1.7888 / +18.2 | 100.05 / +75.1 | 100.05 / +49.9 | 0.264 / +0.064 |
| ss_min_m40 | | | 0.012854 / +0.0471 | 7.2225 / +1.72 | 0.074905 / +0.0201 | 7.872 | 6.8635 | 45.83 / +20.8 | 19.024 | 2.2975 / +17.7 | 70.697 / +45.7 | 70.697 / +79.3 | 0.339 / +0.139 |
| ss_min_27 | | | 0.014104 / +0.0459 | 7.1644 / +1.66 | 0.077236 / +0.0178 | 7.8167 | 6.8065 | 44.578 / +19.6 | 18.126 | 2.2248 / +17.8 | 71.318 / +46.3 | 71.318 / +78.7 | 0.336 / +0.136 |
| ss_min_125 | | 7.5531 / +1.05 | 0.015796 / +0.0442 | 7.0522 / +1.55 | 0.081483 / +0.0135 | 7.7104 | 6.6906 | 41.889 / +16.9 | 16.595 | 2.1452 / +17.9 | 71.924 / +46.9 | 71.924 / +78.1 | 0.337 / +0.137 |
| ss_nom_m40 | | | 0.013769 / +0.0462 | 7.97 / +2.47 | 0.074264 / +0.0207 | 8.5269 | 7.6769 | 39.433 / +14.4 | 14.997 | 2.0812 / +17.9 | 84.969 / +60 | 84.969 / +65 | 0.283 / +0.083 |
| ss_nom_27 | | | 0.014938 / +0.0451 | 7.8743 / +2.37 | 0.078327 / +0.0167 | 8.4397 | 7.5732 | 38.326 / +13.3 | 14.42 | 2.0484 / +18 | 84.036 / +59 | 84.036 / +66 | 0.29 / +0.09 |
| ss_nom_125 | | | 0.016478 / +0.0435 | 7.7303 / +2.23 | 0.083358 / +0.0116 | 8.3084 | 7.4189 | 36.223 / +11.2 | 13.324 | 1.9984 / +18 | 82.756 / +57.8 | 82.756 / +67.2 | 0.301 / +0.101 |
| ss_max_m40 | | | 0.014159 / +0.0458 | 8.396 / +2.9 | 0.076922 / +0.0181 | 8.8816 | 8.1409 | 34.241 / +9.24 | 12.382 | 1.9229 / +18.1 | 96.772 / +71.8 | 96.772 / +53.2 | 0.27 / +0.07 |
| ss_max_27 | | | 0.015257 / +0.0447 | 8.3225 / +2.82 | 0.081275 / +0.0137 | 8.8175 | 8.0578 | 33.342 / +8.34 | 11.916 | 1.9019 / +18.1 | 94.835 / +69.8 | 94.835 / +55.2 | 0.277 / +0.077 |
| ss_max_125 | | | 0.016967 / +0.043 | 8.2069 / +2.71 | 0.087131 / +0.00787 | 8.7195 | 7.9332 | 31.532 / +6.53 | 11.07 | 1.869 / +18.1 | 92.27 / +67.3 | 92.27 / +57.7 | 0.288 / +0.088 |
| ff_min_m40 | | | 0.013201 / +0.0468 | 7.2088 / +1.71 | 0.067974 / +0.027 | 7.7706 | 6.9099 | 42.145 / +17.1 | 16.514 | 2.1247 / +17.9 | 84.551 / +59.6 | 84.551 / +65.4 | 0.252 / +0.052 |
| ff_min_27 | | | 0.013982 / +0.046 | 7.1037 / +1.6 | 0.070861 / +0.0241 | 7.6687 | 6.8028 | 40.141 / +15.1 | 15.465 | 2.0481 / +18 | 85.474 / +60.5 | 85.474 / +64.5 | 0.257 / +0.057 |
| ff_min_125 | | | 0.014912 / +0.0451 | 6.9224 / +1.42 | 0.075319 / +0.0197 | 7.499 | 6.6125 | 36.767 / +11.8 | 13.688 | 1.9913 / +18 | 84.802 / +59.8 | 84.802 / +65.2 | 0.269 / +0.069 |
| ff_nom_m40 | | | 0.013525 / +0.0465 | 7.7175 / +2.22 | 0.069792 / +0.0252 | 8.1971 | 7.4663 | 35.897 / +10.9 | 13.207 | 1.9388 / +18.1 | 99.019 / +74 | 99.019 / +51 | 0.233 / +0.033 |
| ff_nom_27 | | | 0.014343 / +0.0457 | 7.6056 / +2.11 | 0.07323 / +0.0218 | 8.0909 | 7.3479 | 34.378 / +9.38 | 12.434 | 1.886 / +18.1 | 98.499 / +73.5 | 98.499 / +51.5 | 0.241 / +0.041 |
| ff_nom_125 | | | 0.015203 / +0.0448 | 7.4289 / +1.93 | 0.077636 / +0.0174 | 7.9341 | 7.1594 | 31.585 / +6.58 | 11.13 | 1.848 / +18.2 | 96.129 / +71.1 | 96.129 / +53.9 | 0.255 / +0.055 |
| ff_max_m40 | | | 0.013819 / +0.0462 | 8.0989 / +2.6 | 0.072872 / +0.0221 | 8.5211 | 7.8765 | 31.037 / +6.04 | 10.898 | 1.7948 / +18.2 | 112.31 / +87.3 | 112.31 / +37.7 | 0.226 / +0.026 |
| ff_max_27 | | | 0.014598 / +0.0454 | 8.0063 / +2.51 | 0.076713 / +0.0183 | 8.4361 | 7.778 | 29.765 / +4.76 | 10.299 | 1.7549 / +18.2 | 110.67 / +85.7 | 110.67 / +39.3 | 0.234 / +0.034 |
| ff_max_125 | | | 0.015689 / +0.0443 | 7.859 / +2.36 | 0.080784 / +0.0142 | 8.3136 | 7.6193 | 27.464 / +2.46 | 9.2995 | 1.7313 / +18.3 | 106.86 / +81.9 | 106.86 / +43.1 | 0.245 / +0.045 |
| fnsp_min_m40 | | | 0.011356 / +0.0486 | 7.1271 / +1.63 | 0.078791 / +0.0162 | 7.7721 | 6.7605 | 44.646 / +19.6 | 17.987 | 2.4549 / +17.5 | 77.761 / +52.8 | 77.761 / +72.2 | 0.32 / +0.12 |
| fnsp_min_27 | | | 0.012177 / +0.0478 | 7.043 / +1.54 | 0.079371 / +0.0156 | 7.6775 | 6.6919 | 42.614 / +17.6 | 16.925 | 2.3062 / +17.7 | 79.615 / +54.6 | 79.615 / +70.4 | 0.313 / +0.113 |
| fnsp_min_125 | | | 0.013637 / +0.0464 | 6.8985 / +1.4 | 0.082925 / +0.0121 | 7.5274 | 6.5532 | 39.506 / +14.5 | 15.259 | 2.1486 / +17.9 | 81.037 / +56 | 81.037 / +69 | 0.309 / +0.109 |
| fnsp_nom_m40 | | | 0.01177 / +0.0482 | 7.6261 / +2.13 | 0.07976 / +0.0152 | 8.1724 | 7.3281 | 37.96 / +13 | 14.449 | 2.2064 / +17.8 | 91.326 / +66.3 | 91.326 / +58.7 | 0.294 / +0.094 |
| fnsp_nom_27 | | | 0.012677 / +0.0473 | 7.5408 / +2.04 | 0.08224 / +0.0128 | 8.0844 | 7.2454 | 36.567 / +11.6 | 13.692 | 2.0998 / +17.9 | 91.963 / +67 | 91.963 / +58 | 0.292 / +0.092 |
| fnsp_nom_125 | | | 0.014091 / +0.0459 | 7.4064 / +1.91 | 0.084966 / +0.01 | 7.9555 | 7.109 | 34.138 / +9.14 | 12.446 | 1.9838 / +18 | 91.962 / +67 | 91.962 / +58 | 0.292 / +0.092 |
| fnsp_max_m40 | | | 0.011997 / +0.048 | 8.0141 / +2.51 | 0.082119 / +0.0129 | 8.4996 | 7.7535 | 33.044 / +8.04 | 11.996 | 2.0329 / +18 | 103.26 / +78.3 | 103.26 / +46.7 | 0.282 / +0.082 |
| fnsp_max_27 | | | 0.013067 / +0.0469 | 7.9496 / +2.45 | 0.084356 / +0.0106 | 8.4342 | 7.6891 | 31.909 / +6.91 | 11.395 | 1.9479 / +18.1 | 103.17 / +78.2 | 103.17 / +46.8 | 0.277 / +0.077 |
| fnsp_max_125 | | | 0.014659 / +0.0453 | 7.8427 / +2.34 | 0.087992 / +0.00701 | 8.3347 | 7.5794 | 29.803 / +4.8 | 10.402 | 1.8524 / +18.1 | 102.07 / +77.1 | 102.07 / +47.9 | 0.28 / +0.08 |
| snfp_min_m40 | | | 0.015428 / +0.0446 | 7.2605 / +1.76 | 0.065918 / +0.0291 | 7.8551 | 6.9432 | 44.247 / +19.2 | 17.919 | 2.0765 / +17.9 | 73.957 / +49 | 73.957 / +76 | 0.281 / +0.081 |
| snfp_min_27 | | | 0.016429 / +0.0436 | 7.1961 / +1.7 | 0.069619 / +0.0254 | 7.7927 | 6.8745 | 42.687 / +17.7 | 16.875 | 2.0346 / +18 | 74.913 / +49.9 | 74.913 / +75.1 | 0.284 / +0.084 |
| snfp_min_125 | | | 0.017825 / +0.0422 | 7.0663 / +1.57 | 0.075519 / +0.0195 | 7.674 | 6.7373 | 39.548 / +14.5 | 15.147 | 2.012 / +18 | 74.967 / +50 | 74.967 / +75 | 0.293 / +0.093 |
| snfp_nom_m40 | | | 0.016281 / +0.0437 | 8.0248 / +2.52 | 0.067088 / +0.0279 | 8.5376 | 7.7576 | 37.898 / +12.9 | 14.044 | 1.9057 / +18.1 | 88.635 / +63.6 | 88.635 / +61.4 | 0.239 / +0.039 |
| snfp_nom_27 | | | 0.017108 / +0.0429 | 7.9149 / +2.41 | 0.071518 / +0.0235 | 8.4343 | 7.6396 | 36.507 / +11.5 | 13.338 | 1.8885 / +18.1 | 87.919 / +62.9 | 87.919 / +62.1 | 0.248 / +0.048 |
| snfp_nom_125 | | | 0.018593 / +0.0414 | 7.743 / +2.24 | 0.077713 / +0.0173 | 8.2833 | 7.4563 | 34.012 / +9.01 | 12.171 | 1.8878 / +18.1 | 85.848 / +60.8 | 85.848 / +64.2 | 0.266 / +0.066 |
| snfp_max_m40 | | | 0.016466 / +0.0435 | 8.4581 / +2.96 | 0.071174 / +0.0238 | 8.8992 | 8.2273 | 32.61 / +7.61 | 11.487 | 1.7654 / +18.2 | 101.5 / +76.5 | 101.5 / +48.5 | 0.228 / +0.028 |
| snfp_max_27 | | | 0.017438 / +0.0426 | 8.3636 / +2.86 | 0.075728 / +0.0193 | 8.816 | 8.125 | 31.48 / +6.48 | 10.965 | 1.7577 / +18.2 | 99.551 / +74.6 | 99.551 / +50.4 | 0.238 / +0.038 |
| snfp_max_125 | | | 0.019026 / +0.041 | 8.2198 / +2.72 | 0.081476 / +0.0135 | 8.6983 | 7.9666 | 29.505 / +4.51 | 10.089 | 1.7673 / +18.2 | 95.971 / +71 | 95.971 / +54 | 0.255 / +0.055 |

## cp4_stress

| corner | cp4_vgs (max 1.98 V) | cp4_vgd (max 1.98 V) | cp4_vgb (max 1.98 V) | cp4_mim (max 5.0 V) | cp4_pw2dn (max 5.0 V) | cp4_ps2dn (max 10.5 V) |
|---|---|---|---|---|---|---|
| tt_min_m40 | 1.7307 / +0.249 `xnov.xda3.xmn` | 1.7283 / +0.252 `xnov.xda3.xmp` | 1.7307 / +0.249 `xnov.xda3.xmn` | 3.1953 / +1.8 `xcore.xs2.xcb` | 2.1953 / +2.8 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.8389 / +2.66 `xcore.xs4.xsw.dnw_psub` |
| tt_min_27 | 1.6827 / +0.297 `xnov.xdb4.xmn` | 1.6801 / +0.3 `xnov.xdb3.xmp` | 1.6827 / +0.297 `xnov.xdb4.xmn` | 3.1789 / +1.82 `xcore.xs2.xcb` | 2.2012 / +2.8 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.7627 / +2.74 `xcore.xs4.xsw.dnw_psub` |
| tt_min_125 | 1.6425 / +0.337 `xnov.xdb4.xmn` | 1.6531 / +0.327 `xnov.xda4.xmp` | 1.6607 / +0.319 `xnov.xg2.xmpb` | 3.1487 / +1.85 `xcore.xs2.xcb` | 2.1918 / +2.81 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.627 / +2.87 `xcore.xs4.xsw.dnw_psub` |
| tt_nom_m40 | 1.8079 / +0.172 `xnov.xda3.xmn` | 1.8056 / +0.174 `xnov.xda3.xmp` | 1.8079 / +0.172 `xnov.xda3.xmn` | 3.4659 / +1.53 `xcore.xs2.xcb` | 2.3221 / +2.68 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.3699 / +2.13 `xcore.xs4.xsw.dnw_psub` |
| tt_nom_27 | 1.7628 / +0.217 `xnov.xda3.xmn` | 1.7609 / +0.219 `xnov.xda3.xmp` | 1.7652 / +0.215 `xnov.xg2.xmpb` | 3.4442 / +1.56 `xcore.xs2.xcb` | 2.3138 / +2.69 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.2725 / +2.23 `xcore.xs4.xsw.dnw_psub` |
| tt_nom_125 | 1.7295 / +0.25 `xnov.xda4.xmn` | 1.7536 / +0.226 `xnov.xdb4.xmp` | 1.7633 / +0.217 `xnov.xg1.xmpb` | 3.4127 / +1.59 `xcore.xs2.xcb` | 2.2999 / +2.7 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.132 / +2.37 `xcore.xs4.xsw.dnw_psub` |
| tt_max_m40 | 1.8433 / +0.137 `xnov.xda3.xmn` | 1.8489 / +0.131 `xreg.xmc` | 1.8433 / +0.137 `xnov.xda3.xmn` | 3.6858 / +1.31 `xcore.xs2.xcb` | 2.3753 / +2.62 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.7028 / +1.8 `xcore.xs4.xsw.dnw_psub` |
| tt_max_27 | 1.8138 / +0.166 `xnov.xdb4.xmn` | 1.8346 / +0.145 `xreg.xmc` | 1.822 / +0.158 `xnov.xg2.xmpb` | 3.6697 / +1.33 `xcore.xs2.xcb` | 2.3734 / +2.63 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.6299 / +1.87 `xcore.xs4.xsw.dnw_psub` |
| tt_max_125 | 1.7873 / +0.193 `xnov.xdb4.xmn` | 1.83 / +0.15 `xreg.xmc` | 1.8289 / +0.151 `xnov.xg2.xmpb` | 3.6474 / +1.35 `xcore.xs2.xcb` | 2.3688 / +2.63 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.5217 / +1.98 `xcore.xs4.xsw.dnw_psub` |
| ss_min_m40 | 1.7609 / +0.219 `xnov.xda3.xmn` | 1.7582 / +0.222 `xnov.xda3.xmp` | 1.7609 / +0.219 `xnov.xda3.xmn` | 3.2071 / +1.79 `xcore.xs4.xca1` | 2.1988 / +2.8 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.8757 / +2.62 `xcore.xs4.xsw.dnw_psub` |
| ss_min_27 | 1.7131 / +0.267 `xnov.xda3.xmn` | 1.7103 / +0.27 `xnov.xda3.xmp` | 1.7131 / +0.267 `xnov.xda3.xmn` | 3.1925 / +1.81 `xcore.xs2.xcb` | 2.2104 / +2.79 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.8208 / +2.68 `xcore.xs4.xsw.dnw_psub` |
| ss_min_125 | 1.668 / +0.312 `xnov.xda4.xmn` | 1.6747 / +0.305 `xnov.xdb4.xmp` | 1.684 / +0.296 `xnov.xg1.xmpb` | 3.1698 / +1.83 `xcore.xs2.xca` | 2.2122 / +2.79 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.7151 / +2.78 `xcore.xs4.xsw.dnw_psub` |
| ss_nom_m40 | 1.867 / +0.113 `xnov.xdb3.xmn` | 1.8644 / +0.116 `xnov.xdb3.xmp` | 1.867 / +0.113 `xnov.xdb3.xmn` | 3.5057 / +1.49 `xcore.xs2.xcb` | 2.3664 / +2.63 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.5312 / +1.97 `xcore.xs4.xsw.dnw_psub` |
| ss_nom_27 | 1.8207 / +0.159 `xnov.xda4.xmn` | 1.8097 / +0.17 `xnov.xda3.xmp` | 1.8207 / +0.159 `xnov.xda4.xmn` | 3.4866 / +1.51 `xcore.xs2.xcb` | 2.3645 / +2.64 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.4444 / +2.06 `xcore.xs4.xsw.dnw_psub` |
| ss_nom_125 | 1.7662 / +0.214 `xnov.xg1.xmnb` | 1.8011 / +0.179 `xnov.xda4.xmp` | 1.8117 / +0.168 `xnov.xg2.xmpb` | 3.4576 / +1.54 `xcore.xs2.xca` | 2.3529 / +2.65 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.3136 / +2.19 `xcore.xs4.xsw.dnw_psub` |
| ss_max_m40 | 1.9056 / +0.0744 `xnov.xdb3.xmn` | 1.9032 / +0.0768 `xnov.xdb3.xmp` | 1.9056 / +0.0744 `xnov.xdb3.xmn` | 3.7314 / +1.27 `xcore.xs2.xcb` | 2.4284 / +2.57 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.8864 / +1.61 `xcore.xs4.xsw.dnw_psub` |
| ss_max_27 | 1.8735 / +0.106 `xnov.xdb4.xmn` | 1.8637 / +0.116 `xnov.xda4.xmp` | 1.8749 / +0.105 `xnov.xg1.xmpb` | 3.718 / +1.28 `xcore.xs2.xcb` | 2.4321 / +2.57 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.8226 / +1.68 `xcore.xs4.xsw.dnw_psub` |
| ss_max_125 | 1.8353 / +0.145 `xnov.xda4.xmn` | 1.872 / +0.108 `xnov.xda4.xmp` | 1.8841 / +0.0959 `xnov.xg2.xmpb` | 3.6983 / +1.3 `xcore.xs2.xca` | 2.4295 / +2.57 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.7253 / +1.77 `xcore.xs4.xsw.dnw_psub` |
| ff_min_m40 | 1.7013 / +0.279 `xnov.xdb3.xmn` | 1.6987 / +0.281 `xnov.xdb3.xmp` | 1.7013 / +0.279 `xnov.xdb3.xmn` | 3.1799 / +1.82 `xcore.xs2.xcb` | 2.1955 / +2.8 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.7744 / +2.73 `xcore.xs4.xsw.dnw_psub` |
| ff_min_27 | 1.651 / +0.329 `xnov.xdb4.xmn` | 1.6418 / +0.338 `xnov.xda3.xmp` | 1.651 / +0.329 `xnov.xdb4.xmn` | 3.1572 / +1.84 `xcore.xs2.xcb` | 2.1854 / +2.81 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.6728 / +2.83 `xcore.xs4.xsw.dnw_psub` |
| ff_min_125 | 1.6056 / +0.374 `xnov.xdb4.xmn` | 1.6291 / +0.351 `xnov.xdb4.xmp` | 1.6376 / +0.342 `xnov.xg1.xmpb` | 3.1183 / +1.88 `xcore.xs2.xcb` | 2.1607 / +2.84 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.5035 / +3 `xcore.xs4.xsw.dnw_psub` |
| ff_nom_m40 | 1.752 / +0.228 `xnov.xdb3.xmn` | 1.7499 / +0.23 `xnov.xdb3.xmp` | 1.752 / +0.228 `xnov.xdb3.xmn` | 3.4236 / +1.58 `xcore.xs2.xcb` | 2.2828 / +2.72 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.2013 / +2.3 `xcore.xs4.xsw.dnw_psub` |
| ff_nom_27 | 1.7129 / +0.267 `xnov.xda4.xmn` | 1.71 / +0.27 `xnov.xda4.xmp` | 1.7188 / +0.261 `xnov.xg2.xmpb` | 3.3997 / +1.6 `xcore.xs2.xcb` | 2.268 / +2.73 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.0954 / +2.4 `xcore.xs4.xsw.dnw_psub` |
| ff_nom_125 | 1.6757 / +0.304 `xnov.xda4.xmn` | 1.7075 / +0.273 `xnov.xda4.xmp` | 1.7159 / +0.264 `xnov.xg1.xmpb` | 3.3639 / +1.64 `xcore.xs2.xcb` | 2.2444 / +2.76 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.939 / +2.56 `xcore.xs4.xsw.dnw_psub` |
| ff_max_m40 | 1.7884 / +0.192 `xnov.xda4.xmn` | 1.8457 / +0.134 `xreg.xmc` | 1.7884 / +0.192 `xnov.xda4.xmn` | 3.6416 / +1.36 `xcore.xs2.xcb` | 2.3332 / +2.67 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.5258 / +1.97 `xcore.xs4.xsw.dnw_psub` |
| ff_max_27 | 1.7626 / +0.217 `xnov.xdb4.xmn` | 1.8327 / +0.147 `xreg.xmc` | 1.7731 / +0.207 `xnov.xg1.xmpb` | 3.6234 / +1.38 `xcore.xs2.xcb` | 2.323 / +2.68 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.4411 / +2.06 `xcore.xs4.xsw.dnw_psub` |
| ff_max_125 | 1.7302 / +0.25 `xnov.xda4.xmn` | 1.829 / +0.151 `xreg.xmc` | 1.7778 / +0.202 `xnov.xg2.xmpb` | 3.5961 / +1.4 `xcore.xs2.xcb` | 2.3096 / +2.69 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.3189 / +2.18 `xcore.xs4.xsw.dnw_psub` |
| fnsp_min_m40 | 1.7159 / +0.264 `xnov.xdb3.xmn` | 1.7136 / +0.266 `xnov.xdb3.xmp` | 1.7159 / +0.264 `xnov.xdb3.xmn` | 3.1788 / +1.82 `xcore.xs2.xcb` | 2.1278 / +2.87 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.7758 / +2.72 `xcore.xs4.xsw.dnw_psub` |
| fnsp_min_27 | 1.6596 / +0.32 `xnov.xdb3.xmn` | 1.6576 / +0.322 `xnov.xdb3.xmp` | 1.6596 / +0.32 `xnov.xdb3.xmn` | 3.1575 / +1.84 `xcore.xs2.xcb` | 2.1217 / +2.88 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.6815 / +2.82 `xcore.xs4.xsw.dnw_psub` |
| fnsp_min_125 | 1.6088 / +0.371 `xnov.xda4.xmn` | 1.6195 / +0.36 `xnov.xda4.xmp` | 1.6289 / +0.351 `xnov.xg2.xmpb` | 3.1238 / +1.88 `xcore.xs2.xcb` | 2.1108 / +2.89 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.5319 / +2.97 `xcore.xs4.xsw.dnw_psub` |
| fnsp_nom_m40 | 1.7631 / +0.217 `xnov.xda3.xmn` | 1.7609 / +0.219 `xnov.xda3.xmp` | 1.7631 / +0.217 `xnov.xda3.xmn` | 3.416 / +1.58 `xcore.xs2.xcb` | 2.2004 / +2.8 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.1764 / +2.32 `xcore.xs4.xsw.dnw_psub` |
| fnsp_nom_27 | 1.7155 / +0.264 `xnov.xdb4.xmn` | 1.7114 / +0.269 `xnov.xda3.xmp` | 1.7155 / +0.264 `xnov.xdb4.xmn` | 3.3967 / +1.6 `xcore.xs2.xcb` | 2.1999 / +2.8 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.0888 / +2.41 `xcore.xs4.xsw.dnw_psub` |
| fnsp_nom_125 | 1.6779 / +0.302 `xnov.xda4.xmn` | 1.6958 / +0.284 `xnov.xda4.xmp` | 1.7059 / +0.274 `xnov.xg2.xmpb` | 3.3683 / +1.63 `xcore.xs2.xcb` | 2.1941 / +2.81 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.9604 / +2.54 `xcore.xs4.xsw.dnw_psub` |
| fnsp_max_m40 | 1.7973 / +0.183 `xnov.xdb3.xmn` | 1.8653 / +0.115 `xreg.xmc` | 1.7973 / +0.183 `xnov.xdb3.xmn` | 3.6345 / +1.37 `xcore.xs2.xcb` | 2.2513 / +2.75 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.5041 / +2 `xcore.xs4.xsw.dnw_psub` |
| fnsp_max_27 | 1.7576 / +0.222 `xnov.xda1.xmp` | 1.8432 / +0.137 `xreg.xmc` | 1.7591 / +0.221 `xnov.xg2.xmpb` | 3.6212 / +1.38 `xcore.xs2.xcb` | 2.2576 / +2.74 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.4389 / +2.06 `xcore.xs4.xsw.dnw_psub` |
| fnsp_max_125 | 1.7319 / +0.248 `xnov.xdb4.xmn` | 1.8325 / +0.147 `xreg.xmc` | 1.7681 / +0.212 `xnov.xg2.xmpb` | 3.6002 / +1.4 `xcore.xs2.xcb` | 2.2599 / +2.74 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.34 / +2.16 `xcore.xs4.xsw.dnw_psub` |
| snfp_min_m40 | 1.7384 / +0.242 `xnov.xdb3.xmn` | 1.7358 / +0.244 `xnov.xdb3.xmp` | 1.7384 / +0.242 `xnov.xdb3.xmn` | 3.2087 / +1.79 `xcore.xs4.xca1` | 2.2555 / +2.74 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.859 / +2.64 `xcore.xs4.xsw.dnw_psub` |
| snfp_min_27 | 1.6955 / +0.284 `xnov.xdb3.xmn` | 1.6934 / +0.287 `xnov.xdb3.xmp` | 1.6955 / +0.284 `xnov.xdb3.xmn` | 3.1888 / +1.81 `xcore.xs2.xca` | 2.2629 / +2.74 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.7971 / +2.7 `xcore.xs4.xsw.dnw_psub` |
| snfp_min_125 | 1.662 / +0.318 `xnov.xdb4.xmn` | 1.676 / +0.304 `xnov.xda4.xmp` | 1.6843 / +0.296 `xnov.xg2.xmpb` | 3.1639 / +1.84 `xcore.xs2.xca` | 2.2566 / +2.74 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.6789 / +2.82 `xcore.xs4.xsw.dnw_psub` |
| snfp_nom_m40 | 1.8511 / +0.129 `xnov.xda4.xmn` | 1.8431 / +0.137 `xnov.xda3.xmp` | 1.8511 / +0.129 `xnov.xda4.xmn` | 3.5106 / +1.49 `xcore.xs2.xcb` | 2.4342 / +2.57 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.5421 / +1.96 `xcore.xs4.xsw.dnw_psub` |
| snfp_nom_27 | 1.8195 / +0.16 `xnov.xda4.xmn` | 1.8164 / +0.164 `xnov.xda4.xmp` | 1.8262 / +0.154 `xnov.xg2.xmpb` | 3.4878 / +1.51 `xcore.xs2.xca` | 2.4204 / +2.58 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.4392 / +2.06 `xcore.xs4.xsw.dnw_psub` |
| snfp_nom_125 | 1.767 / +0.213 `xnov.xg1.xmnb` | 1.8048 / +0.175 `xnov.xdb4.xmp` | 1.8145 / +0.166 `xnov.xg1.xmpb` | 3.455 / +1.54 `xcore.xs2.xca` | 2.399 / +2.6 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.2888 / +2.21 `xcore.xs4.xsw.dnw_psub` |
| snfp_max_m40 | 1.9023 / +0.0777 `xnov.xda4.xmn` | 1.8804 / +0.0996 `xnov.xda3.xmp` | 1.9023 / +0.0777 `xnov.xda4.xmn` | 3.7377 / +1.26 `xcore.xs2.xca` | 2.4963 / +2.5 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.9042 / +1.6 `xcore.xs4.xsw.dnw_psub` |
| snfp_max_27 | 1.8652 / +0.115 `xnov.xda4.xmn` | 1.8781 / +0.102 `xnov.xda4.xmp` | 1.889 / +0.091 `xnov.xg2.xmpb` | 3.72 / +1.28 `xcore.xs2.xca` | 2.4873 / +2.51 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.8213 / +1.68 `xcore.xs4.xsw.dnw_psub` |
| snfp_max_125 | 1.8315 / +0.148 `xnov.xda4.xmn` | 1.8759 / +0.104 `xnov.xdb4.xmp` | 1.887 / +0.093 `xnov.xg2.xmpb` | 3.6961 / +1.3 `xcore.xs2.xca` | 2.4761 / +2.52 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.7042 / +1.8 `xcore.xs4.xsw.dnw_psub` |

## cp4_powerup

Condition: VDD 0 -> supply over 20 us, en = VDD, 0 uA, whole transient from t = 0.

| corner | cp4_pu_vgs (max 1.98 V) | cp4_pu_vgd (max 1.98 V) | cp4_pu_vgb (max 1.98 V) |
|---|---|---|---|
| tt_max_m40 | 1.8433 / +0.137 `xnov.xda3.xmn` | 1.8411 / +0.139 `xnov.xda3.xmp` | 1.8433 / +0.137 `xnov.xda3.xmn` |
| ss_max_m40 | 1.9056 / +0.0744 `xnov.xdb3.xmn` | 1.9031 / +0.0769 `xnov.xdb3.xmp` | 1.9056 / +0.0744 `xnov.xdb3.xmn` |
| ff_max_m40 | 1.7888 / +0.191 `xnov.xda4.xmn` | 1.7806 / +0.199 `xnov.xda3.xmp` | 1.7888 / +0.191 `xnov.xda4.xmn` |
| fnsp_max_m40 | 1.7973 / +0.183 `xnov.xdb3.xmn` | 1.7951 / +0.185 `xnov.xdb3.xmp` | 1.7973 / +0.183 `xnov.xdb3.xmn` |
| snfp_max_m40 | 1.8979 / +0.0821 `xnov.xda4.xmn` | 1.8799 / +0.1 `xnov.xdb3.xmp` | 1.8979 / +0.0821 `xnov.xda4.xmn` |

## cp4_vclk

| corner | cp4_vclk_max (max 1.85 V) | cp4_vclk_min (min 1.45 V) | cp4_vclk_162 (report) |
|---|---|---|---|
| tt_nom_m40 | 1.7403 / +0.11 | 1.5845 / +0.135 | 1.5251 |
| tt_nom_27 | 1.7345 / +0.115 | 1.56 / +0.11 | 1.5035 |
| tt_nom_125 | 1.7304 / +0.12 | 1.5251 / +0.0751 | 1.4706 |
| ss_nom_m40 | 1.7831 / +0.0669 | 1.6058 / +0.156 | 1.5351 |
| ss_nom_27 | 1.7785 / +0.0715 | 1.5842 / +0.134 | 1.5171 |
| ss_nom_125 | 1.776 / +0.074 | 1.5529 / +0.103 | 1.4888 |
| ff_nom_m40 | 1.6987 / +0.151 | 1.5561 / +0.106 | 1.5094 |
| ff_nom_27 | 1.6917 / +0.158 | 1.5293 / +0.0793 | 1.4838 |
| ff_nom_125 | 1.6861 / +0.164 | 1.4923 / +0.0423 | 1.4464 |
| fnsp_nom_m40 | 1.6847 / +0.165 | 1.5436 / +0.0936 | 1.5002 |
| fnsp_nom_27 | 1.6802 / +0.17 | 1.5189 / +0.0689 | 1.4754 |
| fnsp_nom_125 | 1.678 / +0.172 | 1.485 / +0.035 | 1.4397 |
| snfp_nom_m40 | 1.7963 / +0.0537 | 1.6118 / +0.162 | 1.5383 |
| snfp_nom_27 | 1.7892 / +0.0608 | 1.59 / +0.14 | 1.5207 |
| snfp_nom_125 | 1.7832 / +0.0668 | 1.5574 / +0.107 | 1.4922 |

## cp4_integ

| corner | cp4_integ_step (max 0.010 V) | cp4_integ_method (max 0.030 V) |
|---|---|---|
| ss_max_m40 | 0.0023023 / +0.0077 | 0.022646 / +0.00735 |

## dickson4_load

Condition: 2 pF per stage, same clocks.

| corner | dickson_vout5 (report) | cp4_load vout_5u | dickson_vout20 (report) | cp4_load vout_20u |
|---|---|---|---|---|
| tt_min_m40 | 3.4632 | 7.6893 | 2.839 | 7.233 |
| tt_min_27 | 3.5695 | 7.6128 | 2.9011 | 7.1539 |
| tt_min_125 | 3.6688 | 7.4752 | 2.9316 | 7.0111 |
| tt_nom_m40 | 4.0047 | 8.2405 | 3.411 | 7.852 |
| tt_nom_27 | 4.0902 | 8.142 | 3.4458 | 7.7478 |
| tt_nom_125 | 4.1738 | 7.9977 | 3.4605 | 7.5906 |
| tt_max_m40 | 4.3435 | 8.5885 | 3.7787 | 8.2462 |
| tt_max_27 | 4.4518 | 8.5131 | 3.8305 | 8.1646 |
| tt_max_125 | 4.5685 | 8.3999 | 3.8744 | 8.0374 |
| ss_min_m40 | 3.2144 | 7.7156 | 2.5745 | 7.2225 |
| ss_min_27 | 3.342 | 7.6608 | 2.6589 | 7.1644 |
| ss_min_125 | 3.4694 | 7.5531 | 2.7279 | 7.0522 |
| ss_nom_m40 | 3.8641 | 8.3912 | 3.2472 | 7.97 |
| ss_nom_27 | 3.9565 | 8.3031 | 3.2953 | 7.8743 |
| ss_nom_125 | 4.0585 | 8.1688 | 3.3331 | 7.7303 |
| ss_max_m40 | 4.2103 | 8.7635 | 3.6277 | 8.396 |
| ss_max_27 | 4.33 | 8.6976 | 3.6977 | 8.3225 |
| ss_max_125 | 4.4623 | 8.5956 | 3.7628 | 8.2069 |
| ff_min_m40 | 3.7334 | 7.6335 | 3.1176 | 7.2088 |
| ff_min_27 | 3.8052 | 7.5322 | 3.141 | 7.1037 |
| ff_min_125 | 3.8572 | 7.3596 | 3.1211 | 6.9224 |
| ff_nom_m40 | 4.1779 | 8.0806 | 3.6027 | 7.7175 |
| ff_nom_27 | 4.2487 | 7.9728 | 3.6142 | 7.6056 |
| ff_nom_125 | 4.3045 | 7.8114 | 3.5964 | 7.4289 |
| ff_max_m40 | 4.5222 | 8.4188 | 3.9714 | 8.0989 |
| ff_max_27 | 4.6127 | 8.3317 | 4.0013 | 8.0063 |
| ff_max_125 | 4.6968 | 8.2023 | 4.011 | 7.859 |
| fnsp_min_m40 | 3.5998 | 7.6181 | 2.955 | 7.1271 |
| fnsp_min_27 | 3.6863 | 7.5253 | 3.0015 | 7.043 |
| fnsp_min_125 | 3.7635 | 7.3754 | 3.0234 | 6.8985 |
| fnsp_nom_m40 | 4.0024 | 8.041 | 3.4028 | 7.6261 |
| fnsp_nom_27 | 4.0933 | 7.9541 | 3.4483 | 7.5408 |
| fnsp_nom_125 | 4.1932 | 7.8233 | 3.4791 | 7.4064 |
| fnsp_max_m40 | 4.3357 | 8.3824 | 3.7614 | 8.0141 |
| fnsp_max_27 | 4.4525 | 8.3176 | 3.8255 | 7.9496 |
| fnsp_max_125 | 4.5713 | 8.2163 | 3.8818 | 7.8427 |
| snfp_min_m40 | 3.2826 | 7.7117 | 2.6631 | 7.2605 |
| snfp_min_27 | 3.4057 | 7.6492 | 2.741 | 7.1961 |
| snfp_min_125 | 3.5224 | 7.5276 | 2.7898 | 7.0663 |
| snfp_nom_m40 | 3.9837 | 8.4125 | 3.3829 | 8.0248 |
| snfp_nom_27 | 4.0614 | 8.3075 | 3.4139 | 7.9149 |
| snfp_nom_125 | 4.1412 | 8.1523 | 3.4196 | 7.743 |
| snfp_max_m40 | 4.352 | 8.7917 | 3.7873 | 8.4581 |
| snfp_max_27 | 4.454 | 8.7061 | 3.8321 | 8.3636 |
| snfp_max_125 | 4.5569 | 8.5817 | 3.8609 | 8.2198 |

## cp4_pex_load

| corner | cp4_pex_vout5_tt (min 7.5 V) | cp4_pex_vout5_ss (min 6.5 V) | cp4_pex_vout20 (min 5.5 V) | cp4_pex_ripple20 (max 0.060 V) |
|---|---|---|---|---|
| tt_nom_27 | 7.7887 / +0.289 | | 7.1292 / +1.63 | 0.034425 / +0.0256 |
| ss_min_125 | | 7.1791 / +0.679 | 6.343 / +0.843 | 0.036668 / +0.0233 |
| ff_max_m40 | | | 7.5397 / +2.04 | 0.031872 / +0.0281 |
| fnsp_nom_27 | | | 6.9438 / +1.44 | 0.029444 / +0.0306 |
| snfp_nom_27 | | | 7.2592 / +1.76 | 0.039887 / +0.0201 |

## cp4_pex_stress

Condition: extracted, extraction typ.

| corner | cp4_pex_vgs (max 1.98 V) | cp4_pex_vgd (max 1.98 V) |
|---|---|---|
| tt_nom_27 | 1.7804 / +0.2 | 1.7804 / +0.2 |
| ss_min_125 | 1.6973 / +0.283 | 1.6973 / +0.283 |
| ff_max_m40 | 1.7924 / +0.188 | 1.7924 / +0.188 |
| fnsp_nom_27 | 1.712 / +0.268 | 1.712 / +0.268 |
| snfp_nom_27 | 1.8477 / +0.132 | 1.8477 / +0.132 |

## cp4_eq1

| corner | cp4_eq1_dv0 (max 0.1 V) | cp4_eq1_droop_lo (min 0.6 ratio) | cp4_eq1_droop_hi (max 1.8 ratio) | cp4_eq1_vout (max 0.4 V) |
|---|---|---|---|---|
| tt_min_m40 | 0.037414 / +0.0626 | 0.81568 / +0.216 | 1.216 / +0.584 | 0.11638 / +0.284 |
| tt_min_27 | 0.044489 / +0.0555 | 0.82533 / +0.225 | 1.189 / +0.611 | 0.13293 / +0.267 |
| tt_min_125 | 0.055717 / +0.0443 | 0.83195 / +0.232 | 1.1535 / +0.647 | 0.16455 / +0.235 |
| tt_nom_m40 | 0.04226 / +0.0577 | 0.83336 / +0.233 | 1.2018 / +0.598 | 0.11964 / +0.28 |
| tt_nom_27 | 0.049518 / +0.0505 | 0.83816 / +0.238 | 1.1785 / +0.622 | 0.14268 / +0.257 |
| tt_nom_125 | 0.061136 / +0.0389 | 0.83297 / +0.233 | 1.1508 / +0.649 | 0.181 / +0.219 |
| tt_max_m40 | 0.04432 / +0.0557 | 0.84882 / +0.249 | 1.2129 / +0.587 | 0.13603 / +0.264 |
| tt_max_27 | 0.052391 / +0.0476 | 0.8535 / +0.254 | 1.1882 / +0.612 | 0.16136 / +0.239 |
| tt_max_125 | 0.065107 / +0.0349 | 0.85251 / +0.253 | 1.1596 / +0.64 | 0.20273 / +0.197 |
| ss_min_m40 | 0.032672 / +0.0673 | 0.81488 / +0.215 | 1.2486 / +0.551 | 0.12757 / +0.272 |
| ss_min_27 | 0.040708 / +0.0593 | 0.81307 / +0.213 | 1.1976 / +0.602 | 0.13701 / +0.263 |
| ss_min_125 | 0.052769 / +0.0472 | 0.82709 / +0.227 | 1.1689 / +0.631 | 0.16606 / +0.234 |
| ss_nom_m40 | 0.040303 / +0.0597 | 0.82217 / +0.222 | 1.2097 / +0.59 | 0.11961 / +0.28 |
| ss_nom_27 | 0.047722 / +0.0523 | 0.8291 / +0.229 | 1.1845 / +0.616 | 0.14071 / +0.259 |
| ss_nom_125 | 0.060153 / +0.0398 | 0.83322 / +0.233 | 1.1526 / +0.647 | 0.17716 / +0.223 |
| ss_max_m40 | 0.042656 / +0.0573 | 0.84472 / +0.245 | 1.2217 / +0.578 | 0.1358 / +0.264 |
| ss_max_27 | 0.050877 / +0.0491 | 0.84645 / +0.246 | 1.1946 / +0.605 | 0.15933 / +0.241 |
| ss_max_125 | 0.06507 / +0.0349 | 0.84342 / +0.243 | 1.1606 / +0.639 | 0.1991 / +0.201 |
| ff_min_m40 | 0.039718 / +0.0603 | 0.83239 / +0.232 | 1.2001 / +0.6 | 0.10923 / +0.291 |
| ff_min_27 | 0.045669 / +0.0543 | 0.83377 / +0.234 | 1.174 / +0.626 | 0.12981 / +0.27 |
| ff_min_125 | 0.055783 / +0.0442 | 0.84326 / +0.243 | 1.1392 / +0.661 | 0.16546 / +0.235 |
| ff_nom_m40 | 0.042108 / +0.0579 | 0.84416 / +0.244 | 1.1983 / +0.602 | 0.11937 / +0.281 |
| ff_nom_27 | 0.048667 / +0.0513 | 0.85618 / +0.256 | 1.1621 / +0.638 | 0.1443 / +0.256 |
| ff_nom_125 | 0.059826 / +0.0402 | 0.86118 / +0.261 | 1.1445 / +0.656 | 0.18573 / +0.214 |
| ff_max_m40 | 0.043722 / +0.0563 | 0.85262 / +0.253 | 1.209 / +0.591 | 0.1353 / +0.265 |
| ff_max_27 | 0.051556 / +0.0484 | 0.85763 / +0.258 | 1.1864 / +0.614 | 0.16316 / +0.237 |
| ff_max_125 | 0.063125 / +0.0369 | 0.87256 / +0.273 | 1.1594 / +0.641 | 0.20907 / +0.191 |
| fnsp_min_m40 | 0.032678 / +0.0673 | 0.85282 / +0.253 | 1.3281 / +0.472 | 0.17939 / +0.221 |
| fnsp_min_27 | 0.037961 / +0.062 | 0.90043 / +0.3 | 1.2592 / +0.541 | 0.17558 / +0.224 |
| fnsp_min_125 | 0.049551 / +0.0504 | 0.87335 / +0.273 | 1.1912 / +0.609 | 0.19316 / +0.207 |
| fnsp_nom_m40 | 0.036137 / +0.0639 | 0.86933 / +0.269 | 1.3061 / +0.494 | 0.16681 / +0.233 |
| fnsp_nom_27 | 0.042646 / +0.0574 | 0.87081 / +0.271 | 1.2376 / +0.562 | 0.17711 / +0.223 |
| fnsp_nom_125 | 0.05337 / +0.0466 | 0.90446 / +0.304 | 1.2031 / +0.597 | 0.20538 / +0.195 |
| fnsp_max_m40 | 0.040829 / +0.0592 | 0.89579 / +0.296 | 1.3103 / +0.49 | 0.17328 / +0.227 |
| fnsp_max_27 | 0.047141 / +0.0529 | 0.89038 / +0.29 | 1.2646 / +0.535 | 0.18854 / +0.211 |
| fnsp_max_125 | 0.058992 / +0.041 | 0.8909 / +0.291 | 1.2147 / +0.585 | 0.22234 / +0.178 |
| snfp_min_m40 | 0.043073 / +0.0569 | 0.79245 / +0.192 | 1.1587 / +0.641 | 0.086333 / +0.314 |
| snfp_min_27 | 0.050498 / +0.0495 | 0.79801 / +0.198 | 1.1407 / +0.659 | 0.1111 / +0.289 |
| snfp_min_125 | 0.062145 / +0.0379 | 0.81098 / +0.211 | 1.1142 / +0.686 | 0.16118 / +0.239 |
| snfp_nom_m40 | 0.050159 / +0.0498 | 0.80513 / +0.205 | 1.1372 / +0.663 | 0.10578 / +0.294 |
| snfp_nom_27 | 0.05769 / +0.0423 | 0.81127 / +0.211 | 1.1234 / +0.677 | 0.13855 / +0.261 |
| snfp_nom_125 | 0.069338 / +0.0307 | 0.81075 / +0.211 | 1.1042 / +0.696 | 0.18932 / +0.211 |
| snfp_max_m40 | 0.052457 / +0.0475 | 0.8148 / +0.215 | 1.1484 / +0.652 | 0.12095 / +0.279 |
| snfp_max_27 | 0.061058 / +0.0389 | 0.81337 / +0.213 | 1.1321 / +0.668 | 0.15693 / +0.243 |
| snfp_max_125 | 0.073452 / +0.0265 | 0.82364 / +0.224 | 1.1135 / +0.686 | 0.20996 / +0.19 |

## cp4_pex_eq1

Condition: 5/20 uA, layout's Cpar and the run's clock and rail, extraction typ.

| corner | cp4_pex_eq1_vout (max 0.4 V) |
|---|---|
| tt_nom_27 | 0.21048 / +0.19 |
| ss_min_125 | 0.21965 / +0.18 |
| ff_max_m40 | 0.19651 / +0.203 |
| fnsp_nom_27 | 0.18013 / +0.22 |
| snfp_nom_27 | 0.24205 / +0.158 |

## Checks without a corner (layout, DRC, LVS)

| row | bench | figure | limit | value / margin |
|---|---|---|---|---|
| cp4_drc | cp4_drc | drc_errors | eq 0 count | 0 / +0 |
| cp4_lvs | cp4_lvs | lvs_match | eq 1 bool | 1 / +0 |
| cp4_lvs_prop | cp4_lvs | lvs_property_errors | eq 0 count | 0 / +0 |
| cp4_lvs_stage | cp4_lvs_stage | lvs_match | eq 1 bool | 1 / +0 |
| cp4_lvs_stage_s2 | cp4_lvs_stage_s2 | lvs_match | eq 1 bool | 1 / +0 |
| cp4_lvs_osc | cp4_lvs_osc | lvs_match | eq 1 bool | 1 / +0 |
| cp4_lvs_nov | cp4_lvs_nov | lvs_match | eq 1 bool | 1 / +0 |
| cp4_lvs_core | cp4_lvs_core | lvs_match | eq 1 bool | 1 / +0 |
| cp4_lvs_reg | cp4_lvs_reg | lvs_match | eq 1 bool | 1 / +0 |
| cp4_cpar_table | cp4_cpar_check | cpar_maxdev | max 0.005 ratio | 0 / +0.005 |
| cp4_cpar_rows | cp4_cpar_check | cpar_missing | eq 0 count | 0 / +0 |
