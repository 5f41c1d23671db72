Written from the output of four `signoff sim` runs of the XOR gate's energy bench, listed under Runs.

# Time-step convergence of the XOR gate's energy bench

We ran the three-copy energy bench of pvr_tdpl_xor2_1 on its extracted netlist at tt
(1.20 V, 25 °C) and ss (1.08 V, 125 °C), at maximum time steps of 2 ps and 1 ps. The bench holds
a copy with 2.6 fF on each output and two copies with 12.6 fF on Y or on Y_N, each on a supply of
its own, as `runs/energy-central.md` describes. The 2 ps deck is the committed
`benches/energy_xor2.sp`. The 1 ps deck was written by
`pivotrail energy-deck pvr_tdpl_xor2_1 --tmax 1 --out build/h2/energy_xor2_1ps.sp`
and differs from it only in the `.tran` line and the timepoint limit. Both ran through signoff
with the same post script.

## Results

Each 2 ps column comes from the run `h2-xor2-<corner>` and each 1 ps column from
`h2-1ps-xor2-<corner>`. The change is the 1 ps figure less the 2 ps one.

| figure | tt, 2 ps | tt, 1 ps | tt, change | ss, 2 ps | ss, 1 ps | ss, change |
|---|---:|---:|---:|---:|---:|---:|
| ned_pct | 0.9151 | 0.9056 | -0.0094 | 0.8631 | 0.8498 | -0.0133 |
| ned_unequal_pct | 0.9070 | 0.8978 | -0.0092 | 0.8171 | 0.8043 | -0.0128 |
| spread_y_heavy_pct | 0.6344 | 0.6249 | -0.0094 | 0.6110 | 0.5980 | -0.0131 |
| spread_y_n_heavy_pct | 0.9070 | 0.8978 | -0.0092 | 0.8171 | 0.8043 | -0.0128 |
| nsd_pct | 0.3221 | 0.3224 | +0.0003 | 0.3036 | 0.3022 | -0.0013 |
| e_mean_fj | 46.212 | 46.219 | +0.007 | 37.523 | 37.531 | +0.008 |
| e_mean_y_heavy_fj | 60.837 | 60.845 | +0.008 | 49.375 | 49.382 | +0.007 |
| e_mean_y_n_heavy_fj | 60.721 | 60.727 | +0.007 | 49.271 | 49.279 | +0.008 |
| route_mismatch_pct | 0.0369 | 0.0145 | -0.0224 | 0.0335 | 0.0134 | -0.0201 |
| ned_route_diff_pts | 0.0233 | 0.0111 | -0.0122 | 0.0234 | 0.0112 | -0.0122 |
| delay_ps | 288.20 | 288.24 | +0.04 | 483.74 | 483.75 | +0.01 |
| delay_y_heavy_ps | 367.46 | 367.50 | +0.04 | 611.20 | 611.21 | +0.01 |
| delay_y_n_heavy_ps | 327.05 | 327.06 | +0.01 | 536.87 | 536.90 | +0.03 |
| eval_errors | 0 | 0 | 0 | 0 | 0 | 0 |

Halving the step moves NED by 0.0133 points at most and ned_unequal_pct by 0.0128 points at
most, both at ss, under the bound of 0.02 points, so the 2 ps step stands for this gate too. Most
of the move is in the .measure route, since ngspice's `integ` uses Simpson's rules wherever
neighbouring time steps are equally long. NED by numpy, which the post script computes for
ned_route_diff_pts, moves by 0.0027 points at tt (0.8918 to 0.8945 %) and 0.0011 points at ss.
The spread of every copy moves by about the same amount, so the heavy rail adds nothing to the
error.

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
| `h2-xor2-tt` | `signoff sim signoff/central.toml energy_xor2 --corner tt -j 1 --out build/signoff/h2-xor2-tt` | 38.7 | 38.7 |
| `h2-1ps-xor2-tt` | `signoff sim build/h2/conv-1ps.toml energy_xor2 --corner tt -j 1 --out build/signoff/h2-1ps-xor2-tt` | 91.8 | 62.3 |
| `h2-xor2-ss` | `signoff sim signoff/central.toml energy_xor2 --corner ss -j 1 --out build/signoff/h2-xor2-ss` | 40.8 | 40.7 |
| `h2-1ps-xor2-ss` | `signoff sim build/h2/conv-1ps.toml energy_xor2 --corner ss -j 1 --out build/signoff/h2-1ps-xor2-ss` | 93.4 | 65.2 |
