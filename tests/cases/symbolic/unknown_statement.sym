cell probe
sites 4

row n nmos at 0.60 width 0.50 : VSS A Y
via n.1 at 0.6
