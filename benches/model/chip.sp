Model bench: driver, core and the counter's low bits, as in the slew bench
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/counter_low.spice"
.include "@ROOT@/circuits/monitor_wires.spice"
.include "@BENCHES@/package.spice"
.include "@BENCHES@/solver.spice"

.param lb=0.2n
.param scale=@SCALE@
.param trun=20n
.param window=@WINDOW@

* MONITOR SUPPLY, its own pins on 0.2 nH
vboardc vddcb 0 {vdd}
xpinc_vdd vddcb vddc 0 package lb=0.2n
xpinc_gnd 0 gndc 0 package lb=0.2n

* MONITORED DRIVER
* slew is set by the pad load, 5 pF / scale
vboardb vddbb 0 {vddb}
xpinb_vdd vddbb vddi 0 package lb={lb}
xpinb_gnd 0 gndi 0 package lb={lb}
vstim stim 0 @STIMULUS@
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
* Bits 0 to 3 of the counter load clk, and bit 3 switches the ring's dither load.
xcore pad gndi slew_en ground_en run clk @DITHER@ vddc gndc core
xlow clk preset count0 count1 count2 count3 vddc gndc counter_low
xwires clk preset count0 count1 count2 count3 gndc low_wires
xnext_p next count3 vddc vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnext_n next count3 gndc gndc sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cq0 count0 0 2f
cq1 count1 0 2f
cq2 count2 0 2f
cq3 count3 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk gndc pad
tran 20p @STOP@
wrdata @NAME@_clk.txt v(clk,gndc)
wrdata @NAME@_pad.txt v(pad)
.endc
.end
