cell cam_bit
class block
sites 28

# NMOS ROW
# X0 and X3 sit in the left strip, X1 and X2 in the right one, so that the nodes holding the same value, and
# the PMOS drain of each node with the NMOS drain of the next, lie on opposite sides of the cell
row L nmos at 1.20 width 0.50 : BLB WL X3 X0 VSS X1 X0 WL BL
row C nmos at 4.26 width 0.50 : ML SL ~ X1 VSS X0 ~ SLB ML
row M nmos at 7.32 width 0.50 : MLR SLB ~ VSS VSS VSS ~ SL MLR
row R nmos at 10.38 width 0.50 : BLB WL X1 X2 VSS X3 X2 WL BL

# PMOS ROW
row PL pmos at 1.71 width 0.30 : X0 X3 VDD X0 X1
row PR pmos at 10.89 width 0.30 : X2 X1 VDD X2 X3

# GATES
pad L.1
pad L.3
pad L.5
pad L.7
pad C.1
pad C.3
pad C.5
pad C.7
pad M.1
pad M.7
pad R.1
pad R.3
pad R.5
pad R.7
pad PL.1
pad PL.3
pad PR.1
pad PR.3

# The dummy data gates share one pad over their VSS diffusion
strap M.3 M.5
pad M.3 at 8.34

# RAILS
wire VSS Metal1 0.16 : L.4 L.4:vss
wire VSS Metal1 0.16 : C.4 C.4:vss
wire VSS Metal1 0.16 : M.3 M.4 M.4:vss
wire VSS Metal1 0.16 : R.4 R.4:vss
wire VDD Metal1 0.16 : PL.2 PL.2:vdd
wire VDD Metal1 0.16 : PR.2 PR.2:vdd

# LINES OF THE ARRAY
# BL, BLB, SL and SLB come down from Metal2 columns; WL, ML and MLR from Metal3 row lines, which also join
# the pieces of each of these nets
column SL 10
column BL 11
column SLB 16
column BLB 17
rowline WL 1
rowline MLR 2
rowline ML 3
rowline VSS 4

# ROUTES
# The column and row-line nets go first and the DICE nodes last, an order in which the router settles
route BL BLB WL SL SLB ML MLR X1 X3 X0 X2 VSS

pin WL input
pin BL input
pin BLB input
pin SL input
pin SLB input
pin ML output
pin MLR inout
