.subckt fill_x1 VDD VSS
.ends fill_x1
