# isink sign-off, full form (generated)

Status: **signed off on commit `1ac79ca`**: every limit met at every corner of its row's set; every figure from a run on that commit.

Figures from runs on commit `1ac79ca` (isink_char: 45 corners; isink_mc: ss_mm_nom_27; isink_drc, isink_lvs: no corner).

Written by `flow/signoff_report.tcl isink` (`make signoff BLOCK=isink`) from the result files in
`build/results/` and the overstress walker's WORST lines in `build/run/`; do not edit by hand.
Cells: value / margin in the row's unit (limit side: positive = met by that much), the worst
device (below `xdut`) for a stress figure; OPEN = not met and listed in `spec/open.tsv`, FAIL = not
met and not listed; MISSING / ERROR / NOT THE FULL FORM / STALE / OTHER COMMIT / COMMIT NOT RECORDED =
no figure from this run.

| | |
|---|---|
| commit | `1ac79ca` |
| run phase, wall | 209 s |
| jobs / cores | 6 / 6 |
| runs with a result | 48 of 48; sum of their run times 488 s, longest 207 s (isink_mc @ ss_mm_nom_27) |
| row x corner cells | 229 met, 0 open, 0 failed, 0 without a figure; 1 reported (no limit) |

## Worst corner per row

| row | figure | worst corner | value | limit | margin | verdict |
|---|---|---|---|---|---|---|
| isink_imax | Sink current at full code | fnsp_min_125 | 30.787 | min 30 uA | +0.787 | met |
| isink_err1 | Sink error at 1 uA | fnsp_max_125 | 1.6266 | abs 10 % | +8.37 | met |
| isink_err30 | Sink error at 30 uA | fnsp_min_125 | -0.67912 | abs 5 % | +4.32 | met |
| isink_mono | Sink monotonic over all codes | tt_min_m40 | 1 | eq 1 bool | +0 | met |
| isink_compl | Compliance voltage at 30 uA | tt_min_125 | 0.4 | max 2.0 V | +1.6 | met |
| isink_mc_mono | Sink monotonic in every mismatch seed | ss_mm_nom_27 | 1 | eq 1 bool | +0 | met |
| isink_mc_runs | Mismatch seeds run | ss_mm_nom_27 | 40 | eq 40 runs | +0 | met |
| isink_drc | DRC errors | - | 0 | eq 0 count | +0 | met |
| isink_lvs | LVS | - | 1 | eq 1 bool | +0 | met |

## isink_char

| corner | isink_imax (min 30 uA) | isink_err1 (abs 10 %) | isink_err30 (abs 5 %) | isink_mono (eq 1 bool) | isink_compl (max 2.0 V) |
|---|---|---|---|---|---|
| tt_min_m40 | 30.987 / +0.987 | 0.20976 / +9.79 | -0.040249 / +4.96 | 1 / +0 | 0.35 / +1.65 |
| tt_min_27 | 30.98 / +0.98 | 0.26412 / +9.74 | -0.059483 / +4.94 | 1 / +0 | 0.35 / +1.65 |
| tt_min_125 | 30.927 / +0.927 | 0.5919 / +9.41 | -0.23025 / +4.77 | 1 / +0 | 0.4 / +1.6 |
| tt_nom_m40 | 30.986 / +0.986 | 0.21165 / +9.79 | -0.040493 / +4.96 | 1 / +0 | 0.35 / +1.65 |
| tt_nom_27 | 30.98 / +0.98 | 0.26647 / +9.73 | -0.059851 / +4.94 | 1 / +0 | 0.35 / +1.65 |
| tt_nom_125 | 30.927 / +0.927 | 0.59672 / +9.4 | -0.22876 / +4.77 | 1 / +0 | 0.4 / +1.6 |
| tt_max_m40 | 30.986 / +0.986 | 0.21297 / +9.79 | -0.040576 / +4.96 | 1 / +0 | 0.35 / +1.65 |
| tt_max_27 | 30.98 / +0.98 | 0.26814 / +9.73 | -0.06003 / +4.94 | 1 / +0 | 0.35 / +1.65 |
| tt_max_125 | 30.928 / +0.928 | 0.6008 / +9.4 | -0.22707 / +4.77 | 1 / +0 | 0.4 / +1.6 |
| ss_min_m40 | 30.987 / +0.987 | 0.20426 / +9.8 | -0.038103 / +4.96 | 1 / +0 | 0.35 / +1.65 |
| ss_min_27 | 30.981 / +0.981 | 0.25409 / +9.75 | -0.056715 / +4.94 | 1 / +0 | 0.35 / +1.65 |
| ss_min_125 | 30.948 / +0.948 | 0.43749 / +9.56 | -0.16063 / +4.84 | 1 / +0 | 0.4 / +1.6 |
| ss_nom_m40 | 30.987 / +0.987 | 0.20652 / +9.79 | -0.038463 / +4.96 | 1 / +0 | 0.35 / +1.65 |
| ss_nom_27 | 30.981 / +0.981 | 0.25687 / +9.74 | -0.057217 / +4.94 | 1 / +0 | 0.35 / +1.65 |
| ss_nom_125 | 30.948 / +0.948 | 0.44172 / +9.56 | -0.16052 / +4.84 | 1 / +0 | 0.4 / +1.6 |
| ss_max_m40 | 30.987 / +0.987 | 0.20805 / +9.79 | -0.03861 / +4.96 | 1 / +0 | 0.35 / +1.65 |
| ss_max_27 | 30.981 / +0.981 | 0.25879 / +9.74 | -0.057474 / +4.94 | 1 / +0 | 0.35 / +1.65 |
| ss_max_125 | 30.948 / +0.948 | 0.44497 / +9.56 | -0.16014 / +4.84 | 1 / +0 | 0.4 / +1.6 |
| ff_min_m40 | 30.986 / +0.986 | 0.21555 / +9.78 | -0.042247 / +4.96 | 1 / +0 | 0.35 / +1.65 |
| ff_min_27 | 30.979 / +0.979 | 0.27795 / +9.72 | -0.062839 / +4.94 | 1 / +0 | 0.35 / +1.65 |
| ff_min_125 | 30.887 / +0.887 | 0.94194 / +9.06 | -0.35739 / +4.64 | 1 / +0 | 0.4 / +1.6 |
| ff_nom_m40 | 30.986 / +0.986 | 0.21716 / +9.78 | -0.042403 / +4.96 | 1 / +0 | 0.35 / +1.65 |
| ff_nom_27 | 30.979 / +0.979 | 0.27996 / +9.72 | -0.063101 / +4.94 | 1 / +0 | 0.35 / +1.65 |
| ff_nom_125 | 30.888 / +0.888 | 0.94919 / +9.05 | -0.35272 / +4.65 | 1 / +0 | 0.4 / +1.6 |
| ff_max_m40 | 30.986 / +0.986 | 0.21831 / +9.78 | -0.042435 / +4.96 | 1 / +0 | 0.35 / +1.65 |
| ff_max_27 | 30.979 / +0.979 | 0.28143 / +9.72 | -0.063214 / +4.94 | 1 / +0 | 0.35 / +1.65 |
| ff_max_125 | 30.89 / +0.89 | 0.95589 / +9.04 | -0.34788 / +4.65 | 1 / +0 | 0.4 / +1.6 |
| fnsp_min_m40 | 30.985 / +0.985 | 0.22143 / +9.78 | -0.045076 / +4.95 | 1 / +0 | 0.35 / +1.65 |
| fnsp_min_27 | 30.977 / +0.977 | 0.3014 / +9.7 | -0.069248 / +4.93 | 1 / +0 | 0.35 / +1.65 |
| fnsp_min_125 | 30.787 / +0.787 | 1.6229 / +8.38 | -0.67912 / +4.32 | 1 / +0 | 0.4 / +1.6 |
| fnsp_nom_m40 | 30.985 / +0.985 | 0.22295 / +9.78 | -0.045209 / +4.95 | 1 / +0 | 0.35 / +1.65 |
| fnsp_nom_27 | 30.977 / +0.977 | 0.3033 / +9.7 | -0.069488 / +4.93 | 1 / +0 | 0.35 / +1.65 |
| fnsp_nom_125 | 30.787 / +0.787 | 1.625 / +8.38 | -0.67895 / +4.32 | 1 / +0 | 0.4 / +1.6 |
| fnsp_max_m40 | 30.985 / +0.985 | 0.22407 / +9.78 | -0.045232 / +4.95 | 1 / +0 | 0.35 / +1.65 |
| fnsp_max_27 | 30.977 / +0.977 | 0.30473 / +9.7 | -0.069594 / +4.93 | 1 / +0 | 0.35 / +1.65 |
| fnsp_max_125 | 30.787 / +0.787 | 1.6266 / +8.37 | -0.67866 / +4.32 | 1 / +0 | 0.4 / +1.6 |
| snfp_min_m40 | 30.988 / +0.988 | 0.19958 / +9.8 | -0.035066 / +4.96 | 1 / +0 | 0.35 / +1.65 |
| snfp_min_27 | 30.982 / +0.982 | 0.24651 / +9.75 | -0.053178 / +4.95 | 1 / +0 | 0.35 / +1.65 |
| snfp_min_125 | 30.979 / +0.979 | 0.42708 / +9.57 | -0.061398 / +4.94 | 1 / +0 | 0.4 / +1.6 |
| snfp_nom_m40 | 30.988 / +0.988 | 0.20209 / +9.8 | -0.035496 / +4.96 | 1 / +0 | 0.35 / +1.65 |
| snfp_nom_27 | 30.982 / +0.982 | 0.24956 / +9.75 | -0.053744 / +4.95 | 1 / +0 | 0.35 / +1.65 |
| snfp_nom_125 | 30.982 / +0.982 | 0.44079 / +9.56 | -0.052256 / +4.95 | 1 / +0 | 0.4 / +1.6 |
| snfp_max_m40 | 30.988 / +0.988 | 0.20371 / +9.8 | -0.03567 / +4.96 | 1 / +0 | 0.35 / +1.65 |
| snfp_max_27 | 30.982 / +0.982 | 0.25159 / +9.75 | -0.054022 / +4.95 | 1 / +0 | 0.35 / +1.65 |
| snfp_max_125 | 30.985 / +0.985 | 0.4533 / +9.55 | -0.04285 / +4.96 | 1 / +0 | 0.4 / +1.6 |

## isink_mc

| corner | isink_mc_err1 (report) | isink_mc_mono (eq 1 bool) | isink_mc_runs (eq 40 runs) |
|---|---|---|---|
| ss_mm_nom_27 | 6.197 | 1 / +0 | 40 / +0 |

## Checks without a corner (layout, DRC, LVS)

| row | bench | figure | limit | value / margin |
|---|---|---|---|---|
| isink_drc | isink_drc | drc_errors | eq 0 count | 0 / +0 |
| isink_lvs | isink_lvs | lvs_match | eq 1 bool | 1 / +0 |
