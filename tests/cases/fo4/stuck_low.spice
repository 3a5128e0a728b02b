* an inverter whose output never leaves VSS
.subckt inv_x1 A Y VDD VSS
RA A VSS 100k
RY Y VSS 1k
.ends inv_x1
