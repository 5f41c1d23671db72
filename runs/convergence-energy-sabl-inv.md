Written from the output of four `signoff sim` runs of the SABL inverter's energy bench, listed under Runs.

# Time-step convergence of the SABL inverter's energy bench

We ran the three-copy energy bench of pvr_sabl_inv_1 on its extracted netlist at tt
(1.20 V, 25 °C) and ss (1.08 V, 125 °C), at maximum time steps of 2 ps and 1 ps. The bench holds
a copy with 2.6 fF on each output and two copies with 12.6 fF on Y or on Y_N, each on a supply of
its own, as `runs/energy-core.md` describes. A SABL cycle is two steps of 1 ns
(precharge with CLK low, then evaluate with CLK high), not the four protocol steps of a TDPL
cycle. After a warm-up cycle the bench measures the 4 transitions of a de Bruijn sequence
of A. The 2 ps deck is the committed `benches/energy_sabl_inv.sp`. The 1 ps deck was written by
`pivotrail energy-deck pvr_sabl_inv_1 --tmax 1 --out build/h4/energy_sabl_inv_1ps.sp`
and differs from it only in the generated-by line, the `.tran` line and the timepoint limit
(`stop after`). Both ran through signoff with the same post script.

## Results

Each 2 ps column comes from the run `h4-sabl-inv-<corner>` and each 1 ps column from
`h4-1ps-sabl-inv-<corner>`. The change is the 1 ps figure less the 2 ps one, taken from the
unrounded figures in each run's `post.log`.

| figure | tt, 2 ps | tt, 1 ps | tt, change | ss, 2 ps | ss, 1 ps | ss, change |
|---|---:|---:|---:|---:|---:|---:|
| ned_pct | 0.8628 | 0.8655 | +0.0027 | 0.9515 | 0.9507 | -0.0008 |
| ned_unequal_pct | 69.5617 | 69.5546 | -0.0071 | 69.8375 | 69.8320 | -0.0055 |
| spread_y_heavy_pct | 68.7721 | 68.7651 | -0.0070 | 68.9578 | 68.9537 | -0.0042 |
| spread_y_n_heavy_pct | 69.5617 | 69.5546 | -0.0071 | 69.8375 | 69.8320 | -0.0055 |
| nsd_pct | 0.3291 | 0.3282 | -0.0008 | 0.3564 | 0.3550 | -0.0015 |
| e_mean_fj | 21.110 | 21.113 | +0.003 | 17.029 | 17.030 | +0.002 |
| e_min_fj | 21.026 | 21.030 | +0.003 | 16.954 | 16.956 | +0.003 |
| e_max_fj | 21.209 | 21.213 | +0.004 | 17.116 | 17.119 | +0.002 |
| e_mean_y_heavy_fj | 28.460 | 28.463 | +0.003 | 22.981 | 22.983 | +0.002 |
| e_min_y_heavy_fj | 21.209 | 21.213 | +0.004 | 17.116 | 17.118 | +0.002 |
| e_max_y_heavy_fj | 35.726 | 35.731 | +0.004 | 28.859 | 28.861 | +0.003 |
| e_mean_y_n_heavy_fj | 28.360 | 28.363 | +0.003 | 22.893 | 22.895 | +0.002 |
| e_min_y_n_heavy_fj | 21.025 | 21.029 | +0.003 | 16.953 | 16.955 | +0.002 |
| e_max_y_n_heavy_fj | 35.710 | 35.714 | +0.004 | 28.845 | 28.848 | +0.003 |
| route_mismatch_pct | 0.0479 | 0.0196 | -0.0283 | 0.0431 | 0.0185 | -0.0246 |
| ned_route_diff_pts | 0.0274 | 0.0112 | -0.0162 | 0.0249 | 0.0102 | -0.0147 |
| delay_ps | 189.27 | 189.29 | +0.02 | 307.16 | 307.16 | 0.00 |
| delay_y_heavy_ps | 255.02 | 255.04 | +0.01 | 411.09 | 411.09 | 0.00 |
| delay_y_n_heavy_ps | 248.24 | 248.25 | +0.01 | 399.90 | 399.90 | 0.00 |
| eval_errors | 0 | 0 | 0 | 0 | 0 | 0 |

Halving the step moves NED by 0.0027 points at most and ned_unequal_pct by 0.0071 points at
most, both at tt, under the bound of 0.02 points at both corners, so the 2 ps step stands for
this gate.

One printed figure moves by more than 0.02 points at both corners. route_mismatch_pct falls from
0.0479 to 0.0196 % at tt and from 0.0431 to 0.0185 % at ss, so the worst cycle's gap between the
.measure and numpy energies is more than halved with the step. It stays under its limit of 0.1 %
at both steps.

The unequal copies spread by about 70 % at both steps, which comes from the gate and not from
the step. A SABL output is low in precharge and only one rail rises in evaluate, so the heavy
rail's extra 10 fF is charged only in the cycles that raise it. Charging 10 fF from 1.2 V takes
14.4 fJ, close to the 14.5 fJ between e_min_y_heavy_fj and e_max_y_heavy_fj at tt.

## Runs

The 1 ps runs used the scratch configuration `build/h4/conv-1ps.toml`, a copy of
`signoff/core.toml` with the same include of `signoff/core.limits.toml` and the same library
entries. It names the four 1 ps decks under the core benches' names and leaves out the access
bench and the `[[rebuilt]]` and `[[cell]]` entries. Every run had one job and its own output
folder, three runs shared the machine at a time, and the CPU time is user plus system time. The
runs used the working tree with the core cells, their decks and the change to `energy.py` staged
but not committed, and all four extracted the same netlist of pvr_sabl_inv_1.

| run | command | wall (s) | CPU (s) |
|---|---|---:|---:|
| `h4-sabl-inv-tt` | `signoff sim signoff/core.toml energy_sabl_inv --corner tt -j 1 --out build/signoff/h4-sabl-inv-tt` | 5.0 | 5.2 |
| `h4-1ps-sabl-inv-tt` | `signoff sim build/h4/conv-1ps.toml energy_sabl_inv --corner tt -j 1 --out build/signoff/h4-1ps-sabl-inv-tt` | 8.5 | 8.9 |
| `h4-sabl-inv-ss` | `signoff sim signoff/core.toml energy_sabl_inv --corner ss -j 1 --out build/signoff/h4-sabl-inv-ss` | 6.4 | 6.8 |
| `h4-1ps-sabl-inv-ss` | `signoff sim build/h4/conv-1ps.toml energy_sabl_inv --corner ss -j 1 --out build/signoff/h4-1ps-sabl-inv-ss` | 10.9 | 11.3 |
