Written from the output of the `signoff sim` and `python -m pivotrail.energy run` commands listed under Runs.

# Energy per cycle of the central cells

We ran the energy benches of pvr_tdpl_and2_1 (`benches/energy_and2.sp`) and pvr_tdpl_xor2_1
(`benches/energy_xor2.sp`) on their extracted netlists and on their schematics, at tt (1.20 V,
25 °C) and ss (1.08 V, 125 °C), with ngspice-45. Both decks were written by `pivotrail
energy-deck CELL --out benches/energy_<gate>.sp`, and every figure below was printed by the
bench's post script, `python -m pivotrail.energy post`. The XOR gate's extracted figures come
from the 12-site layout that is now committed. The sign-off run of both cells
(`signoff run signoff/central.toml -v`) gave the same figures for both gates at both corners.

## Bench

One run drives a warm-up cycle and then 16 measured cycles. The values of AB follow a de Bruijn
sequence (00, then 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11 00), so every ordered pair of
values occurs exactly once as a measured cycle. A cycle is the four protocol steps of 1 ns each
(charge, evaluate, discharge, release), edges take 50 ps and the maximum time step is 2 ps. The
cell's VDD pin is fed by a source of its own, and the inputs and controls come from ideal PWL
sources whose energy is not counted.

Each output carries 2.6 fF, which is one TDPL input pin and a short wire. The heaviest input pin
of the extracted AND gate is B_N. It draws 2.10 fC from its source as it rises in evaluate at tt,
which is 1.75 fF at 1.2 V. We added 5 um of signal wire at 0.173 fF/um (0.87 fF), the wire value
that OpenROAD-flow-scripts' `setRC.tcl` gives for this kit.

The energy of a cycle is VDD times the charge that `.measure tran q_k integ i(vcell)` finds over
its four steps, with the sign turned because the supply source delivers a negative current. The
post script also integrates the written current with numpy (trapezoids, interpolated at the
window edges) over the same windows. NED, NSD and the mean energy come from the .measure route.
A cycle is an evaluation error when, just before DISCHARGE rises, the correct output is not above
0.9 VDD or the other not below 0.1 VDD, when the other output reached 0.1 VDD during evaluate, or
when the correct output does not cross VDD/2 inside evaluate. The delay is timed from the later
of the EVAL edge and the last input edge to the correct output, both at VDD/2.

## Results

No run shows an evaluation error, so every figure counts.

| pvr_tdpl_and2_1 | tt, extracted | ss, extracted | tt, schematic | ss, schematic |
|---|---:|---:|---:|---:|
| e_mean_fj | 43.971 | 35.836 | 34.520 | 27.792 |
| e_min_fj | 43.781 | 35.678 | 34.410 | 27.687 |
| e_max_fj | 44.152 | 35.926 | 34.751 | 28.038 |
| ned_pct | 0.8393 | 0.6893 | 0.9807 | 1.2527 |
| nsd_pct | 0.2946 | 0.2615 | 0.3898 | 0.5129 |
| route_mismatch_pct | 0.0403 | 0.0361 | 0.0369 | 0.0307 |
| ned_route_diff_pts | 0.0256 | 0.0251 | 0.0010 | 0.0001 |
| eval_errors | 0 | 0 | 0 | 0 |
| delay_ps | 246.3 | 401.6 | 190.3 | 303.8 |

| pvr_tdpl_xor2_1 | tt, extracted | ss, extracted | tt, schematic | ss, schematic |
|---|---:|---:|---:|---:|
| e_mean_fj | 46.779 | 37.973 | 36.584 | 29.375 |
| e_min_fj | 46.423 | 37.727 | 36.579 | 29.371 |
| e_max_fj | 47.150 | 38.236 | 36.585 | 29.376 |
| ned_pct | 1.5418 | 1.3332 | 0.0167 | 0.0165 |
| nsd_pct | 0.6288 | 0.5261 | 0.0072 | 0.0072 |
| route_mismatch_pct | 0.0363 | 0.0325 | 0.0342 | 0.0292 |
| ned_route_diff_pts | 0.0226 | 0.0225 | 0.0167 | 0.0165 |
| eval_errors | 0 | 0 | 0 | 0 |
| delay_ps | 299.6 | 502.8 | 207.7 | 339.0 |

Both gates meet their binding rows at both corners after extraction: NED at most 3 %, NSD at
most 1 %, routes within 0.1 % and NED routes within 0.05 points. Both miss the stretch bound of
0.5 % NED.

In both gates the spread comes from the value that a cycle evaluates, not from the transition.
The value before moves a cycle by 0.012 fJ at most. At tt on the extracted AND gate, the cycles
that evaluate 00 draw 43.78 to 43.79 fJ, 01 gives 43.98 to 43.99 fJ, 10 gives 43.95 to 43.96 fJ
and 11 gives 44.15 fJ. The XOR gate's DPDN gives every value a path through two series devices
of the same size, and its schematic spreads by 0.017 %. Its layout does not keep that balance.
The cycles that raise Y (01 and 10) draw 46.97 to 47.15 fJ at tt, and those that raise Y_N (00
and 11) 46.42 to 46.56 fJ, so the Y side of the extracted XOR gate carries about 0.5 fJ more per
cycle.

The two energy routes differ mostly because ngspice's `integ` uses Simpson's rules wherever
neighbouring time steps are equally long, and trapezoids elsewhere. The numpy route is already
settled at 2 ps, as `runs/convergence-energy-and2.md` shows.

## Capacitor bench

`benches/energy_cap.sp` charges a 10 fF capacitor from its supply in evaluate and empties it in
release, through conductances of 1/5 kOhm that ramp with their controls. It has the same 16
cycles, measures, windows and post script as the cell benches. signoff does not run it, because
a bench deck in a cells configuration must instantiate one of the library's cells (`bench
energy_cap instantiates none of the cells pvr_tdpl_and2_1`). The unit test
`test_capacitor_bench` in `tests/test_energy.py` runs the same deck through ngspice with the
same code instead, and the runs below were made the same way.

| corner | C VDD^2 (fJ) | e_mean_fj | error_pct | route_mismatch_pct |
|---|---:|---:|---:|---:|
| mos_tt, 1.20 V | 14.400 | 14.40072 | 0.0050 | 0.0053 |
| mos_ss, 1.08 V | 11.664 | 11.66454 | 0.0046 | 0.0049 |

## Runs

Every `signoff sim` run used a scratch copy of `signoff/central.toml` with the energy `[[bench]]`
and `[[spec]]` entries added, one job (`-j 1`) and its own output folder. The times are those of
the whole command, so the extracted runs include Magic's extraction of the cell. ngspice alone
took 17 to 20 s of CPU in each 2 ps run of the AND gate, and the post script about 1.6 s.

| figures | command | wall (s) | CPU (s) |
|---|---|---:|---:|
| AND tt, extracted | `signoff sim signoff/central.toml energy_and2 --corner tt -j 1` | 23.5 | 23.8 |
| AND ss, extracted | `signoff sim signoff/central.toml energy_and2 --corner ss -j 1` | 24.1 | 24.4 |
| AND tt, schematic | `signoff sim signoff/central.toml energy_and2 --corner tt --schematic -j 1` | 18.1 | 18.3 |
| AND ss, schematic | `signoff sim signoff/central.toml energy_and2 --corner ss --schematic -j 1` | 21.8 | 21.9 |
| XOR tt, extracted | `signoff sim signoff/central.toml energy_xor2 --corner tt -j 1` | 23.5 | 23.7 |
| XOR ss, extracted | `signoff sim signoff/central.toml energy_xor2 --corner ss -j 1` | 25.5 | 25.7 |
| XOR tt, schematic | `signoff sim signoff/central.toml energy_xor2 --corner tt --schematic -j 1` | 21.9 | 22.1 |
| XOR ss, schematic | `signoff sim signoff/central.toml energy_xor2 --corner ss --schematic -j 1` | 18.7 | 18.9 |
| capacitor tt | `python -m pivotrail.energy run --corner mos_tt --run-dir DIR` | 0.9 | 1.7 |
| capacitor ss | `python -m pivotrail.energy run --corner mos_ss --run-dir DIR` | 1.1 | 2.0 |

One gate's bench at tt and ss after extraction therefore costs about 0.8 core-minutes in
`signoff run`, and each further two-input gate will cost about the same.
