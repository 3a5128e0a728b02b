* holds a bit cell under another name and no cam_bit
.subckt cam_bit_old WL BL BLB SL SLB ML MLR VDD VSS
XP0 X0 X1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN0 X0 X1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends cam_bit_old
