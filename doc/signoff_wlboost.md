# wlboost sign-off, full form (generated)

Status: **not signed off** on commit `255a643`: 7 corner(s) not met, listed in `spec/open.tsv` (OPEN); every other limit met at every corner of its row's set; every figure from a run on that commit.

Figures from runs on commit `255a643` (wlb_reg, wlb_trim: 45 corners each; wlb_offset: tt_mm_nom_27; wlb_pex_reg: 5 corners; wlb_drc, wlb_lvs, wlb_lvs_pump, wlb_lvs_hv, wlb_lvs_lv, wlb_lvs_res: no corner).

Written by `flow/signoff_report.tcl wlboost` (`make signoff BLOCK=wlboost`) from the result files in
`build/results/` and the overstress walker's WORST lines in `build/run/`; do not edit by hand.
Cells: value / margin in the row's unit (limit side: positive = met by that much), the worst
device (below `xdut`) for a stress figure; OPEN = not met and listed in `spec/open.tsv`, FAIL = not
met and not listed; MISSING / ERROR / NOT THE FULL FORM / STALE / OTHER COMMIT / COMMIT NOT RECORDED =
no figure from this run.

| | |
|---|---|
| commit | `255a643` |
| run phase, wall | 478 s |
| jobs / cores | 7 / 7 |
| runs with a result | 102 of 102; sum of their run times 2160 s, longest 282 s (wlb_offset @ tt_mm_nom_27) |
| row x corner cells | 184 met, 7 open, 0 failed, 0 without a figure; 136 reported (no limit) |

## Worst corner per row

| row | figure | worst corner | value | limit | margin | verdict |
|---|---|---|---|---|---|---|
| wlb_err | Regulated level error vs VDD+0.4 V | snfp_min_125 | 32.432 | abs 40 mV | +7.57 | met |
| wlb_ripple | Ripple in regulation | fnsp_max_125 | 48.076 | max 30 mV | -18.1 | OPEN |
| wlb_tsettle | Settling from enable to within 40 mV | snfp_min_m40 | 1.822 | max 5 us | +3.18 | met |
| wlb_mono | 3-bit trim monotonic | tt_min_m40 | 1 | eq 1 bool | +0 | met |
| wlb_pex_err | Post-layout level error | snfp_nom_27 | -42.088 | abs 40 mV | -2.09 | OPEN |
| wlb_drc | DRC errors | - | 0 | eq 0 count | +0 | met |
| wlb_lvs | LVS unique match, pins and sizes | - | 1 | eq 1 bool | +0 | met |
| wlb_lvs_pump | LVS wlb_pump: one-stage pump cell | - | 1 | eq 1 bool | +0 | met |
| wlb_lvs_hv | LVS wlb_hv: vboost domain (comparator, level shifter, hold pfet) | - | 1 | eq 1 bool | +0 | met |
| wlb_lvs_lv | LVS wlb_lv: vdd domain (enable, clock gate, ring, drivers, trim switches) | - | 1 | eq 1 bool | +0 | met |
| wlb_lvs_res | LVS wlb_res: every resistor of the trimmed divider | - | 1 | eq 1 bool | +0 | met |

## wlb_reg

| corner | wlb_err (abs 40 mV) | wlb_ripple (max 30 mV) | wlb_tsettle (max 5 us) | wlb_idd (report) |
|---|---|---|---|---|
| tt_min_m40 | -13.281 / +26.7 | 7.717 / +22.3 | 0.96332 / +4.04 | 6.3122 |
| tt_min_27 | -11.207 / +28.8 | 18.1 / +11.9 | 0.61935 / +4.38 | 6.0795 |
| tt_min_125 | -14.937 / +25.1 | 15.378 / +14.6 | 0.43822 / +4.56 | 12.337 |
| tt_nom_m40 | -6.957 / +33 | 15.51 / +14.5 | 0.46081 / +4.54 | 5.795 |
| tt_nom_27 | -0.634 / +39.4 | 26.267 / +3.73 | 0.46764 / +4.53 | 4.2764 |
| tt_nom_125 | -3.036 / +37 | 22.845 / +7.15 | 0.36563 / +4.63 | 11.878 |
| tt_max_m40 | -0.464 / +39.5 | 24.811 / +5.19 | 0.50152 / +4.5 | 4.4225 |
| tt_max_27 | 5.039 / +35 | **31.549 / -1.55 OPEN** | 0.36942 / +4.63 | 5.0393 |
| tt_max_125 | 5.395 / +34.6 | 28.966 / +1.03 | 0.33572 / +4.66 | 14.957 |
| ss_min_m40 | -20.936 / +19.1 | 7.406 / +22.6 | 1.449 / +3.55 | 8.0576 |
| ss_min_27 | -14.871 / +25.1 | 14.759 / +15.2 | 0.55023 / +4.45 | 3.0061 |
| ss_min_125 | -12.992 / +27 | 23.828 / +6.17 | 0.46583 / +4.53 | 7.6482 |
| ss_nom_m40 | -12.088 / +27.9 | 10.947 / +19.1 | 0.56636 / +4.43 | 4.9829 |
| ss_nom_27 | -4.785 / +35.2 | 24.041 / +5.96 | 0.50387 / +4.5 | 4.0473 |
| ss_nom_125 | -1.474 / +38.5 | **32.072 / -2.07 OPEN** | 0.38484 / +4.62 | 5.5219 |
| ss_max_m40 | -6.209 / +33.8 | 21.091 / +8.91 | 0.54373 / +4.46 | 7.2092 |
| ss_max_27 | 2.576 / +37.4 | **33.029 / -3.03 OPEN** | 0.40143 / +4.6 | 8.0145 |
| ss_max_125 | 9.418 / +30.6 | **39.287 / -9.29 OPEN** | 0.38333 / +4.62 | 6.6826 |
| ff_min_m40 | -7.419 / +32.6 | 9.275 / +20.7 | 0.72373 / +4.28 | 5.2918 |
| ff_min_27 | -7.308 / +32.7 | 12.871 / +17.1 | 0.5398 / +4.46 | 7.4122 |
| ff_min_125 | -3.922 / +36.1 | 15.323 / +14.7 | 0.48802 / +4.51 | 42.504 |
| ff_nom_m40 | -0.109 / +39.9 | 18.179 / +11.8 | 0.59852 / +4.4 | 6.7571 |
| ff_nom_27 | -0.49 / +39.5 | 17.279 / +12.7 | 0.42427 / +4.58 | 6.5487 |
| ff_nom_125 | 3.613 / +36.4 | 19.232 / +10.8 | 0.41334 / +4.59 | 44.053 |
| ff_max_m40 | 5.602 / +34.4 | 25.373 / +4.63 | 0.49144 / +4.51 | 7.264 |
| ff_max_27 | 3.783 / +36.2 | 22.144 / +7.86 | 0.5203 / +4.48 | 7.7271 |
| ff_max_125 | 9.697 / +30.3 | 24.254 / +5.75 | 0.45255 / +4.55 | 49.224 |
| fnsp_min_m40 | -23.846 / +16.2 | 18.842 / +11.2 | 1.4879 / +3.51 | 23.287 |
| fnsp_min_27 | -9.596 / +30.4 | 15.866 / +14.1 | 0.56901 / +4.43 | 3.7035 |
| fnsp_min_125 | -9.386 / +30.6 | 24.642 / +5.36 | 0.3729 / +4.63 | 7.4467 |
| fnsp_nom_m40 | -9.647 / +30.4 | 7.953 / +22 | 0.61027 / +4.39 | 9.348 |
| fnsp_nom_27 | -0.328 / +39.7 | 24.374 / +5.63 | 0.41432 / +4.59 | 8.0808 |
| fnsp_nom_125 | 7.109 / +32.9 | **33.363 / -3.36 OPEN** | 0.38706 / +4.61 | 5.0441 |
| fnsp_max_m40 | -2.61 / +37.4 | 19.835 / +10.2 | 0.44451 / +4.56 | 7.3971 |
| fnsp_max_27 | 7.132 / +32.9 | 29.814 / +0.186 | 0.37853 / +4.62 | 4.9705 |
| fnsp_max_125 | 19.717 / +20.3 | **48.076 / -18.1 OPEN** | 0.39894 / +4.6 | 7.5569 |
| snfp_min_m40 | -8.752 / +31.2 | 18.991 / +11 | 1.822 / +3.18 | 7.8088 |
| snfp_min_27 | -4.201 / +35.8 | 11.185 / +18.8 | 0.64335 / +4.36 | 8.0823 |
| snfp_min_125 | 32.432 / +7.57 | 13.948 / +16.1 | 0.65631 / +4.34 | 66.47 |
| snfp_nom_m40 | 2.062 / +37.9 | 10.705 / +19.3 | 0.61181 / +4.39 | 4.6137 |
| snfp_nom_27 | 3.232 / +36.8 | 16.481 / +13.5 | 0.52217 / +4.48 | 9.9658 |
| snfp_nom_125 | 29.589 / +10.4 | 15.897 / +14.1 | 0.51732 / +4.48 | 70.706 |
| snfp_max_m40 | 4.059 / +35.9 | 15.983 / +14 | 0.59507 / +4.4 | 5.4407 |
| snfp_max_27 | 8.605 / +31.4 | 21.363 / +8.64 | 0.43676 / +4.56 | 9.5695 |
| snfp_max_125 | 31.105 / +8.89 | 20.537 / +9.46 | 0.53697 / +4.46 | 75.078 |

## wlb_trim

Condition: all 8 codes.

| corner | wlb_mono (eq 1 bool) | wlb_step_min (report) | wlb_step_max (report) |
|---|---|---|---|
| tt_min_m40 | 1 / +0 | 9.602 | 13.997 |
| tt_min_27 | 1 / +0 | 9.86 | 14.009 |
| tt_min_125 | 1 / +0 | 10.044 | 14.148 |
| tt_nom_m40 | 1 / +0 | 10.58 | 14.785 |
| tt_nom_27 | 1 / +0 | 10.748 | 15 |
| tt_nom_125 | 1 / +0 | 10.924 | 15.259 |
| tt_max_m40 | 1 / +0 | 11.301 | 15.669 |
| tt_max_27 | 1 / +0 | 11.494 | 15.962 |
| tt_max_125 | 1 / +0 | 11.717 | 16.316 |
| ss_min_m40 | 1 / +0 | 8.853 | 14.648 |
| ss_min_27 | 1 / +0 | 9.954 | 14.402 |
| ss_min_125 | 1 / +0 | 10.226 | 14.508 |
| ss_nom_m40 | 1 / +0 | 10.771 | 15.2 |
| ss_nom_27 | 1 / +0 | 10.975 | 15.395 |
| ss_nom_125 | 1 / +0 | 11.18 | 15.666 |
| ss_max_m40 | 1 / +0 | 11.566 | 16.082 |
| ss_max_27 | 1 / +0 | 11.772 | 16.386 |
| ss_max_125 | 1 / +0 | 12.014 | 16.762 |
| ff_min_m40 | 1 / +0 | 9.556 | 13.566 |
| ff_min_27 | 1 / +0 | 9.718 | 13.666 |
| ff_min_125 | 1 / +0 | 9.851 | 13.809 |
| ff_nom_m40 | 1 / +0 | 10.376 | 14.423 |
| ff_nom_27 | 1 / +0 | 10.523 | 14.638 |
| ff_nom_125 | 1 / +0 | 10.681 | 14.883 |
| ff_max_m40 | 1 / +0 | 11.052 | 15.293 |
| ff_max_27 | 1 / +0 | 11.233 | 15.574 |
| ff_max_125 | 1 / +0 | 11.443 | 15.906 |
| fnsp_min_m40 | 1 / +0 | 9.639 | 13.59 |
| fnsp_min_27 | 1 / +0 | 9.796 | 13.728 |
| fnsp_min_125 | 1 / +0 | 9.934 | 13.907 |
| fnsp_nom_m40 | 1 / +0 | 10.425 | 14.483 |
| fnsp_nom_27 | 1 / +0 | 10.581 | 14.717 |
| fnsp_nom_125 | 1 / +0 | 10.756 | 14.989 |
| fnsp_max_m40 | 1 / +0 | 11.103 | 15.37 |
| fnsp_max_27 | 1 / +0 | 11.296 | 15.67 |
| fnsp_max_125 | 1 / +0 | 11.525 | 16.029 |
| snfp_min_m40 | 1 / +0 | 6.446 | 14.964 |
| snfp_min_27 | 1 / +0 | 9.747 | 14.368 |
| snfp_min_125 | 1 / +0 | 10.068 | 14.372 |
| snfp_nom_m40 | 1 / +0 | 10.661 | 15.138 |
| snfp_nom_27 | 1 / +0 | 10.872 | 15.29 |
| snfp_nom_125 | 1 / +0 | 11.066 | 15.521 |
| snfp_max_m40 | 1 / +0 | 11.483 | 15.973 |
| snfp_max_27 | 1 / +0 | 11.679 | 16.256 |
| snfp_max_125 | 1 / +0 | 11.901 | 16.598 |

## wlb_offset

Condition: local mismatch MC, fixed seeds.

| corner | wlb_offset (report) |
|---|---|
| tt_mm_nom_27 | 6.3842 |

## wlb_pex_reg

Condition: extracted netlist, extraction typ.

| corner | wlb_pex_err (abs 40 mV) |
|---|---|
| tt_nom_27 | -2.577 / +37.4 |
| ss_min_125 | -18.3 / +21.7 |
| ff_max_m40 | -2.048 / +38 |
| fnsp_nom_27 | -6.604 / +33.4 |
| snfp_nom_27 | **-42.088 / -2.09 OPEN** |

## Checks without a corner (layout, DRC, LVS)

| row | bench | figure | limit | value / margin |
|---|---|---|---|---|
| wlb_drc | wlb_drc | drc_errors | eq 0 count | 0 / +0 |
| wlb_lvs | wlb_lvs | lvs_match | eq 1 bool | 1 / +0 |
| wlb_lvs_pump | wlb_lvs_pump | lvs_match | eq 1 bool | 1 / +0 |
| wlb_lvs_hv | wlb_lvs_hv | lvs_match | eq 1 bool | 1 / +0 |
| wlb_lvs_lv | wlb_lvs_lv | lvs_match | eq 1 bool | 1 / +0 |
| wlb_lvs_res | wlb_lvs_res | lvs_match | eq 1 bool | 1 / +0 |
