* Threshold offsets of the sense latch pairs at tt with the kit's mismatch, written apart from the word
* bench. Each of 400 copies of T6 with T7 and of T2 with T3 has its own draw. Every device is diode
* connected at a drain current of 100 nA times W/L, and its gate then sits at its threshold.
.lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.temp 25
.option klu reltol=1e-6 seed=1

vvdd vdd 0 1.2

* NMOS pair T6 and T7
.subckt nmos_pair vdd
xt6 g6 g6 0 0 sg13_lv_nmos w=1.00u l=0.26u ng=1 m=2
xt7 g7 g7 0 0 sg13_lv_nmos w=1.00u l=0.26u ng=1 m=2
i6 0 g6 0.769u
i7 0 g7 0.769u
.ends nmos_pair

* PMOS pair T2 and T3
.subckt pmos_pair vdd
xt2 g2 g2 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
xt3 g3 g3 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 m=2
i2 g2 0 1.538u
i3 g3 0 1.538u
.ends pmos_pair

.subckt pairs vdd
xn vdd nmos_pair
xp vdd pmos_pair
.ends pairs

.subckt pairs10 vdd
x0 vdd pairs
x1 vdd pairs
x2 vdd pairs
x3 vdd pairs
x4 vdd pairs
x5 vdd pairs
x6 vdd pairs
x7 vdd pairs
x8 vdd pairs
x9 vdd pairs
.ends pairs10

.subckt pairs100 vdd
x0 vdd pairs10
x1 vdd pairs10
x2 vdd pairs10
x3 vdd pairs10
x4 vdd pairs10
x5 vdd pairs10
x6 vdd pairs10
x7 vdd pairs10
x8 vdd pairs10
x9 vdd pairs10
.ends pairs100

x0 vdd pairs100
x1 vdd pairs100
x2 vdd pairs100
x3 vdd pairs100

.control
op
print all
echo run finished
quit
.endc
.end
