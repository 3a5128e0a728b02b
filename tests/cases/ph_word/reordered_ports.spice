* dcsl_sense_ph schematic as an extraction writes it, ports in another order, devices X0 to X38, nets in lower case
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
X10 delay2 delay1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
X11 delay2 delay1 VDD VDD sg13_lv_pmos w=0.30u l=0.45u ng=1 m=1
X12 delay3 delay2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
X13 delay3 delay2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
X14 enl clkb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
X15 enl delay3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
X16 enl_stack clkb VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
X17 enl delay3 enl_stack VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
X18 out clkbuf VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
X19 outb clkbuf VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
X20 out outb VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
X21 outb out VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
X22 out outb f VSS sg13_lv_nmos w=1.00u l=0.26u ng=1 m=2
X23 outb out f VSS sg13_lv_nmos w=1.00u l=0.26u ng=1 m=2
X24 f enl VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=2
X25 out outb a VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=2
X26 outb out b VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=2
X27 a ent ML VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=2
X28 b ent MLR VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=2
X29 ML clkb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
X30 MLR clkb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
X31 MLR ent reference VSS sg13_lv_nmos w=0.30u l=0.29u ng=1 m=1
X32 reference VDD VSS VSS sg13_lv_nmos w=0.30u l=0.29u ng=1 m=1
X33 ML ent replica VSS sg13_lv_nmos w=0.30u l=0.29u ng=1 m=1
X34 replica VSS VSS VSS sg13_lv_nmos w=0.30u l=0.29u ng=1 m=1
X35 MISS out VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
X36 MISS out VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
X37 MATCH outb VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
X38 MATCH outb VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ends
