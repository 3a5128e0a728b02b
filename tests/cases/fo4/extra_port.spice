* an inv_x1 with a separate well port that the FO4 chain does not drive
.subckt inv_x1 A Y VDD VSS VNW
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VNW sg13_lv_pmos w=1.06u l=0.13u
.ends inv_x1
