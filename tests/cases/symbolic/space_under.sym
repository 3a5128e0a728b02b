cell probe
sites 3
pin P inout
pin Q inout
wire P Metal1 0.16 : 1.20,1.00 1.20,2.00
wire Q Metal1 0.32 : 0.785,1.00 0.785,2.00
