# pvr_cel2_1 function run (schematic and extracted)

pvr_cel2_1 is a two-input Muller C-element. Its storage node n is pulled down by an NMOS stack
(A and B in series) and pulled up by a PMOS stack (A and B in series), and the output inverter
turns n into Y. A weak inverter from Y back to n, with two PMOS and three NMOS in series, holds
the state while A and B differ. So Y rises once both inputs are high, falls once both are low,
and holds otherwise.

A later asymmetric C-element reuses this topology. It keeps B in the NMOS stack and leaves it out
of the PMOS stack, so that A acts on both edges of Y and B only on the rising one.

## Sizes

| devices | role | W (um) |
|---|---|---:|
| XMP1, XMP2 | PMOS stack | 0.80 each |
| XMN1, XMN2 | NMOS stack | 0.50 each |
| XMOP, XMON | output inverter | 0.60, 0.50 |
| XMKP1, XMKP2 | keeper pull-up | 0.30 each |
| XMKN1 to XMKN3 | keeper pull-down | 0.30 each |

Every device has L = 0.13 um and one finger. The PMOS stack is wider than the NMOS stack to make
up for the weaker hole mobility, so both edges of n take about as long. The keeper is stacked so
that either stack overpowers it by a wide margin in every corner, also the skewed ones, where a
slow stack meets a fast keeper. At 0.30 um the keeper devices are as narrow as the generator
draws them.

## Testbench

The deck below drives A and B from ideal PWL sources through the nine input values 00, 10, 11,
01, 00, 01, 11, 10, 00, each held 2 ns with 50 ps edges, and loads Y with 10 fF. Every change of
a single input is followed by a hold, and each input is the last to arrive once for each edge of
Y. We ran it in a folder holding the kit's `.spiceinit`, with `ngspice -b cel2.cir` (ngspice-45),
once per corner. The file `cel2.net` holds the corner's `.lib cornerMOSlv.lib` section, `.temp`
and an `.include` of the netlist, and `vdd` is set to the corner's supply.

```
* pvr_cel2_1 function: holds, rises and falls with each input deciding, 10 fF load
.include cel2.net
.param vdd=1.2
Vvdd vdd 0 {vdd}
* AB per 2 ns step: 00 10 11 01 00 01 11 10 00
Va a 0 PWL(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0)
Vb b 0 PWL(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 10n 0 10.05n {vdd} 14n {vdd} 14.05n 0)
Cy y 0 10f
Xdut a b y vdd 0 pvr_cel2_1
.tran 2p 18n 0 2p
.measure tran y_00 find v(y) at=1.9n
.measure tran y_10 find v(y) at=3.9n
.measure tran y_11 find v(y) at=5.9n
.measure tran y_01 find v(y) at=7.9n
.measure tran y_00b find v(y) at=9.9n
.measure tran y_01b find v(y) at=11.9n
.measure tran y_11b find v(y) at=13.9n
.measure tran y_10b find v(y) at=15.9n
.measure tran y_00c find v(y) at=17.9n
.measure tran rise_b trig v(b) val={vdd/2} rise=1 targ v(y) val={vdd/2} rise=1
.measure tran fall_b trig v(b) val={vdd/2} fall=1 targ v(y) val={vdd/2} fall=1
.measure tran rise_a trig v(a) val={vdd/2} rise=2 targ v(y) val={vdd/2} rise=2
.measure tran fall_a trig v(a) val={vdd/2} fall=2 targ v(y) val={vdd/2} fall=2
.control
set num_threads=1
stop after 90000
run
.endc
.end
```

## Results

Y was within 2 mV of the expected rail at the end of every step, in every run below. The hold
steps after a single input changed (10 after 00, 01 after 11 and so on) left Y where it was.

The table gives the 50 % delay from the input that decides to Y, in ps.

| netlist | corner | supply (V) | temp (°C) | B rises | B falls | A rises | A falls |
|---|---|---:|---:|---:|---:|---:|---:|
| schematic | mos_tt | 1.20 | 25 | 163 | 185 | 152 | 197 |
| schematic | mos_ss | 1.08 | 125 | 256 | 278 | 239 | 296 |
| schematic | mos_ff | 1.32 | -40 | 113 | 118 | 106 | 125 |
| schematic | mos_sf | 1.08 | -40 | 211 | 207 | 197 | 218 |
| schematic | mos_fs | 1.08 | -40 | 203 | 269 | 192 | 284 |
| schematic | mos_sf | 1.08 | 125 | 213 | 199 | 197 | 213 |
| schematic | mos_fs | 1.08 | 125 | 211 | 237 | 197 | 255 |
| extracted | mos_tt | 1.20 | 25 | 201 | 238 | 192 | 246 |
| extracted | mos_ss | 1.08 | 125 | 324 | 364 | 310 | 377 |
| extracted | mos_ff | 1.32 | -40 | 137 | 147 | 131 | 152 |

The extracted netlist is `build/extracted/pvr_cel2_1.spice`, written by
`signoff extract <config> pvr_cel2_1` from the layout of `cells/pvr_cel2_1/layout.py`. Its wiring
capacitance adds 40 to 55 ps to each delay at tt.
