.subckt counter clk preset count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 vdd vss

* RIPPLE CHAIN
* Each stage is clocked by the true output of the stage below, which makes the chain count down.
xbit0 clk    bit0n preset count0 bit0n vdd vss dff
xbit1 count0 bit1n preset count1 bit1n vdd vss dff
xbit2 count1 bit2n preset count2 bit2n vdd vss dff
xbit3 count2 bit3n preset count3 bit3n vdd vss dff
xbit4 count3 bit4n preset count4 bit4n vdd vss dff
xbit5 count4 bit5n preset count5 bit5n vdd vss dff
xbit6 count5 bit6n preset count6 bit6n vdd vss dff
xbit7 count6 bit7n preset count7 bit7n vdd vss dff
xbit8 count7 bit8n preset count8 bit8n vdd vss dff
xbit9 count8 bit9n preset count9 bit9n vdd vss dff

* ESTIMATED WIRE LOADS
* met1 at its minimum width, 0.085 fF/um, from the PDK's Magic tech file as in the flip-flop
* qb back to d runs the length of the cell, 10 um
cwbit0n bit0n vss 0.85f
cwbit1n bit1n vss 0.85f
cwbit2n bit2n vss 0.85f
cwbit3n bit3n vss 0.85f
cwbit4n bit4n vss 0.85f
cwbit5n bit5n vss 0.85f
cwbit6n bit6n vss 0.85f
cwbit7n bit7n vss 0.85f
cwbit8n bit8n vss 0.85f
cwbit9n bit9n vss 0.85f
* q to the clock pin of the next cell in the row, 4 um
cwcount0 count0 vss 0.34f
cwcount1 count1 vss 0.34f
cwcount2 count2 vss 0.34f
cwcount3 count3 vss 0.34f
cwcount4 count4 vss 0.34f
cwcount5 count5 vss 0.34f
cwcount6 count6 vss 0.34f
cwcount7 count7 vss 0.34f
cwcount8 count8 vss 0.34f

.ends counter
