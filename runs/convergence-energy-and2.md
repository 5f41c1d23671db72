Written from the output of four `signoff sim` runs of the AND gate's energy bench, listed under Runs.

# Time-step convergence of the AND gate's energy bench

We ran the three-copy energy bench of pvr_tdpl_and2_1 on its extracted netlist at tt
(1.20 V, 25 °C) and ss (1.08 V, 125 °C), at maximum time steps of 2 ps and 1 ps. The bench holds
a copy with 2.6 fF on each output and two copies with 12.6 fF on Y or on Y_N, each on a supply of
its own, as `runs/energy-central.md` describes. The 2 ps deck is the committed
`benches/energy_and2.sp`. The 1 ps deck was written by
`pivotrail energy-deck pvr_tdpl_and2_1 --tmax 1 --out build/h2/energy_and2_1ps.sp`
and differs from it only in the `.tran` line and the timepoint limit. Both ran through signoff
with the same post script.

## Results

Each 2 ps column comes from the run `h2-and2-<corner>` and each 1 ps column from
`h2-1ps-and2-<corner>`. The change is the 1 ps figure less the 2 ps one.

| figure | tt, 2 ps | tt, 1 ps | tt, change | ss, 2 ps | ss, 1 ps | ss, change |
|---|---:|---:|---:|---:|---:|---:|
| ned_pct | 2.0708 | 2.0714 | +0.0006 | 2.2357 | 2.2367 | +0.0010 |
| ned_unequal_pct | 2.2653 | 2.2669 | +0.0016 | 2.4007 | 2.4017 | +0.0010 |
| spread_y_heavy_pct | 2.2653 | 2.2669 | +0.0016 | 2.4007 | 2.4017 | +0.0010 |
| spread_y_n_heavy_pct | 1.9598 | 1.9598 | +0.0000 | 2.1427 | 2.1434 | +0.0007 |
| nsd_pct | 0.7593 | 0.7604 | +0.0011 | 0.8118 | 0.8132 | +0.0014 |
| e_mean_fj | 44.025 | 44.031 | +0.006 | 35.670 | 35.674 | +0.003 |
| e_mean_y_heavy_fj | 58.753 | 58.758 | +0.005 | 47.593 | 47.597 | +0.004 |
| e_mean_y_n_heavy_fj | 58.602 | 58.607 | +0.005 | 47.450 | 47.454 | +0.004 |
| route_mismatch_pct | 0.0362 | 0.0139 | -0.0223 | 0.0332 | 0.0131 | -0.0201 |
| ned_route_diff_pts | 0.0003 | 0.0000 | -0.0003 | 0.0001 | 0.0001 | +0.0000 |
| delay_ps | 257.68 | 257.68 | 0.00 | 425.31 | 425.36 | +0.05 |
| delay_y_heavy_ps | 315.02 | 315.02 | 0.00 | 513.59 | 513.60 | +0.01 |
| delay_y_n_heavy_ps | 330.94 | 330.94 | 0.00 | 541.93 | 541.98 | +0.05 |
| eval_errors | 0 | 0 | 0 | 0 | 0 | 0 |

Halving the step moves NED by 0.0010 points at most and ned_unequal_pct by 0.0016 points at
most, under the bound of 0.02 points at both corners, so the 2 ps step stands.

## Runs

The 1 ps runs used the scratch configuration `build/h2/conv-1ps.toml`, a copy of the kit, corner
and library entries of `signoff/central.toml` that includes `signoff/central.limits.toml` and
names the 1 ps decks as the benches `energy_and2` and `energy_xor2`. Every run had one job and
its own output folder, and four runs shared the machine at a time, which made the 1 ps runs'
wall time exceed their CPU time. The 1 ps runs were made before two later changes to
`energy.py`, one that only added a comment to the figure code and one that limits numpy to one
BLAS thread. Neither changes a printed figure: the 2 ps runs printed the same figures before and
after them.

| run | command | wall (s) | CPU (s) |
|---|---|---:|---:|
| `h2-and2-tt` | `signoff sim signoff/central.toml energy_and2 --corner tt -j 1 --out build/signoff/h2-and2-tt` | 37.0 | 37.0 |
| `h2-1ps-and2-tt` | `signoff sim build/h2/conv-1ps.toml energy_and2 --corner tt -j 1 --out build/signoff/h2-1ps-and2-tt` | 87.2 | 57.4 |
| `h2-and2-ss` | `signoff sim signoff/central.toml energy_and2 --corner ss -j 1 --out build/signoff/h2-and2-ss` | 36.0 | 36.1 |
| `h2-1ps-and2-ss` | `signoff sim build/h2/conv-1ps.toml energy_and2 --corner ss -j 1 --out build/signoff/h2-1ps-and2-ss` | 90.8 | 64.2 |
