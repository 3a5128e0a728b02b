* cam_word setup and hold of BL0 to the WL fall at tt
.lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include NETLIST
.temp 25
.option method=gear reltol=1e-4

vvdd vdd 0 1.2
vclk clk 0 0
vbl1 bl1 0 0
vbl2 bl2 0 1.2
vbl3 bl3 0 0
vbl4 bl4 0 1.2
vbl5 bl5 0 0
vbl6 bl6 0 1.2
vbl7 bl7 0 0
vblb1 blb1 0 1.2
vblb2 blb2 0 0
vblb3 blb3 0 1.2
vblb4 blb4 0 0
vblb5 blb5 0 1.2
vblb6 blb6 0 0
vblb7 blb7 0 1.2
vsl0 sl0 0 0
vsl1 sl1 0 0
vsl2 sl2 0 0
vsl3 sl3 0 0
vsl4 sl4 0 0
vsl5 sl5 0 0
vsl6 sl6 0 0
vsl7 sl7 0 0
vslb0 slb0 0 0
vslb1 slb1 0 0
vslb2 slb2 0 0
vslb3 slb3 0 0
vslb4 slb4 0 0
vslb5 slb5 0 0
vslb6 slb6 0 0
vslb7 slb7 0 0

* WL rises quickly at 0.1 ns to keep the run short, as only its fall sets the figures. It falls with a slew
* of 1 ns, a ramp of 1.6667 ns centred at 1.23333 ns
vwl wl 0 pwl(0 0 0.091667n 0 0.108333n 1.2 0.4n 1.2 2.066667n 0)

* BL0 rises and BLB0 falls with a slew of 0.01 ns
vbl0_sp bl0_sp 0 pwl(0 0 SETUP_PASSING_START 0 SETUP_PASSING_END 1.2)
vblb0_sp blb0_sp 0 pwl(0 1.2 SETUP_PASSING_START 1.2 SETUP_PASSING_END 0)
vbl0_sf bl0_sf 0 pwl(0 0 SETUP_FAILING_START 0 SETUP_FAILING_END 1.2)
vblb0_sf blb0_sf 0 pwl(0 1.2 SETUP_FAILING_START 1.2 SETUP_FAILING_END 0)
vbl0_hp bl0_hp 0 pwl(0 0 HOLD_PASSING_START 0 HOLD_PASSING_END 1.2)
vblb0_hp blb0_hp 0 pwl(0 1.2 HOLD_PASSING_START 1.2 HOLD_PASSING_END 0)
vbl0_hf bl0_hf 0 pwl(0 0 HOLD_FAILING_START 0 HOLD_FAILING_END 1.2)
vblb0_hf blb0_hf 0 pwl(0 1.2 HOLD_FAILING_START 1.2 HOLD_FAILING_END 0)

x_sp clk wl bl0_sp bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0_sp blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_sp miss_sp vdd 0 cam_word
x_sf clk wl bl0_sf bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0_sf blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_sf miss_sf vdd 0 cam_word
x_hp clk wl bl0_hp bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0_hp blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_hp miss_hp vdd 0 cam_word
x_hf clk wl bl0_hf bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0_hf blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_hf miss_hf vdd 0 cam_word

cmatch_sp match_sp 0 1f
cmiss_sp miss_sp 0 1f
cmatch_sf match_sf 0 1f
cmiss_sf miss_sf 0 1f
cmatch_hp match_hp 0 1f
cmiss_hp miss_hp 0 1f
cmatch_hf match_hf 0 1f
cmiss_hf miss_hf 0 1f

* bit 0 holds 0 before a setup and 1 before a hold, the other bits 0x55
.ic v(x_sp.xbit0_x0)=0 v(x_sp.xbit0_x2)=0 v(x_sp.xbit0_x1)=1.2 v(x_sp.xbit0_x3)=1.2 v(x_sp.xbit1_x0)=0 v(x_sp.xbit1_x2)=0 v(x_sp.xbit1_x1)=1.2 v(x_sp.xbit1_x3)=1.2
+ v(x_sp.xbit2_x0)=1.2 v(x_sp.xbit2_x2)=1.2 v(x_sp.xbit2_x1)=0 v(x_sp.xbit2_x3)=0 v(x_sp.xbit3_x0)=0 v(x_sp.xbit3_x2)=0 v(x_sp.xbit3_x1)=1.2 v(x_sp.xbit3_x3)=1.2
+ v(x_sp.xbit4_x0)=1.2 v(x_sp.xbit4_x2)=1.2 v(x_sp.xbit4_x1)=0 v(x_sp.xbit4_x3)=0 v(x_sp.xbit5_x0)=0 v(x_sp.xbit5_x2)=0 v(x_sp.xbit5_x1)=1.2 v(x_sp.xbit5_x3)=1.2
+ v(x_sp.xbit6_x0)=1.2 v(x_sp.xbit6_x2)=1.2 v(x_sp.xbit6_x1)=0 v(x_sp.xbit6_x3)=0 v(x_sp.xbit7_x0)=0 v(x_sp.xbit7_x2)=0 v(x_sp.xbit7_x1)=1.2 v(x_sp.xbit7_x3)=1.2
+ v(x_sf.xbit0_x0)=0 v(x_sf.xbit0_x2)=0 v(x_sf.xbit0_x1)=1.2 v(x_sf.xbit0_x3)=1.2 v(x_sf.xbit1_x0)=0 v(x_sf.xbit1_x2)=0 v(x_sf.xbit1_x1)=1.2 v(x_sf.xbit1_x3)=1.2
+ v(x_sf.xbit2_x0)=1.2 v(x_sf.xbit2_x2)=1.2 v(x_sf.xbit2_x1)=0 v(x_sf.xbit2_x3)=0 v(x_sf.xbit3_x0)=0 v(x_sf.xbit3_x2)=0 v(x_sf.xbit3_x1)=1.2 v(x_sf.xbit3_x3)=1.2
+ v(x_sf.xbit4_x0)=1.2 v(x_sf.xbit4_x2)=1.2 v(x_sf.xbit4_x1)=0 v(x_sf.xbit4_x3)=0 v(x_sf.xbit5_x0)=0 v(x_sf.xbit5_x2)=0 v(x_sf.xbit5_x1)=1.2 v(x_sf.xbit5_x3)=1.2
+ v(x_sf.xbit6_x0)=1.2 v(x_sf.xbit6_x2)=1.2 v(x_sf.xbit6_x1)=0 v(x_sf.xbit6_x3)=0 v(x_sf.xbit7_x0)=0 v(x_sf.xbit7_x2)=0 v(x_sf.xbit7_x1)=1.2 v(x_sf.xbit7_x3)=1.2
+ v(x_hp.xbit0_x0)=1.2 v(x_hp.xbit0_x2)=1.2 v(x_hp.xbit0_x1)=0 v(x_hp.xbit0_x3)=0 v(x_hp.xbit1_x0)=0 v(x_hp.xbit1_x2)=0 v(x_hp.xbit1_x1)=1.2 v(x_hp.xbit1_x3)=1.2
+ v(x_hp.xbit2_x0)=1.2 v(x_hp.xbit2_x2)=1.2 v(x_hp.xbit2_x1)=0 v(x_hp.xbit2_x3)=0 v(x_hp.xbit3_x0)=0 v(x_hp.xbit3_x2)=0 v(x_hp.xbit3_x1)=1.2 v(x_hp.xbit3_x3)=1.2
+ v(x_hp.xbit4_x0)=1.2 v(x_hp.xbit4_x2)=1.2 v(x_hp.xbit4_x1)=0 v(x_hp.xbit4_x3)=0 v(x_hp.xbit5_x0)=0 v(x_hp.xbit5_x2)=0 v(x_hp.xbit5_x1)=1.2 v(x_hp.xbit5_x3)=1.2
+ v(x_hp.xbit6_x0)=1.2 v(x_hp.xbit6_x2)=1.2 v(x_hp.xbit6_x1)=0 v(x_hp.xbit6_x3)=0 v(x_hp.xbit7_x0)=0 v(x_hp.xbit7_x2)=0 v(x_hp.xbit7_x1)=1.2 v(x_hp.xbit7_x3)=1.2
+ v(x_hf.xbit0_x0)=1.2 v(x_hf.xbit0_x2)=1.2 v(x_hf.xbit0_x1)=0 v(x_hf.xbit0_x3)=0 v(x_hf.xbit1_x0)=0 v(x_hf.xbit1_x2)=0 v(x_hf.xbit1_x1)=1.2 v(x_hf.xbit1_x3)=1.2
+ v(x_hf.xbit2_x0)=1.2 v(x_hf.xbit2_x2)=1.2 v(x_hf.xbit2_x1)=0 v(x_hf.xbit2_x3)=0 v(x_hf.xbit3_x0)=0 v(x_hf.xbit3_x2)=0 v(x_hf.xbit3_x1)=1.2 v(x_hf.xbit3_x3)=1.2
+ v(x_hf.xbit4_x0)=1.2 v(x_hf.xbit4_x2)=1.2 v(x_hf.xbit4_x1)=0 v(x_hf.xbit4_x3)=0 v(x_hf.xbit5_x0)=0 v(x_hf.xbit5_x2)=0 v(x_hf.xbit5_x1)=1.2 v(x_hf.xbit5_x3)=1.2
+ v(x_hf.xbit6_x0)=1.2 v(x_hf.xbit6_x2)=1.2 v(x_hf.xbit6_x1)=0 v(x_hf.xbit6_x3)=0 v(x_hf.xbit7_x0)=0 v(x_hf.xbit7_x2)=0 v(x_hf.xbit7_x1)=1.2 v(x_hf.xbit7_x3)=1.2

.meas tran setup_passing_x0 find v(x_sp.xbit0_x0) at=2.55n
.meas tran setup_passing_x1 find v(x_sp.xbit0_x1) at=2.55n
.meas tran setup_passing_x2 find v(x_sp.xbit0_x2) at=2.55n
.meas tran setup_passing_x3 find v(x_sp.xbit0_x3) at=2.55n
.meas tran setup_failing_x0 find v(x_sf.xbit0_x0) at=2.55n
.meas tran setup_failing_x1 find v(x_sf.xbit0_x1) at=2.55n
.meas tran setup_failing_x2 find v(x_sf.xbit0_x2) at=2.55n
.meas tran setup_failing_x3 find v(x_sf.xbit0_x3) at=2.55n
.meas tran hold_passing_x0 find v(x_hp.xbit0_x0) at=2.55n
.meas tran hold_passing_x1 find v(x_hp.xbit0_x1) at=2.55n
.meas tran hold_passing_x2 find v(x_hp.xbit0_x2) at=2.55n
.meas tran hold_passing_x3 find v(x_hp.xbit0_x3) at=2.55n
.meas tran hold_failing_x0 find v(x_hf.xbit0_x0) at=2.55n
.meas tran hold_failing_x1 find v(x_hf.xbit0_x1) at=2.55n
.meas tran hold_failing_x2 find v(x_hf.xbit0_x2) at=2.55n
.meas tran hold_failing_x3 find v(x_hf.xbit0_x3) at=2.55n

.control
tran 2p 2.6n 0 20p
echo run finished
quit
.endc
.end
