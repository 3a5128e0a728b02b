* dcsl_sense_ph without its reference line MLR
.subckt dcsl_sense_ph CLK ML MATCH MISS VDD VSS
X0 clkb CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
X1 clkb CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
.ends
