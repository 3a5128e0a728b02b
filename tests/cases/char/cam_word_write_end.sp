* cam_word WL fall to CLK rise at tt
.lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include NETLIST
.temp 25
.option method=gear reltol=1e-4

vvdd vdd 0 1.2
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
* far-end miss at bit 7, or a full match
vsl7_miss sl7_miss 0 1.2
vslb7_miss slb7_miss 0 0
vsl7_match sl7_match 0 0
vslb7_match slb7_match 0 1.2

* both slews 0.01 ns, a ramp of 0.01667 ns, CLK at 1 ns
vclk clk 0 pwl(0 0 0.991667n 0 1.008333n 1.2)
vwl_p wl_p 0 pwl(0 0 0.2n 0 0.216667n 1.2 PASS_START 1.2 PASS_END 0)
vwl_f wl_f 0 pwl(0 0 0.2n 0 0.216667n 1.2 FAIL_START 1.2 FAIL_END 0)

* the references keep WL low, the others write the stored word again
x_r_miss clk 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7_miss slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7_miss match_r_miss miss_r_miss vdd 0 cam_word
x_r_match clk 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7_match slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7_match match_r_match miss_r_match vdd 0 cam_word
x_p_miss clk wl_p bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7_miss slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7_miss match_p_miss miss_p_miss vdd 0 cam_word
x_p_match clk wl_p bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7_match slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7_match match_p_match miss_p_match vdd 0 cam_word
x_f_miss clk wl_f bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7_miss slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7_miss match_f_miss miss_f_miss vdd 0 cam_word
x_f_match clk wl_f bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7_match slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7_match match_f_match miss_f_match vdd 0 cam_word

cmatch_r_miss match_r_miss 0 1f
cmiss_r_miss miss_r_miss 0 1f
cmatch_r_match match_r_match 0 1f
cmiss_r_match miss_r_match 0 1f
cmatch_p_miss match_p_miss 0 1f
cmiss_p_miss miss_p_miss 0 1f
cmatch_p_match match_p_match 0 1f
cmiss_p_match miss_p_match 0 1f
cmatch_f_miss match_f_miss 0 1f
cmiss_f_miss miss_f_miss 0 1f
cmatch_f_match match_f_match 0 1f
cmiss_f_match miss_f_match 0 1f

* stored word 0x55
.ic v(x_r_miss.xbit0_x0)=1.2 v(x_r_miss.xbit0_x1)=0 v(x_r_miss.xbit0_x2)=1.2 v(x_r_miss.xbit0_x3)=0 v(x_r_miss.xbit1_x0)=0 v(x_r_miss.xbit1_x1)=1.2 v(x_r_miss.xbit1_x2)=0 v(x_r_miss.xbit1_x3)=1.2
+ v(x_r_miss.xbit2_x0)=1.2 v(x_r_miss.xbit2_x1)=0 v(x_r_miss.xbit2_x2)=1.2 v(x_r_miss.xbit2_x3)=0 v(x_r_miss.xbit3_x0)=0 v(x_r_miss.xbit3_x1)=1.2 v(x_r_miss.xbit3_x2)=0 v(x_r_miss.xbit3_x3)=1.2
+ v(x_r_miss.xbit4_x0)=1.2 v(x_r_miss.xbit4_x1)=0 v(x_r_miss.xbit4_x2)=1.2 v(x_r_miss.xbit4_x3)=0 v(x_r_miss.xbit5_x0)=0 v(x_r_miss.xbit5_x1)=1.2 v(x_r_miss.xbit5_x2)=0 v(x_r_miss.xbit5_x3)=1.2
+ v(x_r_miss.xbit6_x0)=1.2 v(x_r_miss.xbit6_x1)=0 v(x_r_miss.xbit6_x2)=1.2 v(x_r_miss.xbit6_x3)=0 v(x_r_miss.xbit7_x0)=0 v(x_r_miss.xbit7_x1)=1.2 v(x_r_miss.xbit7_x2)=0 v(x_r_miss.xbit7_x3)=1.2
+ v(x_r_match.xbit0_x0)=1.2 v(x_r_match.xbit0_x1)=0 v(x_r_match.xbit0_x2)=1.2 v(x_r_match.xbit0_x3)=0 v(x_r_match.xbit1_x0)=0 v(x_r_match.xbit1_x1)=1.2 v(x_r_match.xbit1_x2)=0 v(x_r_match.xbit1_x3)=1.2
+ v(x_r_match.xbit2_x0)=1.2 v(x_r_match.xbit2_x1)=0 v(x_r_match.xbit2_x2)=1.2 v(x_r_match.xbit2_x3)=0 v(x_r_match.xbit3_x0)=0 v(x_r_match.xbit3_x1)=1.2 v(x_r_match.xbit3_x2)=0 v(x_r_match.xbit3_x3)=1.2
+ v(x_r_match.xbit4_x0)=1.2 v(x_r_match.xbit4_x1)=0 v(x_r_match.xbit4_x2)=1.2 v(x_r_match.xbit4_x3)=0 v(x_r_match.xbit5_x0)=0 v(x_r_match.xbit5_x1)=1.2 v(x_r_match.xbit5_x2)=0 v(x_r_match.xbit5_x3)=1.2
+ v(x_r_match.xbit6_x0)=1.2 v(x_r_match.xbit6_x1)=0 v(x_r_match.xbit6_x2)=1.2 v(x_r_match.xbit6_x3)=0 v(x_r_match.xbit7_x0)=0 v(x_r_match.xbit7_x1)=1.2 v(x_r_match.xbit7_x2)=0 v(x_r_match.xbit7_x3)=1.2
+ v(x_p_miss.xbit0_x0)=1.2 v(x_p_miss.xbit0_x1)=0 v(x_p_miss.xbit0_x2)=1.2 v(x_p_miss.xbit0_x3)=0 v(x_p_miss.xbit1_x0)=0 v(x_p_miss.xbit1_x1)=1.2 v(x_p_miss.xbit1_x2)=0 v(x_p_miss.xbit1_x3)=1.2
+ v(x_p_miss.xbit2_x0)=1.2 v(x_p_miss.xbit2_x1)=0 v(x_p_miss.xbit2_x2)=1.2 v(x_p_miss.xbit2_x3)=0 v(x_p_miss.xbit3_x0)=0 v(x_p_miss.xbit3_x1)=1.2 v(x_p_miss.xbit3_x2)=0 v(x_p_miss.xbit3_x3)=1.2
+ v(x_p_miss.xbit4_x0)=1.2 v(x_p_miss.xbit4_x1)=0 v(x_p_miss.xbit4_x2)=1.2 v(x_p_miss.xbit4_x3)=0 v(x_p_miss.xbit5_x0)=0 v(x_p_miss.xbit5_x1)=1.2 v(x_p_miss.xbit5_x2)=0 v(x_p_miss.xbit5_x3)=1.2
+ v(x_p_miss.xbit6_x0)=1.2 v(x_p_miss.xbit6_x1)=0 v(x_p_miss.xbit6_x2)=1.2 v(x_p_miss.xbit6_x3)=0 v(x_p_miss.xbit7_x0)=0 v(x_p_miss.xbit7_x1)=1.2 v(x_p_miss.xbit7_x2)=0 v(x_p_miss.xbit7_x3)=1.2
+ v(x_p_match.xbit0_x0)=1.2 v(x_p_match.xbit0_x1)=0 v(x_p_match.xbit0_x2)=1.2 v(x_p_match.xbit0_x3)=0 v(x_p_match.xbit1_x0)=0 v(x_p_match.xbit1_x1)=1.2 v(x_p_match.xbit1_x2)=0 v(x_p_match.xbit1_x3)=1.2
+ v(x_p_match.xbit2_x0)=1.2 v(x_p_match.xbit2_x1)=0 v(x_p_match.xbit2_x2)=1.2 v(x_p_match.xbit2_x3)=0 v(x_p_match.xbit3_x0)=0 v(x_p_match.xbit3_x1)=1.2 v(x_p_match.xbit3_x2)=0 v(x_p_match.xbit3_x3)=1.2
+ v(x_p_match.xbit4_x0)=1.2 v(x_p_match.xbit4_x1)=0 v(x_p_match.xbit4_x2)=1.2 v(x_p_match.xbit4_x3)=0 v(x_p_match.xbit5_x0)=0 v(x_p_match.xbit5_x1)=1.2 v(x_p_match.xbit5_x2)=0 v(x_p_match.xbit5_x3)=1.2
+ v(x_p_match.xbit6_x0)=1.2 v(x_p_match.xbit6_x1)=0 v(x_p_match.xbit6_x2)=1.2 v(x_p_match.xbit6_x3)=0 v(x_p_match.xbit7_x0)=0 v(x_p_match.xbit7_x1)=1.2 v(x_p_match.xbit7_x2)=0 v(x_p_match.xbit7_x3)=1.2
+ v(x_f_miss.xbit0_x0)=1.2 v(x_f_miss.xbit0_x1)=0 v(x_f_miss.xbit0_x2)=1.2 v(x_f_miss.xbit0_x3)=0 v(x_f_miss.xbit1_x0)=0 v(x_f_miss.xbit1_x1)=1.2 v(x_f_miss.xbit1_x2)=0 v(x_f_miss.xbit1_x3)=1.2
+ v(x_f_miss.xbit2_x0)=1.2 v(x_f_miss.xbit2_x1)=0 v(x_f_miss.xbit2_x2)=1.2 v(x_f_miss.xbit2_x3)=0 v(x_f_miss.xbit3_x0)=0 v(x_f_miss.xbit3_x1)=1.2 v(x_f_miss.xbit3_x2)=0 v(x_f_miss.xbit3_x3)=1.2
+ v(x_f_miss.xbit4_x0)=1.2 v(x_f_miss.xbit4_x1)=0 v(x_f_miss.xbit4_x2)=1.2 v(x_f_miss.xbit4_x3)=0 v(x_f_miss.xbit5_x0)=0 v(x_f_miss.xbit5_x1)=1.2 v(x_f_miss.xbit5_x2)=0 v(x_f_miss.xbit5_x3)=1.2
+ v(x_f_miss.xbit6_x0)=1.2 v(x_f_miss.xbit6_x1)=0 v(x_f_miss.xbit6_x2)=1.2 v(x_f_miss.xbit6_x3)=0 v(x_f_miss.xbit7_x0)=0 v(x_f_miss.xbit7_x1)=1.2 v(x_f_miss.xbit7_x2)=0 v(x_f_miss.xbit7_x3)=1.2
+ v(x_f_match.xbit0_x0)=1.2 v(x_f_match.xbit0_x1)=0 v(x_f_match.xbit0_x2)=1.2 v(x_f_match.xbit0_x3)=0 v(x_f_match.xbit1_x0)=0 v(x_f_match.xbit1_x1)=1.2 v(x_f_match.xbit1_x2)=0 v(x_f_match.xbit1_x3)=1.2
+ v(x_f_match.xbit2_x0)=1.2 v(x_f_match.xbit2_x1)=0 v(x_f_match.xbit2_x2)=1.2 v(x_f_match.xbit2_x3)=0 v(x_f_match.xbit3_x0)=0 v(x_f_match.xbit3_x1)=1.2 v(x_f_match.xbit3_x2)=0 v(x_f_match.xbit3_x3)=1.2
+ v(x_f_match.xbit4_x0)=1.2 v(x_f_match.xbit4_x1)=0 v(x_f_match.xbit4_x2)=1.2 v(x_f_match.xbit4_x3)=0 v(x_f_match.xbit5_x0)=0 v(x_f_match.xbit5_x1)=1.2 v(x_f_match.xbit5_x2)=0 v(x_f_match.xbit5_x3)=1.2
+ v(x_f_match.xbit6_x0)=1.2 v(x_f_match.xbit6_x1)=0 v(x_f_match.xbit6_x2)=1.2 v(x_f_match.xbit6_x3)=0 v(x_f_match.xbit7_x0)=0 v(x_f_match.xbit7_x1)=1.2 v(x_f_match.xbit7_x2)=0 v(x_f_match.xbit7_x3)=1.2

.meas tran clock when v(clk)=0.6 rise=1
.meas tran reference_miss_rise when v(miss_r_miss)=0.6 rise=1 td=1n
.meas tran reference_miss_stray max v(match_r_miss) from=1n to=2.5n
.meas tran reference_match_rise when v(match_r_match)=0.6 rise=1 td=1n
.meas tran reference_match_stray max v(miss_r_match) from=1n to=2.5n
.meas tran passing_miss_rise when v(miss_p_miss)=0.6 rise=1 td=1n
.meas tran passing_miss_stray max v(match_p_miss) from=1n to=2.5n
.meas tran passing_match_rise when v(match_p_match)=0.6 rise=1 td=1n
.meas tran passing_match_stray max v(miss_p_match) from=1n to=2.5n
.meas tran failing_miss_rise when v(miss_f_miss)=0.6 rise=1 td=1n
.meas tran failing_miss_stray max v(match_f_miss) from=1n to=2.5n
.meas tran failing_match_rise when v(match_f_match)=0.6 rise=1 td=1n
.meas tran failing_match_stray max v(miss_f_match) from=1n to=2.5n

.control
tran 2p 2.5n 0 20p
echo run finished
quit
.endc
.end
