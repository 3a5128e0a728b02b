cell probe
sites 5
row p pmos at 0.60 width 1.12 : VDD A Y
pad p.1 at 0.60
