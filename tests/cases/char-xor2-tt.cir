* pvr_tdpl_xor2_1 by hand at tt: A to Y, then the discharge and charge steps that follow
* Steps of 1 ns, edges of 50 ps (30 ps from 20 % to 80 %), both outputs carry 2.6 fF. Cycle 1
* (AB = 10, B_N before A) warms the cell up. Cycle 2 repeats it and is measured: A rises at 11 ns in
* 100 ps (60 ps from 20 % to 80 %), DISCHARGE rises at 12 ns, the rails fall at 15 ns and
* DISCHARGE falls at 16 ns. Cycle 3 repeats it too, but keeps the rails high until 25 ns, after
* DISCHARGE has fallen at 24 ns.
.lib cornerMOSlv.lib mos_tt
.include ../../extracted/pvr_tdpl_xor2_1.spice
.temp 25
.option method=gear reltol=1e-4

vvdd vdd 0 1.2
veval eval 0 pwl(0 0 0.975n 0 1.025n 1.2 5.975n 1.2 6.025n 0 8.975n 0 9.025n 1.2 13.975n 1.2 14.025n 0 16.975n 0 17.025n 1.2 21.975n 1.2 22.025n 0)
vdischarge discharge 0 pwl(0 0 3.975n 0 4.025n 1.2 7.975n 1.2 8.025n 0 11.975n 0 12.025n 1.2 15.975n 1.2 16.025n 0 19.975n 0 20.025n 1.2 23.975n 1.2 24.025n 0)
va a 0 pwl(0 0 2.975n 0 3.025n 1.2 6.975n 1.2 7.025n 0 10.95n 0 11.05n 1.2 14.975n 1.2 15.025n 0 18.975n 0 19.025n 1.2 24.975n 1.2 25.025n 0)
vb_n b_n 0 pwl(0 0 1.975n 0 2.025n 1.2 6.975n 1.2 7.025n 0 9.975n 0 10.025n 1.2 14.975n 1.2 15.025n 0 17.975n 0 18.025n 1.2 24.975n 1.2 25.025n 0)
va_n a_n 0 pwl(0 0 4.975n 0 5.025n 1.2 6.975n 1.2 7.025n 0 12.975n 0 13.025n 1.2 14.975n 1.2 15.025n 0 20.975n 0 21.025n 1.2 24.975n 1.2 25.025n 0)
vb b 0 pwl(0 0 4.975n 0 5.025n 1.2 6.975n 1.2 7.025n 0 12.975n 0 13.025n 1.2 14.975n 1.2 15.025n 0 20.975n 0 21.025n 1.2 24.975n 1.2 25.025n 0)
cy y 0 2.6f
cy_n y_n 0 2.6f
xdut a a_n b b_n eval discharge y y_n vdd 0 pvr_tdpl_xor2_1

.tran 0.1p 24.95n 0 1p

* A to Y, rising
.measure tran delay_a_y trig v(a) val=0.6 rise=1 td=10.5n targ v(y) val=0.6 rise=1 td=10.5n
.measure tran slew_y trig v(y) val=0.24 rise=1 td=10.5n targ v(y) val=0.96 rise=1 td=10.5n

* DISCHARGE rising to Y_N, the rail that did not fire
.measure tran delay_discharge_y_n trig v(discharge) val=0.6 rise=1 td=11.5n targ v(y_n) val=0.6 rise=1 td=11.5n
.measure tran q_rise integ i(vvdd) from=11.975n to=12.9n
.measure tran i_rise avg i(vvdd) from=12.8n to=12.9n

* DISCHARGE falling with the rails back at the spacer, both outputs fall
.measure tran delay_discharge_y trig v(discharge) val=0.6 fall=1 td=15.5n targ v(y) val=0.6 fall=1 td=15.5n
.measure tran q_fall integ i(vvdd) from=15.975n to=16.9n
.measure tran i_fall avg i(vvdd) from=16.8n to=16.9n

* DISCHARGE falling while the rails are still high
.measure tran delay_discharge_y_held trig v(discharge) val=0.6 fall=1 td=23.5n targ v(y) val=0.6 fall=1 td=23.5n
.measure tran q_held integ i(vvdd) from=23.975n to=24.9n
.measure tran i_held avg i(vvdd) from=24.8n to=24.9n

.control
set num_threads=1
run
quit
.endc
.end
