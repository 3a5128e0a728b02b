* cam_word full match after a far-bit miss, written apart from the characteriser
.lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib SECTION
.include NETLIST
.temp TEMPERATURE
.option method=gear reltol=1e-4

vvdd vdd 0 SUPPLY
vwl wl 0 0
vbl0 bl0 0 0
vbl1 bl1 0 SUPPLY
vbl2 bl2 0 0
vbl3 bl3 0 0
vbl4 bl4 0 SUPPLY
vbl5 bl5 0 SUPPLY
vbl6 bl6 0 0
vbl7 bl7 0 SUPPLY
vblb0 blb0 0 SUPPLY
vblb1 blb1 0 0
vblb2 blb2 0 SUPPLY
vblb3 blb3 0 SUPPLY
vblb4 blb4 0 0
vblb5 blb5 0 0
vblb6 blb6 0 SUPPLY
vblb7 blb7 0 0
vsl0 sl0 0 0
vsl1 sl1 0 SUPPLY
vsl2 sl2 0 0
vsl3 sl3 0 0
vsl4 sl4 0 SUPPLY
vsl5 sl5 0 SUPPLY
vsl6 sl6 0 0
vslb0 slb0 0 SUPPLY
vslb1 slb1 0 0
vslb2 slb2 0 SUPPLY
vslb3 slb3 0 SUPPLY
vslb4 slb4 0 0
vslb5 slb5 0 0
vslb6 slb6 0 SUPPLY

* search key, bit 7 missing on the first CLK rise and every bit agreeing on the second
vsl7 sl7 0 pwl(0 0 KEY_START 0 KEY_END SUPPLY)
vslb7 slb7 0 pwl(0 SUPPLY KEY_START SUPPLY KEY_END 0)
* CLK at the Liberty's shortest phases
vclk clk 0 pwl(0 0 RISE1_START 0 RISE1_END SUPPLY FALL1_START SUPPLY FALL1_END 0
+ RISE2_START 0 RISE2_END SUPPLY FALL2_START SUPPLY FALL2_END 0)

x_a clk wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_a miss_a vdd 0 cam_word
x_b clk wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_b miss_b vdd 0 cam_word

* loads of 1 and 12 fF
cmatch_a match_a 0 1f
cmiss_a miss_a 0 1f
cmatch_b match_b 0 12f
cmiss_b miss_b 0 12f

* MATCH over the supply, for its 20 and 80 percent points
bshare_a share_a 0 v=v(match_a)/SUPPLY
bshare_b share_b 0 v=v(match_b)/SUPPLY

* stored word 0xB2, X0 and X2 holding each bit and X1 and X3 its complement
.ic v(x_a.xbit0_x0)=0 v(x_a.xbit0_x2)=0 v(x_a.xbit0_x1)=SUPPLY v(x_a.xbit0_x3)=SUPPLY
+ v(x_a.xbit1_x0)=SUPPLY v(x_a.xbit1_x2)=SUPPLY v(x_a.xbit1_x1)=0 v(x_a.xbit1_x3)=0
+ v(x_a.xbit2_x0)=0 v(x_a.xbit2_x2)=0 v(x_a.xbit2_x1)=SUPPLY v(x_a.xbit2_x3)=SUPPLY
+ v(x_a.xbit3_x0)=0 v(x_a.xbit3_x2)=0 v(x_a.xbit3_x1)=SUPPLY v(x_a.xbit3_x3)=SUPPLY
+ v(x_a.xbit4_x0)=SUPPLY v(x_a.xbit4_x2)=SUPPLY v(x_a.xbit4_x1)=0 v(x_a.xbit4_x3)=0
+ v(x_a.xbit5_x0)=SUPPLY v(x_a.xbit5_x2)=SUPPLY v(x_a.xbit5_x1)=0 v(x_a.xbit5_x3)=0
+ v(x_a.xbit6_x0)=0 v(x_a.xbit6_x2)=0 v(x_a.xbit6_x1)=SUPPLY v(x_a.xbit6_x3)=SUPPLY
+ v(x_a.xbit7_x0)=SUPPLY v(x_a.xbit7_x2)=SUPPLY v(x_a.xbit7_x1)=0 v(x_a.xbit7_x3)=0
+ v(x_b.xbit0_x0)=0 v(x_b.xbit0_x2)=0 v(x_b.xbit0_x1)=SUPPLY v(x_b.xbit0_x3)=SUPPLY
+ v(x_b.xbit1_x0)=SUPPLY v(x_b.xbit1_x2)=SUPPLY v(x_b.xbit1_x1)=0 v(x_b.xbit1_x3)=0
+ v(x_b.xbit2_x0)=0 v(x_b.xbit2_x2)=0 v(x_b.xbit2_x1)=SUPPLY v(x_b.xbit2_x3)=SUPPLY
+ v(x_b.xbit3_x0)=0 v(x_b.xbit3_x2)=0 v(x_b.xbit3_x1)=SUPPLY v(x_b.xbit3_x3)=SUPPLY
+ v(x_b.xbit4_x0)=SUPPLY v(x_b.xbit4_x2)=SUPPLY v(x_b.xbit4_x1)=0 v(x_b.xbit4_x3)=0
+ v(x_b.xbit5_x0)=SUPPLY v(x_b.xbit5_x2)=SUPPLY v(x_b.xbit5_x1)=0 v(x_b.xbit5_x3)=0
+ v(x_b.xbit6_x0)=0 v(x_b.xbit6_x2)=0 v(x_b.xbit6_x1)=SUPPLY v(x_b.xbit6_x3)=SUPPLY
+ v(x_b.xbit7_x0)=SUPPLY v(x_b.xbit7_x2)=SUPPLY v(x_b.xbit7_x1)=0 v(x_b.xbit7_x3)=0

.meas tran clock_rise when v(clk)=HALF rise=2
.meas tran first_fall when v(clk)=HALF fall=1
.meas tran second_fall when v(clk)=HALF fall=2
.meas tran first_miss_a when v(miss_a)=HALF rise=1
.meas tran first_match_a max v(match_a) from=0 to=FALL1_START
.meas tran second_miss_a max v(miss_a) from=RISE2_START to=FALL2_START
.meas tran low_a when v(share_a)=0.2 rise=1 td=RISE2_START
.meas tran half_a when v(match_a)=HALF rise=1 td=RISE2_START
.meas tran high_a when v(share_a)=0.8 rise=1 td=RISE2_START
.meas tran first_miss_b when v(miss_b)=HALF rise=1
.meas tran first_match_b max v(match_b) from=0 to=FALL1_START
.meas tran second_miss_b max v(miss_b) from=RISE2_START to=FALL2_START
.meas tran low_b when v(share_b)=0.2 rise=1 td=RISE2_START
.meas tran half_b when v(match_b)=HALF rise=1 td=RISE2_START
.meas tran high_b when v(share_b)=0.8 rise=1 td=RISE2_START

.control
tran 2p 8n 0 10p
echo run finished
quit
.endc
.end
