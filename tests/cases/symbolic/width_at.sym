cell probe
sites 3
pin P inout
pin Q inout
wire P Metal1 0.16 : 0.60,1.00 0.60,2.00
wire Q Metal1 0.16 : 0.96,1.00 0.96,2.00
