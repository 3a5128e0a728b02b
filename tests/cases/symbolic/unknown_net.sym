cell probe
sites 4
row n nmos at 0.60 width 0.50 : VSS A Y
pad n.1 at 0.60
wire Z Metal1 0.16 : 0.60,1.00 0.60,2.00
