* pvr_sabl_and2_1 by hand at tt: CLK to Y, both edges, then A to Y with CLK already high
* Steps of 1 ns, edges of 50 ps (30 ps from 20 % to 80 %), both outputs carry 2.6 fF. Cycle 1
* (AB = 11, A then B before CLK) warms the cell up. Cycle 2 repeats it and is measured: A rises at
* 6 ns, B at 7 ns, CLK rises at 8 ns and falls at 9 ns, each in 100 ps (60 ps from 20 % to 80 %),
* and the rails return to the spacer at 10 ns. Cycle 3 raises CLK on the spacer at 11 ns, then B at
* 12 ns, then A at 13 ns in 100 ps. CLK falls at 14 ns and the rails at 15 ns.
.lib cornerMOSlv.lib mos_tt
.include ../../extracted/pvr_sabl_and2_1.spice
.temp 25
.option method=gear reltol=1e-4

vvdd vdd 0 1.2
vclk clk 0 pwl(0 0 2.975n 0 3.025n 1.2 3.975n 1.2 4.025n 0 7.95n 0 8.05n 1.2 8.95n 1.2 9.05n 0 10.975n 0 11.025n 1.2 13.975n 1.2 14.025n 0)
va a 0 pwl(0 0 0.975n 0 1.025n 1.2 4.975n 1.2 5.025n 0 5.975n 0 6.025n 1.2 9.975n 1.2 10.025n 0 12.95n 0 13.05n 1.2 14.975n 1.2 15.025n 0)
vb b 0 pwl(0 0 1.975n 0 2.025n 1.2 4.975n 1.2 5.025n 0 6.975n 0 7.025n 1.2 9.975n 1.2 10.025n 0 11.975n 0 12.025n 1.2 14.975n 1.2 15.025n 0)
va_n a_n 0 0
vb_n b_n 0 0
cy y 0 2.6f
cy_n y_n 0 2.6f
xdut a a_n b b_n clk y y_n vdd 0 pvr_sabl_and2_1

.tran 0.1p 15.5n 0 1p

* CLK rising with both valid rails in place
.measure tran delay_clk_y_rise trig v(clk) val=0.6 rise=1 td=7.5n targ v(y) val=0.6 rise=1 td=7.5n
.measure tran slew_y trig v(y) val=0.24 rise=1 td=7.5n targ v(y) val=0.96 rise=1 td=7.5n

* CLK falling, the precharge
.measure tran delay_clk_y_fall trig v(clk) val=0.6 fall=1 td=8.5n targ v(y) val=0.6 fall=1 td=8.5n

* A arriving last while CLK is high
.measure tran delay_a_y trig v(a) val=0.6 rise=1 td=12.5n targ v(y) val=0.6 rise=1 td=12.5n

.control
set num_threads=1
run
quit
.endc
.end
