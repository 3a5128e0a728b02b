cell dcsl_sense_ph
class block
sites 61

# The latch core is mirrored about the foot's VSS contact at x = 6.72, the OUT side on the left, with the
# output inverters at its two ends. The phase generator and the line devices follow on the right, each
# inverter with its NMOS and PMOS gates in one column. Gate pads sit beside their gates, towards a source,
# wherever a drain next to them has to rise through the pad band.

# MISS INVERTER
row nmiss nmos at 0.72 width 1.00 : MISS OUT VSS
row pmiss pmos at 0.72 width 1.00 : MISS OUT VDD
pad nmiss.1 at 1.20
pad pmiss.1 at 1.20
wire OUT Metal1 0.16 : nmiss.1 pmiss.1
wire MISS Metal1 0.16 : nmiss.0 pmiss.0
wire VSS Metal1 0.16 : nmiss.2 nmiss.2:vss
wire VDD Metal1 0.16 : pmiss.2 pmiss.2:vdd

# OUT HALF OF THE CORE
# T9 and T5 in two fingers each, node A joined above the pads
row ntreeml nmos at 1.87 width 1.00 : ML ENT A OUTB OUT OUTB A ENT ML
pad ntreeml.1 at 1.90
strap ntreeml.3 ntreeml.5
pad ntreeml.3 at 2.89
pad ntreeml.7 at 3.88
wire A Metal1 0.16 : ntreeml.2 ntreeml.2:2.18 ntreeml.6:2.18 ntreeml.6

# T6
row nlatchout nmos at 4.42 width 1.00 length 0.26 : F OUTB OUT OUTB F
strap nlatchout.1 nlatchout.3
pad nlatchout.3 at 5.605

# T2 and T1
row platchout pmos at 3.02 width 1.00 : VDD OUTB OUT OUTB VDD
strap platchout.1 platchout.3
pad platchout.1 at 3.05
row prechargeout pmos at 4.55 width 1.00 : VDD CLKBUF OUT CLKBUF VDD
strap prechargeout.1 prechargeout.3
pad prechargeout.3 at 5.54
wire OUT Metal1 0.16 : nlatchout.2 prechargeout.2
wire VDD Metal1 0.16 : platchout.0 platchout.0:vdd
wire VDD Metal1 0.16 : platchout.4 platchout.4:vdd
wire VDD Metal1 0.16 : prechargeout.0 prechargeout.0:vdd
wire VDD Metal1 0.16 : prechargeout.4 prechargeout.4:vdd

# FOOT
row nfoot nmos at 6.21 width 1.00 : F ENL VSS ENL F
strap nfoot.1 nfoot.3
pad nfoot.1 at 6.72
wire VSS Metal1 0.16 : nfoot.2 nfoot.2:vss
wire F Metal1 0.16 : nlatchout.4 nfoot.0
wire F Metal1 0.16 : nfoot.4 nlatchoutb.0
wire CLKBUF Metal1 0.16 : prechargeout.3 prechargeoutb.1

# OUTB HALF OF THE CORE
row nlatchoutb nmos at 7.74 width 1.00 length 0.26 : F OUT OUTB OUT F
strap nlatchoutb.1 nlatchoutb.3
pad nlatchoutb.1 at 7.835

row ntreemlr nmos at 9.53 width 1.00 : MLR ENT B OUT OUTB OUT B ENT MLR
pad ntreemlr.1 at 9.56
strap ntreemlr.3 ntreemlr.5
pad ntreemlr.3 at 10.55
pad ntreemlr.7 at 11.54
wire B Metal1 0.16 : ntreemlr.2 ntreemlr.2:2.18 ntreemlr.6:2.18 ntreemlr.6

row prechargeoutb pmos at 7.87 width 1.00 : VDD CLKBUF OUTB CLKBUF VDD
strap prechargeoutb.1 prechargeoutb.3
pad prechargeoutb.1 at 7.90
row platchoutb pmos at 9.40 width 1.00 : VDD OUT OUTB OUT VDD
strap platchoutb.1 platchoutb.3
pad platchoutb.3 at 10.39
wire OUTB Metal1 0.16 : nlatchoutb.2 prechargeoutb.2
wire VDD Metal1 0.16 : prechargeoutb.0 prechargeoutb.0:vdd
wire VDD Metal1 0.16 : prechargeoutb.4 prechargeoutb.4:vdd
wire VDD Metal1 0.16 : platchoutb.0 platchoutb.0:vdd
wire VDD Metal1 0.16 : platchoutb.4 platchoutb.4:vdd

# MATCH INVERTER
row nmatch nmos at 12.21 width 1.00 : VSS OUTB MATCH
row pmatch pmos at 12.21 width 1.00 : VDD OUTB MATCH
pad nmatch.1 at 12.24
pad pmatch.1 at 12.24
wire OUTB Metal1 0.16 : nmatch.1 pmatch.1
wire MATCH Metal1 0.16 : nmatch.2 pmatch.2
wire VSS Metal1 0.16 : nmatch.0 nmatch.0:vss
wire VDD Metal1 0.16 : pmatch.0 pmatch.0:vdd

# ENTB TO ENT
row nenable nmos at 13.23 width 1.00 : VSS ENTB ENT ENTB VSS
row penable pmos at 13.23 width 1.00 : VDD ENTB ENT ENTB VDD
strap nenable.1 nenable.3
strap penable.1 penable.3
pad nenable.3 at 14.22
pad penable.3 at 14.22
wire ENTB Metal1 0.16 : nenable.3 penable.3
wire ENT Metal1 0.16 : nenable.2 penable.2
wire VSS Metal1 0.16 : nenable.0 nenable.0:vss
wire VSS Metal1 0.16 : nenable.4 nenable.4:vss
wire VDD Metal1 0.16 : penable.0 penable.0:vdd
wire VDD Metal1 0.16 : penable.4 penable.4:vdd

# CLKBUF TO ENTB
row nenableb nmos at 14.76 width 1.00 : ENTB CLKBUF VSS
row penableb pmos at 14.76 width 1.00 : ENTB CLKBUF VDD
pad nenableb.1 at 15.24
pad penableb.1 at 15.24
wire CLKBUF Metal1 0.16 : nenableb.1 penableb.1
wire ENTB Metal1 0.16 : nenableb.0 penableb.0
wire ENTB Metal1 0.16 : nenableb.0:2.52 nenable.3:2.52
wire VSS Metal1 0.16 : nenableb.2 nenableb.2:vss
wire VDD Metal1 0.16 : penableb.2 penableb.2:vdd

# CLKB TO CLKBUF
# Both ends of the NMOS pair and the outer PMOS fingers drive CLKBUF, the left end towards the enable chain
# and the right end towards the delay chain
row nbuffer nmos at 15.78 width 1.00 : CLKBUF CLKB VSS CLKB CLKBUF
row pbuffer pmos at 15.78 width 1.00 : CLKBUF CLKB VDD CLKB CLKBUF CLKB VDD
strap nbuffer.1 nbuffer.3
strap pbuffer.1 pbuffer.3
strap pbuffer.3 pbuffer.5
pad nbuffer.1 at 16.29
pad pbuffer.1 at 16.29
wire CLKB Metal1 0.16 : nbuffer.1 pbuffer.1
wire CLKBUF Metal1 0.16 : nbuffer.0 pbuffer.0
wire CLKBUF Metal1 0.16 : nbuffer.4 pbuffer.4
wire CLKBUF Metal1 0.16 : nbuffer.0:2.52 nenableb.1:2.52
wire VSS Metal1 0.16 : nbuffer.2 nbuffer.2:vss
wire VDD Metal1 0.16 : pbuffer.2 pbuffer.2:vdd
wire VDD Metal1 0.16 : pbuffer.6 pbuffer.6:vdd

# DELAY CHAIN
# The long devices have their own pitch, so each stage lines up its drains and shares one pad column
row ndelay1 nmos at 17.50 width 0.30 length 0.45 : VSS CLKBUF DELAY1
row pdelay1 pmos at 17.82 width 0.50 : VDD CLKBUF DELAY1
pad ndelay1.1 at 17.69
pad pdelay1.1 at 17.69
wire CLKBUF Metal1 0.16 : ndelay1.1 pdelay1.1
wire CLKBUF Metal1 0.16 : nbuffer.4:2.52 ndelay1.1:2.52
wire DELAY1 Metal1 0.16 : ndelay1.2 pdelay1.2
wire VSS Metal1 0.16 : ndelay1.0 ndelay1.0:vss
wire VDD Metal1 0.16 : pdelay1.0 pdelay1.0:vdd

row ndelay2 nmos at 19.16 width 1.00 : VSS DELAY1 DELAY2
row pdelay2 pmos at 18.84 width 0.30 length 0.45 : VDD DELAY1 DELAY2
pad ndelay2.1 at 19.03
pad pdelay2.1 at 19.03
wire DELAY1 Metal1 0.16 : ndelay2.1 pdelay2.1
wire DELAY1 Metal1 0.16 : ndelay1.2:2.52 ndelay2.1:2.52
wire DELAY2 Metal1 0.16 : ndelay2.2 pdelay2.2
wire VSS Metal1 0.16 : ndelay2.0 ndelay2.0:vss
wire VDD Metal1 0.16 : pdelay2.0 pdelay2.0:vdd

row ndelay3 nmos at 20.18 width 1.00 : VSS DELAY2 DELAY3
row pdelay3 pmos at 20.18 width 1.00 : VDD DELAY2 DELAY3
pad ndelay3.1 at 20.21
pad pdelay3.1 at 20.21
wire DELAY2 Metal1 0.16 : ndelay3.1 pdelay3.1
wire DELAY2 Metal1 0.16 : ndelay2.2:2.52 ndelay3.1:2.52
wire DELAY3 Metal1 0.16 : ndelay3.2 pdelay3.2
wire VSS Metal1 0.16 : ndelay3.0 ndelay3.0:vss
wire VDD Metal1 0.16 : pdelay3.0 pdelay3.0:vdd

# LINE CLAMPS AND LATCH ENABLE
# T12a and T12b share a source under the CLKB half of the NOR, whose pad column they share
row nclamp nmos at 21.20 width 1.00 : ML CLKB VSS CLKB MLR
strap nclamp.1 nclamp.3
pad nclamp.1 at 21.23
wire VSS Metal1 0.16 : nclamp.2 nclamp.2:vss

row pnora pmos at 21.20 width 1.00 : VDD CLKB STACK CLKB VDD
strap pnora.1 pnora.3
pad pnora.1 at 21.23
wire CLKB Metal1 0.16 : nclamp.1 pnora.1
wire VDD Metal1 0.16 : pnora.0 pnora.0:vdd
wire VDD Metal1 0.16 : pnora.4 pnora.4:vdd

row nnor nmos at 22.73 width 0.74 : VSS DELAY3 ENL CLKB VSS
row pnorb pmos at 22.73 width 1.00 : STACK DELAY3 ENL DELAY3 STACK
pad nnor.1 at 22.76
pad nnor.3 at 23.72
strap pnorb.1 pnorb.3
pad pnorb.1 at 22.76
wire DELAY3 Metal1 0.16 : nnor.1 pnorb.1
wire ENL Metal1 0.16 : nnor.2 pnorb.2
wire VSS Metal1 0.16 : nnor.0 nnor.0:vss
wire VSS Metal1 0.16 : nnor.4 nnor.4:vss

# CLK TO CLKB
row nclock nmos at 24.69 width 1.00 : VSS CLK CLKB
row pclock pmos at 24.69 width 1.00 : VDD CLK CLKB CLK VDD
strap pclock.1 pclock.3
pad nclock.1 at 24.72
pad pclock.1 at 24.72
wire CLK Metal1 0.16 : nclock.1 pclock.1
wire CLKB Metal1 0.16 : nclock.2 pclock.2
wire VSS Metal1 0.16 : nclock.0 nclock.0:vss
wire VDD Metal1 0.16 : pclock.0 pclock.0:vdd
wire VDD Metal1 0.16 : pclock.4 pclock.4:vdd

# REPLICA AND REFERENCE
# The replica on ML and the reference on MLR share their source, mirrored about it. The VSS gate's pad
# stands off its gate so that its drop to the rail clears the source contact.
row nreference nmos at 25.71 width 0.30 length 0.29 : ML ENT ~ VSS VSS VDD ~ ENT MLR
pad nreference.1
pad nreference.3 at 26.60
pad nreference.5
pad nreference.7
wire VSS Metal1 0.16 : nreference.3 nreference.3:vss
wire VSS Metal1 0.16 : nreference.4 nreference.4:vss
wire VDD Metal1 0.16 : nreference.5 nreference.5:vdd

# LINES OF THE ARRAY
# ML and MLR arrive on the row's Metal3 lines, at the tracks that cam_bit gives them
rowline ML 3
rowline MLR 2

# ROUTES
route ML MLR OUT OUTB ENT ENL CLKB CLKBUF STACK F DELAY3

pin CLK input
pin ML inout
pin MLR inout
pin MATCH output
pin MISS output
