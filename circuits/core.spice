* Sensors and ring VCO, the block that is drawn
.subckt core pad gndi slew_en ground_en run clk vdd gnd
xslew pad slew_en vsn vsp vdd gnd slew_sensor
xground gndi ground_en vgn vgp vdd gnd ground_sensor
xvco run vsn vsp vgn vgp clk vdd gnd vco
.ends core
