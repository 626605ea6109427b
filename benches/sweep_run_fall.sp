Run-fall sweep: whole monitor, the moment run falls moved across one ring period in 30 steps
.include ../circuits/schmitt.spice
.include ../circuits/slew_sensor.spice
.include ../circuits/ground_sensor.spice
.include ../circuits/vco_stage.spice
.include ../circuits/vco.spice
.include ../circuits/core.spice
.include ../circuits/dff.spice
.include ../circuits/counter.spice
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
.param tfall=520n

* MONITOR SUPPLY, its own pins on 0.2 nH
vboardc vddcb 0 {vdd}
xpinc_vdd vddcb vddc 0 package lb=0.2n
xpinc_gnd 0 gndc 0 package lb=0.2n

* MONITORED DRIVER
vboardb vddbb 0 {vddb}
xpinb_vdd vddbb vddi 0 package lb={lb}
xpinb_gnd 0 gndi 0 package lb={lb}
vstim stim 0 pulse(0 {vddb*active} {period/4} {edge} {edge} {period/2-edge} {period})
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
vrun run_src 0 pwl(0 0 {trun} 0 {trun+100p} {vdd} {tfall} {vdd} {tfall+100p} 0)
rrun run_src run 100

* MONITOR
* The monitor's two blocks are placed here as in monitor.spice, so that signoff maps the stage 1
* probe onto the extracted core, which it does for cells instantiated at the top level only.
xcore pad gndi slew_en ground_en run clk count3 vddc gndc core
xcounter clk preset count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 vddc gndc counter
xwires clk preset count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 gndc monitor_wires
* next stage, the sequencer's capture flops
cq0 count0 0 2f
cq1 count1 0 2f
cq2 count2 0 2f
cq3 count3 0 2f
cq4 count4 0 2f
cq5 count5 0 2f
cq6 count6 0 2f
cq7 count7 0 2f
cq8 count8 0 2f
cq9 count9 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save gndc count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 vddcb clk xcore.xvco.n1

* STAGE 1 FALLING EDGE, quiet window with run held high
alterparam tfall=1u
reset
tran 20p 37n
let supply = v(vddcb)[0]
let level_half = 0.5 * supply
let edge_first = -1
let edge_second = -1
meas tran edge_first when v(xcore.xvco.n1)=$&level_half fall=1 td=30n
meas tran edge_second when v(xcore.xvco.n1)=$&level_half fall=2 td=30n

* RUN-FALL WINDOWS
* The 30 moments start half a period before the edge's VDD/2 point, one period in all.
* Each tran makes a new plot, so the times are carried in shell variables.
if edge_second > edge_first & edge_first > 0
  let ring_period = edge_second - edge_first
  let start = edge_first - ring_period / 2
  let read_time = edge_first + 1.5 * ring_period + 10e-9
  let stop_time = read_time + 1e-9
  set start = "$&start"
  set ring_period = "$&ring_period"
  set read_time = "$&read_time"
  set stop_time = "$&stop_time"
  echo "edge $&edge_first period $&ring_period"
  foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    let moment = $start + ($k - 1) * $ring_period / 30
    echo "moment f$k $&moment"
    alterparam tfall=$&moment
    reset
    tran 20p $stop_time
    foreach bit 0 1 2 3 4 5 6 7 8 9
      meas tran f{$k}_q$bit find v(count$bit) at=$read_time
    end
    wrdata f{$k}.txt v(clk,gndc)
    echo "window f$k 10e-9 $read_time"
  end
else
  echo "Error: stage 1 falling edge not found in the quiet window"
end
.endc
.end
