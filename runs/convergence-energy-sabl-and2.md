Written from the output of four `signoff sim` runs of the SABL AND gate's energy bench, listed under Runs.

# Time-step convergence of the SABL AND gate's energy bench

We ran the three-copy energy bench of pvr_sabl_and2_1 on its extracted netlist at tt
(1.20 V, 25 °C) and ss (1.08 V, 125 °C), at maximum time steps of 2 ps and 1 ps. The bench holds
a copy with 2.6 fF on each output and two copies with 12.6 fF on Y or on Y_N, each on a supply of
its own, as `runs/energy-core.md` describes. A SABL cycle is two steps of 1 ns
(precharge with CLK low, then evaluate with CLK high), not the four protocol steps of a TDPL
cycle. After a warm-up cycle the bench measures the 16 transitions of a de Bruijn sequence
of AB. The 2 ps deck is the committed `benches/energy_sabl_and2.sp`. The 1 ps deck was written by
`pivotrail energy-deck pvr_sabl_and2_1 --tmax 1 --out build/h4/energy_sabl_and2_1ps.sp`
and differs from it only in the generated-by line, the `.tran` line and the timepoint limit
(`stop after`). Both ran through signoff with the same post script.

## Results

Each 2 ps column comes from the run `h4-sabl-and2-<corner>` and each 1 ps column from
`h4-1ps-sabl-and2-<corner>`. The change is the 1 ps figure less the 2 ps one, taken from the
unrounded figures in each run's `post.log`.

| figure | tt, 2 ps | tt, 1 ps | tt, change | ss, 2 ps | ss, 1 ps | ss, change |
|---|---:|---:|---:|---:|---:|---:|
| ned_pct | 13.1767 | 13.1943 | +0.0177 | 13.6331 | 13.6569 | +0.0238 |
| ned_unequal_pct | 74.5460 | 74.5632 | +0.0172 | 75.2955 | 75.3151 | +0.0196 |
| spread_y_heavy_pct | 57.4134 | 57.4080 | -0.0054 | 57.7947 | 57.7854 | -0.0093 |
| spread_y_n_heavy_pct | 74.5460 | 74.5632 | +0.0172 | 75.2955 | 75.3151 | +0.0196 |
| nsd_pct | 3.9561 | 3.9610 | +0.0049 | 4.1058 | 4.1123 | +0.0065 |
| e_mean_fj | 24.038 | 24.039 | +0.001 | 19.378 | 19.381 | +0.003 |
| e_min_fj | 21.894 | 21.894 | -0.001 | 17.616 | 17.616 | +0.000 |
| e_max_fj | 25.217 | 25.222 | +0.004 | 20.396 | 20.402 | +0.006 |
| e_mean_y_heavy_fj | 27.720 | 27.722 | +0.001 | 22.357 | 22.360 | +0.003 |
| e_min_y_heavy_fj | 23.790 | 23.790 | +0.000 | 19.131 | 19.132 | +0.001 |
| e_max_y_heavy_fj | 37.591 | 37.590 | -0.001 | 30.331 | 30.331 | +0.001 |
| e_mean_y_n_heavy_fj | 34.998 | 35.000 | +0.001 | 28.240 | 28.243 | +0.003 |
| e_min_y_n_heavy_fj | 21.894 | 21.894 | -0.001 | 17.616 | 17.616 | +0.000 |
| e_max_y_n_heavy_fj | 39.813 | 39.818 | +0.004 | 32.206 | 32.212 | +0.006 |
| route_mismatch_pct | 0.0504 | 0.0207 | -0.0297 | 0.0456 | 0.0200 | -0.0256 |
| ned_route_diff_pts | 0.0278 | 0.0135 | -0.0143 | 0.0271 | 0.0131 | -0.0140 |
| delay_ps | 262.66 | 262.66 | +0.01 | 430.09 | 430.13 | +0.04 |
| delay_y_heavy_ps | 293.18 | 293.17 | -0.01 | 472.66 | 472.64 | -0.02 |
| delay_y_n_heavy_ps | 335.01 | 335.01 | 0.00 | 544.94 | 544.98 | +0.04 |
| eval_errors | 0 | 0 | 0 | 0 | 0 | 0 |

Halving the step moves NED by 0.0238 points at ss (13.6331 to 13.6569 %), which is more than the
bound of 0.02 points, so with the 2 ps step this bench does not meet the bound at ss. At tt NED
moves by 0.0177 points. ned_unequal_pct moves by 0.0172 points at tt and 0.0196 points at ss,
under the bound at both corners. NED by numpy, which the post script computes for
ned_route_diff_pts but does not print, moves less: by 0.0034 points at tt (13.2045 to 13.2078 %)
and 0.0098 points at ss (13.6603 to 13.6701 %). We ran no step below 1 ps, so these runs do not
tell which route is nearer the converged figure.

route_mismatch_pct also moves by more than 0.02 points at both corners. It falls from 0.0504 to
0.0207 % at tt and from 0.0456 to 0.0200 % at ss, and stays under its limit of 0.1 % at both
steps.

The unequal copies spread by 57 to 75 % at both steps. A SABL output is low in precharge and
only one rail rises in evaluate, so the heavy rail's extra 10 fF is charged only in the cycles
that raise it.

## Runs

The 1 ps runs used the scratch configuration `build/h4/conv-1ps.toml`, a copy of
`signoff/core.toml` with the same include of `signoff/core.limits.toml` and the same library
entries. It names the four 1 ps decks under the core benches' names and leaves out the access
bench and the `[[rebuilt]]` and `[[cell]]` entries. Every run had one job and its own output
folder, three runs shared the machine at a time, and the CPU time is user plus system time. The
runs used the working tree with the core cells, their decks and the change to `energy.py` staged
but not committed, and all four extracted the same netlist of pvr_sabl_and2_1. We read NED by
numpy from the four run folders with `pivotrail.energy.analyse`, through the scratch script
`build/h4/numpy_ned.py`.

| run | command | wall (s) | CPU (s) |
|---|---|---:|---:|
| `h4-sabl-and2-tt` | `signoff sim signoff/core.toml energy_sabl_and2 --corner tt -j 1 --out build/signoff/h4-sabl-and2-tt` | 16.2 | 16.7 |
| `h4-1ps-sabl-and2-tt` | `signoff sim build/h4/conv-1ps.toml energy_sabl_and2 --corner tt -j 1 --out build/signoff/h4-1ps-sabl-and2-tt` | 26.8 | 27.3 |
| `h4-sabl-and2-ss` | `signoff sim signoff/core.toml energy_sabl_and2 --corner ss -j 1 --out build/signoff/h4-sabl-and2-ss` | 19.4 | 19.8 |
| `h4-1ps-sabl-and2-ss` | `signoff sim build/h4/conv-1ps.toml energy_sabl_and2 --corner ss -j 1 --out build/signoff/h4-1ps-sabl-and2-ss` | 29.7 | 30.1 |
