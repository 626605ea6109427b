Output driver: saturated currents, edge rate and travel times
.include ../circuits/io_driver.spice
.include package.spice
.option klu

.param period=2.3n
.param edge=100p
.csparam vddv={vdd}
.csparam periodv={period}

* BOARD SUPPLY AND STIMULUS
vboard vddb 0 {vddb}
vstim stim 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})

* SLEW COPIES, pad load 5 pF / s
rs090 stim a090 50
xvdd090 vddb vddi090 0 package lb=0.2n
xgnd090 0 gndi090 0 package lb=0.2n
xd090 a090 pad090 vddi090 gndi090 io_driver
cpad090 pad090 0 {5p/0.9}

rs100 stim a100 50
xvdd100 vddb vddi100 0 package lb=0.2n
xgnd100 0 gndi100 0 package lb=0.2n
xd100 a100 pad100 vddi100 gndi100 io_driver
cpad100 pad100 0 5p

rs110 stim a110 50
xvdd110 vddb vddi110 0 package lb=0.2n
xgnd110 0 gndi110 0 package lb=0.2n
xd110 a110 pad110 vddi110 gndi110 io_driver
cpad110 pad110 0 {5p/1.1}

* SATURATED CURRENT COPIES
* The pad is held at VDD/2 and the input is tied to a rail, so the output pair sits at Vgs = VDD.
vcore vdd 0 {vdd}
vhalf half 0 {vdd/2}
rtie_n tie_n 0 1k
xsat_n tie_n pad_n vdd 0 io_driver
vsense_n half pad_n 0
rtie_p tie_p vdd 1k
xsat_p tie_p pad_p vdd 0 io_driver
vsense_p pad_p half 0

.control
set num_threads=1
save v(pad090) v(pad100) v(pad110) i(vsense_n) i(vsense_p)
let tstop = 4*periodv
tran 10p $&tstop

* SATURATED CURRENTS, mA
let in_sat = -1
let ip_sat = -1
meas tran in_sat find i(vsense_n) at=$&tstop
meas tran ip_sat find i(vsense_p) at=$&tstop
if in_sat <= 0 or ip_sat <= 0
  echo ERROR: saturated current not measured
  quit 1
end
let idsat_n = in_sat*1e3
let idsat_p = ip_sat*1e3
print idsat_n idsat_p

* EDGE RATE, 20 to 80 %, third edge
let lo = 0.2*vddv
let hi = 0.8*vddv
let t_rise = -1
let t_fall = -1
meas tran t_rise trig v(pad100) val=$&lo rise=3 targ v(pad100) val=$&hi rise=3
meas tran t_fall trig v(pad100) val=$&hi fall=3 targ v(pad100) val=$&lo fall=3
if t_rise <= 0 or t_fall <= 0
  echo ERROR: edge rate not measured
  quit 1
end
let slew_rise = 0.6*vddv/t_rise*1e-9
let slew_fall = 0.6*vddv/t_fall*1e-9
print slew_rise slew_fall

* SLEW SENSOR WINDOWS, ns
let rise_lo = 0.35*vddv
let rise_hi = 0.75*vddv
let fall_hi = 0.65*vddv
let fall_lo = 0.25*vddv
let tr090 = -1
let tr100 = -1
let tr110 = -1
let tf090 = -1
let tf100 = -1
let tf110 = -1
meas tran tr090 trig v(pad090) val=$&rise_lo rise=3 targ v(pad090) val=$&rise_hi rise=3
meas tran tr100 trig v(pad100) val=$&rise_lo rise=3 targ v(pad100) val=$&rise_hi rise=3
meas tran tr110 trig v(pad110) val=$&rise_lo rise=3 targ v(pad110) val=$&rise_hi rise=3
meas tran tf090 trig v(pad090) val=$&fall_hi fall=3 targ v(pad090) val=$&fall_lo fall=3
meas tran tf100 trig v(pad100) val=$&fall_hi fall=3 targ v(pad100) val=$&fall_lo fall=3
meas tran tf110 trig v(pad110) val=$&fall_hi fall=3 targ v(pad110) val=$&fall_lo fall=3
if tr090 <= 0 or tr100 <= 0 or tr110 <= 0 or tf090 <= 0 or tf100 <= 0 or tf110 <= 0
  echo ERROR: window travel not measured
  quit 1
end
let travel_rise_s090 = tr090*1e9
let travel_rise_s100 = tr100*1e9
let travel_rise_s110 = tr110*1e9
let travel_fall_s090 = tf090*1e9
let travel_fall_s100 = tf100*1e9
let travel_fall_s110 = tf110*1e9
print travel_rise_s090 travel_rise_s100 travel_rise_s110
print travel_fall_s090 travel_fall_s100 travel_fall_s110
.endc
.end
