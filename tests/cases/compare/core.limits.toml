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
name = "inv_eval_errors"
figure = "energy_inv.eval_errors"

[[spec]]
name = "inv_spread"
figure = "energy_inv.ned_pct"
unit = "%"

[[spec]]
name = "inv_spread_stretch"
figure = "energy_inv.ned_pct"
unit = "%"

[[spec]]
name = "inv_deviation"
figure = "energy_inv.nsd_pct"
unit = "%"

[[spec]]
name = "inv_energy"
figure = "energy_inv.e_mean_fj"
unit = "fJ"

[[spec]]
name = "inv_spread_unequal"
figure = "energy_inv.ned_unequal_pct"
unit = "%"

[[spec]]
name = "inv_e_min"
figure = "energy_inv.e_min_fj"
unit = "fJ"

[[spec]]
name = "inv_e_max"
figure = "energy_inv.e_max_fj"
unit = "fJ"

[[spec]]
name = "sabl_inv_eval_errors"
figure = "energy_sabl_inv.eval_errors"

[[spec]]
name = "sabl_inv_spread"
figure = "energy_sabl_inv.ned_pct"
unit = "%"

[[spec]]
name = "sabl_inv_spread_stretch"
figure = "energy_sabl_inv.ned_pct"
unit = "%"

[[spec]]
name = "sabl_inv_deviation"
figure = "energy_sabl_inv.nsd_pct"
unit = "%"

[[spec]]
name = "sabl_inv_energy"
figure = "energy_sabl_inv.e_mean_fj"
unit = "fJ"

[[spec]]
name = "sabl_inv_spread_unequal"
figure = "energy_sabl_inv.ned_unequal_pct"
unit = "%"

[[spec]]
name = "sabl_inv_e_min"
figure = "energy_sabl_inv.e_min_fj"
unit = "fJ"

[[spec]]
name = "sabl_inv_e_max"
figure = "energy_sabl_inv.e_max_fj"
unit = "fJ"

[[spec]]
name = "sabl_and2_eval_errors"
figure = "energy_sabl_and2.eval_errors"

[[spec]]
name = "sabl_and2_spread"
figure = "energy_sabl_and2.ned_pct"
unit = "%"

[[spec]]
name = "sabl_and2_spread_stretch"
figure = "energy_sabl_and2.ned_pct"
unit = "%"

[[spec]]
name = "sabl_and2_deviation"
figure = "energy_sabl_and2.nsd_pct"
unit = "%"

[[spec]]
name = "sabl_and2_energy"
figure = "energy_sabl_and2.e_mean_fj"
unit = "fJ"

[[spec]]
name = "sabl_and2_spread_unequal"
figure = "energy_sabl_and2.ned_unequal_pct"
unit = "%"

[[spec]]
name = "sabl_and2_e_min"
figure = "energy_sabl_and2.e_min_fj"
unit = "fJ"

[[spec]]
name = "sabl_and2_e_max"
figure = "energy_sabl_and2.e_max_fj"
unit = "fJ"

[[spec]]
name = "sabl_xor2_eval_errors"
figure = "energy_sabl_xor2.eval_errors"

[[spec]]
name = "sabl_xor2_spread"
figure = "energy_sabl_xor2.ned_pct"
unit = "%"

[[spec]]
name = "sabl_xor2_spread_stretch"
figure = "energy_sabl_xor2.ned_pct"
unit = "%"

[[spec]]
name = "sabl_xor2_deviation"
figure = "energy_sabl_xor2.nsd_pct"
unit = "%"

[[spec]]
name = "sabl_xor2_energy"
figure = "energy_sabl_xor2.e_mean_fj"
unit = "fJ"

[[spec]]
name = "sabl_xor2_spread_unequal"
figure = "energy_sabl_xor2.ned_unequal_pct"
unit = "%"

[[spec]]
name = "sabl_xor2_e_min"
figure = "energy_sabl_xor2.e_min_fj"
unit = "fJ"

[[spec]]
name = "sabl_xor2_e_max"
figure = "energy_sabl_xor2.e_max_fj"
unit = "fJ"
