.subckt cam_bit WL BL BLB SL SLB ML MLR VDD VSS
XP0 X0 X3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN0 X0 X1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP1 X1 X0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN1 X1 X2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP2 X2 X1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN2 X2 X3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP3 X3 X2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN3 X3 X0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XA0 X0 WL BL VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XA1 X1 WL BLB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XA2 X2 WL BL VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XA3 X3 WL BLB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XS1 ML SL stack1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XC1 stack1 X0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XS2 ML SLB stack2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XC2 stack2 X1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XDS1 MLR SL dummy1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XDC1 dummy1 VSS VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XDS2 MLR SLB dummy2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XDC2 dummy2 VSS VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends cam_bit
