cell probe
sites 5
row n nmos at 0.72 width 0.50 length 0.45 : VSS A Y
row p pmos at 0.72 width 0.50 length 0.45 : VDD A Y
pad n.1
pad p.1
wire A Metal1 0.16 : n.1 p.1
wire Y Metal1 0.16 : n.2 p.2
wire VSS Metal1 0.16 : n.0 n.0:vss
wire VDD Metal1 0.16 : p.0 p.0:vdd
