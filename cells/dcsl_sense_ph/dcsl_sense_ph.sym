cell dcsl_sense_ph
class block
sites 80

# The latch core is mirrored about the foot's VSS contact at x = 10.80, the OUT side on the left, with the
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
# Six fingers of T9 from ML, then six of T5 to OUT, sharing the A diffusions. Each device's gates are
# strapped into one comb with one pad, and node A is joined above the pads.
row ntreeml nmos at 1.87 width 1.00 : A ENT ML ENT A ENT ML ENT A ENT ML ENT A OUTB OUT OUTB A OUTB OUT OUTB A OUTB OUT OUTB A
strap ntreeml.1 ntreeml.3
strap ntreeml.3 ntreeml.5
strap ntreeml.5 ntreeml.7
strap ntreeml.7 ntreeml.9
strap ntreeml.9 ntreeml.11
pad ntreeml.7 at 3.43
strap ntreeml.13 ntreeml.15
strap ntreeml.15 ntreeml.17
strap ntreeml.17 ntreeml.19
strap ntreeml.19 ntreeml.21
strap ntreeml.21 ntreeml.23
pad ntreeml.19 at 6.49
wire A Metal1 0.16 : ntreeml.0 ntreeml.0:2.18 ntreeml.24:2.18 ntreeml.24
wire A Metal1 0.16 : ntreeml.4 ntreeml.4:2.18
wire A Metal1 0.16 : ntreeml.8 ntreeml.8:2.18
wire A Metal1 0.16 : ntreeml.12 ntreeml.12:2.18
wire A Metal1 0.16 : ntreeml.16 ntreeml.16:2.18
wire A Metal1 0.16 : ntreeml.20 ntreeml.20:2.18

# T6
row nlatchout nmos at 8.50 width 1.00 length 0.26 : F OUTB OUT OUTB F
strap nlatchout.1 nlatchout.3
pad nlatchout.3 at 9.685

# T2 and T1
row platchout pmos at 7.10 width 1.00 : VDD OUTB OUT OUTB VDD
strap platchout.1 platchout.3
pad platchout.1 at 7.13
row prechargeout pmos at 8.63 width 1.00 : VDD CLKBUF OUT CLKBUF VDD
strap prechargeout.1 prechargeout.3
pad prechargeout.3 at 9.62
wire OUT Metal1 0.16 : nlatchout.2 prechargeout.2
wire VDD Metal1 0.16 : platchout.0 platchout.0:vdd
wire VDD Metal1 0.16 : platchout.4 platchout.4:vdd
wire VDD Metal1 0.16 : prechargeout.0 prechargeout.0:vdd
wire VDD Metal1 0.16 : prechargeout.4 prechargeout.4:vdd

# FOOT
row nfoot nmos at 10.29 width 1.00 : F ENL VSS ENL F
strap nfoot.1 nfoot.3
pad nfoot.1 at 10.80
wire VSS Metal1 0.16 : nfoot.2 nfoot.2:vss
wire F Metal1 0.16 : nlatchout.4 nfoot.0
wire F Metal1 0.16 : nfoot.4 nlatchoutb.0
wire CLKBUF Metal1 0.16 : prechargeout.3 prechargeoutb.1

# OUTB HALF OF THE CORE
row nlatchoutb nmos at 11.82 width 1.00 length 0.26 : F OUT OUTB OUT F
strap nlatchoutb.1 nlatchoutb.3
pad nlatchoutb.1 at 11.915

# T8 and T11 mirror T5 and T9
row ntreemlr nmos at 13.61 width 1.00 : B OUT OUTB OUT B OUT OUTB OUT B OUT OUTB OUT B ENT MLR ENT B ENT MLR ENT B ENT MLR ENT B
strap ntreemlr.13 ntreemlr.15
strap ntreemlr.15 ntreemlr.17
strap ntreemlr.17 ntreemlr.19
strap ntreemlr.19 ntreemlr.21
strap ntreemlr.21 ntreemlr.23
pad ntreemlr.19 at 18.23
strap ntreemlr.1 ntreemlr.3
strap ntreemlr.3 ntreemlr.5
strap ntreemlr.5 ntreemlr.7
strap ntreemlr.7 ntreemlr.9
strap ntreemlr.9 ntreemlr.11
pad ntreemlr.7 at 15.17
wire B Metal1 0.16 : ntreemlr.0 ntreemlr.0:2.18 ntreemlr.24:2.18 ntreemlr.24
wire B Metal1 0.16 : ntreemlr.4 ntreemlr.4:2.18
wire B Metal1 0.16 : ntreemlr.8 ntreemlr.8:2.18
wire B Metal1 0.16 : ntreemlr.12 ntreemlr.12:2.18
wire B Metal1 0.16 : ntreemlr.16 ntreemlr.16:2.18
wire B Metal1 0.16 : ntreemlr.20 ntreemlr.20:2.18

row prechargeoutb pmos at 11.95 width 1.00 : VDD CLKBUF OUTB CLKBUF VDD
strap prechargeoutb.1 prechargeoutb.3
pad prechargeoutb.1 at 11.98
row platchoutb pmos at 13.48 width 1.00 : VDD OUT OUTB OUT VDD
strap platchoutb.1 platchoutb.3
pad platchoutb.3 at 14.47
wire OUTB Metal1 0.16 : nlatchoutb.2 prechargeoutb.2
wire VDD Metal1 0.16 : prechargeoutb.0 prechargeoutb.0:vdd
wire VDD Metal1 0.16 : prechargeoutb.4 prechargeoutb.4:vdd
wire VDD Metal1 0.16 : platchoutb.0 platchoutb.0:vdd
wire VDD Metal1 0.16 : platchoutb.4 platchoutb.4:vdd

# MATCH INVERTER
row nmatch nmos at 20.37 width 1.00 : VSS OUTB MATCH
row pmatch pmos at 20.37 width 1.00 : VDD OUTB MATCH
pad nmatch.1 at 20.40
pad pmatch.1 at 20.40
wire OUTB Metal1 0.16 : nmatch.1 pmatch.1
wire MATCH Metal1 0.16 : nmatch.2 pmatch.2
wire VSS Metal1 0.16 : nmatch.0 nmatch.0:vss
wire VDD Metal1 0.16 : pmatch.0 pmatch.0:vdd

# ENTB TO ENT
row nenable nmos at 21.39 width 1.00 : VSS ENTB ENT ENTB VSS
row penable pmos at 21.39 width 1.00 : VDD ENTB ENT ENTB VDD
strap nenable.1 nenable.3
strap penable.1 penable.3
pad nenable.3 at 22.38
pad penable.3 at 22.38
wire ENTB Metal1 0.16 : nenable.3 penable.3
wire ENT Metal1 0.16 : nenable.2 penable.2
wire VSS Metal1 0.16 : nenable.0 nenable.0:vss
wire VSS Metal1 0.16 : nenable.4 nenable.4:vss
wire VDD Metal1 0.16 : penable.0 penable.0:vdd
wire VDD Metal1 0.16 : penable.4 penable.4:vdd

# CLKBUF TO ENTB
row nenableb nmos at 22.92 width 1.00 : ENTB CLKBUF VSS
row penableb pmos at 22.92 width 1.00 : ENTB CLKBUF VDD
pad nenableb.1 at 23.40
pad penableb.1 at 23.40
wire CLKBUF Metal1 0.16 : nenableb.1 penableb.1
wire ENTB Metal1 0.16 : nenableb.0 penableb.0
wire ENTB Metal1 0.16 : nenableb.0:2.52 nenable.3:2.52
wire VSS Metal1 0.16 : nenableb.2 nenableb.2:vss
wire VDD Metal1 0.16 : penableb.2 penableb.2:vdd

# CLKB TO CLKBUF
# Both ends of the NMOS pair and the outer PMOS fingers drive CLKBUF, the left end towards the enable chain
# and the right end towards the delay chain
row nbuffer nmos at 23.94 width 1.00 : CLKBUF CLKB VSS CLKB CLKBUF
row pbuffer pmos at 23.94 width 1.00 : CLKBUF CLKB VDD CLKB CLKBUF CLKB VDD
strap nbuffer.1 nbuffer.3
strap pbuffer.1 pbuffer.3
strap pbuffer.3 pbuffer.5
pad nbuffer.1 at 24.45
pad pbuffer.1 at 24.45
wire CLKB Metal1 0.16 : nbuffer.1 pbuffer.1
wire CLKBUF Metal1 0.16 : nbuffer.0 pbuffer.0
wire CLKBUF Metal1 0.16 : nbuffer.4 pbuffer.4
wire CLKBUF Metal1 0.16 : nbuffer.0:2.52 nenableb.1:2.52
wire VSS Metal1 0.16 : nbuffer.2 nbuffer.2:vss
wire VDD Metal1 0.16 : pbuffer.2 pbuffer.2:vdd
wire VDD Metal1 0.16 : pbuffer.6 pbuffer.6:vdd

# DELAY CHAIN
# The long devices have their own pitch, so each stage lines up its drains and shares one pad column
row ndelay1 nmos at 25.66 width 0.30 length 0.90 : VSS CLKBUF DELAY1
row pdelay1 pmos at 26.43 width 0.50 : VDD CLKBUF DELAY1
pad ndelay1.1 at 26.46
pad pdelay1.1 at 26.46
wire CLKBUF Metal1 0.16 : ndelay1.1 pdelay1.1
wire CLKBUF Metal1 0.16 : nbuffer.4:2.52 ndelay1.1:2.52
wire DELAY1 Metal1 0.16 : ndelay1.2 pdelay1.2
wire VSS Metal1 0.16 : ndelay1.0 ndelay1.0:vss
wire VDD Metal1 0.16 : pdelay1.0 pdelay1.0:vdd

row ndelay2 nmos at 28.22 width 1.00 : VSS DELAY1 DELAY2
row pdelay2 pmos at 27.45 width 0.30 length 0.90 : VDD DELAY1 DELAY2
pad ndelay2.1 at 28.24
pad pdelay2.1 at 28.24
wire DELAY1 Metal1 0.16 : ndelay2.1 pdelay2.1
wire DELAY1 Metal1 0.16 : ndelay1.2:2.52 ndelay2.1:2.52
wire DELAY2 Metal1 0.16 : ndelay2.2 pdelay2.2
wire VSS Metal1 0.16 : ndelay2.0 ndelay2.0:vss
wire VDD Metal1 0.16 : pdelay2.0 pdelay2.0:vdd

row ndelay3 nmos at 29.30 width 1.00 : VSS DELAY2 DELAY3
row pdelay3 pmos at 29.30 width 1.00 : VDD DELAY2 DELAY3
pad ndelay3.1 at 29.33
pad pdelay3.1 at 29.33
wire DELAY2 Metal1 0.16 : ndelay3.1 pdelay3.1
wire DELAY2 Metal1 0.16 : ndelay2.2:2.52 ndelay3.1:2.52
wire DELAY3 Metal1 0.16 : ndelay3.2 pdelay3.2
wire VSS Metal1 0.16 : ndelay3.0 ndelay3.0:vss
wire VDD Metal1 0.16 : pdelay3.0 pdelay3.0:vdd

# LINE CLAMPS AND LATCH ENABLE
# T12a and T12b share a source under the CLKB half of the NOR, whose pad column they share
row nclamp nmos at 30.32 width 1.00 : ML CLKB VSS CLKB MLR
strap nclamp.1 nclamp.3
pad nclamp.1 at 30.35
wire VSS Metal1 0.16 : nclamp.2 nclamp.2:vss

row pnora pmos at 30.32 width 1.00 : VDD CLKB STACK CLKB VDD
strap pnora.1 pnora.3
pad pnora.1 at 30.35
wire CLKB Metal1 0.16 : nclamp.1 pnora.1
wire VDD Metal1 0.16 : pnora.0 pnora.0:vdd
wire VDD Metal1 0.16 : pnora.4 pnora.4:vdd

row nnor nmos at 31.85 width 0.74 : VSS DELAY3 ENL CLKB VSS
row pnorb pmos at 31.85 width 1.00 : STACK DELAY3 ENL DELAY3 STACK
pad nnor.1 at 31.88
pad nnor.3 at 32.84
strap pnorb.1 pnorb.3
pad pnorb.1 at 31.88
wire DELAY3 Metal1 0.16 : nnor.1 pnorb.1
wire ENL Metal1 0.16 : nnor.2 pnorb.2
wire VSS Metal1 0.16 : nnor.0 nnor.0:vss
wire VSS Metal1 0.16 : nnor.4 nnor.4:vss

# CLK TO CLKB
row nclock nmos at 33.81 width 1.00 : VSS CLK CLKB
row pclock pmos at 33.81 width 1.00 : VDD CLK CLKB CLK VDD
strap pclock.1 pclock.3
pad nclock.1 at 33.84
pad pclock.1 at 33.84
wire CLK Metal1 0.16 : nclock.1 pclock.1
wire CLKB Metal1 0.16 : nclock.2 pclock.2
wire VSS Metal1 0.16 : nclock.0 nclock.0:vss
wire VDD Metal1 0.16 : pclock.0 pclock.0:vdd
wire VDD Metal1 0.16 : pclock.4 pclock.4:vdd

# REPLICA AND REFERENCE
# The replica on ML and the reference on MLR share their source, mirrored about it. The VSS gate's pad
# stands off its gate so that its drop to the rail clears the source contact.
row nreference nmos at 34.83 width 0.30 length 0.26 : ML ENT ~ VSS VSS VDD ~ ENT MLR
pad nreference.1
pad nreference.3 at 35.72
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
route ENL MLR CLKBUF CLKB F ML OUTB OUT ENT DELAY3 STACK

pin CLK input
pin ML inout
pin MLR inout
pin MATCH output
pin MISS output
