* Slew bench circuit: monitored driver on its package, monitor supply, controls, core and the
* counter's low bits, shared by the slew and slew phase benches
.include ../circuits/schmitt.spice
.include ../circuits/slew_sensor.spice
.include ../circuits/ground_sensor.spice
.include ../circuits/vco_stage.spice
.include ../circuits/vco.spice
.include ../circuits/core.spice
.include ../circuits/dff.spice
.include ../circuits/counter_low.spice
.include ../circuits/monitor_wires.spice
.include package.spice
.include ../circuits/io_driver.spice
.include solver.spice

.param lb=0.2n
.param period=2.3n
.param edge=50p
.param scale=1
.param active=0
.param trun=20n
.param window=500n
* The stimulus is not locked to the sequencer's clock, so each test starts at another phase of it
* against run; the phase bench moves it by delay.
.param delay=0

* MONITOR SUPPLY, its own pins on 0.2 nH
vboardc vddcb 0 {vdd}
xpinc_vdd vddcb vddc 0 package lb=0.2n
xpinc_gnd 0 gndc 0 package lb=0.2n

* MONITORED DRIVER
* slew is set by the pad load, 5 pF / scale
vboardb vddbb 0 {vddb}
xpinb_vdd vddbb vddi 0 package lb={lb}
xpinb_gnd 0 gndi 0 package lb={lb}
vstim stim 0 pulse(0 {vddb*active} {period/4+delay} {edge} {edge} {period/2-edge} {period})
rstim stim a 50
xdriver a pad vddi gndi io_driver
cpad pad 0 {5p/scale}

* CONTROLS, 100 ohm sources with 100 ps edges
vslew slew_src 0 pwl(0 0 1n 0 1.1n {vdd})
rslew slew_src slew_en 100
vground ground_src 0 0
rground ground_src ground_en 100
vpreset preset_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpreset preset_src preset 100
vrun run_src 0 pwl(0 0 {trun} 0 {trun+100p} {vdd} {trun+window} {vdd} {trun+window+100p} 0)
rrun run_src run 100

* CORE AND LOW COUNTER BITS
* Bits 0 to 3 of the counter load clk, and bit 3 switches the ring's dither load. count3 sees
* bit 4's clock inverter, and every q a capture flop, as in the counter.
xcore pad gndi slew_en ground_en run clk count3 vddc gndc core
xlow clk preset count0 count1 count2 count3 vddc gndc counter_low
xwires clk preset count0 count1 count2 count3 gndc low_wires
xnext_p next count3 vddc vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnext_n next count3 gndc gndc sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cq0 count0 0 2f
cq1 count1 0 2f
cq2 count2 0 2f
cq3 count3 0 2f
