cell probe
sites 2
row n nmos at 0.30 width 0.50 : VSS A Y
pad n.1 at 0.60
