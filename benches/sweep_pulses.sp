Pulse sweep: core counts under 200 ps ground pulses from 0.2 to 1.0 V in 0.05 V steps
.include ../circuits/schmitt.spice
.include ../circuits/slew_sensor.spice
.include ../circuits/ground_sensor.spice
.include ../circuits/vco_stage.spice
.include ../circuits/vco.spice
.include ../circuits/core.spice
.include ../circuits/dff.spice
.include ../circuits/monitor_wires.spice
.include package.spice

.include solver.spice

.param period=2.3n
.param amplitude=0
.param trun=20n
.param window=500n

* MONITOR SUPPLY, its own pins on 0.2 nH
vboardc vddcb 0 {vdd}
xpinc_vdd vddcb vddc 0 package lb=0.2n
xpinc_gnd 0 gndc 0 package lb=0.2n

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

* CORE AND FIRST COUNTER STAGE
* The counter's first flip-flop is the clock load, and its q sees the next stage's clock
* inverter and a capture flop. The dither is held off, as in the pulses bench: the ground rows
* compare counts within one bench, and bits 1 to 3 would add about 40 % to every run (run
* core-cost).
xcore pad gndi slew_en ground_en run clk gndc vddc gndc core
xbit0 clk bit0n preset count0 bit0n vddc gndc dff
xwires clk preset count0 gndc bit0_wires
xnext_p next count0 vddc vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnext_n next count0 gndc gndc sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cq0 count0 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk gndc

* IDLE WINDOW, no pulses
alterparam amplitude=0
reset
tran 20p 534n
wrdata idle.txt v(clk,gndc)
echo "window idle 10e-9 532e-9"

* PULSE TRAINS, amplitude in hundredths of a volt
foreach hundredths 020 025 030 035 040 045 050 055 060 065 070 075 080 085 090 095 100
  let volts = $hundredths/100
  alterparam amplitude=$&volts
  reset
  tran 20p 534n
  wrdata a{$hundredths}.txt v(clk,gndc)
  echo "window a$hundredths 10e-9 532e-9"
end
.endc
.end
