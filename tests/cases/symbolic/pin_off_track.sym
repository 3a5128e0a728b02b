cell probe
sites 4
pin P inout
wire P Metal1 0.16 : 0.73,1.00 0.73,2.00
