# amux sign-off, full form (generated)

Status: **signed off on commit `1ac79ca`**: every limit met at every corner of its row's set; every figure from a run on that commit.

Figures from runs on commit `1ac79ca` (amux_char: 45 corners; amux_drc, amux_lvs: no corner).

Written by `flow/signoff_report.tcl amux` (`make signoff BLOCK=amux`) from the result files in
`build/results/` and the overstress walker's WORST lines in `build/run/`; do not edit by hand.
Cells: value / margin in the row's unit (limit side: positive = met by that much), the worst
device (below `xdut`) for a stress figure; OPEN = not met and listed in `spec/open.tsv`, FAIL = not
met and not listed; MISSING / ERROR / NOT THE FULL FORM / STALE / OTHER COMMIT / COMMIT NOT RECORDED =
no figure from this run.

| | |
|---|---|
| commit | `1ac79ca` |
| run phase, wall | 41 s |
| jobs / cores | 6 / 6 |
| runs with a result | 47 of 47; sum of their run times 219 s, longest 6 s (amux_char @ tt_min_27) |
| row x corner cells | 137 met, 0 open, 0 failed, 0 without a figure; 45 reported (no limit) |

## Worst corner per row

| row | figure | worst corner | value | limit | margin | verdict |
|---|---|---|---|---|---|---|
| amux_ron | Mux on-resistance, worst path | ss_min_27 | 19.196 | max 20 kohm | +0.804 | met |
| amux_leak | Mux off leakage at the pad | snfp_max_125 | 0.28086 | max 1 nA | +0.719 | met |
| amux_div_err | Transfer error vs resistor ratio | fnsp_min_125 | -0.81247 | abs 2 % | +1.19 | met |
| amux_drc | DRC errors | - | 0 | eq 0 count | +0 | met |
| amux_lvs | LVS | - | 1 | eq 1 bool | +0 | met |

## amux_char

| corner | amux_ron (max 20 kohm) | amux_leak (max 1 nA) | amux_div (report) | amux_div_err (abs 2 %) |
|---|---|---|---|---|
| tt_min_m40 | 15.113 / +4.89 | 0.01192 / +0.988 | 0.12509 | 0.07417 / +1.93 |
| tt_min_27 | 15.376 / +4.62 | 0.012127 / +0.988 | 0.12504 | 0.031065 / +1.97 |
| tt_min_125 | 14.451 / +5.55 | 0.080245 / +0.92 | 0.12475 | -0.1965 / +1.8 |
| tt_nom_m40 | 8.2774 / +11.7 | 0.01324 / +0.987 | 0.1251 | 0.081207 / +1.92 |
| tt_nom_27 | 10.653 / +9.35 | 0.01345 / +0.987 | 0.12505 | 0.03821 / +1.96 |
| tt_nom_125 | 12.21 / +7.79 | 0.085221 / +0.915 | 0.1248 | -0.16393 / +1.84 |
| tt_max_m40 | 5.8146 / +14.2 | 0.014561 / +0.985 | 0.12511 | 0.086887 / +1.91 |
| tt_max_27 | 8.0508 / +11.9 | 0.014775 / +0.985 | 0.12505 | 0.043827 / +1.96 |
| tt_max_125 | 10.384 / +9.62 | 0.092331 / +0.908 | 0.12483 | -0.13969 / +1.86 |
| ss_min_m40 | 17.199 / +2.8 | 0.01192 / +0.988 | 0.12506 | 0.048234 / +1.95 |
| ss_min_27 | 19.196 / +0.804 | 0.012006 / +0.988 | 0.12499 | -0.0065165 / +1.99 |
| ss_min_125 | 17.815 / +2.19 | 0.04833 / +0.952 | 0.12478 | -0.17823 / +1.82 |
| ss_nom_m40 | 8.9089 / +11.1 | 0.01324 / +0.987 | 0.12507 | 0.053231 / +1.95 |
| ss_nom_27 | 11.904 / +8.1 | 0.013326 / +0.987 | 0.125 | -0.0028069 / +2 |
| ss_nom_125 | 14.033 / +5.97 | 0.050692 / +0.949 | 0.1248 | -0.16185 / +1.84 |
| ss_max_m40 | 6.1574 / +13.8 | 0.014561 / +0.985 | 0.12507 | 0.057246 / +1.94 |
| ss_max_27 | 8.6297 / +11.4 | 0.014648 / +0.985 | 0.125 | -0.00019403 / +2 |
| ss_max_125 | 11.394 / +8.61 | 0.053472 / +0.947 | 0.12481 | -0.15056 / +1.85 |
| ff_min_m40 | 12.899 / +7.1 | 0.011921 / +0.988 | 0.12507 | 0.058347 / +1.94 |
| ff_min_27 | 13.012 / +6.99 | 0.012398 / +0.988 | 0.12502 | 0.012849 / +1.99 |
| ff_min_125 | 11.656 / +8.34 | 0.14627 / +0.854 | 0.12457 | -0.34495 / +1.66 |
| ff_nom_m40 | 7.646 / +12.4 | 0.013241 / +0.987 | 0.12508 | 0.065177 / +1.93 |
| ff_nom_27 | 9.1928 / +10.8 | 0.013734 / +0.986 | 0.12502 | 0.019811 / +1.98 |
| ff_nom_125 | 10.373 / +9.63 | 0.16346 / +0.837 | 0.12463 | -0.2925 / +1.71 |
| ff_max_m40 | 5.4896 / +14.5 | 0.014561 / +0.985 | 0.12509 | 0.070646 / +1.93 |
| ff_max_27 | 7.3564 / +12.6 | 0.015079 / +0.985 | 0.12503 | 0.025212 / +1.97 |
| ff_max_125 | 9.2248 / +10.8 | 0.18869 / +0.811 | 0.12468 | -0.25349 / +1.75 |
| fnsp_min_m40 | 13.084 / +6.92 | 0.011922 / +0.988 | 0.12505 | 0.043953 / +1.96 |
| fnsp_min_27 | 16.197 / +3.8 | 0.012927 / +0.987 | 0.12499 | -0.0043851 / +2 |
| fnsp_min_125 | 16.721 / +3.28 | 0.16253 / +0.837 | 0.12398 | -0.81247 / +1.19 |
| fnsp_nom_m40 | 7.5926 / +12.4 | 0.013242 / +0.987 | 0.12506 | 0.051231 / +1.95 |
| fnsp_nom_27 | 10.394 / +9.61 | 0.014252 / +0.986 | 0.125 | 0.0035305 / +2 |
| fnsp_nom_125 | 12.93 / +7.07 | 0.16506 / +0.835 | 0.12413 | -0.69661 / +1.3 |
| fnsp_max_m40 | 5.4708 / +14.5 | 0.014563 / +0.985 | 0.12507 | 0.056923 / +1.94 |
| fnsp_max_27 | 7.72 / +12.3 | 0.015576 / +0.984 | 0.12501 | 0.0094404 / +1.99 |
| fnsp_max_125 | 10.617 / +9.38 | 0.16792 / +0.832 | 0.12423 | -0.61271 / +1.39 |
| snfp_min_m40 | 15.467 / +4.53 | 0.011921 / +0.988 | 0.12513 | 0.10463 / +1.9 |
| snfp_min_27 | 14.386 / +5.61 | 0.012111 / +0.988 | 0.12508 | 0.062781 / +1.94 |
| snfp_min_125 | 11.593 / +8.41 | 0.21938 / +0.781 | 0.12508 | 0.064416 / +1.94 |
| snfp_nom_m40 | 8.823 / +11.2 | 0.01324 / +0.987 | 0.12514 | 0.11151 / +1.89 |
| snfp_nom_27 | 10.191 / +9.81 | 0.013462 / +0.987 | 0.12509 | 0.069879 / +1.93 |
| snfp_nom_125 | 10.491 / +9.51 | 0.24852 / +0.751 | 0.12509 | 0.07494 / +1.93 |
| snfp_max_m40 | 6.164 / +13.8 | 0.014562 / +0.985 | 0.12515 | 0.11724 / +1.88 |
| snfp_max_27 | 7.864 / +12.1 | 0.014821 / +0.985 | 0.12509 | 0.075701 / +1.92 |
| snfp_max_125 | 9.4936 / +10.5 | 0.28086 / +0.719 | 0.1251 | 0.08361 / +1.92 |

## Checks without a corner (layout, DRC, LVS)

| row | bench | figure | limit | value / margin |
|---|---|---|---|---|
| amux_drc | amux_drc | drc_errors | eq 0 count | 0 / +0 |
| amux_lvs | amux_lvs | lvs_match | eq 1 bool | 1 / +0 |
