* inv_x1 fanout of four at tt, written apart from the FO4 bench. The pulse drives two stages before the
* measured one, each stage drives four copies and every copy drives four more, so the measured stage
* sees the edge and the load of a long FO4 chain. The measured stage returns its charge through vground.
.lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include NETLIST
.temp 25
.option method=gear reltol=1e-4

vin in 0 pulse(0 1.2 0.3n 0.1n 0.1n 1.9n 4n)
vvdd vdd 0 1.2
vground ground 0 0

.subckt quad a vdd
x1 a y1 vdd 0 inv_x1
x2 a y2 vdd 0 inv_x1
x3 a y3 vdd 0 inv_x1
x4 a y4 vdd 0 inv_x1
.ends quad

.subckt loaded a vdd
x1 a y vdd 0 inv_x1
xload y vdd quad
.ends loaded

xfirst in n1 vdd 0 inv_x1
xfirst_side1 n1 vdd loaded
xfirst_side2 n1 vdd loaded
xfirst_side3 n1 vdd loaded
xsecond n1 n2 vdd 0 inv_x1
xsecond_side1 n2 vdd loaded
xsecond_side2 n2 vdd loaded
xsecond_side3 n2 vdd loaded
xstage n2 y vdd ground inv_x1
xnext y next vdd 0 inv_x1
xnext_load next vdd quad
xload2 y vdd loaded
xload3 y vdd loaded
xload4 y vdd loaded

.meas tran input_rise when v(n2)=0.6 rise=1
.meas tran output_fall when v(y)=0.6 fall=1
.meas tran input_fall when v(n2)=0.6 fall=1
.meas tran output_rise when v(y)=0.6 rise=1
.meas tran next_rise when v(next)=0.6 rise=1
.meas tran next_fall when v(next)=0.6 fall=1
.meas tran ground_charge integ i(vground) from=0.2n to=4.2n

.control
tran 2p 4.5n
echo run finished
quit
.endc
.end
