.subckt counter clk preset count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 vdd gnd

* RIPPLE CHAIN
* Each stage is clocked by the true output of the stage below, which makes the chain count down.
xbit0 clk    bit0n preset count0 bit0n vdd gnd dff
xbit1 count0 bit1n preset count1 bit1n vdd gnd dff
xbit2 count1 bit2n preset count2 bit2n vdd gnd dff
xbit3 count2 bit3n preset count3 bit3n vdd gnd dff
xbit4 count3 bit4n preset count4 bit4n vdd gnd dff
xbit5 count4 bit5n preset count5 bit5n vdd gnd dff
xbit6 count5 bit6n preset count6 bit6n vdd gnd dff
xbit7 count6 bit7n preset count7 bit7n vdd gnd dff
xbit8 count7 bit8n preset count8 bit8n vdd gnd dff
xbit9 count8 bit9n preset count9 bit9n vdd gnd dff

* ESTIMATED WIRE LOADS
* met1 at its minimum width, 0.085 fF/um, from the PDK's Magic tech file as in the flip-flop
* qb back to d runs the length of the cell, 10 um
cwbit0n bit0n gnd 0.85f
cwbit1n bit1n gnd 0.85f
cwbit2n bit2n gnd 0.85f
cwbit3n bit3n gnd 0.85f
cwbit4n bit4n gnd 0.85f
cwbit5n bit5n gnd 0.85f
cwbit6n bit6n gnd 0.85f
cwbit7n bit7n gnd 0.85f
cwbit8n bit8n gnd 0.85f
cwbit9n bit9n gnd 0.85f
* q to the clock pin of the next cell in the row, 4 um
cwcount0 count0 gnd 0.34f
cwcount1 count1 gnd 0.34f
cwcount2 count2 gnd 0.34f
cwcount3 count3 gnd 0.34f
cwcount4 count4 gnd 0.34f
cwcount5 count5 gnd 0.34f
cwcount6 count6 gnd 0.34f
cwcount7 count7 gnd 0.34f
cwcount8 count8 gnd 0.34f

.ends counter
