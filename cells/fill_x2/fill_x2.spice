.subckt fill_x2 VDD VSS
.ends fill_x2
