Written from the output of the commands listed under Runs.

# Timing views of the central cells

We characterised pvr_tdpl_and2_1 and pvr_tdpl_xor2_1 with `pivotrail characterise --workers 4`,
which wrote `build/lib/pivotrail_tt_1p20V_25C.lib` and `build/lib/pivotrail_ss_1p08V_125C.lib`,
and then ran `pivotrail specify`, which wrote the Verilog views in `build/verilog/`. The committed
copies in `views/lib/` and `views/verilog/` are these files. Both cells were simulated from the
netlists that `signoff extract` wrote into `build/extracted/` from the committed layouts, with
ngspice-45 and the kit's `cornerMOSlv.lib`, at tt (1.20 V, 25 °C) and ss (1.08 V, 125 °C).

Both gates are now 12 sites wide (5.76 by 7.56 um, 43.55 um²). The AND gate was redrawn and
rerouted, and all of its figures are new. The XOR gate was rerouted too, but its extracted netlist
came out byte for byte the same as the one that the previous views were made from. Its protocol
arcs therefore kept every table value, and only the new arcs and the capacitance of EVAL changed.

## Arcs and side states

Each cell has a sequence of its own, written in `GATES` of `characterise.py`. It is a warm-up
cycle, then eight (AND) or twelve (XOR) protocol cycles of charge, evaluate, discharge and
release, and last four recharge cycles. Wherever an output switches, one pin moves alone. In some
cycles the valid rails arrive before EVAL rises, in others after it, and in one cycle the rails
are still high when DISCHARGE falls. Every output edge of the sequence gives an arc whose related
pin is the pin that moved, and the arc's `when` lists exactly the states from which the sequence
makes that edge. The arcs are:

| related pin | output edge | side states |
|---|---|---|
| EVAL rising | the rail that fires | valid inputs |
| A, A_N, B, B_N rising | the rail that fires | EVAL high, DISCHARGE low, the other input valid |
| DISCHARGE rising | the rail that did not fire | EVAL high, valid inputs |
| DISCHARGE falling | both rails | EVAL low, rails at the spacer or all high |
| EVAL falling | the rail that fired falls | DISCHARGE low, valid inputs |

The last row is off the protocol. If EVAL falls while DISCHARGE is still low, the precharge PMOS
turn on, the fired dynamic node is charged again and its output falls. Both outputs end low, in
the charge state. The sign-off tool lets the precharge pin fall in any state, and its liberty
check asks for this arc. A recharge cycle evaluates as one of the early cycles did and then
drops EVAL with DISCHARGE low. The next cycle starts by returning the rails to the spacer, since
the cell is already charged. Each value of AB is recharged once. The `when` of EVAL falling
to Y_N of the AND gate is `!DISCHARGE` with AB = 00, 01 and 10, and the one of EVAL falling to Y
is `!DISCHARGE` with AB = 11. The recharge cycles come last and repeat earlier moves up to the
EVAL edge, which adds no side state to any protocol arc. Both new arcs are positive unate and
combinational, like the others.

The sign-off tool's logic check walks the same sequence as its `vectors`, so the tool and the
characteriser judge the same states, the recharge steps included. Where a `when` names several
states (up to three), each is simulated at every table point. The slowest delay is kept, with
the slew of that state, and the energy is the mean over the states. For example, at 60 ps and
2.6 fF, EVAL rising to Y_N of the AND gate takes 237.5 ps from AB = 10, 243.9 ps from AB = 00
and 283.7 ps from AB = 01, where the false rail falls through A_N and B in series
(`build/char/tt/worker2/pvr_tdpl_and2_1.tt.eval_rise.table.log` of this run). The table holds
283.7 ps. Recharging Y_N at the same point takes 187.1, 184.7 and 186.3 ps from AB = 00, 01 and
10 (`build/char/tt/worker3/pvr_tdpl_and2_1.tt.eval_fall.table.log`), and the table holds 187.1 ps.

Note that the AND gate's false rail is pulled down by B_N, or by A_N together with B. A lone A_N
arriving while B is still a spacer therefore leaves Y_N low, although the function A_N | B_N
says 1, so every cycle of the sequence brings B in before A_N.

## Method

A state is reached by simulating its history on the extracted netlist. The history starts at the
last earlier cycle that has a discharge step with every rail high, which empties the pull-down
network, so what came before it does not matter. For a protocol state that is the cycle before
its own. Recharge cycles have no discharge step, and the history of a recharge state reaches back
over the recharge cycles before it to the last protocol cycle. Each vector is held for 2 ns and
reached by a 50 ps (20-80 %) edge, as in the sign-off tool's walks. ngspice then writes every
node's voltage (`wrnodev`), and one session for each related pin's edge runs all 25 table points
from those voltages (`.ic`), with one copy of the cell for each state. Every transient stops
after ten times its nominal count of time points and must reach its end time.

| item | value |
|---|---|
| input slew index (20-80 %) | 10, 30, 60, 120, 240 ps |
| output load index | 1, 2.6, 5, 10, 20 fF, on both outputs |
| delay threshold | 50 % |
| slew thresholds | 20 % and 80 % |
| input driver | straight ramp |
| time step | 5 ps up to 2.6 fF, 7.5 ps at 5 fF, 10 ps above |

Internal energy is the supply's energy over the event window, less its standing current, less
C VDD² for each output that rises. The charge step switches both outputs, and its energy is
shared equally between the fall_power tables of Y and Y_N, so that a power tool counts it once.
A recharge switches one output, which carries the whole event. Pin capacitance is the charge that
a pin's source gives over its edge at 60 ps and 1 fF, divided by VDD, as the mean over the pin's
events. EVAL now has a falling event too, and its capacitance is the mean of both edges (3.372 fF
for the XOR gate at tt, against 3.380 fF from the rising edge alone). Leakage is the DC operating
point from the node voltages after the history, in four states: charge with spacer inputs,
evaluated (Y fired), discharge with every rail high, and release with spacer inputs.

## Results

### Sign-off

We ran `signoff run build/char-scratch.toml --only logic,liberty,arcs,rebuilt -v`. The scratch
configuration is `signoff/central.toml` with the corners' `lib`, each cell's `verilog` in
`build/verilog/`, the `legal`, `precharge` and `vectors` that `pivotrail vectors` prints, and
`[[rebuilt]]` entries for `views/lib` and `views/verilog`. It gave:

| check | passed | failed items | time |
|---|---:|---|---:|
| logic | 17 of 17 | none | 10.6 s |
| liberty | 30 of 30 | none | 0.7 s |
| arcs | 163 of 163 | none | 159.7 s |
| rebuilt | 8 of 8 | none | 0.2 s |

The liberty check's `complete` items, which missed EVAL falling to Y and to Y_N before, now pass
for both cells at both corners. The logic check walked 84 judged steps of the AND gate and 116
of the XOR gate, and the Liberty functions and the Verilog models agree with ngspice on every
one, the recharge steps included. All 59 delay items lie within 0.94 % of the tool's slowest
state, and all 59 slew items, the capacitance items and the leakage items pass. At tt the
leakage states that the tool reaches draw up to 1.27 times the Liberty's figure, against its
bound of 1.35.

The `energy` items passed too, but not because the charge step is now counted differently. The
tool compares one pair of rise_power and fall_power tables for each output. It used to take the
pair from DISCHARGE, which holds the shared charge step, and so charged that step to each output
in full. EVAL now has both edges with the same `when`, and the tool takes that pair instead. For
Y of pvr_tdpl_and2_1 at tt, 10 ps and 1 fF, the two tables add up to 22.14 fJ and ngspice gives
22.76 fJ. The DISCHARGE tables are no longer compared by the tool. They keep the shared split,
and the hand decks below check them.

### Hand check

Two decks written by hand, `tests/cases/char-and2-tt.cir` and `tests/cases/char-xor2-tt.cir`,
drive each gate through three protocol cycles of 1 ns steps, with 2.6 fF on both outputs. They
name only the cell's ports, and the new layouts needed no change to them. The measured A edge has
60 ps slew and the control edges 30 ps, both points of the table. The charge-step delay is the
slower of the cycle with spacer rails and the cycle with held rails, and the charge-step energy
is their mean, as the characteriser takes them. `test_hand_deck_agrees_with_liberty` ran both
decks and holds every delay and slew to 2 % or 2 ps and every energy to 3 %. Both passed. The
decks do not cover the recharge arcs, whose delays, slews and energies the arcs check compared
instead. Delays and slews are in ps, energies in fJ.

| pvr_tdpl_and2_1, tt | Liberty | hand deck | difference |
|---|---:|---:|---:|
| A to Y, delay | 254.14 | 252.98 | +0.46 % |
| A to Y, slew | 70.06 | 69.69 | +0.53 % |
| DISCHARGE rising to Y_N, delay | 100.57 | 100.73 | -0.17 % |
| DISCHARGE falling to Y, delay | 147.54 | 148.55 | -0.67 % |
| rise_power of Y_N from DISCHARGE | 4.81 | 4.84 | -0.64 % |
| fall_power of Y and Y_N from DISCHARGE | 21.66 | 21.77 | -0.51 % |

| pvr_tdpl_xor2_1, tt | Liberty | hand deck | difference |
|---|---:|---:|---:|
| A to Y, delay | 293.75 | 293.83 | -0.03 % |
| A to Y, slew | 75.47 | 75.29 | +0.23 % |
| DISCHARGE rising to Y_N, delay | 97.86 | 98.03 | -0.17 % |
| DISCHARGE falling to Y, delay | 178.17 | 180.06 | -1.05 % |
| rise_power of Y_N from DISCHARGE | 3.94 | 3.97 | -0.78 % |
| fall_power of Y and Y_N from DISCHARGE | 24.53 | 24.65 | -0.48 % |

### Nominal delays

The Verilog views take each path's slowest arc at 60 ps and 2.6 fF (one TDPL input pin and 5 um
of wire), from the tt library. The same points of the ss library are given for comparison. All
delays are in ps.

| path | AND, tt | AND, ss | XOR, tt | XOR, ss |
|---|---:|---:|---:|---:|
| EVAL rising to Y | 285.7 | 465.7 | 335.7 | 547.4 |
| EVAL rising to Y_N | 283.7 | 462.0 | 270.9 | 438.1 |
| EVAL falling to Y (recharge) | 180.0 | 274.4 | 202.3 | 310.1 |
| EVAL falling to Y_N (recharge) | 187.1 | 285.8 | 185.6 | 282.8 |
| slowest data input to Y | 254.1 | 417.8 | 321.2 | 537.7 |
| slowest data input to Y_N | 294.6 | 490.5 | 280.7 | 460.3 |
| DISCHARGE rising to Y, Y_N | 111.0, 114.0 | 167.2, 171.8 | 119.4, 111.2 | 181.9, 167.4 |
| DISCHARGE falling to Y, Y_N | 158.8, 160.5 | 247.4, 249.0 | 189.0, 153.7 | 297.6, 237.9 |

In the redrawn AND gate the false rail got slower and the true rail faster. At tt, B_N to Y_N
went from 230.3 to 294.6 ps and EVAL rising to Y_N from 250.9 to 283.7 ps, while EVAL rising to
Y went from 325.6 to 285.7 ps.

### Run time

One run of both cells at both corners on 4 workers gave:

| corner | wall | ngspice CPU |
|---|---:|---:|
| tt | 44.3 s | 151.6 s |
| ss | 59.1 s | 209.8 s |
| both | 103.4 s | 361.4 s (6.0 core-minutes) |

The whole command took 109 s of wall time. The machine was shared, and its one-minute load
average, read from `/proc/loadavg` every 5 s during the run, was 4.3 to 6.0 on 8 cores. The
recharge benches took about 85 s of the CPU time (37.6 s at tt and 47.8 s at ss, from the times of
their deck and log files). They are the most expensive benches, because four states share each
session and their histories are the longest (up to 27 vectors). The architecture's budget
(section CI and budgets) gives characterisation 22 core-minutes for eleven cells at two corners,
which allows 4.0 core-minutes for two. We are at 6.0, which is 50 % over it, and would be at 4.6
core-minutes without the recharge arcs.

## Runs

```
PYTHONPATH=src .venv/bin/python -m pivotrail build pvr_tdpl_and2_1 pvr_tdpl_xor2_1
signoff extract build/char-scratch.toml pvr_tdpl_and2_1 pvr_tdpl_xor2_1
pivotrail characterise --workers 4
pivotrail specify
signoff run build/char-scratch.toml --only logic,liberty,arcs,rebuilt -v
python -m pytest -q tests/test_characterise.py
```

The last command runs the hand decks in `test_hand_deck_agrees_with_liberty`, which copies them
into `build/char/hand/`.
