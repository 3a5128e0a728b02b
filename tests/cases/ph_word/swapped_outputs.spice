.subckt dcsl_sense_ph CLK ML MLR MATCH MISS VDD VSS
* PHASE GENERATOR
XCLKB_N CLKB CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XCLKB_P CLKB CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
XCLKBUF_N CLKBUF CLKB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=2
XCLKBUF_P CLKBUF CLKB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=3
XENTB_N ENTB CLKBUF VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XENTB_P ENTB CLKBUF VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XENT_N ENT ENTB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=2
XENT_P ENT ENTB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
* Skewed delay stages
* The long device of each stage sets the delay from ENT to ENL, the short one resets the chain
* within the low phase.
XDELAY1_N DELAY1 CLKBUF VSS VSS sg13_lv_nmos w=0.30u l=0.90u ng=1 m=1
XDELAY1_P DELAY1 CLKBUF VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XDELAY2_N DELAY2 DELAY1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XDELAY2_P DELAY2 DELAY1 VDD VDD sg13_lv_pmos w=0.30u l=0.90u ng=1 m=1
XDELAY3_N DELAY3 DELAY2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XDELAY3_P DELAY3 DELAY2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
* ENL falls with CLKB, not after the delay chain, so the latch foot lets go as the precharge starts.
XENL_NA ENL CLKB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XENL_NB ENL DELAY3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XENL_PA ENL_STACK CLKB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
XENL_PB ENL DELAY3 ENL_STACK VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2

* LATCH
* The precharge follows the buffered clock, so a slow CLK edge cannot leave it half on during the race.
XT1 OUT CLKBUF VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
XT4 OUTB CLKBUF VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
XT2 OUT OUTB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
XT3 OUTB OUT VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
XT6 OUT OUTB F VSS sg13_lv_nmos w=1.00u l=0.26u ng=1 m=2
XT7 OUTB OUT F VSS sg13_lv_nmos w=1.00u l=0.26u ng=1 m=2
XT10 F ENL VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=2

* TREE
XT5 OUT OUTB A VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=6
XT8 OUTB OUT B VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=6
XT9 A ENT ML VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=6
XT11 B ENT MLR VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=6
XT12A ML CLKB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XT12B MLR CLKB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1

* REFERENCE AND REPLICA
XREFERENCE_CLOCKED MLR ENT REFERENCE VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XREFERENCE_BIAS REFERENCE VDD VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XREPLICA_CLOCKED ML ENT REPLICA VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XREPLICA_OFF REPLICA VSS VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1

* OUTPUT BUFFERS
XMISS_N MISS OUTB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XMISS_P MISS OUTB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMATCH_N MATCH OUT VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XMATCH_P MATCH OUT VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ends dcsl_sense_ph
