Written from the output of two `signoff sim` runs of the AND gate's energy bench, listed under Runs.

# Time-step convergence of the AND gate's energy bench

We ran the energy bench of pvr_tdpl_and2_1 on its extracted netlist at tt (1.20 V, 25 °C), with
2.6 fF on each output, at maximum time steps of 2 ps and 1 ps. The 2 ps deck is the committed
`benches/energy_and2.sp`. The 1 ps deck was written by `pivotrail energy-deck pvr_tdpl_and2_1
--tmax 1 --out build/conv/energy_and2_1ps.sp` and differs from it only in the `.tran` line and
the timepoint limit. Both ran through signoff with the same post script.

## Results

| maximum step | NED (%) | NSD (%) | e_mean_fj | route_mismatch_pct | ned_route_diff_pts | delay_ps | eval_errors |
|---|---:|---:|---:|---:|---:|---:|---:|
| 2 ps | 2.0708 | 0.7593 | 44.026 | 0.0362 | 0.0003 | 257.68 | 0 |
| 1 ps | 2.0714 | 0.7605 | 44.030 | 0.0141 | 0.0001 | 257.68 | 0 |

Halving the step moves NED by 0.0006 points, under the bound of 0.02 points, so the 2 ps step
stands.

An earlier layout of this gate (10 sites, before its pins kept the Metal2 space around their
access points) was run the same way at 2, 1 and 0.5 ps. Its NED moved by 0.0134 points from 2 ps
to 1 ps and by 0.0074 more to 0.5 ps, all in the .measure route: ngspice's `integ` uses Simpson's
rules wherever neighbouring time steps are equally long, and the numpy route stayed within
0.0011 points over the three steps.

## Runs

Both runs used the scratch configuration `build/conv/conv.toml`, which lists the two central
cells and a `[[bench]]` entry for each deck, with one job.

| maximum step | command | wall (s) | CPU (s) |
|---|---|---:|---:|
| 2 ps | `signoff sim build/conv/conv.toml energy_and2 --corner tt -j 1` | 26.0 | 26.0 |
| 1 ps | `signoff sim build/conv/conv.toml energy_and2_1ps --corner tt -j 1` | 37.5 | 37.4 |
