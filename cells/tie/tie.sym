cell tie
sites 4

# DEVICES
# Each device holds the other's gate, so neither gate sits on a rail
row n nmos at 0.72 width 0.50 : LO HI VSS
row p pmos at 0.72 width 0.50 : VDD LO HI

# GATES
pad n.1 at 1.23
pad p.1 at 0.72

# WIRES
wire LO Metal1 0.16 : n.0 p.1
wire HI Metal1 0.16 : p.2 n.1
wire VSS Metal1 0.16 : n.2 n.2:vss
wire VDD Metal1 0.16 : p.0 p.0:vdd

pin HI output
pin LO output
