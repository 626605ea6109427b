Freeze bench: the ring alone under ideal complementary freeze pulses, two per stimulus period
.include ../circuits/schmitt.spice
.include ../circuits/vco_stage.spice
.include ../circuits/vco.spice

.option klu

.param period=2.3n
.param third=383p
.param scale=1
.param edge=20p
.param skew=0

* SUPPLY AND CONTROLS
* The freeze pulses stand for a sensor under study, so they are ideal. Each is third * scale
* long at mid-rail and starts at 0 and at period / 2 of every stimulus period. skew delays
* the pMOS strap's pulse, as a sensor whose vsp lags its vsn.
vsupply vdd 0 {vdd}
vrun run 0 pwl(0 0 5n 0 {5n+edge} {vdd})
vgn vgn 0 0
vgp vgp 0 {vdd}
vsn vsn 0 pulse({vdd} 0 0 {edge} {edge} {third*scale-edge} {period/2})
vsp vsp 0 pulse(0 {vdd} {skew} {edge} {edge} {third*scale-edge} {period/2})

* RING
xvco run vsn vsp vgn vgp clk vdd 0 vco
cclk clk 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk
tran 10p 402n
wrdata clk.txt v(clk)
.endc
.end
