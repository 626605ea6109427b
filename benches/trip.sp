Trip bench: ring cycles of the core alone in ground mode, idle and under 200 ps pulses below and above the trip
.include ../circuits/schmitt.spice
.include ../circuits/slew_sensor.spice
.include ../circuits/ground_sensor.spice
.include ../circuits/vco_stage.spice
.include ../circuits/vco.spice
.include ../circuits/core.spice
.include ../circuits/dff.spice
.option klu

.param period=2.3n
.param amplitude=0
.param low=0.45
.param high=0.75
.csparam low={low}
.csparam high={high}
.param trun=20n
.param window=100n

vsupply vdd 0 {vdd}

* GROUND PULSES, one per stimulus edge, 200 ps at half height with 50 ps edges, through 50 ohm
vpulse pulse_src 0 pulse(0 {amplitude} {period/4} 50p 50p 150p {period/2})
rpulse pulse_src gndi 50

* quiet monitored pad, held low by its driver's output resistance
rpad pad 0 50

* CONTROLS, 100 ohm sources with 100 ps edges
vslew slew_src 0 0
rslew slew_src slew_en 100
vground ground_src 0 pwl(0 0 1n 0 1.1n {vdd})
rground ground_src ground_en 100
vpreset preset_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpreset preset_src preset 100
vrun run_src 0 pwl(0 0 {trun} 0 {trun+100p} {vdd} {trun+window} {vdd} {trun+window+100p} 0)
rrun run_src run 100

* The dither is held off: the trip rows compare counts within this bench, and bits 1 to 3
* would add about 40 % to every run (run core-cost).
xcore pad gndi slew_en ground_en run clk 0 vdd 0 core
* first counter bit, toggling on its own inverted output
xflop clk flop_d preset flop_q flop_d vdd 0 dff

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk

* IDLE WINDOW, no pulses
alterparam amplitude=0
reset
tran 20p 134n
wrdata idle.txt v(clk)

* PULSE TRAINS below and above the trip
alterparam amplitude=$&low
reset
tran 20p 134n
wrdata low.txt v(clk)

alterparam amplitude=$&high
reset
tran 20p 134n
wrdata high.txt v(clk)
.endc
.end
