cell probe
sites 3
pin P inout
wire P Metal1 0.16 : 0.17,1.00 0.72,1.00
