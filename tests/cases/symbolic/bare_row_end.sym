cell probe
sites 4
row q nmos at 0.72 width 0.50 : VSS A ~
pad q.1
