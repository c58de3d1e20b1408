# cp4 sign-off, full form (generated)

Written by `flow/signoff_report.tcl cp4` (`make signoff BLOCK=cp4`) from the result files in
`build/results/` and the overstress walker's WORST lines in `build/run/`; do not edit by hand.
Cells: value / margin in the row's unit (limit side: positive = met by that much), the worst
device (below `xdut`) for a stress figure; OPEN = not met and listed in `spec/open.tsv`, FAIL = not
met and not listed; MISSING / ERROR / NOT THE FULL FORM / STALE = no figure from this run.

| | |
|---|---|
| commit | `9dfd246` |
| run phase, wall | 3128 s |
| jobs / cores | 8 / 8 |
| runs with a result | 174 of 174; sum of their run times 24756 s, longest 1070 s (cp4_pex_load @ ff_max_m40) |
| row x corner cells | 710 met, 0 open, 0 failed, 0 without a figure; 240 reported (no limit) |

## Worst corner per row

| row | figure | worst corner | value | limit | margin | verdict |
|---|---|---|---|---|---|---|
| cp4_vout5_tt | Vout at 5 uA, tt | tt_nom_27 | 8.1346 | min 7.5 V | +0.635 | met |
| cp4_vout5_ss | Vout at 5 uA, ss hot low supply | ss_min_125 | 7.5465 | min 6.5 V | +1.05 | met |
| cp4_ripple20 | Output ripple at 20 uA | snfp_max_125 | 0.018864 | max 0.060 V | +0.0411 | met |
| cp4_vout20 | Vout at 20 uA | fnsp_min_125 | 6.9114 | min 5.5 V | +1.41 | met |
| cp4_outsw20 | Output-switch drop at 20 uA | fnsp_max_125 | 0.092345 | max 0.095 V | +0.00266 | met |
| cp4_eff20 | Power efficiency at 20 uA | ff_max_125 | 26.609 | min 25 % | +1.61 | met |
| cp4_tstart | Startup to 90 % of final Vout | fnsp_min_m40 | 2.3848 | max 20 us | +17.6 | met |
| cp4_fosc_lo | Oscillator frequency, low bound | ss_min_m40 | 77.541 | min 25 MHz | +52.5 | met |
| cp4_fosc_hi | Oscillator frequency, high bound | ff_max_m40 | 123.32 | max 150 MHz | +26.7 | met |
| cp4_nonoverlap | phi1/phi2 non-overlap gap | ff_max_m40 | 0.226 | min 0.2 ns | +0.026 | met |
| cp4_vgs | Worst \|Vgs\| of any MOSFET | ss_max_m40 | 1.9044 | max 1.98 V | +0.0756 | met |
| cp4_vgd | Worst \|Vgd\| of any MOSFET | ss_max_m40 | 1.9019 | max 1.98 V | +0.0781 | met |
| cp4_vgb | Worst \|Vgb\| of any MOSFET | ss_max_m40 | 1.9044 | max 1.98 V | +0.0756 | met |
| cp4_mim | Worst MIM plate voltage | snfp_max_m40 | 3.7349 | max 5.0 V | +1.27 | met |
| cp4_pw2dn | Worst p-well/DNW reverse bias | snfp_max_m40 | 2.4912 | max 5.0 V | +2.51 | met |
| cp4_ps2dn | Worst DNW/substrate reverse bias | snfp_max_m40 | 8.8921 | max 10.5 V | +1.61 | met |
| cp4_pu_vgs | Power-up worst \|Vgs\| of any MOSFET | ss_max_m40 | 1.9043 | max 1.98 V | +0.0757 | met |
| cp4_pu_vgd | Power-up worst \|Vgd\| of any MOSFET | ss_max_m40 | 1.9019 | max 1.98 V | +0.0781 | met |
| cp4_pu_vgb | Power-up worst \|Vgb\| of any MOSFET | ss_max_m40 | 1.9043 | max 1.98 V | +0.0757 | met |
| cp4_vclk_max | Clock rail vclk, highest | snfp_nom_m40 | 1.7963 | max 1.85 V | +0.0537 | met |
| cp4_vclk_min | Clock rail vclk, lowest while regulating | fnsp_nom_125 | 1.4849 | min 1.45 V | +0.035 | met |
| cp4_integ_step | Overstress integration: step halved | ss_max_m40 | 0.00704 | max 0.015 V | +0.00796 | met |
| cp4_integ_method | Overstress integration: method switched | ss_max_m40 | 0.02264 | max 0.030 V | +0.00736 | met |
| cp4_pex_vout5_tt | Post-layout Vout at 5 uA, tt | tt_nom_27 | 7.7895 | min 7.5 V | +0.289 | met |
| cp4_pex_vout5_ss | Post-layout Vout at 5 uA, ss | ss_min_125 | 7.1817 | min 6.5 V | +0.682 | met |
| cp4_pex_vout20 | Post-layout Vout at 20 uA | ss_min_125 | 6.3767 | min 5.5 V | +0.877 | met |
| cp4_pex_ripple20 | Post-layout ripple at 20 uA | snfp_nom_27 | 0.039368 | max 0.060 V | +0.0206 | met |
| cp4_pex_vgs | Post-layout worst \|Vgs\| | snfp_nom_27 | 1.8434 | max 1.98 V | +0.137 | met |
| cp4_pex_vgd | Post-layout worst \|Vgd\| | snfp_nom_27 | 1.8434 | max 1.98 V | +0.137 | met |
| cp4_drc | DRC errors, whole pump | - | 0 | eq 0 count | +0 | met |
| cp4_lvs | LVS unique match, pins and sizes | - | 1 | eq 1 bool | +0 | met |
| cp4_lvs_prop | LVS property errors | - | 0 | eq 0 count | +0 | met |
| cp4_lvs_stage | LVS cp_stage: pump stage, one MIM per branch (switch cell and caps) | - | 1 | eq 1 bool | +0 | met |
| cp4_lvs_stage_s2 | LVS cp_stage_s2: pump stage, two MIM sections in series per branch | - | 1 | eq 1 bool | +0 | met |
| cp4_lvs_osc | LVS ringosc: ring oscillator | - | 1 | eq 1 bool | +0 | met |
| cp4_lvs_nov | LVS nonoverlap: non-overlap clock generator | - | 1 | eq 1 bool | +0 | met |
| cp4_lvs_core | LVS cp4_core: pump core (four stages, both branches) | - | 1 | eq 1 bool | +0 | met |
| cp4_lvs_reg | LVS cp4_clkreg: clock-rail regulator | - | 1 | eq 1 bool | +0 | met |

## cp4_load

| corner | cp4_vout5_tt (min 7.5 V) | cp4_vout5_ss (min 6.5 V) | cp4_ripple20 (max 0.060 V) | cp4_vout20 (min 5.5 V) | cp4_outsw20 (max 0.095 V) | cp4_vout0 (report) | cp4_vout30 (report) | cp4_eff20 (min 25 %) | cp4_eff5 (report) | cp4_tstart (max 20 us) | cp4_fosc_lo (min 25 MHz) | cp4_fosc_hi (max 150 MHz) | cp4_nonoverlap (min 0.2 ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_min_m40 | | | 0.012758 / +0.0472 | 7.2585 / +1.76 | 0.074491 / +0.0205 | 7.8251 | 6.9514 | 43.104 / +18.1 | 17.09 | 2.1378 / +17.9 | 85.103 / +60.1 | 85.103 / +64.9 | 0.292 / +0.092 |
| tt_min_27 | | | 0.013744 / +0.0463 | 7.1761 / +1.68 | 0.077966 / +0.017 | 7.7464 | 6.8676 | 41.368 / +16.4 | 16.078 | 2.0675 / +17.9 | 86.273 / +61.3 | 86.273 / +63.7 | 0.295 / +0.095 |
| tt_min_125 | | | 0.01492 / +0.0451 | 7.0267 / +1.53 | 0.082481 / +0.0125 | 7.605 | 6.7134 | 38.49 / +13.5 | 14.505 | 2.0069 / +18 | 86.66 / +61.7 | 86.66 / +63.3 | 0.299 / +0.099 |
| tt_nom_m40 | | | 0.013545 / +0.0465 | 7.869 / +2.37 | 0.076011 / +0.019 | 8.3536 | 7.6119 | 36.747 / +11.7 | 13.532 | 1.9559 / +18 | 100.79 / +75.8 | 100.79 / +49.2 | 0.259 / +0.059 |
| tt_nom_27 | 8.1346 / +0.635 | | 0.01447 / +0.0455 | 7.7613 / +2.26 | 0.08038 / +0.0146 | 8.254 | 7.4978 | 35.382 / +10.4 | 12.835 | 1.9121 / +18.1 | 100.29 / +75.3 | 100.29 / +49.7 | 0.265 / +0.065 |
| tt_nom_125 | | | 0.015709 / +0.0443 | 7.5981 / +2.1 | 0.085556 / +0.00944 | 8.1078 | 7.3253 | 33.022 / +8.02 | 11.713 | 1.8713 / +18.1 | 98.689 / +73.7 | 98.689 / +51.3 | 0.275 / +0.075 |
| tt_max_m40 | | | 0.013999 / +0.046 | 8.259 / +2.76 | 0.080168 / +0.0148 | 8.6857 | 8.0336 | 31.726 / +6.73 | 11.146 | 1.81 / +18.2 | 114.56 / +89.6 | 114.56 / +35.4 | 0.252 / +0.052 |
| tt_max_27 | | | 0.014981 / +0.045 | 8.1726 / +2.67 | 0.084386 / +0.0106 | 8.6085 | 7.9411 | 30.596 / +5.6 | 10.611 | 1.7807 / +18.2 | 112.92 / +87.9 | 112.92 / +37.1 | 0.255 / +0.055 |
| tt_max_125 | | | 0.016362 / +0.0436 | 8.0402 / +2.54 | 0.089493 / +0.00551 | 8.4955 | 7.798 | 28.667 / +3.67 | 9.741 | 1.7521 / +18.2 | 109.84 / +84.8 | 109.84 / +40.2 | 0.266 / +0.066 |
| ss_min_m40 | | | 0.012244 / +0.0478 | 7.2521 / +1.75 | 0.07665 / +0.0184 | 7.8645 | 6.9144 | 45.22 / +20.2 | 18.391 | 2.226 / +17.8 | 77.541 / +52.5 | 77.541 / +72.5 | 0.335 / +0.135 |
| ss_min_27 | | | 0.013469 / +0.0465 | 7.191 / +1.69 | 0.080236 / +0.0148 | 7.8057 | 6.8534 | 43.585 / +18.6 | 17.476 | 2.1605 / +17.8 | 78.223 / +53.2 | 78.223 / +71.8 | 0.335 / +0.135 |
| ss_min_125 | | 7.5465 / +1.05 | 0.015215 / +0.0448 | 7.0733 / +1.57 | 0.085352 / +0.00965 | 7.6955 | 6.7335 | 41 / +16 | 15.947 | 2.0891 / +17.9 | 78.879 / +53.9 | 78.879 / +71.1 | 0.337 / +0.137 |
| ss_nom_m40 | | | 0.013399 / +0.0466 | 7.9905 / +2.49 | 0.077325 / +0.0177 | 8.5154 | 7.7133 | 38.548 / +13.5 | 14.45 | 2.0232 / +18 | 93.229 / +68.2 | 93.229 / +56.8 | 0.282 / +0.082 |
| ss_nom_27 | | | 0.014508 / +0.0455 | 7.8915 / +2.39 | 0.081989 / +0.013 | 8.4256 | 7.6068 | 37.406 / +12.4 | 13.845 | 1.9939 / +18 | 92.211 / +67.2 | 92.211 / +57.8 | 0.293 / +0.093 |
| ss_nom_125 | | | 0.01605 / +0.0439 | 7.7412 / +2.24 | 0.088046 / +0.00695 | 8.2896 | 7.4466 | 35.275 / +10.3 | 12.772 | 1.9499 / +18.1 | 90.785 / +65.8 | 90.785 / +59.2 | 0.303 / +0.103 |
| ss_max_m40 | | | 0.013807 / +0.0462 | 8.4104 / +2.91 | 0.081263 / +0.0137 | 8.8695 | 8.1683 | 33.347 / +8.35 | 11.906 | 1.8733 / +18.1 | 106.16 / +81.2 | 106.16 / +43.8 | 0.27 / +0.07 |
| ss_max_27 | | | 0.014977 / +0.045 | 8.334 / +2.83 | 0.086051 / +0.00895 | 8.8029 | 8.0838 | 32.421 / +7.42 | 11.45 | 1.8554 / +18.1 | 104.03 / +79 | 104.03 / +46 | 0.278 / +0.078 |
| ss_max_125 | | | 0.016728 / +0.0433 | 8.2125 / +2.71 | 0.092052 / +0.00295 | 8.7005 | 7.9524 | 30.621 / +5.62 | 10.597 | 1.826 / +18.2 | 101.21 / +76.2 | 101.21 / +48.8 | 0.289 / +0.089 |
| ff_min_m40 | | | 0.012791 / +0.0472 | 7.2312 / +1.73 | 0.070617 / +0.0244 | 7.7596 | 6.9493 | 41.195 / +16.2 | 15.882 | 2.0665 / +17.9 | 92.852 / +67.9 | 92.852 / +57.1 | 0.253 / +0.053 |
| ff_min_27 | | | 0.013503 / +0.0465 | 7.1228 / +1.62 | 0.074036 / +0.021 | 7.6545 | 6.8373 | 39.315 / +14.3 | 14.839 | 1.9972 / +18 | 93.897 / +68.9 | 93.897 / +56.1 | 0.257 / +0.057 |
| ff_min_125 | | | 0.014374 / +0.0456 | 6.9338 / +1.43 | 0.079234 / +0.0158 | 7.4805 | 6.6405 | 35.801 / +10.8 | 13.114 | 1.9463 / +18.1 | 93.162 / +68.2 | 93.162 / +56.8 | 0.269 / +0.069 |
| ff_nom_m40 | | | 0.013302 / +0.0467 | 7.732 / +2.23 | 0.073457 / +0.0215 | 8.1842 | 7.4935 | 34.961 / +9.96 | 12.664 | 1.8905 / +18.1 | 108.75 / +83.8 | 108.75 / +41.2 | 0.233 / +0.033 |
| ff_nom_27 | | | 0.014032 / +0.046 | 7.6173 / +2.12 | 0.077357 / +0.0176 | 8.0752 | 7.373 | 33.421 / +8.42 | 11.907 | 1.8417 / +18.2 | 108.21 / +83.2 | 108.21 / +41.8 | 0.243 / +0.043 |
| ff_nom_125 | | | 0.015022 / +0.045 | 7.4343 / +1.93 | 0.081963 / +0.013 | 7.9143 | 7.1784 | 30.683 / +5.68 | 10.663 | 1.8094 / +18.2 | 105.6 / +80.6 | 105.6 / +44.4 | 0.256 / +0.056 |
| ff_max_m40 | | | 0.013695 / +0.0463 | 8.1085 / +2.61 | 0.077031 / +0.018 | 8.5082 | 7.8975 | 30.163 / +5.16 | 10.449 | 1.7535 / +18.2 | 123.32 / +98.3 | 123.32 / +26.7 | 0.226 / +0.026 |
| ff_max_27 | | | 0.014491 / +0.0455 | 8.0115 / +2.51 | 0.081104 / +0.0139 | 8.4196 | 7.7953 | 28.869 / +3.87 | 9.8537 | 1.7161 / +18.3 | 121.57 / +96.6 | 121.57 / +28.4 | 0.234 / +0.034 |
| ff_max_125 | | | 0.015627 / +0.0444 | 7.8594 / +2.36 | 0.085539 / +0.00946 | 8.2913 | 7.6319 | 26.609 / +1.61 | 8.8888 | 1.6966 / +18.3 | 117.37 / +92.4 | 117.37 / +32.6 | 0.248 / +0.048 |
| fnsp_min_m40 | | | 0.01088 / +0.0491 | 7.1491 / +1.65 | 0.083475 / +0.0115 | 7.7608 | 6.804 | 43.407 / +18.4 | 17.364 | 2.3848 / +17.6 | 85.269 / +60.3 | 85.269 / +64.7 | 0.324 / +0.124 |
| fnsp_min_27 | | | 0.011868 / +0.0481 | 7.0618 / +1.56 | 0.084154 / +0.0108 | 7.6641 | 6.7291 | 41.559 / +16.6 | 16.312 | 2.2452 / +17.8 | 87.355 / +62.4 | 87.355 / +62.6 | 0.312 / +0.112 |
| fnsp_min_125 | | | 0.013203 / +0.0468 | 6.9114 / +1.41 | 0.087013 / +0.00799 | 7.5087 | 6.5831 | 38.584 / +13.6 | 14.665 | 2.0987 / +17.9 | 88.965 / +64 | 88.965 / +61 | 0.311 / +0.111 |
| fnsp_nom_m40 | | | 0.011403 / +0.0486 | 7.6424 / +2.14 | 0.083582 / +0.0114 | 8.161 | 7.3595 | 37.122 / +12.1 | 13.929 | 2.1502 / +17.8 | 100.15 / +75.1 | 100.15 / +49.9 | 0.292 / +0.092 |
| fnsp_nom_27 | | | 0.012459 / +0.0475 | 7.5538 / +2.05 | 0.085684 / +0.00932 | 8.0706 | 7.2722 | 35.7 / +10.7 | 13.175 | 2.0493 / +18 | 100.91 / +75.9 | 100.91 / +49.1 | 0.29 / +0.09 |
| fnsp_nom_125 | | | 0.013845 / +0.0462 | 7.4129 / +1.91 | 0.08972 / +0.00528 | 7.9358 | 7.1293 | 33.252 / +8.25 | 11.936 | 1.9405 / +18.1 | 100.95 / +76 | 100.95 / +49 | 0.292 / +0.092 |
| fnsp_max_m40 | | | 0.011936 / +0.0481 | 8.0246 / +2.52 | 0.085933 / +0.00907 | 8.4871 | 7.7766 | 32.249 / +7.25 | 11.556 | 1.9848 / +18 | 113.21 / +88.2 | 113.21 / +36.8 | 0.283 / +0.083 |
| fnsp_max_27 | | | 0.012969 / +0.047 | 7.9574 / +2.46 | 0.089019 / +0.00598 | 8.4196 | 7.7085 | 31.051 / +6.05 | 10.956 | 1.9037 / +18.1 | 113.18 / +88.2 | 113.18 / +36.8 | 0.28 / +0.08 |
| fnsp_max_125 | | | 0.014531 / +0.0455 | 7.845 / +2.34 | 0.092345 / +0.00266 | 8.3145 | 7.5927 | 28.992 / +3.99 | 9.9596 | 1.8143 / +18.2 | 112.03 / +87 | 112.03 / +38 | 0.281 / +0.081 |
| snfp_min_m40 | | | 0.014878 / +0.0451 | 7.2912 / +1.79 | 0.068199 / +0.0268 | 7.8477 | 6.9938 | 43.518 / +18.5 | 17.245 | 2.0127 / +18 | 81.157 / +56.2 | 81.157 / +68.8 | 0.282 / +0.082 |
| snfp_min_27 | | | 0.015889 / +0.0441 | 7.2216 / +1.72 | 0.073324 / +0.0217 | 7.782 | 6.9197 | 41.641 / +16.6 | 16.211 | 1.976 / +18 | 82.198 / +57.2 | 82.198 / +67.8 | 0.284 / +0.084 |
| snfp_min_125 | | | 0.017338 / +0.0427 | 7.0859 / +1.59 | 0.079444 / +0.0156 | 7.6591 | 6.7754 | 38.597 / +13.6 | 14.531 | 1.9618 / +18 | 82.236 / +57.2 | 82.236 / +67.8 | 0.294 / +0.094 |
| snfp_nom_m40 | | | 0.015791 / +0.0442 | 8.0457 / +2.55 | 0.07068 / +0.0243 | 8.5256 | 7.7945 | 36.934 / +11.9 | 13.47 | 1.8543 / +18.1 | 97.307 / +72.3 | 97.307 / +52.7 | 0.239 / +0.039 |
| snfp_nom_27 | | | 0.016701 / +0.0433 | 7.9307 / +2.43 | 0.075501 / +0.0195 | 8.4198 | 7.6733 | 35.515 / +10.5 | 12.774 | 1.8405 / +18.2 | 96.51 / +71.5 | 96.51 / +53.5 | 0.249 / +0.049 |
| snfp_nom_125 | | | 0.018175 / +0.0418 | 7.7542 / +2.25 | 0.082114 / +0.0129 | 8.2637 | 7.4833 | 33.056 / +8.06 | 11.635 | 1.8423 / +18.2 | 94.211 / +69.2 | 94.211 / +55.8 | 0.266 / +0.066 |
| snfp_max_m40 | | | 0.016133 / +0.0439 | 8.4728 / +2.97 | 0.07535 / +0.0197 | 8.8869 | 8.2552 | 31.69 / +6.69 | 11.001 | 1.7212 / +18.3 | 111.41 / +86.4 | 111.41 / +38.6 | 0.23 / +0.03 |
| snfp_max_27 | | | 0.017142 / +0.0429 | 8.3745 / +2.87 | 0.080358 / +0.0146 | 8.8003 | 8.1492 | 30.55 / +5.55 | 10.483 | 1.7163 / +18.3 | 109.27 / +84.3 | 109.27 / +40.7 | 0.238 / +0.038 |
| snfp_max_125 | | | 0.018864 / +0.0411 | 8.2236 / +2.72 | 0.086547 / +0.00845 | 8.6777 | 7.9851 | 28.545 / +3.55 | 9.6265 | 1.727 / +18.3 | 105.31 / +80.3 | 105.31 / +44.7 | 0.256 / +0.056 |

## cp4_stress

| corner | cp4_vgs (max 1.98 V) | cp4_vgd (max 1.98 V) | cp4_vgb (max 1.98 V) | cp4_mim (max 5.0 V) | cp4_pw2dn (max 5.0 V) | cp4_ps2dn (max 10.5 V) |
|---|---|---|---|---|---|---|
| tt_min_m40 | 1.7293 / +0.251 `xnov.xda3.xmn` | 1.7269 / +0.253 `xnov.xda3.xmp` | 1.7293 / +0.251 `xnov.xda3.xmn` | 3.1934 / +1.81 `xcore.xs2.xcb` | 2.1918 / +2.81 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.8293 / +2.67 `xcore.xs4.xsw.dnw_psub` |
| tt_min_27 | 1.6775 / +0.302 `xnov.xda4.xmn` | 1.6722 / +0.308 `xnov.xda3.xmp` | 1.6775 / +0.302 `xnov.xda4.xmn` | 3.1763 / +1.82 `xcore.xs2.xcb` | 2.1962 / +2.8 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.7509 / +2.75 `xcore.xs4.xsw.dnw_psub` |
| tt_min_125 | 1.6384 / +0.342 `xnov.xdb4.xmn` | 1.6517 / +0.328 `xnov.xdb4.xmp` | 1.6615 / +0.319 `xnov.xg1.xmpb` | 3.1451 / +1.85 `xcore.xs2.xcb` | 2.185 / +2.81 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.61 / +2.89 `xcore.xs4.xsw.dnw_psub` |
| tt_nom_m40 | 1.8088 / +0.171 `xnov.xdb3.xmn` | 1.8062 / +0.174 `xnov.xdb3.xmp` | 1.8088 / +0.171 `xnov.xdb3.xmn` | 3.4634 / +1.54 `xcore.xs2.xcb` | 2.3169 / +2.68 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.3582 / +2.14 `xcore.xs4.xsw.dnw_psub` |
| tt_nom_27 | 1.7636 / +0.216 `xnov.xda4.xmn` | 1.7571 / +0.223 `xnov.xdb3.xmp` | 1.7636 / +0.216 `xnov.xda4.xmn` | 3.4408 / +1.56 `xcore.xs2.xcb` | 2.3084 / +2.69 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.2589 / +2.24 `xcore.xs4.xsw.dnw_psub` |
| tt_nom_125 | 1.7244 / +0.256 `xnov.xda4.xmn` | 1.7507 / +0.229 `xnov.xda4.xmp` | 1.7605 / +0.219 `xnov.xg2.xmpb` | 3.4079 / +1.59 `xcore.xs2.xcb` | 2.2925 / +2.71 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.1132 / +2.39 `xcore.xs4.xsw.dnw_psub` |
| tt_max_m40 | 1.8417 / +0.138 `xnov.xda3.xmn` | 1.8489 / +0.131 `xreg.xmc` | 1.8417 / +0.138 `xnov.xda3.xmn` | 3.6832 / +1.32 `xcore.xs2.xcb` | 2.3697 / +2.63 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.6907 / +1.81 `xcore.xs4.xsw.dnw_psub` |
| tt_max_27 | 1.8161 / +0.164 `xnov.xda3.xmn` | 1.8346 / +0.145 `xreg.xmc` | 1.822 / +0.158 `xnov.xg2.xmpb` | 3.6669 / +1.33 `xcore.xs2.xcb` | 2.3673 / +2.63 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.6139 / +1.89 `xcore.xs4.xsw.dnw_psub` |
| tt_max_125 | 1.7836 / +0.196 `xnov.xdb4.xmn` | 1.83 / +0.15 `xreg.xmc` | 1.8255 / +0.154 `xnov.xg2.xmpb` | 3.6425 / +1.36 `xcore.xs2.xcb` | 2.3608 / +2.64 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.5014 / +2 `xcore.xs4.xsw.dnw_psub` |
| ss_min_m40 | 1.7603 / +0.22 `xnov.xda3.xmn` | 1.7575 / +0.222 `xnov.xda3.xmp` | 1.7603 / +0.22 `xnov.xda3.xmn` | 3.2047 / +1.8 `xcore.xs4.xcb1` | 2.1937 / +2.81 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.8684 / +2.63 `xcore.xs4.xsw.dnw_psub` |
| ss_min_27 | 1.7032 / +0.277 `xnov.xdb3.xmn` | 1.7008 / +0.279 `xnov.xdb3.xmp` | 1.7032 / +0.277 `xnov.xdb3.xmn` | 3.1899 / +1.81 `xcore.xs2.xcb` | 2.205 / +2.8 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.8101 / +2.69 `xcore.xs4.xsw.dnw_psub` |
| ss_min_125 | 1.6666 / +0.313 `xnov.xda4.xmn` | 1.6728 / +0.307 `xnov.xda4.xmp` | 1.6837 / +0.296 `xnov.xg2.xmpb` | 3.1665 / +1.83 `xcore.xs2.xca` | 2.2061 / +2.79 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.7005 / +2.8 `xcore.xs4.xsw.dnw_psub` |
| ss_nom_m40 | 1.8655 / +0.114 `xnov.xdb3.xmn` | 1.8629 / +0.117 `xnov.xdb3.xmp` | 1.8655 / +0.114 `xnov.xdb3.xmn` | 3.5033 / +1.5 `xcore.xs2.xcb` | 2.3616 / +2.64 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.5199 / +1.98 `xcore.xs4.xsw.dnw_psub` |
| ss_nom_27 | 1.8073 / +0.173 `xnov.xdb4.xmn` | 1.8015 / +0.178 `xnov.xdb4.xmp` | 1.8119 / +0.168 `xnov.xg1.xmpb` | 3.483 / +1.52 `xcore.xs2.xcb` | 2.3585 / +2.64 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.4306 / +2.07 `xcore.xs4.xsw.dnw_psub` |
| ss_nom_125 | 1.7564 / +0.224 `xnov.xg1.xmnb` | 1.7971 / +0.183 `xnov.xda4.xmp` | 1.8074 / +0.173 `xnov.xg2.xmpb` | 3.4531 / +1.55 `xcore.xs2.xcb` | 2.3456 / +2.65 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.2952 / +2.2 `xcore.xs4.xsw.dnw_psub` |
| ss_max_m40 | 1.9044 / +0.0756 `xnov.xdb3.xmn` | 1.9019 / +0.0781 `xnov.xdb3.xmp` | 1.9044 / +0.0756 `xnov.xdb3.xmn` | 3.729 / +1.27 `xcore.xs2.xcb` | 2.4228 / +2.58 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.8744 / +1.63 `xcore.xs4.xsw.dnw_psub` |
| ss_max_27 | 1.8716 / +0.108 `xnov.xdb4.xmn` | 1.8616 / +0.118 `xnov.xda4.xmp` | 1.873 / +0.107 `xnov.xg2.xmpb` | 3.7147 / +1.29 `xcore.xs2.xcb` | 2.4259 / +2.57 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.8083 / +1.69 `xcore.xs4.xsw.dnw_psub` |
| ss_max_125 | 1.8236 / +0.156 `xnov.xda4.xmn` | 1.8689 / +0.111 `xnov.xdb4.xmp` | 1.8808 / +0.0992 `xnov.xg1.xmpb` | 3.6932 / +1.31 `xcore.xs2.xca` | 2.4221 / +2.58 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.7064 / +1.79 `xcore.xs4.xsw.dnw_psub` |
| ff_min_m40 | 1.694 / +0.286 `xnov.xdb3.xmn` | 1.6918 / +0.288 `xnov.xda3.xmp` | 1.694 / +0.286 `xnov.xdb3.xmn` | 3.1774 / +1.82 `xcore.xs2.xcb` | 2.1919 / +2.81 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.7636 / +2.74 `xcore.xs4.xsw.dnw_psub` |
| ff_min_27 | 1.6495 / +0.331 `xnov.xdb4.xmn` | 1.6408 / +0.339 `xnov.xdb3.xmp` | 1.6495 / +0.331 `xnov.xdb4.xmn` | 3.154 / +1.85 `xcore.xs2.xcb` | 2.1798 / +2.82 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.6589 / +2.84 `xcore.xs4.xsw.dnw_psub` |
| ff_min_125 | 1.6026 / +0.377 `xnov.xdb4.xmn` | 1.6255 / +0.354 `xnov.xda4.xmp` | 1.6341 / +0.346 `xnov.xg2.xmpb` | 3.114 / +1.89 `xcore.xs2.xcb` | 2.1536 / +2.85 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.4853 / +3.01 `xcore.xs4.xsw.dnw_psub` |
| ff_nom_m40 | 1.747 / +0.233 `xnov.xda3.xmn` | 1.7451 / +0.235 `xnov.xda3.xmp` | 1.747 / +0.233 `xnov.xda3.xmn` | 3.4209 / +1.58 `xcore.xs2.xcb` | 2.2763 / +2.72 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.1886 / +2.31 `xcore.xs4.xsw.dnw_psub` |
| ff_nom_27 | 1.7155 / +0.264 `xnov.xdb4.xmn` | 1.7089 / +0.271 `xnov.xdb4.xmp` | 1.7176 / +0.262 `xnov.xg1.xmpb` | 3.3967 / +1.6 `xcore.xs2.xcb` | 2.2617 / +2.74 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.08 / +2.42 `xcore.xs4.xsw.dnw_psub` |
| ff_nom_125 | 1.6723 / +0.308 `xnov.xdb4.xmn` | 1.7038 / +0.276 `xnov.xda4.xmp` | 1.712 / +0.268 `xnov.xg2.xmpb` | 3.3597 / +1.64 `xcore.xs2.xcb` | 2.2369 / +2.76 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.9196 / +2.58 `xcore.xs4.xsw.dnw_psub` |
| ff_max_m40 | 1.7863 / +0.194 `xnov.xda4.xmn` | 1.8457 / +0.134 `xreg.xmc` | 1.7863 / +0.194 `xnov.xda4.xmn` | 3.6384 / +1.36 `xcore.xs2.xcb` | 2.3275 / +2.67 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.513 / +1.99 `xcore.xs4.xsw.dnw_psub` |
| ff_max_27 | 1.7601 / +0.22 `xnov.xdb4.xmn` | 1.8327 / +0.147 `xreg.xmc` | 1.7699 / +0.21 `xnov.xg1.xmpb` | 3.6197 / +1.38 `xcore.xs2.xcb` | 2.3161 / +2.68 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.4247 / +2.08 `xcore.xs4.xsw.dnw_psub` |
| ff_max_125 | 1.7267 / +0.253 `xnov.xdb4.xmn` | 1.829 / +0.151 `xreg.xmc` | 1.774 / +0.206 `xnov.xg2.xmpb` | 3.5909 / +1.41 `xcore.xs2.xcb` | 2.301 / +2.7 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.297 / +2.2 `xcore.xs4.xsw.dnw_psub` |
| fnsp_min_m40 | 1.7146 / +0.265 `xnov.xdb3.xmn` | 1.7123 / +0.268 `xnov.xdb3.xmp` | 1.7146 / +0.265 `xnov.xdb3.xmn` | 3.1766 / +1.82 `xcore.xs2.xcb` | 2.1231 / +2.88 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.7647 / +2.74 `xcore.xs4.xsw.dnw_psub` |
| fnsp_min_27 | 1.6576 / +0.322 `xnov.xda3.xmn` | 1.6557 / +0.324 `xnov.xda3.xmp` | 1.6576 / +0.322 `xnov.xda3.xmn` | 3.1548 / +1.85 `xcore.xs2.xcb` | 2.1159 / +2.88 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.6683 / +2.83 `xcore.xs4.xsw.dnw_psub` |
| fnsp_min_125 | 1.6047 / +0.375 `xnov.xdb4.xmn` | 1.6179 / +0.362 `xnov.xda4.xmp` | 1.6275 / +0.353 `xnov.xg2.xmpb` | 3.12 / +1.88 `xcore.xs2.xcb` | 2.1036 / +2.9 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.5133 / +2.99 `xcore.xs4.xsw.dnw_psub` |
| fnsp_nom_m40 | 1.7618 / +0.218 `xnov.xda3.xmn` | 1.7596 / +0.22 `xnov.xda3.xmp` | 1.7618 / +0.218 `xnov.xda3.xmn` | 3.4139 / +1.59 `xcore.xs2.xcb` | 2.1952 / +2.8 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.1653 / +2.33 `xcore.xs4.xsw.dnw_psub` |
| fnsp_nom_27 | 1.7139 / +0.266 `xnov.xda4.xmn` | 1.7097 / +0.27 `xnov.xda3.xmp` | 1.7139 / +0.266 `xnov.xda4.xmn` | 3.3942 / +1.61 `xcore.xs2.xcb` | 2.1938 / +2.81 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.0752 / +2.42 `xcore.xs4.xsw.dnw_psub` |
| fnsp_nom_125 | 1.6737 / +0.306 `xnov.xdb4.xmn` | 1.6901 / +0.29 `xnov.xda4.xmp` | 1.6979 / +0.282 `xnov.xg2.xmpb` | 3.3643 / +1.64 `xcore.xs2.xcb` | 2.1861 / +2.81 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.9409 / +2.56 `xcore.xs4.xsw.dnw_psub` |
| fnsp_max_m40 | 1.7959 / +0.184 `xnov.xdb3.xmn` | 1.8653 / +0.115 `xreg.xmc` | 1.7959 / +0.184 `xnov.xdb3.xmn` | 3.6321 / +1.37 `xcore.xs2.xcb` | 2.2452 / +2.75 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.4918 / +2.01 `xcore.xs4.xsw.dnw_psub` |
| fnsp_max_27 | 1.7583 / +0.222 `xnov.xda4.xmn` | 1.8432 / +0.137 `xreg.xmc` | 1.7583 / +0.222 `xnov.xda4.xmn` | 3.6182 / +1.38 `xcore.xs2.xcb` | 2.2511 / +2.75 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.4245 / +2.08 `xcore.xs4.xsw.dnw_psub` |
| fnsp_max_125 | 1.7304 / +0.25 `xnov.xdb4.xmn` | 1.8325 / +0.147 `xreg.xmc` | 1.7652 / +0.215 `xnov.xg2.xmpb` | 3.5963 / +1.4 `xcore.xs2.xcb` | 2.252 / +2.75 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.3202 / +2.18 `xcore.xs4.xsw.dnw_psub` |
| snfp_min_m40 | 1.7377 / +0.242 `xnov.xda3.xmn` | 1.7351 / +0.245 `xnov.xda3.xmp` | 1.7377 / +0.242 `xnov.xda3.xmn` | 3.2063 / +1.79 `xcore.xs4.xca1` | 2.2525 / +2.75 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.8519 / +2.65 `xcore.xs4.xsw.dnw_psub` |
| snfp_min_27 | 1.6938 / +0.286 `xnov.xdb3.xmn` | 1.6915 / +0.288 `xnov.xdb3.xmp` | 1.6938 / +0.286 `xnov.xdb3.xmn` | 3.1868 / +1.81 `xcore.xs2.xca` | 2.2587 / +2.74 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.7866 / +2.71 `xcore.xs4.xsw.dnw_psub` |
| snfp_min_125 | 1.6511 / +0.329 `xnov.xdb4.xmn` | 1.673 / +0.307 `xnov.xdb4.xmp` | 1.6816 / +0.298 `xnov.xg1.xmpb` | 3.161 / +1.84 `xcore.xs2.xca` | 2.2508 / +2.75 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 7.6643 / +2.84 `xcore.xs4.xsw.dnw_psub` |
| snfp_nom_m40 | 1.8481 / +0.132 `xnov.xda4.xmn` | 1.8439 / +0.136 `xnov.xda3.xmp` | 1.8481 / +0.132 `xnov.xda4.xmn` | 3.5078 / +1.49 `xcore.xs2.xcb` | 2.4294 / +2.57 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.5303 / +1.97 `xcore.xs4.xsw.dnw_psub` |
| snfp_nom_27 | 1.8078 / +0.172 `xnov.xdb4.xmn` | 1.813 / +0.167 `xnov.xdb4.xmp` | 1.8225 / +0.157 `xnov.xg1.xmpb` | 3.4842 / +1.52 `xcore.xs2.xca` | 2.4146 / +2.59 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.425 / +2.07 `xcore.xs4.xsw.dnw_psub` |
| snfp_nom_125 | 1.772 / +0.208 `xnov.xdb4.xmn` | 1.8008 / +0.179 `xnov.xda4.xmp` | 1.811 / +0.169 `xnov.xg2.xmpb` | 3.4504 / +1.55 `xcore.xs2.xca` | 2.3918 / +2.61 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.2695 / +2.23 `xcore.xs4.xsw.dnw_psub` |
| snfp_max_m40 | 1.8965 / +0.0835 `xnov.xda4.xmn` | 1.8727 / +0.107 `xnov.xda4.xmp` | 1.8965 / +0.0835 `xnov.xda4.xmn` | 3.7349 / +1.27 `xcore.xs2.xca` | 2.4912 / +2.51 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.8921 / +1.61 `xcore.xs4.xsw.dnw_psub` |
| snfp_max_27 | 1.8719 / +0.108 `xnov.xda4.xmn` | 1.8748 / +0.105 `xnov.xdb4.xmp` | 1.8851 / +0.0949 `xnov.xg2.xmpb` | 3.7164 / +1.28 `xcore.xs2.xca` | 2.481 / +2.52 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.8059 / +1.69 `xcore.xs4.xsw.dnw_psub` |
| snfp_max_125 | 1.8376 / +0.142 `xnov.xdb4.xmn` | 1.8727 / +0.107 `xnov.xda4.xmp` | 1.8835 / +0.0965 `xnov.xg2.xmpb` | 3.6913 / +1.31 `xcore.xs2.xca` | 2.4685 / +2.53 `xcore.xs4.xsw.pwell_dnw(xdut.xcore.n3)` | 8.684 / +1.82 `xcore.xs4.xsw.dnw_psub` |

## cp4_powerup

Condition: VDD 0 -> supply over 20 us, en = VDD, 0 uA, whole transient from t = 0.

| corner | cp4_pu_vgs (max 1.98 V) | cp4_pu_vgd (max 1.98 V) | cp4_pu_vgb (max 1.98 V) |
|---|---|---|---|
| tt_max_m40 | 1.8408 / +0.139 `xnov.xda3.xmn` | 1.8386 / +0.141 `xnov.xda3.xmp` | 1.8408 / +0.139 `xnov.xda3.xmn` |
| ss_max_m40 | 1.9043 / +0.0757 `xnov.xdb3.xmn` | 1.9019 / +0.0781 `xnov.xdb3.xmp` | 1.9043 / +0.0757 `xnov.xdb3.xmn` |
| ff_max_m40 | 1.7859 / +0.194 `xnov.xda4.xmn` | 1.7806 / +0.199 `xnov.xda3.xmp` | 1.7859 / +0.194 `xnov.xda4.xmn` |
| fnsp_max_m40 | 1.7961 / +0.184 `xnov.xdb3.xmn` | 1.7939 / +0.186 `xnov.xdb3.xmp` | 1.7961 / +0.184 `xnov.xdb3.xmn` |
| snfp_max_m40 | 1.8955 / +0.0845 `xnov.xda4.xmn` | 1.8793 / +0.101 `xnov.xda3.xmp` | 1.8955 / +0.0845 `xnov.xda4.xmn` |

## cp4_vclk

| corner | cp4_vclk_max (max 1.85 V) | cp4_vclk_min (min 1.45 V) | cp4_vclk_162 (report) |
|---|---|---|---|
| tt_nom_m40 | 1.7403 / +0.11 | 1.5845 / +0.135 | 1.5251 |
| tt_nom_27 | 1.7345 / +0.115 | 1.5599 / +0.11 | 1.5035 |
| tt_nom_125 | 1.7304 / +0.12 | 1.5251 / +0.0751 | 1.4706 |
| ss_nom_m40 | 1.7831 / +0.0669 | 1.6058 / +0.156 | 1.5351 |
| ss_nom_27 | 1.7785 / +0.0715 | 1.5842 / +0.134 | 1.5171 |
| ss_nom_125 | 1.776 / +0.074 | 1.5529 / +0.103 | 1.4889 |
| ff_nom_m40 | 1.6987 / +0.151 | 1.5561 / +0.106 | 1.5093 |
| ff_nom_27 | 1.6917 / +0.158 | 1.5293 / +0.0793 | 1.4838 |
| ff_nom_125 | 1.6861 / +0.164 | 1.4923 / +0.0423 | 1.4464 |
| fnsp_nom_m40 | 1.6847 / +0.165 | 1.5436 / +0.0936 | 1.5002 |
| fnsp_nom_27 | 1.6802 / +0.17 | 1.5189 / +0.0689 | 1.4754 |
| fnsp_nom_125 | 1.678 / +0.172 | 1.4849 / +0.035 | 1.4398 |
| snfp_nom_m40 | 1.7963 / +0.0537 | 1.6118 / +0.162 | 1.5383 |
| snfp_nom_27 | 1.7892 / +0.0608 | 1.59 / +0.14 | 1.5207 |
| snfp_nom_125 | 1.7832 / +0.0669 | 1.5574 / +0.107 | 1.4922 |

## cp4_integ

| corner | cp4_integ_step (max 0.015 V) | cp4_integ_method (max 0.030 V) |
|---|---|---|
| ss_max_m40 | 0.00704 / +0.00796 | 0.02264 / +0.00736 |

## dickson4_load

Condition: 2 pF per stage, same clocks.

| corner | dickson_vout5 (report) | cp4_load vout_5u | dickson_vout20 (report) | cp4_load vout_20u |
|---|---|---|---|---|
| tt_min_m40 | 3.4625 | 7.6889 | 2.8573 | 7.2585 |
| tt_min_27 | 3.5687 | 7.6091 | 2.9142 | 7.1761 |
| tt_min_125 | 3.6641 | 7.4666 | 2.9398 | 7.0267 |
| tt_nom_m40 | 4.0009 | 8.236 | 3.4225 | 7.869 |
| tt_nom_27 | 4.0839 | 8.1346 | 3.455 | 7.7613 |
| tt_nom_125 | 4.1677 | 7.9838 | 3.4678 | 7.5981 |
| tt_max_m40 | 4.3412 | 8.5813 | 3.787 | 8.259 |
| tt_max_27 | 4.4455 | 8.5028 | 3.8388 | 8.1726 |
| tt_max_125 | 4.5595 | 8.3839 | 3.8765 | 8.0402 |
| ss_min_m40 | 3.2115 | 7.7169 | 2.594 | 7.2521 |
| ss_min_27 | 3.339 | 7.6578 | 2.6757 | 7.191 |
| ss_min_125 | 3.4664 | 7.5465 | 2.7403 | 7.0733 |
| ss_nom_m40 | 3.8605 | 8.3875 | 3.2604 | 7.9905 |
| ss_nom_27 | 3.955 | 8.2966 | 3.3058 | 7.8915 |
| ss_nom_125 | 4.055 | 8.1566 | 3.3412 | 7.7412 |
| ss_max_m40 | 4.2083 | 8.7579 | 3.6395 | 8.4104 |
| ss_max_27 | 4.326 | 8.6899 | 3.7051 | 8.334 |
| ss_max_125 | 4.4627 | 8.5823 | 3.7679 | 8.2125 |
| ff_min_m40 | 3.7313 | 7.631 | 3.133 | 7.2312 |
| ff_min_27 | 3.8008 | 7.526 | 3.1531 | 7.1228 |
| ff_min_125 | 3.8511 | 7.3486 | 3.1271 | 6.9338 |
| ff_nom_m40 | 4.1738 | 8.0741 | 3.6135 | 7.732 |
| ff_nom_27 | 4.2406 | 7.9643 | 3.6238 | 7.6173 |
| ff_nom_125 | 4.2964 | 7.7989 | 3.6 | 7.4343 |
| ff_max_m40 | 4.5182 | 8.4116 | 3.9784 | 8.1085 |
| ff_max_27 | 4.6103 | 8.3203 | 4.0075 | 8.0115 |
| ff_max_125 | 4.6933 | 8.1862 | 4.0122 | 7.8594 |
| fnsp_min_m40 | 3.5983 | 7.6148 | 2.9708 | 7.1491 |
| fnsp_min_27 | 3.6821 | 7.5203 | 3.0143 | 7.0618 |
| fnsp_min_125 | 3.7586 | 7.3657 | 3.0308 | 6.9114 |
| fnsp_nom_m40 | 3.9993 | 8.0367 | 3.4152 | 7.6424 |
| fnsp_nom_27 | 4.09 | 7.9473 | 3.4579 | 7.5538 |
| fnsp_nom_125 | 4.1879 | 7.8097 | 3.4842 | 7.4129 |
| fnsp_max_m40 | 4.3319 | 8.3759 | 3.7704 | 8.0246 |
| fnsp_max_27 | 4.4447 | 8.3085 | 3.8326 | 7.9574 |
| fnsp_max_125 | 4.5695 | 8.2008 | 3.8841 | 7.845 |
| snfp_min_m40 | 3.282 | 7.713 | 2.6833 | 7.2912 |
| snfp_min_27 | 3.4046 | 7.647 | 2.7569 | 7.2216 |
| snfp_min_125 | 3.5198 | 7.5213 | 2.8012 | 7.0859 |
| snfp_nom_m40 | 3.9815 | 8.4076 | 3.3963 | 8.0457 |
| snfp_nom_27 | 4.0596 | 8.3009 | 3.4232 | 7.9307 |
| snfp_nom_125 | 4.136 | 8.1399 | 3.4262 | 7.7542 |
| snfp_max_m40 | 4.3512 | 8.7859 | 3.7964 | 8.4728 |
| snfp_max_27 | 4.4509 | 8.6973 | 3.8397 | 8.3745 |
| snfp_max_125 | 4.5504 | 8.5665 | 3.8656 | 8.2236 |

## cp4_pex_load

| corner | cp4_pex_vout5_tt (min 7.5 V) | cp4_pex_vout5_ss (min 6.5 V) | cp4_pex_vout20 (min 5.5 V) | cp4_pex_ripple20 (max 0.060 V) |
|---|---|---|---|---|
| tt_nom_27 | 7.7895 / +0.289 | | 7.1539 / +1.65 | 0.033968 / +0.026 |
| ss_min_125 | | 7.1817 / +0.682 | 6.3767 / +0.877 | 0.036057 / +0.0239 |
| ff_max_m40 | | | 7.5595 / +2.06 | 0.031626 / +0.0284 |
| fnsp_nom_27 | | | 6.9684 / +1.47 | 0.028931 / +0.0311 |
| snfp_nom_27 | | | 7.2856 / +1.79 | 0.039368 / +0.0206 |

## cp4_pex_stress

Condition: extracted.

| corner | cp4_pex_vgs (max 1.98 V) | cp4_pex_vgd (max 1.98 V) |
|---|---|---|
| tt_nom_27 | 1.7769 / +0.203 | 1.7769 / +0.203 |
| ss_min_125 | 1.6927 / +0.287 | 1.6927 / +0.287 |
| ff_max_m40 | 1.7888 / +0.191 | 1.7888 / +0.191 |
| fnsp_nom_27 | 1.708 / +0.272 | 1.708 / +0.272 |
| snfp_nom_27 | 1.8434 / +0.137 | 1.8434 / +0.137 |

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
