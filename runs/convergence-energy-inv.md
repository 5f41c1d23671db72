Written from the output of four `signoff sim` runs of the TDPL inverter's energy bench, listed under Runs.

# Time-step convergence of the TDPL inverter's energy bench

We ran the three-copy energy bench of pvr_tdpl_inv_1 on its extracted netlist at tt
(1.20 V, 25 °C) and ss (1.08 V, 125 °C), at maximum time steps of 2 ps and 1 ps. The bench holds
a copy with 2.6 fF on each output and two copies with 12.6 fF on Y or on Y_N, each on a supply of
its own, as `runs/energy-core.md` describes. After a warm-up cycle it measures the
4 transitions of a de Bruijn sequence of A, and each cycle is the four protocol steps of 1 ns.
The 2 ps deck is the committed `benches/energy_inv.sp`. The 1 ps deck was written by
`pivotrail energy-deck pvr_tdpl_inv_1 --tmax 1 --out build/h4/energy_inv_1ps.sp`
and differs from it only in the generated-by line, the `.tran` line and the timepoint limit
(`stop after`). Both ran through signoff with the same post script.

This record is of the inverter as committed in dbd8eac, with its footer and EVAL pin centred on
the precharge pair. The first layout of the inverter had its own record at NED 1.34 %, where
halving the step moved NED by 0.0127 points at most.

## Results

Each 2 ps column comes from the run `h7-inv-<corner>` and each 1 ps column from
`h7-1ps-inv-<corner>`. The change is the 1 ps figure less the 2 ps one, taken from the unrounded
figures in each run's `post.log`.

| figure | tt, 2 ps | tt, 1 ps | tt, change | ss, 2 ps | ss, 1 ps | ss, change |
|---|---:|---:|---:|---:|---:|---:|
| ned_pct | 0.3296 | 0.3402 | +0.0106 | 0.2394 | 0.2495 | +0.0101 |
| ned_unequal_pct | 0.4296 | 0.4408 | +0.0112 | 0.3143 | 0.3250 | +0.0107 |
| spread_y_heavy_pct | 0.2061 | 0.2158 | +0.0097 | 0.1449 | 0.1550 | +0.0101 |
| spread_y_n_heavy_pct | 0.4296 | 0.4408 | +0.0112 | 0.3143 | 0.3250 | +0.0107 |
| nsd_pct | 0.1636 | 0.1689 | +0.0053 | 0.1170 | 0.1221 | +0.0051 |
| e_mean_fj | 40.527 | 40.533 | +0.006 | 33.025 | 33.029 | +0.005 |
| e_min_fj | 40.460 | 40.464 | +0.003 | 32.985 | 32.988 | +0.003 |
| e_max_fj | 40.594 | 40.602 | +0.008 | 33.064 | 33.070 | +0.006 |
| e_mean_y_heavy_fj | 55.284 | 55.289 | +0.005 | 44.974 | 44.979 | +0.005 |
| e_min_y_heavy_fj | 55.242 | 55.245 | +0.003 | 44.950 | 44.953 | +0.003 |
| e_max_y_heavy_fj | 55.326 | 55.333 | +0.007 | 44.998 | 45.004 | +0.006 |
| e_mean_y_n_heavy_fj | 55.152 | 55.157 | +0.005 | 44.867 | 44.871 | +0.005 |
| e_min_y_n_heavy_fj | 55.065 | 55.068 | +0.003 | 44.815 | 44.818 | +0.003 |
| e_max_y_n_heavy_fj | 55.239 | 55.246 | +0.008 | 44.919 | 44.925 | +0.006 |
| route_mismatch_pct | 0.0366 | 0.0135 | -0.0231 | 0.0327 | 0.0126 | -0.0201 |
| ned_route_diff_pts | 0.0216 | 0.0102 | -0.0114 | 0.0216 | 0.0100 | -0.0115 |
| delay_ps | 196.45 | 196.46 | +0.01 | 321.32 | 321.32 | 0.00 |
| delay_y_heavy_ps | 263.67 | 263.68 | 0.00 | 427.92 | 427.91 | 0.00 |
| delay_y_n_heavy_ps | 259.90 | 259.91 | +0.01 | 423.12 | 423.15 | +0.03 |
| eval_errors | 0 | 0 | 0 | 0 | 0 | 0 |

Halving the step moves NED by 0.0106 points at most and ned_unequal_pct by 0.0112 points at
most, both at tt, under the bound of 0.02 points at both corners, so the 2 ps step stands for the
inverter. Most of the move is in the .measure route. NED by numpy, which the post script computes
for ned_route_diff_pts but does not print, moves by 0.0009 points at tt (0.3510 to 0.3501 %) and
0.0014 points at ss (0.2609 to 0.2595 %). We read it with `build/h4/numpy_ned.py`, which calls
`pivotrail.energy.analyse` on each run folder.

One printed figure moves by more than 0.02 points. route_mismatch_pct falls by 0.0231 points at
tt and by 0.0201 points at ss, so the worst cycle's gap between the .measure and numpy energies
is more than halved with the step. It stays under its limit of 0.1 % at both steps.

## Runs

The 1 ps runs used the scratch configuration `build/h4/conv-1ps.toml`, a copy of
`signoff/core.toml` with the same include of `signoff/core.limits.toml` and the same library
entries, which names the 1 ps decks under the core benches' names. Every run had one job and its
own output folder, the four ran at the same time on the 8-core machine, and wall and CPU are
from `/usr/bin/time`.

| run | command | wall (s) | CPU (s) |
|---|---|---:|---:|
| `h7-inv-tt` | `signoff sim signoff/core.toml energy_inv --corner tt -j 1 --out build/signoff/h7-inv-tt` | 13.2 | 13.2 |
| `h7-1ps-inv-tt` | `signoff sim build/h4/conv-1ps.toml energy_inv --corner tt -j 1 --out build/signoff/h7-1ps-inv-tt` | 21.8 | 21.8 |
| `h7-inv-ss` | `signoff sim signoff/core.toml energy_inv --corner ss -j 1 --out build/signoff/h7-inv-ss` | 13.1 | 13.1 |
| `h7-1ps-inv-ss` | `signoff sim build/h4/conv-1ps.toml energy_inv --corner ss -j 1 --out build/signoff/h7-1ps-inv-ss` | 21.2 | 21.2 |
