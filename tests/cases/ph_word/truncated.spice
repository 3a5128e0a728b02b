* dcsl_sense_ph cut short before its .ends
.subckt dcsl_sense_ph VSS MATCH CLK VDD MLR MISS ML
X0 clkb CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
X1 clkb CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
X2 clkbuf clkb VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=2
X3 clkbuf clkb VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=3
X4 entb clkbuf VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
X5 entb clkbuf VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
X6 ent entb VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=2
X7 ent entb VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
X8 delay1 clkbuf VSS VSS sg13_lv_nmos w=0.30u l=0.45u ng=1 m=1
X9 delay1 clkbuf VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
