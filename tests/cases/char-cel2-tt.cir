* pvr_cel2_1 by hand at tt: A decides both edges of Y
* Steps of 1 ns, edges of 50 ps (30 ps from 20 % to 80 %), Y carries 2.6 fF. B rises at 1 ns, A rises
* at 2 ns in 100 ps (60 ps from 20 % to 80 %) and Y rises, B falls at 3 ns and Y holds, A falls at
* 4 ns in 100 ps and Y falls.
.lib cornerMOSlv.lib mos_tt
.include ../../extracted/pvr_cel2_1.spice
.temp 25
.option method=gear reltol=1e-4

vvdd vdd 0 1.2
va a 0 pwl(0 0 1.95n 0 2.05n 1.2 3.95n 1.2 4.05n 0)
vb b 0 pwl(0 0 0.975n 0 1.025n 1.2 2.975n 1.2 3.025n 0)
cy y 0 2.6f
xdut a b y vdd 0 pvr_cel2_1

.tran 0.1p 4.95n 0 1p

* A to Y, rising while B is high
.measure tran delay_a_y_rise trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
.measure tran slew_y_rise trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
.measure tran q_rise integ i(vvdd) from=1.95n to=2.9n
.measure tran i_rise avg i(vvdd) from=2.8n to=2.9n

* A to Y, falling while B is low
.measure tran delay_a_y_fall trig v(a) val=0.6 fall=1 targ v(y) val=0.6 fall=1
.measure tran slew_y_fall trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
.measure tran q_fall integ i(vvdd) from=3.95n to=4.9n
.measure tran i_fall avg i(vvdd) from=4.8n to=4.9n

.control
set num_threads=1
run
quit
.endc
.end
