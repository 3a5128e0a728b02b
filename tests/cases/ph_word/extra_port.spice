* dcsl_sense_ph with the latch enable ENL brought out as a port
.subckt dcsl_sense_ph CLK ML MLR MATCH MISS VDD VSS ENL
X0 enl clkb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
X1 clkb CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
.ends
