Written from the post output (`python -m pivotrail.energy post`) of the two sign-off runs and the four schematic runs listed below, and from the netlists that the sign-off run extracted.

# Energy per cycle of the TDPL and SABL gates

This report puts the three TDPL gates beside the three SABL gates that the paper's method
compares them with: the inverter, the AND/NAND and the XOR/XNOR gate. The TDPL AND and XOR gates
are signed off in `signoff/central.toml`, the TDPL inverter and the SABL gates in
`signoff/core.toml`. Every figure below comes from the energy benches of those two runs, on the
netlists that the sign-off tool extracted from our layouts, at tt (1.20 V, 25 °C) and ss
(1.08 V, 125 °C).

## Benches

Every bench deck was written by `pivotrail energy-deck CELL --out benches/energy_<name>.sp`. It
holds three copies of the gate that see the same inputs: one with 2.6 fF on both outputs
(equal), one with 12.6 fF on Y (y_heavy) and one with 12.6 fF on Y_N (y_n_heavy). Each copy
has a supply source of its own, whose charge per cycle gives that copy's energy. The inputs
follow a de Bruijn sequence after a warm-up cycle, so each ordered pair of input values is one
measured cycle (4 for an inverter, 16 for a two-input gate). The maximum time step is 2 ps and
edges take 50 ps.

A TDPL cycle is the four protocol steps of 1 ns (charge, evaluate, discharge, release). A SABL
cycle is two steps of 1 ns, precharge with CLK low and evaluate with CLK high. The valid input
rails rise with EVAL or CLK and return to the spacer in the next charge or precharge step, so
both styles see the same inputs. The evaluation check is the same for both: at the end of
evaluate the correct output is above 0.9 VDD, and the other stays below 0.1 VDD all through
evaluate. No cycle of any copy failed it (eval_errors is 0 everywhere).

## Results

`ned_pct` and `nsd_pct` are the spread of the equal copy. `ned_unequal_pct` is the spread of the
worse unequal copy over the mean energy of the equal copy, and the two `spread_*` lines give each
unequal copy. Delays run from the last of EVAL (or CLK) and the inputs to the correct output.
Energies are in fJ, spreads in per cent, delays in ps.

### INV

| figure | TDPL tt | SABL tt | TDPL ss | SABL ss |
|---|---:|---:|---:|---:|
| e_mean_fj | 40.53 | 21.11 | 33.02 | 17.03 |
| e_min_fj | 40.46 | 21.03 | 32.98 | 16.95 |
| e_max_fj | 40.59 | 21.21 | 33.06 | 17.12 |
| ned_pct | 0.330 | 0.863 | 0.239 | 0.952 |
| nsd_pct | 0.164 | 0.329 | 0.117 | 0.356 |
| ned_unequal_pct | 0.430 | 69.56 | 0.314 | 69.84 |
| spread_y_heavy_pct | 0.206 | 68.77 | 0.145 | 68.96 |
| spread_y_n_heavy_pct | 0.430 | 69.56 | 0.314 | 69.84 |
| e_mean_y_heavy_fj | 55.28 | 28.46 | 44.97 | 22.98 |
| e_mean_y_n_heavy_fj | 55.15 | 28.36 | 44.87 | 22.89 |
| delay_ps | 196.45 | 189.27 | 321.32 | 307.16 |
| delay_y_heavy_ps | 263.67 | 255.02 | 427.92 | 411.09 |
| delay_y_n_heavy_ps | 259.90 | 248.24 | 423.12 | 399.90 |
| route_mismatch_pct | 0.0366 | 0.0479 | 0.0327 | 0.0431 |
| ned_route_diff_pts | 0.0216 | 0.0274 | 0.0216 | 0.0249 |
| eval_errors | 0 | 0 | 0 | 0 |

### AND

| figure | TDPL tt | SABL tt | TDPL ss | SABL ss |
|---|---:|---:|---:|---:|
| e_mean_fj | 44.03 | 24.04 | 35.67 | 19.38 |
| e_min_fj | 43.54 | 21.89 | 35.25 | 17.62 |
| e_max_fj | 44.46 | 25.22 | 36.06 | 20.40 |
| ned_pct | 2.071 | 13.18 | 2.236 | 13.63 |
| nsd_pct | 0.759 | 3.956 | 0.812 | 4.106 |
| ned_unequal_pct | 2.265 | 74.55 | 2.401 | 75.30 |
| spread_y_heavy_pct | 2.265 | 57.41 | 2.401 | 57.79 |
| spread_y_n_heavy_pct | 1.960 | 74.55 | 2.143 | 75.30 |
| e_mean_y_heavy_fj | 58.75 | 27.72 | 47.59 | 22.36 |
| e_mean_y_n_heavy_fj | 58.60 | 35.00 | 47.45 | 28.24 |
| delay_ps | 257.68 | 262.66 | 425.31 | 430.09 |
| delay_y_heavy_ps | 315.02 | 293.18 | 513.59 | 472.66 |
| delay_y_n_heavy_ps | 330.94 | 335.01 | 541.93 | 544.94 |
| route_mismatch_pct | 0.0362 | 0.0504 | 0.0332 | 0.0456 |
| ned_route_diff_pts | 0.0003 | 0.0278 | 0.0001 | 0.0271 |
| eval_errors | 0 | 0 | 0 | 0 |

### XOR

| figure | TDPL tt | SABL tt | TDPL ss | SABL ss |
|---|---:|---:|---:|---:|
| e_mean_fj | 46.21 | 23.56 | 37.52 | 18.96 |
| e_min_fj | 46.01 | 22.47 | 37.38 | 18.07 |
| e_max_fj | 46.44 | 24.51 | 37.70 | 19.80 |
| ned_pct | 0.915 | 8.311 | 0.863 | 8.711 |
| nsd_pct | 0.322 | 2.568 | 0.304 | 2.682 |
| ned_unequal_pct | 0.907 | 70.29 | 0.817 | 70.57 |
| spread_y_heavy_pct | 0.634 | 61.63 | 0.611 | 61.85 |
| spread_y_n_heavy_pct | 0.907 | 70.29 | 0.817 | 70.57 |
| e_mean_y_heavy_fj | 60.84 | 30.86 | 49.37 | 24.86 |
| e_mean_y_n_heavy_fj | 60.72 | 30.85 | 49.27 | 24.84 |
| delay_ps | 288.20 | 292.30 | 483.74 | 495.35 |
| delay_y_heavy_ps | 367.46 | 305.21 | 611.20 | 496.54 |
| delay_y_n_heavy_ps | 327.05 | 366.08 | 536.87 | 613.31 |
| route_mismatch_pct | 0.0369 | 0.0499 | 0.0335 | 0.0473 |
| ned_route_diff_pts | 0.0233 | 0.0205 | 0.0234 | 0.0217 |
| eval_errors | 0 | 0 | 0 | 0 |

## TDPL spread beside SABL spread

| gate | corner | TDPL ned_pct | SABL ned_pct | TDPL / SABL | TDPL ned_unequal_pct | SABL ned_unequal_pct | TDPL / SABL |
|---|---|---:|---:|---:|---:|---:|---:|
| INV | tt | 0.330 | 0.863 | 0.382 | 0.430 | 69.56 | 0.006 |
| INV | ss | 0.239 | 0.952 | 0.251 | 0.314 | 69.84 | 0.005 |
| AND | tt | 2.071 | 13.18 | 0.157 | 2.265 | 74.55 | 0.030 |
| AND | ss | 2.236 | 13.63 | 0.164 | 2.401 | 75.30 | 0.032 |
| XOR | tt | 0.915 | 8.311 | 0.110 | 0.907 | 70.29 | 0.013 |
| XOR | ss | 0.863 | 8.711 | 0.099 | 0.817 | 70.57 | 0.012 |

With unequal loads every TDPL gate spreads 30 to 160 times less than its SABL counterpart. A TDPL
gate charges both outputs in every cycle, so 10 fF more on one rail adds the same energy to
each cycle. A SABL gate charges only the output that fires, so the heavy rail adds about
10 fF × VDD² (14.4 fJ at tt) to the cycles in which it fires and nothing to the others.

With equal loads the TDPL gates spread 2.6 to 10 times less than the SABL ones. The TDPL
inverter got there only in its second layout. The first one, signed off in the two-core run of
0ae01b1, spread 1.34 % at tt and 1.47 % at ss, 1.5 times the SABL inverter, although its
schematic spreads 0.02 %. Its extracted netlist coupled EVAL to dyn_n with 0.25 fF against
0.06 fF to dyn, and A to dyn_n with 0.13 fF against 0.03 fF from A_N to dyn. To find which of
these mattered we edited copies of that netlist and ran the bench on each at tt
(`python -m pivotrail.energy run build/h6/<copy>.spice pvr_tdpl_inv_1 --run-dir
build/h6/run-<copy> --corner mos_tt`):

| netlist of the first layout | ned_pct | ned_unequal_pct |
|---|---:|---:|
| as extracted | 1.342 | 1.467 |
| EVAL to dyn_n set to EVAL to dyn (0.055 fF) | 0.030 | 0.178 |
| A to dyn_n set to A_N to dyn (0.028 fF) | 1.137 | 1.262 |
| both | 0.165 | 0.312 |

The EVAL coupling alone accounted for nearly all of the spread. The committed layout therefore
centres the footer and the EVAL pin on the precharge pair (footer one column to the right, EVAL
pin over columns 8 to 12, DISCHARGE pin moved up one track to make room). Its NED is 0.33 % at
tt and 0.24 % at ss, under the stretch bound of 0.5 %, and it draws 6 % less energy per cycle.
Three other redraws did not route or left the EVAL pin with one access point.

The SABL gates were drawn with the same placement as the TDPL gates and without balancing their
rails, and their spread after extraction is mostly that imbalance. A SABL cycle recharges the
dynamic node that fired in the cycle before and charges the output that fires now, so a gate
whose two sides differ in capacitance shows it directly. From the extracted netlist of
pvr_sabl_and2_1 (sum of every capacitor on the net), dyn_n and Y_N carry 4.16 and 1.54 fF and
dyn and Y 3.02 and 1.30 fF. By hand, a cycle in which Y_N fires should then cost
(4.16 + 1.54 − 3.02 − 1.30) fF × (1.2 V)² = 1.99 fJ more than one in which Y fires. At tt the
bench's 12 cycles that fire Y_N average 24.44 fJ and its 4 cycles that fire Y 22.59 fJ, which is
1.85 fJ apart, within 8 % of the hand figure. A SABL layout with balanced rails would spread less,
so these SABL figures are not the best that SABL can do on this process, and the comparison must
say so.

## Schematic runs

Before layout we ran the same four benches once on the hand-written schematics at tt, with
`python -m pivotrail.energy run cells/<cell>/<cell>.spice <cell> --run-dir build/h3/<cell>-tt
--corner mos_tt`. They show how much of each spread the layout adds.

| gate | e_mean_fj | ned_pct | ned_unequal_pct | eval_errors |
|---|---:|---:|---:|---:|
| pvr_tdpl_inv_1 | 32.57 | 0.018 | 0.065 | 0 |
| pvr_sabl_inv_1 | 16.98 | 0.033 | 86.87 | 0 |
| pvr_sabl_and2_1 | 17.92 | 2.517 | 84.80 | 0 |
| pvr_sabl_xor2_1 | 19.02 | 0.221 | 77.50 | 0 |

## Runs

The TDPL AND and XOR figures and the SABL figures come from the sign-off stages of
`taskset -c 0,1 bash .ci/run` on a clean clone of commit 0ae01b1, with an empty HOME (the
two-core record in `runs/ci-cost.md`). The TDPL inverter's figures come from
`signoff run signoff/core.toml` on commit dbd8eac, which redrew the inverter and nothing else;
its SABL figures are the same as those of 0ae01b1 to the last printed digit. Every figure of the
Results section and of the comparison is from the post output of these runs, in `build/signoff/<config>/spec/<bench>/<corner>/post.log`. The
capacitor sums are from the netlists that the core run extracted and simulated,
`build/signoff/core/netlists/pvr_sabl_and2_1.spice` and `pvr_tdpl_inv_1.spice` of the same tree,
and the per-cycle energies of the SABL AND gate from the `q_equal_*` charges in its tt
`run.log`.

| run | commit | command | gates |
|---|---|---|---|
| signoff-central | 0ae01b1 | `signoff run signoff/central.toml` | TDPL AND, TDPL XOR |
| signoff-core | 0ae01b1 | `signoff run signoff/core.toml` | SABL INV, SABL AND, SABL XOR, and the first TDPL INV |
| core | dbd8eac | `signoff run signoff/core.toml` | TDPL INV |

The convergence of each new bench when the step is halved is in
`runs/convergence-energy-inv.md` and the three `runs/convergence-energy-sabl-*.md` records.
