* pvr_phase3_1 by hand at tt: three clock edges and a reset
* Steps of 1 ns, edges of 50 ps (30 ps from 20 % to 80 %), both outputs carry 2.6 fF. RESET_N rises
* at 1 ns. CLK rises at 2, 4 and 6 ns in 100 ps (60 ps from 20 % to 80 %) and falls at 3, 5 and
* 7 ns, so that (EVAL, DISCHARGE) steps 00, 10, 11, 01. RESET_N falls at 8 ns in 100 ps and clears
* DISCHARGE while CLK is low.
.lib cornerMOSlv.lib mos_tt
.include ../../extracted/pvr_phase3_1.spice
.temp 25
.option method=gear reltol=1e-4

vvdd vdd 0 1.2
vclk clk 0 pwl(0 0 1.95n 0 2.05n 1.2 2.975n 1.2 3.025n 0 3.95n 0 4.05n 1.2 4.975n 1.2 5.025n 0 5.95n 0 6.05n 1.2 6.975n 1.2 7.025n 0)
vreset_n reset_n 0 pwl(0 0 0.975n 0 1.025n 1.2 7.95n 1.2 8.05n 0)
ceval eval 0 2.6f
cdischarge discharge 0 2.6f
xdut clk reset_n eval discharge vdd 0 pvr_phase3_1

.tran 0.1p 8.95n 0 2p

* CLK to EVAL rising, from the charge step
.measure tran delay_clk_eval_rise trig v(clk) val=0.6 rise=1 targ v(eval) val=0.6 rise=1
.measure tran slew_eval_rise trig v(eval) val=0.24 rise=1 targ v(eval) val=0.96 rise=1
.measure tran q_eval_rise integ i(vvdd) from=1.95n to=2.9n
.measure tran i_eval_rise avg i(vvdd) from=2.8n to=2.9n

* CLK to DISCHARGE rising, from evaluate
.measure tran delay_clk_discharge_rise trig v(clk) val=0.6 rise=2 targ v(discharge) val=0.6 rise=1

* CLK to EVAL falling, from discharge
.measure tran delay_clk_eval_fall trig v(clk) val=0.6 rise=3 targ v(eval) val=0.6 fall=1
.measure tran slew_eval_fall trig v(eval) val=0.96 fall=1 targ v(eval) val=0.24 fall=1

* RESET_N to DISCHARGE falling, from release with CLK low
.measure tran delay_reset_n_discharge_fall trig v(reset_n) val=0.6 fall=1 targ v(discharge) val=0.6 fall=1

.control
set num_threads=1
run
quit
.endc
.end
