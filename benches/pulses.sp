Pulses bench: ground-mode counts under 200 ps pulses of 0.3 V and 0.9 V on gndi
.include ../circuits/monitor.spice
.include package.spice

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

* MONITOR
xmon pad gndi slew_en ground_en run preset count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 vddc gndc monitor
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
save count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 gndi

* IDLE WINDOW, no pulses
alterparam amplitude=0
reset
tran 20p 534n
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran idle_q$bit find v(count$bit) at=532n
end

* PULSE TRAINS
alterparam amplitude=0.3
reset
tran 20p 534n
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran low_q$bit find v(count$bit) at=532n
end

alterparam amplitude=0.9
reset
tran 20p 534n
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran high_q$bit find v(count$bit) at=532n
end
.endc
.end
