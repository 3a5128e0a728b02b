.subckt tie HI LO VDD VSS
XMN LO HI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP HI LO VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends tie
