Written from the output of the `signoff sim`, `ngspice` and `python -m pivotrail.energy` commands listed under Runs.

# Energy per cycle of the central cells

We ran the energy benches of pvr_tdpl_and2_1 (`benches/energy_and2.sp`) and pvr_tdpl_xor2_1
(`benches/energy_xor2.sp`) on their extracted netlists at tt (1.20 V, 25 °C) and ss (1.08 V,
125 °C) with ngspice-45. Each bench now holds three copies of its gate, one with equal output
loads and two with one rail loaded much more than the other, as routed wiring can leave them.
Both decks were written by `pivotrail energy-deck CELL --out benches/energy_<gate>.sp`, and every
figure below was printed by the bench's post script, `python -m pivotrail.energy post`, unless the
text says that we derived it. We did not run the schematics with the three-copy bench.

## Bench

One run drives a warm-up cycle and then 16 measured cycles. The values of AB follow a de Bruijn
sequence (00, then 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11 00), so every ordered pair of
values occurs exactly once as a measured cycle. A cycle is the four protocol steps of 1 ns each
(charge, evaluate, discharge, release), edges take 50 ps and the maximum time step is 2 ps.

The three copies share the ideal PWL sources of the inputs and controls, whose energy is not
counted. The VDD pin of each copy has a source of its own, so each copy's energy is counted
apart. The copies differ only in their loads:

| copy | load on Y | load on Y_N |
|---|---:|---:|
| equal | 2.6 fF | 2.6 fF |
| y_heavy | 12.6 fF | 2.6 fF |
| y_n_heavy | 2.6 fF | 12.6 fF |

A light output carries one TDPL input pin and a short wire. The heaviest input pin of the
extracted AND gate is B_N. It draws 2.10 fC from its source as it rises in evaluate at tt, which
is 1.75 fF at 1.2 V. We added 5 um of signal wire at 0.173 fF/um (0.87 fF), the wire value that
OpenROAD-flow-scripts' `setRC.tcl` gives for this kit. A heavy output carries 10 fF more, which is
about 58 um more of the same wire.

The energy of a cycle is VDD times the charge that `.measure tran q_<copy>_<k> integ i(v<copy>)`
finds over its four steps, with the sign turned because a supply source delivers a negative
current. The post script also integrates each written supply current with numpy (trapezoids,
interpolated at the window edges) over the same windows. The equal copy gives the figures that
the single-copy bench gave, under the same names: e_mean_fj, e_min_fj, e_max_fj, ned_pct, nsd_pct
and delay_ps. The new figure `ned_unequal_pct` is 100 (max E - min E) of the worse unequal copy,
divided by the mean E of the equal copy, and `spread_<copy>_pct` is the same quantity for each
unequal copy on its own. The route checks and the evaluation check take the worst of the three
copies. For an unequal copy, `ned_route_diff_pts` compares its spread figure by the two routes.

A cycle of a copy is an evaluation error when, just before DISCHARGE rises, its correct output is
not above 0.9 VDD or its other output not below 0.1 VDD, when the other output reached 0.1 VDD
during evaluate, or when the correct output does not cross VDD/2 inside evaluate. The delay is
timed from the later of the EVAL edge and the last input edge to the correct output, both at
VDD/2.

## Results

No copy shows an evaluation error in any run, so every figure counts.

### Each copy

The tt columns come from the runs `h2-and2-tt` and `h2-xor2-tt`, the ss columns from `h2-and2-ss`
and `h2-xor2-ss`. The row max - min is derived by us from the printed e_min and e_max. The equal
copy has no spread row of its own, because its judged figure is ned_pct.

| pvr_tdpl_and2_1 | tt, equal | tt, y_heavy | tt, y_n_heavy | ss, equal | ss, y_heavy | ss, y_n_heavy |
|---|---:|---:|---:|---:|---:|---:|
| e_mean (fJ) | 44.025 | 58.753 | 58.602 | 35.670 | 47.593 | 47.450 |
| e_min (fJ) | 43.537 | 58.207 | 58.161 | 35.250 | 47.135 | 47.065 |
| e_max (fJ) | 44.458 | 59.204 | 59.023 | 36.057 | 47.992 | 47.829 |
| max - min (fJ) | 0.921 | 0.997 | 0.863 | 0.806 | 0.856 | 0.764 |
| spread (% of equal mean) | | 2.2653 | 1.9598 | | 2.4007 | 2.1427 |
| delay (ps) | 257.7 | 315.0 | 330.9 | 425.3 | 513.6 | 541.9 |

| pvr_tdpl_xor2_1 | tt, equal | tt, y_heavy | tt, y_n_heavy | ss, equal | ss, y_heavy | ss, y_n_heavy |
|---|---:|---:|---:|---:|---:|---:|
| e_mean (fJ) | 46.212 | 60.837 | 60.721 | 37.523 | 49.375 | 49.271 |
| e_min (fJ) | 46.012 | 60.700 | 60.507 | 37.377 | 49.275 | 49.120 |
| e_max (fJ) | 46.437 | 60.994 | 60.926 | 37.702 | 49.504 | 49.427 |
| max - min (fJ) | 0.425 | 0.293 | 0.419 | 0.325 | 0.229 | 0.307 |
| spread (% of equal mean) | | 0.6344 | 0.9070 | | 0.6110 | 0.8171 |
| delay (ps) | 288.2 | 367.5 | 327.1 | 483.7 | 611.2 | 536.9 |

### Judged figures

| figure | bound | AND, tt | AND, ss | XOR, tt | XOR, ss |
|---|---|---:|---:|---:|---:|
| ned_unequal_pct | at most 3 % | 2.2653 | 2.4007 | 0.9070 | 0.8171 |
| ned_pct | at most 3 % | 2.0708 | 2.2357 | 0.9151 | 0.8631 |
| nsd_pct | at most 1 % | 0.7593 | 0.8118 | 0.3221 | 0.3036 |
| route_mismatch_pct | at most 0.1 % | 0.0362 | 0.0332 | 0.0369 | 0.0335 |
| ned_route_diff_pts | at most 0.05 points | 0.0003 | 0.0001 | 0.0233 | 0.0234 |
| eval_errors | 0 | 0 | 0 | 0 | 0 |
| delay_ps | none | 257.7 | 425.3 | 288.2 | 483.7 |
| e_mean_fj | none | 44.025 | 35.670 | 46.212 | 37.523 |

Both gates meet the new rows and2_spread_unequal and xor2_spread_unequal at both corners, and
every earlier binding row as well. Both still miss the stretch bound of 0.5 % NED. The AND gate
has the least room under the new row, 0.60 points at ss, and most of its spread is already
there with equal loads.

A heavy rail hardly changes the spread, because both rails of a TDPL gate rise once in every
cycle, the correct one in evaluate and the other in discharge. The extra 10 fF therefore costs
about the same in every cycle. The heavy copies' means lie 14.5 to 14.7 fJ above the equal copy's
at tt, where 10 fF at 1.2 V stores 14.4 fJ, and 11.7 to 11.9 fJ above it at ss (11.7 fJ at
1.08 V). What moves is the small part of the charge that depends on whether the heavy rail rises
in evaluate or in discharge. ned_unequal_pct is larger than a heavy copy's own NED, since it
divides by the lighter equal copy's mean.

The spread comes from the value that a cycle evaluates, not from the transition, in every copy.
The value before moves a cycle by 0.012 fJ at most. The table gives the cycle energies at tt by
the evaluated value, which we summed from the `q_<copy>_<k>` measures in the logs of `h2-and2-tt`
and `h2-xor2-tt`.

| value AB | AND equal | AND y_heavy | AND y_n_heavy | XOR equal | XOR y_heavy | XOR y_n_heavy |
|---|---|---|---|---|---|---|
| 00 | 43.94 to 43.95 | 58.69 to 58.70 | 58.52 to 58.53 | 46.01 to 46.02 | 60.70 to 60.71 | 60.51 to 60.52 |
| 01 | 44.16 to 44.17 | 58.90 to 58.91 | 58.70 to 58.71 | 46.21 to 46.23 | 60.78 to 60.79 | 60.77 to 60.78 |
| 10 | 44.45 to 44.46 | 59.19 to 59.20 | 59.01 to 59.02 | 46.43 to 46.44 | 60.98 to 60.99 | 60.92 to 60.93 |
| 11 | 43.54 | 58.21 | 58.16 | 46.17 | 60.86 | 60.67 |

The equal copy gives nearly the figures of the single-copy bench. We ran the single-copy decks as
committed before this change (runs `h2-before-<gate>-<corner>`, same commands), and NED moved by
0.0003 points at most and the mean energy by 0.0004 fJ at most. ngspice now chooses its time
points for all three copies together, which explains the small shifts.

The heavy copies evaluate last. In `h2-xor2-ss` the correct output of the Y-heavy copy reaches
0.9 VDD 809 ps after its evaluate step starts, where the equal copy's takes 589 ps. We read these
times from the waveforms that the run wrote, and they bound how far the steps can be shortened
(see Cost).

The two energy routes differ mostly because ngspice's `integ` uses Simpson's rules wherever
neighbouring time steps are equally long, and trapezoids elsewhere. Halving the maximum step moves
NED and ned_unequal_pct by 0.013 points at most, as `runs/convergence-energy-and2.md` and
`runs/convergence-energy-xor2.md` show.

## Capacitor bench

`benches/energy_cap.sp` charges a 10 fF capacitor from its supply in evaluate and empties it in
release, through conductances of 1/5 kOhm that ramp with their controls. It has the same 16
cycles, windows and post script as the cell benches, with one supply and one set of measures, and
the three-copy change left its deck as it was. signoff does not run it, because a bench deck in a
cells configuration must instantiate one of the library's cells (`bench energy_cap instantiates
none of the cells pvr_tdpl_and2_1`). The unit test `test_capacitor_bench` in
`tests/test_energy.py` runs the same deck through ngspice with the same code instead, and the runs
below were made the same way.

| corner | C VDD^2 (fJ) | e_mean_fj | error_pct | route_mismatch_pct |
|---|---:|---:|---:|---:|
| mos_tt, 1.20 V | 14.400 | 14.40072 | 0.0050 | 0.0053 |
| mos_ss, 1.08 V | 11.664 | 11.66454 | 0.0046 | 0.0049 |

## Cost

The machine was shared with other simulations during every run, so CPU times varied by up to half
between repeats. We therefore timed the single-copy and three-copy decks side by side. The
table gives user plus system CPU of one bench run, one gate at one corner.

| what | single copy | three copies |
|---|---:|---:|
| ngspice, AND at tt, alone | 12.6 s | 30.1 s |
| ngspice, XOR at ss, alone | 9.9 s | 30.7 s |
| ngspice, AND at tt, 4 decks at once | 11.0 s | 36.7 s |
| ngspice, AND at ss, 4 decks at once | 13.0 s | 35.9 s |
| ngspice, XOR at tt, 4 decks at once | 12.8 s | 37.0 s |
| ngspice, XOR at ss, 4 decks at once | 12.6 s | 42.6 s |
| post script | 1.3 to 1.7 s | 0.8 to 1.0 s |
| whole `signoff sim` command, with Magic's extraction, 4 at once | 13.6 to 14.8 s | 26.9 to 40.7 s |

The three copies cost 2.4 to 3.4 times as much ngspice CPU. ngspice's own accounting (`rusage
all` added to the AND deck at tt) shows why: of 24.9 s of transient analysis, 22.5 s went to
loading the device models, over 34410 time points and 78427 iterations, while factoring and
solving the matrix took 1.0 s. The cost follows the number of transistors and the number of time
points, and the 2 ps maximum step fixes the latter at about 34000.

We tried these cuts:

| change | result | taken |
|---|---|---|
| one BLAS thread in the post script | about 0.7 s of CPU less per run, figures unchanged | yes |
| protocol steps of 0.9 ns | 10 % fewer time points; at ss NED moved by 0.064 (AND) and 0.050 points (XOR) and ned_unequal_pct by 0.083 and 0.050 points against 1 ns | no |
| protocol steps of 0.8 ns | 4 evaluation errors in the XOR at ss | no |
| maximum step 3 ps | XOR at ss: 22 % less ngspice CPU (31.9 against 40.9 s side by side); halving it moved NED by 0.018 and ned_unequal_pct by 0.017 points, and ned_route_diff_pts rose to 0.037 | no |
| maximum step 4 ps | ngspice stopped at 32 ns with "timestep too small" | no |
| KLU in place of Sparse 1.3 | 31.6 against 30.8 s (AND, tt) and 32.9 against 34.1 s (XOR, ss), figures unchanged | no |
| `.options bypass=1` | figures unchanged, 39.8 against 40.9 s (XOR, ss), within the spread of repeats | no |

numpy's OpenBLAS started threads that burned CPU while the post script read its files, so
`energy.py` now asks for one thread before it imports numpy. Shorter steps fail in two ways. At
0.9 ns the slowest evaluation still fits, with about 90 ps to spare, but the figures move by far
more than our 0.02-point tolerance. The spread depends on the step length itself, so a shorter
step measures another quantity rather than the same one faster. At 0.8 ns the Y-heavy XOR copy
no longer reaches 0.9 VDD in time. A 3 ps maximum step would save about a fifth, but it passed
the halving test by only 0.002 points on the one gate and corner that we tried, it leaves 0.013
points under the binding ned_routes row, and at 4 ps ngspice already gives up. We kept 2 ps.

The AND bench runs more than twice in a full `signoff run`. In our first run of `signoff run
signoff/central.toml --only faults -j 4` it ran at tt and ss in a clean copy of the project and
again under each of the two faults that point at and2_spread, and the XOR bench ran in the clean
copy. In the second, signoff caught no_discharge_y with the logic check instead, and the AND bench
ran four times. If a full run does the same next to the spec check, the AND bench runs 6 to 8
times and the XOR bench 4 times, about 3.3 to 4.4 and 2.2 core-minutes at 33 s a run, against
about 1.4 to 1.8 and 0.9 core-minutes with a single copy. With the gate's 3.0 core-minutes of
characterisation (`runs/char-central.md`), the AND gate would reach 6.3 to 7.4 core-minutes
before its logic and arc re-simulation is counted, at or over the plan's 7.

## Runs

Every `signoff sim` run had one job (`-j 1`) and its own output folder under `build/signoff/`,
and four of them ran at once. The single-copy runs used the decks and `energy.py` as committed
before this change. The ngspice-only runs repeated a run's own `run.sp` in a scratch folder.

| figures | command | wall (s) | CPU (s) |
|---|---|---:|---:|
| AND tt | `signoff sim signoff/central.toml energy_and2 --corner tt -j 1 --out build/signoff/h2-and2-tt` | 37.0 | 37.0 |
| AND ss | `signoff sim signoff/central.toml energy_and2 --corner ss -j 1 --out build/signoff/h2-and2-ss` | 36.1 | 36.1 |
| XOR tt | `signoff sim signoff/central.toml energy_xor2 --corner tt -j 1 --out build/signoff/h2-xor2-tt` | 38.7 | 38.7 |
| XOR ss | `signoff sim signoff/central.toml energy_xor2 --corner ss -j 1 --out build/signoff/h2-xor2-ss` | 40.8 | 40.7 |
| AND tt, single copy | `signoff sim signoff/central.toml energy_and2 --corner tt -j 1 --out build/signoff/h2-before-and2-tt` | 14.9 | 13.6 |
| AND ss, single copy | `signoff sim signoff/central.toml energy_and2 --corner ss -j 1 --out build/signoff/h2-before-and2-ss` | 15.7 | 14.4 |
| XOR tt, single copy | `signoff sim signoff/central.toml energy_xor2 --corner tt -j 1 --out build/signoff/h2-before-xor2-tt` | 16.3 | 14.8 |
| XOR ss, single copy | `signoff sim signoff/central.toml energy_xor2 --corner ss -j 1 --out build/signoff/h2-before-xor2-ss` | 15.1 | 13.8 |
| capacitor tt | `python -m pivotrail.energy run --corner mos_tt --run-dir build/h2/cap-mos_tt` | 1.0 | 1.0 |
| capacitor ss | `python -m pivotrail.energy run --corner mos_ss --run-dir build/h2/cap-mos_ss` | 1.0 | 1.0 |
| faults, first | `signoff run signoff/central.toml --only faults -j 4 --out build/signoff/h2-faults` | 279.9 | 505.0 |
| faults, second, with the final patch | the same | 261.1 | 461.6 |

An earlier repeat of the four three-copy runs, made before the post script asked for one BLAS
thread, printed the same figures and took 26.9 to 30.4 s of CPU each. The step trials ran the
decks that `pivotrail energy-deck CELL --step 0.9` and `--step 0.8` write, through a scratch
configuration that names them as the benches, with `signoff sim ... --corner ss`
(`build/signoff/h2-step0.9-<gate>-ss` and `h2-step0.8-<gate>-ss`). The maximum-step, KLU and
bypass trials ran `ngspice -b run.sp` on copies of the run folders of `h2-xor2-ss` and
`h2-and2-tt` with the one line changed, followed by the post script, each side by side with the
unchanged deck.
