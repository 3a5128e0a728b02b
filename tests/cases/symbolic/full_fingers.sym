cell probe
sites 4
row n nmos at 0.72 width 1.06 : VSS A Y
row p pmos at 0.72 width 1.06 : VDD A Y
pad n.1 at 0.975
pad p.1 at 0.975
wire A Metal1 0.16 : n.1 p.1
wire Y Metal1 0.16 : n.2 n.2:1.3 1.40,1.3 1.40,3.8 p.2:3.8 p.2
wire VSS Metal1 0.16 : n.0 n.0:vss
wire VDD Metal1 0.16 : p.0 p.0:vdd
