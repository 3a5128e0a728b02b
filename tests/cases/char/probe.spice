* a cell that no run simulates; only its port line is read
.subckt probe A B C Y VDD VSS
.ends probe
