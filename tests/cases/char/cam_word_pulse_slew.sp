* cam_word WL pulse at a WL slew of 0.2 ns, at a corner
.lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib SECTION
.include NETLIST
.temp TEMPERATURE
.option method=gear reltol=1e-4

vvdd vdd 0 SUPPLY
vclk clk 0 0

* the complement of the stored word, then the word from DATA on
vbl0 bl0 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vbl1 bl1 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vbl2 bl2 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vbl3 bl3 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vbl4 bl4 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vbl5 bl5 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vbl6 bl6 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vbl7 bl7 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vblb0 blb0 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vblb1 blb1 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vblb2 blb2 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vblb3 blb3 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vblb4 blb4 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vblb5 blb5 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
vblb6 blb6 0 pwl(0 SUPPLY DATA_START SUPPLY DATA_END 0)
vblb7 blb7 0 pwl(0 0 DATA_START 0 DATA_END SUPPLY)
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

* Each WL pulse is the lower of its rising and its falling ramp, so that a pulse shorter than its ramp
* peaks short of the supply with its 50% points where they were set
vup1 up1 0 pwl(0 0 FIRST_RISE_START 0 FIRST_RISE_END SUPPLY)
vdown1 down1 0 pwl(0 SUPPLY FIRST_FALL_START SUPPLY FIRST_FALL_END 0)
vup2 up2 0 pwl(0 0 SECOND_RISE_START 0 SECOND_RISE_END SUPPLY)
vdown2 down2 0 pwl(0 SUPPLY SECOND_FALL_START SUPPLY SECOND_FALL_END 0)
bwl wl 0 v=min(v(up1),v(down1))+min(v(up2),v(down2))

x0 clk wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match miss vdd 0 cam_word
cmatch match 0 1f
cmiss miss 0 1f

* stored word 0x55
.ic v(x0.xbit0_x0)=SUPPLY v(x0.xbit0_x1)=0 v(x0.xbit0_x2)=SUPPLY v(x0.xbit0_x3)=0 v(x0.xbit1_x0)=0 v(x0.xbit1_x1)=SUPPLY v(x0.xbit1_x2)=0 v(x0.xbit1_x3)=SUPPLY
+ v(x0.xbit2_x0)=SUPPLY v(x0.xbit2_x1)=0 v(x0.xbit2_x2)=SUPPLY v(x0.xbit2_x3)=0 v(x0.xbit3_x0)=0 v(x0.xbit3_x1)=SUPPLY v(x0.xbit3_x2)=0 v(x0.xbit3_x3)=SUPPLY
+ v(x0.xbit4_x0)=SUPPLY v(x0.xbit4_x1)=0 v(x0.xbit4_x2)=SUPPLY v(x0.xbit4_x3)=0 v(x0.xbit5_x0)=0 v(x0.xbit5_x1)=SUPPLY v(x0.xbit5_x2)=0 v(x0.xbit5_x3)=SUPPLY
+ v(x0.xbit6_x0)=SUPPLY v(x0.xbit6_x1)=0 v(x0.xbit6_x2)=SUPPLY v(x0.xbit6_x3)=0 v(x0.xbit7_x0)=0 v(x0.xbit7_x1)=SUPPLY v(x0.xbit7_x2)=0 v(x0.xbit7_x3)=SUPPLY

* each write read 1 ns after its WL falls through 50%
.meas tran first_rise when v(wl)=HALF rise=1
.meas tran first_fall when v(wl)=HALF fall=1
.meas tran second_rise when v(wl)=HALF rise=2
.meas tran second_fall when v(wl)=HALF fall=2
.meas tran first_peak max v(wl) from=0 to=2.5n
.meas tran second_peak max v(wl) from=2.5n to=5n
.meas tran first_bit0_x0 find v(x0.xbit0_x0) at=2.5n
.meas tran first_bit0_x1 find v(x0.xbit0_x1) at=2.5n
.meas tran first_bit0_x2 find v(x0.xbit0_x2) at=2.5n
.meas tran first_bit0_x3 find v(x0.xbit0_x3) at=2.5n
.meas tran first_bit1_x0 find v(x0.xbit1_x0) at=2.5n
.meas tran first_bit1_x1 find v(x0.xbit1_x1) at=2.5n
.meas tran first_bit1_x2 find v(x0.xbit1_x2) at=2.5n
.meas tran first_bit1_x3 find v(x0.xbit1_x3) at=2.5n
.meas tran first_bit2_x0 find v(x0.xbit2_x0) at=2.5n
.meas tran first_bit2_x1 find v(x0.xbit2_x1) at=2.5n
.meas tran first_bit2_x2 find v(x0.xbit2_x2) at=2.5n
.meas tran first_bit2_x3 find v(x0.xbit2_x3) at=2.5n
.meas tran first_bit3_x0 find v(x0.xbit3_x0) at=2.5n
.meas tran first_bit3_x1 find v(x0.xbit3_x1) at=2.5n
.meas tran first_bit3_x2 find v(x0.xbit3_x2) at=2.5n
.meas tran first_bit3_x3 find v(x0.xbit3_x3) at=2.5n
.meas tran first_bit4_x0 find v(x0.xbit4_x0) at=2.5n
.meas tran first_bit4_x1 find v(x0.xbit4_x1) at=2.5n
.meas tran first_bit4_x2 find v(x0.xbit4_x2) at=2.5n
.meas tran first_bit4_x3 find v(x0.xbit4_x3) at=2.5n
.meas tran first_bit5_x0 find v(x0.xbit5_x0) at=2.5n
.meas tran first_bit5_x1 find v(x0.xbit5_x1) at=2.5n
.meas tran first_bit5_x2 find v(x0.xbit5_x2) at=2.5n
.meas tran first_bit5_x3 find v(x0.xbit5_x3) at=2.5n
.meas tran first_bit6_x0 find v(x0.xbit6_x0) at=2.5n
.meas tran first_bit6_x1 find v(x0.xbit6_x1) at=2.5n
.meas tran first_bit6_x2 find v(x0.xbit6_x2) at=2.5n
.meas tran first_bit6_x3 find v(x0.xbit6_x3) at=2.5n
.meas tran first_bit7_x0 find v(x0.xbit7_x0) at=2.5n
.meas tran first_bit7_x1 find v(x0.xbit7_x1) at=2.5n
.meas tran first_bit7_x2 find v(x0.xbit7_x2) at=2.5n
.meas tran first_bit7_x3 find v(x0.xbit7_x3) at=2.5n
.meas tran second_bit0_x0 find v(x0.xbit0_x0) at=5n
.meas tran second_bit0_x1 find v(x0.xbit0_x1) at=5n
.meas tran second_bit0_x2 find v(x0.xbit0_x2) at=5n
.meas tran second_bit0_x3 find v(x0.xbit0_x3) at=5n
.meas tran second_bit1_x0 find v(x0.xbit1_x0) at=5n
.meas tran second_bit1_x1 find v(x0.xbit1_x1) at=5n
.meas tran second_bit1_x2 find v(x0.xbit1_x2) at=5n
.meas tran second_bit1_x3 find v(x0.xbit1_x3) at=5n
.meas tran second_bit2_x0 find v(x0.xbit2_x0) at=5n
.meas tran second_bit2_x1 find v(x0.xbit2_x1) at=5n
.meas tran second_bit2_x2 find v(x0.xbit2_x2) at=5n
.meas tran second_bit2_x3 find v(x0.xbit2_x3) at=5n
.meas tran second_bit3_x0 find v(x0.xbit3_x0) at=5n
.meas tran second_bit3_x1 find v(x0.xbit3_x1) at=5n
.meas tran second_bit3_x2 find v(x0.xbit3_x2) at=5n
.meas tran second_bit3_x3 find v(x0.xbit3_x3) at=5n
.meas tran second_bit4_x0 find v(x0.xbit4_x0) at=5n
.meas tran second_bit4_x1 find v(x0.xbit4_x1) at=5n
.meas tran second_bit4_x2 find v(x0.xbit4_x2) at=5n
.meas tran second_bit4_x3 find v(x0.xbit4_x3) at=5n
.meas tran second_bit5_x0 find v(x0.xbit5_x0) at=5n
.meas tran second_bit5_x1 find v(x0.xbit5_x1) at=5n
.meas tran second_bit5_x2 find v(x0.xbit5_x2) at=5n
.meas tran second_bit5_x3 find v(x0.xbit5_x3) at=5n
.meas tran second_bit6_x0 find v(x0.xbit6_x0) at=5n
.meas tran second_bit6_x1 find v(x0.xbit6_x1) at=5n
.meas tran second_bit6_x2 find v(x0.xbit6_x2) at=5n
.meas tran second_bit6_x3 find v(x0.xbit6_x3) at=5n
.meas tran second_bit7_x0 find v(x0.xbit7_x0) at=5n
.meas tran second_bit7_x1 find v(x0.xbit7_x1) at=5n
.meas tran second_bit7_x2 find v(x0.xbit7_x2) at=5n
.meas tran second_bit7_x3 find v(x0.xbit7_x3) at=5n

.control
tran 1p 5.05n 0 10p
echo run finished
quit
.endc
.end
