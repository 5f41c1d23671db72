Written from the output of four `signoff sim` runs of the SABL XOR gate's energy bench, listed under Runs.

# Time-step convergence of the SABL XOR gate's energy bench

We ran the three-copy energy bench of pvr_sabl_xor2_1 on its extracted netlist at tt
(1.20 V, 25 °C) and ss (1.08 V, 125 °C), at maximum time steps of 2 ps and 1 ps. The bench holds
a copy with 2.6 fF on each output and two copies with 12.6 fF on Y or on Y_N, each on a supply of
its own, as `runs/energy-core.md` describes. A SABL cycle is two steps of 1 ns
(precharge with CLK low, then evaluate with CLK high), not the four protocol steps of a TDPL
cycle. After a warm-up cycle the bench measures the 16 transitions of a de Bruijn sequence
of AB. The 2 ps deck is the committed `benches/energy_sabl_xor2.sp`. The 1 ps deck was written by
`pivotrail energy-deck pvr_sabl_xor2_1 --tmax 1 --out build/h4/energy_sabl_xor2_1ps.sp`
and differs from it only in the generated-by line, the `.tran` line and the timepoint limit
(`stop after`). Both ran through signoff with the same post script.

## Results

Each 2 ps column comes from the run `h4-sabl-xor2-<corner>` and each 1 ps column from
`h4-1ps-sabl-xor2-<corner>`. The change is the 1 ps figure less the 2 ps one, taken from the
unrounded figures in each run's `post.log`.

| figure | tt, 2 ps | tt, 1 ps | tt, change | ss, 2 ps | ss, 1 ps | ss, change |
|---|---:|---:|---:|---:|---:|---:|
| ned_pct | 8.3111 | 8.3133 | +0.0021 | 8.7112 | 8.7156 | +0.0044 |
| ned_unequal_pct | 70.2850 | 70.2821 | -0.0029 | 70.5666 | 70.5594 | -0.0072 |
| spread_y_heavy_pct | 61.6256 | 61.6412 | +0.0156 | 61.8516 | 61.8596 | +0.0080 |
| spread_y_n_heavy_pct | 70.2850 | 70.2821 | -0.0029 | 70.5666 | 70.5594 | -0.0072 |
| nsd_pct | 2.5679 | 2.5698 | +0.0020 | 2.6815 | 2.6840 | +0.0025 |
| e_mean_fj | 23.564 | 23.566 | +0.002 | 18.962 | 18.965 | +0.003 |
| e_min_fj | 22.474 | 22.478 | +0.004 | 18.073 | 18.078 | +0.005 |
| e_max_fj | 24.511 | 24.516 | +0.005 | 19.798 | 19.804 | +0.006 |
| e_mean_y_heavy_fj | 30.857 | 30.859 | +0.002 | 24.861 | 24.864 | +0.003 |
| e_min_y_heavy_fj | 23.606 | 23.606 | +0.000 | 18.986 | 18.988 | +0.002 |
| e_max_y_heavy_fj | 38.127 | 38.132 | +0.005 | 30.714 | 30.719 | +0.006 |
| e_mean_y_n_heavy_fj | 30.848 | 30.850 | +0.002 | 24.842 | 24.846 | +0.003 |
| e_min_y_n_heavy_fj | 22.473 | 22.477 | +0.004 | 18.073 | 18.078 | +0.005 |
| e_max_y_n_heavy_fj | 39.035 | 39.040 | +0.005 | 31.454 | 31.459 | +0.006 |
| route_mismatch_pct | 0.0499 | 0.0213 | -0.0286 | 0.0473 | 0.0199 | -0.0274 |
| ned_route_diff_pts | 0.0205 | 0.0114 | -0.0091 | 0.0217 | 0.0120 | -0.0097 |
| delay_ps | 292.30 | 292.33 | +0.03 | 495.35 | 495.45 | +0.09 |
| delay_y_heavy_ps | 305.21 | 305.21 | 0.00 | 496.54 | 496.56 | +0.02 |
| delay_y_n_heavy_ps | 366.08 | 366.11 | +0.03 | 613.31 | 613.40 | +0.09 |
| eval_errors | 0 | 0 | 0 | 0 | 0 | 0 |

Halving the step moves NED by 0.0044 points at most and ned_unequal_pct by 0.0072 points at
most, both at ss, under the bound of 0.02 points at both corners, so the 2 ps step stands for
this gate. The largest move of a spread figure is in spread_y_heavy_pct, 0.0156 points at tt.

One printed figure moves by more than 0.02 points at both corners. route_mismatch_pct falls from
0.0499 to 0.0213 % at tt and from 0.0473 to 0.0199 % at ss, so the worst cycle's gap between the
.measure and numpy energies is more than halved with the step. It stays under its limit of 0.1 %
at both steps.

The unequal copies spread by 62 to 71 % at both steps. A SABL output is low in precharge and
only one rail rises in evaluate, so the heavy rail's extra 10 fF is charged only in the cycles
that raise it.

## Runs

The 1 ps runs used the scratch configuration `build/h4/conv-1ps.toml`, a copy of
`signoff/core.toml` with the same include of `signoff/core.limits.toml` and the same library
entries. It names the four 1 ps decks under the core benches' names and leaves out the access
bench and the `[[rebuilt]]` and `[[cell]]` entries. Every run had one job and its own output
folder, three runs shared the machine at a time, and the CPU time is user plus system time. The
runs used the working tree with the core cells, their decks and the change to `energy.py` staged
but not committed, and all four extracted the same netlist of pvr_sabl_xor2_1.

| run | command | wall (s) | CPU (s) |
|---|---|---:|---:|
| `h4-sabl-xor2-tt` | `signoff sim signoff/core.toml energy_sabl_xor2 --corner tt -j 1 --out build/signoff/h4-sabl-xor2-tt` | 15.5 | 16.0 |
| `h4-1ps-sabl-xor2-tt` | `signoff sim build/h4/conv-1ps.toml energy_sabl_xor2 --corner tt -j 1 --out build/signoff/h4-1ps-sabl-xor2-tt` | 29.0 | 29.5 |
| `h4-sabl-xor2-ss` | `signoff sim signoff/core.toml energy_sabl_xor2 --corner ss -j 1 --out build/signoff/h4-sabl-xor2-ss` | 19.6 | 20.0 |
| `h4-1ps-sabl-xor2-ss` | `signoff sim build/h4/conv-1ps.toml energy_sabl_xor2 --corner ss -j 1 --out build/signoff/h4-1ps-sabl-xor2-ss` | 35.0 | 35.4 |
