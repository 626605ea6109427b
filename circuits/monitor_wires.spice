* ESTIMATED WIRE LOADS
* The counter is taken as a row of ten cells the size of sky130_fd_sc_hd__dfsbp_1 (10.6 um each)
* along the core's long side, with bit 0 next to the clock tap. Wires are at the 0.14 um minimum
* width: met1 0.085 fF/um and met2 0.078 fF/um, area and fringe from the extraction section of
* the PDK's Magic tech file (sky130A.tech, nominal style).
.subckt monitor_wires clk preset count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 vss
xfirst clk preset count0 vss bit0_wires
* each further q to its monitor pin, 10 um of met2
cwcount1 count1 vss 0.78f
cwcount2 count2 vss 0.78f
cwcount3 count3 vss 0.78f
cwcount4 count4 vss 0.78f
cwcount5 count5 vss 0.78f
cwcount6 count6 vss 0.78f
cwcount7 count7 vss 0.78f
cwcount8 count8 vss 0.78f
cwcount9 count9 vss 0.78f
xdither count3 vss dither_wire
.ends monitor_wires

* FIRST BIT
* Benches that place the counter's first flip-flop alone take these.
.subckt bit0_wires clk preset count0 vss
* clock tap to bit 0's clock pin, 20 um of met2
cwclk clk vss 1.56f
* preset pin along the row to the ten set pins, 115 um of met1
cwpreset preset vss 9.75f
* q of bit 0 to its monitor pin, 10 um of met2
cwcount0 count0 vss 0.78f
.ends bit0_wires

* DITHER
* q of bit 3, 32 um along the row from the clock tap, back to the core's dither pin beside n8,
* 40 um of met2
.subckt dither_wire dither vss
cwdither dither vss 3.12f
.ends dither_wire

* LOW BITS
* Benches that place bits 0 to 3 alone take these: the first bit's wires, each further q to its
* monitor pin and the dither wire.
.subckt low_wires clk preset count0 count1 count2 count3 vss
xfirst clk preset count0 vss bit0_wires
cwcount1 count1 vss 0.78f
cwcount2 count2 vss 0.78f
cwcount3 count3 vss 0.78f
xdither count3 vss dither_wire
.ends low_wires
