* Sensors and ring VCO, the block that is drawn
.subckt core pad gndi slew_en ground_en run clk dither vdd gnd
xslew pad slew_en vsn vsp vdd gnd slew_sensor
xground gndi ground_en vgn vgp vdd gnd ground_sensor
xvco run vsn vsp vgn vgp clk dither vdd gnd vco
.ends core
