Core bench: ring cycles of the core alone in slew mode, with the counter's low bits on clk
.include ../circuits/schmitt.spice
.include ../circuits/slew_sensor.spice
.include ../circuits/ground_sensor.spice
.include ../circuits/vco_stage.spice
.include ../circuits/vco.spice
.include ../circuits/core.spice
.include ../circuits/dff.spice
.include ../circuits/counter_low.spice
.include ../circuits/monitor_wires.spice
.option klu

.param trun=20n
.param window=500n

vsupply vdd 0 {vdd}

* QUIET INPUTS
* pad held low by its driver's output resistance, gndi on the quiet buffer ground
rpad pad 0 50
rgndi gndi 0 50

* CONTROLS, 100 ohm sources with 100 ps edges
vslew slew_src 0 pwl(0 0 1n 0 1.1n {vdd})
rslew slew_src slew_en 100
vground ground_src 0 0
rground ground_src ground_en 100
vpreset preset_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpreset preset_src preset 100
vrun run_src 0 pwl(0 0 {trun} 0 {trun+100p} {vdd} {trun+window} {vdd} {trun+window+100p} 0)
rrun run_src run 100

xcore pad gndi slew_en ground_en run clk count3 vdd 0 core
* counter bits 0 to 3, bit 3 switching the ring's dither load
xlow clk preset count0 count1 count2 count3 vdd 0 counter_low
xwires clk preset count0 count1 count2 count3 0 low_wires

.control
set num_threads=1
save clk
tran 20p 534n
wrdata clk_pin.txt v(clk)
.endc
.end
