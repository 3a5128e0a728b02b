cell probe
sites 3
pin P inout
wire P Metal1 0.16 : 0.165,1.00 0.72,1.00
