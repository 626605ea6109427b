Fine bench: counts at 95, 100 and 105 percent slew in 300 ns windows
.include ../circuits/monitor.spice
.include package.spice
.include ../circuits/io_driver.spice

.param lb=0.2n
.param period=2.3n
.param edge=50p
.param scale=1
.param active=0
.param trun=20n
.param window=300n

* MONITOR SUPPLY, its own pins on 0.2 nH
vboardc vddcb 0 {vdd}
xpinc_vdd vddcb vddc 0 package lb=0.2n
xpinc_gnd 0 gndc 0 package lb=0.2n

* MONITORED DRIVER
* slew is set by the pad load, 5 pF / scale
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
save count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 pad

* SLEW WINDOWS
foreach level 095 100 105
  let s = $level/100
  alterparam active=1
  alterparam scale=$&s
  reset
  tran 20p 334n
  foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran s{$level}_q$bit find v(count$bit) at=332n
  end
end
.endc
.end
