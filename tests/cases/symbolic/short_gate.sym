cell probe
sites 5
row n nmos at 0.72 width 0.50 length 0.12 : VSS A Y
row p pmos at 0.72 width 0.50 : VDD A Y
pad n.1
pad p.1
