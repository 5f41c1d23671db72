kind = "cells"

[[corner]]
name = "tt"
vdd = 1.20
temp = 25

[[corner]]
name = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "and2_eval_errors"
figure = "energy_and2.eval_errors"

[[spec]]
name = "and2_spread"
figure = "energy_and2.ned_pct"
unit = "%"

[[spec]]
name = "and2_spread_stretch"
figure = "energy_and2.ned_pct"
unit = "%"

[[spec]]
name = "and2_deviation"
figure = "energy_and2.nsd_pct"
unit = "%"

[[spec]]
name = "and2_energy"
figure = "energy_and2.e_mean_fj"
unit = "fJ"

[[spec]]
name = "and2_spread_unequal"
figure = "energy_and2.ned_unequal_pct"
unit = "%"

[[spec]]
name = "and2_e_min"
figure = "energy_and2.e_min_fj"
unit = "fJ"

[[spec]]
name = "and2_e_max"
figure = "energy_and2.e_max_fj"
unit = "fJ"

[[spec]]
name = "xor2_eval_errors"
figure = "energy_xor2.eval_errors"

[[spec]]
name = "xor2_spread"
figure = "energy_xor2.ned_pct"
unit = "%"

[[spec]]
name = "xor2_spread_stretch"
figure = "energy_xor2.ned_pct"
unit = "%"

[[spec]]
name = "xor2_deviation"
figure = "energy_xor2.nsd_pct"
unit = "%"

[[spec]]
name = "xor2_energy"
figure = "energy_xor2.e_mean_fj"
unit = "fJ"

[[spec]]
name = "xor2_spread_unequal"
figure = "energy_xor2.ned_unequal_pct"
unit = "%"

[[spec]]
name = "xor2_e_min"
figure = "energy_xor2.e_min_fj"
unit = "fJ"

[[spec]]
name = "xor2_e_max"
figure = "energy_xor2.e_max_fj"
unit = "fJ"

[[spec]]
name = "mix_order"
figure = "mutex.order"
