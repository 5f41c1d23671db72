Written from the output of two `signoff sim` runs of the XOR gate's energy bench, listed under Runs.

# Time-step convergence of the XOR gate's energy bench

We ran the energy bench of pvr_tdpl_xor2_1 on its extracted netlist at tt (1.20 V, 25 °C), with
2.6 fF on each output, at maximum time steps of 2 ps and 1 ps. The 2 ps deck is the committed
`benches/energy_xor2.sp`. The 1 ps deck was written by `pivotrail energy-deck pvr_tdpl_xor2_1
--tmax 1 --out build/conv/energy_xor2_1ps.sp` and differs from it only in the `.tran` line and
the timepoint limit. Both ran through signoff with the same post script.

## Results

| maximum step | NED (%) | NSD (%) | e_mean_fj | route_mismatch_pct | ned_route_diff_pts | delay_ps | eval_errors |
|---|---:|---:|---:|---:|---:|---:|---:|
| 2 ps | 0.9148 | 0.3220 | 46.212 | 0.0369 | 0.0232 | 288.20 | 0 |
| 1 ps | 0.9054 | 0.3223 | 46.219 | 0.0145 | 0.0110 | 288.24 | 0 |

Halving the step moves NED by 0.0094 points, under the bound of 0.02 points, so the 2 ps step
stands for this gate too. (An earlier routing of this cell, before its pins kept the Metal2 space
around their access points, moved by 0.0096 points from 1.5418 %.)

## Runs

Both runs used a scratch configuration (`build/conv/conv.toml`) that lists the two central cells
and a `[[bench]]` entry for each deck, with one job.

| maximum step | command | wall (s) | CPU (s) |
|---|---|---:|---:|
| 2 ps | `signoff sim build/conv/conv.toml energy_xor2 --corner tt -j 1` | 26.8 | 26.8 |
| 1 ps | `signoff sim build/conv/conv.toml energy_xor2_1ps --corner tt -j 1` | 39.7 | 39.6 |
