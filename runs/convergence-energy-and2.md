Written from the output of three `signoff sim` runs of the AND gate's energy bench, listed under Runs.

# Time-step convergence of the AND gate's energy bench

We ran the energy bench of pvr_tdpl_and2_1 on its extracted netlist at tt (1.20 V, 25 °C), with
2.6 fF on each output, at maximum time steps of 2 ps, 1 ps and 0.5 ps. The 2 ps deck is the
committed `benches/energy_and2.sp`. The other two were written by `pivotrail energy-deck
pvr_tdpl_and2_1 --tmax 1` and `--tmax 0.5` into a scratch folder, and differ from it only in the
`.tran` line and the timepoint limit. All three ran through signoff with the same post script.

## Results

| maximum step | timepoints | NED, .measure (%) | NED, numpy (%) | e_mean_fj | route_mismatch_pct | ned_route_diff_pts | delay_ps | eval_errors |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 2 ps | 34410 | 0.8393 | 0.8137 | 43.971 | 0.0403 | 0.0256 | 246.28 | 0 |
| 1 ps | 68410 | 0.8259 | 0.8139 | 43.978 | 0.0159 | 0.0120 | 246.26 | 0 |
| 0.5 ps | 136410 | 0.8185 | 0.8128 | 43.979 | 0.0068 | 0.0057 | 246.28 | 0 |

Halving the step from 2 ps to 1 ps moves NED by 0.0134 points (0.8393 % to 0.8259 %), which is
under the bound of 0.02 points, so the 2 ps step stands. The mean energy moves by 0.007 fJ and the
delay by 0.02 ps.

Note that only the .measure route moves. NED from the numpy route stays within 0.0011 points over
the three steps, while the .measure NED approaches it as the step shrinks. ngspice's `integ` uses
Simpson's rules wherever neighbouring time steps are equally long, which at a fixed 2 ps step is
nearly everywhere, and the current has sharp edges that these rules do not follow as well as
trapezoids. At 2 ps the .measure NED therefore reads about 0.026 points above the numpy NED,
which the `ned_route_diff_pts` row (at most 0.05) bounds.

## Runs

Each run used a scratch copy of `signoff/central.toml` with a `[[bench]]` entry for its deck, one
job (`-j 1`) and its own output folder.

| maximum step | command | wall (s) | CPU (s) |
|---|---|---:|---:|
| 2 ps | `signoff sim signoff/central.toml energy_and2 --corner tt -j 1` | 20.4 | 20.8 |
| 1 ps | `signoff sim CONFIG energy_and2_1ps --corner tt -j 1` | 42.5 | 42.7 |
| 0.5 ps | `signoff sim CONFIG energy_and2_halfps --corner tt -j 1` | 68.7 | 69.1 |
