cell dcsl_sense_ph
class block
sites 60

# NMOS ROW
# The output buffers, clamps, replica and reference, trees and latch halves sit mirrored about the foot at
# x = 9.87, the OUT side on the left; the phase generator follows on the right
row nmiss nmos at 0.88 width 1.00 : MISS OUT VSS
row nclampml nmos at 1.90 width 0.30 : VSS CLKB ML
row nreplica nmos at 2.92 width 0.30 length 0.29 : VSS VSS ~ ENT ML
row ntreeml nmos at 4.77 width 1.00 : ML ENT A OUTB OUT OUTB A ENT ML
row nlatchout nmos at 7.32 width 1.00 length 0.26 : F OUTB OUT OUTB F
row nfoot nmos at 9.36 width 1.00 : F ENL VSS ENL F
row nlatchoutb nmos at 11.14 width 1.00 length 0.26 : F OUT OUTB OUT F
row ntreemlr nmos at 12.93 width 1.00 : MLR ENT B OUT OUTB OUT B ENT MLR
row nreference nmos at 15.48 width 0.30 length 0.29 : MLR ENT ~ VDD VSS
row nclampmlr nmos at 17.33 width 0.30 : MLR CLKB VSS
row nmatch nmos at 18.35 width 1.00 : VSS OUTB MATCH
row nclock nmos at 19.37 width 1.00 : CLKB CLK VSS CLKB CLKBUF CLKB VSS CLKBUF ENTB
row nenable nmos at 21.92 width 1.00 : VSS ENTB ENT ENTB VSS
row ndelay1 nmos at 23.45 width 0.30 length 0.45 : DELAY1 CLKBUF VSS
row ndelay23 nmos at 24.79 width 0.50 : DELAY2 DELAY1 VSS DELAY2 DELAY3
row nlatchenable nmos at 26.32 width 0.74 : ENL CLKB VSS DELAY3 ENL

# PMOS ROW
row pmiss pmos at 0.88 width 1.00 : MISS OUT VDD
row platchenable pmos at 2.41 width 1.00 : VDD CLKB STACK DELAY3 ENL DELAY3 STACK CLKB VDD
row platchout pmos at 6.75 width 1.00 : VDD CLKBUF OUT OUTB VDD OUTB OUT CLKBUF VDD
row platchoutb pmos at 10.95 width 1.00 : VDD CLKBUF OUTB OUT VDD OUT OUTB CLKBUF VDD
row pdelay1 pmos at 14.01 width 0.50 : DELAY1 CLKBUF VDD
row pdelay2 pmos at 15.03 width 0.30 length 0.45 : DELAY2 DELAY1 VDD
row pdelay3 pmos at 16.56 width 0.74 : DELAY3 DELAY2 VDD
row pmatch pmos at 18.35 width 1.00 : VDD OUTB MATCH
row pclock pmos at 19.37 width 1.00 : CLKB CLK VDD CLK CLKB
row pbuffer pmos at 20.90 width 1.00 : CLKBUF CLKB VDD CLKB CLKBUF CLKB VDD CLKBUF ENTB
row penable pmos at 23.45 width 1.00 : ENT ENTB VDD ENTB ENT

# GATES
pad nmiss.1
pad nclampml.1
pad nreplica.1
pad nreplica.3
pad ntreeml.1
pad ntreeml.3
pad ntreeml.5
pad ntreeml.7
pad nlatchout.1
pad nlatchout.3
pad nfoot.1
pad nfoot.3
pad nlatchoutb.1
pad nlatchoutb.3
pad ntreemlr.1
pad ntreemlr.3
pad ntreemlr.5
pad ntreemlr.7
pad nreference.1
pad nreference.3
pad nclampmlr.1
pad nmatch.1
pad nclock.1
pad nclock.3
pad nclock.5
pad nclock.7
pad nenable.1
pad nenable.3
pad ndelay1.1
pad ndelay23.1
pad ndelay23.3
pad nlatchenable.1
pad nlatchenable.3
pad pmiss.1
pad platchenable.1
pad platchenable.3
pad platchenable.5
pad platchenable.7
pad platchout.1
pad platchout.3
pad platchout.5
pad platchout.7
pad platchoutb.1
pad platchoutb.3
pad platchoutb.5
pad platchoutb.7
pad pdelay1.1
pad pdelay2.1
pad pdelay3.1
pad pmatch.1
pad pclock.1
pad pclock.3
pad pbuffer.1
pad pbuffer.3
pad pbuffer.5
pad pbuffer.7
pad penable.1
pad penable.3

# RAILS
wire VSS Metal1 0.16 : nmiss.2 nmiss.2:vss
wire VSS Metal1 0.16 : nclampml.0 nclampml.0:vss
wire VSS Metal1 0.16 : nreplica.0 nreplica.0:vss
wire VSS Metal1 0.16 : nfoot.2 nfoot.2:vss
wire VSS Metal1 0.16 : nreference.4 nreference.4:vss
wire VSS Metal1 0.16 : nclampmlr.2 nclampmlr.2:vss
wire VSS Metal1 0.16 : nmatch.0 nmatch.0:vss
wire VSS Metal1 0.16 : nclock.2 nclock.2:vss
wire VSS Metal1 0.16 : nclock.6 nclock.6:vss
wire VSS Metal1 0.16 : nenable.0 nenable.0:vss
wire VSS Metal1 0.16 : nenable.4 nenable.4:vss
wire VSS Metal1 0.16 : ndelay1.2 ndelay1.2:vss
wire VSS Metal1 0.16 : ndelay23.2 ndelay23.2:vss
wire VSS Metal1 0.16 : nlatchenable.2 nlatchenable.2:vss
wire VDD Metal1 0.16 : pmiss.2 pmiss.2:vdd
wire VDD Metal1 0.16 : platchenable.0 platchenable.0:vdd
wire VDD Metal1 0.16 : platchenable.8 platchenable.8:vdd
wire VDD Metal1 0.16 : platchout.0 platchout.0:vdd
wire VDD Metal1 0.16 : platchout.4 platchout.4:vdd
wire VDD Metal1 0.16 : platchout.8 platchout.8:vdd
wire VDD Metal1 0.16 : platchoutb.0 platchoutb.0:vdd
wire VDD Metal1 0.16 : platchoutb.4 platchoutb.4:vdd
wire VDD Metal1 0.16 : platchoutb.8 platchoutb.8:vdd
wire VDD Metal1 0.16 : pdelay1.2 pdelay1.2:vdd
wire VDD Metal1 0.16 : pdelay2.2 pdelay2.2:vdd
wire VDD Metal1 0.16 : pdelay3.2 pdelay3.2:vdd
wire VDD Metal1 0.16 : pmatch.0 pmatch.0:vdd
wire VDD Metal1 0.16 : pclock.2 pclock.2:vdd
wire VDD Metal1 0.16 : pbuffer.2 pbuffer.2:vdd
wire VDD Metal1 0.16 : pbuffer.6 pbuffer.6:vdd
wire VDD Metal1 0.16 : penable.2 penable.2:vdd

# LINES OF THE ARRAY
# ML and MLR arrive on the row's Metal3 lines, at the tracks that cam_bit gives them
rowline ML 3
rowline MLR 2

# ROUTES
route OUT OUTB A B F ML MLR ENT ENL CLKB CLKBUF ENTB CLK DELAY1 DELAY2 DELAY3 STACK MISS MATCH VDD VSS

pin CLK input
pin MATCH output
pin MISS output
pin ML inout
pin MLR inout
