cell probe
sites 3
wire P Metal1 0.16 : 0.60,1.00 0.90,2.00
pin P inout
