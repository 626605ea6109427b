* Sensors and ring VCO, the block that is drawn
.subckt core pad gndi slew_en ground_en run clk vdd gnd
xslew pad slew_en vsn vsp vdd gnd slew_sensor
xground gndi ground_en vgn vgp vdd gnd ground_sensor
xvco run vsn vsp vgn vgp clk vdd gnd vco

* ESTIMATED WIRE LOADS
* about 0.11 fF/um of met1 with fringe: each strap runs 110 um along the rows, pad and gndi 50 um, clk 25 um
cwvsn vsn gnd 12f
cwvsp vsp gnd 12f
cwvgn vgn gnd 12f
cwvgp vgp gnd 12f
cwpad pad gnd 6f
cwgndi gndi gnd 6f
cwclk clk gnd 3f
.ends core
