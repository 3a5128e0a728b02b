* Path currents of the schematic word at tt, written apart from the word bench. Eight cam_bit store
* 0x55 with WL held high and the key agrees in every bit but bit 7. OUT and OUTB are held at VDD and ENL
* at VSS inside the gate with CLK high. The test adds vml and vmlr to the gate, between the sources of T9
* and T11 and the lines, and they read the current that each tree leg sends into its line.
.lib KIT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include BIT
.include GATE
.temp 25
.option klu method=gear reltol=1e-4

vvdd vdd 0 1.2
vwl wl 0 1.2
vclk clk 0 1.2

* Even bits store 1 and odd bits 0. Every bit sees its stored value on SL but bit 7, which stores 0
* and sees SL high.
xbit0 wl vdd 0 vdd 0 ml mlr vdd 0 cam_bit
xbit1 wl 0 vdd 0 vdd ml mlr vdd 0 cam_bit
xbit2 wl vdd 0 vdd 0 ml mlr vdd 0 cam_bit
xbit3 wl 0 vdd 0 vdd ml mlr vdd 0 cam_bit
xbit4 wl vdd 0 vdd 0 ml mlr vdd 0 cam_bit
xbit5 wl 0 vdd 0 vdd ml mlr vdd 0 cam_bit
xbit6 wl vdd 0 vdd 0 ml mlr vdd 0 cam_bit
xbit7 wl 0 vdd vdd 0 ml mlr vdd 0 cam_bit

xsense clk ml mlr match miss vdd 0 dcsl_sense_ph
vout xsense.out 0 1.2
voutb xsense.outb 0 1.2
venl xsense.enl 0 0

.control
op
let ml_current = i(v.xsense.vml)
let mlr_current = i(v.xsense.vmlr)
print ml_current mlr_current
echo run finished
quit
.endc
.end
