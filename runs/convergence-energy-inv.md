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

## Results

Each 2 ps column comes from the run `h4-inv-<corner>` and each 1 ps column from
`h4-1ps-inv-<corner>`. The change is the 1 ps figure less the 2 ps one, taken from the unrounded
figures in each run's `post.log`.

| figure | tt, 2 ps | tt, 1 ps | tt, change | ss, 2 ps | ss, 1 ps | ss, change |
|---|---:|---:|---:|---:|---:|---:|
| ned_pct | 1.3420 | 1.3293 | -0.0127 | 1.4748 | 1.4653 | -0.0096 |
| ned_unequal_pct | 1.4672 | 1.4549 | -0.0123 | 1.5729 | 1.5638 | -0.0091 |
| spread_y_heavy_pct | 1.4672 | 1.4549 | -0.0123 | 1.5729 | 1.5638 | -0.0091 |
| spread_y_n_heavy_pct | 1.1753 | 1.1621 | -0.0131 | 1.3445 | 1.3352 | -0.0094 |
| nsd_pct | 0.6751 | 0.6688 | -0.0063 | 0.7422 | 0.7374 | -0.0048 |
| e_mean_fj | 43.282 | 43.287 | +0.004 | 35.319 | 35.325 | +0.005 |
| e_min_fj | 42.990 | 42.997 | +0.007 | 35.057 | 35.064 | +0.007 |
| e_max_fj | 43.575 | 43.576 | +0.001 | 35.582 | 35.585 | +0.004 |
| e_mean_y_heavy_fj | 58.124 | 58.129 | +0.005 | 47.337 | 47.343 | +0.005 |
| e_min_y_heavy_fj | 57.806 | 57.814 | +0.008 | 47.060 | 47.066 | +0.007 |
| e_max_y_heavy_fj | 58.441 | 58.444 | +0.003 | 47.615 | 47.619 | +0.004 |
| e_mean_y_n_heavy_fj | 58.069 | 58.075 | +0.005 | 47.297 | 47.302 | +0.006 |
| e_min_y_n_heavy_fj | 57.815 | 57.823 | +0.008 | 47.059 | 47.067 | +0.007 |
| e_max_y_n_heavy_fj | 58.324 | 58.326 | +0.002 | 47.534 | 47.538 | +0.004 |
| route_mismatch_pct | 0.0360 | 0.0133 | -0.0227 | 0.0317 | 0.0124 | -0.0192 |
| ned_route_diff_pts | 0.0221 | 0.0100 | -0.0120 | 0.0211 | 0.0099 | -0.0111 |
| delay_ps | 218.40 | 218.41 | 0.00 | 361.79 | 361.81 | +0.02 |
| delay_y_heavy_ps | 270.29 | 270.30 | 0.00 | 437.26 | 437.25 | -0.01 |
| delay_y_n_heavy_ps | 285.96 | 285.96 | 0.00 | 469.19 | 469.22 | +0.03 |
| eval_errors | 0 | 0 | 0 | 0 | 0 | 0 |

Halving the step moves NED by 0.0127 points at most and ned_unequal_pct by 0.0123 points at
most, both at tt, under the bound of 0.02 points at both corners, so the 2 ps step stands for the
inverter. As in `runs/convergence-energy-xor2.md`, most of the move is in the .measure route.
NED by numpy, which the post script computes for ned_route_diff_pts but does not print, moves by
0.0006 points at tt (1.3199 to 1.3193 %) and 0.0018 points at ss (1.4539 to 1.4557 %).

One printed figure moves by more than 0.02 points. route_mismatch_pct falls by 0.0227 points at
tt (0.0360 to 0.0133 %) and by 0.0192 points at ss, so the worst cycle's gap between the .measure
and numpy energies is more than halved with the step. It stays under its limit of 0.1 % at both
steps.

## Runs

The 1 ps runs used the scratch configuration `build/h4/conv-1ps.toml`, a copy of
`signoff/core.toml` with the same include of `signoff/core.limits.toml` and the same library
entries. It names the four 1 ps decks under the core benches' names and leaves out the access
bench and the `[[rebuilt]]` and `[[cell]]` entries. Every run had one job and its own output
folder, three runs shared the machine at a time, and the CPU time is user plus system time. The
runs used the working tree with the core cells, their decks and the change to `energy.py` staged
but not committed, and all four extracted the same netlist of pvr_tdpl_inv_1. We read NED by
numpy from the four run folders with `pivotrail.energy.analyse`, through the scratch script
`build/h4/numpy_ned.py`.

| run | command | wall (s) | CPU (s) |
|---|---|---:|---:|
| `h4-inv-tt` | `signoff sim signoff/core.toml energy_inv --corner tt -j 1 --out build/signoff/h4-inv-tt` | 9.3 | 9.4 |
| `h4-1ps-inv-tt` | `signoff sim build/h4/conv-1ps.toml energy_inv --corner tt -j 1 --out build/signoff/h4-1ps-inv-tt` | 16.5 | 16.6 |
| `h4-inv-ss` | `signoff sim signoff/core.toml energy_inv --corner ss -j 1 --out build/signoff/h4-inv-ss` | 10.0 | 10.5 |
| `h4-1ps-inv-ss` | `signoff sim build/h4/conv-1ps.toml energy_inv --corner ss -j 1 --out build/signoff/h4-1ps-inv-ss` | 22.3 | 22.8 |
