* cam_word written in the high phase of CLK, then searched for the written word
.lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib SECTION
.include NETLIST
.temp TEMPERATURE
.option method=gear reltol=1e-4

vvdd vdd 0 SUPPLY
vclk clk 0 pwl(CLOCK)

* WL writes 0xB2 while CLK is low and 0x4D while it is high
vwl wl 0 pwl(WORD_LINE)

* BL and BLB carry 0xB2 and turn to 0x4D
vbl0 bl0 0 pwl(DATA_RISE)
vbl1 bl1 0 pwl(DATA_FALL)
vbl2 bl2 0 pwl(DATA_RISE)
vbl3 bl3 0 pwl(DATA_RISE)
vbl4 bl4 0 pwl(DATA_FALL)
vbl5 bl5 0 pwl(DATA_FALL)
vbl6 bl6 0 pwl(DATA_RISE)
vbl7 bl7 0 pwl(DATA_FALL)
vblb0 blb0 0 pwl(DATA_FALL)
vblb1 blb1 0 pwl(DATA_RISE)
vblb2 blb2 0 pwl(DATA_FALL)
vblb3 blb3 0 pwl(DATA_FALL)
vblb4 blb4 0 pwl(DATA_RISE)
vblb5 blb5 0 pwl(DATA_RISE)
vblb6 blb6 0 pwl(DATA_FALL)
vblb7 blb7 0 pwl(DATA_RISE)

* key 0xB2, then 0x4D
vsl0 sl0 0 pwl(KEY_RISE)
vsl1 sl1 0 pwl(KEY_FALL)
vsl2 sl2 0 pwl(KEY_RISE)
vsl3 sl3 0 pwl(KEY_RISE)
vsl4 sl4 0 pwl(KEY_FALL)
vsl5 sl5 0 pwl(KEY_FALL)
vsl6 sl6 0 pwl(KEY_RISE)
vsl7 sl7 0 pwl(KEY_FALL)
vslb0 slb0 0 pwl(KEY_FALL)
vslb1 slb1 0 pwl(KEY_RISE)
vslb2 slb2 0 pwl(KEY_FALL)
vslb3 slb3 0 pwl(KEY_FALL)
vslb4 slb4 0 pwl(KEY_RISE)
vslb5 slb5 0 pwl(KEY_RISE)
vslb6 slb6 0 pwl(KEY_FALL)
vslb7 slb7 0 pwl(KEY_RISE)

x_word clk wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 match miss vdd 0 cam_word

cmatch match 0 5f
cmiss miss 0 5f

.meas tran first_clock when v(clk)=HALF rise=1
.meas tran first_settled when v(match)=SETTLED rise=1
.meas tran first_match find v(match) at=FIRST_SAMPLE
.meas tran first_miss find v(miss) at=FIRST_SAMPLE
.meas tran second_match find v(match) at=SECOND_SAMPLE
.meas tran second_miss find v(miss) at=SECOND_SAMPLE

.control
tran 5p STOP 0 20p
echo run finished
quit
.endc
.end
