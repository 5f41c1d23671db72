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
| 2 ps | 1.5418 | 0.6288 | 46.779 | 0.0363 | 0.0226 | 299.62 | 0 |
| 1 ps | 1.5322 | 0.6296 | 46.785 | 0.0139 | 0.0105 | 299.65 | 0 |

Halving the step moves NED by 0.0096 points, under the bound of 0.02 points, so the 2 ps step
stands for this gate too.

## Runs

Both runs used a scratch configuration (`build/conv/conv.toml`) that lists the two central cells
and a `[[bench]]` entry for each deck, with one job.

| maximum step | command | wall (s) | CPU (s) |
|---|---|---:|---:|
| 2 ps | `signoff sim build/conv/conv.toml energy_xor2 --corner tt -j 1` | 19.6 | 19.1 |
| 1 ps | `signoff sim build/conv/conv.toml energy_xor2_1ps --corner tt -j 1` | 44.7 | 44.0 |
