* Sensors and ring VCO, the block that is drawn
.subckt core pad gndi slew_en ground_en run clk dither vdd vss
xslew pad slew_en vsn vsp vdd vss slew_sensor
xground gndi ground_en vgn vgp vdd vss ground_sensor
xvco run vsn vsp vgn vgp clk dither vdd vss vco
.ends core
