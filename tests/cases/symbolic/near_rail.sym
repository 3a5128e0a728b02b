cell probe
sites 3
pin P inout
wire P Metal1 0.16 : 0.72,0.515 0.72,1.50
