* cam_word hold of the whole key to the CLK rise at tt
.lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include NETLIST
.temp 25
.option method=gear reltol=1e-4

vvdd vdd 0 1.2
vwl wl 0 0

* stored word 0x55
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

* the matching key, and the same key turning to every bit differing, each bit's SL and SLB swapping
vsl0 sl0 0 1.2
vsl1 sl1 0 0
vsl2 sl2 0 1.2
vsl3 sl3 0 0
vsl4 sl4 0 1.2
vsl5 sl5 0 0
vsl6 sl6 0 1.2
vsl7 sl7 0 0
vslb0 slb0 0 0
vslb1 slb1 0 1.2
vslb2 slb2 0 0
vslb3 slb3 0 1.2
vslb4 slb4 0 0
vslb5 slb5 0 1.2
vslb6 slb6 0 0
vslb7 slb7 0 1.2
vsl0_p sl0_p 0 pwl(0 1.2 PASS_START 1.2 PASS_END 0)
vsl1_p sl1_p 0 pwl(0 0 PASS_START 0 PASS_END 1.2)
vsl2_p sl2_p 0 pwl(0 1.2 PASS_START 1.2 PASS_END 0)
vsl3_p sl3_p 0 pwl(0 0 PASS_START 0 PASS_END 1.2)
vsl4_p sl4_p 0 pwl(0 1.2 PASS_START 1.2 PASS_END 0)
vsl5_p sl5_p 0 pwl(0 0 PASS_START 0 PASS_END 1.2)
vsl6_p sl6_p 0 pwl(0 1.2 PASS_START 1.2 PASS_END 0)
vsl7_p sl7_p 0 pwl(0 0 PASS_START 0 PASS_END 1.2)
vslb0_p slb0_p 0 pwl(0 0 PASS_START 0 PASS_END 1.2)
vslb1_p slb1_p 0 pwl(0 1.2 PASS_START 1.2 PASS_END 0)
vslb2_p slb2_p 0 pwl(0 0 PASS_START 0 PASS_END 1.2)
vslb3_p slb3_p 0 pwl(0 1.2 PASS_START 1.2 PASS_END 0)
vslb4_p slb4_p 0 pwl(0 0 PASS_START 0 PASS_END 1.2)
vslb5_p slb5_p 0 pwl(0 1.2 PASS_START 1.2 PASS_END 0)
vslb6_p slb6_p 0 pwl(0 0 PASS_START 0 PASS_END 1.2)
vslb7_p slb7_p 0 pwl(0 1.2 PASS_START 1.2 PASS_END 0)
vsl0_f sl0_f 0 pwl(0 1.2 FAIL_START 1.2 FAIL_END 0)
vsl1_f sl1_f 0 pwl(0 0 FAIL_START 0 FAIL_END 1.2)
vsl2_f sl2_f 0 pwl(0 1.2 FAIL_START 1.2 FAIL_END 0)
vsl3_f sl3_f 0 pwl(0 0 FAIL_START 0 FAIL_END 1.2)
vsl4_f sl4_f 0 pwl(0 1.2 FAIL_START 1.2 FAIL_END 0)
vsl5_f sl5_f 0 pwl(0 0 FAIL_START 0 FAIL_END 1.2)
vsl6_f sl6_f 0 pwl(0 1.2 FAIL_START 1.2 FAIL_END 0)
vsl7_f sl7_f 0 pwl(0 0 FAIL_START 0 FAIL_END 1.2)
vslb0_f slb0_f 0 pwl(0 0 FAIL_START 0 FAIL_END 1.2)
vslb1_f slb1_f 0 pwl(0 1.2 FAIL_START 1.2 FAIL_END 0)
vslb2_f slb2_f 0 pwl(0 0 FAIL_START 0 FAIL_END 1.2)
vslb3_f slb3_f 0 pwl(0 1.2 FAIL_START 1.2 FAIL_END 0)
vslb4_f slb4_f 0 pwl(0 0 FAIL_START 0 FAIL_END 1.2)
vslb5_f slb5_f 0 pwl(0 1.2 FAIL_START 1.2 FAIL_END 0)
vslb6_f slb6_f 0 pwl(0 0 FAIL_START 0 FAIL_END 1.2)
vslb7_f slb7_f 0 pwl(0 1.2 FAIL_START 1.2 FAIL_END 0)

* a slew of 0.01 ns is a ramp of 0.01667 ns, CLK at 0.2 ns
vclk clk 0 pwl(0 0 0.191667n 0 0.208333n 1.2)

x_r clk wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_r miss_r vdd 0 cam_word
x_p clk wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0_p sl1_p sl2_p sl3_p sl4_p sl5_p sl6_p sl7_p slb0_p slb1_p slb2_p slb3_p slb4_p slb5_p slb6_p slb7_p match_p miss_p vdd 0 cam_word
x_f clk wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0_f sl1_f sl2_f sl3_f sl4_f sl5_f sl6_f sl7_f slb0_f slb1_f slb2_f slb3_f slb4_f slb5_f slb6_f slb7_f match_f miss_f vdd 0 cam_word

cmatch_r match_r 0 1f
cmiss_r miss_r 0 1f
cmatch_p match_p 0 1f
cmiss_p miss_p 0 1f
cmatch_f match_f 0 1f
cmiss_f miss_f 0 1f

.ic v(x_r.xbit0_x0)=1.2 v(x_r.xbit0_x2)=1.2 v(x_r.xbit0_x1)=0 v(x_r.xbit0_x3)=0 v(x_r.xbit1_x0)=0 v(x_r.xbit1_x2)=0 v(x_r.xbit1_x1)=1.2 v(x_r.xbit1_x3)=1.2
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

.meas tran clock when v(clk)=0.6 rise=1
.meas tran reference_match when v(match_r)=0.6 rise=1
.meas tran reference_miss max v(miss_r) from=0.2n to=1.3n
.meas tran passing_match when v(match_p)=0.6 rise=1
.meas tran passing_miss max v(miss_p) from=0.2n to=1.3n
.meas tran failing_match when v(match_f)=0.6 rise=1
.meas tran failing_miss max v(miss_f) from=0.2n to=1.3n

.control
tran 2p 1.3n 0 20p
echo run finished
quit
.endc
.end
