cell probe
sites 4
row n nmos at 0.72 width 0.50 : VSS A Y
row p pmos at 0.72 width 0.50 : VDD A Y
pad n.1
pad p.1
wire VSS Metal1 0.16 : n.0 n.0:vss
wire VDD Metal1 0.16 : p.0 p.0:vdd
# A piece of Y far from every device column, which no grid node reaches
wire Y Metal1 0.16 : 1.60,2.60 1.60,2.90
route A Y
