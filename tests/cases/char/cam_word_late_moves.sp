* cam_word with the whole key or a write moving after the CLK rise
.lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib SECTION
.include NETLIST
.temp TEMPERATURE
.option method=gear reltol=1e-4

vvdd vdd 0 SUPPLY
vwl wl 0 0

* stored word 0x72
vbl0 bl0 0 0
vbl1 bl1 0 SUPPLY
vbl2 bl2 0 0
vbl3 bl3 0 0
vbl4 bl4 0 SUPPLY
vbl5 bl5 0 SUPPLY
vbl6 bl6 0 SUPPLY
vbl7 bl7 0 0
vblb0 blb0 0 SUPPLY
vblb1 blb1 0 0
vblb2 blb2 0 SUPPLY
vblb3 blb3 0 SUPPLY
vblb4 blb4 0 0
vblb5 blb5 0 0
vblb6 blb6 0 0
vblb7 blb7 0 SUPPLY

* the matching key
vsl0 sl0 0 0
vsl1 sl1 0 SUPPLY
vsl2 sl2 0 0
vsl3 sl3 0 0
vsl4 sl4 0 SUPPLY
vsl5 sl5 0 SUPPLY
vsl6 sl6 0 SUPPLY
vsl7 sl7 0 0
vslb0 slb0 0 SUPPLY
vslb1 slb1 0 0
vslb2 slb2 0 SUPPLY
vslb3 slb3 0 SUPPLY
vslb4 slb4 0 0
vslb5 slb5 0 0
vslb6 slb6 0 0
vslb7 slb7 0 SUPPLY

* the matching key turning to every bit differing, each bit's SL and SLB swapping
vsl0_h sl0_h 0 pwl(0 0 KEY_HOLD_START 0 KEY_HOLD_END SUPPLY)
vsl1_h sl1_h 0 pwl(0 SUPPLY KEY_HOLD_START SUPPLY KEY_HOLD_END 0)
vsl2_h sl2_h 0 pwl(0 0 KEY_HOLD_START 0 KEY_HOLD_END SUPPLY)
vsl3_h sl3_h 0 pwl(0 0 KEY_HOLD_START 0 KEY_HOLD_END SUPPLY)
vsl4_h sl4_h 0 pwl(0 SUPPLY KEY_HOLD_START SUPPLY KEY_HOLD_END 0)
vsl5_h sl5_h 0 pwl(0 SUPPLY KEY_HOLD_START SUPPLY KEY_HOLD_END 0)
vsl6_h sl6_h 0 pwl(0 SUPPLY KEY_HOLD_START SUPPLY KEY_HOLD_END 0)
vsl7_h sl7_h 0 pwl(0 0 KEY_HOLD_START 0 KEY_HOLD_END SUPPLY)
vslb0_h slb0_h 0 pwl(0 SUPPLY KEY_HOLD_START SUPPLY KEY_HOLD_END 0)
vslb1_h slb1_h 0 pwl(0 0 KEY_HOLD_START 0 KEY_HOLD_END SUPPLY)
vslb2_h slb2_h 0 pwl(0 SUPPLY KEY_HOLD_START SUPPLY KEY_HOLD_END 0)
vslb3_h slb3_h 0 pwl(0 SUPPLY KEY_HOLD_START SUPPLY KEY_HOLD_END 0)
vslb4_h slb4_h 0 pwl(0 0 KEY_HOLD_START 0 KEY_HOLD_END SUPPLY)
vslb5_h slb5_h 0 pwl(0 0 KEY_HOLD_START 0 KEY_HOLD_END SUPPLY)
vslb6_h slb6_h 0 pwl(0 0 KEY_HOLD_START 0 KEY_HOLD_END SUPPLY)
vslb7_h slb7_h 0 pwl(0 SUPPLY KEY_HOLD_START SUPPLY KEY_HOLD_END 0)

* every bit differing turning to the matching key
vsl0_s sl0_s 0 pwl(0 SUPPLY KEY_SETUP_START SUPPLY KEY_SETUP_END 0)
vsl1_s sl1_s 0 pwl(0 0 KEY_SETUP_START 0 KEY_SETUP_END SUPPLY)
vsl2_s sl2_s 0 pwl(0 SUPPLY KEY_SETUP_START SUPPLY KEY_SETUP_END 0)
vsl3_s sl3_s 0 pwl(0 SUPPLY KEY_SETUP_START SUPPLY KEY_SETUP_END 0)
vsl4_s sl4_s 0 pwl(0 0 KEY_SETUP_START 0 KEY_SETUP_END SUPPLY)
vsl5_s sl5_s 0 pwl(0 0 KEY_SETUP_START 0 KEY_SETUP_END SUPPLY)
vsl6_s sl6_s 0 pwl(0 0 KEY_SETUP_START 0 KEY_SETUP_END SUPPLY)
vsl7_s sl7_s 0 pwl(0 SUPPLY KEY_SETUP_START SUPPLY KEY_SETUP_END 0)
vslb0_s slb0_s 0 pwl(0 0 KEY_SETUP_START 0 KEY_SETUP_END SUPPLY)
vslb1_s slb1_s 0 pwl(0 SUPPLY KEY_SETUP_START SUPPLY KEY_SETUP_END 0)
vslb2_s slb2_s 0 pwl(0 0 KEY_SETUP_START 0 KEY_SETUP_END SUPPLY)
vslb3_s slb3_s 0 pwl(0 0 KEY_SETUP_START 0 KEY_SETUP_END SUPPLY)
vslb4_s slb4_s 0 pwl(0 SUPPLY KEY_SETUP_START SUPPLY KEY_SETUP_END 0)
vslb5_s slb5_s 0 pwl(0 SUPPLY KEY_SETUP_START SUPPLY KEY_SETUP_END 0)
vslb6_s slb6_s 0 pwl(0 SUPPLY KEY_SETUP_START SUPPLY KEY_SETUP_END 0)
vslb7_s slb7_s 0 pwl(0 0 KEY_SETUP_START 0 KEY_SETUP_END SUPPLY)

* a write of the complement word, its data turned before WL rises
vbl0_w bl0_w 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vbl1_w bl1_w 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vbl2_w bl2_w 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vbl3_w bl3_w 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vbl4_w bl4_w 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vbl5_w bl5_w 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vbl6_w bl6_w 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vbl7_w bl7_w 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vblb0_w blb0_w 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vblb1_w blb1_w 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vblb2_w blb2_w 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vblb3_w blb3_w 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vblb4_w blb4_w 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vblb5_w blb5_w 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vblb6_w blb6_w 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vblb7_w blb7_w 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vwl_w wl_w 0 pwl(0 0 WRITE_START 0 WRITE_END SUPPLY WRITE_FALL_START SUPPLY WRITE_FALL_END 0)

* a slew of 0.01 ns is a ramp of 0.01667 ns, CLK at 0.2 ns
vclk clk 0 pwl(0 0 0.191667n 0 0.208333n SUPPLY)

x_r clk wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_r miss_r vdd 0 cam_word
x_h clk wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0_h sl1_h sl2_h sl3_h sl4_h sl5_h sl6_h sl7_h slb0_h slb1_h slb2_h slb3_h slb4_h slb5_h slb6_h slb7_h match_h miss_h vdd 0 cam_word
x_s clk wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0_s sl1_s sl2_s sl3_s sl4_s sl5_s sl6_s sl7_s slb0_s slb1_s slb2_s slb3_s slb4_s slb5_s slb6_s slb7_s match_s miss_s vdd 0 cam_word
x_w clk wl_w bl0_w bl1_w bl2_w bl3_w bl4_w bl5_w bl6_w bl7_w blb0_w blb1_w blb2_w blb3_w blb4_w blb5_w blb6_w blb7_w
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_w miss_w vdd 0 cam_word

cmatch_r match_r 0 1f
cmiss_r miss_r 0 1f
cmatch_h match_h 0 1f
cmiss_h miss_h 0 1f
cmatch_s match_s 0 1f
cmiss_s miss_s 0 1f
cmatch_w match_w 0 1f
cmiss_w miss_w 0 1f

.ic v(x_r.xbit0_x0)=0 v(x_r.xbit0_x2)=0 v(x_r.xbit0_x1)=SUPPLY v(x_r.xbit0_x3)=SUPPLY v(x_r.xbit1_x0)=SUPPLY v(x_r.xbit1_x2)=SUPPLY v(x_r.xbit1_x1)=0 v(x_r.xbit1_x3)=0
+ v(x_r.xbit2_x0)=0 v(x_r.xbit2_x2)=0 v(x_r.xbit2_x1)=SUPPLY v(x_r.xbit2_x3)=SUPPLY v(x_r.xbit3_x0)=0 v(x_r.xbit3_x2)=0 v(x_r.xbit3_x1)=SUPPLY v(x_r.xbit3_x3)=SUPPLY
+ v(x_r.xbit4_x0)=SUPPLY v(x_r.xbit4_x2)=SUPPLY v(x_r.xbit4_x1)=0 v(x_r.xbit4_x3)=0 v(x_r.xbit5_x0)=SUPPLY v(x_r.xbit5_x2)=SUPPLY v(x_r.xbit5_x1)=0 v(x_r.xbit5_x3)=0
+ v(x_r.xbit6_x0)=SUPPLY v(x_r.xbit6_x2)=SUPPLY v(x_r.xbit6_x1)=0 v(x_r.xbit6_x3)=0 v(x_r.xbit7_x0)=0 v(x_r.xbit7_x2)=0 v(x_r.xbit7_x1)=SUPPLY v(x_r.xbit7_x3)=SUPPLY
+ v(x_h.xbit0_x0)=0 v(x_h.xbit0_x2)=0 v(x_h.xbit0_x1)=SUPPLY v(x_h.xbit0_x3)=SUPPLY v(x_h.xbit1_x0)=SUPPLY v(x_h.xbit1_x2)=SUPPLY v(x_h.xbit1_x1)=0 v(x_h.xbit1_x3)=0
+ v(x_h.xbit2_x0)=0 v(x_h.xbit2_x2)=0 v(x_h.xbit2_x1)=SUPPLY v(x_h.xbit2_x3)=SUPPLY v(x_h.xbit3_x0)=0 v(x_h.xbit3_x2)=0 v(x_h.xbit3_x1)=SUPPLY v(x_h.xbit3_x3)=SUPPLY
+ v(x_h.xbit4_x0)=SUPPLY v(x_h.xbit4_x2)=SUPPLY v(x_h.xbit4_x1)=0 v(x_h.xbit4_x3)=0 v(x_h.xbit5_x0)=SUPPLY v(x_h.xbit5_x2)=SUPPLY v(x_h.xbit5_x1)=0 v(x_h.xbit5_x3)=0
+ v(x_h.xbit6_x0)=SUPPLY v(x_h.xbit6_x2)=SUPPLY v(x_h.xbit6_x1)=0 v(x_h.xbit6_x3)=0 v(x_h.xbit7_x0)=0 v(x_h.xbit7_x2)=0 v(x_h.xbit7_x1)=SUPPLY v(x_h.xbit7_x3)=SUPPLY
+ v(x_s.xbit0_x0)=0 v(x_s.xbit0_x2)=0 v(x_s.xbit0_x1)=SUPPLY v(x_s.xbit0_x3)=SUPPLY v(x_s.xbit1_x0)=SUPPLY v(x_s.xbit1_x2)=SUPPLY v(x_s.xbit1_x1)=0 v(x_s.xbit1_x3)=0
+ v(x_s.xbit2_x0)=0 v(x_s.xbit2_x2)=0 v(x_s.xbit2_x1)=SUPPLY v(x_s.xbit2_x3)=SUPPLY v(x_s.xbit3_x0)=0 v(x_s.xbit3_x2)=0 v(x_s.xbit3_x1)=SUPPLY v(x_s.xbit3_x3)=SUPPLY
+ v(x_s.xbit4_x0)=SUPPLY v(x_s.xbit4_x2)=SUPPLY v(x_s.xbit4_x1)=0 v(x_s.xbit4_x3)=0 v(x_s.xbit5_x0)=SUPPLY v(x_s.xbit5_x2)=SUPPLY v(x_s.xbit5_x1)=0 v(x_s.xbit5_x3)=0
+ v(x_s.xbit6_x0)=SUPPLY v(x_s.xbit6_x2)=SUPPLY v(x_s.xbit6_x1)=0 v(x_s.xbit6_x3)=0 v(x_s.xbit7_x0)=0 v(x_s.xbit7_x2)=0 v(x_s.xbit7_x1)=SUPPLY v(x_s.xbit7_x3)=SUPPLY
+ v(x_w.xbit0_x0)=0 v(x_w.xbit0_x2)=0 v(x_w.xbit0_x1)=SUPPLY v(x_w.xbit0_x3)=SUPPLY v(x_w.xbit1_x0)=SUPPLY v(x_w.xbit1_x2)=SUPPLY v(x_w.xbit1_x1)=0 v(x_w.xbit1_x3)=0
+ v(x_w.xbit2_x0)=0 v(x_w.xbit2_x2)=0 v(x_w.xbit2_x1)=SUPPLY v(x_w.xbit2_x3)=SUPPLY v(x_w.xbit3_x0)=0 v(x_w.xbit3_x2)=0 v(x_w.xbit3_x1)=SUPPLY v(x_w.xbit3_x3)=SUPPLY
+ v(x_w.xbit4_x0)=SUPPLY v(x_w.xbit4_x2)=SUPPLY v(x_w.xbit4_x1)=0 v(x_w.xbit4_x3)=0 v(x_w.xbit5_x0)=SUPPLY v(x_w.xbit5_x2)=SUPPLY v(x_w.xbit5_x1)=0 v(x_w.xbit5_x3)=0
+ v(x_w.xbit6_x0)=SUPPLY v(x_w.xbit6_x2)=SUPPLY v(x_w.xbit6_x1)=0 v(x_w.xbit6_x3)=0 v(x_w.xbit7_x0)=0 v(x_w.xbit7_x2)=0 v(x_w.xbit7_x1)=SUPPLY v(x_w.xbit7_x3)=SUPPLY

.meas tran clock when v(clk)=HALF rise=1
.meas tran reference_match when v(match_r)=HALF rise=1
.meas tran reference_miss max v(miss_r) from=0.2n to=2.4n
.meas tran key_hold_match when v(match_h)=HALF rise=1
.meas tran key_hold_miss max v(miss_h) from=0.2n to=2.4n
.meas tran key_setup_match when v(match_s)=HALF rise=1
.meas tran key_setup_miss max v(miss_s) from=0.2n to=2.4n
.meas tran write_match when v(match_w)=HALF rise=1
.meas tran write_miss max v(miss_w) from=0.2n to=2.4n

.control
tran 2p 2.4n 0 20p
echo run finished
quit
.endc
.end
