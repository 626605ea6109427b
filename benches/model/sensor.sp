Model bench: ground sensor alone under one 200 ps pulse, with the ring's pair gates and the drawn wiring as load
.include "@HEADER@"
.include "@SENSOR@"
.include "@BENCHES@/solver.spice"

.param amplitude=@AMPLITUDE@
.param first=2n

vsupply vdd 0 {vdd}

* ONE GROUND PULSE, 200 ps at half height with 50 ps edges, through 50 ohm
vpulse pulse_src 0 pulse(0 {amplitude} {first} 50p 50p 150p 100n)
rpulse pulse_src gndi 50

* ENABLE, high from the operating point on, so that the weak pull-up has settled sense
vground ground_src 0 {vdd}
rground ground_src ground_en 100

xground gndi ground_en vgn vgp vdd 0 ground_sensor

* STRAP LOADS
* the gates of the fifteen ground pairs, and the drawn wiring of vgn and vgp lumped to ground;
* the sense node's wiring is added inside the sensor
xload_n 0 vgn 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 m=15
xload_p vdd vgp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38 m=15
cwire_vgn vgn 0 @C_VGN@
cwire_vgp vgp 0 @C_VGP@

.control
set num_threads=1
tran 5p 5n
meas tran vgn_min min v(vgn) from=1n to=5n
.endc
.end
