* Counter bits 0 to 3 with their wire loads, for benches that place the low bits alone
* Bit 3 switches the ring's dither load, so the ring sees the counter as in the monitor.
.subckt counter_low clk preset count0 count1 count2 count3 vdd gnd
xbit0 clk    bit0n preset count0 bit0n vdd gnd dff
xbit1 count0 bit1n preset count1 bit1n vdd gnd dff
xbit2 count1 bit2n preset count2 bit2n vdd gnd dff
xbit3 count2 bit3n preset count3 bit3n vdd gnd dff

* ESTIMATED WIRE LOADS, as in the counter
cwbit0n bit0n gnd 0.85f
cwbit1n bit1n gnd 0.85f
cwbit2n bit2n gnd 0.85f
cwbit3n bit3n gnd 0.85f
cwcount0 count0 gnd 0.34f
cwcount1 count1 gnd 0.34f
cwcount2 count2 gnd 0.34f
cwcount3 count3 gnd 0.34f
.ends counter_low
