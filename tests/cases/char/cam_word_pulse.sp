* cam_word shortest WL pulse at tt
.lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include NETLIST
.temp 25
.option method=gear reltol=1e-4

vvdd vdd 0 1.2
vclk clk 0 0
vbl0 bl0 0 0
vbl1 bl1 0 1.2
vbl2 bl2 0 0
vbl3 bl3 0 1.2
vbl4 bl4 0 0
vbl5 bl5 0 1.2
vbl6 bl6 0 0
vbl7 bl7 0 1.2
vblb0 blb0 0 1.2
vblb1 blb1 0 0
vblb2 blb2 0 1.2
vblb3 blb3 0 0
vblb4 blb4 0 1.2
vblb5 blb5 0 0
vblb6 blb6 0 1.2
vblb7 blb7 0 0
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

* WL rises at 0.1 ns with a slew of 0.01 ns, a ramp of 0.01667 ns, and falls after the pulse
vwl_p wl_p 0 pwl(0 0 0.091667n 0 0.108333n 1.2 PASSING_START 1.2 PASSING_END 0)
vwl_f wl_f 0 pwl(0 0 0.091667n 0 0.108333n 1.2 FAILING_START 1.2 FAILING_END 0)

x_p clk wl_p bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_p miss_p vdd 0 cam_word
x_f clk wl_f bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match_f miss_f vdd 0 cam_word

cmatch_p match_p 0 1f
cmiss_p miss_p 0 1f
cmatch_f match_f 0 1f
cmiss_f miss_f 0 1f

* stored word 0x55, the data 0xAA
.ic v(x_p.xbit0_x0)=1.2 v(x_p.xbit0_x2)=1.2 v(x_p.xbit0_x1)=0 v(x_p.xbit0_x3)=0 v(x_p.xbit1_x0)=0 v(x_p.xbit1_x2)=0 v(x_p.xbit1_x1)=1.2 v(x_p.xbit1_x3)=1.2
+ v(x_p.xbit2_x0)=1.2 v(x_p.xbit2_x2)=1.2 v(x_p.xbit2_x1)=0 v(x_p.xbit2_x3)=0 v(x_p.xbit3_x0)=0 v(x_p.xbit3_x2)=0 v(x_p.xbit3_x1)=1.2 v(x_p.xbit3_x3)=1.2
+ v(x_p.xbit4_x0)=1.2 v(x_p.xbit4_x2)=1.2 v(x_p.xbit4_x1)=0 v(x_p.xbit4_x3)=0 v(x_p.xbit5_x0)=0 v(x_p.xbit5_x2)=0 v(x_p.xbit5_x1)=1.2 v(x_p.xbit5_x3)=1.2
+ v(x_p.xbit6_x0)=1.2 v(x_p.xbit6_x2)=1.2 v(x_p.xbit6_x1)=0 v(x_p.xbit6_x3)=0 v(x_p.xbit7_x0)=0 v(x_p.xbit7_x2)=0 v(x_p.xbit7_x1)=1.2 v(x_p.xbit7_x3)=1.2
+ v(x_f.xbit0_x0)=1.2 v(x_f.xbit0_x2)=1.2 v(x_f.xbit0_x1)=0 v(x_f.xbit0_x3)=0 v(x_f.xbit1_x0)=0 v(x_f.xbit1_x2)=0 v(x_f.xbit1_x1)=1.2 v(x_f.xbit1_x3)=1.2
+ v(x_f.xbit2_x0)=1.2 v(x_f.xbit2_x2)=1.2 v(x_f.xbit2_x1)=0 v(x_f.xbit2_x3)=0 v(x_f.xbit3_x0)=0 v(x_f.xbit3_x2)=0 v(x_f.xbit3_x1)=1.2 v(x_f.xbit3_x3)=1.2
+ v(x_f.xbit4_x0)=1.2 v(x_f.xbit4_x2)=1.2 v(x_f.xbit4_x1)=0 v(x_f.xbit4_x3)=0 v(x_f.xbit5_x0)=0 v(x_f.xbit5_x2)=0 v(x_f.xbit5_x1)=1.2 v(x_f.xbit5_x3)=1.2
+ v(x_f.xbit6_x0)=1.2 v(x_f.xbit6_x2)=1.2 v(x_f.xbit6_x1)=0 v(x_f.xbit6_x3)=0 v(x_f.xbit7_x0)=0 v(x_f.xbit7_x2)=0 v(x_f.xbit7_x1)=1.2 v(x_f.xbit7_x3)=1.2

.meas tran passing_bit0_x0 find v(x_p.xbit0_x0) at=0.75n
.meas tran passing_bit0_x1 find v(x_p.xbit0_x1) at=0.75n
.meas tran passing_bit0_x2 find v(x_p.xbit0_x2) at=0.75n
.meas tran passing_bit0_x3 find v(x_p.xbit0_x3) at=0.75n
.meas tran passing_bit1_x0 find v(x_p.xbit1_x0) at=0.75n
.meas tran passing_bit1_x1 find v(x_p.xbit1_x1) at=0.75n
.meas tran passing_bit1_x2 find v(x_p.xbit1_x2) at=0.75n
.meas tran passing_bit1_x3 find v(x_p.xbit1_x3) at=0.75n
.meas tran passing_bit2_x0 find v(x_p.xbit2_x0) at=0.75n
.meas tran passing_bit2_x1 find v(x_p.xbit2_x1) at=0.75n
.meas tran passing_bit2_x2 find v(x_p.xbit2_x2) at=0.75n
.meas tran passing_bit2_x3 find v(x_p.xbit2_x3) at=0.75n
.meas tran passing_bit3_x0 find v(x_p.xbit3_x0) at=0.75n
.meas tran passing_bit3_x1 find v(x_p.xbit3_x1) at=0.75n
.meas tran passing_bit3_x2 find v(x_p.xbit3_x2) at=0.75n
.meas tran passing_bit3_x3 find v(x_p.xbit3_x3) at=0.75n
.meas tran passing_bit4_x0 find v(x_p.xbit4_x0) at=0.75n
.meas tran passing_bit4_x1 find v(x_p.xbit4_x1) at=0.75n
.meas tran passing_bit4_x2 find v(x_p.xbit4_x2) at=0.75n
.meas tran passing_bit4_x3 find v(x_p.xbit4_x3) at=0.75n
.meas tran passing_bit5_x0 find v(x_p.xbit5_x0) at=0.75n
.meas tran passing_bit5_x1 find v(x_p.xbit5_x1) at=0.75n
.meas tran passing_bit5_x2 find v(x_p.xbit5_x2) at=0.75n
.meas tran passing_bit5_x3 find v(x_p.xbit5_x3) at=0.75n
.meas tran passing_bit6_x0 find v(x_p.xbit6_x0) at=0.75n
.meas tran passing_bit6_x1 find v(x_p.xbit6_x1) at=0.75n
.meas tran passing_bit6_x2 find v(x_p.xbit6_x2) at=0.75n
.meas tran passing_bit6_x3 find v(x_p.xbit6_x3) at=0.75n
.meas tran passing_bit7_x0 find v(x_p.xbit7_x0) at=0.75n
.meas tran passing_bit7_x1 find v(x_p.xbit7_x1) at=0.75n
.meas tran passing_bit7_x2 find v(x_p.xbit7_x2) at=0.75n
.meas tran passing_bit7_x3 find v(x_p.xbit7_x3) at=0.75n
.meas tran failing_bit0_x0 find v(x_f.xbit0_x0) at=0.75n
.meas tran failing_bit0_x1 find v(x_f.xbit0_x1) at=0.75n
.meas tran failing_bit0_x2 find v(x_f.xbit0_x2) at=0.75n
.meas tran failing_bit0_x3 find v(x_f.xbit0_x3) at=0.75n
.meas tran failing_bit1_x0 find v(x_f.xbit1_x0) at=0.75n
.meas tran failing_bit1_x1 find v(x_f.xbit1_x1) at=0.75n
.meas tran failing_bit1_x2 find v(x_f.xbit1_x2) at=0.75n
.meas tran failing_bit1_x3 find v(x_f.xbit1_x3) at=0.75n
.meas tran failing_bit2_x0 find v(x_f.xbit2_x0) at=0.75n
.meas tran failing_bit2_x1 find v(x_f.xbit2_x1) at=0.75n
.meas tran failing_bit2_x2 find v(x_f.xbit2_x2) at=0.75n
.meas tran failing_bit2_x3 find v(x_f.xbit2_x3) at=0.75n
.meas tran failing_bit3_x0 find v(x_f.xbit3_x0) at=0.75n
.meas tran failing_bit3_x1 find v(x_f.xbit3_x1) at=0.75n
.meas tran failing_bit3_x2 find v(x_f.xbit3_x2) at=0.75n
.meas tran failing_bit3_x3 find v(x_f.xbit3_x3) at=0.75n
.meas tran failing_bit4_x0 find v(x_f.xbit4_x0) at=0.75n
.meas tran failing_bit4_x1 find v(x_f.xbit4_x1) at=0.75n
.meas tran failing_bit4_x2 find v(x_f.xbit4_x2) at=0.75n
.meas tran failing_bit4_x3 find v(x_f.xbit4_x3) at=0.75n
.meas tran failing_bit5_x0 find v(x_f.xbit5_x0) at=0.75n
.meas tran failing_bit5_x1 find v(x_f.xbit5_x1) at=0.75n
.meas tran failing_bit5_x2 find v(x_f.xbit5_x2) at=0.75n
.meas tran failing_bit5_x3 find v(x_f.xbit5_x3) at=0.75n
.meas tran failing_bit6_x0 find v(x_f.xbit6_x0) at=0.75n
.meas tran failing_bit6_x1 find v(x_f.xbit6_x1) at=0.75n
.meas tran failing_bit6_x2 find v(x_f.xbit6_x2) at=0.75n
.meas tran failing_bit6_x3 find v(x_f.xbit6_x3) at=0.75n
.meas tran failing_bit7_x0 find v(x_f.xbit7_x0) at=0.75n
.meas tran failing_bit7_x1 find v(x_f.xbit7_x1) at=0.75n
.meas tran failing_bit7_x2 find v(x_f.xbit7_x2) at=0.75n
.meas tran failing_bit7_x3 find v(x_f.xbit7_x3) at=0.75n

.control
tran 1p 0.8n 0 10p
echo run finished
quit
.endc
.end
