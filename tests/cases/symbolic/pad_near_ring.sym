cell probe
sites 4
row n nmos at 0.72 width 0.50 : VSS A Y
wire VSS Metal1 0.16 : n.0 n.0:vss
wire Y Metal1 0.16 : n.2 n.2:1.3
wire A Metal1 0.16 : n.1 n.1:2.6
pad n.1 at 0.365
