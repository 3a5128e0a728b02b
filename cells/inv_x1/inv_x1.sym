cell inv_x1
sites 4

# DEVICES
# One PMOS finger fills its zone, so the drive needs no folding
row n nmos at 0.69 width 0.74 : VSS A Y
row p pmos at 0.69 width 1.06 : VDD A Y

# GATES
pad n.1 at 0.72
pad p.1 at 0.72

# WIRES
wire A Metal1 0.16 : n.1 p.1
wire Y Metal1 0.16 : n.2 p.2
wire VSS Metal1 0.16 : n.0 n.0:vss
wire VDD Metal1 0.16 : p.0 p.0:vdd

pin A input
pin Y output
