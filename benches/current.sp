Current bench: monitor supply current in idle, slew and ground activity
.include ../circuits/monitor.spice
.include testchip.spice
.include solver.spice

.param lb=0.2n
.param period=2.3n
.param edge=50p
.param slew=1
.param ground=0
.param active_mon=0
.param active_agg=0
.param trun=20n
.param window=150n

* MONITOR SUPPLY, its own pins on 0.2 nH
vboardc vddcb 0 {vdd}
xpinc_vdd vddcb vddc 0 package lb=0.2n
xpinc_gnd 0 gndc 0 package lb=0.2n

* TEN DRIVERS ON {lb}
vboardb vddbb 0 {vddb}
vstim_mon stim_mon 0 pulse(0 {vddb*active_mon} {period/4} {edge} {edge} {period/2-edge} {period})
vstim_agg stim_agg 0 pulse(0 {vddb*active_agg} {period/4} {edge} {edge} {period/2-edge} {period})
rstim_mon stim_mon a_mon 50
rstim_agg stim_agg a_agg 50
xchip a_mon a_agg pad vddi gndi vddbb 0 testchip lb={lb} cpad=5p

* CONTROLS, 100 ohm sources with 100 ps edges
vslew slew_src 0 pwl(0 0 1n 0 1.1n {vdd*slew})
rslew slew_src slew_en 100
vground ground_src 0 pwl(0 0 1n 0 1.1n {vdd*ground})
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
save i(vboardc)

* Each window is averaged over the 150 ns that run is high. The board source delivers
* negative current, so each figure is its negated mean in mA.
* IDLE, slew mode with the buffers quiet
alterparam slew=1
alterparam ground=0
alterparam active_mon=0
alterparam active_agg=0
reset
tran 20p 172n
meas tran supply_idle avg i(vboardc) from=20n to=170n
let idd_idle = -supply_idle*1e3
echo "idd_idle = $&idd_idle"
set idle_value = $&idd_idle

* SLEW, the monitored driver toggling
alterparam active_mon=1
reset
tran 20p 172n
meas tran supply_slew avg i(vboardc) from=20n to=170n
let idd_slew = -supply_slew*1e3
echo "idd_slew = $&idd_slew"
set slew_value = $&idd_slew

* GROUND, ground mode with all ten drivers toggling
alterparam slew=0
alterparam ground=1
alterparam active_agg=1
reset
tran 20p 172n
meas tran supply_ground avg i(vboardc) from=20n to=170n
let idd_ground = -supply_ground*1e3
echo "idd_ground = $&idd_ground"
set ground_value = $&idd_ground

* LARGEST
* Vectors stay with the plot of their window, so the three figures are carried as variables.
let idd = $idle_value
let other = $slew_value
if other > idd
  let idd = other
end
let other = $ground_value
if other > idd
  let idd = other
end
echo "idd = $&idd"
.endc
.end
