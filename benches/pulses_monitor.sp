Whole-monitor pulses bench: ground-mode count under 0.3 V pulse trains, kit cells at the pins
.include ../circuits/monitor.spice
.include package.spice
.include solver.spice

.param period=2.3n
.param amplitude=0
.param trun=20n
.param window=500n

* SUPPLIES
* vdd feeds the kit cells and, through its package pins, the monitor
vlogic vdd 0 {vdd}
xpinc_vdd vdd vddc 0 package lb=0.2n
xpinc_gnd 0 gndc 0 package lb=0.2n

* GROUND PULSES, one per stimulus edge, 200 ps at half height with 50 ps edges
* through 1 ohm, a stiff buffer ground
vpulse pulse_src 0 pulse(0 {amplitude} {period/4} 50p 50p 150p {period/2})
rpulse pulse_src gndi 1

* quiet monitored pad, held low by its driver's output resistance
rpad pad 0 50

* CONTROLS
* flop-like 60 ps ramps into kit buffers, as the sequencer drives the pins
vslew slew_flop 0 0
vground ground_flop 0 pwl(0 0 1n 0 1.06n {vdd})
vpreset preset_flop 0 pwl(0 {vdd} 10n {vdd} 10.06n 0)
vrun run_flop 0 pwl(0 0 {trun} 0 {trun+60p} {vdd} {trun+window} {vdd} {trun+window+60p} 0)
xslew_en_buffer slew_flop 0 0 vdd vdd slew_en sky130_fd_sc_hd__buf_2
xground_en_buffer ground_flop 0 0 vdd vdd ground_en sky130_fd_sc_hd__buf_2
xpreset_buffer preset_flop 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
xrun_buffer run_flop 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* MONITOR, full counter with the dither on bit 3
xmonitor pad gndi slew_en ground_en run preset count0 count1 count2 count3 count4
+ count5 count6 count7 count8 count9 vddc gndc monitor

* COUNT READ-BACK LOADS
xcount0_buffer count0 0 0 vdd vdd count0_buffer sky130_fd_sc_hd__buf_1
xcount1_buffer count1 0 0 vdd vdd count1_buffer sky130_fd_sc_hd__buf_1
xcount2_buffer count2 0 0 vdd vdd count2_buffer sky130_fd_sc_hd__buf_1
xcount3_buffer count3 0 0 vdd vdd count3_buffer sky130_fd_sc_hd__buf_1
xcount4_buffer count4 0 0 vdd vdd count4_buffer sky130_fd_sc_hd__buf_1
xcount5_buffer count5 0 0 vdd vdd count5_buffer sky130_fd_sc_hd__buf_1
xcount6_buffer count6 0 0 vdd vdd count6_buffer sky130_fd_sc_hd__buf_1
xcount7_buffer count7 0 0 vdd vdd count7_buffer sky130_fd_sc_hd__buf_1
xcount8_buffer count8 0 0 vdd vdd count8_buffer sky130_fd_sc_hd__buf_1
xcount9_buffer count9 0 0 vdd vdd count9_buffer sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xmonitor.clk gndc

* IDLE WINDOW, no pulses
alterparam amplitude=0
reset
tran 20p 534n
wrdata idle.txt v(xmonitor.clk,gndc)
meas tran gndc_peak_idle max v(gndc) from=30n to=500n

* 0.3 V TRAIN
alterparam amplitude=0.3
reset
tran 20p 534n
wrdata low.txt v(xmonitor.clk,gndc)
meas tran gndc_peak_low max v(gndc) from=30n to=500n
.endc
.end
