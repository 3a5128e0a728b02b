* inv_x1 at slew 0.12 ns, tt, written apart from the characteriser
.lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include NETLIST
.temp 25
.option method=gear reltol=1e-4

* the 20 to 80 percent slew of 0.12 ns is a full ramp of 0.2 ns
va a 0 pulse(0 1.2 1n 0.2n 0.2n 3.8n 8n)

vsupply_light vdd_light 0 1.2
x_light a y_light vdd_light 0 inv_x1
c_light y_light 0 1f

vsupply_mid vdd_mid 0 1.2
x_mid a y_mid vdd_mid 0 inv_x1
c_mid y_mid 0 12f

vsupply_heavy vdd_heavy 0 1.2
x_heavy a y_heavy vdd_heavy 0 inv_x1
c_heavy y_heavy 0 75f

.meas tran input_rise when v(a)=0.6 rise=1
.meas tran input_fall when v(a)=0.6 fall=1
.meas tran output_fall when v(y_mid)=0.6 fall=1
.meas tran output_rise when v(y_mid)=0.6 rise=1
.meas tran charge_light integ i(vsupply_light) from=0.5n to=8.5n
.meas tran charge_mid integ i(vsupply_mid) from=0.5n to=8.5n
.meas tran charge_heavy integ i(vsupply_heavy) from=0.5n to=8.5n

.control
tran 2p 9n
echo run finished
quit
.endc
.end
