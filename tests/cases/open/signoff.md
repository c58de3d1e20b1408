# pa sign-off, full form (generated)

Status: **signed off on commit `@COMMIT@`**: every limit met at every corner of its row's set; every figure from a run on that commit.

Written by `flow/signoff_report.tcl pa` (`make signoff BLOCK=pa`) from the result files in
`build/results/` and the overstress walker's WORST lines in `build/run/`; do not edit by hand.
Cells: value / margin in the row's unit (limit side: positive = met by that much), the worst
device (below `xdut`) for a stress figure; OPEN = not met and listed in `spec/open.tsv`, FAIL = not
met and not listed; MISSING / ERROR / NOT THE FULL FORM / STALE = no figure from this run.

| | |
|---|---|
| commit | `@COMMIT@` |
| inputs | `@INPUTS@` (the case block's inputs) |
| run phase, wall | 100 s |
| jobs / cores | 2 / 8 |
| runs with a result | @RUNS@; sum of their run times 90 s, longest 40 s (t_a @ tt_nom_27) |
| row x corner cells | @CELLS@; 3 reported (no limit) |

## Worst corner per row

| row | figure | worst corner | value | limit | margin | verdict |
|---|---|---|---|---|---|---|
| so_a | case figure | tt_nom_27 | 1.2 | min 1.0 V | +0.2 | met |
| so_b | case figure | ss_min_125 | 2 | max 1.0 V | -1 | FAIL |
| a_sch | case figure | -- | **no figure** | min 1.0 V | -- | **MISSING** (1 corner without a figure: tt_nom_27) |
| c_two | case figure | tt_nom_27 | 1.5 | min 1.0 V | +0.5 | met |
| a_pex | case figure | ss_min_125 | 0.5 | min 1.0 V | -0.5 | FAIL |
| a_mc | case figure \| seeds | mcss | 0.5 | max 1.0 V | +0.5 | met |

## t_a

| corner | so_a (min 1.0 V) | so_b (max 1.0 V) |
|---|---|---|
| tt_nom_27 | 1.2 / +0.2 | 2 / -1 |
