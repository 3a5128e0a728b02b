cell folded_pmos_short
sites 4

# DEVICES
# The PMOS of 1.12 um is folded into two fingers of 0.56 um around a shared drain
row n nmos at 0.69 width 0.74 : VSS A Y
row p pmos at 0.69 width 0.56 : VDD A Y A VDD

# GATES
pad n.1 at 0.72
pad p.1 at 0.72
strap p.1 p.3

# WIRES
wire A Metal1 0.16 : n.1 p.1
wire Y Metal1 0.16 : n.2 p.2
wire VSS Metal1 0.16 : n.0 n.0:vss
wire VDD Metal1 0.16 : p.0 p.0:vdd
wire VDD Metal1 0.16 : p.4 p.4:vdd

pin A input
pin Y output
