* cam_word at tt, written apart from the characteriser. Each copy stores 0x55 and searches with every
* bit agreeing but bit 7, whose SL rises into a mismatch. Copy d evaluates with a CLK slew of 0.2 ns into
* 12 fF; copy r holds SL7 high as the undisturbed reference of the setup; copies p and f move SL7 with a
* slew of 1 ns a little before and a little after the setup that the Liberty states.
.lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include NETLIST
.temp 25
.option method=gear reltol=1e-4

vvdd vdd 0 1.2
vwl wl 0 0
vbl0 bl0 0 1.2
vbl1 bl1 0 0
vbl2 bl2 0 1.2
vbl3 bl3 0 0
vbl4 bl4 0 1.2
vbl5 bl5 0 0
vbl6 bl6 0 1.2
vbl7 bl7 0 0
vblb0 blb0 0 0
vblb1 blb1 0 1.2
vblb2 blb2 0 0
vblb3 blb3 0 1.2
vblb4 blb4 0 0
vblb5 blb5 0 1.2
vblb6 blb6 0 0
vblb7 blb7 0 1.2
vsl0 sl0 0 1.2
vsl1 sl1 0 0
vsl2 sl2 0 1.2
vsl3 sl3 0 0
vsl4 sl4 0 1.2
vsl5 sl5 0 0
vsl6 sl6 0 1.2
vslb0 slb0 0 0
vslb1 slb1 0 1.2
vslb2 slb2 0 0
vslb3 slb3 0 1.2
vslb4 slb4 0 0
vslb5 slb5 0 1.2
vslb6 slb6 0 0
vslb7 slb7 0 0
vhigh high 0 1.2

* the 20 to 80 percent slew of 0.2 ns is a full ramp of 0.3333 ns, rising at 1 ns and falling at 3 ns
vclk_d clk_d 0 pwl(0 0 0.83333n 0 1.16667n 1.2 2.83333n 1.2 3.16667n 0)
* a slew of 0.01 ns is a ramp of 0.01667 ns, at 3 ns
vclk_s clk_s 0 pwl(0 0 2.99167n 0 3.00833n 1.2)
* a slew of 1 ns is a ramp of 1.6667 ns, its middle PASS_NS or FAIL_NS before CLK
vsl7_p sl7_p 0 pwl(0 0 PASS_START 0 PASS_END 1.2)
vsl7_f sl7_f 0 pwl(0 0 FAIL_START 0 FAIL_END 1.2)

x_d clk_d wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 high slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_d miss_d vdd 0 cam_word
x_r clk_s wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 high slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_r miss_r vdd 0 cam_word
x_p clk_s wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7_p slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_p miss_p vdd 0 cam_word
x_f clk_s wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7_f slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_f miss_f vdd 0 cam_word

cmatch_d match_d 0 12f
cmiss_d miss_d 0 12f
cmatch_r match_r 0 1f
cmiss_r miss_r 0 1f
cmatch_p match_p 0 1f
cmiss_p miss_p 0 1f
cmatch_f match_f 0 1f
cmiss_f miss_f 0 1f

* the stored word, X0 and X2 holding each bit and X1 and X3 its complement
.ic v(x_d.xbit0_x0)=1.2 v(x_d.xbit0_x2)=1.2 v(x_d.xbit0_x1)=0 v(x_d.xbit0_x3)=0 v(x_d.xbit1_x0)=0 v(x_d.xbit1_x2)=0 v(x_d.xbit1_x1)=1.2 v(x_d.xbit1_x3)=1.2
+ v(x_d.xbit2_x0)=1.2 v(x_d.xbit2_x2)=1.2 v(x_d.xbit2_x1)=0 v(x_d.xbit2_x3)=0 v(x_d.xbit3_x0)=0 v(x_d.xbit3_x2)=0 v(x_d.xbit3_x1)=1.2 v(x_d.xbit3_x3)=1.2
+ v(x_d.xbit4_x0)=1.2 v(x_d.xbit4_x2)=1.2 v(x_d.xbit4_x1)=0 v(x_d.xbit4_x3)=0 v(x_d.xbit5_x0)=0 v(x_d.xbit5_x2)=0 v(x_d.xbit5_x1)=1.2 v(x_d.xbit5_x3)=1.2
+ v(x_d.xbit6_x0)=1.2 v(x_d.xbit6_x2)=1.2 v(x_d.xbit6_x1)=0 v(x_d.xbit6_x3)=0 v(x_d.xbit7_x0)=0 v(x_d.xbit7_x2)=0 v(x_d.xbit7_x1)=1.2 v(x_d.xbit7_x3)=1.2
+ v(x_r.xbit0_x0)=1.2 v(x_r.xbit0_x2)=1.2 v(x_r.xbit0_x1)=0 v(x_r.xbit0_x3)=0 v(x_r.xbit1_x0)=0 v(x_r.xbit1_x2)=0 v(x_r.xbit1_x1)=1.2 v(x_r.xbit1_x3)=1.2
+ v(x_r.xbit2_x0)=1.2 v(x_r.xbit2_x2)=1.2 v(x_r.xbit2_x1)=0 v(x_r.xbit2_x3)=0 v(x_r.xbit3_x0)=0 v(x_r.xbit3_x2)=0 v(x_r.xbit3_x1)=1.2 v(x_r.xbit3_x3)=1.2
+ v(x_r.xbit4_x0)=1.2 v(x_r.xbit4_x2)=1.2 v(x_r.xbit4_x1)=0 v(x_r.xbit4_x3)=0 v(x_r.xbit5_x0)=0 v(x_r.xbit5_x2)=0 v(x_r.xbit5_x1)=1.2 v(x_r.xbit5_x3)=1.2
+ v(x_r.xbit6_x0)=1.2 v(x_r.xbit6_x2)=1.2 v(x_r.xbit6_x1)=0 v(x_r.xbit6_x3)=0 v(x_r.xbit7_x0)=0 v(x_r.xbit7_x2)=0 v(x_r.xbit7_x1)=1.2 v(x_r.xbit7_x3)=1.2
+ v(x_p.xbit0_x0)=1.2 v(x_p.xbit0_x2)=1.2 v(x_p.xbit0_x1)=0 v(x_p.xbit0_x3)=0 v(x_p.xbit1_x0)=0 v(x_p.xbit1_x2)=0 v(x_p.xbit1_x1)=1.2 v(x_p.xbit1_x3)=1.2
+ v(x_p.xbit2_x0)=1.2 v(x_p.xbit2_x2)=1.2 v(x_p.xbit2_x1)=0 v(x_p.xbit2_x3)=0 v(x_p.xbit3_x0)=0 v(x_p.xbit3_x2)=0 v(x_p.xbit3_x1)=1.2 v(x_p.xbit3_x3)=1.2
+ v(x_p.xbit4_x0)=1.2 v(x_p.xbit4_x2)=1.2 v(x_p.xbit4_x1)=0 v(x_p.xbit4_x3)=0 v(x_p.xbit5_x0)=0 v(x_p.xbit5_x2)=0 v(x_p.xbit5_x1)=1.2 v(x_p.xbit5_x3)=1.2
+ v(x_p.xbit6_x0)=1.2 v(x_p.xbit6_x2)=1.2 v(x_p.xbit6_x1)=0 v(x_p.xbit6_x3)=0 v(x_p.xbit7_x0)=0 v(x_p.xbit7_x2)=0 v(x_p.xbit7_x1)=1.2 v(x_p.xbit7_x3)=1.2
+ v(x_f.xbit0_x0)=1.2 v(x_f.xbit0_x2)=1.2 v(x_f.xbit0_x1)=0 v(x_f.xbit0_x3)=0 v(x_f.xbit1_x0)=0 v(x_f.xbit1_x2)=0 v(x_f.xbit1_x1)=1.2 v(x_f.xbit1_x3)=1.2
+ v(x_f.xbit2_x0)=1.2 v(x_f.xbit2_x2)=1.2 v(x_f.xbit2_x1)=0 v(x_f.xbit2_x3)=0 v(x_f.xbit3_x0)=0 v(x_f.xbit3_x2)=0 v(x_f.xbit3_x1)=1.2 v(x_f.xbit3_x3)=1.2
+ v(x_f.xbit4_x0)=1.2 v(x_f.xbit4_x2)=1.2 v(x_f.xbit4_x1)=0 v(x_f.xbit4_x3)=0 v(x_f.xbit5_x0)=0 v(x_f.xbit5_x2)=0 v(x_f.xbit5_x1)=1.2 v(x_f.xbit5_x3)=1.2
+ v(x_f.xbit6_x0)=1.2 v(x_f.xbit6_x2)=1.2 v(x_f.xbit6_x1)=0 v(x_f.xbit6_x3)=0 v(x_f.xbit7_x0)=0 v(x_f.xbit7_x2)=0 v(x_f.xbit7_x1)=1.2 v(x_f.xbit7_x3)=1.2

.meas tran clock_rise when v(clk_d)=0.6 rise=1
.meas tran clock_fall when v(clk_d)=0.6 fall=1
.meas tran miss_rise when v(miss_d)=0.6 rise=1
.meas tran miss_fall when v(miss_d)=0.6 fall=1
.meas tran search_clock when v(clk_s)=0.6 rise=1
.meas tran reference_miss when v(miss_r)=0.6 rise=1
.meas tran passing_miss when v(miss_p)=0.6 rise=1
.meas tran passing_match max v(match_p) from=3n to=4.5n
.meas tran failing_miss max v(miss_f) from=3n to=4.5n
.meas tran failing_match max v(match_f) from=3n to=4.5n
.meas tran failing_cross when v(miss_f)=0.6 rise=1

.control
tran 2p 4.5n 0 20p
echo run finished
quit
.endc
.end
