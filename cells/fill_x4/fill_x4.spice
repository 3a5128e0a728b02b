.subckt fill_x4 VDD VSS
.ends fill_x4
