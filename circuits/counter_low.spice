* Counter bits 0 to 3 with their wire loads, for benches that place the low bits alone
* Bit 3 switches the ring's dither load, so the ring sees the counter as in the monitor.
.subckt counter_low clk preset count0 count1 count2 count3 vdd vss
xbit0 clk    bit0n preset count0 bit0n vdd vss dff
xbit1 count0 bit1n preset count1 bit1n vdd vss dff
xbit2 count1 bit2n preset count2 bit2n vdd vss dff
xbit3 count2 bit3n preset count3 bit3n vdd vss dff

* ESTIMATED WIRE LOADS, as in the counter
cwbit0n bit0n vss 0.85f
cwbit1n bit1n vss 0.85f
cwbit2n bit2n vss 0.85f
cwbit3n bit3n vss 0.85f
cwcount0 count0 vss 0.34f
cwcount1 count1 vss 0.34f
cwcount2 count2 vss 0.34f
cwcount3 count3 vss 0.34f
.ends counter_low
