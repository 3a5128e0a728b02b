* cam_bit writes at tt, written apart from the write bench. The bit starts at 0, WL rises at 0.5 ns on
* the write of a 1 and at 2.5 ns on the write of a 0, each with a 50 ps ramp. The search lines stay low
* and ML and MLR sit at VDD as after a precharge. The waveforms go to waves.txt for the crossings.
.lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include BIT
.temp 25
.option method=gear reltol=1e-4

vvdd vdd 0 1.2
vwl wl 0 pwl(0 0 0.5n 0 0.55n 1.2 1.5n 1.2 1.55n 0 2.5n 0 2.55n 1.2 3.5n 1.2 3.55n 0)
vbl bl 0 pwl(0 1.2 2n 1.2 2.05n 0)
vblb blb 0 pwl(0 0 2n 0 2.05n 1.2)
vsl sl 0 0
vslb slb 0 0
vml ml 0 1.2
vmlr mlr 0 1.2
xbit wl bl blb sl slb ml mlr vdd 0 cam_bit
.ic v(xbit.x0)=0 v(xbit.x1)=1.2 v(xbit.x2)=0 v(xbit.x3)=1.2

.control
set wr_singlescale
set wr_vecnames
tran 1p 4n 0 5p
wrdata waves.txt v(wl) v(xbit.x0) v(xbit.x1)
echo run finished
quit
.endc
.end
