cell probe
sites 5
row n nmos at 0.72 width 0.50 : VSS A Y B VSS
pad n.1 at 0.975
wire VSS Metal1 0.16 : n.0 n.0:vss
wire VSS Metal1 0.16 : n.4 n.4:vss
wire A Metal1 0.16 : n.1 n.1:2.6
wire B Metal1 0.16 : n.3 n.3:2.6
wire Y Metal1 0.16 : n.2 n.2:1.3
pad n.3 at 1.45
