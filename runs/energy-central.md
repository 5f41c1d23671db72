Written from the output of the `signoff sim` and `python -m pivotrail.energy run` commands listed under Runs.

# Energy per cycle of the central cells

We ran the energy benches of pvr_tdpl_and2_1 (`benches/energy_and2.sp`) and pvr_tdpl_xor2_1
(`benches/energy_xor2.sp`) on their extracted netlists and on their schematics, at tt (1.20 V,
25 °C) and ss (1.08 V, 125 °C), with ngspice-45. Both decks were written by `pivotrail
energy-deck CELL --out benches/energy_<gate>.sp`, and every figure below was printed by the
bench's post script, `python -m pivotrail.energy post`. The extracted figures come from the
committed 12-site layouts of both gates, whose pins keep the Metal2 space around two access
points each. The schematic figures do not depend on the layout.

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
| e_mean_fj | 44.026 | 35.670 | 34.520 | 27.792 |
| e_min_fj | 43.538 | 35.250 | 34.410 | 27.687 |
| e_max_fj | 44.458 | 36.057 | 34.751 | 28.038 |
| ned_pct | 2.0708 | 2.2357 | 0.9807 | 1.2527 |
| nsd_pct | 0.7593 | 0.8118 | 0.3898 | 0.5129 |
| route_mismatch_pct | 0.0362 | 0.0332 | 0.0369 | 0.0307 |
| ned_route_diff_pts | 0.0003 | 0.0001 | 0.0010 | 0.0001 |
| eval_errors | 0 | 0 | 0 | 0 |
| delay_ps | 257.7 | 425.3 | 190.3 | 303.8 |

| pvr_tdpl_xor2_1 | tt, extracted | ss, extracted | tt, schematic | ss, schematic |
|---|---:|---:|---:|---:|
| e_mean_fj | 46.212 | 37.523 | 36.584 | 29.375 |
| e_min_fj | 46.012 | 37.377 | 36.579 | 29.371 |
| e_max_fj | 46.437 | 37.703 | 36.585 | 29.376 |
| ned_pct | 0.9148 | 0.8628 | 0.0167 | 0.0165 |
| nsd_pct | 0.3220 | 0.3035 | 0.0072 | 0.0072 |
| route_mismatch_pct | 0.0369 | 0.0335 | 0.0342 | 0.0292 |
| ned_route_diff_pts | 0.0232 | 0.0233 | 0.0167 | 0.0165 |
| eval_errors | 0 | 0 | 0 | 0 |
| delay_ps | 288.2 | 483.7 | 207.7 | 339.0 |

Both gates meet their binding rows at both corners after extraction: NED at most 3 %, NSD at
most 1 %, routes within 0.1 % and NED routes within 0.05 points. Both miss the stretch bound of
0.5 % NED. The AND gate's extracted spread grew from 0.84 % to 2.07 % at tt when its layout was
redrawn at 12 sites, with pins that a block router can reach (see the design review, R11); the
sizing loop is where that spread is meant to come down.

In both gates the spread comes from the value that a cycle evaluates, not from the transition.
The value before moves a cycle by 0.02 fJ at most. At tt on the extracted AND gate, the cycles
that evaluate 00 draw 43.94 to 43.95 fJ, 01 gives 44.16 to 44.17 fJ, 10 gives 44.45 to 44.46 fJ
and 11 gives 43.54 fJ. The XOR gate's DPDN gives every value a path through two series devices
of the same size, and its schematic spreads by 0.017 %. Its layout does not keep that balance:
at tt the cycles draw 46.01 to 46.02 fJ for 00, 46.21 to 46.23 fJ for 01, 46.43 to 46.44 fJ for
10 and 46.17 fJ for 11. These per-value figures were summed from the `q_k` measures of the
`signoff sim build/conv/conv.toml energy_and2 --corner tt` and `energy_xor2` runs over the
sequence above.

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

The schematic runs used a scratch copy of `signoff/central.toml` with the energy `[[bench]]`
and `[[spec]]` entries, and the extracted runs the scratch configuration `build/conv/conv.toml`
that lists the two cells and the bench decks. Every run had one job (`-j 1`) and its own output
folder. The times are those of
the whole command, so the extracted runs include Magic's extraction of the cell. ngspice alone
took 17 to 20 s of CPU in each 2 ps run of the AND gate, and the post script about 1.6 s.

| figures | command | wall (s) | CPU (s) |
|---|---|---:|---:|
| AND tt, extracted | `signoff sim build/conv/conv.toml energy_and2 --corner tt -j 1` | 26.0 | 26.0 |
| AND ss, extracted | `signoff sim build/conv/conv.toml energy_and2 --corner ss -j 1` | 20.6 | 20.7 |
| AND tt, schematic | `signoff sim signoff/central.toml energy_and2 --corner tt --schematic -j 1` | 18.1 | 18.3 |
| AND ss, schematic | `signoff sim signoff/central.toml energy_and2 --corner ss --schematic -j 1` | 21.8 | 21.9 |
| XOR tt, extracted | `signoff sim build/conv/conv.toml energy_xor2 --corner tt -j 1` | 26.8 | 26.8 |
| XOR ss, extracted | `signoff sim build/conv/conv.toml energy_xor2 --corner ss -j 1` | 23.9 | 23.9 |
| XOR tt, schematic | `signoff sim signoff/central.toml energy_xor2 --corner tt --schematic -j 1` | 21.9 | 22.1 |
| XOR ss, schematic | `signoff sim signoff/central.toml energy_xor2 --corner ss --schematic -j 1` | 18.7 | 18.9 |
| capacitor tt | `python -m pivotrail.energy run --corner mos_tt --run-dir DIR` | 0.9 | 1.7 |
| capacitor ss | `python -m pivotrail.energy run --corner mos_ss --run-dir DIR` | 1.1 | 2.0 |

One gate's bench at tt and ss after extraction therefore costs about 0.8 core-minutes in
`signoff run`, and each further two-input gate will cost about the same.
