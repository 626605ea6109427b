* suislew monitor, the IP: sensors, ring VCO and counter
.include schmitt.spice
.include slew_sensor.spice
.include ground_sensor.spice
.include vco_stage.spice
.include vco.spice
.include core.spice
.include dff.spice
.include counter.spice
.include monitor_wires.spice

.subckt monitor pad gndi slew_en ground_en run preset count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 vddc gndc
xcore pad gndi slew_en ground_en run clk count3 vddc gndc core
xcounter clk preset count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 vddc gndc counter
xwires clk preset count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 gndc monitor_wires
.ends monitor
